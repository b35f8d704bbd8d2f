import dataclasses
from types import SimpleNamespace

import numpy as np
import pytest

from model import codes, pda
from characterise import chain_char, channel_char, sampler_char, slice_char, spice

W = 2 * np.pi
F = np.geomspace(1e6, 40e9, 921)
S = 2j * np.pi * F
CHAIN_F = chain_char.log_grid(per_decade=20)
CHAIN_S = 2j * np.pi * CHAIN_F
CONTEXT = ("* tt\n.param vdd=0.7\n", "* cells\n")


def channel(pole):
    return F, np.exp(-S * 500e-12) / ((1 + S / (W * pole)) * (1 + S / (W * 10e9)))


def ctle(code):
    zero = 20e9 * 10 ** (-code * np.log10(20) / 15)
    H = 3 * (CHAIN_S + W * zero) / (CHAIN_S + W * 20e9) / (1 + CHAIN_S / (W * 20e9))
    return CHAIN_F, H * np.exp(-CHAIN_S * 10e-12)


def noise(code):
    """Stand-in chain noise that rises with the code, 1 mV at code 0 to 2.5 mV at code 15."""
    return 1e-3 * (1 + 0.1 * code)


def tanh_transfer(gain=10.0, swing=0.4):
    vin = np.linspace(-0.3, 0.3, 241)
    return vin, swing * np.tanh(gain * vin / swing)


def stand_in_ring():
    codes_ = np.arange(1024) - 512
    ring_hz = np.outer(4e9 * 1.06 ** (3 - np.arange(8)), 1 + 190e-6 * codes_)
    fine_ppm = 100.0 * (np.arange(32) - 16)
    return ring_hz, fine_ppm


def stand_ins(monkeypatch):
    """Stand-in blocks that log every call, and fail the one named in `failing`."""
    calls = []
    state = {"failing": None}

    def log(name, value):
        calls.append(name)
        if name == state["failing"]:
            raise spice.SpiceError(f"{name} failed")
        return value

    monkeypatch.setattr(channel_char, "channel_ac",
                        lambda context, workdir, name: log(name, channel(2e9 if name == "channel14" else 1.2e9)))
    def chain_ac(context, workdir, code, freqs=None, cal=False, output=chain_char.SAMPLER_INPUTS):
        f, H = ctle(code)
        if cal:
            return log("cal_ac", (f, 1e-4 * H))
        if tuple(output) == chain_char.SECOND_CTLE:
            # the second CTLE's output, a fifth of the gain ahead of the gain stages
            return log(f"second_ctle{code}", (f, 0.2 * H))
        return log(f"chain{code}", (f, H))

    monkeypatch.setattr(chain_char, "chain_ac", chain_ac)
    monkeypatch.setattr(chain_char, "chain_limit", lambda context, workdir, code: log("limit", tanh_transfer()))
    monkeypatch.setattr(chain_char, "chain_noise", lambda context, workdir, code: log("noise", noise(code)))
    monkeypatch.setattr(chain_char, "cal_operating_point",
                        lambda context, workdir, code: log("cal_op", (2e-3, 0.48)))
    monkeypatch.setattr(sampler_char, "regeneration", lambda context, workdir, cm, threshold=0.0:
                        log(f"regeneration_{cm}", {"tint": 30e-12, "tau_reg": 6e-12, "gint": 4.0}))
    monkeypatch.setattr(sampler_char, "thresholds", lambda context, workdir, cm:
                        log(f"thresholds_{cm}", {15: -4e-3, 16: 1e-3, 17: 6e-3}))
    monkeypatch.setattr(sampler_char, "reversals", lambda context, workdir, cm:
                        log(f"reversals_{cm}", 0))
    times = np.arange(-10e-12, 12e-12, 2e-12)
    weights = np.exp(-0.5 * (times / 4e-12) ** 2)
    monkeypatch.setattr(sampler_char, "aperture", lambda context, workdir, tint, threshold, cm:
                        log(f"aperture_{threshold}", {"t": times, "w": weights / weights.sum(),
                                                      "span": 10e-12, "decision_delay": 9e-12,
                                                      "coverage": 1.0}))
    monkeypatch.setattr(slice_char, "ring_table", lambda context, workdir: log("ring", stand_in_ring()))
    return calls, state


