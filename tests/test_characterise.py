# ==============================================================================
# test_characterise.py    parsing of the model's block characterisation
# ==============================================================================

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from microburst import characterise
from microburst.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UI = characterise.UI
VDD = 0.7


# ------------------------------------------------------------------------------
# Comparator and interpolator logs
# ------------------------------------------------------------------------------

def test_comparator_delays_known_answer():
    rise, fall = characterise.comparator_delays((CASES / "characterise_comparator.log").read_text())
    assert rise == pytest.approx([55, 46, 40, 34], abs=0.01)
    assert fall == pytest.approx([48, 44, 40, 34], abs=0.01)


def test_comparator_failed_measure_raises():
    with pytest.raises(SimulationError):
        characterise.comparator_delays((CASES / "characterise_comparator_failed.log").read_text())
    with pytest.raises(SimulationError):
        characterise.comparator_delays("")


def test_comparator_swapped_edges_raise():
    text = (CASES / "characterise_comparator.log").read_text().replace("cr_o25", "xx_o25").replace("pr_o25", "cr_o25")
    with pytest.raises(SimulationError):
        characterise.comparator_delays(text.replace("xx_o25", "pr_o25"))


def test_interp_table_known_answer():
    spacing, error, swing, zero = characterise.interp_table((CASES / "characterise_interp.log").read_text())
    assert spacing == pytest.approx([-100, -80, -64, -50, -30, -15, 0, 15, 30, 50, 64, 80, 100], abs=0.01)
    assert np.interp(64, spacing, error) == pytest.approx(0.003 * 64 ** 2, abs=0.01)
    assert np.interp(-64, spacing, error) == pytest.approx(0.003 * 64 ** 2, abs=0.01)
    assert np.interp(0, spacing, error) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(100, spacing, swing) == pytest.approx(217, abs=0.1)
    assert zero == pytest.approx(40, abs=0.01)


def test_interp_table_garbled_raises():
    with pytest.raises(SimulationError):
        characterise.interp_table((CASES / "characterise_interp_garbled.log").read_text())


# ------------------------------------------------------------------------------
# Clock and data path timing
# ------------------------------------------------------------------------------
# Waveforms of the path deck are built from edge lists with the delays below, so
# the timing read back must equal them.

FREEZE, RELEASE, LATENCY, INTERP = 20 * PS, 90 * PS, 30 * PS, 35 * PS
DDEL_RISE, DDEL_FALL = 100 * PS, 90 * PS
STEP = 0.5 * PS


def trace(time, edges, initial, low=0.0, high=VDD, ramp=10 * PS):
    points_t, points_v, level = [time[0]], [initial], initial
    for instant, new in sorted(edges):
        if new == level:
            continue
        points_t += [instant - ramp / 2, instant + ramp / 2]
        points_v += [level, new]
        level = new
    points_t.append(time[-1])
    points_v.append(level)
    value = np.interp(time, points_t, points_v)
    return low + (high - low) * value


def alternate(value, split, count):
    """value + split/2 on the first, third ... restart or edge after release, value - split/2 on the others."""
    return [value + (split / 2 if index % 2 == 0 else -split / 2) for index in range(count)]


def ring(restarts, stop, initial, half=UI, freeze=FREEZE, release=RELEASE, split=0.0):
    edges, level = [], initial
    freezes, releases = alternate(freeze, split, len(restarts)), alternate(release, split, len(restarts))
    for index, restart in enumerate(restarts):
        limit = restarts[index + 1] + freezes[index + 1] + half / 4 if index + 1 < len(restarts) else stop
        instant = restart + releases[index] + LATENCY
        while instant < limit:
            level = 1 - level
            edges.append((instant, level))
            instant += half
    return edges


