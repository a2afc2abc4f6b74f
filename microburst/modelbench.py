# ==============================================================================
# modelbench.py    model bench: characterisation, training, sampling point
# ==============================================================================

import csv
import dataclasses
import pickle
import sys
import time

import numpy as np

from . import characterise, measure, model, ngspice, plant as plants, plots, rings, stimulus, training as trainings
from .ngspice import SimulationError
from .prbs import prbs7

BAND           = 0
UI             = characterise.UI
RUN_BITS       = 64
OFFSETS_MV     = (-10.0, 0.0, 10.0)
SAMPLING_LIMIT = 1 / 3
LONGEST_CAP    = 2048
LEAD_BITS      = 16
RELEASE_UI     = 9

# The trim leaves each ring within 0.15 % of its target.
DRIFT          = 0.0015


# ------------------------------------------------------------------------------
# Stimulus of the sampling case
# ------------------------------------------------------------------------------
# A run of n bits after n bits of the other level, both ways round: ring A
# restarts on the rising edge between the runs and ring B on the falling one,
# so each order lets one ring drift for about 1.5 n UI.

def run_pattern(length):
    """Bits, and the indices of the second run of each pair, which are counted."""
    bits = [0] * LEAD_BITS + [1, 0] * 8 + prbs7(32)
    counted = []
    for first in (0, 1):
        bits += [1 - first, first] * 4 + [1 - first]
        bits += [first] * length
        counted += range(len(bits), len(bits) + length)
        bits += [1 - first] * length
    bits += [1, 0] * 8 + [0] * 8
    return bits, counted


def run_case(parameters, length, offset_mv):
    """Bits, counted bits and model run of the sampling case at one input offset."""
    bits, counted = run_pattern(length)
    hold = [(0.0, (LEAD_BITS - RELEASE_UI + stimulus.RELEASE_OFFSET) * UI)]
    neighbours = [prbs7(len(bits), seed) for seed in stimulus.NEIGHBOUR_SEEDS]
    return bits, counted, model.simulate(parameters, bits, UI, offset_mv, neighbours, hold)


def run_offsets(parameters, length, offset_mv):
    """Signed offsets of the counted bits' own sampling edges from their centres at dd, in UI, one row per run.

    Bit centres come from dd's transitions (measure.data_latency) and each bit's own
    edge from measure.own_edge_offsets, positive for a late clock. NaN marks a bit whose
    own edge does not exist, and every bit of a run whose data edges no longer match
    the stream. A length that is not a whole number of bits, at least one, an offset
    or a lane parameter that is not finite raise ValueError.
    """
    if not np.isfinite(length) or int(length) != length or length < 1:
        raise ValueError(f"a run needs a whole number of bits, at least one, got {length}")
    if not np.isfinite(offset_mv):
        raise ValueError(f"the input offset must be finite, got {offset_mv}")
    bits, counted, run = run_case(parameters, int(length), offset_mv)
    rows = np.reshape(counted, (-1, int(length)))
    try:
        bit0 = measure.data_latency(bits, UI, run.data_edges)
    except ValueError as lost:
        print(f"model bench: the data path lost the stream of {length} bits at {offset_mv:+g} mV: {lost}",
              file=sys.stderr)
        return np.full(rows.shape, np.nan)
    centres = bit0 + (rows + 0.5) * UI
    return np.array([measure.own_edge_offsets(row, run.clock_edges) for row in centres]) / UI


def sampling_error(parameters, length, offsets=OFFSETS_MV):
    """Largest distance of each counted bit's own sampling edge from its centre at dd, in UI.

    Every clock edge samples one bit. In each counted run the first bit owns the clock
    edge nearest its centre and bit j the edge j places later, so a drifting clock reads
    its whole offset however far it has moved (run_offsets). The figure is the largest
    absolute offset over the counted bits of both runs and over the offsets. A bit whose
    own edge does not exist or lies more than one UI from its centre scores 1 UI, as the
    clock is lost, and so does every bit of a run whose data edges no longer match the
    stream. No offset, and whatever run_offsets refuses (a length below one bit, an
    offset or a lane parameter that is not finite), raise ValueError.
    """
    offsets = list(offsets)
    if not offsets:
        raise ValueError("no input offset to run the sampling case at")
    worst = 0.0
    for offset in offsets:
        error = np.abs(run_offsets(parameters, length, offset))
        worst = max(worst, float(np.max(np.where(np.isnan(error) | (error > 1), 1.0, error))))
    return worst