@pytest.fixture
def blocks(monkeypatch):
    return stand_ins(monkeypatch)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """One characterisation on the stand-ins and its calls, for tests that only read it."""
    with pytest.MonkeyPatch.context() as monkeypatch:
        calls, _ = stand_ins(monkeypatch)
        found = slice_char.characterise(CONTEXT, tmp_path_factory.mktemp("characterised"))
    return found, tuple(calls)


def test_characterise_shares_chain_runs_and_measures_at_the_chain_common_mode(characterised):
    found, calls = characterised
    chain_runs = [name for name in calls if name.startswith("chain")]
    assert len(chain_runs) == len(set(chain_runs))
    assert set(found.tables["channel18"]) <= set(found.tables["channel14"]) | set(
        int(name[5:]) for name in chain_runs)
    # the lossier channel wants at least as much peaking
    assert found.ctle["channel18"] >= found.ctle["channel14"]
    assert "regeneration_0.48" in calls and "thresholds_0.48" in calls
    assert "reversals_0.48" in calls and found.reversals == 0
    assert f"aperture_{1e-3}" in calls
    assert found.trim_lsb_v == pytest.approx(5e-3)
    assert found.offset_v == pytest.approx(-1e-3)
    assert found.cal_leak == pytest.approx(1e-4)
    assert set(found.seconds) >= {"channel", "limiter", "chain", "ctle_search", "cal", "sampler",
                                  "aperture", "ring"}


def test_every_code_is_characterised_once_and_the_pick_is_the_search(characterised):
    found, calls = characterised
    for name in slice_char.CHANNELS:
        assert list(found.tables[name]) == list(range(16))
        # the pick is the search's over the codes that it visits, as before
        pick, _ = codes.search(lambda code, name=name: found.tables[name][code])
        assert found.ctle[name] == pick
    # one chain run and one noise run a code, shared by both channels
    assert sorted(name for name in calls if name.startswith("chain")) == sorted(
        f"chain{code}" for code in range(16))
    assert calls.count("noise") == 16
    assert found.noise_v == pytest.approx({code: noise(code) for code in range(16)})
    assert "every_code" in found.seconds


def test_the_chain_at_a_boost_code_is_its_ctle_code(blocks, tmp_path):
    calls, _ = blocks
    response, total = slice_char.chain_at_boost(CONTEXT, tmp_path, 11, CHAIN_F)
    assert calls == ["chain11", "noise"]
    assert response[1] == pytest.approx(ctle(11)[1])
    assert total == pytest.approx(noise(11))


@pytest.mark.parametrize("boost", [16, 31])
def test_long_reach_boost_codes_are_characterised_like_the_others(blocks, tmp_path, boost):
    calls, _ = blocks
    slice_char.chain_at_boost(CONTEXT, tmp_path, boost, CHAIN_F)
    assert calls == [f"chain{boost}", "noise"]


@pytest.mark.parametrize("boost", [-1, 32, 15.5])
def test_boost_codes_outside_the_joint_range_are_refused(blocks, tmp_path, boost):
    calls, _ = blocks
    with pytest.raises(ValueError, match="outside 0 .. 31"):
        slice_char.chain_at_boost(CONTEXT, tmp_path, boost, CHAIN_F)
    assert not calls


@pytest.mark.parametrize("boost", [-1, 32, 3.5])
def test_boost_codes_outside_the_range_are_refused(blocks, tmp_path, boost):
    with pytest.raises(ValueError, match="outside"):
        slice_char.chain_at_boost(CONTEXT, tmp_path, boost, CHAIN_F)


