# ==============================================================================
# test_apart.py    apart bench plant, codes and figures
# ==============================================================================

import numpy as np
import pytest

from microburst import apart, logicbench, rings, training as trainings
from microburst.ngspice import Corner, SimulationError
from microburst.plant import Plant
from microburst.training import Training

PS = 1e-12


def linear_table(fastest_hz=6.0e9, ratio=2.4):
    ring = logicbench.LinearRing(fastest_hz, ratio)
    periods = np.array([1 / ring.hz(code) for code in range(2048)])
    return rings.RingTable(band=0, preset=0, periods=periods, measured={0: fastest_hz, 100: ring.hz(100)})


def training(codes, ready=True):
    return Training(trim=31, codes=codes, ready=ready, cal_fail=False, trim_fail=not ready,
                    cycles=25000, training_us=50.0, trace=[(0.0, 32, 1088, 1088)])


def path(skew, freeze=(90.0, 92.0), release=(150.0, 153.0)):
    return {"skew": skew, "freeze": dict(zip("ab", freeze)), "release": dict(zip("ab", release))}


# ------------------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------------------

class KnownRing:
    """Period base + L + curvature L^2, with L the sum of the loads of the code bits that are on."""

    loads = np.array([0.9, 1.3, 2.1, 3.8, 7.1, 13.7, 27.1, 20.7, 41.0, 84.0, 175.0]) * PS

    def __init__(self, failing=None):
        self.calls = []
        self.failing = failing

    def period(self, code):
        total = ((code >> np.arange(11)) & 1) @ self.loads
        return 207 * PS + total + 4e8 * total ** 2

    def measure(self, corner, code, band, preset, tag="", expected_hz=None, **options):
        if code == self.failing:
            raise SimulationError("the measure ck_rise found nothing")
        self.calls.append(code)
        return 1 / self.period(code)


def corner(tmp_path):
    return Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_table_follows_a_known_ring(tmp_path, monkeypatch):
    ring = KnownRing()
    monkeypatch.setattr(rings, "measure", ring.measure)
    table = apart.ring_table(corner(tmp_path))
    home = table.home
    assert 1 / ring.period(rings.join(home, 64)) == pytest.approx(4e9, rel=0.06)
    assert len(ring.calls) == len(set(ring.calls)) <= 10
    assert {rings.join(home, 0), rings.join(home, 127), 0, rings.join(15, 0)} <= set(ring.calls)
    for code in ring.calls:
        assert table.hz(code) == pytest.approx(1 / ring.period(code), rel=1e-12)
    for fine in range(128):
        code = rings.join(home, fine)
        assert table.hz(code) == pytest.approx(1 / ring.period(code), rel=0.01)
    assert np.all(np.diff(table.periods[rings.join(home, 0):rings.join(home + 1, 0)]) > 0)
    for code in range(2048):
        assert table.hz(code) == pytest.approx(1 / ring.period(code), rel=0.03)


def test_table_with_a_failed_run_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(rings, "measure", KnownRing(failing=rings.join(2, 0)).measure)
    with pytest.raises(SimulationError):
        apart.ring_table(corner(tmp_path))


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def test_faster_table_runs_faster_at_every_code():
    table = linear_table()
    fast = apart.faster(table, 0.01)
    for code in (0, 100, 845, 2047):
        assert fast.hz(code) == pytest.approx(1.01 * table.hz(code), rel=1e-12)
    assert fast.measured[100] == pytest.approx(1.01 * table.measured[100])
    assert table.hz(845) == pytest.approx(1 / table.periods[845])
    slow = apart.faster(table, -0.01)
    assert slow.hz(845) == pytest.approx(0.99 * table.hz(845))


@pytest.mark.parametrize("fraction", [float("nan"), float("inf"), -1.0])
def test_faster_refuses_a_garbled_shift(fraction):
    with pytest.raises(ValueError):
        apart.faster(linear_table(), fraction)


def test_faster_needs_a_table():
    with pytest.raises(ValueError):
        apart.faster(None, 0.01)


def test_logic_trims_the_fast_ring_onto_a_slower_code(tmp_path):
    table = linear_table()
    plant = Plant(logicbench.comparator_table(0.0), {("a", 0): table, ("b", 0): apart.faster(table, 0.01)})
    result = trainings.train(plant, tmp_path)
    codes = apart.apart_codes(result, table)
    assert codes["b"] > codes["a"]
    assert table.hz(codes["a"]) / table.hz(codes["b"]) == pytest.approx(1.01, abs=0.003)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_codes_apart_in_the_right_order():
    table = linear_table()
    assert apart.apart_codes(training({("a", 0): 845, ("b", 0): 856}), table) == {"a": 845, "b": 856}


def test_codes_apart_the_wrong_way_fail():
    with pytest.raises(SimulationError, match="no slower"):
        apart.apart_codes(training({("a", 0): 856, ("b", 0): 845}), linear_table())


def test_equal_codes_fail():
    with pytest.raises(SimulationError, match="both rings onto code 845"):
        apart.apart_codes(training({("a", 0): 845, ("b", 0): 845}), linear_table())


def test_logic_without_ready_fails():
    with pytest.raises(SimulationError, match="did not reach ready"):
        apart.apart_codes(training({}, ready=False), linear_table())


def test_missing_code_fails():
    with pytest.raises(SimulationError, match="no code for ring b"):
        apart.apart_codes(training({("a", 0): 845}), linear_table())


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_known_answer():
    values = apart.path_figures(path(-12.5, release=(150.0, 154.5)), path(-15.0))
    assert values["apart_skew_ps"] == pytest.approx(-12.5)
    assert values["matched_skew_ps"] == pytest.approx(-15.0)
    assert values["apart_shift_ps"] == pytest.approx(2.5)
    assert values["apart_release_b_ps"] == pytest.approx(154.5)
    assert values["matched_release_b_ps"] == pytest.approx(153.0)
    assert values["apart_freeze_a_ps"] == pytest.approx(90.0)
    assert values["matched_freeze_b_ps"] == pytest.approx(92.0)


def test_shift_takes_the_sign_of_the_apart_run():
    assert apart.path_figures(path(-15.0), path(-12.5))["apart_shift_ps"] == pytest.approx(-2.5)
    assert apart.path_figures(path(4.0), path(-4.0))["apart_shift_ps"] == pytest.approx(8.0)


@pytest.mark.parametrize("skew", [None, float("nan")])
def test_lost_skew_fails_in_either_run(skew):
    with pytest.raises(SimulationError, match="apart path deck"):
        apart.path_figures(path(skew), path(-15.0))
    with pytest.raises(SimulationError, match="matched path deck"):
        apart.path_figures(path(-15.0), path(skew))


def test_missing_ring_timing_fails():
    broken = path(-15.0)
    del broken["release"]["b"]
    with pytest.raises(SimulationError, match="release of ring B"):
        apart.path_figures(path(-15.0), broken)
    with pytest.raises(SimulationError, match="freeze"):
        apart.path_figures({"skew": -15.0, "release": {"a": 1.0, "b": 1.0}}, path(-15.0))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert apart.main() == 1
    assert "apart bench failed" in capsys.readouterr().err
