# ==============================================================================
# trainrun.py    cocotb training run of rx_logic against a plant
# ==============================================================================

import json
import os

import cocotb
from cocotb.triggers import ClockCycles

from .logicdrive import (CAL_FAIL, CODE_ADDRESS, CONTROL, HOLD, MODE, READY, STATUS, TIMEOUT, TRIM, TRIM_FAIL,
                         Bus, Trace, load_plant, start, start_lane, wait_settled)

# The sequencer's own time-outs (offset calibration and ring trim) fire well inside this
SETTLE_LIMIT = 300_000


@cocotb.test()
async def train_lane(dut):
    plant = load_plant(os.environ["MICROBURST_PLANT"])
    bands = [int(band) for band in os.environ["MICROBURST_BANDS"].split(",")]
    bus = Bus(dut)

    origin = await start(dut)
    trace = Trace(origin)
    start_lane(dut, plant, trace)
    cycles = await wait_settled(dut, SETTLE_LIMIT)
    status = await bus.read(STATUS)
    ready = bool(status & READY)

    # Mode changes are taken in hold
    if ready:
        for band in bands[1:]:
            await bus.write(CONTROL, HOLD | (MODE if band else 0))
            await ClockCycles(dut.clk_i, 4)
            await wait_settled(dut, SETTLE_LIMIT)
            status = await bus.read(STATUS)
            if not status & READY:
                ready = False
                break

    codes = {f"{ring}{band}": await bus.read(address) for (ring, band), address in CODE_ADDRESS.items()}
    result = {
        "ready": ready,
        "cal_fail": bool(status & CAL_FAIL),
        "trim_fail": bool(status & TRIM_FAIL),
        "timeout": bool(status & TIMEOUT),
        "cycles": cycles,
        "trim": await bus.read(TRIM),
        "codes": codes,
        "trace": [list(entry) for entry in trace.entries],
    }
    with open(os.environ["MICROBURST_RESULT"], "w") as stream:
        json.dump(result, stream)
