# ==============================================================================
# model.py    bit-level event model of the receive lane
# ==============================================================================

from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

from . import channel, measure, stimulus
from .prbs import prbs7

# ------------------------------------------------------------------------------
# Assumed jitter
# ------------------------------------------------------------------------------
# The model adds 0 ps rms of random jitter to the comparator edges. ngspice's
# devices are silent in transient and the bench transmitter's edges are exact,
# so the transistor lane has none either. Every spread of the edges comes from
# the channel's ISI and crosstalk, the comparator's delay against overdrive
# and the rings' frequency errors. A rate taken from the model is an estimate
# under this assumption.

RANDOM_JITTER_PS = 0.0

STEP          = 0.5e-12
SPAN          = 4e-9
PULSE_START   = 50e-12
EDGE          = stimulus.EDGE
HOLD_WAIT     = 6e-9

# The termination (term) holds the pad with 100 ohm to each rail, which scales
# with the corner's rscale, while the bench's source and the neighbours' loads
# stay at 50 ohm.
TERMINATION   = 50.0


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

@lru_cache(maxsize=8)
def pulse_responses(ui, cscale, rscale=1.0):
    """Pad voltage for a one-UI pulse of 1 V on the victim and on each neighbour, pads included."""
    response = channel.pulse_response(ui, edge=EDGE, dt=STEP, span=SPAN, start=PULSE_START, pads=True, cscale=cscale,
                                      termination=TERMINATION * rscale)
    return response.victim, response.crosstalk[channel.NEIGHBOURS[0]], response.crosstalk[channel.NEIGHBOURS[1]]


def samples_per_ui(ui):
    count = ui / STEP
    if abs(count - round(count)) > 1e-6 * count:
        raise ValueError(f"UI {ui} is not a whole number of {STEP} s steps")
    return int(round(count))


def superpose(bits, pulse, per_ui, lead):
    """Sum of (b_k - 1/2) p(t - k UI) over the padded stream, by FFT convolution."""
    padded = np.concatenate(([bits[0]] * lead, bits, [bits[-1]] * lead)).astype(float)
    impulses = np.zeros(padded.size * per_ui)
    impulses[::per_ui] = padded - 0.5
    size = 1 << int(np.ceil(np.log2(impulses.size + pulse.size)))
    line = np.fft.irfft(np.fft.rfft(impulses, size) * np.fft.rfft(pulse, size), size)
    shift = int(round(PULSE_START / STEP))
    return line[shift:shift + impulses.size]


def pad_voltage(vdd, cscale, bits, ui, neighbours=None, rscale=1.0):
    """Pad voltage on a grid of STEP, with t = 0 at the start of bit 0 at the transmitter.

    v_pad(t) = vdd/2 + vdd * sum_k (b_k - 1/2) p(t - k UI) + vdd * sum_n sum_k (c_nk - 1/2) x_n(t - k UI)
    """
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("the bit stream is empty or holds values other than 0 and 1")
    per_ui = samples_per_ui(ui)
    lead = int(np.ceil(SPAN / ui))
    victim, *crosstalk = pulse_responses(ui, cscale, rscale)
    pad = vdd / 2 + vdd * superpose(bits, victim, per_ui, lead)
    for stream, pulse in zip(neighbours or (), crosstalk):
        stream = np.asarray(stream, dtype=int)
        if stream.size < bits.size:
            raise ValueError(f"a neighbour carries {stream.size} bits, fewer than the victim's {bits.size}")
        pad += vdd * superpose(stream[:bits.size], pulse, per_ui, lead)
    time = (np.arange(pad.size) - lead * per_ui) * STEP
    return time, pad


def duty_reference(vdd, ui, cscale, duty, periods=40, rscale=1.0):
    """vref at which the pad spends duty of each period of a 1010 pattern above it, neighbours running."""
    bits = [0] * 8 + [1, 0] * periods
    neighbours = [prbs7(len(bits), seed) for seed in stimulus.NEIGHBOUR_SEEDS]
    time, pad = pad_voltage(vdd, cscale, bits, ui, neighbours, rscale)
    return measure.level_for_duty(time, pad, duty, 16 * ui, (len(bits) - 2) * ui)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def drop_runts(times, rising):
    """Removes each pair of edges that a delay has put out of order, as a swallowed pulse."""
    times, rising = list(times), list(rising)
    index = 1
    while index < len(times):
        if times[index] <= times[index - 1]:
            del times[index - 1:index + 1], rising[index - 1:index + 1]
            index = max(index - 1, 1)
        else:
            index += 1
    return np.asarray(times), np.asarray(rising, dtype=bool)


