"""Dead time measurement of the core alone"""

import numpy as np
import pytest

from ifcounter.measure import MeasureError
from ifcounter.measure import core_deadtime

VDD = 1.2
VR = 0.92
VREF = 0.42


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_trip(folder, trip, fires=True, early_pulse=False, names=("v(force)", "v(fire)", "v(vref)", "v(vdd)")):
    """Ramp of 80 mV around VREF over 6.93 us, fire rising where the ramp passes trip."""
    time = np.linspace(0.0, 6.93e-6, 6931)
    ramp = VREF + 0.04 - 0.08 * time / time[-1]
    fire = np.clip(VDD / 2 - (ramp - trip) * 2000.0, 0.0, VDD) if fires else np.zeros_like(time)
    if early_pulse:
        fire = np.where((time > 20e-9) & (time < 25e-9), VDD, fire)
    force, fire_name, vref, vdd = names
    write_table(folder / core_deadtime.TRIP_TABLE, {
        "time": time,
        force: ramp,
        fire_name: fire,
        vref: np.full_like(time, VREF),
        vdd: np.full_like(time, VDD),
    })


def write_run(folder, trip, delay, reset, count=6):
    """Linear ramps at 1 uA on 0.8 pF, the reset starting delay after the trip crossing."""
    step = 0.05e-9
    slope = 1e-6 / 0.8e-12
    time, vint, gate = [], [], []
    start = 0.0
    for _ in range(count):
        crossing = start + (VR - trip) / slope
        reset_start = crossing + delay
        release = reset_start + reset
        t = np.arange(start, release, step)
        time.append(t)
        vint.append(np.where(t < reset_start, VR - slope * (t - start), VR))
        gate.append(np.where(t < reset_start, VDD, 0.0))
        start = release
    time = np.concatenate(time + [[start + step]])
    write_table(folder / core_deadtime.FULL_TABLE, {
        "time": time,
        "v(vint)": np.concatenate(vint + [[VR]]),
        "v(vr)": np.full_like(time, VR),
        "v(xdut.rst_gate)": np.concatenate(gate + [[VDD]]),
        "v(vdd)": np.full_like(time, VDD),
    })


@pytest.mark.parametrize("delay, reset", [(2.0e-9, 3.5e-9), (3.5e-9, 2.0e-9)])
def test_known_dead_time(tmp_path, delay, reset):
    print(f"ideal core with {delay * 1e9:.1f} ns delay and {reset * 1e9:.1f} ns reset")
    write_trip(tmp_path, 0.417)
    write_run(tmp_path, 0.417, delay, reset)
    figures = core_deadtime.measure(tmp_path)
    assert figures["comp_delay_ns"] == pytest.approx(delay * 1e9, abs=0.06)
    assert figures["reset_ns"] == pytest.approx(reset * 1e9, abs=0.06)
    assert figures["dead_ns"] == pytest.approx(5.5, abs=0.1)
    assert figures["trip_mv"] == pytest.approx(-3.0, abs=0.05)
    assert figures["period_ns"] == pytest.approx((VR - 0.417) * 800.0 + 5.5, abs=0.1)


@pytest.mark.parametrize("offset", [0.025, -0.03])
def test_trip_offset_either_side(tmp_path, offset):
    print(f"core whose comparator trips {offset * 1e3:+.0f} mV from vref")
    write_trip(tmp_path, VREF + offset)
    write_run(tmp_path, VREF + offset, 3e-9, 2.5e-9)
    figures = core_deadtime.measure(tmp_path)
    assert figures["trip_mv"] == pytest.approx(offset * 1e3, abs=0.05)
    assert figures["comp_delay_ns"] == pytest.approx(3.0, abs=0.06)
    assert figures["dead_ns"] == pytest.approx(5.5, abs=0.1)


def test_missing_table_fails(tmp_path):
    print("missing trip table")
    write_run(tmp_path, 0.417, 2e-9, 3e-9)
    with pytest.raises(MeasureError):
        core_deadtime.measure(tmp_path)


def test_garbled_table_fails(tmp_path):
    print("garbled run table")
    write_trip(tmp_path, 0.417)
    write_run(tmp_path, 0.417, 2e-9, 3e-9)
    path = tmp_path / core_deadtime.FULL_TABLE
    path.write_text(path.read_text().replace("e-0", "x-0", 5))
    with pytest.raises(MeasureError):
        core_deadtime.measure(tmp_path)


def test_channel_column_names_fail(tmp_path):
    print("run table with the channel's column names")
    write_trip(tmp_path, 0.417)
    write_run(tmp_path, 0.417, 2e-9, 3e-9)
    path = tmp_path / core_deadtime.FULL_TABLE
    path.write_text(path.read_text().replace("v(vint)", "v(xdut.vint)", 1))
    with pytest.raises(MeasureError):
        core_deadtime.measure(tmp_path)


def test_comparator_that_never_trips_fails(tmp_path):
    print("core that never fires on the trip ramp")
    write_trip(tmp_path, 0.417, fires=False)
    write_run(tmp_path, 0.417, 2e-9, 3e-9)
    with pytest.raises(MeasureError):
        core_deadtime.measure(tmp_path)


def test_too_few_firings_fail(tmp_path):
    print("run too short for the firings needed")
    write_trip(tmp_path, 0.417)
    write_run(tmp_path, 0.417, 2e-9, 3e-9, count=3)
    with pytest.raises(MeasureError):
        core_deadtime.measure(tmp_path)


def test_firing_at_enable_fails(tmp_path):
    print("fire pulse at enable, before the ramp reaches the trip")
    write_trip(tmp_path, 0.417, early_pulse=True)
    write_run(tmp_path, 0.417, 2e-9, 3e-9)
    with pytest.raises(MeasureError):
        core_deadtime.measure(tmp_path)


def test_spare_core_column_names_fail(tmp_path):
    print("trip table with the spare core's column names")
    write_trip(tmp_path, 0.417, names=("v(vint_t)", "v(fire_t)", "v(vref_t)", "v(vdd_t)"))
    write_run(tmp_path, 0.417, 2e-9, 3e-9)
    with pytest.raises(MeasureError):
        core_deadtime.measure(tmp_path)
