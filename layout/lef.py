# Usage: $PYTHON_EXE layout/lef.py LAYOUT.gds SCHEMATIC.sp OUT.lef
# The abstract view (LEF 5.8) of a drawn block, from its GDS: MACRO of CLASS BLOCK named as the top cell,
# SIZE from the top cell's bounding box, geometry in the GDS's own coordinates and ORIGIN the offset that
# puts the box's lower-left corner on the placement point (FOREIGN at 0 0, the GDS origin being the
# macro's own), one PIN a port of the block's subcircuit, and OBS on every metal that the block uses.
# A pin is its label in the top cell (text on a metal's label purpose) and the pin-purpose boxes of that
# metal under the label; a box that is not wholly on the metal's drawing fails. DIRECTION and USE come
# from TABLE, which must name exactly the subcircuit's ports; pins are written in the subcircuit's order.
# OBS is each metal's drawing, merged over the whole hierarchy, less the pin boxes of that metal: the
# shapes as drawn, so that the top sees where a wire may pass and where it may not.
# Exit 0 written, 2 when the view can't be made (nothing is left at OUT then).
import math
import os
import re
import sys

import klayout.db as db

# (LEF name, GDS layer): drawing 0, pin 2, label 25 (the kit's layer map).
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
DRAWING, PIN, TEXT = 0, 2, 25

POWER = ("INOUT", "POWER")
GROUND = ("INOUT", "GROUND")
# Direction and use of each block's ports: bias lines and currents ANALOG, clocks CLOCK.
TABLE = {
    "core": {"VDD": POWER, "VSS": GROUND, "EN": ("INPUT", "SIGNAL"), "IBIAS": ("INPUT", "ANALOG"),
             "B0": ("INPUT", "SIGNAL"), "B1": ("INPUT", "SIGNAL"), "B2": ("INPUT", "SIGNAL"),
             "B3": ("INPUT", "SIGNAL"), "VBN": ("OUTPUT", "ANALOG"), "VCT": ("INPUT", "ANALOG"),
             "VCTB": ("INPUT", "ANALOG"), "VDT": ("INPUT", "ANALOG"), "DCK": ("OUTPUT", "CLOCK"),
             "PCK": ("OUTPUT", "CLOCK")},
    "bias": {"VDD": POWER, "VSS": GROUND, "EN": ("INPUT", "SIGNAL"), "VCT": ("INPUT", "ANALOG"),
             "VBN": ("INPUT", "ANALOG"), "VCTB": ("OUTPUT", "ANALOG")},
    "outbuf": {"VDD": POWER, "VSS": GROUND, "EN": ("INPUT", "SIGNAL"), "DCK": ("INPUT", "CLOCK"),
               "OUT": ("OUTPUT", "CLOCK")},
    "prescaler": {"VDD": POWER, "VSS": GROUND, "EN": ("INPUT", "SIGNAL"), "PCK": ("INPUT", "CLOCK"),
                  "DIV8": ("OUTPUT", "CLOCK")},
    # VDDL: the logic's switched supply, driven by the header
    "logicsw": {"VDD": POWER, "VSS": GROUND, "EN": ("INPUT", "SIGNAL"), "VDDL": ("OUTPUT", "POWER"),
                "ENL": ("OUTPUT", "SIGNAL")},
}
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT"}
USES = {"SIGNAL", "ANALOG", "CLOCK", "POWER", "GROUND"}


class LefError(Exception):
    pass


def subckt_ports(text, name):
    """The ports of `.subckt name` in SPICE text, continuation lines joined, parameters dropped."""
    joined = re.sub(r"\n\+", " ", text)
    found = None
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            if found is not None:
                raise LefError(f"subcircuit {name} is defined twice")
            found = [f for f in fields[2:] if "=" not in f]
    if not found:
        raise LefError(f"no subcircuit {name} with ports in the schematic")
    if len(set(p.upper() for p in found)) != len(found):
        raise LefError(f"subcircuit {name} names a port twice")
    return found


