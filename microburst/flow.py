# ==============================================================================
# flow.py    rx_logic through the stock ASAP7 OpenROAD flow
# ==============================================================================

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from .ngspice import ROOT, printed_figures

FLOW_DIR = ROOT / "flow"
CONFIG   = FLOW_DIR / "config.mk"
SDC      = FLOW_DIR / "rx_logic.sdc"
Q_DELAYS = FLOW_DIR / "q_delays.toml"
STAGE    = "asap7/rx_logic/base"

# OpenROAD runs on four threads, so that the flow ends within the lane bench's
# time at tt in a sign-off run, where eight benches run side by side.
CORES    = 4


class FlowError(RuntimeError):
    """The flow failed, or a file it should have written is missing or unreadable."""


# ------------------------------------------------------------------------------
# Lane delays
# ------------------------------------------------------------------------------

def lane_delays(text):
    """q-to-bclk delays that one lane bench log printed, as (min, max) in ps."""
    figures = printed_figures(text)
    missing = [name for name in ("q_delay_min_ps", "q_delay_max_ps") if name not in figures]
    if missing:
        raise FlowError(f"the lane log gives no {' or '.join(missing)}")
    delays = figures["q_delay_min_ps"], figures["q_delay_max_ps"]
    if not all(math.isfinite(delay) for delay in delays) or delays[0] > delays[1]:
        raise FlowError(f"the lane log gives q delays of {delays[0]} and {delays[1]} ps")
    return delays


def extreme_delays(corners):
    """The shortest and the longest delay over the corners, each with the corner that gave it."""
    if not corners:
        raise FlowError("no lane corners to take q delays from")
    shortest = min(corners, key=lambda corner: corners[corner][0])
    longest = max(corners, key=lambda corner: corners[corner][1])
    return (corners[shortest][0], shortest), (corners[longest][1], longest)


def q_delays(path=Q_DELAYS):
    """The SDC's q-to-bclk input delays as (min, max) in ps."""
    try:
        table = tomllib.loads(Path(path).read_text())
        delays = float(table["sdc"]["min_ps"]), float(table["sdc"]["max_ps"])
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as garbled:
        raise FlowError(f"{path} gives no [sdc] min_ps and max_ps: {garbled}") from None
    if not all(math.isfinite(delay) for delay in delays) or not 0 <= delays[0] <= delays[1]:
        raise FlowError(f"{path} gives q delays of {delays[0]} and {delays[1]} ps, which are not 0 <= min <= max")
    return delays


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")
    return Path(home)


def environment(delays):
    low, high = delays
    return dict(os.environ, Q_DELAY_MIN_PS=f"{low:.3f}", Q_DELAY_MAX_PS=f"{high:.3f}", OMP_NUM_THREADS=str(CORES))


def make(work, targets, delays, log):
    """One make call into the stock flow, with every output under work; the log is kept."""
    work = Path(work).resolve()
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               *targets]
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment(delays))
    except OSError as failure:
        raise FlowError(f"make {' '.join(targets)} could not start: {failure}") from None
    if done.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed (exit {done.returncode}), see {log}")


def results(work):
    return Path(work).resolve() / "results" / STAGE


def reports(work):
    return Path(work).resolve() / "reports" / STAGE


def logs(work):
    return Path(work).resolve() / "logs" / STAGE


def run(work, delays):
    """Synthesis to the final report."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    make(work, ["finish"], delays, work / "flow.log")


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "flow" / "run"
    try:
        run(work, q_delays())
    except FlowError as failure:
        print(f"flow failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
