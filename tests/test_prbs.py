import numpy as np
import pytest

from model.prbs import PERIOD, prbs7


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def test_period_is_127():
    bits = prbs7(3 * PERIOD)
    assert PERIOD == 127
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    for shift in range(1, PERIOD):
        assert not np.array_equal(bits[:PERIOD], bits[shift:shift + PERIOD])


def test_balance_and_runs():
    period = prbs7(PERIOD)
    assert int(period.sum()) == 64
    assert int((period == 0).sum()) == 63
    # Runs wrap around the period boundary, so look at two periods.
    twice = prbs7(2 * PERIOD)
    assert longest_run(twice, 1) == 7
    assert longest_run(twice, 0) == 6


def test_first_byte_for_seed_7f():
    # b[-7..-1] = 1 from the seed. b0..b5 = 1 xor 1 = 0, b6 = b[-1] xor b0 = 1,
    # b7 = b0 xor b1 = 0.
    assert prbs7(8, seed=0x7F).tolist() == [0, 0, 0, 0, 0, 0, 1, 0]


def test_other_seed_is_a_shift():
    reference = prbs7(2 * PERIOD)
    other = prbs7(PERIOD, seed=0x01)
    assert any(np.array_equal(other, reference[shift:shift + PERIOD]) for shift in range(PERIOD))


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_garbled_seed_raises():
    with pytest.raises(TypeError):
        prbs7(10, seed="7f")
