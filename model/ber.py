"""Bit comparison of a recovered stream against the bits sent."""

from dataclasses import dataclass

import numpy as np

from model.measure import as_bits


@dataclass
class Result:
    errors: int
    compared: int
    shift: int      # received[i] corresponds to sent[i + shift]


def error_counts(sent, received, shifts):
    """Errors and overlap length of received against sent at each shift."""
    counts = []
    for shift in shifts:
        low = max(0, -shift)
        high = min(received.size, sent.size - shift)
        if high <= low:
            counts.append((0, 0))
            continue
        errors = int(np.count_nonzero(received[low:high] != sent[low + shift:high + shift]))
        counts.append((errors, high - low))
    return counts


def compare(sent, received, preamble=64, count=127, max_shift=None):
    """Align received to sent and count errors on sent bits preamble .. preamble+count-1.

    Only shifts that place a received bit on every compared bit are tried. The shift with
    the lowest error fraction over the whole overlap wins, ties going to the smallest
    shift magnitude. Polarity is never inverted.
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    if not (isinstance(preamble, (int, np.integer)) and isinstance(count, (int, np.integer))):
        raise ValueError("preamble and count must be integers")
    if preamble < 0 or count < 1:
        raise ValueError("preamble must be non-negative and count positive")
    last = preamble + count - 1
    if last >= sent.size:
        raise ValueError(f"sent has {sent.size} bits, fewer than preamble + count = {last + 1}")

    # received[last - shift] and received[preamble - shift] must both exist
    low, high = last - (received.size - 1), preamble
    if max_shift is not None:
        if max_shift < 0:
            raise ValueError("max_shift must be non-negative")
        low, high = max(low, -max_shift), min(high, max_shift)
    if high < low:
        raise ValueError(f"the {received.size} received bits cannot cover sent bits "
                         f"{preamble} .. {last} at any allowed shift")

    shifts = sorted(range(low, high + 1), key=lambda s: (abs(s), s))
    counts = error_counts(sent, received, shifts)
    best = min(range(len(shifts)), key=lambda n: counts[n][0] / counts[n][1])
    shift = shifts[best]

    window = slice(preamble - shift, last - shift + 1)
    errors = int(np.count_nonzero(received[window] != sent[preamble:last + 1]))
    return Result(errors=errors, compared=count, shift=shift)
