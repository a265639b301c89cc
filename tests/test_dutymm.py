"""Tests of the dutymm bench's measurement on synthetic runs with known answers: the bench's simulation is
replaced by a clock whose frequency follows VCT and whose duty follows the VDT level of its cycle."""

import math
from types import SimpleNamespace

import pytest

from capravo import bench
from capravo.bench import BenchError, CircuitFailure
from waves import VDD, trapezoid

SEED = bench.seed(SimpleNamespace(name="ss_hot", vdd=VDD), 500e6, 15)


def fake_simulate(law, duty_of, stuck_above=None, cut=None):
    """A stand-in for bench.simulate: OUT at the frequency law(vct), each cycle's duty share
    duty_of(VDT / VDD) at the level that VDT holds when the cycle rises (the deck's PWL, steps at tv1..tv4).
    OUT sticks high from `stuck_above` on where given; the record ends at `cut` where given."""
    calls = []

    def simulate(corner, deck, tag, tstop, **params):
        corner.runs += 1
        if "vdtv" in params:
            level = params.pop("vdtv")
            params.update({f"vdt{index}": level for index in range(5)})
        calls.append((tag, params["vctv"], tstop))
        period = 1 / law(params["vctv"])
        steps = [(0.0, params.get("vdt0", VDD / 2))]
        steps += [(params[f"tv{k}"], params[f"vdt{k}"]) for k in range(1, 5) if f"tv{k}" in params]
        cycles, moment = [], 0.0
        while moment < tstop:
            level = [value for start, value in steps if start <= moment][-1]
            cycles.append((period, duty_of(level / VDD)))
            moment += period
        time, value = trapezoid(cycles, edge=20e-12, step=10e-12, start=0.0)
        keep = [index for index, moment in enumerate(time) if moment <= (cut or tstop)]
        out = [value[index] for index in keep]
        if stuck_above is not None:
            out = [VDD if time[index] >= stuck_above else level for index, level in zip(keep, out)]
        return {"time": [time[index] for index in keep], "out": out}

    return simulate, calls


def run(monkeypatch, capsys, law, duty_of, **options):
    simulate, calls = fake_simulate(law, duty_of, **options)
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "SHOWN", [])
    corner = SimpleNamespace(name="ss_hot", vdd=VDD, runs=0)
    bench.bench_dutymm(corner)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in figures.items()}, calls


def at_seed(frequency):
    """f = frequency at the seed VCT, rising by e^7 a volt."""
    return lambda vct: frequency * math.exp(7 * (vct - SEED))


rising = lambda share: 0.30 + 0.40 * share    # 30 % at VDT = 0, 50 % at VDD/2, 70 % at VDD
falling = lambda share: 0.70 - 0.40 * share   # the same, reversed


def test_one_run_where_the_seed_gives_500_mhz(monkeypatch, capsys):
    figures, calls = run(monkeypatch, capsys, at_seed(500e6), rising)
    assert len(calls) == 1
    assert figures["runs"] == 1
    assert figures["f_mhz"] == pytest.approx(500, abs=0.5)
    assert figures["vct_500m_v"] == pytest.approx(SEED, abs=1e-4)
    assert figures["low_pct"] == pytest.approx(30, abs=0.3)
    assert figures["high_pct"] == pytest.approx(70, abs=0.3)


def test_the_levels_are_read_where_they_are_not_as_a_lowest_and_highest(monkeypatch, capsys):
    # a stage whose duty falls with VDT shows 70 % at VDT = 0 and 30 % at VDD, which the rows then fail
    figures, _ = run(monkeypatch, capsys, at_seed(500e6), falling)
    assert figures["low_pct"] == pytest.approx(70, abs=0.3)
    assert figures["high_pct"] == pytest.approx(30, abs=0.3)


def test_the_search_goes_on_where_the_seed_misses(monkeypatch, capsys):
    # 400 MHz at the seed VCT: 20 % off, outside the search's 3 %; the levels follow at the VCT found
    figures, calls = run(monkeypatch, capsys, at_seed(400e6), rising)
    assert len(calls) >= 3
    assert calls[0][1] == pytest.approx(SEED)
    assert calls[-1][0] == "levels"
    assert calls[-1][1] == pytest.approx(figures["vct_500m_v"])
    assert figures["vct_500m_v"] > SEED + 0.02
    assert figures["f_mhz"] == pytest.approx(500, rel=bench.SEARCH_TOLERANCE)
    assert figures["low_pct"] == pytest.approx(30, abs=0.3)
    assert figures["high_pct"] == pytest.approx(70, abs=0.3)


def test_an_output_stuck_at_the_vdd_level_gives_no_value(monkeypatch, capsys):
    first = bench.SETTLE + 16e-9 + 1.3 * 13 / 500e6 + (bench.VDT_SETTLE + 12 / (500e6 * (1 - bench.SEARCH_TOLERANCE)))
    with pytest.raises(CircuitFailure):
        run(monkeypatch, capsys, at_seed(500e6), rising, stuck_above=first + 2e-9)


def test_a_record_that_ends_before_the_levels_fails(monkeypatch, capsys):
    with pytest.raises(BenchError):
        run(monkeypatch, capsys, at_seed(500e6), rising, cut=92e-9)
