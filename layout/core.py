import os
import sys

import klayout.db as db

# ---- device sizes, as in spice/core.sp and spice/duty.sp (W, L in um; fingers of 1 um unless noted)
INV_WP, INV_WN = 6.0, 3.0          # ring inverter, ng = W
TG_WP, TG_NGP = 4.4, 4             # TG PMOS
TG_WN, TG_NGN = 2.2, 2             # TG NMOS
STP_W, STP_NG = 64.0, 64           # top starver, drawn as rows of ROW_NG fingers
STN_W, STN_NG = 32.0, 32           # bottom starver
ST_L = 0.26
ROW_NG = 16
FL_W, FL_L = 0.15, 0.26            # floor pair
HOLD_W = 0.15                      # sleep holds
TAPA_WN, TAPA_WP = 0.5, 1.0        # tap inverter on A
TAPT_WN, TAPT_WP = 0.3, 0.6        # tap inverter on T0 and T2, half the duty stage's MN1/MP1 on T1
MIM_W = 7.0                        # rail reservoirs, square
# duty stage (spice/duty.sp): single-finger pairs; the P fingers as wide as the row allows with X on YX
D_WN, D_WP = 0.6, 1.2              # MN1 / MP1 MP2
D_WN2 = 0.45                       # MN2
D_WN3, D_WP3 = 0.45, 0.9           # restoring inverter, two pairs
D_WX = 0.3                         # MNX, X's pull-down in sleep
D_WL, D_LL, D_NGL = 5.81, 0.26, 7  # MNL, the copy's current limit on VN (fingers under 1u: gate strap below X)
D_WF = 0.3                         # VCT follower into VDTS
D_WEP, D_WEN = 0.3, 0.15           # EN inverter
D_WPD, D_WND = 1.0, 0.5            # divider rail switches
D_WPH, D_NGPH, D_WNF = 2.0, 2, 1.0 # header (2 fingers) and footer
D_RA, D_RBT, D_RBB, D_RF, D_RW = 9.06, 56.6, 52.3, 5.0, 0.5  # rhigh lengths and width
D_MIM = 5.8
# bias and decode (spice/core.sp)
G_WN, G_WP = 0.3, 0.6              # core_inv, output stage of core_and2
G_WS = 0.3                         # core_and2 input devices
SD_W, SD_NG, SD_L = 4.0, 4, 0.26   # sum diode and its mirror leg
ND_W, ND_NG = 2.0, 2               # NMOS diode
SW_W = 0.3                         # VP / VN sleep switches
DCP_W, DCP_NG, DCN_W, DCN_NG, DC_L = 5.0, 5, 3.0, 3, 2.0   # decaps, drawn as fingers of 1 um
K2N_W, K2P_W, K2P_NG = 1.0, 2.0, 2 # PCK chain
K3N_W, K3N_NG, K3P_W, K3P_NG = 2.0, 2, 4.0, 4
U_WS, U_LS, U_WW = 1.0, 0.5, 0.5   # array unit: source device, switch; the reference finger likewise
RS_W, RV_W = 0.5, 0.3              # reference: EN switch (N and P), VBN pull-down
LMIN = 0.13

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as dr  # noqa: E402  the drawing helpers shared with the other block scripts
from draw import METAL, Dev, box, cmim, device, gstack, hrail, label, ntap, ptap, rail, via, wire  # noqa: E402,F401

top = dr.begin("core")
ly, LI = dr.ly, dr.LI


def v2(x, y):
    via(2, x, y)


def drop(x, y0, y1):
    """M3 line between two M2 points, via2 at both ends."""
    v2(x, y0)
    v2(x, y1)
    wire("M3", x, y0, x, y1)


class Inst(dr.Inst):
    """A placed device (draw.Inst), with the core's gate riser and rail drop."""

    def gate_up(self, gx, y_to):
        """Gate strap -> via1, via2 -> Metal3 to y_to (an M2 track), via2 there."""
        yg = self.yg()
        via(1, gx, yg, lo=0.29, hi=0)
        box("M2", gx - 0.25, yg - 0.145, gx + 0.25, yg + 0.145)
        via(2, gx, yg, lo=0, hi=0.29)
        wire("M3", gx, yg, gx, y_to)
        v2(gx, y_to)

    def rail(self, i, y_rail):
        """Metal1 from strip i straight to a Metal1 rail at y_rail."""
        x = self.xs(i)
        y = self.Y(self.d.sb) if (y_rail < self.Y(self.d.yc)) else self.Y(self.d.st)
        if self.m:
            y = self.Y(self.d.st) if (y_rail < self.Y(self.d.yc)) else self.Y(self.d.sb)
        box("M1", x - 0.08, y, x + 0.08, y_rail)


# ---- ring: three stages in a row (x); each stage from bottom to top: VSS rail, bottom starver rows,
# N rail, N row (gates up), channel (A on Metal2, T on Metal4), P row (mirrored, gates down), VDD
# rail, top starver rows, VDD rail. MIMs over the starver rows; static gate lines on Metal4 over the
# rows, clear of the T lines; the return T2 on Metal5.
YB = 0.1                 # bottom VSS rail centre
YSN = [1.2, 3.2]         # bottom starver rows, diffusion bottom
YN = 6.5                 # N row, diffusion bottom
YNR = YN - 1.05          # N rail centre: its ties' pSD 0.3 from the N gates
YA = YN + 1.935          # A track (Metal2)
YX = YA - 0.1            # stage 1's X line (Metal2): 0.21 under the 1.2u P devices' gate pads
YRF = 1.5                # the follower's resistor RF, under stage 1's duty stage
YP = YN + 3.9            # P row, diffusion top
YPR = YP + 0.95          # P rail centre
YSP = [YP + 2.05 + 2.0 * k for k in range(4)]
YTR = YSP[-1] + 2.3      # top VDD rail centre
Y4 = {"ENB": YN - 0.6, "VCT": YN, "VN": YN + 0.615, "T": YA, "VP": YP - 0.615,
      "VCTB": YP, "EN": YP + 0.6}
