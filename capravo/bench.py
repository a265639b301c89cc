"""Capravo's bench driver: runs the plain ngspice decks of benches/ at one corner and prints figures.

signoff runs `python3 -m capravo.bench NAME` once for each corner (and mismatch sample) of a bench, in
the project's root, with SIGNOFF_DIR (this run's folder), SIGNOFF_HEADER (the kit's models, .temp and the
corner's .params), SIGNOFF_NETLIST (the listed blocks as transistors), SIGNOFF_VDD and SIGNOFF_CORNER set.
Each simulation is the deck benches/NAME.sp, included after the header and the netlist, with the
driver's .param lines after it (the last .param wins). Figures are printed as `name = number` in the
unit of their row. Two kinds of failure are told apart. Where the bench can't run (an ngspice error, a
missing or garbled waveform, a search that does not converge in four runs) it exits non-zero with no
figure. Where the circuit does not do what is measured (the ring does not oscillate, an output does not
toggle rail to rail, a period never settles, a frequency out of reach) it prints each of its figures
that it could not measure as `name = nan`, says why on stderr and exits 0, so that the row fails as not
met rather than as a broken bench.

Runs whose frequency is not known beforehand stop on a count of periods, not on a fixed time: a run is
repeated with a longer stop time, estimated from the periods that the shorter run saw, until it holds the
periods that its figure needs (R8). Searches for a frequency set VCT by the secant method on log f, in at
most four runs (R12).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, model
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NGSPICE_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|unable to open|no such vector|"
    r"could not find a valid modelname|too (few|many) parameters|undefined parameter|unknown subckt|"
    r"is not a valid .* line", re.I | re.M)
SETTLE = 40e-9      # start-up allowance before a frequency or duty is measured: the band current
                    # settles within about 36 ns after wake (start-up row: period within 1 % by 30 ns)
BAND0_SETTLE = 100e-9     # at band 0000 the starver lines settle 40 to 60 ns after wake
SEARCH_TOLERANCE = 0.03   # a search ends within 3 % of its target frequency
SETTLED = 0.005     # a frequency counts once the two halves of its window agree to 0.5 %
NO_OSCILLATION = 2e-6   # a node with under two rising edges in a run this long does not oscillate
                        # (the floor pair keeps fmin above 20 MHz at every corner)
VCT_LOW = 0.3       # the bottom of the specified VCT range
# The step (and longest step) of a run, STEP for each 50 ns of it. The frequency decks integrate by the
# trapezoidal rule, whose error in the period at a step h is that of Gear's second order at h / 2: the
# carry run at 16 ps gave 1609.74 MHz against Gear's 1609.76 at 8 ps, in 0.72 of the time, and both
# lay 0.18 % under the 2 ps runs' 1612.6 (doc/design-notes.md, "CI's cost").
STEP = 10e-12


class BenchError(Exception):
    """The bench can't give its figure: the bench itself could not run."""


class CircuitFailure(Exception):
    """The circuit does not do what the bench measures, so the figure has no value."""


class AboveRange(CircuitFailure):
    """A search's target lies above the band's frequency at VCT = VDD, which it holds."""

    def __init__(self, message, top):
        super().__init__(message)
        self.top = top


class Corner:
    """The conditions that signoff gives this run."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"run by signoff: the variable {error} is missing or not a number") from None
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.runs = 0


def trapezoidal(deck):
    """Whether benches/DECK.sp integrates by the trapezoidal rule; the others take Gear's second order."""
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    return re.search(r"(?im)^\.options\b.*\bmethod=trap", text) is not None


def simulate(corner, deck, tag, tstop, scale="time", tstep=None, tmax=None, **params):
    """One ngspice run of benches/DECK.sp with the given parameters; returns the waveforms it wrote
    (against time, or against `scale` for a record of another analysis). tstep defaults to STEP for each
    50 ns of the run under the trapezoidal rule and to half that under Gear's (the same error in the
    period); tmax, the longest step (decks that read it), to tstep. Where a trapezoidal run stops on
    "timestep too small", it is made again under Gear at half its steps, which gives the same figure."""
    if "vdtv" in params:
        level = params.pop("vdtv")
        params.update({f"vdt{index}": level for index in range(5)})
    corner.runs += 1
    folder = corner.folder / f"{corner.runs:02d}_{tag}"
    trap = trapezoidal(deck)
    tstep = tstep or (1.0 if trap else 0.5) * min(STEP * max(1.0, tstop / 50e-9), tstop / 1000)
    params["tmax"] = tmax or tstep
    lines = [f"* Capravo bench {deck}, run {tag}, corner {corner.name}",
             f'.include "{corner.header}"', f'.include "{corner.netlist}"', f'.include "{ROOT / "benches" / deck}.sp"',
             *(f".param {name}={value:.6g}" for name, value in params.items()),
             f".param tstop={tstop:.6g} tstep={tstep:.6g}"]
    found = _ngspice(folder, lines)
    if found and trap and re.fullmatch(r"timestep too small", found, re.I):
        print(f"{tag}: the trapezoidal run stopped on '{found}' in {folder}; made again under Gear at half the steps",
              file=sys.stderr)
        folder = folder.with_name(folder.name + "_gear")
        lines[-1] = f".param tstop={tstop:.6g} tstep={tstep / 2:.6g}"
        lines += [f".param tmax={params['tmax'] / 2:.6g}", ".options method=gear"]
        found = _ngspice(folder, lines)
    if found:
        raise BenchError(f"ngspice failed in {folder}: {found}")
    wave = folder / "wave.txt"
    header = wave.read_text(errors="replace").split("\n", 1)[0].split() if wave.is_file() else []
    data = measure.read_wrdata(wave, [name for name in header if name.lower() != scale], scale)
    # ngspice names a saved source current NAME#branch; the benches call it i(NAME).
    return {re.sub(r"^(.*)#branch$", r"i(\1)", name.lower()): values for name, values in data.items()}


def _ngspice(folder, lines):
    """ngspice on the deck `lines` in `folder`; returns the error that it stopped on, or None."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines + [".end"]) + "\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    found = NGSPICE_ERROR.search(text)
    if found:
        return found.group(0).strip()
    return f"exit code {done.returncode}" if done.returncode != 0 else None


def counted(corner, deck, tag, node, edges, after, tstop, runs=6, dead_after=None, empty=None, **params):
    """Run until `node` has made `edges` rising crossings of VDD/2 after the time `after`; at most `runs` runs.

    Each longer run is sized from the periods that the one before saw (or eight times as long where it
    saw fewer than two edges). A run that reaches `dead_after` (default NO_OSCILLATION) with fewer than
    two rising edges after `after` shows a node that does not oscillate: a circuit failure. So does the
    first window of `empty` seconds after `after` in which the node makes no rising edge at all: a
    stopped ring's run ends there."""
    dead_after = NO_OSCILLATION if dead_after is None else dead_after
    level = corner.vdd / 2
    for _ in range(runs):
        data = simulate(corner, deck, tag, tstop, **params)
        rises = measure.crossings(data["time"], data[node], level, "rise")
        late = [moment for moment in rises if moment > after]
        if len(late) >= edges:
            return data
        if len(late) < 2 and tstop >= dead_after:
            raise CircuitFailure(f"{tag}: {node} does not oscillate: {len(late)} rising edges between {after:.3g} s and {tstop:.3g} s")
        if not late and empty is not None:
            if tstop >= after + empty:
                raise CircuitFailure(f"{tag}: {node} stopped: no rising edge between {after:.3g} s and {tstop:.3g} s")
            tstop = after + empty
            continue
        if len(rises) >= 2:
            period = (rises[-1] - rises[0]) / (len(rises) - 1)
            tstop = max(tstop * 1.5, after + (edges + 2) * period * 1.3, rises[-1] + (edges - len(late) + 2) * period * 1.3)
        else:
            tstop *= 8
    raise BenchError(f"{tag}: {node} made fewer than {edges} rising edges after {after:.3g} s in {runs} runs (stopped)")


def toggles(corner, value, what):
    """A node that does not swing from below 10 % to above 90 % of VDD is a circuit failure."""
    try:
        measure.check_swing(value, 0.1 * corner.vdd, 0.9 * corner.vdd, what)
    except MeasureError as error:
        raise CircuitFailure(str(error)) from None


def window_frequency(corner, data, node, after, count):
    """Mean frequency of node over its last `count` periods, all after `after`."""
    time, value = _after(data, node, after)
    toggles(corner, value, node)
    return measure.frequency(time, value, corner.vdd / 2, count)


def window_duty(corner, data, node, after, count):
    """Mean duty of node in percent over its last `count` cycles after `after`; a stuck or partial swing fails."""
    time, value = _after(data, node, after)
    toggles(corner, value, node)
    return measure.duty(time, value, corner.vdd / 2, count)


def _after(data, node, after, before=math.inf):
    """The record of `node` from `after` to `before`."""
    pairs = [(t, v) for t, v in zip(data["time"], data[node]) if after <= t <= before]
    if len(pairs) < 2:
        raise BenchError(f"the record of {node} holds under two samples between {after:.3g} s and {before:.3g} s")
    return [t for t, _ in pairs], [v for _, v in pairs]


def run_at(corner, deck, tag, vct, periods=10, expected=1e9, after=SETTLE, **params):
    """A run at one VCT that ends with `periods` settled periods of OUT after `after`.

    The first stop time is sized for the expected frequency, and counted() lengthens it until the
    periods are there. The periods count as settled when the mean of the first half of them lies within
    SETTLED of the mean of the second half (VCTB, for one, slews for up to 0.2 us at low VCT); until
    then the run is made twice as long after `after`, four times at most. OUT with under two edges in
    twenty expected periods (and at least 300 ns) after `after` does not oscillate, and OUT with no edge
    at all in the first twenty expected periods (at least 30 ns) has stopped."""
    tstop = after + max(30e-9, 1.3 * (periods + 3) / expected)
    for _ in range(5):
        data = counted(corner, deck, tag, "out", periods + 1, after, tstop, vctv=vct,
                       dead_after=after + max(300e-9, 20 / expected), empty=max(30e-9, 20 / expected), **params)
        _, drift = last_periods(corner, data, after, math.inf, periods)
        if abs(drift) <= SETTLED:
            return data
        print(f"{tag}: the period still moves by {100 * drift:+.2f} % across the window; running longer",
              file=sys.stderr)
        tstop = after + 2 * (max(tstop, data["time"][-1]) - after)
    raise CircuitFailure(f"{tag}: the period of OUT did not settle to {100 * SETTLED:g} % within five runs")


