"""The output buffer (spice/outbuf.sp): one compact row, N devices at the bottom with their gates up,
P devices above, mirrored, gates down; a channel of Metal2 between them. Left: the NAND of DCK and EN;
right: the output inverter, whose drains reach OUT on a wide Metal2 strap at the block's right edge.
Gates join N to P on Metal1 lines across the channel; DCK and EN come in on Metal3 from the left edge."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

# ---- sizes, as in spice/outbuf.sp (um)
L = 0.13
WNA, WNE, WPA, WPE = 0.64, 1.0, 0.86, 0.3     # NAND: DCK and EN NMOS (series), DCK and EN PMOS
WNO, NGNO, WPO, NGPO = 2.4, 2, 4.8, 4         # output inverter

YN = 0.0            # N row, diffusion bottom
YP = 5.1            # P row, diffusion top (mirrored)
YNR = YN - 1.05     # VSS rail centre: its ties' pSD 0.3 from the N diffusion
YPR = YP + 0.95     # VDD rail centre
YNB = 2.6           # NB's track in the channel (Metal2)
YDK, YEN = 2.0, 3.2 # DCK and EN lines (Metal3) from the left edge
XL, XR = -1.4, 7.2  # the block's rails
XG = 3.0            # output inverter
XS = 6.4            # OUT strap centre (Metal2, 1 um wide)


def gate_line(n, p, x):
    """Metal1 from an N gate strap up to the P gate strap at x."""
    d.box("M1", x - 0.1, n.yg(), x + 0.1, p.yg())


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
    # on a stub and a line down; both onto the channel track, which ends on the output inverter's gates
    xa, _ = mna.stub(0, -0.6)
    mpa.stub(0, -0.6)
    d.box("M2", xa - 0.1, mna.Y(mna.d.yc), xa + 0.1, mpa.Y(mpa.d.yc))
    xe, ye = mpe.stub(1, 0.45)
    d.box("M2", xe - 0.1, YNB, xe + 0.1, ye)
    # output inverter: sources on Metal1 to the rails, drains on the devices' b tracks
    mno = d.place("nmos", WNO, L, NGNO, XG, YN)
    mpo = d.place("pmos", WPO, L, NGPO, XG, YP, mirror=True)
    for k in range(0, NGNO + 1, 2):
        d.rail(mno, k, YNR)
    for k in range(0, NGPO + 1, 2):
        d.rail(mpo, k, YPR)
    xo = mno.xs(1)
    gate_line(mno, mpo, xo)
    d.via(1, xo, YNB, lo=0.29, hi=0.29)
    d.box("M2", xa - 0.1, YNB - 0.1, xo, YNB + 0.1)
    # gates of the NAND on Metal1 lines; DCK and EN up to Metal3 and out to the left edge
    for n, p, net, y in ((mna, mpa, "DCK", YDK), (mne, mpe, "EN", YEN)):
        gx = n.X(n.d.gx[0])
        gate_line(n, p, gx)
        d.via(1, gx, y, lo=0.29, hi=0.38)
        d.via(2, gx, y, lo=0, hi=0.38)
        d.wire("M3", XL + 0.4, y, gx, y)
        d.label(net, XL + 0.4, y, layer="M3", size=0.38)
    # OUT: the b tracks carried right, 0.3 um wide, onto the strap
    for t in (mno, mpo):
        yb = t.yb()
        d.box("M2", t.X(t.d.xb[0]) - 0.145, yb - 0.15, XS, yb + 0.15)
    y0, y1 = mno.yb() - 0.15, mpo.yb() + 0.15
    d.box("M2", XS - 0.5, y0, XS + 0.5, y1)
    d.label("OUT", XS, (y0 + y1) / 2, layer="M2", size=0.8)
    # rails with their ties, the N well over the P row and its pSD
    for y, tie in ((YNR, d.ptap), (YPR, d.ntap)):
        d.hrail(y - 0.5, y + 0.5, XL, XR)
        x = XL + 0.6
        while x < XR - 1.0:
            tie(x, y - 0.5)
            x += 4.0
    wmax = max(WPA, WPE, WPO / NGPO)
    d.box("NW", XL - 0.3, YP - wmax - 0.31, XR + 0.3, YPR + 0.8)
    d.box("PSD", XL, YP - wmax - 0.3, XR, YP + 0.3)
    d.label("VDD", XL + 0.6, YPR, size=0.4)
    d.label("VSS", XL + 0.6, YNR, size=0.4)


if __name__ == "__main__":
    draw()
    d.write("build/layout/outbuf.gds")
