"""The real-number model's side of the benches: its laws in Python, their fit to transistor runs, the
parameter file that model/capravo.sv includes, and Icarus runs of the model.

The laws are those of model/capravo.sv (its header comment), with N = 3 stages:

    I = IBIAS / 8 (1 + B);  1 / G_M = 1 / (GI I) + RS;  G_TG = G0 ln(1 + exp((VCT - VT) / (2 NS UT)))
    G_FL = GFI I;  f = G_M / (2 N C_T (1 + G_M / (G_TG + G_FL)))
    duty = D0 + D1 v + D2 v^2 (v = VDT / VDD);  start-up = SU_T0 + SU_K / f

Only the products of the conductances with 1 / C_T decide f, so C_T is not fitted: it is the stage's
extracted wiring (stage_capacitance), and the conductances are fitted against it. G_TG is the EKV
channel conductance of a MOS in triode, which spans weak and strong inversion. Its slope factor NS sets
the TG's onset between the grid's lowest points, which four frequencies can't pin: the fit takes a
fifth, half a grid step above the grid's first point, where the TG turns on.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

from .measure import MeasureError

N_STAGES = 3
K_Q = 8.617333e-5     # Boltzmann's constant over the electron charge, V/K
UNITS = 8.0           # the IBIAS diode is eight array units: a unit carries IBIAS / 8

# The parameters that model/capravo.sv reads, in the file's order, with their units.
PARAMETERS = [
    ("VDD", "V", "the corner's supply"),
    ("TEMP_C", "C", "the corner's temperature"),
    ("C_T", "F", "the stage load that the conductances refer to: a stage's A and T wiring, extracted"),
    ("GI", "S/A", "starving conductance per ampere of band current"),
    ("RS", "Ohm", "the inverter stack's series resistance"),
    ("G0", "S", "TG conductance scale"),
    ("VT", "V", "TG threshold"),
    ("NS", "", "TG slope factor"),
    ("GFI", "S/A", "floor-pair conductance per ampere of band current"),
    ("D0", "%", "duty at VDT = 0"),
    ("D1", "%", "duty slope in VDT / VDD"),
    ("D2", "%", "duty curvature in (VDT / VDD)^2"),
    ("DUTY_F", "Hz", "the frequency at which the duty points were taken"),
    ("SU_T0", "s", "start-up: the bias settling time"),
    ("SU_K", "", "start-up: periods after it"),
    ("IBIAS_STOP", "A", "the ring stops below this IBIAS"),
]
IBIAS_STOP = 2e-6   # a tenth of the nominal 20 uA: where a bench stops the model's ring (not a fitted figure)


class FitError(Exception):
    """The points can't give the model's parameters."""


def thermal_voltage(temp_c):
    return K_Q * (temp_c + 273.15)


def softplus(x):
    """ln(1 + e^x) without overflow."""
    return x if x > 40 else math.log1p(math.exp(x))


def band_current(ibias, band):
    return ibias / UNITS * (1 + band)


def g_tg(p, vct):
    return p["G0"] * softplus((vct - p["VT"]) / (2 * p["NS"] * thermal_voltage(p["TEMP_C"])))


def frequency(p, vct, ibias, band):
    """f(VCT, band) in Hz: the model's law."""
    current = band_current(ibias, band)
    g_m = 1 / (1 / (p["GI"] * current) + p["RS"])
    r_tg = 1 / (g_tg(p, vct) + p["GFI"] * current)
    return g_m / (2 * N_STAGES * p["C_T"] * (1 + g_m * r_tg))


def duty(p, vdt):
    v = vdt / p["VDD"]
    return min(99.0, max(1.0, p["D0"] + p["D1"] * v + p["D2"] * v * v))


def startup(p, f):
    return p["SU_T0"] + p["SU_K"] / f


def _number(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value) or math.isinf(value):
        raise FitError(f"{what}: {value!r} is not a number")
    return float(value)


