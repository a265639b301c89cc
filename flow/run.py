"""The self-test logic through the kit's stock OpenROAD flow, and its three figures.

    python3 -m flow.run              run the flow on rtl/selftest.sv in build/flow/orfs, then report
    python3 -m flow.run --report     report on the routed design that the last run left (bench flow)
    python3 -m flow.run --if-changed run the flow only if its inputs differ from the last run's (make build)

The run calls the Makefile of OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) with
flow/config.mk and flow/selftest.sdc, on two threads, with its work folder under build/flow and a HOME
of its own there; it stops at the routed netlist and its extraction (6_final.v, 6_final.spef), then
streams the GDS and runs the platform's KLayout rule deck (`make drc`). A small OpenROAD session
(flow/sta.tcl) then times the routed design with its extracted parasitics at the slow and fast corners.

It prints, in the units of the rows slack_setup, slack_hold and route_violations:
    setup_slack_ns = X     worst setup and recovery slack over both corners, 5 % derate
    hold_slack_ns = X      worst hold and removal slack over both corners
    violations = N         routing DRC + antenna nets + slew, capacitance and fanout violations
                           + rule-deck errors other than the chip-level density rules
and exits non-zero, with no figure, when the flow fails, a report is missing or a line is not read.
A run records the hashes of its inputs in build/flow/stamp.json; --report fails if they have changed.
Inputs are compared by content, not by file time, so that a copy of the project with its build folder
(a planted fault's) does not run the flow again.
"""

import argparse
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow.to_spice import NetlistError, parse_verilog

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
ORFS_WORK = WORK / "orfs"
RTL = ROOT / "rtl" / "selftest.sv"
PLATFORM = "ihp-sg13g2"
DESIGN = "selftest"
THREADS = 2
# The files whose change makes a routed design stale.
INPUTS = ["flow/config.mk", "flow/selftest.sdc", "flow/tracks.tcl", "flow/fastroute.tcl",
          "flow/keep_ref.tcl", "flow/write_netlist.tcl", "flow/sta.tcl"]
# Rules of the platform's deck that hold for a whole chip, not a block: global density and the
# coverage of any 800 x 800 um window of Activ, GatPoly, Metal1 to Metal5 and the top metals. The
# block is far smaller than a window and carries no fill; the chip's fill meets them.
DENSITY_RULES = {"AFil.g/g1", "AFil.g2/g3", "GFil.g", "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
                 "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k", "TM1.c/d", "TM2.c/d"}
CORNERS = ("slow", "fast")
# Cells that only buffer or delay: none of them may stand between REF and its gate with EN (R1).
BUFFER_CELL = re.compile(r"^sg13g2_(buf|inv|dlygate)")


class FlowError(Exception):
    """The flow failed, or a report is missing or not read: there is no figure."""


def folders(work=None):
    work = ORFS_WORK if work is None else work
    tail = Path(PLATFORM) / DESIGN / "base"
    return {"results": work / "results" / tail, "reports": work / "reports" / tail,
            "logs": work / "logs" / tail}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


# -- Readers of the flow's reports ---------------------------------------------------------------------

SLACK_HEADER = re.compile(r"^Group\s+Slack\s*$")
SLACK_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")