def read_top(path):
    if not os.path.isfile(path):
        raise LefError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LefError(f"can't read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def find_layer(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    return None if index is None or index < 0 else index


def pins(layout, top, ports):
    """{port: [(metal, Polygon)]} from the top cell's labels and the pin boxes under them."""
    found = {port: [] for port in ports}
    upper = {port.upper(): port for port in ports}
    for metal, number in METALS:
        text_layer = find_layer(layout, number, TEXT)
        if text_layer is None:
            continue
        pin_layer = find_layer(layout, number, PIN)
        drawing_layer = find_layer(layout, number, DRAWING)
        pin_shapes = db.Region(top.shapes(pin_layer)) if pin_layer is not None else db.Region()
        drawing = (db.Region(top.begin_shapes_rec(drawing_layer)).merged() if drawing_layer is not None
                   else db.Region())
        for shape in top.shapes(text_layer).each():
            if not shape.is_text():
                continue
            name = shape.text_string
            if name.upper() not in upper:
                raise LefError(f"label {name!r} on {metal} is no port of {top.name}")
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            under = pin_shapes.interacting(probe)
            if under.is_empty():
                raise LefError(f"label {name} on {metal} at {shape.dtext.trans.disp} has no {metal} pin box under it")
            for polygon in under.each():
                box = db.Region(polygon)
                if not (box - drawing).is_empty():
                    raise LefError(f"pin box of {name} on {metal} is not wholly on {metal}")
                found[upper[name.upper()]].append((metal, polygon))
    missing = [port for port in ports if not found[port]]
    if missing:
        raise LefError(f"ports with no label on metal in {top.name}: {', '.join(missing)}")
    return found


def obstructions(layout, top, pin_shapes):
    """[(metal, [Polygon])]: each metal's drawing, merged, less that metal's pin boxes, in pieces."""
    out = []
    for metal, number in METALS:
        index = find_layer(layout, number, DRAWING)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        cut = db.Region()
        for shapes in pin_shapes.values():
            for pin_metal, polygon in shapes:
                if pin_metal == metal:
                    cut.insert(polygon)
        rest = (region - cut).merged()
        pieces = rest.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        out.append((metal, sorted(pieces.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))))
    return out


def lef_text(layout, top, ports, table, sources):
    dbu = layout.dbu
    digits = max(0, round(-math.log10(dbu)))
    bbox = top.bbox()
    if bbox.empty():
        raise LefError(f"{top.name} is empty")
    # LEF places a macro's geometry plus ORIGIN: -lower left puts the box's corner at the placement point.
    ox, oy = -bbox.left, -bbox.bottom

    def um(value):
        text = f"{value * dbu:.{digits}f}"
        return "0" if float(text) == 0 else text.rstrip("0").rstrip(".") if "." in text else text

    def shape_lines(polygon, indent):
        if polygon.is_box():
            b = polygon.bbox()
            return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"]
        points = " ".join(f"{um(p.x)} {um(p.y)}" for p in polygon.each_point_hull())
        return [f"{indent}POLYGON {points} ;"]

    found = pins(layout, top, ports)
    name = top.name
    lines = [f"# {name}: abstract view of the drawn block. Generated by layout/lef.py from {sources[0]}",
             f"# (top cell {name}) and the subcircuit {name} in {sources[1]}; do not edit.",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  ORIGIN {um(ox)} {um(oy)} ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(bbox.width())} BY {um(bbox.height())} ;"]
    for port in ports:
        direction, use = table[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, _ in METALS:
            shapes = [polygon for m, polygon in found[port] if m == metal]
            if shapes:
                lines.append(f"      LAYER {metal} ;")
                for polygon in shapes:
                    lines += shape_lines(polygon, "        ")
        lines += ["    END", f"  END {port}"]
    obs = obstructions(layout, top, found)
    if obs:
        lines.append("  OBS")
        for metal, polygons in obs:
            lines.append(f"    LAYER {metal} ;")
            for polygon in polygons:
                lines += shape_lines(polygon, "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def check_table(name, ports, table):
    if name not in table:
        raise LefError(f"no direction table for block {name}")
    rows = table[name]
    if set(rows) != set(ports):
        raise LefError(f"{name}: table and subcircuit differ: table only {sorted(set(rows) - set(ports))}, "
                       f"subcircuit only {sorted(set(ports) - set(rows))}")
    for port, (direction, use) in rows.items():
        if direction not in DIRECTIONS or use not in USES:
            raise LefError(f"{name}: port {port} has direction {direction!r} and use {use!r}")
    return rows


def make(gds, spice, table=TABLE):
    layout, top = read_top(gds)
    try:
        with open(spice) as handle:
            text = handle.read()
    except OSError as error:
        raise LefError(f"can't read {spice}: {error.strerror}") from None
    ports = subckt_ports(text, top.name)
    rows = check_table(top.name, ports, table)
    return lef_text(layout, top, ports, rows, (gds, spice))


def main(argv, table=TABLE):
    if len(argv) != 4:
        print("usage: lef.py LAYOUT.gds SCHEMATIC.sp OUT.lef", file=sys.stderr)
        return 2
    gds, spice, out = argv[1:]
    try:
        text = make(gds, spice, table)
    except LefError as error:
        print(f"lef: FAIL: {error}", file=sys.stderr)
        if os.path.exists(out):
            os.remove(out)
        return 2
    with open(out, "w") as handle:
        handle.write(text)
    print(f"lef: {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
