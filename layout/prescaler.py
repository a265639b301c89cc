"""The prescaler (spice/prescaler.sp), drawn: a P row over an N row around a channel of Metal2 tracks.

Left to right: the clock input NAND (PCK with EN) and the CK1 driver at PCK's entry, stage 1 beside
them, the ENB inverter in stage 1's spare slot, stages 2 and 3, the output inverter at the right end
with DIV8 on a short strap to its pin. Each terminal reaches its net's track on one Metal3 line; a
track holds several nets in turn along x. Where an N line and a P line of two nets meet at one x, the
P net's track lies above the N net's: in each stage EN, then the clock, then Y, then Q, top to bottom.
Writes build/layout/prescaler.gds (or $BLOCK_GDS)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import box, gstack, hrail, label, place, ptap, ntap, rail, via  # noqa: E402

LMIN = 0.13
# ---- sizes, as in spice/prescaler.sp: (W total, fingers)
C1N, C1E, C1P, C1Q = (1.4, 1), (2.8, 2), (1.6, 2), (0.3, 1)   # NAND2(PCK, EN)
C2N, C2P = (1.2, 1), (2.4, 2)                                 # CK1 driver
ENW = 0.3                                                     # ENB inverter
# stage: A B D G (P), C E F H I (N), R (P sleep pull-up), S (N sleep pull-down, stages 2 and 3)
ST1 = dict(A=0.9, B=0.9, C=0.6, D=0.9, E=0.9, F=0.9, G=1.2, H=0.9, I=0.9, R=0.3)
ST2 = dict(A=0.4, B=0.4, C=0.3, D=0.4, E=0.4, F=0.4, G=0.6, H=0.4, I=0.4, R=0.3, S=0.3)
ONW, OPW = 0.6, 1.2                                           # output inverter

# ---- rows (um): N diffusion bottom at 0, its VSS rail under it; eight tracks; P diffusion top at YP,
# its VDD rail over it. Tracks 0.5 apart; a gate's Metal3 pad 0.21 from the pad of an outer track.
YN = 0.0
YNR = YN - 1.05
T = [YN + 2.3 + 0.5 * (7 - k) for k in range(8)]     # T[0] top (next to the P row) .. T[7]
YP = T[0] + 2.1
YPR = YP + 0.95
X0, X1 = -3.6, 34.3                                    # rails and wells


class Block:
    """Devices in the two rows; each terminal is a point on Metal2 (stub end) or a gate stack, routed
    on Metal3 to its net's track (as layout/core.py's periphery blocks, with its own copy here)."""

    def __init__(self):
        self.terms = {}
        self.segs = []
        self.tracks = []
        self.last = None

    def add(self, row, x, w, ng, a, g, b, link=False):
        p = row == "p"
        t = place("pmos" if p else "nmos", w, LMIN, ng, x, YP if p else YN, p)
        d = t.d
        sup, yr = ("VDD", YPR) if p else ("VSS", YNR)
        if ng == 1:
            for i, net, dx in ((0, a, -0.45), (1, b, 0.45)):
                if link and i == 0:
                    q = self.last
                    yl = max(q.Y(q.d.yc), t.Y(d.yc)) if p else min(q.Y(q.d.yc), t.Y(d.yc))
                    via(1, q.xs(1), yl, lo=0.29, hi=0, lo_h=0.32)
                    via(1, t.xs(0), yl, lo=0.29, hi=0, lo_h=0.32)
                    box("M2", q.xs(1) - 0.145, yl - 0.1, t.xs(0) + 0.145, yl + 0.1)
                elif net is None:
                    continue                      # joined to the next device (link)
                elif net == sup:
                    rail(t, i, yr)
                else:
                    self.terms.setdefault(net, []).append(t.stub(i, dx, t.Y(d.yc)))
        else:
            for k in range(0, ng + 1, 2):
                rail(t, k, yr)
            xe = t.X(d.right) + 0.3
            box("M2", t.X(d.xb[0]) - 0.145, t.yb() - 0.1, xe + 0.145, t.yb() + 0.1)
            self.terms.setdefault(b, []).append((xe, t.yb()))
        gx = t.X(d.gx[0])
        gstack(t, gx)
        self.terms.setdefault(g, []).append(("g", gx, t.yg()))
        self.last = t
        return t

    def m3(self, x, y0, y1, net):
        lo, hi = min(y0, y1), max(y0, y1)
        for (xx, a, b, nn) in self.segs:
            if nn != net and abs(xx - x) < 0.5 and lo < b + 0.45 and a < hi + 0.45:
                raise RuntimeError("Metal3 clash: %s at %.3f and %s at %.3f" % (net, x, nn, xx))
        self.segs.append((x, lo, hi, net))
        draw.wire("M3", x, lo, x, hi)

    def track(self, net, y, x0, x1):
        for (nn, yy, a, b) in self.tracks:
            if nn != net and abs(yy - y) < 0.45 and x0 < b + 0.5 and a < x1 + 0.5:
                raise RuntimeError("track clash: %s and %s at y %.2f" % (net, nn, y))
        self.tracks.append((net, y, x0, x1))
        if x1 - x0 < 0.5:
            x0, x1 = (x0 + x1) / 2 - 0.25, (x0 + x1) / 2 + 0.25
        box("M2", x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)

    def route(self, where):
        """where: net -> (track index, x0, x1); x0 and x1 widen the track beyond its terminals."""
        for net, pts in self.terms.items():
            k, xa, xb = where[net]
            xs = [v for v in (xa, xb) if v is not None]
            for pt in pts:
                if pt[0] == "g":
                    _, x, y = pt
                else:
                    x, y = pt
                    via(2, x, y)
                self.m3(x, y, T[k], net)
                via(2, x, T[k])
                xs.append(x)
            self.track(net, T[k], min(xs), max(xs))


def stage(b, s, sz, clk, q, x, y, first):
    """One TSPC divide-by-2 stage from x = s: P row A-B, D, G, R; N row C, E-F, H-I and S."""
    b.add("p", s, sz["A"], 1, "VDD", q, None)
    b.add("p", s + 1.295, sz["B"], 1, None, clk, x, link=True)    # X on E's gate line
    b.add("p", s + 3.3, sz["D"], 1, "VDD", clk, y)                  # clock on F's gate line
    g = b.add("p", s + 4.6, sz["G"], 1, "VDD", y, q)
    # R's drain (left strip) joins G's drain stub on Metal2, under its one via2
    r = b.add("p", s + 6.01, sz["R"], 1, None, "EN", "VDD")
    xq, yq = r.stub(0, -0.45)
    box("M2", xq - 0.145, g.Y(g.d.yc), xq + 0.145, yq)
    b.add("n", s, sz["C"], 1, "VSS", q, x)
    b.add("n", s + 2.0, sz["E"], 1, y, x, None)
    b.add("n", s + 3.3, sz["F"], 1, None, clk, "VSS", link=True)
    b.add("n", s + 4.6, sz["H"], 1, q, y, None)
    b.add("n", s + 5.9, sz["I"], 1, None, clk, "VSS", link=True)
    if first:
        # the ENB inverter in stage 1's spare slot (stage 1 has no Y pull-down)
        b.add("p", s + 7.2, ENW, 1, "VDD", "EN", "ENB")
        b.add("n", s + 7.2, ENW, 1, "VSS", "EN", "ENB")
    else:
        b.add("n", s + 7.2, sz["S"], 1, "VSS", "ENB", y)


def draw_block():
    draw.begin("prescaler")
    b = Block()
    # clock input: NAND2(PCK, EN) -> CKB at PCK's entry, the CK1 driver beside it
    b.add("p", -2.5, C1Q[0], 1, "VDD", "EN", "CKB")
    b.add("p", 0.0, C1P[0], C1P[1], "VDD", "PCK", "CKB")
    b.add("n", -2.5, C1E[0], C1E[1], "VSS", "EN", "CS")
    b.add("n", 0.0, C1N[0], 1, "CS", "PCK", "CKB")
    b.add("p", 2.3, C2P[0], C2P[1], "VDD", "CKB", "CK1")
    b.add("n", 2.3, C2N[0], 1, "VSS", "CKB", "CK1")
    s1, s2, s3 = 4.2, 12.8, 21.4
    stage(b, s1, ST1, "CK1", "Q1", "X1", "Y1", True)
    stage(b, s2, ST2, "Q1", "Q2", "X2", "Y2", False)
    stage(b, s3, ST2, "Q2", "Q3", "X3", "Y3", False)
    xo = s3 + 8.6
    b.add("p", xo, OPW, 1, "VDD", "Q3", "DIV8")
    b.add("n", xo, ONW, 1, "VSS", "Q3", "DIV8")
    xpin = X1 - 0.6
    b.route({
        "EN": (0, X0 + 0.4, None), "CK1": (1, None, None), "X2": (1, None, None), "X3": (1, None, None),
        "Y1": (2, None, None), "ENB": (2, None, None), "Q1": (3, None, None), "DIV8": (3, None, xpin),
        "X1": (4, None, None), "Y2": (4, None, None), "CKB": (5, None, None), "Q2": (5, None, None),
        "CS": (6, None, None), "Y3": (6, None, None), "PCK": (7, X0 + 0.4, None), "Q3": (7, None, None),
    })
    # DIV8: a 0.4 um strap from the inverter's drains to its pin at the right edge
    box("M2", xo + 1.11, T[3] - 0.2, xpin + 0.2, T[3] + 0.2)

    # rails with their ties every 4 um; one well over the P row
    for y, tie in ((YNR, ptap), (YPR, ntap)):
        hrail(y - 0.5, y + 0.5, X0, X1)
        xx = X0 + 1.3
        while xx < X1 - 1.3:
            tie(xx, y - 0.5)
            xx += 4.0
    box("NW", X0 - 0.3, YP - 1.65, X1 + 0.3, YPR + 0.8)
    box("PSD", X0, YP - 1.65, X1, YP + 0.3)

    # ports on metal in the top cell
    label("VDD", X0 + 1.0, YPR)
    label("VSS", X0 + 1.0, YNR)
    label("EN", X0 + 0.4, T[0], size=0.2)
    label("PCK", X0 + 0.4, T[7], size=0.2)
    label("DIV8", xpin, T[3], size=0.4)


if __name__ == "__main__":
    draw_block()
    draw.write("build/layout/prescaler.gds")
