"""Tests of the bench driver's windowed measurements on synthetic clocks with known answers."""

from types import SimpleNamespace

import pytest

from capravo import bench
from capravo.bench import BenchError, CircuitFailure
from capravo.measure import MeasureError
from waves import VDD, trapezoid

CORNER = SimpleNamespace(vdd=VDD)


def clock(cycles, edge=10e-12, step=5e-12, start=0.0):
    """OUT as a trapezoid clock; cycles is a list of (period, duty share), the first rising at `start`."""
    time, value = trapezoid(cycles, edge, step, start)
    return {"time": time, "out": value}


# the record between two times

def test_after_keeps_only_the_window():
    data = {"time": [0.0, 1.0, 2.0, 3.0, 4.0], "out": [0, 1, 2, 3, 4]}
    assert bench._after(data, "out", 1.0, 3.0) == ([1.0, 2.0, 3.0], [1, 2, 3])
    assert bench._after(data, "out", 2.5) == ([3.0, 4.0], [3, 4])


def test_after_fails_on_an_empty_window():
    data = {"time": [0.0, 1.0, 2.0], "out": [0, 1, 2]}
    with pytest.raises(BenchError):
        bench._after(data, "out", 1.2, 1.8)


# duty at each VDT level of one stepped run

def stepped(shares, period=2e-9, cycles=20):
    return clock([(period, share) for share in shares for _ in range(cycles)])


@pytest.mark.parametrize("shares", [(0.30, 0.40, 0.50, 0.60, 0.70), (0.70, 0.60, 0.50, 0.40, 0.30)])
def test_level_duties_reads_each_level_in_either_order(shares):
    hold = 20 * 2e-9
    data = stepped(shares)
    starts = [index * hold for index in range(5)]
    duties, moving = bench.level_duties(CORNER, data, starts, hold, 500e6)
    assert [tag for tag, _ in duties] == ["vdt000", "vdt025", "vdt050", "vdt075", "vdt100"]
    for (_, got), share in zip(duties, shares):
        assert got == pytest.approx(100 * share, abs=0.1)
    assert moving == []
    assert bench.measure.lowest(duties)[1] == pytest.approx(30, abs=0.1)
    assert bench.measure.highest(duties)[1] == pytest.approx(70, abs=0.1)


def test_level_duties_reads_the_duty_bench_s_order():
    # VDD/2 first, then 0, 1/4, 3/4, VDD: each level's tag is its own VDT, not its place in the run
    hold = 20 * 2e-9
    shares = (0.50, 0.30, 0.40, 0.60, 0.70)
    data = stepped(shares)
    starts = [index * hold for index in range(5)]
    duties, _ = bench.level_duties(CORNER, data, starts, hold, 500e6, bench.DUTY_ORDER)
    assert dict(duties) == pytest.approx({"vdt050": 50, "vdt000": 30, "vdt025": 40, "vdt075": 60, "vdt100": 70}, abs=0.1)


def test_level_duties_flags_a_level_that_still_moves():
    hold = 20 * 2e-9
    shares = [0.5] * 20 + [0.3] * 14 + [0.34] * 6 + [0.5] * 60
    data = clock([(2e-9, share) for share in shares])
    starts = [index * hold for index in range(5)]
    _, moving = bench.level_duties(CORNER, data, starts, hold, 500e6)
    assert moving == ["vdt025"]


def test_level_duties_fails_on_a_stuck_level():
    hold = 20 * 2e-9
    data = stepped((0.3, 0.4, 0.5, 0.6, 0.7))
    stuck = [index for index, moment in enumerate(data["time"]) if 2 * hold <= moment < 3 * hold]
    for index in stuck:
        data["out"][index] = VDD
    with pytest.raises(CircuitFailure):
        bench.level_duties(CORNER, data, [index * hold for index in range(5)], hold, 500e6)


# the settled rate of a window

def test_settled_rate_of_a_1ghz_clock_is_not_500mhz():
    data = clock([(1e-9, 0.5)] * 40)
    rate, drift = bench.settled_rate(CORNER, data, 5e-9, 35e-9)
    assert rate == pytest.approx(1e9, rel=1e-4)
    assert drift < 1e-4
    slow = clock([(2e-9, 0.5)] * 40)
    assert bench.settled_rate(CORNER, slow, 5e-9, 75e-9)[0] == pytest.approx(500e6, rel=1e-4)


