# ==============================================================================
# test_variants.py    stimulus variants and the model's worst one
# ==============================================================================

import dataclasses
from types import SimpleNamespace

import numpy as np
import pytest

from microburst import lane, modelbench, stimulus
from microburst.prbs import PRBS7_PERIOD, prbs7


# ------------------------------------------------------------------------------
# PRBS phases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0, 1, 28, 67, 126])
def test_seed_starts_the_stream_that_many_bits_on(phase):
    seed = stimulus.prbs_seed(phase)
    assert prbs7(40, seed) == prbs7(40 + phase)[phase:]
    assert stimulus.prbs_phase(seed) == phase


def test_committed_neighbours_sit_at_their_phases():
    assert [stimulus.prbs_phase(seed) for seed in stimulus.NEIGHBOUR_SEEDS] == [28, 67]
    assert stimulus.prbs_seed(PRBS7_PERIOD) == stimulus.VICTIM_SEED


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_phase_of_no_register_state_fails(seed):
    with pytest.raises(ValueError, match="no PRBS7 register state"):
        stimulus.prbs_phase(seed)


def test_phase_gap_is_circular_and_symmetric():
    assert stimulus.phase_gap(3, 120) == stimulus.phase_gap(120, 3) == 10
    assert stimulus.phase_gap(50, 50) == 0


# ------------------------------------------------------------------------------
# Variant set
# ------------------------------------------------------------------------------

def test_variant_zero_is_the_committed_stimulus():
    committed = stimulus.lane_plan()
    plan = stimulus.variant_plan(stimulus.variants()[0])
    assert plan.bits == committed.bits and plan.neighbour_bits == committed.neighbour_bits
    assert (plan.hold_start, plan.hold_fall) == (committed.hold_start, committed.hold_fall)


def test_variants_are_fixed_distinct_and_spaced():
    found = stimulus.variants()
    assert len(found) == stimulus.VARIANT_COUNT
    assert found == stimulus.variants()
    assert len(set(found)) == len(found)
    lead = stimulus.LEAD_UI + stimulus.PREAMBLE_UI
    for variant in found[1:]:
        victim = stimulus.prbs_phase(variant.victim_seed)
        phases = [stimulus.prbs_phase(seed) for seed in variant.neighbour_seeds]
        assert min(stimulus.phase_gap(phase, victim - lead) for phase in phases) >= stimulus.PHASE_GAP
        assert stimulus.phase_gap(*phases) >= stimulus.PHASE_GAP
        assert stimulus.RELEASE_RANGE[0] <= variant.release_offset <= stimulus.RELEASE_RANGE[1]


def test_variants_keep_lengths_and_idle():
    committed = stimulus.lane_plan()
    for variant in stimulus.variants()[1:6]:
        plan = stimulus.variant_plan(variant)
        assert len(plan.bits) == len(committed.bits) and plan.stop == committed.stop
        assert {name: (part.start, part.count) for name, part in plan.segments.items()} == \
               {name: (part.start, part.count) for name, part in committed.segments.items()}
        assert plan.hold_fall - plan.hold_rise == pytest.approx(
            committed.hold_fall - committed.hold_rise + (variant.release_offset - stimulus.RELEASE_OFFSET) * plan.ui)
        assert plan.bits != committed.bits


def test_an_empty_variant_set_fails():
    with pytest.raises(ValueError, match="at least the committed stimulus"):
        stimulus.variants(0)


# ------------------------------------------------------------------------------
# Model's worst variant
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Parameters:
    vref: float = 0.39


def margins_by_victim(monkeypatch, table, references=None):
    """Fake model margins keyed by each plan's first PRBS bits, and the vref each plan ran at."""
    seen = []
    monkeypatch.setattr(modelbench, "postamble_reference",
                        lambda parameters, plan: (references or {}).get(plan.bits[18:25].__repr__(), 0.0))

    def lane_margin(parameters, plan, offset_mv=0.0):
        seen.append(parameters.vref)
        margin = table[plan.bits[stimulus.LEAD_UI + stimulus.PREAMBLE_UI:][:7].__repr__()]
        if margin is None:
            raise ValueError("bit 40 has no clock edge within one UI of its centre")
        return SimpleNamespace(worst_ui=margin)

    monkeypatch.setattr(modelbench, "lane_margin", lane_margin)
    return seen


def keyed(candidates, margins):
    return {stimulus.variant_plan(variant).bits[18:25].__repr__(): margin
            for variant, margin in zip(candidates, margins)}


