"""Power measurement over whole firing periods."""

import numpy as np
import pytest

from conftest import pulse_train
from ifcounter.measure import MeasureError
from ifcounter.measure.power import measure


def power_columns(supply_current, reference_current=0.0, vdd=1.2, period=400e-9, vbl_current=1e-6):
    time = np.arange(0, 9e-6, 0.1e-9)
    edges = 0.8e-6 + period * np.arange(20)
    edges = edges[edges < 8.9e-6]
    return {
        "time": time,
        "v(fire)": pulse_train(time, edges, 2.5e-9, vdd),
        "v(vdd)": np.full_like(time, vdd),
        "v(vr_s)": np.full_like(time, 0.92),
        "v(vref_s)": np.full_like(time, 0.42),
        "v(vbl_s)": np.full_like(time, 0.25),
        # A source that delivers current carries a negative branch current.
        "i(vdd)": np.full_like(time, -supply_current),
        "i(vr_src)": np.full_like(time, -reference_current),
        "i(vref_src)": np.zeros_like(time),
        "i(vbl_src)": np.full_like(time, vbl_current),
    }


def test_known_power(table):
    print("checking 30 uA from 1.2 V plus 1 uA from 0.92 V")
    figures = measure(table("power.dat", power_columns(30e-6, 1e-6)))
    assert figures["power_uw"] == pytest.approx(36.92, abs=0.01)
    assert figures["supply_current_ua"] == pytest.approx(30, abs=0.01)


def test_reference_loads(table):
    print("checking 1.03 uA drawn from vr and 0.16 uA sunk into vbl")
    figures = measure(table("power.dat", power_columns(30e-6, 1.03e-6, vbl_current=0.16e-6)))
    assert figures["vr_load_ua"] == pytest.approx(1.03, abs=0.001)
    assert figures["vbl_sink_ua"] == pytest.approx(0.16, abs=0.001)


def test_reference_load_signs(table):
    print("checking that vr taking in current and vbl delivering it read negative")
    figures = measure(table("power.dat", power_columns(30e-6, -0.5e-6, vbl_current=-0.2e-6)))
    assert figures["vr_load_ua"] == pytest.approx(-0.5, abs=0.001)
    assert figures["vbl_sink_ua"] == pytest.approx(-0.2, abs=0.001)


def test_absorbing_source_does_not_subtract(table):
    print("checking that the vbl source taking current adds nothing")
    figures = measure(table("power.dat", power_columns(10e-6)))
    assert figures["power_uw"] == pytest.approx(12.0, abs=0.01)


def test_sign_of_supply_current(table):
    print("checking a supply that takes in current reads no power")
    figures = measure(table("power.dat", power_columns(-10e-6)))
    assert figures["power_uw"] == pytest.approx(0.0, abs=0.01)


def test_no_firing_fails(table):
    columns = power_columns(30e-6)
    columns["v(fire)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        measure(table("power.dat", columns))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "power.dat"
    path.write_text("time v(fire)\n0 0\n1e-9 0\n")
    with pytest.raises(MeasureError):
        measure(path)