def test_merits_and_adapt_figures_on_each_channel(characterised):
    found, _ = characterised
    merits = slice_char.merits(found, "channel14")
    row = found.tables["channel14"][5]
    assert merits[5] == pytest.approx(row["eye_height"] * row["eye_width_ui"])
    best = max(merits, key=merits.get)
    for channel in slice_char.CHANNELS:
        pick, best_code, ratio = slice_char.adapt_figures(found, channel, found.ctle[channel])
        assert pick == found.ctle[channel]
        assert ratio == pytest.approx(slice_char.merits(found, channel)[pick]
                                      / max(slice_char.merits(found, channel).values()))
    pick, best_code, ratio = slice_char.adapt_figures(found, "channel14", best)
    assert (best_code, ratio) == (best, 1.0)
    worst = min(merits, key=merits.get)
    assert slice_char.adapt_figures(found, "channel14", worst)[2] == pytest.approx(
        merits[worst] / merits[best])
    assert merits[worst] < 0.9 * merits[best]
    with pytest.raises(ValueError):
        slice_char.adapt_figures(found, "channel22", best)
    with pytest.raises(ValueError):
        slice_char.adapt_figures(found, "channel14", 16)
    with pytest.raises(ValueError):
        slice_char.merits(found, "channel22")


@pytest.mark.parametrize("failing", ["channel18", "limit", "chain4", "chain13", "noise", "cal_op",
                                     "thresholds_0.48", "reversals_0.48", "ring"])
def test_characterise_fails_with_any_block(blocks, tmp_path, failing):
    _, state = blocks
    state["failing"] = failing
    with pytest.raises(spice.SpiceError, match=failing):
        slice_char.characterise(CONTEXT, tmp_path)


def test_parameters_and_budget_from_a_characterisation(characterised):
    found, _ = characterised
    parameters = slice_char.slice_parameters(found)
    code = found.ctle["channel14"]
    t, v = parameters.pulses[code]
    assert v == pytest.approx(pda.LEVEL * found.tables["channel14"][code]["pulse"][1])
    assert parameters.offset_v == pytest.approx(np.full(8, -1e-3))
    assert parameters.trim_lsb_v == pytest.approx(np.full(8, 5e-3))
    assert set(parameters.pulses) == set(parameters.noise_v) == set(range(16))
    assert parameters.noise_at(code) == pytest.approx(noise(code))
    assert parameters.noise_at(15) == pytest.approx(2.5e-3)
    assert parameters.rj_s == pytest.approx(0.5e-12)

    result = slice_char.budget(found)
    assert result["ctle_code"] == code
    # the residual offset is the specification's 8 mV, not the 5 mV trim step, and Q(1e-12)
    # is 7.0345 sigma of the code's own noise
    assert result["vertical_threshold"] == pytest.approx(
        2 * (8e-3 + found.resolution_v + 7.0345 * noise(code)), rel=1e-4)
    assert result["noise_pad_v"] == pytest.approx(noise(code) / found.chain_gain(code))
    other = slice_char.budget(found, code=15)
    assert other["ctle_code"] == 15
    assert other["vertical_threshold"] == pytest.approx(
        2 * (8e-3 + found.resolution_v + 7.0345 * 2.5e-3), rel=1e-4)
    with pytest.raises(ValueError, match="noise"):
        slice_char.budget(found, code=99)


def test_parameters_need_the_ring_table(characterised):
    found = dataclasses.replace(characterised[0], ring_hz=None)
    with pytest.raises(ValueError, match="ring"):
        slice_char.slice_parameters(found)


def characterisation(**changes):
    values = dict(vdd=0.7, channels={}, limiter=None, responses=None, tables={}, ctle={},
                  noise_v={}, cal_leak=0.0, cal_offset_v=0.0, sampler_cm=0.5,
                  regeneration={"tint": 40e-12, "tau_reg": 10e-12, "gint": 4.0},
                  thresholds={16: 0.0}, trim_lsb_v=5e-3, aperture={})
    values.update(changes)
    return slice_char.Characterisation(**values)


def test_resolution_follows_the_regeneration():
    # 0.7 / (4 exp(8)) with TSA 120 ps, Tint 40 ps and tau 10 ps
    assert characterisation().resolution_v == pytest.approx(0.7 / (4 * np.exp(8.0)), rel=1e-9)
    slower = characterisation(regeneration={"tint": 40e-12, "tau_reg": 20e-12, "gint": 4.0})
    assert slower.resolution_v == pytest.approx(0.7 / (4 * np.exp(4.0)), rel=1e-9)


def test_offset_takes_the_chain_output_off_the_threshold():
    assert characterisation(thresholds={16: 1e-3}, cal_offset_v=3e-3).offset_v == pytest.approx(-2e-3)
    assert characterisation(thresholds={16: -1e-3}, cal_offset_v=-3e-3).offset_v == pytest.approx(2e-3)


