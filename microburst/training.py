# ==============================================================================
# training.py    offset and ring training of the logic against a plant
# ==============================================================================

import json
import pickle
from dataclasses import dataclass, field
from pathlib import Path

from . import logicsim

REFERENCE_HZ = 500e6
CODE_TOP = 2047
TRIM_TOP = 63
RINGS = ("a", "b")


class TrainingError(RuntimeError):
    """The logic run failed, gave an unreadable result or did not reach ready."""


@dataclass
class Training:
    trim: int
    codes: dict
    ready: bool
    cal_fail: bool
    trim_fail: bool
    cycles: int
    training_us: float
    trace: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Result file
# ------------------------------------------------------------------------------

def _flag(record, name):
    value = record.get(name)
    if not isinstance(value, bool):
        raise TrainingError(f"training result has no true or false {name!r} (got {value!r})")
    return value


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise TrainingError(f"training result {name} = {value!r} is not an integer in {low}..{high}")
    return value


def parse_result(text, bands):
    """Training from the JSON text that the cocotb run writes; raises TrainingError on anything garbled."""
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise TrainingError(f"training result is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise TrainingError("training result is not a JSON object")

    ready = _flag(record, "ready")
    cal_fail = _flag(record, "cal_fail")
    trim_fail = _flag(record, "trim_fail")
    cycles = _integer(record.get("cycles"), "cycles", 1, 10**9)
    trim = _integer(record.get("trim"), "trim", 0, TRIM_TOP)

    codes = {}
    listed = record.get("codes")
    if not isinstance(listed, dict):
        raise TrainingError("training result has no codes")
    for band in bands if ready else ():
        for ring in RINGS:
            key = f"{ring}{band}"
            if key not in listed:
                raise TrainingError(f"training result has no code for ring {ring} in band {band}")
            codes[(ring, band)] = _integer(listed[key], f"code {key}", 0, CODE_TOP)

    trace = []
    entries = record.get("trace")
    if not isinstance(entries, list):
        raise TrainingError("training result has no trace")
    for entry in entries:
        if not isinstance(entry, list) or len(entry) != 4:
            raise TrainingError(f"trace entry {entry!r} is not (time_us, trim, code_a, code_b)")
        time_us = entry[0]
        if isinstance(time_us, bool) or not isinstance(time_us, (int, float)) or time_us < 0:
            raise TrainingError(f"trace entry {entry!r} has no time")
        trace.append((float(time_us), _integer(entry[1], "trace trim", 0, TRIM_TOP),
                      _integer(entry[2], "trace code_a", 0, CODE_TOP), _integer(entry[3], "trace code_b", 0, CODE_TOP)))
    if any(later[0] < earlier[0] for earlier, later in zip(trace, trace[1:])):
        raise TrainingError("trace times run backwards")

    return Training(trim=trim, codes=codes, ready=ready, cal_fail=cal_fail, trim_fail=trim_fail,
                    cycles=cycles, training_us=cycles / REFERENCE_HZ * 1e6, trace=trace)


def read_result(path, bands):
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"the logic run wrote no result {path}")
    return parse_result(path.read_text(), bands)


# ------------------------------------------------------------------------------
# Training run
# ------------------------------------------------------------------------------

def check_bands(bands):
    bands = tuple(bands)
    if not bands or bands[0] != 0 or len(set(bands)) != len(bands) or not set(bands) <= {0, 1}:
        raise ValueError(f"bands must start with band 0 and name band 0 and 1 at most once, got {bands}")
    return bands


def train(plant, folder, bands=(0,)):
    """Runs rx_logic from reset to ready against the plant, then a mode change into each further band."""
    bands = check_bands(bands)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plant_path = folder / "plant.pkl"
    with open(plant_path, "wb") as stream:
        pickle.dump(plant, stream)
    result_path = folder / "training.json"
    result_path.unlink(missing_ok=True)

    environment = {"MICROBURST_PLANT": str(plant_path), "MICROBURST_RESULT": str(result_path),
                   "MICROBURST_BANDS": ",".join(str(band) for band in bands)}
    try:
        _, failed = logicsim.run(folder / "logic", "microburst.trainrun", environment)
    except logicsim.LogicRunError as error:
        raise TrainingError(str(error)) from None
    if failed:
        raise TrainingError(f"the training run failed in {', '.join(failed)}; see {folder / 'logic' / 'sim.log'}")

    training = read_result(result_path, bands)
    if not training.ready:
        flags = [name for name in ("cal_fail", "trim_fail") if getattr(training, name)]
        raise TrainingError(f"the logic did not reach ready ({', '.join(flags) or 'time-out'})")
    return training


def train_to_end(plant, folder, bands=(0,)):
    """As train, but a logic that stops on cal_fail or trim_fail is returned with its flags, not raised."""
    try:
        return train(plant, folder, bands)
    except TrainingError:
        result = read_result(Path(folder) / "training.json", bands)
        if result.ready or not (result.cal_fail or result.trim_fail):
            raise
        return result