def last_periods(corner, data, after, before, periods):
    """Mean frequency of OUT over its last `periods` periods between `after` and `before`, and how far
    the mean period of their second half lies from the first half's (a signed share)."""
    time, out = _after(data, "out", after, before)
    rises = measure.crossings(time, out, corner.vdd / 2, "rise")
    if len(rises) < periods + 1:
        raise CircuitFailure(f"{len(rises)} rising edges of OUT between {after:.3g} s and {before:.3g} s, "
                             f"not the {periods + 1} that {periods} periods need")
    return _rate_and_drift(rises[-1 - periods:])


def _rate_and_drift(rises):
    """Mean frequency over a run of rising edges, and how far the mean period of their second half lies
    from the first half's (a signed share)."""
    half = (len(rises) - 1) // 2
    first = (rises[half] - rises[0]) / half
    second = (rises[-1] - rises[-1 - half]) / half
    return (len(rises) - 1) / (rises[-1] - rises[0]), second / first - 1


# Where each search starts: the VCT that gave the target in a recorded run, keyed by corner, target and
# band; a corner with no entry starts from tt's. Only a starting point: every search runs and measures.
# The second run steps by ln(target / f) / SLOPE (SLOPE: the steepest d ln f / d VCT seen at tt, so the
# step is never too long), at most 0.15 V; the secant goes on from there, kept inside the bracket once
# one is found.
# The values: the search runs of every bench in the CI run of commit 3d45777 (extracted core), by
# log-linear interpolation between runs that bracketed the target, or moved from the nearest run by the
# local slope.
SEEDS = {
    ("tt", 100e6, 0): 0.476, ("tt", 200e6, 15): 0.480, ("tt", 300e6, 15): 0.526, ("tt", 500e6, 15): 0.593,
    ("tt", 1e9, 15): 0.758,
    ("ss_hot", 100e6, 0): 0.514, ("ss_hot", 200e6, 15): 0.532, ("ss_hot", 300e6, 15): 0.583,
    ("ss_hot", 500e6, 15): 0.669, ("ss_hot", 1e9, 15): 0.976,
    ("ss_cold", 100e6, 0): 0.581, ("ss_cold", 200e6, 15): 0.588, ("ss_cold", 300e6, 15): 0.628,
    ("ss_cold", 500e6, 15): 0.702, ("ss_cold", 1e9, 15): 0.965,
    ("ff_hot", 100e6, 0): 0.411, ("ff_hot", 200e6, 15): 0.391, ("ff_hot", 300e6, 15): 0.446,
    ("ff_hot", 500e6, 15): 0.523, ("ff_hot", 1e9, 15): 0.675,
    ("ff_cold", 100e6, 0): 0.464, ("ff_cold", 200e6, 15): 0.445, ("ff_cold", 300e6, 15): 0.487,
    ("ff_cold", 500e6, 15): 0.545, ("ff_cold", 1e9, 15): 0.669,
}
SLOPE = 7.0


def seed(corner, target, band):
    """The first VCT of a search."""
    found = SEEDS.get((corner.name, target, band), SEEDS.get(("tt", target, band), 0.6 * corner.vdd))
    return min(corner.vdd, max(VCT_LOW, found))


def _next_vct(points, target):
    """The next VCT: the secant on log f through the last two points, or, from three points on, the root
    of the parabola in VCT through the three points nearest the target (log f bends over VCT); nan
    where neither gives one."""
    goal = math.log(target)
    if len(points) >= 3:
        (v0, y0), (v1, y1), (v2, y2) = sorted(((v, math.log(f)) for v, f, _ in points), key=lambda p: abs(p[1] - goal))[:3]
        if len({v0, v1, v2}) == 3:
            d01, d12 = (y1 - y0) / (v1 - v0), (y2 - y1) / (v2 - v1)
            c = (d12 - d01) / (v2 - v0)
            b = d01 - c * (v0 + v1)
            a = y0 - b * v0 - c * v0 * v0
            if c == 0:
                roots = [(goal - a) / b] if b else []
            else:
                disc = b * b - 4 * c * (a - goal)
                roots = [(-b + sign * math.sqrt(disc)) / (2 * c) for sign in (1, -1)] if disc >= 0 else []
            near = [root for root in roots if min(v0, v1, v2) - 0.1 <= root <= max(v0, v1, v2) + 0.1]
            if near:
                return min(near, key=lambda root: abs(root - v0))
    (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
    if f1 == f0:
        return math.nan
    return v1 + (goal - math.log(f1)) * (v1 - v0) / (math.log(f1) - math.log(f0))


def band_bits(band):
    """The bench parameters b0..b3 for a band number, 0 to 15."""
    return {f"b{index}": (band >> index) & 1 for index in range(4)}


def search(corner, deck, target, tag, periods=10, band=15, tolerance=SEARCH_TOLERANCE, after=SETTLE, first=None, **params):
    """VCT for the target frequency of OUT, by the secant method on log f, in at most four runs.

    Returns (vct, frequency, data of the last run). Fails where the target lies above the top of the
    range (VCT = VDD) or below its bottom (0.3 V), or where four runs end more than `tolerance` (a
    share) from the target. `first`, (vct, frequency, data) of a run that a bench made at the seed,
    stands for the search's first run."""
    bits = band_bits(band)
    points = []
    vct = seed(corner, target, band)
    for step in range(4):
        if step == 0 and first is not None:
            vct, frequency, data = first
        else:
            data = run_at(corner, deck, f"{tag}_{step}", vct, periods, target, after, **bits, **params)
            frequency = window_frequency(corner, data, "out", after, periods)
        points.append((vct, frequency, data))
        print(f"search {tag}: run {step + 1}, vct = {vct:.4f} V gives {frequency / 1e6:.2f} MHz", file=sys.stderr)
        if abs(frequency / target - 1) <= tolerance:
            return vct, frequency, data
        if vct >= corner.vdd and frequency < target:
            raise AboveRange(f"{tag}: {frequency / 1e6:.1f} MHz at VCT = VDD, below the target {target / 1e6:.1f} MHz", frequency)
        if vct <= VCT_LOW and frequency > target:
            raise CircuitFailure(f"{tag}: {frequency / 1e6:.1f} MHz at VCT = 0.3 V, above the target {target / 1e6:.1f} MHz")
        below = [point[0] for point in points if point[1] < target]
        above = [point[0] for point in points if point[1] > target]
        low, high = max(below, default=VCT_LOW), min(above, default=corner.vdd)
        if step == 0:
            vct = vct + max(-0.15, min(0.15, math.log(target / frequency) / SLOPE))
        else:
            vct = _next_vct(points, target)
            if not low < vct < high:
                vct = (low + high) / 2
        vct = min(corner.vdd, max(VCT_LOW, vct))
    best = min(points, key=lambda point: abs(math.log(point[1] / target)))
    raise BenchError(f"{tag}: four runs came no nearer than {best[1] / 1e6:.1f} MHz (VCT = {best[0]:.4f} V) to {target / 1e6:.1f} MHz")


SHOWN = []


def show(name, value):
    SHOWN.append(name)
    print(f"{name} = {value:.6g}", flush=True)


def _division(corner, data, after=SETTLE):
    """f(OUT) / f(DIV8) over the first three DIV8 periods after `after`, as the count of OUT's rising
    edges in them over three; and those DIV8 rising edges. DIV8 must toggle rail to rail."""
    level = corner.vdd / 2
    divs = [moment for moment in measure.crossings(data["time"], data["div8"], level, "rise") if moment > after][:4]
    outs = [moment for moment in measure.crossings(data["time"], data["out"], level, "rise") if divs[0] <= moment < divs[3]]
    toggles(corner, _after(data, "div8", after)[1], "div8")
    return len(outs) / 3, divs


# The benches. Each prints the figures that the locked rows name.

# fmax at each corner in the tune bench of the CI run of commit c440c0b (extracted core): it sizes the
# runs of the whole macro, whose routed logic makes each nanosecond cost about 15 times the analog part's.
FMAX_SEEN = {"tt": 1.772e9, "ss_hot": 1.103e9, "ss_cold": 1.116e9, "ff_hot": 2.499e9, "ff_cold": 2.646e9}


def bench_macro(corner):
    """The whole macro, the logic idle with REF running, from EN rising, top band, VCT = VDD:
    f(OUT) / f(DIV8) as the count of OUT's rising edges in the three DIV8 periods after the first.
    The count needs no settled frequency, so the run ends there (about 36 periods of OUT). The logic
    must be awake over that window: ENL high, and VDDL's lowest printed."""
    fmax = FMAX_SEEN.get(corner.name, FMAX_SEEN["tt"])
    # The fifth DIV8 rise came 3.0 (ff_hot) to 6.4 ns (ss_cold) later than 40 periods at fmax in the CI
    # run of 5243974, as the ring's first periods are long: 5 ns and 15 % cover each corner in one run.
    data = counted(corner, "macro", "fmax", "div8", 5, 0.0, 5e-9 + 1.15 * 5 * 8 / fmax)
    first = min(moment for moment in measure.crossings(data["time"], data["div8"], corner.vdd / 2, "rise"))
    ratio, divs = _division(corner, data, first)
    show("div_ratio", ratio)
    show("f_out_ghz", window_frequency(corner, data, "out", divs[0], int(round(3 * ratio)) - 1) / 1e9)
    show("f_div8_mhz", 3 / (divs[3] - divs[0]) / 1e6)
    show("idd_ma", -measure.average(data["time"], data["i(vdd)"], divs[0], divs[3]) * 1e3)
    # The logic must be awake while DIV8 runs: its supply VDDL up and its EN (ENL, logicsw) high, or
    # the self-test would sit in reset with nothing else to show it.
    rises = measure.crossings(data["time"], data["xdut.enl"], corner.vdd / 2, "rise")
    _, enl = _after(data, "xdut.enl", first)
    if not rises or min(enl) < 0.9 * corner.vdd:
        raise CircuitFailure(f"the logic's EN (ENL) is not high from the first DIV8 rise on: it rose "
                             f"{len(rises)} times and falls to {min(enl):.3f} V")
    show("enl_rise_ns", rises[0] * 1e9)
    show("vddl_min_v", min(_after(data, "xdut.vddl", first)[1]))


def bench_tune(corner):
    """fmax at VCT = VDD; fmin at VCT = 0.3 V from the last four periods of a run that goes on, counted,
    until they have settled (VCTB slews for about 0.2 us there); their ratio; the VCTB ripple over each
    settled window."""
    top = run_at(corner, "tune", "fmax", corner.vdd, 10)
    fmax = window_frequency(corner, top, "out", SETTLE, 10)
    low = run_at(corner, "tune", "fmin", VCT_LOW, 4, 20e6, after=0.0)
    rises = measure.crossings(low["time"], low["out"], corner.vdd / 2, "rise")[-5:]
    fmin = 4 / (rises[4] - rises[0])   # the last four periods, settled (run_at)
    show("fmax_ghz", fmax / 1e9)
    show("fmin_mhz", fmin / 1e6)
    show("ratio", fmax / fmin)
    for tag, data, start in (("hi", top, SETTLE), ("lo", low, rises[0])):
        _, vctb = _after(data, "xdut.vctb", start)
        show(f"vctb_ripple_{tag}_mv", (max(vctb) - min(vctb)) * 1e3)


def _duty_point(corner, data, tag, after=SETTLE, before=math.inf, count=8):
    """Duty of OUT over its last `count` cycles between `after` and `before`; a stuck output is a circuit failure."""
    time, value = _after(data, "out", after, before)
    try:
        measure.check_swing(value, 0.1 * corner.vdd, 0.9 * corner.vdd, f"out at {tag}")
        return measure.duty(time, value, corner.vdd / 2, count)
    except MeasureError as error:
        raise CircuitFailure(f"{tag}: {error}: the output sticks, so the sweep gives no value") from None


def level_duties(corner, data, starts, hold, frequency, shares=None):
    """Duty of OUT at each VDT level of a stepped run (level k, VDT = shares[k] VDD, from starts[k] for
    `hold`): over the last eight cycles of each level after VDT_SETTLE. Returns ([(tag, duty)], tags of
    the levels whose last four cycles differ from the four before them by over 0.5 points)."""
    duties, moving = [], []
    for start, share in zip(starts, shares or VDT_SHARES):
        tag = f"vdt{int(share * 100):03d}"
        end = start + hold
        late = _duty_point(corner, data, tag, start + VDT_SETTLE, end, 4)
        early = _duty_point(corner, data, tag, start + VDT_SETTLE, end - 4 / frequency, 4)
        duties.append((tag, _duty_point(corner, data, tag, start + VDT_SETTLE, end, 8)))
        if abs(late - early) > 0.5:
            moving.append(tag)
    return duties, moving


VDT_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)
VDT_SETTLE = 12e-9   # VDT' (about 40 kOhm into 55 fF) within 0.1 % of a step, six time constants
# The duty bench's order: VDD/2 first, from EN rising, so that the run's first level is the search's window.
DUTY_ORDER = (0.5, 0.0, 0.25, 0.75, 1.0)
DUTY_TARGET = 500e6


