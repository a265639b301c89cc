"""Tests of layout/merge.py on small netlists typed here, with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

FINGERS = """* core, extracted
.subckt core VDD VSS A B
X0 sp vp VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.26u pre_layout=0
X1 VDD vp sp VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
X2 sp vp VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
X7 VDD vp sp VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
C0 sp VSS 1.5e-15
X3 A B VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X4 A B VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.26u pre_layout=0
X5 A VDD VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X8 A B VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0 m=2
X6 VDT vdts VSS rhigh l=20u w=0.5u b=0
.ends core
"""


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5:
            found[words[0]] = (words[1:6], dict(word.split("=", 1) for word in words[6:]))
    return found


def test_identical_fingers_become_one_instance_with_their_count():
    merged = devices(merge.merge(FINGERS.splitlines()))
    # X0 and X1 are the same finger turned round (its wider diffusion on VDD); X2 and X7 likewise
    nets, params = merged["X0"]
    assert nets == ["VDD", "vp", "sp", "VDD", "sg13_lv_pmos"]
    assert params["m"] == "2"
    assert (params["ad"], params["as"], params["pd"], params["ps"]) == ("0.34p", "0.19p", "2.68u", "1.38u")
    assert params["w"] == "1u" and params["l"] == "0.26u"
    assert merged["X2"][1]["m"] == "2"
    assert "X1" not in merged and "X7" not in merged


def test_fingers_with_other_junctions_stay_apart():
    merged = devices(merge.merge(FINGERS.splitlines()))
    assert merged["X0"][1]["as"] != merged["X2"][1]["ad"] or merged["X0"][1]["ad"] != merged["X2"][1]["ad"]
    assert {"X0", "X2"} <= set(merged)


def test_other_gate_or_length_stays_apart_and_counts_add():
    merged = devices(merge.merge(FINGERS.splitlines()))
    assert {"X3", "X4", "X5", "X6"} <= set(merged)
    # X8 (m=2) is X3's twin: three in all
    assert merged["X3"][1]["m"] == "3"
    assert merged["X4"][1]["m"] == "1"
    assert "X8" not in merged


def test_everything_else_is_copied():
    lines = merge.merge(FINGERS.splitlines())
    assert "C0 sp VSS 1.5e-15" in lines
    assert lines[0] == "* core, extracted"
    assert lines[-1] == ".ends core"
    assert any(line.startswith("X6 VDT vdts VSS rhigh") for line in lines)


def test_a_garbled_size_fails():
    with pytest.raises(merge.MergeError):
        merge.merge([".subckt c", "X0 d g s b sg13_lv_nmos w=1x l=0.13u ad=1p as=1p pd=1u ps=1u", ".ends"])


def test_a_device_without_w_fails():
    with pytest.raises(merge.MergeError):
        merge.merge([".subckt c", "X0 d g s b sg13_lv_nmos l=0.13u ad=1p as=1p pd=1u ps=1u", ".ends"])


def test_the_script_fails_on_a_missing_or_wrong_file(tmp_path):
    script = ROOT / "layout" / "merge.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"])
    assert missing.returncode != 0
    (tmp_path / "text.spice").write_text("hello\n")
    wrong = subprocess.run([sys.executable, script, tmp_path / "text.spice", tmp_path / "out.spice"])
    assert wrong.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_the_script_writes_the_merged_netlist(tmp_path):
    (tmp_path / "core.spice").write_text(FINGERS)
    done = subprocess.run([sys.executable, ROOT / "layout" / "merge.py", tmp_path / "core.spice", tmp_path / "m.spice"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "8 MOS fingers as 5 instances" in done.stdout
    assert (tmp_path / "m.spice").read_text().startswith("* written by layout/merge.py")
