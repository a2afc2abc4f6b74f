# ==============================================================================
# test_model.py    bit-level lane model
# ==============================================================================

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from microburst import channel, characterise, measure, model, modelbench, stimulus, training
from microburst.ngspice import SimulationError
from microburst.prbs import prbs7

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UI = 125 * PS
VDD = 0.7


def parameters(**changes):
    """A lane whose clock path is exactly half a UI longer than ddel, with ideal rings and vref at mid swing."""
    values = dict(
        corner="tt", vdd=VDD, cscale=1.0, vref=VDD / 2, trim=32, trim_flip=32, codes={"a": 98, "b": 98},
        ring_hz={"a": 4e9, "b": 4e9}, ring_errors={"a": 0.0, "b": 0.0},
        overdrive_mv=np.array([10.0, 25.0, 60.0, 160.0]),
        comparator_rise_ps=np.array([40.0, 40.0, 40.0, 40.0]), comparator_fall_ps=np.array([40.0, 40.0, 40.0, 40.0]),
        freeze_ps={"a": 20.0, "b": 20.0}, release_ps={"a": 90.0, "b": 90.0}, latency_ps={"a": 30.0, "b": 30.0},
        interp_delay_ps=35.0,
        spacing_ps=np.array([-100.0, -64.0, -30.0, 0.0, 30.0, 64.0, 100.0]),
        interp_error_ps=np.array([24.0, 12.0, 3.0, 0.0, 3.0, 12.0, 24.0]),
        interp_swing_mv=np.array([220.0, 380.0, 440.0, 467.0, 440.0, 380.0, 220.0]),
        ddel_rise_ps=92.5, ddel_fall_ps=92.5, skew_ps=0.0, latch_follow_ps=31.25)
    values.update(changes)
    return characterise.LaneParameters(**values)


def clock_offsets(lane, bits, counted, offset_mv=0.0, hold=()):
    run = model.simulate(lane, bits, UI, offset_mv, hold=hold)
    bit0 = measure.data_latency(bits, UI, run.data_edges)
    margins = measure.sampling_margins(bits, counted, bit0, UI, run.clock_edges, run.data_edges)
    return margins, run


# Every edge of one kind has the same history in a 1100 pattern, so the channel
# delays each by the same amount and the clock must sit at a fixed offset.
PATTERN = [0] * 8 + [1, 0] * 4 + [1, 1, 0, 0] * 20 + [1, 0] * 4 + [0] * 4
COUNTED = range(20, 92)


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def test_pad_settles_at_the_resistive_divider():
    rlgc = channel.load_rlgc()
    line = rlgc.resistance_dc * rlgc.length
    time, pad = model.pad_voltage(VDD, 1.0, [0] * 4 + [1] * 60, UI)
    settled = np.interp(60 * UI, time, pad)
    assert settled == pytest.approx(VDD / 2 + (VDD / 2) * 50 / (100 + line), abs=0.005)
    assert np.interp(1 * UI, time, pad) == pytest.approx(VDD / 2 - (VDD / 2) * 50 / (100 + line), abs=0.005)


@pytest.mark.parametrize("rscale", [0.85, 1.15])
def test_pad_follows_the_termination_spread(rscale):
    rlgc = channel.load_rlgc()
    line = rlgc.resistance_dc * rlgc.length
    load = 50 * rscale
    time, pad = model.pad_voltage(VDD, 1.0, [0] * 4 + [1] * 60, UI, rscale=rscale)
    assert np.interp(60 * UI, time, pad) == pytest.approx(VDD / 2 + (VDD / 2) * load / (50 + line + load), abs=0.002)


def test_pad_needs_a_clean_stream():
    with pytest.raises(ValueError):
        model.pad_voltage(VDD, 1.0, [0, 1, 2], UI)
    with pytest.raises(ValueError):
        model.pad_voltage(VDD, 1.0, [], UI)
    with pytest.raises(ValueError):
        model.pad_voltage(VDD, 1.0, [0, 1] * 10, 100.3 * PS)
    with pytest.raises(ValueError):
        model.pad_voltage(VDD, 1.0, [0, 1] * 10, UI, neighbours=[[0, 1] * 4, [0, 1] * 10])


# ------------------------------------------------------------------------------
# Clock placement
# ------------------------------------------------------------------------------

