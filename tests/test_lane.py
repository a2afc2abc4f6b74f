# ==============================================================================
# test_lane.py    lane bench selection, deck and margin tests
# ==============================================================================

import dataclasses
import json
import re
import shutil
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from microburst import lane, ngspice, rings, training
from microburst.stimulus import Segment, lane_plan

import test_decks

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UI = 125 * PS
LATENCY = 312 * PS


@pytest.fixture(scope="module")
def plan():
    return lane_plan(8e9)


def edges_of(bits, latency, clock_shift=0.0):
    """Data edges at the sent transitions and one clock edge a bit, shifted from the bit centre."""
    bits = np.asarray(bits)
    transitions = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    data = latency + transitions * UI
    clock = latency + (np.arange(bits.size) + 0.5) * UI + clock_shift
    return clock, data


# ------------------------------------------------------------------------------
# Counted bits
# ------------------------------------------------------------------------------

def test_counted_bits_of_lane_plan(plan):
    counted = lane.counted_bits(plan)
    first, second = plan.segments["prbs1"], plan.segments["prbs2"]
    assert first.start == 18 and first.count == 127
    assert counted.size == 127 + 34 - 2
    assert counted[0] == 18 and counted[126] == 144
    assert counted[127] == second.start + 2 == 346
    assert counted[-1] == second.end - 1 == 377
    assert np.all(np.diff(counted[:127]) == 1) and np.all(np.diff(counted[127:]) == 1)


def test_counted_bits_short_second_burst():
    segments = {"prbs1": Segment("prbs1", 4, 10, 0, 0), "prbs2": Segment("prbs2", 30, 3, 0, 0)}
    assert lane.counted_bits(SimpleNamespace(segments=segments)).tolist() == list(range(4, 14)) + [32]
    segments["prbs2"] = Segment("prbs2", 30, 2, 0, 0)
    with pytest.raises(ValueError):
        lane.counted_bits(SimpleNamespace(segments=segments))
    with pytest.raises(KeyError):
        lane.counted_bits(SimpleNamespace(segments={"prbs1": segments["prbs1"]}))


# ------------------------------------------------------------------------------
# Sampling margin on the plan
# ------------------------------------------------------------------------------

def test_margin_of_centred_and_late_clock(plan):
    clock, data = edges_of(plan.bits, LATENCY)
    assert lane.margins(plan, clock, data).worst_ui == pytest.approx(0.5, abs=1e-6)

    # A clock 20 ps late loses 20 ps on closing and gains it on opening
    late = lane.margins(plan, clock + 20 * PS, data)
    assert late.worst_ui == pytest.approx((62.5 - 20) / 125, abs=1e-6)
    assert late.closing_ps == pytest.approx(42.5, abs=1e-3)
    assert late.opening_ps == pytest.approx(82.5, abs=1e-3)


def test_margin_counts_only_counted_bits(plan):
    clock, data = edges_of(plan.bits, LATENCY)
    bits = np.asarray(plan.bits)

    # Clock edges outside single bits of the first preamble and the postamble are not counted
    moved = clock.copy()
    for index in (plan.segments["pre1"].start, plan.segments["post1"].start + 1):
        assert bits[index - 1] != bits[index] != bits[index + 1]
        moved[index] += 80 * PS
    assert lane.margins(plan, moved, data).worst_ui == pytest.approx(0.5, abs=1e-6)

    # The same fault on the first single bit of the second burst is, and its margin is negative
    second = plan.segments["prbs2"].start
    single = next(index for index in range(second + 2, len(bits)) if bits[index - 1] != bits[index] != bits[index + 1])
    moved[single] += 80 * PS
    found = lane.margins(plan, moved, data)
    assert found.worst_bit == single
    assert found.worst_ui == pytest.approx((62.5 - 80) / 125, abs=1e-6)


def test_margin_without_edges_fails(plan):
    clock, data = edges_of(plan.bits, LATENCY)
    with pytest.raises(ValueError):
        lane.margins(plan, clock, data[:4])
    with pytest.raises(ValueError):
        lane.margins(plan, [], data)


# ------------------------------------------------------------------------------
# Agreement and the offset runs of the model
# ------------------------------------------------------------------------------