def duty_steps(corner, vct, frequency, first, hold, order=DUTY_ORDER, tag="vdtsteps", tstep=None, deck="duty"):
    """The duty deck (or `deck`) at `vct`: VDT at order[0] VDD from EN rising until `first`, then at each
    later share of VDD in `order`, each held for `hold`. Returns the run and each level's start (the first
    level's taken `hold` before `first`, so that every level's window is the same length)."""
    starts = [first + (index - 1) * hold for index in range(len(order))]
    levels = {f"vdt{index}": share * corner.vdd for index, share in enumerate(order)}
    times = {f"tv{index}": start for index, start in enumerate(starts) if index}
    return simulate(corner, deck, tag, starts[-1] + hold, tstep=tstep, vctv=vct, **levels, **times), starts


def bench_duty(corner):
    """VCT for 500 MHz at VDT = VDD/2, then VDT stepped through 0, 1/4, 3/4 and 1 of VDD in the same run,
    each level held for VDT_SETTLE and twelve periods, its duty over the last eight; no value if any
    level sticks. The stepped run at the seed VCT is the search's first run: where its ten periods at
    VDD/2 before the first step have settled and lie within the search's tolerance of 500 MHz, it is the
    only run. Where they have not settled, the run is made again with its first level twice as long (three
    runs at most); where they lie off the target, the search goes on from them and the stepped run is made
    again at the VCT found. A level whose two halves differ by over 0.5 points doubles the hold (three
    runs at most)."""
    vct, frequency = seed(corner, DUTY_TARGET, 15), DUTY_TARGET
    window = max(30e-9, 1.3 * 13 / DUTY_TARGET)   # the search's first run (run_at)
    hold = VDT_SETTLE + 12 / DUTY_TARGET
    # where the window has not settled, the run is made again with it twice as long, as run_at does
    for _ in range(3):
        first = SETTLE + window
        data, starts = duty_steps(corner, vct, frequency, first, hold)
        try:
            seen, drift = last_periods(corner, data, SETTLE, first, 10)
        except CircuitFailure as failure:
            print(f"duty: seed vct = {vct:.4f} V: {failure}", file=sys.stderr)
            seen, drift = math.nan, math.inf
            break
        print(f"duty: seed vct = {vct:.4f} V gives {seen / 1e6:.2f} MHz (halves {100 * drift:+.2f} % apart)", file=sys.stderr)
        if abs(drift) <= SETTLED:
            break
        window *= 2
    if not (abs(drift) <= SETTLED and abs(seen / DUTY_TARGET - 1) <= SEARCH_TOLERANCE):
        point = (vct, seen, data) if abs(drift) <= SETTLED else None   # settled, off the target
        vct, frequency, found = search(corner, "duty", DUTY_TARGET, "f500m", first=point, vdtv=corner.vdd / 2)
        first = max(SETTLE, found["time"][-1] - 10 / frequency)   # where the search's run had settled
        hold = VDT_SETTLE + 12 / frequency
        data, starts = duty_steps(corner, vct, frequency, first, hold)
    else:
        frequency = seen
    for attempt in range(3):
        if attempt:
            data, starts = duty_steps(corner, vct, frequency, first, hold)
        duties, moving = level_duties(corner, data, starts, hold, frequency, DUTY_ORDER)
        if not moving:
            break
        print(f"duty: the duty still moves at {', '.join(moving)}; holding each level twice as long", file=sys.stderr)
        first += hold
        hold *= 2
    else:
        raise CircuitFailure(f"duty: the duty did not settle at {', '.join(moving)} within three runs")
    show("vct_500m_v", vct)
    show("f_mhz", frequency / 1e6)
    for tag, value in sorted(duties):
        show(f"duty_{tag}_pct", value)
    show("low_pct", measure.lowest(duties)[1])
    show("high_pct", measure.highest(duties)[1])


# Start-up is judged against the period at least FINAL_AFTER after EN rises. At VCT = VDD and at the VCT
# for 1 GHz the period 100 ns after EN lay within 0.05 % of the one 300 ns after, a twentieth of the 1 %
# that settling is judged by, and gave the same settling times (startup and wake runs, doc/design-notes.md).
# At the VCT for 300 MHz the period comes in slowly along the 1 % line and a period's numerical noise of
# 0.1 % moves the figure by a period or two, so that run keeps its 300 ns (FINAL_AFTER_300M).
FINAL_AFTER = 100e-9
FINAL_AFTER_300M = 300e-9
# The longest step of the start-up and wake runs: those of the 300 ns records (tstep grows with a run),
# kept so that their oscillation is computed as before. In sleep nothing moves but leakage, and the wake
# run takes steps of up to WAKE_SLEEP_STEP there.
STARTUP_STEP = 32e-12
WAKE_STEP = 138e-12
WAKE_SLEEP_STEP = 1e-9


def _settle(corner, data, start, what, final_after=FINAL_AFTER):
    """Time from `start` to a period of OUT within 1 % of the final one (the last four periods, all at
    least `final_after` after start)."""
    time, out = _after(data, "out", start)
    rises = measure.crossings(time, out, corner.vdd / 2, "rise")
    if len(rises) < 5 or rises[-4] < start + final_after:
        raise BenchError(f"{what}: the record holds no four periods {final_after * 1e9:.0f} ns after EN rose")
    try:
        return measure.settling_time(time, out, corner.vdd / 2, start, 0.01)
    except MeasureError as error:
        raise CircuitFailure(f"{what}: {error}") from None


def bench_startup(corner):
    """From a settled sleep (the operating point with EN low), EN rises, VCT = VDD: time from EN's
    midpoint to a period of OUT within 1 % of the period after FINAL_AFTER."""
    en_on = 5e-9
    data = simulate(corner, "startup", "wake", en_on + FINAL_AFTER + 15e-9, tstep=STARTUP_STEP, en_on=en_on)
    show("settle_ns", _settle(corner, data, en_on + 50e-12, "startup") * 1e9)


SLEEP = 1e-6   # a lane's sleep between bursts in the wake bench


