"""Bias branch error measurement."""

from pathlib import Path

import numpy as np
import pytest

from ifcounter.measure import MeasureError
from ifcounter.measure.bias import BRANCHES, branch_errors, measure

CASES = Path(__file__).parent / "cases"
DESIGN = {"ota": 1e-6, "cmp": 25e-6, "inv": 1e-6, "dly": 1e-6, "kp": 100e-9}


def currents(**errors_pct):
    return {branch: DESIGN[branch] * (1 + errors_pct.get(branch, 0) / 100) for branch in DESIGN}


def steady(table, path_name="bias.dat", points=101, **errors_pct):
    time = np.linspace(0, 4e-6, points)
    columns = {"time": time, "v(vbn)": np.full(points, 0.38)}
    for branch, (meter, _, sign) in BRANCHES.items():
        columns[meter] = np.full(points, sign * currents(**errors_pct)[branch])
    return table(path_name, columns)


def test_exact_currents_read_zero():
    figures = branch_errors(currents())
    assert figures["error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["cmp_ua"] == pytest.approx(25, abs=1e-9)
    assert figures["kp_ua"] == pytest.approx(0.1, abs=1e-9)


def test_worst_keeps_its_sign_in_both_orders():
    assert branch_errors(currents(ota=2, cmp=-3))["error_pct"] == pytest.approx(-3)
    assert branch_errors(currents(ota=-3, cmp=2))["error_pct"] == pytest.approx(-3)
    assert branch_errors(currents(inv=1, kp=5))["error_pct"] == pytest.approx(5)
    assert branch_errors(currents(inv=5, kp=1))["error_pct"] == pytest.approx(5)


def test_half_current_reads_minus_fifty():
    figures = branch_errors(currents(dly=-50))
    assert figures["dly_error_pct"] == pytest.approx(-50)
    assert figures["error_pct"] == pytest.approx(-50)


def test_each_branch_against_its_own_design():
    # 25 uA on the OTA tail is 25 times its design, on the comparator tail exact
    figures = branch_errors({**currents(), "ota": 25e-6})
    assert figures["ota_error_pct"] == pytest.approx(2400)
    assert figures["cmp_error_pct"] == pytest.approx(0, abs=1e-9)


def test_sinks_read_from_negative_meters(table):
    figures = measure(steady(table, inv=2, kp=-1))
    assert figures["inv_error_pct"] == pytest.approx(2, abs=1e-6)
    assert figures["kp_error_pct"] == pytest.approx(-1, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(2, abs=1e-6)


def test_reversed_branch_fails(table):
    path = steady(table)
    text = path.read_text().splitlines()
    header = text[0].split()
    column = header.index("i(vota)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = f"{-float(row[column]):.12e}"
    path.write_text("\n".join([" ".join(header)] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError):
        measure(path)


def test_missing_branch_fails():
    values = currents()
    del values["kp"]
    with pytest.raises(MeasureError):
        branch_errors(values)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "bias.dat")


def test_missing_column_fails(table):
    time = np.linspace(0, 4e-6, 11)
    path = table("bias.dat", {"time": time, "i(vota)": np.full(11, 1e-6)})
    with pytest.raises(MeasureError):
        measure(path)


def test_garbled_table_fails(table):
    path = steady(table)
    path.write_text(path.read_text().replace("e-06", "e-0x", 3))
    with pytest.raises(MeasureError):
        measure(path)


def test_recorded_run_reads_its_figures():
    figures = measure(CASES / "bias_branches_typ.dat")
    assert figures["cmp_ua"] == pytest.approx(24.789, abs=0.01)
    assert figures["kp_error_pct"] == pytest.approx(-0.875, abs=0.01)
    assert figures["error_pct"] == pytest.approx(-0.875, abs=0.01)
