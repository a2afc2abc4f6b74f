# ==============================================================================
# modebench.py    lane through half-speed and back on stored codes
# ==============================================================================

import dataclasses
import sys

import numpy as np

from . import characterise, lane, measure, model, ngspice, plant, rings, stimulus, training, wave
from .decks import (CODE_BITS, OPERATING_POINT, TRIM_BITS, code_lines, integration, quiet_stretches, rails,
                    reference, stepped_tran, tie, transmitter)
from .ngspice import SimulationError

BANDS          = (0, 1)
TARGET_HZ      = rings.TARGET_HZ
PRESETS        = dict(lane.RINGS)

# The band and code lines switch in the middle of a hold. The step cap holds
# for SWITCH_GUARD either side of the switch, so that the DAC gates settle on
# small steps before the rest of the hold runs on coarse ones.
SWITCH_GUARD   = 0.5e-9

# dd edges of a burst are looked for up to this long after its stream ends
DATA_REACH     = 2e-9


# ------------------------------------------------------------------------------
# Codes in both bands
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Setting:
    lane_plant: object
    trained: object
    errors: dict
    latch: tuple
    parameters: dict = dataclasses.field(default_factory=dict)


def ring_errors(corner, trained):
    """Each ring alone at the logic's code of each band, as the error from the band's target."""
    errors = {}
    for band in BANDS:
        errors[band] = {}
        for ring, preset in PRESETS.items():
            code = trained.codes[(ring, band)]
            hertz = rings.measure(corner, code, band, preset, tag=f"{ring}{band}_trained", expected_hz=TARGET_HZ[band])
            errors[band][ring] = hertz / TARGET_HZ[band] - 1
    return errors


def settle(corner, clock):
    tables = {band: clock.step(f"ring table, band {band}", rings.characterise, corner, band, PRESETS["a"])
              for band in BANDS}
    trim = clock.step("trim table", plant.trim_table, corner)
    lane_plant = plant.Plant(trim, {(ring, band): tables[band] for ring in PRESETS for band in BANDS})
    trained = clock.step("logic training", training.train, lane_plant, corner.folder / "training", BANDS)
    errors = clock.step("rings at the logic's codes", ring_errors, corner, trained)
    latch = clock.step("latch deck", characterise.latch_characterise, corner)
    return Setting(lane_plant, trained, errors, latch)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_sources(prefix, codes, plan):
    """Code lines of one ring that follow the band of each burst, switching in the holds."""
    lines = ""
    levels = [codes[burst.band] for burst in plan.bursts]
    for bit in range(CODE_BITS):
        values = [(code >> bit) & 1 for code in levels]
        if len(set(values)) == 1:
            lines += tie(f"{prefix}{bit}", values[0])
            continue
        edges = [switch for switch, before, after in zip(plan.switches, values, values[1:]) if before != after]
        lines += f"v{prefix}{bit} {prefix}{bit}s 0 {stimulus.level_pwl(edges, plan.stop, values[0])}\n"
        lines += f"r{prefix}{bit} {prefix}{bit}s {prefix}{bit} 1k\n"
    return lines


