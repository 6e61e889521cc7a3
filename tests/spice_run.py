"""Run a bench deck in ngspice at the typical corner, outside signoff, for circuit-level tests."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

TYPICAL = [
    f".lib {MODELS}/cornerMOSlv.lib mos_tt",
    f".lib {MODELS}/cornerMOShv.lib mos_tt",
    f".lib {MODELS}/cornerRES.lib res_typ",
    f".lib {MODELS}/cornerCAP.lib cap_typ",
    f".lib {MODELS}/cornerHBT.lib hbt_typ",
    f".lib {MODELS}/cornerDIO.lib dio_tt",
    ".temp 27",
    ".param vdd=1.2 v_bl=0.25 v_ref=0.42 v_r=0.92 i_fs=1e-6 f_clk=1e8",
    ".options reltol=1e-4 method=gear gmin=1e-14 abstol=1e-14 rshunt=1e14 chgtol=1e-16",
]


def inlined(lines):
    """Lines with every project .include replaced by the file's own lines, as signoff runs them."""
    result = []
    for line in lines:
        if line.lower().startswith(".include "):
            result.extend(inlined((ROOT / line.split(None, 1)[1].strip()).read_text().splitlines()))
        else:
            result.append(line)
    return result


def typical_deck(bench, extra_lines, folder):
    """Write the bench with the typical header, every cell and extra lines, and return its path."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    cells = sorted(path for path in (ROOT / "cells").glob("*.spice") if path.stem != "ifc_channel")
    body = []
    for line in inlined(lines[1:]):
        if line.strip().lower() == ".control":
            body.extend(extra_lines)
        body.append(line)
    text = [lines[0]] + TYPICAL + [f".include {cell}" for cell in cells] + body
    deck = Path(folder) / f"{bench}.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def start(deck):
    """Start ngspice on a deck in its own folder, with the kit's compiled models loaded."""
    osdi = sorted((MODELS.parent / "osdi").glob("*.osdi"))
    (deck.parent / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))
    log = open(deck.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
