# ==============================================================================
# stimulus.py    burst lane stimulus and PWL sources
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

from microburst.prbs import PRBS7_PERIOD, prbs7

# ------------------------------------------------------------------------------
# Defaults
# ------------------------------------------------------------------------------

BITRATE         = 8e9
EDGE            = 20e-12
LEAD_UI         = 16
PREAMBLE_UI     = 2
PRBS_FIRST      = 127
POSTAMBLE_UI    = 24
IDLE            = 20e-9
PRBS_SECOND     = 34
POSTAMBLE_LAST  = 12
TAIL_UI         = 8
HOLD_DELAY_UI   = 4
RESUME_SKIP     = 2
RELEASE_LEAD    = 1e-9
RELEASE_OFFSET  = 0.37
VICTIM_SEED     = 0x7F

# The neighbour seeds sit 48 and 87 bits from the victim's PRBS phase in the first
# burst, to avoid a neighbour that repeats the victim's pattern.
NEIGHBOUR_SEEDS = (0x0F, 0x71)


@dataclass(frozen=True)
class Segment:
    name: str
    start: int
    count: int
    t_start: float
    t_stop: float

    @property
    def end(self):
        return self.start + self.count


@dataclass
class LanePlan:
    bitrate: float
    ui: float
    bits: list
    segments: dict
    hold_start: float
    hold_rise: float
    hold_fall: float
    stop: float
    victim_pwl: str
    hold_pwl: str
    neighbour_bits: list = field(default_factory=list)
    neighbour_pwl: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# PWL text
# ------------------------------------------------------------------------------

def _level(value):
    return value if isinstance(value, str) else format(float(value), ".6g")


def pwl_text(points, per_line=4):
    lines = ["PWL("]
    for first in range(0, len(points), per_line):
        chunk = points[first:first + per_line]
        lines.append("+ " + "  ".join(f"{format(t, '.10g')} {v}" for t, v in chunk))
    lines.append("+ )")
    return "\n".join(lines)