# Passes of the fixed point between the comparator's delay and the overdrive it reads
DRIVE_PASSES  = 3


def comparator_edges(parameters, time, pad, threshold, ui, jitter_ps, seed):
    """Comparator output edges: t_cmp = t_x + t_d(overdrive) + jitter.

    The comparator switches on the largest overdrive it has seen by the time its
    output crosses, so the overdrive is the peak of the pad past the threshold
    within one comparator delay of the crossing, and the delay and the overdrive
    are solved together. A single bit that turns back before the comparator has
    switched drives it with its own peak, not with what follows.
    """
    rises = measure.crossings(time, pad, threshold, "rising")
    falls = measure.crossings(time, pad, threshold, "falling")
    crossing = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    order = np.argsort(crossing)
    crossing, rising = crossing[order], rising[order]

    sign = np.where(rising, 1.0, -1.0)
    log_table = np.log(parameters.overdrive_mv)
    first = np.searchsorted(time, crossing)
    delay = np.full(crossing.size, 1e12 * ui / 2)
    for _ in range(DRIVE_PASSES):
        last = np.searchsorted(time, crossing + 1e-12 * delay) + 1
        overdrive = np.array([np.max(direction * (pad[start:stop] - threshold), initial=0.0)
                              for direction, start, stop in zip(sign, first, last)])
        log_drive = np.log(np.maximum(1e3 * overdrive, 1e-3))
        delay = np.where(rising, np.interp(log_drive, log_table, parameters.comparator_rise_ps),
                         np.interp(log_drive, log_table, parameters.comparator_fall_ps))
    jitter = np.random.default_rng(seed).normal(0.0, jitter_ps, crossing.size) if jitter_ps else 0.0
    return drop_runts(crossing + 1e-12 * (delay + jitter), rising)


def toggle_up(cmp_times, cmp_rising, releases):
    """Whether each edge turns its own chain's toggle up: the odd edges of its kind since the last release."""
    up = np.zeros(cmp_times.size, dtype=bool)
    epoch = np.searchsorted(np.sort(np.asarray(releases, dtype=float)), cmp_times)
    for kind in (True, False):
        for window in np.unique(epoch):
            chosen = np.flatnonzero((cmp_rising == kind) & (epoch == window))
            up[chosen[::2]] = True
    return up


# What ddel did to a pulse of the narrow-pulse deck that it did not pass whole
PULSE_FATES = ("swallowed", "unpaired")


def narrowing(parameters, width, high):
    """Change delta of each pulse's width through ddel in ps, and whether ddel swallows the pulse.

    Widths between the table's entries interpolate, and a width past the widest
    entry takes its change (zero). A pulse narrower than the table's narrowest
    entry is swallowed when ddel swallowed that entry at the pulse's level
    (narrow_lost), and raises ValueError otherwise, as the table says nothing
    of it. A pulse next to an entry of which ddel passed one edge alone
    (unpaired) raises ValueError too, as dd then no longer follows the line.
    """
    table = np.asarray(parameters.width_ps, dtype=float)
    change = np.where(high, np.interp(width, table, parameters.narrow_high_ps),
                      np.interp(width, table, parameters.narrow_low_ps))
    lost = getattr(parameters, "narrow_lost", None) or {}
    swallowed = np.zeros(width.size, dtype=bool)
    for level, chosen in (("high", high), ("low", ~high)):
        fates = {float(entry): fate for entry, fate in lost.get(level, {}).items()}
        fate = [next((found for entry, found in fates.items() if np.isclose(entry, value)), None) for value in table]
        under = chosen & (width < table[0])
        if under.any():
            if fate[0] != "swallowed":
                raise ValueError(f"a {level} pulse of {width[under].min():.1f} ps at the comparator is narrower than "
                                 f"ddel's width table, whose narrowest entry of {table[0]:g} ps ddel passed")
            swallowed |= under
        for index in np.flatnonzero(np.array(fate) == "unpaired"):
            near = chosen & (width > table[max(index - 1, 0)]) & (width < table[min(index + 1, table.size - 1)])
            near |= chosen & (width == table[index])
            if near.any():
                raise ValueError(f"ddel passed one edge alone of a {level} pulse of {table[index]:g} ps in the "
                                 f"narrow-pulse deck, so a {level} pulse of {width[near].min():.1f} ps at the "
                                 f"comparator has no width at dd")
    return change, swallowed


