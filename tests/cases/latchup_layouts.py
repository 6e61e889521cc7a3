"""Known-answer layouts for layout/latchup_check.py, written as GDS with KLayout's Python.

Usage: latchup_layouts.py FOLDER. Every case is one top cell of rectangles in um:
Activ 1/0, pSD 14/0 and NWell 31/0. A tie is Activ under pSD outside NWell.
The docstring of each case gives its worst distance.
"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# N+ strip 4 um wide and 60 um long, tie 2 x 2 um centred 1 um below it:
# the far corners lie sqrt(1^2 + 61^2) = 61.01 um from the tie's near corner
STRIP = ("n", 0, 0, 4, 60)
TIE_BELOW = ("p", 1, -3, 3, -1)


def case_far_end():
    """Tie at one end of a 60 um strip: worst 61.01 um, fails."""
    return [STRIP, TIE_BELOW]


def case_both_ends():
    """A 30 um strip with a tie at each end: worst sqrt(1^2 + 16^2) = 16.03 um at mid-length, passes."""
    return [("n", 0, 0, 4, 30), TIE_BELOW, ("p", 1, 31, 3, 33)]


def case_tie_in_well():
    """As both_ends, but the upper tie lies in NWell and ties nothing: worst sqrt(1 + 31^2) = 31.02 um, fails."""
    return [("n", 0, 0, 4, 30), TIE_BELOW, ("p", 1, 31, 3, 33), ("w", -1, 30.5, 5, 40)]


def case_n_in_well():
    """A far N+ diffusion inside NWell is a well tap and not judged: worst sqrt(1 + 16^2) = 16.03 um, passes."""
    return case_both_ends() + [("n", 40, 0, 44, 60), ("w", 39, -1, 45, 61)]


def case_near_far():
    """Two squares 2 x 2 um right of a tie 2 x 2 um, their far sides 27 um and 32 um from it: worst 32 um, fails."""
    return [("p", 0, 0, 2, 2), ("n", 27, 0, 29, 2), ("n", 32, 0, 34, 2)]


def case_far_near():
    """As near_far with the squares drawn in the other order: worst 32 um, fails."""
    return [("p", 0, 0, 2, 2), ("n", 32, 0, 34, 2), ("n", 27, 0, 29, 2)]


def case_close_pair():
    """Two squares whose far sides lie 16 um and 10 um right of a tie: worst 16 um, passes."""
    return [("p", 0, 0, 2, 2), ("n", 16, 0, 18, 2), ("n", 10, 0, 12, 2)]


def case_no_tie():
    """N+ diffusion and no tie at all: worst infinite, fails."""
    return [STRIP]


def case_no_activ():
    """NWell only, no Activ: the check can't run."""
    return [("w", 0, 0, 10, 10)]


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    activ, psd, nwell = (layout.layer(*spec) for spec in (ACTIV, PSD, NWELL))
    for kind, x1, y1, x2, y2 in shapes:
        box = db.DBox(x1, y1, x2, y2)
        if kind in "np":
            top.shapes(activ).insert(box)
        if kind == "p":
            top.shapes(psd).insert(box.enlarged(0.03, 0.03))
        if kind == "w":
            top.shapes(nwell).insert(box)
    layout.write(str(Path(folder) / f"{name}.gds"))


def main(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name, case in sorted(globals().items()):
        if name.startswith("case_"):
            write(folder, name[5:], case())


if __name__ == "__main__":
    main(sys.argv[1])
