"""Generated pictures of the drawn blocks for the datasheet.

Each PNG is generated from the block's GDS (build/gds, written by make layout) and shows its main
drawn layers, without contacts and vias, with a legend and a scale bar in micrometres. Layer
numbers come from the kit's KLayout layer table.
"""

import argparse
import io
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as kdb
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, PathPatch  # noqa: E402
from matplotlib.path import Path  # noqa: E402
from mpl_toolkits.axes_grid1.anchored_artists import AnchoredSizeBar  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

CELLS = ["vq_polyphase", "vq_selector"]
LAYER_TABLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# bottom to top
LAYERS = [
    ("nwell.drawing", "#b5dfa8"),
    ("diff.drawing", "#2ca02c"),
    ("tap.drawing", "#bcbd22"),
    ("poly.drawing", "#d62728"),
    ("li1.drawing", "#8c564b"),
    ("met1.drawing", "#1f77b4"),
    ("met2.drawing", "#e377c2"),
    ("met3.drawing", "#17becf"),
    ("met4.drawing", "#9467bd"),
    ("met5.drawing", "#ff7f0e"),
    ("capm.drawing", "#404040"),
]
ALPHA = 0.45
LONGEST_SIDE_IN = 6.5
DPI = 130
SIZE_LIMIT_BYTES = 100_000


class PictureError(Exception):
    pass


def layer_numbers(path):
    """GDS layer and datatype of each layer name in the kit's layer table (poly.drawing: 66/20)."""
    if not os.path.isfile(path):
        raise PictureError(f"{path}: no layer table")
    numbers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = (entry.findtext("name") or "").split(" - ")[0].strip()
        source = (entry.findtext("source") or "").split("@")[0].strip()
        if not name or source.count("/") != 1:
            continue
        layer, datatype = source.split("/")
        if layer.isdigit() and datatype.isdigit():
            numbers[name] = (int(layer), int(datatype))
    missing = [name for name, _ in LAYERS if name not in numbers]
    if missing:
        raise PictureError(f"{path}: no entry for {', '.join(missing)}")
    return numbers


def layer_path(region, dbu):
    """One compound path of a merged region, holes included, in micrometres."""
    vertices, codes = [], []
    for polygon in region.each_merged():
        contours = [polygon.each_point_hull()]
        contours += [polygon.each_point_hole(hole) for hole in range(polygon.holes())]
        for contour in contours:
            points = [(point.x * dbu, point.y * dbu) for point in contour]
            vertices += points + [points[0]]
            codes += [Path.MOVETO] + [Path.LINETO] * (len(points) - 1) + [Path.CLOSEPOLY]
    return Path(vertices, codes) if vertices else None


def scale_length(span):
    """Round bar length (1, 2 or 5 times a power of ten) near a fifth of span."""
    target = span / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def draw(gds, png, numbers):
    if not os.path.isfile(gds):
        raise PictureError(f"{gds}: no such GDS, run make layout")
    layout = kdb.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        raise PictureError(f"{gds}: the top cell is empty")

    width, height = box.width(), box.height()
    inches = LONGEST_SIDE_IN / max(width, height)
    figure_width = width * inches + 1.9
    figure_height = height * inches + 0.8
    figure = plt.figure(figsize=(figure_width, figure_height), dpi=DPI)
    axes = figure.add_axes([0.1 / figure_width, 0.35 / figure_height,
                            width * inches / figure_width, height * inches / figure_height])
    axes.set_aspect("equal")
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_xticks([])
    axes.set_yticks([])

    handles = []
    for name, colour in LAYERS:
        index = layout.find_layer(*numbers[name])
        if index is None:
            continue
        path = layer_path(kdb.Region(top.begin_shapes_rec(index)), layout.dbu)
        if path is None:
            continue
        axes.add_patch(PathPatch(path, facecolor=colour, edgecolor=colour, linewidth=0.3,
                                 alpha=ALPHA))
        layer, datatype = numbers[name]
        handles.append(Patch(facecolor=colour, edgecolor=colour, alpha=ALPHA,
                             label=f"{name.split('.')[0]} ({layer}/{datatype})"))
    if not handles:
        raise PictureError(f"{gds}: none of the main layers holds a shape")

    length = scale_length(width)
    axes.add_artist(AnchoredSizeBar(axes.transData, length, f"{length:g} \u00b5m", "lower right",
                                    pad=0.4, borderpad=0.6, sep=3, size_vertical=length / 40,
                                    frameon=True))
    axes.legend(handles=handles, loc="center left", bbox_to_anchor=(1.02, 0.5), frameon=False,
                fontsize=8)
    axes.set_title(f"{top.name}, {width:.0f} x {height:.0f} \u00b5m", fontsize=10)
    note = f"generated by scripts/layout_png.py from {gds}"
    figure.text(0.1 / figure_width, 0.08 / figure_height, note, fontsize=6, color="#555555")

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, facecolor="white")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "scripts/layout_png.py")
    text.add_text("Description", note)
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    image.save(png, optimize=True, pnginfo=text)

    size = os.path.getsize(png)
    if size > SIZE_LIMIT_BYTES:
        raise PictureError(f"{png}: {size} bytes, above {SIZE_LIMIT_BYTES}")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--out-dir", default="doc/datasheet")
    parser.add_argument("--layers", default=LAYER_TABLE, help="the kit's KLayout layer table")
    args = parser.parse_args(argv)

    try:
        numbers = layer_numbers(args.layers)
        for cell in args.cells:
            gds = os.path.join(args.gds_dir, f"{cell}.gds")
            png = os.path.join(args.out_dir, f"{cell}.png")
            size = draw(gds, png, numbers)
            print(f"generated {png} from {gds} ({size} bytes)")
    except PictureError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
