import json
import math
import os
import re
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
PLOT = ROOT / "layout" / "plot.py"

# The kit's GDS layers (tech/drc/rule_decks/layers_def.drc), typed in.
ACTIV = (1, 0)
PSD = (14, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

NAMES = [
    "lu_b_violations",
    "metal1_wide_space_violations", "metal1_10um_space_violations",
    "metal2_wide_space_violations", "metal2_10um_space_violations",
    "metal3_wide_space_violations", "metal3_10um_space_violations",
    "metal4_wide_space_violations", "metal4_10um_space_violations",
    "metal5_wide_space_violations", "metal5_10um_space_violations",
    "topmetal2_wide_space_violations",
]

# A 2 um x 2 um substrate tie at the origin with its Metal1, in every case unless it says otherwise.
TIE = [(*ACTIV, 0, 0, 2, 2), (*PSD, -0.1, -0.1, 2.1, 2.1), (*METAL[1], 0, 0, 2, 2)]

WRITER = r"""
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(spec["top"])
def draw(cell, boxes):
    for ln, dt, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(ln, dt)).insert(db.DBox(x1, y1, x2, y2))
draw(top, spec["boxes"])
if spec["child"]:
    child = layout.create_cell("child")
    draw(child, spec["child"]["boxes"])
    if spec["child"]["at"] is not None:
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*spec["child"]["at"]))))
layout.write(spec["path"])
"""


@pytest.fixture(scope="session")
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set: the rule check needs the Python that has klayout.db"
    assert os.access(exe, os.X_OK), f"PYTHON_EXE {exe} is not an executable"
    return exe


def write_gds(python_exe, path, boxes, top="top", child=None):
    spec = {"path": str(path), "top": top, "boxes": boxes, "child": child}
    done = subprocess.run([python_exe, "-c", WRITER], input=json.dumps(spec), text=True,
                          capture_output=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return path


def run_rules(python_exe, gds, top="top"):
    return subprocess.run([python_exe, str(RULES), str(gds), top], text=True, capture_output=True,
                          timeout=120)


def counts(done):
    """The `name = N` lines; every other line must be an indented detail."""
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("  "):
            continue
        match = re.fullmatch(r"([a-z0-9_]+) = (\d+)", line)
        assert match, f"unparsed line: {line!r}"
        assert match.group(1) not in found, f"{match.group(1)} printed twice"
        found[match.group(1)] = int(match.group(2))
    assert list(found) == NAMES
    return found


def expect(done, **nonzero):
    """Exactly these counts, every other rule 0, and the exit code that goes with them."""
    found = counts(done)
    want = {name: nonzero.get(name, 0) for name in NAMES}
    assert found == want, done.stdout
    assert done.returncode == (1 if any(want.values()) else 0), done.stderr
    return done.stdout


def check(python_exe, tmp_path, boxes, tie=True, **kwargs):
    gds = write_gds(python_exe, tmp_path / "case.gds", (TIE if tie else []) + boxes, **kwargs)
    return run_rules(python_exe, gds)


# LU.b

def nplus(x1, y1, x2, y2):
    return [(*ACTIV, x1, y1, x2, y2)]


def test_tie_alone_is_clean_and_has_nothing_to_check(python_exe, tmp_path):
    out = expect(check(python_exe, tmp_path, []))
    assert "LU.b: no N+ Activ 1/0 outside NWell 31/0: nothing to check" in out
    assert "M2.e: Metal2 10/0 is empty: nothing to check" in out
    assert "TM2.bR: TopMetal2 134/0 is empty: nothing to check" in out
    assert "M1.f: no Metal1 8/0 wider than 10 um: nothing to check" in out


def test_lu_b_clean_near_tie(python_exe, tmp_path):
    expect(check(python_exe, tmp_path, nplus(12, 0, 13, 2)))


# The tie's right edge is at x = 2, its top at y = 2; N+ 1 um x 2 um whose near edge is at the given
# space from it.
SIDES = {
    "right": lambda d: nplus(2 + d, 0, 3 + d, 2),
    "left": lambda d: nplus(-1 - d, 0, -d, 2),
    "above": lambda d: nplus(0, 2 + d, 2, 3 + d),
    "below": lambda d: nplus(0, -1 - d, 2, -d),
}


@pytest.mark.parametrize("side", sorted(SIDES))
def test_lu_b_far_edge_at_19_9_um_passes(python_exe, tmp_path, side):
    expect(check(python_exe, tmp_path, SIDES[side](18.9)))


@pytest.mark.parametrize("side", sorted(SIDES))
def test_lu_b_far_edge_at_20_1_um_fails_once(python_exe, tmp_path, side):
    expect(check(python_exe, tmp_path, SIDES[side](19.1)), lu_b_violations=1)


# Every part counts: the kit's not_interacting would pass this one, whose near edge is within reach.
@pytest.mark.parametrize("side", sorted(SIDES))
def test_lu_b_near_edge_at_19_9_um_fails_once(python_exe, tmp_path, side):
    expect(check(python_exe, tmp_path, SIDES[side](19.9)), lu_b_violations=1)


@pytest.mark.parametrize("side", sorted(SIDES))
def test_lu_b_near_edge_at_20_1_um_fails_once(python_exe, tmp_path, side):
    expect(check(python_exe, tmp_path, SIDES[side](20.1)), lu_b_violations=1)


# N+ 1 um x 1 um off the tie's corner (2, 2), its far or near corner at the given distance on the
# diagonal: a square sizing would reach 28 um there.
def diagonal(far=None, near=None):
    if far is not None:
        a = round(far / math.sqrt(2), 3) - 1
    else:
        a = round(near / math.sqrt(2), 3) + 0.001
    return nplus(2 + a, 2 + a, 3 + a, 3 + a)


def test_lu_b_diagonal_far_corner_at_19_9_um_passes(python_exe, tmp_path):
    expect(check(python_exe, tmp_path, diagonal(far=19.9)))


def test_lu_b_diagonal_far_corner_at_20_1_um_fails(python_exe, tmp_path):
    expect(check(python_exe, tmp_path, diagonal(far=20.1 + 0.002)), lu_b_violations=1)


def test_lu_b_diagonal_near_corner_at_19_9_um_fails(python_exe, tmp_path):
    expect(check(python_exe, tmp_path, diagonal(near=19.9)), lu_b_violations=1)


def test_lu_b_diagonal_near_corner_at_20_1_um_fails(python_exe, tmp_path):
    expect(check(python_exe, tmp_path, diagonal(near=20.1)), lu_b_violations=1)


def test_lu_b_every_part_counts_and_the_box_is_the_part_beyond(python_exe, tmp_path):
    # One N+ strip from 5 um to 28 um off the tie: its part beyond x = 22 fails.
    out = expect(check(python_exe, tmp_path, nplus(7, 0, 30, 1)), lu_b_violations=1)
    assert "(22.000, 0.000; 30.000, 1.000) um" in out


def test_lu_b_counts_two_areas(python_exe, tmp_path):
    boxes = nplus(30, 0, 31, 1) + nplus(0, 40, 1, 41) + nplus(10, 0, 11, 1)
    expect(check(python_exe, tmp_path, boxes), lu_b_violations=2)


def test_lu_b_nplus_inside_nwell_is_not_a_case(python_exe, tmp_path):
    boxes = nplus(30, 0, 31, 1) + [(*NWELL, 28, -2, 33, 3)]
    expect(check(python_exe, tmp_path, boxes))


def test_lu_b_part_outside_nwell_beyond_reach_fails(python_exe, tmp_path):
    boxes = nplus(25, 0, 35, 1) + [(*NWELL, 30, -2, 40, 3)]
    out = expect(check(python_exe, tmp_path, boxes), lu_b_violations=1)
    assert "(25.000, 0.000; 30.000, 1.000) um" in out


def test_lu_b_part_outside_nwell_within_reach_passes(python_exe, tmp_path):
    boxes = nplus(10, 0, 30, 1) + [(*NWELL, 21, -2, 40, 3)]
    expect(check(python_exe, tmp_path, boxes))


def test_lu_b_pplus_in_nwell_is_no_tie(python_exe, tmp_path):
    boxes = [(*ACTIV, 40, 0, 41, 1), (*PSD, 39.9, -0.1, 41.1, 1.1), (*NWELL, 39, -1, 42, 2)]
    boxes += nplus(43, 0, 44, 1)
    expect(check(python_exe, tmp_path, boxes), lu_b_violations=1)


def test_lu_b_pplus_under_pwell_block_is_no_tie(python_exe, tmp_path):
    boxes = [(*ACTIV, 40, 0, 41, 1), (*PSD, 39.9, -0.1, 41.1, 1.1), (*PWELL_BLOCK, 39, -1, 42, 2)]
    boxes += nplus(43, 0, 44, 1)
    expect(check(python_exe, tmp_path, boxes), lu_b_violations=1)


def test_lu_b_a_second_tie_covers(python_exe, tmp_path):
    boxes = [(*ACTIV, 40, 0, 41, 1), (*PSD, 39.9, -0.1, 41.1, 1.1)] + nplus(43, 0, 44, 1)
    expect(check(python_exe, tmp_path, boxes))


def test_lu_b_nsd_drawn_is_still_nplus(python_exe, tmp_path):
    boxes = nplus(30, 0, 31, 1) + [(*NSD, 29.9, -0.1, 31.1, 1.1)]
    expect(check(python_exe, tmp_path, boxes), lu_b_violations=1)


def test_lu_b_activ_under_nsd_block_is_not_nplus(python_exe, tmp_path):
    boxes = nplus(30, 0, 31, 1) + [(*NSD_BLOCK, 29.9, -0.1, 31.1, 1.1)]
    expect(check(python_exe, tmp_path, boxes))


def test_lu_b_without_any_tie_fails(python_exe, tmp_path):
    boxes = nplus(0, 0, 1, 1) + [(*METAL[1], 0, 0, 1, 1)]
    out = expect(check(python_exe, tmp_path, boxes, tie=False), lu_b_violations=1)
    assert "no substrate tie" in out


def test_lu_b_reads_through_hierarchy(python_exe, tmp_path):
    child = {"boxes": nplus(0, 0, 1, 1), "at": [30, 0]}
    expect(check(python_exe, tmp_path, [], child=child), lu_b_violations=1)


# Wide-metal spaces: a wide line of the given width, 5 um tall at x = 100, and a 0.2 um line at the
# given gap to its right whose run beside it is `run`, centred.

def pair(layer, width, gap, run, length=5.0, neighbour=0.2, side="right", horizontal=False):
    x0, y0 = 100.0, 100.0
    wide = (x0, y0, x0 + width, y0 + length)
    if side == "right":
        near = (x0 + width + gap, y0 + (length - run) / 2, x0 + width + gap + neighbour,
                y0 + (length + run) / 2)
    else:
        near = (x0 - gap - neighbour, y0 + (length - run) / 2, x0 - gap, y0 + (length + run) / 2)
    boxes = [wide, near]
    if horizontal:
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    return [(*layer, *[round(v, 3) for v in box]) for box in boxes]


M1_CASES = [
    # width, gap, run, violations
    (0.31, 0.23, 5.0, 0),
    (0.31, 0.22, 5.0, 0),
    (0.31, 0.21, 5.0, 1),
    (0.29, 0.21, 5.0, 0),  # not wider than 0.3 um
    (0.30, 0.21, 5.0, 0),  # 0.3 um is not wider than 0.3 um
    (0.31, 0.21, 0.9, 0),
    (0.31, 0.21, 1.0, 0),  # a run of 1 um is not above 1 um
    (0.31, 0.21, 1.1, 1),
    (0.35, 0.21, 5.0, 1),
]


@pytest.mark.parametrize("width,gap,run,want", M1_CASES)
def test_metal1_wide_space(python_exe, tmp_path, width, gap, run, want):
    expect(check(python_exe, tmp_path, pair(METAL[1], width, gap, run)),
           metal1_wide_space_violations=want)


@pytest.mark.parametrize("side,horizontal", [("left", False), ("right", True), ("left", True)])
def test_metal1_wide_space_other_sides(python_exe, tmp_path, side, horizontal):
    boxes = pair(METAL[1], 0.31, 0.21, 5.0, side=side, horizontal=horizontal)
    expect(check(python_exe, tmp_path, boxes), metal1_wide_space_violations=1)


def test_metal1_wide_space_box(python_exe, tmp_path):
    out = expect(check(python_exe, tmp_path, pair(METAL[1], 0.31, 0.21, 5.0)),
                 metal1_wide_space_violations=1)
    assert "M1.e Metal1 8/0" in out
    assert "(100.310, 100.000; 100.520, 105.000) um" in out


def test_metal1_two_wide_lines_make_one_gap(python_exe, tmp_path):
    boxes = pair(METAL[1], 0.31, 0.21, 5.0, neighbour=0.5)
    expect(check(python_exe, tmp_path, boxes), metal1_wide_space_violations=1)


def test_metal1_gaps_on_both_sides_count_two(python_exe, tmp_path):
    boxes = pair(METAL[1], 0.31, 0.21, 5.0) + pair(METAL[1], 0.31, 0.21, 5.0, side="left")[1:]
    expect(check(python_exe, tmp_path, boxes), metal1_wide_space_violations=2)


def polygon_gds(python_exe, path, layer, points, extra=()):
    code = WRITER.replace('draw(top, spec["boxes"])', 'draw(top, spec["boxes"])\n'
                          'top.shapes(layout.layer(*spec["layer"])).insert('
                          'db.DPolygon([db.DPoint(*p) for p in spec["points"]]))')
    spec = {"path": str(path), "top": "top", "boxes": TIE + list(extra), "child": None,
            "layer": list(layer), "points": points}
    done = subprocess.run([python_exe, "-c", code], input=json.dumps(spec), text=True,
                          capture_output=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return path


def test_metal1_arm_folded_back_beside_its_own_wide_part_fails(python_exe, tmp_path):
    # One polygon: a 0.31 um bar 5 um tall, a bridge at its top, and a 0.2 um arm down its right
    # side at 0.21 um, 4 um long.
    points = [(100, 100), (100, 105), (100.72, 105), (100.72, 101), (100.52, 101), (100.52, 104.5),
              (100.31, 104.5), (100.31, 100)]
    gds = polygon_gds(python_exe, tmp_path / "case.gds", METAL[1], points)
    expect(run_rules(python_exe, gds), metal1_wide_space_violations=1)


# One polygon, 0.31 um wide for 3 um and 0.2 um wide for 3 um above, left edges flush; a 0.2 um line
# at 0.21 um from the narrow part's right edge.
STEP = [(100, 100), (100, 106), (100.2, 106), (100.2, 103), (100.31, 103), (100.31, 100)]


def test_metal1_stepped_line_alone_is_clean(python_exe, tmp_path):
    gds = polygon_gds(python_exe, tmp_path / "case.gds", METAL[1], STEP)
    expect(run_rules(python_exe, gds))


def test_metal1_neighbour_of_the_narrow_part_passes(python_exe, tmp_path):
    gds = polygon_gds(python_exe, tmp_path / "case.gds", METAL[1], STEP,
                      [(*METAL[1], 100.41, 103.5, 100.61, 106)])
    expect(run_rules(python_exe, gds))


def test_metal1_neighbour_of_the_wide_part_fails(python_exe, tmp_path):
    gds = polygon_gds(python_exe, tmp_path / "case.gds", METAL[1], STEP,
                      [(*METAL[1], 100.52, 100.5, 100.72, 102.5)])
    expect(run_rules(python_exe, gds), metal1_wide_space_violations=1)


MN_CASES = [
    (0.40, 0.25, 5.0, 0),
    (0.40, 0.24, 5.0, 0),
    (0.40, 0.23, 5.0, 1),
    (0.38, 0.23, 5.0, 0),  # not wider than 0.39 um
    (0.39, 0.23, 5.0, 0),
    (0.35, 0.21, 5.0, 0),  # a Metal1 violation, not one on Metal2 to 5
    (0.40, 0.23, 0.9, 0),
    (0.40, 0.23, 1.1, 1),
]


@pytest.mark.parametrize("metal", [2, 3, 4, 5])
@pytest.mark.parametrize("width,gap,run,want", MN_CASES)
def test_metaln_wide_space(python_exe, tmp_path, metal, width, gap, run, want):
    expect(check(python_exe, tmp_path, pair(METAL[metal], width, gap, run)),
           **{f"metal{metal}_wide_space_violations": want})


# Lines wider than 10 um: a 1 um neighbour, 12 um tall lines.
F_CASES = [
    # width, gap, run, violations of the 10 um rule
    (10.5, 0.61, 12.0, 0),
    (10.5, 0.60, 12.0, 0),
    (10.5, 0.59, 12.0, 1),
    (9.9, 0.59, 12.0, 0),
    (10.5, 0.59, 9.9, 0),
    (10.5, 0.59, 10.1, 1),
]


@pytest.mark.parametrize("metal", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("width,gap,run,want", F_CASES)
def test_metal_10um_space(python_exe, tmp_path, metal, width, gap, run, want):
    boxes = pair(METAL[metal], width, gap, run, length=12.0, neighbour=1.0)
    expect(check(python_exe, tmp_path, boxes), **{f"metal{metal}_10um_space_violations": want})


def test_metal_10um_gap_under_the_wide_rule_fails_both(python_exe, tmp_path):
    boxes = pair(METAL[2], 10.5, 0.23, 12.0, length=12.0, neighbour=1.0)
    expect(check(python_exe, tmp_path, boxes), metal2_wide_space_violations=1,
           metal2_10um_space_violations=1)


# TopMetal2: a 2 um neighbour beside lines 60 um tall.
TM2_CASES = [
    (5.1, 5.1, 55.0, 0),
    (5.1, 5.0, 55.0, 0),
    (5.1, 4.9, 55.0, 1),
    (4.9, 4.9, 55.0, 0),
    (5.0, 4.9, 55.0, 0),
    (5.1, 4.9, 49.9, 0),
    (5.1, 4.9, 50.1, 1),
]


@pytest.mark.parametrize("width,gap,run,want", TM2_CASES)
def test_topmetal2_wide_space(python_exe, tmp_path, width, gap, run, want):
    boxes = pair(TOPMETAL2, width, gap, run, length=60.0, neighbour=2.0)
    expect(check(python_exe, tmp_path, boxes), topmetal2_wide_space_violations=want)


def test_one_of_each(python_exe, tmp_path):
    boxes = nplus(30, 0, 31, 1) + pair(METAL[1], 0.31, 0.21, 5.0)
    boxes += [(ln, dt, x1 + 50, y1, x2 + 50, y2) for ln, dt, x1, y1, x2, y2 in
              pair(METAL[3], 0.40, 0.23, 5.0)]
    expect(check(python_exe, tmp_path, boxes), lu_b_violations=1,
           metal1_wide_space_violations=1, metal3_wide_space_violations=1)


# Inputs that must fail.

def refuses(done, message):
    assert done.returncode == 2, done.stdout + done.stderr
    assert message in done.stderr, done.stderr
    assert " = " not in done.stdout


def test_missing_gds_fails(python_exe, tmp_path):
    refuses(run_rules(python_exe, tmp_path / "absent.gds"), "cannot open GDS")


def test_text_file_fails(python_exe, tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    refuses(run_rules(python_exe, bad), "is not a GDS stream")


def test_empty_file_fails(python_exe, tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"")
    refuses(run_rules(python_exe, bad), "is not a GDS stream")


def test_garbled_gds_fails(python_exe, tmp_path):
    good = write_gds(python_exe, tmp_path / "good.gds", TIE).read_bytes()
    bad = tmp_path / "bad.gds"
    bad.write_bytes(good[:6] + bytes((7 * i + 3) % 256 for i in range(len(good) - 6)))
    refuses(run_rules(python_exe, bad), "cannot read GDS")


def test_truncated_gds_fails(python_exe, tmp_path):
    good = write_gds(python_exe, tmp_path / "good.gds", TIE).read_bytes()
    bad = tmp_path / "bad.gds"
    bad.write_bytes(good[:len(good) // 2])
    refuses(run_rules(python_exe, bad), "cannot read GDS")


def test_missing_cell_fails(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "case.gds", TIE)
    refuses(run_rules(python_exe, gds, "core"), "cell core is not in")


def test_missing_activ_fails(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "case.gds", [(*METAL[1], 0, 0, 1, 1)])
    refuses(run_rules(python_exe, gds), "Activ 1/0 is missing or empty")


def test_missing_metal1_fails(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "case.gds", TIE[:2])
    refuses(run_rules(python_exe, gds), "Metal1 8/0 is missing or empty")


def test_activ_outside_the_top_cell_fails(python_exe, tmp_path):
    child = {"boxes": TIE, "at": None}
    gds = write_gds(python_exe, tmp_path / "case.gds", [(*METAL[1], 0, 0, 1, 1)], child=child)
    refuses(run_rules(python_exe, gds), "Activ 1/0 is missing or empty")


def test_no_arguments_fails(python_exe):
    done = subprocess.run([python_exe, str(RULES)], text=True, capture_output=True, timeout=60)
    assert done.returncode == 2 and "usage" in done.stderr


# layout/plot.py

def run_plot(python_exe, gds, out, top="top", window=None):
    return subprocess.run([python_exe, str(PLOT), str(gds), top, str(out)] + ([window] if window else []),
                          text=True, capture_output=True, timeout=120)


def png_chunks(data):
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, at = [], 8
    while at < len(data):
        size = struct.unpack(">I", data[at:at + 4])[0]
        chunks.append((data[at + 4:at + 8], data[at + 8:at + 8 + size]))
        at += 12 + size
    return chunks


# The image's columns and rows that hold a coloured pixel, and four quadrants' coloured counts.
PIXELS = r"""
import sys
import klayout.lay as lay
image = lay.PixelBuffer.read_png(sys.argv[1])
w, h = image.width(), image.height()
cols, rows, quads = set(), set(), [0, 0, 0, 0]
for y in range(h):
    for x in range(w):
        if image.pixel(x, y) & 0xFFFFFF != 0xFFFFFF:
            cols.add(x)
            rows.add(y)
            quads[(x >= w // 2) + 2 * (y >= h // 2)] += 1
print(w, h, min(cols), max(cols), min(rows), max(rows), *quads)
"""


def test_plot_writes_a_small_png(python_exe, tmp_path):
    # A 20 um x 10 um cell: Activ over all of it, a tie and a Metal1 strip.
    boxes = [(*ACTIV, 0, 0, 20, 10), (*PSD, 0, 0, 5, 10), (*METAL[1], 8, 2, 12, 8)]
    gds = write_gds(python_exe, tmp_path / "case.gds", boxes)
    out = tmp_path / "case.png"
    done = run_plot(python_exe, gds, out)
    assert done.returncode == 0, done.stderr
    data = out.read_bytes()
    assert len(data) < 100_000
    chunks = png_chunks(data)
    assert chunks[0][0] == b"IHDR"
    width, height = struct.unpack(">II", chunks[0][1][:8])
    assert (width, height) == (800, 400)
    texts = [body for kind, body in chunks if kind == b"tEXt"]
    assert any(b"Written by layout/plot.py" in body for body in texts)
    look = subprocess.run([python_exe, "-c", PIXELS, str(out)], text=True, capture_output=True,
                          timeout=60)
    assert look.returncode == 0, look.stderr
    w, h, left, right, bottom, top, *quads = map(int, look.stdout.split())
    assert (w, h) == (800, 400)
    # The cell spans 20 um of a 21.2 um frame (3 % margins): pixels 22.6 to 777.4 across, 11.3 to
    # 388.7 down; the margins are white.
    assert 21 <= left <= 24 and 776 <= right <= 779
    assert 10 <= bottom <= 13 and 387 <= top <= 390
    assert all(count > 1000 for count in quads), quads


def test_plot_missing_gds_fails(python_exe, tmp_path):
    out = tmp_path / "case.png"
    done = run_plot(python_exe, tmp_path / "absent.gds", out)
    assert done.returncode == 2 and "cannot open GDS" in done.stderr
    assert not out.exists()


def test_plot_garbled_gds_fails(python_exe, tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    out = tmp_path / "case.png"
    done = run_plot(python_exe, bad, out)
    assert done.returncode == 2 and "is not a GDS stream" in done.stderr
    assert not out.exists()


def test_plot_missing_cell_fails(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "case.gds", TIE)
    out = tmp_path / "case.png"
    done = run_plot(python_exe, gds, out, top="core")
    assert done.returncode == 2 and "cell core is not in" in done.stderr
    assert not out.exists()


# Coloured pixels in each band of rows: the whole cell, then each piece of the window under it.
BANDS = r"""
import sys
import klayout.lay as lay
image = lay.PixelBuffer.read_png(sys.argv[1])
edges = [int(v) for v in sys.argv[2:]]
print(image.width(), image.height(), *[sum(1 for y in range(a, b) for x in range(image.width())
                                            if image.pixel(x, y) & 0xFFFFFF != 0xFFFFFF)
                                        for a, b in zip(edges, edges[1:])])
"""


def test_plot_window_stacks_its_pieces_left_first(python_exe, tmp_path):
    # Activ over the left quarter of a 20 um x 10 um cell; the window is the whole cell, cut in two: the
    # left piece (0 to 10 um) holds Activ, the right piece none. Each piece: 800 x round(800 * 2 * 10 /
    # 20) = 800 px, under an 8 px grey bar.
    boxes = [(*ACTIV, 0, 0, 5, 10), (*METAL[1], 19, 9, 20, 10)]
    gds = write_gds(python_exe, tmp_path / "case.gds", boxes)
    out = tmp_path / "case.png"
    done = run_plot(python_exe, gds, out, window="0,0,20,9")
    assert done.returncode == 0, done.stderr
    look = subprocess.run([python_exe, "-c", BANDS, str(out), "0", "400", "408", "1128", "1136", "1856"],
                          text=True, capture_output=True, timeout=120)
    assert look.returncode == 0, look.stderr
    width, height, whole, bar, left, bar2, right = map(int, look.stdout.split())
    assert (width, height) == (800, 400 + 2 * (8 + 720))
    assert whole > 1000 and bar == bar2 == 8 * 800
    # left piece: Activ's hatching over half of its width; right piece: white (the Metal1 square lies
    # above y 9)
    assert left > 10000 and right == 0


@pytest.mark.parametrize("window, said", [("1,2,3", "is not X0,Y0,X1,Y1"), ("5,5,1,1", "is empty"),
                                          ("30,30,40,40", "outside the cell")])
def test_plot_bad_window_fails(python_exe, tmp_path, window, said):
    gds = write_gds(python_exe, tmp_path / "case.gds", TIE)
    out = tmp_path / "case.png"
    done = run_plot(python_exe, gds, out, window=window)
    assert done.returncode == 2 and said in done.stderr
    assert not out.exists()