def data_edges(parameters, cmp_times, cmp_rising, releases=()):
    """Edges at dd: t_dd,i = t_c,i + tau_dd(direction, toggle) + delta(width of the pulse that edge i closes).

    esplit sends rising edges down chain A and falling ones down chain B as toggles,
    cleared low in hold, so a chain's edges alternate up and down from each release and
    its rising and falling stage delays alternate with them (ddel_toggle_ps). A pulse
    that ddel swallows below its width table (narrowing) closes at its own opening
    edge, so that drop_runts takes out both edges.
    """
    delay = np.where(cmp_rising, parameters.ddel_rise_ps, parameters.ddel_fall_ps)
    if parameters.ddel_toggle_ps is not None and cmp_times.size:
        up = toggle_up(cmp_times, cmp_rising, releases)
        table = {kind: parameters.ddel_toggle_ps[kind] for kind in ("rising", "falling")}
        delay = np.where(cmp_rising, np.where(up, *table["rising"]), np.where(up, *table["falling"]))
    closings = []
    if parameters.width_ps is not None and cmp_times.size > 1:
        change, swallowed = narrowing(parameters, 1e12 * np.diff(cmp_times), cmp_rising[:-1])
        delay = delay + np.concatenate(([0.0], change))
        closings = np.flatnonzero(swallowed) + 1
    times = cmp_times + 1e-12 * delay
    for closing in closings:
        times[closing] = min(times[closing], times[closing - 1])
    return drop_runts(times, cmp_rising)


def level_at(instants, times, rising, initial):
    """Level of an edge sequence at each instant."""
    index = np.searchsorted(times, instants, side="right") - 1
    after = np.where(rising[np.clip(index, 0, None)], 1, 0) if times.size else np.zeros(len(instants), int)
    return np.where(index >= 0, after, initial).astype(int)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def latch_window(parameters, half_period):
    """Time after a freeze within which a ring edge still lands, in s.

    The polarity latch reads s2p, which leads ck by two of the ring's four stages
    (T/4), and takes an s2p crossing only if it comes its follow time before the
    freeze.
    """
    follow = parameters.latch_follow_ps
    if follow is None or not np.isfinite(follow):
        raise ValueError("the lane parameters carry no follow time of the polarity latch")
    return half_period / 2 - 1e-12 * follow


def ring_edges(restarts, half_period, freeze, release, latency, held_level, start, stop, window=None):
    """Edge times and new levels of one gated ring between a hold release at start and stop.

    The ring waits at its held level until its own first restarting edge t_0 after
    start, and then runs as t_n = t_r + L + n T/2 from each restart t_r + R. A restart
    freezes the ring at t_r + F, and an edge due within the latch window after the
    freeze still lands (latch_window; one stage, T/8, if not given). freeze and
    release are one figure or one figure for each restart.
    """
    window = half_period / 4 if window is None else window
    restarts = np.asarray(restarts, dtype=float)
    kept = (restarts > start) & (restarts < stop)
    freezes = np.broadcast_to(np.asarray(freeze, dtype=float), restarts.shape)[kept]
    releases = np.broadcast_to(np.asarray(release, dtype=float), restarts.shape)[kept]
    restarts = list(restarts[kept])
    times, levels = [], []
    level = held_level
    for index, restart in enumerate(restarts):
        release = releases[index]
        freeze = freezes[index + 1] if index + 1 < len(restarts) else 0.0
        anchor = restart + release + latency
        limit = restarts[index + 1] + freeze + window if index + 1 < len(restarts) else stop
        limit = min(limit, stop)
        count = int(np.floor((limit - anchor) / half_period)) + 1 if limit > anchor else 0
        for instant in anchor + half_period * np.arange(count):
            level = 1 - level
            times.append(instant)
            levels.append(level)
    return np.asarray(times), np.asarray(levels, dtype=int)


