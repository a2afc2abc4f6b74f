# ==============================================================================
# test_offset.py    mismatch, switching point and offset_cal harness tests
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from microburst import offset
from microburst.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "offset_cells.spice").read_text()
VDD = 0.7


def device_lines(text, cell):
    """Logical device lines of one subcircuit, continuations joined."""
    inside, lines = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif inside and words[0][0] in "Nn":
            lines.append(line)
    return lines


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_every_device_of_both_cells_gets_one_delvtrand():
    text, values = offset.add_mismatch(CELLS, 3)
    for cell, count in (("comp", 4), ("trimdac", 3)):
        lines = device_lines(text, cell)
        assert len(lines) == count
        for line in lines:
            assert len(re.findall(r"delvtrand=", line)) == 1
    assert sorted(values) == sorted([("comp", "N1"), ("comp", "N7"), ("comp", "N8"), ("comp", "n9"),
                                     ("trimdac", "N1"), ("trimdac", "N130"), ("trimdac", "N132")])


def test_other_cells_and_passives_stay_clean():
    text, _ = offset.add_mismatch(CELLS, 3)
    for line in text.splitlines():
        if "delvtrand" in line:
            assert line.split()[0][0] in "Nn+"
    assert all("delvtrand" not in line for line in device_lines(text, "bias"))
    assert "delvtrand" not in text.split(".subckt comp")[0]
    assert text.count("delvtrand") == 7


def test_continued_device_line_gets_value_on_its_last_line():
    text, values = offset.add_mismatch(CELLS, 3)
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("N7 "))
    assert "delvtrand" not in lines[start]
    assert lines[start + 1].startswith("+ ") and lines[start + 1].endswith(f"delvtrand={values[('comp', 'N7')]:.6e}")


def test_same_seed_repeats_and_other_seed_differs():
    first = offset.add_mismatch(CELLS, 5)
    again = offset.add_mismatch(CELLS, 5)
    other = offset.add_mismatch(CELLS, 6)
    assert first == again
    assert all(first[1][key] != other[1][key] for key in first[1])


def test_spread_is_the_stated_sigma():
    devices = "".join(f"N{index} d g s b nmos_lvt l=20n nfin=1\n" for index in range(2000))
    text = f".subckt comp a b\n{devices}.ends\n.subckt trimdac a b\nN1 d g s b nmos_lvt\n.ends\n"
    _, values = offset.add_mismatch(text, 1)
    spread = np.array(list(values.values()))
    assert np.std(spread) == pytest.approx(0.015, rel=0.08)
    assert abs(np.mean(spread)) < 0.002


def test_missing_cell_or_repeated_value_raises():
    with pytest.raises(ValueError):
        offset.add_mismatch(CELLS.replace(".subckt trimdac", ".subckt trim"), 1)
    with pytest.raises(ValueError):
        offset.add_mismatch(CELLS.replace("N130 unit0 nbias stack0 vss nmos_lvt",
                                          "N130 unit0 nbias stack0 vss nmos_lvt delvtrand=0.01"), 1)
    with pytest.raises(ValueError):
        offset.add_mismatch(".subckt comp a\nN1 a a a a nmos_lvt\n.ends\n.subckt trimdac a\nR1 a 0 1k\n.ends\n", 1)


# ------------------------------------------------------------------------------
# Switching point
# ------------------------------------------------------------------------------

def comparator(difference, offset_v, width=0.4e-3):
    return VDD / (1 + np.exp(-(difference - offset_v) / width))


@pytest.mark.parametrize("offset_v", [12.3e-3, -7.1e-3, 0.4e-3])
def test_switching_point_known_answer(offset_v):
    difference = np.linspace(-0.05, 0.05, 201)
    found = offset.switching_point(difference, comparator(difference, offset_v), VDD / 2)
    assert found == pytest.approx(offset_v, abs=0.05e-3)


def test_switching_point_refuses_bad_sweeps():
    difference = np.linspace(-0.05, 0.05, 201)
    with pytest.raises(ValueError, match="0 times"):
        offset.switching_point(difference, comparator(difference, 0.08), VDD / 2)
    with pytest.raises(ValueError, match="falls"):
        offset.switching_point(difference, VDD - comparator(difference, 0.01), VDD / 2)
    with pytest.raises(ValueError, match="2 times"):
        bump = comparator(difference, -0.01) - comparator(difference, 0.02)
        offset.switching_point(difference, bump, VDD / 2)
    with pytest.raises(ValueError):
        offset.switching_point(difference[:-1], comparator(difference, 0.0), VDD / 2)
    with pytest.raises(ValueError):
        offset.switching_point([0.0, np.nan], [0.0, VDD], VDD / 2)


def test_read_offset_from_sweep_files(tmp_path):
    for part, step in (("coarse", 2e-3), ("fine", 0.05e-3)):
        pad = 0.39 + np.arange(-0.008, 0.002 + step / 2, step) if part == "fine" else np.arange(0.15, 0.63, step)
        out = comparator(pad - 0.39, -4.2e-3)
        rows = [f"{index:.6e} {value:.9e} 0.39 {level:.9e}" for index, (value, level) in enumerate(zip(pad, out))]
        (tmp_path / f"seed_{part}.txt").write_text("v-sweep v(pad) v(vref) v(out)\n" + "\n".join(rows) + "\n")
    assert offset.read_offset(tmp_path, "seed", VDD / 2) == pytest.approx(-4.2e-3, abs=0.02e-3)

    (tmp_path / "seed_fine.txt").unlink()
    with pytest.raises(ValueError):
        offset.read_offset(tmp_path, "seed", VDD / 2)


# ------------------------------------------------------------------------------
# Trim table and worst seed
# ------------------------------------------------------------------------------