def test_noise_at_the_pads_divides_by_the_gain_at_nyquist():
    flat = codes.ChainResponses(lambda code: (CHAIN_F, np.full(CHAIN_F.size, 4.0 + 0j)))
    found = characterisation(responses=flat, noise_v={8: 12e-3})
    assert found.noise_at_pads(8) == pytest.approx(3e-3)


def test_cal_leak_takes_the_worst_ratio_in_band():
    f = np.geomspace(1e6, 40e9, 200)
    normal = (f, np.full(f.size, 2.0 + 0j))
    leak = np.where(f < 5e9, 1e-3, 4e-3) * 2.0
    leak[f > 10e9] = 1.0
    assert slice_char.cal_leak(normal, (f, leak + 0j)) == pytest.approx(4e-3)
    with pytest.raises(ValueError):
        slice_char.cal_leak(normal, (f[:-1], leak[:-1] + 0j))
    with pytest.raises(ValueError):
        slice_char.cal_leak(normal, (f, leak + 0j), band=(50e9, 60e9))


def test_vdd_comes_from_the_header():
    assert slice_char.vdd_of(".param vdd=0.665\n") == pytest.approx(0.665)
    with pytest.raises(ValueError):
        slice_char.vdd_of("* nokit\n")


def test_second_ctle_eye_reads_the_second_ctle_of_the_chosen_code(blocks, characterised, tmp_path):
    calls, _ = blocks
    found, _ = characterised
    code = found.ctle["channel14"]
    row = slice_char.second_ctle_eye(CONTEXT, tmp_path / "second", found)
    assert f"second_ctle{code}" in calls
    assert row["ctle_code"] == code
    # a fifth of the sampler-input response gives a fifth of its linear eye
    sampler = found.tables["channel14"][code]["linear_eye_height"]
    assert row["linear_eye_height"] == pytest.approx(0.2 * sampler, rel=0.01)
    other = slice_char.second_ctle_eye(CONTEXT, tmp_path / "other", found, code=0)
    assert other["ctle_code"] == 0 and "second_ctle0" in calls


def test_second_ctle_eye_fails_with_its_run(blocks, characterised, tmp_path):
    _, state = blocks
    found, _ = characterised
    state["failing"] = f"second_ctle{found.ctle['channel14']}"
    with pytest.raises(spice.SpiceError):
        slice_char.second_ctle_eye(CONTEXT, tmp_path / "second", found)


def test_chain_ac_refuses_a_pair_the_chain_does_not_have(tmp_path):
    with pytest.raises(ValueError, match="pair"):
        chain_char.chain_ac(CONTEXT, tmp_path, 8, output=("c2p", "sn"))


def test_second_ctle_sits_ahead_of_the_gain_stages(tmp_path):
    context = chain_char.local_context("tt")
    grid = chain_char.log_grid(1e8, 1e10, per_decade=2)
    f, sampler = chain_char.chain_ac(context, tmp_path / "sampler", 8, grid)
    _, second = chain_char.chain_ac(context, tmp_path / "second", 8, grid,
                                    output=chain_char.SECOND_CTLE)
    # two gain stages of about 2.5 each lie between the two pairs, in phase at 1 GHz
    ratio = sampler / second
    at = np.argmin(np.abs(f - 1e9))
    assert 3 < abs(ratio[at]) < 20
    assert abs(np.angle(ratio[at], deg=True)) < 45


def test_lock_point_takes_a_circular_mean_across_the_wrap():
    phases = np.r_[np.full(16, 0.48), np.full(16, -0.48)]
    run = SimpleNamespace(trace={"phase_error_ui": phases})
    lock = slice_char.lock_point(run, 500e-12)
    assert abs(lock - 500e-12) == pytest.approx(0.5 * 62.5e-12, abs=0.01e-12)
    run = SimpleNamespace(trace={"phase_error_ui": np.full(40, 0.1)})
    assert slice_char.lock_point(run, 500e-12) == pytest.approx(506.25e-12)
    run = SimpleNamespace(trace={"phase_error_ui": np.r_[np.full(40, 0.3), np.full(32, -0.1)]})
    assert slice_char.lock_point(run, 500e-12) == pytest.approx(493.75e-12)
    with pytest.raises(ValueError):
        slice_char.lock_point(SimpleNamespace(trace={"phase_error_ui": []}), 500e-12)


