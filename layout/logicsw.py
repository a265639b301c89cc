"""The self-test logic's power switch (spice/logicsw.sp): one row of gates, N devices at the bottom with
their gates up, P devices above, mirrored, gates down, and the 42 um MIM on VDDL beside the row.
Left to right, each stage a column whose gates join N to P on a Metal1 line: EN -> ENB, the header (its
eight fingers in the P row) with the VDDL pull-down under it, the VDDL detector's two inverters, the NAND
of EN and PG, the ENL inverter. Each stage's output reaches the next stage's gate line on one Metal2
track in the channel; EN runs on Metal3 from the left edge. VDDL: the header's drain track up to a
Metal5 pad, then a TopMetal1 strap from the block's left edge (toward the logic's power ring, which is
on TopMetal1 and TopMetal2) to the MIM's top plate. The MIM's bottom plate (Metal5) reaches the VSS rail
under its lower edge."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

# ---- sizes, as in spice/logicsw.sp (um)
L = 0.13
W1P, W1N = 1.0, 0.5             # EN inverter
WH, NGH = 16.0, 8               # header, 2 um fingers
WD = 0.5                        # VDDL pull-down
W2P, W2N, L2N = 2.0, 0.15, 5.0  # detector: strong PMOS over a weak, long NMOS
W3P, W3N = 0.5, 0.3
W4P, W4N = 0.5, 0.6             # NAND (XMP4 XMP5, XMN4 XMN5)
W6P, W6N = 1.0, 0.5             # ENL inverter
MIM = 42.0

YN = 0.0             # N row, diffusion bottom
YP = 5.5             # P row, diffusion top (mirrored)
YNR = YN - 1.05      # VSS rail centre: its ties' pSD 0.3 from the N diffusion
YPR = YP + 0.95      # VDD rail centre
YT = 1.6             # stage-to-stage track (Metal2)
YEN = 2.3            # EN line (Metal3)
XL, XR = -1.4, 21.0  # the row's rails
XM, YM = 23.0, 1.0   # MIM's lower left corner


def gate_line(n, p, x):
    """Metal1 from an N gate strap up to the P gate strap at x."""
    d.box("M1", x - 0.1, n.yg(), x + 0.1, p.yg())


def vline(x, y0, y1):
    d.box("M2", x - 0.1, min(y0, y1), x + 0.1, max(y0, y1))


def out_pair(n, p):
    """Inverter output: both right strips on stubs to one Metal2 line; returns its x."""
    x, yn = n.stub(1, 0.45)
    _, yp = p.stub(1, 0.45)
    vline(x, yn, yp)
    return x


def track(x0, x1):
    """A stage-to-stage net on the channel track, from an output line at x0 to a gate line at x1."""
    d.via(1, x1, YT, lo=0.29, hi=0.29)
    d.box("M2", x0 - 0.1, YT - 0.1, x1, YT + 0.1)


def inverter(wn, wp, x, n_rails, p_rails):
    """An N and a P single-finger device at x, sources on their rails, gates joined; returns (n, p, gate x)."""
    n = d.place("nmos", wn, L, 1, x, YN)
    p = d.place("pmos", wp, L, 1, x, YP, mirror=True)
    n_rails.append((n, 0))
    p_rails.append((p, 0))
    g = n.X(n.d.gx[0])
    gate_line(n, p, g)
    return n, p, g


def draw():
    d.begin("logicsw")
    p_rails, n_rails = [], []
    # EN -> ENB
    n1, p1, g_en1 = inverter(W1N, W1P, 0.0, n_rails, p_rails)
    x_enb = out_pair(n1, p1)
    # ENB -> VDDL: the header, with the pull-down under its first finger
    nd = d.place("nmos", WD, L, 1, 2.0, YN)
    ph = d.place("pmos", WH, L, NGH, 2.0, YP, mirror=True)
    n_rails.append((nd, 0))
    for k in range(0, NGH + 1, 2):
        p_rails.append((ph, k))
    g = nd.X(nd.d.gx[0])
    gate_line(nd, ph, g)
    track(x_enb, g)
    x_vddl, y = nd.stub(1, 0.45)
    vline(x_vddl, y, ph.yb())
    # VDDL up from the header's drain track to a Metal5 pad, TopMetal1 above it
    yb = ph.yb()
    xs = [ph.xs(k) for k in (2, 4, 6)]
    for x in xs:
        d.stack(x, yb, 2, 5)
    d.box("M5", xs[0] - 0.5, yb - 0.7, xs[-1] + 0.5, yb + 0.7)
    for x in ((xs[0] + xs[1]) / 2, (xs[1] + xs[2]) / 2):
        d.box("TV1", x - 0.21, yb - 0.21, x + 0.21, yb + 0.21)
    d.box("TM1", XL, yb - 1.1, XM + 1.0, yb + 1.1)
    d.label("VDDL", xs[1], yb, layer="M5", size=0.6)
    # VDDL -> PGB: the long NMOS's gate centred under the PMOS's
    n2 = d.place("nmos", W2N, L2N, 1, 7.0, YN)
    g = n2.X(n2.d.gx[0])
    p2 = d.place("pmos", W2P, L, 1, g - 0.405, YP, mirror=True)
    n_rails.append((n2, 0))
    p_rails.append((p2, 0))
    gate_line(n2, p2, g)
    track(x_vddl, g)
    xn, yn = n2.stub(1, 0.45)
    vline(xn, yn, YT)
    xp, yp = p2.stub(1, 0.45)
    vline(xp, yp, YT)
    # PGB -> PG
    n3, p3, g = inverter(W3N, W3P, 13.8, n_rails, p_rails)
    track(xp, g)
    x_pg = out_pair(n3, p3)
    # NAND (EN, PG) -> ENLB: PG pair at the left, EN pair at the right; NS and the P pair's shared drain
    # on Metal1 jumpers
    n5 = d.place("nmos", W4N, L, 1, 15.6, YN)
    n4 = d.place("nmos", W4N, L, 1, 16.8, YN)
    p5 = d.place("pmos", W4P, L, 1, 15.6, YP, mirror=True)
    p4 = d.place("pmos", W4P, L, 1, 16.8, YP, mirror=True)
    n_rails.append((n5, 0))
    p_rails += [(p5, 0), (p4, 1)]
    for a, b in ((n5, n4), (p5, p4)):
        yj = a.Y(a.d.yc)
        d.box("M1", a.xs(1) - 0.08, yj - 0.1, b.xs(0) + 0.08, yj + 0.1)
    g = n5.X(n5.d.gx[0])
    gate_line(n5, p5, g)
    track(x_pg, g)
    g_en2 = n4.X(n4.d.gx[0])
    gate_line(n4, p4, g_en2)
    x_enlb, yn = n4.stub(1, 0.45)
    _, yp = p4.stub(0, x_enlb - p4.xs(0))
    vline(x_enlb, yn, yp)
    # ENLB -> ENL
    n6, p6, g = inverter(W6N, W6P, 18.8, n_rails, p_rails)
    track(x_enlb, g)
    x_enl = out_pair(n6, p6)
    d.label("ENL", x_enl, YT, layer="M2", size=0.4)
    # EN on Metal3 from the left edge to both EN gate lines
    for x in (g_en1, g_en2):
        d.via(1, x, YEN, lo=0.29, hi=0.38)
        d.via(2, x, YEN, lo=0, hi=0.38)
    d.wire("M3", XL + 0.4, YEN, g_en2, YEN)
    d.label("EN", XL + 0.4, YEN, layer="M3", size=0.38)
    # rails with their ties; the VSS rail runs on under the MIM's lower edge
    for t, k in n_rails:
        d.rail(t, k, YNR)
    for t, k in p_rails:
        d.rail(t, k, YPR)
    xe = XM + MIM + 0.6
    for y, tie, x1 in ((YNR, d.ptap, xe), (YPR, d.ntap, XR)):
        d.hrail(y - 0.5, y + 0.5, XL, x1)
        x = XL + 0.6
        while x < x1 - 1.0:
            tie(x, y - 0.5)
            x += 4.0
    d.box("NW", XL - 0.3, YP - W2P - 0.31, XR + 0.3, YPR + 0.8)
    d.box("PSD", XL, YP - W2P - 0.3, XR, YP + 0.3)
    d.label("VDD", XL + 0.6, YPR, size=0.4)
    d.label("VSS", XL + 0.6, YNR, size=0.4)
    # the MIM: top plate VDDL (TopMetal1, joined by the strap), bottom plate VSS (Metal5, carried down over
    # the VSS rail and joined to it by via stacks clear of the MIM)
    d.cmim(XM, YM, MIM, MIM)
    d.box("M5", XM - 0.6, YNR - 0.4, xe, YM - 0.6)
    x = XM + 0.5
    while x < xe - 0.5:
        d.stack(x, YNR, 2, 5)
        x += 3.0


if __name__ == "__main__":
    draw()
    d.write("build/layout/logicsw.gds")
