"""Bitline step response measurement."""

import numpy as np
import pytest

from ifcounter.measure import MeasureError
from ifcounter.measure.bitline_step import measure

HALF = 25e-6
FULL = 45e-6
STOP = 65e-6
LEVEL = 0.25


def step_columns(first=(-0.060, 1e-6), second=(-0.040, 2e-6), stop=STOP):
    """Bitline at LEVEL with an exponential excursion after each step."""
    time = np.arange(0, stop, 10e-9)
    current = np.where(time >= HALF, 0.5e-6, 0.0) + np.where(time >= FULL, 0.5e-6, 0.0)
    bitline = np.full_like(time, LEVEL)
    for start, (size, tau) in ((HALF, first), (FULL, second)):
        after = time >= start
        bitline[after] += size * np.exp(-(time[after] - start) / tau)
    return {"time": time, "v(bl)": bitline, "i(vcol_meter)": current}


def test_known_dips_and_recoveries(table):
    print("checking a 60 mV dip of 1 us and a 40 mV dip of 2 us")
    figures = measure(table("bitline_step.dat", step_columns()))
    assert figures["level_mv"] == pytest.approx(250, abs=0.01)
    assert figures["half_dev_mv"] == pytest.approx(-60, abs=0.1)
    assert figures["full_dev_mv"] == pytest.approx(-40, abs=0.1)
    assert figures["half_recover_us"] == pytest.approx(np.log(60 / 5), abs=0.02)
    assert figures["full_recover_us"] == pytest.approx(2 * np.log(40 / 5), abs=0.02)


def test_overshoot_keeps_its_sign(table):
    print("checking an overshoot after the second step")
    figures = measure(table("bitline_step.dat", step_columns(second=(0.030, 1e-6))))
    assert figures["full_dev_mv"] == pytest.approx(30, abs=0.1)
    assert figures["half_dev_mv"] < 0


def test_steps_are_told_apart(table):
    print("checking that the larger dip is read at the second step")
    figures = measure(table("bitline_step.dat", step_columns(first=(-0.020, 1e-6), second=(-0.080, 1e-6))))
    assert figures["half_dev_mv"] == pytest.approx(-20, abs=0.1)
    assert figures["full_dev_mv"] == pytest.approx(-80, abs=0.1)


def test_small_step_needs_no_time(table):
    print("checking a dip inside the band")
    figures = measure(table("bitline_step.dat", step_columns(first=(-0.003, 1e-6))))
    assert figures["half_recover_us"] == 0


def test_bitline_that_never_returns_fails(table):
    print("checking a bitline still off at the end")
    with pytest.raises(MeasureError):
        measure(table("bitline_step.dat", step_columns(second=(-0.040, 100e-6))))


def test_single_step_fails(table):
    print("checking a run with one step only")
    columns = step_columns()
    columns["i(vcol_meter)"] = np.where(columns["time"] >= HALF, 1e-6, 0.0)
    with pytest.raises(MeasureError):
        measure(table("bitline_step.dat", columns))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "bitline_step.dat")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bitline_step.dat"
    path.write_text("time v(bl) i(vcol_meter)\n0 0.25 0\n1e-9 x 0\n")
    with pytest.raises(MeasureError):
        measure(path)
