# ==============================================================================
# rings.py    ring frequency runs and code tables
# ==============================================================================

import re
from dataclasses import dataclass, field

import numpy as np

from . import decks, ngspice, wave
from .decks import CODE_BITS, code_lines, deck_head, rails, tie
from .measure import crossings
from .ngspice import SimulationError

TARGET_HZ   = {0: 4e9, 1: 2e9}
FINE_BITS   = 7
COARSE_BITS = CODE_BITS - FINE_BITS
TOP_CODE    = (1 << CODE_BITS) - 1
FINE_TOP    = (1 << FINE_BITS) - 1

# The ring is held in reset until RELEASE. The first SKIP crossings of ck after
# it are left out, because the first period runs up to 1 % off while the presets
# wear off, and PERIODS periods are then timed from each of the next two
# crossings, so both edges count.
RELEASE  = 50e-12
SKIP     = 3
PERIODS  = 1
ATTEMPTS = 3

# A coarse value's fine span grows with its period about as T^0.25 (tt ladder of
# the coarse field, band 0).
SPAN_EXPONENT = 0.25

# Period growth for each coarse step, as a share of the period at code 0, large
# enough for the widest tuning range (ff, band 0), so a first run is long enough.
COARSE_GROWTH = {0: 0.14, 1: 0.08}

ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)")


# ------------------------------------------------------------------------------
# One ring on transistors
# ------------------------------------------------------------------------------

def ring_deck(corner, code, band, preset, stop, trace, step=decks.STEP, integration=None, temp=None):
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"ring code {code} is outside 0..{TOP_CODE}")
    deck = deck_head(corner, f"ring at code {code}, band {band}")
    # A later .temp overrides the corner header's own. ".options temp" does
    # not, and leaves the run at the corner's temperature.
    if temp is not None:
        deck += f".temp {temp:g}\n"
    deck += rails()
    deck += decks.integration() if integration is None else integration
    deck += "vrst rsts 0 PWL(0 {vdd} 30p {vdd} 50p 0)\nrrst rsts rst 1k\n"
    deck += tie("hold", 0) + tie("band", band) + tie("vset", preset) + code_lines("c", code, CODE_BITS)
    deck += "xring rst hold vset c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band ck ckb vddrx 0 gro\n"
    deck += "xload ck ckb lp ln vddrx 0 shaper\n"
    deck += "clp lp 0 '2f*cscale*wscale'\ncln ln 0 '2f*cscale*wscale'\n"
    # The divider's gate counts, as while the logic trims. Stopped, the divider
    # slows the ring by 0.012 % less (code 178, tt).
    deck += decks.divider_gate(corner)
    deck += f"xcount ck ven count vddrx 0 {decks.DIVIDER_GATE}\n" + tie("ven", 1) + "ccount count 0 '2f*cscale*wscale'\n"
    # At ss with every load in, the operating point is singular at the fdac's
    # internal nets unless each has a shunt. 1 Tohm leaks under 1 pA a net.
    deck += ".option rshunt=1e12 klu\n"
    deck += decks.tran(stop, step)
    deck += ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n"
    deck += f"wrdata {trace} v(ck)\nquit\n.endc\n.end\n"
    return deck


class ShortWindow(SimulationError):
    """The run stopped before the timed periods were complete."""

    def __init__(self, message, hz=None):
        super().__init__(message)
        self.hz = hz


def frequency_from_trace(time, ck, level, release=RELEASE):
    """Mean frequency over PERIODS periods, timed on ck's crossings after SKIP of them."""
    edges = crossings(time, ck, level)
    edges = edges[edges > release]
    needed = SKIP + 2 * PERIODS + 2
    if len(edges) < needed:
        hz = 0.5 / np.mean(np.diff(edges)) if len(edges) > 2 else None
        raise ShortWindow(f"ck crossed {len(edges)} times after release, and {needed} crossings are timed", hz)
    spans = edges[SKIP + 2 * PERIODS:needed] - edges[SKIP:SKIP + 2]
    return 2 * PERIODS / spans.sum()


def run_window(expected_hz):
    """Simulated time that holds the timed crossings of a ring near expected_hz, with 10 % to spare."""
    # The first crossing comes up to 0.7 periods after release.
    periods = 0.7 + (SKIP + 2 * PERIODS + 1) / 2
    return RELEASE + 1.1 * periods / expected_hz


