"""Bit comparison of a recovered stream against the bits sent, and error-rate estimates."""

import math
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


# error-rate estimates

def q_function(x):
    """Gaussian tail probability Q(x)."""
    x = np.asarray(x, dtype=float)
    return 0.5 * np.vectorize(math.erfc, otypes=[float])(x / math.sqrt(2.0))


def q_inverse(rate):
    """x with Q(x) = rate, for 0 < rate < 0.5."""
    if not 0 < rate < 0.5:
        raise ValueError(f"error rate {rate!r} lies outside 0 .. 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if q_function(middle) > rate:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


Q_1E12 = q_inverse(1e-12)


def check_figure(value, name, positive=False):
    if (isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating))
            or not np.isfinite(value)):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if value < 0 or (positive and value == 0):
        raise ValueError(f"{name} must be {'positive' if positive else 'non-negative'}, got {value!r}")
    return float(value)


def vertical_threshold(offset, resolution, noise, rate=1e-12):
    """Inner eye opening needed at the rate: 2 (offset + resolution + Q^-1(rate) noise)."""
    offset = check_figure(offset, "offset")
    resolution = check_figure(resolution, "resolution")
    noise = check_figure(noise, "noise")
    return 2 * (offset + resolution + q_inverse(rate) * noise)


def random_jitter_ui(rj_s, ui, rate=1e-12):
    """Peak-to-peak timing that random jitter takes at the rate, in UI."""
    return 2 * q_inverse(rate) * check_figure(rj_s, "random jitter") / check_figure(ui, "ui", True)


def bathtub(phases, opening, static, noise, rj_ui, rate=1e-12):
    """Estimated error rate against sampling phase, and the width where it stays under rate.

    At each phase the worst pattern's half opening, less the static terms (offset and
    resolution), faces Gaussian noise. Random jitter then spreads each phase's rate over
    its neighbours as a Gaussian of rj_ui rms. Beyond the fold the eye counts as closed.
    """
    phases = np.asarray(phases, dtype=float)
    opening = np.asarray(opening, dtype=float)
    if phases.ndim != 1 or phases.shape != opening.shape or phases.size < 8:
        raise ValueError("bathtub needs matching phases and openings, eight or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(opening))):
        raise ValueError("bathtub input holds NaN or infinity")
    step = np.diff(phases)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("bathtub phases must rise evenly")
    static = check_figure(static, "static offset")
    noise = check_figure(noise, "noise", positive=True)
    rj_ui = check_figure(rj_ui, "random jitter")

    voltage = np.minimum(q_function((opening / 2 - static) / noise), 0.5)
    spread = int(np.ceil(8 * rj_ui / step[0]))
    if spread:
        offsets = np.arange(-spread, spread + 1) * step[0]
        kernel = np.exp(-0.5 * (offsets / rj_ui) ** 2)
        padded = np.concatenate([np.full(spread, 0.5), voltage, np.full(spread, 0.5)])
        rates = np.convolve(padded, kernel / kernel.sum(), mode="valid")
    else:
        rates = voltage

    best = int(np.argmin(rates))
    if rates[best] > rate:
        return rates, 0.0
    log_rates, log_rate = np.log10(np.maximum(rates, 1e-300)), np.log10(rate)

    def edge(direction):
        index = best
        while 0 <= index + direction < rates.size and rates[index + direction] <= rate:
            index += direction
        if not 0 <= index + direction < rates.size:
            return phases[index] + direction * step[0] / 2
        inner, outer = log_rates[index], log_rates[index + direction]
        fraction = (log_rate - inner) / (outer - inner)
        return phases[index] + direction * fraction * step[0]

    return rates, float(edge(+1) - edge(-1))