def test_settled_rate_sees_a_period_that_moves():
    data = clock([(1e-9, 0.5)] * 10 + [(1.01e-9, 0.5)] * 10)
    _, drift = bench.settled_rate(CORNER, data, 0.0, 20.1e-9)
    assert drift == pytest.approx(0.01, abs=0.003)


def test_settled_rate_fails_with_too_few_periods():
    data = clock([(1e-9, 0.5)] * 5)
    with pytest.raises(CircuitFailure):
        bench.settled_rate(CORNER, data, 0.0, 5e-9)


# the last periods before a time

def test_last_periods_reads_the_periods_before_the_end_of_the_window():
    # 1 ns periods, then 2 ns ones after 20 ns: the last ten before 20 ns are 1 GHz, the last ten in all 500 MHz
    data = clock([(1e-9, 0.5)] * 20 + [(2e-9, 0.5)] * 20)
    rate, drift = bench.last_periods(CORNER, data, 0.0, 20.2e-9, 10)
    assert rate == pytest.approx(1e9, rel=1e-4)
    assert abs(drift) < 1e-4
    assert bench.last_periods(CORNER, data, 0.0, 62e-9, 10)[0] == pytest.approx(500e6, rel=1e-4)


@pytest.mark.parametrize("later, sign", [(1.02e-9, 1), (0.98e-9, -1)])
def test_last_periods_gives_the_drift_with_its_sign(later, sign):
    # the last ten whole periods: five of 1 ns, then five 2 % longer or shorter (the record ends at the
    # start of the sixth, before its rising edge crosses VDD/2)
    data = clock([(1e-9, 0.5)] * 15 + [(later, 0.5)] * 6)
    _, drift = bench.last_periods(CORNER, data, 0.0, 40e-9, 10)
    assert drift == pytest.approx(sign * 0.02, abs=0.002)


def test_last_periods_fails_with_too_few_periods():
    data = clock([(1e-9, 0.5)] * 30)
    with pytest.raises(CircuitFailure):
        bench.last_periods(CORNER, data, 25e-9, 31e-9, 10)


# start-up against the period after FINAL_AFTER

def test_settle_time_of_a_decaying_period():
    # periods 1.30, 1.20, 1.10, 1.05, 1.02, then 1.0 ns: the first within 1 % of 1.0 is the sixth
    spans = [1.30e-9, 1.20e-9, 1.10e-9, 1.05e-9, 1.02e-9] + [1.0e-9] * 330
    data = clock([(span, 0.5) for span in spans], step=10e-12)
    got = bench._settle(CORNER, data, 0.0, "test")
    assert got == pytest.approx(sum(spans[:6]), abs=20e-12)


def test_settle_needs_a_record_past_final_after():
    # the last four periods end 10 ns short of FINAL_AFTER
    data = clock([(1.0e-9, 0.5)] * int(round(bench.FINAL_AFTER / 1e-9 - 10)), step=10e-12)
    with pytest.raises(BenchError):
        bench._settle(CORNER, data, 0.0, "test")


# the IBIAS pin's current after wake against its settled value

def pin_record(early, late, woke=100e-9, end=200e-9):
    """A pin current of `early` from wake to 30 ns after it, then `late` to the end."""
    time = [0.0, woke, woke + 30e-9, woke + 30.001e-9, end]
    return {"time": time, "i(vibm)": [late, early, early, late, late]}


def test_reference_excess_of_a_known_step():
    assert bench.reference_excess(pin_record(30e-6, 20e-6), 100e-9) == pytest.approx(50.0)
    # a deficit reads negative, not as the same excess
    assert bench.reference_excess(pin_record(20e-6, 30e-6), 100e-9) == pytest.approx(-100 / 3)


def test_reference_excess_keeps_its_sign_with_the_ammeter_reversed():
    data = pin_record(-30e-6, -20e-6)
    assert bench.reference_excess(data, 100e-9) == pytest.approx(50.0)


def test_reference_excess_fails_without_the_pin_current():
    with pytest.raises(BenchError):
        bench.reference_excess({"time": [0.0, 1e-6], "out": [0.0, 1.0]}, 100e-9)
    with pytest.raises(BenchError):
        bench.reference_excess(pin_record(30e-6, 0.0), 100e-9)


def test_reference_excess_fails_on_a_record_that_ends_before_10_ns():
    data = {"time": [0.0, 100e-9, 105e-9], "i(vibm)": [20e-6, 30e-6, 30e-6]}
    with pytest.raises(MeasureError):
        bench.reference_excess(data, 100e-9)


# the deck that simulate() writes: its stop time, its step and its longest step

