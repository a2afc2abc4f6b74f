# ==============================================================================
# measure.py    waveform and bit-stream measurements
# ==============================================================================

from dataclasses import dataclass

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


def _nearest_index(instants, edges):
    """Index of the edge nearest each instant, the earlier one on a tie; edges sorted and not empty."""
    after = np.clip(np.searchsorted(edges, instants), 0, edges.size - 1)
    before = np.clip(after - 1, 0, edges.size - 1)
    return np.where(np.abs(edges[after] - instants) < np.abs(instants - edges[before]), after, before)


def _nearest(instants, edges):
    edges = np.sort(np.asarray(edges, dtype=float))
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no instants to measure at")
    if edges.size == 0:
        raise ValueError("no edges to measure against")
    return np.abs(edges[_nearest_index(instants, edges)] - instants)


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


def launch_delays(t, outputs, clock, level, windows, limit):
    """Signed delay of every output crossing inside the windows from the nearest falling clock crossing, in s.

    A crossing further than limit from every falling clock crossing raises, because it
    would be timed against the wrong edge.
    """
    if limit <= 0:
        raise ValueError(f"limit must be positive, got {limit}")
    if not windows:
        raise ValueError("no windows to measure in")
    falls = crossings(t, clock, level, "falling")
    if falls.size == 0:
        raise ValueError("the clock has no falling crossing")
    changes = np.concatenate([crossings(t, output, level) for output in outputs]) if len(outputs) else np.array([])
    keep = np.zeros(changes.shape, dtype=bool)
    for start, stop in windows:
        keep |= (changes > start) & (changes < stop)
    changes = changes[keep]
    if changes.size == 0:
        raise ValueError("no output crosses the level inside the windows")
    delays = changes - falls[_nearest_index(changes, falls)]
    far = np.abs(delays) > limit
    if far.any():
        worst = int(np.argmax(np.abs(delays)))
        raise ValueError(f"the output crossing at {changes[worst]:.6g} s lies {delays[worst]:.3g} s from the nearest "
                         f"falling clock crossing, beyond {limit:.3g} s")
    return delays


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


def latch_sides(node_t, node_v, instants, level, split_ps=0.0):
    """Time from each latch instant back to the node's last crossing and on to its next, in ps.

    The crossings are split split_ps ahead of each instant, where the latch's
    window is centred, so a crossing that has drifted across the instant but
    not across the centre still counts as the next one, with a negative time.
    An instant with no crossing on one side raises, as a margin there is unknown.
    """
    edges = np.sort(crossings(node_t, node_v, level, "both"))
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no instants to measure at")
    if not np.isfinite(split_ps):
        raise ValueError(f"the split must be finite, got {split_ps}")
    after = np.searchsorted(edges, instants - 1e-12 * split_ps, side="right")
    if np.any(after == 0) or np.any(after == edges.size):
        raise ValueError("a latch instant has no node crossing on one side")
    return 1e12 * (instants - edges[after - 1]), 1e12 * (edges[after] - instants)


def sampling_margin(clock_edges, data_edges, ui):
    """Worst clock-to-nearest-data-edge distance, as (ps, UI, clock edge)."""
    if ui <= 0:
        raise ValueError(f"UI must be positive, got {ui}")
    distance = _nearest(clock_edges, data_edges)
    worst = int(np.argmin(distance))
    return (float(distance[worst] * 1e12), float(distance[worst] / ui),
            float(np.asarray(clock_edges, dtype=float)[worst]))


# ------------------------------------------------------------------------------
# Data latency and signed sampling margins
# ------------------------------------------------------------------------------

def _times(edges, name):
    edges = np.asarray(edges, dtype=float).ravel()
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} hold non-finite times")
    return np.sort(edges)


def _transitions(bits):
    """Indices k at which bit k differs from bit k-1, and whether each is rising."""
    index = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    return index, bits[index] == 1


