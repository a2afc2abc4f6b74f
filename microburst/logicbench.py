# ==============================================================================
# logicbench.py    self-checking bench of rx_logic against the model
# ==============================================================================

import json
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import logicsim
from .plant import Plant

# ------------------------------------------------------------------------------
# Plants from equations
# ------------------------------------------------------------------------------
# The ring's period grows linearly with the switched load. Fine bit k weighs
# 2^k units plus a quarter unit of its own wire, so every carry of the fine
# field steps slightly backwards, as on the transistor ring (design review T1),
# while no step exceeds 0.15 %. Each coarse element weighs 68 units.

FINE_BITS      = 7
FINE_WIRE      = 0.25
COARSE_UNITS   = 68.0
LSB_MV         = 3.5
TRIM_CODES     = 64
CODES          = 2048
TARGET_HZ      = {0: 4e9, 1: 2e9}


def load_units(code):
    fine = sum(2**bit + FINE_WIRE for bit in range(FINE_BITS) if code >> bit & 1)
    return fine + COARSE_UNITS * (code >> FINE_BITS)


FULL_LOAD = load_units(CODES - 1)


@dataclass(frozen=True)
class LinearRing:
    fastest_hz: float
    ratio: float

    def hz(self, code):
        if not 0 <= code < CODES:
            raise ValueError(f"ring code {code} is outside 0..{CODES - 1}")
        return self.fastest_hz / (1 + (self.ratio - 1) * load_units(code) / FULL_LOAD)


