# ==============================================================================
# test_stimulus.py    lane stimulus tests
# ==============================================================================

import re

import numpy as np
import pytest

from microburst.prbs import prbs7
from microburst.stimulus import pwl, lane_plan

VDD = 0.7


def _evaluate(text, times):
    body = re.sub(r"[\n+]", " ", text.replace("PWL(", "").replace(")", ""))
    values = np.array(body.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    return np.interp(times, values[:, 0], values[:, 1])


@pytest.fixture(params=[8e9, 4e9])
def stimulus(request):
    return lane_plan(request.param, vdd=VDD)


# ------------------------------------------------------------------------------
# Bit sequence
# ------------------------------------------------------------------------------

def test_ui_follows_bitrate():
    assert lane_plan().ui == pytest.approx(125e-12)
    assert lane_plan(4e9).ui == pytest.approx(250e-12)


def test_burst_layout(stimulus):
    bits, seg = stimulus.bits, stimulus.segments
    prbs = prbs7(127 + 34, 0x7F)

    assert bits[seg["pre1"].start:seg["pre1"].end] == [1, 0]
    assert bits[seg["prbs1"].start:seg["prbs1"].end] == prbs[:127]
    assert bits[seg["post1"].start:seg["post1"].end] == [1, 0] * 12
    assert seg["pre2"].count == 2 and seg["post2"].count == 12
    assert bits[seg["prbs2"].start:seg["prbs2"].end] == prbs[127:]
    assert seg["prbs2"].count >= 34

    idle = seg["idle"]
    assert set(bits[idle.start:idle.end]) == {0}
    assert stimulus.hold_fall - stimulus.hold_rise >= 20e-9
    assert idle.t_start < stimulus.hold_rise < stimulus.hold_fall < idle.t_stop
    assert seg["prbs1"].t_start == pytest.approx(seg["prbs1"].start * stimulus.ui)
    assert seg["pre2"].start == idle.end


def test_segments_tile_the_stream(stimulus):
    ordered = list(stimulus.segments.values())
    assert ordered[0].start == 0
    assert all(a.end == b.start for a, b in zip(ordered, ordered[1:]))
    assert ordered[-1].end == len(stimulus.bits)


# ------------------------------------------------------------------------------
# Hold timing
# ------------------------------------------------------------------------------

def test_hold_timing(stimulus):
    ui = stimulus.ui
    postamble_end = stimulus.segments["post1"].t_stop
    preamble = stimulus.segments["pre2"].t_start

    assert stimulus.hold_rise == pytest.approx(postamble_end + 4 * ui)
    assert 0 < preamble - stimulus.hold_fall <= 2e-9
    assert stimulus.segments["pre1"].t_start - stimulus.hold_start > 0
    for release in (stimulus.hold_start, stimulus.hold_fall):
        assert (release / ui) % 1 == pytest.approx(0.37, abs=1e-6)


def test_hold_pwl(stimulus):
    start, rise, fall = stimulus.hold_start, stimulus.hold_rise, stimulus.hold_fall
    probe = [0, start, start + 20e-12, rise - 20e-12, rise, rise + 20e-12, fall - 20e-12, fall, fall + 20e-12]
    values = _evaluate(stimulus.hold_pwl, probe)
    assert values == pytest.approx([VDD, VDD / 2, 0, 0, VDD / 2, VDD, VDD, VDD / 2, 0])


# ------------------------------------------------------------------------------
# PWL sources
# ------------------------------------------------------------------------------

def test_victim_pwl_levels_and_edges(stimulus):
    ui, bits = stimulus.ui, np.array(stimulus.bits)
    centres = (np.arange(bits.size) + 0.5) * ui
    assert _evaluate(stimulus.victim_pwl, centres) == pytest.approx(bits * VDD)

    # 50 % points on the grid, 20 ps from 0 to vdd
    edge = np.flatnonzero(np.diff(bits) == 1)[0] + 1
    values = _evaluate(stimulus.victim_pwl, [edge * ui - 10e-12, edge * ui, edge * ui + 10e-12])
    assert values == pytest.approx([0, VDD / 2, VDD])


def test_pwl_keeps_vdd_parameter():
    text = lane_plan().victim_pwl
    assert text.startswith("PWL(") and text.rstrip().endswith(")")
    assert "{vdd}" in text and "0.7" not in text


def test_neighbours(stimulus):
    victim = stimulus.bits
    first, second = stimulus.neighbour_bits
    assert len(first) == len(second) == len(victim)
    assert first != second

    # Continuous PRBS7 never holds a run longer than 7
    for stream in (first, second):
        runs = np.diff(np.flatnonzero(np.diff(np.r_[-1, stream, -1])))
        assert runs.max() <= 7
    prbs = stimulus.segments["prbs1"]
    assert first[prbs.start:prbs.end] != victim[prbs.start:prbs.end]

    centres = (np.arange(len(first)) + 0.5) * stimulus.ui
    assert _evaluate(stimulus.neighbour_pwl[1], centres) == pytest.approx(np.array(second) * VDD)


def test_bad_edge_raises():
    with pytest.raises(ValueError):
        pwl([0, 1], 125e-12, edge=150e-12)
    with pytest.raises(ValueError):
        lane_plan(prbs_second=20)
