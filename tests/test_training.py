# ==============================================================================
# test_training.py    training result, run checks and logic bench references
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from microburst import lane, logicbench, logicsim, modelbench, ringbench, training
from microburst.prbs import prbs7
from microburst.training import TrainingError

CASES = Path(__file__).parent / "cases"
TRIM_AIM   = 0.0015
TRIM_SLACK = 0.0010
CODE_RESET = 0x440

# Fastest frequency and ratio of each ring in band 0, and the code that the
# failed trim must leave on it (None for a ring that reaches 4 GHz)
TRIM_FAILS = {
    "both_slow": ({"a": (3.6e9, 2.4), "b": (3.6e9, 2.4)}, {"a": 0, "b": 0}),
    "both_fast": ({"a": (10.0e9, 2.1), "b": (10.0e9, 2.1)}, {"a": 2047, "b": 2047}),
    "a_slow":    ({"a": (3.6e9, 2.4), "b": (6.1e9, 2.4)}, {"a": 0, "b": None}),
    "b_fast":    ({"a": (6.0e9, 2.4), "b": (10.0e9, 2.1)}, {"a": None, "b": 2047}),
}


def ready_record():
    return json.loads((CASES / "training_ready.json").read_text())


# ------------------------------------------------------------------------------
# Result file
# ------------------------------------------------------------------------------

def test_ready_result_in_both_bands():
    result = training.read_result(CASES / "training_ready.json", (0, 1))
    assert result.ready and not result.cal_fail and not result.trim_fail
    assert result.trim == 30
    assert result.codes == {("a", 0): 709, ("b", 0): 730, ("a", 1): 861, ("b", 1): 945}
    assert result.cycles == 25000
    assert result.training_us == pytest.approx(50.0)
    assert result.trace[1] == (0.1955, 16, 1088, 1088)


def test_failed_calibration_keeps_no_codes():
    result = training.read_result(CASES / "training_cal_fail.json", (0,))
    assert result.cal_fail and not result.ready
    assert result.codes == {}


@pytest.mark.parametrize("name", ["training_truncated.json", "no_such_result.json"])
def test_truncated_or_missing_result_raises(name):
    with pytest.raises(TrainingError):
        training.read_result(CASES / name, (0,))


@pytest.mark.parametrize("change", [
    lambda record: record.pop("ready"),
    lambda record: record.update(ready="yes"),
    lambda record: record.update(cycles=0),
    lambda record: record.update(trim=64),
    lambda record: record["codes"].pop("b1"),
    lambda record: record["codes"].update(a0=2048),
    lambda record: record["codes"].update(a0=True),
    lambda record: record.update(trace=[[0.0, 32, 1088]]),
    lambda record: record.update(trace=[[1.0, 32, 1088, 1088], [0.5, 30, 1088, 1088]]),
    lambda record: record.update(codes=[709, 730]),
    lambda record: record.update(trace=None),
])
def test_garbled_result_raises(change):
    record = ready_record()
    change(record)
    with pytest.raises(TrainingError):
        training.parse_result(json.dumps(record), (0, 1))


def test_result_that_is_not_an_object_raises():
    with pytest.raises(TrainingError):
        training.parse_result("[1, 2, 3]", (0,))


@pytest.mark.parametrize("bands", [(1,), (0, 0), (0, 2), ()])
def test_bands_must_start_with_band_0(bands):
    with pytest.raises(ValueError):
        training.check_bands(bands)


def test_plant_without_the_methods_fails_the_run(tmp_path):
    with pytest.raises(TrainingError, match="failed"):
        training.train(object(), tmp_path)


def test_training_finds_the_flip_and_the_best_codes(tmp_path):
    plant = logicbench.plant(10.0, logicbench.nominal_rings())
    result = training.train(plant, tmp_path)
    assert result.ready and result.trim == 30
    for ring in ("a", "b"):
        table = plant.rings[(ring, 0)]
        best = table.hz(logicbench.best_code(table, 0)) / 4e9 - 1
        assert abs(table.hz(result.codes[(ring, 0)]) / 4e9 - 1) <= abs(best) + 0.001
    assert 10 < result.training_us < 30
    assert result.trace[0][1:] == (32, 0x440, 0x440)
    assert result.trace[-1][1:] == (30, result.codes[("a", 0)], result.codes[("b", 0)])


def test_training_trims_both_bands(tmp_path):
    plant = logicbench.plant(10.0, logicbench.nominal_rings())
    result = training.train(plant, tmp_path, bands=(0, 1))
    for (ring, band), code in result.codes.items():
        table = plant.rings[(ring, band)]
        target = logicbench.TARGET_HZ[band]
        best = abs(table.hz(logicbench.best_code(table, band)) / target - 1)
        error = abs(table.hz(code) / target - 1)
        assert error <= TRIM_AIM and error <= best + TRIM_SLACK


# ------------------------------------------------------------------------------
# cocotb results and case records
# ------------------------------------------------------------------------------

def test_results_split_passed_and_failed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                    '<testcase name="c"><error/></testcase></testsuite></testsuites>')
    assert logicsim.results(path) == (["a"], ["b", "c"])


@pytest.mark.parametrize("text", ["<testsuites><testsuite>", "<testsuites></testsuites>"])
def test_results_garbled_or_empty_raise(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logicsim.LogicRunError):
        logicsim.results(path)


def test_results_missing_raise(tmp_path):
    with pytest.raises(logicsim.LogicRunError):
        logicsim.results(tmp_path / "results.xml")


def test_garbled_case_record_raises():
    with pytest.raises(logicsim.LogicRunError):
        logicbench.read_records(CASES / "cases_garbled.jsonl")