def bench_wake(corner):
    """At the VCT that gives 1 GHz and the VCT that gives 300 MHz (each searched): the ring runs until
    its period has settled, sleeps for SLEEP, and wakes; time from EN's second rise to a period within
    1 % of the period after FINAL_AFTER, VCTB's change over the sleep, and how far the IBIAS pin's
    current 10 ns after wake lies above its settled value."""
    for target, tag, final_after in ((1e9, "1g", FINAL_AFTER), (300e6, "300m", FINAL_AFTER_300M)):
        # The wake run at the recorded seed serves as the search's first run where its periods before the
        # sleep are settled and within the search's tolerance. Where they have not settled (VCTB still
        # slews at mid VCT), the run before the sleep is made twice as long, as run_at does, three runs at
        # most; where they lie off the target, the search goes on from them and the wake follows.
        vct = seed(corner, target, 15)
        window = max(30e-9, 1.3 * 13 / target)
        for _ in range(3):
            en_off = SETTLE + window
            data = _wake_run(corner, tag, vct, en_off, target, final_after)
            try:
                frequency, drift = last_periods(corner, data, SETTLE, en_off, 10)
                print(f"wake {tag}: seed vct = {vct:.4f} V gives {frequency / 1e6:.2f} MHz before the sleep "
                      f"(halves {100 * drift:+.2f} % apart)", file=sys.stderr)
            except CircuitFailure as failure:
                print(f"wake {tag}: seed vct = {vct:.4f} V: {failure}", file=sys.stderr)
                frequency, drift = math.nan, math.inf
                break
            if abs(drift) <= SETTLED:
                break
            window *= 2
        if not (abs(drift) <= SETTLED and abs(frequency / target - 1) <= SEARCH_TOLERANCE):
            point = (vct, frequency, data) if abs(drift) <= SETTLED else None   # settled, off the target
            vct, frequency, found = search(corner, "startup", target, f"f{tag}", first=point)
            en_off = found["time"][-1]
            data = _wake_run(corner, tag, vct, en_off, frequency, final_after)
        en_on2 = en_off + SLEEP
        toggles(corner, _after(data, "out", en_off - 10 / frequency, en_off)[1], f"out before sleep at {tag}")
        _, vctb = _after(data, "xdut.vctb", en_off - 100e-12, en_on2)
        show(f"vct_{tag}_v", vct)
        show(f"vctb_droop_{tag}_mv", abs(vctb[-1] - vctb[0]) * 1e3)
        show(f"ibias_excess_{tag}_pct", reference_excess(data, en_on2))
        show(f"settle_{tag}_ns", _settle(corner, data, en_on2 + 50e-12, f"wake at {tag}", final_after) * 1e9)


def _wake_run(corner, tag, vct, en_off, frequency, final_after):
    """The wake deck: the ring runs at `vct` until `en_off`, sleeps SLEEP, and runs `final_after` and six
    periods more."""
    en_on2 = en_off + SLEEP
    return simulate(corner, "wake", f"wake{tag}", en_on2 + final_after + 6 / frequency, tstep=WAKE_STEP,
                    tmax=WAKE_SLEEP_STEP, vctv=vct, en_off=en_off, en_on2=en_on2)


def reference_excess(data, woke):
    """How far the IBIAS pin's mean current 9.5 to 10.5 ns after `woke` lies above its mean over the
    record's last 20 ns, in %: the bench reference's recovery from the pin's return at wake (R15)."""
    if "i(vibm)" not in data:
        raise BenchError("the record holds no IBIAS pin current, i(vibm)")
    end = data["time"][-1]
    early = measure.average(data["time"], data["i(vibm)"], woke + 9.5e-9, woke + 10.5e-9)
    late = measure.average(data["time"], data["i(vibm)"], end - 20e-9, end)
    if late == 0:
        raise BenchError("the IBIAS pin carries no current at the end of the record")
    return 100 * (early / late - 1)


def bench_powerdown(corner):
    """Ring running, EN falls mid-cycle; VDD plus IBIAS pin current averaged from 0.5 to 0.6 us after the fall."""
    en_off = 20.37e-9
    # A 2.5 us run of the whole macro at ff_hot settles within 0.1 % of its 2.0 to 2.5 us average from
    # 0.5 us on (design notes); each sleeping microsecond costs about 3 CPU-minutes with the logic in.
    data = simulate(corner, "powerdown", "sleep", en_off + 0.6e-6, en_off=en_off)
    toggles(corner, [v for t, v in zip(data["time"], data["out"]) if SETTLE / 2 < t < en_off], "out before sleep")
    vdd = abs(measure.average(data["time"], data["i(vdd)"], en_off + 0.5e-6, en_off + 0.6e-6))
    pin = abs(measure.average(data["time"], data["i(vibm)"], en_off + 0.5e-6, en_off + 0.6e-6))
    show("idd_ua", (vdd + pin) * 1e6)
    show("idd_vdd_ua", vdd * 1e6)
    show("iibias_ua", pin * 1e6)


POWER_AFTER = 25e-9   # at 1 GHz the period is within 1 % by 21.5 ns after a wake at every corner (row startup_1g)


def bench_power(corner):
    """VCT searched for 1 GHz (within 1 %) on the analog part; then the whole macro at that VCT, the
    logic idle with REF running: power from VDD and the IBIAS pin over its last 16 periods."""
    vct, frequency, _ = search(corner, "tune", 1e9, "f1g", periods=16, tolerance=0.01)
    # The whole macro at that VCT, over POWER_AFTER and 16 periods: the routed logic makes each nanosecond
    # cost about 15 times the analog part's.
    data = simulate(corner, "power", "whole", POWER_AFTER + 17.5 / frequency, vctv=vct)
    frequency, drift = last_periods(corner, data, POWER_AFTER, math.inf, 16)
    if abs(frequency / 1e9 - 1) > 0.01 or abs(drift) > SETTLED:
        raise BenchError(f"the whole macro runs at {frequency / 1e6:.1f} MHz ({100 * drift:+.2f} % across its "
                         "window) at the VCT that gave 1 GHz within 1 % on the analog part")
    time, out = _after(data, "out", POWER_AFTER)
    rises = measure.crossings(time, out, corner.vdd / 2, "rise")[-17:]
    supply = -measure.average(data["time"], data["i(vdd)"], rises[0], rises[-1])
    pin = measure.average(data["time"], [v * i for v, i in zip(data["ibias"], data["i(vibm)"])], rises[0], rises[-1])
    show("vct_1g_v", vct)
    show("f_mhz", frequency / 1e6)
    show("p_mw", (corner.vdd * supply + pin) * 1e3)


PRESCALE_TARGET = 100e6


def bench_prescale(corner):
    """Band and VCT set for 100 MHz; the prescaler, clocked by the core's own PCK, over three DIV8 periods.
    The divide run at band 0000 and the seed VCT is the search's first run: where its four periods
    after BAND0_SETTLE (the search's window) have settled within the search's tolerance of 100 MHz, it
    is the only run; else the search goes on and the divide run is made again at the VCT found."""
    def divide(vct, frequency, bits):
        # four DIV8 rises take at most 32 periods of OUT (the first within eight), and f lies within 3 %
        return counted(corner, "prescale", "divide", "div8", 4, BAND0_SETTLE, BAND0_SETTLE + 1.1 * 4 * 8 / frequency,
                       vctv=vct, **bits)

    # The lowest band that reaches 100 MHz: band 0000 at every corner so far; where its search ends at
    # VCT = VDD below the target, the band that the top frequency asks for is searched.
    band, vct = 0, seed(corner, PRESCALE_TARGET, 0)
    data = divide(vct, PRESCALE_TARGET, band_bits(band))
    # the search's first window (run_at), and where it has not settled, one twice and four times as long
    # within the same run
    window = max(30e-9, 1.3 * 7 / PRESCALE_TARGET)
    for _ in range(3):
        end = BAND0_SETTLE + window
        try:
            frequency, drift = last_periods(corner, data, BAND0_SETTLE, end, 4)
        except CircuitFailure as failure:
            print(f"prescale: seed vct = {vct:.4f} V: {failure}", file=sys.stderr)
            frequency, drift = math.nan, math.inf
            break
        print(f"prescale: seed vct = {vct:.4f} V gives {frequency / 1e6:.2f} MHz up to {end * 1e9:.0f} ns "
              f"(halves {100 * drift:+.2f} % apart)", file=sys.stderr)
        if abs(drift) <= SETTLED or BAND0_SETTLE + 2 * window > data["time"][-1]:
            break
        window *= 2
    if not (abs(drift) <= SETTLED and abs(frequency / PRESCALE_TARGET - 1) <= SEARCH_TOLERANCE):
        point = (vct, frequency, data) if abs(drift) <= SETTLED else None   # settled, off the target
        try:
            vct, frequency, _ = search(corner, "prescale", PRESCALE_TARGET, "f100m_b0", 4, band=band,
                                       after=BAND0_SETTLE, first=point)
        except AboveRange as failure:
            band = min(15, math.ceil(PRESCALE_TARGET / failure.top) - 1)
            vct, frequency, _ = search(corner, "prescale", PRESCALE_TARGET, f"f100m_b{band}", 4, band=band,
                                       after=BAND0_SETTLE)
        data = divide(vct, frequency, band_bits(band))
    ratio, divs = _division(corner, data, BAND0_SETTLE)
    time, pck = _after(data, "xdut.pck", divs[0])
    toggles(corner, pck, "pck")
    show("band", band)
    show("vct_100m_v", vct)
    show("f_mhz", frequency / 1e6)
    show("ratio_100m", ratio)
    show("pck_rise_ps", _edge_time(time, pck, corner.vdd) * 1e12)


def _edge_time(time, value, vdd):
    """Mean 20-80 % rise time of a clock over its record."""
    lows = measure.crossings(time, value, 0.2 * vdd, "rise")
    highs = measure.crossings(time, value, 0.8 * vdd, "rise")
    pairs = [(low, min(high for high in highs if high > low)) for low in lows if any(high > low for high in highs)]
    if not pairs:
        raise BenchError("no whole rising edge on pck")
    return sum(high - low for low, high in pairs) / len(pairs)


