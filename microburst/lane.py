# ==============================================================================
# lane.py    transistor lane bench with PRBS check
# ==============================================================================

import dataclasses
import os
import pickle
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, measure, model, ngspice, plant, rings, stimulus, training, wave
from .decks import (CODE_BITS, DIVIDER_GATE, OPERATING_POINT, TRIM_BITS, code_lines, deck_head, divider_gate,
                    integration, quiet_stretches, rails, reference, stepped_tran, tie, tran, transmitter)
from .ngspice import SimulationError

BITRATE        = 8e9
UI             = 1 / BITRATE
BAND           = 0
RING_TARGET_HZ = 4e9
RINGS          = (("a", 0), ("b", 1))
RESUME_SKIP    = stimulus.RESUME_SKIP
OFFSET_MV      = 10.0

# vref is aimed 0.1 % under the 38 % duty cycle, so that the small difference in
# pad loading between the reference deck and the lane cannot lift the lane's
# printed figure over 38 %.
DUTY_AIM       = 0.379
DUTY_ENVIRONMENT = "LANE_DUTY_AIM"


def duty_aim(environment):
    """Received duty cycle that vref is set for, DUTY_AIM unless LANE_DUTY_AIM gives a fraction in (0, 0.5]."""
    text = environment.get(DUTY_ENVIRONMENT)
    if text is None:
        return DUTY_AIM
    try:
        aim = float(text)
    except ValueError:
        raise ValueError(f"LANE_DUTY_AIM is not a number: {text!r}") from None
    if not 0 < aim <= 0.5:
        raise ValueError(f"LANE_DUTY_AIM must lie in (0, 0.5], got {aim}")
    return aim


# ------------------------------------------------------------------------------
# Codes from the logic
# ------------------------------------------------------------------------------

@dataclass
class Codes:
    trim: int
    ring_a: int
    ring_b: int
    error_a: float
    error_b: float
    trim_fail: bool = False
    cal_fail: bool = False
    vref: float = float("nan")

    @property
    def ring_errors(self):
        return {"a": self.error_a, "b": self.error_b}


def run_logic(lane_plant, folder):
    """Training of the logic; a run that stops on a failure flag still gives the codes it left on the lane."""
    found = training.train_to_end(lane_plant, folder, bands=(BAND,))
    if found.ready:
        return found
    if not found.trace:
        raise training.TrainingError("the logic stopped on a failure flag and left no trace of codes")
    flags = [name for name in ("cal_fail", "trim_fail") if getattr(found, name)]
    print(f"lane: the logic did not reach ready ({', '.join(flags)}), so the lane runs on the codes it left",
          file=sys.stderr)
    _, trim, code_a, code_b = found.trace[-1]
    return dataclasses.replace(found, trim=trim, codes={("a", BAND): code_a, ("b", BAND): code_b})


def lane_plant_of(trim_high, table):
    """Both rings read the one table, because they are the same circuit and no deck carries mismatch."""
    return plant.Plant(trim_high, {(ring, BAND): table for ring, _ in RINGS})


def trained_codes(trained, vref):
    """Codes the logic left on the lane; the ring errors follow from the rings' own runs."""
    return Codes(trained.trim, trained.codes[("a", BAND)], trained.codes[("b", BAND)], float("nan"), float("nan"),
                 bool(trained.trim_fail), bool(trained.cal_fail), vref)


def ring_errors(corner, trained):
    """Each ring on its own at the logic's code and with its own preset, as the error from 4 GHz."""
    errors = {}
    for ring, preset in RINGS:
        code = trained.codes[(ring, BAND)]
        hertz = rings.measure(corner, code, BAND, preset, tag=f"{ring}_trained", expected_hz=RING_TARGET_HZ)
        errors[ring] = hertz / RING_TARGET_HZ - 1
    return errors


def model_parameters(corner, lane_plant, trained, errors, latch=None):
    """The model's block characterisation at the logic's codes, with the rings' own errors."""
    return characterise.lane_parameters(corner, lane_plant, trained, errors, latch=latch)


# ------------------------------------------------------------------------------
# Reference for the received duty cycle
# ------------------------------------------------------------------------------

