# ==============================================================================
# test_edgebench.py    edge bench codes, deck and skew figures
# ==============================================================================

from pathlib import Path

import pytest

from microburst import edgebench, ngspice
from microburst.ngspice import Corner, SimulationError
from microburst.training import TrainingError

TEMPLATE = edgebench.DECK.read_text()


def corner(folder):
    return Corner(name="tt", vdd=0.7, temp=25, header=Path("header.sp"), netlist=Path("cells.spice"),
                  folder=Path(folder))


# ------------------------------------------------------------------------------
# Codes either side of a coarse boundary
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, pair", [
    (169, (511, 512)), (845, (1023, 1024)), (1389, (1535, 1536)),
    (0, (511, 512)), (2047, (1535, 1536)), (511, (511, 512)), (512, (511, 512)),
    (700, (511, 512)), (800, (1023, 1024)), (1200, (1023, 1024)),
])
def test_boundary_codes_known(code, pair):
    assert edgebench.boundary_codes(code) == pair


@pytest.mark.parametrize("code", [-1, 2048])
def test_boundary_codes_outside_range_raise(code):
    with pytest.raises(ValueError):
        edgebench.boundary_codes(code)


def test_boundary_pair_changes_c9_or_c10():
    for code in (169, 845, 1389):
        below, above = edgebench.boundary_codes(code)
        assert (below >> 9) != (above >> 9)


# ------------------------------------------------------------------------------
# Edge deck
# ------------------------------------------------------------------------------

def test_edge_deck_writes_code_band_and_window(tmp_path):
    deck = edgebench.edge_deck(TEMPLATE, corner(tmp_path), 845, 0)
    assert ".param code = 845" in deck and ".param band = 0" in deck
    assert "rise=20 td=1000p" in deck and "/ 64 * 1e12" in deck
    assert "@" not in deck
    assert deck.splitlines()[0].startswith("* ") and '.include "header.sp"' in deck
    assert ".include spice/" not in deck


def test_edge_deck_band_1_takes_half_the_periods(tmp_path):
    deck = edgebench.edge_deck(TEMPLATE, corner(tmp_path), 300, 1)
    assert ".param band = 1" in deck and "rise=12 td=1000p" in deck and "/ 32 * 1e12" in deck


@pytest.mark.parametrize("code, band", [(2048, 0), (-1, 0), (845, 2)])
def test_edge_deck_bad_code_or_band_raise(tmp_path, code, band):
    with pytest.raises(ValueError):
        edgebench.edge_deck(TEMPLATE, corner(tmp_path), code, band)


def test_edge_deck_missing_marker_raises(tmp_path):
    with pytest.raises(ValueError, match="@band@"):
        edgebench.edge_deck(TEMPLATE.replace("@band@", "0"), corner(tmp_path), 845, 0)


def test_echoed_figures_hold_the_replica_rows():
    names = edgebench.echoed(TEMPLATE)
    assert "replica_a_error_pct" in names and "replica_b_error_pct" in names
    assert set(edgebench.REPLICA_FIGURES) <= set(names)
    with pytest.raises(ValueError):
        edgebench.echoed("title\n.end\n")


def test_banded_names():
    assert edgebench.banded("quarter_ps", 1) == "quarter_1_ps"
    assert edgebench.banded("replica_a_error_pct", 0) == "replica_a_error_0_pct"


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------

def test_worse_keeps_sign_in_both_orders():
    assert edgebench.worse(1.5, -2.5) == -2.5
    assert edgebench.worse(-2.5, 1.5) == -2.5
    assert edgebench.worse(2.0, -0.5) == 2.0
    assert edgebench.worse(0.5, -1.0, 3.0) == 3.0
    with pytest.raises(ValueError):
        edgebench.worse(float("nan"), 1.0)
    with pytest.raises(ValueError):
        edgebench.worse()


