# ============================================================================
# tests/test_prbs.py : PRBS7 pattern and bit comparison
# ============================================================================
import numpy as np
import pytest

from fanburst import prbs


def test_prbs7_period_and_weight():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert prbs.check_prbs7(bits) == (0, 247)


def test_preamble_alternates():
    assert prbs.preamble(6).tolist() == [1, 0, 1, 0, 1, 0]


def test_compare_finds_lag_and_errors():
    sent = prbs.prbs7(143)
    received = sent[5:].copy()
    received[[10, 40]] ^= 1
    errors, bits, lag = prbs.compare(sent, received, max_shift=12)
    assert (errors, bits, lag) == (2, 138, 5)


def test_compare_inverted_stream_is_all_wrong():
    sent = prbs.prbs7(127)
    errors, bits, lag = prbs.compare(sent, 1 - sent, max_shift=0)
    assert errors == bits == 127


def test_check_counts_a_flipped_bit():
    bits = prbs.prbs7(100)
    bits[50] ^= 1
    errors, _ = prbs.check_prbs7(bits)
    assert errors == 3


@pytest.mark.parametrize("bad", [[], [0, 1, 2, 1, 0, 1, 1, 0, 1]])
def test_compare_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        prbs.compare(prbs.prbs7(10), np.array(bad), max_shift=2)
    with pytest.raises(ValueError):
        prbs.check_prbs7(np.array(bad))
