# ============================================================================
# implants.py    add the template's pSD bands to a cell GDS
# ============================================================================
#
# $PYTHON_EXE tech/implants.py INPUT.gds OUTPUT.gds CELL
# Magic draws pSD only around p-type diffusion, which leaves gaps narrower
# than pSD.b at every cell side. The kit template runs pSD across the whole
# PMOS band and 0.07 um past both sides, so abutting bands merge; the same
# bands are added here in both halves of the double-height cell.

import os
import sys

import klayout.db as db

PSD = (14, 0)
OUTLINE = (189, 4)
ROW = 3.78
BAND = (1.76, 3.60)
OVERHANG = 0.07


def fail(message):
    sys.stderr.write(f"implants: {message}\n")
    sys.exit(1)


def main(argv):
    if len(argv) != 4:
        fail("usage: implants.py INPUT.gds OUTPUT.gds CELL")
    source, target, name = argv[1:]

    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"{source} has no cell {name}")

    outline = layout.find_layer(*OUTLINE)
    if outline is None or cell.shapes(outline).is_empty():
        fail(f"{name} has no cell outline on layer {OUTLINE[0]}/{OUTLINE[1]}")
    box = cell.dbbox_per_layer(outline)
    if abs(box.bottom) > 1e-6 or abs(box.height() - 2 * ROW) > 1e-6:
        fail(f"{name} outline {box} is not a double-height cell")

    psd = layout.layer(*PSD)
    left = box.left - OVERHANG
    right = box.right + OVERHANG
    bottom_band = db.DBox(left, BAND[0], right, BAND[1])
    top_band = db.DBox(left, 2 * ROW - BAND[1], right, 2 * ROW - BAND[0])
    for band in (bottom_band, top_band):
        cell.shapes(psd).insert(band)

    # merge so that the pSD layer holds clean polygons
    region = db.Region(cell.shapes(psd))
    region.merge()
    cell.shapes(psd).clear()
    cell.shapes(psd).insert(region)

    folder = os.path.dirname(target)
    try:
        if folder:
            os.makedirs(folder, exist_ok=True)
        layout.write(target)
    except (OSError, RuntimeError) as error:
        fail(f"cannot write {target}: {error}")


if __name__ == "__main__":
    main(sys.argv)
