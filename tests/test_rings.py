# ==============================================================================
# test_rings.py    ring frequency, code table and ring bench tests
# ==============================================================================

import pickle
import shutil
from pathlib import Path

import numpy as np
import pytest

from microburst import ringbench, rings
from microburst.ngspice import Corner, SimulationError
from microburst.training import Training, TrainingError

import test_decks
import test_model

CASES = Path(__file__).parent / "cases"
PS = 1e-12
VDD = 0.7


def ring_trace(period, stretch=0.0, cycles=8, release=rings.RELEASE, step=0.7 * PS, edge=20 * PS):
    """Trapezoid clock from release on; the first half period is longer by stretch, as a ring leaving its presets."""
    time = np.arange(0, release + (cycles + 1) * period, step)
    phase = np.mod(time - release - stretch, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    level = VDD * (up - down)
    return time, np.where(time < release + stretch, 0.0, level)


# ------------------------------------------------------------------------------
# Frequency of a trace
# ------------------------------------------------------------------------------

def test_known_period():
    time, ck = ring_trace(250 * PS)
    assert rings.frequency_from_trace(time, ck, VDD / 2) == pytest.approx(4e9, rel=1e-5)
    time, ck = ring_trace(500 * PS)
    assert rings.frequency_from_trace(time, ck, VDD / 2) == pytest.approx(2e9, rel=1e-5)


def test_start_up_period_is_skipped():
    time, ck = ring_trace(250 * PS, stretch=30 * PS)
    assert rings.frequency_from_trace(time, ck, VDD / 2) == pytest.approx(4e9, rel=1e-5)


def test_edges_before_release_are_ignored():
    time, ck = ring_trace(250 * PS)
    keep = time < rings.RELEASE + 1000 * PS
    time, ck = time[keep], ck[keep]
    assert rings.frequency_from_trace(time, ck, VDD / 2) == pytest.approx(4e9, rel=1e-5)
    with pytest.raises(rings.ShortWindow):
        rings.frequency_from_trace(time, ck, VDD / 2, release=rings.RELEASE + 260 * PS)


def test_short_window_estimates_frequency():
    time, ck = ring_trace(250 * PS, cycles=2)
    with pytest.raises(rings.ShortWindow) as short:
        rings.frequency_from_trace(time, ck, VDD / 2)
    assert short.value.hz == pytest.approx(4e9, rel=0.02)


def test_run_window_holds_the_timed_crossings():
    period = 250 * PS
    stop = rings.run_window(1 / period)
    time, ck = ring_trace(period, stretch=0.6 * period, cycles=12)
    keep = time < stop
    assert rings.frequency_from_trace(time[keep], ck[keep], VDD / 2) == pytest.approx(4e9, rel=1e-5)


# ------------------------------------------------------------------------------
# Frequency run, with ngspice replaced by a trace file
# ------------------------------------------------------------------------------

def corner(tmp_path):
    (tmp_path / "cells.spice").write_text(test_decks.divider_netlist())
    return Corner("tt", VDD, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def fake_ngspice(monkeypatch, source):
    calls = []

    def run(deck, folder, name):
        calls.append(deck)
        Path(folder).mkdir(parents=True, exist_ok=True)
        trace = Path(folder) / f"{name}.txt"
        if source is not None:
            shutil.copy(source, trace)
        return ""

    monkeypatch.setattr(rings.ngspice, "run", run)
    return calls


def test_measure_reads_its_trace(tmp_path, monkeypatch):
    time, ck = ring_trace(250 * PS)
    source = tmp_path / "ck.txt"
    np.savetxt(source, np.column_stack([time, ck]), header="time v(ck)", comments="")
    calls = fake_ngspice(monkeypatch, source)
    assert rings.measure(corner(tmp_path), 100, 0, 0, expected_hz=4e9) == pytest.approx(4e9, rel=1e-5)
    deck = calls[0]
    assert ".option method=trap" in deck and " 2p\n" in deck
    assert "rtie_c2 vhigh c2" in deck and "rtie_c0 vlow c0" in deck and "rtie_vset vlow vset" in deck
    assert "\nquit\n" in deck


def test_measure_fails_on_garbled_trace(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, CASES / "ring_ck_garbled.txt")
    with pytest.raises(ValueError):
        rings.measure(corner(tmp_path), 100, 0, 0)


def test_measure_fails_on_missing_trace(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, None)
    with pytest.raises(ValueError):
        rings.measure(corner(tmp_path), 100, 0, 0)


def test_measure_gives_up_on_a_short_trace(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, CASES / "ring_ck_short.txt")
    with pytest.raises(rings.ShortWindow):
        rings.measure(corner(tmp_path), 100, 0, 0)
    assert len(calls) == rings.ATTEMPTS


def test_code_outside_range_is_refused(tmp_path):
    with pytest.raises(ValueError):
        rings.ring_deck(corner(tmp_path), 2048, 0, 0, 1e-9, "ck.txt")


# ------------------------------------------------------------------------------
# Field and table
# ------------------------------------------------------------------------------

def test_linear_field_gives_known_periods():
    loads = np.array([1.0, 2.0, 4.0]) * PS
    periods = rings.field_periods(200 * PS, loads, 200 * PS + loads.sum(), 3)
    assert periods / PS == pytest.approx([200, 201, 202, 203, 204, 205, 206, 207])


@pytest.mark.parametrize("curvature", [2e9, 6e10, -5e9])
def test_field_with_curvature_and_backward_carry(curvature):
    base = 200 * PS
    loads = np.array([1.5, 2.5, 4.5, 7.0]) * PS
    exact = [base + total + curvature * total ** 2
             for total in (((np.arange(16)[:, None] >> np.arange(4)) & 1) @ loads)]
    alone = [base + load + curvature * load ** 2 - base for load in loads]
    periods = rings.field_periods(base, alone, exact[-1], 4)
    assert periods == pytest.approx(exact, rel=1e-9)
    # 7 to 8 drops 1.5 ps of load, so the ring runs faster at the carry
    assert periods[8] < periods[7]


def test_field_that_does_not_slow_is_refused():
    with pytest.raises(SimulationError):
        rings.field_periods(200 * PS, [1 * PS, -1 * PS], 201 * PS, 2)
    with pytest.raises(SimulationError):
        rings.field_periods(200 * PS, [1 * PS, 1 * PS], 199 * PS, 2)


class FakeRing:
    """Period base + L + curvature L^2, with L the sum of the loads of the code bits that are on."""

    def __init__(self, band):
        self.loads = np.array([0.9, 1.3, 2.1, 3.8, 7.1, 13.7, 27.1, 20.7, 41.0, 84.0, 175.0]) * PS * (1 + band)
        self.base = 207 * PS * (1 + band)
        self.curvature = 4e8 / (1 + band)
        self.calls = []

    def period(self, code):
        total = ((code >> np.arange(11)) & 1) @ self.loads
        return self.base + total + self.curvature * total ** 2

    def measure(self, corner, code, band, preset, tag="", expected_hz=None, **options):
        self.calls.append(code)
        return 1 / self.period(code)


@pytest.mark.parametrize("band", [0, 1])
def test_table_follows_a_known_ring(tmp_path, monkeypatch, band):
    ring = FakeRing(band)
    monkeypatch.setattr(rings, "measure", ring.measure)
    table = rings.characterise(corner(tmp_path), band, 0)
    target = rings.TARGET_HZ[band]
    home = table.home
    assert 1 / ring.period(rings.join(home, 64)) == pytest.approx(target, rel=0.06)
    for fine in range(128):
        code = rings.join(home, fine)
        assert table.hz(code) == pytest.approx(1 / ring.period(code), rel=1e-9)
    assert table.hz(rings.join(home, 64)) > table.hz(rings.join(home, 63))
    for code in range(2048):
        assert table.hz(code) == pytest.approx(1 / ring.period(code), rel=0.03)
    assert len(ring.calls) == len(set(ring.calls)) <= 20
    assert pickle.loads(pickle.dumps(table)).hz(100) == table.hz(100)


def test_table_with_a_failed_run_raises(tmp_path, monkeypatch):
    ring = FakeRing(0)

    def measure(corner, code, band, preset, tag="", expected_hz=None, **options):
        if code == rings.join(2, 0):
            raise SimulationError("the measure ck_rise found nothing")
        return ring.measure(corner, code, band, preset)

    monkeypatch.setattr(rings, "measure", measure)
    with pytest.raises(SimulationError):
        rings.characterise(corner(tmp_path), 0, 0)


def test_table_refuses_codes_outside_range():
    table = rings.RingTable(band=0, preset=0, periods=np.full(2048, 250 * PS))
    assert table.hz(2047) == pytest.approx(4e9)
    for code in (-1, 2048, 1.5, True):
        with pytest.raises(ValueError):
            table.hz(code)


# ------------------------------------------------------------------------------
# Ring bench figures
# ------------------------------------------------------------------------------

def test_range_margin_takes_the_nearer_end():
    assert ringbench.range_margin_pct(4.4e9, 3.0e9, 0) == pytest.approx(10.0)
    assert ringbench.range_margin_pct(5.0e9, 3.8e9, 0) == pytest.approx(5.0)
    assert ringbench.range_margin_pct(3.32e9, 1.2e9, 0) == pytest.approx(-17.0)
    assert ringbench.range_margin_pct(2.2e9, 1.9e9, 1) == pytest.approx(5.0)


def test_largest_step_in_either_order():
    assert ringbench.largest_step_pct({10: 4.0e9, 11: 3.99e9, 12: 3.97e9}) == pytest.approx(0.5013, rel=1e-3)
    assert ringbench.largest_step_pct({10: 4.0e9, 11: 3.98e9, 12: 3.97e9}) == pytest.approx(0.5, rel=1e-3)
    # a carry that steps backwards counts by its size
    assert ringbench.largest_step_pct({63: 4.0e9, 64: 4.04e9}) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        ringbench.largest_step_pct({10: 4.0e9, 12: 3.9e9})


def test_worst_error_in_either_order():
    assert ringbench.worst_error_pct([0.1, -0.3]) == pytest.approx(0.3)
    assert ringbench.worst_error_pct([-0.3, 0.1]) == pytest.approx(0.3)
    assert ringbench.worst_error_pct([0.2, 0.05]) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        ringbench.worst_error_pct([])


def training(ready, trace, codes=None):
    return Training(trim=31, codes=codes or {}, ready=ready, cal_fail=False, trim_fail=not ready,
                    cycles=1000, training_us=2.0, trace=trace)


def test_codes_of_a_ready_logic():
    codes = {("a", 0): 100, ("b", 0): 101, ("a", 1): 700, ("b", 1): 702}
    assert ringbench.trained_codes(training(True, [(0.0, 31, 1088, 1088)], codes)) == codes


def test_codes_of_a_failed_trim_come_from_its_trace():
    result = training(False, [(0.0, 31, 1088, 1088), (5.0, 31, 64, 64), (9.0, 31, 0, 0)])
    assert ringbench.trained_codes(result) == {("a", 0): 0, ("b", 0): 0}
    with pytest.raises(TrainingError):
        ringbench.trained_codes(training(False, []))


def test_failed_trim_is_read_back(tmp_path, monkeypatch):
    def fails(plant, folder, bands):
        shutil.copy(CASES / "training_trim_fail.json", folder / "training.json")
        raise TrainingError("the logic did not reach ready (trim_fail)")

    monkeypatch.setattr(ringbench.training, "train", fails)
    result = ringbench.train(None, tmp_path, bands=(0,))
    assert result.trim_fail and not result.ready
    assert ringbench.trained_codes(result) == {("a", 0): 0, ("b", 0): 0}


def test_logic_run_that_left_no_result_raises(tmp_path, monkeypatch):
    def crashes(plant, folder, bands):
        raise TrainingError("the training run failed in train_lane")

    monkeypatch.setattr(ringbench.training, "train", crashes)
    with pytest.raises(TrainingError):
        ringbench.train(None, tmp_path, bands=(0,))


# ------------------------------------------------------------------------------
# Temperature step
# ------------------------------------------------------------------------------

def test_step_stays_inside_the_range():
    assert ringbench.step_temperature(25.0) == 20.0
    assert ringbench.step_temperature(105.0) == 100.0
    assert ringbench.step_temperature(0.0) == 5.0
    assert ringbench.step_temperature(3.0) == 8.0
    for outside in (-5.0, 110.0):
        with pytest.raises(ValueError):
            ringbench.step_temperature(outside)
    with pytest.raises(ValueError):
        ringbench.step_temperature(2.0, limits=(0.0, 4.0))


def test_drift_per_degree_has_its_sign():
    # 0.5 % faster 5 C cooler is -0.1 % per C, from either end
    assert ringbench.drift_pct_per_c(4.0e9, 105.0, 4.02e9, 100.0) == pytest.approx(-0.1)
    assert ringbench.drift_pct_per_c(4.0e9, 0.0, 3.98e9, 5.0) == pytest.approx(-0.1)
    assert ringbench.drift_pct_per_c(4.0e9, 0.0, 4.02e9, 5.0) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        ringbench.drift_pct_per_c(4.0e9, 25.0, 4.0e9, 25.0)


def test_stepped_deck_sets_its_temperature_after_the_header(tmp_path):
    deck = rings.ring_deck(corner(tmp_path), 100, 0, 0, 1e-9, "ck.txt", temp=20.0)
    assert deck.index(".temp 20\n") > deck.index("header.spice")
    assert ".temp" not in rings.ring_deck(corner(tmp_path), 100, 0, 0, 1e-9, "ck.txt")


def stepped_ngspice(monkeypatch, source, log):
    calls = fake_ngspice(monkeypatch, source)
    run = rings.ngspice.run
    monkeypatch.setattr(rings.ngspice, "run", lambda deck, folder, name: run(deck, folder, name) or log)
    return calls


def test_stepped_run_must_report_its_temperature(tmp_path, monkeypatch):
    time, ck = ring_trace(250 * PS)
    source = tmp_path / "ck.txt"
    np.savetxt(source, np.column_stack([time, ck]), header="time v(ck)", comments="")
    analysis = "Doing analysis at TEMP = {} and TNOM = 27.000000\n"

    calls = stepped_ngspice(monkeypatch, source, analysis.format("20.000000"))
    assert rings.measure(corner(tmp_path), 100, 0, 0, expected_hz=4e9, temp=20.0) == pytest.approx(4e9, rel=1e-5)
    assert ".temp 20\n" in calls[0]

    for log in (analysis.format("25.000000"), "", analysis.format("20.0") + analysis.format("25.0")):
        stepped_ngspice(monkeypatch, source, log)
        with pytest.raises(SimulationError):
            rings.measure(corner(tmp_path), 100, 0, 0, expected_hz=4e9, temp=20.0)


class WarmRing:
    """A ring 0.1 % slower each degree C above the corner's temperature, 0.2 % fast there."""

    def __init__(self, corner_temp):
        self.corner_temp = corner_temp
        self.temps = []

    def measure(self, corner, code, band, preset, tag="", expected_hz=None, temp=None, **options):
        self.temps.append(temp)
        hot = (corner.temp if temp is None else temp) - self.corner_temp
        return 1.002 * rings.TARGET_HZ[band] * (1 - 0.001 * hot)


def test_bench_prints_the_stepped_error(tmp_path, monkeypatch):
    here = Corner("ss", 0.665, 105.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    ring = WarmRing(105.0)
    codes = {("a", 0): 169, ("b", 0): 170, ("a", 1): 156, ("b", 1): 156}
    table = rings.RingTable(band=0, preset=0, periods=np.full(2048, 250 * PS), measured={0: 4.4e9, 2047: 3.6e9})
    monkeypatch.setattr(rings, "measure", ring.measure)
    monkeypatch.setattr(rings, "characterise", lambda *arguments, **options: table)
    monkeypatch.setattr(ringbench.plant, "trim_table", lambda corner: None)
    monkeypatch.setattr(ringbench.plant, "Plant", lambda *arguments: None)
    monkeypatch.setattr(ringbench, "train_bands", lambda plant, folder: (training(True, [], codes), codes))
    values = ringbench.run_bench(here)
    assert values["step_temp_c"] == 100.0
    assert values["error_full_pct"] == pytest.approx(0.2)
    assert values["error_step_a_0_pct"] == pytest.approx(100 * (1.002 * 1.005 - 1))
    assert values["error_step_full_pct"] == pytest.approx(0.701, abs=1e-3)
    assert values["error_step_half_pct"] == pytest.approx(0.701, abs=1e-3)
    assert values["drift_b_1_pct_per_c"] == pytest.approx(-0.1)
    assert ring.temps.count(100.0) == 4


# ------------------------------------------------------------------------------
# Held codes on the model
# ------------------------------------------------------------------------------

def lopsided_model(monkeypatch, trained=0.13):
    """Sampling error trained + e for a fast ring error of e %, and trained - e/2 for a slow one."""
    def sampling_error(parameters, length):
        error = 100 * (parameters.ring_hz["a"] / 4e9 - 1)
        assert parameters.ring_hz["b"] == pytest.approx(parameters.ring_hz["a"] * 1.001)
        return trained + (error if error > 0 else -error / 2)

    monkeypatch.setattr(ringbench.modelbench, "sampling_error", sampling_error)
    return test_model.parameters(ring_hz={"a": 4e9, "b": 4.004e9})


def test_held_error_in_each_direction(monkeypatch):
    lane = lopsided_model(monkeypatch)
    assert ringbench.held_error_limit(lane, 1) == pytest.approx(1 / 3 - 0.13, abs=1e-4)
    assert ringbench.held_error_limit(lane, -1) == pytest.approx(-2 * (1 / 3 - 0.13), abs=1e-4)
    with pytest.raises(ValueError):
        ringbench.held_error_limit(lane, 0)


def test_held_error_needs_a_passing_start_and_a_failing_end(monkeypatch):
    with pytest.raises(ValueError):
        ringbench.held_error_limit(lopsided_model(monkeypatch, trained=0.4), 1)
    monkeypatch.setattr(ringbench.modelbench, "sampling_error", lambda parameters, length: 0.1)
    with pytest.raises(ValueError):
        ringbench.held_error_limit(test_model.parameters(), 1)


def test_held_error_on_ideal_rings():
    # 64 bits after 64 move the clock by about 95 error UI (model tests), from
    # a centred start under 0.06 UI.
    limit = ringbench.held_error_limit(test_model.drifting(1.0, 1.0), 1)
    assert 100 * (1 / 3 - 0.06) / 95 < limit < 100 * (1 / 3 + 0.045) / 95


def test_held_command_prints_the_temperature_change(tmp_path, monkeypatch, capsys):
    lane = lopsided_model(monkeypatch)
    saved = tmp_path / "parameters.pkl"
    saved.write_bytes(pickle.dumps(lane))
    assert ringbench.main(["held", str(saved), "--drift", "-0.1"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["held_fast_c"]) == pytest.approx(-10 * (1 / 3 - 0.13), abs=2e-3)
    assert float(figures["held_slow_c"]) == pytest.approx(20 * (1 / 3 - 0.13), abs=2e-3)


def test_held_command_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    lopsided_model(monkeypatch)
    assert ringbench.main(["held", str(tmp_path / "none.pkl"), "--drift", "-0.1"]) == 1
    garbled = tmp_path / "garbled.pkl"
    garbled.write_bytes(b"not a pickle")
    assert ringbench.main(["held", str(garbled), "--drift", "-0.1"]) == 1
    other = tmp_path / "other.pkl"
    other.write_bytes(pickle.dumps({"ring_hz": {"a": 4e9}}))
    assert ringbench.main(["held", str(other), "--drift", "-0.1"]) == 1
    with pytest.raises(SystemExit):
        ringbench.main(["held", str(other)])
