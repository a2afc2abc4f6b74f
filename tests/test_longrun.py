# ==============================================================================
# test_longrun.py    long-run bench figures on built waveforms
# ==============================================================================

import numpy as np
import pytest

from microburst import longrun, rings
from microburst.ngspice import SimulationError
from tests.test_characterise import trace as edge_trace

PS = 1e-12
UI = longrun.UI
VDD = 0.7
STEP = 1 * PS

# Each ring restarts FREEZE after its data edge, is released at RELEASE and
# makes its first edge LATENCY later, then one edge a UI scaled by its drift.
# An edge due more than T/8 after a freeze is lost, so a ring that gains that
# much over a long run restarts in antiphase. s2p crosses T/4 ahead of ck.

FREEZE, RELEASE, LATENCY, INTERP, LEAD = 20 * PS, 90 * PS, 30 * PS, 35 * PS, 62.5 * PS


def trace(time, edges, initial, low=0.0, high=VDD):
    return edge_trace(time, edges, initial, low, high, ramp=6 * PS)


def ring(restarts, stop, initial, drift):
    edges, level = [], initial
    half = UI / (1 + drift)
    for index, restart in enumerate(restarts):
        limit = restarts[index + 1] + FREEZE + UI / 4 if index + 1 < len(restarts) else stop
        instant = restart + RELEASE + LATENCY
        while instant < limit:
            level = 1 - level
            edges.append((instant, level))
            instant += half
    return edges


def long_traces(drift_a=0.0, drift_b=0.0, drop_ck=()):
    bits, _ = longrun.long_plan(UI)
    stop = (len(bits) + 4) * UI
    time = np.arange(0, stop, STEP)
    index = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    traces = {"d": trace(time, [(k * UI, bits[k]) for k in index], bits[0])}
    edges = {}
    for name, restarts, held, drift in (("a", [k * UI for k in index if bits[k]], 0, drift_a),
                                        ("b", [k * UI for k in index if not bits[k]], 1, drift_b)):
        reset = [(restarts[0] + RELEASE, 0)]
        for restart in restarts[1:]:
            reset += [(restart + FREEZE, 1), (restart + RELEASE, 0)]
        traces[f"xring{name}.rsti"] = trace(time, reset, 1)
        edges[name] = ring(restarts, stop, held, drift)
        clock = "cka" if name == "a" else "ckb"
        traces[clock] = trace(time, edges[name], held, VDD / 2 - 0.15, VDD / 2 + 0.15)
        traces[clock + "b"] = trace(time, edges[name], held, VDD / 2 + 0.15, VDD / 2 - 0.15)
        traces[f"xring{name}.s2p"] = trace(time, [(instant - LEAD, level) for instant, level in edges[name]], held)

    # Rings in phase give one ck edge a UI; an edge with no partner of its level is lost
    shared = []
    for instant, level in edges["a"]:
        partners = [other for other, other_level in edges["b"] if other_level == level and abs(other - instant) < 64 * PS]
        if partners:
            shared.append(((instant + partners[0]) / 2 + INTERP, level))
    shared = [edge for number, edge in enumerate(shared) if number not in drop_ck]
    traces["ck"] = trace(time, shared, 0)
    return {name: (time, level) for name, level in traces.items()}, (bits, _)


def figures(traces, plan, follow=10.0, hold=2.0):
    return longrun.long_figures(traces, VDD, plan, follow, hold, UI)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_rings_on_target_restart_in_phase():
    traces, plan = long_traces()
    values = figures(traces, plan)
    assert values["out_of_phase"] == 0
    assert values["ck_edges_lost"] == 0 and values["ck_edges_extra"] == 0
    assert values["longest_a_ui"] == pytest.approx(129, abs=0.01)
    assert values["longest_b_ui"] == pytest.approx(129, abs=0.01)

    # The ring edge before each data edge sits 5 ps ahead of it, so s2p crossed
    # 67.5 ps before and crosses 57.5 ps after the data edge
    assert values["latch_before_ps"] == pytest.approx(87.5 - 10.0, abs=0.1)
    assert values["latch_after_ps"] == pytest.approx(37.5 - 2.0, abs=0.1)


