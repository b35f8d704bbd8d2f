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


# error-rate estimates

from model import ber  # noqa: E402


def test_q_function_and_its_inverse():
    assert ber.q_function(0.0) == pytest.approx(0.5)
    assert ber.q_function(1.0) == pytest.approx(0.158655, rel=1e-5)
    assert ber.q_function(-1.0) == pytest.approx(1 - 0.158655, rel=1e-5)
    assert ber.Q_1E12 == pytest.approx(7.0345, abs=1e-3)
    assert ber.q_inverse(1e-3) == pytest.approx(3.0902, abs=1e-3)
    for rate in (0.7, 0.0, -1e-12):
        with pytest.raises(ValueError):
            ber.q_inverse(rate)


def test_vertical_threshold_counts_both_sides():
    assert ber.vertical_threshold(5e-3, 1e-6, 12e-3) == pytest.approx(
        2 * (5e-3 + 1e-6 + 7.0345 * 12e-3), rel=1e-4)
    assert ber.vertical_threshold(0.0, 0.0, 1e-3, rate=1e-3) == pytest.approx(2 * 3.0902e-3, rel=1e-3)
    for bad in ((-1e-3, 0.0, 1e-3), (0.0, float("nan"), 1e-3), (0.0, 0.0, "1e-3")):
        with pytest.raises(ValueError):
            ber.vertical_threshold(*bad)


def test_random_jitter_takes_a_ninth_of_a_ui():
    assert ber.random_jitter_ui(0.5e-12, 62.5e-12) == pytest.approx(0.11255, rel=1e-3)
    with pytest.raises(ValueError):
        ber.random_jitter_ui(0.5e-12, 0.0)


def triangle(centre=0.0, bins=256):
    phases = (np.arange(bins) + 0.5) / bins - 0.5
    return phases, 0.4 * (1 - 4 * np.abs(phases - centre))


def test_bathtub_without_jitter_meets_the_vertical_threshold():
    phases, opening = triangle()
    rates, width = ber.bathtub(phases, opening, 5e-3, 2e-3, 0.0)
    threshold = ber.vertical_threshold(5e-3, 0.0, 2e-3)
    # opening >= threshold over a width of 0.5 (1 - threshold / 0.4)
    assert width == pytest.approx(0.5 * (1 - threshold / 0.4), abs=2e-3)
    assert rates[np.argmin(np.abs(phases))] < 1e-100
    assert rates[0] == pytest.approx(0.5)


@pytest.mark.parametrize("centre", [-0.1, 0.1])
def test_bathtub_jitter_narrows_it_wherever_the_eye_sits(centre):
    phases, opening = triangle(centre)
    _, plain = ber.bathtub(phases, opening, 5e-3, 2e-3, 0.0)
    rates, jittered = ber.bathtub(phases, opening, 5e-3, 2e-3, 0.01)
    assert plain - 2 * 7.04 * 0.01 < jittered < plain - 0.01
    inside = phases[rates <= 1e-12]
    assert 0.5 * (inside.min() + inside.max()) == pytest.approx(centre, abs=0.01)


def test_bathtub_of_a_closed_eye_is_zero_wide():
    phases, opening = triangle()
    assert ber.bathtub(phases, opening - 0.5, 5e-3, 2e-3, 0.0)[1] == 0.0


def test_bathtub_refuses_garbled_input():
    phases, opening = triangle()
    with pytest.raises(ValueError):
        ber.bathtub(phases, opening[:-1], 5e-3, 2e-3, 0.0)
    with pytest.raises(ValueError):
        ber.bathtub(phases, opening, 5e-3, 0.0, 0.0)
    with pytest.raises(ValueError):
        ber.bathtub(phases[::-1], opening, 5e-3, 2e-3, 0.0)
    garbled = opening.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        ber.bathtub(phases, garbled, 5e-3, 2e-3, 0.0)
