"""Tests of the model's fit, its parameter file, its runs in Icarus and the model bench's stepped-run
measurements, on synthetic grids and waveforms with known answers."""

import math
import shutil
from types import SimpleNamespace

import pytest

from capravo import bench, model
from capravo.bench import CircuitFailure
from capravo.measure import MeasureError
from capravo.model import FitError

CASES = model.ROOT / "tests" / "cases"

# A parameter set of the size that the tt runs give (its values typed for the tests).
KNOWN = {"VDD": 1.2, "TEMP_C": 27.0, "C_T": 20e-15, "GI": 50.0, "RS": 2800.0, "G0": 3e-5, "VT": 0.5,
         "NS": 1.2, "GFI": 0.22, "D0": 31.0, "D1": 44.0, "D2": -4.0, "DUTY_F": 5e8,
         "SU_T0": 15e-9, "SU_K": 3.0, "IBIAS_STOP": 2e-6}
IBIAS = 20e-6
GRID = bench.model_grid(1.2)


def grid_points(p=KNOWN, band=15):
    return [(vct, model.frequency(p, vct, IBIAS, band)) for vct in GRID]


# the laws

def test_grid_is_seven_points_from_0v3_to_vdd():
    assert GRID[0] == pytest.approx(0.3) and GRID[-1] == pytest.approx(1.2) and len(GRID) == 7
    assert GRID[3] == pytest.approx(0.75)


def test_frequency_rises_with_vct_and_band():
    f = [freq for _, freq in grid_points()]
    assert all(later > earlier for earlier, later in zip(f, f[1:]))
    assert model.frequency(KNOWN, 1.2, IBIAS, 15) > model.frequency(KNOWN, 1.2, IBIAS, 7) > model.frequency(KNOWN, 1.2, IBIAS, 0)


def test_period_is_linear_in_the_tg_resistance():
    # 1/f = 2 N C_T (1/G_M + R_TG): at VCT = VDD the band law 1/f = 1/fs + 1/(a I)
    p = KNOWN
    tau = 2 * 3 * p["C_T"]
    current = model.band_current(IBIAS, 15)
    r_tg = 1 / (model.g_tg(p, 1.2) + p["GFI"] * current)
    assert 1 / model.frequency(p, 1.2, IBIAS, 15) == pytest.approx(tau * (1 / (p["GI"] * current) + p["RS"] + r_tg))


# the fit of the VCT law

def fit_points(p=KNOWN):
    """The fit's five points: four grid points and the gain point."""
    gain = bench.gain_vct(GRID)
    return [grid_points(p)[i] for i in bench.MODEL_FIT] + [(gain, model.frequency(p, gain, IBIAS, 15))]


def test_fit_tuning_recovers_a_known_grid():
    points = grid_points()
    fitted, worst = model.fit_tuning(fit_points(), 27.0, KNOWN["C_T"])
    assert worst < 0.01
    p = {**KNOWN, "G0": fitted["G0"], "VT": fitted["VT"], "NS": fitted["NS"]}
    current = model.band_current(IBIAS, 15)
    for vct, f in points:
        tau = 2 * 3 * KNOWN["C_T"]
        period = tau * (fitted["RM"] + 1 / (model.g_tg(p, vct) + fitted["GF"]))
        assert 1 / period == pytest.approx(f, rel=0.005)
    assert fitted["GF"] == pytest.approx(KNOWN["GFI"] * current, rel=0.05)
    assert fitted["NS"] == pytest.approx(KNOWN["NS"], rel=0.05) and fitted["VT"] == pytest.approx(KNOWN["VT"], abs=0.01)


@pytest.mark.parametrize("ns", [0.9, 1.6])
def test_fit_tuning_finds_the_slope_factor(ns):
    p = {**KNOWN, "NS": ns}
    fitted, _ = model.fit_tuning(fit_points(p), 27.0, KNOWN["C_T"])
    assert fitted["NS"] == pytest.approx(ns, rel=0.05)


def test_fit_tuning_needs_five_points():
    with pytest.raises(FitError):
        model.fit_tuning(fit_points()[:4], 27.0, KNOWN["C_T"])


def test_fit_tuning_in_either_order():
    points = fit_points()
    one, _ = model.fit_tuning(points, 27.0, KNOWN["C_T"])
    two, _ = model.fit_tuning(points[::-1], 27.0, KNOWN["C_T"])
    assert one["VT"] == pytest.approx(two["VT"], abs=1e-6)


