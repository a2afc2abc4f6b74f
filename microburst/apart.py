# ==============================================================================
# apart.py    apart bench: rings trimmed onto different codes
# ==============================================================================

import sys
import time
from dataclasses import replace

import numpy as np

from . import characterise, ngspice, plant as plants, rings, training as trainings, wave
from .ngspice import SimulationError

BAND = 0

# Ring B runs this much faster than ring A at every code of the plant, so the
# logic trims ring B onto a slower code than ring A. 1 % is several fine steps
# at every corner (design review, U4).
RING_B_FAST = 0.01

RINGS = ("a", "b")


# ------------------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------------------
# The runs of each fine bit alone are left out, which are 7 of the table's 17
# runs at tt and 7 of 14 at ss. The codes here only have to be apart, not on
# the ring's best code. Against the full table the logic found the same codes
# at tt and ring A one code lower at ss, a code that both path runs share.

def ring_table(corner, band=BAND, preset=0):
    """RingTable of one ring and band with the fine field taken as linear at home."""
    return rings.characterise(corner, band, preset, fine_bits=False)


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def faster(table, fraction):
    """A copy of a RingTable whose every code runs fraction faster."""
    if not isinstance(table, rings.RingTable):
        raise ValueError(f"a ring table is needed, got {type(table).__name__}")
    if not np.isfinite(fraction) or fraction <= -1:
        raise ValueError(f"the frequency shift must be finite and above -100 %, got {fraction}")
    scale = 1 + fraction
    return replace(table, periods=table.periods / scale,
                   measured={code: hz * scale for code, hz in table.measured.items()})


def apart_codes(training, table, band=BAND):
    """Ring codes of a training on the plant with ring B fast, checked to be apart.

    Ring B must sit on a code at which the shared ring circuit (table) runs
    slower than at ring A's. A logic that did not reach ready, a missing code or
    equal codes raise SimulationError.
    """
    if not training.ready:
        flags = [name for name in ("cal_fail", "trim_fail") if getattr(training, name)]
        raise SimulationError(f"the logic did not reach ready ({', '.join(flags) or 'time-out'}) "
                              f"on the plant with ring B {100 * RING_B_FAST:g} % fast")
    missing = [ring for ring in RINGS if (ring, band) not in training.codes]
    if missing:
        raise SimulationError(f"the training left no code for ring {', '.join(missing)} in band {band}")
    codes = {ring: int(training.codes[(ring, band)]) for ring in RINGS}
    if codes["a"] == codes["b"]:
        raise SimulationError(f"the logic trimmed both rings onto code {codes['a']}, so nothing is apart")
    if table.hz(codes["b"]) >= table.hz(codes["a"]):
        raise SimulationError(f"ring B's code {codes['b']} runs no slower than ring A's {codes['a']}, "
                              f"though ring B is the fast ring")
    return codes


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def path_figures(apart, matched):
    """Skew of each path-deck run, its shift, and each ring's freeze and release, in ps.

    apart and matched are path_timing results with the rings on their own codes
    and with both on ring A's code. A run without a skew (the clock lost edges)
    or without a ring's timing raises SimulationError.
    """
    values = {}
    for label, path in (("apart", apart), ("matched", matched)):
        skew = path.get("skew")
        if skew is None or not np.isfinite(skew):
            raise SimulationError(f"the {label} path deck gives no clock-to-data skew")
        values[f"{label}_skew_ps"] = float(skew)
    values["apart_shift_ps"] = values["apart_skew_ps"] - values["matched_skew_ps"]

    for label, path in (("apart", apart), ("matched", matched)):
        for kind in ("freeze", "release"):
            for ring in RINGS:
                value = path.get(kind, {}).get(ring)
                if value is None or not np.isfinite(value):
                    raise SimulationError(f"the {label} path deck gives no {kind} of ring {ring.upper()}")
                values[f"{label}_{kind}_{ring}_ps"] = float(value)
    return values


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def path_run(corner, codes, name):
    folder = corner.folder / name
    ngspice.run(characterise.path_deck(corner, codes, characterise.UI, BAND), folder, "path")
    traces = wave.read(folder / "path.txt", characterise.PATH_PROBES)
    return characterise.path_timing(traces, corner.vdd, characterise.UI)


def run(corner):
    began = time.monotonic()
    trim_high = plants.trim_table(corner)

    # One table is run on transistors. Ring B's is the same table made 1 %
    # faster, as a ring with mismatch would be, and the logic then trims it
    # onto a slower code. The decks carry no mismatch, so on transistors ring B
    # at its own code runs about 1 % slower than ring A.
    table = ring_table(corner)
    table_done = time.monotonic()
    plant = plants.Plant(trim_high, {("a", BAND): table, ("b", BAND): faster(table, RING_B_FAST)})
    training = trainings.train_to_end(plant, corner.folder / "training", (BAND,))
    codes = apart_codes(training, table)
    training_done = time.monotonic()

    apart = path_run(corner, codes, "apart")
    matched = path_run(corner, {ring: codes["a"] for ring in RINGS}, "matched")

    values = {"code_a": codes["a"], "code_b": codes["b"]}
    values.update(path_figures(apart, matched))
    values["table_runs"] = len(table.measured)
    values["table_minutes"] = (table_done - began) / 60
    values["training_minutes"] = (training_done - table_done) / 60
    values["path_minutes"] = (time.monotonic() - training_done) / 60
    values["bench_minutes"] = (time.monotonic() - began) / 60
    return values


def main():
    return ngspice.bench_main("apart bench", run, (trainings.TrainingError,))


if __name__ == "__main__":
    sys.exit(main())
