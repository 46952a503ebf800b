# ============================================================================
# lef_vias.py    add the layout's Via1 cuts to a LEF view
# ============================================================================
#
# $PYTHON_EXE tech/lef_vias.py INPUT.lef LAYOUT.gds OUTPUT.lef

import re
import sys

import klayout.db as db

VIA1 = (19, 0)
CUT_LAYER = "Via1"
METAL_BELOW = "Metal1"
METAL_ABOVE = "Metal2"


class ViaError(Exception):
    pass


# ----------------------------------------------------------------------------
# LEF structure
# ----------------------------------------------------------------------------

def read_ports(lines):
    """Ports and obstruction of the one macro: each a dict of its name, the
    index of its closing END line, and its rectangles per layer."""
    groups = []
    macro = None
    pin = None
    group = None
    layer = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "MACRO":
            if macro is not None:
                raise ViaError(f"line {index + 1}: a second MACRO; one cell a file")
            macro = words[1] if len(words) > 1 else ""
        elif key == "PIN" and group is None:
            pin = words[1] if len(words) > 1 else ""
        elif key == "PORT":
            if pin is None:
                raise ViaError(f"line {index + 1}: PORT outside a PIN")
            group = {"name": pin, "end": None, "rects": {}}
            layer = None
        elif key == "OBS":
            group = {"name": None, "end": None, "rects": {}}
            layer = None
        elif key == "LAYER" and group is not None:
            if len(words) < 3 or words[-1] != ";":
                raise ViaError(f"line {index + 1}: unreadable LAYER statement")
            layer = words[1]
            group["rects"].setdefault(layer, [])
        elif key == "RECT" and group is not None:
            numbers = words[1:5]
            if len(words) != 6 or words[5] != ";" or layer is None:
                raise ViaError(f"line {index + 1}: unreadable RECT statement")
            try:
                box = [float(number) for number in numbers]
            except ValueError:
                raise ViaError(f"line {index + 1}: unreadable RECT statement")
            group["rects"][layer].append(box)
        elif key in ("POLYGON", "PATH", "VIA") and group is not None:
            raise ViaError(f"line {index + 1}: {key} geometry is not handled")
        elif key == "END" and group is not None:
            group["end"] = index
            groups.append(group)
            group = None
            layer = None
        elif key == "END" and len(words) > 1 and words[1] == pin:
            pin = None
    if macro is None:
        raise ViaError("no MACRO in the LEF")
    if group is not None:
        raise ViaError("a PORT or OBS is not closed")
    return macro, groups


def region(rects):
    return db.Region([db.Box(*[round(value * 1000) for value in rect]) for rect in rects])


def covers(rects, cut):
    return (region([cut]) - region(rects)).is_empty()


def overlaps(rects, cut):
    return not (region([cut]) & region(rects)).is_empty()


# ----------------------------------------------------------------------------
# Layout cuts
# ----------------------------------------------------------------------------

def read_cuts(gds_path, macro):
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise ViaError(f"cannot read {gds_path}: {error}")
    cell = layout.cell(macro)
    if cell is None:
        raise ViaError(f"{gds_path} has no cell {macro}")
    index = layout.find_layer(*VIA1)
    if index is None:
        return []
    cuts = []
    region = db.Region(cell.begin_shapes_rec(index))
    for polygon in region.each_merged():
        if not polygon.is_box():
            raise ViaError(f"a Via1 shape of {macro} is not a box: {polygon}")
        box = polygon.bbox()
        cuts.append([box.left * layout.dbu, box.bottom * layout.dbu,
                     box.right * layout.dbu, box.top * layout.dbu])
    return sorted(cuts, key=lambda cut: (cut[1], cut[0]))


# ----------------------------------------------------------------------------
# Placement of each cut
# ----------------------------------------------------------------------------

def place_cuts(groups, cuts):
    placed = {id(group): [] for group in groups}
    for cut in cuts:
        owners = [group for group in groups
                  if covers(group["rects"].get(METAL_ABOVE, []), cut)
                  and overlaps(group["rects"].get(METAL_BELOW, []), cut)]
        if len(owners) != 1:
            where = " ".join(f"{value:.3f}" for value in cut)
            if not owners:
                raise ViaError(f"the Via1 cut at {where} lies in no port or obstruction "
                               f"with {METAL_BELOW} below and {METAL_ABOVE} over it")
            names = ", ".join(group["name"] or "OBS" for group in owners)
            raise ViaError(f"the Via1 cut at {where} lies in more than one group: {names}")
        placed[id(owners[0])].append(cut)
    return placed


def write_lef(lines, groups, placed):
    insert = {}
    for group in groups:
        cuts = placed[id(group)]
        if cuts:
            text = [f"      LAYER {CUT_LAYER} ;\n"]
            for cut in cuts:
                text.append(f"        RECT {cut[0]:.3f} {cut[1]:.3f} {cut[2]:.3f} {cut[3]:.3f} ;\n")
            insert[group["end"]] = text
    out = []
    for index, line in enumerate(lines):
        if index in insert:
            out.extend(insert[index])
        out.append(line)
    return out


def main(arguments):
    if len(arguments) != 3 or "" in arguments:
        raise ViaError("usage: $PYTHON_EXE tech/lef_vias.py INPUT.lef LAYOUT.gds OUTPUT.lef")
    lef_path, gds_path, out_path = arguments
    try:
        with open(lef_path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ViaError(f"cannot read {lef_path}: {error.strerror}")
    if any(re.match(r"\s*LAYER\s+" + CUT_LAYER + r"\b", line) for line in lines):
        raise ViaError(f"{lef_path} already holds {CUT_LAYER} geometry")
    macro, groups = read_ports(lines)
    cuts = read_cuts(gds_path, macro)
    placed = place_cuts(groups, cuts)
    with open(out_path, "w") as handle:
        handle.writelines(write_lef(lines, groups, placed))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ViaError as error:
        print(f"lef_vias: {error}", file=sys.stderr)
        sys.exit(1)
