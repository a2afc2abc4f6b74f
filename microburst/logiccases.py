# ==============================================================================
# logiccases.py    cocotb cases of the logic bench
# ==============================================================================

import json
import os

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from . import logicbench as bench
from .clockpath import ClockPath
from .logicdrive import (CAL_FAIL, CODE_ADDRESS, CONTROL, ERRORS, BITS_HIGH, BITS_LOW, HOLD, MODE, PRBS_EN, READY,
                         REFERENCE_NS, SLIPS, STATUS, TIMEOUT, TRIM, TRIM_FAIL, Bus, now_s, start, start_lane,
                         wait_settled)
from .prbs import prbs7

SETTLE_LIMIT   = 300_000
TRIM_AIM       = 0.0015      # ring error after trim, of the target
TRIM_SLACK     = 0.0010      # allowed beyond the best code of the table
STORED_CYCLES  = 100         # a mode change on stored codes must be ready within this
OUTPUTS        = ("hold_o", "free_o", "cal_o", "den_o", "band_o", "t_o", "ca_o", "cb_o",
                  "rdata_o", "word_o", "word_valid_o")
OVERFLOW       = 1 << 11


# ------------------------------------------------------------------------------
# Records and checks
# ------------------------------------------------------------------------------

class Case:
    def __init__(self, name):
        self.name = name
        self.misses = []
        self.notes = []
        self.figures = {}

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
        return condition

    def note(self, message):
        self.notes.append(message)

    def write(self):
        record = {"case": self.name, "passed": not self.misses,
                  "detail": "; ".join(self.misses or self.notes), "figures": self.figures}
        with open(os.environ["MICROBURST_CASES"], "a") as stream:
            stream.write(json.dumps(record) + "\n")


def frequency_error(plant, ring, code, band):
    return plant.ring_hz(ring, code, band) / bench.TARGET_HZ[band] - 1


def check_codes(case, plant, codes, band):
    for ring in ("a", "b"):
        code = codes[(ring, band)]
        error = frequency_error(plant, ring, code, band)
        best = abs(frequency_error(plant, ring, bench.best_code(plant.rings[(ring, band)], band), band))
        case.figures[f"error_{ring}{band}_pct"] = 100 * error
        case.check(abs(error) <= TRIM_AIM, f"ring {ring} band {band} code {code} is {100 * error:+.3f} % off")
        case.check(abs(error) <= best + TRIM_SLACK,
                   f"ring {ring} band {band} code {code} is {100 * error:+.3f} % off, the best code {100 * best:.3f} %")


def level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


async def settle(dut, case):
    try:
        return await wait_settled(dut, SETTLE_LIMIT)
    except TimeoutError as error:
        case.check(False, str(error))
        return None


async def sample(dut):
    await RisingEdge(dut.clk_i)
    await ReadOnly()


async def lane_outputs_idle(dut, case):
    await sample(dut)
    case.check(level(dut.hold_o) == 1 and level(dut.free_o) == 0 and level(dut.cal_o) == 0,
               f"lane left with hold {dut.hold_o.value}, free {dut.free_o.value}, cal {dut.cal_o.value}")


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

@cocotb.test()
async def reset_unknowns(dut):
    """No output of the top is unknown after reset, nor over the first 200 cycles."""
    case = Case("reset")
    unknown = set()
    await start(dut)
    for _ in range(20):
        await ClockCycles(dut.clk_i, 10)
        await ReadOnly()
        unknown |= {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}
    case.figures["unknown_outputs"] = len(unknown)
    case.check(not unknown, f"unknown after reset: {', '.join(sorted(unknown))}")
    case.note(f"{len(OUTPUTS)} outputs known over 200 cycles after reset")
    case.write()


# ------------------------------------------------------------------------------
# Bring-up
# ------------------------------------------------------------------------------

