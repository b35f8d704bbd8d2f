import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model_bench", "benches/model.py")
plot_training = load("plot_training", "benches/plot_training.py")


def trace(states, errors=None, coarse=None):
    count = len(states)
    return {"time_us": np.arange(count) * 0.016, "state": np.asarray(states),
            "band": np.full(count, 3), "coarse": np.asarray(coarse or range(500, 500 + count)),
            "fine": np.full(count, 16),
            "frequency_error_ppm": np.asarray(errors if errors is not None else np.zeros(count)),
            "phase_error_ui": np.zeros(count), "tracking_error_ui": np.zeros(count)}


def test_gear_changes_read_the_first_word_of_each_gear():
    states = [0, 1, 2, 3, 3, 4, 4, 5, 4, 5, 6]
    errors = [0, 0, 0, 900, 800, 450, 300, 120, 100, 90, 40]
    changes = bench.gear_changes(trace(states, errors), words=2)
    assert changes["acquisition"]["frequency_error_ppm"] == pytest.approx(850)
    assert changes["acquisition"]["coarse"] == 505
    assert changes["tracking"]["frequency_error_ppm"] == pytest.approx(375)
    assert changes["tracking"]["fine"] == 16
    assert changes["ready"]["time_us"] == pytest.approx(10 * 0.016)
    assert bench.gear_changes(trace([0, 1, 2, 3]))["tracking"] is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_gear_change_takes_the_largest_error_of_either_sign(order):
    small = SimpleNamespace(trace=trace([3, 3, 4, 5, 6], [0, 200, 50, 10, 0]))
    large = SimpleNamespace(trace=trace([3, 3, 4, 5, 6], [0, -600, -90, 10, 0]))
    trainings = [(small, large)[index] for index in order]
    worst = bench.worst_gear_changes(trainings)
    assert worst["acquisition"]["frequency_error_ppm"] == pytest.approx(-300)
    assert worst["tracking"]["frequency_error_ppm"] == pytest.approx(-230)


def training(ready, training_us, end_us):
    return SimpleNamespace(ready=ready, training_us=training_us, end_us=end_us)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_training_time_is_the_worst_start(order):
    runs = [training(True, 48.0, 48.0), training(True, 61.5, 61.5)]
    runs = [runs[index] for index in order]
    assert bench.training_time(runs) == (61.5, runs.index(max(runs, key=lambda r: r.training_us)))


def test_a_start_that_never_got_ready_counts_its_whole_run():
    runs = [training(True, 48.0, 48.0), training(False, None, 150.0)]
    assert bench.training_time(runs) == (150.0, 1)


def test_a_start_that_failed_early_still_counts_the_limit():
    # a sequencer that fails at 62 us stops the run there, but it never reaches ready
    runs = [training(False, None, 62.7), training(True, 49.0, 49.0)]
    assert bench.training_time(runs, limit_us=150.0) == (150.0, 0)
    with pytest.raises(ValueError):
        bench.training_time([])


def test_jitter_tolerance_interpolates_where_the_budget_meets_the_width():
    amplitudes = [0.1, 0.2, 0.4]
    errors = [0.10, 0.20, 0.60]
    # with 0.06 of spacing the error may reach 0.44 at a width of 0.5, 60% of the way to 0.4
    tolerance, bound = bench.jitter_tolerance(amplitudes, errors, 0.04, 0.5)
    assert tolerance == pytest.approx(0.32)
    assert not bound
    assert bench.jitter_tolerance(amplitudes[::-1], errors[::-1], 0.04, 0.5)[0] == pytest.approx(tolerance)


def test_jitter_tolerance_bounds_and_failures():
    assert bench.jitter_tolerance([0.1, 0.2], [0.1, 0.2], 0.04, 0.9) == (0.2, True)
    assert bench.jitter_tolerance([0.1, 0.2], [0.1, 0.2], 0.5, 0.5) == (0.0, False)
    with pytest.raises(ValueError):
        bench.jitter_tolerance([0.1, 0.2], [0.1, float("nan")], 0.04, 0.5)
    with pytest.raises(ValueError):
        bench.jitter_tolerance([0.1, 0.2], [0.1], 0.04, 0.5)


def test_training_trace_must_be_whole(tmp_path):
    good = trace([0, 1, 2, 3, 4, 5, 6])
    np.savez(tmp_path / "good.npz", label="band3", **good)
    loaded, label = plot_training.load_trace(tmp_path / "good.npz")
    assert label == "band3" and loaded["state"][-1] == 6
    with pytest.raises(FileNotFoundError):
        plot_training.load_trace(tmp_path / "none.npz")
    np.savez(tmp_path / "short.npz", **{name: value[:-1] if name == "fine" else value
                                        for name, value in good.items()})
    with pytest.raises(ValueError):
        plot_training.load_trace(tmp_path / "short.npz")
    np.savez(tmp_path / "missing.npz", **{name: value for name, value in good.items()
                                          if name != "phase_error_ui"})
    with pytest.raises(ValueError):
        plot_training.load_trace(tmp_path / "missing.npz")
