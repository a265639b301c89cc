# Writes the PNG of a GDS cell that it is given, and says so in the PNG's Comment text chunk.
# Usage: $PYTHON_EXE layout/plot.py LAYOUT.gds TOPCELL OUT.png
# KLayout's own renderer with the kit's layer properties (tech/sg13g2.lyp); no caption, no text labels.
import os
import struct
import sys
import zlib

import klayout.lay as lay

import rules  # the GDS reader that the rule check uses

WIDTH_PX = 800
HEIGHT_PX = (200, 1000)  # clamp; a cell of another aspect gets white margins, never a stretch
MARGIN = 0.03  # of the cell's size, each side
MAX_BYTES = 100_000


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


def plot(gds, top, out):
    lyp = layer_properties()
    box = check_gds(gds, top)
    target, height = frame(box)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    index = view.load_layout(gds, True)
    view.cellview(index).set_cell_name(top)
    view.load_layer_props(lyp, index, False)
    view.max_hier()
    scratch = out + ".part"
    view.save_image_with_options(scratch, WIDTH_PX, height, 1, 1, 0, target, False)
    with open(scratch, "rb") as stream:
        png = stream.read()
    os.remove(scratch)
    png = with_comment(png, f"Written by layout/plot.py from {os.path.basename(gds)}, cell {top}.")
    if len(png) > MAX_BYTES:
        raise PlotError(f"the PNG is {len(png)} bytes, over {MAX_BYTES}")
    with open(out, "wb") as stream:
        stream.write(png)
    return len(png), height


def main(argv):
    if len(argv) != 4:
        print("usage: plot.py LAYOUT.gds TOPCELL OUT.png", file=sys.stderr)
        return 2
    try:
        size, height = plot(argv[1], argv[2], argv[3])
    except PlotError as err:
        print(f"plot: FAIL: {err}", file=sys.stderr)
        return 2
    print(f"plot: {argv[3]}: {WIDTH_PX} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
