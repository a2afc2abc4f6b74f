# ==============================================================================
# logicdrive.py    the lane as cocotb drives it into rx_logic
# ==============================================================================
# Imported only inside the simulator, by the training run and the logic bench.

import pickle
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

REFERENCE_NS = 2
FS = 1e-15

# ------------------------------------------------------------------------------
# Register map of rx_regs
# ------------------------------------------------------------------------------

CONTROL, STATUS, TRIM, CODE_A0, CODE_B0, CODE_A1, CODE_B1 = range(7)
ERRORS, BITS_LOW, BITS_HIGH, SLIPS = 7, 8, 9, 10
CODE_ADDRESS = {("a", 0): CODE_A0, ("b", 0): CODE_B0, ("a", 1): CODE_A1, ("b", 1): CODE_B1}

START, HOLD, MODE, PRBS_EN = 1, 2, 4, 8
READY, CAL_FAIL, TRIM_FAIL, TIMEOUT = 1 << 4, 1 << 5, 1 << 6, 1 << 7
STATE_READY = 6


def load_plant(path):
    with open(path, "rb") as stream:
        plant = pickle.load(stream)
    for method in ("comparator_high", "ring_hz"):
        if not callable(getattr(plant, method, None)):
            raise TypeError(f"the plant in {path} has no method {method}")
    return plant


def now_s():
    return get_sim_time("fs") * FS


def resolved(signal):
    return signal.value.is_resolvable


# ------------------------------------------------------------------------------
# Register bus
# ------------------------------------------------------------------------------

class Bus:
    def __init__(self, dut):
        self.dut = dut

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk_i)
        dut.req_i.value, dut.we_i.value, dut.addr_i.value, dut.wdata_i.value = 1, 1, address, data
        await RisingEdge(dut.clk_i)
        dut.req_i.value, dut.we_i.value = 0, 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk_i)
        dut.req_i.value, dut.we_i.value, dut.addr_i.value = 1, 0, address
        await RisingEdge(dut.clk_i)
        dut.req_i.value = 0
        await ReadOnly()
        value = dut.rdata_o.value
        if not value.is_resolvable:
            raise ValueError(f"register {address} reads back unknown bits ({value})")
        return int(value)

    async def codes(self):
        return {key: await self.read(address) for key, address in CODE_ADDRESS.items()}


# ------------------------------------------------------------------------------
# Reset and clock
# ------------------------------------------------------------------------------

async def start(dut, reset_cycles=8):
    """Reference clock, quiet inputs and reset; returns the sim time of the reset release in seconds."""
    for name in ("cmp_i", "fa_i", "fb_i", "req_i", "we_i"):
        getattr(dut, name).value = 0
    dut.bclk_i.value = 1
    dut.q_i.value = 0
    dut.addr_i.value = 0
    dut.wdata_i.value = 0
    dut.rst_ni.value = 0
    Clock(dut.clk_i, REFERENCE_NS, unit="ns").start()
    await ClockCycles(dut.clk_i, reset_cycles)
    await Timer(REFERENCE_NS / 4, unit="ns")
    dut.rst_ni.value = 1
    return now_s()


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# With cal set the comparator shows the sign of the trimmed offset; otherwise the
# idle line is below vref and the output is low.

async def drive_comparator(dut, plant):
    while True:
        if resolved(dut.cal_o) and resolved(dut.t_o) and int(dut.cal_o.value):
            dut.cmp_i.value = int(bool(plant.comparator_high(int(dut.t_o.value))))
        else:
            dut.cmp_i.value = 0
        await First(ValueChange(dut.cal_o), ValueChange(dut.t_o))


# ------------------------------------------------------------------------------
# Rings and div32
# ------------------------------------------------------------------------------
# Each div32 output toggles every 16 ring periods while free is set. The phase of
# the present toggle interval is carried across code changes, and each toggle is
# placed on the femtosecond nearest its exact time.

@dataclass
class Divider:
    ring: str
    signal: object
    level: int = 0
    phase: float = 0.0
    toggles: int = 0


def code_of(dut, ring):
    signal = dut.ca_o if ring == "a" else dut.cb_o
    if not signal.value.is_resolvable:
        raise ValueError(f"ring {ring} code is unknown ({signal.value}) while free is set")
    return int(signal.value)


async def drive_divider(dut, plant, divider):
    watched = (dut.ca_o, dut.cb_o, dut.band_o, dut.free_o)
    divider.signal.value = divider.level
    while True:
        if not (resolved(dut.free_o) and int(dut.free_o.value)):
            await ValueChange(dut.free_o)
            divider.phase = 0.0
            continue
        band = int(dut.band_o.value)
        rate = plant.ring_hz(divider.ring, code_of(dut, divider.ring), band) / 16
        if not rate > 0:
            raise ValueError(f"ring {divider.ring} gives {rate} toggles a second")
        start_time = now_s()
        remaining = (1.0 - divider.phase) / rate
        steps = max(1, round(remaining / FS))
        fired = await First(Timer(steps, unit="fs"), *(ValueChange(signal) for signal in watched))
        if isinstance(fired, Timer):
            divider.level ^= 1
            divider.signal.value = divider.level
            divider.toggles += 1
            divider.phase = (steps * FS - remaining) * rate
        else:
            divider.phase = min(divider.phase + (now_s() - start_time) * rate, 1.0 - 1e-12)


# ------------------------------------------------------------------------------
# Code trace
# ------------------------------------------------------------------------------

@dataclass
class Trace:
    origin: float
    entries: list = field(default_factory=list)

    def sample(self, dut):
        values = [dut.t_o.value, dut.ca_o.value, dut.cb_o.value]
        if all(value.is_resolvable for value in values):
            entry = tuple(int(value) for value in values)
            if not self.entries or self.entries[-1][1:] != entry:
                self.entries.append(((now_s() - self.origin) * 1e6, *entry))


async def record_codes(dut, trace):
    while True:
        await ReadOnly()
        trace.sample(dut)
        await First(ValueChange(dut.t_o), ValueChange(dut.ca_o), ValueChange(dut.cb_o))


def start_lane(dut, plant, trace=None):
    """Comparator, both dividers and, if given, the code trace, as background tasks."""
    cocotb.start_soon(drive_comparator(dut, plant))
    dividers = [Divider("a", dut.fa_i), Divider("b", dut.fb_i)]
    for divider in dividers:
        cocotb.start_soon(drive_divider(dut, plant, divider))
    if trace is not None:
        cocotb.start_soon(record_codes(dut, trace))
    return dividers


# ------------------------------------------------------------------------------
# Waiting on the sequencer
# ------------------------------------------------------------------------------

async def wait_settled(dut, limit_cycles):
    """Reference cycles until the sequencer is ready or has failed; raises after limit_cycles."""
    sequencer = dut.u_seq
    flags = (sequencer.ready_o, sequencer.cal_fail_o, sequencer.trim_fail_o, sequencer.timeout_o)
    begin = now_s()
    if not any(int(flag.value) for flag in flags):
        fired = await First(*(RisingEdge(flag) for flag in flags), ClockCycles(dut.clk_i, limit_cycles))
        if isinstance(fired, ClockCycles):
            raise TimeoutError(f"the sequencer was neither ready nor failed after {limit_cycles} reference cycles")
    return round((now_s() - begin) / (REFERENCE_NS * 1e-9))
