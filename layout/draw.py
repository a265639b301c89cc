"""Drawing helpers shared by the block scripts (klayout.db, the kit's SG13_dev PCells): rectangles,
wires, vias, labels, device placement and the write of a block's GDS. Nothing more: no router, no
generator. A block script calls begin(BLOCK), draws, then save(PATH).

Every cell that a block writes, the kit's PCell variants too, carries the block's name as a prefix
(BLOCK_...), so that the top can read every block's GDS into one layout without two cells of one name
(R22); the top cell is BLOCK itself."""

import os

import klayout.db as db

L = {
    "ACT": (1, 0), "GP": (5, 0), "CNT": (6, 0), "PSD": (14, 0), "NW": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0), "MIM": (36, 0),
    "M1P": (8, 2), "M1T": (8, 25), "M2P": (10, 2), "M2T": (10, 25), "M3P": (30, 2), "M3T": (30, 25),
    "M4P": (50, 2), "M4T": (50, 25), "M5P": (67, 2), "M5T": (67, 25),
}
METAL = ["M1", "M2", "M3", "M4", "M5"]

ly = None
top = None
LI = {}
BLOCK = None
_devs = {}


def begin(block):
    """A new layout whose top cell is `block`."""
    global ly, top, LI, BLOCK, _devs
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(block)
    LI = {k: ly.layer(*v) for k, v in L.items()}
    BLOCK = block
    _devs = {}
    return top


def save(path):
    """Write the block's GDS, every cell but the top renamed BLOCK_NAME (PCell variants made static)."""
    for cell in list(ly.each_cell()):
        if cell.is_proxy():
            old = cell.cell_index()
            static = ly.convert_cell_to_static(old)
            for parent in list(cell.each_parent_inst()):
                parent.child_inst().cell_index = static
            ly.delete_cell(old)
    if len(ly.top_cells()) != 1:
        raise RuntimeError("%s: %d top cells" % (BLOCK, len(ly.top_cells())))
    for cell in list(ly.each_cell()):
        if cell.cell_index() != top.cell_index() and not cell.name.startswith(BLOCK + "_"):
            cell.name = BLOCK + "_" + cell.name.replace("$", "_")
    names = [cell.name for cell in ly.each_cell()]
    if len(set(names)) != len(names):
        raise RuntimeError("%s: two cells share a name after the prefix" % BLOCK)
    ly.write(path)
    return top.dbbox()


def write(default):
    """save() to $BLOCK_GDS, or else `default`, making its folder; prints the block's size."""
    out = os.environ.get("BLOCK_GDS", default)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    b = save(out)
    print("%s: %.2f x %.2f um, %s" % (BLOCK, b.width(), b.height(), out))
    return b


