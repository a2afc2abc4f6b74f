# ==============================================================================
# test_decks.py    shared deck pieces
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from microburst import decks, ngspice


def divider_netlist():
    """div32 from the schematic netlist, with its .subckt lines as signoff writes them."""
    text = (Path(ngspice.ROOT) / "build" / "netlist" / "div32.spice").read_text()
    return text.replace("**.subckt", ".subckt").replace("**.ends", ".ends")


# ------------------------------------------------------------------------------
# Divider gate
# ------------------------------------------------------------------------------

def test_divider_gate_keeps_the_clock_gate_and_its_inverter():
    cut = decks.gate_of_divider(divider_netlist())
    lines = cut.splitlines()
    assert lines[0] == ".subckt div32_gate ck en q vdd vss" and lines[-1] == ".ends div32_gate"
    devices = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("N")}
    assert devices == {"N1": ["ckgb", "ck", "vdd", "vdd"], "N2": ["ckgb", "en", "vdd", "vdd"],
                       "N3": ["ckgb", "ck", "ckgb_pd", "vss"], "N4": ["ckgb_pd", "en", "vss", "vss"],
                       "N5": ["c1", "ckgb", "vdd", "vdd"], "N6": ["c1", "ckgb", "vss", "vss"]}
    assert sorted(line.split()[1] for line in lines if line.startswith("C")) == ["c1", "ckgb", "ckgb_pd"]
    assert "rclear q vss 1k" in lines


def test_divider_gate_refuses_a_netlist_without_it():
    with pytest.raises(ValueError, match="no subcircuit div32"):
        decks.gate_of_divider(".subckt div16 ck en q vdd vss\nN1 q ck vdd vdd pmos_lvt\n.ends\n")
    with pytest.raises(ValueError, match="no .ends"):
        decks.gate_of_divider(".subckt div32 ck en q vdd vss\nN1 q ck vdd vdd pmos_lvt\n")
    with pytest.raises(ValueError, match="no port ck"):
        decks.gate_of_divider(".subckt div32 clk en q vdd vss\nN1 q clk vdd vdd pmos_lvt\n.ends\n")
    with pytest.raises(ValueError, match="no device of div32 is on ck"):
        decks.gate_of_divider(".subckt div32 ck en q vdd vss\nN1 q en vdd vdd pmos_lvt\n.ends\n")


# ------------------------------------------------------------------------------
# Quiet stretch
# ------------------------------------------------------------------------------

def test_quiet_stretch_lines():
    lines = decks.quiet_stretches([(2e-9, 5e-9)]).splitlines()
    assert lines == ["stop when time > 2.000000e-09", "run", "delete all", "set nostepsizelimit",
                     "stop when time > 5.000000e-09", "resume", "delete all", "unset nostepsizelimit", "resume"]
    assert decks.stepped_tran(6e-9) == ".tran 2p 6.0000e-09\n"


def test_quiet_stretches_from_the_start_and_after_each_other():
    lines = decks.quiet_stretches([(0.0, 1e-9), (2e-9, 3e-9)]).splitlines()
    assert lines == ["set nostepsizelimit", "stop when time > 1.000000e-09", "run", "delete all",
                     "unset nostepsizelimit", "stop when time > 2.000000e-09", "resume", "delete all",
                     "set nostepsizelimit", "stop when time > 3.000000e-09", "resume", "delete all",
                     "unset nostepsizelimit", "resume"]


@pytest.mark.parametrize("windows", [[(5e-9, 2e-9)], [(-1e-9, 2e-9)], [(3e-9, 3e-9)], [(1e-9, 3e-9), (3e-9, 4e-9)],
                                     [(4e-9, 5e-9), (1e-9, 2e-9)], [(0.0, 1e-9), (0.0, 2e-9)], []])
def test_quiet_stretches_refuse_windows_out_of_order(windows):
    with pytest.raises(ValueError, match="quiet stretch"):
        decks.quiet_stretches(windows)


def test_quiet_stretch_lifts_the_cap_only_inside(tmp_path):
    # A slow RC on a 0.25 GHz sine: the truncation-error control alone would take
    # steps far above 2 ps everywhere.
    windows = [(0.0, 0.5e-9), (1e-9, 2e-9)]
    deck = ("* quiet stretch\nvin in 0 sin(0 1 0.25e9)\nr1 in out 1k\nc1 out 0 20f\n" + decks.stepped_tran(3e-9)
            + ".control\n" + decks.quiet_stretches(windows) + "set wr_singlescale\nwrdata out.txt v(out)\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    ngspice.run(deck, tmp_path, "quiet")
    time = np.loadtxt(tmp_path / "out.txt")[:, 0]
    step, begun = np.diff(time), time[:-1]
    assert time[-1] == pytest.approx(3e-9)

    for (start, end), next_start in zip(windows, (1e-9, 3e-9)):
        inside = step[(begun >= start) & (begun < end)]
        after = step[(begun >= end) & (begun < next_start)]
        assert inside.max() > 10e-12 and inside.size < 100
        assert after[1:].max() == pytest.approx(2e-12, rel=1e-6)

        # The stop is a breakpoint, so the first step after it is a tenth of the last one inside
        assert 2e-12 < after[0] <= 0.1 * inside.max() * (1 + 1e-6)

