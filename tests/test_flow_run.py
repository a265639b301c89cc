"""Tests of flow/run.py's readers on reports typed in tests/cases/flow/, with known answers."""

import json
import shutil
from pathlib import Path

import pytest

from flow import run
from flow.run import FlowError

CASES = Path(__file__).resolve().parent / "cases"
WORK = CASES / "flow"

TABLE = """Group                                    Slack
----------------------------------------------
asynchronous                            {a}
DIV8                                    {d}
REF                                     {r}
"""


def report(setup_slow, hold_slow, setup_fast, hold_fast):
    parts = []
    for check, corner, slack in (("setup", "slow", setup_slow), ("hold", "slow", hold_slow),
                                 ("setup", "fast", setup_fast), ("hold", "fast", hold_fast)):
        parts.append(f"== {check} {corner} ==\n" + TABLE.format(a=2.0, d=slack, r=3.0))
    return "\n".join(parts) + "\n== end ==\n"


def work_folder(tmp_path):
    """The typed work folder, with tests/cases/flow_small.v as its routed netlist."""
    work = tmp_path / "orfs"
    shutil.copytree(WORK, work)
    results = work / "results" / "ihp-sg13g2" / "selftest" / "base"
    results.mkdir(parents=True)
    shutil.copy(CASES / "flow_small.v", results / "6_final.v")
    return work


def test_known_answer_from_a_typed_work_folder(tmp_path):
    work = work_folder(tmp_path)
    values, info = run.figures(work, work / "sta.rpt")
    # Setup: slow DIV8 0.3197 is the least of six; hold: fast DIV8 0.0666.
    assert values["setup_slack_ns"] == pytest.approx(0.3197)
    assert values["hold_slack_ns"] == pytest.approx(0.0666)
    # Routing DRC 2, antenna nets 1 (not its 3 pins), slew 4, cap 0, fanout 8, deck 2 (M2.b twice;
    # the M1.j/k and TM1.c/d density markers are not counted).
    assert info["counts"] == {"routing_drc": 2, "antenna_nets": 1, "max_slew": 4, "max_cap": 0,
                              "max_fanout": 8, "rule_deck": 2}
    assert values["violations"] == 17
    assert info["density_rules"] == {"M1.j/k": 1, "TM1.c/d": 1}
    assert info["ref_load"] == ["sg13g2_and2_1", "u_ref_en", "A"]
    assert info["setup_by_corner"] == {"slow": 0.3197, "fast": 1.575}


@pytest.mark.parametrize("slacks, setup, hold", [
    ((0.40, 0.09, 1.20, 0.05), 0.40, 0.05),    # setup worst at slow, hold worst at fast
    ((1.20, 0.05, 0.40, 0.09), 0.40, 0.05),    # the other way round
    ((-0.25, 0.10, 0.30, -0.02), -0.25, -0.02),  # negative slacks stay negative
])
def test_worst_over_the_corners_in_both_orders(slacks, setup, hold):
    found = run.parse_sta(report(*slacks))
    assert run.worst(found["setup"]) == pytest.approx(setup)
    assert run.worst(found["hold"]) == pytest.approx(hold)


def test_worst_group_within_a_corner():
    table = TABLE.format(a=0.9, d=2.5, r=-0.1)
    assert min(run.parse_slack_only(table).values()) == pytest.approx(-0.1)
    table = TABLE.format(a=-0.3, d=2.5, r=0.1)
    assert min(run.parse_slack_only(table).values()) == pytest.approx(-0.3)


@pytest.mark.parametrize("text, says", [
    (report(0.4, 0.1, 0.5, 0.2).replace("== end ==\n", ""), "no end mark"),
    (report(0.4, 0.1, 0.5, 0.2).replace("== hold fast ==", "== hold slow =="), "twice"),
    ("== setup slow ==\n" + TABLE.format(a=1, d=1, r=1) + "== end ==\n", "no setup slack at fast"),
    (report(0.4, 0.1, 0.5, 0.2).replace("0.4\n", "0.4 ns\n", 1), "unread line"),
    (report(0.4, 0.1, 0.5, 0.2).replace("Group ", "Grp ", 1), "header"),
    ("== setup slow ==\nGroup Slack\n-----\n== end ==\n", "no path group"),
])
def test_garbled_timing_reports_are_refused(text, says):
    with pytest.raises(FlowError, match=says):
        run.parse_sta(text)