class StandInTrainer:
    """Returns one training at the codes given, and keeps the starts it was asked for."""

    def __init__(self, **changes):
        self.starts = []
        self.changes = changes

    def train(self, parameters, starts):
        self.starts += starts
        values = dict(ready=True, state=6, fail_code=0, ctle=starts[0].ctle, band=2, coarse=517,
                      fine=14, trims=(15, 16, 17, 18, 19, 20, 21, 22), training_us=47.5,
                      trace={"phase_error_ui": np.full(40, -0.2)})
        values.update(self.changes)
        return [SimpleNamespace(**values)]


def test_trained_codes_come_from_one_start_at_the_table(characterised):
    found, _ = characterised
    bench = StandInTrainer()
    result = slice_char.trained_codes(found, bench)
    code = found.ctle["channel14"]
    (start,) = bench.starts
    assert start.band is None and start.ref_ppm == 0.0 and start.ctle == code
    assert (result["ctle_code"], result["band"], result["dac_code"], result["fine"]) == (code, 2, 517, 14)
    assert result["ctle_pick"] == code
    assert result["trim_codes"]["td0"] == 15 and result["trim_codes"]["te3"] == 22
    assert result["trim_codes"]["te0"] == 19
    peak = found.tables["channel14"][code]["peak_time"]
    assert result["peak_time"] == peak
    assert result["lock_point"] == pytest.approx(peak - 0.2 * 62.5e-12)
    assert result["decision_delay"] == pytest.approx(9e-12)


@pytest.mark.parametrize("adapted", [0, 15])
def test_trained_codes_follow_the_code_that_the_logic_adapted_to(characterised, adapted):
    found, _ = characterised
    pick = found.ctle["channel14"]
    assert pick not in (0, 15)
    bench = StandInTrainer(ctle=adapted)
    result = slice_char.trained_codes(found, bench)
    # the pick is written at release, and the lane runs where the logic ended
    assert bench.starts[0].ctle == pick
    assert (result["ctle_code"], result["ctle_pick"]) == (adapted, pick)
    row = found.tables["channel14"][adapted]
    assert row["peak_time"] != found.tables["channel14"][pick]["peak_time"]
    assert result["peak_time"] == row["peak_time"]
    assert result["lock_point"] == pytest.approx(row["peak_time"] - 0.2 * 62.5e-12)
    assert result["eye_height"] == row["eye_height"]
    assert result["linear_eye_height"] == row["linear_eye_height"]


def test_trained_codes_refuse_a_training_that_never_got_ready(characterised):
    found, _ = characterised
    with pytest.raises(RuntimeError, match="ready"):
        slice_char.trained_codes(found, StandInTrainer(ready=False, state=7, fail_code=0x40))


def test_trained_codes_refuse_a_code_with_no_pulse(characterised):
    found, _ = characterised
    short = {code: row for code, row in found.tables["channel14"].items() if code != 15}
    found = dataclasses.replace(found, tables={**found.tables, "channel14": short})
    parameters = slice_char.slice_parameters(found)
    with pytest.raises(RuntimeError, match="CTLE code 15"):
        slice_char.trained_codes(found, StandInTrainer(ctle=15), parameters=parameters)


def test_twenty_gigabit_codes_use_a_reference_at_the_bit_rate_over_128(blocks, characterised, tmp_path):
    found = slice_char.characterise(CONTEXT, tmp_path, ui=50e-12)
    bench = StandInTrainer()
    result = slice_char.trained_codes(found, bench)
    (start,) = bench.starts
    assert start.ref_hz == pytest.approx(156.25e6, rel=1e-12)
    code = found.ctle["channel14"]
    peak = found.tables["channel14"][code]["peak_time"]
    assert result["lock_point"] == pytest.approx(peak - 0.2 * 50e-12)
    assert slice_char.slice_parameters(found).ui == 50e-12

    # the same blocks at 16 Gb/s keep the 125 MHz reference
    bench = StandInTrainer()
    slice_char.trained_codes(characterised[0], bench)
    assert bench.starts[0].ref_hz == pytest.approx(125e6, rel=1e-12)
