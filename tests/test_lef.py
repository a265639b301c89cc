"""layout/lef.py: the abstract view of a drawn block from its GDS and its subcircuit.

The test draws a small block `pair` (tests/cases/lef_pair.sp: input A, output Y) with a known bounding
box and two pins, runs the script in the Python that has klayout.db, and reads the LEF back."""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"
PAIR_SP = ROOT / "tests" / "cases" / "lef_pair.sp"
BLOCKS = ["core", "bias", "outbuf", "prescaler", "logicsw"]

# The kit's GDS layers, typed in: drawing 0, pin 2, label 25.
M1, M2, M3 = 8, 10, 30

WRITER = r"""
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
tops = [layout.create_cell(name) for name in spec["tops"]]
top = tops[0]
for ln, dt, x1, y1, x2, y2 in spec["boxes"]:
    top.shapes(layout.layer(ln, dt)).insert(db.DBox(x1, y1, x2, y2))
for ln, dt, text, x, y in spec["texts"]:
    top.shapes(layout.layer(ln, dt)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
child = layout.create_cell("pair_child")
for ln, dt, x1, y1, x2, y2 in spec["child"]:
    child.shapes(layout.layer(ln, dt)).insert(db.DBox(x1, y1, x2, y2))
top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*spec["child_at"]))))
layout.write(spec["path"])
"""

# lef.main with the given table rows added to the script's own.
DRIVER = r"""
import json, sys
sys.path.insert(0, sys.argv[1])
import lef
rows = json.loads(sys.argv[2])
table = dict(lef.TABLE)
table.update({block: {port: tuple(value) for port, value in ports.items()} for block, ports in rows.items()})
sys.exit(lef.main(["lef.py"] + sys.argv[3:], table))
"""

# Each block's table against its subcircuit in spice/.
TABLE_CHECK = r"""
import sys
sys.path.insert(0, sys.argv[1])
import lef
for block in sys.argv[3:]:
    ports = lef.subckt_ports(open(f"{sys.argv[2]}/spice/{block}.sp").read(), block)
    lef.check_table(block, ports, lef.TABLE)
    print(block, " ".join(ports))
"""

TABLE = {"pair": {"A": ["INPUT", "SIGNAL"], "Y": ["OUTPUT", "SIGNAL"]}}


@pytest.fixture(scope="session")
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set: layout/lef.py needs the Python that has klayout.db"
    assert os.access(exe, os.X_OK), f"PYTHON_EXE {exe} is not an executable"
    return exe


def pair(dx=0.0, dy=0.0):
    """The block `pair`: a Metal1 frame from (-2, -1) to (8, 4) in a child cell (the bounding box:
    10 by 5 um); A on Metal2, its 0.4 um pin box at (-0.8, 0.2); Y on Metal3, its 0.6 um pin box at
    (6, 2.2); every shape moved by (dx, dy)."""
    def at(ln, dt, x1, y1, x2, y2):
        return [ln, dt, x1 + dx, y1 + dy, x2 + dx, y2 + dy]
    return {
        "tops": ["pair"],
        "boxes": [at(M2, 0, -1, 0, 0, 1), at(M2, 2, -0.8, 0.2, -0.4, 0.6),
                  at(M3, 0, 5, 2, 7, 3), at(M3, 2, 6, 2.2, 6.6, 2.8)],
        "texts": [[M2, 25, "A", -0.6 + dx, 0.4 + dy], [M3, 25, "Y", 6.3 + dx, 2.5 + dy]],
        "child": [[M1, 0, -2, -1, 8, -0.5], [M1, 0, -2, 3.5, 8, 4]],
        "child_at": [dx, dy],
    }


def write_gds(python_exe, path, spec):
    spec = dict(spec, path=str(path))
    done = subprocess.run([python_exe, "-c", WRITER], input=json.dumps(spec), text=True, capture_output=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    return path


def run_lef(python_exe, gds, spice, out, table=TABLE):
    return subprocess.run([python_exe, "-c", DRIVER, str(LAYOUT), json.dumps(table), str(gds), str(spice),
                           str(out)], text=True, capture_output=True, timeout=60)


def parse(text):
    """{'size', 'origin', 'foreign', 'pins': {name: {direction, use, shapes}}, 'obs': [(layer, box)],
    'order': [pin names]} of the one MACRO in a LEF text."""
    body = re.sub(r"#[^\n]*", "", text)
    macro = re.search(r"MACRO (\S+)(.*?)\nEND \1\n", body, re.S)
    assert macro, text
    inside = macro.group(2)
    out = {"name": macro.group(1), "pins": {}, "order": [], "obs": []}
    out["size"] = tuple(map(float, re.search(r"SIZE (\S+) BY (\S+) ;", inside).groups()))
    out["origin"] = tuple(map(float, re.search(r"ORIGIN (\S+) (\S+) ;", inside).groups()))
    out["foreign"] = re.search(r"FOREIGN (.*?) ;", inside).group(1).split()
    assert re.search(r"CLASS BLOCK ;", inside)
    for name, pin in re.findall(r"\n  PIN (\S+)\n(.*?)\n  END \1", inside, re.S):
        out["order"].append(name)
        out["pins"][name] = {"direction": re.search(r"DIRECTION (\S+) ;", pin).group(1),
                             "use": re.search(r"USE (\S+) ;", pin).group(1), "shapes": shapes(pin)}
    obs = re.search(r"\n  OBS\n(.*?)\n  END(?:\n|$)", inside, re.S)
    out["obs"] = shapes(obs.group(1)) if obs else []
    return out


def shapes(text):
    found, layer = [], None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["LAYER"]:
            layer = fields[1]
        elif fields[:1] == ["RECT"]:
            found.append((layer, tuple(map(float, fields[1:5]))))
        elif fields[:1] == ["POLYGON"]:
            raise AssertionError(f"a POLYGON where only boxes were drawn: {line}")
    return found


def area(boxes):
    return sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes)


