# ==============================================================================
# characterise.py    block parameters of the lane model
# ==============================================================================

import sys
from dataclasses import dataclass

import numpy as np

from . import decks, measure, ngspice, plant as plants, stimulus, wave
from .decks import CODE_BITS, TRIM_BITS, code_lines, deck_head, rails, tie
from .ngspice import SimulationError

BITRATE    = 8e9
UI         = 1 / BITRATE
TARGET_HZ  = {0: 4e9, 1: 2e9}
DUTY       = 0.38

OVERDRIVES_MV = (10, 25, 60, 160)
SPACINGS_PS   = (0, 15, 30, 50, 64, 80, 100)
# Every 5 ps from 10 ps, which ddel swallows at ss, tt and ff (model notes,
# section 4.2), to 65 ps
WIDTHS_PS     = (10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 75, 90, 125, 250)
PULSE_GAP     = 300e-12

# ddel's delay is looked for up to DDEL_REACH after its data edge. It is about
# 290 ps at tt (sign-off run), longer than two UI and than a pulse gap.
DDEL_REACH    = 6 * UI


def ddel_reach(ui):
    return DDEL_REACH * ui / UI

# Bits on the comparator output in the path deck, after a 1-0 preamble. Runs of
# one to three bits of either level restart each ring four times.
PATH_BITS = [1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0]
PATH_LEAD = 3


@dataclass
class LaneParameters:
    """Block figures of one corner, each from a transistor deck of the same bench run."""
    corner: str
    vdd: float
    cscale: float
    vref: float
    trim: int
    trim_flip: int
    codes: dict
    ring_hz: dict
    ring_errors: dict
    overdrive_mv: np.ndarray
    comparator_rise_ps: np.ndarray
    comparator_fall_ps: np.ndarray
    freeze_ps: dict
    release_ps: dict
    latency_ps: dict
    interp_delay_ps: float
    spacing_ps: np.ndarray
    interp_error_ps: np.ndarray
    interp_swing_mv: np.ndarray
    ddel_rise_ps: float
    ddel_fall_ps: float
    skew_ps: float
    interp_direct_ps: float = float("nan")
    rscale: float = 1.0
    width_ps: np.ndarray = None
    narrow_high_ps: np.ndarray = None
    narrow_low_ps: np.ndarray = None
    narrow_lost: dict = None
    ddel_toggle_ps: dict = None
    restart_toggle_ps: dict = None
    interp_split_ps: float = 0.0
    latch_follow_ps: float = float("nan")
    latch_hold_ps: float = float("nan")

    def toggle_split(self, kind):
        """ddel's delay with its chain's toggle rising less that with it falling, for data edges of one kind."""
        if self.ddel_toggle_ps is None:
            return float("nan")
        up, down = self.ddel_toggle_ps[kind]
        return up - down

    def widest_lost(self, level, kind="swallowed"):
        """Widest width in ps of the table at level ("high", "low") that ddel lost as kind, NaN for none."""
        found = [width for width, fate in (self.narrow_lost or {}).get(level, {}).items() if fate == kind]
        return float(max(found)) if found else float("nan")

    @property
    def replica_ps(self):
        return {ring: self.release_ps[ring] - self.freeze_ps[ring] for ring in self.release_ps}

    def figures(self):
        """The parameters a reader of the bench needs, as name and value."""
        values = {
            "vref_mv":               1e3 * self.vref,
            "trim_code":             self.trim,
            "trim_flip_code":        self.trim_flip,
            "ring_a_code":           self.codes["a"],
            "ring_b_code":           self.codes["b"],
            "ring_a_error_pct":      100 * self.ring_errors["a"],
            "ring_b_error_pct":      100 * self.ring_errors["b"],
            "comparator_20mv_ps":    float(np.interp(20, self.overdrive_mv, (self.comparator_rise_ps + self.comparator_fall_ps) / 2)),
            "comparator_160mv_ps":   float(np.interp(160, self.overdrive_mv, (self.comparator_rise_ps + self.comparator_fall_ps) / 2)),
            "replica_a_ps":          self.replica_ps["a"],
            "replica_b_ps":          self.replica_ps["b"],
            "release_a_ps":          self.release_ps["a"],
            "release_b_ps":          self.release_ps["b"],
            "latency_a_ps":          self.latency_ps["a"],
            "latency_b_ps":          self.latency_ps["b"],
            "interp_delay_ps":       self.interp_delay_ps,
            "interp_direct_ps":      self.interp_direct_ps,
            "interp_error64_ps":     float(np.interp(64, self.spacing_ps, np.abs(self.interp_error_ps))),
            "interp_swing100_mv":    float(np.interp(100, self.spacing_ps, self.interp_swing_mv)),
            "ddel_rise_ps":          self.ddel_rise_ps,
            "ddel_fall_ps":          self.ddel_fall_ps,
            "ddel_rise_split_ps":    self.toggle_split("rising"),
            "ddel_fall_split_ps":    self.toggle_split("falling"),
            "interp_split_ps":       self.interp_split_ps,
            "skew_ps":               self.skew_ps,
            "narrow_high65_ps":      float(np.interp(65, self.width_ps, self.narrow_high_ps)) if self.width_ps is not None else float("nan"),
            "narrow_low65_ps":       float(np.interp(65, self.width_ps, self.narrow_low_ps)) if self.width_ps is not None else float("nan"),
            "narrow_swallow_high_ps": self.widest_lost("high"),
            "narrow_swallow_low_ps":  self.widest_lost("low"),
            "narrow_unpaired_high_ps": self.widest_lost("high", "unpaired"),
            "narrow_unpaired_low_ps":  self.widest_lost("low", "unpaired"),
            "latch_follow_ps":       self.latch_follow_ps,
            "latch_hold_ps":         self.latch_hold_ps,
        }
        return values


