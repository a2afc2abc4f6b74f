# ==============================================================================
# logiccases.py    cocotb cases of the logic bench
# ==============================================================================

import json
import os
from dataclasses import dataclass

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer, ValueChange

from . import logicbench as bench
from .clockpath import ClockPath
from .logicdrive import (CAL_FAIL, CODE_ADDRESS, CONTROL, ERRORS, BITS_HIGH, BITS_LOW, HOLD, MODE, PRBS_EN, READY,
                         REFERENCE_NS, SLIPS, START, STATUS, TIMEOUT, TRIM, TRIM_FAIL, Bus, Trace, now_s, start,
                         start_lane,
                         wait_settled)
from .plant import Plant
from .prbs import prbs7

SETTLE_LIMIT   = 300_000
TRIM_AIM       = 0.0015      # ring error after trim, of the target
TRIM_SLACK     = 0.0010      # allowed beyond the best code of the table
STORED_CYCLES  = 100         # a mode change on stored codes must be ready within this
OUTPUTS        = ("hold_o", "free_o", "cal_o", "den_o", "band_o", "t_o", "ca_o", "cb_o",
                  "rdata_o", "word_o", "word_valid_o")
OVERFLOW       = 1 << 11
FLAGS          = CAL_FAIL | TRIM_FAIL | TIMEOUT
STUCK_HZ       = 1e6         # band 1 ring of the trim time-out case

# Sequencer states and STATUS fields
CALIBRATE, TRIM_STATE, FREEZE, RELEASE, READY_STATE, MODE_HOLD, FAIL = 2, 3, 4, 5, 6, 7, 8
STATE_MASK     = 0xF
BAND_SHIFT     = 8
TRAINED_SHIFT  = 9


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


async def band0_ready(dut, case, bus):
    """Band 0's codes and the trim code once the lane is ready, None when it is not."""
    if await settle(dut, case) is None or not case.check(await bus.read(STATUS) & READY, "band 0 not ready"):
        return None
    return await bus.codes(), await bus.read(TRIM)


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
        case.figures["cycles"] = cycles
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
# The plant on which the fine search dithered (design review U7)
# ------------------------------------------------------------------------------
# The first plant of the bench gave each fine bit 1.5 units of its own wire, so
# its carries step back by up to 0.4 % and its fine steps reach 0.16 %. On it
# the search that counted edges took ring A through 720, 711, 702, 707, 712,
# 709 and 707, seven fine windows.

DITHER_WIRE    = 1.5
DITHER_BUDGET  = 11_700      # reference cycles from reset to ready


@dataclass(frozen=True)
class WiredRing:
    fastest_hz: float
    ratio: float
    wire: float

    def load_units(self, code):
        fine = sum(2**bit + self.wire for bit in range(bench.FINE_BITS) if code >> bit & 1)
        return fine + bench.COARSE_UNITS * (code >> bench.FINE_BITS)

    def hz(self, code):
        if not 0 <= code < bench.CODES:
            raise ValueError(f"ring code {code} is outside 0..{bench.CODES - 1}")
        full = self.load_units(bench.CODES - 1)
        return self.fastest_hz / (1 + (self.ratio - 1) * self.load_units(code) / full)


async def watch_phases(dut, origin, marks):
    """Reference cycles from reset at which the trim starts, enters its fine and final phases, and ends."""
    def cycles():
        return round((now_s() - origin) / (REFERENCE_NS * 1e-9))

    trim = dut.u_ring_trim
    await RisingEdge(dut.free_o)
    marks.append(cycles())
    for _ in range(2):
        await ValueChange(trim.phase_q)
        marks.append(cycles())
    await RisingEdge(trim.done_o)
    marks.append(cycles())


def visited(trace, column):
    codes = []
    for entry in trace.entries:
        if not codes or codes[-1] != entry[column]:
            codes.append(entry[column])
    return codes