def path_traces(lose_dd=False, first_early=0.0, ddel=(DDEL_RISE, DDEL_FALL), freeze=FREEZE, release=RELEASE,
                lose_pulse=False, ddel_split=0.0, restart_split=0.0, clock_split=0.0):
    bits, _ = characterise.path_plan(UI)
    stop = len(bits) * UI + max(ddel)
    time = np.arange(0, stop, STEP)
    index = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    rises = [k * UI for k in index if bits[k] == 1]
    falls = [k * UI for k in index if bits[k] == 0]
    traces = {"d": trace(time, [(k * UI, bits[k]) for k in index], bits[0])}

    for name, restarts, held in (("a", rises, 0), ("b", falls, 1)):
        freezes = alternate(freeze, restart_split, len(restarts))
        releases = alternate(release, restart_split, len(restarts))
        reset = [(restarts[0] + releases[0], 0)]
        for number, restart in enumerate(restarts[1:-1] if lose_pulse else restarts[1:], 1):
            reset += [(restart + freezes[number], 1), (restart + releases[number], 0)]
        traces[f"xring{name}.rsti"] = trace(time, reset, 1)
        edges = ring(restarts, stop, held, freeze=freeze, release=release, split=restart_split)
        clock = "cka" if name == "a" else "ckb"
        traces[clock] = trace(time, edges, held, VDD / 2 - 0.15, VDD / 2 + 0.15)
        traces[clock + "b"] = trace(time, edges, held, VDD / 2 + 0.15, VDD / 2 - 0.15)

    # Both rings run on one grid here, so each clock edge sits INTERP after both
    edges_a = dict(ring(rises, stop, 0, freeze=freeze, release=release, split=restart_split))
    edges_b = dict(ring(falls, stop, 1, freeze=freeze, release=release, split=restart_split))
    shared = [(instant + INTERP + (level - 0.5) * clock_split, level) for instant, level in edges_a.items()
              if any(abs(instant - other) < 1 * PS and edges_b[other] == level for other in edges_b)]
    traces["ck"] = trace(time, shared, 0)
    shifts = {1: alternate(ddel[0], ddel_split, len(rises)), 0: alternate(ddel[1], ddel_split, len(falls))}
    data = [(k * UI + shifts[bits[k]].pop(0), bits[k]) for k in index]
    data[0] = (data[0][0] - first_early, data[0][1])
    traces["dd"] = trace(time, data[:4] if lose_dd else data, bits[0])
    return {name: (time, value) for name, value in traces.items()}


def test_path_timing_known_answer():
    timing = characterise.path_timing(path_traces(), VDD, UI)
    for ring_name in ("a", "b"):
        assert timing["freeze"][ring_name] == pytest.approx(20, abs=0.1)
        assert timing["release"][ring_name] == pytest.approx(90, abs=0.1)
        assert timing["latency"][ring_name] == pytest.approx(30, abs=0.1)
    assert timing["interp_delay"] == pytest.approx(35, abs=0.1)
    assert timing["ddel_rise"] == pytest.approx(100, abs=0.1)
    assert timing["ddel_fall"] == pytest.approx(90, abs=0.1)

    # Clock path 155 ps, bit centre at dd 95 + 62.5 ps after the data edge
    assert timing["skew"] == pytest.approx(-2.5, abs=0.1)


@pytest.mark.parametrize("freeze, release", [(160, 230), (255, 330)])
def test_path_timing_freeze_near_two_ui(freeze, release):
    # At ss the freeze comes about 2 UI after its data edge, past the next edge of the same kind
    timing = characterise.path_timing(path_traces(freeze=freeze * PS, release=release * PS), VDD, UI)
    for ring_name in ("a", "b"):
        assert timing["freeze"][ring_name] == pytest.approx(freeze, abs=0.1)
        assert timing["release"][ring_name] == pytest.approx(release, abs=0.1)


def test_path_timing_lost_pulse_raises():
    with pytest.raises(SimulationError, match="reset pulses for"):
        characterise.path_timing(path_traces(lose_pulse=True), VDD, UI)