def test_follow_and_hold_fall_on_their_own_sides():
    traces, plan = long_traces()
    values = figures(traces, plan, follow=2.0, hold=10.0)
    assert values["latch_before_ps"] == pytest.approx(85.5, abs=0.1)
    assert values["latch_after_ps"] == pytest.approx(27.5, abs=0.1)


def test_a_slow_ring_narrows_the_side_before():
    # 0.15 % slow over 128 UI is 24 ps later on the long restart
    traces, plan = long_traces(drift_b=-0.0015)
    values = figures(traces, plan)
    assert values["out_of_phase"] == 0
    assert values["latch_before_ps"] == pytest.approx(87.5 - 24.0 - 10.0, abs=0.3)
    assert values["latch_after_ps"] == pytest.approx(35.5, abs=0.1)


def test_a_fast_ring_widens_the_side_before():
    # The freeze cuts a fast ring's next edge, so the side after stays as the
    # restart sets it. Ring B on target sets both worst sides.
    traces, plan = long_traces(drift_a=0.0015)
    values = figures(traces, plan)
    assert values["out_of_phase"] == 0
    assert values["latch_before_ps"] == pytest.approx(77.5, abs=0.1)
    assert values["latch_after_ps"] == pytest.approx(35.5, abs=0.1)
    traces, plan = long_traces(drift_a=0.0015, drift_b=0.0015)
    assert figures(traces, plan)["latch_before_ps"] == pytest.approx(77.5 + 0.19, abs=0.05)


@pytest.mark.parametrize("drifts", [(0.01, 0.0), (0.0, 0.01)])
def test_a_ring_far_off_restarts_out_of_phase_and_ck_loses_edges(drifts):
    traces, plan = long_traces(*drifts)
    values = figures(traces, plan)
    assert values["out_of_phase"] >= 1
    assert values["ck_edges_lost"] >= 1


def test_lost_ck_edges_are_counted():
    # A lost edge leaves ck at its level, so the next one is lost with it
    traces, plan = long_traces(drop_ck=(100, 101, 150, 151, 152, 153))
    values = figures(traces, plan)
    assert values["out_of_phase"] == 0
    assert values["ck_edges_lost"] == 6


def test_missing_trace_fails():
    traces, plan = long_traces()
    del traces["xringb.s2p"]
    with pytest.raises(KeyError):
        figures(traces, plan)


def test_a_single_long_restart_fails(monkeypatch):
    short = longrun.long_plan
    monkeypatch.setattr(longrun, "long_plan", lambda ui=UI: (short(ui)[0][:-80] + [0] * 2, short(ui)[1]))
    traces, plan = long_traces()
    with pytest.raises(SimulationError, match="after a long run, not twice"):
        figures(traces, plan)


def test_a_ring_that_never_restarts_fails():
    traces, plan = long_traces()
    time, _ = traces["xringa.rsti"]
    traces["xringa.rsti"] = (time, np.zeros_like(time))
    with pytest.raises(SimulationError, match="restarted 0 times"):
        figures(traces, plan)


def test_a_stuck_clock_loses_every_edge():
    traces, plan = long_traces()
    time, _ = traces["ck"]
    traces["ck"] = (time, np.zeros_like(time))
    bits, _ = plan
    assert figures(traces, plan)["ck_edges_lost"] == pytest.approx(len(bits) - longrun.JUDGED, abs=1)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def table(step=0.0008):
    # 4 GHz at code 1000, each code 0.08 % slower than the one below
    codes = np.arange(rings.TOP_CODE + 1)
    return rings.RingTable(band=0, preset=0, periods=0.25e-9 * (1 + step * (codes - 1000)))


def test_off_code_known_answer():
    # 0.15 % needs two codes of 0.08 %, one fast and one slow
    assert longrun.off_code(table(), 0.0015, True) == 998
    assert longrun.off_code(table(), 0.0015, False) == 1002
    assert longrun.off_code(table(0.0004), 0.0015, True) == 996


