"""Sinusoidal jitter tolerance from the tracking error's extremes against the eye's edges."""

import numpy as np


def extremes(tracking_ui):
    """Lowest and highest tracking error (UI) over a window of words.

    The slice model wraps each word's error into one UI, so the window is unwrapped and
    then moved by whole UI until its mean lies within half a UI of zero.
    """
    errors = np.asarray(tracking_ui, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise ValueError("the tracking error needs a window of two words or more")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the tracking error holds NaN or infinity")
    unwrapped = np.unwrap(errors, period=1.0)
    unwrapped -= np.round(unwrapped.mean())
    return float(unwrapped.min()), float(unwrapped.max())


def timing_margin(low, high, left, right, spacing):
    """The smaller margin (UI) between the tracking error's extremes and the eye's edges.

    The phase spacing error can move the data sampler half of spacing either way.
    """
    values = np.array([low, high, left, right, spacing], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("an extreme, an edge or the spacing is not finite")
    if low > high or left > right:
        raise ValueError("the extremes or the edges are in the wrong order")
    return float(min(right - high, low - left) - 0.5 * spacing)


def margin_ui(low, high, left, right, spacing):
    """Twice the smaller margin, the width left once the tracking error and spacing are taken.

    With the lock at the eye's centre this is the eye's width at threshold less the tracking
    error's peak-to-peak and the spacing.
    """
    return 2 * timing_margin(low, high, left, right, spacing)


def tolerance(amplitudes, lows, highs, dither, left, right, spacing):
    """Largest sinusoidal amplitude (UIpp) whose tracking error stays inside the eye.

    The margin at zero amplitude is that of the dither. Between measured amplitudes it is
    interpolated linearly. Returns (amplitude, whether the largest amplitude measured
    still fitted, so that the figure is only a lower bound).
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0 or lows.shape != amplitudes.shape \
            or highs.shape != amplitudes.shape:
        raise ValueError("amplitudes and extremes must be matching, non-empty lists")
    order = np.argsort(amplitudes)
    amplitudes = np.r_[0.0, amplitudes[order]]
    margins = np.array([timing_margin(dither[0], dither[1], left, right, spacing)]
                       + [timing_margin(low, high, left, right, spacing)
                          for low, high in zip(lows[order], highs[order])])
    if margins[0] < 0:
        return 0.0, False
    for index in range(1, amplitudes.size):
        if margins[index] < 0:
            share = margins[index - 1] / (margins[index - 1] - margins[index])
            return float(amplitudes[index - 1] + share * (amplitudes[index] - amplitudes[index - 1])), False
    return float(amplitudes[-1]), True
