# ==============================================================================
# test_prbs.py    PRBS7 generator tests
# ==============================================================================

import pytest

from microburst.prbs import PRBS7_PERIOD, prbs7


def test_first_bits_from_all_ones():
    bits = prbs7(16, 0x7F)
    assert "".join(map(str, bits)) == "0000001000001100"


def test_period_is_127():
    bits = prbs7(3 * PRBS7_PERIOD, 0x01)
    assert PRBS7_PERIOD == 127
    assert bits[127:254] == bits[:127]
    assert bits[1:128] != bits[:127]
    assert sum(bits[:127]) == 64


def test_seed_shifts_sequence():
    reference = prbs7(2 * PRBS7_PERIOD, 0x7F)
    other = prbs7(PRBS7_PERIOD, 0x0F)
    assert other != reference[:127]
    assert any(reference[k:k + 127] == other for k in range(127))


@pytest.mark.parametrize("seed", [0, 128, -1, 1.0])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)
