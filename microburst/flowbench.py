# ==============================================================================
# flowbench.py    routed logic's violations and corner slacks
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import flow
from .flow import FlowError

CORNERS    = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
STAGES     = {"1": "synthesis", "2": "floorplan", "3": "place", "4": "cts", "5": "route", "6": "finish"}
JUDGE      = flow.FLOW_DIR / "slack.tcl"
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "s": 1e9}

UNIT       = re.compile(r"^\s*time\s+1(fs|ps|ns|s)\s*$", re.MULTILINE)
SLACK      = re.compile(r"^\s*worst slack (max|min)\s+(\S+)\s*$", re.MULTILINE)
VIOLATION  = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA    = re.compile(r"Found (\d+) net violations")
LIB_LINE   = re.compile(r"^(\w+): (.*)$", re.MULTILINE)
ELAPSED    = re.compile(r"^Elapsed time: (\S+?)\[h:\]min:sec\.", re.MULTILINE)
CLOCK      = re.compile(r"^(?:(\d+):)?(\d+):(\d+(?:\.\d*)?)$")


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def worst_slacks_ns(text):
    """Worst setup (max) and hold (min) slack of a judge log, in ns."""
    unit = UNIT.search(text)
    if unit is None:
        raise FlowError("the timing log gives no time unit")
    found = {}
    for kind, value in SLACK.findall(text):
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"the worst {kind} slack reads {value!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"the worst {kind} slack is {value}, so no path of that kind is timed")
        if kind in found:
            raise FlowError(f"the timing log gives the worst {kind} slack twice")
        found[kind] = slack * TIME_UNITS[unit[1]]
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError(f"the timing log gives no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


def route_violations(text):
    """Violations left by the detailed router in its DRC report (an empty report is clean)."""
    return len(VIOLATION.findall(text))


def antenna_violations(text):
    found = ANTENNA.findall(text)
    if not found:
        raise FlowError("the antenna check gives no count of net violations")
    return int(found[-1])


def elapsed_seconds(text):
    """Wall time of one flow step, from the line that the flow's time command ends its log with."""
    found = ELAPSED.findall(text)
    if not found:
        raise FlowError("the step's log gives no elapsed time")
    if len(found) > 1:
        raise FlowError("the step's log gives its elapsed time twice")
    clock = CLOCK.match(found[0])
    if clock is None:
        raise FlowError(f"the elapsed time reads {found[0]!r}")
    hours, minutes, seconds = clock.groups()
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)


def stage_minutes(folder):
    """Wall time of each stage of the flow in minutes, summed over the logs of its steps."""
    folder = Path(folder)
    minutes = {stage: None for stage in STAGES.values()}
    for log in sorted(folder.glob("*.log")):
        stage = STAGES.get(log.name[0])
        if stage is None:
            raise FlowError(f"the flow's log {log.name} belongs to no stage")
        try:
            seconds = elapsed_seconds(log.read_text(errors="replace"))
        except FlowError as failure:
            raise FlowError(f"{log.name}: {failure}") from None
        minutes[stage] = (minutes[stage] or 0) + seconds / 60
    missing = [stage for stage, value in minutes.items() if value is None]
    if missing:
        raise FlowError(f"the flow left no log of {', '.join(missing)} in {folder}")
    return minutes


def library_lists(text):
    """The printed make variables of a print- target, as lists of words."""
    return {name: value.split() for name, value in LIB_LINE.findall(text)}


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corner_libraries(work, delays):
    log = Path(work) / "libraries.log"
    flow.make(work, [f"print-{name}" for name in CORNERS.values()], delays, log)
    printed = library_lists(read(log, "the printed Liberty lists"))
    libraries = {}
    for corner, name in CORNERS.items():
        files = printed.get(name, [])
        if not files or not all(Path(file).is_file() for file in files):
            raise FlowError(f"the flow names no readable Liberty files in {name}")
        libraries[corner] = files
    return libraries


def judge(work, corner, libraries, delays):
    """Worst setup and hold slack at one corner, on the final database and its extraction."""
    results = flow.results(work)
    log = Path(work) / f"slack_{corner}.log"
    environment = dict(flow.environment(delays), JUDGE_LIBS=" ".join(libraries),
                       JUDGE_ODB=str(results / "6_final.odb"), JUDGE_SPEF=str(results / "6_final.spef"),
                       JUDGE_SDC=str(flow.SDC))
    for name in ("JUDGE_ODB", "JUDGE_SPEF"):
        read(environment[name], f"the flow's {Path(environment[name]).suffix} file")
    try:
        with open(log, "w") as output:
            done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(JUDGE)], stdout=output,
                                  stderr=subprocess.STDOUT, env=environment)
    except OSError as failure:
        raise FlowError(f"the {corner} corner's timing run could not start: {failure}") from None
    if done.returncode != 0:
        raise FlowError(f"the {corner} corner's timing run failed (exit {done.returncode}), see {log}")
    return worst_slacks_ns(read(log, f"the {corner} corner's timing log"))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def figures(work, delays):
    reports = flow.reports(work)
    route = route_violations(read(reports / "5_route_drc.rpt", "the detailed router's DRC report"))
    antenna = antenna_violations(read(flow.logs(work) / "5_2_route.log", "the detailed router's log"))
    values = {"violations": route + antenna, "route_violations": route, "antenna_violations": antenna}
    for stage, minutes in stage_minutes(flow.logs(work)).items():
        values[f"{stage}_min"] = minutes

    libraries = corner_libraries(work, delays)
    for corner in CORNERS:
        setup, hold = judge(work, corner, libraries[corner], delays)
        values[f"slack_{corner}_ns"] = min(setup, hold)
        values[f"setup_{corner}_ns"] = setup
        values[f"hold_{corner}_ns"] = hold
    return values


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return (Path(folder) if folder else flow.ROOT / "build" / "flow" / "bench") / "orfs"


def main():
    started = time.monotonic()
    work = work_folder()
    try:
        delays = flow.q_delays()
        shutil.rmtree(work, ignore_errors=True)
        flow.run(work, delays)
        values = figures(work, delays)
    except FlowError as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        return 1
    values["q_delay_min_ps"], values["q_delay_max_ps"] = delays
    values["wall_min"] = (time.monotonic() - started) / 60
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