@cocotb.test()
async def fine_dither(dut):
    case = Case("fine_dither")
    rings = {key: WiredRing(*value, DITHER_WIRE) for key, value in bench.nominal_rings().items() if key[1] == 0}
    plant = Plant(bench.comparator_table(10.0), rings)
    bus = Bus(dut)
    origin = await start(dut)
    trace = Trace(origin)
    marks = []
    cocotb.start_soon(watch_phases(dut, origin, marks))
    start_lane(dut, plant, trace)
    cycles = await settle(dut, case)
    if cycles is not None:
        status = await bus.read(STATUS)
        if case.check(status & READY and not status & (CAL_FAIL | TRIM_FAIL | TIMEOUT), f"status {status:#06x}"):
            codes = {key: await bus.read(CODE_ADDRESS[key]) for key in rings}
            check_codes(case, plant, codes, 0)
            case.check(cycles <= DITHER_BUDGET, f"ready after {cycles} cycles, beyond the budget of {DITHER_BUDGET}")
            case.figures["cycles"] = cycles
            phases = ""
            if case.check(len(marks) == 4, "the trim did not pass through its three phases"):
                spans = [later - earlier for earlier, later in zip(marks, marks[1:])]
                case.figures.update(zip(("coarse_cycles", "fine_cycles", "final_cycles"), spans))
                phases = f", trim from cycle {marks[0]}: coarse {spans[0]}, fine {spans[1]}, final {spans[2]} cycles"
            path = ", ".join(str(code) for code in visited(trace, 2))
            case.note(f"ready after {cycles} cycles of {DITHER_BUDGET}, codes {codes[('a', 0)]} and "
                      f"{codes[('b', 0)]}{phases}, ring A through {path}")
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
# Sequencer trace
# ------------------------------------------------------------------------------

class States:
    """Every state the sequencer enters, with the reference cycle of entry."""

    def __init__(self, dut):
        self.dut = dut
        self.entries = []
        cocotb.start_soon(self._watch())

    async def _watch(self):
        signal = self.dut.u_seq.state_o
        while True:
            await RisingEdge(self.dut.clk_i)
            await ReadOnly()
            state = level(signal)
            if not self.entries or self.entries[-1][1] != state:
                self.entries.append((self.cycle(), state))

    @staticmethod
    def cycle():
        return round(now_s() / (REFERENCE_NS * 1e-9))

    def mark(self):
        return len(self.entries)

    def since(self, mark):
        return [state for _, state in self.entries[mark:]]

    def lasted(self, state, mark=0):
        """Cycles spent on the last entry into state after mark, None when not entered and left."""
        for index in range(len(self.entries) - 1, mark - 1, -1):
            if self.entries[index][1] == state and index + 1 < len(self.entries):
                return self.entries[index + 1][0] - self.entries[index][0]
        return None


async def wait_state(dut, state, limit_cycles):
    """Cycles until the sequencer is in state, None when it is not within limit_cycles."""
    for cycle in range(limit_cycles + 1):
        await ReadOnly()
        if level(dut.u_seq.state_o) == state:
            return cycle
        await RisingEdge(dut.clk_i)
    return None


def fields(status):
    return status & STATE_MASK, status >> BAND_SHIFT & 1, status >> TRAINED_SHIFT & 3


async def check_idle_blocks(dut, case, cycles):
    """offset_cal and ring_trim sit in Idle, ring_trim with done and fail low and its codes put."""
    trim, cal = dut.u_ring_trim, dut.u_offset_cal
    await ReadOnly()
    codes = (level(trim.code_a_o), level(trim.code_b_o))
    for _ in range(cycles):
        idle = (level(trim.state_q) == 0 and level(trim.done_o) == 0 and level(trim.fail_o) == 0 and
                level(cal.state_q) == 0 and level(cal.cal_o) == 0)
        still = (level(trim.code_a_o), level(trim.code_b_o)) == codes
        if not case.check(idle and still and level(dut.u_seq.state_o) == FAIL,
                          f"after the time-out: ring_trim state {trim.state_q.value} done {trim.done_o.value} "
                          f"codes {trim.code_a_o.value} {trim.code_b_o.value}, offset_cal state "
                          f"{cal.state_q.value} cal {cal.cal_o.value}, sequencer {dut.u_seq.state_o.value}"):
            return
        await RisingEdge(dut.clk_i)
        await ReadOnly()


