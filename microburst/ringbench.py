# ==============================================================================
# ringbench.py    ring trim on the logic's codes, both bands
# ==============================================================================

import argparse
import dataclasses
import pickle
import sys

from . import modelbench, ngspice, plant, rings, training
from .training import TrainingError

BANDS   = (0, 1)
PRESETS = {"a": 0, "b": 1}

# Neighbours on either side of a trimmed code that are run for the fine step
NEIGHBOURS = 1

# Temperature step after training, inside the specification's 0 to 105 C
STEP_C     = 5
TEMP_RANGE = (0.0, 105.0)

# Search for the common ring error that the model's sampling case holds
HELD_SCAN_PCT   = 0.05
HELD_SCAN_STEPS = 40
HELD_BISECTIONS = 12


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------

def train(ring_plant, folder, bands=BANDS):
    """Training of the logic; a trim or calibration that fails is returned, not raised."""
    return training.train_to_end(ring_plant, folder, bands=bands)


def trained_codes(result):
    """Codes of each ring and band; a failed trim gives the codes left on the logic's outputs, taken as band 0."""
    if result.ready:
        return dict(result.codes)
    if not result.trace:
        raise TrainingError("the logic failed its trim and left no trace of codes")
    _, _, code_a, code_b = result.trace[-1]
    return {("a", 0): code_a, ("b", 0): code_b}


def train_bands(ring_plant, folder):
    """Training in both bands, and the codes of each band that the logic reached."""
    result = train(ring_plant, folder)
    if result.ready:
        return result, trained_codes(result)

    # A failure in band 1 comes after band 0 was trained, so band 0 is trained
    # alone to tell which band failed.
    alone = train(ring_plant, folder / "band0", bands=(0,))
    if not alone.ready:
        return alone, trained_codes(alone)
    _, _, code_a, code_b = result.trace[-1]
    return result, {**alone.codes, ("a", 1): code_a, ("b", 1): code_b}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def error_pct(hz, band):
    return 100 * (hz / rings.TARGET_HZ[band] - 1)


def worst_error_pct(errors):
    if not errors:
        raise ValueError("no ring error to take the worst of")
    return max(abs(error) for error in errors)


def range_margin_pct(fastest, slowest, band):
    """Range left beyond the target either way, in % of the target."""
    target = rings.TARGET_HZ[band]
    return 100 * min(fastest / target - 1, 1 - slowest / target)


def largest_step_pct(frequencies):
    """Largest frequency step between neighbouring codes, in %, with codes given as {code: hz}."""
    codes = sorted(frequencies)
    steps = [abs(frequencies[upper] / frequencies[lower] - 1) for lower, upper in zip(codes, codes[1:]) if upper == lower + 1]
    if not steps:
        raise ValueError("no two neighbouring codes to take a step from")
    return 100 * max(steps)


def step_temperature(temp, step=STEP_C, limits=TEMP_RANGE):
    """The corner's temperature less step, or plus step where less would leave the range."""
    low, high = limits
    if not low <= temp <= high:
        raise ValueError(f"the corner's {temp:g} C lies outside {low:g} to {high:g} C")
    for stepped in (temp - step, temp + step):
        if low <= stepped <= high:
            return stepped
    raise ValueError(f"a step of {step:g} C from {temp:g} C leaves {low:g} to {high:g} C either way")


def drift_pct_per_c(hz, temp, stepped_hz, stepped_temp):
    """Frequency change per degree C from the corner's temperature to the stepped one, in %."""
    if stepped_temp == temp:
        raise ValueError("the stepped temperature equals the corner's")
    return 100 * (stepped_hz / hz - 1) / (stepped_temp - temp)