def parse_slack_only(text):
    """The table of `report_checks -format slack_only`: {path group: slack in ns}."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or not SLACK_HEADER.match(lines[0]):
        raise FlowError("slack table: no 'Group Slack' header")
    if len(lines) < 2 or set(lines[1]) != {"-"}:
        raise FlowError("slack table: no rule under the header")
    groups = {}
    for line in lines[2:]:
        match = SLACK_ROW.match(line)
        if not match:
            raise FlowError(f"slack table: unread line {line!r}")
        groups[match.group(1)] = float(match.group(2))
    if not groups:
        raise FlowError("slack table: no path group (nothing is timed)")
    return groups


SECTION = re.compile(r"^== (setup|hold) (\w+) ==$", re.M)


def parse_sta(text):
    """flow/sta.tcl's report: one slack table for each check and corner.

    Returns {"setup": {corner: worst}, "hold": {corner: worst}}; every check at every corner must be
    there, once."""
    marks = list(SECTION.finditer(text))
    if not text.rstrip().endswith("== end =="):
        raise FlowError("timing report: no end mark (the session stopped)")
    found = {"setup": {}, "hold": {}}
    for index, mark in enumerate(marks):
        check, corner = mark.groups()
        end = marks[index + 1].start() if index + 1 < len(marks) else text.index("== end ==")
        if corner in found[check]:
            raise FlowError(f"timing report: {check} at {corner} twice")
        found[check][corner] = min(parse_slack_only(text[mark.end():end]).values())
    for check in found:
        missing = [corner for corner in CORNERS if corner not in found[check]]
        if missing:
            raise FlowError(f"timing report: no {check} slack at {', '.join(missing)}")
    return found


def worst(by_corner):
    """The worst (least) slack over the corners."""
    if not by_corner:
        raise FlowError("no corner to take a worst over")
    return min(by_corner.values())


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: metric {key} is not a number: {value!r}")
    return value


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None


def count(value, name):
    if value < 0 or value != int(value):
        raise FlowError(f"{name} = {value} is not a count")
    return int(value)


def route_counts(route_metrics, finish_metrics):
    """The violations that the flow's own steps report, by kind."""
    source_route, source_finish = "5_2_route.json", "6_report.json"
    return {
        "routing_drc": count(metric(route_metrics, "detailedroute__route__drc_errors", source_route),
                             "routing DRC"),
        "antenna_nets": count(metric(route_metrics, "detailedroute__antenna__violating__nets",
                                     source_route), "antenna nets"),
        "max_slew": count(metric(finish_metrics, "finish__timing__drv__max_slew", source_finish), "slew"),
        "max_cap": count(metric(finish_metrics, "finish__timing__drv__max_cap", source_finish),
                         "capacitance"),
        "max_fanout": count(metric(finish_metrics, "finish__timing__drv__max_fanout", source_finish),
                            "fanout"),
    }


LYRDB_ITEM = re.compile(r"<item>(.*?)</item>", re.S)
LYRDB_CATEGORY = re.compile(r"<category>'?([^<']*)'?</category>")


