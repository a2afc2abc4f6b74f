# ==============================================================================
# test_lane.py    lane bench selection, deck and margin tests
# ==============================================================================

import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from microburst import lane, ngspice, training
from microburst.stimulus import Segment, lane_plan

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
    assert counted.size == 127 + 40 - 2
    assert counted[0] == 18 and counted[126] == 144
    assert counted[127] == second.start + 2 == 346
    assert counted[-1] == second.end - 1 == 383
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


@pytest.mark.parametrize("shifts, worst", [
    ({10.0: 15 * PS, -10.0: -30 * PS}, (62.5 - 30) / 125),
    ({10.0: -30 * PS, -10.0: 15 * PS}, (62.5 - 30) / 125),
])
def test_model_margins_keep_each_offset(plan, monkeypatch, shifts, worst):
    def simulate(parameters, bits, ui, offset_mv=0.0, neighbours=None, hold=()):
        assert parameters.vref == 0.41 and ui == plan.ui and neighbours is plan.neighbour_bits
        assert hold == [(0.0, plan.hold_start), (plan.hold_rise, plan.hold_fall)]
        clock, data = edges_of(bits, LATENCY, {0.0: 5 * PS, **shifts}[offset_mv])
        return SimpleNamespace(clock_edges=clock, data_edges=data, decisions=None)

    monkeypatch.setattr(lane.characterise, "lane_parameters", lambda *arguments: SimpleNamespace(vref=0.41))
    monkeypatch.setattr(lane.model, "simulate", simulate)
    codes = lane.Codes(32, 100, 101, 0.001, -0.002)
    found = lane.model_figures(None, None, None, codes, plan, 0.4)
    assert found["model_vref_mv"] == pytest.approx(410)
    assert found["model_margin_ui"] == pytest.approx(57.5 / 125, abs=1e-6)
    assert found["model_margin_offset_worst_ui"] == pytest.approx(worst, abs=1e-6)
    assert found["margin_agreement_pct"] == pytest.approx(100 * (57.5 / 125 - 0.4) / 0.4, abs=1e-4)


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
    assert found.trim == 33
    assert found.codes == {("a", 0): 0, ("b", 0): 1}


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


def test_lane_deck(plan, tmp_path):
    corner = ngspice.Corner("tt", 0.7, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    codes = lane.Codes(37, 0b10000000001, 98, 0.0, 0.0, vref=0.41234)
    deck = lane.lane_deck(corner, codes, plan)
    assert ".option klu" in deck and ".option method=trap" in deck
    assert re.search(r"^\.tran 0\.5p \S+ 0 2p$", deck, re.MULTILINE)
    assert "vrefs vrefs 0 0.41234" in deck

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
