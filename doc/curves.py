"""Writes the datasheet's curves (doc/curve-*.png) from recorded runs; `make curves`.

    python3 doc/curves.py SPEC SWEEP

SPEC is the spec folder of a whole `signoff run signoff/capravo.toml` (build/signoff/capravo/spec of
a CI run), SWEEP the spec folder of `make sweep-bands`. Each PNG says in its Comment chunk which
folder it was drawn from. Needs matplotlib (not used by CI).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from capravo import measure, model  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
VDD = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_hot": 1.32, "ff_cold": 1.32}
IBIAS = 20e-6
SIZE = (5.0, 3.2)


def figures(log):
    """The `name = number` lines of a bench's command.log; a missing log fails."""
    if not log.is_file():
        raise SystemExit(f"curves: {log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def finish(fig, ax, xlabel, ylabel, title, name, source, title_size=9):
    """Labels, legend and grid, then the PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=title_size)
    ax.legend(fontsize=7)
    ax.grid(True, which="both", alpha=0.3)
    save(fig, name, source)


def save(fig, name, source):
    path = ROOT / "doc" / name
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Comment": f"Written by doc/curves.py from {source}"})
    plt.close(fig)
    print(f"curves: {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")


def vct_curves(spec):
    """f against VCT, top band, at the five corners: the model's law with each corner's fitted
    parameters, and the transistor run's grid points that the model bench fitted and checked."""
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "model" / corner
        p = model.read_params(folder / "capravo_params.svh")
        vdd = p["VDD"]
        vcts = [0.3 + (vdd - 0.3) * k / 100 for k in range(101)]
        line, = ax.plot(vcts, [model.frequency(p, v, IBIAS, 15) / 1e9 for v in vcts], label=corner)
        grid = [(int(m.group(1)) / 1000, value / 1e3) for name, value in figures(folder / "command.log").items()
                if (m := re.fullmatch(r"f_v(\d{4})_mhz", name))]
        if len(grid) != 7:
            raise SystemExit(f"curves: the model bench at {corner} printed {len(grid)} grid points, not 7")
        ax.plot([v for v, _ in grid], [f for _, f in grid], "o", ms=3, color=line.get_color())
    ax.set_yscale("log")
    finish(fig, ax, "VCT (V)", "f(OUT) (GHz)", "f against VCT, band 1111: model (lines), extracted (dots)",
           "curve-vct.png", spec)


def band_curve(sweep, spec):
    """f against the band at VCT = VDD, tt: the 16-band sweep (extracted) and the model's band law."""
    found = figures(sweep / "bands16" / "tt" / "command.log")
    bands = list(range(16))
    missing = [band for band in bands if f"f_b{band:02d}_mhz" not in found]
    if missing:
        raise SystemExit(f"curves: the band sweep has no figure for bands {missing}")
    p = model.read_params(spec / "model" / "tt" / "capravo_params.svh")
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(bands, [found[f"f_b{band:02d}_mhz"] / 1e3 for band in bands], "o-", ms=3, label="extracted (sweep)")
    ax.plot(bands, [model.frequency(p, p["VDD"], IBIAS, band) / 1e9 for band in bands], "--", label="model (fitted at 0111, 1111)")
    finish(fig, ax, "B[3:0]", "f(OUT) (GHz)", "f against the band, VCT = VDD, tt", "curve-band.png", sweep)


def duty_curves(spec):
    """Duty of OUT against VDT at 500 MHz (VCT searched), the duty bench's five levels at each corner."""
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        found = figures(spec / "duty" / corner / "command.log")
        shares = (0.0, 0.25, 0.5, 0.75, 1.0)
        tags = [f"duty_vdt{round(share * 100):03d}_pct" for share in shares]
        if any(tag not in found for tag in tags):
            raise SystemExit(f"curves: the duty bench at {corner} printed no duty at each level")
        ax.plot([share * VDD[corner] for share in shares], [found[tag] for tag in tags], "o-", ms=3, label=corner)
    for level in (35, 65):
        ax.axhline(level, color="grey", lw=0.8, ls=":")
    finish(fig, ax, "VDT (V)", "duty of OUT (%)", "duty against VDT at 500 MHz, extracted", "curve-duty.png", spec)


def startup_curve(spec):
    """A start-up at tt, VCT = VDD: each period of OUT after EN rises, against the period 300 ns on."""
    runs = sorted((spec / "startup" / "tt").glob("*_wake"))
    if not runs:
        raise SystemExit("curves: the startup bench's run at tt is missing")
    data = measure.read_wrdata(runs[-1] / "wave.txt", ["out"])
    rises = measure.crossings(data["time"], data["out"], VDD["tt"] / 2, "rise")
    final = (rises[-1] - rises[-7]) / 6
    # EN's midpoint: the run's own en_on, and half of its 100 ps edge (benches/sources.inc)
    found = re.search(r"^\.param en_on=(\S+)$", (runs[-1] / "run.sp").read_text(errors="replace"), re.M)
    if not found:
        raise SystemExit(f"curves: {runs[-1] / 'run.sp'} sets no en_on")
    en = float(found.group(1)) + 50e-12
    ends = [(b - en) * 1e9 for a, b in zip(rises, rises[1:])]
    errors = [100 * ((b - a) / final - 1) for a, b in zip(rises, rises[1:])]
    shown = [(t, e) for t, e in zip(ends, errors) if t <= 60]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot([t for t, _ in shown], [e for _, e in shown], "o-", ms=2)
    ax.axhspan(-1, 1, color="green", alpha=0.15, label="within 1 %")
    ax.set_ylim(-4, 8)   # the first periods, from the held pattern, lie far above
    finish(fig, ax, "time from EN rising (ns)", "period error (%)",
           "start-up, VCT = VDD, tt, extracted: each period against the period 300 ns on", "curve-startup.png",
           spec, title_size=8)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    spec, sweep = Path(argv[1]), Path(argv[2])
    for folder in (spec, sweep):
        if not folder.is_dir():
            raise SystemExit(f"curves: {folder} is not a folder")
    vct_curves(spec)
    band_curve(sweep, spec)
    duty_curves(spec)
    startup_curve(spec)


if __name__ == "__main__":
    main(sys.argv)