def test_shifts_against_reference():
    moved, worst = edgebench.shifts(-10.0, {"skew_1": -7.5, "skew_below": -14.0, "skew_above": -9.0})
    assert moved == {"skew_1": 2.5, "skew_below": -4.0, "skew_above": 1.0}
    assert worst == -4.0
    moved, worst = edgebench.shifts(-10.0, {"skew_1": -13.0})
    assert worst == -3.0
    with pytest.raises(ValueError):
        edgebench.shifts(0.0, {})


# ------------------------------------------------------------------------------
# Bench on stand-in runs
# ------------------------------------------------------------------------------

class Table:
    def hz(self, code):
        return 4e9 * (1 - (code - 845) * 1e-4)


def stand_ins(monkeypatch, skews, replicas, edge_missing=False):
    codes = {("a", 0): 845, ("b", 0): 846, ("a", 1): 300, ("b", 1): 301}
    calls = []

    def train(corner, bands):
        calls.append(("train", tuple(bands)))
        return {band: Table() for band in bands}, {key: code for key, code in codes.items() if key[1] in bands}

    monkeypatch.setattr(edgebench, "train", train)

    def run_edge(corner, template, code, band, wanted):
        calls.append(("edge", band))
        if edge_missing and band == 1:
            raise SimulationError("the measure quarter_ps found nothing")
        figures = {name: 1.0 for name in wanted}
        figures.update(replica_a_error_pct=replicas[band][0], replica_b_error_pct=replicas[band][1])
        return figures

    def skew(corner, code_a, code_b, band, ui, tag):
        calls.append((code_a, code_b, band, ui, tag))
        if skews.get(tag) is None:
            raise SimulationError(f"the path deck at code {code_a}, band {band} gives no clock-to-data skew")
        return skews[tag], {"ddel_rise": 300.0, "ddel_fall": 301.0}

    monkeypatch.setattr(edgebench, "run_edge", run_edge)
    monkeypatch.setattr(edgebench, "skew", skew)
    monkeypatch.setattr(edgebench.rings, "measure", lambda corner, code, band, preset, tag, expected_hz: expected_hz)
    return calls


def test_bench_figures(monkeypatch, tmp_path):
    calls = stand_ins(monkeypatch, {"band0": -10.0, "band1": -8.0, "below": -11.0, "above": -14.5},
                      {0: (0.6, -0.9), 1: (-2.1, 0.4)})
    values = edgebench.run_bench(corner(tmp_path), full=True)
    assert values["replica_a_error_pct"] == 0.6 and values["replica_b_error_pct"] == -0.9
    assert values["replica_a_error_0_pct"] == 0.6 and values["replica_a_error_1_pct"] == -2.1
    assert values["skew_0_ps"] == -10.0
    assert values["skew_1_shift_ps"] == pytest.approx(2.0)
    assert values["skew_below_shift_ps"] == pytest.approx(-1.0)
    assert values["skew_above_shift_ps"] == pytest.approx(-4.5)
    assert values["skew_shift_ps"] == pytest.approx(-4.5)
    assert (values["code_below"], values["code_above"]) == (1023, 1024)

    # Band 1 at 250 ps, the boundary codes on both rings at their own period
    assert ("train", (0, 1)) in calls and ("edge", 1) in calls
    by_tag = {call[4]: call[:4] for call in calls if len(call) == 5}
    assert by_tag["band0"] == (845, 846, 0, pytest.approx(125e-12))
    assert by_tag["band1"] == (300, 301, 1, pytest.approx(250e-12))
    assert by_tag["above"][:3] == (1024, 1024, 0)
    assert by_tag["above"][3] == pytest.approx(1 / (2 * Table().hz(1024)))


def test_bench_without_a_skew_fails(monkeypatch, tmp_path):
    stand_ins(monkeypatch, {"band0": -10.0, "band1": None, "below": -11.0, "above": -14.5},
              {0: (0.6, -0.9), 1: (-2.1, 0.4)})
    with pytest.raises(SimulationError):
        edgebench.run_bench(corner(tmp_path), full=True)