def comparator_table(offset_mv, lsb_mv=LSB_MV):
    """Output high with cal set while the trimmed trip point sits below vref."""
    return [offset_mv + (code - TRIM_CODES // 2) * lsb_mv < 0 for code in range(TRIM_CODES)]


def plant(offset_mv, rings):
    """rings maps (ring, band) to (fastest_hz, ratio)."""
    return Plant(comparator_table(offset_mv), {key: LinearRing(*value) for key, value in rings.items()})


def nominal_rings(fastest_a=6.0e9, fastest_b=6.1e9, ratio=2.4):
    return {("a", 0): (fastest_a, ratio), ("b", 0): (fastest_b, ratio),
            ("a", 1): (fastest_a * 0.52, ratio * 0.95), ("b", 1): (fastest_b * 0.52, ratio * 0.95)}


def expected_trim(table):
    """First code past the single flip of the comparator output, None when it never flips."""
    flips = [code for code in range(1, len(table)) if table[code] != table[code - 1]]
    return flips[0] if len(flips) == 1 else None


def best_code(ring, band):
    return min(range(CODES), key=lambda code: abs(ring.hz(code) / TARGET_HZ[band] - 1))


# ------------------------------------------------------------------------------
# prbs7_chk on a word stream
# ------------------------------------------------------------------------------

def reference_check(words, loss=8):
    """Errors, bits and slips that prbs7_chk counts on these words, bit 0 of each first in time."""
    def generate(state):
        word = 0
        for place in range(16):
            bit = (state >> 6 ^ state >> 5) & 1
            state = (state << 1 | bit) & 0x7F
            word |= bit << place
        return word, state

    def seed(word):
        return sum((word >> (15 - place) & 1) << place for place in range(7))

    seeded = locked = False
    state, errors, bits, slips = 0x7F, 0, 0, 0
    for word in words:
        expected, following = generate(state)
        weight = bin(word ^ expected).count("1")
        if not locked:
            if seeded and weight == 0 and word != 0:
                locked, state, bits = True, following, bits + 16
            else:
                seeded, state = True, seed(word)
        elif weight >= loss:
            locked, seeded, state, slips = False, True, seed(word), slips + 1
        else:
            state, bits, errors = following, bits + 16, errors + weight
    return errors, bits, slips


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# Each cocotb test writes one record a case. A case whose record is missing
# (its test crashed or never ran) counts as a failure.

TESTS = {
    "reset_unknowns": ["reset"],
    "bring_up": ["bring_up"],
    "cal_fail_low": ["cal_fail_low"],
    "cal_fail_high": ["cal_fail_high"],
    "trim_fail_slow": ["trim_fail_slow"],
    "trim_fail_fast": ["trim_fail_fast"],
    "fast_mid_code": ["fast_mid_code"],
    "fine_dither": ["fine_dither"],
    "mode_retention": ["mode_retention"],
    "failed_band_return": ["failed_band_return"],
    "bursts": ["antiphase_training", "odd_bytes_before_hold", "hold_after_drift"],
    "trim_timeout": ["trim_timeout"],
    "cal_timeout": ["cal_timeout"],
}

# ------------------------------------------------------------------------------
# Images with a time-out shrunk
# ------------------------------------------------------------------------------
# The trim time-out is set to 1.5 times the band 0 training from reset that
# bring_up measured on the first image. Band 0 then still trains, while the
# case's band 1 rings barely run, so the first entry into band 1 runs out of
# time. The value follows the trim's own length, so it needs no change when ring_trim
# does. The calibration time-out stops the search about three quarters of the
# way through.

TRIM_TIMEOUT_SHARE = 1.5
CAL_TIMEOUT_CYCLES = 150


def shrunk_images(bring_up_cycles):
    """Test name to the parameters of its own image."""
    images = {"cal_timeout": {"CAL_TIMEOUT": CAL_TIMEOUT_CYCLES}}
    if bring_up_cycles:
        images["trim_timeout"] = {"TRIM_TIMEOUT": round(TRIM_TIMEOUT_SHARE * bring_up_cycles)}
    return images


SHRUNK = ("trim_timeout", "cal_timeout")


def read_records(path):
    records = {}
    if not path.is_file():
        return records
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name, passed = record["case"], record["passed"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise logicsim.LogicRunError(f"case record {number} of {path} is garbled: {line!r}") from None
        if not isinstance(passed, bool):
            raise logicsim.LogicRunError(f"case record {number} of {path} has no true or false result")
        records[name] = record
    return records


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    records_path = folder / "cases.jsonl"
    records_path.unlink(missing_ok=True)
    started = time.time()

    environment = {"MICROBURST_CASES": str(records_path)}
    try:
        passed_tests, failed_tests = logicsim.run(folder / "sim", "microburst.logiccases", environment,
                                                  testcase=[name for name in TESTS if name not in SHRUNK])
        records = read_records(records_path)
        images = shrunk_images(records.get("bring_up", {}).get("figures", {}).get("cycles"))
        for name, parameters in images.items():
            passed, failed = logicsim.run(folder / name, "microburst.logiccases", environment, testcase=[name],
                                          parameters=parameters)
            passed_tests, failed_tests = passed_tests + passed, failed_tests + failed
        records = read_records(records_path)
    except logicsim.LogicRunError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    # A test whose image could not be set up counts as a miss, not a crash
    unbuilt = [name for name in SHRUNK if name not in images]
    crashed = [name for name in TESTS if name not in passed_tests + failed_tests + unbuilt]

    failures = 0
    for test, cases in TESTS.items():
        for case in cases:
            record = records.get(case)
            if record is None:
                failures += 1
                reason = ("its image needs the band 0 training cycles of bring_up" if test in unbuilt
                          else f"cocotb test {test} did not finish")
                print(f"logic: MISS {case}: no result ({reason})", file=sys.stderr)
            elif not record["passed"]:
                failures += 1
                print(f"logic: MISS {case}: {record.get('detail', '')}", file=sys.stderr)
            else:
                print(f"logic: pass {case}: {record.get('detail', '')}", file=sys.stderr)

    reset = records.get("reset", {}).get("figures", {})
    bring_up = records.get("bring_up", {}).get("figures", {})
    if "unknown_outputs" not in reset:
        print("logic bench failed: the reset test gave no count of unknown outputs", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {sum(len(cases) for cases in TESTS.values())}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    for name in ("training_us", "error_a0_pct", "error_b0_pct"):
        if name in bring_up:
            print(f"bring_up_{name} = {bring_up[name]:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {children.ru_utime + children.ru_stime:.3g}")
    print(f"wall_s = {time.time() - started:.3g}")
    if crashed:
        print(f"logic bench failed: cocotb tests {', '.join(crashed)} did not run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
