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
            "fine": np.full(count, 16), "boost": np.full(count, 8),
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


def ring_table(home_middle_hz=3.976e9, spacing=1.065):
    """Bands 6.5% apart, band 0 the fastest, 7.5% from the middle code to code 100."""
    middles = home_middle_hz * spacing ** (4 - np.arange(8))
    return np.outer(middles, 1 + 0.075 * (np.arange(1024) - 512) / 412)


def test_home_band_holds_four_ghz_nearest_its_middle():
    assert bench.home_band(ring_table()) == 4
    assert bench.home_band(ring_table(home_middle_hz=4e9 * 1.065 ** 2)) == 6
    stopped = ring_table()
    stopped[2, 512] = 0.0
    with pytest.raises(ValueError):
        bench.home_band(stopped)


@pytest.mark.parametrize("home_middle_hz, between", [(3.976e9, 3), (4.02e9, 4)])
def test_starts_cover_every_band_the_table_between_bands_and_both_rails(home_middle_hz, between):
    chosen = bench.starts(5, ring_table(home_middle_hz))
    assert len(chosen) == 24
    assert all(start.ctle == 5 for start in chosen)
    assert len({start.seed for start in chosen}) == 24
    groups = [bench.group_of(start) for start in chosen]
    assert groups.count("bands") == 16
    for group in ("table", "between", "code100", "code920"):
        members = [start for start, name in zip(chosen, groups) if name == group]
        assert sorted(start.ref_ppm for start in members) == [-300, 300]
    # 4 GHz lies above band 4's middle in the first table and below it in the second, so
    # the band between is the faster neighbour in the first and the slower in the second
    assert {start.band for start in chosen if start.between} == {between}
    assert {start.band for start, name in zip(chosen, groups) if name.startswith("code")} == {4}
    assert {start.band for start, name in zip(chosen, groups) if name == "bands"} == set(range(8))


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
    np.savez(tmp_path / "unknown.npz", **trace([0, 1, 9, 6]))
    with pytest.raises(ValueError):
        plot_training.load_trace(tmp_path / "unknown.npz")


def test_training_plot_draws_the_walk(tmp_path):
    walk = trace([0, 1, 2, 3, 4, 8, 8, 5, 6])
    walk["boost"] = np.array([8, 8, 8, 8, 8, 8, 9, 9, 9])
    plot_training.plot(walk, "code 8", tmp_path / "training.png")
    assert (tmp_path / "training.png").stat().st_size > 1000


def test_walk_starts_write_both_end_codes_on_the_table():
    walks = bench.walk_starts(25)
    assert [start.ctle for start in walks] == [0, 15]
    assert all(start.band is None and start.ref_ppm == -300 for start in walks)
    assert [start.seed for start in walks] == [25, 26]
    chosen = bench.starts(8, ring_table()) + walks
    assert len({start.seed for start in chosen}) == 26


def merit_table(merits):
    return {code: {"eye_height": 1.0, "eye_width_ui": value} for code, value in merits.items()}


def found_with(merits, pick):
    return SimpleNamespace(tables={"channel14": merit_table(merits)}, ctle={"channel14": pick})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_ratio_takes_the_lowest_adapted_code_in_either_order(order):
    # merits 0.6 at code 7, 0.8 at code 8 (the best) and 0.4 at code 15
    found = found_with({7: 0.6, 8: 0.8, 15: 0.4}, pick=8)
    runs = [SimpleNamespace(ctle=8), SimpleNamespace(ctle=7)]
    runs = [runs[index] for index in order]
    ratio, worst = bench.worst_ratio(found, "channel14", runs)
    assert ratio == pytest.approx(0.75)
    assert runs[worst].ctle == 7
    runs.append(SimpleNamespace(ctle=15))
    assert bench.worst_ratio(found, "channel14", runs) == (pytest.approx(0.5), 2)


def test_worst_ratio_refuses_no_trainings_or_a_code_without_a_merit():
    found = found_with({7: 0.6, 8: 0.8}, pick=8)
    with pytest.raises(ValueError):
        bench.worst_ratio(found, "channel14", [])
    with pytest.raises(ValueError, match="no row"):
        bench.worst_ratio(found, "channel14", [SimpleNamespace(ctle=12)])
    with pytest.raises(ValueError):
        bench.worst_ratio(found, "channel22", [SimpleNamespace(ctle=8)])