def test_a_point_off_by_two_shows_in_the_check():
    points = grid_points()
    fit = fit_points()
    fit[3] = (fit[3][0], 2 * fit[3][1])
    fitted, _ = model.fit_tuning(fit, 27.0, KNOWN["C_T"])
    tau = 2 * 3 * KNOWN["C_T"]
    p = {**KNOWN, "G0": fitted["G0"], "VT": fitted["VT"], "NS": fitted["NS"]}
    errors = [abs(tau * (fitted["RM"] + 1 / (model.g_tg(p, points[i][0]) + fitted["GF"])) * points[i][1] - 1) for i in bench.MODEL_CHECK]
    assert max(errors) > 0.05


def test_fit_tuning_refuses_f_falling_with_vct():
    points = [(vct, f) for (vct, _), (_, f) in zip(grid_points(), grid_points()[::-1])]
    with pytest.raises(FitError):
        model.fit_tuning([points[i] for i in (0, 1, 2, 4, 6)], 27.0, KNOWN["C_T"])


@pytest.mark.parametrize("points", [
    [(0.3, 6e7), (0.6, 5e8), (0.9, 1e9), (1.2, 1.8e9)],
    [(0.3, 6e7), (0.6, 5e8), (0.65, 6e8), (0.9, math.nan), (1.2, 1.8e9)],
    [(0.3, 6e7), (0.6, 5e8), (0.6, 6e8), (0.9, 1e9), (1.2, 1.8e9)],
    [(0.3, 6e7), (0.6, 5e8), (0.65, 6e8), (0.9, "1e9"), (1.2, 1.8e9)],
    [(0.3, -6e7), (0.6, 5e8), (0.65, 6e8), (0.9, 1e9), (1.2, 1.8e9)],
])
def test_fit_tuning_refuses_missing_or_garbled_points(points):
    with pytest.raises(FitError):
        model.fit_tuning(points, 27.0, 20e-15)


# the band, duty and start-up laws

def test_fit_band_recovers_gi_and_rs():
    f15, f7 = model.frequency(KNOWN, 1.2, IBIAS, 15), model.frequency(KNOWN, 1.2, IBIAS, 7)
    got = model.fit_band(f15, f7, 7, IBIAS, KNOWN["C_T"], model.g_tg(KNOWN, 1.2), KNOWN["GFI"])
    assert got["GI"] == pytest.approx(KNOWN["GI"], rel=1e-6)
    assert got["RS"] == pytest.approx(KNOWN["RS"], rel=1e-6)


def test_fit_band_refuses_swapped_bands():
    f15, f7 = model.frequency(KNOWN, 1.2, IBIAS, 15), model.frequency(KNOWN, 1.2, IBIAS, 7)
    with pytest.raises(FitError):
        model.fit_band(f7, f15, 7, IBIAS, KNOWN["C_T"], model.g_tg(KNOWN, 1.2), KNOWN["GFI"])
    with pytest.raises(FitError):
        model.fit_band(f15, math.nan, 7, IBIAS, KNOWN["C_T"], model.g_tg(KNOWN, 1.2), KNOWN["GFI"])


def test_fit_duty_through_three_points_in_any_order():
    law = lambda v: KNOWN["D0"] + KNOWN["D1"] * v + KNOWN["D2"] * v * v
    for points in ([(0, law(0)), (0.5, law(0.5)), (1, law(1))], [(1, law(1)), (0, law(0)), (0.5, law(0.5))]):
        got = model.fit_duty(points)
        assert (got["D0"], got["D1"], got["D2"]) == pytest.approx((31.0, 44.0, -4.0))


