import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

ROOT = Path(__file__).resolve().parent.parent

# LAYERS, DRAWN BOTTOM TO TOP
STYLE = [
    ((1, 0), "Activ (substrate tie)", "#3a9a3a", 0.8),
    ((128, 0), "PolyRes (rhigh body)", "#e8a0a0", 0.9),
    ((5, 0), "GatPoly (head)", "#c03030", 0.9),
    ((8, 0), "Metal1", "#3060d0", 0.55),
    ((10, 0), "Metal2", "#c040c0", 0.45),
    ((19, 0), "Via1", "#202020", 1.0),
]
PORT_TEXT = {(8, 25), (10, 25), (30, 25)}

# TRANSISTOR BLOCKS, BOTTOM TO TOP
BLOCK_STYLE = [
    ((31, 0), "NWell", "#f0e0a0", 0.6),
    ((1, 0), "Activ", "#3a9a3a", 0.7),
    ((128, 0), "PolyRes (rhigh)", "#e8a0a0", 0.9),
    ((5, 0), "GatPoly", "#c03030", 0.8),
    ((8, 0), "Metal1", "#3060d0", 0.45),
    ((10, 0), "Metal2", "#c040c0", 0.4),
    ((30, 0), "Metal3", "#e08020", 0.35),
    ((36, 0), "MIM", "#606060", 0.5),
]
LABEL_ROOM = 14.0  # um left of the array kept free for port names

# MACRO ROUTING, BOTTOM TO TOP
MACRO_STYLE = [
    ((8, 0), "Metal1", "#3060d0", 0.5),
    ((10, 0), "Metal2", "#c040c0", 0.5),
    ((30, 0), "Metal3", "#e08020", 0.5),
    ((50, 0), "Metal4", "#20a0a0", 0.6),
    ((126, 0), "TopMetal1", "#808000", 0.5),
    ((134, 0), "TopMetal2", "#606060", 0.5),
]
LEAF_COLOUR = {"ladder": "#f4e0e0", "bitswitch": "#e0f0e0", "buffer": "#e0e8f8", "bias": "#f8f0d0"}


def draw_layers(axes, cell, style=STYLE):
    for layer, _, colour, alpha in style:
        polygons = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_aspect("equal")


def body_span(cell):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (128, 0)]
    return min(box[0][1] for box in boxes), max(box[1][1] for box in boxes)


def plot(gds, png):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    (left, bottom), (right, top) = cell.bounding_box()
    body_low, body_high = body_span(cell)

    figure = plt.figure(figsize=(12, 5.4))
    grid = figure.add_gridspec(2, 2, width_ratios=[1, 12], hspace=0.3, wspace=0.08, left=0.05, right=0.99,
                               top=0.9, bottom=0.12)

    # WHOLE ARRAY
    whole = figure.add_subplot(grid[:, 0])
    draw_layers(whole, cell)
    whole.set_xlim(left - 2, right + 2)
    whole.set_ylim(bottom - 2, top + 2)
    whole.set_xticks([])
    whole.set_ylabel("um")
    whole.set_title("array", fontsize=9)

    # ENDS OF THE ARRAY, WITH PORT LABELS
    for row, (name, low, high) in enumerate((("top end", body_high - 4, top + 1),
                                             ("bottom end", bottom - 1, body_low + 4))):
        axes = figure.add_subplot(grid[row, 1])
        draw_layers(axes, cell)
        axes.set_xlim(left - LABEL_ROOM, right + 1)
        axes.set_ylim(low, high)
        axes.set_title(name, fontsize=9)
        axes.tick_params(labelsize=7)

        # Port tracks lie 0.9 um apart, so their labels alternate between two columns.
        ports = sorted((label for label in cell.labels
                        if (label.layer, label.texttype) in PORT_TEXT and low < label.origin[1] < high),
                       key=lambda label: label.origin[1])
        for k, label in enumerate(ports):
            axes.annotate(label.text, label.origin, xytext=(-4 - 22 * (k % 2), 0), textcoords="offset points",
                          ha="right", va="center", fontsize=5.5,
                          arrowprops={"arrowstyle": "-", "linewidth": 0.3, "color": "grey"})
    whole.axhspan(body_high - 4, top + 1, color="orange", alpha=0.3)
    whole.axhspan(bottom - 1, body_low + 4, color="orange", alpha=0.3)

    handles = [Patch(facecolor=colour, alpha=alpha, label=name) for _, name, colour, alpha in STYLE]
    figure.legend(handles=handles, loc="lower center", ncol=len(STYLE), fontsize=7, frameon=False)
    figure.suptitle("ginra R-2R ladder, 25 rhigh units and 2 dummies (w=4.7u l=1329u)", fontsize=10)

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)
    plt.close(figure)