def test_path_timing_ignores_ddel_first_edge():
    timing = characterise.path_timing(path_traces(first_early=50 * PS), VDD, UI)
    assert timing["ddel_rise"] == pytest.approx(100, abs=0.1)
    assert timing["ddel_fall"] == pytest.approx(90, abs=0.1)


@pytest.mark.parametrize("rise, fall", [(290, 280), (280, 290)])
def test_path_timing_ddel_beyond_two_ui(rise, fall):
    # Same-kind data edges come 2 UI apart, so the next dd edge is the previous edge's
    timing = characterise.path_timing(path_traces(ddel=(rise * PS, fall * PS)), VDD, UI)
    assert timing["ddel_rise"] == pytest.approx(rise, abs=0.1)
    assert timing["ddel_fall"] == pytest.approx(fall, abs=0.1)


@pytest.mark.parametrize("split", [4.0, -3.0])
def test_path_timing_splits_ddel_by_toggle(split):
    timing = characterise.path_timing(path_traces(ddel_split=split * PS), VDD, UI)
    assert timing["ddel_toggle"]["rising"] == pytest.approx((100 + split / 2, 100 - split / 2), abs=0.1)
    assert timing["ddel_toggle"]["falling"] == pytest.approx((90 + split / 2, 90 - split / 2), abs=0.1)
    assert np.ravel(timing["restart_toggle"]["a"]) == pytest.approx([20, 90, 20, 90], abs=0.1)


@pytest.mark.parametrize("split", [3.4, -4.0])
def test_path_timing_splits_the_restarts_by_toggle(split):
    timing = characterise.path_timing(path_traces(restart_split=split * PS), VDD, UI)
    for ring_name in ("a", "b"):
        (freeze_up, release_up), (freeze_down, release_down) = timing["restart_toggle"][ring_name]
        assert (freeze_up, freeze_down) == pytest.approx((20 + split / 2, 20 - split / 2), abs=0.1)
        assert (release_up, release_down) == pytest.approx((90 + split / 2, 90 - split / 2), abs=0.1)
    assert timing["ddel_toggle"]["falling"] == pytest.approx((90, 90), abs=0.1)


@pytest.mark.parametrize("split", [2.7, -1.5])
def test_path_timing_reads_the_clock_split(split):
    timing = characterise.path_timing(path_traces(clock_split=split * PS), VDD, UI)
    assert timing["interp_split"] == pytest.approx(split, abs=0.1)
    assert timing["interp_delay"] == pytest.approx(35, abs=0.6)


def test_toggle_rising_counts_each_kind_from_release():
    assert characterise.toggle_rising(7).tolist() == [True, True, False, False, True, True, False]


def test_path_timing_lost_data_edges_raise():
    with pytest.raises((SimulationError, ValueError)):
        characterise.path_timing(path_traces(lose_dd=True), VDD, UI)


def test_path_timing_missing_trace_raises():
    traces = path_traces()
    del traces["xringb.rsti"]
    with pytest.raises(KeyError):
        characterise.path_timing(traces, VDD, UI)


def test_model_gives_the_path_skew_of_its_own_parameters():
    timing = characterise.path_timing(path_traces(), VDD, UI)
    lane = characterise.LaneParameters(
        corner="tt", vdd=VDD, cscale=1.0, vref=VDD / 2, trim=32, trim_flip=32, codes={"a": 98, "b": 98},
        ring_hz={"a": 4e9, "b": 4e9}, ring_errors={"a": 0.0, "b": 0.0},
        overdrive_mv=np.array([10.0, 160.0]), comparator_rise_ps=np.array([40.0, 40.0]),
        comparator_fall_ps=np.array([40.0, 40.0]),
        freeze_ps=timing["freeze"], release_ps=timing["release"], latency_ps=timing["latency"],
        interp_delay_ps=timing["interp_delay"], spacing_ps=np.array([-100.0, 0.0, 100.0]),
        interp_error_ps=np.zeros(3), interp_swing_mv=np.full(3, 400.0),
        ddel_rise_ps=timing["ddel_rise"], ddel_fall_ps=timing["ddel_fall"], skew_ps=timing["skew"],
        latch_follow_ps=20.0)
    assert characterise.model_skew(lane, timing, UI) == pytest.approx(-2.5, abs=0.2)
    lane.interp_delay_ps += 10
    assert characterise.model_skew(lane, timing, UI) == pytest.approx(7.5, abs=0.2)


