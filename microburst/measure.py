# ==============================================================================
# measure.py    waveform and bit-stream measurements
# ==============================================================================

import numpy as np

WORD = 8


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    return t, v


def _window(t, v, t_from, t_to):
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"window {t_from:g}..{t_to:g} is not inside the trace "
                         f"{t[0]:g}..{t[-1]:g}")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return times, values


def _bits(stream, name):
    bits = np.asarray(stream, dtype=int).ravel()
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits


def _nearest(instants, edges):
    edges = np.sort(np.asarray(edges, dtype=float))
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no instants to measure at")
    if edges.size == 0:
        raise ValueError("no edges to measure against")
    after = np.clip(np.searchsorted(edges, instants), 0, edges.size - 1)
    before = np.clip(after - 1, 0, edges.size - 1)
    return np.minimum(np.abs(edges[after] - instants), np.abs(instants - edges[before]))


# ------------------------------------------------------------------------------
# Crossings and sampling
# ------------------------------------------------------------------------------

def crossings(t, v, level, direction="both"):
    """Interpolated times at which v crosses level (rising, falling or both)."""
    if direction not in ("rising", "falling", "both"):
        raise ValueError(f"direction must be rising, falling or both, got {direction!r}")
    t, v = _trace(t, v)

    high = v >= level
    rising = ~high[:-1] & high[1:]
    falling = high[:-1] & ~high[1:]
    if direction == "rising":
        index = np.flatnonzero(rising)
    elif direction == "falling":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_words(t, signals, clock, level):
    """Bits of q0..q7 sampled at each rising clock crossing, q0 first in every word."""
    if isinstance(signals, dict):
        signals = [signals[f"q{index}"] for index in range(WORD)]
    if len(signals) != WORD:
        raise ValueError(f"expected {WORD} word outputs, got {len(signals)}")
    edges = crossings(t, clock, level, "rising")
    t = np.asarray(t, dtype=float)
    samples = [np.interp(edges, *_trace(t, signal)) >= level for signal in signals]
    return np.column_stack(samples).astype(int).ravel()


# ------------------------------------------------------------------------------
# Bit comparison
# ------------------------------------------------------------------------------

def compare_bits(sent, received, start, count, search):
    """Best alignment of sent[start:start+count] in received; missing bits are errors."""
    sent = _bits(sent, "sent stream")
    received = _bits(received, "received stream")
    if count <= 0 or start < 0 or start + count > sent.size:
        raise ValueError(f"segment {start}+{count} is not inside the sent stream "
                         f"of {sent.size} bits")
    if search < 0:
        raise ValueError(f"search window must not be negative, got {search}")
    segment = sent[start:start + count]

    # Offset is the received index minus the sent index
    best = None
    for offset in sorted(range(-search, search + 1), key=abs):
        first = start + offset
        lo = max(0, -first)
        hi = min(count, received.size - first)
        compared = max(0, hi - lo)
        errors = count - compared
        if compared:
            errors += int(np.count_nonzero(segment[lo:hi] != received[first + lo:first + hi]))
        if best is None or errors < best[0]:
            best = (errors, compared, offset)
    return best


def byte_lane(sent, received, preamble_start, prbs_start, prbs_count, search,
              max_errors=None):
    """Word position (0..7) of the first preamble bit, framed by the PRBS alignment."""
    # The received stream must start on a word boundary, as sample_words returns it.
    errors, _, offset = compare_bits(sent, received, prbs_start, prbs_count, search)
    limit = prbs_count // 4 if max_errors is None else max_errors
    if errors > limit:
        raise ValueError(f"burst not found in the received stream ({errors} errors "
                         f"in {prbs_count} bits)")
    return (preamble_start + offset) % WORD


# ------------------------------------------------------------------------------
# Timing margins
# ------------------------------------------------------------------------------

def duty_cycle(t, v, level, t_from, t_to):
    """Fraction of time above level over the whole periods inside the window."""
    t, v = _trace(t, v)
    times, values = _window(t, v, t_from, t_to)
    rises = crossings(times, values, level, "rising")
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings in the window")

    # Integrate the high time between the first and the last rising crossing
    span = (times > rises[0]) & (times < rises[-1])
    times = np.concatenate(([rises[0]], times[span], [rises[-1]]))
    values = np.concatenate(([level], values[span], [level]))
    falls = crossings(times, values, level, "falling")
    edges = np.sort(np.concatenate((rises, falls)))
    kinds = np.isin(edges, rises)
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("rising and falling crossings do not alternate")
    high = np.sum(edges[1::2] - edges[0:-1:2])
    return float(high / (rises[-1] - rises[0]))


def level_for_duty(t, v, duty, t_from, t_to, steps=40):
    """Level at which duty_cycle over the window equals duty, by bisection."""
    if not 0 < duty < 1:
        raise ValueError(f"duty cycle must lie between 0 and 1, got {duty}")
    t, v = _trace(t, v)
    _, values = _window(t, v, t_from, t_to)

    # Duty cycle falls as the level rises
    low, high = float(values.min()), float(values.max())
    for _ in range(steps):
        level = (low + high) / 2
        try:
            above = duty_cycle(t, v, level, t_from, t_to)
        except ValueError:
            raise ValueError(f"no whole period at level {level:g} in the window") from None
        if above > duty:
            low = level
        else:
            high = level
    return (low + high) / 2


def latch_margin(node_t, node_v, instants, level):
    """Worst time from a latch instant to the nearest node crossing, as (ps, instant)."""
    edges = crossings(node_t, node_v, level, "both")
    distance = _nearest(instants, edges)
    worst = int(np.argmin(distance))
    return float(distance[worst] * 1e12), float(np.asarray(instants, dtype=float)[worst])


def sampling_margin(clock_edges, data_edges, ui):
    """Worst clock-to-nearest-data-edge distance, as (ps, UI, clock edge)."""
    if ui <= 0:
        raise ValueError(f"UI must be positive, got {ui}")
    distance = _nearest(clock_edges, data_edges)
    worst = int(np.argmin(distance))
    return (float(distance[worst] * 1e12), float(distance[worst] / ui),
            float(np.asarray(clock_edges, dtype=float)[worst]))


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def energy_per_bit(t, i_supply, vdd, t_from, t_to, bitrate):
    """Average supply power over the window divided by the bit rate, in pJ/bit."""
    t, current = _trace(t, i_supply)
    times, values = _window(t, current, t_from, t_to)
    charge = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2

    # ngspice reports the current into the + node, and a supply that feeds the circuit reads negative.
    power = -vdd * charge / (t_to - t_from)
    if power <= 0:
        raise ValueError(f"supply delivers no power ({power:g} W), check the source and its sign")
    return float(power / bitrate * 1e12)
