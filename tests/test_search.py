"""Tests of the VCT search step in capravo/bench.py on curves with known answers."""

import math

import pytest

from capravo.bench import _next_vct


def point(vct, frequency):
    return (vct, frequency, None)


def test_secant_on_log_f_hits_an_exponential_exactly():
    # ln f = ln(1e6) + 10 * vct: f = 500 MHz at vct = ln(500) / 10 = 0.6215.
    curve = lambda vct: 1e6 * math.exp(10 * vct)
    got = _next_vct([point(0.5, curve(0.5)), point(0.7, curve(0.7))], 500e6)
    assert got == pytest.approx(math.log(500) / 10, abs=1e-9)


def test_secant_works_in_either_order():
    curve = lambda vct: 1e6 * math.exp(10 * vct)
    one = _next_vct([point(0.5, curve(0.5)), point(0.7, curve(0.7))], 500e6)
    two = _next_vct([point(0.7, curve(0.7)), point(0.5, curve(0.5))], 500e6)
    assert one == pytest.approx(two, abs=1e-9)


def test_parabola_through_three_points_finds_the_bent_curve_root():
    # ln f = 3 + 8 v - 3 v^2 (in ln MHz), rising over 0.3..1.2 V and bending over.
    curve = lambda vct: 1e6 * math.exp(3 + 8 * vct - 3 * vct * vct)
    target = 1e6 * math.exp(3 + 8 * 0.8 - 3 * 0.64)
    got = _next_vct([point(1.2, curve(1.2)), point(1.0, curve(1.0)), point(0.5, curve(0.5))], target)
    assert got == pytest.approx(0.8, abs=1e-9)


def test_the_secant_alone_misses_the_bent_curve():
    # The same curve: two points give a straight line in ln f, which lands away from 0.8 V;
    # this is why the third run uses the parabola.
    curve = lambda vct: 1e6 * math.exp(3 + 8 * vct - 3 * vct * vct)
    target = 1e6 * math.exp(3 + 8 * 0.8 - 3 * 0.64)
    got = _next_vct([point(1.2, curve(1.2)), point(1.0, curve(1.0))], target)
    assert abs(got - 0.8) > 0.05


def test_equal_frequencies_give_no_step():
    assert math.isnan(_next_vct([point(0.5, 1e8), point(0.6, 1e8)], 2e8))


# How the driver reports a circuit that fails against a bench that can't run.

from capravo import bench


def _fake(monkeypatch, action):
    monkeypatch.setitem(bench.BENCHES, "tune", action)
    monkeypatch.setattr(bench, "Corner", lambda: None)
    monkeypatch.setattr(bench, "SHOWN", [])


def test_a_failing_circuit_prints_nan_for_the_figures_it_lacks(monkeypatch, capsys):
    def action(corner):
        bench.show("fmax_ghz", 1.5)
        raise bench.CircuitFailure("out does not oscillate")
    _fake(monkeypatch, action)
    assert bench.main(["bench", "tune"]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert "fmax_ghz = 1.5" in printed
    assert "fmin_mhz = nan" in printed and "ratio = nan" in printed
    assert "fmax_ghz = nan" not in printed


def test_a_bench_that_cannot_run_exits_non_zero_with_no_figure(monkeypatch, capsys):
    def action(corner):
        raise bench.BenchError("ngspice failed")
    _fake(monkeypatch, action)
    assert bench.main(["bench", "tune"]) == 1
    assert "=" not in capsys.readouterr().out


def test_an_unknown_bench_is_refused():
    assert bench.main(["bench", "nokit"]) == 2


# A run that a bench made at the seed stands for the search's first run.

def _curve_runs(monkeypatch, curve):
    """run_at and window_frequency replaced by a known curve f(vct); returns the VCTs run, in order."""
    ran = []

    def run_at(corner, deck, tag, vct, *args, **params):
        ran.append(vct)
        return {"vct": vct}

    monkeypatch.setattr(bench, "run_at", run_at)
    monkeypatch.setattr(bench, "window_frequency", lambda corner, data, node, after, count: curve(data["vct"]))
    monkeypatch.setattr(bench, "seed", lambda corner, target, band: 0.5)
    return ran


CORNER = type("Corner", (), {"vdd": 1.2, "name": "tt"})()


def test_a_first_run_on_the_target_ends_the_search_with_no_run(monkeypatch):
    ran = _curve_runs(monkeypatch, lambda vct: 1e6 * math.exp(10 * vct))
    got = bench.search(CORNER, "duty", 500e6, "t", first=(0.62, 505e6, {"mine": 1}))
    assert got == (0.62, 505e6, {"mine": 1})
    assert ran == []


@pytest.mark.parametrize("seen", [400e6, 600e6])
def test_a_first_run_off_the_target_is_the_secant_s_first_point(monkeypatch, seen):
    # from (0.5 V, seen) the first step is ln(500 MHz / seen) / SLOPE, in either direction
    ran = _curve_runs(monkeypatch, lambda vct: 500e6 * math.exp(bench.SLOPE * (vct - 0.5)) * seen / 500e6)
    vct, frequency, _ = bench.search(CORNER, "duty", 500e6, "t", first=(0.5, seen, None))
    assert ran[0] == pytest.approx(0.5 + math.log(500e6 / seen) / bench.SLOPE, abs=1e-9)
    assert ran[0] != 0.5
    assert frequency == pytest.approx(500e6, rel=0.03)


def test_without_a_first_run_the_search_runs_at_the_seed(monkeypatch):
    ran = _curve_runs(monkeypatch, lambda vct: 500e6 * math.exp(10 * (vct - 0.5)))
    bench.search(CORNER, "duty", 500e6, "t")
    assert ran == [0.5]