def test_centred_clock_known_answer():
    margins, run = clock_offsets(parameters(), PATTERN, COUNTED)
    assert np.abs(margins.offset).max() < 1.5
    late, _ = clock_offsets(parameters(interp_delay_ps=42.0), PATTERN, COUNTED)
    assert late.offset - margins.offset == pytest.approx(np.full(len(COUNTED), 7.0), abs=0.2)

    # A longer ddel moves the bit centre later, so the clock samples early
    early, _ = clock_offsets(parameters(ddel_rise_ps=102.5, ddel_fall_ps=102.5), PATTERN, COUNTED)
    assert early.offset - margins.offset == pytest.approx(np.full(len(COUNTED), -10.0), abs=0.2)


def test_equal_and_opposite_edge_shifts_cancel():
    # An offset moves rising and falling comparator edges by equal and opposite
    # amounts. The interpolator is taken as ideal here, because its error at the
    # spacing that the offset makes is not part of the cancellation.
    ideal = parameters(interp_error_ps=np.zeros(7))
    centred, _ = clock_offsets(ideal, PATTERN, COUNTED)
    for offset in (-25.0, 25.0):
        shifted, run = clock_offsets(ideal, PATTERN, COUNTED, offset)
        widths = np.diff(run.data_edges)
        assert abs(np.median(widths[run.data_rising[:-1]]) - np.median(widths[~run.data_rising[:-1]])) > 10 * PS
        assert np.abs(shifted.offset - centred.offset).max() < 2.0


def test_rings_pair_into_their_mid_phase():
    edges_a = (np.array([100.0, 225.0]) * PS + 9 * PS, np.array([1, 0]))
    edges_b = (np.array([100.0, 225.0]) * PS - 9 * PS, np.array([1, 0]))
    times, levels = model.interpolate(parameters(), edges_a, edges_b)
    assert times == pytest.approx(np.array([135.0, 260.0]) * PS + np.interp(18, [0, 30], [0, 3]) * PS)
    assert levels.tolist() == [1, 0]


def test_interpolator_table_moves_the_phase():
    edges_a = (np.array([100.0]) * PS, np.array([1]))
    edges_b = (np.array([164.0]) * PS, np.array([1]))
    table = parameters()
    doubled = parameters(interp_error_ps=2 * table.interp_error_ps)
    once = model.interpolate(table, edges_a, edges_b)[0][0]
    twice = model.interpolate(doubled, edges_a, edges_b)[0][0]
    assert once == pytest.approx((132 + 35 + 12) * PS)
    assert twice - once == pytest.approx(12 * PS)


def test_rings_in_antiphase_lose_the_clock():
    edges_a = (np.array([100.0, 225.0]) * PS, np.array([1, 0]))
    edges_b = (np.array([100.0, 225.0]) * PS, np.array([0, 1]))
    times, _ = model.interpolate(parameters(), edges_a, edges_b)
    assert times.size == 0


def test_ring_restart_keeps_polarity_and_freezes():
    half = 125 * PS
    times, levels = model.ring_edges([1000 * PS, 1500 * PS], half, 20 * PS, 90 * PS, 30 * PS, 0, 0.0, 2000 * PS)
    first = [1120, 1245, 1370, 1495]
    second = [1620, 1745, 1870, 1995]
    assert times / PS == pytest.approx(first + second)
    assert levels.tolist() == [1, 0, 1, 0, 1, 0, 1, 0]

    # An edge due just after the freeze still lands, one due a stage later does not
    times, _ = model.ring_edges([1000 * PS, 1484 * PS], half, 20 * PS, 90 * PS, 30 * PS, 0, 0.0, 1700 * PS)
    assert np.any(np.abs(times - 1495 * PS) < 0.01 * PS)
    times, _ = model.ring_edges([1000 * PS, 1440 * PS], half, 20 * PS, 90 * PS, 30 * PS, 0, 0.0, 1700 * PS)
    assert all(abs(instant - 1495 * PS) > 1 * PS for instant in times)


def test_latch_window_from_the_follow_time():
    # s2p leads ck by T/4, 62.5 ps at 4 GHz
    assert model.latch_window(parameters(latch_follow_ps=20.5), 125 * PS) / PS == pytest.approx(42.0)
    assert model.latch_window(parameters(latch_follow_ps=40.0), 125 * PS) / PS == pytest.approx(22.5)
    assert model.latch_window(parameters(latch_follow_ps=20.5), 250 * PS) / PS == pytest.approx(104.5)
    for missing in (float("nan"), None):
        with pytest.raises(ValueError, match="no follow time"):
            model.latch_window(parameters(latch_follow_ps=missing), 125 * PS)