def data_latency(sent_bits, ui, data_edges, max_lag_ui=64, window=0.4):
    """Time at which bit 0 starts at the data output, from its transitions.

    Rising and falling data edges are matched each to the sent transitions of
    their own direction, with a lag of their own: for each direction the lag that
    places most data edges within window UI of a sent transition wins. The result
    is the mean of the rising and the falling offsets of the matched pairs, so an
    equal and opposite shift of the two kinds of edge cancels while they lie less
    than one UI apart.
    """
    if ui <= 0:
        raise ValueError(f"UI must be positive, got {ui}")
    bits = _bits(sent_bits, "sent stream")
    edges = _times(data_edges, "data edges")
    index, rising = _transitions(bits)
    if index.size < 8:
        raise ValueError(f"the sent stream has {index.size} transitions, too few to align on")
    if edges.size < 8:
        raise ValueError(f"{edges.size} data edges are too few to align on")
    tolerance = window * ui

    def matches(sent, lag, within=tolerance):
        shifted = edges - lag
        nearest = _nearest_index(shifted, sent)
        return nearest, np.abs(sent[nearest] - shifted) <= within

    # The coarse lag is scored on half the window, so that it cannot settle between the edges of one
    # direction and those of the other that lie one UI away.
    def aligned(sent):
        step = tolerance / 4
        candidates = (edges[:16, None] - sent[None, :]).ravel()
        candidates = np.unique(np.round(candidates[(candidates >= 0) & (candidates <= max_lag_ui * ui)] / step))
        if candidates.size == 0:
            raise ValueError(f"no lag between 0 and {max_lag_ui} UI pairs a data edge with a sent transition")
        scores = [np.count_nonzero(matches(sent, candidate * step, tolerance / 2)[1]) for candidate in candidates]
        lag = candidates[int(np.argmax(scores))] * step
        nearest, good = matches(sent, lag)
        lag += np.median(edges[good] - lag - sent[nearest[good]])
        nearest, good = matches(sent, lag)
        offsets = edges - sent[nearest]
        return good, offsets, np.abs(offsets - lag)

    # Each direction on its own, because a duty cycle far from 50 % moves them half a UI apart or more.
    # An edge that both directions claim goes to the one it lies nearer.
    sent = index * ui
    if rising.all() or not rising.any():
        raise ValueError("the sent transitions are all of one direction")
    good_rising, offsets_rising, residual_rising = aligned(sent[rising])
    good_falling, offsets_falling, residual_falling = aligned(sent[~rising])
    both = good_rising & good_falling
    good_rising &= ~(both & (residual_falling < residual_rising))
    good_falling &= ~(both & (residual_rising <= residual_falling))
    if not good_rising.any() or not good_falling.any():
        raise ValueError("the matched data edges are all of one direction")

    # One trace's crossings alternate in direction
    matched = np.count_nonzero(good_rising) + np.count_nonzero(good_falling)
    if matched < max(8, edges.size // 2):
        raise ValueError(f"only {matched} of {edges.size} data edges match the sent stream")
    kinds = good_rising[good_rising | good_falling]
    repeats = np.count_nonzero(kinds[1:] == kinds[:-1])
    if repeats > matched // 4:
        raise ValueError(f"{repeats} of {matched} matched data edges follow one of their own direction")
    rising_offsets, falling_offsets = offsets_rising[good_rising], offsets_falling[good_falling]
    split = abs(np.median(rising_offsets) - np.median(falling_offsets))
    if split >= ui:
        raise ValueError(f"rising and falling data edges lie {split / ui:.2f} UI apart")
    return float((rising_offsets.mean() + falling_offsets.mean()) / 2)


@dataclass(frozen=True)
class SamplingMargins:
    worst_ui: float
    worst_bit: int
    opening_ps: float
    closing_ps: float
    bits: np.ndarray
    clock: np.ndarray
    opening: np.ndarray
    closing: np.ndarray
    offset: np.ndarray
    unread_sides: int = 0

    @property
    def centre_offset_ps(self):
        """Half the worst opening less the worst closing margin, positive for a late clock."""
        return (self.opening_ps - self.closing_ps) / 2


def _check_timing(ui, bit0_time):
    if ui <= 0:
        raise ValueError(f"UI must be positive, got {ui}")
    if not np.isfinite(bit0_time):
        raise ValueError(f"bit 0 time must be finite, got {bit0_time}")


def sampling_margins(sent_bits, counted, bit0_time, ui, clock_edges, data_edges):
    """Signed margins of each counted bit's sampling edge to the transitions that bound its run.

    The sampling edge is the clock crossing nearest the bit's centre at the data
    output. The bounding transitions are the data edges nearest the expected
    opening and closing of the run of identical bits that holds the bit. opening
    is clock minus opening transition and closing is closing transition minus
    clock, both in ps, and offset is clock minus bit centre. A margin is negative
    when the clock edge falls outside its bit. Where a run of uncounted bits next
    to a counted run has neither of its transitions at the data output (a pulse
    that the data path swallowed), that side of the counted run is left unread
    and counted in unread_sides; any other missing transition raises.
    """
    _check_timing(ui, bit0_time)
    bits = _bits(sent_bits, "sent stream")
    clock = _times(clock_edges, "clock edges")
    data = _times(data_edges, "data edges")
    counted = np.asarray(list(counted), dtype=int).ravel()
    if counted.size == 0:
        raise ValueError("no bits are counted")
    if clock.size == 0 or data.size == 0:
        raise ValueError("no clock or data edges to measure")
    if counted.min() < 0 or counted.max() >= bits.size:
        raise ValueError(f"counted bits lie outside the sent stream of {bits.size} bits")

    # Run bounds of every bit
    index, _ = _transitions(bits)
    starts = np.concatenate(([0], index))
    stops = np.concatenate((index, [bits.size]))
    run = np.searchsorted(starts, counted, side="right") - 1
    if np.any(run == 0) or np.any(run == starts.size - 1):
        raise ValueError("a counted bit lies in the first or last run of the stream, which has no bounding transition")

    def nearest(edges, instants):
        return edges[_nearest_index(instants, edges)]

    centre = bit0_time + (counted + 0.5) * ui
    sample = nearest(clock, centre)
    lost = np.abs(sample - centre) > ui
    if lost.any():
        raise ValueError(f"bit {int(counted[lost][0])} has no clock edge within one UI of its centre")
    def absent(transition):
        expected = bit0_time + transition * ui
        return np.abs(nearest(data, expected) - expected) > ui / 2

    # Swallowed neighbours
    counted_runs = np.unique(run)
    uncounted = ~np.isin(np.arange(starts.size), counted_runs)
    vanished = np.zeros(starts.size, dtype=bool)
    inner = np.arange(1, starts.size - 1)
    vanished[inner] = uncounted[inner] & absent(starts[inner]) & absent(stops[inner])

    expected_open = bit0_time + starts[run] * ui
    expected_close = bit0_time + stops[run] * ui
    opening_edge = nearest(data, expected_open)
    closing_edge = nearest(data, expected_close)
    open_missing = np.abs(opening_edge - expected_open) > ui / 2
    close_missing = np.abs(closing_edge - expected_close) > ui / 2
    missing = (open_missing & ~vanished[run - 1]) | (close_missing & ~vanished[run + 1])
    if missing.any():
        raise ValueError(f"the run of bit {int(counted[missing][0])} has no data transition within half a UI "
                         "of where it should open or close")

    opening = np.where(open_missing, np.inf, sample - opening_edge)
    closing = np.where(close_missing, np.inf, closing_edge - sample)
    if not np.isfinite(opening).any() or not np.isfinite(closing).any():
        raise ValueError("no counted run has a data transition on both sides")
    margin = np.minimum(opening, closing)
    worst = int(np.argmin(margin))
    return SamplingMargins(
        worst_ui=float(margin[worst] / ui),
        worst_bit=int(counted[worst]),
        opening_ps=float(opening.min() * 1e12),
        closing_ps=float(closing.min() * 1e12),
        bits=counted,
        clock=sample,
        opening=opening * 1e12,
        closing=closing * 1e12,
        offset=(sample - centre) * 1e12,
        unread_sides=int(np.unique(np.concatenate((run[open_missing] - 1, run[close_missing] + 1))).size),
    )


def swallowed_pulses(sent_bits, first, last, bit0_time, ui, data_edges):
    """Pulses lost at the data output among the transitions of bits first..last-1.

    A transition is absent when no data edge lies within half a UI of it. Each
    lost pulse takes two neighbouring transitions with it, so a group of
    absent transitions in a row counts half its length, and a group of odd
    length (an edge moved by more than half a UI) raises ValueError.
    """
    _check_timing(ui, bit0_time)
    bits = _bits(sent_bits, "sent stream")
    data = _times(data_edges, "data edges")
    if not 0 <= first < last <= bits.size:
        raise ValueError(f"bits {first}..{last - 1} do not lie inside the sent stream of {bits.size} bits")
    if data.size == 0:
        raise ValueError("no data edges to look for the pulses in")
    index, _ = _transitions(bits)
    index = index[(index >= first) & (index < last)]
    expected = bit0_time + index * ui
    absent = np.abs(data[_nearest_index(expected, data)] - expected) > ui / 2

    # Lengths of the groups of absent transitions
    bounds = np.flatnonzero(np.diff(np.concatenate(([0], absent.astype(int), [0]))))
    lengths = bounds[1::2] - bounds[::2]
    if np.any(lengths % 2):
        lone = int(index[bounds[::2][lengths % 2 == 1][0]])
        raise ValueError(f"the transition at bit {lone} is missing at the data output without its pulse's other edge")
    return int(lengths.sum() // 2)


def own_edge_offsets(centres, clock_edges):
    """Signed offset of each bit's own sampling edge from its centre, for one run of consecutive bits.

    Every clock edge samples one bit. The first bit owns the clock edge nearest its
    centre, and bit j of the run owns the edge j places later in the sorted edges,
    however far that edge has drifted, so a lost or extra edge slips every later bit.
    The offset is own edge minus centre, positive for a late clock, and NaN for a bit
    whose own edge does not exist.
    """
    centres = np.asarray(centres, dtype=float).ravel()
    if centres.size == 0:
        raise ValueError("no bit centres to measure at")
    if not np.all(np.isfinite(centres)):
        raise ValueError("bit centres hold non-finite times")
    if np.any(np.diff(centres) <= 0):
        raise ValueError("bit centres must increase strictly, one run of consecutive bits")
    clock = _times(clock_edges, "clock edges")
    offsets = np.full(centres.size, np.nan)
    if clock.size == 0:
        return offsets
    own = _nearest_index(centres[:1], clock)[0] + np.arange(centres.size)
    present = own < clock.size
    offsets[present] = clock[own[present]] - centres[present]
    return offsets


# ------------------------------------------------------------------------------
# Step halving
# ------------------------------------------------------------------------------

def edge_shifts(reference, other, t_from=-np.inf, t_to=np.inf):
    """Shift of each edge of other against its own edge of reference, in seconds, over reference's edges in a window.

    Each reference edge in t_from..t_to is paired with the nearest edge of other.
    The pairs must be one to one: an edge that other lost, one that it gained
    between the first and last reference edges, or a shift of half the smallest
    spacing of the reference edges or more, which would pair an edge with its
    neighbour, raises. The shift is other minus reference, positive for a late edge.
    """
    reference = _times(reference, "reference edges")
    other = _times(other, "edges to compare")
    reference = reference[(reference >= t_from) & (reference <= t_to)]
    if reference.size == 0:
        raise ValueError(f"no reference edge lies in {t_from:g}..{t_to:g}")
    if other.size == 0:
        raise ValueError("no edges to compare with the reference")
    paired = _nearest_index(reference, other)
    if np.any(np.diff(paired) <= 0):
        lost = int(np.flatnonzero(np.diff(paired) <= 0)[0]) + 1
        raise ValueError(f"an edge is missing near {reference[lost]:.6g} s: two reference edges pair with one")
    shifts = other[paired] - reference
    if reference.size > 1 and np.max(np.abs(shifts)) >= np.min(np.diff(reference)) / 2:
        worst = int(np.argmax(np.abs(shifts)))
        raise ValueError(f"the edge at {reference[worst]:.6g} s moved {shifts[worst]:.3g} s, half the edge spacing "
                         f"or more, so it cannot be paired")
    between = np.flatnonzero((other > reference[0]) & (other < reference[-1]))
    extra = np.setdiff1d(between, paired)
    if extra.size:
        raise ValueError(f"an extra edge at {other[extra[0]]:.6g} s has no reference edge")
    return shifts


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