def longest_run(parameters, cap=LONGEST_CAP):
    """Longest n for which n identical bits after n opposite bits keep the sampling point within 1/3 UI."""
    good, bad = 0, None
    length = 8
    while length <= cap:
        if sampling_error(parameters, length) <= SAMPLING_LIMIT:
            good = length
            length *= 2
        else:
            bad = length
            break
    if bad is None:
        return good
    while bad - good > 1:
        middle = (good + bad) // 2
        if sampling_error(parameters, middle) <= SAMPLING_LIMIT:
            good = middle
        else:
            bad = middle
    return good


def drifted(parameters, fast, drift=DRIFT):
    """A copy of the parameters with one ring drift fast of the band's target and the other as slow."""
    if fast not in ("a", "b"):
        raise ValueError(f"the fast ring is a or b, got {fast!r}")
    target = characterise.TARGET_HZ[BAND]
    ring_hz = {ring: target * (1 + drift if ring == fast else 1 - drift) for ring in ("a", "b")}
    return dataclasses.replace(parameters, ring_hz=ring_hz)


# ------------------------------------------------------------------------------
# Lane stimulus on the model
# ------------------------------------------------------------------------------

def lane_margin(parameters, plan=None, offset_mv=0.0):
    """Worst signed sampling margin of the model on a lane stimulus, over the rows' counted bits.

    The rows count every PRBS bit of the first burst and the second burst's from its third bit.
    The committed stimulus stands in when no plan is given.
    """
    plan = stimulus.lane_plan() if plan is None else plan
    run = model.simulate(parameters, plan.bits, plan.ui, offset_mv, plan.neighbour_bits, model.plan_hold(plan))
    first, second = plan.segments["prbs1"], plan.segments["prbs2"]
    counted = list(range(first.start, first.end)) + list(range(second.start + 2, second.end))
    bit0 = measure.data_latency(plan.bits, plan.ui, run.data_edges)
    return measure.sampling_margins(plan.bits, counted, bit0, plan.ui, run.clock_edges, run.data_edges)


# A variant on which the model loses a bit's clock edge or the stream scores this.
LOST_MARGIN_UI = -1.0
DUTY_AIM       = 0.379


def postamble_reference(parameters, plan, duty=DUTY_AIM):
    """vref at which the model's pad spends duty of the plan's first postamble above it, as the lane's vref deck."""
    time, pad = model.pad_voltage(parameters.vdd, parameters.cscale, plan.bits, plan.ui, plan.neighbour_bits,
                                  parameters.rscale)
    post = plan.segments["post1"]
    return measure.level_for_duty(time, pad, duty, post.t_start, post.t_stop)


def variant_margins(parameters, candidates, offset_mv=0.0):
    """The model's worst signed margin on each variant's lane stimulus, in UI.

    The neighbours move the received duty cycle, so each variant runs at parameters.vref
    moved by the change of the model's own postamble vref from the committed stimulus,
    as the lane's vref deck moves it.
    """
    found = []
    committed = postamble_reference(parameters, stimulus.lane_plan())
    for index, variant in enumerate(candidates):
        plan = stimulus.variant_plan(variant)
        moved = dataclasses.replace(parameters, vref=parameters.vref + postamble_reference(parameters, plan) - committed)
        try:
            found.append(lane_margin(moved, plan, offset_mv).worst_ui)
        except ValueError as lost:
            print(f"model: variant {index} scores {LOST_MARGIN_UI} UI, {lost}", file=sys.stderr)
            found.append(LOST_MARGIN_UI)
    return found


