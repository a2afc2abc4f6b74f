# ==============================================================================
# test_wave.py    wrdata reader tests
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from microburst.wave import read

CASES = Path(__file__).parent / "cases"


def test_pairs_with_names():
    waves = read(CASES / "wrdata_pairs.txt", ["v(a)", "v(b)"])
    t, v = waves["v(b)"]
    assert list(waves) == ["v(a)", "v(b)"]
    assert t == pytest.approx([0, 0.2e-12, 0.4e-12, 0.6e-12])
    assert v[2] == pytest.approx(8.39776056e-08)
    assert waves["v(a)"][1][3] == pytest.approx(4.2e-4)


def test_pairs_with_header():
    waves = read(CASES / "wrdata_named.txt")
    assert list(waves) == ["v(a)", "i(vdd)"]
    assert waves["i(vdd)"][1][2] == pytest.approx(-2.79916022e-07)


def test_single_scale_header():
    waves = read(CASES / "wrdata_single.txt")
    assert list(waves) == ["v(a)", "v(b)", "i(vdd)"]
    t, v = waves["v(b)"]
    assert np.array_equal(t, waves["i(vdd)"][0])
    assert v[1] == pytest.approx(2.79944011e-08)


def test_caller_names_replace_header():
    waves = read(CASES / "wrdata_named.txt", ["pad", "ivdd"])
    assert waves["ivdd"][1][1] == pytest.approx(-1.39972006e-07)


@pytest.mark.parametrize("case, names", [
    ("wrdata_missing.txt", ["v(a)", "v(b)"]),
    ("wrdata_ragged.txt", ["v(a)", "v(b)"]),
    ("wrdata_garbled.txt", ["v(a)", "v(b)"]),
    ("wrdata_pairs.txt", ["v(a)", "v(b)", "v(c)"]),
    ("wrdata_pairs.txt", ["v(a)"]),
    ("wrdata_pairs.txt", None),
    ("wrdata_named.txt", ["v(a)"]),
])
def test_bad_input_raises(case, names):
    with pytest.raises(ValueError):
        read(CASES / case, names)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        read(path, ["v(a)"])


def test_single_scale_without_header(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("0 0.1 0.2 0.3\n1e-12 0.4 0.5 0.6\n")
    waves = read(path, ["a", "b", "c"])
    assert waves["c"][0] == pytest.approx([0, 1e-12])
    assert waves["c"][1] == pytest.approx([0.3, 0.6])
