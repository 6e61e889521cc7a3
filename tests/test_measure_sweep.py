"""Firing regularity measurement of the sweep bench."""

import numpy as np
import pytest

from conftest import pulse_train
from ifcounter.measure import MeasureError
from ifcounter.measure.sweep import measure, pulse_faults, stop_time

STOP = 12e-6
PERIOD = 800e-9
RESET = 2.5e-9


def gate_signal(time, starts, widths, vdd, enable=0.1e-6):
    """Reset gate low while disabled and during each reset pulse."""
    enabled = np.clip((time - enable) / 0.1e-9 + 0.5, 0, 1) * vdd
    low = np.zeros_like(time)
    for start, width in zip(starts, widths):
        low += pulse_train(time, [start], width, vdd)
    return np.clip(enabled - low, 0, vdd)


def sweep_columns(starts, widths, fires, vdd=1.2, stop=STOP):
    time = np.arange(0, stop, 0.05e-9)
    return {
        "time": time,
        "v(fire)": pulse_train(time, fires, 2.5e-9, vdd),
        "v(vdd)": np.full_like(time, vdd),
        "v(xdut.xcore.rst_gate)": gate_signal(time, starts, widths, vdd),
    }


def regular(count=12, first=1.0e-6):
    starts = first + PERIOD * np.arange(count)
    return starts, np.full(count, RESET), starts - 0.2e-9


def test_known_period_and_width(table):
    print("checking an 800 ns train of 2.5 ns resets")
    starts, widths, fires = regular()
    figures = measure(table("sweep.dat", sweep_columns(starts, widths, fires)), STOP)
    assert figures["completed"] == 1
    assert figures["pulse_faults"] == 0
    assert figures["firings"] == 12
    assert figures["period_ns"] == pytest.approx(800, abs=0.05)
    assert figures["reset_ns"] == pytest.approx(2.5, abs=0.02)


def test_settled_period_and_width(table):
    print("checking that a period settling from 5% short reads its settled value, with the settled resets")
    periods = PERIOD * (1 - 0.05 * np.exp(-np.arange(16) / 2))
    starts = 1.0e-6 + np.concatenate([[0], np.cumsum(periods)])
    widths = np.full(starts.size, RESET)
    widths[:4] = 3.5e-9
    stop = starts[-1] + 0.5e-6
    figures = measure(table("sweep.dat", sweep_columns(starts, widths, starts - 0.2e-9, stop=stop)), stop)
    assert figures["period_ns"] == pytest.approx(800, abs=0.16)
    assert figures["period_ns"] > np.mean(periods[-8:]) * 1e9
    assert figures["reset_ns"] == pytest.approx(2.5, abs=0.02)
    assert figures["settled_us"] == pytest.approx(starts[11] * 1e6, abs=1e-3)


def test_period_still_settling_fails(table):
    print("checking that a period still moving at the end of the run fails")
    periods = PERIOD * (1 - 0.05 * np.exp(-np.arange(10) / 4))
    starts = 1.0e-6 + np.concatenate([[0], np.cumsum(periods)])
    stop = starts[-1] + 0.5e-6
    with pytest.raises(MeasureError):
        measure(table("sweep.dat", sweep_columns(starts, np.full(starts.size, RESET), starts - 0.2e-9, stop=stop)),
                stop)


def test_run_that_stopped_early(table):
    print("checking that a run ending short of its stop time reads not completed")
    starts, widths, fires = regular(count=8)
    figures = measure(table("sweep.dat", sweep_columns(starts, widths, fires, stop=8e-6)), STOP)
    assert figures["completed"] == 0


def test_second_fire_pulse(table):
    print("checking a second fire pulse within one firing")
    starts, widths, fires = regular()
    fires = np.sort(np.append(fires, starts[5] + 30e-9))
    figures = measure(table("sweep.dat", sweep_columns(starts, widths, fires)), STOP)
    assert figures["pulse_faults"] == 1


def test_missing_fire_pulse(table):
    print("checking a reset with no fire pulse")
    starts, widths, fires = regular()
    figures = measure(table("sweep.dat", sweep_columns(starts, widths, np.delete(fires, 7))), STOP)
    assert figures["pulse_faults"] == 1


def test_runt_reset(table):
    print("checking a reset shorter than the design width")
    starts, widths, fires = regular()
    widths[3] = 0.5e-9
    figures = measure(table("sweep.dat", sweep_columns(starts, widths, fires)), STOP)
    assert figures["pulse_faults"] == 1
    assert figures["reset_min_ns"] == pytest.approx(0.5, abs=0.02)


def test_fault_counting_in_either_order():
    print("checking fault counts with the odd firing first and last")
    releases = np.array([1.0, 2.0, 3.0, 4.0])
    starts = releases - 0.1
    assert pulse_faults(starts, releases, np.array([0.9, 0.95, 1.9, 2.9, 3.9]), 0.05) == 1
    assert pulse_faults(starts, releases, np.array([0.9, 1.9, 2.9, 3.9, 3.95]), 0.05) == 1
    assert pulse_faults(starts, releases, np.array([0.9, 1.9, 2.9, 3.9]), 0.2) == 4


def test_too_few_firings(table):
    print("checking that two firings are not enough")
    starts, widths, fires = regular(count=2)
    with pytest.raises(MeasureError):
        measure(table("sweep.dat", sweep_columns(starts, widths, fires)), STOP)


def test_missing_table(tmp_path):
    print("checking that a missing table fails")
    with pytest.raises(MeasureError):
        measure(tmp_path / "absent.dat", STOP)


def test_garbled_table(tmp_path):
    print("checking that a garbled table fails")
    path = tmp_path / "sweep.dat"
    path.write_text("time v(fire) v(vdd) v(xdut.xcore.rst_gate)\n0 0 1.2 0\n1e-9 x 1.2 0\n")
    with pytest.raises(MeasureError):
        measure(path, STOP)


def test_stop_time_from_fraction(monkeypatch):
    print("checking the stop time of a 2% and a 100% run")
    monkeypatch.setenv("SIGNOFF_FRAC", "0.02")
    assert stop_time() == pytest.approx(10e-6 + 5 * 0.5e-6 / 0.02)
    monkeypatch.setenv("SIGNOFF_FRAC", "1")
    assert stop_time() == pytest.approx(12.5e-6)
    monkeypatch.setenv("SIGNOFF_FRAC", "half")
    with pytest.raises(MeasureError):
        stop_time()
    monkeypatch.delenv("SIGNOFF_FRAC")
    with pytest.raises(MeasureError):
        stop_time()
