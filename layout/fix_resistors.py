"""Add the implant layers that Magic leaves off poly resistors."""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Layers that each resistor needs over its pSD outline
ADDED = {"rhigh": (NSD, EXTBLOCK), "rppd": (EXTBLOCK,)}


def fix(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    fixed = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ADDED or cell.shapes(polyres).is_empty():
            continue

        # Skip a cell read back from a block that was already mended
        if not cell.shapes(extblock).is_empty():
            print(f"fix_resistors: {cell.name} already has EXTBlock")
            continue

        # Copy the resistor's pSD outline, 0.18 um around its body, to the missing layers
        outline = db.Region(cell.shapes(psd))
        for target in ADDED[kind]:
            cell.shapes(layout.layer(*target)).insert(outline)
        fixed += 1
    if fixed == 0:
        sys.exit(f"{path}: no resistor cell to mend")
    layout.write(path)
    print(f"fix_resistors: added the missing implants to {fixed} resistor cell(s) in {path}")


if __name__ == "__main__":
    fix(sys.argv[1])
