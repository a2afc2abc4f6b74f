# ==============================================================================
# make_training_trim_fail.py    training result of a ring trim that fails
# ==============================================================================
# Run as python3 tests/cases/make_training_trim_fail.py from any folder

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from microburst import logicbench, training  # noqa: E402

OFFSET_MV  = 10.0
FASTEST_HZ = {"a": 3.40e9, "b": 3.45e9}
RATIO      = 2.4
FOLDER     = ROOT / "build" / "cases" / "training_trim_fail"
OUTPUT     = Path(__file__).resolve().parent / "training_trim_fail.json"
GENERATED  = ("by tests/cases/make_training_trim_fail.py, from rx_logic in Icarus on rings "
              "that run at 3.40 and 3.45 GHz at code 0")


def slow_plant():
    """Band 0 only, with no code of either ring reaching 4 GHz."""
    return logicbench.plant(OFFSET_MV, {(ring, 0): (hertz, RATIO) for ring, hertz in FASTEST_HZ.items()})


def layout(record):
    """One key a line and one trace entry a line, so that a diff of the case stays readable."""
    lines = [f"{json.dumps(key)}: {json.dumps(value)}" for key, value in record.items() if key != "trace"]
    trace = ",\n  ".join(json.dumps(entry) for entry in record["trace"])
    return "{" + ",\n ".join(lines) + ',\n "trace": [\n  ' + trace + "]}\n"


def main():
    result = training.train_to_end(slow_plant(), FOLDER)
    if result.ready or result.cal_fail or not result.trim_fail:
        print("the logic did not stop on trim_fail alone, so no case was written", file=sys.stderr)
        return 1

    record = json.loads((FOLDER / "training.json").read_text())
    OUTPUT.write_text(layout({"generated": GENERATED, **record}))
    print(f"{OUTPUT.relative_to(ROOT)}: trim_fail after {result.cycles} cycles, codes {record['codes']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
