# ==============================================================================
# test_modebench.py    mode-change stimulus, deck pieces and figures
# ==============================================================================

import dataclasses
from types import SimpleNamespace

import numpy as np
import pytest

from microburst import modebench, stimulus
from microburst.prbs import prbs7

PS = 1e-12
LATENCY = 290 * PS


@pytest.fixture(scope="module")
def plan():
    return stimulus.mode_plan()


def pwl_points(text):
    words = [word for word in text.replace("PWL(", " ").replace(")", " ").split() if word != "+"]
    return [(float(time), level != "0") for time, level in zip(words[::2], words[1::2])]


def burst_edges_of(burst, clock_shift=0.0, lost=()):
    """dd edges at the burst's transitions, less the runs in lost, and one ck edge a bit, from its bit 0."""
    bits = np.asarray(burst.bits)
    transitions = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    transitions = np.array([index for index in transitions if not any(index in run for run in lost)])
    data = LATENCY + transitions * burst.ui
    clock = LATENCY + (np.arange(bits.size) + 0.5) * burst.ui + clock_shift
    return clock, data


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_mode_plan_bursts(plan):
    assert [(burst.band, burst.ui) for burst in plan.bursts] == [(0, 125 * PS), (1, 250 * PS), (0, 125 * PS)]
    counts = [burst.segments["prbs"].count for burst in plan.bursts]
    assert counts == [16, 66, 18]
    prbs = [bit for burst in plan.bursts for bit in burst.bits[burst.segments["prbs"].start:burst.segments["prbs"].end]]
    assert prbs == prbs7(100)
    assert [burst.segments["post"].count for burst in plan.bursts] == [12, 4, 12]
    for burst in plan.bursts:
        pre = burst.segments["pre"]
        assert burst.bits[pre.start:pre.end] == [1, 0]
        assert 0 < pre.t_start - burst.release < 2e-9
        assert burst.request == pytest.approx(burst.segments["post"].t_stop + 4 * burst.ui)


def test_mode_plan_holds_and_switches(plan):
    holds = plan.hold
    assert holds[0] == (0.0, plan.bursts[0].release)
    for (rise, fall), switch in zip(holds[1:], plan.switches):
        assert fall - rise == pytest.approx(stimulus.MODE_IDLE)
        assert rise < switch < fall
    points = pwl_points(plan.band_pwl)
    high = [time for time, level in points if level]
    assert min(high) == pytest.approx(plan.switches[0] + 10 * PS)
    assert max(high) == pytest.approx(plan.switches[1] - 10 * PS)
    assert plan.stop > plan.bursts[-1].end


def test_mode_plan_line_low_between_bursts(plan):
    points = pwl_points(plan.victim_pwl)
    for before, after in zip(plan.bursts, plan.bursts[1:]):
        between = [level for time, level in points if before.end < time < after.origin]
        assert not any(between)
    first = plan.bursts[1]
    rising = [time for (time, level), (_, previous) in zip(points[1:], points) if level and not previous]
    assert min(abs(np.asarray(rising) - first.segments["pre"].t_start - 10 * PS)) < 1e-15


def test_mode_plan_bad_input():
    with pytest.raises(ValueError):
        stimulus.mode_plan(((1, 4e9, 34),))
    with pytest.raises(ValueError):
        stimulus.mode_plan(((0, 8e9, 16), (1, 4e9, 2)))
    with pytest.raises(ValueError):
        stimulus.timed_pwl([(1e-9, [1, 0], 125 * PS), (1.1e-9, [1], 125 * PS)], 5e-9)
    with pytest.raises(ValueError):
        stimulus.timed_pwl([(0.0, [1, 0, 1], 125 * PS)], 0.3e-9)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def test_code_sources_switch_only_changed_bits(plan):
    lines = modebench.code_sources("ca", {0: 0b101, 1: 0b110}, plan)
    assert "rtie_ca2 vhigh ca2 1k" in lines and "rtie_ca3 vlow ca3 1k" in lines
    assert "vca0" in lines and "vca1" in lines and "vca2" not in lines
    source = lines[lines.index("PWL("):lines.index("rca0")]
    points = pwl_points(source)
    assert points[0][1] is True
    falls = [time for (time, level), (_, previous) in zip(points[1:], points) if previous and not level]
    assert falls == pytest.approx([plan.switches[0] + 10 * PS])


