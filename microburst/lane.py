# ==============================================================================
# lane.py    transistor lane bench with PRBS check
# ==============================================================================

import sys
from dataclasses import dataclass

import numpy as np

from . import measure, ngspice, plant, stimulus, wave
from .decks import CODE_BITS, TRIM_BITS, code_lines, deck_head, rails, reference, tie, transmitter
from .ngspice import SimulationError

BITRATE = 8e9
UI = 1 / BITRATE
DUTY_TARGET = 0.38
RING_TARGET_HZ = 4e9
STEP = "3p"


# ------------------------------------------------------------------------------
# Trim code
# ------------------------------------------------------------------------------

def find_trim(corner):
    return plant.flip_code(plant.trim_table(corner))


# ------------------------------------------------------------------------------
# Ring codes
# ------------------------------------------------------------------------------

def ring_frequency(corner, code, preset, band=0, tag=""):
    folder = corner.folder / "ring"
    deck = deck_head(corner, f"ring at code {code}") + rails()
    deck += "vrst rsts 0 PWL(0 {vdd} 100p {vdd} 120p 0)\nrrst rsts rst 1k\n"
    deck += tie("hold", 0) + tie("band", band) + code_lines("c", code, CODE_BITS)
    deck += "xring rst hold vset c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band ck ckb vddrx 0 gro\n"
    deck += tie("vset", preset)
    deck += "xload ck ckb lp ln vddrx 0 shaper\nclp lp 0 2f\ncln ln 0 2f\n"
    # The window holds three periods of the slowest ring, 1 GHz at ss with every load in.
    deck += f".tran 0.5p 4.5n 0 {STEP}\n"
    deck += ".meas tran first when v(ck)='vdd/2' rise=2\n.meas tran last when v(ck)='vdd/2' rise=5\n.end\n"
    text = ngspice.run(deck, folder, f"ring{tag}_{code}_{band}")
    times = ngspice.measures(text, ["first", "last"])
    return 3 / (times["last"] - times["first"])


