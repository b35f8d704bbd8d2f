import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from characterise import chain_char, channel_char, sampler_char, slice_char, spice
from model import codes, pda

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("reach_bench", ROOT / "benches" / "reach.py")
reach = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reach)

W = 2 * np.pi
F = np.geomspace(1e6, 40e9, 921)
S = 2j * np.pi * F
CHAIN_F = chain_char.log_grid(per_decade=20)
CHAIN_S = 2j * np.pi * CHAIN_F
CONTEXT = ("* tt\n.param vdd=0.7\n", "* cells\n")


def row(height, width):
    return {"eye_height": height, "eye_width_ui": width}


# Merit of a training against the best code

def stand_in(heights, pick=3):
    tables = {"channel18": {code: row(height, 0.5) for code, height in heights.items()}}
    return SimpleNamespace(tables=tables, ctle={"channel18": pick})


@pytest.mark.parametrize("heights", [{3: 0.2, 9: 0.4}, {3: 0.4, 9: 0.2}])
def test_merit_ratio_holds_the_code_against_the_best_in_either_order(heights):
    found = stand_in(heights)
    better, worse = sorted(heights, key=heights.get, reverse=True)
    assert reach.merit_ratio(found, "channel18", SimpleNamespace(ready=True, boost=better)) == 1.0
    assert reach.merit_ratio(found, "channel18",
                             SimpleNamespace(ready=True, boost=worse)) == pytest.approx(0.5)


def test_a_training_that_never_got_ready_has_no_merit():
    found = stand_in({3: 0.2, 9: 0.4})
    assert reach.merit_ratio(found, "channel18", SimpleNamespace(ready=False, boost=9)) == 0.0


@pytest.mark.parametrize("heights, code", [({3: 0.2, 9: 0.4}, 5), ({3: -0.1, 9: 0.0}, 9),
                                           ({3: np.nan, 9: 0.4}, 9)])
def test_merit_ratio_refuses_what_it_cannot_judge(heights, code):
    with pytest.raises(ValueError):
        reach.merit_ratio(stand_in(heights), "channel18", SimpleNamespace(ready=True, boost=code))


# The bench on stand-in blocks

def channel(pole):
    return F, np.exp(-S * 500e-12) / ((1 + S / (W * pole)) * (1 + S / (W * 10e9)))


def ctle(code):
    zero = 20e9 * 10 ** (-code * np.log10(20) / 15)
    H = 3 * (CHAIN_S + W * zero) / (CHAIN_S + W * 20e9) / (1 + CHAIN_S / (W * 20e9))
    return CHAIN_F, H * np.exp(-CHAIN_S * 10e-12)


@pytest.fixture
def blocks(monkeypatch):
    """Stand-in blocks that log every call, and fail the one named in `failing`."""
    calls = []
    state = {"failing": None}

    def log(name, value):
        calls.append(name)
        if name == state["failing"]:
            raise spice.SpiceError(f"{name} failed")
        return value

    poles = {"channel18": 1.2e9, "channel22": 0.8e9, "channel26": 0.6e9, "channel28": 0.5e9}
    monkeypatch.setattr(channel_char, "channel_ac",
                        lambda context, workdir, name: log(name, channel(poles[name])))

    def chain_ac(context, workdir, code, freqs=None, cal=False, output=chain_char.SAMPLER_INPUTS):
        f, H = ctle(code)
        return log("cal_ac", (f, 1e-4 * H)) if cal else log(f"chain{code}", (f, H))

    vin = np.linspace(-0.3, 0.3, 241)
    monkeypatch.setattr(chain_char, "chain_ac", chain_ac)
    monkeypatch.setattr(chain_char, "chain_limit",
                        lambda context, workdir, code: log("limit", (vin, 0.4 * np.tanh(25 * vin))))
    monkeypatch.setattr(chain_char, "chain_noise",
                        lambda context, workdir, code: log(f"noise{code}", 1e-3 * (1 + code / 15)))
    monkeypatch.setattr(chain_char, "cal_operating_point",
                        lambda context, workdir, code: log("cal_op", (2e-3, 0.48)))
    monkeypatch.setattr(sampler_char, "regeneration", lambda context, workdir, cm, threshold=0.0:
                        log("regeneration", {"tint": 30e-12, "tau_reg": 6e-12, "gint": 4.0}))
    monkeypatch.setattr(sampler_char, "thresholds", lambda context, workdir, cm:
                        log("thresholds", {15: -4e-3, 16: 1e-3, 17: 6e-3}))
    monkeypatch.setattr(sampler_char, "reversals", lambda context, workdir, cm: log("reversals", 0))
    times = np.arange(-10e-12, 12e-12, 2e-12)
    weights = np.exp(-0.5 * (times / 4e-12) ** 2)
    monkeypatch.setattr(sampler_char, "aperture", lambda context, workdir, tint, threshold, cm:
                        log("aperture", {"t": times, "w": weights / weights.sum(),
                                         "span": 10e-12, "decision_delay": 9e-12, "coverage": 1.0}))
    monkeypatch.setattr(slice_char, "ring_table", lambda context, workdir: log("ring", None))
    return calls, state