def interpolate(parameters, edges_a, edges_b):
    """Half-phase interpolator: t_ck = (t_A + t_B)/2 + t_i ± s/2 + e(t_B - t_A), for edges of equal level.

    s is c2c's rising less its falling delay (interp_split_ps), + for a rising ck edge.

    An edge whose partner lies beyond the characterised spacing is lost, as the
    summed currents of two rings near antiphase cancel.
    """
    limit = 1e-12 * np.max(np.abs(parameters.spacing_ps))
    times, levels = [], []
    for level in (0, 1):
        a_times = edges_a[0][edges_a[1] == level]
        b_times = edges_b[0][edges_b[1] == level]
        if a_times.size == 0 or b_times.size == 0:
            continue
        after = np.clip(np.searchsorted(b_times, a_times), 0, b_times.size - 1)
        before = np.clip(after - 1, 0, b_times.size - 1)
        partner = np.where(np.abs(b_times[after] - a_times) < np.abs(a_times - b_times[before]),
                           b_times[after], b_times[before])
        spacing = partner - a_times
        paired = np.abs(spacing) <= limit
        error = np.interp(1e12 * spacing[paired], parameters.spacing_ps, parameters.interp_error_ps)
        direction = (level - 0.5) * parameters.interp_split_ps
        times.append((a_times[paired] + partner[paired]) / 2 + 1e-12 * (parameters.interp_delay_ps + direction + error))
        levels.append(np.full(np.count_nonzero(paired), level))
    if not times:
        return np.zeros(0), np.zeros(0, dtype=int)
    times, levels = np.concatenate(times), np.concatenate(levels)
    order = np.argsort(times)
    return times[order], levels[order]


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

@dataclass
class ModelRun:
    time: np.ndarray
    pad: np.ndarray
    threshold: float
    cmp_edges: np.ndarray
    cmp_rising: np.ndarray
    data_edges: np.ndarray
    data_rising: np.ndarray
    clock_edges: np.ndarray
    decisions: np.ndarray
    ring_edges: dict = field(default_factory=dict)


def running_windows(hold, stop):
    """Intervals with hold low, from each release to the next hold request."""
    windows, start = [], 0.0
    for rise, fall in sorted(hold):
        if rise > start:
            windows.append((start, rise))
        start = max(start, fall)
    if start < stop:
        windows.append((start, None))
    return windows


def restart_delays(parameters, cmp_times, cmp_rising, releases):
    """Freeze and release of each ring's restarts in ps, one figure for each restart.

    rstgen's replicas run on toggles that hold clears, as ddel's chains do, so with
    restart_toggle_ps each restart takes the figures of its toggle's direction.
    """
    found = {}
    up = toggle_up(cmp_times, cmp_rising, releases)
    for ring, kind in (("a", cmp_rising), ("b", ~cmp_rising)):
        if parameters.restart_toggle_ps is None:
            found[ring] = (parameters.freeze_ps[ring], parameters.release_ps[ring])
            continue
        (freeze_up, release_up), (freeze_down, release_down) = parameters.restart_toggle_ps[ring]
        found[ring] = (np.where(up[kind], freeze_up, freeze_down), np.where(up[kind], release_up, release_down))
    return found


def recover(parameters, cmp_times, cmp_rising, stop, hold=()):
    """Data edges at dd, ring edges and clock edges that follow a sequence of comparator edges."""
    releases = [start for start, _ in running_windows(hold, stop)]
    data_times, data_rising = data_edges(parameters, cmp_times, cmp_rising, releases)
    rings = {"a": (cmp_times[cmp_rising], 0), "b": (cmp_times[~cmp_rising], 1)}
    replica = restart_delays(parameters, cmp_times, cmp_rising, releases)
    clock, found = [], {"a": [], "b": []}
    for start, request in running_windows(hold, stop):
        end = stop if request is None else request + HOLD_WAIT
        edges = {}
        for ring, (restarts, held) in rings.items():
            freeze, release = replica[ring]
            half_period = 0.5 / parameters.ring_hz[ring]
            edges[ring] = ring_edges(restarts, half_period, 1e-12 * freeze, 1e-12 * release,
                                     1e-12 * parameters.latency_ps[ring], held, start, end,
                                     latch_window(parameters, half_period))
        times, levels = interpolate(parameters, edges["a"], edges["b"])
        if request is not None:
            falling = times[(times > request) & (levels == 0)]
            entry = falling[0] if falling.size else request
            times = times[times <= entry]
            for ring in edges:
                edges[ring] = tuple(values[edges[ring][0] <= entry] for values in edges[ring])
        clock.append(times)
        for ring in edges:
            found[ring].append(edges[ring])

    clock = np.concatenate(clock) if clock else np.zeros(0)
    ring_found = {ring: (np.concatenate([times for times, _ in parts]), np.concatenate([levels for _, levels in parts]))
                  for ring, parts in found.items()}
    return data_times, data_rising, clock, ring_found