# The longest step of a run that measures duty at a searched frequency, a share of the target's period.
# Under Gear a hundredth gave the dutymid figure 0.09 points from a 7.4 ps step's, and the frequency
# 0.02 %, in two thirds of the time (tt, two mismatch samples, doc/design-notes.md); the trapezoidal rule
# at twice the step matches Gear's (STEP).
DUTY_STEP_SHARE = 0.02


def bench_dutyshift(corner):
    """Duty at VDT = VDD/2 at 200 MHz and at 1 GHz (each VCT searched); the shift between them in points."""
    duties = []
    for target, tag in ((200e6, "f200m"), (1e9, "f1g")):
        _, _, data = search(corner, "duty", target, tag, vdtv=corner.vdd / 2, tstep=DUTY_STEP_SHARE / target)
        duties.append(_duty_point(corner, data, tag))
        show(f"duty_{tag}_pct", duties[-1])
    show("shift_pts", abs(duties[0] - duties[1]))


# The VCT that gives 500 MHz at each corner, top band, VDT = VDD/2: the recorded seeds, which the duty
# bench checks in every CI run (its run at the seed is its only one where it lies within 3 % of 500 MHz:
# 498.4 to 501.8 MHz at the five corners in the scratch runs of doc/design-notes.md, "CI's cost"). The
# rows over mismatch run every sample there, as a part tuned once at its corner would be (R20); mismatch
# moves a sample's own frequency around 500 MHz (482.7 to 530.8 MHz there), and it is printed.
VCT_500M = {name: vct for (name, target, band), vct in SEEDS.items() if target == 500e6 and band == 15}
MISMATCH_SPREAD = 0.10   # a sample more than 10 % off 500 MHz at its corner's VCT shows a stale table


def mismatch_levels(corner, order, tstep=None):
    """VDT at each share of VDD in `order`, in one run at the corner's VCT for 500 MHz (VCT_500M): the
    first level from EN rising, its window SETTLE to SETTLE plus twelve periods; each later level held
    VDT_SETTLE and twelve periods; each level's duty over its last eight cycles, and the sample's
    frequency over the first level's last ten periods. A level whose two halves differ by over 0.5
    points doubles the holds (three runs at most). Returns (vct, frequency, [(tag, duty)])."""
    vct = VCT_500M.get(corner.name, seed(corner, DUTY_TARGET, 15))
    slowest = DUTY_TARGET * (1 - MISMATCH_SPREAD)
    hold = VDT_SETTLE + 12 / slowest
    first = SETTLE + 12 / slowest
    for _ in range(3):
        data, starts = duty_steps(corner, vct, DUTY_TARGET, first, hold, order, "levels", tstep)
        frequency, _ = last_periods(corner, data, SETTLE, first, 10)
        if abs(frequency / DUTY_TARGET - 1) > MISMATCH_SPREAD:
            raise BenchError(f"VCT = {vct:.4f} V, the corner's VCT for 500 MHz, gives {frequency / 1e6:.1f} MHz "
                             f"in this sample: over {100 * MISMATCH_SPREAD:g} % off, so VCT_500M is stale")
        duties, moving = level_duties(corner, data, starts, hold, frequency, order)
        if not moving:
            return vct, frequency, duties
        print(f"mismatch levels: the duty still moves at {', '.join(moving)}; holding each level twice as long",
              file=sys.stderr)
        first += hold
        hold *= 2
    raise CircuitFailure(f"the duty did not settle at {', '.join(moving)} within three runs")


def bench_dutymid(corner):
    """Duty at VDT = VDD/2 for this mismatch sample, at the corner's VCT for 500 MHz (mismatch_levels)."""
    vct, frequency, duties = mismatch_levels(corner, (0.5,), tstep=DUTY_STEP_SHARE / DUTY_TARGET)
    show("vct_500m_v", vct)
    show("f_mhz", frequency / 1e6)
    show("duty_pct", duties[0][1])


def bench_dutymm(corner):
    """Duty at VDT = 0 and at VDT = VDD for this mismatch sample, at the corner's VCT for 500 MHz, in one
    run (mismatch_levels): VDT at 0 from EN rising, then at VDD; no value if either level sticks."""
    vct, frequency, duties = mismatch_levels(corner, (0.0, 1.0))
    show("vct_500m_v", vct)
    show("f_mhz", frequency / 1e6)
    show("duty_vdt000_pct", duties[0][1])
    show("duty_vdt100_pct", duties[1][1])
    show("low_pct", duties[0][1])
    show("high_pct", duties[1][1])
    show("runs", corner.runs)


# The duty's ends at the top of the range: VDT at 0 and at VDD with the ring at the VCT for 1 GHz and at
# VCT = VDD, each level ENDS_PERIODS ring periods long after its settling; OUT must give one period
# swinging at least ENDS_SWING of VDD for each period of the ring (PCK).
ENDS_PERIODS = 16
ENDS_SWING = 0.9
ENDS_SHARES = (0.0, 1.0)


def ends_levels(corner, vct, expected, tag):
    """One run of the dutyends deck at `vct`, VDT at 0 from EN rising, then at VDD: for each level, the
    ring periods of its last ENDS_PERIODS (after SETTLE from EN, or VDT_SETTLE from the step) in which OUT
    gives no full period (measure.missed_periods), and OUT's duty where it has one. Sized for the ring's
    `expected` frequency; where the ring runs slower than that, the run is made again for the frequency
    seen (three runs at most). Returns (the ring's frequency over the first level, [(tag, missed, duty)])."""
    level = corner.vdd / 2
    for _ in range(3):
        span = (ENDS_PERIODS + 3) / expected
        first, hold = SETTLE + span, VDT_SETTLE + span
        data, starts = duty_steps(corner, vct, expected, first, hold, ENDS_SHARES, tag, deck="dutyends")
        rises = measure.crossings(data["time"], data["xdut.pck"], level, "rise")
        windows = [(SETTLE, first), (first + VDT_SETTLE, first + hold)]
        # the last ring rise of a level lies a period and a half before its end, so that OUT's period
        # that starts there ends within the level
        picked = [[moment for moment in rises if begin <= moment <= end - 1.5 / expected] for begin, end in windows]
        if all(len(ring) >= ENDS_PERIODS + 1 for ring in picked):
            break
        seen = [ring for ring in picked if len(ring) >= 2]
        if not seen:
            raise CircuitFailure(f"{tag}: the ring (PCK) makes under two rising edges in a level at VCT = {vct:.4f} V")
        expected = 0.9 * min((len(ring) - 1) / (ring[-1] - ring[0]) for ring in seen)
    else:
        raise CircuitFailure(f"{tag}: the ring (PCK) made under {ENDS_PERIODS + 1} rising edges in a level in three runs")
    frequency = ENDS_PERIODS / (picked[0][ENDS_PERIODS] - picked[0][0])
    found = []
    for share, ring, (begin, end) in zip(ENDS_SHARES, picked, windows):
        ring = ring[-1 - ENDS_PERIODS:]
        time, out = _after(data, "out", begin, end)
        missed = measure.missed_periods(time, out, ring, ENDS_SWING * corner.vdd, level)
        try:
            duty = measure.duty(*_after(data, "out", ring[0], end), level, ENDS_PERIODS - 2) if not missed else None
        except MeasureError:
            duty = None
        span_of = f"{min(out):.3f} to {max(out):.3f} V"
        print(f"{tag}: VDT = {share:g} VDD: {missed} of {ENDS_PERIODS} ring periods missed, OUT {span_of}",
              file=sys.stderr)
        found.append((f"vdt{int(share * 100):03d}", missed, duty))
    return frequency, found


def bench_dutyends(corner):
    """OUT at the ends of VDT at the top of the tuning range: the ring at the VCT for 1 GHz (the recorded
    seed, searched where the ring runs more than the search's tolerance off 1 GHz) and at VCT = VDD; at
    each, VDT at 0 and at VDD (ends_levels). missed: the most ring periods missed in any of the four."""
    vct = seed(corner, 1e9, 15)
    frequency, found = ends_levels(corner, vct, 1e9, "f1g")
    if abs(frequency / 1e9 - 1) > SEARCH_TOLERANCE:
        print(f"dutyends: the ring runs at {frequency / 1e6:.1f} MHz at the seed VCT {vct:.4f} V; searching 1 GHz",
              file=sys.stderr)
        vct, _, _ = search(corner, "dutyends", 1e9, "f1g_search", vdtv=corner.vdd / 2)
        frequency, found = ends_levels(corner, vct, 1e9, "f1g")
    cases = [("1g", vct, frequency, found)]
    top, found = ends_levels(corner, corner.vdd, FMAX_SEEN.get(corner.name, FMAX_SEEN["tt"]), "fmax")
    cases.append(("top", corner.vdd, top, found))
    misses = []
    for name, vct, frequency, found in cases:
        show(f"vct_{name}_v", vct)
        show(f"f_{name}_mhz", frequency / 1e6)
        for tag, missed, duty in found:
            show(f"missed_{name}_{tag}", missed)
            if duty is not None:
                show(f"duty_{name}_{tag}_pct", duty)
            misses.append((f"{name} {tag}", missed))
    show("missed", measure.highest(misses)[1])


def bench_bands(corner):
    """f at bands 0000, 0111 and 1111, VCT = VDD: f rises with the band; the ring's own duty at 1111 (R4)."""
    found = {}
    for band in (0b0000, 0b0111, 0b1111):
        bits = band_bits(band)
        after = BAND0_SETTLE if band == 0 else SETTLE
        data = run_at(corner, "bands", f"b{band:04b}", corner.vdd, 8, 1e9, after, **bits)
        found[band] = window_frequency(corner, data, "out", after, 8)
        show(f"f_b{band:04b}_mhz", found[band] / 1e6)
    show("step_low", found[0b0111] / found[0b0000])
    show("step_high", found[0b1111] / found[0b0111])
    show("ring_duty_pct", window_duty(corner, data, "xdut.xcore.a2", SETTLE, 8))


