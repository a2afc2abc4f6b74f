# ==============================================================================
# lane.py    transistor lane bench with PRBS check
# ==============================================================================

import dataclasses
import os
import sys
import time
from dataclasses import dataclass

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
RESUME_SKIP    = 2
OFFSET_MV      = 10.0

# vref is aimed 0.1 % under the 38 % duty cycle, so that the small difference in
# pad loading between the reference deck and the lane cannot lift the lane's
# printed figure over 38 %.
DUTY_AIM       = 0.379


def duty_aim(environment):
    """Received duty cycle that vref is set for, DUTY_AIM unless LANE_DUTY_AIM gives a fraction in (0, 0.5]."""
    text = environment.get("LANE_DUTY_AIM")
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


def model_parameters(corner, lane_plant, trained, errors):
    """The model's block characterisation at the logic's codes, with the rings' own errors."""
    return characterise.lane_parameters(corner, lane_plant, trained, errors)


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


def lane_deck(corner, codes, plan):
    deck = lane_head(corner, "microburst lane") + rails()
    deck += transmitter(plan.victim_pwl, plan.neighbour_pwl)
    deck += reference(codes.vref)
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


def run_lane(corner, codes, plan):
    ngspice.run(lane_deck(corner, codes, plan), corner.folder, "lane")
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


def agreement_pct(model_margin, transistor_margin):
    """|model - transistors| as a share of the transistors' margin, in %."""
    if transistor_margin == 0:
        raise ValueError("the transistor sampling margin is zero, so agreement has no scale")
    return 100 * abs(model_margin - transistor_margin) / abs(transistor_margin)


def model_margins(parameters, plan):
    """Model margins on the lane's stimulus with no comparator offset and with the offset at either bound."""
    found = {}
    for offset in (0.0, OFFSET_MV, -OFFSET_MV):
        run = model.simulate(parameters, plan.bits, plan.ui, offset_mv=offset, neighbours=plan.neighbour_bits,
                             hold=model.plan_hold(plan))
        try:
            found[offset] = margins(plan, run.clock_edges, run.data_edges).worst_ui
        except ValueError as missing:
            print(f"lane: model margin at {offset:+g} mV not printed: {missing}", file=sys.stderr)
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(corner, codes, plan, traces):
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
    values.update(diagnostics(plan, codes, time, level, received, half))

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


def diagnostics(plan, codes, time, level, received, half):
    """Codes, latch and sampling margins and the byte lane; a margin the lane gave no edges for is left out, with a note."""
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
        latch = []
        # Each polarity latch follows its ring's s2p and closes on the net that freezes the stages.
        for node, pulse in (("xlane.xringa.s2p", "xlane.xringa.rsti"), ("xlane.xringb.s2p", "xlane.xringb.rsti")):
            instants = inside(measure.crossings(time, level[pulse], half, "rising"), windows)
            latch.append(measure.latch_margin(time, level[node], instants, half)[0])
        found["latch_margin_ps"] = min(latch)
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
    except ValueError as missing:
        print(f"lane: sampling margin not printed: {missing}", file=sys.stderr)
    return found


def model_figures(parameters, plan, transistor_margin, vref):
    # The model runs on the lane's own reference, as part of the same stimulus.
    # Its own choice of vref for the duty cycle is printed beside it.
    modelled = model_margins(dataclasses.replace(parameters, vref=vref), plan)
    found = {"model_vref_mv": 1000 * parameters.vref}
    if 0.0 in modelled:
        found["model_margin_ui"] = modelled[0.0]
        if transistor_margin is None:
            print("lane: margin agreement not printed: the lane gave no sampling margin", file=sys.stderr)
        else:
            found["margin_agreement_pct"] = agreement_pct(modelled[0.0], transistor_margin)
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

def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def lane_bench(corner, plan, clock):
    # One ngspice run at a time: under signoff run the bench has one core.
    table = clock.step("ring table", rings.characterise, corner, BAND, RINGS[0][1])
    trim = clock.step("trim table", plant.trim_table, corner)
    aim = duty_aim(os.environ)
    if aim != DUTY_AIM:
        print(f"lane: vref set for {100 * aim:.1f} % received duty cycle", file=sys.stderr, flush=True)
    vref = clock.step("vref deck", find_vref, corner, plan)

    # Logic on the plant, then each ring on its own at the logic's codes
    lane_plant = lane_plant_of(trim, table)
    trained = clock.step("logic training", run_logic, lane_plant, corner.folder / "training")
    errors = clock.step("rings at the logic's codes", ring_errors, corner, trained)

    # Lane deck. Its figures are printed before the model's characterisation and runs, so that a
    # model failure leaves them in the log.
    codes = trained_codes(trained, vref)
    codes.error_a, codes.error_b = errors["a"], errors["b"]
    traces = clock.step("lane deck", run_lane, corner, codes, plan)
    values = figures(corner, codes, plan, traces)
    report(values)

    parameters = clock.step("model characterisation", model_parameters, corner, lane_plant, trained, errors)
    report(clock.step("model runs", model_figures, parameters, plan, values.get("sampling_margin_ui"), codes.vref))


def main():
    clock = Clock()
    plan = stimulus.lane_plan(BITRATE)
    try:
        lane_bench(ngspice.Corner.from_environment(), plan, clock)
    except (SimulationError, ValueError, training.TrainingError, JobError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
