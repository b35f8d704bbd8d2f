"""Alignment and error counting of recovered bits."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.ber import compare


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


SENT = prbs7(191)


def received_with_lag(lag, tail=20, seed=5):
    """The sent bits behind `lag` junk bits, as a lane that starts early would see them."""
    junk = list(np.random.default_rng(seed).integers(0, 2, size=lag))
    return junk + SENT + prbs7(tail)[:tail]


def test_perfect_copy_with_offset():
    result = compare(SENT, received_with_lag(13))
    assert (result.errors, result.compared, result.shift) == (0, 127, -13)


def test_stream_that_starts_late():
    result = compare(SENT, SENT[9:])
    assert (result.errors, result.shift) == (0, 9)


def test_flip_in_compared_window_counts_once():
    received = received_with_lag(13)
    received[13 + 100] ^= 1
    assert compare(SENT, received).errors == 1
    received[13 + 64] ^= 1
    received[13 + 190] ^= 1
    assert compare(SENT, received).errors == 3


def test_flip_in_preamble_is_not_counted():
    received = received_with_lag(13)
    received[13 + 63] ^= 1
    result = compare(SENT, received)
    assert (result.errors, result.shift) == (0, -13)


def test_inverted_stream_is_never_accepted():
    received = [1 - bit for bit in received_with_lag(13)]
    assert compare(SENT, received).errors > 40


def test_short_stream_raises():
    with pytest.raises(ValueError):
        compare(SENT, SENT[70:])
    with pytest.raises(ValueError):
        compare(SENT, SENT[64:190])
    with pytest.raises(ValueError):
        compare(SENT[:150], SENT)


def test_max_shift_limits_search():
    received = received_with_lag(13)
    assert compare(SENT, received, max_shift=20).shift == -13
    assert compare(SENT, SENT[64:]).shift == 64
    with pytest.raises(ValueError):
        compare(SENT, SENT[64:], max_shift=20)
    # with the true shift excluded the best remaining one is far from error-free
    assert compare(SENT, received, max_shift=10).errors > 20


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        compare(SENT, [0, 1, 2] * 100)
    with pytest.raises(ValueError):
        compare([], SENT)
    with pytest.raises(ValueError):
        compare(SENT, "01x1" * 60)
    with pytest.raises(ValueError):
        compare(SENT, SENT, preamble=-1)


def test_string_input():
    text = "".join(str(bit) for bit in received_with_lag(4))
    assert compare(SENT, text).shift == -4


def two_candidates(flips_first, flips_second):
    """A periodic pattern that two shifts (10 and 60) both fit, with sent bits flipped to
    give each of them its own error count."""
    period = list(np.random.default_rng(9).integers(0, 2, size=50))
    received = (period * 6)[10:160]
    sent = period * 6
    for position in range(15, 15 + 2 * flips_first, 2):       # seen by shift 10 only
        sent[position] ^= 1
    for position in range(165, 165 + 2 * flips_second, 2):    # seen by shift 60 only
        sent[position] ^= 1
    return sent, received


@pytest.mark.parametrize("flips_first, flips_second, expected", [(1, 3, 10), (3, 1, 60)])
def test_fewer_errors_wins_in_either_order(flips_first, flips_second, expected):
    sent, received = two_candidates(flips_first, flips_second)
    result = compare(sent, received, preamble=100, count=20)
    assert result.shift == expected
    assert result.errors == 0
