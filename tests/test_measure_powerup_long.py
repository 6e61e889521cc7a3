"""Calibration window of the channel from a supply ramp."""

import numpy as np
import pytest

from conftest import pulse_train
from ifcounter.measure import MeasureError
from ifcounter.measure.powerup_long import measure

ENABLE = 2e-6
PERIOD = 400e-9


def firing_columns(periods, first=6e-6, vdd=1.2):
    edges = ENABLE + first + np.concatenate(([0.0], np.cumsum(periods)))
    time = np.arange(0, edges[-1] + 1e-6, 1e-9)
    supply = np.clip(time / 1e-6, 0, 1) * vdd
    return {
        "time": time,
        "v(fire)": pulse_train(time, edges, 2.5e-9, vdd),
        "v(vdd)": supply,
        "v(ana_en)": np.where(time > ENABLE, supply, 0.0),
        "v(xdut.vbn)": np.full_like(time, 0.38),
    }


def test_settled_periods(table):
    print("checking that equal periods give no window error")
    figures = measure(table("powerup_long.dat", firing_columns(np.full(480, PERIOD))))
    assert figures["cal_window_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["first_fire_us"] == pytest.approx(6.0, abs=1e-3)
    assert figures["settled_period_ns"] == pytest.approx(400, abs=1e-3)
    assert figures["window_end_us"] == pytest.approx(6.0 + 270 * 0.4, abs=1e-3)


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_early_periods_off(table, offset):
    print(f"checking the first 100 counted periods {offset * 100:+.0f}% off")
    periods = np.full(480, PERIOD)
    periods[15:115] *= 1 + offset
    figures = measure(table("powerup_long.dat", firing_columns(periods)))
    assert figures["cal_window_error_pct"] == pytest.approx(offset * 100 * 100 / 255, abs=2e-3)
    assert figures["wake_period_error_pct"] == pytest.approx(offset * 100, abs=2e-3)


def test_periods_before_the_window(table):
    print("checking that short periods before the 16th firing are not counted")
    periods = np.full(480, PERIOD)
    periods[:15] *= 0.9
    figures = measure(table("powerup_long.dat", firing_columns(periods)))
    assert figures["cal_window_error_pct"] == pytest.approx(0, abs=1e-3)


def test_too_few_firings(table):
    print("checking that a run without settled periods after the window fails")
    with pytest.raises(MeasureError):
        measure(table("powerup_long.dat", firing_columns(np.full(300, PERIOD))))


def test_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "absent.dat")


def test_garbled_table(tmp_path):
    path = tmp_path / "powerup_long.dat"
    path.write_text("time v(fire) v(vdd) v(ana_en) v(xdut.vbn)\n0 0 0 0 0\n1e-9 0 nan? 0 0\n")
    with pytest.raises(MeasureError):
        measure(path)
