# ==============================================================================
# edgebench.py    edge cells and clock-to-data skew on trained codes
# ==============================================================================

import math
import os
import re
import sys

from . import characterise, ngspice, plant, ringbench, rings, wave
from .decks import deck_head
from .ngspice import ROOT, SimulationError
from .training import TrainingError

DECK    = ROOT / "benches" / "edge.sp"
BANDS   = (0, 1)
PRESETS = ringbench.PRESETS

# Codes at which c9 or c10 changes, where a DAC on the upper coarse bits alone
# would jump by four coarse units
BOUNDARIES = (512, 1024, 1536)

# Ring periods over which the edge deck takes its quarter period. Band 1 runs at
# half the frequency in the same 8 ns deck, so it takes half as many.
PERIODS = {0: 16, 1: 8}
FIRST_RISE = 4

# Replica figures of the edge deck that band 1 must give as well
REPLICA_FIGURES = ("quarter_ps", "replica_a_ps", "replica_b_ps", "replica_a_error_pct", "replica_b_error_pct")

# Band 1's edge deck and the skew path decks give figures that no row holds, so
# they run only with EDGE_FULL=1 (make edge-full), outside the sign-off run.
FULL_VARIABLE = "EDGE_FULL"

ECHO = re.compile(r'^echo\s+"(\w+)\s*=\s*\$&(\w+)"', re.MULTILINE)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def boundary_codes(code):
    """The codes either side of the c9 or c10 boundary nearest to code, lower first."""
    if not 0 <= code <= rings.TOP_CODE:
        raise ValueError(f"ring code {code} is outside 0..{rings.TOP_CODE}")
    nearest = min(BOUNDARIES, key=lambda boundary: (abs(code - boundary + 0.5), boundary))
    return nearest - 1, nearest


# ------------------------------------------------------------------------------
# Edge deck
# ------------------------------------------------------------------------------

def edge_deck(template, corner, code, band):
    """The edge testbench on one code and band, behind the corner's header and netlist."""
    if not 0 <= code <= rings.TOP_CODE:
        raise ValueError(f"ring code {code} is outside 0..{rings.TOP_CODE}")
    if band not in PERIODS:
        raise ValueError(f"band must be 0 or 1, got {band}")
    fields = {"@code@": str(code), "@band@": str(band), "@last@": str(FIRST_RISE + PERIODS[band]),
              "@quarters@": str(4 * PERIODS[band])}
    body = []
    for line in template.splitlines()[1:]:
        if line.lower().startswith(".include"):
            continue
        body.append(line)
    text = "\n".join(body) + "\n"
    for marker, value in fields.items():
        if text.count(marker) != 1:
            raise ValueError(f"the edge deck holds {marker} {text.count(marker)} times, not once")
        text = text.replace(marker, value)
    return deck_head(corner, f"rstgen, hctl and ddel on code {code}, band {band}") + text


def echoed(template):
    """Names of the figures that the edge deck prints, in order."""
    names = [name for name, _ in ECHO.findall(template)]
    if not names:
        raise ValueError("the edge deck prints no figures")
    return names


