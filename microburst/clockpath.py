# ==============================================================================
# clockpath.py    behavioural hold control, clock path and demultiplexer
# ==============================================================================
# Imported only inside the simulator. It drives bclk and q[7:0] of rx_logic as
# hctl, the rings, cdiv and the two dmx14 trees do in the lane, from the hold
# and free that the logic drives.

import math
from dataclasses import dataclass, field

import cocotb
from cocotb.triggers import First, Timer, ValueChange

from .logicdrive import FS, REFERENCE_NS, now_s

# ------------------------------------------------------------------------------
# Timing of the lane
# ------------------------------------------------------------------------------

CLEAR_DELAY   = 200e-12                  # holdi to the clear of cdiv (RC in cdiv)
SILENCE       = 4 * REFERENCE_NS * 1e-9  # no ck edge for this long lets hold enter at once
PATH_DELAY    = 150e-12                  # clock path beyond the half-UI restart
Q_DELAY       = 20e-12                   # q0..q7 after the falling edge of bclk
STALE_BITS    = [1, 0, 1, 1, 0, 1, 0]    # left in the trees from before a restart
ANTIPHASE     = (0.35, 0.65)             # ring phase difference, in cycles, at which ck has no edge
EDGE_LIMIT    = 400_000                  # ck edges in one run before the model gives up


@dataclass
class Run:
    """One stretch of ck from the release of hold to the next hold entry."""
    released: float
    sampled: list = field(default_factory=list)
    presented: list = field(default_factory=list)   # (time of bclk rise, byte)
    hold_rise: float = math.inf
    entry: float = math.inf
    entry_by: str = ""
    silent_from: float = math.inf

    def words(self):
        """Words that word12 must pass on: byte pairs before the logic's hold, the first byte dropped."""
        taken = [byte for instant, byte in self.presented if instant < self.hold_rise][1:]
        return [taken[index] | taken[index + 1] << 8 for index in range(0, len(taken) - 1, 2)]

    def bytes_before_hold(self):
        return max(0, sum(1 for instant, _ in self.presented if instant < self.hold_rise) - 1)


class ClockPath:
    def __init__(self, dut):
        self.dut = dut
        self.holdi = True
        self.pending = False
        self.bclk = 1
        self.ck2 = 0
        self.ck4 = 0
        self.last_edge = -math.inf
        self.free_edges = 0
        self.runs = []
        self.violations = []
        self.drift = 0.0
        self.stale = list(STALE_BITS)
        self.hold_level = 1
        self.free_level = 0
        dut.bclk_i.value = self.bclk
        dut.q_i.value = 0

    def start(self):
        cocotb.start_soon(self._controls())

    # --------------------------------------------------------------------------
    # hctl
    # --------------------------------------------------------------------------

    async def _controls(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.hold_o), ValueChange(dut.free_o))
            hold, free = int(dut.hold_o.value), int(dut.free_o.value)
            if hold and not self.hold_level:
                if self.runs and self.runs[-1].entry == math.inf:
                    self.runs[-1].hold_rise = now_s()
                if free:
                    self._enter("free")
                elif not self.holdi:
                    self.pending = True
                    cocotb.start_soon(self._silence_watch())
            if not hold and self.hold_level:
                self.holdi = False
                self.pending = False
            if not free and self.free_level and not self.holdi:
                self.violations.append(f"free fell at {now_s() * 1e9:.3f} ns before hold had acted")
            self.hold_level, self.free_level = hold, free

    async def _silence_watch(self):
        for _ in range(EDGE_LIMIT):
            if self.holdi or not self.pending:
                return
            if now_s() - self.last_edge >= SILENCE:
                self._enter("silence")
                return
            await Timer(500, unit="ps")

    def _enter(self, cause):
        if self.holdi:
            return
        self.holdi = True
        self.pending = False
        if self.runs and self.runs[-1].entry == math.inf:
            self.runs[-1].entry = now_s()
            self.runs[-1].entry_by = cause
        cocotb.start_soon(self._clear())

    async def _clear(self):
        await Timer(round(CLEAR_DELAY / FS), unit="fs")
        if self.holdi:
            self.ck2 = self.ck4 = 0
            self.bclk = 1
            self.dut.bclk_i.value = 1

    # --------------------------------------------------------------------------
    # Burst
    # --------------------------------------------------------------------------

    async def burst(self, bits, ui):
        """Sends bits from now; ck runs from ring A's first edge until hold enters. Returns the Run."""
        start = now_s()
        if self.holdi or self.hold_level or self.free_level:
            self.violations.append(f"burst at {start * 1e9:.3f} ns found the lane in hold or free")
            return None
        first_rise = bits.index(1)
        edges = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
        last_edge = start + (edges[-1] if edges else first_rise) * ui
        origin = start + (first_rise + 0.5) * ui + PATH_DELAY
        run = Run(released=origin)
        self.runs.append(run)
        self.ck2 = self.ck4 = 0

        for k in range(EDGE_LIMIT):
            instant = origin + k * ui
            await Timer(max(1, round((instant - now_s()) / FS)), unit="fs")
            if self.holdi:
                return run
            if self._silent(instant, last_edge, ui):
                run.silent_from = min(run.silent_from, instant)
                continue
            # hold enters on a falling edge of ck that leaves bclk low
            entering = self.pending and k % 2 == 1 and self.bclk == 0 and self.ck2 == 0
            self._edge(run, k, bits, first_rise)
            if entering:
                self._enter("edge")
                return run
        self.violations.append("hold never entered")
        return run

    def _silent(self, instant, last_edge, ui):
        if not self.drift or instant <= last_edge:
            return False
        difference = (self.drift * (instant - last_edge) / (2 * ui)) % 1.0
        return ANTIPHASE[0] <= difference <= ANTIPHASE[1]

    def _edge(self, run, k, bits, first_rise):
        index = first_rise + k
        run.sampled.append(bits[index] if index < len(bits) else 0)
        self.last_edge = now_s()
        if k % 2 == 0:
            return
        # cdiv: ck2 on falling ck, ck4 on falling ck2, bclk = NOT ck4
        self.ck2 ^= 1
        if self.ck2 == 0:
            self.ck4 ^= 1
            self.bclk = 1 - self.ck4
            self.dut.bclk_i.value = self.bclk
            if self.bclk == 0:
                cocotb.start_soon(self._update_q(run))
            else:
                run.presented.append((now_s(), self._byte(run, len(run.presented))))

    def _byte(self, run, number):
        """Byte number of the run: the first holds stale bits and the first sampled bit in q7."""
        bits = []
        for position in range(8 * number - 7, 8 * number + 1):
            bits.append(run.sampled[position] if position >= 0 else self.stale[position + 7])
        return sum(bit << place for place, bit in enumerate(bits))

    async def _update_q(self, run):
        number = len(run.presented)
        await Timer(round(Q_DELAY / FS), unit="fs")
        self.dut.q_i.value = self._byte(run, number)