def find_vref(corner, plan):
    """vref at which the pad spends the duty aim of the first postamble above it, neighbours running."""
    folder = corner.folder / "vref"
    post = plan.segments["post1"]
    deck = deck_head(corner, "received duty cycle") + rails() + transmitter(plan.victim_pwl, plan.neighbour_pwl)
    deck += "xterm b1 vhigh 0 term\nxbias ven nbias vddrx 0 bias\n" + tie("ven", 1) + tie("vcal", 0)
    deck += "vrefs vref 0 '0.5*vdd'\nxcomp b1 vref vcal tp tn nbias out vddrx 0 comp\n"
    deck += "xtrim vlow vlow vlow vlow vlow vhigh nbias tp tn vddrx 0 trimdac\ncout out 0 2f\n"
    deck += ".option klu\n" + integration() + tran(post.t_stop + 2 * UI)
    deck += ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata pad.txt v(b1)\n.endc\n.end\n"
    ngspice.run(deck, folder, "vref")
    time, pad = wave.read(folder / "pad.txt", ["pad"])["pad"]
    return measure.level_for_duty(time, pad, duty_aim(os.environ), post.t_start, post.t_stop)


# ------------------------------------------------------------------------------
# Dividers in mission mode
# ------------------------------------------------------------------------------
# free is low through the whole lane deck, so each div32 holds its clock gate's
# output high and its flops cleared. The lane deck runs both on the gate alone
# (decks.divider_gate), which the clear would hold low at q.

DIVIDER_LINES = ("xdiva", "xdivb")


def lane_subcircuit(lane_text):
    """rx_lane with both dividers on their clock gates alone."""
    swapped, count = [], 0
    for line in lane_text.splitlines():
        words = line.split()
        if words and words[0] in DIVIDER_LINES and words[-1] == "div32":
            line = line[:line.rindex("div32")] + DIVIDER_GATE
            count += 1
        swapped.append(line)
    if count != len(DIVIDER_LINES):
        raise ValueError(f"rx_lane holds {count} of its {len(DIVIDER_LINES)} div32 lines")
    return "\n".join(swapped) + "\n"


def lane_head(corner, title):
    """The shared deck head with rx_lane written out on the dividers' clock gates."""
    lane_file = ngspice.ROOT / "spice" / "rx_lane.sp"
    return deck_head(corner, title, without=("rx_lane",)) + divider_gate(corner) + lane_subcircuit(lane_file.read_text())


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

PROBES = ["b1", "cmp", "bclk"] + [f"q{index}" for index in range(8)] + [
    "xlane.ck", "xlane.dd", "xlane.cka", "xlane.ckb", "xlane.holdi", "xlane.gate",
    "xlane.xringa.rsti", "xlane.xringb.rsti", "xlane.xringa.s2p", "xlane.xringb.s2p"]


def lane_ports():
    ports = ["b1 vref hold free cal den band"]
    ports += [f"t{bit}" for bit in range(TRIM_BITS)]
    ports += [f"ca{bit}" for bit in range(CODE_BITS)] + [f"cb{bit}" for bit in range(CODE_BITS)]
    ports += ["cmp"] + [f"q{index}" for index in range(8)] + ["bclk fa fb vddrx 0"]
    return " ".join(ports)


def lane_deck(corner, codes, plan, offset_mv=0.0):
    deck = lane_head(corner, "microburst lane") + rails()
    deck += transmitter(plan.victim_pwl, plan.neighbour_pwl)
    deck += reference(codes.vref + offset_mv / 1e3)
    deck += f"vhold holds 0 {plan.hold_pwl}\nrhold holds hold 1k\n"
    deck += tie("free", 0) + tie("cal", 0) + tie("den", 1) + tie("band", BAND)
    deck += code_lines("t", codes.trim, TRIM_BITS) + code_lines("ca", codes.ring_a, CODE_BITS)
    deck += code_lines("cb", codes.ring_b, CODE_BITS)
    deck += f"xlane {lane_ports()} rx_lane\n"
    deck += "".join(f"cq{index} q{index} 0 2f\n" for index in range(8)) + "cbclk bclk 0 2f\ncfa fa 0 2f\ncfb fb 0 2f\n"
    deck += ".ic v(xlane.holdi)={vdd} v(xlane.gate)={vdd}\n"
    # At ss, with the rings at code 0, the operating point is singular at internal nodes of the fdac
    # loads unless every node has a shunt. 1 Tohm leaks under 1 pA a node.
    deck += ".option rshunt=1e12\n"
    deck += ".option klu\n" + integration() + stepped_tran(plan.stop)
    saves = " ".join(f"v({name})" for name in PROBES) + " i(vrx)"
    deck += f".save {saves}\n.control\nset num_threads=1\n" + OPERATING_POINT + quiet_stretches(quiet_windows(plan))
    deck += "set wr_singlescale\nset wr_vecnames\n"
    deck += f"wrdata lane.txt {saves}\n.endc\n.end\n"
    return deck


