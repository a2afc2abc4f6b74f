# ==============================================================================
# plot_layout.py    routed logic's cells, power grid and routes
# ==============================================================================
# Needs KLayout's Python module beside matplotlib, as python3 has here:
#   python3 flow/plot_layout.py GDS PNG [TITLE]

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402
from PIL import Image  # noqa: E402

# ------------------------------------------------------------------------------
# Layers and colours
# ------------------------------------------------------------------------------

ROUTES = {"M2": (20, "#4f7fd9"), "M3": (30, "#e0703a"), "M4": (40, "#3aa35a"), "M5": (50, "#9b59b6"),
          "M6": (60, "#c0392b")}
RAIL   = 19
GRID   = ("M5", "M6")
CELL   = "#d9d9d9"
SPARE  = "#f2f2f2"
POWER  = "#222222"

# Every grid stripe is at least this wide, and signal wires on M5 and M6 are
# 32 nm or less. The M2 rails sit inside the grid's via cells, so only the M1
# rails are drawn.
STRIPE_NM = 100
DETAIL_UM = 3.0
COLOURS   = 32


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def boxes(shapes, dbu):
    """Bounding boxes of the shapes in um, as (left, bottom, right, top)."""
    found = []
    for shape in shapes.each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            box = shape.bbox()
            found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return found


def classify(gds):
    """Die, cells, spare cells (fill, decap, tap), M1 rails, grid stripes and signal routes of the top cell, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    top, dbu = layout.top_cell(), layout.dbu
    die = top.bbox()
    width = die.width() * dbu

    cells, spares = [], []
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        if name.startswith("VIA"):
            continue
        box = instance.bbox()
        entry = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        (spares if name.startswith(("FILLER", "DECAP", "TAPCELL")) else cells).append(entry)

    layers = {}
    for name, (number, _) in ROUTES.items():
        layers[name] = boxes(top.shapes(layout.layer(number, 0)), dbu)

    rails = boxes(top.shapes(layout.layer(RAIL, 0)), dbu)
    stripes = []
    for name in GRID:
        wide = [box for box in layers[name] if min(box[2] - box[0], box[3] - box[1]) * 1000 >= STRIPE_NM]
        layers[name] = [box for box in layers[name] if box not in wide]
        stripes += wide
    die = (die.left * dbu, die.bottom * dbu, die.right * dbu, die.top * dbu)
    return die, cells, spares, rails, stripes, layers


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def polygons(entries):
    return [[(left, bottom), (right, bottom), (right, top), (left, top)] for left, bottom, right, top in entries]


def draw(axis, cells, spares, grid, layers, window, width):
    """One view; grid holds the rails only where they are wider than a pixel."""
    axis.add_collection(PolyCollection(polygons(spares), facecolors=SPARE, edgecolors="#bbbbbb", linewidths=0.2))
    axis.add_collection(PolyCollection(polygons(cells), facecolors=CELL, edgecolors="#888888", linewidths=0.3))
    for name, (_, colour) in ROUTES.items():
        axis.add_collection(PolyCollection(polygons(layers[name]), facecolors=colour, edgecolors=colour,
                                           linewidths=width))
    axis.add_collection(PolyCollection(polygons(grid), facecolors=POWER, edgecolors=POWER, linewidths=width,
                                       alpha=0.55))
    left, bottom, right, top = window
    axis.set_xlim(left, right)
    axis.set_ylim(bottom, top)
    axis.set_aspect("equal")
    axis.set_xlabel("x (µm)")


def main():
    if len(sys.argv) not in (3, 4):
        print("usage: plot_layout.py GDS PNG [TITLE]", file=sys.stderr)
        return 2
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    title = sys.argv[3] if len(sys.argv) == 4 else gds.name
    if not gds.is_file():
        print(f"plot_layout: {gds} is missing", file=sys.stderr)
        return 1
    die, cells, spares, rails, stripes, layers = classify(gds)
    if not cells or not rails or not stripes or not any(layers.values()):
        print(f"plot_layout: {gds} holds no placed cells, grid or routes", file=sys.stderr)
        return 1

    # Detail at the die's centre
    centre_x, centre_y = (die[0] + die[2]) / 2, (die[1] + die[3]) / 2
    detail = (centre_x - DETAIL_UM / 2, centre_y - DETAIL_UM / 2, centre_x + DETAIL_UM / 2, centre_y + DETAIL_UM / 2)

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 4.9), dpi=80)
    draw(whole, cells, spares, stripes, layers, die, 0.1)
    whole.add_patch(Rectangle(detail[:2], DETAIL_UM, DETAIL_UM, fill=False, edgecolor="black", linewidth=1.2))
    whole.set_ylabel("y (µm)")
    whole.set_title(f"{title}, whole block", fontsize=9)
    draw(zoom, cells, spares, stripes + rails, layers, detail, 0.3)
    zoom.set_title(f"detail, {DETAIL_UM:g} µm square at the centre", fontsize=9)

    legend = [Patch(facecolor=CELL, edgecolor="#888888", label="logic cells"),
              Patch(facecolor=SPARE, edgecolor="#bbbbbb", label="fill, decap, tap"),
              Patch(facecolor=POWER, alpha=0.55, label="power grid (M5, M6, M1 rails)")]
    legend += [Patch(facecolor=colour, label=f"{name} signal") for name, (_, colour) in ROUTES.items() if layers[name]]
    figure.legend(handles=legend, loc="lower center", ncol=4, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(png)
    plt.close(figure)
    Image.open(png).convert("P", palette=Image.ADAPTIVE, colors=COLOURS).save(png, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