# tracking error under jitter of every stand-in jitter run (UI)
EXTREMES = (-0.12, 0.09)


class StandInTrainings:
    """Ends each start at the code that adapted() gives it, and keeps every job."""

    def __init__(self, monkeypatch, adapted, ready=lambda channel, start: True):
        self.jobs = []
        self.found = None
        self.adapted = adapted
        self.ready = ready
        monkeypatch.setattr(slice_char, "trainer", lambda workdir: "built")
        monkeypatch.setattr(reach, "train", self.train)

    def train(self, bench, jobs):
        assert bench == "built"
        self.jobs += jobs
        results = []
        for parameters, start, jittered in jobs:
            name = self.channel_of(parameters)
            ready = self.ready(name, start)
            boost = self.adapted(name, start)
            training = SimpleNamespace(
                start=start, ready=ready, state=6 if ready else 8, fail_code=0 if ready else 0x70,
                ctle=min(boost, 15), boost=boost, reach=boost > 15, tcode=max(boost - 16, 0),
                ctle_rail=False, ctle_steps=3, vote_total=-40,
                adapt_us=4.0 + start.ctle, training_us=60.0 + start.ctle if ready else None,
                end_us=150.0)
            if jittered:
                low, high = EXTREMES if ready else (np.nan, np.nan)
                training = SimpleNamespace(training=training, lows=[low], highs=[high])
            results.append(training)
        return results

    def channel_of(self, parameters):
        """The channel whose pulse at code 8 the parameters carry."""
        names = [name for name, table in self.found.tables.items()
                 if np.allclose(parameters.pulses[8][1], pda.LEVEL * table[8]["pulse"][1])]
        assert len(names) == 1
        return names[0]


def run(monkeypatch, tmp_path, adapted, ready=lambda channel, start: True):
    trainings = StandInTrainings(monkeypatch, adapted, ready)
    original = slice_char.characterise

    def characterise(*arguments, **keywords):
        trainings.found = original(*arguments, **keywords)
        return trainings.found

    monkeypatch.setattr(slice_char, "characterise", characterise)
    return reach.run(CONTEXT, tmp_path), trainings


def test_every_code_is_characterised_once_and_shared_by_every_channel(blocks, monkeypatch, tmp_path):
    calls, _ = blocks
    result, _ = run(monkeypatch, tmp_path, lambda name, start: 8)
    chain_runs = [name for name in calls if name.startswith("chain")]
    assert sorted(chain_runs) == sorted(f"chain{code}" for code in range(32))
    assert sorted(name for name in calls if name.startswith("noise")) == sorted(
        f"noise{code}" for code in range(32))
    for name in ("channel18", "channel22", "channel26", "channel28"):
        assert calls.count(name) == 1
        assert set(result["found"].tables[name]) == set(range(32))
    # no ring runs, because the trainings take the logic bench's stated table
    assert "ring" not in calls
    ring_hz, fine_ppm = reach.stated_ring()
    assert ring_hz.shape == (8, 1024) and fine_ppm.shape == (32,)
    assert result["found"].ring_hz == pytest.approx(ring_hz)


def test_trainings_start_at_reset_and_at_both_rails_on_each_channel(blocks, monkeypatch, tmp_path):
    _, trainings = run(monkeypatch, tmp_path, lambda name, start: 8)
    starts = [start for _, start, _ in trainings.jobs]
    assert [reach.start_boost(start) for start in starts] == [8, 0, 15] + [8, 0, 31] * 3
    assert [start.long_reach for start in starts] == [False] * 3 + [True] * 9
    assert not any(start.manual for start in starts)
    assert all(start.ref_hz == pytest.approx(125e6) for start in starts)
    channels = [trainings.channel_of(parameters) for parameters, _, _ in trainings.jobs]
    assert channels == ["channel18"] * 3 + ["channel22"] * 3 + ["channel26"] * 3 + ["channel28"] * 3
    # only the start from reset's code carries the jitter run
    assert [jittered for _, _, jittered in trainings.jobs] == [True, False, False] * 4
    assert set(trainings.jobs[0][0].pulses) == set(range(32))


@pytest.mark.parametrize("low_start", [0, 31])
def test_figures_hold_the_worst_start_against_the_best_code(blocks, monkeypatch, tmp_path, low_start):
    # one start on the 22 dB channel stops two codes below the others
    def adapted(name, start):
        best = 10 if name == "channel18" else 13
        return best - 2 if (name, reach.start_boost(start)) == ("channel22", low_start) else best

    result, _ = run(monkeypatch, tmp_path, adapted)
    figures, found = result["figures"], result["found"]
    for name, suffix in (("channel18", "18db"), ("channel22", "22db")):
        table = found.tables[name]
        best = max(table, key=lambda code: (codes.merit(table[code]), -code))
        assert figures[f"ctle_best_{suffix}"] == best
        assert figures[f"ctle_pick_{suffix}"] == found.ctle[name]
        assert figures[f"ctle_code_{suffix}"] == adapted(name, SimpleNamespace(ctle=8, reach=False, tcode=0))
        assert figures[f"merit_best_{suffix}_mv_ui"] == pytest.approx(1e3 * codes.merit(table[best]))
    low = found.tables["channel22"][11]
    expected = codes.merit(low) / figures["merit_best_22db_mv_ui"] * 1e3
    assert expected < 1
    assert figures["adapt_merit_ratio_22db"] == pytest.approx(expected)
    assert figures[f"ctle_code_22db_from{low_start}"] == 11
    assert figures[f"ctle_code_22db_from{31 - low_start}"] == 13
    assert figures["adapt_worst_22db_us"] == pytest.approx(19.0)
    assert figures["training_worst_22db_us"] == pytest.approx(75.0)
    assert figures["starts_ready_22db"] == 3