def gray_trace(flip, hold=offset.HOLD):
    """Levels held from each edge to the end of its slot, as the transient writes them."""
    slot = np.repeat(np.arange(offset.CODES), 2)
    time = slot * hold + np.tile([offset.EDGE, hold], offset.CODES)
    codes = np.array(offset.gray(offset.CODES))[slot]
    bits = [VDD * ((codes >> bit) & 1) for bit in range(offset.TRIM_BITS)]
    return time, np.where(codes < flip, VDD, 0.0), bits


def test_table_from_gray_walk():
    time, output, bits = gray_trace(23)
    table = offset.table_from_trace(time, output, bits, VDD / 2)
    assert table == [code < 23 for code in range(offset.CODES)]


def test_deck_walk_reads_back_as_every_code():
    corner = type("Corner", (), {"vdd": VDD})()
    lines = [line for line in offset.trim_sources(corner, offset.UNTRIMMED_CODE, sweep=True).splitlines()
             if line.startswith("vt")]
    assert [line.split()[4] for line in lines] == ["0"] * 5 + ["0.7"]
    time = np.linspace(0, offset.CODES * offset.HOLD, 20001)
    bits = []
    for line in lines:
        points = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
        bits.append(np.interp(time, points[:, 0], points[:, 1]))
    flip = 37
    codes = sum((bit > VDD / 2).astype(int) << index for index, bit in enumerate(bits))
    table = offset.table_from_trace(time, np.where(codes < flip, VDD, 0.0), bits, VDD / 2)
    assert table == [code < flip for code in range(offset.CODES)]


def test_table_refuses_short_or_repeated_walk():
    time, output, bits = gray_trace(23)
    keep = time < 40 * offset.HOLD
    with pytest.raises(ValueError):
        offset.table_from_trace(time[keep], output[keep], [bit[keep] for bit in bits], VDD / 2)
    with pytest.raises(ValueError):
        offset.table_from_trace(time, output, [bits[0]] * offset.TRIM_BITS, VDD / 2)


def test_worst_in_both_orders():
    assert offset.worst([1.0, -5.0, 3.0]) == (1, -5.0)
    assert offset.worst([3.0, -5.0, 1.0]) == (1, -5.0)
    assert offset.worst([2.0, -3.0]) == (1, -3.0)
    assert offset.worst([-3.0, 2.0]) == (0, -3.0)
    with pytest.raises(ValueError):
        offset.worst([])


def test_figures_count_a_failed_calibration_with_its_untrimmed_offset():
    results = [
        offset.Seed(1, 30, False, 194, 0.020, 0.002),
        offset.Seed(2, 32, True, 193, -0.140, None),
        offset.Seed(3, 40, False, 194, -0.030, -0.004),
    ]
    values = offset.figures(results)
    assert values["trimmed_mv"] == pytest.approx(140.0)
    assert values["trimmed_worst_seed"] == 2
    assert values["untrimmed_mv"] == pytest.approx(140.0)
    assert values["cal_failures"] == 1

    values = offset.figures(results[::2])
    assert values["trimmed_mv"] == pytest.approx(4.0)
    assert (values["trimmed_worst_seed"], values["trimmed_worst_code"]) == (3, 40)
    assert (values["untrimmed_worst_seed"], values["untrimmed_worst_code"]) == (3, 40)
    assert values["cal_failures"] == 0
    values = offset.figures(results[::-2])
    assert (values["trimmed_worst_seed"], values["untrimmed_worst_seed"]) == (3, 3)


# ------------------------------------------------------------------------------
# offset_cal in Icarus
# ------------------------------------------------------------------------------

def test_parse_logic_result():
    text = "VCD info: nothing\noffset_cal code = 27 fail = 0 cycles = 194\nbench.sv:94: $finish called\n"
    assert offset.parse_logic(text) == offset.Calibration(27, False, 194)
    assert offset.parse_logic("offset_cal code = 32 fail = 1 cycles = 193\n").failed


@pytest.mark.parametrize("text", [
    "",
    "offset_cal code = x fail = 0 cycles = 194\n",
    "offset_cal code = 27 fail = z cycles = 194\n",
    "offset_cal code = 64 fail = 0 cycles = 194\n",
    "offset_cal code = 27 fail = 0\n",
    "offset_cal code = 27 fail = 0 cycles = 194\noffset_cal code = 28 fail = 0 cycles = 194\n",
])
def test_parse_logic_refuses_garbled_output(text):
    with pytest.raises(SimulationError):
        offset.parse_logic(text)


@pytest.fixture(scope="module")
def logic_image(tmp_path_factory):
    return offset.build_logic(tmp_path_factory.mktemp("logic"))


@pytest.mark.parametrize("flip", [20, 45, 1, 63])
def test_logic_lands_beside_the_flip(logic_image, tmp_path, flip):
    table = [code < flip for code in range(offset.CODES)]
    result = offset.run_logic(logic_image, table, tmp_path, "table")
    assert not result.failed
    assert result.code in (flip - 1, flip)


@pytest.mark.parametrize("level", [True, False])
def test_logic_fails_without_a_flip(logic_image, tmp_path, level):
    result = offset.run_logic(logic_image, [level] * offset.CODES, tmp_path, "table")
    assert result.failed


def test_logic_refuses_a_short_table(logic_image, tmp_path):
    with pytest.raises(SimulationError):
        offset.run_logic(logic_image, [True] * 20 + [False] * 43, tmp_path, "table")


def test_build_logic_needs_its_sources(tmp_path):
    with pytest.raises(SimulationError):
        offset.build_logic(tmp_path, sources=(offset.TESTBENCH, tmp_path / "absent.sv"))
