"""PRBS7 bit source for the slice's benches."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 as a Fibonacci LFSR, b[n] = b[n-7] xor b[n-6].

    Bit 6 of the state holds b[n-7] and bit 5 holds b[n-6]. Each new bit is both the
    output and the bit shifted in at the bottom.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise TypeError(f"seed must be an integer, got {seed!r}")
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"seed must be in 1..127, got {seed}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"count must be a non-negative integer, got {count!r}")

    state = int(seed)
    bits = np.empty(int(count), dtype=np.int8)
    for index in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits
