"""Sinusoidal jitter tolerance from the tracking error's extremes against the eye's edges."""

from dataclasses import dataclass

import numpy as np

# the tracking error is read over whole jitter periods, after this many to settle
SETTLE_PERIODS = 3


@dataclass
class JitterExtremes:
    training: object
    dither: tuple                  # (lowest, highest) tracking error without jitter (UI)
    amplitudes_uipp: list
    lows: list                     # lowest tracking error at each amplitude (UI)
    highs: list                    # highest tracking error at each amplitude (UI)
    errors: list                   # PRBS errors counted over each amplitude's window
    frequency_hz: float
    periods: int

    @property
    def dither_uipp(self):
        return self.dither[1] - self.dither[0]

    @property
    def tracking_error_uipp(self):
        return [high - low for low, high in zip(self.lows, self.highs)]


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


# job run inside the simulator process, as tb.training's jobs are

async def extremes_job(harness, parameters, start, amplitudes, frequency_hz, periods, limit_us):
    """Train from start, then read the tracking error's extremes at each amplitude."""
    from tb import training as logic

    model = logic.model_for(parameters, start)
    trained = await logic.train_to_end(harness, model, start, limit_us)
    count = len(amplitudes)
    if not trained.ready:
        nothing = [float("nan")] * count
        return JitterExtremes(trained, (float("nan"),) * 2, list(amplitudes), nothing, list(nothing),
                              [None] * count, frequency_hz, periods)

    await harness.write(logic.CONTROL, logic.PRBS_CHECK)
    words_per_period = int(np.ceil(1 / frequency_hz / logic.word_seconds(harness)))

    async def window():
        first = len(harness.trace.tracking_error_ui)
        await harness.write(logic.ERRORS, 0)
        await harness.run(periods * words_per_period)
        return extremes(harness.trace.tracking_error_ui[first:]), harness.outputs.error_count

    dither, _ = await window()
    lows, highs, errors = [], [], []
    for amplitude in amplitudes:
        model.set_jitter(amplitude, frequency_hz, start_s=model.time_fs * 1e-15)
        await harness.run(SETTLE_PERIODS * words_per_period)
        (low, high), counted = await window()
        lows.append(low)
        highs.append(high)
        errors.append(counted)
    model.set_jitter(0.0)
    return JitterExtremes(trained, dither, list(amplitudes), lows, highs, errors, frequency_hz, periods)


def measure(trainer, parameters, start, amplitudes, frequency_hz, periods, limit_us):
    """extremes_job in one simulator process of a built tb.training.Trainer."""
    from tb import sim
    from tb.training import unwrap

    if periods < 10:
        raise ValueError("the tracking error needs ten jitter periods or more")
    job = sim.job(f"extremes_{start.label}", "model.jitter:extremes_job", parameters=parameters,
                  start=start, amplitudes=list(amplitudes), frequency_hz=frequency_hz,
                  periods=periods, limit_us=limit_us)
    return unwrap(trainer.simulator.run([job], trainer.next_dir("jitter"))[0])