@cocotb.test()
async def bring_up(dut):
    case = Case("bring_up")
    plant = bench.plant(10.0, bench.nominal_rings())
    bus = Bus(dut)
    await start(dut)
    start_lane(dut, plant)
    cycles = await settle(dut, case)
    if cycles is not None:
        status = await bus.read(STATUS)
        if not case.check(status & READY and not status & (CAL_FAIL | TRIM_FAIL | TIMEOUT), f"status {status:#06x}"):
            case.write()
            return
        trim = await bus.read(TRIM)
        expected = bench.expected_trim(plant.trim_high)
        case.check(trim == expected, f"trim {trim}, the first code past the flip is {expected}")
        codes = {key: await bus.read(address) for key, address in CODE_ADDRESS.items()}
        check_codes(case, plant, codes, 0)
        await sample(dut)
        case.check(level(dut.ca_o) == codes[("a", 0)] and level(dut.cb_o) == codes[("b", 0)],
                   "ca and cb do not carry the stored band 0 codes")
        case.check(level(dut.t_o) == trim, "t does not carry the stored trim")
        await lane_outputs_idle(dut, case)
        case.figures["training_us"] = cycles * REFERENCE_NS * 1e-3
        case.note(f"ready after {cycles} cycles, trim {trim}, codes {codes[('a', 0)]} and {codes[('b', 0)]}")
    case.write()


# ------------------------------------------------------------------------------
# Calibration that cannot succeed
# ------------------------------------------------------------------------------

async def calibration_fails(dut, name, offset_mv):
    case = Case(name)
    plant = bench.plant(offset_mv, bench.nominal_rings())
    case.check(bench.expected_trim(plant.trim_high) is None, "the plant's comparator flips, so the case is mis-built")
    bus = Bus(dut)
    await start(dut)
    start_lane(dut, plant)
    freed = []
    cocotb.start_soon(watch_rise(dut.free_o, freed))
    cycles = await settle(dut, case)
    if cycles is not None:
        status = await bus.read(STATUS)
        case.check(status & CAL_FAIL, f"cal_fail not set (status {status:#06x})")
        case.check(not status & (READY | TRIM_FAIL | TIMEOUT), f"status {status:#06x} besides cal_fail")
        case.check(not freed, "ring trim ran after a failed calibration")
        await lane_outputs_idle(dut, case)
        case.note(f"cal_fail after {cycles} cycles")
    case.write()


async def watch_rise(signal, seen):
    while True:
        await RisingEdge(signal)
        seen.append(now_s())


@cocotb.test()
async def cal_fail_low(dut):
    """Offset beyond the trim range below: the output stays high at every code."""
    await calibration_fails(dut, "cal_fail_low", -150.0)


@cocotb.test()
async def cal_fail_high(dut):
    """Offset beyond the trim range above: the output stays low at every code."""
    await calibration_fails(dut, "cal_fail_high", 150.0)


# ------------------------------------------------------------------------------
# Ring trim out of range
# ------------------------------------------------------------------------------

async def trim_fails(dut, name, fastest_hz, ratio, nearest):
    case = Case(name)
    rings = {(ring, band): (fastest_hz / (1 + band), ratio) for ring in ("a", "b") for band in (0, 1)}
    plant = bench.plant(10.0, rings)
    table = plant.rings[("a", 0)]
    case.check(not table.hz(bench.CODES - 1) < bench.TARGET_HZ[0] < table.hz(0), "4 GHz is in range, the case is mis-built")
    bus = Bus(dut)
    await start(dut)
    start_lane(dut, plant)
    cycles = await settle(dut, case)
    if cycles is not None:
        status = await bus.read(STATUS)
        case.check(status & TRIM_FAIL, f"trim_fail not set (status {status:#06x})")
        case.check(not status & (READY | CAL_FAIL | TIMEOUT), f"status {status:#06x} besides trim_fail")

        # Band 0 keeps the nearest reachable code, band 1 was never trained
        codes = await bus.codes()
        for ring in ("a", "b"):
            case.check(codes[(ring, 0)] == nearest,
                       f"ring {ring} band 0 left on code {codes[(ring, 0)]}, the nearest reachable is {nearest}")
            case.check(codes[(ring, 1)] == 0x440, f"ring {ring} band 1 code changed to {codes[(ring, 1)]}")
        await sample(dut)
        case.check(level(dut.ca_o) == codes[("a", 0)] and level(dut.cb_o) == codes[("b", 0)],
                   "ca and cb do not carry the band 0 codes left by the trim")

        await lane_outputs_idle(dut, case)
        case.note(f"trim_fail after {cycles} cycles, codes {codes[('a', 0)]} and {codes[('b', 0)]}")
    case.write()