# ------------------------------------------------------------------------------
# Narrow pulses through ddel
# ------------------------------------------------------------------------------

def narrow_traces(shorten, swallow=(), first_early=0.0, fall_split=0.0, unpair=(), resync=True):
    """ddel of 200 ps that shortens high pulses of width w by shorten(w) and drops those with a width in swallow.

    The first edge of the deck passes first_early sooner, as from ddel's DC solution at ff.
    High pulses with a width in unpair lose their opening edge alone, so that dd turns
    over against d from each of them, as at ss, until hold puts it back in step before
    the low pulses (unless not resync).
    """
    edges, stop = characterise.narrow_edges()
    time = np.arange(0, stop + 300 * PS, STEP)
    levels = [(index + 1) % 2 for index in range(len(edges))]
    passed, lone = list(levels), []
    delayed = {index: instant + 200 * PS for index, instant in enumerate(edges)}
    delayed[0] -= first_early
    up = characterise.narrow_toggles()
    for index in range(len(edges)):
        if levels[index] == 0:
            delayed[index] += (fall_split / 2 if up[index] else -fall_split / 2) * PS
    for index, width in enumerate(sorted(characterise.WIDTHS_PS, reverse=True)):
        opening = characterise.LEAD_EDGES + 2 * index
        closing = opening + 1
        if width in swallow:
            del delayed[opening], delayed[closing]
        elif width in unpair:
            del delayed[opening]
            lone.append(opening)
        else:
            delayed[closing] -= shorten(width) * PS
    # A lost opening edge turns dd over against d until the next one
    flip, cleared = 0, []
    for index in range(len(edges)):
        flip ^= index in lone
        if resync and flip and index == characterise.LEAD_EDGES + 2 * len(characterise.WIDTHS_PS):
            flip, cleared = 0, [(characterise.narrow_hold(edges)[1] + 200 * PS, 0)]
        passed[index] = levels[index] ^ flip
    data = list(zip(edges, levels))
    shifted = [(instant, passed[index]) for index, instant in delayed.items()] + cleared
    return {"d": (time, trace(time, data, 0, ramp=2 * PS)), "dd": (time, trace(time, shifted, 0, ramp=2 * PS))}


def test_narrow_table_reaches_below_the_swallowed_widths():
    assert min(characterise.WIDTHS_PS) == 10 and max(characterise.WIDTHS_PS) == 250
    assert set(range(10, 70, 5)) <= set(characterise.WIDTHS_PS)
    edges, stop = characterise.narrow_edges()
    count = len(characterise.WIDTHS_PS)
    assert len(edges) == 4 * count + 1 + characterise.LEAD_EDGES
    assert stop == pytest.approx(edges[-1] + characterise.DDEL_REACH)
    # hold is asserted with the line low between the last high pulse and the low ones
    last = edges[characterise.LEAD_EDGES + 2 * count - 1]
    hold = characterise.narrow_hold(edges)
    assert hold == pytest.approx([150 * PS, last + 150 * PS, last + 450 * PS])
    assert edges[characterise.LEAD_EDGES + 2 * count] == pytest.approx(last + 600 * PS)
    # toggles count afresh from each release
    up = characterise.narrow_toggles()
    assert up.size == len(edges)
    assert up[characterise.LEAD_EDGES + 2 * count:][:4].tolist() == [True, True, False, False]