# ------------------------------------------------------------------------------
# Time-outs that act (design review U8)
# ------------------------------------------------------------------------------
# These run on images of their own with a time-out shrunk (logicbench). The
# trim time-out there lies between a band 0 and a band 1 training, so the first
# entry into band 1 runs out of time on a plant that trains in both bands.

@cocotb.test()
async def trim_timeout(dut):
    case = Case("trim_timeout")
    limit = int(dut.u_seq.TRIM_TIMEOUT.value)
    case.figures["trim_timeout_cycles"] = limit

    # Band 1's rings barely run, as with a band load stuck on, so every
    # window of its trim waits to the end of its span
    rings = bench.nominal_rings()
    rings.update({("a", 1): (STUCK_HZ, 1.0), ("b", 1): (STUCK_HZ, 1.0)})
    plant = bench.plant(10.0, rings)
    bus = Bus(dut)
    await start(dut)
    start_lane(dut, plant)
    states = States(dut)
    freed = []
    cocotb.start_soon(watch_rise(dut.free_o, freed))
    band0 = await band0_ready(dut, case, bus)
    if band0 is None:
        case.write()
        return
    first, trim = band0

    # Band 1 runs out of time
    await bus.write(CONTROL, HOLD | MODE)
    await ClockCycles(dut.clk_i, 4)
    if await settle(dut, case) is None:
        case.write()
        return
    await check_idle_blocks(dut, case, 1000)
    status = await bus.read(STATUS)
    state, band, trained = fields(status)
    case.check(state == FAIL and status & FLAGS == TIMEOUT and not status & READY,
               f"status {status:#06x} after band 1 ran out of time")
    case.check(band == 1 and trained == 0b01, f"band {band}, trained bits {trained:02b} after the time-out")
    spent = states.lasted(TRIM_STATE)
    case.check(spent == limit, f"the band 1 trim ended after {spent} cycles, the time-out is {limit}")
    after = await bus.codes()
    case.check(all(after[(ring, 1)] == 0x440 for ring in "ab"), f"band 1 codes {after} changed by a trim that timed out")
    case.check(all(after[(ring, 0)] == first[(ring, 0)] for ring in "ab"), "band 0 codes changed")
    await lane_outputs_idle(dut, case)

    # Back to band 0 on its stored codes
    mark = states.mark()
    trainings = len(freed)
    await bus.write(CONTROL, HOLD)
    cycles = await wait_state(dut, READY_STATE, STORED_CYCLES)
    case.check(cycles is not None, f"not ready on band 0 within {STORED_CYCLES} cycles")
    case.check(TRIM_STATE not in states.since(mark) and len(freed) == trainings, "band 0 was trained again")
    case.check(level(dut.band_o) == 0 and level(dut.ca_o) == first[("a", 0)] and level(dut.cb_o) == first[("b", 0)],
               "the lane is not on the stored band 0 codes")

    # The next start trains band 0 again, well before the aborted band 1 run would have ended
    mark = states.mark()
    await bus.write(CONTROL, HOLD | START)
    await ClockCycles(dut.clk_i, 4)
    status = await bus.read(STATUS)
    case.check(not status & FLAGS, f"status {status:#06x} after the start, the flags must clear")
    if await settle(dut, case) is not None:
        status = await bus.read(STATUS)
        state, band, trained = fields(status)
        case.check(status & READY and not status & FLAGS and band == 0 and trained == 0b01,
                   f"status {status:#06x} after the start")
        case.check(states.since(mark)[-5:] == [CALIBRATE, TRIM_STATE, FREEZE, RELEASE, READY_STATE],
                   f"states {states.since(mark)} after the start")
        last = await bus.codes()
        check_codes(case, plant, last, 0)
        case.check(await bus.read(TRIM) == trim, "the trim code differs from that of the first calibration")
        case.note(f"band 1 out of time after {spent} cycles with both blocks idle, back on band 0 codes "
                  f"{first[('a', 0)]} and {first[('b', 0)]}, start ready on {last[('a', 0)]} and {last[('b', 0)]}")
    case.write()