@cocotb.test()
async def trim_fail_slow(dut):
    """Every code below 4 GHz."""
    await trim_fails(dut, "trim_fail_slow", 3.6e9, 2.4, 0)


@cocotb.test()
async def trim_fail_fast(dut):
    """Every code above 4 GHz; the mid code runs at 6.3 GHz."""
    await trim_fails(dut, "trim_fail_fast", 10.0e9, 2.1, bench.CODES - 1)


# ------------------------------------------------------------------------------
# A mid code 10 % fast (design review R3)
# ------------------------------------------------------------------------------

@cocotb.test()
async def fast_mid_code(dut):
    case = Case("fast_mid_code")
    middle = bench.load_units(0x440) / bench.FULL_LOAD
    ratio = 2.4
    rings = {("a", 0): (4.40e9 * (1 + (ratio - 1) * middle), ratio), ("b", 0): (4.44e9 * (1 + (ratio - 1) * middle), ratio)}
    rings.update({("a", 1): (3.0e9, 2.2), ("b", 1): (3.0e9, 2.2)})
    plant = bench.plant(-20.0, rings)
    case.check(abs(plant.ring_hz("a", 0x440, 0) / 4.4e9 - 1) < 1e-9, "the mid code does not run 10 % fast")
    bus = Bus(dut)
    await start(dut)
    start_lane(dut, plant)
    cycles = await settle(dut, case)
    if cycles is not None:
        status = await bus.read(STATUS)
        if case.check(status & READY, f"not ready (status {status:#06x})"):
            codes = {key: await bus.read(address) for key, address in CODE_ADDRESS.items()}
            check_codes(case, plant, codes, 0)
            case.check(await bus.read(TRIM) == bench.expected_trim(plant.trim_high), "trim is not the first code past the flip")
            case.note(f"codes {codes[('a', 0)]} and {codes[('b', 0)]} from a mid code at 4.40 and 4.44 GHz")
    case.write()


# ------------------------------------------------------------------------------
# Idle and mode changes keep the codes
# ------------------------------------------------------------------------------

async def mode_change(dut, bus, control, case):
    await bus.write(CONTROL, control)
    await ClockCycles(dut.clk_i, 4)
    return await settle(dut, case)


