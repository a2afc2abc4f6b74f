# ==============================================================================
# flow.py    rx_logic through the stock ASAP7 OpenROAD flow
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from collections import Counter, namedtuple
from pathlib import Path

from .ngspice import ROOT, printed_figures

FLOW_DIR = ROOT / "flow"
CONFIG   = FLOW_DIR / "config.mk"
SDC      = FLOW_DIR / "rx_logic.sdc"
Q_DELAYS = FLOW_DIR / "q_delays.toml"
STAGE    = "asap7/rx_logic/base"
DECK     = Path("platforms") / "asap7" / "drc" / "asap7.lydrc"
THREADS  = "threads(8)"
BLANK    = "(blank)"
SETTING  = re.compile(r"^[A-Z][A-Z0-9_]*=")

# OpenROAD runs on four threads, so that the flow ends within the lane bench's
# time at tt in a sign-off run, where eight benches run side by side.
CORES    = 4


RuleCount = namedtuple("RuleCount", "markers in_cells description")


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


def make(work, targets, delays, log, settings=()):
    """One make call into the stock flow, with every output under work; the log is kept.

    settings are NAME=VALUE words that override the design's own, for trial runs by hand.
    """
    work = Path(work).resolve()
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               *settings, *targets]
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


def run(work, delays, settings=()):
    """Synthesis to the final report."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    make(work, ["finish"], delays, work / "flow.log", settings)


# ------------------------------------------------------------------------------
# KLayout DRC
# ------------------------------------------------------------------------------

def drc_counts(text):
    """Markers of a KLayout report database by rule, most first, as RuleCount.

    A rule whose name is blank in the deck is listed as (blank) and keeps its
    description. Markers found inside a library cell, not in the top cell, are
    counted once for the cell, not once for each instance.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as garbled:
        raise FlowError(f"the KLayout DRC report is not XML: {garbled}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowError("the KLayout DRC report holds no category or item list")
    top = (root.findtext("top-cell") or "").strip()
    if not top:
        raise FlowError("the KLayout DRC report names no top cell")

    # Two rules of the ASAP7 deck lack the comma between name and description,
    # so KLayout names them by both joined, and their label is cut at the colon
    descriptions, labels = {}, {}
    for category in root.findall("categories/category"):
        name = category.findtext("name")
        if name is None:
            raise FlowError("a category of the KLayout DRC report has no name")
        name, description = name.strip(), (category.findtext("description") or "").strip()
        labels[name] = name.split(" : ")[0] if not description and " : " in name else name
        descriptions[name] = description or name

    markers, in_cells = Counter(), Counter()
    for item in root.findall("items/item"):
        quoted, cell = item.findtext("category"), item.findtext("cell")
        if quoted is None or cell is None:
            raise FlowError("an item of the KLayout DRC report has no category or cell")
        name = quoted.strip().strip("'").strip()
        if name not in descriptions:
            raise FlowError(f"an item of the KLayout DRC report names the unknown category {quoted!r}")
        markers[name] += 1
        in_cells[name] += cell.strip() != top
    ranked = sorted(markers.items(), key=lambda pair: (-pair[1], pair[0]))
    return {(labels[name] or BLANK): RuleCount(count, in_cells[name], descriptions[name]) for name, count in ranked}


def drc_table(counts, gds, minutes, peak_gb):
    lines = [f"KLayout DRC of {gds}", f"deck {flow_home() / DECK}, one thread",
             f"wall time {minutes:.1f} min, peak memory {peak_gb:.1f} GB", "",
             f"{'Rule':<24}{'Markers':>8}{'In cells':>10}  Description"]
    lines += [f"{name:<24}{rule.markers:>8}{rule.in_cells:>10}  {rule.description}" for name, rule in counts.items()]
    lines.append(f"{'Total':<24}{sum(rule.markers for rule in counts.values()):>8}"
                 f"{sum(rule.in_cells for rule in counts.values()):>10}")
    return "\n".join(lines) + "\n"


def single_thread_deck(folder):
    """A run-time copy of the flow's deck on one thread; the deck itself asks for eight."""
    text = (flow_home() / DECK).read_text()
    if text.count(THREADS) != 1:
        raise FlowError(f"the flow's DRC deck does not set {THREADS} exactly once")
    deck = Path(folder) / "asap7_one_thread.lydrc"
    deck.write_text(text.replace(THREADS, "threads(1)"))
    return deck


def drc(gds, folder):
    """KLayout's DRC of one GDS with the flow's own deck; writes and returns the count by rule."""
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise FlowError(f"the GDS is missing: {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "drc.lyrdb"
    report.unlink(missing_ok=True)
    deck = single_thread_deck(folder)

    command = ["klayout", "-b", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}", "-r", str(deck)]
    started = time.monotonic()
    try:
        with open(folder / "drc.log", "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as failure:
        raise FlowError(f"KLayout could not start: {failure}") from None
    minutes = (time.monotonic() - started) / 60
    if done.returncode != 0:
        raise FlowError(f"KLayout's DRC failed (exit {done.returncode}), see {folder / 'drc.log'}")
    if not report.is_file():
        raise FlowError(f"KLayout's DRC wrote no report, see {folder / 'drc.log'}")

    peak_gb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 2**20
    table = drc_table(drc_counts(report.read_text(errors="replace")), gds, minutes, peak_gb)
    (folder / "drc_rules.txt").write_text(table)
    return table


def main():
    arguments = sys.argv[1:]
    try:
        if arguments[:1] == ["drc"]:
            if len(arguments) != 3:
                print("usage: python3 -m microburst.flow drc GDS FOLDER", file=sys.stderr)
                return 2
            print(drc(arguments[1], arguments[2]), end="")
        else:
            work = Path(arguments[0]) if arguments else ROOT / "build" / "flow" / "run"
            settings = arguments[1:]
            if not all(SETTING.match(word) for word in settings):
                print("usage: python3 -m microburst.flow [FOLDER [NAME=VALUE ...]]", file=sys.stderr)
                return 2
            run(work, q_delays(), settings)
    except FlowError as failure:
        print(f"flow failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
