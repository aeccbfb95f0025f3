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


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "ladder.gds"
    if gds.stem != "ladder":
        plot_block(gds, sys.argv[2])
        sys.exit(0)
    plot(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "ladder.gds",
         sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "ladder_layout.png")
