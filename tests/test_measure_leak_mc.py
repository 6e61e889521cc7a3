"""Leakage measurement on a DC sweep of the held level."""

import numpy as np
import pytest

from ifcounter.measure import MeasureError
from ifcounter.measure.leak_mc import measure


def sweep_columns(leaks):
    """Held levels from 0.45 V to 0.92 V with the given leakage at each."""
    leaks = np.asarray(leaks, dtype=float)
    levels = np.linspace(0.45, 0.92, leaks.size)
    return {"v-sweep": np.linspace(0, 1, leaks.size), "v(vint)": levels, "i(vhold)": leaks}


def test_known_leak(table):
    print("checking 0.3 nA on every level")
    figures = measure(table("leak_mc.dat", sweep_columns([0.3e-9] * 51)))
    assert figures["leak_na"] == pytest.approx(0.3, abs=0.005)
    assert figures["leak_low_na"] == pytest.approx(0.3, abs=0.005)


def test_sign_is_kept(table):
    print("checking that a leak out of the node reads negative")
    figures = measure(table("leak_mc.dat", sweep_columns([-0.4e-9] * 51)))
    assert figures["leak_signed_na"] == pytest.approx(-0.4, abs=0.005)
    assert figures["leak_na"] == pytest.approx(0.4, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_level_in_both_orders(table, order):
    print("checking that the worst level is found at either end")
    leaks = np.linspace(0.2e-9, -0.7e-9, 51)[::order]
    figures = measure(table("leak_mc.dat", sweep_columns(leaks)))
    assert figures["leak_na"] == pytest.approx(0.7, abs=0.005)
    assert figures["leak_worst_level_v"] == pytest.approx(0.92 if order == 1 else 0.45)
    assert figures["leak_high_na"] == pytest.approx(-0.7 if order == 1 else 0.2, abs=0.005)


def test_short_span_fails(table):
    print("checking that a sweep that stops early fails")
    columns = sweep_columns([0.3e-9] * 51)
    columns["v(vint)"] = np.linspace(0.45, 0.60, 51)
    with pytest.raises(MeasureError):
        measure(table("leak_mc.dat", columns))


def test_falling_sweep_fails(table):
    columns = sweep_columns([0.3e-9] * 51)
    columns["v(vint)"] = columns["v(vint)"][::-1]
    with pytest.raises(MeasureError):
        measure(table("leak_mc.dat", columns))


def test_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "leak_mc.dat")


def test_garbled_fails(tmp_path):
    path = tmp_path / "leak_mc.dat"
    path.write_text("v-sweep v(vint) i(vhold)\n0 0.45 x\n1 0.92 1e-10\n")
    with pytest.raises(MeasureError):
        measure(path)
