"""The output buffer (spice/outbuf.sp): one compact row, N devices at the bottom with their gates up,
P devices above, mirrored, gates down; a channel of Metal2 between them. Left to right, each stage a
column whose gates join N to P on a Metal1 line: the NAND of DCK and EN, then the inverters 0.6u / 1.18u,
1.8u / 3.6u and 5u / 10u. NB, N1 and N2 each run on a Metal2 track of their own in the channel, from the
stage's output line to the next stage's gate line; the last stage's drain tracks reach OUT on a wide
Metal2 strap at the block's right edge. DCK and EN come in on Metal3 from the left edge."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

# ---- sizes, as in spice/outbuf.sp (um)
L = 0.13
WNA, WNE, WPA, WPE = 0.64, 1.0, 0.86, 0.3     # NAND: DCK and EN NMOS (series), DCK and EN PMOS
WN1, WP1 = 0.6, 1.18                          # NB -> N1, one finger each
WN2, NGN2, WP2, NGP2 = 1.8, 2, 3.6, 4         # N1 -> N2, 0.9u fingers
WNO, NGNO, WPO, NGPO = 5.0, 4, 10.0, 8        # N2 -> OUT, 1.25u fingers

YN = 0.0            # N row, diffusion bottom
YP = 5.1            # P row, diffusion top (mirrored)
YNR = YN - 1.05     # VSS rail centre: its ties' pSD 0.3 from the N diffusion
YPR = YP + 0.95     # VDD rail centre
# N1, NB, N2 tracks in the channel (Metal2); N2's via pad 0.26 under the last P gate strap (at 3.1: M1.b)
YN1, YNB, YN2 = 2.1, 2.55, 3.0
YDK, YEN = 2.0, 3.2 # DCK and EN lines (Metal3) from the left edge
XL = -1.4           # the block's left rail end
X1 = 2.4            # NB -> N1
X2 = 4.0            # N1 -> N2
X3 = 6.8            # N2 -> OUT


def gate_line(n, p, x):
    """Metal1 from an N gate strap up to the P gate strap at x."""
    d.box("M1", x - 0.1, n.yg(), x + 0.1, p.yg())


def vline(x, y0, y1):
    d.box("M2", x - 0.1, min(y0, y1), x + 0.1, max(y0, y1))


def track(x0, x1, y):
    """A stage-to-stage net on its channel track, from an output line at x0 to a gate line at x1."""
    d.via(1, x1, y, lo=0.29, hi=0.29)
    d.box("M2", min(x0, x1) - 0.1, y - 0.1, max(x0, x1) + 0.1, y + 0.1)


def rails(inst, ng, y_rail):
    """The even strips (sources) of a placed device to its rail on Metal1."""
    for k in range(0, ng + 1, 2):
        d.rail(inst, k, y_rail)


def stage(wn, ngn, wp, ngp, x, x_in, y_in):
    """A multi-finger inverter at x: sources to the rails, gates joined on Metal1 at the second strip,
    its input on the channel track at y_in from x_in. Returns the N and P devices."""
    mn = d.place("nmos", wn, L, ngn, x, YN)
    mp = d.place("pmos", wp, L, ngp, x, YP, mirror=True)
    rails(mn, ngn, YNR)
    rails(mp, ngp, YPR)
    g = mn.xs(1)
    gate_line(mn, mp, g)
    track(x_in, g, y_in)
    return mn, mp


def draw():
    d.begin("outbuf")
    # NAND: DCK pair at x = 0, EN pair at x = 1.2; NS, the series node, on a Metal1 jumper
    mna = d.place("nmos", WNA, L, 1, 0.0, YN)
    mne = d.place("nmos", WNE, L, 1, 1.2, YN)
    mpa = d.place("pmos", WPA, L, 1, 0.0, YP, mirror=True)
    mpe = d.place("pmos", WPE, L, 1, 1.2, YP, mirror=True)
    yj = mna.Y(mna.d.yc)
    d.box("M1", mna.xs(1) - 0.08, yj - 0.1, mne.xs(0) + 0.08, yj + 0.1)
    d.rail(mne, 1, YNR)
    d.rail(mpa, 1, YPR)
    d.rail(mpe, 0, YPR)
    # NB: the DCK pair's left strips on stubs to one Metal2 line at the left, the EN PMOS's right strip
    # on a stub and a line down; both onto NB's track, which ends on the first inverter's gate line
    xa, _ = mna.stub(0, -0.6)
    mpa.stub(0, -0.6)
    vline(xa, mna.Y(mna.d.yc), mpa.Y(mpa.d.yc))
    xe, ye = mpe.stub(1, 0.45)
    vline(xe, YNB, ye)
    # NB -> N1: one finger each, source left, drain right; the drains on stubs to N1's line
    mn1 = d.place("nmos", WN1, L, 1, X1, YN)
    mp1 = d.place("pmos", WP1, L, 1, X1, YP, mirror=True)
    d.rail(mn1, 0, YNR)
    d.rail(mp1, 0, YPR)
    g1 = mn1.X(mn1.d.gx[0])
    gate_line(mn1, mp1, g1)
    track(xa, g1, YNB)
    x_n1, yn = mn1.stub(1, 0.45)
    _, yp = mp1.stub(1, 0.45)
    vline(x_n1, yn, yp)
    # N1 -> N2: the drains' b tracks joined by a Metal2 line at the P device's last drain strip
    mn2, mp2 = stage(WN2, NGN2, WP2, NGP2, X2, x_n1, YN1)
    x_n2 = mp2.X(mp2.d.xb[1])
    yb = mn2.yb()
    d.box("M2", mn2.X(mn2.d.xb[0]) - 0.145, yb - 0.1, x_n2 + 0.1, yb + 0.1)
    vline(x_n2, yb, mp2.yb())
    # N2 -> OUT: sources on Metal1 to the rails, drains on the devices' b tracks
    mno, mpo = stage(WNO, NGNO, WPO, NGPO, X3, x_n2, YN2)
    # gates of the NAND on Metal1 lines; DCK and EN up to Metal3 and out to the left edge
    for n, p, net, y in ((mna, mpa, "DCK", YDK), (mne, mpe, "EN", YEN)):
        gx = n.X(n.d.gx[0])
        gate_line(n, p, gx)
        d.via(1, gx, y, lo=0.29, hi=0.38)
        d.via(2, gx, y, lo=0, hi=0.38)
        d.wire("M3", XL + 0.4, y, gx, y)
        d.label(net, XL + 0.4, y, layer="M3", size=0.38)
    # OUT: the b tracks carried right, 0.3 um wide, onto the strap
    xs = mpo.X(mpo.d.right) + 1.06
    xr = xs + 0.8
    for t in (mno, mpo):
        yb = t.yb()
        d.box("M2", t.X(t.d.xb[0]) - 0.145, yb - 0.15, xs, yb + 0.15)
    y0, y1 = mno.yb() - 0.15, mpo.yb() + 0.15
    d.box("M2", xs - 0.5, y0, xs + 0.5, y1)
    d.label("OUT", xs, (y0 + y1) / 2, layer="M2", size=0.8)
    # rails with their ties every 4 um, the N well over the P row and its pSD
    for y, tie in ((YNR, d.ptap), (YPR, d.ntap)):
        d.hrail(y - 0.5, y + 0.5, XL, xr)
        x = XL + 0.6
        while x < xr - 1.0:
            tie(x, y - 0.5)
            x += 4.0
    wmax = max(WPA, WPE, WP1, WP2 / NGP2, WPO / NGPO)
    d.box("NW", XL - 0.3, YP - wmax - 0.31, xr + 0.3, YPR + 0.8)
    d.box("PSD", XL, YP - wmax - 0.3, xr, YP + 0.3)
    d.label("VDD", XL + 0.6, YPR, size=0.4)
    d.label("VSS", XL + 0.6, YNR, size=0.4)


if __name__ == "__main__":
    draw()
    d.write("build/layout/outbuf.gds")
