"""Latch-up rule LU.b on every part of a drawn block's N+ diffusion.

The kit's layout rules (7.2 Latch-up) set a maximum space from any portion
of N+ Activ in PWell to a substrate tie. The kit's KLayout deck flags an N+
region only when no part of it comes within reach of a tie, so a long
diffusion with a tie at one end passes there. This check takes the rule
part by part:

    far = N+ Activ in PWell  -  (substrate ties grown by LU_b)

and the block passes when far is empty. It also reports the worst distance,
the smallest growth of the ties that covers all N+ diffusion. The layers
are derived as in the kit's deck:

    pwell = chip - PWell:block - NWell - ring of DigiSub
    N+    = Activ - (pSD + nSD:block),  in pwell
    tie   = Activ and pSD,              in pwell

Distances are Euclidean, with a 64-sided polygon inside the circle, so a
part is called covered only when it is.

Usage: latchup_check.py [--rules JSON] GDS [GDS ...]
Exit status 0 when every block passes, 1 when a block has a part beyond the
rule, 2 when a block or the rule can't be read.
"""

import json
import math
import os
import sys
from pathlib import Path

import klayout.db as db

RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)
SIDES = 64
RESOLUTION_UM = 0.01
PLACES_SHOWN = 3
USAGE = "usage: latchup_check.py [--rules JSON] GDS [GDS ...]"


class CheckError(Exception):
    """A block or the rule can't be read."""


def rule_um(path):
    """LU_b of the kit's rule values, in um."""
    try:
        values = json.loads(Path(path).read_text())
        value = float(values["drc_rules"]["LU_b"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"no LU_b in {path}: {error}") from error
    if not value > 0:
        raise CheckError(f"LU_b in {path} is {value}")
    return value


def layers(path):
    """N+ diffusion in PWell and substrate ties of the top cell, with the layout's dbu."""
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not readable: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells")
    top = tops[0]

    def region(spec):
        index = layout.find_layer(*spec)
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes.merge()
        return shapes

    activ = region(ACTIV)
    if activ.is_empty():
        raise CheckError(f"{path}: no Activ ({ACTIV[0]}/{ACTIV[1]}) in {top.name}")
    psd, nwell = region(PSD), region(NWELL)
    digisub = region(DIGISUB)
    chip = db.Region(top.bbox())
    pwell = chip - region(PWELL_BLOCK) - nwell - (digisub - digisub.sized(-1))
    n_plus = (activ - (psd + region(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return top.name, n_plus, ties, layout.dbu


def disc(radius):
    """Polygon of SIDES sides inside a circle of radius, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def beyond(n_plus, ties, radius):
    """Parts of n_plus farther than radius (database units) from every tie."""
    if ties.is_empty():
        return n_plus.dup()
    reach = ties.minkowski_sum(disc(radius)) if radius > 0 else ties
    far = n_plus - reach
    far.merge()
    return far


def worst_distance(n_plus, ties, dbu):
    """Smallest growth of the ties, in um, that covers all of n_plus; inf without ties."""
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    box = n_plus.bbox() + ties.bbox()
    high = math.hypot(box.width(), box.height()) / math.cos(math.pi / SIDES) + 1
    low = 0.0
    if beyond(n_plus, ties, 0).is_empty():
        return 0.0
    step = RESOLUTION_UM / dbu
    while high - low > step:
        middle = (low + high) / 2
        if beyond(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def check(path, limit_um):
    """Line of the report and whether the block passes."""
    name, n_plus, ties, dbu = layers(path)
    far = beyond(n_plus, ties, limit_um / dbu)
    worst = worst_distance(n_plus, ties, dbu)
    line = f"{name}: LU.b worst N+ diffusion {worst:.2f} um from a substrate tie (rule {limit_um:.2f} um), {far.count()} part(s) beyond"
    if not far.is_empty():
        places = [p.bbox().center() for p in far.each()]
        places.sort(key=lambda p: (p.x, p.y))
        shown = ", ".join(f"({p.x * dbu:.2f}, {p.y * dbu:.2f})" for p in places[:PLACES_SHOWN])
        more = len(places) - PLACES_SHOWN
        line += f" at {shown}" + (f" and {more} more" if more > 0 else "")
    return line, far.is_empty()


def main(argv):
    args = list(argv)
    rules = None
    if args[:1] == ["--rules"]:
        if len(args) < 2:
            print("latchup_check: --rules needs a file", file=sys.stderr)
            return 2
        rules, args = args[1], args[2:]
    if not args:
        print(USAGE, file=sys.stderr)
        return 2
    if rules is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("latchup_check: PDK_ROOT is not set", file=sys.stderr)
            return 2
        rules = Path(root) / RULES
    try:
        limit = rule_um(rules)
        status = 0
        for path in args:
            line, passed = check(path, limit)
            print(line)
            if not passed:
                status = 1
    except CheckError as error:
        print(f"latchup_check: {error}", file=sys.stderr)
        return 2
    print("latchup_check: " + ("every block passes LU.b" if status == 0 else "LU.b MISSED"))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
