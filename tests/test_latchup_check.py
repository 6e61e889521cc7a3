"""Latch-up rule LU.b on every part of the N+ diffusion (layout/latchup_check.py).

The check and the known-answer layouts need KLayout's Python, which CI names
in PYTHON_EXE; without it these tests fail.
"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout/latchup_check.py"
CASES = ROOT / "tests/cases/latchup_layouts.py"
LINE = re.compile(r"^(\S+): LU\.b worst N\+ diffusion (\S+) um from a substrate tie \(rule (\S+) um\), (\d+) part\(s\) beyond")

# Worst distance in um and exit status of each case, from the geometry in its docstring
KNOWN = {
    "far_end": (61.01, 1),
    "both_ends": (16.03, 0),
    "tie_in_well": (31.02, 1),
    "n_in_well": (16.03, 0),
    "near_far": (32.0, 1),
    "far_near": (32.0, 1),
    "close_pair": (16.0, 0),
    "no_tie": (float("inf"), 1),
}


def python():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE must name a Python with the klayout module"
    return exe


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup")
    subprocess.run([python(), str(CASES), str(folder)], check=True)
    return folder


def run(*args, env=None):
    done = subprocess.run([python(), str(CHECK), *map(str, args)], capture_output=True, text=True, env=env)
    return done.returncode, done.stdout, done.stderr


def rules(tmp_path, value):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"LU_b": value}}))
    return path


def parse(stdout):
    found = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        if match:
            found[match[1]] = (float(match[2]), float(match[3]), int(match[4]), line)
    return found


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_worst_with_the_kit_rule(cases, name):
    print(f"checking case {name} against the kit's LU_b")
    worst, status = KNOWN[name]
    code, out, err = run(cases / f"{name}.gds")
    assert code == status, out + err
    found = parse(out)[name]
    assert found[1] == pytest.approx(20.0)
    if worst == float("inf"):
        assert found[0] == float("inf")
    else:
        # Inside the 64-sided polygon and the 0.01 um bisection, never below the true distance
        assert worst - 0.01 <= found[0] <= worst * 1.002 + 0.02
    assert (found[2] > 0) == (status == 1)


def test_far_part_is_at_the_far_end(cases):
    print("checking that the part reported lies away from the tie")
    code, out, _ = run(cases / "far_end.gds")
    assert code == 1
    x, y = map(float, re.search(r"at \((\S+), (\S+)\)", out).groups())
    assert x == pytest.approx(2.0, abs=0.01)
    # Beyond 20 um of the tie at y = -1: y from about 19 to 60
    assert y == pytest.approx(39.5, abs=0.1)


def test_rule_value_is_read(cases, tmp_path):
    print("checking that the rule's distance comes from the rule values")
    code, out, _ = run("--rules", rules(tmp_path, 40.0), cases / "near_far.gds")
    assert code == 0, out
    assert parse(out)["near_far"][1] == pytest.approx(40.0)
    code, out, _ = run("--rules", rules(tmp_path, 10.0), cases / "both_ends.gds")
    assert code == 1, out
    assert parse(out)["both_ends"][2] == 1


def test_one_miss_among_several_fails(cases):
    print("checking that one failing block fails the whole run, in both orders")
    for order in (("both_ends", "far_end"), ("far_end", "both_ends")):
        code, out, _ = run(*(cases / f"{name}.gds" for name in order))
        assert code == 1
        assert list(parse(out)) == list(order)
        assert "LU.b MISSED" in out


def test_unreadable_inputs_fail(cases, tmp_path):
    print("checking missing and garbled inputs")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no stream file\n")
    for path in (tmp_path / "missing.gds", garbled, cases / "no_activ.gds"):
        code, out, err = run(path)
        assert code == 2, (path, out, err)
        assert "latchup_check:" in err
    code, _, err = run()
    assert code == 2 and "usage" in err


def test_missing_rule_fails(cases, tmp_path):
    print("checking a rule file without LU_b and a missing kit")
    path = tmp_path / "empty.json"
    path.write_text(json.dumps({"drc_rules": {"LU_a": 20.0}}))
    code, _, err = run("--rules", path, cases / "both_ends.gds")
    assert code == 2 and "no LU_b" in err
    code, _, err = run("--rules", rules(tmp_path, 0.0), cases / "both_ends.gds")
    assert code == 2
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, _, err = run(cases / "both_ends.gds", env=env)
    assert code == 2 and "PDK_ROOT" in err
    env["PDK_ROOT"] = str(tmp_path / "nokit")
    code, _, err = run(cases / "both_ends.gds", env=env)
    assert code == 2 and "no LU_b" in err