@cocotb.test()
async def mode_retention(dut):
    case = Case("mode_retention")
    plant = bench.plant(10.0, bench.nominal_rings())
    bus = Bus(dut)
    await start(dut)
    model = ClockPath(dut)
    model.start()
    start_lane(dut, plant)
    words = []
    cocotb.start_soon(collect_words(dut, words))
    freed = []
    cocotb.start_soon(watch_rise(dut.free_o, freed))
    if await settle(dut, case) is None or not case.check(await bus.read(STATUS) & READY, "not ready after training"):
        case.write()
        return
    first = {key: await bus.read(address) for key, address in CODE_ADDRESS.items()}
    trim = await bus.read(TRIM)
    case.check(first[("a", 1)] == first[("b", 1)] == 0x440, "band 1 codes changed before band 1 was entered")

    # Idle, then a mode request while the lane receives, which must wait for hold
    await bus.write(CONTROL, 0)
    await ClockCycles(dut.clk_i, 50)
    await bus.write(CONTROL, MODE)
    await ClockCycles(dut.clk_i, 200)
    await ReadOnly()
    case.check(level(dut.band_o) == 0 and level(dut.hold_o) == 0, "the mode changed while hold was low")

    # First entry into band 1 trains it
    trainings = len(freed)
    if await mode_change(dut, bus, HOLD | MODE, case) is None:
        case.write()
        return
    case.check(len(freed) == trainings + 1, "band 1 was not trained on first entry")
    second = {key: await bus.read(address) for key, address in CODE_ADDRESS.items()}
    check_codes(case, plant, second, 1)
    case.check(all(second[(ring, 0)] == first[(ring, 0)] for ring in "ab"), "band 0 codes changed in band 1 training")

    # A burst at 4 Gb/s, where bclk runs at 500 MHz
    run = await send(dut, bus, model, preamble_burst(prbs7(64)), 1 / (2 * bench.TARGET_HZ[1]), 370, mode=1)
    await ClockCycles(dut.clk_i, 20)
    if case.check(run is not None, "; ".join(model.violations) or "the half-rate burst found the lane in hold"):
        case.check(bool(run.words()) and words == run.words(), "the words of the half-rate burst came out wrong")
    case.check(not model.violations, "; ".join(model.violations))

    # Back and forth on stored codes
    for band in (0, 1, 0):
        trainings = len(freed)
        cycles = await mode_change(dut, bus, HOLD | (MODE if band else 0), case)
        if cycles is None:
            break
        await ReadOnly()
        case.check(len(freed) == trainings, f"band {band} was trained again")
        case.check(cycles <= STORED_CYCLES, f"change to band {band} took {cycles} cycles on stored codes")
        case.check(level(dut.band_o) == band, f"band output {dut.band_o.value} after a change to band {band}")
        case.check(level(dut.ca_o) == second[("a", band)] and level(dut.cb_o) == second[("b", band)],
                   f"ca and cb do not carry the stored band {band} codes")
        await bus.write(CONTROL, (MODE if band else 0))
        await ClockCycles(dut.clk_i, 20)
        await bus.write(CONTROL, HOLD | (MODE if band else 0))

    last = {key: await bus.read(address) for key, address in CODE_ADDRESS.items()}
    case.check(last == second, "codes read back after the mode changes differ from those before")
    case.check(await bus.read(TRIM) == trim, "the trim code changed")
    case.note(f"codes {sorted(second.items())} kept through idle and three mode changes, "
              f"{len(words)} words of a 4 Gb/s burst")
    case.write()


# ------------------------------------------------------------------------------
# Bursts through the clock path model (S1, S2, T6)
# ------------------------------------------------------------------------------

def preamble_burst(prbs_bits):
    return [1, 0] + prbs_bits + [1 - (index % 2) for index in range(24)]


async def collect_words(dut, words):
    while True:
        await RisingEdge(dut.clk_i)
        await ReadOnly()
        if dut.word_valid_o.value.is_resolvable and int(dut.word_valid_o.value):
            words.append(int(dut.word_o.value))


async def send(dut, bus, model, bits, ui, offset_ps, hold_after_s=None, mode=0):
    """Releases hold, sends one burst and requests hold; returns the Run."""
    control = PRBS_EN | (MODE if mode else 0)
    await bus.write(CONTROL, control)
    await Timer(10_000 + offset_ps, unit="ps")
    task = cocotb.start_soon(model.burst(bits, ui))
    await Timer(round(((len(bits) + 4) * ui + (hold_after_s or 0)) * 1e12), unit="ps")
    await bus.write(CONTROL, control | HOLD)
    run = await task
    await Timer(20, unit="ns")
    return run


