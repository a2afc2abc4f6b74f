# ==============================================================================
# plots.py    lane eye and training trace plots
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure, wave
from .lane import PROBES, UI


def save_small(figure, png, colours=32):
    """Write the figure, then cut it to a small palette so that the committed plot stays small."""
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)

    from PIL import Image
    Image.open(png).convert("P", palette=Image.ADAPTIVE, colors=colours).save(png, optimize=True)


def eye(time, data, clock, level, windows, span=2 * UI):
    """Segments of data around each recovered clock edge inside the windows, as (offsets, values)."""
    edges = measure.crossings(time, clock, level)
    keep = np.zeros(edges.shape, dtype=bool)
    for start, stop in windows:
        keep |= (edges > start + span) & (edges < stop - span)
    grid = np.linspace(-span / 2, span / 2, 161)
    traces = [np.interp(edge + grid, time, data) for edge in edges[keep]]
    if not traces:
        raise ValueError("no clock edge inside the burst windows")
    return grid, np.array(traces)


def plot_lane(folder, png, windows, vref, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    traces = wave.read(Path(folder) / "lane.txt", PROBES + ["i_vrx"])
    time = traces["b1"][0]
    level = {name: trace[1] for name, trace in traces.items()}
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3), dpi=72)

    for axis, name, threshold, title in ((axes[0], "b1", vref, "pad against vref"),
                                         (axes[1], "xlane.dd", vdd / 2, "delayed data dd")):
        grid, segments = eye(time, level[name], level["xlane.ck"], vdd / 2, windows)
        axis.plot(grid * 1e12, segments.T, color="tab:blue", alpha=0.15, linewidth=0.7)
        axis.axhline(threshold, color="tab:red", linewidth=0.8)
        axis.axvline(0, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(f"{title}, {segments.shape[0]} clock edges", fontsize=9)
        axis.set_xlabel("time from recovered clock edge (ps)")
        axis.set_ylabel("V")

    save_small(figure, png, colours=64)


def plot_training(trace, png, title):
    """Both ring codes and the offset trim code against time, from a training trace."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    entries = np.asarray(trace, dtype=float)
    if entries.ndim != 2 or entries.shape[0] < 2 or entries.shape[1] != 4:
        raise ValueError("a training trace needs at least two entries of (time_us, trim, code_a, code_b)")
    time_us, trim, code_a, code_b = entries.T
    figure, (rings, offset) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=72, sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    rings.step(time_us, code_a, where="post", color="tab:blue", label="ring A code")
    rings.step(time_us, code_b, where="post", color="tab:orange", linestyle="--", label="ring B code")
    rings.set_ylabel("ring code")
    rings.legend(fontsize=8)
    rings.set_title(title, fontsize=9)
    offset.step(time_us, trim, where="post", color="tab:green")
    offset.set_ylabel("trim code")
    offset.set_xlabel("time from reset (us)")
    save_small(figure, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye plot of a lane bench run")
    parser.add_argument("folder", help="run folder holding lane.txt")
    parser.add_argument("png")
    parser.add_argument("--vref", type=float, required=True)
    parser.add_argument("--vdd", type=float, default=0.7)
    arguments = parser.parse_args(argv)
    from .stimulus import lane_plan
    plan = lane_plan()
    segments = plan.segments
    windows = [(segments["prbs1"].t_start, segments["post1"].t_stop), (segments["prbs2"].t_start, segments["post2"].t_stop)]
    plot_lane(arguments.folder, arguments.png, windows, arguments.vref, arguments.vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