def quiet_windows(plan):
    windows, previous = [], None
    for burst, switch in zip(plan.bursts, [None] + plan.switches):
        ui, margin = burst.ui, lane.QUIET_MARGIN_UI * burst.ui
        if previous is None:
            windows.append((0.0, burst.release - margin))
        else:
            windows.append((previous.request + lane.HOLD_ENTRY_UI * previous.ui, switch - SWITCH_GUARD))
            windows.append((switch + SWITCH_GUARD, burst.release - lane.HOLD_EXIT_UI * ui))
        windows.append((burst.release + margin, burst.segments["pre"].t_start - margin))
        previous = burst
    for start, end in windows:
        if end <= start:
            raise ValueError(f"the stimulus leaves no quiet stretch between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return windows


def mode_deck(corner, setting, vref, plan):
    codes = setting.trained.codes
    deck = lane.lane_head(corner, "microburst lane through mode changes") + rails()
    deck += transmitter(plan.victim_pwl, plan.neighbour_pwl)
    deck += reference(vref)
    deck += f"vhold holds 0 {plan.hold_pwl}\nrhold holds hold 1k\n"
    deck += f"vband bands 0 {plan.band_pwl}\nrband bands band 1k\n"
    deck += tie("free", 0) + tie("cal", 0) + tie("den", 1)
    deck += code_lines("t", setting.trained.trim, TRIM_BITS)
    for ring in PRESETS:
        deck += code_sources(f"c{ring}", {band: codes[(ring, band)] for band in BANDS}, plan)
    deck += f"xlane {lane.lane_ports()} rx_lane\n"
    deck += "".join(f"cq{index} q{index} 0 2f\n" for index in range(8)) + "cbclk bclk 0 2f\ncfa fa 0 2f\ncfb fb 0 2f\n"
    deck += ".ic v(xlane.holdi)={vdd} v(xlane.gate)={vdd}\n"
    # Every node gets a 1 Tohm shunt, as in the lane deck, for the fdac loads at code 0.
    deck += ".option rshunt=1e12\n"
    deck += ".option klu\n" + integration() + stepped_tran(plan.stop)
    saves = " ".join(f"v({name})" for name in lane.PROBES) + " i(vrx)"
    deck += f".save {saves}\n.control\nset num_threads=1\n" + OPERATING_POINT + quiet_stretches(quiet_windows(plan))
    deck += "set wr_singlescale\nset wr_vecnames\n"
    deck += f"wrdata mode.txt {saves}\n.endc\n.end\n"
    return deck


def run_mode(corner, setting, vref, plan):
    ngspice.run(mode_deck(corner, setting, vref, plan), corner.folder, "mode")
    traces = wave.read(corner.folder / "mode.txt", lane.PROBES + ["i_vrx"])
    lane.check_quiet(traces, quiet_windows(plan), corner.vdd / 2)
    return traces


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def counted(burst, number):
    """PRBS bits of a burst that the rows count: every one in the first burst, from the third after a hold."""
    prbs = burst.segments["prbs"]
    skip = 0 if number == 0 else stimulus.RESUME_SKIP
    return np.arange(prbs.start + skip, prbs.end)


def burst_edges(burst, edges):
    """Edges of one burst, timed from the burst's own bit 0."""
    edges = np.asarray(edges, dtype=float)
    kept = edges[(edges > burst.origin) & (edges < burst.end + DATA_REACH)]
    return kept - burst.origin


def burst_timing(burst, number, clock_edges, data_edges):
    """Sampling margins and swallowed pulses of one burst, edges timed from its bit 0; None for one not read."""
    found = [None, None]
    try:
        bit0 = measure.data_latency(burst.bits, burst.ui, data_edges)
    except ValueError as missing:
        print(f"mode: burst {number} not aligned: {missing}", file=sys.stderr)
        return found
    try:
        found[0] = measure.sampling_margins(burst.bits, counted(burst, number), bit0, burst.ui, clock_edges,
                                            data_edges)
    except ValueError as missing:
        print(f"mode: sampling margin of burst {number} not printed: {missing}", file=sys.stderr)
    try:
        found[1] = measure.swallowed_pulses(burst.bits, burst.segments["pre"].start, burst.segments["post"].end,
                                            bit0, burst.ui, data_edges)
    except ValueError as missing:
        print(f"mode: swallowed pulses of burst {number} not printed: {missing}", file=sys.stderr)
    return found


def bit_figures(plan, received):
    """Errors and bits compared of each burst and in all, from the words at q0..q7."""
    sent, found = [], {}
    for burst in plan.bursts:
        sent.extend(burst.bits)
    offset, total_errors, total_bits = 0, 0, 0
    for number, burst in enumerate(plan.bursts):
        bits = counted(burst, number)
        errors, compared, _ = measure.compare_bits(sent, received, offset + int(bits[0]), bits.size, search=len(sent))
        found[f"b{number}_errors"], found[f"b{number}_bits"] = errors, compared
        total_errors += errors
        total_bits += compared
        offset += len(burst.bits)
    found["errors"], found["bits"] = total_errors, total_bits
    return found


def figures(corner, setting, plan, traces):
    half = corner.vdd / 2
    time = traces["bclk"][0]
    level = {name: trace[1] for name, trace in traces.items()}
    received = measure.sample_words(time, [level[f"q{index}"] for index in range(8)], level["bclk"], half)
    values = bit_figures(plan, received)
    values.update({f"code_{ring}_{band}": setting.trained.codes[(ring, band)] for band in BANDS for ring in PRESETS})
    values.update({f"ring_{ring}_{band}_error_pct": 100 * setting.errors[band][ring] for band in BANDS
                   for ring in PRESETS})
    values["trim_code"] = setting.trained.trim

    half_speed = [number for number, burst in enumerate(plan.bursts) if burst.band == 1]
    prbs = plan.bursts[half_speed[0]].segments["prbs"]
    values["energy_half_pj_per_bit"] = measure.energy_per_bit(time, level["i_vrx"], corner.vdd, prbs.t_start,
                                                              prbs.t_stop, 1 / plan.bursts[half_speed[0]].ui)
    windows = [(burst.segments["pre"].t_start, burst.segments["post"].t_stop) for burst in plan.bursts]
    try:
        values.update(lane.latch_figures(time, level, windows, half, setting.latch))
    except ValueError as missing:
        print(f"mode: latch margin not printed: {missing}", file=sys.stderr)

    clock = measure.crossings(time, level["xlane.ck"], half)
    data = measure.crossings(time, level["xlane.dd"], half)
    timing = {}
    for number, burst in enumerate(plan.bursts):
        margins, swallowed = burst_timing(burst, number, burst_edges(burst, clock), burst_edges(burst, data))
        timing[number] = (margins, swallowed)
        if margins is not None:
            values[f"b{number}_margin_ui"] = margins.worst_ui
            values[f"b{number}_centre_offset_ps"] = margins.centre_offset_ps
        if swallowed is not None:
            values[f"b{number}_swallowed"] = swallowed
    return values, timing


def model_figures(setting, vref, plan, timing):
    """The model on each burst with its band's parameters, and its swallowed pulses against the lane's.

    timing holds the lane's (margins, swallowed) of each burst, None where it was not read.
    """
    values, gap = {}, 0
    for number, burst in enumerate(plan.bursts):
        parameters = dataclasses.replace(setting.parameters[burst.band], vref=vref)
        run = model.simulate(parameters, burst.bits, burst.ui, neighbours=burst.neighbour_bits,
                             hold=[(0.0, burst.release - burst.origin)])
        margins, swallowed = burst_timing(burst, number, run.clock_edges, run.data_edges)
        lane_margins, lane_swallowed = timing.get(number, (None, None))
        if margins is not None:
            values[f"b{number}_model_margin_ui"] = margins.worst_ui
            if lane_margins is not None:
                values[f"b{number}_margin_agreement_pct"] = lane.agreement_pct(margins.worst_ui,
                                                                                lane_margins.worst_ui)
        if swallowed is None or lane_swallowed is None:
            raise ValueError(f"burst {number} has no count of swallowed pulses on the model or on transistors")
        values[f"b{number}_model_swallowed"] = swallowed
        gap += abs(swallowed - lane_swallowed)
    values["swallowed_gap"] = gap
    return values


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def characterise_bands(corner, setting):
    interp = characterise.interp_characterise(corner)
    for band in BANDS:
        folder = dataclasses.replace(corner, folder=corner.folder / f"band{band}")
        setting.parameters[band] = characterise.lane_parameters(folder, setting.lane_plant, setting.trained,
                                                                setting.errors[band], band=band, latch=setting.latch,
                                                                interp=interp)


def mode_bench(corner, clock):
    setting = settle(corner, clock)
    plan = stimulus.mode_plan()
    vref = clock.step("vref deck", lane.find_vref, corner, first_burst_plan(plan))
    lane.report({"vref_mv": 1000 * vref})
    traces = clock.step("mode deck", run_mode, corner, setting, vref, plan)
    values, timing = figures(corner, setting, plan, traces)
    lane.report(values)
    clock.step("model characterisation", characterise_bands, corner, setting)
    lane.report(clock.step("model runs", model_figures, setting, vref, plan, timing))


def first_burst_plan(plan):
    """The first burst as find_vref reads a lane plan: its postamble and the timeline's sources."""
    burst = plan.bursts[0]
    return dataclasses.make_dataclass("VrefPlan", ["segments", "victim_pwl", "neighbour_pwl"])(
        {"post1": burst.segments["post"]}, plan.victim_pwl, plan.neighbour_pwl)


def main():
    clock = lane.Clock()
    try:
        corner = ngspice.Corner.from_environment()
        mode_bench(corner, clock)
    except (SimulationError, ValueError, KeyError, training.TrainingError, lane.JobError) as failure:
        print(f"mode bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