@cocotb.test()
async def cal_timeout(dut):
    case = Case("cal_timeout")
    limit = int(dut.u_seq.CAL_TIMEOUT.value)
    case.figures["cal_timeout_cycles"] = limit
    plant = bench.plant(10.0, bench.nominal_rings())
    bus = Bus(dut)
    await start(dut)
    start_lane(dut, plant)
    states = States(dut)
    freed = []
    cocotb.start_soon(watch_rise(dut.free_o, freed))
    calibrations = []
    cocotb.start_soon(watch_rise(dut.cal_o, calibrations))

    # The first calibration runs out of time, and the start that follows at once
    # must run a new one rather than take the aborted run's result
    for attempt in range(2):
        mark = states.mark()
        if attempt:
            await bus.write(CONTROL, HOLD | START)
            await ClockCycles(dut.clk_i, 4)
            status = await bus.read(STATUS)
            case.check(not status & FLAGS, f"status {status:#06x} after the start, the flags must clear")
        if await settle(dut, case) is None:
            break
        await check_idle_blocks(dut, case, 20)
        status = await bus.read(STATUS)
        state, _, trained = fields(status)
        case.check(state == FAIL and status & FLAGS == TIMEOUT and trained == 0,
                   f"status {status:#06x} after calibration {attempt + 1}")
        spent = states.lasted(CALIBRATE, mark)
        case.check(spent == limit, f"calibration {attempt + 1} ended after {spent} cycles, the time-out is {limit}")
        case.check(level(dut.u_offset_cal.done_o) == 0 and level(dut.u_offset_cal.fail_o) == 0,
                   "offset_cal shows done or fail after its abort")
        case.check(await bus.read(TRIM) == 32 and level(dut.t_o) == 32, "the trim code moved off its reset value")
        await lane_outputs_idle(dut, case)
    case.check(len(calibrations) == 2, f"{len(calibrations)} calibrations ran for two starts")
    case.check(not freed, "ring trim ran")
    case.note(f"two calibrations aborted after {limit} cycles each, both blocks idle, no trim")
    case.write()


# ------------------------------------------------------------------------------
# A way out of a failed band (design review V4)
# ------------------------------------------------------------------------------

