"""Add the implant layers that Magic leaves off rhigh resistors."""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def fix(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    fixed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh") or cell.shapes(polyres).is_empty():
            continue

        # Copy the resistor's pSD outline, 0.18 um around its body, to nSD and EXTBlock
        outline = db.Region(cell.shapes(psd))
        for target in (NSD, EXTBLOCK):
            cell.shapes(layout.layer(*target)).insert(outline)
        fixed += 1
    if fixed == 0:
        sys.exit(f"{path}: no rhigh cell found")
    layout.write(path)
    print(f"fix_rhigh: added nSD and EXTBlock to {fixed} rhigh cell(s) in {path}")


if __name__ == "__main__":
    fix(sys.argv[1])