def test_slow_latch_drops_an_edge_that_a_fast_one_lets_land():
    # An edge due 35 ps after the freeze lands with a 42 ps window, not with 22.5 ps
    half = 125 * PS
    freeze = 20 * PS
    wide, _ = model.ring_edges([1000 * PS, 1440 * PS], half, freeze, 90 * PS, 30 * PS, 0, 0.0, 1700 * PS, 42 * PS)
    narrow, _ = model.ring_edges([1000 * PS, 1440 * PS], half, freeze, 90 * PS, 30 * PS, 0, 0.0, 1700 * PS, 22.5 * PS)
    assert np.any(np.abs(wide - 1495 * PS) < 0.01 * PS)
    assert all(abs(instant - 1495 * PS) > 1 * PS for instant in narrow)


def test_hold_windows():
    assert model.running_windows([(0.0, 2e-9), (10e-9, 30e-9)], 50e-9) == [(2e-9, 10e-9), (30e-9, None)]
    assert model.running_windows([], 50e-9) == [(0.0, None)]


# ------------------------------------------------------------------------------
# Drift over long runs
# ------------------------------------------------------------------------------

# The interpolator is taken as ideal in these cases, because its error at a
# growing spacing offsets part of the drift.

def drifting(rate_a, rate_b):
    return parameters(ring_hz={"a": 4e9 * rate_a, "b": 4e9 * rate_b}, interp_error_ps=np.zeros(7))


@pytest.mark.parametrize("fast", ["a", "b"])
def test_ring_error_drifts_the_sampling_point(fast):
    # At the last bit of a run of n after n, the ring restarted at the run's
    # opening has run n - 1 half periods and the other 2n - 1, so the clock moves
    # by (2n - 1)/2 error UI when only the second is off, and (3n - 2)/2 error UI
    # when both are. The edges that open long runs reach the pad up to 5 ps off
    # the average edge, so the bound is 0.045 UI.
    error = 0.003
    one = drifting(1 + error, 1.0) if fast == "a" else drifting(1.0, 1 + error)
    assert modelbench.sampling_error(one, 64, offsets=(0.0,)) == pytest.approx(63.5 * error, abs=0.045)
    assert modelbench.sampling_error(drifting(1 + error, 1 + error), 64, offsets=(0.0,)) == pytest.approx(95 * error, abs=0.045)
    assert modelbench.sampling_error(drifting(1 - error, 1 - error), 64, offsets=(0.0,)) == pytest.approx(95 * error, abs=0.045)


@pytest.mark.parametrize("fast", ["a", "b"])
def test_drifted_rings_run_either_side_of_the_target(fast):
    lane = modelbench.drifted(parameters(), fast)
    slow = "b" if fast == "a" else "a"
    assert lane.ring_hz[fast] == pytest.approx(4e9 * 1.0015)
    assert lane.ring_hz[slow] == pytest.approx(4e9 * 0.9985)
    assert lane.freeze_ps == parameters().freeze_ps
    with pytest.raises(ValueError):
        modelbench.drifted(parameters(), "c")


def test_longest_run_halves_with_twice_the_error():
    one = modelbench.longest_run(drifting(1.004, 1.004), cap=512)
    two = modelbench.longest_run(drifting(1.008, 1.008), cap=512)
    assert 52 <= one <= 60
    assert two == pytest.approx(one / 2, abs=3)


# ------------------------------------------------------------------------------
# Sampling error at each bit's own edge
# ------------------------------------------------------------------------------
# At bit j of a counted run of n, the ring restarted at the run's opening (A in
# the first run, B in the second) has run j half periods and the other n + j,
# each 1/rate - 1 UI longer than the ideal ring's. The clock is their mean, so
# against ideal rings it moves by half the sum. The centred offsets of ideal
# rings are read independently by sampling_margins, whose nearest clock edge is
# the bit's own one while every offset stays well within half a UI.

N = modelbench.RUN_BITS


def ring_drift(rate_a, rate_b, length=N):
    """Clock drift of each counted bit against ideal rings, in UI, one row per counted run."""
    late_a, late_b = 1 / rate_a - 1, 1 / rate_b - 1
    j = np.arange(length)
    return np.array([(j * late_a + (length + j) * late_b) / 2, (j * late_b + (length + j) * late_a) / 2])