def run_lane(corner, codes, plan, offset_mv=0.0):
    ngspice.run(lane_deck(corner, codes, plan, offset_mv), corner.folder, "lane")
    traces = wave.read(corner.folder / "lane.txt", PROBES + ["i_vrx"])
    check_quiet(traces, quiet_windows(plan), corner.vdd / 2)
    return traces


# ------------------------------------------------------------------------------
# Quiet stretches
# ------------------------------------------------------------------------------
# Four stretches run without the 2 ps cap (decks.quiet_stretches): the lead
# before hold is released, the lead after it until the preamble is 2 UI away,
# the hold from 16 UI after hold rises (once hold has found its falling ck
# edge with bclk low and the rings are preset) to 4 UI before it falls, and the
# release ahead of the second preamble. The rings wait for the data after
# release, so nothing but hold's own nets moves there. No probe but the pad
# may cross vdd/2 inside a stretch, or the coarse steps could have moved an
# edge, so the bench fails if one does.

QUIET_MARGIN_UI = 2
HOLD_ENTRY_UI   = 16
HOLD_EXIT_UI    = 4


def quiet_windows(plan):
    ui, margin = plan.ui, QUIET_MARGIN_UI * plan.ui
    windows = [(0.0, plan.hold_start - margin),
               (plan.hold_start + margin, plan.segments["pre1"].t_start - margin),
               (plan.hold_rise + HOLD_ENTRY_UI * ui, plan.hold_fall - HOLD_EXIT_UI * ui),
               (plan.hold_fall + margin, plan.segments["pre2"].t_start - margin)]
    for start, end in windows:
        if end <= start:
            raise ValueError(f"the stimulus leaves no quiet stretch between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return windows


def check_quiet(traces, windows, level):
    for name in PROBES:
        if name == "b1":
            continue
        if name not in traces:
            raise ValueError(f"the lane run gave no trace of {name} to check the quiet stretches")
        time, value = traces[name]
        edges = measure.crossings(time, value, level)
        for start, end in windows:
            if time[0] > start or time[-1] < end:
                raise ValueError(f"the trace of {name} does not span the quiet stretch from {start * 1e9:.3f} ns")
            inside = edges[(edges > start) & (edges < end)]
            if inside.size:
                raise ValueError(f"{name} crosses {level:.3f} V at {inside[0] * 1e9:.3f} ns, inside the quiet "
                                 f"stretch from {start * 1e9:.3f} to {end * 1e9:.3f} ns that runs on coarse steps")


def burst_windows(plan):
    segments = plan.segments
    return [(segments["pre1"].t_start, segments["post1"].t_stop), (segments["pre2"].t_start, segments["post2"].t_stop)]


def inside(instants, windows):
    instants = np.asarray(instants)
    keep = np.zeros(instants.shape, dtype=bool)
    for start, stop in windows:
        keep |= (instants > start) & (instants < stop)
    return instants[keep]


# ------------------------------------------------------------------------------
# Sampling margin
# ------------------------------------------------------------------------------

def counted_bits(plan):
    """Indices of the bits the rows count: the first burst's PRBS, and the second's from its third bit."""
    first, second = plan.segments["prbs1"], plan.segments["prbs2"]
    if second.count <= RESUME_SKIP:
        raise ValueError(f"the second burst holds {second.count} PRBS bits, none counted after the first {RESUME_SKIP}")
    return np.concatenate((np.arange(first.start, first.end), np.arange(second.start + RESUME_SKIP, second.end)))


def margins(plan, clock_edges, data_edges):
    bit0 = measure.data_latency(plan.bits, plan.ui, data_edges)
    return measure.sampling_margins(plan.bits, counted_bits(plan), bit0, plan.ui, clock_edges, data_edges)


BURSTS = (("pre1", "post1"), ("pre2", "post2"))


def swallowed(plan, data_edges):
    """Pulses of both bursts, preamble and postamble included, that never reach the data output."""
    bit0 = measure.data_latency(plan.bits, plan.ui, data_edges)
    return sum(measure.swallowed_pulses(plan.bits, plan.segments[first].start, plan.segments[last].end, bit0, plan.ui,
                                      data_edges) for first, last in BURSTS)


def agreement_pct(model_margin, transistor_margin):
    """|model - transistors| as a share of the transistors' margin, in %."""
    if transistor_margin == 0:
        raise ValueError("the transistor sampling margin is zero, so agreement has no scale")
    return 100 * abs(model_margin - transistor_margin) / abs(transistor_margin)


def model_margins(parameters, plan, offset_mv=0.0):
    """Model margins on the lane's stimulus at the lane's comparator offset and with the offset at either bound.

    Returns the margins by offset and the pulses swallowed at the lane's own offset.
    """
    found, lost = {}, None
    for offset in (offset_mv, OFFSET_MV, -OFFSET_MV):
        # A width that ddel's table does not hold stops the model at that offset alone
        try:
            run = model.simulate(parameters, plan.bits, plan.ui, offset_mv=offset, neighbours=plan.neighbour_bits,
                                 hold=model.plan_hold(plan))
        except ValueError as refused:
            print(f"lane: model at {offset:+g} mV not run: {refused}", file=sys.stderr)
            continue
        if offset == offset_mv and lost is None:
            try:
                lost = swallowed(plan, run.data_edges)
            except ValueError as missing:
                print(f"lane: model's swallowed pulses not printed: {missing}", file=sys.stderr)
        try:
            found[offset] = margins(plan, run.clock_edges, run.data_edges).worst_ui
        except ValueError as missing:
            print(f"lane: model margin at {offset:+g} mV not printed: {missing}", file=sys.stderr)
    return found, lost


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(corner, codes, plan, traces, latch=None):
    half = corner.vdd / 2
    time = traces["bclk"][0]
    level = {name: trace[1] for name, trace in traces.items()}
    segments = plan.segments

    received = measure.sample_words(time, [level[f"q{index}"] for index in range(8)], level["bclk"], half)
    span = len(plan.bits)
    first, second = segments["prbs1"], segments["prbs2"]
    prbs_errors, prbs_bits, _ = measure.compare_bits(plan.bits, received, first.start, first.count, search=span)
    resume_errors, resume_bits, _ = measure.compare_bits(plan.bits, received, second.start, second.count, search=span)
    energy = measure.energy_per_bit(time, level["i_vrx"], corner.vdd, first.t_start, first.t_stop, BITRATE)
    post = segments["post1"]
    duty_pad = measure.duty_cycle(time, level["b1"] - codes.vref, 0.0, post.t_start, post.t_stop)
    duty_comp = measure.duty_cycle(time, level["cmp"], half, post.t_start, post.t_stop)
    values = {
        "prbs_errors": prbs_errors,
        "prbs_bits": prbs_bits,
        "resume_errors": resume_errors,
        "resume_bits": resume_bits,
        "energy_pj_per_bit": energy,
        "duty_cycle_pct": 100 * duty_pad,
        "comparator_duty_pct": 100 * duty_comp,
    }
    values.update(diagnostics(plan, codes, time, level, received, half, latch))

    # q0..q7 change on bclk's falling edge, so a crossing more than a quarter of bclk's
    # period from every falling edge would be timed against the wrong one.
    try:
        delays = measure.launch_delays(time, [level[f"q{index}"] for index in range(8)], level["bclk"], half,
                                       burst_windows(plan), measure.WORD * plan.ui / 4)
        values["q_delay_min_ps"] = 1e12 * float(delays.min())
        values["q_delay_max_ps"] = 1e12 * float(delays.max())
    except ValueError as missing:
        print(f"lane: q delays not printed: {missing}", file=sys.stderr)
    return values


def latch_figures(time, level, windows, half, latch=None):
    """Worst distance from a latch instant to the nearest s2p crossing, in ps, and with latch each side's margin.

    latch is the polarity latch's (follow, hold) time in ps, taken off the side
    before the instant and the side after it. The sides are split at the centre
    of the latch's window, so a crossing that a drifting ring has brought just
    ahead of the instant is still the one after it.
    """
    nearest, before, after = [], [], []
    # Each polarity latch follows its ring's s2p and closes on the net that freezes the stages.
    for node, pulse in (("xlane.xringa.s2p", "xlane.xringa.rsti"), ("xlane.xringb.s2p", "xlane.xringb.rsti")):
        instants = inside(measure.crossings(time, level[pulse], half, "rising"), windows)
        nearest.append(measure.latch_margin(time, level[node], instants, half)[0])
        if latch is not None:
            sides = measure.latch_sides(time, level[node], instants, half, (latch[0] - latch[1]) / 2)
            before.append(float(np.min(sides[0])))
            after.append(float(np.min(sides[1])))
    found = {"latch_margin_ps": min(nearest)}
    if latch is not None:
        found["latch_follow_ps"], found["latch_hold_ps"] = latch
        found["latch_before_ps"] = min(before) - latch[0]
        found["latch_after_ps"] = min(after) - latch[1]
    return found


def diagnostics(plan, codes, time, level, received, half, latch=None):
    """Codes, latch and sampling margins and the byte lane; a margin the lane gave no edges for is left out, with a note.

    latch is the polarity latch's (follow, hold) time in ps (latch_figures).
    """
    segments = plan.segments
    windows = burst_windows(plan)
    second = segments["prbs2"]
    found = {"vref_mv": 1000 * codes.vref, "trim_code": codes.trim, "ring_a_code": codes.ring_a,
             "ring_b_code": codes.ring_b, "ring_a_error_pct": 100 * codes.error_a, "ring_b_error_pct": 100 * codes.error_b,
             "trim_fail": int(codes.trim_fail), "cal_fail": int(codes.cal_fail)}
    try:
        found["byte_lane"] = measure.byte_lane(plan.bits, received, segments["pre2"].start, second.start, second.count,
                                               search=len(plan.bits))
    except ValueError as missing:
        print(f"lane: byte lane not printed: {missing}", file=sys.stderr)
    try:
        found.update(latch_figures(time, level, windows, half, latch))
    except ValueError as missing:
        print(f"lane: latch margin not printed: {missing}", file=sys.stderr)
    try:
        sampling = margins(plan, measure.crossings(time, level["xlane.ck"], half),
                           measure.crossings(time, level["xlane.dd"], half))
        found["sampling_margin_ui"] = sampling.worst_ui
        found["opening_ps"] = sampling.opening_ps
        found["closing_ps"] = sampling.closing_ps
        found["centre_offset_ps"] = sampling.centre_offset_ps
        found["worst_bit"] = sampling.worst_bit
        found["unread_sides"] = sampling.unread_sides
    except ValueError as missing:
        print(f"lane: sampling margin not printed: {missing}", file=sys.stderr)
    try:
        found["swallowed_pulses"] = swallowed(plan, measure.crossings(time, level["xlane.dd"], half))
    except ValueError as missing:
        print(f"lane: swallowed pulses not printed: {missing}", file=sys.stderr)
    return found


def model_figures(parameters, plan, transistor_margin, vref, offset_mv=0.0, transistor_swallowed=None):
    # The model runs on the lane's own reference, as part of the same stimulus.
    # Its own choice of vref for the duty cycle is printed beside it.
    modelled, lost = model_margins(dataclasses.replace(parameters, vref=vref), plan, offset_mv)
    found = {"model_vref_mv": 1000 * parameters.vref}
    if lost is not None:
        found["model_swallowed_pulses"] = lost
        if transistor_swallowed is None:
            print("lane: swallowed pulses not compared: the lane gave no count", file=sys.stderr)
        else:
            found["swallowed_gap"] = abs(lost - transistor_swallowed)
    if offset_mv in modelled:
        found["model_margin_ui"] = modelled[offset_mv]
        if transistor_margin is None:
            print("lane: margin agreement not printed: the lane gave no sampling margin", file=sys.stderr)
        else:
            found["margin_agreement_pct"] = agreement_pct(modelled[offset_mv], transistor_margin)
    if OFFSET_MV in modelled and -OFFSET_MV in modelled:
        found["model_margin_offset_worst_ui"] = min(modelled[OFFSET_MV], modelled[-OFFSET_MV])
    return found


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

class JobError(RuntimeError):
    """A step of the bench failed; the message names the step."""

    def __init__(self, job, failure):
        super().__init__(f"{job}: {failure}")
        self.job = job


class Clock:
    """Runs the bench's steps one after another and notes each one's wall time in the log as it ends.

    A step that raises is raised again as a JobError that names it.
    """

    def __init__(self):
        self.began = time.monotonic()

    def step(self, name, function, *arguments, **keywords):
        began = time.monotonic()
        try:
            result = function(*arguments, **keywords)
        except JobError:
            raise
        except Exception as failure:
            raise JobError(name, failure) from failure
        ended = time.monotonic()
        print(f"lane: {name} took {(ended - began) / 60:.1f} min, ending {(ended - self.began) / 60:.1f} min "
              f"into the bench", file=sys.stderr, flush=True)
        return result


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def report(values, prefix=""):
    for name, value in values.items():
        print(f"{prefix}{name} = {value:.6g}", flush=True)


# Stimulus of the bench: "committed" runs stimulus.lane_plan, "worst" the variant with the
# least model margin at the corner (stimulus.variants, modelbench.worst_variant).
STIMULUS = "committed"

# The offset variant takes the trimmed comparator's worst offset from the log of an offset
# bench run at the same corner, named by LANE_OFFSET_LOG.
OFFSET_LOG = "LANE_OFFSET_LOG"


@dataclass
class Setting:
    """Codes, ring errors and model parameters of one corner, which every stimulus of the bench shares."""
    lane_plant: object
    trained: object
    errors: dict
    latch: tuple = None
    parameters: object = None


def settle(corner, clock):
    # One ngspice run at a time: under signoff run the bench has one core.
    table = clock.step("ring table", rings.characterise, corner, BAND, RINGS[0][1])
    trim = clock.step("trim table", plant.trim_table, corner)
    aim = duty_aim(os.environ)
    if aim != DUTY_AIM:
        print(f"lane: vref set for {100 * aim:.1f} % received duty cycle", file=sys.stderr, flush=True)

    # Logic on the plant, then each ring on its own at the logic's codes
    lane_plant = lane_plant_of(trim, table)
    trained = clock.step("logic training", run_logic, lane_plant, corner.folder / "training")
    errors = clock.step("rings at the logic's codes", ring_errors, corner, trained)
    latch = clock.step("latch deck", characterise.latch_characterise, corner)
    return Setting(lane_plant, trained, errors, latch)


def characterise_model(corner, clock, setting):
    setting.parameters = clock.step("model characterisation", model_parameters, corner, setting.lane_plant,
                                    setting.trained, setting.errors, setting.latch)
    with open(corner.folder / "parameters.pkl", "wb") as stream:
        pickle.dump(setting.parameters, stream)


def run_stimulus(corner, clock, setting, plan, offset_mv=0.0, prefix="", harmful=False, vref_shift=0.0):
    """vref, lane deck and figures on one stimulus; the model's figures once it is characterised.

    With harmful set, offset_mv is a magnitude and takes the sign that leaves the model the smaller margin.
    vref_shift (V) is added to the vref found for the stimulus.
    """
    vref = clock.step("vref deck", find_vref, corner, plan) + vref_shift
    if vref_shift:
        report({"vref_shift_mv": 1e3 * vref_shift}, prefix)
    if harmful:
        offset_mv = harmful_offset(dataclasses.replace(setting.parameters, vref=vref), plan, offset_mv)
    report({"offset_mv": offset_mv} if harmful else {}, prefix)
    codes = trained_codes(setting.trained, vref)
    codes.error_a, codes.error_b = setting.errors["a"], setting.errors["b"]
    traces = clock.step("lane deck", run_lane, corner, codes, plan, offset_mv)
    values = figures(corner, codes, plan, traces, setting.latch)
    report(values, prefix)
    if setting.parameters is None:
        characterise_model(corner, clock, setting)
    report(clock.step("model runs", model_figures, setting.parameters, plan, values.get("sampling_margin_ui"),
                      codes.vref, offset_mv, values.get("swallowed_pulses")), prefix)


def worst_of(corner, clock, setting, candidates):
    """The variant with the least model margin, on the lane's vref for the committed stimulus."""
    from . import modelbench

    vref = clock.step("vref deck", find_vref, corner, stimulus.lane_plan(BITRATE))
    parameters = dataclasses.replace(setting.parameters, vref=vref)
    index, found = modelbench.worst_variant(parameters, candidates)
    for number, margin in enumerate(found):
        print(f"lane: variant {number} model margin {margin:.4f} UI", file=sys.stderr)
    return index, found[index]


def harmful_offset(parameters, plan, magnitude):
    """The sign of a comparator offset of magnitude mV that leaves the model the smaller margin."""
    from . import modelbench

    margins = {sign: modelbench.lane_margin(parameters, plan, sign * magnitude).worst_ui for sign in (1, -1)}
    return magnitude if margins[1] <= margins[-1] else -magnitude


def lane_bench(corner, clock, choice):
    setting = settle(corner, clock)
    if choice == "committed":
        # Lane figures go out before the model's characterisation, so that a model failure leaves them in the log.
        run_stimulus(corner, clock, setting, stimulus.lane_plan(BITRATE))
        return
    characterise_model(corner, clock, setting)
    candidates = stimulus.variants()
    index, margin = worst_of(corner, clock, setting, candidates)
    print(f"lane: stimulus variant {index} ({candidates[index].describe()}), model margin {margin:.4f} UI",
          file=sys.stderr)
    report({"stimulus_variant": index})
    run_stimulus(corner, clock, setting, stimulus.variant_plan(candidates[index], BITRATE))


# ------------------------------------------------------------------------------
# Variant runs
# ------------------------------------------------------------------------------
# LANE_VARIANTS lists the stimuli of one bench run outside the sign-off run, with
# commas between them: a variant's number, "worst" for the model's worst variant,
# and "offset" for the worst variant with the comparator offset at the corner's
# trimmed figure in its harmful direction, and "vref10" for the committed stimulus
# with vref 10 mV above the level found for it, as a residual comparator offset
# of 10 mV would leave it. Each prints its figures under its own prefix and keeps
# its waveforms in a folder of its own.

VREF_HIGH_MV = 10.0
VREF_HIGH    = f"vref{VREF_HIGH_MV:g}"

def variant_names(text, count=stimulus.VARIANT_COUNT):
    """The stimuli that LANE_VARIANTS lists; a name that is no variant raises ValueError."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    for name in names:
        if name not in ("worst", "offset", VREF_HIGH) and not (name.isdigit() and int(name) < count):
            raise ValueError(f"LANE_VARIANTS lists {name!r}, which is neither worst, offset, {VREF_HIGH} "
                             f"nor a variant 0..{count - 1}")
    return names


def trimmed_offset_mv(path):
    """The offset bench's trimmed_mv from its log; a missing, repeated or garbled line raises ValueError."""
    if not path:
        raise ValueError(f"the offset variant needs {OFFSET_LOG}, the log of an offset bench run")
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise ValueError(f"{OFFSET_LOG} names {path}, which cannot be read ({failure.strerror})") from None
    lines = [line for line in text.splitlines() if line.startswith("trimmed_mv")]
    if len(lines) != 1:
        raise ValueError(f"{path} holds {len(lines)} trimmed_mv lines, not one")
    match = re.fullmatch(r"trimmed_mv = ([0-9.]+(?:e[-+]?[0-9]+)?)", lines[0].strip())
    if not match:
        raise ValueError(f"{path}: cannot read {lines[0]!r}")
    return float(match.group(1))


def variant_runs(corner, clock, names):
    offset_mv = trimmed_offset_mv(os.environ.get(OFFSET_LOG)) if "offset" in names else 0.0
    setting = settle(corner, clock)
    characterise_model(corner, clock, setting)
    candidates = stimulus.variants()
    worst, _ = worst_of(corner, clock, setting, candidates)
    for name in names:
        if name == VREF_HIGH:
            print(f"lane: {VREF_HIGH} runs the committed stimulus with vref {VREF_HIGH_MV:g} mV high", file=sys.stderr)
            run_stimulus(dataclasses.replace(corner, folder=corner.folder / VREF_HIGH), clock, setting,
                         stimulus.lane_plan(BITRATE), prefix=f"{VREF_HIGH}_", vref_shift=1e-3 * VREF_HIGH_MV)
            continue
        index = worst if name in ("worst", "offset") else int(name)
        plan = stimulus.variant_plan(candidates[index], BITRATE)
        prefix = f"v{index}_offset_" if name == "offset" else f"v{index}_"
        print(f"lane: {prefix[:-1]} runs variant {index} ({candidates[index].describe()})", file=sys.stderr)
        folder = corner.folder / prefix[:-1]
        run_stimulus(dataclasses.replace(corner, folder=folder), clock, setting, plan,
                     offset_mv if name == "offset" else 0.0, prefix, name == "offset")


def main():
    clock = Clock()
    try:
        names = variant_names(os.environ.get("LANE_VARIANTS", ""))
        corner = ngspice.Corner.from_environment()
        if names:
            variant_runs(corner, clock, names)
        else:
            lane_bench(corner, clock, STIMULUS)
    except (SimulationError, ValueError, KeyError, training.TrainingError, JobError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