def _params_of(path):
    found = {}
    for line in path.read_text().split("\n"):
        if line.startswith(".param"):
            for word in line.split()[1:]:
                name, value = word.split("=")
                found[name] = float(value)
    return found


def _written_params(monkeypatch, tmp_path, deck="wake", **options):
    def run(argv, cwd, stdout, stderr):
        (cwd / "wave.txt").write_text(" time out\n 0 0\n 1e-9 1.2\n")
        return type("Done", (), {"returncode": 0})()
    monkeypatch.setattr(bench.subprocess, "run", run)
    corner = SimpleNamespace(name="tt", vdd=VDD, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n", runs=0)
    bench.simulate(corner, deck, "t", 1e-6, **options)
    return _params_of(tmp_path / "01_t" / "run.sp")


def test_simulate_takes_the_longest_step_equal_to_the_step_unless_told(monkeypatch, tmp_path):
    found = _written_params(monkeypatch, tmp_path)
    assert found["tstop"] == pytest.approx(1e-6)
    assert found["tstep"] == pytest.approx(100e-12)   # Gear (wake deck): 5 ps for each 50 ns of run
    assert found["tmax"] == found["tstep"]


def test_simulate_takes_twice_the_step_under_the_trapezoidal_rule(monkeypatch, tmp_path):
    assert bench.trapezoidal("tune") and not bench.trapezoidal("wake")
    found = _written_params(monkeypatch, tmp_path, deck="tune")
    assert found["tstep"] == pytest.approx(200e-12)   # 10 ps for each 50 ns of run
    assert found["tmax"] == found["tstep"]


def _stopping(monkeypatch, message, times):
    """ngspice stand-in whose first `times` runs stop with `message` in their log."""
    calls = []

    def run(argv, cwd, stdout, stderr):
        calls.append(cwd)
        if len(calls) <= times:
            stdout.write(f"doAnalyses: TRAN:  {message}; time = 8e-08\n")
            return type("Done", (), {"returncode": 1})()
        (cwd / "wave.txt").write_text(" time out\n 0 0\n 1e-9 1.2\n")
        return type("Done", (), {"returncode": 0})()
    monkeypatch.setattr(bench.subprocess, "run", run)
    return calls


def test_a_trapezoidal_run_that_stops_is_made_again_under_gear_at_half_the_steps(monkeypatch, tmp_path):
    calls = _stopping(monkeypatch, "Timestep too small", 1)
    corner = SimpleNamespace(name="tt", vdd=VDD, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n", runs=0)
    data = bench.simulate(corner, "tune", "t", 1e-6)
    assert [folder.name for folder in calls] == ["01_t", "01_t_gear"]
    first, second = _params_of(calls[0] / "run.sp"), _params_of(calls[1] / "run.sp")
    assert second["tstep"] == pytest.approx(first["tstep"] / 2)
    assert second["tmax"] == pytest.approx(first["tmax"] / 2)
    assert (calls[1] / "run.sp").read_text().split("\n")[-3] == ".options method=gear"
    assert data["time"] == [0.0, 1e-9]


def test_a_gear_run_that_stops_fails_at_once(monkeypatch, tmp_path):
    calls = _stopping(monkeypatch, "Timestep too small", 1)
    corner = SimpleNamespace(name="tt", vdd=VDD, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n", runs=0)
    with pytest.raises(bench.BenchError, match="too small"):
        bench.simulate(corner, "wake", "t", 1e-6)
    assert len(calls) == 1


def test_a_trapezoidal_run_that_stops_twice_fails(monkeypatch, tmp_path):
    _stopping(monkeypatch, "Timestep too small", 2)
    corner = SimpleNamespace(name="tt", vdd=VDD, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n", runs=0)
    with pytest.raises(bench.BenchError, match="01_t_gear"):
        bench.simulate(corner, "tune", "t", 1e-6)


def test_a_trapezoidal_run_that_stops_on_another_error_is_not_made_again(monkeypatch, tmp_path):
    calls = _stopping(monkeypatch, "Error: unknown subckt xyz", 1)
    corner = SimpleNamespace(name="tt", vdd=VDD, folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n", runs=0)
    with pytest.raises(bench.BenchError):
        bench.simulate(corner, "tune", "t", 1e-6)
    assert len(calls) == 1


def test_simulate_writes_a_given_step_and_longest_step(monkeypatch, tmp_path):
    found = _written_params(monkeypatch, tmp_path, tstep=20e-12, tmax=1e-9)
    assert (found["tstep"], found["tmax"]) == pytest.approx((20e-12, 1e-9))
