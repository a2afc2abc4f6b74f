# ==============================================================================
# longrun.py    long-run bench: restarts after 128 UI of drift
# ==============================================================================

import sys
import time

import numpy as np

from . import apart, characterise, measure, ngspice, rings, wave
from .ngspice import SimulationError

BAND       = 0
UI         = characterise.UI
TARGET_HZ  = characterise.TARGET_HZ[BAND]
RUN_BITS   = 64
PRESETS    = {"a": 0, "b": 1}

# The trim leaves each ring within 0.15 % of its target. Ring A is set at least
# that far fast and ring B as far slow, so that the long runs close in on each
# side of the latch instant, once on each bit parity.
DRIFT      = 0.0015
CODE_TRIES = 6
SLOPE_SPAN = 8

# The rings are in phase after the 1-0 preamble from its third bit, so restarts
# are judged from there on.
PREAMBLE   = 8
JUDGED     = characterise.PATH_LEAD + 3

PROBES = ["d", "xringa.rsti", "xringb.rsti", "xringa.s2p", "xringb.s2p", "cka", "ckab", "ckb", "ckbb", "ck"]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
# 64 ones after 64 zeros and 64 zeros after 64 ones. Each ring restarts twice
# after a long run, 128 and 129 UI after its last restart. The odd run moves the
# restart to the other bit parity, where s2p crosses the other way and the
# latch's margins differ by about 16 ps.