def slow(late_ui):
    """Rate of both rings at which the last bit of a counted run drifts late_ui later than with ideal rings."""
    return 1 / (1 + late_ui / ((3 * N - 2) / 2))


@pytest.fixture(scope="module")
def centred():
    bits, counted, run = modelbench.run_case(drifting(1.0, 1.0), N, 0.0)
    bit0 = measure.data_latency(bits, UI, run.data_edges)
    margins = measure.sampling_margins(bits, counted, bit0, UI, run.clock_edges, run.data_edges)
    return margins.offset.reshape(2, N) * PS / UI


def test_centred_clock_reads_its_own_offsets(centred):
    assert np.abs(centred).max() < 0.06
    assert modelbench.run_offsets(drifting(1.0, 1.0), N, 0.0) == pytest.approx(centred, abs=1e-6)
    assert modelbench.sampling_error(drifting(1.0, 1.0), N, offsets=(0.0,)) == pytest.approx(np.abs(centred).max())
    assert modelbench.sampling_error(parameters(), N) < 0.08


def test_late_clock_reads_its_whole_drift(centred):
    rate = slow(0.75)
    assert ring_drift(rate, rate)[:, -1] == pytest.approx([0.75, 0.75])
    expected = centred + ring_drift(rate, rate)
    offsets = modelbench.run_offsets(drifting(rate, rate), N, 0.0)
    assert offsets[:, :-1] == pytest.approx(expected[:, :-1], abs=0.002)

    # The edge that closes the run restarts a ring just before the last bit's own edge and moves it a little later
    assert np.all(offsets[:, -1] - expected[:, -1] > 0) and np.all(offsets[:, -1] - expected[:, -1] < 0.06)
    error = modelbench.sampling_error(drifting(rate, rate), N, offsets=(0.0,))
    assert error == pytest.approx(np.abs(offsets).max())
    assert error == pytest.approx(0.75, abs=0.1)
    assert error > modelbench.SAMPLING_LIMIT
    assert modelbench.sampling_error(drifting(rate, rate), N) > modelbench.SAMPLING_LIMIT


def test_clock_a_ui_late_fails_the_row():
    rate = slow(1.0)
    error = modelbench.sampling_error(drifting(rate, rate), N, offsets=(0.0,))
    assert error > 0.95 and error > modelbench.SAMPLING_LIMIT
    rate = slow(1.5)
    assert modelbench.sampling_error(drifting(rate, rate), N, offsets=(0.0,)) == 1.0


@pytest.mark.parametrize("rates, worst_run", [((1.003, 0.999), 1), ((0.999, 1.003), 0)],
                         ids=["a-fast-b-slow", "a-slow-b-fast"])
def test_worst_run_is_picked_whichever_ring_is_fast(centred, rates, worst_run):
    # The fast ring's 0.3 % outweighs the slow ring's 0.1 % and pulls the clock early
    # in the run where the fast ring is the one not restarted.
    expected = centred + ring_drift(*rates)
    offsets = modelbench.run_offsets(drifting(*rates), N, 0.0)
    assert offsets == pytest.approx(expected, abs=0.002)
    worst = np.unravel_index(np.argmax(np.abs(offsets)), offsets.shape)
    assert worst == (worst_run, N - 1)
    assert offsets[worst] < -0.1
    assert np.abs(offsets[1 - worst_run]).max() < np.abs(offsets[worst]) - 0.05
    error = modelbench.sampling_error(drifting(*rates), N, offsets=(0.0,))
    assert error == pytest.approx(np.abs(expected).max(), abs=0.002)


def edit_clock(monkeypatch, edit):
    """Lets model.simulate's clock edges pass through edit before the bench reads them."""
    simulate = model.simulate

    def edited(*args, **kwargs):
        run = simulate(*args, **kwargs)
        return dataclasses.replace(run, clock_edges=edit(run.clock_edges))
    monkeypatch.setattr(model, "simulate", edited)


def own_edge_index(lane, run_index, bit):
    """Index in the clock edges of the own edge of one counted bit, on the unedited run."""
    bits, counted, run = modelbench.run_case(lane, N, 0.0)
    bit0 = measure.data_latency(bits, UI, run.data_edges)
    centre = bit0 + (counted[run_index * N + bit] + 0.5) * UI
    return int(np.argmin(np.abs(run.clock_edges - centre)))