def test_metrics_missing_or_not_numbers_are_refused():
    good = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    finish = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
              "finish__timing__drv__max_fanout": 0}
    assert sum(run.route_counts(good, finish).values()) == 0
    with pytest.raises(FlowError, match="no metric detailedroute__route__drc_errors"):
        run.route_counts({"detailedroute__antenna__violating__nets": 0}, finish)
    with pytest.raises(FlowError, match="not a number"):
        run.route_counts(dict(good, detailedroute__route__drc_errors="ERR"), finish)
    with pytest.raises(FlowError, match="not a count"):
        run.route_counts(good, dict(finish, finish__timing__drv__max_cap=-1))


def test_rule_deck_report_garbled_or_empty():
    with pytest.raises(FlowError, match="not a KLayout report database"):
        run.parse_lyrdb("<report-database>\n <items>\n")
    empty = "<report-database>\n <categories/>\n <items/>\n</report-database>\n"
    assert run.parse_lyrdb(empty) == {}


def test_ref_must_reach_only_its_gate():
    netlist = (CASES / "flow_small.v").read_text()
    assert run.check_ref(netlist)[:2] == ("sg13g2_and2_1", "u_ref_en")
    buffered = netlist.replace("u_ref_en (.A(REF)", "u_ref_en (.A(ref_buf)").replace(
        " wire one;", " wire one;\n wire ref_buf;").replace(
        "endmodule", " sg13g2_buf_1 input9 (.A(REF),\n    .X(ref_buf));\nendmodule")
    with pytest.raises(FlowError, match="drives a sg13g2_buf_1"):
        run.check_ref(buffered)
    twice = netlist.replace("_12_ (.A(\\c[3] )", "_12_ (.A(REF)")
    with pytest.raises(FlowError, match="2 loads"):
        run.check_ref(twice)


def test_missing_report_is_refused(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / "ihp-sg13g2" / "selftest" / "base" / "6_drc.lyrdb").unlink()
    with pytest.raises(FlowError, match="missing report"):
        run.figures(work, work / "sta.rpt")


def test_report_mode_fails_without_a_run_or_on_a_stale_one(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "WORK", tmp_path)
    assert run.main(["--report"]) == 1
    assert "missing report" in capsys.readouterr().err
    stamp = {"inputs": {path: "0" * 64 for path in ["rtl/selftest.sv"] + run.INPUTS}}
    (tmp_path / "stamp.json").write_text(json.dumps(stamp))
    assert run.main(["--report"]) == 1
    out = capsys.readouterr()
    assert "stale" in out.err and "setup_slack_ns" not in out.out


def fresh_stamp(folder):
    inputs = ["rtl/selftest.sv"] + run.INPUTS
    (folder / "stamp.json").write_text(json.dumps({"inputs": run.digest(inputs)}))
    shutil.copy(WORK / "sta.rpt", folder / "sta.rpt")


def test_if_changed_reads_the_last_run_when_nothing_changed(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "WORK", tmp_path)
    monkeypatch.setattr(run, "ORFS_WORK", work_folder(tmp_path))

    def no_run(*args):
        raise AssertionError("the flow ran")

    monkeypatch.setattr(run, "run_flow", no_run)
    fresh_stamp(tmp_path)
    assert run.main(["--if-changed"]) == 0
    assert run.main(["--report"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:3] == ["setup_slack_ns = 0.3197", "hold_slack_ns = 0.0666", "violations = 17"]


def test_if_changed_runs_the_flow_on_a_changed_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "WORK", tmp_path)
    monkeypatch.setattr(run, "ORFS_WORK", work_folder(tmp_path))
    ran = []

    def flow_stops(*args):
        ran.append(args)
        raise FlowError("the flow stopped")

    monkeypatch.setattr(run, "run_flow", flow_stops)
    fresh_stamp(tmp_path)
    stamp = json.loads((tmp_path / "stamp.json").read_text())
    stamp["inputs"]["flow/selftest.sdc"] = "0" * 64
    (tmp_path / "stamp.json").write_text(json.dumps(stamp))
    assert run.main(["--if-changed"]) == 1
    assert len(ran) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