def settled_rate(corner, data, start, end, least=8):
    """Mean frequency of OUT over its whole periods between start and end, and how far the mean period
    of the second half of them lies from the first half's (a share); OUT must toggle, `least` periods
    at least."""
    time, out = _after(data, "out", start, end)
    toggles(corner, out, "out")
    rises = measure.crossings(time, out, corner.vdd / 2, "rise")
    if len(rises) < least + 1:
        raise CircuitFailure(f"{len(rises)} rising edges of OUT in {(end - start) * 1e9:.1f} ns, not the {least + 1} that {least} periods need")
    rate, drift = _rate_and_drift(rises)
    return rate, abs(drift)


def bench_carry(corner):
    """The band array's major carry, 0111 to 1000, VCT = VDD, in one run: f before and after the bits
    switch, each settled; their ratio (for the mismatch run)."""
    bits = band_bits(0b0111)
    after = {f"b{index}n": (0b1000 >> index) & 1 for index in range(4)}
    hold, start = 20e-9, SETTLE
    for _ in range(3):
        switch = start + hold
        data = simulate(corner, "bands", "carry", switch + hold, tb=switch, **bits, **after)
        found = [settled_rate(corner, data, begin, end) for begin, end in ((start, switch), (switch + hold / 2, switch + hold))]
        moving = any(drift > SETTLED / 5 for _, drift in found)
        found = [rate for rate, _ in found]
        if not moving:
            break
        start, hold = start + hold, 2 * hold
    else:
        raise CircuitFailure("carry: the period did not settle within three runs")
    show("f_0111_mhz", found[0] / 1e6)
    show("f_1000_mhz", found[1] / 1e6)
    show("carry_step", found[1] / found[0])


def bench_bands16(corner):
    """Sweep, outside CI: f at each of the 16 bands, VCT = VDD."""
    for band in range(16):
        bits = band_bits(band)
        after = BAND0_SETTLE if band == 0 else SETTLE
        data = run_at(corner, "tune", f"b{band:04b}", corner.vdd, 8, after=after, **bits)
        show(f"f_b{band:02d}_mhz", window_frequency(corner, data, "out", after, 8) / 1e6)


def bench_vctcurve(corner):
    """Sweep, outside CI: f against VCT from 0.3 V to VDD in 0.1 V steps, top band; low VCT runs stop on counted periods."""
    steps = int(round((corner.vdd - VCT_LOW) / 0.1))
    expected = 20e6   # each later run is sized for the frequency of the point below it (f rises with VCT)
    for step in range(steps + 1):
        vct = min(corner.vdd, VCT_LOW + 0.1 * step)
        data = run_at(corner, "tune", f"vct{int(vct * 1000):04d}", vct, 4, expected, after=0.0)
        rises = measure.crossings(data["time"], data["out"], corner.vdd / 2, "rise")[-5:]
        expected = 4 / (rises[4] - rises[0])
        show(f"f_vct{int(round(vct * 1000)):04d}_mhz", expected / 1e6)


def bench_sharedref(corner):
    """Outside CI (R15): macros A and B on one mirror bank, both at the seed VCT for 1 GHz; A sleeps
    200 ns and wakes while B runs. The largest change of B's single periods against its mean period
    over the ten before A's sleep, during the sleep and after the wake, and B's last ten periods' mean."""
    en_off, en_on2 = SETTLE + 110e-9, SETTLE + 310e-9
    data = simulate(corner, "sharedref", "shared", en_on2 + 200e-9, vctv=seed(corner, 1e9, 15),
                    en_off=en_off, en_on2=en_on2)
    time, out = _after(data, "outb", SETTLE)
    toggles(corner, out, "outb")
    rises = measure.crossings(time, out, corner.vdd / 2, "rise")
    before = [moment for moment in rises if moment <= en_off][-11:]
    if len(before) < 11:
        raise CircuitFailure(f"B made {len(before)} rising edges between {SETTLE:.3g} s and A's sleep")
    reference = (before[-1] - before[0]) / 10
    spans = list(zip(rises, rises[1:]))
    for name, start, end in (("sleep", en_off, en_on2), ("wake", en_on2, math.inf)):
        changes = [abs((b - a) / reference - 1) for a, b in spans if start <= a and b < end]
        if not changes:
            raise CircuitFailure(f"B made no whole period while A was at {name}")
        show(f"b_period_{name}_pct", 100 * max(changes))
    show("b_period_end_pct", 100 * ((rises[-1] - rises[-11]) / 10 / reference - 1))
    show("f_b_mhz", 1e-6 / reference)


NOISE_OFFSETS = (1e5, 1e6, 1e7)   # on the noise deck's grid (four points a decade from 1 kHz)


def bench_noise(corner):
    """Outside CI: an estimate of the clock's phase noise from the bias lines that tune the ring, at the
    seed VCT for 1 GHz. Each line's sensitivity df/dV comes from the ring with a small current drawn from
    that line (transient, counted periods); its noise density from .noise at the DC operating point.
    ngspice's devices are silent in transient and it has no periodic noise analysis, so the ring's own
    devices are left out: the figure is the bias path's share only."""
    vct = seed(corner, 1e9, 15)
    level = {}
    for tag, params in (("base", {}), ("vbn", {"ivbn": 0.4e-6}), ("vctb", {"ivctb": 50e-9})):
        data = run_at(corner, "sense", f"sense_{tag}", vct, 10, 1e9, **params)
        frequency, _ = last_periods(corner, data, SETTLE, math.inf, 10)
        start = data["time"][-1] - 10 / frequency
        level[tag] = (frequency, {line: measure.average(data["time"], data[f"xdut.{line}"], start, data["time"][-1])
                                  for line in ("vbn", "vctb")})
    sensitivity = {}
    for line in ("vbn", "vctb"):
        step = level[line][1][line] - level["base"][1][line]
        if abs(step) < 0.2e-3:
            raise BenchError(f"the drawn current moved {line} by only {step * 1e3:.3f} mV")
        sensitivity[line] = (level[line][0] - level["base"][0]) / step
        show(f"k_{line}_mhz_per_mv", sensitivity[line] / 1e9)
    noise = simulate(corner, "noise", "noise", 1e-9, scale="frequency", vctv=vct)
    show("f_ghz", level["base"][0] / 1e9)
    for offset in NOISE_OFFSETS:
        index = min(range(len(noise["frequency"])), key=lambda i: abs(math.log(noise["frequency"][i] / offset)))
        if abs(noise["frequency"][index] / offset - 1) > 1e-3:
            raise BenchError(f"the noise record has no point at {offset:g} Hz")
        terms = [(sensitivity[line], noise[f"{line}_density"][index]) for line in ("vbn", "vctb")]
        for line, (_, density) in zip(("vbn", "vctb"), terms):
            show(f"vn_{line}_{offset:.0e}_nv".replace("+0", ""), density * 1e9)
        show(f"pn_bias_{offset:.0e}_dbc".replace("+0", ""), measure.phase_noise_dbc(terms, offset))


# ---- the real-number model (model/capravo.sv): its bench and the self-test bench

MODEL_POINTS = 7            # the VCT grid, 0.3 V to VDD in equal steps
MODEL_FIT = (0, 2, 4, 6)    # the grid points that the model is fitted from (R12: four fit, three checked)
MODEL_CHECK = (1, 3, 5)     # and the points where it is checked
MODEL_GAIN = 0              # the fit's fifth frequency, half a grid step above this grid point, where the
MODEL_GAIN_STEP = 0.5       # TG turns on: it pins the TG's slope factor (doc/design-notes.md)
MODEL_BAND = 0b0111         # the band law's second band, at VCT = VDD
MODEL_PERIODS = 6           # periods in a level's window, fewer (four at least) where six take over MODEL_WINDOW
MODEL_WINDOW = 40e-9
MODEL_SLEEP = 30e-9         # the sleep before the wake at VDD: the starver lines and VBN reach their rails
BAND_SETTLE = 15e-9         # after the band switches: f(0111) within 0.5 % after about 12 ns at tt
WAKE_SETTLE = 25e-9         # after the wake at VDD, before the window that the start-up is judged against
# The settling time of each grid point, from EN rising (point 0, 0.3 V, from the operating point with
# EN low) and after each VCT step up the grid (points 1 to 6): VCTB follows through its MIM on the V-to-I
# leg's current, slowest at low VCT. The values: the time after which the window's two halves agreed
# to 0.25 % in the stepped runs of this bench (scratch runs of `signoff sim`, extracted core, one a
# corner), with 20 % of margin (34 ns at ss_hot's point 3, where they did not within its level but
# met the bench's 0.5 %); a corner with no entry takes the largest of the others.
MODEL_SETTLES = {"tt": (44e-9, 81e-9, 50e-9, 19e-9, 7.6e-9, 4.6e-9, 3e-9),
                 "ss_cold": (227e-9, 112e-9, 95e-9, 28e-9, 11e-9, 4.6e-9, 3e-9),
                 "ff_hot": (114e-9, 53e-9, 31e-9, 16e-9, 8.2e-9, 5e-9, 3e-9),
                 "ss_hot": (241e-9, 102e-9, 83e-9, 34e-9, 20e-9, 10.6e-9, 3e-9),
                 "ff_cold": (74e-9, 61e-9, 22.4e-9, 8.3e-9, 4.4e-9, 3e-9, 3e-9)}