def plot_block(gds, png):
    """One transistor block whole, with its port and net labels."""
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    (left, bottom), (right, top) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(7, 7 * min(1.6, max(0.5, (top - bottom) / (right - left)))))
    draw_layers(axes, cell, BLOCK_STYLE)
    axes.set_xlim(left - 1, right + 1)
    axes.set_ylim(bottom - 1, top + 1)
    axes.set_xlabel("um")
    for label in cell.labels:
        if (label.layer, label.texttype) in PORT_TEXT:
            axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.7, "linewidth": 0})
    handles = [Patch(facecolor=colour, alpha=alpha, label=name) for _, name, colour, alpha in BLOCK_STYLE]
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=4, fontsize=7, frameon=False)
    axes.set_title(f"ginra {cell.name}, {right - left:.1f} by {top - bottom:.1f} um", fontsize=10)
    figure.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)
    plt.close(figure)


def plot_macro(gds, png):
    """The macro whole with its leaves as outlines, and both ends of the ladder with every metal."""
    library = gdstk.read_gds(str(gds))
    (cell,) = library.top_level()
    (left, bottom), (right, top) = cell.bounding_box()
    own = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) in dict.fromkeys(
        layer for layer, *_ in MACRO_STYLE)]
    flat = cell.get_polygons(include_paths=False)
    ladder = next(reference for reference in cell.references if reference.cell.name == "ladder")
    (_, ladder_bottom), (_, ladder_top) = ladder.bounding_box()

    figure = plt.figure(figsize=(9, 6.4))
    grid = figure.add_gridspec(2, 2, width_ratios=[1, 5], hspace=0.25, wspace=0.08, left=0.06, right=0.99,
                               top=0.92, bottom=0.1)

    def outlines(axes):
        for reference in cell.references:
            (x0, y0), (x1, y1) = reference.bounding_box()
            axes.add_patch(plt.Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=LEAF_COLOUR[reference.cell.name],
                                         edgecolor="grey", linewidth=0.3))

    # WHOLE MACRO
    whole = figure.add_subplot(grid[:, 0])
    outlines(whole)
    draw_layers(whole, gdstk.Cell("own").add(*own), MACRO_STYLE)
    whole.set_xlim(left, right)
    whole.set_ylim(bottom, top)
    whole.set_xticks([0, 100])
    whole.set_ylabel("um")
    whole.set_title("whole", fontsize=9)

    # ENDS OF THE LADDER
    windows = (("top row, top leg tracks and top code lines", ladder_top - 12, top),
               ("bottom row, buffer's pins and bottom leg tracks", 118, ladder_bottom + 12))
    for row, (name, low, high) in enumerate(windows):
        axes = figure.add_subplot(grid[row, 1])
        outlines(axes)
        inside = [polygon for polygon in flat if polygon.bounding_box()[1][1] > low and polygon.bounding_box()[0][1] < high]
        draw_layers(axes, gdstk.Cell("end").add(*inside), MACRO_STYLE)
        axes.set_xlim(left, right)
        axes.set_ylim(low, high)
        axes.set_title(name, fontsize=9)
        axes.tick_params(labelsize=7)
        whole.axhspan(low, high, color="orange", alpha=0.4)

    handles = [Patch(facecolor=colour, alpha=alpha, label=name) for _, name, colour, alpha in MACRO_STYLE]
    handles += [Patch(facecolor=colour, edgecolor="grey", label=name) for name, colour in LEAF_COLOUR.items()]
    figure.legend(handles=handles, loc="lower center", ncol=5, fontsize=7, frameon=False)
    figure.suptitle(f"ginra macro as drawn by layout/ginra.py (make plots), {right - left:.1f} by {top - bottom:.1f} um",
                    fontsize=10)
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "ladder.gds"
    if gds.stem == "ginra":
        plot_macro(gds, sys.argv[2])
        sys.exit(0)
    if gds.stem != "ladder":
        plot_block(gds, sys.argv[2])
        sys.exit(0)
    plot(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "ladder.gds",
         sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "ladder_layout.png")