def long_plan(ui=UI):
    lead = characterise.PATH_LEAD
    bits = [0] * lead + [1, 0] * (PREAMBLE // 2)
    bits += [1] * RUN_BITS + [0] * RUN_BITS + [1] * (RUN_BITS + 1) + [0] * RUN_BITS + [1] * RUN_BITS
    bits += [0, 1] * 4 + [0] * 2
    release = (lead - 2 + 0.37) * ui
    return bits, release


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def off_code(table, drift, fast):
    """Nearest code of the table that runs at least drift off the target, fast or slow."""
    if not 0 < drift < 0.5:
        raise ValueError(f"the drift must lie between 0 and 50 %, got {drift}")
    hertz = np.array([table.hz(code) for code in range(rings.TOP_CODE + 1)])
    error = hertz / TARGET_HZ - 1
    wanted = np.flatnonzero(error >= drift) if fast else np.flatnonzero(error <= -drift)
    if wanted.size == 0:
        raise SimulationError(f"no code of the table runs {100 * drift:g} % {'fast' if fast else 'slow'}")
    # A code rises as the ring slows, so the nearest fast code is the highest one.
    return int(wanted[-1] if fast else wanted[0])


def set_off(corner, table, ring, fast):
    """Code and measured error of one ring set DRIFT off, moved on from the table's code if short."""
    code = off_code(table, DRIFT, fast)
    for _ in range(CODE_TRIES):
        hertz = rings.measure(corner, code, BAND, PRESETS[ring], tag=f"{ring}_long", expected_hz=TARGET_HZ)
        error = hertz / TARGET_HZ - 1
        if (error >= DRIFT) if fast else (error <= -DRIFT):
            return code, error
        code = next_code(table, code, error, fast)
    raise SimulationError(f"ring {ring.upper()} is not {100 * DRIFT:g} % {'fast' if fast else 'slow'} within "
                          f"{CODE_TRIES} codes of the table's")


def next_code(table, code, error, fast):
    """Code that the table's slope about code puts DRIFT off from a measured error, at least one code on.

    The table can lie tens of codes off the lone ring at ss, where single steps
    ran out of tries, so the step is sized on the measured shortfall.
    """
    low, high = max(code - SLOPE_SPAN, 0), min(code + SLOPE_SPAN, rings.TOP_CODE)
    slope = (table.hz(high) - table.hz(low)) / (high - low) / TARGET_HZ
    wanted = DRIFT if fast else -DRIFT
    step = int(np.ceil(abs((wanted - error) / slope))) if slope < 0 else 1
    step = max(step, 1)
    code = code - step if fast else code + step
    if not 0 <= code <= rings.TOP_CODE:
        raise SimulationError(f"no code of the ring runs {100 * DRIFT:g} % {'fast' if fast else 'slow'}")
    return code


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def restarts(traces, vdd, ring, after):
    """Freeze (rsti rising) and release (rsti falling) of each restart of a ring from after on."""
    time, level = traces[f"xring{ring}.rsti"]
    freezes = measure.crossings(time, level, vdd / 2, "rising")
    releases = measure.crossings(time, level, vdd / 2, "falling")
    pairs = []
    for freeze in freezes[freezes > after]:
        later = releases[releases > freeze]
        if later.size == 0:
            raise SimulationError(f"ring {ring.upper()}'s restart frozen at {freeze * 1e12:.1f} ps is never released")
        pairs.append((float(freeze), float(later[0])))
    return pairs


def ring_crossings(traces, ring):
    clock = "cka" if ring == "a" else "ckb"
    time, level = traces[clock]
    return measure.crossings(time, level - traces[f"{clock}b"][1], 0.0, "rising"), \
        measure.crossings(time, level - traces[f"{clock}b"][1], 0.0, "falling")


def out_of_phase(own, other, release, ui=UI):
    """Whether a ring's first edge after its release lies nearer an edge of the other kind on the other ring.

    own and other are (rising, falling) crossing arrays of the two rings' differential clocks.
    """
    candidates = [(edge, kind) for kind, edges in enumerate(own) for edge in edges[edges > release][:1]]
    if not candidates:
        raise SimulationError(f"a ring made no edge after its release at {release * 1e12:.1f} ps")
    first, kind = min(candidates)
    same = measure._nearest([first], other[kind])[0] if other[kind].size else np.inf
    opposite = measure._nearest([first], other[1 - kind])[0] if other[1 - kind].size else np.inf
    if not min(same, opposite) < ui:
        raise SimulationError(f"the other ring made no edge within a UI of {first * 1e12:.1f} ps")
    return bool(opposite < same)


def long_figures(traces, vdd, plan, follow_ps, hold_ps, ui=UI):
    """Restarts out of phase, ck edges lost and the worst latch margins of one long-run deck."""
    bits, release = plan
    time = traces["d"][0]
    judged = JUDGED * ui
    clocks = {ring: ring_crossings(traces, ring) for ring in ("a", "b")}
    values = {"restarts": 0, "out_of_phase": 0}
    before, after, longest = [], [], {}
    for ring, other in (("a", "b"), ("b", "a")):
        pairs = restarts(traces, vdd, ring, judged)
        if len(pairs) < 2:
            raise SimulationError(f"ring {ring.upper()} restarted {len(pairs)} times in the long-run deck")
        freezes = np.array([freeze for freeze, _ in pairs])
        gaps = np.diff(freezes) / ui
        longest[ring] = float(np.max(gaps))
        long_restarts = int(np.sum(gaps > 2 * RUN_BITS - 1))
        if long_restarts < 2:
            raise SimulationError(f"ring {ring.upper()} restarted {long_restarts} times after a long run, not twice")
        for freeze, cleared in pairs:
            values["restarts"] += 1
            values["out_of_phase"] += int(out_of_phase(clocks[ring], clocks[other], cleared, ui))
        sides = measure.latch_sides(time, traces[f"xring{ring}.s2p"][1], freezes, vdd / 2, (follow_ps - hold_ps) / 2)
        before.append(sides[0])
        after.append(sides[1])

    # Clock edges come one a UI, so a gap of n UI lost n - 1 edges. The ends of
    # the window count as edges, so a stuck ck loses every edge.
    end = len(bits) * ui
    if time[-1] < end:
        raise SimulationError(f"the long-run deck stopped at {time[-1] * 1e9:.3f} ns, before its last bit")
    edges = measure.crossings(time, traces["ck"][1], vdd / 2)
    edges = edges[(edges > judged) & (edges < end)]
    gaps = np.diff(np.concatenate(([judged], edges, [end]))) / ui
    values["ck_edges_lost"] = int(np.sum(np.maximum(np.rint(gaps) - 1, 0)))
    values["ck_edges_extra"] = int(np.sum(gaps[1:-1] < 0.5))
    values["ck_edges"] = int(edges.size)
    values["latch_before_ps"] = float(np.min(np.concatenate(before))) - follow_ps
    values["latch_after_ps"] = float(np.min(np.concatenate(after))) - hold_ps
    values["longest_a_ui"] = longest["a"]
    values["longest_b_ui"] = longest["b"]
    return values


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def forward(traces):
    """The traces without the rows whose time does not advance, which ngspice repeats at some breakpoints."""
    time = next(iter(traces.values()))[0]
    if any(trace[0].shape != time.shape or not np.array_equal(trace[0], time) for trace in traces.values()):
        raise SimulationError("the traces do not share one time axis")
    if np.any(np.diff(time) < 0):
        raise SimulationError("the time axis runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name: (trace[0][keep], trace[1][keep]) for name, trace in traces.items()}


def long_run(corner, codes, name):
    folder = corner.folder / name
    plan = long_plan()
    deck = characterise.path_deck(corner, codes, UI, BAND, plan=plan, probes=PROBES, trace="long.txt", data_path=False)
    ngspice.run(deck, folder, "long")
    return forward(wave.read(folder / "long.txt", PROBES)), plan


def run(corner):
    began = time.monotonic()
    follow, hold = characterise.latch_characterise(corner)
    values = {"latch_follow_ps": follow, "latch_hold_ps": hold}

    table = apart.ring_table(corner)
    code_a, error_a = set_off(corner, table, "a", True)
    code_b, error_b = set_off(corner, table, "b", False)
    values.update({"ring_a_code": code_a, "ring_a_error_pct": 100 * error_a,
                   "ring_b_code": code_b, "ring_b_error_pct": 100 * error_b})

    traces, plan = long_run(corner, {"a": code_a, "b": code_b}, "long")
    values.update(long_figures(traces, corner.vdd, plan, follow, hold))
    values["bench_minutes"] = (time.monotonic() - began) / 60
    return values


def main():
    return ngspice.bench_main("long-run bench", run, ())


if __name__ == "__main__":
    sys.exit(main())