def overlaps(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def good(python_exe, tmp_path, spec=None, spice=PAIR_SP, table=TABLE):
    gds = write_gds(python_exe, tmp_path / "pair.gds", spec or pair())
    out = tmp_path / "pair.lef"
    done = run_lef(python_exe, gds, spice, out, table)
    assert done.returncode == 0, done.stderr
    return out.read_text()


# -- Known answers -------------------------------------------------------------------------------------

def test_size_origin_and_foreign(python_exe, tmp_path):
    lef = parse(good(python_exe, tmp_path))
    assert lef["name"] == "pair"
    assert lef["size"] == (10.0, 5.0)
    # geometry in the GDS's coordinates; ORIGIN puts the lower-left corner (-2, -1) on the placement point
    assert lef["origin"] == (2.0, 1.0)
    assert lef["foreign"] == ["pair", "0", "0"]


def test_origin_follows_the_box_when_it_lies_up_and_right(python_exe, tmp_path):
    lef = parse(good(python_exe, tmp_path, pair(dx=5, dy=3)))
    assert lef["size"] == (10.0, 5.0)
    assert lef["origin"] == (-3.0, -2.0)
    assert lef["pins"]["A"]["shapes"] == [("Metal2", (4.2, 3.2, 4.6, 3.6))]


def test_first_lines_say_generated(python_exe, tmp_path):
    head = good(python_exe, tmp_path).splitlines()[:2]
    assert "Generated by layout/lef.py" in " ".join(head) and "do not edit" in " ".join(head)


def test_pins_on_their_metal_and_pin_box(python_exe, tmp_path):
    lef = parse(good(python_exe, tmp_path))
    assert lef["order"] == ["A", "Y"]
    assert lef["pins"]["A"] == {"direction": "INPUT", "use": "SIGNAL",
                                "shapes": [("Metal2", (-0.8, 0.2, -0.4, 0.6))]}
    assert lef["pins"]["Y"] == {"direction": "OUTPUT", "use": "SIGNAL",
                                "shapes": [("Metal3", (6.0, 2.2, 6.6, 2.8))]}


def test_directions_follow_the_table_in_both_orders(python_exe, tmp_path):
    swapped = {"pair": {"A": ["OUTPUT", "CLOCK"], "Y": ["INPUT", "ANALOG"]}}
    lef = parse(good(python_exe, tmp_path, table=swapped))
    assert (lef["pins"]["A"]["direction"], lef["pins"]["A"]["use"]) == ("OUTPUT", "CLOCK")
    assert (lef["pins"]["Y"]["direction"], lef["pins"]["Y"]["use"]) == ("INPUT", "ANALOG")


def test_pins_in_the_subcircuits_order(python_exe, tmp_path):
    spice = tmp_path / "reversed.sp"
    spice.write_text(".subckt pair Y A\nR1 A Y 1k\n.ends pair\n")
    assert parse(good(python_exe, tmp_path, spice=spice))["order"] == ["Y", "A"]


def test_obstructions_cover_the_metal_but_the_pins(python_exe, tmp_path):
    lef = parse(good(python_exe, tmp_path))
    by_layer = {}
    for layer, box in lef["obs"]:
        by_layer.setdefault(layer, []).append(box)
    assert sorted(by_layer) == ["Metal1", "Metal2", "Metal3"]
    assert area(by_layer["Metal1"]) == pytest.approx(10.0)        # two 10 x 0.5 bars of the child cell
    assert area(by_layer["Metal2"]) == pytest.approx(1.0 - 0.16)  # A's 1 um square less its pin box
    assert area(by_layer["Metal3"]) == pytest.approx(2.0 - 0.36)  # Y's 2 x 1 bar less its pin box
    for name, metal in (("A", "Metal2"), ("Y", "Metal3")):
        (layer, pin), = lef["pins"][name]["shapes"]
        assert not any(overlaps(pin, box) for box in by_layer[metal])
    # each obstruction lies within its metal as drawn
    for box in by_layer["Metal2"]:
        assert -1 <= box[0] < box[2] <= 0 and 0 <= box[1] < box[3] <= 1


def test_blocks_tables_match_their_subcircuits(python_exe):
    done = subprocess.run([python_exe, "-c", TABLE_CHECK, str(LAYOUT), str(ROOT)] + BLOCKS, text=True,
                          capture_output=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert [line.split()[0] for line in done.stdout.splitlines()] == BLOCKS


# -- Missing or garbled inputs fail, and leave no LEF behind --------------------------------------------

def refused(python_exe, tmp_path, gds, spice=PAIR_SP, table=TABLE, says=""):
    out = tmp_path / "pair.lef"
    out.write_text("a stale view\n")
    done = run_lef(python_exe, gds, spice, out, table)
    assert done.returncode == 2, done.stdout + done.stderr
    assert not out.exists()
    assert says in done.stderr, done.stderr
    return done


def test_missing_gds_fails(python_exe, tmp_path):
    refused(python_exe, tmp_path, tmp_path / "none.gds", says="no layout")


def test_garbled_gds_fails(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "pair.gds", pair())
    (tmp_path / "cut.gds").write_bytes(gds.read_bytes()[:300])
    refused(python_exe, tmp_path, tmp_path / "cut.gds", says="can't read")


def test_missing_schematic_fails(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "pair.gds", pair())
    refused(python_exe, tmp_path, gds, spice=tmp_path / "none.sp", says="can't read")


def test_schematic_without_the_subcircuit_fails(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "pair.gds", pair())
    spice = tmp_path / "other.sp"
    spice.write_text(".subckt other A Y\nR1 A Y 1k\n.ends other\n")
    refused(python_exe, tmp_path, gds, spice=spice, says="no subcircuit pair")


def test_table_that_differs_from_the_subcircuit_fails(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "pair.gds", pair())
    refused(python_exe, tmp_path, gds, table={"pair": {"A": ["INPUT", "SIGNAL"], "Z": ["OUTPUT", "SIGNAL"]}},
            says="table and subcircuit differ")


def test_unknown_direction_fails(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "pair.gds", pair())
    refused(python_exe, tmp_path, gds, table={"pair": {"A": ["IN", "SIGNAL"], "Y": ["OUTPUT", "SIGNAL"]}},
            says="direction 'IN'")


def test_block_with_no_table_fails(python_exe, tmp_path):
    spec = pair()
    spec["tops"] = ["lone"]
    gds = write_gds(python_exe, tmp_path / "lone.gds", spec)
    spice = tmp_path / "lone.sp"
    spice.write_text(".subckt lone A Y\nR1 A Y 1k\n.ends lone\n")
    refused(python_exe, tmp_path, gds, spice=spice, says="no direction table for block lone")


def test_port_without_label_fails(python_exe, tmp_path):
    spec = pair()
    spec["texts"] = spec["texts"][:1]
    gds = write_gds(python_exe, tmp_path / "pair.gds", spec)
    refused(python_exe, tmp_path, gds, says="no label on metal in pair: Y")


def test_label_without_pin_box_fails(python_exe, tmp_path):
    spec = pair()
    spec["texts"][1] = [M3, 25, "Y", 5.3, 2.5]        # on Y's metal, beside its pin box
    gds = write_gds(python_exe, tmp_path / "pair.gds", spec)
    refused(python_exe, tmp_path, gds, says="has no Metal3 pin box under it")


def test_pin_box_off_its_metal_fails(python_exe, tmp_path):
    spec = pair()
    spec["boxes"][3] = [M3, 2, 6.6, 2.2, 7.2, 2.8]    # half beyond the bar's end at x = 7
    spec["texts"][1] = [M3, 25, "Y", 6.8, 2.5]
    gds = write_gds(python_exe, tmp_path / "pair.gds", spec)
    refused(python_exe, tmp_path, gds, says="pin box of Y on Metal3 is not wholly on Metal3")


def test_label_of_no_port_fails(python_exe, tmp_path):
    spec = pair()
    spec["texts"].append([M2, 25, "B", -0.6, 0.4])
    gds = write_gds(python_exe, tmp_path / "pair.gds", spec)
    refused(python_exe, tmp_path, gds, says="label 'B' on Metal2 is no port of pair")


def test_two_top_cells_fail(python_exe, tmp_path):
    spec = pair()
    spec["tops"] = ["pair", "stray"]
    gds = write_gds(python_exe, tmp_path / "pair.gds", spec)
    refused(python_exe, tmp_path, gds, says="2 top cells")


def test_wrong_argument_count_fails(python_exe, tmp_path):
    done = subprocess.run([python_exe, str(LAYOUT / "lef.py"), "only.gds"], text=True, capture_output=True,
                          timeout=60)
    assert done.returncode == 2 and "usage" in done.stderr