@pytest.mark.parametrize("margins, worst", [
    ((0.20, 0.05, 0.15), 1),
    ((0.05, 0.20, 0.15), 0),
    ((0.20, 0.15, 0.05), 2),
    ((0.20, None, 0.05), 1),
])
def test_worst_variant_picks_the_least_margin(monkeypatch, capsys, margins, worst):
    candidates = stimulus.variants(3)
    margins_by_victim(monkeypatch, keyed(candidates, margins))
    index, found = modelbench.worst_variant(Parameters(), candidates)
    assert index == worst
    assert found == [modelbench.LOST_MARGIN_UI if margin is None else margin for margin in margins]
    assert ("scores -1.0 UI" in capsys.readouterr().err) == (None in margins)


def test_each_variant_runs_at_the_vref_its_neighbours_move(monkeypatch):
    candidates = stimulus.variants(3)
    references = keyed(candidates, (0.371, 0.365, 0.380))
    references[stimulus.lane_plan().bits[18:25].__repr__()] = 0.371
    seen = margins_by_victim(monkeypatch, keyed(candidates, (0.2, 0.2, 0.2)), references)
    modelbench.worst_variant(Parameters(vref=0.3897), candidates)
    assert seen == [pytest.approx(0.3897), pytest.approx(0.3837), pytest.approx(0.3987)]


def test_worst_variant_needs_a_variant():
    with pytest.raises(ValueError, match="no stimulus variant"):
        modelbench.worst_variant(Parameters(), [])


@pytest.mark.parametrize("plus, minus, sign", [(0.10, 0.18, 1), (0.18, 0.10, -1)])
def test_harmful_offset_takes_the_sign_of_the_smaller_margin(monkeypatch, plus, minus, sign):
    calls = []

    def lane_margin(parameters, plan, offset_mv=0.0):
        calls.append(offset_mv)
        return SimpleNamespace(worst_ui=plus if offset_mv > 0 else minus)

    monkeypatch.setattr(modelbench, "lane_margin", lane_margin)
    assert lane.harmful_offset(SimpleNamespace(vref=0.39), stimulus.lane_plan(), 6.8) == pytest.approx(sign * 6.8)
    assert sorted(calls) == [-6.8, 6.8]


# ------------------------------------------------------------------------------
# Variant runs
# ------------------------------------------------------------------------------

def test_variant_names():
    assert lane.variant_names(" worst, offset,0 ,17,") == ["worst", "offset", "0", "17"]
    assert lane.variant_names("vref10,worst") == ["vref10", "worst"]
    assert lane.variant_names("") == []


@pytest.mark.parametrize("text", ["worse", "32", "-1", "1.5", "worst,x"])
def test_a_name_that_is_no_variant_fails(text):
    with pytest.raises(ValueError, match="LANE_VARIANTS lists"):
        lane.variant_names(text)


def test_lane_deck_moves_vref_by_the_offset(monkeypatch):
    lines = []
    monkeypatch.setattr(lane, "reference", lambda vref: lines.append(vref) or "")
    monkeypatch.setattr(lane, "lane_head", lambda corner, title: "")
    monkeypatch.setattr(lane, "stepped_tran", lambda stop: "")
    codes = lane.Codes(31, 169, 169, 0.0, 0.0, vref=0.3897)
    corner = SimpleNamespace(vdd=0.665)
    lane.lane_deck(corner, codes, stimulus.lane_plan(), -6.8)
    lane.lane_deck(corner, codes, stimulus.lane_plan())
    assert lines == [pytest.approx(0.3829), pytest.approx(0.3897)]


# ------------------------------------------------------------------------------
# Bench on the worst variant, on fakes
# ------------------------------------------------------------------------------

@pytest.fixture
def fake_bench(monkeypatch, tmp_path):
    from tests.test_lane import FakeLane, Parameters

    fake = FakeLane(monkeypatch, tmp_path)
    monkeypatch.setattr(lane.characterise, "lane_parameters", lambda *arguments, **keywords: Parameters(vref=0.403))
    fake.plans = []
    monkeypatch.setattr(lane, "find_vref", lambda corner, plan: fake.plans.append(plan.bits) or 0.408)
    candidates = stimulus.variants(4)
    monkeypatch.setattr(lane.stimulus, "variants", lambda: candidates)
    margins_by_victim(monkeypatch, keyed(candidates, (0.20, 0.18, 0.07, 0.15)))
    fake.candidates = candidates
    return fake