def run_bench(corner):
    values = {}

    # Rings A and B are the same circuit with no mismatch in these decks, so one
    # table of ring A serves both, and the range runs of ring A stand for B.
    tables = {band: rings.characterise(corner, band, PRESETS["a"]) for band in BANDS}
    for band, table in tables.items():
        values[f"home_coarse_{band}"] = table.home
        values[f"characterisation_runs_{band}"] = len(table.measured)

    # Logic
    trim_high = plant.trim_table(corner)
    ring_plant = plant.Plant(trim_high, {(ring, band): tables[band] for ring in PRESETS for band in BANDS})
    result, codes = train_bands(ring_plant, corner.folder / "training")
    values.update(ready=int(result.ready), trim_fail=int(result.trim_fail), cal_fail=int(result.cal_fail),
                  trim_code=result.trim, training_us=result.training_us)

    # Rings on the logic's codes
    errors = {band: [] for band in BANDS}
    trained_hz = {}
    for (ring, band), code in sorted(codes.items(), key=lambda item: (item[0][1], item[0][0])):
        table = tables[band]
        hz = rings.measure(corner, code, band, PRESETS[ring], tag="_trained", expected_hz=table.hz(code))
        trained_hz[(ring, band)] = hz
        errors[band].append(error_pct(hz, band))
        values[f"code_{ring}_{band}"] = code
        values[f"freq_{ring}_{band}_ghz"] = hz / 1e9
        values[f"error_{ring}_{band}_pct"] = error_pct(hz, band)
        values[f"table_error_{ring}_{band}_pct"] = 100 * (table.hz(code) / hz - 1)
    if errors[0]:
        values["error_full_pct"] = worst_error_pct(errors[0])
    if errors[1]:
        values["error_half_pct"] = worst_error_pct(errors[1])
    missing = [band for band in BANDS if not errors[band]]
    if missing:
        print(f"ring bench: the logic found no code in band {missing[0]}, so its error is not printed",
              file=sys.stderr)

    # Held codes after the temperature step
    stepped = step_temperature(corner.temp)
    values["step_temp_c"] = stepped
    step_errors = {band: [] for band in BANDS}
    for (ring, band), hz in trained_hz.items():
        code = codes[(ring, band)]
        stepped_hz = rings.measure(corner, code, band, PRESETS[ring], tag="_step", expected_hz=hz, temp=stepped)
        step_errors[band].append(error_pct(stepped_hz, band))
        values[f"freq_step_{ring}_{band}_ghz"] = stepped_hz / 1e9
        values[f"error_step_{ring}_{band}_pct"] = error_pct(stepped_hz, band)
        values[f"drift_{ring}_{band}_pct_per_c"] = drift_pct_per_c(hz, corner.temp, stepped_hz, stepped)
    if step_errors[0]:
        values["error_step_full_pct"] = worst_error_pct(step_errors[0])
    if step_errors[1]:
        values["error_step_half_pct"] = worst_error_pct(step_errors[1])

    # Tuning range
    margins = []
    for band, table in tables.items():
        fastest = table.measured[0]
        slowest = rings.measure(corner, rings.TOP_CODE, band, PRESETS["a"], tag="_range",
                                expected_hz=table.hz(rings.TOP_CODE))
        values[f"freq_code0_{band}_ghz"] = fastest / 1e9
        values[f"freq_top_{band}_ghz"] = slowest / 1e9
        margins.append(range_margin_pct(fastest, slowest, band))
    values["range_margin_pct"] = min(margins)

    # Fine step around each trimmed code of ring A
    steps = []
    for band in BANDS:
        if ("a", band) not in codes:
            continue
        code = codes[("a", band)]
        table = tables[band]
        nearby = [near for near in range(code - NEIGHBOURS, code + NEIGHBOURS + 1) if 0 <= near <= rings.TOP_CODE]
        frequencies = {code: values[f"freq_a_{band}_ghz"] * 1e9}
        jobs = [near for near in nearby if near not in frequencies]
        frequencies.update(rings.measure_codes(corner, jobs, band, PRESETS["a"],
                                               {near: table.hz(near) for near in jobs}, "_near"))
        values[f"fine_step_{band}_pct"] = largest_step_pct(frequencies)
        steps.append(values[f"fine_step_{band}_pct"])
    if steps:
        values["fine_step_pct"] = max(steps)
    return values


# ------------------------------------------------------------------------------
# Held codes on the model
# ------------------------------------------------------------------------------

def shifted(parameters, error_pct):
    """Lane parameters with both rings moved by error_pct from their trained frequencies."""
    return dataclasses.replace(parameters, ring_hz={ring: hz * (1 + error_pct / 100)
                                                    for ring, hz in parameters.ring_hz.items()})


def held_error_limit(parameters, direction, length=modelbench.RUN_BITS):
    """Common ring error in %, fast for direction 1 and slow for -1, at which the model's sampling case fails.

    Both rings move together, as they do with the die's temperature. The error
    is scanned from the trained rings outwards and the first failing step is
    bisected, so the figure is the smallest error that fails.
    """
    if direction not in (-1, 1):
        raise ValueError(f"direction is 1 (fast) or -1 (slow), got {direction!r}")

    def fails(error):
        return modelbench.sampling_error(shifted(parameters, error), length) > modelbench.SAMPLING_LIMIT

    if fails(0.0):
        raise ValueError("the sampling case fails on the trained rings")
    good, bad = 0.0, None
    for step in range(1, HELD_SCAN_STEPS + 1):
        error = direction * step * HELD_SCAN_PCT
        if fails(error):
            bad = error
            break
        good = error
    if bad is None:
        raise ValueError(f"the sampling case holds to {good:+g} %, the end of the search")
    for _ in range(HELD_BISECTIONS):
        middle = (good + bad) / 2
        if fails(middle):
            bad = middle
        else:
            good = middle
    return (good + bad) / 2


def held_main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m microburst.ringbench held",
                                     description="ring error and temperature change that held codes stand on the model")
    parser.add_argument("parameters", help="parameters.pkl of a model bench run")
    parser.add_argument("--drift", type=float, required=True,
                        help="ring frequency change per degree C at the corner, in %% (ring bench, drift_*)")
    options = parser.parse_args(arguments)
    if options.drift == 0:
        parser.error("a drift of 0 % per degree C gives no temperature change")
    try:
        with open(options.parameters, "rb") as stream:
            parameters = pickle.load(stream)
        values = {"held_fast_pct": held_error_limit(parameters, 1), "held_slow_pct": held_error_limit(parameters, -1)}
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError, TypeError, ValueError) as failure:
        print(f"held codes: {failure}", file=sys.stderr)
        return 1
    values["held_fast_c"] = values["held_fast_pct"] / options.drift
    values["held_slow_c"] = values["held_slow_pct"] / options.drift
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["held"]:
        return held_main(arguments[1:])
    return ngspice.bench_main("ring bench", run_bench, (TrainingError,))


if __name__ == "__main__":
    sys.exit(main())