def test_a_clock_without_edges_scores_one_ui(monkeypatch):
    edit_clock(monkeypatch, lambda edges: edges[:0])
    assert np.isnan(modelbench.run_offsets(drifting(1.0, 1.0), N, 0.0)).all()
    assert modelbench.sampling_error(drifting(1.0, 1.0), N) == 1.0


def test_a_clock_that_stops_mid_run_scores_one_ui(monkeypatch, centred):
    stop = own_edge_index(drifting(1.0, 1.0), 1, 32)
    edit_clock(monkeypatch, lambda edges: edges[:stop])
    offsets = modelbench.run_offsets(drifting(1.0, 1.0), N, 0.0)
    assert offsets[0] == pytest.approx(centred[0], abs=1e-6)
    assert offsets[1, :32] == pytest.approx(centred[1, :32], abs=1e-6)
    assert np.isnan(offsets[1, 32:]).all()
    assert modelbench.sampling_error(drifting(1.0, 1.0), N, offsets=(0.0,)) == 1.0


def test_an_extra_or_lost_clock_edge_slips_the_later_bits(monkeypatch, centred):
    # The nearest edge would still read the centred offsets beyond the edited edge
    own = own_edge_index(drifting(1.0, 1.0), 0, 30)
    with monkeypatch.context() as patch:
        edit_clock(patch, lambda edges: np.insert(edges, own + 1, edges[own] + UI / 2))
        offsets = modelbench.run_offsets(drifting(1.0, 1.0), N, 0.0)
        assert offsets[0, :31] == pytest.approx(centred[0, :31], abs=1e-6)
        assert offsets[0, 32:] == pytest.approx(centred[0, 32:] - 1.0, abs=1e-6)
        assert modelbench.sampling_error(drifting(1.0, 1.0), N, offsets=(0.0,)) > 0.9
    with monkeypatch.context() as patch:
        edit_clock(patch, lambda edges: np.delete(edges, own))
        assert modelbench.sampling_error(drifting(1.0, 1.0), N, offsets=(0.0,)) == 1.0


def test_a_lost_data_stream_scores_one_ui(monkeypatch):
    simulate = model.simulate

    def no_data(*args, **kwargs):
        run = simulate(*args, **kwargs)
        return dataclasses.replace(run, data_edges=run.data_edges[:4], data_rising=run.data_rising[:4])
    monkeypatch.setattr(model, "simulate", no_data)
    assert modelbench.sampling_error(drifting(1.0, 1.0), N) == 1.0


NAN = float("nan")


@pytest.mark.parametrize("change", [
    dict(interp_delay_ps=NAN), dict(ddel_rise_ps=NAN), dict(vref=NAN), dict(vdd=NAN),
    dict(ring_hz={"a": NAN, "b": 4e9}), dict(release_ps={"a": 90.0, "b": NAN}),
    dict(comparator_rise_ps=np.array([40.0, NAN, 40.0, 40.0])), dict(spacing_ps=np.full(7, NAN)),
], ids=lambda change: next(iter(change)))
def test_sampling_error_refuses_a_parameter_that_is_not_a_number(change):
    with pytest.raises(ValueError, match="not finite"):
        modelbench.sampling_error(parameters(**change), N)


@pytest.mark.parametrize("length", [0, -8, 2.5, NAN])
def test_sampling_error_refuses_a_run_without_whole_bits(length):
    with pytest.raises(ValueError):
        modelbench.sampling_error(parameters(), length)


def test_sampling_error_needs_a_finite_offset():
    with pytest.raises(ValueError):
        modelbench.sampling_error(parameters(), N, offsets=())
    with pytest.raises(ValueError):
        modelbench.sampling_error(parameters(), N, offsets=(0.0, NAN))


# ------------------------------------------------------------------------------
# Lane stimulus
# ------------------------------------------------------------------------------

def test_lane_plan_decisions_follow_the_stream():
    plan = stimulus.lane_plan()
    run = model.simulate(parameters(vref=model.duty_reference(VDD, UI, 1.0, 0.38)), plan.bits, plan.ui,
                         neighbours=plan.neighbour_bits, hold=model.plan_hold(plan))
    first = plan.segments["prbs1"]
    errors, compared, _ = measure.compare_bits(plan.bits, run.decisions, first.start, first.count, search=len(plan.bits))
    assert (errors, compared) == (0, first.count)
    assert np.all(np.diff(run.clock_edges) > 0)
    inside_hold = (run.clock_edges > plan.hold_rise + model.HOLD_WAIT) & (run.clock_edges < plan.hold_fall)
    assert not inside_hold.any()