def analysis_temperature(log):
    """The temperature that ngspice reports for its analysis; none, or two different ones, raise."""
    found = {float(value) for value in ANALYSIS_TEMP.findall(log)}
    if len(found) != 1:
        raise SimulationError(f"the run reports {len(found)} analysis temperatures, and one is needed")
    return found.pop()


def measure(corner, code, band, preset, tag="", expected_hz=None, step=decks.STEP, integration=None, temp=None):
    """Frequency of one ring in Hz at code and band, on transistors, at the ring integration setting.

    temp, in degrees C, replaces the corner's temperature, and the run must
    report it.
    """
    expected = expected_hz or 0.6 * TARGET_HZ[band]
    folder = corner.folder / "rings"
    name = f"ring{tag}_{band}_{code}_{preset}"
    trace = folder / f"{name}.txt"
    for attempt in range(ATTEMPTS):
        trace.unlink(missing_ok=True)
        deck = ring_deck(corner, code, band, preset, run_window(expected), trace.name, step, integration, temp)
        log = ngspice.run(deck, folder, name)
        if temp is not None and abs(analysis_temperature(log) - temp) > 1e-6:
            raise SimulationError(f"{name} ran at {analysis_temperature(log):g} C, not at {temp:g} C")
        time, ck = wave.read(trace, ["ck"])["ck"]
        try:
            return frequency_from_trace(time, ck, corner.vdd / 2)
        except ShortWindow as short:
            if attempt == ATTEMPTS - 1:
                raise
            expected = 0.8 * min(short.hz or expected / 2, expected)


# ------------------------------------------------------------------------------
# Code table
# ------------------------------------------------------------------------------

@dataclass
class RingTable:
    """Ring frequency at every code of one band, from a few transistor runs.

    periods holds the period in seconds of each code 0..2047, and measured the
    frequency of every code that was run on transistors.
    """
    band: int
    preset: int
    periods: np.ndarray
    measured: dict = field(default_factory=dict)
    anchors: tuple = ()
    home: int = 0

    def hz(self, code):
        if isinstance(code, bool) or not 0 <= int(code) <= TOP_CODE or int(code) != code:
            raise ValueError(f"ring code {code!r} is outside 0..{TOP_CODE}")
        return 1.0 / float(self.periods[int(code)])


def split(code):
    return code >> FINE_BITS, code & FINE_TOP


def join(coarse, fine):
    return (coarse << FINE_BITS) | fine


def bit_loads(increments, curvature):
    """Load of each bit alone, in seconds of period, from its measured increment over the base."""
    increments = np.asarray(increments, dtype=float)
    if abs(curvature) < 1e-30:
        return increments
    return (np.sqrt(1 + 4 * curvature * increments) - 1) / (2 * curvature)


def field_periods(base, increments, all_on, width):
    """Period at every value of a binary field from its base, each bit alone, and every bit on.

    The period is taken as base + L + curvature * L^2, where L sums the loads of
    the bits that are on, so each bit keeps its own weight and a carry steps by
    the difference of the weights. The curvature is set by the run with every
    bit on.
    """
    increments = np.asarray(increments, dtype=float)
    if len(increments) != width or np.any(increments <= 0) or all_on <= base:
        raise SimulationError(f"field runs do not slow the ring at every bit: {increments}, {all_on - base}")
    target = all_on - base

    def excess(curvature):
        total = bit_loads(increments, curvature).sum()
        return total + curvature * total ** 2 - target

    # The excess rises with the curvature. The lower end keeps every bit's load real.
    low, high = -0.2499 / increments.max(), 1 / target
    for _ in range(40):
        if excess(high) >= 0:
            break
        high *= 2
    if excess(low) * excess(high) > 0:
        raise SimulationError(f"the field's runs fit no load model (every bit on adds {target:.4g} s)")
    for _ in range(100):
        middle = (low + high) / 2
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    curvature = (low + high) / 2
    loads = bit_loads(increments, curvature)
    values = np.arange(1 << width)
    totals = ((values[:, None] >> np.arange(width)) & 1) @ loads
    return base + totals + curvature * totals ** 2