# ------------------------------------------------------------------------------
# Comparator delay against overdrive
# ------------------------------------------------------------------------------
# Each slot drives its own pad through 50 ohm with one pulse of 2 UI, centred
# on vref and overdrive either side, with 40 ps edges as the channel gives
# them. The comparator output drives the inputs that cmp drives in the lane:
# two s2d of rstgen, hdel's s2d and ddel's s2d.

def comparator_deck(corner, vref, trim):
    deck = deck_head(corner, "comparator delay against overdrive") + rails()
    deck += f"vrefs vrefs 0 {vref:.5f}\nrref vrefs vref 2k\ncref vref 0 200f\n"
    deck += tie("ven", 1) + tie("vcal", 0) + code_lines("t", trim, TRIM_BITS)
    trims = " ".join(f"t{bit}" for bit in range(TRIM_BITS))
    for overdrive in OVERDRIVES_MV:
        low = 2 * (vref - overdrive / 1e3) - corner.vdd / 2
        high = 2 * (vref + overdrive / 1e3) - corner.vdd / 2
        name = f"o{overdrive}"
        deck += f"vline_{name} line_{name} 0 PULSE({low:.5f} {high:.5f} 150p 40p 40p 210p 1n)\n"
        deck += f"rline_{name} line_{name} pad_{name} 50\ncpad_{name} pad_{name} 0 '150f*cscale'\n"
        deck += f"xterm_{name} pad_{name} vddrx 0 term\nxbias_{name} ven nbias_{name} vddrx 0 bias\n"
        deck += f"xcomp_{name} pad_{name} vref vcal tp_{name} tn_{name} nbias_{name} cmp_{name} vddrx 0 comp\n"
        deck += f"xtrim_{name} {trims} nbias_{name} tp_{name} tn_{name} vddrx 0 trimdac\n"
        for load in range(4):
            deck += f"xload{load}_{name} cmp_{name} lp{load}_{name} ln{load}_{name} vddrx 0 s2d\n"
        deck += f"ccmp_{name} cmp_{name} 0 '2f*cscale*wscale'\n"
    deck += ".option klu\n" + decks.tran(0.65e-9)
    for overdrive in OVERDRIVES_MV:
        name = f"o{overdrive}"
        deck += f".meas tran pr_{name} when v(pad_{name})=v(vref) rise=1\n"
        deck += f".meas tran cr_{name} when v(cmp_{name})='vdd/2' rise=1\n"
        deck += f".meas tran pf_{name} when v(pad_{name})=v(vref) fall=1\n"
        deck += f".meas tran cf_{name} when v(cmp_{name})='vdd/2' fall=1\n"
    deck += ".control\nset num_threads=1\nrun\n.endc\n.end\n"
    return deck


def comparator_delays(text):
    """Rise and fall delay in ps at each overdrive, from a comparator deck's log."""
    names = [f"{kind}_o{overdrive}" for overdrive in OVERDRIVES_MV for kind in ("pr", "cr", "pf", "cf")]
    times = ngspice.measures(text, names)
    rise = np.array([times[f"cr_o{od}"] - times[f"pr_o{od}"] for od in OVERDRIVES_MV]) * 1e12
    fall = np.array([times[f"cf_o{od}"] - times[f"pf_o{od}"] for od in OVERDRIVES_MV]) * 1e12
    for label, delays in (("rise", rise), ("fall", fall)):
        if np.any(delays <= 0) or np.any(delays > 500):
            raise SimulationError(f"comparator {label} delays out of range: {np.round(delays, 1)} ps")
    return rise, fall


# ------------------------------------------------------------------------------
# Interpolator phase and swing against spacing
# ------------------------------------------------------------------------------
# Each slot is a copy of the clock output path (two shapers, interp, c2c) fed
# by two bench clocks through 1 kohm, B lagging A by the slot's spacing.
# Crossings are timed at the shaper inputs, as the model pairs the rings' own
# crossings. The two pairs of interp are the same circuit, so a lead of B
# mirrors a lag, and only lags are simulated to keep the deck short.

def interp_deck(corner):
    deck = deck_head(corner, "interpolator phase and swing against spacing") + rails()
    deck += tie("ven", 1) + "xbias ven nbias vddrx 0 bias\ncnbias nbias 0 '2f*cscale*wscale'\n" + tie("gate", 0)
    for name, lag in interp_slots():
        for ring, delay in (("a", 0), ("b", lag)):
            start = 100 + delay
            deck += f"v{ring}_{name} s{ring}_{name} 0 PULSE(0 {{vdd}} {start}p 20p 20p 105p 250p)\n"
            deck += f"v{ring}b_{name} s{ring}b_{name} 0 PULSE({{vdd}} 0 {start}p 20p 20p 105p 250p)\n"
            deck += f"r{ring}_{name} s{ring}_{name} i{ring}_{name} 1k\nr{ring}b_{name} s{ring}b_{name} i{ring}b_{name} 1k\n"
            deck += f"xs{ring}_{name} i{ring}_{name} i{ring}b_{name} {ring}p_{name} {ring}n_{name} vddrx 0 shaper\n"
            for net in (f"i{ring}_{name}", f"i{ring}b_{name}", f"{ring}p_{name}", f"{ring}n_{name}"):
                deck += f"c_{net} {net} 0 '2f*cscale*wscale'\n"
        deck += f"xi_{name} ap_{name} an_{name} bp_{name} bn_{name} nbias op_{name} on_{name} vddrx 0 interp\n"
        deck += f"xc_{name} op_{name} on_{name} gate ck_{name} ckb_{name} vddrx 0 c2c\n"
        for net in (f"op_{name}", f"on_{name}"):
            deck += f"c_{net} {net} 0 '2f*cscale*wscale'\n"
        deck += f"c_ck_{name} ck_{name} 0 '2f*cscale+2f*cscale*wscale'\nc_ckb_{name} ckb_{name} 0 '2f*cscale+2f*cscale*wscale'\n"
    deck += ".option klu\n" + decks.tran(1.0e-9)
    for name, _ in interp_slots():
        for edge, start in (("rise", 590), ("fall", 715)):
            short = edge[0]
            for ring in ("a", "b"):
                deck += f".meas tran {ring}{short}_{name} when v(i{ring}_{name})=v(i{ring}b_{name}) {edge}=1 td={start}p\n"
            deck += f".meas tran o{short}_{name} when v(ck_{name})='vdd/2' {edge}=1 td={start}p\n"
        deck += f".meas tran hi_{name} max par('v(op_{name})-v(on_{name})') from=590p to=840p\n"
        deck += f".meas tran lo_{name} min par('v(op_{name})-v(on_{name})') from=590p to=840p\n"
    deck += ".control\nset num_threads=1\nrun\n.endc\n.end\n"
    return deck