def test_narrow_pwl_keeps_the_slope_of_a_pulse_under_the_edge_time():
    # A 10 ps high pulse and a 15 ps low one with 20 ps edges peak where their ramps meet
    text = characterise.narrow_pwl([100 * PS, 110 * PS, 300 * PS, 600 * PS, 615 * PS], 1000 * PS, 20 * PS)
    values = text.replace("PWL(", "").replace("+ )", "").replace("+", "").split()
    times, levels = [float(value) for value in values[::2]], values[1::2]
    assert np.all(np.diff(times) > 0)
    assert levels == ["0", "0", "{vdd*0.75}", "0", "0", "{vdd}", "{vdd}", "{vdd*0.125}", "{vdd}", "{vdd}"]
    assert times[2] == pytest.approx(105 * PS) and times[7] == pytest.approx(607.5 * PS)
    # Wider pulses are written as level_pwl writes them
    edges = [100 * PS, 200 * PS, 500 * PS]
    assert characterise.narrow_pwl(edges, 1000 * PS) == characterise.stimulus.level_pwl(edges, 1000 * PS, 0)


def test_narrow_pwl_refuses_crowded_edges():
    with pytest.raises(ValueError):
        characterise.narrow_pwl([100 * PS, 110 * PS, 125 * PS], 1000 * PS, 20 * PS)
    with pytest.raises(ValueError):
        characterise.narrow_pwl([100 * PS, 90 * PS], 1000 * PS, 20 * PS)
    with pytest.raises(ValueError):
        characterise.narrow_pwl([100 * PS, 995 * PS], 1000 * PS, 20 * PS)


def test_narrow_widths_known_answer():
    traces = narrow_traces(lambda width: max(0, 100 - width) / 12.5)
    widths, high, low, lost = characterise.narrow_widths(traces, VDD)
    assert widths.tolist() == list(characterise.WIDTHS_PS)
    assert high == pytest.approx([-7.2, -6.8, -6.4, -6.0, -5.6, -5.2, -4.8, -4.4, -4.0, -3.6, -3.2, -2.8, -2.0, -0.8,
                                  0.0, 0.0], abs=0.1)
    assert low == pytest.approx([0.0] * len(widths), abs=0.1)
    assert lost == {"high": {}, "low": {}}


@pytest.mark.parametrize("split", [-3.4, 2.0])
def test_narrow_widths_take_out_the_toggle(split):
    traces = narrow_traces(lambda width: 0, fall_split=split)
    count = len(characterise.WIDTHS_PS)

    # Falling edges of every other high pulse from the widest turn chain B's toggle up
    _, high, low, _ = characterise.narrow_widths(traces, VDD)
    assert high[::-1] == pytest.approx(([0.0, split] * count)[:count], abs=0.1)
    toggle = {"rising": (200.0, 200.0), "falling": (200.0 + split / 2, 200.0 - split / 2)}
    _, high, low, _ = characterise.narrow_widths(traces, VDD, toggle)
    assert high == pytest.approx([0.0] * count, abs=0.1)
    assert low == pytest.approx([0.0] * count, abs=0.1)


def test_narrow_widths_ignore_ddel_first_edge():
    widths, high, low, _ = characterise.narrow_widths(narrow_traces(lambda width: 0, first_early=50 * PS), VDD)
    assert high == pytest.approx([0.0] * len(widths), abs=0.1)
    assert low == pytest.approx([0.0] * len(widths), abs=0.1)


def test_narrow_widths_swallowed_pulse():
    widths, high, low, lost = characterise.narrow_widths(narrow_traces(lambda width: 0, swallow=(10, 15)), VDD)
    assert high[:2] == pytest.approx([-20.0, -30.0], abs=0.1)
    assert high[2:] == pytest.approx([0.0] * (len(widths) - 2), abs=0.1)
    assert lost == {"high": {10: "swallowed", 15: "swallowed"}, "low": {}}