@pytest.mark.parametrize("channel, suffix", [("channel18", "18db"), ("channel22", "22db")])
def test_margins_are_taken_at_the_adapted_code_with_its_own_noise(blocks, monkeypatch, tmp_path,
                                                                  channel, suffix):
    calls, _ = blocks
    result, _ = run(monkeypatch, tmp_path, lambda name, start: 15 if name == channel else 9)
    figures, found = result["figures"], result["found"]
    assert "noise15" in calls
    assert figures[f"noise_{suffix}_mv"] == pytest.approx(2.0)
    budget = slice_char.budget(found, channel, code=15)
    assert figures[f"margin_{suffix}_mv"] == pytest.approx(1e3 * budget["vertical_margin"])
    assert figures[f"linear_eye_height_{suffix}_mv"] == pytest.approx(
        1e3 * budget["linear_eye_height"])
    assert figures[f"noise_pad_{suffix}_uv"] == pytest.approx(1e6 * budget["noise_pad_v"])
    assert figures[f"noise_pad_{suffix}_uv"] != pytest.approx(figures["noise_pad_28db_uv"])

    # the tracking error's extremes against the edges at threshold, 0.03 UI of spacing a side
    low, high = EXTREMES
    left, right = budget["eye_left_ui"], budget["eye_right_ui"]
    assert left < low < high < right
    assert figures[f"margin_{suffix}_ui"] == pytest.approx(
        2 * (min(right - high, low - left) - 0.03))
    assert (figures[f"tracking_error_{suffix}_low_ui"],
            figures[f"tracking_error_{suffix}_high_ui"]) == EXTREMES


def test_a_closed_eye_gives_negative_margins(blocks, monkeypatch, tmp_path):
    # code 0 leaves the 28 dB stand-in channel closed at the threshold
    result, _ = run(monkeypatch, tmp_path, lambda name, start: 0 if name == "channel28" else 15)
    figures = result["figures"]
    assert figures["margin_28db_mv"] < 0
    assert figures["eye_width_threshold_28db_ui"] == 0
    assert figures["margin_28db_ui"] < 0
    assert figures["margin_18db_mv"] > 0 and figures["margin_18db_ui"] > 0


def test_a_channel_that_never_got_ready_has_no_timing_margin(blocks, monkeypatch, tmp_path):
    result, _ = run(monkeypatch, tmp_path, lambda name, start: 15,
                    ready=lambda name, start: name != "channel26")
    figures = result["figures"]
    assert "margin_26db_ui" not in figures and "margin_26db_mv" in figures
    assert "margin_28db_ui" in figures
    assert any("channel26 never got ready" in note for note in result["notes"])


def test_the_margins_budget_is_the_model_benchs():
    assert reach.model_bench.PHASE_SPACING_UI == pytest.approx(0.06)
    assert reach.model_bench.SJ_REQUIRED_UIPP == pytest.approx(0.2)
    assert reach.model_bench.SJ_HZ == pytest.approx(20e6)


def test_a_start_that_never_got_ready_counts_zero(blocks, monkeypatch, tmp_path):
    result, _ = run(monkeypatch, tmp_path, lambda name, start: 9 if name == "channel18" else 13,
                    ready=lambda name, start: not (name == "channel18" and start.ctle == 15))
    figures = result["figures"]
    assert figures["adapt_merit_ratio_18db"] == 0.0
    assert figures["starts_ready_18db"] == 2
    assert figures["training_worst_18db_us"] == pytest.approx(150.0)
    assert figures["adapt_merit_ratio_22db"] > 0
    assert any("never ready" in note for note in result["notes"])


@pytest.mark.parametrize("failing", ["channel22", "limit", "chain13", "thresholds", "aperture"])
def test_the_bench_fails_with_any_block(blocks, monkeypatch, tmp_path, failing):
    _, state = blocks
    state["failing"] = failing
    with pytest.raises(spice.SpiceError, match=failing):
        run(monkeypatch, tmp_path, lambda name, start: 8)


def test_a_failed_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    def broken(context, workdir):
        raise spice.SpiceError("ngspice aborted")

    monkeypatch.setattr(reach, "run", broken)
    monkeypatch.setattr(spice, "context", lambda: CONTEXT)
    assert reach.main(["--workdir", str(tmp_path)]) == 1
    assert "ngspice aborted" in capsys.readouterr().err