def test_simulate_rejects_garbled_input():
    with pytest.raises(ValueError):
        model.simulate(parameters(), [0, 1, 3, 1], UI)
    with pytest.raises(ValueError):
        model.simulate(parameters(), PATTERN, -UI)
    with pytest.raises(AttributeError):
        model.simulate(dataclasses.asdict(parameters()), PATTERN, UI)


# ------------------------------------------------------------------------------
# Training trace plot
# ------------------------------------------------------------------------------

def test_training_plot(tmp_path):
    from microburst import plots

    trace = [(0.0, 32, 1088, 1088), (0.5, 31, 1088, 1088), (2.5, 31, 64, 64), (51.2, 31, 178, 179)]
    plots.plot_training(trace, tmp_path / "training.png", "training")
    assert (tmp_path / "training.png").stat().st_size > 1000
    with pytest.raises(ValueError):
        plots.plot_training(trace[:1], tmp_path / "short.png", "training")
    with pytest.raises(ValueError):
        plots.plot_training([(0.0, 32, 1088)] * 3, tmp_path / "garbled.png", "training")


# ------------------------------------------------------------------------------
# Model bench pieces
# ------------------------------------------------------------------------------

def test_run_pattern_counts_the_second_run_of_each_pair():
    bits, counted = modelbench.run_pattern(64)
    assert len(counted) == 128
    first, second = counted[:64], counted[64:]
    assert [bits[index] for index in first] == [1] * 64 and bits[first[0] - 1] == 0
    assert [bits[index] for index in second] == [0] * 64 and bits[second[0] - 1] == 1
    assert bits[first[0] - 64:first[0]] == [0] * 64 and bits[first[0] - 65] == 1
    assert bits[second[-1] + 1] == 1


def test_trained_codes_fall_back_on_the_trace():
    from microburst.training import Training

    ready = Training(31, {("a", 0): 178, ("b", 0): 180}, True, False, False, 25600, 51.2, [(0.0, 32, 1088, 1088)])
    assert modelbench.trained_codes(ready) == {"a": 178, "b": 180}
    failed = training.read_result(CASES / "training_trim_fail.json", (0,))
    assert modelbench.trained_codes(failed) == {"a": 0, "b": 0}
    with pytest.raises(SimulationError):
        modelbench.trained_codes(Training(31, {}, False, True, False, 100, 0.2, []))


# ------------------------------------------------------------------------------
# Circuit fault of the sampling_point row
# ------------------------------------------------------------------------------

def test_ddel_fault_patch_applies(tmp_path):
    import shutil
    import subprocess
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    (tmp_path / "spice").mkdir()
    shutil.copy(root / "spice" / "dchain.sp", tmp_path / "spice" / "dchain.sp")
    patch = (root / "tests" / "faults" / "ddel_stages.patch").read_text()
    assert patch.startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1"], input=patch, cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    patched = (tmp_path / "spice" / "dchain.sp").read_text()
    assert "xfall" not in patched and "xrise" not in patched and "xjoin" not in patched
    assert "xshape   gpr gnr hp hn" in patched


# ------------------------------------------------------------------------------
# Toggles of ddel's chains and rstgen's replicas
# ------------------------------------------------------------------------------

def test_toggles_alternate_from_each_release():
    times = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]) * 1e-9
    rising = np.array([True, False, True, False, True, True, False, False])
    up = model.toggle_up(times, rising, [0.0, 4.5e-9])
    assert up.tolist() == [True, True, False, False, True, False, True, False]


@pytest.mark.parametrize("split", [3.4, -2.0])
def test_data_edges_alternate_with_the_toggle(split):
    lane = parameters(ddel_toggle_ps={"rising": (92.5, 92.5), "falling": (92.5 + split / 2, 92.5 - split / 2)})
    times = (np.arange(8) * 250 + 100) * PS
    rising = np.arange(8) % 2 == 0
    found, _ = model.data_edges(lane, times, rising, [0.0])
    shifts = (found - times) / PS
    assert shifts[rising] == pytest.approx([92.5] * 4)
    assert shifts[~rising] == pytest.approx([92.5 + split / 2, 92.5 - split / 2] * 2)