# Figures of LaneParameters that the model reads; the width table is read only when given.
MODEL_FIGURES = ("vdd", "cscale", "rscale", "vref", "overdrive_mv", "comparator_rise_ps", "comparator_fall_ps",
                 "ddel_rise_ps", "ddel_fall_ps", "ring_hz", "freeze_ps", "release_ps", "latency_ps",
                 "interp_delay_ps", "interp_split_ps", "spacing_ps", "interp_error_ps")
WIDTH_FIGURES = ("width_ps", "narrow_high_ps", "narrow_low_ps")
TOGGLE_FIGURES = ("ddel_toggle_ps", "restart_toggle_ps")


def check_parameters(parameters):
    """Raises ValueError when a figure that the model reads is not a finite number.

    The pulses that ddel did not pass whole (narrow_lost) must be entries of its width table.
    """
    names = MODEL_FIGURES + (WIDTH_FIGURES if parameters.width_ps is not None else ())
    names += tuple(name for name in TOGGLE_FIGURES if getattr(parameters, name) is not None)
    for name in names:
        value = getattr(parameters, name)
        values = list(value.values()) if isinstance(value, dict) else value
        if not np.all(np.isfinite(np.asarray(values, dtype=float))):
            raise ValueError(f"the lane parameter {name} holds values that are not finite: {value}")
    lost = getattr(parameters, "narrow_lost", None)
    if parameters.width_ps is not None and lost is not None:
        if not isinstance(lost, dict) or set(lost) - {"high", "low"}:
            raise ValueError(f"narrow_lost maps the levels high and low to widths and fates, got {lost!r}")
        for level, fates in lost.items():
            if not isinstance(fates, dict) or set(fates.values()) - set(PULSE_FATES):
                raise ValueError(f"narrow_lost holds {fates!r} for {level} pulses, not widths and fates")
            widths = np.asarray(list(fates), dtype=float)
            if not np.all([np.any(np.isclose(width, parameters.width_ps)) for width in widths]):
                raise ValueError(f"ddel lost {level} pulses of {widths} ps, not all of them in its width table")


def simulate(parameters, bits, ui, offset_mv=0.0, neighbours=None, hold=(), jitter_ps=RANDOM_JITTER_PS, seed=1):
    """Decisions, clock and data edges of the lane on a bit stream, t = 0 at the start of bit 0 at the transmitter.

    hold lists (rise, fall) times of the hold control. Hold presets ring A low and
    ring B high and gates ck low; it enters on the first falling edge of ck after
    it rises, or at once when ck makes none within HOLD_WAIT. A parameter that the
    model reads and that is not finite raises ValueError (check_parameters).
    """
    check_parameters(parameters)
    if ui <= 0:
        raise ValueError(f"UI must be positive, got {ui}")
    time, pad = pad_voltage(parameters.vdd, parameters.cscale, bits, ui, neighbours, parameters.rscale)
    threshold = parameters.vref + offset_mv / 1e3
    cmp_times, cmp_rising = comparator_edges(parameters, time, pad, threshold, ui, jitter_ps, seed)
    data_times, data_rising, clock, rings = recover(parameters, cmp_times, cmp_rising, len(bits) * ui, hold)
    initial = int(pad[np.searchsorted(time, 0.0)] > threshold)
    decisions = level_at(clock, data_times, data_rising, initial)
    return ModelRun(time, pad, threshold, cmp_times, cmp_rising, data_times, data_rising, clock, decisions, rings)


def plan_hold(plan):
    """Hold intervals of a lane plan: from power-up to the first release, and between the bursts."""
    return [(0.0, plan.hold_start), (plan.hold_rise, plan.hold_fall)]
