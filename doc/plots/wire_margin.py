# ==============================================================================
# wire_margin.py    plot generator: lane margin against wscale
# ==============================================================================

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Run as a plain script from the project root, so the package is put on the path
sys.path.insert(0, str(HERE.parent.parent))

from microburst.plots import save_small  # noqa: E402
from microburst.wires import read_points  # noqa: E402

STYLE = {"tt": ("tab:blue", "o"), "ss": ("tab:orange", "s"), "ff": ("tab:green", "^")}

# label offsets in points, so that the three corners at wscale 1 stay apart
LABEL = {"tt": ((8, 4), "left"), "ss": ((-8, -14), "right"), "ff": ((-8, 6), "right")}


def plot(points, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=72)
    for corner, (colour, marker) in STYLE.items():
        own = sorted((point for point in points if point["corner"] == corner), key=lambda point: point["wscale"])
        if not own:
            continue
        scales = [point["wscale"] for point in own]
        margins = [point["sampling_margin_ui"] for point in own]
        axis.plot(scales, margins, color=colour, marker=marker, linestyle="-" if len(own) > 1 else "none",
                  label=corner)
        offset, align = LABEL[corner]
        for point in own:
            axis.annotate(f"{point['opening_ps']:.1f} / {point['closing_ps']:.1f} ps",
                          (point["wscale"], point["sampling_margin_ui"]), textcoords="offset points",
                          xytext=offset, ha=align, fontsize=7, color=colour)

    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlim(0.4, 2.6)
    lowest = min(point["sampling_margin_ui"] for point in points)
    axis.set_ylim(min(0.0, lowest - 0.06), 0.3)
    axis.set_xticks([1, 2])
    axis.set_xlabel("wire load scale (wscale)")
    axis.set_ylabel("signed sampling margin (UI)")
    axis.set_title("lane bench, schematic (opening / closing)", fontsize=9)
    axis.legend(fontsize=8, loc="lower left")
    save_small(figure, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane sampling margin against wscale")
    parser.add_argument("data", nargs="?", default=str(HERE / "wire_margin.csv"))
    parser.add_argument("png", nargs="?", default=str(HERE / "wire_margin.png"))
    arguments = parser.parse_args(argv)
    try:
        points = read_points(arguments.data)
    except (OSError, ValueError) as failure:
        print(f"wire_margin: {failure}", file=sys.stderr)
        return 1
    plot(points, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
