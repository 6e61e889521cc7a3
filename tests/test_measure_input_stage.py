"""Cascode gain of the input stage alone"""

import numpy as np
import pytest
from conftest import write_table

from ifcounter.measure import MeasureError
from ifcounter.measure.input_stage import measure

CURRENT = np.linspace(20e-9, 1e-6, 50)
LEVELS = {"vref": 0.42, "mid": 0.67, "vr": 0.92}


def write_sweeps(folder, gain, slope=2e3, skip=None, levels=LEVELS):
    """bl falling with current through 0.25 V at half scale, its gate-source voltage falling 0.5 V / gain over the swing."""
    for place, vint in levels.items():
        if place == skip:
            continue
        bitline = 0.25 - slope * (CURRENT - 0.5e-6)
        write_table(folder / f"static_{place}.dat", {
            "i-sweep": CURRENT,
            "v(bl)": bitline,
            "v(vint)": np.full_like(CURRENT, vint),
            "v(xdut.gate)": bitline + 0.3 - (vint - 0.42) / gain,
        })


@pytest.mark.parametrize("gain", [150.0, 300.0])
def test_known_gain(tmp_path, gain):
    print(f"checking a cascode gain of {gain:g}")
    write_sweeps(tmp_path, gain)
    figures = measure(tmp_path)
    assert figures["cascode_gain"] == pytest.approx(gain, rel=0.01)
    assert figures["bl_half_mv"] == pytest.approx(250.0, abs=0.01)
    assert figures["bl_static_mv"] == pytest.approx(2e3 * 0.5e-6 * 1e3, rel=0.01)


def test_missing_sweep_fails(tmp_path):
    print("checking that a missing sweep at vr is refused")
    write_sweeps(tmp_path, 150.0, skip="vr")
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    print("checking that a garbled sweep is refused")
    write_sweeps(tmp_path, 150.0)
    path = tmp_path / "static_mid.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_swapped_levels_fail(tmp_path):
    print("checking that vint held lower at vr than at vref is refused")
    write_sweeps(tmp_path, 150.0, levels={"vref": 0.92, "mid": 0.67, "vr": 0.42})
    with pytest.raises(MeasureError):
        measure(tmp_path)
