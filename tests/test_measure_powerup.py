"""First firing measurement of the power-up bench."""

import numpy as np
import pytest

from conftest import pulse_train
from ifcounter.measure import MeasureError
from ifcounter.measure.firing import ramp_enable
from ifcounter.measure.powerup import measure

ENABLE = 2e-6


def powerup_columns(fires, vdd=1.2, stop=10e-6, enable=ENABLE):
    time = np.arange(0, stop, 0.5e-9)
    supply = np.clip(time / 1e-6, 0, 1) * vdd
    return {
        "time": time,
        "v(fire)": pulse_train(time, fires, 2.5e-9, vdd),
        "v(vdd)": supply,
        "v(ana_en)": np.where(time > enable, supply, 0.0),
        "v(xdut.vbn)": np.clip(time / 1.5e-6, 0, 1) * 0.45,
    }


def test_known_first_firing(table):
    print("checking a first firing 3 us after enable")
    figures = measure(table("powerup.dat", powerup_columns([5e-6, 5.8e-6])))
    assert figures["first_fire_us"] == pytest.approx(3.0, abs=1e-3)
    assert figures["early_fires"] == 0
    assert figures["vbn_mv"] == pytest.approx(450, abs=0.1)


def test_glitch_before_enable(table):
    print("checking that a fire glitch during the ramp is counted and not taken as the first firing")
    figures = measure(table("powerup.dat", powerup_columns([0.8e-6, 6e-6])))
    assert figures["first_fire_us"] == pytest.approx(4.0, abs=1e-3)
    assert figures["early_fires"] == 1


def test_no_firing(table):
    print("checking that a run with no firing after enable fails")
    with pytest.raises(MeasureError):
        measure(table("powerup.dat", powerup_columns([])))


def test_no_enable(table):
    print("checking that a run where ana_en never rises fails")
    with pytest.raises(MeasureError):
        measure(table("powerup.dat", powerup_columns([5e-6], enable=20e-6)))


def test_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "absent.dat")


def test_garbled_table(tmp_path):
    path = tmp_path / "powerup.dat"
    path.write_text("time v(fire) v(vdd) v(ana_en) v(xdut.vbn)\n0 0 0 0 0\n1e-9 0 ? 0 0\n")
    with pytest.raises(MeasureError):
        measure(path)


def test_ramp_enable_known_edge():
    print("checking the enable edge and final supply of a ramp, and that a second rise or a low supply fails")
    time = np.linspace(0, 4e-6, 4001)
    supply = np.clip(time / 1e-6, 0, 1) * 1.2
    enable = np.where(time >= 2.5e-6, supply, 0.0)
    assert ramp_enable({"time": time, "v(vdd)": supply, "v(en)": enable}, "v(en)") == pytest.approx((1.2, 2.5e-6), abs=2e-9)
    twice = np.where((time >= 1.5e-6) & (time < 2e-6) | (time >= 3e-6), supply, 0.0)
    with pytest.raises(MeasureError):
        ramp_enable({"time": time, "v(vdd)": supply, "v(en)": twice}, "v(en)")
    with pytest.raises(MeasureError):
        ramp_enable({"time": time, "v(vdd)": supply * 0.1, "v(en)": enable * 0.1}, "v(en)")