def interp_slots():
    return [(f"p{spacing}", spacing) for spacing in SPACINGS_PS]


def interp_table(text):
    """Output phase from the input midpoint, relative to zero spacing, and swing, against signed spacing.

    The fourth value is the delay at zero spacing from the input midpoint to ck, in ps.
    """
    slots = interp_slots()
    names = []
    for name, _ in slots:
        names += [f"{kind}_{name}" for kind in ("ar", "br", "or", "af", "bf", "of", "hi", "lo")]
    values = ngspice.measures(text, names)
    spacing, delay, swing = [], [], []
    for name, lag in slots:
        rise = values[f"or_{name}"] - (values[f"ar_{name}"] + values[f"br_{name}"]) / 2
        fall = values[f"of_{name}"] - (values[f"af_{name}"] + values[f"bf_{name}"]) / 2
        measured = values[f"br_{name}"] - values[f"ar_{name}"]
        if abs(measured * 1e12 - lag) > 10:
            raise SimulationError(f"interp slot {name} ran at {measured * 1e12:.1f} ps spacing, not {lag} ps")
        spacing.append(measured * 1e12)
        delay.append((rise + fall) / 2 * 1e12)
        swing.append(1e3 * min(values[f"hi_{name}"], -values[f"lo_{name}"]))
    spacing, delay, swing = (np.asarray(values) for values in (spacing, delay, swing))
    spacing, delay, swing = (np.concatenate((sign * values[:0:-1], values)) for sign, values in
                             ((-1, spacing), (1, delay), (1, swing)))
    zero = float(np.interp(0.0, spacing, delay))
    if np.any(np.asarray(swing) <= 0):
        raise SimulationError(f"interp output did not swing at every spacing: {np.round(swing)} mV")
    return spacing, delay - zero, swing, zero


# ------------------------------------------------------------------------------
# Data delay on narrow pulses
# ------------------------------------------------------------------------------
# ddel alone, driven as in the path deck, with one pulse of each width after
# PULSE_GAP of the other level, first high pulses and then low ones. hold is
# asserted with the line low until half a gap before the first edge, as it
# clears ddel's toggles in the lane. The edges of a lead pulse of the widest
# width are not read. A pulse no wider than the source's edge time keeps the
# edges' slope and turns back before the rail, so that it still crosses
# mid-rail at its nominal width. ddel may pass one edge of a narrow pulse and
# lose the other, after which dd no longer follows d, so hold clears the
# toggles again in a gap of two PULSE_GAP between the high and the low pulses.

LEAD_EDGES = 2

def narrow_edges():
    """Edge times of the narrow-pulse stimulus, starting low, lead pulse and then the widest pulse first."""
    widest = max(WIDTHS_PS) * 1e-12
    edges = [PULSE_GAP, PULSE_GAP + widest]
    instant = edges[-1]
    for polarity in (1, 0):
        if polarity == 0:
            instant += 2 * PULSE_GAP
            edges.append(instant)
        for width in sorted(WIDTHS_PS, reverse=True):
            instant += PULSE_GAP
            edges += [instant, instant + width * 1e-12]
            instant += width * 1e-12
    return edges, instant + DDEL_REACH


def narrow_hold(edges):
    """Edge times of hold in the narrow-pulse deck, which starts with hold asserted.

    hold is released half a gap before the first edge, and asserted again from half
    a gap after the last high pulse to half a gap before the low pulses' first edge.
    """
    last = edges[LEAD_EDGES + 2 * len(WIDTHS_PS) - 1]
    return [PULSE_GAP / 2, last + PULSE_GAP / 2, last + 1.5 * PULSE_GAP]


def narrow_toggles():
    """Whether each edge of the narrow-pulse stimulus turns its chain's toggle up, counted afresh from each hold."""
    count = len(WIDTHS_PS)
    return np.concatenate((toggle_rising(LEAD_EDGES + 2 * count), toggle_rising(2 * count + 1)))


def narrow_pwl(edges, stop, edge=stimulus.EDGE):
    """PWL text of a line that starts low and toggles at each edge, 0 to {vdd}, with edges of edge's slope.

    Two edges no further apart than edge make a triangle that peaks between them,
    at the level where their ramps meet. Edges closer than that to a third edge,
    to 0 or to stop raise ValueError.
    """
    times = [0.0, *edges, stop]
    gaps = np.diff(times)
    if np.any(gaps <= 0):
        raise ValueError(f"the narrow-pulse edges are not in order within 0..{stop}")
    points, level, index = [(0.0, 0.0)], 0, 0
    while index < len(edges):
        instant = edges[index]
        if index + 1 < len(edges) and edges[index + 1] - instant <= edge * (1 + 1e-6):
            after = edges[index + 1]
            if gaps[index] <= edge or gaps[index + 2] <= edge:
                raise ValueError(f"the pulse at {instant:.4g} s stands within an edge time of another edge")
            reach = round(min(1.0, 0.5 + (after - instant) / (2 * edge)), 6)
            points += [(instant - edge / 2, level), ((instant + after) / 2, abs(level - reach)),
                       (after + edge / 2, level)]
            index += 2
            continue
        if gaps[index] <= edge / 2 or gaps[index + 1] <= edge / 2:
            raise ValueError(f"the edge at {instant:.4g} s stands within half an edge time of another")
        points += [(instant - edge / 2, level), (instant + edge / 2, 1 - level)]
        level = 1 - level
        index += 1
    points.append((stop, level))

    def value(fraction):
        return "0" if fraction == 0 else "{vdd}" if fraction == 1 else f"{{vdd*{fraction:.6g}}}"

    return stimulus.pwl_text([(instant, value(fraction)) for instant, fraction in points])