def banded(name, band):
    """A figure's name with its band ahead of the unit: quarter_ps in band 1 is quarter_1_ps."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{band}_{unit}"


def run_edge(corner, template, code, band, wanted):
    text = ngspice.run(edge_deck(template, corner, code, band), corner.folder / f"edge_{band}", "edge")
    return ngspice.measures(text, wanted)


def worse(*values):
    """The value of largest magnitude, with its sign."""
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"no worst of {values}")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Clock-to-data skew
# ------------------------------------------------------------------------------

def skew(corner, code_a, code_b, band, ui, tag):
    """Mean offset of the recovered clock from the bit centres of dd in the path deck, in ps."""
    folder = corner.folder / f"path_{tag}"
    ngspice.run(characterise.path_deck(corner, {"a": code_a, "b": code_b}, ui, band), folder, "path")
    traces = wave.read(folder / "path.txt", characterise.PATH_PROBES)
    found = characterise.path_timing(traces, corner.vdd, ui)
    if found["skew"] is None:
        raise SimulationError(f"the path deck at code {code_a}, band {band} gives no clock-to-data skew")
    return found["skew"], found


def shifts(reference, others):
    """Each skew less the reference, and the largest of them with its sign."""
    if not others:
        raise ValueError("no skew to set against the reference")
    moved = {name: value - reference for name, value in others.items()}
    return moved, worse(*moved.values())


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def full_run():
    """Whether the environment asks for band 1 and the skew decks as well."""
    value = os.environ.get(FULL_VARIABLE, "0")
    if value not in ("0", "1"):
        raise ValueError(f"{FULL_VARIABLE} must be 0 or 1, got {value!r}")
    return value == "1"


def train(corner, bands=BANDS):
    """Ring tables of the bands and the logic's codes, as the ring bench trains."""
    tables = {band: rings.characterise(corner, band, PRESETS["a"]) for band in bands}
    trim_high = plant.trim_table(corner)
    ring_plant = plant.Plant(trim_high, {(ring, band): tables[band] for ring in PRESETS for band in bands})
    if tuple(bands) == BANDS:
        result, codes = ringbench.train_bands(ring_plant, corner.folder / "training")
    else:
        result = ringbench.train(ring_plant, corner.folder / "training", bands=tuple(bands))
        codes = ringbench.trained_codes(result)
    missing = [(ring, band) for band in bands for ring in PRESETS if (ring, band) not in codes]
    if not result.ready or missing:
        raise TrainingError(f"the logic left no trained code for {missing or 'its rings'}"
                            f" (trim_fail {int(result.trim_fail)}, cal_fail {int(result.cal_fail)})")
    return tables, codes


def run_bench(corner, full=None):
    full = full_run() if full is None else full
    bands = BANDS if full else (0,)
    template = DECK.read_text()
    names = echoed(template)
    tables, codes = train(corner, bands)
    values = {f"code_{ring}_{band}": codes[(ring, band)] for band in bands for ring in PRESETS}

    # Edge deck in each band on ring A's code. The rows read band 0's replica
    # errors, the band of the lane, and band 1's are printed beside them.
    figures = {band: run_edge(corner, template, codes[("a", band)], band, names if band == 0 else REPLICA_FIGURES)
               for band in bands}
    values.update(figures[0])
    for band in bands:
        for name in REPLICA_FIGURES:
            values[banded(name, band)] = figures[band][name]
    if not full:
        return values

    # Skew on the trained codes of each band
    ui = {band: 1 / (2 * rings.TARGET_HZ[band]) for band in BANDS}
    reference, path = skew(corner, codes[("a", 0)], codes[("b", 0)], 0, ui[0], "band0")
    values.update(skew_0_ps=reference, ddel_rise_0_ps=path["ddel_rise"], ddel_fall_0_ps=path["ddel_fall"])
    others = {}
    others["skew_1"], _ = skew(corner, codes[("a", 1)], codes[("b", 1)], 1, ui[1], "band1")

    # Skew either side of the nearest coarse boundary, each at the bit rate its
    # own ring period gives, as a lane trimmed to that code would run
    below, above = boundary_codes(codes[("a", 0)])
    for side, code in (("below", below), ("above", above)):
        hz = rings.measure(corner, code, 0, PRESETS["a"], tag=f"_{side}", expected_hz=tables[0].hz(code))
        values[f"code_{side}"] = code
        values[f"ring_{side}_ghz"] = hz / 1e9
        others[f"skew_{side}"], _ = skew(corner, code, code, 0, 1 / (2 * hz), side)
    moved, worst = shifts(reference, others)
    for name, value in others.items():
        values[f"{name}_ps"] = value
        values[f"{name}_shift_ps"] = moved[name]
    values["skew_shift_ps"] = worst
    return values


def main():
    return ngspice.bench_main("edge bench", run_bench, (TrainingError,))


if __name__ == "__main__":
    sys.exit(main())