def find_ring_code(corner, preset, target=RING_TARGET_HZ, band=0):
    """Coarse field by bisection at mid fine code, then the fine field by interpolation in period."""
    fine_bits = 7
    fine_top = (1 << fine_bits) - 1
    measured = {}

    def frequency(code):
        if code not in measured:
            measured[code] = ring_frequency(corner, code, preset, band, f"p{preset}")
        return measured[code]

    low, high = 0, (1 << (CODE_BITS - fine_bits)) - 1
    while low < high:
        middle = (low + high + 1) // 2
        if frequency((middle << fine_bits) | (fine_top // 2)) >= target:
            low = middle
        else:
            high = middle - 1
    coarse = low << fine_bits

    # Period grows about linearly with the switched load
    fastest, slowest = frequency(coarse), frequency(coarse | fine_top)
    share = (1 / target - 1 / fastest) / (1 / slowest - 1 / fastest)
    fine = min(max(round(share * fine_top), 0), fine_top)
    step = 1 if frequency(coarse | fine) > target else -1
    neighbour = min(max(fine + step, 0), fine_top)
    frequency(coarse | neighbour)
    best = min(measured, key=lambda code: abs(measured[code] / target - 1))
    return best, measured[best] / target - 1


# ------------------------------------------------------------------------------
# Reference for the received duty cycle
# ------------------------------------------------------------------------------

def find_vref(corner):
    """vref at which the pad spends 38 % of each period of a 1010 pattern above it."""
    folder = corner.folder / "vref"
    bits = [0] * 8 + [1, 0] * 40
    victim = stimulus.pwl(bits, UI)
    quiet = stimulus.pwl([0] * len(bits), UI)
    deck = deck_head(corner, "received duty cycle") + rails() + transmitter(victim, (quiet, quiet))
    deck += "xterm b1 vhigh 0 term\nxbias ven nbias vddrx 0 bias\n" + tie("ven", 1) + tie("vcal", 0)
    deck += "vrefs vref 0 '0.5*vdd'\nxcomp b1 vref vcal tp tn nbias out vddrx 0 comp\n"
    deck += "xtrim vlow vlow vlow vlow vlow vhigh nbias tp tn vddrx 0 trimdac\ncout out 0 2f\n"
    stop = len(bits) * UI
    deck += f".tran 0.5p {stop:.4e} 0 1p\n.control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n"
    deck += "wrdata pad.txt v(b1)\n.endc\n.end\n"
    ngspice.run(deck, folder, "vref")
    traces = wave.read(folder / "pad.txt", ["pad"])
    time, pad = traces["pad"]
    start = (8 + 40) * UI
    return measure.level_for_duty(time, pad, DUTY_TARGET, start, stop - 2 * UI)


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

PROBES = ["b1", "cmp", "bclk"] + [f"q{index}" for index in range(8)] + [
    "xlane.ck", "xlane.dd", "xlane.cka", "xlane.ckb", "xlane.holdi", "xlane.gate",
    "xlane.xringa.rsti", "xlane.xringb.rsti", "xlane.xringa.s3n", "xlane.xringb.s3n"]


@dataclass
class Codes:
    trim: int
    ring_a: int
    ring_b: int
    error_a: float
    error_b: float
    vref: float


def lane_deck(corner, codes, plan):
    deck = deck_head(corner, "microburst lane") + rails()
    deck += transmitter(plan.victim_pwl, plan.neighbour_pwl)
    deck += reference(codes.vref)
    deck += f"vhold holds 0 {plan.hold_pwl}\nrhold holds hold 1k\n"
    deck += tie("free", 0) + tie("cal", 0) + tie("den", 1) + tie("band", 0)
    deck += code_lines("t", codes.trim, TRIM_BITS) + code_lines("ca", codes.ring_a, CODE_BITS) + code_lines("cb", codes.ring_b, CODE_BITS)
    ports = " ".join(["b1 vref hold free cal den band"] + [f"t{bit}" for bit in range(TRIM_BITS)]
                     + [f"ca{bit}" for bit in range(CODE_BITS)] + [f"cb{bit}" for bit in range(CODE_BITS)]
                     + ["cmp"] + [f"q{index}" for index in range(8)] + ["bclk vddrx 0"])
    deck += f"xlane {ports} rx_lane\n"
    deck += "".join(f"cq{index} q{index} 0 2f\n" for index in range(8)) + "cbclk bclk 0 2f\n"
    deck += ".ic v(xlane.holdi)={vdd} v(xlane.gate)={vdd}\n"
    # At ss, with the rings at code 0, the operating point is singular at internal nodes of the fdac
    # loads unless every node has a shunt. 1 Tohm leaks under 1 pA a node.
    deck += ".option rshunt=1e12\n"
    deck += f".tran 0.5p {plan.stop:.4e} 0 {STEP}\n"
    saves = " ".join(f"v({name})" for name in PROBES) + " i(vrx)"
    deck += f".save {saves}\n.control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n"
    deck += f"wrdata lane.txt {saves}\n.endc\n.end\n"
    return deck


def run_lane(corner):
    trim = find_trim(corner)
    # Both rings are the same circuit with no mismatch in this deck, so ring B takes ring A's code.
    ring, error = find_ring_code(corner, preset=0)
    codes = Codes(trim, ring, ring, error, error, find_vref(corner))
    plan = stimulus.lane_plan(BITRATE)
    ngspice.run(lane_deck(corner, codes, plan), corner.folder, "lane")
    names = PROBES + ["i_vrx"]
    traces = wave.read(corner.folder / "lane.txt", names)
    return codes, plan, traces


def burst_windows(plan):
    segments = plan.segments
    return [(segments["pre1"].t_start, segments["post1"].t_stop), (segments["pre2"].t_start, segments["post2"].t_stop)]


def inside(instants, windows):
    instants = np.asarray(instants)
    keep = np.zeros(instants.shape, dtype=bool)
    for start, stop in windows:
        keep |= (instants > start) & (instants < stop)
    return instants[keep]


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
    return values


def diagnostics(plan, codes, time, level, received, half):
    """Latch and sampling margins and the byte lane; each is left out, with a note, where the lane gave no edges for it."""
    segments = plan.segments
    windows = burst_windows(plan)
    second = segments["prbs2"]
    found = {"vref_mv": 1000 * codes.vref, "trim_code": codes.trim, "ring_a_code": codes.ring_a,
             "ring_b_code": codes.ring_b, "ring_a_error_pct": 100 * codes.error_a, "ring_b_error_pct": 100 * codes.error_b}
    try:
        found["byte_lane"] = measure.byte_lane(plan.bits, received, segments["pre2"].start, second.start, second.count,
                                               search=len(plan.bits))
    except ValueError as missing:
        print(f"lane: byte lane not printed: {missing}", file=sys.stderr)
    try:
        margins = []
        # Each polarity latch follows its ring's s3n and closes on the net that freezes the stages.
        for node, pulse in (("xlane.xringa.s3n", "xlane.xringa.rsti"), ("xlane.xringb.s3n", "xlane.xringb.rsti")):
            instants = inside(measure.crossings(time, level[pulse], half, "rising"), windows)
            margins.append(measure.latch_margin(time, level[node], instants, half)[0])
        found["latch_margin_ps"] = min(margins)
        clock_edges = inside(measure.crossings(time, level["xlane.ck"], half), windows)
        data_edges = inside(measure.crossings(time, level["xlane.dd"], half), windows)
        found["sampling_margin_ui"] = measure.sampling_margin(clock_edges, data_edges, UI)[1]
    except ValueError as missing:
        print(f"lane: margins not printed: {missing}", file=sys.stderr)
    return found


def main():
    corner = ngspice.Corner.from_environment()
    try:
        codes, plan, traces = run_lane(corner)
        values = figures(corner, codes, plan, traces)
    except (SimulationError, ValueError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
