# ==============================================================================
# test_decks.py    shared deck pieces
# ==============================================================================

from pathlib import Path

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
