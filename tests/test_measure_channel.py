"""Firing period measurement."""

import numpy as np
import pytest

from conftest import pulse_train
from ifcounter.measure import MeasureError
from ifcounter.measure.channel import measure
from ifcounter.measure.firing import rising_edges, settled_period


def channel_columns(edges, vdd=1.2, stop=12e-6):
    time = np.arange(0, stop, 0.05e-9)
    return {
        "time": time,
        "v(fire)": pulse_train(time, edges, 2.5e-9, vdd),
        "v(vdd)": np.full_like(time, vdd),
        "v(xdut.vint)": np.full_like(time, 0.7),
        "v(bl)": np.full_like(time, 0.25),
    }


def test_known_period(table):
    print("checking an 800 ns pulse train")
    edges = 1.3e-6 + 800e-9 * np.arange(12)
    figures = measure(table("channel.dat", channel_columns(edges)))
    assert figures["period_half_ns"] == pytest.approx(800, abs=0.05)
    assert figures["first_fire_us"] == pytest.approx(1.3, abs=1e-3)


def test_start_up_periods_are_skipped(table):
    print("checking that the first, longer periods do not count")
    edges = np.concatenate([[1.0e-6, 3.0e-6, 4.5e-6], 5.3e-6 + 400e-9 * np.arange(10)])
    figures = measure(table("channel.dat", channel_columns(edges)))
    assert figures["period_half_ns"] == pytest.approx(400, abs=0.05)
    assert figures["settled_us"] == pytest.approx(5.3, abs=1e-3)


def settling_edges(count, settled=846e-9, short=0.06, periods=1.6):
    """A train whose period starts short by a share and settles with a time constant in periods."""
    return 0.9e-6 + np.concatenate([[0], np.cumsum(settled * (1 - short * np.exp(-np.arange(count) / periods)))])


def test_settled_period_not_the_average(table):
    print("checking that a period that settles from 6% short reads its settled value")
    edges = settling_edges(20)
    figures = measure(table("channel.dat", channel_columns(edges, stop=edges[-1] + 0.5e-6)))
    assert figures["period_half_ns"] == pytest.approx(846, abs=0.17)
    assert figures["period_half_ns"] > np.mean(np.diff(edges)[3:]) * 1e9 + 0.5
    assert figures["period_spread_ns"] < 0.17
    assert figures["settled_us"] == pytest.approx(edges[10] * 1e6, abs=1e-3)


def test_period_still_settling_fails(table):
    print("checking that a run that ends while the period still moves fails")
    edges = settling_edges(12, periods=3)
    with pytest.raises(MeasureError):
        measure(table("channel.dat", channel_columns(edges, stop=edges[-1] + 0.5e-6)))


def test_rising_not_falling_edge():
    print("checking the rising edge is taken")
    time = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    signal = np.array([0, 0, 1, 1, 0, 0], dtype=float)
    assert rising_edges(time, signal, 0.5) == pytest.approx([1.5])


def test_too_few_firings(table):
    print("checking that a run of three firings fails")
    with pytest.raises(MeasureError):
        measure(table("channel.dat", channel_columns(1e-6 + 800e-9 * np.arange(3))))


def test_missing_table(tmp_path):
    print("checking that a missing table fails")
    with pytest.raises(MeasureError):
        measure(tmp_path / "absent.dat")


def test_garbled_table(tmp_path):
    print("checking that a garbled table fails")
    path = tmp_path / "channel.dat"
    path.write_text("time v(fire) v(vdd) v(xdut.vint) v(bl)\n0 0 1.2 0.7 0.25\n1e-9 nonsense 1.2 0.7 0.25\n")
    with pytest.raises(MeasureError):
        measure(path)


def test_missing_column(tmp_path):
    print("checking that a missing column fails")
    path = tmp_path / "channel.dat"
    path.write_text("time v(vdd)\n0 1.2\n1e-9 1.2\n")
    with pytest.raises(MeasureError):
        measure(path)


def test_settled_period_needs_enough():
    with pytest.raises(MeasureError):
        settled_period([0, 1, 2], 2e-4, 3)
