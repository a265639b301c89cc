# Usage: $PYTHON_EXE layout/rules.py LAYOUT.gds TOPCELL
# Exit 0 clean, 1 on a violation, 2 when the check can't run.
import math
import sys

import klayout.db as db

# Layers: the kit's tech/drc/rule_decks/layers_def.drc; derivations: its tech/drc/ihp-sg13g2.drc;
# values: its rule_decks/sg13g2_tech_default.json and the specification.
ACTIV = ("Activ", 1, 0)
PSD = ("pSD", 14, 0)
NSD_BLOCK = ("nSD:block", 7, 21)
NWELL = ("NWell", 31, 0)
PWELL_BLOCK = ("PWell:block", 46, 21)
METAL1 = ("Metal1", 8, 0)
METAL2 = ("Metal2", 10, 0)
METAL3 = ("Metal3", 30, 0)
METAL4 = ("Metal4", 50, 0)
METAL5 = ("Metal5", 67, 0)
TOPMETAL2 = ("TopMetal2", 134, 0)
# nSD (7/0) is not read: the kit marks N+ as Activ without pSD (its nactiv), drawn nSD or not.
# The core has transistors: an empty Activ or Metal1 means a wrong cell or layer map, not a clean cell.
REQUIRED = (ACTIV, METAL1)

# LU.b, 20 um (kit LU_b = 20.0, the specification's 20 um).
LU_B_REACH_UM = 20.0
# Reach drawn as an inscribed 256-gon: short of 20 um by at most 1.5 nm, so never looser than the rule.
LU_B_CIRCLE_POINTS = 256

# (name, kit rule, layer, width above, run above, min space), all um. Kit (json) and specification
# agree on every figure. Width and run are strict (the kit's sizing by half the width and its
# projection_limits(run + 1 nm)).
WIDE_RULES = [
    ("metal1_wide_space_violations", "M1.e", METAL1, 0.30, 1.0, 0.22),
    ("metal1_10um_space_violations", "M1.f", METAL1, 10.0, 10.0, 0.60),
]
for _metal in (METAL2, METAL3, METAL4, METAL5):
    _n = _metal[0][-1]
    WIDE_RULES += [
        (f"metal{_n}_wide_space_violations", f"M{_n}.e", _metal, 0.39, 1.0, 0.24),
        (f"metal{_n}_10um_space_violations", f"M{_n}.f", _metal, 10.0, 10.0, 0.60),
    ]
# TM2.bR is a recommended rule in the kit, run only with its RECOMMENDED switch, and the kit leaves out
# TopMetal2 under IND (27/0); the specification makes it a rule everywhere, which stands here.
WIDE_RULES.append(("topmetal2_wide_space_violations", "TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"  # first record of a GDSII stream: HEADER, 6 bytes


class CheckError(Exception):
    pass


def read_cell(path, top):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as err:
        raise CheckError(f"cannot open GDS {path}: {err.strerror}")
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise CheckError(f"cannot read GDS {path}: {err}")
    if not layout.has_cell(top):
        names = [c.name for c in layout.top_cells()]
        shown = ", ".join(names[:8]) + (f" and {len(names) - 8} more" if len(names) > 8 else "")
        raise CheckError(f"cell {top} is not in {path} (top cells: {shown or 'none'})")
    return layout, layout.cell(top)


def region(layout, cell, layer):
    index = layout.find_layer(layer[1], layer[2])
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def label(layer):
    return f"{layer[0]} {layer[1]}/{layer[2]}"


def box_um(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def markers(found):
    found = found.merged()
    return sorted((p.bbox() for p in found.each()), key=lambda b: (b.left, b.bottom, b.right, b.top))


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / LU_B_CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / LU_B_CIRCLE_POINTS)))
              for k in range(LU_B_CIRCLE_POINTS)]
    return db.Polygon(points)


def check_lu_b(layout, cell, dbu, lines):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    # N+ outside NWell: Activ not pSD, not nSD:block. The kit also leaves out PWell:block (its nact_fet
    # is inside PWell); here N+ there is checked too, the stricter reading of "outside a well".
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    # Tie (ptap): Activ and pSD outside NWell and PWell:block, as the kit's ptap (no Cont needed).
    ptap = (activ & psd) - nwell - region(layout, cell, PWELL_BLOCK)
    notes = []
    if nplus.is_empty():
        notes.append(f"  LU.b: no N+ {label(ACTIV)} outside {label(NWELL)}: nothing to check")
        found = []
    else:
        if ptap.is_empty():
            notes.append(f"  LU.b: no substrate tie ({label(ACTIV)} and {label(PSD)} outside "
                         f"{label(NWELL)}): every N+ area outside NWell fails")
        # Every part of N+, not only whole shapes: the kit's not_interacting passes an N+ area of
        # which any part is within reach; the specification's "every part" is stricter and stands.
        reach = ptap.minkowski_sum(circle(LU_B_REACH_UM / dbu)).merged()
        found = markers(nplus - reach)
    lines.append(f"lu_b_violations = {len(found)}")
    lines.extend(notes)
    for box in found:
        lines.append(f"  LU.b N+ {label(ACTIV)} beyond {LU_B_REACH_UM:g} um of a tie: "
                     f"{box_um(box, dbu)}")
    return len(found)


def check_wide(layout, cell, dbu, lines, rule):
    name, kit_rule, layer, width, run, space = rule
    metal = region(layout, cell, layer)
    if metal.is_empty():
        lines.append(f"{name} = 0")
        lines.append(f"  {kit_rule}: {label(layer)} is empty: nothing to check")
        return 0
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        lines.append(f"{name} = 0")
        lines.append(f"  {kit_rule}: no {label(layer)} wider than {width:g} um: nothing to check")
        return 0
    # Narrow metal against wide, and wide against wide. The kit's one sep of metal against its own
    # wide part is shielded by the coincident wide edges: its run_drc.py --table metal1 reports
    # nothing on a 0.31 um and a 0.5 um line 0.21 um apart.
    options = dict(whole_edges=False, metrics=db.Region.Euclidian, ignore_angle=None,
                   min_projection=round(run / dbu) + 1, max_projection=None, shielded=True,
                   zero_distance_mode=db.Region.NeverIncludeZeroDistance)
    d = round(space / dbu)
    pairs = (metal - wide).separation_check(wide, d, **options)
    pairs += wide.space_check(d, **options)
    found = markers(pairs.polygons(0))
    lines.append(f"{name} = {len(found)}")
    for box in found:
        lines.append(f"  {kit_rule} {label(layer)} space under {space:g} um beside a line wider than "
                     f"{width:g} um over a run above {run:g} um: {box_um(box, dbu)}")
    return len(found)


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    path, top = argv[1], argv[2]
    try:
        layout, cell = read_cell(path, top)
        dbu = layout.dbu
        for layer in REQUIRED:
            if region(layout, cell, layer).is_empty():
                raise CheckError(f"{label(layer)} is missing or empty in cell {top} of {path}")
    except CheckError as err:
        print(f"rules: FAIL: {err}", file=sys.stderr)
        return 2
    lines = []
    total = check_lu_b(layout, cell, dbu, lines)
    for rule in WIDE_RULES:
        total += check_wide(layout, cell, dbu, lines, rule)
    print("\n".join(lines))
    if total:
        print(f"rules: FAIL: {total} violations in cell {top} of {path}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
