# ==============================================================================
# ngspice.py    batch ngspice runs for the lane benches
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"unable to open|no such command|could not find|unknown (subckt|parameter|model)",
    re.IGNORECASE | re.MULTILINE,
)
MEASURE_FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|measure\s+(\w+).*failed", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.MULTILINE)


class SimulationError(RuntimeError):
    """ngspice failed, or a result the bench needs is missing."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    params: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        try:
            folder = Path(environment["SIGNOFF_DIR"])
            corner = cls(
                name=environment["SIGNOFF_CORNER"],
                vdd=float(environment["SIGNOFF_VDD"]),
                temp=float(environment["SIGNOFF_TEMP"]),
                header=Path(environment["SIGNOFF_HEADER"]),
                netlist=Path(environment["SIGNOFF_NETLIST"]),
                folder=folder,
            )
        except KeyError as missing:
            raise SimulationError(f"the bench runs under signoff, and {missing.args[0]} is not set") from None
        except ValueError as garbled:
            raise SimulationError(f"a corner setting is not a number: {garbled}") from None
        for name in ("rscale", "cscale", "wscale"):
            corner.params[name] = float(environment.get(f"SIGNOFF_{name.upper()}", "1"))
        return corner


def composites():
    """The hand-written SPICE above the leaf cells, in the order they are used."""
    names = ["gro", "hdel", "esplit", "dchain", "rstgen", "ddel", "dmx14", "rx_lane", "channel"]
    return [ROOT / "spice" / f"{name}.sp" for name in names]


def environment():
    """The environment of an ngspice run: one thread, because a bench under signoff run has one core."""
    return dict(os.environ, OMP_NUM_THREADS="1")


def run(deck_text, folder, name):
    """Write the deck, run ngspice in batch mode on one thread and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=environment())
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        line = FAILURE.search(text)
        raise SimulationError(f"ngspice failed on {deck}: {line.group(0).strip() if line else f'exit {done.returncode}'}")
    return text


def measures(text, wanted):
    """The named .meas results of a log; a missing or failed one raises."""
    failed = {(match[1] or match[2]).lower() for match in MEASURE_FAILED.finditer(text)}
    values = {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}
    found = {}
    for name in wanted:
        key = name.lower()
        if key in failed or key not in values:
            raise SimulationError(f"the measure {name} found nothing")
        found[name] = values[key]
    return found


def printed_figures(text):
    """Every "name = number" line of a bench log; a name printed twice with two values raises."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            continue
        if name in found and found[name] != number:
            raise ValueError(f"{name} is printed twice, as {found[name]:g} and {number:g}")
        found[name] = number
    return found


def bench_main(name, run, failures):
    """A command bench's entry: run at the signoff corner, print each figure, exit 1 on any of failures."""
    try:
        values = run(Corner.from_environment())
    except (SimulationError, ValueError, *failures) as failure:
        print(f"{name} failed: {failure}", file=sys.stderr)
        return 1
    for figure, value in values.items():
        if math.isfinite(value):
            print(f"{figure} = {value:.6g}")
        else:
            print(f"{name}: {figure} is not defined at this corner", file=sys.stderr)
    return 0
