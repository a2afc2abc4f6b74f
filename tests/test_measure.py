# ==============================================================================
# test_measure.py    waveform and bit-stream measurement tests
# ==============================================================================

import numpy as np
import pytest

from microburst import measure
from microburst.prbs import prbs7

PS = 1e-12


def square(period, duty, edge, cycles, step=0.25 * PS, offset=0.0, vdd=0.7):
    """Trapezoid square wave whose 50 % points give the stated duty cycle."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t - offset, period)
    high = duty * period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    tail = np.clip((phase - (period - edge / 2)) / edge, 0, 1)
    return t, vdd * np.maximum(np.minimum(rise, fall), tail)


# ------------------------------------------------------------------------------
# Crossings and sampling
# ------------------------------------------------------------------------------

def test_crossings_of_triangle():
    t = np.linspace(0, 400 * PS, 401)
    v = np.interp(t, [0, 100 * PS, 300 * PS, 400 * PS], [0, 1.0, 0, 0.5])
    assert measure.crossings(t, v, 0.3, "rising") == pytest.approx([30 * PS, 360 * PS])
    assert measure.crossings(t, v, 0.3, "falling") == pytest.approx([240 * PS])
    assert measure.crossings(t, v, 0.3) == pytest.approx([30 * PS, 240 * PS, 360 * PS])


def test_crossings_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_sample_words_order():
    words = [[1, 1, 0, 0, 0, 0, 0, 0], [0, 0, 0, 1, 0, 1, 1, 1]]
    t = np.linspace(0, 2000 * PS, 2001)

    # bclk rises at 500 ps and 1500 ps, outputs change at 0 and 1000 ps
    clock = np.where(np.mod(t, 1000 * PS) < 500 * PS, 0.0, 0.7)
    signals = [np.where(t < 1000 * PS, 0.7 * words[0][k], 0.7 * words[1][k]) for k in range(8)]
    bits = measure.sample_words(t, signals, clock, 0.35)
    assert bits.tolist() == words[0] + words[1]
    named = {f"q{k}": signals[k] for k in reversed(range(8))}
    assert measure.sample_words(t, named, clock, 0.35).tolist() == words[0] + words[1]

    with pytest.raises(ValueError):
        measure.sample_words(t, signals[:7], clock, 0.35)



# bclk of 1 ns rises at 0 and falls at 500 ps in every period
LAUNCH_T = np.arange(0, 4000 * PS, 1 * PS)
LAUNCH_CLOCK = square(1000 * PS, 0.5, 10 * PS, 4, step=1 * PS)[1]
LAUNCH_WINDOWS = [(0, 3000 * PS)]


def toggling(changes, ramp=10 * PS, vdd=0.7):
    """Output that toggles at each given instant, with a linear ramp centred on it."""
    times, levels, level = [0.0], [0.0], 0.0
    for change in sorted(changes):
        times += [change - ramp / 2, change + ramp / 2]
        levels += [level, vdd - level]
        level = vdd - level
    return np.interp(LAUNCH_T, times + [LAUNCH_T[-1]], levels + [level])


def launch(outputs, windows=LAUNCH_WINDOWS, clock=LAUNCH_CLOCK, limit=250 * PS):
    return measure.launch_delays(LAUNCH_T, outputs, clock, 0.35, windows, limit)


def test_launch_delays_known_answer():
    # q7's change at 3530 ps lies outside the window
    outputs = [toggling([540 * PS, 2540 * PS]), toggling([1560 * PS]), toggling([1490 * PS])]
    outputs += [toggling([])] * 4 + [toggling([3530 * PS])]
    delays = launch(outputs)
    assert np.sort(delays) / PS == pytest.approx([-10, 40, 40, 60], abs=0.05)


@pytest.mark.parametrize("early, late", [(1540 * PS, 2570 * PS), (2570 * PS, 1540 * PS)])
def test_launch_delays_extremes_in_either_order(early, late):
    delays = launch([toggling([early]), toggling([late])])
    assert delays.min() / PS == pytest.approx(40, abs=0.05)
    assert delays.max() / PS == pytest.approx(70, abs=0.05)


def test_launch_delays_against_a_rising_clock_edge_fail():
    # Changes 40 ps after the rising edges lie 460 ps from every falling edge
    with pytest.raises(ValueError, match="beyond"):
        launch([toggling([1040 * PS, 2040 * PS])])
    inverted = 0.7 - LAUNCH_CLOCK
    with pytest.raises(ValueError, match="beyond"):
        launch([toggling([540 * PS])], clock=inverted)


def test_launch_delays_bad_input():
    with pytest.raises(ValueError, match="no output"):
        launch([toggling([])] * 8)
    with pytest.raises(ValueError, match="no output"):
        launch([toggling([3540 * PS])])
    with pytest.raises(ValueError, match="falling"):
        launch([toggling([540 * PS])], clock=np.zeros_like(LAUNCH_T))
    with pytest.raises(ValueError):
        launch([toggling([540 * PS])[:-1]])
    with pytest.raises(ValueError):
        launch([np.where(LAUNCH_T > 600 * PS, np.nan, 0.0)])
    with pytest.raises(ValueError):
        launch([toggling([540 * PS])], windows=[])
    with pytest.raises(ValueError):
        launch([toggling([540 * PS])], limit=0)


# ------------------------------------------------------------------------------
# Bit comparison
# ------------------------------------------------------------------------------

SENT = [0] * 8 + prbs7(127) + [1, 0] * 12


@pytest.mark.parametrize("flips", [[], [40], [21, 77, 130]])
def test_compare_injected_errors(flips):
    received = list(SENT)
    for index in flips:
        received[index] ^= 1
    assert measure.compare_bits(SENT, received, 8, 127, 16) == (len(flips), 127, 0)


def test_compare_shifted_stream():
    received = [1, 0, 0, 1, 1] + SENT
    assert measure.compare_bits(SENT, received, 8, 127, 16) == (0, 127, 5)
    assert measure.compare_bits(SENT, received[7:], 8, 127, 16) == (0, 127, -2)


def test_compare_truncated_stream():
    errors, compared, offset = measure.compare_bits(SENT, SENT[:100], 8, 127, 16)
    assert (compared, offset) == (92, 0)
    assert errors == 35


def test_compare_absent_segment():
    assert measure.compare_bits(SENT, [], 8, 127, 16)[:2] == (127, 0)
    errors, _, _ = measure.compare_bits(SENT, [0] * 200, 8, 127, 16)
    assert errors >= 60


def test_compare_bad_input():
    with pytest.raises(ValueError):
        measure.compare_bits(SENT, [0, 2, 1], 8, 127, 16)
    with pytest.raises(ValueError):
        measure.compare_bits(SENT, SENT, 100, 127, 16)


def test_byte_lane():
    preamble = [1, 0] * 8
    burst = preamble + prbs7(40)
    sent = [0] * 30 + burst

    # First preamble bit at received index 2, then 19
    received = [0] * 5 + burst[3:]
    assert measure.byte_lane(sent, received, 30, 46, 40, 64) == (5 - 3) % 8
    received = [0] * 16 + [1, 1, 0] + burst
    assert measure.byte_lane(sent, received, 30, 46, 40, 64) == 3
    with pytest.raises(ValueError):
        measure.byte_lane(sent, [0] * 64, 30, 46, 40, 64)


# ------------------------------------------------------------------------------
# Timing margins
# ------------------------------------------------------------------------------

def test_duty_cycle_38_percent():
    t, v = square(250 * PS, 0.38, 20 * PS, 12, offset=30 * PS)
    duty = measure.duty_cycle(t, v, 0.35, 100 * PS, 2900 * PS)
    assert duty == pytest.approx(0.38, abs=0.005)
    assert measure.duty_cycle(t, 0.7 - v, 0.35, 100 * PS, 2900 * PS) == pytest.approx(0.62,
                                                                                       abs=0.005)


def test_duty_cycle_needs_a_period():
    t, v = square(250 * PS, 0.38, 20 * PS, 12)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.35, 10 * PS, 200 * PS)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.35, 100 * PS, 4000 * PS)


def test_level_for_duty_on_triangle():
    t = np.linspace(0, 2000 * PS, 8001)
    v = np.abs(np.mod(t, 250 * PS) / (125 * PS) - 1)
    level = measure.level_for_duty(t, v, 0.38, 100 * PS, 1900 * PS)
    assert level == pytest.approx(0.62, abs=0.002)
    assert measure.duty_cycle(t, v, level, 100 * PS, 1900 * PS) == pytest.approx(0.38, abs=0.002)
    with pytest.raises(ValueError):
        measure.level_for_duty(t, v, 1.2, 100 * PS, 1900 * PS)
    with pytest.raises(ValueError):
        measure.level_for_duty(t, np.zeros_like(t), 0.38, 100 * PS, 1900 * PS)


@pytest.mark.parametrize("instants", [[112 * PS, 307 * PS], [307 * PS, 112 * PS]])
def test_latch_margin_picks_worst(instants):
    t = np.linspace(0, 500 * PS, 501)
    v = np.interp(t, [0, 95 * PS, 105 * PS, 295 * PS, 305 * PS, 500 * PS], [0, 0, 1, 1, 0, 0])
    margin, where = measure.latch_margin(t, v, instants, 0.5)
    assert margin == pytest.approx(7, abs=0.01)
    assert where == pytest.approx(307 * PS)


def test_latch_margin_without_crossing():
    t = np.linspace(0, 500 * PS, 501)
    with pytest.raises(ValueError):
        measure.latch_margin(t, np.zeros_like(t), [100 * PS], 0.5)


def three_crossings():
    """s2p with crossings at 100, 300 and 500 ps."""
    t = np.linspace(0, 600 * PS, 601)
    return t, np.interp(t, [0, 95 * PS, 105 * PS, 295 * PS, 305 * PS, 495 * PS, 505 * PS, 600 * PS],
                        [0, 0, 1, 1, 0, 0, 1, 1])


def test_latch_sides_known_answer():
    t, v = three_crossings()
    before, after = measure.latch_sides(t, v, [112 * PS, 290 * PS], 0.5)
    assert before == pytest.approx([12, 190], abs=0.01)
    assert after == pytest.approx([188, 10], abs=0.01)


def test_latch_sides_keep_the_order_of_the_instants():
    t, v = three_crossings()
    before, after = measure.latch_sides(t, v, [290 * PS, 112 * PS], 0.5)
    assert before == pytest.approx([190, 12], abs=0.01)
    assert after == pytest.approx([10, 188], abs=0.01)


@pytest.mark.parametrize("instants", [[50 * PS], [550 * PS], []])
def test_latch_sides_without_a_crossing_on_one_side(instants):
    t = np.linspace(0, 600 * PS, 601)
    v = np.interp(t, [0, 95 * PS, 105 * PS, 295 * PS, 305 * PS, 600 * PS], [0, 0, 1, 1, 0, 0])
    with pytest.raises(ValueError):
        measure.latch_sides(t, v, instants, 0.5)


@pytest.mark.parametrize("clock", [[62 * PS, 180 * PS], [180 * PS, 62 * PS]])
def test_sampling_margin_picks_worst(clock):
    data = [0, 125 * PS, 250 * PS]
    margin_ps, margin_ui, where = measure.sampling_margin(clock, data, 125 * PS)
    assert margin_ps == pytest.approx(55)
    assert margin_ui == pytest.approx(0.44)
    assert where == pytest.approx(180 * PS)
    with pytest.raises(ValueError):
        measure.sampling_margin(clock, [], 125 * PS)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_energy_constant_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -1e-3)
    assert measure.energy_per_bit(t, current, 0.7, 2e-9, 8e-9, 8e9) == pytest.approx(0.0875)
    assert measure.energy_per_bit(t, current, 0.7, 2e-9, 8e-9, 4e9) == pytest.approx(0.175)


def test_energy_keeps_sign_of_returned_charge():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where(np.mod(t, 1e-9) < 0.5e-9, -3e-3, 1e-3)
    assert measure.energy_per_bit(t, current, 0.7, 0, 10e-9, 8e9) == pytest.approx(0.0875,
                                                                                  rel=0.01)


def test_energy_rejects_wrong_sign_and_window():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, np.full_like(t, 1e-3), 0.7, 2e-9, 8e-9, 8e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, np.full_like(t, -1e-3), 0.7, 2e-9, 12e-9, 8e9)


# ------------------------------------------------------------------------------
# Data latency and signed sampling margins
# ------------------------------------------------------------------------------

UI = 125 * PS
STREAM = [0] * 6 + [1, 0] * 4 + prbs7(60) + [1, 0] * 4 + [0] * 6


def edges_of(bits, latency, rising_shift=0.0, falling_shift=0.0):
    bits = np.asarray(bits)
    index = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    shift = np.where(bits[index] == 1, rising_shift, falling_shift)
    return latency + index * UI + shift


def centres(bits, latency, shift=0.0):
    return latency + (np.arange(len(bits)) + 0.5) * UI + shift


def test_latency_cancels_duty_cycle_distortion():
    data = edges_of(STREAM, 287 * PS, rising_shift=9 * PS, falling_shift=-9 * PS)
    assert measure.data_latency(STREAM, UI, data) == pytest.approx(287 * PS, abs=0.01 * PS)

    # Edges from the middle of the stream on, in any order
    assert measure.data_latency(STREAM, UI, data[10:][::-1]) == pytest.approx(287 * PS, abs=0.01 * PS)
    late = edges_of(STREAM, 2 * UI + 40 * PS)
    assert measure.data_latency(STREAM, UI, late) == pytest.approx(2 * UI + 40 * PS, abs=0.01 * PS)


def test_latency_at_a_wide_duty_split():
    # A 32 % duty cycle: ones 0.36 UI short, both edges pulled in
    for latency in (287 * PS, 300 * PS, 330 * PS, 2 * UI + 40 * PS):
        data = edges_of(STREAM, latency, rising_shift=22.5 * PS, falling_shift=-22.5 * PS)
        assert measure.data_latency(STREAM, UI, data) == pytest.approx(latency, abs=0.01 * PS)
        data = edges_of(STREAM, latency, rising_shift=40 * PS, falling_shift=-40 * PS)
        assert measure.data_latency(STREAM, UI, data[::-1]) == pytest.approx(latency, abs=0.01 * PS)

    # Unequal shifts: the mean of the two, so a swapped edge or a sign shows
    data = edges_of(STREAM, 300 * PS, rising_shift=40 * PS, falling_shift=-20 * PS)
    assert measure.data_latency(STREAM, UI, data) == pytest.approx(310 * PS, abs=0.01 * PS)
    data = edges_of(STREAM, 300 * PS, rising_shift=-20 * PS, falling_shift=40 * PS)
    assert measure.data_latency(STREAM, UI, data) == pytest.approx(310 * PS, abs=0.01 * PS)
    data = edges_of(STREAM, 300 * PS, rising_shift=-44 * PS, falling_shift=8 * PS)
    assert measure.data_latency(STREAM, UI, data) == pytest.approx(282 * PS, abs=0.01 * PS)


def test_latency_of_one_direction_fails():
    data = edges_of(STREAM, 300 * PS, rising_shift=30 * PS, falling_shift=-30 * PS)
    bits = np.asarray(STREAM)
    rising = bits[np.flatnonzero(bits[1:] != bits[:-1]) + 1] == 1
    for kind in (rising, ~rising):
        with pytest.raises(ValueError):
            measure.data_latency(STREAM, UI, data[kind])


def test_latency_bad_input():
    data = edges_of(STREAM, 287 * PS)
    with pytest.raises(ValueError):
        measure.data_latency(STREAM, UI, data[:5])
    with pytest.raises(ValueError):
        measure.data_latency(STREAM, UI, np.append(data, np.nan))
    with pytest.raises(ValueError):
        measure.data_latency(STREAM, UI, np.linspace(0, 3e-9, 40) * np.pi % 3e-9 + 0.3 * PS)
    with pytest.raises(ValueError):
        measure.data_latency([0, 1, 2] * 10, UI, data)


def test_margins_known_answer():
    latency = 300 * PS
    counted = range(14, 74)
    data = edges_of(STREAM, latency)

    # Clock 5 ps late on every bit: a single bit closes 57.5 ps after its edge
    clock = centres(STREAM, latency, 5 * PS)
    margins = measure.sampling_margins(STREAM, counted, latency, UI, clock, data)
    assert margins.worst_ui == pytest.approx(57.5 / 125)
    assert margins.closing_ps == pytest.approx(57.5)
    assert margins.opening_ps == pytest.approx(67.5)
    assert margins.centre_offset_ps == pytest.approx(5.0)
    assert margins.offset == pytest.approx(np.full(60, 5.0))

    # A seven-bit run opens 6.5 UI before its last bit's clock edge
    run = [index for index in counted if STREAM[index - 6:index + 1] == [STREAM[index]] * 7]
    assert run
    position = list(margins.bits).index(run[0])
    assert margins.opening[position] == pytest.approx(6.5 * 125 + 5)


def test_margins_clock_outside_its_bit():
    latency = 300 * PS
    counted = range(14, 74)
    single = next(index for index in counted if STREAM[index - 1] != STREAM[index] != STREAM[index + 1])
    clock = centres(STREAM, latency)
    clock[single] += 70 * PS
    margins = measure.sampling_margins(STREAM, counted, latency, UI, clock, edges_of(STREAM, latency))
    assert margins.worst_ui == pytest.approx(-7.5 / 125)
    assert margins.worst_bit == single
    assert margins.closing_ps == pytest.approx(-7.5)
    assert margins.opening_ps == pytest.approx(62.5)


def test_margins_early_clock_names_the_opening_side():
    latency = 300 * PS
    clock = centres(STREAM, latency, -20 * PS)
    margins = measure.sampling_margins(STREAM, range(14, 74), latency, UI, clock, edges_of(STREAM, latency))
    assert margins.opening_ps == pytest.approx(42.5)
    assert margins.closing_ps == pytest.approx(82.5)
    assert margins.centre_offset_ps == pytest.approx(-20.0)
    assert margins.worst_ui == pytest.approx(42.5 / 125)


def singles(bits, counted):
    return [index for index in counted if bits[index - 1] != bits[index] != bits[index + 1]]


@pytest.mark.parametrize("late", [0, 1])
def test_margins_pick_the_worst_in_either_order(late):
    latency = 300 * PS
    pair = singles(STREAM, range(14, 74))[:2]
    clock = centres(STREAM, latency)
    clock[pair[late]] += 30 * PS
    clock[pair[1 - late]] -= 12 * PS
    for counted in (pair, pair[::-1]):
        margins = measure.sampling_margins(STREAM, counted, latency, UI, clock[::-1], edges_of(STREAM, latency))
        assert margins.worst_bit == pair[late]
        assert margins.worst_ui == pytest.approx(32.5 / 125)
        assert margins.closing_ps == pytest.approx(32.5)
        assert margins.opening_ps == pytest.approx(50.5)


def without_pulse(data, latency, start, stop):
    """Data edges with both transitions of the run start..stop taken out, as a swallowed pulse leaves them."""
    gone = [np.argmin(np.abs(data - (latency + bit * UI))) for bit in (start, stop)]
    return np.delete(data, gone)


def test_margins_leave_the_side_of_a_swallowed_pulse_unread():
    latency = 300 * PS
    clock = centres(STREAM, latency, 5 * PS)
    data = edges_of(STREAM, latency)
    whole = measure.sampling_margins(STREAM, range(14, 74), latency, UI, clock, data)
    assert whole.unread_sides == 0

    # The preamble's last 1 (bit 12) vanishes, so bit 14's run opens on no edge
    margins = measure.sampling_margins(STREAM, range(14, 74), latency, UI, clock, without_pulse(data, latency, 12, 13))
    assert margins.unread_sides == 1
    assert margins.worst_ui == pytest.approx(57.5 / 125)
    assert margins.opening_ps == pytest.approx(67.5)
    first_run = np.flatnonzero(~np.isfinite(margins.opening))
    assert list(first_run) == list(range(first_run.size)) and first_run.size >= 1
    assert np.all(np.isfinite(margins.closing))
    assert np.array_equal(margins.opening[first_run.size:], whole.opening[first_run.size:])


def test_margins_refuse_a_swallowed_counted_pulse():
    latency = 300 * PS
    single = singles(STREAM, range(20, 70))[0]
    data = without_pulse(edges_of(STREAM, latency), latency, single, single + 1)
    with pytest.raises(ValueError, match="no data transition"):
        measure.sampling_margins(STREAM, range(14, 74), latency, UI, centres(STREAM, latency), data)


def test_swallowed_pulses_count_each_lost_pulse():
    latency = 300 * PS
    data = edges_of(STREAM, latency)
    assert measure.swallowed_pulses(STREAM, 6, len(STREAM) - 6, latency, UI, data) == 0

    # The preamble's last 1 (bit 12) and the PRBS's first single bit (bit 20) vanish
    single = singles(STREAM, range(20, 70))[0]
    lost = without_pulse(without_pulse(data, latency, 12, 13), latency, single, single + 1)
    assert measure.swallowed_pulses(STREAM, 6, len(STREAM) - 6, latency, UI, lost) == 2
    assert measure.swallowed_pulses(STREAM, 14, len(STREAM) - 6, latency, UI, lost) == 1
    assert measure.swallowed_pulses(STREAM, 6, single, latency, UI, lost) == 1


def test_swallowed_pulses_refuse_a_lone_missing_edge():
    latency = 300 * PS
    data = edges_of(STREAM, latency)
    gone = np.argmin(np.abs(data - (latency + 12 * UI)))
    with pytest.raises(ValueError, match="bit 12"):
        measure.swallowed_pulses(STREAM, 6, len(STREAM) - 6, latency, UI, np.delete(data, gone))

    # With every edge of the preamble gone, its four pulses are lost
    assert measure.swallowed_pulses(STREAM, 6, 14, latency, UI, data[data > latency + 14 * UI]) == 4


def test_swallowed_pulses_bad_input():
    latency = 300 * PS
    data = edges_of(STREAM, latency)
    for first, last in ((-1, 20), (20, 20), (10, len(STREAM) + 1)):
        with pytest.raises(ValueError):
            measure.swallowed_pulses(STREAM, first, last, latency, UI, data)
    with pytest.raises(ValueError):
        measure.swallowed_pulses(STREAM, 6, 40, latency, UI, [])
    with pytest.raises(ValueError):
        measure.swallowed_pulses(STREAM, 6, 40, latency, 0.0, data)
    with pytest.raises(ValueError):
        measure.swallowed_pulses(STREAM, 6, 40, float("nan"), UI, data)
    with pytest.raises(ValueError):
        measure.swallowed_pulses([0, 2, 1], 0, 3, latency, UI, data)


def test_margins_bad_input():
    latency = 300 * PS
    clock = centres(STREAM, latency)
    data = edges_of(STREAM, latency)
    with pytest.raises(ValueError):
        measure.sampling_margins(STREAM, [], latency, UI, clock, data)
    with pytest.raises(ValueError):
        measure.sampling_margins(STREAM, [2], latency, UI, clock, data)
    single = singles(STREAM, range(14, 74))[0]
    opening = np.argmin(np.abs(data - (latency + single * UI)))
    with pytest.raises(ValueError):
        measure.sampling_margins(STREAM, [single], latency, UI, clock, np.delete(data, opening))
    with pytest.raises(ValueError):
        measure.sampling_margins(STREAM, [20], latency, UI, clock[:10], data)
    with pytest.raises(ValueError):
        measure.sampling_margins(STREAM, [20], latency, UI, np.append(clock, np.nan), data)
    with pytest.raises(ValueError):
        measure.sampling_margins(STREAM, [20], float("nan"), UI, clock, data)


# ------------------------------------------------------------------------------
# Own sampling edges
# ------------------------------------------------------------------------------

RUN = centres([0] * 64, 300 * PS)


def clock_for(offsets_ui, lead=4, tail=4):
    """One clock edge per bit of RUN at the given offsets, with edges every UI before and after the run."""
    own = RUN + np.asarray(offsets_ui) * UI
    before = own[0] - UI * np.arange(lead, 0, -1)
    after = own[-1] + UI * np.arange(1, tail + 1)
    return np.concatenate((before, own, after))


@pytest.mark.parametrize("sign", [1, -1])
def test_own_edges_follow_a_drift_past_half_a_ui(sign):
    # The clock drifts from 0.05 UI to 0.75 UI off; the nearest edge would read 0.25 UI at the last bit.
    drift = sign * np.linspace(0.05, 0.75, 64)
    offsets = measure.own_edge_offsets(RUN, clock_for(drift))
    assert offsets / UI == pytest.approx(drift, abs=1e-9)
    assert np.sign(offsets[-1]) == sign
    assert np.max(measure._nearest(RUN, clock_for(drift))) / UI == pytest.approx(0.5, abs=0.02)

    # Past one UI too; scoring such a bit is the caller's part
    far = sign * np.linspace(0.1, 1.3, 64)
    assert measure.own_edge_offsets(RUN, clock_for(far)) / UI == pytest.approx(far, abs=1e-9)


def test_own_edges_start_at_the_edge_nearest_the_first_bit():
    # A first bit sampled 0.4 UI early owns that edge, not the one 0.6 UI after its centre
    drift = np.full(64, -0.4)
    assert measure.own_edge_offsets(RUN, clock_for(drift)) / UI == pytest.approx(drift, abs=1e-9)
    # Edges in any order
    assert measure.own_edge_offsets(RUN, clock_for(drift)[::-1]) / UI == pytest.approx(drift, abs=1e-9)


def test_own_edges_slip_on_a_lost_or_an_extra_edge():
    steady = np.full(64, 0.05)
    clock = clock_for(steady)
    own = 4 + 30                                          # index of bit 30's edge

    lost = measure.own_edge_offsets(RUN, np.delete(clock, own)) / UI
    assert lost[:30] == pytest.approx(steady[:30])
    assert lost[30:-1] == pytest.approx(steady[30:-1] + 1.0)

    extra = measure.own_edge_offsets(RUN, np.insert(clock, own + 1, clock[own] + UI / 2)) / UI
    assert extra[:31] == pytest.approx(steady[:31])
    assert extra[31] == pytest.approx(0.55 - 1.0)
    assert extra[32:] == pytest.approx(steady[32:] - 1.0)


def test_own_edges_missing_at_the_end():
    clock = clock_for(np.full(64, 0.05), tail=0)
    offsets = measure.own_edge_offsets(RUN, clock[:4 + 40])
    assert offsets[:40] / UI == pytest.approx(np.full(40, 0.05))
    assert np.isnan(offsets[40:]).all()
    assert np.isnan(measure.own_edge_offsets(RUN, [])).all()


def test_own_edges_bad_input():
    clock = clock_for(np.zeros(64))
    with pytest.raises(ValueError):
        measure.own_edge_offsets([], clock)
    with pytest.raises(ValueError):
        measure.own_edge_offsets(np.append(RUN, np.nan), clock)
    with pytest.raises(ValueError):
        measure.own_edge_offsets(RUN[::-1], clock)
    with pytest.raises(ValueError):
        measure.own_edge_offsets(np.concatenate((RUN[:10], RUN[9:])), clock)
    with pytest.raises(ValueError):
        measure.own_edge_offsets(RUN, np.append(clock, np.nan))


# ------------------------------------------------------------------------------
# Step halving
# ------------------------------------------------------------------------------

EDGES = 1e-9 + 62.5 * PS * np.arange(40)


def test_edge_shifts_known_answer():
    moved = EDGES + np.linspace(-0.3, 0.45, 40) * PS
    shifts = measure.edge_shifts(EDGES, moved[::-1])
    assert shifts / PS == pytest.approx(np.linspace(-0.3, 0.45, 40), abs=1e-9)
    # Edges of the other list outside the reference's window are not paired
    around = np.concatenate(([0.2e-9], moved, [4e-9]))
    assert measure.edge_shifts(EDGES, around, 1.5e-9, 3e-9) / PS == pytest.approx(
        np.linspace(-0.3, 0.45, 40)[(EDGES >= 1.5e-9) & (EDGES <= 3e-9)], abs=1e-9)


@pytest.mark.parametrize("index", [0, 17, 39])
def test_edge_shifts_missing_edge_fails(index):
    with pytest.raises(ValueError, match="missing"):
        measure.edge_shifts(EDGES, np.delete(EDGES + 0.2 * PS, index))


def test_edge_shifts_extra_edge_fails():
    with pytest.raises(ValueError, match="extra"):
        measure.edge_shifts(EDGES, np.insert(EDGES, 20, EDGES[19] + 30 * PS))


def test_edge_shifts_edge_moved_half_a_spacing_fails():
    with pytest.raises(ValueError, match="half the edge spacing"):
        measure.edge_shifts(EDGES, np.where(np.arange(40) == 12, EDGES + 37.5 * PS, EDGES))
    # A whole list late by more than half the spacing pairs every edge with its neighbour
    with pytest.raises(ValueError):
        measure.edge_shifts(EDGES, EDGES + 32 * PS)


def test_edge_shifts_bad_input():
    with pytest.raises(ValueError):
        measure.edge_shifts(EDGES, [])
    with pytest.raises(ValueError):
        measure.edge_shifts(EDGES, EDGES, 10e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.edge_shifts(np.append(EDGES, np.nan), EDGES)


def test_latch_sides_split_ahead_of_the_instant():
    # A crossing 3 ps before the instant is still the next one while the split lies beyond it
    t, v = three_crossings()
    before, after = measure.latch_sides(t, v, [303 * PS], 0.5, 10.0)
    assert before == pytest.approx([203], abs=0.01)
    assert after == pytest.approx([-3], abs=0.01)
    before, after = measure.latch_sides(t, v, [303 * PS], 0.5, 2.0)
    assert before == pytest.approx([3], abs=0.01)
    assert after == pytest.approx([197], abs=0.01)
    with pytest.raises(ValueError):
        measure.latch_sides(t, v, [303 * PS], 0.5, float("nan"))