def test_fit_duty_sign_of_the_slope():
    got = model.fit_duty([(0, 70.0), (0.5, 50.0), (1, 30.0)])
    assert got["D1"] == pytest.approx(-40.0) and got["D2"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("points", [[(0, 30.0), (1, 70.0)], [(0, 30.0), (0, 50.0), (1, 70.0)], [(0, 30.0), (0.5, math.nan), (1, 70.0)]])
def test_fit_duty_refuses_missing_or_garbled_points(points):
    with pytest.raises(FitError):
        model.fit_duty(points)


def test_fit_startup_recovers_a_known_law():
    points = [(1.8e9, 15e-9 + 3 / 1.8e9), (5e8, 15e-9 + 3 / 5e8)]
    for order in (points, points[::-1]):
        got = model.fit_startup(order)
        assert got["SU_T0"] == pytest.approx(15e-9) and got["SU_K"] == pytest.approx(3.0)


@pytest.mark.parametrize("points", [[(1.8e9, 16e-9)], [(1.8e9, 16e-9), (1.75e9, 20e-9)], [(1.8e9, 16e-9), (5e8, -1e-9)]])
def test_fit_startup_refuses_points_that_give_no_law(points):
    with pytest.raises(FitError):
        model.fit_startup(points)


# C_T from the extraction

def test_stage_capacitance_of_a_small_extraction():
    # stage 0: 1 + 2 + 3 fF (the a0-t0 coupling once); stage 1: 4 + 5; stage 2: 6
    assert model.stage_capacitance(CASES / "extracted_small.spice") == pytest.approx((6 + 9 + 6) / 3 * 1e-15)


def test_stage_capacitance_fails_on_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(MeasureError):
        model.stage_capacitance(tmp_path / "none.spice")
    (tmp_path / "bad.spice").write_text(".subckt core A B\nC1 a0 VSS 1x5f\nC2 a1 VSS 1f\nC3 t2 VSS 1f\n.ends core\n")
    with pytest.raises(MeasureError):
        model.stage_capacitance(tmp_path / "bad.spice")
    (tmp_path / "schematic.spice").write_text(".subckt core A B\nXM1 a0 t2 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends core\n")
    with pytest.raises(MeasureError):
        model.stage_capacitance(tmp_path / "schematic.spice")


# the parameter file

def test_params_round_trip(tmp_path):
    model.write_params(tmp_path / "p.svh", KNOWN, ["made by a test"])
    got = model.read_params(tmp_path / "p.svh")
    assert got == pytest.approx(KNOWN, rel=1e-6)


def test_params_file_refuses_nan_missing_and_garbled(tmp_path):
    with pytest.raises(FitError):
        model.write_params(tmp_path / "p.svh", {**KNOWN, "VT": math.nan}, [])
    model.write_params(tmp_path / "p.svh", KNOWN, [])
    text = (tmp_path / "p.svh").read_text()
    (tmp_path / "short.svh").write_text("\n".join(line for line in text.splitlines() if " GI " not in line))
    with pytest.raises(MeasureError):
        model.read_params(tmp_path / "short.svh")
    (tmp_path / "garbled.svh").write_text(text.replace("localparam real VT", "localparam real VT x"))
    with pytest.raises(MeasureError):
        model.read_params(tmp_path / "garbled.svh")
    with pytest.raises(MeasureError):
        model.read_params(tmp_path / "none.svh")


def test_committed_typical_set_reads():
    got = model.read_params(model.ROOT / "model" / "capravo_params.svh")
    assert got["VDD"] == 1.2


# what a model run prints

def test_parse_figures_reads_the_run():
    assert model.parse_figures("f_0 = 1.5e9\nduty_0 = 50.0\ndone\n", 0, "x") == {"f_0": 1.5e9, "duty_0": 50.0}


@pytest.mark.parametrize("text, code", [("f_0 = 1.5e9\n", 0), ("f_0 = 1.5e9\ndone\n", 1), ("f_0 = 1.5x9\ndone\n", 0),
                                        ("f_0 = nan\ndone\n", 0)])
def test_parse_figures_refuses_a_broken_run(text, code):
    with pytest.raises(MeasureError):
        model.parse_figures(text, code, "x")


# the model in Icarus against its own laws


def icarus(tmp_path, top, params, plus, logic=model.ROOT / "rtl" / "selftest.sv"):
    model.write_params(tmp_path / "capravo_params.svh", params, ["made by a test"])
    sources = ("model/capravo.sv", str(logic))
    return model.run_icarus(tmp_path, top, tmp_path, plus, sources=sources)


def stand_in_logic(tmp_path):
    """A stand-in for the self-test logic with its pins and no function, for runs that don't use it."""
    path = tmp_path / "selftest_stub.sv"
    path.write_text("module selftest (input logic EN, REF, DIV8, RST_N, TEST, SHIFT, input logic [11:0] LIM_LO, LIM_HI,\n"
                    "                 output logic DONE, PASS, SDO);\n  assign DONE = 1'b0;\n  assign PASS = 1'b0;\n"
                    "  assign SDO = 1'b0;\nendmodule\n")
    return path


def test_icarus_model_follows_its_laws(tmp_path):
    plus = ["+ibias=2e-05", "+vct0=1.2", "+vdt0=0.6", "+band0=15", "+vct1=0.45", "+vdt1=0", "+band1=15",
            "+vct2=0.3", "+vdt2=1.2", "+band2=0"]
    got = icarus(tmp_path, "model_tb.sv", KNOWN, plus, stand_in_logic(tmp_path))
    for k, (vct, vdt, band) in enumerate([(1.2, 0.6, 15), (0.45, 0.0, 15), (0.3, 1.2, 0)]):
        f = model.frequency(KNOWN, vct, IBIAS, band)
        assert got[f"f_{k}"] == pytest.approx(f, rel=1e-6)
        assert got[f"duty_{k}"] == pytest.approx(model.duty(KNOWN, vdt), abs=1e-3)
        assert got[f"startup_{k}"] == pytest.approx(model.startup(KNOWN, f), rel=1e-4)


def test_icarus_model_sleeps_divides_and_stops(tmp_path):
    got = icarus(tmp_path, "../tests/cases/model_modes_tb.sv", KNOWN, ["+ibias=2e-05"], stand_in_logic(tmp_path))
    assert got["div_ratio"] == 8
    assert got["out_edges_asleep"] == 0 and got["div8_edges_asleep"] == 0
    assert got["out_low_asleep"] == 1 and got["div8_low_asleep"] == 1
    assert got["out_edges_starved"] == 0 and got["out_edges_fed"] > 0


def test_icarus_run_fails_without_its_sources(tmp_path):
    with pytest.raises(MeasureError):
        icarus(tmp_path, "model_tb.sv", KNOWN, ["+vct0=1.2", "+vdt0=0.6", "+band0=15"], tmp_path / "none.sv")


def test_icarus_run_fails_on_a_compile_error(tmp_path):
    bad = tmp_path / "bad.sv"
    bad.write_text("module selftest (input logic EN; endmodule\n")
    with pytest.raises(MeasureError):
        icarus(tmp_path, "model_tb.sv", KNOWN, ["+vct0=1.2", "+vdt0=0.6", "+band0=15"], bad)


def test_icarus_run_fails_without_points(tmp_path):
    with pytest.raises(MeasureError):
        icarus(tmp_path, "model_tb.sv", KNOWN, [], stand_in_logic(tmp_path))


def selftest_logic(tmp_path, slip):
    path = tmp_path / f"selftest_slip{slip}.sv"
    path.write_text(f"`define SLIP {slip}\n" + (CASES / "selftest_ideal.sv").read_text())
    return path


SETTINGS = ["+ibias=2e-05", "+vct0=1.2", "+vdt0=0.6", "+band0=15", "+vct1=0.3", "+vdt1=0.6", "+band1=0"]


def test_selftest_bench_reads_an_ideal_count(tmp_path):
    got = icarus(tmp_path, "selftest_tb.sv", KNOWN, SETTINGS, selftest_logic(tmp_path, 0))
    for k, (vct, band) in enumerate([(1.2, 15), (0.3, 0)]):
        f = model.frequency(KNOWN, vct, IBIAS, band)
        assert got[f"f_{k}"] == pytest.approx(f, rel=1e-9)
        assert got[f"expected_{k}"] == pytest.approx(f / 8 * 10.24e-6, rel=1e-6)
        assert abs(got[f"count_{k}"] - got[f"expected_{k}"]) <= 1
        assert got[f"pass_{k}"] == 1
    assert got["count_0"] > 1000 and got["count_1"] < 100


@pytest.mark.parametrize("slip", [1, 2])
def test_selftest_bench_sees_a_wrong_count(tmp_path, slip):
    got = icarus(tmp_path, "selftest_tb.sv", KNOWN, SETTINGS, selftest_logic(tmp_path, slip))
    assert max(abs(got[f"count_{k}"] - got[f"expected_{k}"]) for k in (0, 1)) > 1


# the model bench's stepped run, on a synthetic record that follows its plan

CORNER = SimpleNamespace(vdd=1.2, name="tt")


def synthetic_run(levels, params, frequency_of, duty_of, start_of, edge=20e-12):
    """OUT as straight-edged pulses: within each level, rising edges at the level's frequency and duty
    (frequency_of(level), duty_of(level) in %), from the level's start; after each EN rise, the first
    `start_of(tag)` seconds run at 0.8 of the level's frequency. Only corner points are written."""
    time, value = [0.0], [0.0]
    sleeping = (params["en_off"], params["en_on2"])
    for level in levels:
        f, share = frequency_of(level), duty_of(level) / 100
        moment = level.start
        woke = 0.0 if level is levels[0] else params["en_on2"] if level.tag == "wake" else None
        while moment < level.end:
            slow = woke is not None and moment < woke + start_of(level.tag)
            period = 1 / (0.8 * f) if slow else 1 / f
            if not sleeping[0] <= moment < sleeping[1]:
                for t, v in ((moment, 0.0), (moment + edge, 1.2), (moment + share * period, 1.2),
                             (moment + share * period + edge, 0.0)):
                    if time[-1] < t < level.end:
                        time.append(t)
                        value.append(v)
            moment += period
        if level.end > time[-1]:
            time.append(level.end)
            value.append(0.0)
    vctb = [vctb_of(t, levels) for t in time]
    return {"time": time, "out": value, "xdut.vctb": vctb}


def vctb_of(moment, levels):
    """VCTB of the synthetic run: VDD less the VCT of the grid level that holds `moment`."""
    for level in levels:
        if level.start <= moment <= level.end and level.tag[0] == "v" and level.tag[1:].isdigit():
            return 1.2 - int(level.tag[1:]) / 1000
    return 0.0


def plan():
    grid = bench.model_grid(1.2)
    expected = [bench.expected_frequency(CORNER, vct) for vct in grid]
    return grid, expected, *bench.model_plan(CORNER, grid, 2, expected, {})


def truths(grid, expected, scale=1.0):
    truth = {bench.vct_tag(vct): scale * f for vct, f in zip(grid, expected)}
    truth["v0375"] = scale * bench.expected_frequency(CORNER, 0.375)
    truth.update(wake=0.95 * expected[-1], b0111=0.85 * expected[-1], vdt000=truth["v0600"], vdt100=truth["v0600"])
    return truth


def test_plan_steps_vct_up_the_grid_and_sleeps_once():
    grid, _, levels, params, tstop = plan()
    tags = [level.tag for level in levels]
    assert tags == ["v0300", "v0375", "v0450", "v0600", "vdt000", "vdt100", "v0750", "v0900", "v1050", "v1200", "wake", "b0111"]
    assert [params[f"vct{index}"] for index in range(8)] == pytest.approx(grid[:1] + [0.375] + grid[1:])
    assert [params[f"tc{index}"] for index in range(1, 8)] == pytest.approx([levels[i].start for i in (1, 2, 3, 6, 7, 8, 9)])
    assert params["tv3"] == pytest.approx(levels[6].start)
    assert all(earlier.end == pytest.approx(later.start) for earlier, later in zip(levels, levels[1:]) if later.tag != "wake")
    assert params["en_off"] == pytest.approx(levels[9].end)
    assert params["en_on2"] - params["en_off"] == pytest.approx(bench.MODEL_SLEEP)
    assert params["tb"] == pytest.approx(levels[11].start) and params["b3n"] == 0 and params["b0n"] == 1
    assert tstop == pytest.approx(levels[-1].end)
    assert levels[0].periods == 4 and levels[2].periods == 6


def test_measure_model_run_reads_each_level():
    grid, expected, levels, params, _ = plan()
    truth = truths(grid, expected, 0.95)
    duties = {"vdt000": 30.0, "vdt100": 70.0, "v0600": 52.0}
    starts = {"v0300": 15e-9, "wake": 12e-9}
    data = synthetic_run(levels, params, lambda level: truth[level.tag], lambda level: duties.get(level.tag, 50.0),
                         lambda tag: starts.get(tag, 0.0))
    found, redo = bench.measure_model_run(CORNER, data, levels, params, grid, 2)
    assert redo == {}
    for tag in ("v0300", "v0375", "v0450", "v0600", "v0750", "v0900", "v1050", "v1200", "wake", "b0111"):
        assert found[tag] == pytest.approx(truth[tag], rel=1e-6), tag
    assert found["vctb_v0300"] == pytest.approx(0.9) and found["vctb_v1200"] == pytest.approx(0.0)
    assert found["vdt000"] == pytest.approx(30.0, abs=0.05) and found["vdt100"] == pytest.approx(70.0, abs=0.05)
    assert found["vdt050"] == pytest.approx(52.0, abs=0.05)
    # settled at the end of the first whole period at the final rate (the slow periods run at 0.8 f)
    for name, tag in (("first", "v0300"), ("wake", "wake")):
        assert starts[tag] <= found[f"startup_{name}"] <= starts[tag] + 1 / (0.8 * truth[tag]) + 1 / truth[tag], tag


def test_measure_model_run_holds_a_moving_level_longer():
    grid, expected, levels, params, _ = plan()
    truth = truths(grid, expected)
    data = synthetic_run(levels, params, lambda level: truth[level.tag], lambda level: 50.0, lambda tag: 0.0)
    # v0450's periods grow by 2 % through its window
    level = next(level for level in levels if level.tag == "v0450")
    start, end = level.window
    stretched = [t if t < start or t > end else start + (t - start) * (1 + 0.02 * (t - start) / (end - start)) for t in data["time"]]
    keep = [i for i in range(len(stretched)) if i == 0 or stretched[i] > stretched[i - 1]]
    moved = {"time": [stretched[i] for i in keep], "out": [data["out"][i] for i in keep],
             "xdut.vctb": [data["xdut.vctb"][i] for i in keep]}
    _, redo = bench.measure_model_run(CORNER, moved, levels, params, grid, 2)
    assert "v0450" in redo and "v0375" not in redo and "v0600" not in redo


def test_measure_model_run_holds_a_short_level_longer():
    grid, expected, levels, params, _ = plan()
    truth = truths(grid, expected)
    truth["v0450"] = expected[1] / 3      # three times slower than planned: too few periods in its window
    data = synthetic_run(levels, params, lambda level: truth[level.tag], lambda level: 50.0, lambda tag: 0.0)
    _, redo = bench.measure_model_run(CORNER, data, levels, params, grid, 2)
    assert list(redo) == ["v0450"]


def test_measure_model_run_holds_a_moving_duty_longer():
    grid, expected, levels, params, _ = plan()
    truth = truths(grid, expected)
    level = next(level for level in levels if level.tag == "vdt100")
    middle = sum(level.window) / 2

    def duty_of(item):
        return 60.0 if item.tag == "vdt100" else 50.0

    data = synthetic_run(levels, params, lambda item: truth[item.tag], duty_of, lambda tag: 0.0)
    # the duty of vdt100 still climbs: its second half runs at 70 %
    late = synthetic_run([bench.Level("vdt100", middle, 0.0, truth["vdt100"])], params, lambda item: truth["vdt100"],
                         lambda item: 70.0, lambda tag: 0.0)
    rise = min(t for t, v in zip(late["time"], late["out"]) if v > 0 and t > middle)
    cut = [(t, v) for t, v in zip(data["time"], data["out"]) if not middle <= t <= level.end]
    late_pairs = [(t, v) for t, v in zip(late["time"], late["out"]) if rise - 1e-15 <= t <= level.end]
    pairs = sorted(cut + late_pairs)
    record = {"time": [t for t, _ in pairs], "out": [v for _, v in pairs]}
    record["xdut.vctb"] = [vctb_of(t, levels) for t in record["time"]]
    _, redo = bench.measure_model_run(CORNER, record, levels, params, grid, 2)
    assert list(redo) == ["vdt100"]


def test_measure_model_run_fails_on_a_stuck_output():
    grid, _, levels, params, _ = plan()
    data = {"time": [index * 1e-10 for index in range(int(levels[-1].end / 1e-10) + 2)]}
    data["out"] = [0.6] * len(data["time"])
    data["xdut.vctb"] = [0.6] * len(data["time"])
    _, redo = bench.measure_model_run(CORNER, data, levels, params, grid, 2)
    assert set(redo) == {level.tag for level in levels}
    assert all(value is None for value in redo.values())


def test_plan_takes_a_longer_settle_and_a_lower_size_by_tag():
    grid, expected, levels, _, _ = plan()
    again, _, _ = bench.model_plan(CORNER, grid, 2, expected, {"v0375": 1e-6}, {"v0375": 1e6})
    old, new = levels[1], again[1]
    assert new.tag == old.tag == "v0375"
    assert new.settle == 1e-6 and new.frequency == 1e6 and new.periods == 4
    assert new.end - new.start > 10 * (old.end - old.start)