def test_bench_without_band_1_replica_fails(monkeypatch, tmp_path):
    stand_ins(monkeypatch, {"band0": -10.0, "band1": -8.0, "below": -11.0, "above": -14.5},
              {0: (0.6, -0.9), 1: (-2.1, 0.4)}, edge_missing=True)
    with pytest.raises(SimulationError):
        edgebench.run_bench(corner(tmp_path), full=True)


def test_sign_off_run_takes_band_0_alone(monkeypatch, tmp_path):
    calls = stand_ins(monkeypatch, {"band0": -10.0, "band1": None, "below": None, "above": None},
                      {0: (0.6, -0.9), 1: (-2.1, 0.4)}, edge_missing=True)
    monkeypatch.delenv(edgebench.FULL_VARIABLE, raising=False)
    values = edgebench.run_bench(corner(tmp_path))
    assert values["replica_a_error_pct"] == 0.6 and values["replica_b_error_0_pct"] == -0.9
    assert calls == [("train", (0,)), ("edge", 0)]
    assert not any(name.startswith("skew") or "_1_" in name for name in values)


@pytest.mark.parametrize("value, full", [("1", True), ("0", False), (None, False)])
def test_full_run_from_environment(monkeypatch, value, full):
    if value is None:
        monkeypatch.delenv(edgebench.FULL_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(edgebench.FULL_VARIABLE, value)
    assert edgebench.full_run() is full


@pytest.mark.parametrize("value", ["yes", "", "2"])
def test_full_run_garbled_raises(monkeypatch, value):
    monkeypatch.setenv(edgebench.FULL_VARIABLE, value)
    with pytest.raises(ValueError, match=edgebench.FULL_VARIABLE):
        edgebench.full_run()


def test_main_fails_loudly_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert edgebench.main() == 1
    assert "edge bench failed" in capsys.readouterr().err


def test_untrained_band_fails(monkeypatch, tmp_path):
    class Result:
        ready, trim_fail, cal_fail = False, True, False

    monkeypatch.setattr(edgebench.rings, "characterise", lambda corner, band, preset: Table())
    monkeypatch.setattr(edgebench.plant, "trim_table", lambda corner: [False] * 32 + [True] * 32)
    monkeypatch.setattr(edgebench.ringbench, "train_bands", lambda plant, folder: (Result(), {("a", 0): 845, ("b", 0): 845}))
    with pytest.raises(TrainingError):
        edgebench.train(corner(tmp_path))


def test_deck_measures_missing_figure_raise():
    text = "quarter_ps = 63.4\nreplica_a_ps = 63.8\n"
    with pytest.raises(SimulationError):
        ngspice.measures(text, edgebench.REPLICA_FIGURES)


def test_skew_without_a_figure_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(edgebench.ngspice, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(edgebench.wave, "read", lambda path, names: {})
    monkeypatch.setattr(edgebench.characterise, "path_deck", lambda corner, codes, ui, band: "deck")
    monkeypatch.setattr(edgebench.characterise, "path_timing", lambda traces, vdd, ui: {"skew": None})
    with pytest.raises(SimulationError):
        edgebench.skew(corner(tmp_path), 845, 845, 0, 125e-12, "band0")
    monkeypatch.setattr(edgebench.characterise, "path_timing", lambda traces, vdd, ui: {"skew": -7.25})
    assert edgebench.skew(corner(tmp_path), 845, 845, 0, 125e-12, "band0")[0] == -7.25


def test_band_0_training_alone(monkeypatch, tmp_path):
    class Result:
        ready, trim_fail, cal_fail = True, False, False
        codes = {("a", 0): 845, ("b", 0): 846}

    seen = {}
    monkeypatch.setattr(edgebench.rings, "characterise", lambda corner, band, preset: seen.setdefault(band, Table()))
    monkeypatch.setattr(edgebench.plant, "trim_table", lambda corner: [False] * 32 + [True] * 32)
    monkeypatch.setattr(edgebench.ringbench, "train", lambda plant, folder, bands: seen.setdefault("bands", bands)
                        and Result())
    tables, codes = edgebench.train(corner(tmp_path), (0,))
    assert codes == Result.codes and list(tables) == [0]
    assert seen["bands"] == (0,) and 1 not in seen
