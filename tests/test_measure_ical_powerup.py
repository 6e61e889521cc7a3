"""Calibration window from I_cal after a supply ramp."""

import numpy as np
import pytest

from ifcounter.measure import MeasureError
from ifcounter.measure import ical_powerup
from ifcounter.measure.ical_powerup import measure

ENABLE = 2e-6
CHANNEL = {"period_half_ns": 845.1, "dead_ns": 6.06, "first_fire_us": 6.0}
SETTLED = 1e-6


def ical_columns(current, stop=200e-6, step=5e-9, vdd=1.2):
    time = np.arange(0, stop, step)
    supply = np.clip(time / 1e-6, 0, 1) * vdd
    return {
        "time": time,
        "v(vdd)": supply,
        "v(cal)": np.where(time > ENABLE, supply, 0.0),
        "v(vbn)": np.full_like(time, 0.38),
        "v(nref)": np.full_like(time, 0.25),
        "i(vbl_hold)": -current(time),
    }


def expected_error(offset):
    """Window error when I_cal is off by offset over the whole window."""
    dead = CHANNEL["dead_ns"] * 1e-9
    charge = 0.5e-6 * (CHANNEL["period_half_ns"] * 1e-9 - dead)
    period = charge / (SETTLED * (1 + offset)) + dead
    return (period / (charge / SETTLED + dead) - 1) * 100


def stepped(offset, until):
    return lambda time: np.where(time < until, SETTLED * (1 + offset), SETTLED)


def test_settled_current(table):
    print("checking that a settled I_cal gives no window error")
    figures = measure(table("ical_powerup.dat", ical_columns(lambda time: np.full_like(time, SETTLED))), CHANNEL)
    assert figures["cal_window_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["settled_ical_ua"] == pytest.approx(1.0, rel=1e-9)
    assert figures["window_end_us"] == pytest.approx(6.0 + 270 * 0.4195 * 1.0 + 270 * 0.00606, rel=2e-3)


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_current_off_over_the_window(table, offset):
    print(f"checking I_cal {offset * 100:+.0f}% until 140 us, then settled")
    figures = measure(table("ical_powerup.dat", ical_columns(stepped(offset, 140e-6))), CHANNEL)
    assert figures["cal_window_error_pct"] == pytest.approx(expected_error(offset), abs=1e-4)
    assert np.sign(figures["cal_window_error_pct"]) == -np.sign(offset)
    assert figures["ical_at_wake_pct"] == pytest.approx(offset * 100, abs=1e-6)


def test_error_before_the_window_is_not_counted(table):
    print("checking that I_cal 5% high only before the 16th firing leaves the window alone")
    figures = measure(table("ical_powerup.dat", ical_columns(stepped(0.05, ENABLE + 8e-6))), CHANNEL)
    assert figures["cal_window_error_pct"] == pytest.approx(0, abs=1e-6)


def test_half_the_window(table):
    print("checking I_cal 1% high over about the first half of the window")
    figures = measure(table("ical_powerup.dat", ical_columns(stepped(0.01, ENABLE + 60e-6))), CHANNEL)
    assert expected_error(0.01) * 0.6 < figures["cal_window_error_pct"] < expected_error(0.01) * 0.4


def test_unsettled_current(table):
    print("checking that an I_cal still drifting at the end fails")
    drifting = lambda time: SETTLED * (1 + 0.01 * np.exp(-time / 40e-6))
    with pytest.raises(MeasureError):
        measure(table("ical_powerup.dat", ical_columns(drifting)), CHANNEL)


def test_short_run(table):
    print("checking that a run that ends before the 271st firing fails")
    with pytest.raises(MeasureError):
        measure(table("ical_powerup.dat", ical_columns(lambda time: np.full_like(time, SETTLED), stop=100e-6)), CHANNEL)


def test_no_cal(table):
    print("checking that a run where cal never rises fails")
    columns = ical_columns(lambda time: np.full_like(time, SETTLED))
    columns["v(cal)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        measure(table("ical_powerup.dat", columns), CHANNEL)


def test_unknown_corner(monkeypatch, tmp_path):
    print("checking that a corner without channel figures fails")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_bcs")
    with pytest.raises(MeasureError):
        ical_powerup.main()


def test_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "absent.dat", CHANNEL)


def test_garbled_table(tmp_path):
    path = tmp_path / "ical_powerup.dat"
    path.write_text("time v(vdd) v(cal) v(vbn) v(nref) i(vbl_hold)\n0 0 0 0 0 0\n1e-9 0 x 0 0 0\n")
    with pytest.raises(MeasureError):
        measure(path, CHANNEL)