@cocotb.test()
async def failed_band_return(dut):
    case = Case("failed_band_return")
    rings = bench.nominal_rings()
    rings.update({("a", 1): (1.9e9, 2.2), ("b", 1): (1.95e9, 2.2)})
    plant = bench.plant(10.0, rings)
    case.check(plant.ring_hz("a", 0, 1) < bench.TARGET_HZ[1], "band 1 reaches 2 GHz, the case is mis-built")
    bus = Bus(dut)
    await start(dut)
    model = ClockPath(dut)
    model.start()
    start_lane(dut, plant)
    states = States(dut)
    words = []
    cocotb.start_soon(collect_words(dut, words))
    freed = []
    cocotb.start_soon(watch_rise(dut.free_o, freed))
    calibrations = []
    cocotb.start_soon(watch_rise(dut.cal_o, calibrations))
    band0 = await band0_ready(dut, case, bus)
    if band0 is None:
        case.write()
        return
    first, trim = band0

    # The first entry into band 1 fails
    if await mode_change(dut, bus, HOLD | MODE, case) is None:
        case.write()
        return
    status = await bus.read(STATUS)
    state, band, trained = fields(status)
    case.check(state == FAIL and status & FLAGS == TRIM_FAIL, f"status {status:#06x} after band 1 failed")
    case.check(band == 1 and trained == 0b01, f"band {band}, trained bits {trained:02b} after band 1 failed")
    failed = await bus.codes()
    case.check(all(failed[(ring, 1)] == 0 for ring in "ab"), f"band 1 codes {failed}, the nearest reachable is 0")
    case.check(all(failed[(ring, 0)] == first[(ring, 0)] for ring in "ab"), "band 0 codes changed")

    # Back to band 0 in hold, with no training
    mark = states.mark()
    trainings = len(freed)
    await bus.write(CONTROL, HOLD)
    cycles = await wait_state(dut, READY_STATE, STORED_CYCLES)
    if not case.check(cycles is not None, f"not ready on band 0 within {STORED_CYCLES} cycles"):
        case.write()
        return
    case.check(MODE_HOLD in states.since(mark) and TRIM_STATE not in states.since(mark) and len(freed) == trainings,
               f"states {states.since(mark)} on the way back to band 0")
    case.check(level(dut.band_o) == 0 and level(dut.ca_o) == first[("a", 0)] and level(dut.cb_o) == first[("b", 0)],
               "the lane is not on the stored band 0 codes")
    status = await bus.read(STATUS)
    state, band, trained = fields(status)
    case.check(status & READY and status & FLAGS == TRIM_FAIL and trained == 0b01,
               f"status {status:#06x} back on band 0, trim_fail must stay until the next training")
    case.check(await bus.codes() == failed, "codes read back differ from those before the return")
    case.check(await bus.read(TRIM) == trim, "the trim code changed")

    # A burst on band 0
    ui = 1 / (2 * bench.TARGET_HZ[0])
    run = await send(dut, bus, model, preamble_burst(prbs7(127)), ui, 370)
    await ClockCycles(dut.clk_i, 20)
    errors = None
    if case.check(run is not None, "; ".join(model.violations) or "the burst found the lane in hold"):
        expected = run.words()
        case.check(bool(expected) and words == expected, f"{len(words)} words out of {len(expected)} sent, or they differ")
        errors, bits, slips = bench.reference_check(expected)
        counted = (await bus.read(ERRORS), await bus.read(BITS_LOW) | await bus.read(BITS_HIGH) << 16,
                   await bus.read(SLIPS))
        case.check(counted == (errors, bits, slips), f"prbs7_chk counted {counted}, the stream gives {(errors, bits, slips)}")
    case.check(not model.violations, "; ".join(model.violations))

    # The failed band trains again on its next entry, and start from Fail
    # trains again from calibration in the present band
    # trim_fail stays set through ModeHold, so the wait starts in Trim
    mark = states.mark()
    await bus.write(CONTROL, HOLD | MODE | PRBS_EN)
    entered = await wait_state(dut, TRIM_STATE, STORED_CYCLES)
    if case.check(entered is not None, "band 1 was not trained on its next entry") and await settle(dut, case) is not None:
        case.check(states.since(mark).count(TRIM_STATE) == 1 and level(dut.u_seq.state_o) == FAIL,
                   f"states {states.since(mark)} on the second entry into band 1")
        mark = states.mark()
        calibrated = len(calibrations)
        if await mode_change(dut, bus, HOLD | MODE | START, case) is not None:
            status = await bus.read(STATUS)
            state, band, trained = fields(status)
            case.check(states.since(mark)[-3:] == [CALIBRATE, TRIM_STATE, FAIL] and len(calibrations) == calibrated + 1,
                       f"states {states.since(mark)} after start in Fail")
            case.check(status & FLAGS == TRIM_FAIL and band == 1 and trained == 0,
                       f"status {status:#06x} after start in Fail")
    case.figures["burst_words"] = len(words)
    case.figures["return_cycles"] = cycles
    case.note(f"band 1 failed, band 0 back on codes {first[('a', 0)]} and {first[('b', 0)]} in {cycles} cycles "
              f"with no training, {len(words)} words of a burst, prbs7_chk as the reference ({errors} errors)")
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