# The settling time after each VDT step where VDT_SETTLE is short: at the slow corners VDT' follows
# more slowly (ss_cold: the duty still moved by 0.3 points a cycle 12 ns after the step, scratch run).
MODEL_VDT_SETTLES = {"ss_cold": 30e-9, "ss_hot": 30e-9}
# f at the grid points, top band, in those runs: only a size for each level's window.
MODEL_FREQUENCIES = {"tt": (61.6e6, 150.7e6, 520.5e6, 975.5e6, 1316e6, 1568e6, 1769e6),
                     "ss_cold": (28.2e6, 41.0e6, 142.5e6, 465.7e6, 771.6e6, 975.6e6, 1113e6),
                     "ff_hot": (109.4e6, 357.2e6, 880.9e6, 1420e6, 1845e6, 2189e6, 2496e6),
                     "ss_hot": (43.4e6, 81.6e6, 256.8e6, 544.3e6, 788.0e6, 963.3e6, 1095e6),
                     "ff_cold": (82.2e6, 255.7e6, 879.3e6, 1528e6, 1999e6, 2354e6, 2645e6)}
# f at the fifth frequency's VCT (gain_vct), top band, in this bench's scratch runs: only a size.
MODEL_GAIN_FREQUENCIES = {"tt": 82.6e6, "ss_hot": 53.7e6, "ss_cold": 32.0e6, "ff_hot": 191.8e6, "ff_cold": 119.6e6}
# fmin at 0.3 V and fmax at VDD, top band, from the tune bench in the CI run of commit c440c0b: with
# the VCT seeds they size the windows at a corner with no entry above.
FRANGE = {"tt": (61.6e6, 1.772e9), "ss_hot": (43.4e6, 1.103e9), "ss_cold": (28.2e6, 1.116e9),
          "ff_hot": (109.4e6, 2.499e9), "ff_cold": (82.2e6, 2.646e9)}
def model_grid(vdd):
    step = (vdd - VCT_LOW) / (MODEL_POINTS - 1)
    return [VCT_LOW + index * step for index in range(MODEL_POINTS)]


def expected_frequency(corner, vct):
    """f at VCT, top band, from the recorded runs: log f interpolated between the grid frequencies of
    MODEL_FREQUENCIES, or for a corner with none, between fmin at 0.3 V, the VCT seeds for 200 MHz to
    1 GHz and fmax at VDD. Only a size: every level is measured, and one that has not settled is held
    longer in a new run."""
    if corner.name in MODEL_FREQUENCIES:
        points = list(zip(model_grid(corner.vdd), MODEL_FREQUENCIES[corner.name]))
    else:
        fmin, fmax = FRANGE.get(corner.name, FRANGE["tt"])
        points = sorted([(VCT_LOW, fmin), (corner.vdd, fmax)] + [(seed(corner, target, 15), target) for target in (200e6, 300e6, 500e6, 1e9)])
    if vct <= points[0][0]:
        return points[0][1]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= vct <= v1 and v1 > v0:
            return math.exp(math.log(f0) + (vct - v0) / (v1 - v0) * math.log(f1 / f0))
    return points[-1][1]


def model_settles(corner):
    """The settling time of each grid point at this corner (MODEL_SETTLES)."""
    if corner.name in MODEL_SETTLES:
        return MODEL_SETTLES[corner.name]
    return tuple(max(column) for column in zip(*MODEL_SETTLES.values()))


def gain_vct(grid):
    """The VCT of the fit's fifth frequency: MODEL_GAIN_STEP of a grid step above grid point MODEL_GAIN."""
    return grid[MODEL_GAIN] + MODEL_GAIN_STEP * (grid[1] - grid[0])


def vct_tag(vct):
    return f"v{int(round(vct * 1000)):04d}"


class Level:
    """One level of the stepped run: from `start`, `settle` to settle, then a window of `periods`
    periods at `frequency` (MODEL_PERIODS, or as many as MODEL_WINDOW holds, four at least) with room
    for one more and 10 % of margin."""

    def __init__(self, tag, start, settle, frequency):
        self.tag, self.start, self.settle, self.frequency = tag, start, settle, frequency
        self.periods = max(4, min(MODEL_PERIODS, int(MODEL_WINDOW * frequency)))
        self.end = start + settle + 1.1 * (self.periods + 1) / frequency

    @property
    def window(self):
        return self.start + self.settle, self.end


def model_plan(corner, grid, duty_index, expected, settles, sizes=None):
    """The model bench's run: its levels in time order and the deck's parameters (benches/model.sp).

    EN rises at VCT = 0.3 V, top band, from the operating point with EN low (the first start-up);
    VCT steps up the grid; at the grid point duty_index VDT steps to 0 and to VDD after the point's own
    window (at VDD/2); after grid point MODEL_GAIN, VCT steps to gain_vct for the fit's fifth frequency;
    at VDD the ring sleeps for MODEL_SLEEP and wakes (the second start-up), then the band steps to
    MODEL_BAND. expected[i] sizes grid point i; settles and sizes override a level's settling time and
    the frequency that sizes its window, by its tag."""
    levels = []
    sizes = sizes or {}

    def add(tag, start, settle, frequency):
        levels.append(Level(tag, start, settles.get(tag, settle), sizes.get(tag, frequency)))
        return levels[-1].end

    half = corner.vdd / 2
    params = {**band_bits(15), "vdt0": half, "vdt1": half, "vdt2": half, "vdt3": half, "vdt4": half}
    steps = []
    t = 0.0
    settles_here = model_settles(corner)
    for index, vct in enumerate(grid):
        steps.append((t, vct))
        # the first level, from EN: two periods at least before its window, for the start-up's six;
        # after the fifth frequency's level, a half step: VCTB has half as far to go
        settle = max(settles_here[0], 2 / expected[0]) if index == 0 else settles_here[index]
        if index == MODEL_GAIN + 1:
            settle *= 0.7
        t = add(vct_tag(vct), t, settle, expected[index])
        vdt_settle = MODEL_VDT_SETTLES.get(corner.name, VDT_SETTLE)
        if index == duty_index:
            params.update(tv1=t, vdt1=0.0)
            t = add("vdt000", t, vdt_settle, expected[index])
            params.update(tv2=t, vdt2=corner.vdd)
            t = add("vdt100", t, vdt_settle, expected[index])
            params.update(tv3=t)
        if index == MODEL_GAIN:
            # half a grid step: VCTB moves about half as far as after a grid step
            gain = gain_vct(grid)
            steps.append((t, gain))
            t = add(vct_tag(gain), t, max(0.7 * settles_here[index + 1], vdt_settle if index == duty_index else 0.0),
                    MODEL_GAIN_FREQUENCIES.get(corner.name) or expected_frequency(corner, gain))
    params.update(en_off=t, en_on2=t + MODEL_SLEEP)
    t = add("wake", t + MODEL_SLEEP, WAKE_SETTLE, expected[-1])
    params.update({f"b{index}n": (MODEL_BAND >> index) & 1 for index in range(4)}, tb=t)
    t = add(f"b{MODEL_BAND:04b}", t, BAND_SETTLE, 0.9 * expected[-1])
    if len(steps) > 8:
        raise BenchError(f"{len(steps)} VCT levels, more than the deck's eight")
    steps += [(t + 1.0, grid[-1])] * (8 - len(steps))
    for index, (moment, vct) in enumerate(steps):
        params[f"vct{index}"] = vct
        if index:
            params[f"tc{index}"] = moment
    return levels, params, t


def _rises(corner, data, start, end):
    time, out = _after(data, "out", start, end)
    return measure.crossings(time, out, corner.vdd / 2, "rise")


def measure_model_run(corner, data, levels, params, grid, duty_index):
    """Each level's figures from the stepped run: {tag: frequency} for the frequency levels, VCTB's mean
    over each grid point's window (vctb_TAG), the duties
    at VDT = VDD/2 (vdt050, the duty point's own window), 0 and VDD, and the start-up times from EN's
    first rise (startup_first, at 0.3 V) and from the wake (startup_wake, at VDD); and {tag: new
    expected frequency, or None} for the levels to hold longer: under periods + 1 edges in the window,
    a period that moves by over SETTLED across it, a duty whose last half of the window differs from
    the half before by over 0.5 points, or a start-up that has not settled within its level."""
    found, redo = {}, {}
    for level in levels:
        start, end = level.window
        rises = _rises(corner, data, start, end)
        if len(rises) < level.periods + 1:
            redo[level.tag] = (len(rises) - 1) / (rises[-1] - rises[0]) if len(rises) >= 3 else None
            continue
        if level.tag.startswith("vdt"):
            half = level.periods // 2
            late = _duty_point(corner, data, level.tag, start, end, half)
            early = _duty_point(corner, data, level.tag, start, end - half / level.frequency, half)
            if abs(late - early) > 0.5:
                redo[level.tag] = level.frequency
            found[level.tag] = _duty_point(corner, data, level.tag, start, end, level.periods)
            continue
        rate, drift = settled_rate(corner, data, start, end, level.periods)
        if drift > SETTLED:
            redo[level.tag] = rate
        found[level.tag] = rate
        if level.tag[0] == "v" and level.tag[1:].isdigit():
            found[f"vctb_{level.tag}"] = measure.average(data["time"], data["xdut.vctb"], start, end)
    if redo:
        return found, redo
    duty_level = next(level for level in levels if level.tag == vct_tag(grid[duty_index]))
    found["vdt050"] = _duty_point(corner, data, duty_level.tag, *duty_level.window, duty_level.periods)
    for name, tag, woke in (("first", vct_tag(grid[0]), params.get("en_on", 0.2e-9)), ("wake", "wake", params["en_on2"])):
        level = next(level for level in levels if level.tag == tag)
        time, out = _after(data, "out", woke, level.end)
        try:
            found[f"startup_{name}"] = measure.settling_time(time, out, corner.vdd / 2, woke + 50e-12, 0.01)
        except MeasureError as error:
            print(f"model: start-up at {tag}: {error}", file=sys.stderr)
            redo[tag] = found[tag]
    return found, redo