Y5T2 = YN + 2.7          # T2 return, Metal5
SX = 1.0                 # starver rows' left edge in a stage


def tap_pair(tn, tp, gate_to, n, out):
    """Inverter of an N and a P single-finger device: output stubs joined N to P on Metal3, gates
    joined N to P; the gate line lands on the A track (Metal2) or the T line (Metal4)."""
    xo = tn.xs(1) + 0.45
    tn.stub(1, 0.45)
    tp.stub(1, 0.45)
    v2(xo, tn.Y(tn.d.yc))
    v2(xo, tp.Y(tp.d.yc))
    wire("M3", xo, tn.Y(tn.d.yc), xo, tp.Y(tp.d.yc))
    n.setdefault(out, []).append((xo, tn.Y(tn.d.yc)))
    gx = tn.X(tn.d.gx[0])
    gstack(tn, gx)
    gstack(tp, gx)
    wire("M3", gx, tn.yg(), gx, tp.yg())
    if gate_to == "A":
        v2(gx, YA)
    elif gate_to == "T":
        via(3, gx, Y4["T"])
        box("M3", gx - 0.145, Y4["T"], gx + 0.145, tp.yg())   # no notch between the via3 and gate pads
    return gx


def ring_stage(i, X0):
    n = {}
    duty = (i == 1)
    nst = device("nmos", STN_W / (STN_NG // ROW_NG), ST_L, ROW_NG)
    pst = device("pmos", STP_W / (STP_NG // ROW_NG), ST_L, ROW_NG)
    inv_n = Inst(device("nmos", INV_WN, LMIN, int(round(INV_WN))), X0 + 0.5, YN)
    inv_p = Inst(device("pmos", INV_WP, LMIN, int(round(INV_WP))), X0 + 0.5, YP, True)
    xtg = X0 + 0.5 + max(inv_p.d.right, inv_n.d.right) + 0.6
    tg_n = Inst(device("nmos", TG_WN, LMIN, TG_NGN), xtg, YN)
    tg_p = Inst(device("pmos", TG_WP, LMIN, TG_NGP), xtg, YP, True)
    xfl = xtg + max(tg_p.d.right, tg_n.d.right) + 0.36
    fl_n = Inst(device("nmos", FL_W, FL_L, 1), xfl, YN)
    fl_p = Inst(device("pmos", FL_W, FL_L, 1), xfl, YP, True)
    xha = xfl + 1.5
    xta = xha + 1.4
    xht = xta + 1.3
    xtt = xht + (2.6 if duty else 1.4)
    hk, hy = ("pmos", YP) if duty else ("nmos", YN)
    ha = Inst(device(hk, HOLD_W, LMIN, 1), xha, hy, duty)
    ht = Inst(device(hk, HOLD_W, LMIN, 1), xht, hy, duty)
    ta_n = Inst(device("nmos", TAPA_WN, LMIN, 1), xta, YN)
    ta_p = Inst(device("pmos", TAPA_WP, LMIN, 1), xta, YP, True)
    tt_n = Inst(device("nmos", D_WN if duty else TAPT_WN, LMIN, 1), xtt, YN)
    tt_p = Inst(device("pmos", D_WP if duty else TAPT_WP, LMIN, 1), xtt, YP, True)
    x_end = xtt + 1.5
    if duty:
        cp_n = Inst(device("nmos", D_WN2, LMIN, 1), xtt + 2.6, YN)
        cp_p = Inst(device("pmos", D_WP, LMIN, 1), xtt + 2.6, YP, True)
        fw = Inst(device("nmos", D_WF, LMIN, 1), xht + 0.7, YN)        # the follower, under the hold
        x_end = xtt + 9.4 + device("nmos", D_WL, D_LL, D_NGL).right   # MNL at xtt + 8.5, vl beyond it
    width = max(x_end - X0, SX + nst.right + 0.6, SX + pst.right + 0.6)
    n["x0"], n["x1"] = X0, X0 + width

    # starver rows: gate line on Metal2 over the strap (joins the next stage), drain track carried left
    sn_rows = [Inst(nst, X0 + SX, y) for y in YSN[:STN_NG // ROW_NG]]
    sp_rows = [Inst(pst, X0 + SX, y) for y in YSP[:STP_NG // ROW_NG]]
    for r in sn_rows + sp_rows:
        yg = r.yg()
        box("M2", X0, yg - 0.1, X0 + width, yg + 0.1)
        for gx in r.d.gx[::2]:
            via(1, r.X(gx), yg, lo=0.29, hi=0)
        box("M2", X0 + 0.5, r.yb() - 0.1, r.X(r.d.xb[1]) + 0.145, r.yb() + 0.1)
    # sn: inverter N source track down to the bottom starver drains; sp likewise up
    gxi = inv_n.X(inv_n.d.gx[0])
    for k in range(0, inv_n.d.ng + 1, 2):
        x = inv_n.xs(k)
        v2(x, inv_n.ya())
        for r in sn_rows:
            v2(x, r.yb())
        wire("M3", x, inv_n.ya(), x, sn_rows[0].yb())
    for k in range(0, inv_p.d.ng + 1, 2):
        x = inv_p.xs(k)
        v2(x, inv_p.ya())
        for r in sp_rows:
            v2(x, r.yb())
        wire("M3", x, inv_p.ya(), x, sp_rows[-1].yb())
    # starver sources to the rails
    for k in range(6, ROW_NG, 2):
        x = sn_rows[0].xs(k)
        for r in sn_rows:
            v2(x, r.ya())
        v2(x, YB)
        wire("M3", x, YB, x, sn_rows[-1].ya())
        x = sp_rows[0].xs(k)
        for r in sp_rows:
            v2(x, r.ya())
        v2(x, YTR)
        yb_ = YPR if k <= 8 else sp_rows[0].ya()
        if k <= 8:
            v2(x, YPR)
        wire("M3", x, yb_, x, YTR)
    drop(X0 + SX + nst.right + 1.1, YB, YNR)

    # A: inverter drain track and the TG's outer track, both carried into the gap between them, where one
    # line joins N and P
    xa1 = xtg - 0.05
    for inv, t in ((inv_n, tg_n), (inv_p, tg_p)):
        box("M2", inv.X(inv.d.xb[1]), inv.yb() - 0.1, xa1 + 0.145, inv.yb() + 0.1)
        box("M2", xa1 - 0.145, t.ya() - 0.1, t.X(t.d.xa[0]), t.ya() + 0.1)
        v2(xa1, inv.yb())
        v2(xa1, t.ya())
    v2(xa1, YA)
    wire("M3", xa1, tg_n.ya(), xa1, tg_p.ya())
    # T: the TG's inner strips, drain tracks carried past the TG to one line N to P
    xt1 = xtg + tg_p.d.right + 0.16
    for t in (tg_n, tg_p):
        box("M2", t.X(t.d.xb[0]) - 0.145, t.yb() - 0.1, xt1 + 0.145, t.yb() + 0.1)
        v2(xt1, t.yb())
    wire("M3", xt1, tg_n.yb(), xt1, tg_p.yb())
    via(3, xt1, Y4["T"])
    n["xt1"] = xt1
    # floor pair: left strip (A) on the TG's outer track, right strip (T) to a line N to P
    for t, f in ((tg_n, fl_n), (tg_p, fl_p)):
        box("M2", t.X(t.d.xa[1]), t.ya() - 0.1, f.xs(0) + 0.145, t.ya() + 0.1)
        via(1, f.xs(0), t.ya(), lo=0.29, hi=0)
        yo = t.ya() - 0.175 if t is tg_n else t.ya() + 0.175
        box("M1", f.xs(0) - 0.145, yo, f.xs(0) + 0.145, t.ya())
    xt2 = fl_n.xs(1) + 0.45
    fl_n.stub(1, 0.45)
    fl_p.stub(1, 0.45)
    v2(xt2, fl_n.Y(fl_n.d.yc))
    v2(xt2, fl_p.Y(fl_p.d.yc))
    wire("M3", xt2, fl_n.Y(fl_n.d.yc), xt2, fl_p.Y(fl_p.d.yc))
    via(3, xt2, Y4["T"])
    for f, k in ((fl_n, "VN"), (fl_p, "VP"), (tg_n, "VCT"), (tg_p, "VCTB")):
        gx = f.X(f.d.gx[-1])
        yg = gstack(f, gx)
        if abs(yg - Y4[k]) > 1e-6:
            wire("M3", gx, yg, gx, Y4[k])
        via(3, gx, Y4[k])
    # holds: supply strip to the rail, the other to A or T; gate to EN (P) or ENB (N) on Metal4
    for h, tgt in ((ha, "A"), (ht, "T")):
        rail(h, 0, YPR if duty else YNR)
        xh = h.xs(1) + 0.45
        h.stub(1, 0.45)
        yh = h.Y(h.d.yc)
        v2(xh, yh)
        if tgt == "A":
            v2(xh, YA)
            wire("M3", xh, yh, xh, YA)
            n["xa3"] = xh
        else:
            via(3, xh, Y4["T"])
            wire("M3", xh, yh, xh, Y4["T"])
        gx = h.X(h.d.gx[0])
        yg = gstack(h, gx)
        ye = Y4["EN"] if duty else Y4["ENB"]
        wire("M3", gx, yg, gx, ye)
        via(3, gx, ye)
    # taps
    gta = tap_pair(ta_n, ta_p, "A", n, "ka")
    rail(ta_n, 0, YNR)
    rail(ta_p, 0, YPR)
    gtt = tap_pair(tt_n, tt_p, "T", n, "x" if duty else "kt")
    if duty:
        n["vl"] = [tt_n.stub(0, -0.45)]
        n["vh"] = [tt_p.stub(0, -0.95)]
        n["vdts_g"] = tap_pair(cp_n, cp_p, None, n, "x")
        n["vdts_y"] = cp_n.yg()
        xc, yc = cp_n.stub(0, -0.45)      # the copy's source: to the limiter MNL, not to vl
        n["vh"].append(cp_p.stub(0, -0.95))
        # restoring inverter (DCK): two pairs, outputs joined on Metal2 at the N stubs; gates on X
        for xr_ in (xtt + 4.0, xtt + 5.4):
            rn = Inst(device("nmos", D_WN3, LMIN, 1), xr_, YN)
            rp = Inst(device("pmos", D_WP3, LMIN, 1), xr_, YP, True)
            gr = tap_pair(rn, rp, None, n, "dck")
            v2(gr, YX)
            rail(rn, 0, YNR)
            rail(rp, 0, YPR)
        (xd0, yd0), (xd1, _) = n["dck"]
        box("M2", xd0 - 0.145, yd0 - 0.1, xd1 + 0.145, yd0 + 0.1)
        # the sleep pull-down of x beside them (gate on the ENB line), x joined on Metal2 at YX
        nx = Inst(device("nmos", D_WX, LMIN, 1), xtt + 6.8, YN)
        rail(nx, 0, YNR)
        xo, yo = nx.stub(1, 0.45)
        v2(xo, yo)
        v2(xo, YX)
        wire("M3", xo, yo, xo, YX)
        g = nx.X(nx.d.gx[0])
        yg = gstack(nx, g)
        wire("M3", g, yg, g, Y4["ENB"])
        via(3, g, Y4["ENB"])
        # MNL beside MNX: drain (outer strips, track a) to the copy's source by a Metal2 jumper under the
        # N row, gate on the VN line, source (inner strips, track b) carried right to vl
        ml = Inst(device("nmos", D_WL, D_LL, D_NGL), xtt + 8.5, YN)
        xd, yd = ml.X(ml.d.xa[0]), ml.ya()
        yj = YN - 0.4
        for x, y in ((xc, yc), (xd, yd)):
            box("M2", x - 0.1, yj - 0.1, x + 0.1, y)
        box("M2", xc - 0.1, yj - 0.1, xd + 0.1, yj + 0.1)
        xe = ml.X(ml.d.right) + 0.3
        box("M2", ml.X(ml.d.xb[0]) - 0.145, ml.yb() - 0.1, xe + 0.145, ml.yb() + 0.1)
        n["vl"].append((xe, ml.yb()))
        g = ml.X(ml.d.gx[0])
        yg = gstack(ml, g)
        wire("M3", g, yg, g, Y4["VN"])
        via(3, g, Y4["VN"])
        (xa, ya), (xb, yb) = n["x"]
        v2(xa, YX)
        v2(xb, YX)
        box("M2", xa - 0.145, YX - 0.1, xo + 0.145, YX + 0.1)
        # the VCT follower: gate on the VCT line, drain (right strip) onto the vh column that passes from
        # MP1's source, source (left strip) on a stub to the fs column down to RF (draw)
        g = fw.X(fw.d.gx[0])
        yg = gstack(fw, g)
        wire("M3", g, yg, g, Y4["VCT"])
        via(3, g, Y4["VCT"])
        xv_, yv_ = fw.stub(1, n["vh"][0][0] - fw.xs(1))
        v2(xv_, yv_)
        n["fs"] = fw.stub(0, -0.3)
    else:
        rail(tt_n, 0, YNR)
        rail(tt_p, 0, YPR)
    # inverter gates: one line N to P, to the previous stage's T line (stage 0: the Metal5 return)
    gx = gxi
    gstack(inv_n, gx)
    gstack(inv_p, gx)
    wire("M3", gx, inv_n.yg(), gx, max(inv_p.yg(), Y5T2) if i == 0 else inv_p.yg())
    n["xin"] = gx
    box("M2", xa1 - 0.145, YA - 0.1, max(gta, n["xa3"]) + 0.145, YA + 0.1)
    n["xt_end"] = gtt

    # MIM reservoirs over the starver rows; top plate to the rail line through a TopMetal1 arm on a
    # Metal5 island; bottom plate down a source line to the supply rail
    for rows, line_x, ysup in ((sn_rows, inv_n.xs(0), YB), (sp_rows, inv_p.xs(0), YTR)):
        y0 = rows[0].Y(0)
        y1 = rows[-1].Y(rows[-1].d.st)
        mx = X0 + width - 1.6 - MIM_W
        my = (y0 + y1) / 2 - MIM_W / 2
        cmim(mx, my, MIM_W, MIM_W)
        xs = rows[0].xs(ROW_NG - 2)
        box("M5", min(mx - 0.6, xs - 0.5), min(my - 0.6, ysup - 0.5), mx + MIM_W + 0.6, max(my + MIM_W + 0.6, ysup + 0.5))
        yi = rows[1].Y(0) - 0.5
        box("M5", line_x - 0.5, yi - 0.5, line_x + 0.5, yi + 0.5)
        box("TV1", line_x - 0.21, yi - 0.21, line_x + 0.21, yi + 0.21)
        box("TM1", line_x - 0.82, yi - 0.82, mx + 1.0, yi + 0.82)
        via(3, line_x, yi, lo=0.29, hi=0.38)
        via(4, line_x, yi, lo=0, hi=0)
        xs = rows[0].xs(ROW_NG - 2)
        via(3, xs, ysup, lo=0.29, hi=0.38)
        via(4, xs, ysup, lo=0, hi=0)
    return n


def ring():
    st, x = [], 0.0
    for i in range(3):
        st.append(ring_stage(i, x))
        x = st[-1]["x1"]
    xl, xr = -2.0, x + 1.6
    # T lines (Metal4): stage i's TG to stage i+1's inverter; T2 returns on Metal5 to stage 0
    for i in range(3):
        a = st[i]["xt1"]
        b = st[i + 1]["xin"] if i < 2 else st[i]["xt_end"]
        if i < 2:
            via(3, b, Y4["T"])
        wire("M4", a, Y4["T"], b, Y4["T"])
    for xx in (st[0]["xin"], st[2]["xt1"]):
        via(3, xx, Y5T2, lo=0.29, hi=0.38)
        via(4, xx, Y5T2, lo=0, hi=0.29)
    wire("M5", st[0]["xin"], Y5T2, st[2]["xt1"], Y5T2)
    # static gate lines on Metal4
    for k in ("ENB", "VN", "VCT", "VCTB", "VP", "EN"):
        wire("M4", xl, Y4[k], xr - 0.3, Y4[k])
    # rails with ties
    for y0, y1, tie in ((YB - 0.5, YB + 0.5, ptap), (YNR - 0.5, YNR + 0.5, ptap),
                        (YPR - 0.5, YPR + 0.5, ntap), (YTR - 0.5, YTR + 0.5, ntap)):
        hrail(y0, y1, xl, xr)
        xx = xl + 1.3
        while xx < xr - 1.3:
            tie(xx, y0)
            xx += 4.0
    box("NW", xl - 0.3, YP - 1.45, xr + 0.3, YTR + 0.8)
    box("PSD", xl, YP - 1.45, xr, YP + 0.3)
    # starver gate lines joined at the left end, and to the floor pair's Metal4 lines
    xj = -0.6
    for r in YSN:
        box("M2", xl, r + 1.335 - 0.1, 0.0, r + 1.335 + 0.1)
        v2(xj, r + 1.335)
    wire("M3", xj, YSN[0] + 1.335, xj, Y4["VN"])
    via(3, xj, Y4["VN"])
    for r in YSP:
        box("M2", xl, r + 1.335 - 0.1, 0.0, r + 1.335 + 0.1)
        v2(xj, r + 1.335)
    wire("M3", xj, Y4["VP"], xj, YSP[-1] + 1.335)
    via(3, xj, Y4["VP"])
    return st


# ---- periphery blocks: an N row (gates up) and a P row (mirrored, gates down) around a channel of Metal2
# tracks, one track a net (hand-assigned in TRACKS); each terminal reaches its track on one Metal3 line.
# Single-finger devices: strip a (left) and b (right) on stubs, or on Metal1 to the rail when the net is
# the row's supply; multi-finger: a strips on Metal1 to the rail (always the supply here), b track
# carried past the device's right end.
SEGS = []       # Metal3 lines drawn by the blocks: (x, y0, y1, net), checked for clashes
TRACKS_DRAWN = []


def m3line(x, y0, y1, net):
    lo, hi = min(y0, y1), max(y0, y1)
    for (xx, a, b, nn) in SEGS:
        if nn != net and abs(xx - x) < 0.5 and lo < b + 0.45 and a < hi + 0.45:
            raise RuntimeError("Metal3 clash: %s at %.3f (%.2f..%.2f) and %s at %.3f (%.2f..%.2f)"
                               % (net, x, lo, hi, nn, xx, a, b))
    SEGS.append((x, lo, hi, net))
    wire("M3", x, lo, x, hi)


class Block:
    def __init__(self, yn, yp, ynr, ypr):
        self.yn, self.yp, self.ynr, self.ypr = yn, yp, ynr, ypr
        self.terms = {}       # net -> [(x, y)] points on Metal2 (via2 goes there)
        self.devs = []

    def add(self, row, x, kind, w, l, ng, a, g, b, link=False, dxb=0.45):
        p = (row == "p")
        d = device(kind, w, l, ng)
        t = Inst(d, x, self.yp if p else self.yn, p)
        sup = "VDD" if p else "VSS"
        yr = self.ypr if p else self.ynr
        if ng == 1:
            for i, net, dx in ((0, a, -0.45), (1, b, dxb)):
                if link and i == 0:
                    q = self.last
                    yl = min(q.Y(q.d.yc), t.Y(d.yc)) if not p else max(q.Y(q.d.yc), t.Y(d.yc))
                    via(1, q.xs(1), yl, lo=0.29, hi=0, lo_h=0.32)
                    via(1, t.xs(0), yl, lo=0.29, hi=0, lo_h=0.32)
                    box("M2", q.xs(1) - 0.145, yl - 0.1, t.xs(0) + 0.145, yl + 0.1)
                elif net is None:
                    continue            # b joined to the next device's a (link)
                elif net == sup:
                    rail(t, i, yr)
                else:
                    self.terms.setdefault(net, []).append(t.stub(i, dx, t.Y(d.yc)))
        else:
            for k in range(0, ng + 1, 2):
                rail(t, k, yr)
            if b == sup:
                for k in range(1, ng + 1, 2):
                    rail(t, k, yr)
            else:
                xe = t.X(d.right) + 0.3
                box("M2", t.X(d.xb[0]) - 0.145, t.yb() - 0.1, xe + 0.145, t.yb() + 0.1)
                self.terms.setdefault(b, []).append((xe, t.yb()))
        gx = t.X(d.gx[0])
        gstack(t, gx)
        self.terms.setdefault(g, []).append(("g", gx, t.yg()))
        self.devs.append(t)
        self.last = t
        return t

    def route(self, tracks, rails):
        """tracks: net -> y of its Metal2 track; rails: net -> y of the Metal2 rail (VSS, VDD).
        Gate stacks carry Metal3 already; stubs and tracks get a via2 where their line starts."""
        for net, pts in self.terms.items():
            xs = []
            for p in pts:
                if p[0] == "g":
                    _, x, y = p
                else:
                    x, y = p
                    v2(x, y)
                if net in rails:
                    yt = rails[net]
                elif net in tracks:
                    yt = tracks[net]
                else:
                    raise RuntimeError("no track for net %s" % net)
                m3line(x, y, yt, net)
                v2(x, yt)
                xs.append(x)
            if net in tracks:
                self.track(net, tracks[net], min(xs), max(xs))

    def track(self, net, y, x0, x1):
        for (nn, yy, a, b) in TRACKS_DRAWN:
            if nn != net and abs(yy - y) < 0.45 and x0 < b + 0.5 and a < x1 + 0.5:
                raise RuntimeError("track clash: %s and %s at y %.2f" % (net, nn, y))
        TRACKS_DRAWN.append((net, y, x0, x1))
        if x1 - x0 < 0.5:
            x0, x1 = (x0 + x1) / 2 - 0.25, (x0 + x1) / 2 + 0.25
        box("M2", x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)


def rails_of(y, x0, x1, tie):
    hrail(y - 0.5, y + 0.5, x0, x1)
    xx = x0 + 1.3
    while xx < x1 - 1.3:
        tie(xx, y - 0.5)
        xx += 4.0


def column(x, y_from, y_to, net, lo_via, hi_via):
    """Metal3 line between two points; lo_via/hi_via: 2 (lands on Metal2) or 3 (on Metal4)."""
    for y, k in ((y_from, lo_via), (y_to, hi_via)):
        if k == 2:
            v2(x, y)
        elif k == 3:
            via(3, x, y)
    m3line(x, y_from, y_to, net)


def rhigh(xr, y, l):
    """Kit rhigh, body along x, its right contact centred at (xr, y); returns the two contact centres."""
    pc = ly.create_cell("rhigh", "SG13_dev", {"w": "%gu" % D_RW, "l": "%gu" % l, "b": "0"})
    # R90: (x, y) -> (-y, x); the contact at local y -0.28 lands at x +0.28
    top.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(xr - 0.28, y - 0.25))))
    ends = []
    for xe in (xr, xr - 0.56 - l):
        box("M1", xe - 0.145, y - 0.23, xe + 0.145, y + 0.23)
        via(1, xe, y, lo=0, hi=0.38)
        ends.append((xe, y))
    return ends


ROW = []         # the band row's box (um), for the layout's PNG


def draw():
    st = ring()
    s0, s1 = st[0], st[1]
    XL = [-2.6, -3.2, -3.8, -4.4, -5.0, -5.6, -6.2]     # left columns: EN ENB VP VN k1 vh vl
    COL = dict(zip(["EN", "ENB", "VP", "VN", "k1", "vh", "vl"], XL))
    for k in ("EN", "ENB", "VP", "VN"):
        wire("M4", COL[k], Y4[k], -2.0, Y4[k])
    # ports VCT, VCTB: the Metal4 lines to Metal2 pads at the far left
    for k, x in (("VCT", -7.0), ("VCTB", -7.6)):
        wire("M4", x, Y4[k], -2.0, Y4[k])
        via(3, x, Y4[k])
        via(2, x, Y4[k], lo=0.38, hi=0.38)
        label(k, x, Y4[k])

    # ---- block 1 (decode, bias, PCK chain, duty switches): under the ring
    ypr1 = -3.9
    yp1 = ypr1 - 0.95
    T1 = ["VP", "enbd", "yb", "EN", "B", "k2", "vh", "PCK", "ENB", "ENI", "S", "VN", "vl", "dp", "k1", "dn"]
    ty = {}
    for i, k in enumerate(T1):
        ty[k] = yp1 - 1.48 - 0.5 - 0.5 * i
    yn1 = ty[T1[-1]] - 0.5 - 1.48
    ynr1 = yn1 - 1.05
    b1 = Block(yn1, yp1, ynr1, ypr1)
    # duty switches at the left
    b1.add("p", -20.0, "pmos", D_WEP, LMIN, 1, "VDD", "EN", "enbd")
    b1.add("p", -18.2, "pmos", D_WPD, LMIN, 1, "VDD", "enbd", "dp")
    b1.add("p", -16.4, "pmos", D_WPH, LMIN, D_NGPH, "VDD", "enbd", "vh")
    b1.add("n", -20.03, "nmos", D_WEN, LMIN, 1, "VSS", "EN", "enbd", dxb=0.42)
    b1.add("n", -18.2, "nmos", D_WND, LMIN, 1, "VSS", "EN", "dn")
    b1.add("n", -16.4, "nmos", D_WNF, LMIN, 1, "VSS", "EN", "vl")
    # enable and band decode
    b1.add("p", 0.0, "pmos", G_WP, LMIN, 1, "VDD", "EN", "ENB")
    b1.add("p", 1.8, "pmos", G_WP, LMIN, 1, "VDD", "ENB", "ENI")
    b1.add("n", 0.0, "nmos", G_WN, LMIN, 1, "VSS", "EN", "ENB")
    b1.add("n", 1.8, "nmos", G_WN, LMIN, 1, "VSS", "ENB", "ENI")
    nets = {}
    for k in range(4):
        c = 3.6 + 5.0 * k
        Bk, yb, Sk, n1 = "B%d" % k, "yb%d" % k, "S%d" % k, "n1_%d" % k
        b1.add("p", c, "pmos", G_WS, LMIN, 1, "VDD", "ENI", yb)
        b1.add("p", c + 1.3, "pmos", G_WS, LMIN, 1, "VDD", Bk, yb)
        b1.add("p", c + 3.0, "pmos", G_WP, LMIN, 1, "VDD", yb, Sk)
        b1.add("n", c, "nmos", G_WS, LMIN, 1, "VSS", "ENI", None)
        b1.add("n", c + 1.3, "nmos", G_WS, LMIN, 1, n1, Bk, yb, link=True)
        b1.add("n", c + 3.0, "nmos", G_WN, LMIN, 1, "VSS", yb, Sk)
        for net, row in ((Bk, "B"), (yb, "yb"), (Sk, "S")):
            ty[net] = ty[row]
    # bias: sleep switches, sum diode, mirror leg, NMOS diode
    b1.add("p", 24.5, "pmos", SW_W, LMIN, 1, "VDD", "EN", "VP")
    b1.add("p", 26.3, "pmos", SD_W, SD_L, SD_NG, "VDD", "VP", "VP")
    b1.add("p", 30.1, "pmos", SD_W, SD_L, SD_NG, "VDD", "VP", "VN")
    b1.add("n", 24.5, "nmos", SW_W, LMIN, 1, "VSS", "ENB", "VN")
    b1.add("n", 26.3, "nmos", ND_W, SD_L, ND_NG, "VSS", "VN", "VN")
    # reference branch (R19): the diode's EN switch, its PMOS here out of the band row, and the VBN
    # pull-down; their IBIAS and VBN lines run down to block 2's tracks
    b1.add("p", 34.53, "pmos", RS_W, LMIN, 1, "IBIAS", "ENB", "VBN")
    b1.add("n", 37.65, "nmos", RS_W, LMIN, 1, "IBIAS", "EN", "VBN")
    b1.add("n", 39.73, "nmos", RV_W, LMIN, 1, "VBN", "ENB", "VSS")
    # PCK chain, at the left beside the columns from the ring
    b1.add("p", -13.6, "pmos", K2P_W, LMIN, K2P_NG, "VDD", "k1", "k2")
    b1.add("p", -11.2, "pmos", K3P_W, LMIN, K3P_NG, "VDD", "k2", "PCK")
    b1.add("n", -13.6, "nmos", K2N_W, LMIN, 1, "VSS", "k1", "k2")
    b1.add("n", -11.2, "nmos", K3N_W, LMIN, K3N_NG, "VSS", "k2", "PCK")
    # decaps on the starver gate lines
    b1.add("p", 40.0, "pmos", DCP_W, DC_L, DCP_NG, "VDD", "VP", "VDD")
    b1.add("n", 41.0, "nmos", DCN_W, DC_L, DCN_NG, "VSS", "VN", "VSS")
    T2 = ["S3", "S2", "S1", "S0", "ENI", "VBN", "IBIAS", "VP"]
    ty2 = {k: ynr1 - 0.95 - 0.5 * i for i, k in enumerate(T2)}
    ty["IBIAS"], ty["VBN"] = ty2["IBIAS"], ty2["VBN"]
    b1.route(ty, {"VSS": ynr1, "VDD": ypr1})

    # ---- block 2: the band array and the reference diode's fingers (R), one row, common centroid,
    # dummies at the ends; a finger's slot holds the unit's two devices, its second off on the drain
    yn2 = ty2[T2[-1]] - 0.5 - 1.48
    ynr2 = yn2 - 1.05
    b2 = Block(yn2, None, ynr2, None)                  # N row only
    order = ["d", "S3", "R", "S2", "S1", "R", "S3", "S3", "R", "S2", "S3", "R", "ENI", "S0", "R", "S3", "S2", "R", "S3", "S3", "R", "S1", "S2", "R", "S3", "d"]
    # right of the duty divider's dn line; its VSS and vdts lines cross the row between two devices
    x0a = -6.67
    for j, w in enumerate(order):
        u = x0a + 3.3 * j
        if w == "d":
            b2.add("n", u, "nmos", U_WS, U_LS, 1, "VSS", "VSS", None)
            b2.add("n", u + 1.58, "nmos", U_WW, LMIN, 1, None, "VSS", "VSS", link=True)
        elif w == "R":
            b2.add("n", u, "nmos", U_WS, U_LS, 1, "VSS", "VBN", None)
            t = b2.add("n", u + 1.58, "nmos", U_WW, LMIN, 1, None, "VSS", "IBIAS", link=True)
            box("M2", t.xs(0), t.Y(t.d.yc) - 0.1, t.xs(1), t.Y(t.d.yc) + 0.1)   # its drain and source joined
        else:
            b2.add("n", u, "nmos", U_WS, U_LS, 1, "VSS", "VBN", None)
            b2.add("n", u + 1.58, "nmos", U_WW, LMIN, 1, None, w, "VP", link=True)
    b2.route(ty2, {"VSS": ynr2})
    ROW.extend([x0a - 0.6, ynr2 - 0.6, x0a + 3.3 * len(order), ty2[T2[0]] + 0.3])

    # nets between block 1 and block 2: S0-S3 and ENI from the NMOS output stubs down, VP through a gap
    for net in ("S0", "S1", "S2", "S3", "ENI"):
        pts = [p for p in b1.terms[net] if p[0] != "g" and abs(p[1] - yn1 - 0.15) < 0.2]
        x, y = pts[0]
        column(x, y, ty2[net], net, 0, 2)
        xs = [p[1] if p[0] == "g" else p[0] for p in b2.terms[net]]
        box("M2", min(xs + [x]) - 0.145, ty2[net] - 0.1, max(xs + [x]) + 0.145, ty2[net] + 0.1)
    column(x0a + 3.3 * 9 + 1.29, ty["VP"], ty2["VP"], "VP", 2, 2)

    # rails and wells of the blocks
    x0b, x1b = -21.0, max(53.0, st[2]["x1"] + 1.1)
    rails_of(ypr1, x0b, x1b, ntap)
    rails_of(ynr1, x0b, x1b, ptap)
    rails_of(ynr2, x0b, max(x1b, x0a + 3.3 * len(order) + 0.3), ptap)
    box("NW", x0b - 0.3, yp1 - 1.45, x1b + 0.3, ypr1 + 0.8)
    box("PSD", x0b, yp1 - 1.45, x1b, yp1 + 0.3)

    # ---- ring to block 1: left columns from the Metal4 lines; jogs on Metal2 under the ring
    for k in ("EN", "ENB", "VP", "VN"):
        column(COL[k], Y4[k], ty[k], k, 3, 2)
        TRACKS_DRAWN.append((k, ty[k], COL[k], COL[k]))
        xs = [p[1] if p[0] == "g" else p[0] for p in b1.terms[k]]
        box("M2", COL[k] - 0.145, ty[k] - 0.1, max(x for x in xs if x < 30.0) + 0.145, ty[k] + 0.1)
    YJ = {"k1": -1.0, "vdts": -1.5, "vh": -2.0, "vl": -2.5, "dck": -3.0}
    xk, yk = s0["ka"][0]
    column(xk, yk, YJ["k1"], "k1", 0, 2)
    box("M2", COL["k1"] - 0.145, YJ["k1"] - 0.1, xk + 0.145, YJ["k1"] + 0.1)
    column(COL["k1"], YJ["k1"], ty["k1"], "k1", 2, 2)
    xt = [p[1] if p[0] == "g" else p[0] for p in b1.terms["k1"]]
    box("M2", COL["k1"] + 0.145, ty["k1"] - 0.1, min(xt) - 0.145, ty["k1"] + 0.1)
    for nm in ("vh", "vl"):
        xs = []
        for (x, y) in s1[nm]:
            column(x, y, YJ[nm], nm, 2, 2)
            xs.append(x)
        box("M2", COL[nm] - 0.145, YJ[nm] - 0.1, max(xs) + 0.145, YJ[nm] + 0.1)
        column(COL[nm], YJ[nm], ty[nm], nm, 2, 2)
        xt = [p[1] if p[0] == "g" else p[0] for p in b1.terms[nm]]
        box("M2", COL[nm] + 0.145, ty[nm] - 0.1, min(xt) - 0.145, ty[nm] + 0.1)
    # DCK: the restoring inverter's output, down to a port pad under the ring
    xd, yd = s1["dck"][0]
    column(xd, yd, YJ["dck"], "DCK", 0, 2)
    label("DCK", xd, YJ["dck"], size=0.38)
    # vdts: the copy's gate line down to the divider and its MIM at the bottom right
    xv = s1["vdts_g"]
    column(xv, s1["vdts_y"], YJ["vdts"], "vdts", 0, 2)
    XV = 54.16
    box("M2", xv - 0.145, YJ["vdts"] - 0.1, XV + 0.145, YJ["vdts"] + 0.1)
    # the follower's RF under the duty stage, right of the bottom starvers: fs from the follower's stub
    # down to its left end; its right end on Metal2 to the vdts column where that passes
    nst = device("nmos", STN_W / (STN_NG // ROW_NG), ST_L, ROW_NG)
    rf = rhigh(s1["x0"] + SX + nst.right + 2.46 + D_RF, YRF, D_RF)
    xf, yf = s1["fs"]
    column(xf, yf, YRF, "fs", 2, 2)
    box("M2", xf - 0.145, YRF - 0.1, rf[1][0] + 0.19, YRF + 0.1)
    v2(xv, YRF)
    box("M2", xv - 0.145, YRF - 0.1, rf[0][0] + 0.19, YRF + 0.1)

    # ---- divider resistors (rhigh, along x) and the VDTS MIM under block 2
    yr = [ynr2 - 1.8, ynr2 - 3.6, ynr2 - 5.4]
    xr = XV - 0.8
    XDN = xr - 0.56 - 59.9   # dp's column: left of the decode gates' Metal3 columns
    XDB = xr - 0.56 - 74.0   # dn's column: left of the block's devices
    ra = rhigh(xr, yr[0], D_RA)
    rbb = rhigh(xr, yr[1], D_RBB)
    rbt = rhigh(xr, yr[2], D_RBT)
    column(XV, YJ["vdts"], yr[2], "vdts", 2, 2)
    v2(XV, yr[0])
    v2(XV, yr[1])
    for (x, y) in (ra[0], rbb[0], rbt[0]):
        box("M2", x - 0.19, y - 0.1, XV + 0.145, y + 0.1)
    # the far ends: VDT (port), dn and dp up to their tracks
    x, y = ra[1]
    label("VDT", x, y, size=0.29)
    for (x, y), net, xt in ((rbb[1], "dn", XDB), (rbt[1], "dp", XDN)):
        if abs(x - xt) > 1e-6:
            # a Metal2 strap along the row to the column's place, clear of the decode columns
            box("M2", min(xt - 0.145, x - 0.19), y - 0.1, max(x + 0.19, xt + 0.145), y + 0.1)
            x = xt
        column(x, y, ty[net], net, 2, 2)
        pts = [p[0] for p in b1.terms[net]]
        box("M2", min(pts + [x]) - 0.145, ty[net] - 0.1, max(pts + [x]) + 0.145, ty[net] + 0.1)
    mx, my = XV + 1.5, yr[2] - 0.5
    cmim(mx, my, D_MIM, D_MIM)
    box("M5", mx - 0.6, my - 0.6, mx + D_MIM + 0.6, my + D_MIM + 0.6)
    yi = my + D_MIM + 1.6
    box("M5", XV - 0.5, yi - 0.5, XV + 0.5, yi + 0.5)
    box("TV1", XV - 0.21, yi - 0.21, XV + 0.21, yi + 0.21)
    box("TM1", XV - 0.82, yi - 0.82, mx + 1.5, yi + 0.82)
    box("TM1", mx + 0.35, my + 1.0, mx + 1.99, yi + 0.82)
    via(3, XV, yi, lo=0.29, hi=0.38)
    via(4, XV, yi, lo=0, hi=0)
    # bottom plate to VSS: Metal5 down to block 2's rail
    xb = mx + 3.0
    box("M5", xb - 0.5, my, xb + 0.5, ynr2 + 0.5)
    for n in (4, 3, 2):
        via(n, xb, ynr2, lo=0.38 if n > 2 else 0.29, hi=0.38)
    box("M2", x1b - 0.5, ynr2 - 0.3, xb + 0.3, ynr2 + 0.3)

    # ---- supplies: the ring's P rail and bottom rail to the blocks' rails, beyond the ring's right end
    xs = st[2]["x1"] + 0.5
    column(xs, YPR, ypr1, "VDD", 2, 2)
    # VSS at a fixed x under the ring's bottom rail: it crosses the band row, whose slots it must pass
    # between two devices' lines, so it does not follow the ring's width
    XVSS = 49.35
    assert XVSS < st[2]["x1"] - 0.5, "the VSS column must start on the ring's bottom rail"
    drops = [st[2]["x0"] + SX + nst.xs[k] for k in range(6, ROW_NG, 2)]
    assert min(abs(XVSS - x) for x in drops) >= 0.6, "the VSS column's via on the bottom rail meets a starver's"
    column(XVSS, YB, ynr2, "VSS", 2, 2)
    v2(XVSS, ynr1)

    # ---- ports on metal in the top cell
    label("VDD", x0b + 1.0, ypr1, size=0.4)
    label("VSS", x0b + 1.0, ynr1, size=0.4)
    label("EN", COL["EN"], ty["EN"], size=0.29)
    for k in range(4):
        xs = [p[1] for p in b1.terms["B%d" % k]]
        label("B%d" % k, sum(xs) / 2, ty["B"], size=0.2)
    xs = [p[1] for p in b2.terms["VBN"]]
    label("VBN", xs[0], ty2["VBN"], size=0.2)
    xs = [p[0] for p in b2.terms["IBIAS"]]
    label("IBIAS", xs[0], ty2["IBIAS"], size=0.2)
    xs = [p[0] for p in b1.terms["PCK"]]
    label("PCK", xs[0], ty["PCK"], size=0.2)
    return st


if __name__ == "__main__":
    out = os.environ.get("CORE_GDS", "build/layout/core.gds")
    draw()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    dr.save(out)
    with open(os.path.splitext(out)[0] + ".row", "w") as f:
        f.write("%.2f,%.2f,%.2f,%.2f\n" % tuple(ROW))
    b = top.dbbox()
    print("core: %.2f x %.2f um, %s" % (b.width(), b.height(), out))
