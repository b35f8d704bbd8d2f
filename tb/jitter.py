"""Tracking error of the logic under sinusoidal jitter, with the loop closed around the slice model."""

from dataclasses import dataclass

import numpy as np

from model.jitter import extremes
from tb import sim
from tb import training as logic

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


# job run inside the simulator process, as tb.training's jobs are

async def extremes_job(harness, parameters, start, amplitudes, frequency_hz, periods, limit_us):
    """Train from start, then read the tracking error's extremes at each amplitude."""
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


def extremes_jobs(parameters, start, amplitudes, frequency_hz, periods, limit_us):
    """The job list of one jitter run, for a built tb.training.Trainer's simulator."""
    if periods < 10:
        raise ValueError("the tracking error needs ten jitter periods or more")
    return [sim.job(f"extremes_{start.label}", "tb.jitter:extremes_job", parameters=parameters,
                    start=start, amplitudes=list(amplitudes), frequency_hz=frequency_hz,
                    periods=periods, limit_us=limit_us)]


def measure(trainer, parameters, start, amplitudes, frequency_hz, periods, limit_us):
    """extremes_job in one simulator process of a built tb.training.Trainer."""
    jobs = extremes_jobs(parameters, start, amplitudes, frequency_hz, periods, limit_us)
    return logic.unwrap(trainer.simulator.run(jobs, trainer.next_dir("jitter"))[0])
