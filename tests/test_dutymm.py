"""Tests of the benches over mismatch (dutymm, dutymid) on synthetic runs with known answers: the bench's
simulation is replaced by a clock whose frequency follows VCT and whose duty follows the VDT level of its
cycle, with the duty settling from a start value where the test asks."""

import math
from types import SimpleNamespace

import pytest

from capravo import bench
from capravo.bench import BenchError, CircuitFailure
from waves import VDD, trapezoid

VCT = bench.VCT_500M["ss_hot"]


def fake_simulate(law, duty_of, stuck_above=None, cut=None, creep=None):
    """A stand-in for bench.simulate: OUT at the frequency law(vct), each cycle's duty share
    duty_of(VDT / VDD) at the level that VDT holds when the cycle rises (the deck's PWL, steps at tv1..tv4).
    OUT sticks high from `stuck_above` on where given; the record ends at `cut` where given; `creep`
    (points, time constant) adds a duty offset that decays from EN rising."""
    calls = []

    def simulate(corner, deck, tag, tstop, **params):
        corner.runs += 1
        if "vdtv" in params:
            level = params.pop("vdtv")
            params.update({f"vdt{index}": level for index in range(5)})
        calls.append((tag, params["vctv"], tstop, dict(params)))
        period = 1 / law(params["vctv"])
        steps = [(0.0, params.get("vdt0", VDD / 2))]
        steps += [(params[f"tv{k}"], params[f"vdt{k}"]) for k in range(1, 5) if f"tv{k}" in params]
        cycles, moment = [], 0.0
        while moment < tstop:
            level = [value for start, value in steps if start <= moment][-1]
            share = duty_of(level / VDD)
            if creep:
                share += creep[0] / 100 * math.exp(-moment / creep[1])
            cycles.append((period, share))
            moment += period
        time, value = trapezoid(cycles, edge=20e-12, step=10e-12, start=0.0)
        keep = [index for index, moment in enumerate(time) if moment <= (cut or tstop)]
        out = [value[index] for index in keep]
        if stuck_above is not None:
            out = [VDD if time[index] >= stuck_above else level for index, level in zip(keep, out)]
        return {"time": [time[index] for index in keep], "out": out}

    return simulate, calls


def run(monkeypatch, capsys, law, duty_of, name="dutymm", **options):
    simulate, calls = fake_simulate(law, duty_of, **options)
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "SHOWN", [])
    corner = SimpleNamespace(name="ss_hot", vdd=VDD, runs=0)
    bench.BENCHES[name](corner)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in figures.items()}, calls


def at_vct(frequency):
    """f = frequency at the corner's VCT for 500 MHz, rising by e^7 a volt."""
    return lambda vct: frequency * math.exp(7 * (vct - VCT))


rising = lambda share: 0.30 + 0.40 * share    # 30 % at VDT = 0, 50 % at VDD/2, 70 % at VDD
falling = lambda share: 0.70 - 0.40 * share   # the same, reversed


def test_one_run_at_the_corner_s_vct(monkeypatch, capsys):
    figures, calls = run(monkeypatch, capsys, at_vct(500e6), rising)
    assert len(calls) == 1
    assert calls[0][1] == pytest.approx(VCT)
    assert calls[0][3]["vdt0"] == 0.0 and calls[0][3]["vdt1"] == VDD
    assert figures["runs"] == 1
    assert figures["f_mhz"] == pytest.approx(500, abs=0.5)
    assert figures["vct_500m_v"] == pytest.approx(VCT, abs=1e-4)
    assert figures["low_pct"] == pytest.approx(30, abs=0.3)
    assert figures["high_pct"] == pytest.approx(70, abs=0.3)


def test_the_levels_are_read_where_they_are_not_as_a_lowest_and_highest(monkeypatch, capsys):
    # a stage whose duty falls with VDT shows 70 % at VDT = 0 and 30 % at VDD, which the rows then fail
    figures, _ = run(monkeypatch, capsys, at_vct(500e6), falling)
    assert figures["low_pct"] == pytest.approx(70, abs=0.3)
    assert figures["high_pct"] == pytest.approx(30, abs=0.3)


@pytest.mark.parametrize("frequency", [460e6, 540e6])
def test_a_sample_off_500_mhz_is_measured_at_the_same_vct(monkeypatch, capsys, frequency):
    # mismatch moves a sample's frequency; the sample is not tuned again (no search)
    figures, calls = run(monkeypatch, capsys, at_vct(frequency), rising)
    assert len(calls) == 1
    assert figures["vct_500m_v"] == pytest.approx(VCT, abs=1e-4)
    assert figures["f_mhz"] == pytest.approx(frequency / 1e6, rel=1e-3)
    assert figures["low_pct"] == pytest.approx(30, abs=0.3)
    assert figures["high_pct"] == pytest.approx(70, abs=0.3)


def test_a_sample_far_from_500_mhz_shows_a_stale_table(monkeypatch, capsys):
    with pytest.raises(BenchError, match="stale"):
        run(monkeypatch, capsys, at_vct(400e6), rising)


def test_a_duty_that_still_moves_holds_the_levels_longer(monkeypatch, capsys):
    # 40 points high at EN, decaying with 20 ns: the first level's halves differ by 0.8 points, then 0.25
    figures, calls = run(monkeypatch, capsys, at_vct(500e6), rising, creep=(40.0, 20e-9))
    assert len(calls) == 2
    assert calls[1][2] > calls[0][2]
    assert figures["low_pct"] == pytest.approx(30.6, abs=0.3)   # 0.6 points of creep left in the window


def test_an_output_stuck_at_the_vdd_level_gives_no_value(monkeypatch, capsys):
    slowest = 500e6 * (1 - bench.MISMATCH_SPREAD)
    first = bench.SETTLE + 12 / slowest
    with pytest.raises(CircuitFailure):
        run(monkeypatch, capsys, at_vct(500e6), rising, stuck_above=first + bench.VDT_SETTLE)


def test_a_record_that_ends_before_the_levels_fails(monkeypatch, capsys):
    with pytest.raises(BenchError):
        run(monkeypatch, capsys, at_vct(500e6), rising, cut=70e-9)


def test_dutymid_reads_the_mid_level_in_one_run(monkeypatch, capsys):
    figures, calls = run(monkeypatch, capsys, at_vct(500e6), lambda share: 0.2 + 0.6 * share, name="dutymid")
    assert len(calls) == 1
    assert calls[0][3]["vdt0"] == VDD / 2
    assert figures["duty_pct"] == pytest.approx(50, abs=0.3)
    assert figures["f_mhz"] == pytest.approx(500, abs=0.5)