@cocotb.test()
async def bursts(dut):
    cases = {name: Case(name) for name in ("antiphase_training", "odd_bytes_before_hold", "hold_after_drift")}
    s1, s2, t6 = cases.values()
    plant = bench.plant(10.0, bench.nominal_rings(6.0e9, 6.0e9))
    bus = Bus(dut)
    await start(dut)
    model = ClockPath(dut)
    model.start()
    start_lane(dut, plant)
    words = []
    cocotb.start_soon(collect_words(dut, words))

    # Training with identical rings, which the model holds in antiphase
    cycles = await settle(dut, s1)
    status = await bus.read(STATUS) if cycles is not None else 0
    if not s1.check(status & READY, f"not ready after training (status {status:#06x})"):
        for case in cases.values():
            case.check(False, "no burst could be sent without training")
            case.write()
        return
    s1.check(not model.violations, "; ".join(model.violations))
    s1.check(not model.runs and not words, "bclk ran or words came out before the first burst")
    await bus.write(CONTROL, HOLD | PRBS_EN)

    ui = 1 / (2 * bench.TARGET_HZ[0])
    stream = prbs7(127 + 6 * 40)
    segments = [stream[:127]] + [stream[127 + 40 * index:167 + 40 * index] for index in range(6)]
    runs = []

    # First burst after training, then more until one leaves an odd count of bytes before hold
    runs.append(await send(dut, bus, model, preamble_burst(segments[0]), ui, 370))
    odd_run = None
    for attempt in range(4):
        if runs[-1] is not None and runs[-1].bytes_before_hold() % 2 == 1:
            odd_run = len(runs) - 1
            break
        runs.append(await send(dut, bus, model, preamble_burst(segments[1 + attempt]), ui, 370 + 500 * (attempt + 1)))
    s2.check(odd_run is not None, "no run left an odd count of bytes before hold in four attempts")

    # The burst after the odd run
    runs.append(await send(dut, bus, model, preamble_burst(segments[5]), ui, 370))
    s2_run = len(runs) - 1

    # Rings drift into antiphase after the burst, and hold is requested only then
    model.drift = 0.0025
    runs.append(await send(dut, bus, model, preamble_burst(segments[6][:20]), ui, 370, hold_after_s=45e-9))
    model.drift = 0.0
    drift_run = runs[-1]
    runs.append(await send(dut, bus, model, preamble_burst(segments[6][20:]), ui, 620))
    await ClockCycles(dut.clk_i, 20)

    # Word stream against the runs
    if any(run is None for run in runs):
        for case in cases.values():
            case.check(False, "; ".join(model.violations) or "a burst found the lane in hold")
    else:
        expected = [run.words() for run in runs]
        position = 0
        matches = []
        for run_words in expected:
            matches.append(words[position:position + len(run_words)] == run_words)
            position += len(run_words)
        extra = len(words) - position
        s1.check(matches[0], "the first burst after training came out wrong")
        s1.check(bool(expected[0]), "the first burst gave no word")
        if odd_run is not None:
            s2.check(matches[s2_run], f"the words after an odd count of {runs[odd_run].bytes_before_hold()} bytes lost their boundary")
            s2.check(all(matches[:s2_run + 1]), "a run up to the odd one came out wrong")
        t6.check(drift_run.silent_from < drift_run.hold_rise, "ck had not stopped before hold was requested")
        t6.check(drift_run.entry_by == "silence", f"hold entered by {drift_run.entry_by or 'nothing'}, not on a stopped ck")
        t6.check(matches[-1] and matches[-2], "the bursts around the drift came out wrong")
        for case in cases.values():
            case.check(extra == 0, f"{extra} words more than the runs gave")

        # prbs7_chk against the same stream
        errors, bits, slips = bench.reference_check(sum(expected, []))
        counted = (await bus.read(ERRORS), await bus.read(BITS_LOW) | await bus.read(BITS_HIGH) << 16, await bus.read(SLIPS))
        status = await bus.read(STATUS)
        for case in cases.values():
            case.check(counted == (errors, bits, slips), f"prbs7_chk counted {counted}, the stream gives {(errors, bits, slips)}")
            case.check(not status & OVERFLOW, "the word FIFO overflowed")
        s1.note(f"{len(words)} words in {len(runs)} bursts, prbs7_chk {counted[1]} bits, {counted[0]} errors")
        s2.note(f"{runs[odd_run].bytes_before_hold() if odd_run is not None else '?'} bytes before hold, next burst aligned")
        t6.note(f"ck stopped {1e9 * (drift_run.hold_rise - drift_run.silent_from):.1f} ns before hold, entered on silence")
    for case in cases.values():
        case.check(not model.violations, "; ".join(model.violations))
        case.write()