def pwl(bits, ui, vdd="{vdd}", edge=EDGE):
    """PWL text for an NRZ bit list, 0/vdd levels, edges centred on the bit grid."""
    if not bits:
        raise ValueError("no bits to write")
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must be shorter than the UI {ui}")
    levels = ("0", _level(vdd))

    points = [(0.0, levels[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = index * ui
            points.append((boundary - edge / 2, levels[bits[index - 1]]))
            points.append((boundary + edge / 2, levels[bits[index]]))
    points.append((len(bits) * ui, levels[bits[-1]]))
    return pwl_text(points)


def level_pwl(edges, t_stop, start=0, vdd="{vdd}", edge=EDGE):
    """PWL text for a control that starts at level start and toggles at each edge time."""
    times = [0.0, *edges, t_stop]
    if any(later - earlier <= edge for earlier, later in zip(times, times[1:])):
        raise ValueError(f"edges {edges} are closer than one edge time or outside 0..{t_stop}")
    levels = ("0", _level(vdd))
    level = start
    points = [(0.0, levels[level])]
    for instant in edges:
        points += [(instant - edge / 2, levels[level]), (instant + edge / 2, levels[1 - level])]
        level = 1 - level
    points.append((t_stop, levels[level]))
    return pwl_text(points)


def pulse_pwl(t_rise, t_fall, t_stop, vdd="{vdd}", edge=EDGE):
    """PWL text for one high pulse, edges centred on t_rise and t_fall."""
    if not edge / 2 < t_rise < t_fall - edge < t_stop - edge:
        raise ValueError(f"pulse {t_rise}..{t_fall} does not fit in 0..{t_stop}")
    return level_pwl([t_rise, t_fall], t_stop, 0, vdd, edge)


# ------------------------------------------------------------------------------
# Lane stimulus
# ------------------------------------------------------------------------------

def _alternating(count):
    return [1 - (index % 2) for index in range(count)]


def lane_plan(bitrate=BITRATE, vdd="{vdd}", edge=EDGE, prbs_first=PRBS_FIRST,
              victim_seed=VICTIM_SEED, neighbour_seeds=NEIGHBOUR_SEEDS,
              prbs_second=PRBS_SECOND, idle=IDLE, tail_ui=TAIL_UI,
              hold_delay_ui=HOLD_DELAY_UI, release_lead=RELEASE_LEAD,
              release_offset=RELEASE_OFFSET):
    """Two-burst victim stream with hold timing and continuous PRBS neighbours."""
    ui = 1.0 / bitrate
    if prbs_second < 34:
        raise ValueError(f"second burst needs at least 34 PRBS bits, got {prbs_second}")
    if not 0 < release_offset < 1:
        raise ValueError(f"release offset must be a fraction of a UI, got {release_offset}")

    # Second burst continues the PRBS7 stream
    prbs = prbs7(prbs_first + prbs_second, victim_seed)
    idle_ui = round(idle / ui)
    layout = [
        ("lead",   [0] * LEAD_UI),
        ("pre1",   _alternating(PREAMBLE_UI)),
        ("prbs1",  prbs[:prbs_first]),
        ("post1",  _alternating(POSTAMBLE_UI)),
        ("idle",   [0] * idle_ui),
        ("pre2",   _alternating(PREAMBLE_UI)),
        ("prbs2",  prbs[prbs_first:]),
        ("post2",  _alternating(POSTAMBLE_LAST)),
        ("tail",   [0] * tail_ui),
    ]

    release_ui = math.ceil(release_lead / ui - 1e-9) + 1
    hold_ui = hold_delay_ui + round(idle / ui) + release_ui
    layout[layout.index(("idle", [0] * idle_ui))] = ("idle", [0] * hold_ui)
    if LEAD_UI <= release_ui:
        raise ValueError(f"lead of {LEAD_UI} UI is too short to release hold {release_ui} UI ahead")

    bits = []
    segments = {}
    for name, chunk in layout:
        start = len(bits)
        bits.extend(chunk)
        segments[name] = Segment(name, start, len(chunk), start * ui, len(bits) * ui)
    stop = len(bits) * ui

    # Hold is released between bit boundaries because the receiver must restart with no
    # fixed phase to the data. It is held from power-up, lasts the idle time between
    # bursts, and is released the same way before each preamble.
    hold_start = segments["pre1"].t_start - release_ui * ui + release_offset * ui
    hold_rise = segments["post1"].t_stop + hold_delay_ui * ui
    hold_fall = segments["pre2"].t_start - release_ui * ui + release_offset * ui
    if hold_fall - hold_rise < idle:
        raise ValueError("idle gap too short for hold")

    neighbour_bits = [prbs7(len(bits), seed) for seed in neighbour_seeds]
    return LanePlan(
        bitrate=bitrate,
        ui=ui,
        bits=bits,
        segments=segments,
        hold_start=hold_start,
        hold_rise=hold_rise,
        hold_fall=hold_fall,
        stop=stop,
        victim_pwl=pwl(bits, ui, vdd, edge),
        hold_pwl=level_pwl([hold_start, hold_rise, hold_fall], stop, 1, vdd, edge),
        neighbour_bits=neighbour_bits,
        neighbour_pwl=[pwl(stream, ui, vdd, edge) for stream in neighbour_bits],
    )


# ------------------------------------------------------------------------------
# Stimulus variants
# ------------------------------------------------------------------------------
# A variant keeps the lengths, duty and idle of the lane stimulus and moves the
# victim's PRBS phase, the neighbours' phases and the hold-release offset.
# Variant 0 is the committed stimulus, and the rest are drawn from a fixed seed.

VARIANT_COUNT   = 32
VARIANT_SEED    = 8
PHASE_GAP       = 8
RELEASE_RANGE   = (0.05, 0.95)


@dataclass(frozen=True)
class Variant:
    victim_seed: int = VICTIM_SEED
    neighbour_seeds: tuple = NEIGHBOUR_SEEDS
    release_offset: float = RELEASE_OFFSET

    def describe(self):
        neighbours = ", ".join(f"0x{seed:02X}" for seed in self.neighbour_seeds)
        return (f"victim seed 0x{self.victim_seed:02X}, neighbour seeds {neighbours}, "
                f"release offset {self.release_offset:.3f} UI")


def prbs_seed(phase, seed=VICTIM_SEED):
    """Register state that starts PRBS7 phase bits after the one that seed starts."""
    state = seed
    for _ in range(phase % PRBS7_PERIOD):
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return state


def prbs_phase(seed):
    """Phase of a register state from VICTIM_SEED, in bits."""
    for phase in range(PRBS7_PERIOD):
        if prbs_seed(phase) == seed:
            return phase
    raise ValueError(f"{seed!r} is no PRBS7 register state")


def phase_gap(first, second):
    distance = (first - second) % PRBS7_PERIOD
    return min(distance, PRBS7_PERIOD - distance)


def variants(count=VARIANT_COUNT, seed=VARIANT_SEED):
    """The committed stimulus and count - 1 drawn variants.

    A neighbour that runs within PHASE_GAP bits of the victim's pattern, as it
    reaches the pad, or of the other neighbour is drawn again, because two
    aligned aggressors are no case of the channel.
    """
    if count < 1:
        raise ValueError(f"the variant set needs at least the committed stimulus, got {count}")
    found = [Variant()]
    draw = np.random.default_rng(seed)
    lead = LEAD_UI + PREAMBLE_UI
    while len(found) < count:
        victim = int(draw.integers(PRBS7_PERIOD))
        neighbours = [int(value) for value in draw.integers(PRBS7_PERIOD, size=2)]
        release = float(np.round(draw.uniform(*RELEASE_RANGE), 3))
        aligned = [phase_gap(phase, victim - lead) for phase in neighbours] + [phase_gap(*neighbours)]
        if min(aligned) < PHASE_GAP:
            continue
        found.append(Variant(prbs_seed(victim), tuple(prbs_seed(phase) for phase in neighbours), release))
    return found


def variant_plan(variant, bitrate=BITRATE):
    return lane_plan(bitrate, victim_seed=variant.victim_seed, neighbour_seeds=tuple(variant.neighbour_seeds),
                     release_offset=variant.release_offset)


# ------------------------------------------------------------------------------
# Mode-change stimulus
# ------------------------------------------------------------------------------
# Three bursts on one timeline: full speed in band 0, half speed in band 1 and
# full speed again, with hold between them. The band and the codes change in
# the middle of each hold, as the logic applies a mode change in hold. Each
# burst is a stream of its own rate from the start of its lead, and the line
# is low between the streams.

MODE_BURSTS     = ((0, 8e9, 16), (1, 4e9, 66), (0, 8e9, 18))
MODE_POSTAMBLE  = 12

# The held lane is static but for the band and code switch, so the mode
# stimulus holds for half the lane's idle. rx_seq itself waits HOLD_WAIT (16
# reference cycles) in hold before it applies the new band.
MODE_IDLE       = 10e-9

# Only the first burst's postamble sets vref, so a burst between two holds
# ends on a short one, which still bounds its last PRBS bit with a dd edge.
# The last burst keeps the long one, because its bits must leave the
# deserialiser before the run ends: with 4 UI its last three stayed inside at ss.
RESUME_POSTAMBLE = 4


@dataclass
class Burst:
    band: int
    ui: float
    origin: float
    bits: list
    segments: dict
    release: float
    request: float
    neighbour_bits: list

    @property
    def end(self):
        return self.origin + len(self.bits) * self.ui


@dataclass
class ModePlan:
    bursts: list
    switches: list
    stop: float
    victim_pwl: str
    hold_pwl: str
    band_pwl: str
    neighbour_pwl: list

    @property
    def hold(self):
        """(rise, fall) of every hold, the first from power-up."""
        rises = [0.0] + [burst.request for burst in self.bursts[:-1]]
        return list(zip(rises, [burst.release for burst in self.bursts]))


def timed_pwl(pieces, stop, vdd="{vdd}", edge=EDGE):
    """PWL text for streams (origin, bits, ui) laid on one timeline, low outside them."""
    levels = ("0", _level(vdd))
    points, level, last = [(0.0, levels[0])], 0, 0.0
    for origin, bits, ui in pieces:
        if origin < last or not 0 < edge < ui:
            raise ValueError(f"a stream at {origin:.4e} s overlaps the one before or has edges longer than its UI")
        for index, bit in enumerate(list(bits) + [0]):
            if bit != level:
                instant = origin + index * ui
                points += [(instant - edge / 2, levels[level]), (instant + edge / 2, levels[bit])]
                level = bit
        last = origin + len(bits) * ui
    if stop <= last:
        raise ValueError(f"the run stops at {stop:.4e} s, inside the last stream")
    points.append((stop, levels[0]))
    return pwl_text(points)


def mode_plan(bursts=MODE_BURSTS, idle=MODE_IDLE, victim_seed=VICTIM_SEED, neighbour_seeds=NEIGHBOUR_SEEDS,
              postamble=MODE_POSTAMBLE, resume_postamble=RESUME_POSTAMBLE, release_lead=RELEASE_LEAD,
              release_offset=RELEASE_OFFSET):
    """Bursts of (band, bitrate, PRBS bits) with idle between them; the PRBS runs on from burst to burst."""
    if not bursts or bursts[0][0] != 0:
        raise ValueError("the mode stimulus starts with a burst in band 0")
    if any(count <= RESUME_SKIP for _, _, count in bursts[1:]):
        raise ValueError(f"every burst after the first needs more than {RESUME_SKIP} PRBS bits")
    prbs = prbs7(sum(count for _, _, count in bursts), victim_seed)
    found, switches, origin, used, phase = [], [], 0.0, 0, 0
    for band, bitrate, count in bursts:
        ui = 1.0 / bitrate
        release_ui = math.ceil(release_lead / ui - 1e-9) + 1
        if LEAD_UI <= release_ui:
            raise ValueError(f"lead of {LEAD_UI} UI is too short to release hold {release_ui} UI ahead")
        if found:
            release = found[-1].request + idle
            origin = release - (LEAD_UI - release_ui + release_offset) * ui
            switches.append((found[-1].request + release) / 2)
        layout = [("lead", [0] * LEAD_UI), ("pre", _alternating(PREAMBLE_UI)), ("prbs", prbs[used:used + count]),
                  ("post", _alternating(resume_postamble if 0 < len(found) < len(bursts) - 1 else postamble)),
                  ("tail", [0] * HOLD_DELAY_UI)]
        used += count
        bits, segments = [], {}
        for name, chunk in layout:
            start = len(bits)
            bits.extend(chunk)
            segments[name] = Segment(name, start, len(chunk), origin + start * ui, origin + len(bits) * ui)
        release = segments["pre"].t_start - (release_ui - release_offset) * ui
        request = segments["tail"].t_stop
        found.append(Burst(band, ui, origin, bits, segments, release, request, []))

    # The neighbours run on through each hold at the rate of the burst before it.
    # Without their edges the step grew through the hold until the run stopped
    # on "timestep too small" (ff), which the lane's holds, with the neighbours
    # running, never did.
    last = found[-1]
    stop = last.end + TAIL_UI * last.ui
    for burst, following in zip(found, [burst.origin for burst in found[1:]] + [stop]):
        count = len(burst.bits) + int(np.floor((following - burst.end) / burst.ui - 1e-6)) - (following == stop)
        burst.neighbour_bits = [prbs7(count, prbs_seed(phase, seed)) for seed in neighbour_seeds]
        phase += count
    releases = [burst.release for burst in found]
    requests = [burst.request for burst in found[:-1]]
    hold_edges = sorted(releases + requests)
    band_edges = [switch for switch, (before, after) in zip(switches, zip(found, found[1:]))
                  if before.band != after.band]
    return ModePlan(
        bursts=found,
        switches=switches,
        stop=stop,
        victim_pwl=timed_pwl([(burst.origin, burst.bits, burst.ui) for burst in found], stop),
        hold_pwl=level_pwl(hold_edges, stop, 1),
        band_pwl=level_pwl(band_edges, stop, 0) if band_edges else None,
        neighbour_pwl=[timed_pwl([(burst.origin, burst.neighbour_bits[index], burst.ui) for burst in found], stop)
                       for index in range(len(neighbour_seeds))],
    )