@pytest.mark.parametrize("split", [3.4, -4.0])
def test_restarts_alternate_with_the_toggle(split):
    up, down = (20.0 + split / 2, 90.0 + split / 2), (20.0 - split / 2, 90.0 - split / 2)
    lane = parameters(restart_toggle_ps={"a": (up, down), "b": (down, up)})
    times = (np.arange(6) * 250 + 100) * PS
    rising = np.arange(6) % 2 == 0
    found = model.restart_delays(lane, times, rising, [0.0])
    assert found["a"][1] == pytest.approx([up[1], down[1], up[1]])
    assert found["b"][0] == pytest.approx([down[0], up[0], down[0]])
    assert model.restart_delays(parameters(), times, rising, [0.0])["a"] == (20.0, 90.0)


def test_a_toggle_split_shifts_the_clock_by_half_of_it():
    bits = [0] * 4 + [1, 0] * 16 + [0] * 4
    plain = model.simulate(parameters(), bits, UI)
    split = 4.0
    toggled = model.simulate(parameters(restart_toggle_ps={ring: ((20.0 + split / 2, 90.0 + split / 2),
                                                                  (20.0 - split / 2, 90.0 - split / 2))
                                                           for ring in ("a", "b")}), bits, UI)
    shift = (toggled.clock_edges - plain.clock_edges) / PS
    assert np.abs(shift).max() == pytest.approx(split / 2, abs=0.05)
    assert shift.min() == pytest.approx(-split / 2, abs=0.05)


def test_simulate_refuses_a_toggle_figure_that_is_not_a_number():
    lane = parameters(ddel_toggle_ps={"rising": (92.5, float("nan")), "falling": (92.5, 92.5)})
    with pytest.raises(ValueError, match="ddel_toggle_ps"):
        model.simulate(lane, [0, 1, 0, 1, 1, 0, 0, 1], UI)


@pytest.mark.parametrize("split", [2.7, -1.5])
def test_clock_split_moves_rising_and_falling_edges_apart(split):
    bits = [0] * 4 + [1, 0] * 16 + [0] * 4
    plain = model.simulate(parameters(), bits, UI)
    apart = model.simulate(parameters(interp_split_ps=split), bits, UI)
    shift = (apart.clock_edges - plain.clock_edges) / PS
    assert sorted(set(np.round(shift, 6))) == sorted({round(split / 2, 6), round(-split / 2, 6)})
    levels = model.interpolate(parameters(), plain.ring_edges["a"], plain.ring_edges["b"])[1]
    assert levels.size == shift.size
    assert shift[levels == 1] == pytest.approx(split / 2)


# ------------------------------------------------------------------------------
# Comparator drive
# ------------------------------------------------------------------------------

def bump(peak_mv, top_ps, width_ps, falling=False):
    """Pad crossing 0.35 V upward at 100 ps, peaking peak_mv past it top_ps later and back across width_ps after it."""
    time = np.arange(0, 600, 0.5) * PS
    rise = np.interp(time, [0, 100 * PS, (100 + top_ps) * PS, (100 + width_ps) * PS, 600 * PS],
                     [-0.05, 0.0, peak_mv / 1e3, 0.0, -0.05])
    return time, 0.35 + (-rise if falling else rise)


@pytest.mark.parametrize("falling", [False, True])
def test_a_short_bit_drives_the_comparator_with_its_own_peak(falling):
    lane = parameters(comparator_rise_ps=np.array([70.0, 58.0, 50.0, 45.0]),
                      comparator_fall_ps=np.array([72.0, 60.0, 52.0, 47.0]))
    time, pad = bump(25.0, 20.0, 45.0, falling)
    edges, rising = model.comparator_edges(lane, time, pad, 0.35, UI, 0.0, 1)
    first = (58.0 if not falling else 60.0)
    assert rising.tolist() == ([True, False] if not falling else [False, True])
    assert (edges[0] - 100 * PS) / PS == pytest.approx(first, abs=0.6)


def test_a_steady_step_reads_the_table():
    lane = parameters(comparator_rise_ps=np.array([70.0, 58.0, 50.0, 45.0]))
    time = np.arange(0, 600, 0.5) * PS
    pad = 0.35 + np.interp(time, [0, 90 * PS, 110 * PS, 600 * PS], [-0.06, -0.06, 0.06, 0.06])
    edges, _ = model.comparator_edges(lane, time, pad, 0.35, UI, 0.0, 1)
    assert (edges[0] - 100 * PS) / PS == pytest.approx(50.0, abs=0.3)


