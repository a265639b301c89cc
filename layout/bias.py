"""The bias block (spice/bias.sp): the VCTB generator, drawn with layout/draw.py.

Two rows between a VSS rail (bottom, p-ties) and a VDD rail (top, n-ties): NMOS gates up, PMOS mirrored
(gates down), nets on Metal2 tracks in the channel between them, Metal3 drops from the devices. Left to
right: the EN inverter (XMia under XMib), the leg's EN switch (XMen) under the load's (XMsw), the floor
XMf and the V-to-I XMv side by side, then the diode pair, XMnd under XMpd, drain over drain, joined by one
Metal3 line; the rhigh XRb upright beside the pair; the 11u x 11u VCTB MIM beside it (bottom plate VCTB,
top plate VDD through a TopMetal1 arm)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import box, via, wire, label, place, gstack, rail, hrail  # noqa: E402

# ---- sizes, as in spice/bias.sp (W, L in um, one finger each)
INV_WP, INV_WN = 0.3, 0.15         # XMib, XMia
SW_W = 2.0                         # XMen, XMsw
MV_W, MV_L = 0.5, 2.0              # XMv
MF_W, MF_L = 0.3, 1.0              # XMf
PAIR_W, PAIR_L = 4.0, 1.0          # XMpd, XMnd
RB_W, RB_L = 0.5, 14.0             # XRb
MIM = 11.0                         # XCm
LMIN = 0.13

# ---- rows (y, um)
YNR = 0.0                # VSS rail centre
YN = YNR + 1.05          # N row, diffusion bottom (the ties' pSD 0.3 from the N gates, as in the core)
YP = 11.4                # P row, diffusion top: the pair's gate straps 1.6 apart
YPR = YP + 0.95          # VDD rail centre
XL, XR = -0.4, 13.2      # rails
# channel tracks (Metal2)
T = {"EN": 4.2, "nvs": 4.8, "VBN": 5.4, "VCT": 6.0, "VCTB": 6.6, "ENB": 7.2, "vt": 7.8}
XPIN = 0.3               # input pins at the left edge


def v2(x, y):
    via(2, x, y)


def m2pad(x, y):
    """Metal2 at a via1-via2 stack: 0.29 x 0.5, over the rule's minimum area (M2.d, 0.144 um2)."""
    box("M2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def drop(x, y0, y1):
    """Metal3 between two Metal2 points, via2 at both ends."""
    v2(x, y0)
    v2(x, y1)
    wire("M3", x, y0, x, y1)


def track(net, x0, x1):
    y = T[net]
    box("M2", min(x0, x1) - 0.145, y - 0.1, max(x0, x1) + 0.145, y + 0.1)


def term(inst, i, net, dx=0.0):
    """Strip i (a single-finger device) up or down on Metal3 to its net's track; dx: a Metal2 stub
    sideways first, where the strip is too close to the gate's Metal3."""
    x, y = inst.stub(i, dx)
    if not dx:
        m2pad(x, y)
    drop(x, y, T[net])
    return x


def gate(inst, net):
    """Gate strap up or down on Metal3 to its net's track."""
    gx = inst.X(inst.d.gx[0])
    gstack(inst, gx)
    wire("M3", gx, inst.yg(), gx, T[net])
    v2(gx, T[net])
    return gx


def draw_block():
    draw.begin("bias")
    # ---- EN inverter, ENB for the load's switch
    ia = place("nmos", INV_WN, LMIN, 1, 0.6, YN)
    ib = place("pmos", INV_WP, LMIN, 1, 0.6, YP, True)
    rail(ia, 0, YNR)
    rail(ib, 0, YPR)
    gx = ia.X(ia.d.gx[0])
    gstack(ia, gx)
    gstack(ib, gx)
    wire("M3", gx, ia.yg(), gx, ib.yg())
    v2(gx, T["EN"])
    x_en = gx
    xo = ia.xs(1) + 0.45
    ia.stub(1, 0.45)
    ib.stub(1, xo - ib.xs(1))
    drop(xo, ia.Y(ia.d.yc), ib.Y(ib.d.yc))
    v2(xo, T["ENB"])
    x_enb = xo

    # ---- the leg's EN switch and the load's EN switch
    men = place("nmos", SW_W, LMIN, 1, 3.0, YN)
    msw = place("pmos", SW_W, LMIN, 1, 3.0, YP, True)
    rail(men, 0, YNR)
    rail(msw, 0, YPR)
    g_men = gate(men, "EN")
    g_msw = gate(msw, "ENB")
    d_men = term(men, 1, "nvs", 0.45)
    d_msw = term(msw, 1, "vt", 0.45)

    # ---- floor and V-to-I, side by side, drains on VCTB, sources on nvs
    mf = place("nmos", MF_W, MF_L, 1, 5.2, YN)
    mv = place("nmos", MV_W, MV_L, 1, 7.6, YN)
    s_mf = term(mf, 0, "nvs")
    d_mf = term(mf, 1, "VCTB")
    g_mf = gate(mf, "VBN")
    s_mv = term(mv, 0, "nvs")
    d_mv = term(mv, 1, "VCTB")
    g_mv = gate(mv, "VCT")

    # ---- the diode pair, XMnd under XMpd; each diode joined drain to gate on Metal1
    nd = place("nmos", PAIR_W, PAIR_L, 1, 11.0, YN)
    pd = place("pmos", PAIR_W, PAIR_L, 1, 11.0, YP, True)
    for inst in (nd, pd):
        xd = inst.xs(1)
        yv = inst.yg()
        ys = inst.Y(inst.d.st)
        box("M1", inst.X(inst.d.g0), yv - 0.105, xd + 0.08, yv + 0.105)
        box("M1", xd - 0.08, min(ys, yv), xd + 0.08, max(ys, yv))
    # XMnd source to VCTB; XMpd source on the vt track
    xs_nd = nd.xs(0)
    y_nd = nd.Y(nd.d.st) - 0.55
    via(1, xs_nd, y_nd, lo=0.29, hi=0.29)
    m2pad(xs_nd, y_nd)
    drop(xs_nd, y_nd, T["VCTB"])
    via(1, pd.xs(0), T["vt"], lo=0.29, hi=0)
    # vm: drain to drain on Metal3, on up to the rhigh's top end
    x_vm = nd.xs(1)
    y_nvm = nd.Y(nd.d.st) - 0.35
    y_pvm = pd.Y(pd.d.st) + 0.3
    via(1, x_vm, y_nvm, lo=0.29, hi=0.29)
    via(1, x_vm, y_pvm, lo=0.29, hi=0.29)
    m2pad(x_vm, y_nvm)
    m2pad(x_vm, y_pvm)

    # ---- rhigh upright beside the pair: bottom end VCTB, top end vm
    xr, yr = 14.2, -1.0
    draw.pcell("rhigh", xr, yr, w="%gu" % RB_W, l="%gu" % RB_L, b="0")
    xrc = xr + RB_W / 2
    r_bot, r_top = yr - 0.28, yr + RB_L + 0.28
    for y in (r_bot, r_top):
        box("M1", xrc - 0.23, y - 0.13, xrc + 0.23, y + 0.13)
        via(1, xrc, y, lo=0, hi=0.29)
    v2(x_vm, y_nvm)
    wire("M3", x_vm, y_nvm, x_vm, r_top)
    v2(x_vm, y_pvm)
    v2(x_vm, r_top)
    box("M2", x_vm - 0.145, r_top - 0.1, xrc + 0.145, r_top + 0.1)
    # VCTB: the track on to a Metal3 line right of the rhigh, down to its bottom end
    x_ct = 15.5
    drop(x_ct, r_bot, T["VCTB"])
    box("M2", xrc - 0.145, r_bot - 0.1, x_ct + 0.145, r_bot + 0.1)

    # ---- MIM beside the rhigh: bottom plate (Metal5) VCTB, top plate (TopMetal1) VDD
    mx, my = 16.6, 0.5
    draw.cmim(mx, my, MIM, MIM)
    y5 = 5.0
    via(3, x_ct, y5, lo=0.29, hi=0.38)
    via(4, x_ct, y5, lo=0, hi=0.38)
    box("M5", x_ct - 0.3, y5 - 0.4, mx, y5 + 0.4)
    # top plate: a TopMetal1 arm to a Metal5 island above the plate, down to Metal4, on Metal4 to the
    # VDD rail's right end
    xi, yi = mx + 3.4, my + MIM + 2.1
    box("TM1", xi - 0.82, my + 10.0, xi + 0.82, yi + 0.82)
    box("TV1", xi - 0.21, yi - 0.21, xi + 0.21, yi + 0.21)
    box("M5", xi - 0.5, yi - 0.5, xi + 0.5, yi + 0.5)
    via(4, xi, yi, lo=0.38, hi=0)
    xv = 11.5 - 0.9
    via(2, xv, YPR, lo=0, hi=0.29)
    via(3, xv, YPR, lo=0.4, hi=0.38)
    wire("M4", xv, YPR, xv, yi, w=0.38)
    wire("M4", xv, yi, xi, yi, w=0.38)

    # ---- tracks
    track("EN", XPIN, max(x_en, g_men))
    track("ENB", x_enb, g_msw)
    track("nvs", d_men, max(s_mf, s_mv))
    track("VBN", XPIN, g_mf)
    track("VCT", XPIN, g_mv)
    track("VCTB", min(d_mf, d_mv), x_ct)
    track("vt", d_msw, pd.xs(0))

    # ---- rails, ties, well
    for y, tie in ((YNR, draw.ptap), (YPR, draw.ntap)):
        hrail(y - 0.5, y + 0.5, XL, XR)
        xx = XL + 1.3
        while xx < XR - 1.3:
            tie(xx, y - 0.5)
            xx += 4.0
    box("NW", XL - 0.3, T["VCTB"], XR + 0.2, YPR + 0.8)

    # ---- pins
    label("VSS", XL + 1.0, YNR, size=0.4)
    label("VDD", XL + 1.0, YPR, size=0.4)
    for net in ("EN", "VBN", "VCT"):
        label(net, XPIN, T[net], size=0.3)
    label("VCTB", x_ct, T["VCTB"], size=0.3)

    draw.write("build/layout/bias.gds")


draw_block()