def test_quiet_windows_keep_releases_and_switches_capped(plan):
    windows = modebench.quiet_windows(plan)
    assert all(end > start for start, end in windows)
    assert all(later[0] > earlier[1] for earlier, later in zip(windows, windows[1:]))
    guarded = [burst.release for burst in plan.bursts] + plan.switches
    for instant in guarded:
        assert not any(start < instant < end for start, end in windows)
    for burst in plan.bursts:
        pre, tail = burst.segments["pre"], burst.segments["tail"]
        assert not any(start < pre.t_start and end > pre.t_start for start, end in windows)
        assert not any(start < tail.t_stop + 8 * burst.ui < end for start, end in windows)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def received_of(plan, flips=()):
    stream = [bit for burst in plan.bursts for bit in burst.bits]
    for index in flips:
        stream[index] ^= 1
    return stream


def test_bit_figures_count_each_burst(plan):
    found = modebench.bit_figures(plan, received_of(plan))
    assert (found["b0_bits"], found["b1_bits"], found["b2_bits"]) == (16, 64, 16)
    assert found["bits"] == 96 and found["errors"] == 0

    # One error in the second burst's counted bits, one in its uncounted first two
    first = len(plan.bursts[0].bits) + plan.bursts[1].segments["prbs"].start
    found = modebench.bit_figures(plan, received_of(plan, (first, first + 5)))
    assert (found["b0_errors"], found["b1_errors"], found["b2_errors"], found["errors"]) == (0, 1, 0, 1)


def test_bit_figures_count_missing_bits_as_errors(plan):
    received = received_of(plan)
    cut = len(received) - len(plan.bursts[-1].bits) + plan.bursts[-1].segments["prbs"].start + 10
    found = modebench.bit_figures(plan, received[:cut])
    assert found["b2_errors"] > 0 and found["errors"] == found["b2_errors"]


@pytest.mark.parametrize("number", [0, 1])
def test_burst_timing_known_answer(plan, number):
    burst = plan.bursts[number]
    clock, data = burst_edges_of(burst, clock_shift=-0.1 * burst.ui)
    margins, swallowed = modebench.burst_timing(burst, number, clock, data)
    assert margins.worst_ui == pytest.approx(0.4, abs=1e-6)
    assert margins.centre_offset_ps == pytest.approx(-0.1 * burst.ui / PS, abs=1e-3)
    assert swallowed == 0


def test_burst_timing_counts_a_lost_preamble_pulse(plan):
    burst = plan.bursts[1]
    pre = burst.segments["pre"]
    clock, data = burst_edges_of(burst, lost=[range(pre.start, pre.start + 2)])
    margins, swallowed = modebench.burst_timing(burst, 1, clock, data)
    assert swallowed == 1


def test_burst_edges_keep_one_burst(plan):
    burst = plan.bursts[1]
    edges = [plan.bursts[0].end - 1e-9, burst.origin + 1e-9, burst.end + 1e-9, plan.bursts[2].origin + 1e-9]
    assert modebench.burst_edges(burst, edges) == pytest.approx([1e-9, burst.end - burst.origin + 1e-9])


def test_model_figures_gap_from_every_burst(plan, monkeypatch):
    lost = {0: [], 1: [range(16, 18)], 2: []}

    def simulate(parameters, bits, ui, neighbours=None, hold=()):
        burst = next(burst for burst in plan.bursts if burst.bits is bits)
        assert parameters.band == burst.band and parameters.vref == 0.4
        number = plan.bursts.index(burst)
        clock, data = burst_edges_of(burst, lost=lost[number])
        return SimpleNamespace(clock_edges=clock, data_edges=data)

    monkeypatch.setattr(modebench.model, "simulate", simulate)
    Parameters = dataclasses.make_dataclass("Parameters", ["band", "vref"])
    setting = SimpleNamespace(parameters={band: Parameters(band, 0.3) for band in (0, 1)})
    timing = {number: (SimpleNamespace(worst_ui=0.4), 0) for number in range(3)}
    found = modebench.model_figures(setting, 0.4, plan, timing)
    assert found["b1_model_swallowed"] == 1 and found["b0_model_swallowed"] == 0
    assert found["swallowed_gap"] == 1
    assert found["b0_margin_agreement_pct"] == pytest.approx(25.0, abs=1e-6)
    with pytest.raises(ValueError):
        modebench.model_figures(setting, 0.4, plan, {0: (SimpleNamespace(worst_ui=0.5), 0)})