# ------------------------------------------------------------------------------
# Width table of ddel
# ------------------------------------------------------------------------------
# A table whose narrowest entries ddel swallowed (change of minus twice the width)
# and that shortens a 20 ps high pulse by 8 ps and a 40 ps one by 4 ps.

SWALLOWED = {"high": {10.0: "swallowed", 15.0: "swallowed"}, "low": {10.0: "swallowed"}}


def width_table(lost=None):
    return parameters(width_ps=np.array([10.0, 15.0, 20.0, 40.0, 250.0]),
                      narrow_high_ps=np.array([-20.0, -30.0, -8.0, -4.0, 0.0]),
                      narrow_low_ps=np.array([-20.0, -2.0, -2.0, -1.0, 0.0]),
                      narrow_lost=SWALLOWED if lost is None else lost)


def pulse(width_ps, high=True):
    """Comparator edges of one pulse of width_ps after a wide one of the other level."""
    times = np.array([100.0, 600.0, 600.0 + width_ps, 1100.0]) * PS
    rising = np.array([not high, high, not high, high])
    return times, rising


def test_width_between_entries_interpolates():
    times, rising = pulse(30.0)
    found, kinds = model.data_edges(width_table(), times, rising)
    assert kinds.tolist() == rising.tolist()
    assert (found[2] - found[1]) / PS == pytest.approx(30.0 - 6.0)
    # A low pulse of 30 ps loses 1.5 ps
    times, rising = pulse(30.0, high=False)
    found, _ = model.data_edges(width_table(), times, rising)
    assert (found[2] - found[1]) / PS == pytest.approx(28.5)


def test_width_under_a_passed_narrowest_entry_raises():
    times, rising = pulse(8.0)
    with pytest.raises(ValueError, match="narrower than ddel's width table"):
        model.data_edges(width_table({"high": {}, "low": {}}), times, rising)
    # The low table passed its narrowest entry, though the high one swallowed it
    times, rising = pulse(8.0, high=False)
    with pytest.raises(ValueError, match="low pulse of 8.0 ps"):
        model.data_edges(width_table({"high": {10.0: "swallowed"}, "low": {}}), times, rising)
    # Parameters without the record of lost pulses know of none
    with pytest.raises(ValueError):
        model.data_edges(dataclasses.replace(width_table(), narrow_lost=None), *pulse(8.0))


@pytest.mark.parametrize("high", [True, False])
def test_swallowed_narrowest_entry_drops_narrower_pulses(high):
    times, rising = pulse(4.0, high)
    found, kinds = model.data_edges(width_table(), times, rising)
    assert found.size == 2
    assert found / PS == pytest.approx([100.0 + 92.5, 1100.0 + 92.5])
    assert kinds.tolist() == [not high, high]


def test_swallowed_entries_in_the_table_drop_their_pulses():
    times, rising = pulse(12.0)
    found, _ = model.data_edges(width_table(), times, rising)
    assert found.size == 2


def test_a_pulse_next_to_an_unpaired_entry_raises():
    lost = {"high": {10.0: "swallowed", 15.0: "unpaired"}, "low": {10.0: "swallowed"}}
    for width in (12.0, 15.0, 19.0):
        with pytest.raises(ValueError, match="one edge alone"):
            model.data_edges(width_table(lost), *pulse(width))
    # Beyond the entries either side, and at the other level, the table holds
    found, _ = model.data_edges(width_table(lost), *pulse(30.0))
    assert (found[2] - found[1]) / PS == pytest.approx(24.0)
    found, _ = model.data_edges(width_table(lost), *pulse(15.0, high=False))
    assert (found[2] - found[1]) / PS == pytest.approx(13.0)
    # Under a table whose narrowest entry lost one edge
    with pytest.raises(ValueError):
        model.data_edges(width_table({"high": {10.0: "unpaired"}, "low": {}}), *pulse(8.0))


def test_simulate_refuses_a_garbled_record_of_lost_pulses():
    for garbled in ({"high": {12.0: "swallowed"}}, {"up": {10.0: "swallowed"}}, ("high", 10.0),
                    {"high": {10.0: "eaten"}}, {"high": (10.0,)}, {"high": {"ten": "swallowed"}}):
        with pytest.raises(ValueError):
            model.simulate(width_table(garbled), [0, 1, 0, 1, 1, 0, 0, 1], UI)