def test_narrow_widths_mark_a_pulse_with_one_edge_lost():
    # dd turns over at the 35 ps pulse's closing edge and back at the 30 ps one's
    traces = narrow_traces(lambda width: 0, swallow=(10, 15, 20, 25), unpair=(35, 30))
    widths, high, low, lost = characterise.narrow_widths(traces, VDD)
    assert lost["high"] == {10: "swallowed", 15: "swallowed", 20: "swallowed", 25: "swallowed",
                            30: "unpaired", 35: "unpaired"}
    assert high[4:6] == pytest.approx([-60.0, -70.0], abs=0.1)
    assert high[6:] == pytest.approx([0.0] * (len(widths) - 6), abs=0.1)
    assert low == pytest.approx([0.0] * len(widths), abs=0.1)


def test_narrow_widths_read_the_low_pulses_after_a_lost_edge():
    # dd stays turned over from the 20 ps high pulse on, as at tt, until hold
    widths, high, low, lost = characterise.narrow_widths(narrow_traces(lambda width: 0, unpair=(20,)), VDD)
    assert lost["high"][20] == "unpaired" and lost["low"] == {}
    assert low == pytest.approx([0.0] * len(widths), abs=0.1)
    with pytest.raises(SimulationError, match="after hold"):
        characterise.narrow_widths(narrow_traces(lambda width: 0, unpair=(20,), resync=False), VDD)


def test_narrow_widths_garbled_raise():
    traces = narrow_traces(lambda width: 0)
    time, data = traces["d"]
    with pytest.raises(SimulationError):
        characterise.narrow_widths({"d": (time, data), "dd": (time, np.zeros_like(time))}, VDD)
    with pytest.raises(SimulationError):
        characterise.narrow_widths({"d": (time, np.zeros_like(time)), "dd": traces["dd"]}, VDD)
    # A pulse missing at d, as from a deck of another width table
    edges, _ = characterise.narrow_edges()
    short = [(instant, (index + 1) % 2) for index, instant in enumerate(edges[:-2])]
    with pytest.raises(SimulationError):
        characterise.narrow_widths({"d": (time, trace(time, short, 0, ramp=2 * PS)), "dd": traces["dd"]}, VDD)


def test_lost_widths_become_figures():
    lane = SimpleNamespace(narrow_lost={"high": {10: "swallowed", 15: "swallowed", 20: "unpaired"}, "low": {}})
    assert characterise.LaneParameters.widest_lost(lane, "high") == 15.0
    assert characterise.LaneParameters.widest_lost(lane, "high", "unpaired") == 20.0
    assert np.isnan(characterise.LaneParameters.widest_lost(lane, "low"))
    assert np.isnan(characterise.LaneParameters.widest_lost(SimpleNamespace(narrow_lost=None), "high"))


# ------------------------------------------------------------------------------
# Polarity latch sweep
# ------------------------------------------------------------------------------
# Slots behave as a latch with the given follow and hold time and delay: a
# crossing that leads the close by at least the follow time passes after the
# delay, one a little later passes late, one within the hold time after the
# close or before it disturbs p without passing, and a later one leaves p alone.

def ramp(time, at, start, end, edge=8 * PS):
    return start + (end - start) * np.clip((time - at) / edge + 0.5, 0.0, 1.0)


def latch_traces(follow=(10.0, 13.0), hold=(4.0, 7.0), delay=(15.0, 18.0), leads=characterise.LATCH_LEADS_PS):
    time = np.arange(0, characterise.LATCH_STOP, 0.5 * PS)
    close = characterise.LATCH_CLOSE
    traces = {}
    for kind, new, side in (("r", 1, 0), ("f", 0, 1)):
        old = VDD * (1 - new)
        for index, lead in enumerate(leads):
            src = close - lead * PS
            traces[f"rsti_{kind}{index}"] = (time, ramp(time, close, 0.0, VDD))
            traces[f"src_{kind}{index}"] = (time, ramp(time, src, old, VDD - old))
            if lead >= follow[side]:
                p = ramp(time, src + delay[side] * PS, old, VDD - old)
            elif lead >= follow[side] - 5:
                p = ramp(time, src + 1.5 * delay[side] * PS, old, VDD - old)
            elif lead > -hold[side]:
                bump = 0.3 * VDD * np.exp(-((time - close - 15 * PS) / (5 * PS)) ** 2)
                p = old + (bump if new else -bump)
            else:
                p = np.full_like(time, old)
            traces[f"p_{kind}{index}"] = (time, p)
    return traces