def minimise(cost, start, steps, iterations=4000, tolerance=1e-14):
    """Nelder-Mead simplex: the point near `start` where cost is least, and that least cost."""
    points = [list(start)] + [[x + (step if i == j else 0.0) for j, x in enumerate(start)] for i, step in enumerate(steps)]
    values = [cost(point) for point in points]
    size = len(start)
    for _ in range(iterations):
        order = sorted(range(len(points)), key=values.__getitem__)
        points, values = [points[i] for i in order], [values[i] for i in order]
        if values[-1] - values[0] <= tolerance * (1 + abs(values[0])):
            break
        centre = [sum(point[j] for point in points[:-1]) / size for j in range(size)]
        worst = points[-1]
        reflected = [centre[j] + (centre[j] - worst[j]) for j in range(size)]
        value = cost(reflected)
        if value < values[0]:
            expanded = [centre[j] + 2 * (centre[j] - worst[j]) for j in range(size)]
            other = cost(expanded)
            points[-1], values[-1] = (expanded, other) if other < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = [centre[j] + 0.5 * (worst[j] - centre[j]) for j in range(size)]
            other = cost(contracted)
            if other < values[-1]:
                points[-1], values[-1] = contracted, other
            else:
                points = [points[0]] + [[points[0][j] + 0.5 * (point[j] - points[0][j]) for j in range(size)] for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = min(range(len(points)), key=values.__getitem__)
    return points[best], values[best]


def fit_tuning(points, temp_c, c_t):
    """The VCT law from the top band's points [(VCT, f)], at least five, VCT rising or not.

    The period is 2 N C_T (1 / G_M + 1 / (G_TG(VCT) + G_FL)): five unknowns, 1 / G_M, G0, VT, NS and
    G_FL, fitted by least squares on log f. Returns ({"RM", "G0", "VT", "NS", "GF"}, worst |error| in
    %) with RM = 1 / G_M and GF = G_FL at the top band (ohm, siemens). A slope factor outside 0.3 to 5
    is no MOS's: it fails."""
    if len(points) < 5:
        raise FitError(f"{len(points)} points, fewer than the five that the VCT law needs")
    points = sorted((_number(v, "VCT"), _number(f, "f")) for v, f in points)
    if len({v for v, _ in points}) != len(points):
        raise FitError("two points at one VCT")
    if any(f <= 0 for _, f in points):
        raise FitError("a point with no positive frequency")
    if any(later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
        raise FitError("f does not rise with VCT: " + ", ".join(f"{v:.3f} V {f / 1e6:.1f} MHz" for v, f in points))
    tau = 2 * N_STAGES * c_t
    ut = thermal_voltage(temp_c)
    periods = [(v, 1 / f) for v, f in points]
    (v_low, p_low), (v_high, p_high) = periods[0], periods[-1]

    def period(x, vct):
        rm, g0, vt, gf, ns = math.exp(x[0]), math.exp(x[1]), x[2], math.exp(x[3]), math.exp(x[4])
        return tau * (rm + 1 / (g0 * softplus((vct - vt) / (2 * ns * ut)) + gf))

    def cost(x):
        if not -1.0 < x[2] < 3.0 or not -3.0 < x[4] < 3.0:
            return 1e9
        return sum(math.log(period(x, v) / p) ** 2 for v, p in periods)

    best = None
    for ns in (0.7, 1.0, 1.5, 2.5):
        for share in (0.3, 0.6):
            rm = share * p_high / tau
            gf = 1 / max(p_low / tau - rm, 1e-3 * rm)
            for vt in (0.2, 0.35, 0.5, 0.65):
                s = softplus((v_high - vt) / (2 * ns * ut))
                g0 = max(1 / (p_high / tau - rm) - gf, 1e-3 * gf) / s
                x, value = minimise(cost, [math.log(rm), math.log(g0), vt, math.log(gf), math.log(ns)], [0.3, 0.3, 0.05, 0.3, 0.3])
                x, value = minimise(cost, x, [0.05, 0.05, 0.01, 0.05, 0.05])
                if best is None or value < best[1]:
                    best = (x, value)
    x = best[0]
    fitted = {"RM": math.exp(x[0]), "G0": math.exp(x[1]), "VT": x[2], "GF": math.exp(x[3]), "NS": math.exp(x[4])}
    if not 0.3 <= fitted["NS"] <= 5:
        raise FitError(f"the fitted slope factor {fitted['NS']:.3g} is no MOS's")
    worst = max(abs(period(x, v) / p - 1) * 100 for v, p in periods)
    return fitted, worst


def fit_band(f_top, f_low, band_low, ibias, c_t, g_tg_vdd, gfi, band_top=15):
    """GI and RS from f at two bands at VCT = VDD, with the fitted TG and floor conductances:
    1 / f = 2 N C_T (1 / (GI I) + RS + 1 / (G_TG(VDD) + GFI I)) at each band, two equations linear in
    1 / GI and RS."""
    f_top, f_low = _number(f_top, "f at the top band"), _number(f_low, "f at the lower band")
    if not 0 <= band_low < band_top <= 15:
        raise FitError(f"bands {band_low} and {band_top}: the lower band must lie under the top one")
    if f_low <= 0 or f_top <= f_low:
        raise FitError(f"f at band {band_top} ({f_top / 1e6:.1f} MHz) is not above f at band {band_low} ({f_low / 1e6:.1f} MHz)")
    tau = 2 * N_STAGES * c_t
    i_top, i_low = band_current(ibias, band_top), band_current(ibias, band_low)
    rest_top = 1 / (tau * f_top) - 1 / (g_tg_vdd + gfi * i_top)
    rest_low = 1 / (tau * f_low) - 1 / (g_tg_vdd + gfi * i_low)
    inverse_gi = (rest_low - rest_top) / (1 / i_low - 1 / i_top)
    if inverse_gi <= 0:
        raise FitError("the band step is smaller than the floor pair's share of it: no starving conductance fits")
    return {"GI": 1 / inverse_gi, "RS": rest_top - inverse_gi / i_top}


def fit_duty(points):
    """D0, D1 and D2 (percent) through three (VDT / VDD, duty %) points."""
    if len(points) != 3:
        raise FitError(f"{len(points)} duty points, not three")
    (x0, y0), (x1, y1), (x2, y2) = sorted((_number(x, "VDT share"), _number(y, "duty")) for x, y in points)
    if not x0 < x1 < x2:
        raise FitError("two duty points at one VDT")
    d01, d12 = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    d2 = (d12 - d01) / (x2 - x0)
    d1 = d01 - d2 * (x0 + x1)
    return {"D0": y0 - d1 * x0 - d2 * x0 * x0, "D1": d1, "D2": d2}


def fit_startup(points):
    """SU_T0 and SU_K from two (f, start-up time) points: t = SU_T0 + SU_K / f."""
    if len(points) != 2:
        raise FitError(f"{len(points)} start-up points, not two")
    (f1, t1), (f2, t2) = ((_number(f, "f"), _number(t, "start-up time")) for f, t in points)
    if f1 <= 0 or f2 <= 0 or t1 <= 0 or t2 <= 0:
        raise FitError("a start-up point with no positive frequency or time")
    if abs(f1 / f2 - 1) < 0.1:
        raise FitError("the two start-up points lie within 10 % in frequency: they can't give a slope")
    k = (t2 - t1) / (1 / f2 - 1 / f1)
    return {"SU_T0": t1 - k / f1, "SU_K": k}


def stage_capacitance(netlist, stages=N_STAGES):
    """C_T: the mean over the ring's stages of the extracted capacitance on a stage's nets Ai and Ti
    (each capacitor with a terminal on either, counted once), read from the core's subcircuit in the
    netlist that the bench simulates."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines, inside = [], False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1].lower() == "core"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "cC":
            lines.append(words)
    if not lines:
        raise MeasureError(f"{path}: the core's subcircuit holds no capacitor (not an extraction?)")
    totals = []
    for stage in range(stages):
        nets = {f"a{stage}", f"t{stage}"}
        total = 0.0
        for words in lines:
            if len(words) < 4:
                raise MeasureError(f"{path}: a capacitor line that is too short: {' '.join(words)}")
            if words[1].lower() in nets or words[2].lower() in nets:
                total += _value(words[3], path)
        if total <= 0:
            raise MeasureError(f"{path}: no extracted capacitance on a{stage} or t{stage}")
        totals.append(total)
    return sum(totals) / len(totals)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def _value(word, where):
    found = re.fullmatch(r"(?:c=)?([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?f?", word.lower())
    if not found:
        raise MeasureError(f"{where}: {word!r} is not a capacitance")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


def write_params(path, params, header):
    """model/capravo.sv's include file: one real localparam a line, with its unit; header lines first."""
    lines = [f"// {line}" for line in header]
    for name, unit, about in PARAMETERS:
        value = _number(params.get(name, math.nan), name)
        lines.append(f"localparam real {name:<10} = {value:.6e};  // {unit + ', ' if unit else ''}{about}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameters of an include file written by write_params; every one must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        code = line.split("//", 1)[0].strip()
        if not code:
            continue
        match = re.fullmatch(r"localparam\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*;", code)
        if not match:
            raise MeasureError(f"{path}:{number}: not a real localparam: {code[:80]}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    missing = [name for name, _, _ in PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


ROOT = Path(__file__).resolve().parent.parent


def run_icarus(folder, top, params_dir, plusargs=(), sources=("model/capravo.sv", "rtl/selftest.sv")):
    """Compile `top` (a file of model/) with the model and the logic, the include file from params_dir;
    run it in folder; return the figures that it printed as `name = number`. A failed compile, a
    failed run, or a run that does not end with its own line `done` fails."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH: the model can't run")
    files = [str(ROOT / "model" / top)] + [str(ROOT / source) for source in sources]
    for name in files:
        if not Path(name).is_file():
            raise MeasureError(f"{name}: no such source")
    binary = folder / "model.vvp"
    with open(folder / "icarus.log", "w") as log:
        built = subprocess.run(["iverilog", "-g2012", "-I", str(params_dir), "-o", str(binary), *files],
                               stdout=log, stderr=subprocess.STDOUT)
    if built.returncode != 0:
        raise MeasureError(f"iverilog failed (exit {built.returncode}); see {folder / 'icarus.log'}")
    with open(folder / "vvp.log", "w") as log:
        done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return parse_figures((folder / "vvp.log").read_text(errors="replace"), done.returncode, folder / "vvp.log")


def parse_figures(text, returncode, where):
    """`name = number` lines of a model run; the run must exit 0 and print `done` last."""
    if returncode != 0:
        raise MeasureError(f"vvp failed (exit {returncode}); see {where}")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if "done" not in lines:
        raise MeasureError(f"{where}: the model's run did not finish (no line 'done')")
    figures = {}
    for line in lines[:lines.index("done")]:
        if "=" not in line:
            continue
        name, _, value = (part.strip() for part in line.partition("="))
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{where}: {name} = {value!r} is not a number") from None
        if math.isnan(number) or math.isinf(number):
            raise MeasureError(f"{where}: {name} is {value}")
        figures[name] = number
    return figures