def narrow_deck(corner, code, band=0):
    edges, stop = narrow_edges()
    deck = deck_head(corner, "data delay on narrow pulses") + rails()
    deck += decks.integration()
    deck += f"vd ds 0 {narrow_pwl(edges, stop)}\nrd ds d 200\n"
    deck += f"vhold holds 0 {stimulus.level_pwl(narrow_hold(edges), stop, 1)}\nrhold holds hold 1k\n"
    deck += tie("band", band) + tie("ven", 1) + code_lines("ca", code, CODE_BITS)
    field = " ".join(f"ca{bit}" for bit in range(CODE_BITS))
    deck += "xbias ven nbias vddrx 0 bias\n"
    deck += f"xddel d hold {field} {field} band nbias dd vddrx 0 ddel\n"
    deck += "xload dd ddp ddn vddrx 0 s2d\n"
    for net in ("d", "dd", "nbias"):
        deck += f"cw_{net} {net} 0 '2f*cscale*wscale'\n"
    deck += ".option rshunt=1e12 klu\n" + decks.tran(stop)
    deck += ".save v(d) v(dd)\n.control\nset num_threads=1\n" + decks.OPERATING_POINT + "run\nset wr_singlescale\nset wr_vecnames\n"
    deck += "wrdata narrow.txt v(d) v(dd)\n.endc\n.end\n"
    return deck


def toggle_rising(edge_count):
    """Whether each edge of a stream that starts low turns its chain's toggle up.

    esplit's toggles are cleared low in hold, so the first rising and the first falling
    edge after release turn their own chain's toggle up, the second ones down, and so on.
    """
    rising = np.arange(edge_count) % 2 == 0
    order = np.where(rising, np.cumsum(rising), np.cumsum(~rising))
    return order % 2 == 1


