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
