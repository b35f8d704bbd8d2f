"""PRBS through the trained logic while the ring drifts with temperature and supply."""

from dataclasses import dataclass

import numpy as np

from tb import sim
from tb import training as logic

STATUS = 0x01
TRACK_LIMIT = 0x04


@dataclass
class DriftRun:
    training: object
    words: int                     # words checked over the drift
    errors: int                    # PRBS errors counted over them
    coarse_range: tuple            # lowest and highest coarse code over the drift
    fine_range: tuple              # lowest and highest fine code over the drift
    carries: int                   # coarse code changes over the drift
    track_limit: bool              # the fine integrator asked for a coarse code past 0 or 1023
    worst_tracking_ui: float       # largest tracking error from the lock point over the drift
    trace: dict                    # time (us), ring scale, coarse and fine codes, a row a sample


def path_scale(points, time_us):
    """Ring scale at time_us on a path of (time_us, scale) corners, held past either end."""
    times = np.array([point[0] for point in points], dtype=float)
    scales = np.array([point[1] for point in points], dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0) or np.any(scales <= 0):
        raise ValueError("a drift path needs two or more points in rising time with positive scales")
    # logarithmic between corners, so a ramp moves the ring at a steady rate in ppm
    return float(np.exp(np.interp(time_us, times, np.log(scales))))


# job run inside the simulator process, as tb.training's jobs are

async def drift_job(harness, parameters, start, points, limit_us, every=64):
    """Train from start at the path's first scale, then check PRBS along the path."""
    model = logic.model_for(parameters, start)
    model.set_ring_scale(path_scale(points, points[0][0]))
    trained = await logic.train_to_end(harness, model, start, limit_us)
    if not trained.ready:
        return DriftRun(trained, 0, 0, (0, 0), (0, 0), 0, False, float("nan"), {})

    await harness.write(logic.CONTROL, logic.PRBS_CHECK)
    await harness.write(logic.ERRORS, 0)
    begin_fs = model.time_fs
    end_us = points[-1][0] - points[0][0]
    first = len(harness.trace.tracking_error_ui)
    lock_point = float(np.mean(harness.trace.tracking_error_ui[max(0, first - 256):first]))
    coarse = [harness.outputs.coarse]
    fine = [harness.outputs.fine]
    trace = {"time_us": [], "scale": [], "coarse": [], "fine": []}
    words = 0
    while True:
        elapsed_us = (model.time_fs - begin_fs) * 1e-9
        if elapsed_us >= end_us:
            break
        scale = path_scale(points, points[0][0] + elapsed_us)
        model.set_ring_scale(scale)
        outputs = await harness.step()
        words += 1
        coarse.append(outputs.coarse)
        fine.append(outputs.fine)
        if words % every == 0:
            trace["time_us"].append(elapsed_us)
            trace["scale"].append(scale)
            trace["coarse"].append(outputs.coarse)
            trace["fine"].append(outputs.fine)
    errors = harness.outputs.error_count
    status = await harness.read(STATUS)
    tracking = np.asarray(harness.trace.tracking_error_ui[first:], dtype=float) - lock_point
    tracking = (tracking + 0.5) % 1.0 - 0.5
    coarse = np.asarray(coarse)
    trained.trace = {}
    return DriftRun(trained, words, int(errors), (int(coarse.min()), int(coarse.max())),
                    (int(min(fine)), int(max(fine))), int(np.count_nonzero(np.diff(coarse))),
                    bool(status & TRACK_LIMIT), float(np.max(np.abs(tracking))) if tracking.size else 0.0,
                    trace)


def drift_jobs(cases, limit_us):
    """Jobs of (label, parameters, start, points) cases, for a built tb.training.Trainer."""
    return [sim.job(f"drift_{label}", "tb.drift:drift_job", parameters=parameters, start=start,
                    points=[tuple(point) for point in points], limit_us=limit_us)
            for label, parameters, start, points in cases]


def measure(trainer, cases, limit_us=logic.LIMIT_US, processes=2):
    """drift_job for every case, in order."""
    results = trainer.simulator.run_split(drift_jobs(cases, limit_us), trainer.next_dir("drift"),
                                          processes)
    return [logic.unwrap(result) for result in results]