def test_latch_times_known_answer():
    # Follow 10 and 13 ps and hold 4 and 7 ps read at the 3 ps grid's passing slots
    follow, hold = characterise.latch_times(latch_traces(), VDD)
    assert follow == pytest.approx(15.0, abs=0.3)
    assert hold == pytest.approx(9.0, abs=0.3)


def test_latch_times_take_the_worse_direction_either_way_round():
    follow, hold = characterise.latch_times(latch_traces(follow=(13.0, 10.0), hold=(7.0, 4.0)), VDD)
    assert follow == pytest.approx(15.0, abs=0.3)
    assert hold == pytest.approx(9.0, abs=0.3)
    follow, hold = characterise.latch_times(latch_traces(follow=(25.0, 10.0), hold=(1.0, 10.0)), VDD)
    assert follow == pytest.approx(27.0, abs=0.3)
    assert hold == pytest.approx(12.0, abs=0.3)


def test_latch_times_missing_slot_fails():
    traces = latch_traces()
    del traces["p_f4"]
    with pytest.raises(SimulationError, match="no trace of slot f4"):
        characterise.latch_times(traces, VDD)


def test_latch_times_refuse_a_latch_that_never_follows():
    traces = latch_traces()
    last = len(characterise.LATCH_LEADS_PS) - 1
    time, src = traces[f"src_r{last}"]
    traces[f"p_r{last}"] = (time, np.zeros_like(time))
    with pytest.raises(SimulationError, match="never followed"):
        characterise.latch_times(traces, VDD)


def test_latch_times_refuse_a_sweep_too_short_for_the_hold():
    with pytest.raises(SimulationError, match="longest lag"):
        characterise.latch_times(latch_traces(hold=(4.0, 44.0)), VDD)


def test_latch_sweep_runs_each_slot_once_in_small_decks(monkeypatch, tmp_path):
    traces, decks = latch_traces(), []

    def run(deck, folder, name):
        decks.append(deck)

    def read(path, probes):
        return {name: traces[name] for name in probes}

    monkeypatch.setattr(characterise.ngspice, "run", run)
    monkeypatch.setattr(characterise.wave, "read", read)
    monkeypatch.setattr(characterise, "deck_head", lambda corner, title: "")
    monkeypatch.setattr(characterise, "rails", lambda: "")
    corner = SimpleNamespace(folder=tmp_path, vdd=VDD)
    assert characterise.latch_characterise(corner) == pytest.approx((15.0, 9.0), abs=0.3)
    placed = [line.split()[0][5:] for deck in decks for line in deck.splitlines() if line.startswith("xpol_")]
    assert sorted(placed) == sorted(slot for slot, _, _ in characterise.latch_slots())
    assert max(deck.count("xpol_") for deck in decks) == characterise.LATCH_DECK_SLOTS


@pytest.mark.parametrize("net, slot", [("src", "r3"), ("rsti", "f7")])
def test_latch_times_refuse_a_garbled_trace(net, slot):
    traces = latch_traces()
    time, _ = traces[f"{net}_{slot}"]
    traces[f"{net}_{slot}"] = (time, VDD * (np.sin(time / (50 * PS)) > 0))
    with pytest.raises(SimulationError, match=f"{net} of slot {slot}"):
        characterise.latch_times(traces, VDD)