def test_agreement_pct():
    assert lane.agreement_pct(0.12, 0.10) == pytest.approx(20.0)
    assert lane.agreement_pct(0.08, 0.10) == pytest.approx(20.0)
    assert lane.agreement_pct(0.10, 0.12) == pytest.approx(100 * 0.02 / 0.12)
    assert lane.agreement_pct(0.10, -0.10) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        lane.agreement_pct(0.1, 0.0)


@dataclasses.dataclass
class Parameters:
    vref: float


@pytest.mark.parametrize("shifts, worst", [
    ({10.0: 15 * PS, -10.0: -30 * PS}, (62.5 - 30) / 125),
    ({10.0: -30 * PS, -10.0: 15 * PS}, (62.5 - 30) / 125),
])
def test_model_margins_keep_each_offset(plan, monkeypatch, shifts, worst):
    def simulate(parameters, bits, ui, offset_mv=0.0, neighbours=None, hold=()):
        assert parameters.vref == 0.405 and ui == plan.ui and neighbours is plan.neighbour_bits
        assert hold == [(0.0, plan.hold_start), (plan.hold_rise, plan.hold_fall)]
        clock, data = edges_of(bits, LATENCY, {0.0: 5 * PS, **shifts}[offset_mv])
        return SimpleNamespace(clock_edges=clock, data_edges=data, decisions=None)

    monkeypatch.setattr(lane.model, "simulate", simulate)
    found = lane.model_figures(Parameters(vref=0.41), plan, 0.4, 0.405)
    assert found["model_vref_mv"] == pytest.approx(410)
    assert found["model_margin_ui"] == pytest.approx(57.5 / 125, abs=1e-6)
    assert found["model_margin_offset_worst_ui"] == pytest.approx(worst, abs=1e-6)
    assert found["margin_agreement_pct"] == pytest.approx(100 * (57.5 / 125 - 0.4) / 0.4, abs=1e-4)


def test_swallowed_pulses_of_both_bursts(plan):
    _, data = edges_of(plan.bits, LATENCY)
    assert lane.swallowed(plan, data) == 0
    pre1, pre2 = plan.segments["pre1"], plan.segments["pre2"]
    gone = [np.argmin(np.abs(data - (LATENCY + bit * UI))) for bit in (pre1.start, pre1.start + 1, pre2.start,
                                                                          pre2.start + 1)]
    assert lane.swallowed(plan, np.delete(data, gone)) == 2
    assert lane.swallowed(plan, np.delete(data, gone[2:])) == 1


@pytest.mark.parametrize("model_lost, gap", [(0, 1), (2, 1), (1, 0)])
def test_model_figures_hold_swallowed_pulses_against_the_lane(plan, monkeypatch, model_lost, gap):
    pre1 = plan.segments["pre1"]

    def simulate(parameters, bits, ui, offset_mv=0.0, neighbours=None, hold=()):
        clock, data = edges_of(bits, LATENCY)
        singles = [bit for bit in range(pre1.start, plan.segments["prbs1"].end - 2)
                   if bits[bit - 1] != bits[bit] != bits[bit + 1]][:model_lost]
        gone = [np.argmin(np.abs(data - (LATENCY + index * UI))) for bit in singles for index in (bit, bit + 1)]
        return SimpleNamespace(clock_edges=clock, data_edges=np.delete(data, gone), decisions=None)

    monkeypatch.setattr(lane.model, "simulate", simulate)
    found = lane.model_figures(Parameters(vref=0.41), plan, 0.4, 0.405, transistor_swallowed=1)
    assert found["model_swallowed_pulses"] == model_lost
    assert found["swallowed_gap"] == gap


def test_model_refusing_one_offset_leaves_the_others(plan, monkeypatch):
    def simulate(parameters, bits, ui, offset_mv=0.0, neighbours=None, hold=()):
        if offset_mv > 0:
            raise ValueError("a pulse narrower than the width table")
        clock, data = edges_of(bits, LATENCY)
        return SimpleNamespace(clock_edges=clock, data_edges=data, decisions=None)

    monkeypatch.setattr(lane.model, "simulate", simulate)
    found = lane.model_figures(Parameters(vref=0.41), plan, 0.5, 0.405, transistor_swallowed=0)
    assert found["model_margin_ui"] == pytest.approx(0.5, abs=1e-6)
    assert "model_margin_offset_worst_ui" not in found
    assert found["swallowed_gap"] == 0