def test_bench_runs_the_worst_variant_and_names_it(fake_bench, capsys):
    assert lane.lane_bench(lane.ngspice.Corner.from_environment(), lane.Clock(), "worst") is None
    output = capsys.readouterr()
    assert output.out.splitlines()[0] == "stimulus_variant = 2"
    assert "prbs_errors = 0" in output.out and "model_margin_ui = 0.218" in output.out
    assert "lane: stimulus variant 2 (victim seed" in output.err
    # vref on the committed stimulus for the search, then on the variant for the lane
    assert fake_bench.plans == [stimulus.lane_plan().bits, stimulus.variant_plan(fake_bench.candidates[2]).bits]


def offset_log(tmp_path, text):
    path = tmp_path / "offset.log"
    path.write_text(text)
    return path


def test_trimmed_offset_is_read_from_the_offset_log(tmp_path):
    text = "untrimmed_mv = 21.4\ntrimmed_mv = 6.8\ntrimmed_worst_seed = 3\n"
    assert lane.trimmed_offset_mv(offset_log(tmp_path, text)) == pytest.approx(6.8)


@pytest.mark.parametrize("text, message", [
    ("untrimmed_mv = 21.4\n", "0 trimmed_mv lines"),
    ("trimmed_mv = 6.8\ntrimmed_mv = 5.1\n", "2 trimmed_mv lines"),
    ("trimmed_mv = six\n", "cannot read"),
    ("trimmed_mv = -6.8\n", "cannot read"),
])
def test_a_garbled_offset_log_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        lane.trimmed_offset_mv(offset_log(tmp_path, text))


def test_a_missing_offset_log_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        lane.trimmed_offset_mv(tmp_path / "none.log")
    with pytest.raises(ValueError, match="needs LANE_OFFSET_LOG"):
        lane.trimmed_offset_mv(None)


def test_variant_runs_print_each_under_its_own_prefix(fake_bench, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("LANE_VARIANTS", "worst,offset,1")
    monkeypatch.setenv("LANE_OFFSET_LOG", str(offset_log(tmp_path, "trimmed_mv = 6.67\n")))
    assert lane.main() == 0
    output = capsys.readouterr().out.splitlines()
    prefixes = sorted({line.split("_")[0] + "_" + ("offset" if "_offset_" in line else "") for line in output})
    assert prefixes == ["v1_", "v2_", "v2_offset"]
    # Equal margins either way leave the positive offset, at the logged trimmed figure
    assert "v2_offset_offset_mv = 6.67" in output
    assert fake_bench.offsets == [0.0, 6.67, 0.0]


def test_offset_variant_without_its_log_fails_before_any_run(fake_bench, monkeypatch, capsys):
    monkeypatch.setenv("LANE_VARIANTS", "worst,offset")
    monkeypatch.delenv("LANE_OFFSET_LOG", raising=False)
    assert lane.main() == 1
    assert "needs LANE_OFFSET_LOG" in capsys.readouterr().err
    assert fake_bench.calls == []


def test_variant_runs_refuse_a_garbled_list(fake_bench, monkeypatch, capsys):
    monkeypatch.setenv("LANE_VARIANTS", "worst,seven")
    assert lane.main() == 1
    assert "LANE_VARIANTS lists 'seven'" in capsys.readouterr().err
    assert fake_bench.calls == []


def test_vref_run_raises_vref_by_its_shift(monkeypatch, capsys):
    seen = []
    monkeypatch.setattr(lane, "find_vref", lambda corner, plan: 0.4)
    monkeypatch.setattr(lane, "run_lane", lambda corner, codes, plan, offset_mv: seen.append(codes.vref) or {})
    monkeypatch.setattr(lane, "figures", lambda *arguments: {"sampling_margin_ui": 0.1})
    monkeypatch.setattr(lane, "model_figures", lambda parameters, plan, margin, vref, *rest: seen.append(vref) or {})
    trained = SimpleNamespace(trim=32, codes={("a", 0): 845, ("b", 0): 845}, trim_fail=0, cal_fail=0)
    setting = lane.Setting(None, trained, {"a": 0.0, "b": 0.0}, parameters=object())
    lane.run_stimulus(None, lane.Clock(), setting, None, prefix="vref10_", vref_shift=0.010)
    assert seen == [pytest.approx(0.41), pytest.approx(0.41)]
    assert "vref10_vref_shift_mv = 10" in capsys.readouterr().out

    seen.clear()
    lane.run_stimulus(None, lane.Clock(), setting, None)
    assert seen == [pytest.approx(0.4), pytest.approx(0.4)]
    assert "vref_shift_mv" not in capsys.readouterr().out