def test_off_code_refuses_a_table_that_cannot_reach():
    with pytest.raises(SimulationError):
        longrun.off_code(table(1e-7), 0.0015, True)
    with pytest.raises(ValueError):
        longrun.off_code(table(), -0.0015, True)


def test_long_plan_holds_both_long_runs():
    bits, release = longrun.long_plan(UI)
    text = "".join(map(str, bits))
    assert "0" + "1" * 64 + "0" * 64 + "1" * 65 + "0" * 64 + "1" * 64 + "0" in text
    assert release < (longrun.characterise.PATH_LEAD - 1) * UI


# ------------------------------------------------------------------------------
# Repeated rows
# ------------------------------------------------------------------------------

def test_forward_drops_repeated_rows_only():
    time = np.array([0.0, 1.0, 2.0, 2.0, 3.0]) * PS
    traces = {"d": (time, np.array([0.0, 0.1, 0.2, 0.25, 0.3])), "ck": (time.copy(), np.arange(5.0))}
    kept = longrun.forward(traces)
    assert kept["d"][0] / PS == pytest.approx([0, 1, 2, 3])
    assert kept["d"][1] == pytest.approx([0.0, 0.1, 0.2, 0.3])
    assert kept["ck"][1] == pytest.approx([0, 1, 2, 4])


def test_forward_refuses_a_time_axis_that_runs_back_or_differs():
    time = np.array([0.0, 2.0, 1.0, 3.0]) * PS
    with pytest.raises(SimulationError, match="backwards"):
        longrun.forward({"d": (time, np.zeros(4))})
    with pytest.raises(SimulationError, match="one time axis"):
        longrun.forward({"d": (np.arange(4.0), np.zeros(4)), "ck": (np.arange(5.0), np.zeros(5))})


# ------------------------------------------------------------------------------
# Codes checked on a lone ring
# ------------------------------------------------------------------------------

class LoneRing:
    """A lone ring that runs the table's frequency times scale, and notes each code run."""

    def __init__(self, scale):
        self.scale, self.codes = scale, []

    def __call__(self, corner, code, band, preset, tag="", expected_hz=None):
        self.codes.append(code)
        return table().hz(code) * self.scale


def test_set_off_steps_on_while_the_ring_is_short(monkeypatch):
    # The lone ring runs 0.1 % slower than the table, so the fast code moves down
    # by the shortfall over the table's 0.08 % a code
    lone = LoneRing(0.999)
    monkeypatch.setattr(longrun.rings, "measure", lone)
    code, error = longrun.set_off(None, table(), "a", True)
    assert lone.codes == [998, 996]
    assert code == 996 and error == pytest.approx(0.999 / (1 - 4 * 0.0008) - 1, abs=1e-6)
    lone.codes.clear()
    code, error = longrun.set_off(None, table(), "b", False)
    assert lone.codes == [1002] and error <= -0.0015


def test_set_off_reaches_a_ring_far_from_its_table(monkeypatch):
    # 1 % slow against the table, about 12 codes, as the table lies at ss
    lone = LoneRing(0.99)
    monkeypatch.setattr(longrun.rings, "measure", lone)
    code, error = longrun.set_off(None, table(), "a", True)
    assert lone.codes == [998, 985] and code == 985 and error >= 0.0015


def test_next_code_moves_the_right_way_by_the_shortfall():
    assert longrun.next_code(table(), 998, 0.0005, True) == 996
    assert longrun.next_code(table(), 1002, -0.0005, False) == 1004
    assert longrun.next_code(table(), 998, 0.00149, True) == 997


class StuckRing:
    """A ring that runs 1 % slow on every code."""

    def __call__(self, corner, code, band, preset, tag="", expected_hz=None):
        return 0.99 * 4e9


def test_set_off_gives_up_after_its_tries(monkeypatch):
    monkeypatch.setattr(longrun.rings, "measure", StuckRing())
    with pytest.raises(SimulationError, match="not 0.15 % fast"):
        longrun.set_off(None, table(), "a", True)