# ------------------------------------------------------------------------------
# Reference for the received duty cycle
# ------------------------------------------------------------------------------

def test_vref_from_first_postamble(plan, tmp_path, monkeypatch):
    post = plan.segments["post1"]
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return ""

    # A triangle from 0 to 1 V with a period of 2 UI in the postamble spends 1 - level above
    # each level; elsewhere the pad sits at 0.9 V.
    def read(path, names):
        time = np.arange(0, post.t_stop + 2 * UI, 0.5 * PS)
        phase = np.mod(time - post.t_start, 2 * UI) / (2 * UI)
        pad = np.where((time >= post.t_start) & (time <= post.t_stop), 1 - np.abs(2 * phase - 1), 0.9)
        return {"pad": (time, pad)}

    monkeypatch.setattr(lane.ngspice, "run", run)
    monkeypatch.setattr(lane.wave, "read", read)
    corner = ngspice.Corner("tt", 0.7, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert lane.find_vref(corner, plan) == pytest.approx(1 - lane.DUTY_AIM, abs=1e-3)
    assert lane.DUTY_AIM < 0.38
    deck = decks[0]
    for index, pwl in zip((0, 2), plan.neighbour_pwl):
        assert f"vtx{index} txs{index} 0 {pwl}" in deck
    assert re.search(rf"^\.tran 0\.5p {post.t_stop + 2 * UI:.4e} 0 2p$", deck, re.MULTILINE)

    # Another duty aim from the environment
    monkeypatch.setenv("LANE_DUTY_AIM", "0.319")
    assert lane.find_vref(corner, plan) == pytest.approx(0.681, abs=1e-3)


def test_duty_aim():
    assert lane.duty_aim({}) == lane.DUTY_AIM
    assert lane.duty_aim({"LANE_DUTY_AIM": "0.319"}) == 0.319
    for text in ("", "32 %", "nan", "0", "-0.3", "0.62", "32"):
        with pytest.raises(ValueError):
            lane.duty_aim({"LANE_DUTY_AIM": text})


# ------------------------------------------------------------------------------
# Codes from the logic
# ------------------------------------------------------------------------------

@pytest.fixture
def stopped_logic(tmp_path, monkeypatch):
    def train(plant, folder, bands=(0,)):
        raise training.TrainingError("the logic did not reach ready")

    monkeypatch.setattr(lane.training, "train", train)
    shutil.copy(CASES / "training_trim_fail.json", tmp_path / "training.json")
    return tmp_path


def test_codes_left_after_trim_fail(stopped_logic):
    found = lane.run_logic(None, stopped_logic)
    assert found.trim_fail and not found.ready and not found.cal_fail
    assert found.trim == 30
    assert found.codes == {("a", 0): 0, ("b", 0): 0}


def test_logic_without_flag_or_result_fails(stopped_logic):
    record = json.loads((stopped_logic / "training.json").read_text())
    record["trim_fail"] = False
    (stopped_logic / "training.json").write_text(json.dumps(record))
    with pytest.raises(training.TrainingError):
        lane.run_logic(None, stopped_logic)

    (stopped_logic / "training.json").write_text("{\"ready\": false, \"trim_fail\": tru")
    with pytest.raises(training.TrainingError):
        lane.run_logic(None, stopped_logic)

    (stopped_logic / "training.json").unlink()
    with pytest.raises(training.TrainingError):
        lane.run_logic(None, stopped_logic)


# ------------------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------------------

def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    return match.group(1).replace("\n+", " ").split()


def test_lane_subcircuit_swaps_both_dividers():
    text = (Path(ngspice.ROOT) / "spice" / "rx_lane.sp").read_text()
    swapped = lane.lane_subcircuit(text)
    assert re.findall(r"^(xdiv\w) .* (\S+)$", swapped, re.MULTILINE) == [("xdiva", "div32_gate"), ("xdivb", "div32_gate")]
    assert swapped.replace("div32_gate", "div32") == text
    with pytest.raises(ValueError, match="1 of its 2 div32 lines"):
        lane.lane_subcircuit(re.sub(r"^xdivb.*$", "", text, flags=re.MULTILINE))


def test_lane_deck(plan, tmp_path):
    corner = ngspice.Corner("tt", 0.7, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    corner.netlist.write_text(test_decks.divider_netlist())
    codes = lane.Codes(37, 0b10000000001, 98, 0.0, 0.0, vref=0.41234)
    deck = lane.lane_deck(corner, codes, plan)
    assert ".option klu" in deck and ".option method=trap" in deck
    assert re.search(r"^\.tran 2p \S+$", deck, re.MULTILINE)

    # The operating point comes first, then the run with the cap lifted through each quiet stretch
    control = deck[deck.index(".control"):]
    assert control.index("optran") < control.index("set nostepsizelimit\n")
    assert control.count("set nostepsizelimit") - control.count("unset nostepsizelimit") == 4
    for start, end in lane.quiet_windows(plan)[1:]:
        assert f"stop when time > {start:.6e}\nresume\ndelete all\nset nostepsizelimit\n" in control
    assert control.rindex("unset nostepsizelimit\nresume\n") < control.index("wrdata lane.txt")

    # Trim 37 sets t0, t2 and t5; ring A's code sets ca0 and ca10
    high = set(re.findall(r"^rtie_(\w+) vhigh", deck, re.MULTILINE))
    assert {"t0", "t2", "t5", "ca0", "ca10", "den"} <= high
    assert not {"t1", "t3", "t4", "ca1", "ca9", "free", "cal", "band"} & high

    # Every port of rx_lane gets exactly one node, pad on b1 and the rails last
    ports = subckt_ports((Path(ngspice.ROOT) / "spice" / "rx_lane.sp").read_text(), "rx_lane")
    line = re.search(r"^xlane (.*) rx_lane$", deck, re.MULTILINE).group(1).split()
    assert len(line) == len(ports)
    nodes = dict(zip(ports, line))
    assert nodes["pad"] == "b1" and nodes["vdd"] == "vddrx" and nodes["vss"] == "0"
    assert all(nodes[port] == port for port in ports if port not in ("pad", "vdd", "vss"))
    for port in ("fa", "fb"):
        assert re.search(rf"^c{port} {port} 0 2f$", deck, re.MULTILINE)

    # Both dividers run on their mission-mode cut, and rx_lane is written into the deck once
    assert not re.search(r"^\.include .*rx_lane\.sp", deck, re.MULTILINE) and deck.count(".subckt rx_lane ") == 1
    assert deck.count(".subckt div32_gate ") == 1
    assert len(re.findall(r"^xdiv[ab] .* div32_gate$", deck, re.MULTILINE)) == 2


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Quiet stretch
# ------------------------------------------------------------------------------

def test_quiet_windows_of_the_plan(plan):
    windows = lane.quiet_windows(plan)
    pre1, pre2 = plan.segments["pre1"].t_start, plan.segments["pre2"].t_start
    expected = [(0.0, plan.hold_start - 2 * UI), (plan.hold_start + 2 * UI, pre1 - 2 * UI),
                (plan.hold_rise + 16 * UI, plan.hold_fall - 4 * UI), (plan.hold_fall + 2 * UI, pre2 - 2 * UI)]
    assert np.ravel(windows) == pytest.approx(np.ravel(expected))
    assert plan.segments["post1"].t_stop < windows[2][0]
    short = dataclasses.replace(plan, hold_fall=plan.hold_rise + 20 * UI)
    with pytest.raises(ValueError, match="no quiet stretch"):
        lane.quiet_windows(short)


def quiet_traces(edge_at=None, name="xlane.ck", span=(0.0, 50e-9)):
    """Every probe flat at 0 V over span; one probe ramps through 0.35 V at edge_at."""
    time = np.linspace(*span, 5001)
    traces = {probe: (time, np.zeros_like(time)) for probe in lane.PROBES}
    if edge_at is not None:
        traces[name] = (time, 0.7 * np.clip((time - edge_at) / 100e-12 + 0.5, 0.0, 1.0))
    return traces


WINDOWS = [(2e-9, 5e-9), (20e-9, 40e-9)]


def test_quiet_stretch_passes_edges_outside_it():
    lane.check_quiet(quiet_traces(), WINDOWS, 0.35)
    lane.check_quiet(quiet_traces(19.9e-9), WINDOWS, 0.35)
    lane.check_quiet(quiet_traces(10e-9, "cmp"), WINDOWS, 0.35)
    lane.check_quiet(quiet_traces(40.1e-9, "bclk"), WINDOWS, 0.35)
    lane.check_quiet(quiet_traces(30e-9, "b1"), WINDOWS, 0.35)


@pytest.mark.parametrize("name, at", [("xlane.ck", 30e-9), ("cmp", 30e-9), ("q7", 3e-9), ("xlane.xringb.s2p", 3e-9)])
def test_quiet_stretch_refuses_an_edge_inside_it(name, at):
    start, end = WINDOWS[0] if at < 10e-9 else WINDOWS[1]
    message = f"{name} crosses 0.350 V at {at * 1e9:.3f} ns, inside the quiet stretch from {start * 1e9:.3f} to {end * 1e9:.3f} ns"
    with pytest.raises(ValueError, match=re.escape(message)):
        lane.check_quiet(quiet_traces(at, name), WINDOWS, 0.35)


def test_quiet_stretch_refuses_a_missing_or_short_trace():
    traces = quiet_traces()
    del traces["xlane.dd"]
    with pytest.raises(ValueError, match="no trace of xlane.dd"):
        lane.check_quiet(traces, WINDOWS, 0.35)
    with pytest.raises(ValueError, match="does not span the quiet stretch from 20.000 ns"):
        lane.check_quiet(quiet_traces(span=(0.0, 30e-9)), WINDOWS, 0.35)


def test_step_returns_and_logs_its_time(capsys):
    clock = lane.Clock()
    assert clock.step("trim table", lambda: [True, False]) == [True, False]
    assert re.search(r"^lane: trim table took \d+\.\d min, ending \d+\.\d min into the bench$",
                     capsys.readouterr().err, re.MULTILINE)


def test_failed_step_raises_with_its_name():
    with pytest.raises(lane.JobError, match=r"^ring table: division by zero"):
        lane.Clock().step("ring table", lambda: 1 / 0)


def test_nested_step_keeps_the_inner_name():
    clock = lane.Clock()
    with pytest.raises(lane.JobError, match=r"^vref deck: no pad.txt"):
        clock.step("outer", clock.step, "vref deck",
                   lambda: (_ for _ in ()).throw(ngspice.SimulationError("no pad.txt")))


# ------------------------------------------------------------------------------
# Bench on fakes
# ------------------------------------------------------------------------------
# Every ngspice step is a fake that counts the runs in flight. The ring fake
# runs 200 ps plus 2 % a coarse step and 0.05 % a fine step, so the real table
# code can fit it.

def fake_period(code):
    coarse, fine = rings.split(code)
    return 200e-12 * (1 + 0.02 * coarse + 0.0005 * fine)


class FakeLane:
    def __init__(self, monkeypatch, tmp_path, failing=None):
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0
        self.calls = []
        self.failing = failing
        self.offsets = []
        for name, value in (("DIR", tmp_path), ("CORNER", "tt"), ("VDD", "0.7"), ("TEMP", "25"),
                            ("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice")):
            monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
        monkeypatch.setattr(lane.rings, "measure", self.ring)
        monkeypatch.setattr(lane.plant, "trim_table", self.trim)
        monkeypatch.setattr(lane, "find_vref", self.vref)
        monkeypatch.setattr(lane, "run_logic", self.logic)
        monkeypatch.setattr(lane, "run_lane", self.lane)
        monkeypatch.setattr(lane.characterise, "lane_parameters", self.parameters)
        monkeypatch.setattr(lane.characterise, "latch_characterise", self.latch)
        monkeypatch.setattr(lane, "figures", self.figures)
        monkeypatch.setattr(lane, "model_figures", self.model)

    def simulation(self, name):
        with self.lock:
            self.calls.append(name)
            self.running += 1
            self.most = max(self.most, self.running)
        try:
            time.sleep(0.005)
            if self.failing == name:
                raise ngspice.SimulationError(f"planted failure in {name}")
        finally:
            with self.lock:
                self.running -= 1

    def ring(self, corner, code, band, preset, tag="", expected_hz=None, **keywords):
        self.simulation("ring_trained" if tag.endswith("trained") else "ring")
        self.calls.append(("ring", code, preset, tag))
        return 1 / fake_period(code) * (1.001 if tag == "b_trained" else 1.0)

    def trim(self, corner):
        self.simulation("trim")
        return [code >= 32 for code in range(64)]

    def vref(self, corner, plan):
        self.simulation("vref")
        return 0.408

    def logic(self, lane_plant, folder):
        self.plant = lane_plant
        return training.Training(trim=32, codes={("a", 0): 178, ("b", 0): 179}, ready=True, cal_fail=False,
                                 trim_fail=False, cycles=25600, training_us=51.2)

    def lane(self, corner, codes, plan, offset_mv=0.0):
        self.offsets.append(offset_mv)
        self.lane_codes = dataclasses.replace(codes)
        self.simulation("lane")
        return {}

    def latch(self, corner):
        self.simulation("latch")
        return 9.5, 4.0

    def parameters(self, corner, lane_plant, trained, errors, latch=None):
        assert latch == (9.5, 4.0)
        self.errors = errors
        self.simulation("characterise")
        return SimpleNamespace(vref=0.403)

    def figures(self, corner, codes, plan, traces, latch=None):
        assert latch == (9.5, 4.0)
        return {"prbs_errors": 0, "ring_a_error_pct": 100 * codes.error_a, "ring_b_error_pct": 100 * codes.error_b,
                "sampling_margin_ui": 0.142}

    def model(self, parameters, plan, margin, vref, offset_mv=0.0, swallowed=None):
        assert parameters.vref == 0.403 and margin == 0.142 and vref == 0.408
        return {"model_margin_ui": 0.218}


def test_bench_story(monkeypatch, tmp_path, capsys):
    fake = FakeLane(monkeypatch, tmp_path)
    assert lane.main() == 0
    output = capsys.readouterr()
    assert [line.split(" = ")[0] for line in output.out.splitlines()] == [
        "prbs_errors", "ring_a_error_pct", "ring_b_error_pct", "sampling_margin_ui", "model_margin_ui"]

    # One table serves both rings, and every ngspice run went alone
    assert fake.plant.rings[("a", 0)] is fake.plant.rings[("b", 0)]
    table = fake.plant.rings[("a", 0)]
    assert fake.calls.count("ring") == len(table.measured) <= 17 and {"trim", "vref"} <= set(fake.calls)
    assert table.preset == 0 and table.hz(0) == pytest.approx(1 / fake_period(0))
    assert fake.most == 1

    # Each ring on its own at its code and preset; ring B runs 0.1 % fast
    trained = [call for call in fake.calls if isinstance(call, tuple) and call[3].endswith("trained")]
    assert sorted(trained) == [("ring", 178, 0, "a_trained"), ("ring", 179, 1, "b_trained")]
    assert fake.errors["a"] == pytest.approx(1 / (fake_period(178) * 4e9) - 1, abs=1e-9)
    assert fake.errors["b"] == pytest.approx(1.001 / (fake_period(179) * 4e9) - 1, abs=1e-9)
    assert "ring_b_error_pct = " in output.out
    assert (fake.lane_codes.trim, fake.lane_codes.ring_a, fake.lane_codes.ring_b) == (32, 178, 179)
    assert fake.lane_codes.vref == 0.408

    # Every step's wall time is in the log
    for step in ("ring table", "trim table", "vref deck", "logic training", "rings at the logic's codes",
                 "latch deck", "model characterisation", "lane deck", "model runs"):
        assert re.search(rf"^lane: {step} took \d+\.\d min", output.err, re.MULTILINE), step


@pytest.mark.parametrize("failing, job, lane_ran", [
    ("ring", "ring table", False),
    ("trim", "trim table", False),
    ("vref", "vref deck", False),
    ("ring_trained", "rings at the logic's codes", False),
    ("latch", "latch deck", False),
    ("characterise", "model characterisation", True),
])
def test_side_failure_fails_the_bench_by_name(monkeypatch, tmp_path, capsys, failing, job, lane_ran):
    fake = FakeLane(monkeypatch, tmp_path, failing)
    assert lane.main() == 1
    output = capsys.readouterr()
    assert f"lane bench failed: {job}: planted failure in {failing}" in output.err
    assert ("lane" in fake.calls) == lane_ran
    assert "model_margin_ui" not in output.out

    # A model characterisation failure still leaves the lane's figures in the log
    if failing == "characterise":
        assert "prbs_errors = 0" in output.out and "sampling_margin_ui = 0.142" in output.out


# ------------------------------------------------------------------------------
# Polarity latch margins
# ------------------------------------------------------------------------------
# s2p of each ring crosses every 125 ps from 162.5 ps on, and each ring's rsti
# rises at the instants given, so the distances either side are known.

def latch_level(instants_a, instants_b, stop=2e-9):
    time = np.arange(0, stop, 0.5e-12)
    level = {}
    for ring, instants in (("a", instants_a), ("b", instants_b)):
        phase = np.mod(time - 100e-12, 250e-12)
        level[f"xlane.xring{ring}.s2p"] = 0.7 * np.clip((np.minimum(phase, 250e-12 - phase) - 62.5e-12) / 4e-12 + 0.5, 0, 1)
        pulse = np.zeros_like(time)
        for instant in instants:
            pulse = np.maximum(pulse, 0.7 * np.clip((time - instant) / 4e-12 + 0.5, 0, 1)
                               * np.clip((instant + 60e-12 - time) / 4e-12 + 0.5, 0, 1))
        level[f"xlane.xring{ring}.rsti"] = pulse
    return time, level


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_latch_figures_known_answer(order):
    # s2p crosses at 537.5 and 662.5 ps; ring instants 30 ps after and 20 ps before
    first, second = [[567.5e-12], [642.5e-12]] if order == ("a", "b") else [[642.5e-12], [567.5e-12]]
    time, level = latch_level(first, second)
    found = lane.latch_figures(time, level, [(0.0, 2e-9)], 0.35, (9.0, 3.0))
    assert found["latch_margin_ps"] == pytest.approx(20.0, abs=0.05)
    assert found["latch_before_ps"] == pytest.approx(30.0 - 9.0, abs=0.05)
    assert found["latch_after_ps"] == pytest.approx(20.0 - 3.0, abs=0.05)
    assert (found["latch_follow_ps"], found["latch_hold_ps"]) == (9.0, 3.0)


def test_latch_figures_without_latch_times_print_the_nearest_alone():
    time, level = latch_level([567.5e-12], [642.5e-12])
    found = lane.latch_figures(time, level, [(0.0, 2e-9)], 0.35)
    assert set(found) == {"latch_margin_ps"}


def test_latch_figures_without_instants_or_trace_fail():
    time, level = latch_level([567.5e-12], [642.5e-12])
    with pytest.raises(ValueError):
        lane.latch_figures(time, level, [(1.0e-9, 2e-9)], 0.35, (9.0, 3.0))
    del level["xlane.xringb.s2p"]
    with pytest.raises(KeyError):
        lane.latch_figures(time, level, [(0.0, 2e-9)], 0.35, (9.0, 3.0))


def test_latch_figures_keep_a_crossing_just_ahead_of_the_instant_after_it():
    # s2p crosses 2 ps before ring A's instant, inside the window's centre (3 ps ahead)
    time, level = latch_level([539.5e-12], [642.5e-12])
    found = lane.latch_figures(time, level, [(0.0, 2e-9)], 0.35, (9.0, 3.0))
    assert found["latch_after_ps"] == pytest.approx(-2.0 - 3.0, abs=0.05)
    assert found["latch_before_ps"] == pytest.approx(105.0 - 9.0, abs=0.05)
