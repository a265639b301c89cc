# Writes the PNG of a GDS cell that it is given, and says so in the PNG's Comment text chunk.
# Usage: $PYTHON_EXE layout/plot.py LAYOUT.gds TOPCELL OUT.png [X0,Y0,X1,Y1]
# KLayout's own renderer with the kit's layer properties (tech/sg13g2.lyp); no caption, no text labels.
# With a window (um), the window cut in PIECES along x, each enlarged to the image's width, is stacked
# under the whole cell, left piece first.
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

import rules  # the GDS reader that the rule check uses

WIDTH_PX = 800
HEIGHT_PX = (200, 1000)  # clamp; a cell of another aspect gets white margins, never a stretch
MARGIN = 0.03  # of the cell's size, each side
MAX_BYTES = 100_000
PIECES = 2


class PlotError(Exception):
    pass


def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise PlotError("PDK_ROOT is not set: the kit's layer properties are needed")
    path = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise PlotError(f"the kit's layer properties {path} are missing")
    return path


def check_gds(path, top):
    try:
        _, cell = rules.read_cell(path, top)
    except rules.CheckError as err:
        raise PlotError(str(err))
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"cell {top} of {path} is empty")
    return box


def frame(box):
    """The cell's box with margins, widened to the image's aspect; returns (box, height in px)."""
    box = box.enlarged(MARGIN * box.width(), MARGIN * box.height())
    height = min(max(round(WIDTH_PX * box.height() / box.width()), HEIGHT_PX[0]), HEIGHT_PX[1])
    aspect = height / WIDTH_PX
    if box.height() < box.width() * aspect:
        grow = (box.width() * aspect - box.height()) / 2
        box = box.enlarged(0, grow)
    else:
        grow = (box.height() / aspect - box.width()) / 2
        box = box.enlarged(grow, 0)
    return box, height


def with_comment(png, text):
    """The PNG with a tEXt chunk (keyword Comment) after its IHDR chunk."""
    if png[:8] != b"\x89PNG\r\n\x1a\n" or png[12:16] != b"IHDR":
        raise PlotError("the renderer wrote no PNG")
    ihdr_end = 8 + 8 + struct.unpack(">I", png[8:12])[0] + 4
    body = b"Comment\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    return png[:ihdr_end] + chunk + png[ihdr_end:]


def parse_window(text, box):
    try:
        x0, y0, x1, y1 = (float(v) for v in text.split(","))
    except ValueError:
        raise PlotError(f"window {text!r} is not X0,Y0,X1,Y1 in um")
    window = db.DBox(x0, y0, x1, y1)
    if x1 <= x0 or y1 <= y0 or not window.overlaps(box):
        raise PlotError(f"window {text!r} is empty or outside the cell")
    return window


def plot(gds, top, out, window=None):
    lyp = layer_properties()
    box = check_gds(gds, top)
    target, height = frame(box)
    if window is not None:
        window = parse_window(window, box)
        zoom = round(WIDTH_PX * PIECES * window.height() / window.width())
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    index = view.load_layout(gds, True)
    view.cellview(index).set_cell_name(top)
    view.load_layer_props(lyp, index, False)
    view.max_hier()
    pixels = view.get_pixels_with_options(WIDTH_PX, height, 1, 1, 0, target)
    if window is not None:
        gap = lay.PixelBuffer(WIDTH_PX, 8)
        gap.fill(0xFF808080)
        raw = [pixels.to_bytes()[8:]]
        step = window.width() / PIECES
        for k in range(PIECES):
            piece = db.DBox(window.left + k * step, window.bottom, window.left + (k + 1) * step, window.top)
            raw += [gap.to_bytes()[8:], view.get_pixels_with_options(WIDTH_PX, zoom, 1, 1, 0, piece).to_bytes()[8:]]
            height += 8 + zoom
        pixels = lay.PixelBuffer.from_bytes(struct.pack("<II", WIDTH_PX, height) + b"".join(raw))
    png = pixels.to_png_data()
    what = f", and under it the window {window} um" if window is not None else ""
    png = with_comment(png, f"Written by layout/plot.py from {os.path.basename(gds)}, cell {top}{what}.")
    if len(png) > MAX_BYTES:
        raise PlotError(f"the PNG is {len(png)} bytes, over {MAX_BYTES}")
    with open(out, "wb") as stream:
        stream.write(png)
    return len(png), height


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: plot.py LAYOUT.gds TOPCELL OUT.png [X0,Y0,X1,Y1]", file=sys.stderr)
        return 2
    try:
        size, height = plot(argv[1], argv[2], argv[3], argv[4] if len(argv) == 5 else None)
    except PlotError as err:
        print(f"plot: FAIL: {err}", file=sys.stderr)
        return 2
    print(f"plot: {argv[3]}: {WIDTH_PX} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
