"""Calibrated window measurement of the long start-up run."""

import numpy as np
import pytest

from conftest import pulse_train
from ifcounter.measure import MeasureError
from ifcounter.measure.startup_long import TCNT_COLUMNS, measure, word

PERIOD = 450e-9
ENABLE = 1e-6


def long_columns(tcnt, period=PERIOD, vdd=1.2, cal_error=False, cal_falls=True):
    fires = ENABLE + 0.6e-6 + period * np.arange(16 + 255 + 3)
    cal_end = fires[16 + 255] + 30e-9
    stop = cal_end + 2e-6
    time = np.unique(np.concatenate([np.arange(0, stop, 1e-9), fires - 1e-12]))
    columns = {
        "time": time,
        "v(fire)": pulse_train(time, fires, 2.5e-9, vdd),
        "v(vdd)": np.full_like(time, vdd),
        "v(en)": np.where(time > ENABLE, vdd, 0.0),
        "v(cal)": np.where((time > ENABLE) & ((time < cal_end) | (not cal_falls)), vdd, 0.0),
        "v(cal_error)": np.full_like(time, vdd if cal_error else 0.0),
    }
    for bit, column in enumerate(TCNT_COLUMNS):
        columns[column] = np.where(time > cal_end, vdd * ((tcnt >> bit) & 1), 0.0)
    return columns


def test_exact_window(table):
    print("checking a window of exactly 255 periods of 450 ns")
    figures = measure(table("startup_long.dat", long_columns(11475)))
    assert figures["tcnt"] == 11475
    assert figures["settled_period_ns"] == pytest.approx(450, abs=0.01)
    assert figures["tcnt_error_pct"] == pytest.approx(0, abs=0.001)


def test_long_and_short_windows(table):
    print("checking the sign of the error, a window one percent long and one short")
    long = measure(table("long.dat", long_columns(11590)))
    short = measure(table("short.dat", long_columns(11360)))
    assert long["tcnt_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert short["tcnt_error_pct"] == pytest.approx(-1.0, abs=0.01)


def test_bit_order():
    print("checking that the first level is the least significant bit")
    assert word([1.2, 0, 0, 1.2], 1.2) == 9
    with pytest.raises(MeasureError):
        word([1.2, 0.6], 1.2)


def test_cal_error_fails(table):
    with pytest.raises(MeasureError):
        measure(table("startup_long.dat", long_columns(11475, cal_error=True)))


def test_cal_never_falls(table):
    with pytest.raises(MeasureError):
        measure(table("startup_long.dat", long_columns(11475, cal_falls=False)))


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "absent.dat")
    path = tmp_path / "startup_long.dat"
    path.write_text(" ".join(["time", "v(fire)"]) + "\n0 0\n1e-9 bad\n")
    with pytest.raises(MeasureError):
        measure(path)
