"""Tests of the prescaler bench's edge count (benches/prescaler_div.sp, its .control block) on clocks with
known answers: the block's measurement lines run in ngspice on ideal PULSE sources for PCK and DIV8."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "prescaler_div.sp"
VDD = 1.2
PERIOD = 1e-9     # PCK


def control_block():
    text = DECK.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert match, "no .control block in the bench"
    return match.group(0)


def run(tmp_path, div8_source, stop=80e-9):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "count.sp"
    deck.write_text("\n".join([
        "* known clocks for the prescaler bench's edge count",
        f"VDD vdd 0 {VDD}",
        f"Vck pck 0 PULSE(0 {VDD} 0.5n 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})",
        f"Rck pck 0 1k",
        div8_source,
        "Rd div8 0 1k",
        f".tran 2p {stop}",
        control_block() + ".end\n",
    ]))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    out = done.stdout + done.stderr
    found = dict(re.findall(r"^(count|ratio)\s*=\s*(\S+)", out, re.M))
    return {k: float(v) for k, v in found.items()}, out


def divided(ratio, delay=0.7e-9):
    """DIV8 as a PULSE of `ratio` PCK periods, rising `delay` after PCK's first rise."""
    period = ratio * PERIOD
    return f"Vd div8 0 PULSE(0 {VDD} {0.5e-9 + delay} 20p 20p {period / 2 - 20e-12} {period})"


def test_divide_by_8(tmp_path):
    found, out = run(tmp_path, divided(8))
    assert found == {"count": 32, "ratio": 8}, out


def test_divide_by_4_is_not_8(tmp_path):
    found, out = run(tmp_path, divided(4))
    assert found == {"count": 16, "ratio": 4}, out


def test_divide_by_16(tmp_path):
    found, out = run(tmp_path, divided(16), stop=130e-9)
    assert found == {"count": 64, "ratio": 16}, out


def test_a_missed_edge_gives_a_fraction(tmp_path):
    # 7.5 PCK periods a DIV8 period: 30 rising PCK edges over four DIV8 periods
    found, out = run(tmp_path, divided(7.5))
    assert found == {"count": 30, "ratio": 7.5}, out


def test_div8_rising_on_a_falling_pck_edge(tmp_path):
    # DIV8 rises on a falling PCK edge: each window still holds 16 rising ones
    found, out = run(tmp_path, divided(4, delay=0.5e-9 + 0.5 * PERIOD))
    assert found == {"count": 16, "ratio": 4}, out


def test_a_stopped_div8_fails(tmp_path):
    found, out = run(tmp_path, "Vd div8 0 0")
    assert "ratio" not in found and "count" not in found, out
    assert re.search(r"error|failed", out, re.I), out


def test_div8_with_too_few_edges_fails(tmp_path):
    found, out = run(tmp_path, divided(8), stop=40e-9)
    assert "ratio" not in found, out