def narrow_widths(traces, vdd, toggle=None):
    """Change of each pulse's width through ddel against its width at d, from the widest pulse's own change.

    Returns the widths in ps, the extra change in ps of high and of low pulses,
    and the pulses that ddel did not pass whole, as level ("high", "low") to
    width in ps to "swallowed" (neither edge at dd) or "unpaired" (one edge at
    dd and the other lost, so that dd no longer follows d until another edge is
    lost). The widest pulse of each level comes first and sets the delay at
    which the others' edges are looked for. A pulse that ddel swallows gets a
    change of minus twice its width, so the model drops it too. An unpaired
    pulse gets the same change, and the model refuses the widths next to it.
    A narrower pulse of the same level is then read on a dd that may be turned
    over against d, which reads a passed pulse as unpaired. hold puts dd back
    in step before the low pulses, and a dd that is not raises SimulationError.
    With toggle
    (LaneParameters.ddel_toggle_ps) each edge's toggle delay is taken out, so
    that the change is the width's alone.
    """
    time = traces["d"][0]
    half = vdd / 2
    inputs = measure.crossings(time, traces["d"][1], half)
    count = len(WIDTHS_PS)
    if inputs.size != 4 * count + 1 + LEAD_EDGES:
        raise SimulationError(f"the narrow-pulse deck drove {inputs.size} edges at d, not {4 * count + 1 + LEAD_EDGES}")
    inputs = inputs[LEAD_EDGES:]
    outputs = {kind: measure.crossings(time, traces["dd"][1], half, kind) for kind in ("rising", "falling")}
    widths = sorted(WIDTHS_PS, reverse=True)
    up = narrow_toggles()[LEAD_EDGES:]

    def toggled(index, kind):
        if toggle is None:
            return 0.0
        return 1e-12 * toggle[kind][0 if up[index] else 1]

    pulses = [(2 * k, 2 * k + 1, "rising", "falling") for k in range(count)]
    pulses += [(2 * count + 1 + 2 * k, 2 * count + 2 + 2 * k, "falling", "rising") for k in range(count)]

    delays = []
    for opening, _, opens, _ in pulses[::count]:
        start = inputs[opening]
        found = outputs[opens][(outputs[opens] > start) & (outputs[opens] < start + DDEL_REACH)]
        if found.size == 0:
            raise SimulationError(f"ddel passed no edge of the widest {opens} pulse")
        delays.append(found[0] - start)

    # hold has put dd back in step with d before the low pulses reach it
    settled = inputs[2 * count] + delays[0] - PULSE_GAP / 2
    if np.interp(settled, time, traces["dd"][1]) > half:
        raise SimulationError("dd did not follow d after hold between the high and the low pulses")

    change, lost = {}, {"high": {}, "low": {}}
    for index, ((opening, closing, opens, closes), width) in enumerate(zip(pulses, widths * 2)):
        start = inputs[opening]
        level = "low" if index // count else "high"
        delay = delays[index // count]
        window = (outputs[opens] > start + 0.5 * delay) & (outputs[opens] < start + 1.5 * delay)
        due = inputs[closing] + delay
        if not window.any():
            change[(index // count, width)] = -2 * width * 1e-12
            closed = np.abs(outputs[closes] - due) < PULSE_GAP / 2
            lost[level][width] = "unpaired" if closed.any() else "swallowed"
            continue
        begin = outputs[opens][window][0]
        end = outputs[closes][outputs[closes] > begin]
        if end.size == 0 and time[-1] < due + PULSE_GAP / 2:
            raise SimulationError(f"ddel never closed the {width} ps pulse")
        if end.size == 0 or end[0] > due + PULSE_GAP / 2:
            change[(index // count, width)] = -2 * width * 1e-12
            lost[level][width] = "unpaired"
            continue
        change[(index // count, width)] = (end[0] - begin) - (inputs[closing] - start) - toggled(closing, closes) \
            + toggled(opening, opens)

    high = np.array([change[(0, width)] for width in WIDTHS_PS])
    low = np.array([change[(1, width)] for width in WIDTHS_PS])
    lost = {level: dict(sorted(found.items())) for level, found in lost.items()}
    return np.asarray(WIDTHS_PS, float), 1e12 * (high - high[-1]), 1e12 * (low - low[-1]), lost


# ------------------------------------------------------------------------------
# Clock and data paths from the comparator output
# ------------------------------------------------------------------------------
# The deck is the lane from cmp on, without the front end, hctl and the demux:
# rstgen, both rings at their codes, shapers, interp, c2c with its gate low,
# ddel and a retime flop as ck's and dd's load. hold is driven from the bench
# and released 0.37 UI off the bit grid before a 1-0 preamble.

PATH_PROBES = ["d", "xringa.rsti", "xringb.rsti", "cka", "ckab", "ckb", "ckbb", "ck", "dd"]


def path_plan(ui=UI):
    bits = [0] * PATH_LEAD + PATH_BITS + [0] * 2
    release = (PATH_LEAD - 2 + 0.37) * ui
    return bits, release


def path_deck(corner, codes, ui=UI, band=0, plan=None, probes=PATH_PROBES, trace="path.txt", data_path=True):
    bits, release = plan or path_plan(ui)

    # The run goes on past the last bit until ddel has passed its last edge.
    stop = len(bits) * ui + ddel_reach(ui)
    deck = deck_head(corner, "clock and data paths from the comparator output") + rails()
    deck += decks.integration()
    deck += f"vd ds 0 {stimulus.pwl(bits, ui)}\nrd ds d 200\n"
    deck += f"vhold holds 0 {stimulus.level_pwl([release], stop, 1)}\nrhold holds holdi 1k\n"
    deck += tie("free", 0) + tie("band", band) + tie("ven", 1) + tie("gate", 0)
    deck += code_lines("ca", codes["a"], CODE_BITS) + code_lines("cb", codes["b"], CODE_BITS)
    field_a = " ".join(f"ca{bit}" for bit in range(CODE_BITS))
    field_b = " ".join(f"cb{bit}" for bit in range(CODE_BITS))
    deck += "xbias ven nbias vddrx 0 bias\n"
    deck += f"xrst d holdi free {field_a} {field_b} band rr rf vddrx 0 rstgen\n"
    deck += f"xringa rr holdi 0 {field_a} band cka ckab vddrx 0 gro\n"
    deck += f"xringb rf holdi vddrx {field_b} band ckb ckbb vddrx 0 gro\n"
    deck += "xshapea cka ckab sap san vddrx 0 shaper\nxshapeb ckb ckbb sbp sbn vddrx 0 shaper\n"
    deck += "xinterp sap san sbp sbn nbias ip in vddrx 0 interp\nxc2c ip in gate ck ckn vddrx 0 c2c\n"
    # Without the data path, retime's data input is held low.
    deck += f"xddel d holdi {field_a} {field_b} band nbias dd vddrx 0 ddel\n" if data_path else tie("dd", 0)
    deck += "xretime dd ck ckn qe qo vddrx 0 retime\n"
    # rr and rf carry the rings' own routes alone, as in the lane, because gro holds them.
    for net in ("d", "sap", "san", "sbp", "sbn", "ip", "in", "ck", "ckn", "dd", "qe", "qo", "nbias", "holdi", "gate"):
        deck += f"cw_{net} {net} 0 '2f*cscale*wscale'\n"
    deck += ".option rshunt=1e12 klu\n"
    deck += decks.tran(stop)
    saves = " ".join(f"v({name})" for name in probes)
    deck += f".save {saves}\n.control\nset num_threads=1\n" + decks.OPERATING_POINT + "run\nset wr_singlescale\nset wr_vecnames\n"
    deck += f"wrdata {trace} {saves}\n.endc\n.end\n"
    return deck


def _after(edges, instant):
    index = np.searchsorted(edges, instant, side="right")
    if index >= edges.size:
        return None
    return float(edges[index])


def path_timing(traces, vdd, ui=UI):
    """Freeze, release and first-edge latency of each ring, interp and ddel delays, and the clock-to-data skew."""
    bits, release = path_plan(ui)
    time = traces["d"][0]
    level = {name: trace[1] for name, trace in traces.items()}
    half = vdd / 2
    data = {kind: measure.crossings(time, level["d"], half, kind) for kind in ("rising", "falling")}
    rings = {"a": ("xringa.rsti", "cka", "ckab", "rising"), "b": ("xringb.rsti", "ckb", "ckbb", "falling")}
    freeze, release_delay, latency, ring_edges, restart_toggle = {}, {}, {}, {}, {}
    for ring, (reset, clock, clock_bar, kind) in rings.items():
        sets = measure.crossings(time, level[reset], half, "rising")
        clears = measure.crossings(time, level[reset], half, "falling")
        ring_edges[ring] = measure.crossings(time, level[clock] - level[clock_bar], 0.0)
        found = {"freeze": [], "release": [], "latency": []}
        # The first edge of each kind after hold ends the pulse that hold set. Every later edge
        # sets one pulse, since edges of a kind come at least 2 UI apart and a pulse is a replica
        # delay long, so pulses are paired with edges in order. At ss the freeze comes about
        # 2 UI after its edge, past the next edge of the same kind.
        edges = data[kind][1:]
        pulses = sets[sets > data[kind][0]] if data[kind].size else sets
        if pulses.size != edges.size:
            raise SimulationError(f"ring {ring}: {pulses.size} reset pulses for {edges.size} {kind} data edges "
                                  f"in the path deck")
        for edge, frozen in zip(edges, pulses):
            if not 0 < frozen - edge < 4 * ui:
                raise SimulationError(f"ring {ring}: a reset pulse set {(frozen - edge) * 1e12:.1f} ps after its "
                                      f"data edge")
            cleared = _after(clears, frozen)
            if cleared is None:
                raise SimulationError(f"ring {ring}: the reset pulse set at {frozen * 1e12:.1f} ps never ends")
            first = _after(ring_edges[ring], cleared)
            if first is None:
                raise SimulationError(f"ring {ring}: no clock edge after its release at {cleared * 1e12:.1f} ps")
            found["freeze"].append(frozen - edge)
            found["release"].append(cleared - edge)
            found["latency"].append(first - cleared)
        if len(found["freeze"]) < 2:
            raise SimulationError(f"ring {ring}: only {len(found['freeze'])} restarts in the path deck")
        freeze[ring], release_delay[ring], latency[ring] = (1e12 * float(np.mean(found[key])) for key in ("freeze", "release", "latency"))

        # The list starts at the second edge after release, whose replica toggle goes down
        up = np.arange(len(found["freeze"])) % 2 == 1
        restart_toggle[ring] = tuple(tuple(1e12 * float(np.mean(np.asarray(found[key])[side]))
                                           for key in ("freeze", "release")) for side in (up, ~up))

    # Interp and c2c delay on clock edges whose ring edges lie within 10 ps
    clock_edges = measure.crossings(time, level["ck"], half)
    window = (release + 4 * ui, time[-1] - ui)
    clock_edges = clock_edges[(clock_edges > window[0]) & (clock_edges < window[1])]
    delays, rising_ck = [], []
    clock_rises = measure.crossings(time, level["ck"], half, "rising")
    for edge in clock_edges:
        before_a = ring_edges["a"][ring_edges["a"] < edge]
        before_b = ring_edges["b"][ring_edges["b"] < edge]
        if before_a.size and before_b.size and abs(before_a[-1] - before_b[-1]) < 10e-12:
            delays.append(edge - (before_a[-1] + before_b[-1]) / 2)
            rising_ck.append(clock_rises.size > 0 and np.min(np.abs(clock_rises - edge)) < 1e-15)

    # c2c's rising and falling delays differ by a few ps
    delays, rising_ck = np.asarray(delays), np.asarray(rising_ck, dtype=bool)
    split = None
    if np.count_nonzero(rising_ck) >= 2 and np.count_nonzero(~rising_ck) >= 2:
        split = 1e12 * float(np.mean(delays[rising_ck]) - np.mean(delays[~rising_ck]))

    # ddel on every data edge but the first
    # ddel's delay can pass two UI, so the next dd edge of a kind after a data
    # edge may be the previous edge's. Edges are therefore paired in order
    # from the release, and the first edge after hold is left out, as in the
    # narrow-pulse deck.
    dd = {kind: measure.crossings(time, level["dd"], half, kind) for kind in ("rising", "falling")}
    first = min(data[kind][0] for kind in ("rising", "falling") if data[kind].size)
    ddel, toggle = {}, {}
    for kind in ("rising", "falling"):
        inputs = data[kind][data[kind] > release]
        outputs = dd[kind][dd[kind] > release]
        if outputs.size != inputs.size:
            raise SimulationError(f"ddel passed {outputs.size} of {inputs.size} {kind} edges in the path deck")
        read = inputs > first
        shifts = (outputs - inputs)[read]
        if shifts.size < 4 or np.any(shifts <= 0) or np.any(shifts > ddel_reach(ui)):
            raise SimulationError(f"ddel lost {kind} edges in the path deck")
        ddel[kind] = 1e12 * float(np.mean(shifts))

        # Edges of a kind alternate their chain's toggle up and down from the release
        up = (np.arange(inputs.size) % 2 == 0)[read]
        toggle[kind] = tuple(1e12 * float(np.mean(shifts[side])) for side in (up, ~up))

    # Clock-to-data skew on the bits after the preamble. Rings far from the bit
    # rate (ss, untrimmed) lose clock edges, and then the skew is not defined.
    data_edges = measure.crossings(time, level["dd"], half)
    try:
        bit0 = measure.data_latency(bits, ui, data_edges)
        counted = range(PATH_LEAD + 2, len(bits) - 3)
        margins = measure.sampling_margins(bits, counted, bit0, ui, clock_edges, data_edges)
        skew, margin = float(np.mean(margins.offset)), margins.worst_ui
    except ValueError as lost:
        print(f"characterise: no clock-to-data skew on the path deck: {lost}", file=sys.stderr)
        skew, margin = None, None
    edges = np.concatenate((data["rising"], data["falling"]))
    rising = np.concatenate((np.ones(data["rising"].size, bool), np.zeros(data["falling"].size, bool)))
    order = np.argsort(edges)
    return {
        "freeze": freeze, "release": release_delay, "latency": latency,
        "interp_delay": 1e12 * float(np.mean(delays)) if len(delays) >= 4 else None,
        "cmp_edges": edges[order], "cmp_rising": rising[order],
        "ddel_rise": ddel["rising"], "ddel_fall": ddel["falling"], "ddel_toggle": toggle,
        "restart_toggle": restart_toggle, "interp_split": split,
        "skew": skew,
        "margin_ui": margin,
    }


def model_skew(parameters, path, ui=UI):
    """Mean clock offset from the bit centres that the model gives on the path deck's own comparator edges."""
    from . import model

    bits, release = path_plan(ui)
    data_times, _, clock, _ = model.recover(parameters, path["cmp_edges"], path["cmp_rising"], len(bits) * ui,
                                            [(0.0, release)])
    bit0 = measure.data_latency(bits, ui, data_times)
    counted = range(PATH_LEAD + 2, len(bits) - 3)
    return float(np.mean(measure.sampling_margins(bits, counted, bit0, ui, clock, data_times).offset))


# ------------------------------------------------------------------------------
# All parameters of a corner
# ------------------------------------------------------------------------------

def interp_characterise(corner):
    """The interp deck's (spacing, error, swing, delay at zero spacing), which no band or code changes."""
    return interp_table(ngspice.run(interp_deck(corner), corner.folder / "characterise", "interp"))


def lane_parameters(corner, plant, training, ring_errors, band=0, latch=None, interp=None):
    """Characterise the blocks at the trained codes.

    ring_errors maps ring ("a", "b") to the transistor ring's fractional error
    from the band's target frequency at the trained code (measured / target - 1).
    latch is the polarity latch's (follow, hold) time in ps, and interp the
    interp deck's table, each run here if not given.
    """
    from . import model

    codes = {ring: int(training.codes[(ring, band)]) for ring in ("a", "b")}
    errors = {ring: float(ring_errors[ring]) for ring in ("a", "b")}
    ring_hz = {ring: TARGET_HZ[band] * (1 + errors[ring]) for ring in ("a", "b")}
    ui = 1 / (2 * TARGET_HZ[band])
    cscale = float(corner.params.get("cscale", 1.0))
    rscale = float(corner.params.get("rscale", 1.0))
    vref = model.duty_reference(corner.vdd, ui, cscale, DUTY, rscale=rscale)

    text = ngspice.run(comparator_deck(corner, vref, training.trim), corner.folder / "characterise", "comparator")
    rise, fall = comparator_delays(text)
    spacing, error, swing, interp_zero = interp if interp is not None else interp_characterise(corner)
    ngspice.run(narrow_deck(corner, codes["a"], band), corner.folder / "characterise", "narrow")
    follow, hold = latch if latch is not None else latch_characterise(corner)
    ngspice.run(path_deck(corner, codes, ui, band), corner.folder / "characterise", "path")
    traces = wave.read(corner.folder / "characterise" / "path.txt", PATH_PROBES)
    path = path_timing(traces, corner.vdd, ui)
    widths, narrow_high, narrow_low, lost = narrow_widths(
        wave.read(corner.folder / "characterise" / "narrow.txt", ["d", "dd"]), corner.vdd, path["ddel_toggle"])

    parameters = LaneParameters(
        corner=corner.name, vdd=corner.vdd, cscale=cscale, rscale=rscale, vref=vref,
        trim=int(training.trim), trim_flip=plants.flip_code(plant.trim_high),
        codes=codes, ring_hz=ring_hz, ring_errors=errors,
        overdrive_mv=np.asarray(OVERDRIVES_MV, dtype=float), comparator_rise_ps=rise, comparator_fall_ps=fall,
        freeze_ps=path["freeze"], release_ps=path["release"], latency_ps=path["latency"],
        interp_delay_ps=path["interp_delay"] if path["interp_delay"] is not None else interp_zero, spacing_ps=spacing, interp_error_ps=error, interp_swing_mv=swing,
        ddel_rise_ps=path["ddel_rise"], ddel_fall_ps=path["ddel_fall"],
        skew_ps=path["skew"] if path["skew"] is not None else float("nan"),
        width_ps=widths, narrow_high_ps=narrow_high, narrow_low_ps=narrow_low, narrow_lost=lost,
        ddel_toggle_ps=path["ddel_toggle"],
        restart_toggle_ps=path["restart_toggle"],
        interp_split_ps=path["interp_split"] if path["interp_split"] is not None else 0.0,
        latch_follow_ps=follow, latch_hold_ps=hold,
    )

    # The interp and c2c delay is the one fixed delay of the clock path that is
    # read on few edges, so it is set to the value at which the model gives the
    # transistor path's own clock-to-data skew on the same comparator edges.
    # Where the path deck gives no skew or too few aligned edges, the interp
    # deck's delay at zero spacing stands in and nothing is fitted.
    parameters.interp_direct_ps = parameters.interp_delay_ps
    if path["skew"] is not None and path["interp_delay"] is not None:
        try:
            parameters.interp_delay_ps += path["skew"] - model_skew(parameters, path, ui)
        except ValueError as lost:
            print(f"characterise: interp delay not fitted: {lost}", file=sys.stderr)
    return parameters


# ------------------------------------------------------------------------------
# Polarity latch follow and hold times
# ------------------------------------------------------------------------------
# Each slot is a pol as the ring wires it: rsti from its own rdrv, loaded by the
# enables of four stages whose presets take p (three) and pb (one), and src
# driven by a stage into a stage's input. The src edge of slot k crosses LEAD
# ps before the close (rsti rising at mid-rail), negative for a crossing after
# it, once rising and once falling.

LATCH_LEADS_PS  = tuple(range(-42, 79, 3))
LATCH_CLOSE     = 300e-12
LATCH_OPEN      = 560e-12
LATCH_STOP      = 600e-12
LATCH_PUSH_OUT  = 0.10
LATCH_DISTURB   = 0.10

# The driving stage adds its own delay to the input edge. This lead is only a
# placement, and every slot's real lead is read from its src crossing.
LATCH_STAGE_PS  = 32


def latch_slots(leads_ps=LATCH_LEADS_PS):
    """(slot, lead in ps, src's first level) of the sweep, rising slots first."""
    return [(f"{kind}{index}", lead, start) for kind, start in (("r", 1), ("f", 0))
            for index, lead in enumerate(leads_ps)]


def latch_deck(corner, slots):
    deck = deck_head(corner, "polarity latch follow and hold times") + rails()
    deck += f"vrst rst 0 PWL(0 0 {LATCH_CLOSE - 20e-12:.4e} 0 {LATCH_CLOSE:.4e} {{vdd}} {LATCH_OPEN:.4e} {{vdd}} " \
            f"{LATCH_OPEN + 20e-12:.4e} 0)\n"
    probes = []
    for slot, lead, start in slots:
        edge = LATCH_CLOSE - 1e-12 * (lead + LATCH_STAGE_PS)
        deck += f"vin_{slot} in_{slot} 0 {stimulus.level_pwl([edge], LATCH_STOP, start)}\n"
        deck += f"vinb_{slot} inb_{slot} 0 {stimulus.level_pwl([edge], LATCH_STOP, 1 - start)}\n"
        deck += f"xsrc_{slot} in_{slot} inb_{slot} src_{slot} srcb_{slot} vlow vlow vddrx 0 gstage\n"
        deck += f"xnext_{slot} src_{slot} srcb_{slot} nxp_{slot} nxn_{slot} vlow vlow vddrx 0 gstage\n"
        deck += f"xdrv_{slot} rst rsti_{slot} vddrx 0 rdrv\n"
        deck += f"xpol_{slot} rsti_{slot} vlow vlow src_{slot} p_{slot} pb_{slot} vddrx 0 pol\n"
        for stage, preset in enumerate(("p", "pb", "p", "p"), 1):
            deck += f"xs{stage}_{slot} vlow vhigh o{stage}p_{slot} o{stage}n_{slot} rsti_{slot} {preset}_{slot} vddrx 0 gstage\n"
        for net in ("src", "srcb", "rsti", "p", "pb"):
            deck += f"cw_{net}_{slot} {net}_{slot} 0 '2f*cscale*wscale'\n"
        probes += [f"rsti_{slot}", f"src_{slot}", f"p_{slot}"]
    # gmin stepping fails on this deck and costs most of its run time before source
    # stepping takes over, so the operating point leaves it out.
    deck += ".option rshunt=1e12 klu gminsteps=0\n" + decks.tran(LATCH_STOP)
    saves = " ".join(f"v({name})" for name in probes)
    deck += f".save {saves}\n.control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n"
    deck += f"wrdata latch.txt {saves}\n.endc\n.end\n"
    return deck, probes


def latch_times(traces, vdd, count=len(LATCH_LEADS_PS)):
    """Follow and hold time of the polarity latch in ps, the worse of the two src directions.

    The follow time is the least lead of an src crossing over the close at which p
    still takes the new level within LATCH_PUSH_OUT of its delay with the latch
    open; the hold time is the least lag after the close at which p keeps its old
    level within LATCH_DISTURB of the supply. Each is read at the slot of the sweep
    that passes, so it is high by up to one step of the sweep.
    """
    half = vdd / 2
    opened = LATCH_OPEN - 10e-12
    follow, hold = [], []
    for kind, new in (("r", 1), ("f", 0)):
        leads, delays, kept, disturbed = [], [], [], []
        for index in range(count):
            slot = f"{kind}{index}"
            if any(f"{net}_{slot}" not in traces for net in ("rsti", "src", "p")):
                raise SimulationError(f"the latch deck has no trace of slot {slot}")
            time, rsti = traces[f"rsti_{slot}"]
            closes = measure.crossings(time, rsti, half, "rising")
            if closes.size != 1:
                raise SimulationError(f"rsti of slot {slot} crossed mid-rail {closes.size} times on the rise, not once")
            close = closes[0]
            src = measure.crossings(time, traces[f"src_{slot}"][1], half)
            if src.size != 1:
                raise SimulationError(f"src of slot {slot} crossed mid-rail {src.size} times, not once")
            p = traces[f"p_{slot}"][1]
            frozen = (time > close) & (time < opened)
            final = float(np.interp(opened, time, p))
            leads.append(1e12 * (close - src[0]))
            took = (final > half) == bool(new)
            moved = measure.crossings(time, p, half)
            moved = moved[moved > src[0]]
            delays.append(1e12 * (moved[0] - src[0]) if took and moved.size else np.inf)
            old = 0.0 if new else vdd
            kept.append(not took)
            disturbed.append(float(np.max(np.abs(p[frozen] - old))) if np.any(frozen) else np.inf)
        leads, delays = np.asarray(leads), np.asarray(delays)
        order = np.argsort(leads)
        leads, delays = leads[order], delays[order]
        kept = np.asarray(kept)[order]
        disturbed = np.asarray(disturbed)[order]
        if not np.isfinite(delays[-1]):
            raise SimulationError(f"p never followed src at the longest lead ({leads[-1]:.1f} ps, {kind} slots)")
        good = np.isfinite(delays) & (delays <= (1 + LATCH_PUSH_OUT) * delays[-1])
        passed = np.flatnonzero(~good)
        first = passed[-1] + 1 if passed.size else 0
        if first >= leads.size:
            raise SimulationError(f"no lead of the sweep lets p follow src cleanly ({kind} slots)")
        follow.append(leads[first])
        quiet = kept & (disturbed <= LATCH_DISTURB * vdd)
        if not quiet[0]:
            raise SimulationError(f"p moved at the longest lag ({-leads[0]:.1f} ps, {kind} slots)")
        noisy = np.flatnonzero(~quiet)
        if noisy.size == 0:
            raise SimulationError(f"no lead of the sweep disturbed p, so its hold time lies beyond it ({kind} slots)")
        hold.append(-leads[noisy[0] - 1])
    return max(follow), max(hold)


# Every slot's edges force time steps on the whole deck, so the sweep runs as
# small decks of a few slots, one after another.
LATCH_DECK_SLOTS = 3


def latch_characterise(corner):
    """Follow and hold time of the polarity latch at the corner, in ps."""
    slots = latch_slots()
    traces = {}
    for first in range(0, len(slots), LATCH_DECK_SLOTS):
        deck, probes = latch_deck(corner, slots[first:first + LATCH_DECK_SLOTS])
        folder = corner.folder / "characterise" / f"latch_{first // LATCH_DECK_SLOTS}"
        ngspice.run(deck, folder, "latch")
        traces.update(wave.read(folder / "latch.txt", probes))
    return latch_times(traces, corner.vdd)