# ------------------------------------------------------------------------------
# Plants and references of the logic bench
# ------------------------------------------------------------------------------

def test_trim_is_the_first_code_past_the_flip():
    # 10 mV + (code - 32) * 3.5 mV turns positive between codes 29 and 30
    assert logicbench.expected_trim(logicbench.comparator_table(10.0)) == 30
    assert logicbench.expected_trim(logicbench.comparator_table(-10.0)) == 35
    assert logicbench.expected_trim(logicbench.comparator_table(-150.0)) is None
    assert logicbench.expected_trim(logicbench.comparator_table(150.0)) is None


def test_ring_runs_at_its_ends_and_falls_with_code():
    ring = logicbench.LinearRing(6e9, 2.4)
    assert ring.hz(0) == pytest.approx(6e9)
    assert ring.hz(2047) == pytest.approx(2.5e9)
    assert ring.hz(1 << 7) < ring.hz(0) and ring.hz(127) < ring.hz(0)
    assert ring.hz(64) > ring.hz(63)
    with pytest.raises(ValueError):
        ring.hz(2048)


def test_best_code_is_nearest_either_side():
    fast = logicbench.LinearRing(6e9, 2.4)
    slow = logicbench.LinearRing(5e9, 2.4)
    for ring in (fast, slow):
        code = logicbench.best_code(ring, 0)
        assert abs(ring.hz(code) / 4e9 - 1) < 0.002
        assert all(abs(ring.hz(code) - 4e9) <= abs(ring.hz(other) - 4e9) for other in range(2048))
    assert logicbench.best_code(fast, 0) > logicbench.best_code(slow, 0)


def words_of(bits):
    return [sum(bit << place for place, bit in enumerate(bits[first:first + 16])) for first in range(0, len(bits) - 15, 16)]


def test_reference_check_counts_a_clean_stream():
    words = words_of(prbs7(16 * 10))
    assert logicbench.reference_check(words) == (0, 144, 0)


def test_reference_check_counts_one_error_and_a_slip():
    bits = prbs7(16 * 10)
    bits[16 * 5 + 3] ^= 1
    words = words_of(bits) + [0x5555, 0x5555]
    assert logicbench.reference_check(words) == (1, 144, 1)


# ------------------------------------------------------------------------------
# Training to the end
# ------------------------------------------------------------------------------

def stopped(case):
    def run(plant, folder, bands=(0,)):
        if case:
            shutil.copy(CASES / case, Path(folder) / "training.json")
        raise TrainingError("the logic did not reach ready")
    return run


def test_flagged_stop_is_returned(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "train", stopped("training_trim_fail.json"))
    result = training.train_to_end(None, tmp_path, (0,))
    assert result.trim_fail and not result.ready
    assert result.trace[-1][1:] == (30, 0, 0)


def test_stop_without_flag_or_result_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "train", stopped(None))
    with pytest.raises(TrainingError):
        training.train_to_end(None, tmp_path, (0,))

    monkeypatch.setattr(training, "train", stopped("training_truncated.json"))
    with pytest.raises(TrainingError):
        training.train_to_end(None, tmp_path, (0,))

    record = json.loads((CASES / "training_trim_fail.json").read_text())
    record["trim_fail"] = False
    (tmp_path / "timeout.json").write_text(json.dumps(record))
    monkeypatch.setattr(training, "train", stopped(None))
    shutil.copy(tmp_path / "timeout.json", tmp_path / "training.json")
    with pytest.raises(TrainingError):
        training.train_to_end(None, tmp_path, (0,))


# ------------------------------------------------------------------------------
# Codes left by a failed trim
# ------------------------------------------------------------------------------

def test_trim_fail_case_is_generated():
    record = json.loads((CASES / "training_trim_fail.json").read_text())
    assert "make_training_trim_fail.py" in record["generated"]
    assert (CASES / "make_training_trim_fail.py").is_file()
    assert record["codes"] == {"a0": 0, "b0": 0, "a1": CODE_RESET, "b1": CODE_RESET}


@pytest.mark.parametrize("name", sorted(TRIM_FAILS))
def test_failed_trim_leaves_the_nearest_codes(tmp_path, name):
    rings, nearest = TRIM_FAILS[name]
    plant = logicbench.plant(10.0, {(ring, 0): value for ring, value in rings.items()})
    found = lane.run_logic(plant, tmp_path)
    assert found.trim_fail and not found.ready and not found.cal_fail
    assert found.trim == logicbench.expected_trim(plant.trim_high)

    # Registers of band 0 against the plant, band 1 untouched
    registers = json.loads((tmp_path / "training.json").read_text())["codes"]
    left = {ring: registers[f"{ring}0"] for ring in ("a", "b")}
    for ring, code in nearest.items():
        if code is None:
            table = plant.rings[(ring, 0)]
            error = abs(table.hz(left[ring]) / logicbench.TARGET_HZ[0] - 1)
            best = abs(table.hz(logicbench.best_code(table, 0)) / logicbench.TARGET_HZ[0] - 1)
            assert error <= TRIM_AIM and error <= best + TRIM_SLACK
        else:
            assert left[ring] == code
    assert registers["a1"] == registers["b1"] == CODE_RESET

    # Every bench reads the same codes
    assert found.codes == {(ring, 0): code for ring, code in left.items()}
    result = training.read_result(tmp_path / "training.json", (0,))
    assert ringbench.trained_codes(result) == {(ring, 0): code for ring, code in left.items()}
    assert modelbench.trained_codes(result) == left