def box(layer, x0, y0, x1, y1, cell=None):
    (cell or top).shapes(LI[layer]).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(layer, x0, y0, x1, y1, w=0.2):
    """Manhattan segment of width w; ends flush with the given points plus w/2."""
    h = w / 2
    if abs(y0 - y1) < 1e-6:
        box(layer, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    elif abs(x0 - x1) < 1e-6:
        box(layer, x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
    else:
        raise ValueError("wire not Manhattan")


def via(n, x, y, lo=0.29, hi=0.29, cell=None, lo_h=None):
    """Via n (1: M1-M2 ... 4: M4-M5): cut 0.19 and square pads (0 for none); lo_h: a taller lower pad."""
    box("V%d" % n, x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)
    if lo:
        h = lo_h or lo
        box(METAL[n - 1], x - lo / 2, y - h / 2, x + lo / 2, y + h / 2, cell)
    if hi:
        box(METAL[n], x - hi / 2, y - hi / 2, x + hi / 2, y + hi / 2, cell)


def stack(x, y, lo, hi, pad=0.38):
    """Vias from Metal`lo` up to Metal`hi` (1 to 5) at one point, with square pads."""
    for n in range(lo, hi):
        via(n, x, y, lo=pad, hi=pad)


def label(name, x, y, layer="M2", size=0.4):
    """A pin: a pin-purpose box with its metal, and the text on the metal's label purpose."""
    box(layer + "P", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    top.shapes(LI[layer + "T"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


class Dev:
    """A device cell: the kit's PCell plus a gate strap (poly bar, contacts, Metal1 bar at yv) and, for
    ng >= 2, Metal2 source/drain tracks over the diffusion: a on the even strips at ya, b on the odd at yb.
    xs: the Metal1 strips' centres; gx: the gates' centres; st, sb: the strips' top and bottom."""


def device(kind, w, l, ng):
    key = (kind, round(w, 4), round(l, 4), ng)
    if key in _devs:
        return _devs[key]
    pc = ly.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)})
    if pc is None:
        raise RuntimeError("PCell %s not found" % kind)
    c = ly.create_cell("%s_w%g_l%g_ng%d" % (kind, w, l, ng))
    c.insert(db.DCellInstArray(pc.cell_index(), db.DTrans()))
    d = Dev()
    d.cell, d.kind, d.w, d.l, d.ng = c, kind, w, l, ng
    um = ly.dbu

    def boxes(layer):
        r = db.Region(pc.begin_shapes_rec(LI[layer])).merged()
        return sorted([b.bbox() for b in r.each()], key=lambda b: b.left)

    m1 = boxes("M1")
    gp = boxes("GP")
    act = db.Region(pc.begin_shapes_rec(LI["ACT"])).bbox()
    d.xs = [(b.left + b.right) / 2 * um for b in m1]
    d.gx = [(b.left + b.right) / 2 * um for b in gp]
    d.st = max(b.top for b in m1) * um
    d.sb = min(b.bottom for b in m1) * um
    d.yc = (d.st + d.sb) / 2
    if d.st - d.sb < 0.29:
        d.yc -= 0.02          # keeps the strip's via pad 0.18 from the gate strap's
    d.right = act.right * um
    d.left = act.left * um
    d.atop = act.top * um
    d.abot = act.bottom * um
    d.yv = d.st + 0.335
    yv = d.yv
    for b in gp:
        box("GP", b.left * um, b.top * um - 0.01, b.right * um, yv, c)
    box("GP", min(d.gx) - 0.15, yv - 0.15, max(d.gx) + 0.15, yv + 0.15, c)
    for x in d.gx:
        box("CNT", x - 0.08, yv - 0.08, x + 0.08, yv + 0.08, c)
    d.g0, d.g1 = min(d.gx) - 0.145, max(d.gx) + 0.145
    if d.g1 - d.g0 < 0.4:
        d.g0, d.g1 = (d.g0 + d.g1) / 2 - 0.2, (d.g0 + d.g1) / 2 + 0.2
    box("M1", d.g0, yv - 0.105, d.g1, yv + 0.105, c)
    if ng >= 2:
        d.ya, d.yb = d.sb + 0.145, d.st - 0.145
        xa = d.xs[0::2]
        xb = d.xs[1::2]
        for i, x in enumerate(d.xs):
            y = d.ya if i % 2 == 0 else d.yb
            via(1, x, y, lo=0.29, hi=0, cell=c)
        box("M2", xa[0] - 0.145, d.ya - 0.1, xa[-1] + 0.145, d.ya + 0.1, c)
        box("M2", xb[0] - 0.145, d.yb - 0.1, xb[-1] + 0.145, d.yb + 0.1, c)
        d.xa = (xa[0], xa[-1])
        d.xb = (xb[0], xb[-1])
    _devs[key] = d
    return d


class Inst:
    """A placed device: local (x, y) -> top cell; mirror flips y (gate strap below the diffusion)."""

    def __init__(self, d, x, y, mirror=False):
        self.d, self.x0, self.y0, self.m = d, x, y, mirror
        t = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(d.cell.cell_index(), t))

    def X(self, lx):
        return self.x0 + lx

    def Y(self, lyy):
        return self.y0 - lyy if self.m else self.y0 + lyy

    def ya(self):
        return self.Y(self.d.ya)

    def yb(self):
        return self.Y(self.d.yb)

    def yg(self):
        return self.Y(self.d.yv)

    def xs(self, i):
        return self.X(self.d.xs[i])

    def stub(self, i, dx, y=None):
        """Metal2 stub from strip i of a single-finger device to x + dx; returns the far end."""
        x = self.xs(i)
        yy = self.Y(self.d.yc) if y is None else y
        via(1, x, yy, lo=0.29, hi=0, lo_h=0.32)
        box("M2", min(x, x + dx) - 0.145, yy - 0.1, max(x, x + dx) + 0.145, yy + 0.1)
        return (x + dx, yy)


def place(kind, w, l, ng, x, y, mirror=False):
    """The device `kind` (the PCells nmos, pmos: w the total width of its ng fingers) placed at (x, y)."""
    return Inst(device(kind, w, l, ng), x, y, mirror)


def gstack(inst, gx):
    """Gate strap of a placed device -> via1, via2 at (gx, gate y); returns the gate y."""
    yg = inst.yg()
    via(1, gx, yg, lo=0.29, hi=0)
    box("M2", gx - 0.25, yg - 0.145, gx + 0.25, yg + 0.145)
    via(2, gx, yg, lo=0, hi=0.38)
    return yg


def rail(inst, i, y_rail):
    """Metal1 from strip i of a placed device straight to a Metal1 rail centred at y_rail."""
    x = inst.xs(i)
    ys = [inst.Y(inst.d.sb), inst.Y(inst.d.st)]
    y = min(ys, key=lambda v: abs(v - y_rail))
    box("M1", x - 0.08, y, x + 0.08, y_rail)


def hrail(y0, y1, x0, x1, m2=True):
    """A Metal1 rail, doubled on Metal2 with a via1 each micron."""
    box("M1", x0, y0, x1, y1)
    if m2:
        box("M2", x0, y0 + 0.2, x1, y1 - 0.2)
        x = x0 + 0.3
        while x < x1 - 0.3:
            via(1, x, (y0 + y1) / 2, lo=0, hi=0)
            x += 1.0


def pcell(kind, x, y, rot=db.DTrans.R0, **params):
    """Any SG13_dev PCell (ptap1, ntap1, cmim, rhigh, ...) with its parameters as strings."""
    pc = ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    if pc is None:
        raise RuntimeError("PCell %s not found" % kind)
    top.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(rot, db.DVector(x, y))))
    return pc


def ptap(x, y, w=1.0, l=1.0):
    return pcell("ptap1", x, y, w="%gu" % w, l="%gu" % l)


def ntap(x, y, w=1.0, l=1.0):
    return pcell("ntap1", x, y, w="%gu" % w, l="%gu" % l)


def cmim(x, y, w, l):
    return pcell("cmim", x, y, w="%gu" % w, l="%gu" % l)