def characterise(corner, band, preset, target_hz=None, tag="", fine_bits=True):
    """RingTable of one ring and band from transistor runs at the ring integration setting.

    The coarse field is run at fine code 0 with each coarse bit alone and with
    every bit on. The coarse value whose middle fine code lies nearest the
    target, where the trim settles, is run with each fine bit alone and with
    every fine bit on. Every other coarse value scales that fine profile to its
    own period. Without fine_bits only the fine ends of that value are run, and
    the fine field is taken as linear between them.
    """
    target = target_hz or TARGET_HZ[band]
    wanted = 1 / target
    coarse_top = (1 << COARSE_BITS) - 1
    measured = {}

    def run(codes, period):
        jobs = [code for code in dict.fromkeys(codes) if code not in measured]
        expected = {code: 1 / period(code) for code in jobs}
        measured.update(measure_codes(corner, jobs, band, preset, expected, tag))

    def period(code):
        return 1 / measured[code]

    # Coarse field at fine code 0
    run([0], lambda code: wanted)
    growth = COARSE_GROWTH[band]
    run([join(1 << bit, 0) for bit in range(COARSE_BITS)] + [join(coarse_top, 0)],
        lambda code: period(0) * (1 + growth * split(code)[0]) * 1.05)
    increments = [period(join(1 << bit, 0)) - period(0) for bit in range(COARSE_BITS)]
    coarse = field_periods(period(0), increments, period(join(coarse_top, 0)), COARSE_BITS)

    # Fine span where the target lies, to find the coarse value the trim settles on
    below = np.flatnonzero(coarse <= wanted)
    first = int(below[-1]) if len(below) else 0
    run([join(first, 0), join(first, FINE_TOP)], lambda code: coarse[first] * (1 + 0.25 * split(code)[1] / FINE_TOP))
    coarse[first] = period(join(first, 0))
    spans = {first: period(join(first, FINE_TOP)) - coarse[first]}
    middles = coarse + 0.5 * scaled_spans(coarse, spans)
    home = int(np.argmin(np.abs(middles - wanted)))

    # Each fine bit alone at home. The bits are close to binary but not exactly,
    # because the switch's own net sits in series with each capacitor.
    if fine_bits:
        span = scaled_spans(coarse, spans)[home]
        run([join(home, 0), join(home, FINE_TOP)] + [join(home, 1 << bit) for bit in range(FINE_BITS)],
            lambda code: coarse[home] + 1.2 * span * min(1, (split(code)[1] + 2) / FINE_TOP))
    else:
        run([join(home, 0), join(home, FINE_TOP)], lambda code: coarse[home] * (1 + 0.25 * split(code)[1] / FINE_TOP))
    coarse[home] = period(join(home, 0))
    spans[home] = period(join(home, FINE_TOP)) - coarse[home]
    if fine_bits:
        increments = [period(join(home, 1 << bit)) - coarse[home] for bit in range(FINE_BITS)]
        fine = field_periods(coarse[home], increments, period(join(home, FINE_TOP)), FINE_BITS) - coarse[home]
        profile = fine / fine[-1]
    else:
        profile = np.arange(FINE_TOP + 1) / FINE_TOP

    # Table
    periods = np.empty(TOP_CODE + 1)
    for value, span in enumerate(scaled_spans(coarse, spans)):
        periods[join(value, 0):join(value + 1, 0)] = coarse[value] + span * profile
    for code, hz in measured.items():
        periods[code] = 1 / hz
    return RingTable(band=band, preset=preset, periods=periods, measured=dict(sorted(measured.items())),
                     anchors=tuple(sorted(spans)), home=home)


def scaled_spans(coarse, spans):
    """Fine span of every coarse value, measured where known and scaled from the nearest measured one elsewhere."""
    result = np.empty(len(coarse))
    for value in range(len(coarse)):
        nearest = min(spans, key=lambda anchor: (abs(anchor - value), anchor))
        result[value] = spans[nearest] * (coarse[value] / coarse[nearest]) ** SPAN_EXPONENT
    return result


def measure_codes(corner, codes, band, preset, expected, tag=""):
    """measure() on several codes, one run at a time; any failure raises."""
    return {code: measure(corner, code, band, preset, tag, expected[code]) for code in codes}
