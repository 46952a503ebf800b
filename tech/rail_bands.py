# ============================================================================
# rail_bands.py    keep cell metal out of the supply via bands
# ============================================================================

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Template and kit values
# ----------------------------------------------------------------------------

OUTLINE     = (189, 4)
CELL_HEIGHT = 7.56
RAILS       = (("VSS", 0.00), ("VDD", 3.78), ("VSS", 7.56))

# Reach of each band from the rail centre line, the pad of the grid's via
# stack plus the layer spacing. A cut takes the wider band of its two metals.
BANDED = (
    ("Metal2", 10, 0.355),
    ("Via2",   29, 0.355),
    ("Metal3", 30, 0.310),
    ("Via3",   49, 0.355),
    ("Metal4", 50, 0.355),
    ("Via4",   66, 0.550),
    ("Metal5", 67, 0.550),
)

FORBIDDEN = (
    ("TopVia1",   125),
    ("TopMetal1", 126),
    ("TopVia2",   133),
    ("TopMetal2", 134),
)

# GDS HEADER record
GDS_SIGNATURE = b"\x00\x06\x00\x02"


class BandError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------------

def read_layout(path):
    try:
        with open(path, "rb") as handle:
            opening = handle.read(4)
    except OSError as error:
        raise BandError(f"cannot read {path}: {error.strerror}")
    # KLayout guesses the format and would take a CIF text for a layout
    if opening != GDS_SIGNATURE:
        raise BandError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise BandError(f"cannot read {path}: {error}")
    return layout


def to_grid(layout, value):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise BandError(f"{value} um is off the database grid of {layout.dbu} um")
    return round(units)


# Every datatype of a layer number counts (drawing, pin, fill and markers
# alike); texts are labels without area and are left out.
def layer_shapes(layout, cell, number):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != number:
            continue
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        region = db.Region(shapes)
        region.merged_semantics = False
        for polygon in region.each():
            found.append((f"{info.layer}/{info.datatype}", polygon))
    return found


def read_outline(layout, cell, name):
    index = layout.find_layer(*OUTLINE)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise BandError(f"{name} has no cell outline on layer {OUTLINE[0]}/{OUTLINE[1]}")
    if region.count() != 1 or not next(region.each()).is_box():
        raise BandError(f"the outline of {name} is not one box")
    box = region.bbox()
    height = to_grid(layout, CELL_HEIGHT)
    if box.bottom != 0 or box.height() != height:
        found = box.to_dtype(layout.dbu)
        raise BandError(f"the outline of {name} spans y {found.bottom:.3f} to {found.top:.3f}, "
                        f"not 0 to {CELL_HEIGHT:.3f}")
    return box


# ----------------------------------------------------------------------------
# Band check
# ----------------------------------------------------------------------------

def describe(layout, polygon):
    box = polygon.bbox().to_dtype(layout.dbu)
    return f"box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}"


def check_cell(path, name):
    layout = read_layout(path)
    cell = layout.cell(name)
    if cell is None:
        raise BandError(f"{path} has no cell {name}")
    outline = read_outline(layout, cell, name)

    violations = []
    extent = cell.bbox() + outline
    for layer, number, reach in BANDED:
        bands = []
        for rail, level in RAILS:
            centre = to_grid(layout, level)
            half = to_grid(layout, reach)
            band = db.Box(extent.left - 1, centre - half, extent.right + 1, centre + half)
            bands.append((f"{rail} {level:.2f}", db.Region(band)))
        for source, polygon in layer_shapes(layout, cell, number):
            shape = db.Region(polygon)
            hit = [rail for rail, band in bands if not (shape & band).is_empty()]
            if hit:
                violations.append(f"{layer} {source} {describe(layout, polygon)} "
                                  f"within {reach:.3f} of rail {' and '.join(hit)}")

    for layer, number in FORBIDDEN:
        for source, polygon in layer_shapes(layout, cell, number):
            violations.append(f"{layer} {source} {describe(layout, polygon)} "
                              f"on a layer no cell may draw")
    return violations


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if not arguments or len(arguments) % 2 != 0:
        print("rail-bands: usage: $PYTHON_EXE tech/rail_bands.py GDS CELL ?GDS CELL ...?",
              file=sys.stderr)
        return 2

    errors = 0
    dirty = 0
    for path, name in zip(arguments[0::2], arguments[1::2]):
        try:
            violations = check_cell(path, name)
        except BandError as error:
            print(f"rail-bands {name}: error: {error}", file=sys.stderr)
            errors += 1
            continue
        for violation in violations:
            print(f"rail-bands {name}: {violation}")
        if violations:
            print(f"rail-bands {name}: {len(violations)} shapes in the bands")
            dirty += 1
        else:
            print(f"rail-bands {name}: clean")

    sys.stdout.flush()
    if errors:
        return 2
    return 1 if dirty else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