def worst_variant(parameters, candidates, offset_mv=0.0):
    """Index of the variant with the least model margin, the first one on a tie, and every variant's margin."""
    if not candidates:
        raise ValueError("no stimulus variant to search")
    found = variant_margins(parameters, candidates, offset_mv)
    return int(np.argmin(found)), found


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------

def train(plant, folder):
    """Training of the logic on the plant; a run that stops on a failure flag still gives its codes and trace."""
    found = trainings.train_to_end(plant, folder, (BAND,))
    if not found.ready:
        flags = [name for name in ("cal_fail", "trim_fail") if getattr(found, name)]
        print(f"model bench: the logic did not reach ready ({', '.join(flags)})", file=sys.stderr)
    return found


def trained_codes(training):
    """Ring codes of the band, from the code registers or, without ready, from the last trace entry."""
    if all((ring, BAND) in training.codes for ring in ("a", "b")):
        return {ring: training.codes[(ring, BAND)] for ring in ("a", "b")}
    if not training.trace:
        raise SimulationError("the training run left neither codes nor a trace")
    _, _, code_a, code_b = training.trace[-1]
    return {"a": code_a, "b": code_b}


def write_trace(training, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_us", "trim", "code_a", "code_b"])
        writer.writerows(training.trace)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(corner):
    began = time.monotonic()
    trim_high = plants.trim_table(corner)

    # Both rings are the same circuit with no mismatch in these decks, so one table serves both.
    table = rings.characterise(corner, BAND, 0)
    plant = plants.Plant(trim_high, {("a", BAND): table, ("b", BAND): table})
    training = train(plant, corner.folder / "training")
    codes = trained_codes(training)
    write_trace(training, corner.folder / "training.csv")

    target = characterise.TARGET_HZ[BAND]
    measured = {ring: rings.measure(corner, codes[ring], BAND, preset, tag=ring)
                for ring, preset in (("a", 0), ("b", 1))}
    errors = {ring: measured[ring] / target - 1 for ring in measured}
    settled = trainings.Training(trim=training.trim, codes={(ring, BAND): code for ring, code in codes.items()},
                                 ready=training.ready, cal_fail=training.cal_fail, trim_fail=training.trim_fail,
                                 cycles=training.cycles, training_us=training.training_us, trace=training.trace)
    parameters = characterise.lane_parameters(corner, plant, settled, errors, BAND)
    with open(corner.folder / "parameters.pkl", "wb") as stream:
        pickle.dump(parameters, stream)

    values = {"sampling_error_ui": sampling_error(parameters, RUN_BITS)}

    # Without ready the logic's cycle count ends at its failure, which is no training time.
    if training.ready:
        values["training_us"] = training.training_us
    else:
        print(f"model bench: no training time, the logic stopped after {training.training_us:.3g} us without ready",
              file=sys.stderr)
    values["longest_run_bits"] = longest_run(parameters)
    values["latch_window_ps"] = 1e12 * model.latch_window(parameters, UI)
    values["longest_drift_run_bits"] = min(longest_run(drifted(parameters, fast))
                                           for fast in ("a", "b"))
    try:
        margins = lane_margin(parameters)
        values["lane_margin_ui"] = margins.worst_ui
        values["lane_opening_ps"] = margins.opening_ps
        values["lane_closing_ps"] = margins.closing_ps
    except ValueError as missing:
        print(f"model bench: no margin on the lane stimulus: {missing}", file=sys.stderr)
    values.update({
        "ready":                  int(training.ready),
        "cal_fail":               int(training.cal_fail),
        "trim_fail":              int(training.trim_fail),
        "ring_a_table_error_pct": 100 * (measured["a"] / table.hz(codes["a"]) - 1),
        "ring_b_table_error_pct": 100 * (measured["b"] / table.hz(codes["b"]) - 1),
    })
    values.update(parameters.figures())
    values["bench_minutes"] = (time.monotonic() - began) / 60

    plots.plot_training(training.trace, corner.folder / f"training_{corner.name}.png",
                        f"training at {corner.name}, model bench")
    return values


def main():
    return ngspice.bench_main("model bench", run, (trainings.TrainingError,))


if __name__ == "__main__":
    sys.exit(main())