def parse_lyrdb(text):
    """KLayout's report database: {rule: number of markers}."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError("rule-deck report: not a KLayout report database")
    rules = {}
    items = text.split("<items>", 1)
    if len(items) != 2:
        if "<items/>" in text:
            return rules
        raise FlowError("rule-deck report: no items section")
    for item in LYRDB_ITEM.findall(items[1]):
        match = LYRDB_CATEGORY.search(item)
        if not match:
            raise FlowError("rule-deck report: an item with no rule")
        rules[match.group(1)] = rules.get(match.group(1), 0) + 1
    return rules


def deck_errors(rules):
    """Markers of the rule deck that count: every rule but the chip-level density rules."""
    return sum(number for rule, number in rules.items() if rule not in DENSITY_RULES)


# -- The routed netlist --------------------------------------------------------------------------------

def ref_loads(verilog):
    """The instances whose pins connect to the port REF in a routed netlist: [(cell, instance, pin)]."""
    try:
        _, _, instances, aliases = parse_verilog(verilog)
    except NetlistError as error:
        raise FlowError(f"routed netlist: {error}") from None
    if any("REF" in pair for pair in aliases):
        raise FlowError("routed netlist: REF appears in an assign")
    return [(cell, name, pin) for cell, name, pins in instances for pin, net in pins.items() if net == "REF"]


def check_ref(verilog):
    loads = ref_loads(verilog)
    if len(loads) != 1:
        raise FlowError(f"routed netlist: REF has {len(loads)} loads, not one (R1): {loads}")
    cell, name, _ = loads[0]
    if BUFFER_CELL.match(cell):
        raise FlowError(f"routed netlist: REF drives a {cell} ({name}), not its gate with EN (R1)")
    return loads[0]


# -- Running -------------------------------------------------------------------------------------------

def digest(paths):
    hashes = {}
    for path in paths:
        full = ROOT / path
        try:
            hashes[str(path)] = hashlib.sha256(full.read_bytes()).hexdigest()
        except OSError as error:
            raise FlowError(f"missing input {path}: {error.strerror}") from None
    return hashes


def tool(name):
    found = shutil.which(name)
    if not found:
        raise FlowError(f"{name} is not installed")
    return found


def run_flow(rtl, threads):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    for name in ("make", "openroad", "yosys", "klayout"):
        tool(name)
    if not Path(rtl).is_file():
        raise FlowError(f"missing source {rtl}")
    if ORFS_WORK.exists():
        shutil.rmtree(ORFS_WORK)
    stamp = WORK / "stamp.json"
    stamp.unlink(missing_ok=True)
    home = WORK / "home"
    home.mkdir(parents=True, exist_ok=True)
    ORFS_WORK.mkdir(parents=True)
    env = dict(os.environ, HOME=str(home), NUM_CORES=str(threads))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={ORFS_WORK}", f"SELFTEST_RTL={Path(rtl).resolve()}", f"NUM_CORES={threads}"]
    log = WORK / "flow.log"
    with open(log, "w") as out:
        for target in (str(folders()["results"] / "6_final.v"), "drc"):
            done = subprocess.run(make + [target], stdout=out, stderr=subprocess.STDOUT, env=env)
            if done.returncode:
                raise FlowError(f"the flow stopped (make {target}, exit {done.returncode}); see {log}")
        done = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW_DIR / "sta.tcl")],
                              stdout=out, stderr=subprocess.STDOUT, env=dict(env, RESULTS=str(folders()["results"]),
                              SDC=str(FLOW_DIR / "selftest.sdc"), REPORT=str(WORK / "sta.rpt"),
                              PLATFORM_DIR=str(Path(flow_home) / "platforms" / PLATFORM)))
        if done.returncode:
            raise FlowError(f"the timing session stopped (exit {done.returncode}); see {log}")


def figures(work=None, sta_report=None):
    work = ORFS_WORK if work is None else work
    sta_report = WORK / "sta.rpt" if sta_report is None else sta_report
    paths = folders(work)
    timing = parse_sta(read_text(sta_report))
    counts = route_counts(read_metrics(paths["logs"] / "5_2_route.json"),
                          read_metrics(paths["logs"] / "6_report.json"))
    rules = parse_lyrdb(read_text(paths["reports"] / "6_drc.lyrdb"))
    counts["rule_deck"] = deck_errors(rules)
    verilog = read_text(paths["results"] / "6_final.v")
    gate = check_ref(verilog)
    finish = read_metrics(paths["logs"] / "6_report.json")
    info = {
        "setup_by_corner": timing["setup"], "hold_by_corner": timing["hold"], "counts": counts,
        "density_rules": {rule: n for rule, n in rules.items() if rule in DENSITY_RULES},
        "ref_load": list(gate),
        "cells": metric(finish, "finish__design__instance__count__stdcell", "6_report.json"),
        "cell_area_um2": metric(finish, "finish__design__instance__area__stdcell", "6_report.json"),
        "core_area_um2": metric(finish, "finish__design__core__area", "6_report.json"),
        "die_area_um2": metric(finish, "finish__design__die__area", "6_report.json"),
    }
    return {"setup_slack_ns": worst(timing["setup"]), "hold_slack_ns": worst(timing["hold"]),
            "violations": sum(counts.values())}, info


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--report", action="store_true", help="report on the last run; run nothing")
    mode.add_argument("--if-changed", action="store_true",
                      help="run the flow only if its inputs differ from the last run's; then report")
    parser.add_argument("--rtl", default=str(RTL), help="the logic's source (default rtl/selftest.sv)")
    parser.add_argument("--threads", type=int, default=THREADS)
    args = parser.parse_args(argv)
    rtl = Path(args.rtl).resolve()
    try:
        rel = rtl.relative_to(ROOT)
    except ValueError:
        rel = rtl
    inputs = [str(rel)] + INPUTS
    stamp = WORK / "stamp.json"
    try:
        recorded = None
        if stamp.is_file():
            try:
                recorded = json.loads(read_text(stamp))
            except json.JSONDecodeError:
                raise FlowError(f"{stamp} is not JSON") from None
        current = digest(inputs)
        fresh = recorded is not None and recorded.get("inputs") == current
        if args.report and recorded is None:
            raise FlowError(f"missing report {stamp}: no run of the flow (make build runs it)")
        if args.report and not fresh:
            raise FlowError("the routed design is stale: rtl/selftest.sv or flow/ changed since the "
                            "last run (make build runs the flow)")
        run_now = not args.report and not (args.if_changed and fresh)
        if run_now:
            start, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
            run_flow(rtl, args.threads)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            wall = time.time() - start
        elif not args.report:
            print("flow: inputs unchanged since the last run; its reports are read again", file=sys.stderr)
        values, info = figures()
        if run_now:
            stamp.write_text(json.dumps({"inputs": current, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1),
                                         "figures": values, "info": info}, indent=1) + "\n")
            print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU on {args.threads} threads", file=sys.stderr)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: by corner, setup {info['setup_by_corner']}, hold {info['hold_by_corner']}; "
          f"violations by kind {info['counts']}; chip-level density rules not counted "
          f"{info['density_rules']}; REF's one load {info['ref_load']}; {info['cells']} cells, "
          f"{info['cell_area_um2']:.0f} um2 of cells, core {info['core_area_um2']:.0f} um2, "
          f"die {info['die_area_um2']:.0f} um2", file=sys.stderr)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