def model_run(corner):
    """The model bench's transistor run, repeated with the unsettled levels held longer (three runs at
    most). Returns the grid, the duty point's index, the levels' figures and the run's parameters."""
    grid = model_grid(corner.vdd)
    expected = [expected_frequency(corner, vct) for vct in grid]
    # the duty point: the inner grid point nearest 500 MHz (the duty rows' frequency) in log f
    duty_index = min(range(1, MODEL_POINTS - 1), key=lambda index: abs(math.log(expected[index] / 500e6)))
    settles, sizes = {}, {}
    for attempt in range(3):
        levels, params, tstop = model_plan(corner, grid, duty_index, expected, settles, sizes)
        data = simulate(corner, "model", f"steps{attempt}", tstop, **params)
        found, redo = measure_model_run(corner, data, levels, params, grid, duty_index)
        if not redo:
            return grid, duty_index, found, params
        print(f"model: {', '.join(sorted(redo))} not settled in run {attempt + 1}; holding them longer", file=sys.stderr)
        for level in levels:
            if level.tag in redo:
                settles[level.tag] = 2 * level.settle
                rate = redo[level.tag]
                sizes[level.tag] = min(level.frequency, rate) if rate else level.frequency / 4
    raise CircuitFailure(f"model: {', '.join(sorted(redo))} did not settle within three runs")


def _corner_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise BenchError(f"run by signoff: the variable {name} is missing or not a number") from None


def bench_model(corner):
    """One transistor run of the whole analog macro (the core extracted) with VCT stepped through a grid
    of seven points from 0.3 V to VDD, top band, the band, VDT and EN stepped within it (model_plan);
    the model's parameters fitted from four grid points, the band step, three VDT levels and two
    start-ups; capravo_params.svh written in the run folder; the model run in Icarus at the three other
    grid points and its frequency compared with the transistors': freq_err_pct, the worst
    |f_model / f_transistor - 1| in %."""
    temp, ibias = _corner_number("SIGNOFF_TEMP"), _corner_number("SIGNOFF_IBIAS")
    grid, duty_index, found, params = model_run(corner)
    f_grid = [found[vct_tag(vct)] for vct in grid]
    for vct, frequency in zip(grid, f_grid):
        show(f"f_{vct_tag(vct)}_mhz", frequency / 1e6)
        show(f"vctb_{vct_tag(vct)}_v", found[f"vctb_{vct_tag(vct)}"])
    c_t = model.stage_capacitance(corner.netlist)
    try:
        gain = gain_vct(grid)
        tuning, fit_err = model.fit_tuning([(grid[i], f_grid[i]) for i in MODEL_FIT] + [(gain, found[vct_tag(gain)])], temp, c_t)
        gfi = tuning["GF"] / model.band_current(ibias, 15)
        g_tg_vdd = model.g_tg({"TEMP_C": temp, **tuning}, corner.vdd)
        band = model.fit_band(f_grid[-1], found[f"b{MODEL_BAND:04b}"], MODEL_BAND, ibias, c_t, g_tg_vdd, gfi)
        duties = model.fit_duty([(0.0, found["vdt000"]), (0.5, found["vdt050"]), (1.0, found["vdt100"])])
        start = model.fit_startup([(f_grid[0], found["startup_first"]), (found["wake"], found["startup_wake"])])
    except model.FitError as error:
        raise CircuitFailure(f"model fit: {error}") from None
    p = {"VDD": corner.vdd, "TEMP_C": temp, "C_T": c_t, **band, "G0": tuning["G0"], "VT": tuning["VT"],
         "NS": tuning["NS"], "GFI": gfi, **duties, "DUTY_F": f_grid[duty_index],
         **start, "IBIAS_STOP": model.IBIAS_STOP}
    model.write_params(corner.folder / "capravo_params.svh", p, [
        f"Capravo model parameters for corner {corner.name} ({corner.vdd:g} V, {temp:g} C): written by the model",
        "bench (python3 -m capravo.bench model), fitted to its transistor run of the analog macro with the core",
        f"extracted, in {os.path.relpath(corner.folder, ROOT)}."])
    for name, _, _ in model.PARAMETERS:
        show(f"p_{name.lower()}", p[name])
    show(f"f_gain_{vct_tag(gain_vct(grid))}_mhz", found[vct_tag(gain_vct(grid))] / 1e6)
    show("fit_err_pct", fit_err)
    show("f_band_mhz", found[f"b{MODEL_BAND:04b}"] / 1e6)
    show("f_duty_mhz", f_grid[duty_index] / 1e6)
    show("f_wake_mhz", found["wake"] / 1e6)
    for tag in ("vdt000", "vdt050", "vdt100"):
        show(f"duty_{tag}_pct", found[tag])
    show("startup_first_ns", found["startup_first"] * 1e9)
    show("startup_wake_ns", found["startup_wake"] * 1e9)
    folder = corner.folder / "icarus"
    folder.mkdir(exist_ok=True)
    plus = [f"+ibias={ibias:.6g}"]
    for k, vct in enumerate(grid):
        plus += [f"+vct{k}={vct:.6f}", f"+vdt{k}={corner.vdd / 2:.6f}", f"+band{k}=15"]
    figures = model.run_icarus(folder, "model_tb.sv", corner.folder, plus)
    errors = []
    for k, vct in enumerate(grid):
        if f"f_{k}" not in figures:
            raise BenchError(f"the model's run printed no f_{k}")
        show(f"fmodel_{vct_tag(vct)}_mhz", figures[f"f_{k}"] / 1e6)
        if k in MODEL_CHECK:
            errors.append((vct_tag(vct), abs(figures[f"f_{k}"] / f_grid[k] - 1) * 100))
    show("freq_err_pct", measure.highest(errors)[1])


SELFTEST_SETTINGS = ((None, 15), (VCT_LOW, 15))  # (VCT, band): the top band at VDD and at 0.3 V, the tuning range's ends
SELFTEST_AFTER = 20e-9


def bench_selftest(corner):
    """The model with the self-test logic in Icarus, one window at each of SELFTEST_SETTINGS:
    count_err, the worst |count - f / 8 x 10.24 us|, f the model's own frequency at that setting.
    Its parameters: the typical set (model/capravo_params.svh) at this corner's supply and temperature,
    with C_T scaled so that the model's f at VCT = VDD, top band, is this corner's fmax: from one short
    transistor run of the analog macro there (the tune deck, 30 ns from EN rising)."""
    temp, ibias = _corner_number("SIGNOFF_TEMP"), _corner_number("SIGNOFF_IBIAS")
    # five periods from 20 ns after EN: within about 1 % of the settled fmax (the band current's last
    # creep), which sets the model's time scale only
    top = counted(corner, "tune", "fmax", "out", 6, SELFTEST_AFTER, SELFTEST_AFTER + 10e-9, vctv=corner.vdd)
    fmax = window_frequency(corner, top, "out", SELFTEST_AFTER, 5)
    p = model.read_params(ROOT / "model" / "capravo_params.svh")
    p.update(VDD=corner.vdd, TEMP_C=temp)
    p["C_T"] *= model.frequency(p, corner.vdd, ibias, 15) / fmax
    model.write_params(corner.folder / "capravo_params.svh", p, [
        f"Capravo model parameters for corner {corner.name} ({corner.vdd:g} V, {temp:g} C): written by the self-test",
        "bench (python3 -m capravo.bench selftest): model/capravo_params.svh with C_T scaled to this corner's fmax",
        f"({fmax / 1e9:.5g} GHz 20 to 30 ns after EN rose, the analog macro's transistors with the core extracted, in {os.path.relpath(corner.folder, ROOT)})."])
    show("fmax_ghz", fmax / 1e9)
    folder = corner.folder / "icarus"
    folder.mkdir(exist_ok=True)
    plus = [f"+ibias={ibias:.6g}"]
    for k, (vct, band) in enumerate(SELFTEST_SETTINGS):
        plus += [f"+vct{k}={corner.vdd if vct is None else vct:.6f}", f"+band{k}={band}", f"+vdt{k}={corner.vdd / 2:.6f}"]
    figures = model.run_icarus(folder, "selftest_tb.sv", corner.folder, plus)
    errors = []
    for k in range(len(SELFTEST_SETTINGS)):
        for name in (f"count_{k}", f"expected_{k}", f"f_{k}"):
            if name not in figures:
                raise BenchError(f"the self-test run printed no {name}")
        show(f"count_{k}", figures[f"count_{k}"])
        show(f"expected_{k}", figures[f"expected_{k}"])
        show(f"fmodel_{k}_mhz", figures[f"f_{k}"] / 1e6)
        errors.append((f"setting {k}", abs(figures[f"count_{k}"] - figures[f"expected_{k}"])))
    show("count_err", measure.highest(errors)[1])


BENCHES = {name[len("bench_"):]: function for name, function in globals().items() if name.startswith("bench_")}


# The figures that each bench's rows read, printed as nan where the circuit fails.
FIGURES = {"macro": ["div_ratio"], "tune": ["fmax_ghz", "fmin_mhz", "ratio"], "duty": ["low_pct", "high_pct"],
           "startup": ["settle_ns"], "wake": ["settle_1g_ns", "settle_300m_ns"], "carry": ["carry_step"],
           "powerdown": ["idd_ua", "iibias_ua"], "power": ["p_mw"],
           "prescale": ["ratio_100m", "pck_rise_ps"], "bands": ["step_low", "step_high", "ring_duty_pct"],
           "dutyshift": ["shift_pts"], "dutymid": ["duty_pct"], "dutymm": ["low_pct", "high_pct"], "dutyends": ["missed"], "bands16": [], "vctcurve": [], "sharedref": [], "noise": [],
           "model": ["freq_err_pct"], "selftest": ["count_err"]}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m capravo.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Corner())
    except CircuitFailure as failure:
        print(f"{argv[1]}: the circuit fails: {failure}", file=sys.stderr)
        for name in FIGURES[argv[1]]:
            if name not in SHOWN:
                print(f"{name} = nan")
        return 0
    except (BenchError, MeasureError) as error:
        print(f"{argv[1]}: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
