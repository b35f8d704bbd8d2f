import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import demux_order  # noqa: E402
from characterise import sampler_char as sc  # noqa: E402
from characterise import spice  # noqa: E402


@pytest.fixture(scope="module")
def nominal():
    return spice.header("tt"), spice.cells(["strongarm", "sr_latch"])


# search and parsing

def test_narrow_finds_a_known_threshold():
    decide = lambda points: [p > 0.0123 for p in points]  # noqa: E731
    assert sc._narrow(-0.2, 0.2, decide, 1e-5, "known") == pytest.approx(0.0123, abs=1e-5)
    decide = lambda points: [p > -0.0456 for p in points]  # noqa: E731
    assert sc._narrow(-0.2, 0.2, decide, 1e-5, "known") == pytest.approx(-0.0456, abs=1e-5)


def test_narrow_rejects_a_swapped_sign():
    decide = lambda points: [p < 0.01 for p in points]  # noqa: E731
    with pytest.raises(sc.CharError):
        sc._narrow(-0.2, 0.2, decide, 1e-5, "inverted")


def test_narrow_rejects_scattered_decisions():
    decide = lambda points: [bool(k % 2) for k in range(len(points))]  # noqa: E731
    with pytest.raises(sc.CharError):
        sc._narrow(-0.2, 0.2, lambda p: [False, True] if len(p) == 2 else decide(p), 1e-5, "noise")


def test_decisions_need_every_figure_and_logic_levels():
    assert sc._decisions({"q0": 0.69, "q1": 0.01}, 2, 0.7) == [True, False]
    with pytest.raises(sc.CharError):
        sc._decisions({"q0": 0.69}, 2, 0.7)
    with pytest.raises(sc.CharError):
        sc._decisions({"q0": 0.69, "q1": float("nan")}, 2, 0.7)
    with pytest.raises(sc.CharError):
        sc._decisions({"q0": 0.69, "q1": 1.5}, 2, 0.7)


def test_trim_code_range():
    assert sc._bits(16) == [1, 0, 0, 0, 0]
    assert sc._bits(5) == [0, 0, 1, 0, 1]
    with pytest.raises(sc.CharError):
        sc._bits(32)


def test_context_must_hold_the_cells():
    with pytest.raises(sc.CharError):
        sc._context(None)
    with pytest.raises(sc.CharError):
        sc._context(("* tt\n", ".subckt strongarm a b\n.ends\n"))


# regeneration fit

def synthetic_regeneration(tau, t_int, gain, vin, vdd=0.7, vthp=0.25):
    t = np.arange(0, 300e-12, 0.5e-12)
    clock = np.clip((t - 50e-12) / 10e-12 + 0.5, 0, 1) * vdd
    edge = 50e-12
    start = edge + t_int
    fall = np.clip((t - edge) / t_int, 0, None) * vthp
    diff = np.where(t < start, gain * abs(vin) * np.clip((t - edge) / t_int, 0, 1),
                    gain * abs(vin) * np.exp((t - start) / tau))
    diff = np.minimum(diff, vdd)
    common = vdd - fall
    high = np.minimum(common + diff / 2, vdd)
    low = high - diff
    outp, outn = (low, high) if vin > 0 else (high, low)
    return t, outp, outn, clock


@pytest.mark.parametrize("tau, t_int", [(8e-12, 40e-12), (16e-12, 25e-12)])
def test_regeneration_fit_recovers_tau_and_tint(tau, t_int):
    t, outp, outn, clock = synthetic_regeneration(tau, t_int, 20.0, 1e-3)
    found = sc.fit_regeneration(t, outp, outn, clock, 0.7, 0.25, 1e-3)
    assert found["tau_reg"] == pytest.approx(tau, rel=0.05)
    assert found["tint"] == pytest.approx(t_int, abs=1.5e-12)


def test_regeneration_fit_follows_the_input_sign():
    t, outp, outn, clock = synthetic_regeneration(10e-12, 30e-12, 20.0, -1e-3)
    assert sc.fit_regeneration(t, outp, outn, clock, 0.7, 0.25, -1e-3)["tau_reg"] > 0
    with pytest.raises(sc.CharError):
        sc.fit_regeneration(t, outp, outn, clock, 0.7, 0.25, 1e-3)


def test_regeneration_fit_rejects_bad_waveforms():
    t, outp, outn, clock = synthetic_regeneration(10e-12, 30e-12, 20.0, 1e-3)
    with pytest.raises(sc.CharError):
        sc.fit_regeneration(t, outp[:-3], outn, clock, 0.7, 0.25, 1e-3)
    with pytest.raises(sc.CharError):
        sc.fit_regeneration(t, np.full_like(t, 0.7), np.full_like(t, 0.7), clock, 0.7, 0.25, 1e-3)
    with pytest.raises(sc.CharError):
        sc.fit_regeneration(t, outp, outn, np.zeros_like(t), 0.7, 0.25, 1e-3)


# demux order check

def ideal_demux_waves(data, edges, vdd=0.7, delay=40e-12, shift=0):
    period = demux_order.PERIOD
    t = np.arange(0, len(data) * period, 1e-12)
    clock_edges = demux_order.FIRST + 2 * period * np.arange(len(data) // 2) + delay
    waves = {"time": t, "v(clk2g)": np.zeros_like(t)}
    for edge in clock_edges:
        waves["v(clk2g)"][(t >= edge) & (t < edge + period)] = vdd
    for j in range(8):
        waves[f"v(dout{j})"] = np.zeros_like(t)
        waves[f"v(eout{j})"] = np.zeros_like(t)
    for edge in clock_edges:
        c0 = int(np.floor((edge - demux_order.FIRST - 2e-12) / period)) + shift
        if c0 - 3 < 0 or c0 - 2 >= len(data):
            continue
        span = (t >= edge + 20e-12) & (t < edge + 2 * period + 20e-12)
        bits_d = np.r_[data[c0 - 3], data[c0 - 2]]
        bits_e = np.r_[edges[c0 - 3], edges[c0 - 2]]
        for j in range(8):
            waves[f"v(dout{j})"][span] = vdd * bits_d[j]
            waves[f"v(eout{j})"][span] = vdd * bits_e[j]
    return waves


def test_order_check_passes_the_right_order_and_counts_bits():
    data, edges, _ = demux_order.patterns(20)
    errors, checked, _ = demux_order.check_order(ideal_demux_waves(data, edges), 0.7, data, edges)
    assert errors == 0
    assert checked > 100 and checked % 16 == 0


def test_order_check_catches_a_cycle_slip_and_a_swap():
    data, edges, _ = demux_order.patterns(20)
    errors, _, _ = demux_order.check_order(ideal_demux_waves(data, edges, shift=1), 0.7, data, edges)
    assert errors > 20
    swapped = data.copy()
    swapped[:, [1, 2]] = swapped[:, [2, 1]]
    errors, _, _ = demux_order.check_order(ideal_demux_waves(data, edges), 0.7, swapped, edges)
    assert errors > 5


def test_order_check_needs_a_running_clock():
    data, edges, _ = demux_order.patterns(20)
    waves = ideal_demux_waves(data, edges)
    waves["v(clk2g)"] = np.zeros_like(waves["time"])
    with pytest.raises(demux_order.OrderError):
        demux_order.check_order(waves, 0.7, data, edges)


def test_corner_comes_from_the_header():
    assert demux_order.corner_of(spice.header("ff")) == "ff"
    with pytest.raises(demux_order.OrderError):
        demux_order.corner_of("* nokit\n.param vdd=0.7\n")


# the sampler itself, typical corner

def test_offset_at_mid_code_is_small(nominal, tmp_path):
    offset = sc.sampler_offset(nominal, tmp_path, trim_code=16, span=0.02, tolerance=0.5e-3,
                               duty=0.62)
    assert abs(offset) <= 3e-3


def test_higher_code_raises_the_threshold(nominal, tmp_path):
    # Code 16 has flipped at 5 mV and code 20 not yet at 10 mV, so four codes up move the
    # threshold by more than 5 mV. Both flip inside 50 mV.
    mid = sc._offset_decider(nominal, tmp_path / "mid", 16, 0.5, None, 0.62)
    high = sc._offset_decider(nominal, tmp_path / "high", 20, 0.5, None, 0.62)
    assert mid([-50e-3, 5e-3]) == [False, True]
    assert high([10e-3, 50e-3]) == [False, True]


def test_decision_delay_is_plausible(nominal, tmp_path):
    delay = sc.decision_delay(nominal, tmp_path, tolerance=2.5e-12, duty=0.62)
    assert 0 < delay < 60e-12


def test_the_slice_duty_needs_the_ring_cells(nominal, tmp_path):
    with pytest.raises(sc.CharError):
        sc.slice_duty(nominal, tmp_path)
    with pytest.raises(sc.CharError):
        sc.decision_delay(nominal, tmp_path)


# small-signal readout

def test_readout_time_interpolates_the_larger_difference():
    time = np.arange(0, 100e-12, 1e-12)
    small = 1e-3 * np.exp(time / 10e-12)
    large = -2 * small
    at = sc.readout_time(time, [small, large], 0.05, after=5e-12)
    assert at == pytest.approx(10e-12 * np.log(25), abs=0.2e-12)
    with pytest.raises(sc.CharError):
        sc.readout_time(time, [small * 1e-6], 0.05, after=0.0)


def test_linear_zero_finds_the_threshold_on_either_side():
    line = lambda v: 40 * (v - 0.7e-3)  # noqa: E731
    assert sc.linear_zero(-1e-3, 1e-3, line(-1e-3), line(1e-3)) == pytest.approx(0.7e-3)
    assert sc.linear_zero(2e-3, 4e-3, line(2e-3), line(4e-3)) == pytest.approx(0.7e-3)
    with pytest.raises(sc.CharError, match="swapped"):
        sc.linear_zero(-1e-3, 1e-3, line(1e-3), line(-1e-3))
    with pytest.raises(sc.CharError):
        sc.linear_zero(1e-3, -1e-3, line(1e-3), line(-1e-3))


def test_trim_step_fits_a_line_and_refuses_a_reversed_trim():
    assert sc.trim_step({15: -4.6e-3, 16: 0.1e-3, 17: 4.9e-3}) == pytest.approx(4.75e-3)
    assert sc.trim_step({12: -20e-3, 20: 20e-3}) == pytest.approx(5e-3)
    with pytest.raises(sc.CharError, match="falls"):
        sc.trim_step({15: 5e-3, 16: 0.0, 17: -5e-3})
    with pytest.raises(sc.CharError):
        sc.trim_step({16: 0.0})
    with pytest.raises(sc.CharError):
        sc.trim_step({15: float("nan"), 16: 0.0})


def test_pulse_source_is_differential_with_the_width_at_half_height():
    inp, inn = sc._pulse_source(0.5, 1e-3, 120e-12, 4e-12, 5e-3, edge=2e-12)
    values = [float(word) for word in inp[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == pytest.approx(0.5005) and max(levels) == pytest.approx(0.503)
    half = 0.5005 + 1.25e-3
    crossings = [t for t0, t1, v0, v1 in zip(times, times[1:], levels, levels[1:])
                 if (v0 - half) * (v1 - half) < 0
                 for t in [t0 + (half - v0) / (v1 - v0) * (t1 - t0)]]
    assert crossings == pytest.approx([118e-12, 122e-12], abs=1e-15)
    assert [float(word) for word in inn[4:-1].split()][1] == pytest.approx(0.4995)


# aperture weights

def gaussian_weights(centre=3e-12, sigma=5e-12, step=2e-12):
    times = np.arange(-30e-12, 40e-12, step)
    return times, np.exp(-0.5 * ((times - centre) / sigma) ** 2), step


def test_aperture_of_a_gaussian():
    times, sensitivity, step = gaussian_weights()
    result = sc.aperture_weights(times, 7.0 * sensitivity, step)
    assert result["w"].sum() == pytest.approx(1.0)
    assert result["instant"] == pytest.approx(3e-12, abs=0.1e-12)
    # 80% of a Gaussian lies within 1.2816 sigma either side
    assert result["span"] == pytest.approx(2 * 1.2816 * 5e-12, rel=0.03)
    assert result["t"] == pytest.approx(times - result["instant"])


def test_aperture_instant_follows_a_skew_either_way():
    times = np.arange(0, 40e-12, 2e-12)
    late = np.where(times < 30e-12, times, 0.0)
    early = late[::-1].copy()
    assert sc.aperture_weights(times, late, 2e-12)["instant"] > 19e-12
    assert sc.aperture_weights(times, early, 2e-12)["instant"] < 19e-12


def test_aperture_refuses_bad_input():
    times, sensitivity, step = gaussian_weights()
    with pytest.raises(sc.CharError, match="sign"):
        sc.aperture_weights(times, -sensitivity, step)
    with pytest.raises(sc.CharError, match="past"):
        sc.aperture_weights(times[:20], sensitivity[:20], step)
    with pytest.raises(sc.CharError):
        sc.aperture_weights(times, sensitivity[:-1], step)
    garbled = sensitivity.copy()
    garbled[4] = np.nan
    with pytest.raises(sc.CharError):
        sc.aperture_weights(times, garbled, step)
    with pytest.raises(sc.CharError):
        sc.aperture_weights(times[::-1], sensitivity, step)


def test_aperture_needs_a_plausible_integration_time(nominal, tmp_path):
    with pytest.raises(sc.CharError):
        sc.aperture(nominal, tmp_path, tint=-1e-12)


def test_first_evaluation_refuses_a_missing_result(monkeypatch, tmp_path, nominal):
    monkeypatch.setattr(spice, "run", lambda deck, workdir, timeout=3600, name="deck": ("", {}))
    with pytest.raises((sc.CharError, spice.SpiceError)):
        sc._first_evaluation(nominal, tmp_path, [], 1, 200e-12, "missing")


# the sampler's small-signal figures at tt

def test_thresholds_and_step_at_typical(nominal, tmp_path):
    found = sc.thresholds(nominal, tmp_path)
    # the trim's zero lies halfway between codes 15 and 16
    assert found[15] < 0 < found[16]
    assert 4e-3 < sc.trim_step(found) < 6e-3
    assert found[16] < found[17]


def test_aperture_at_typical(nominal, tmp_path):
    found = sc.aperture(nominal, tmp_path, tint=6e-12)
    assert found["w"].sum() == pytest.approx(1.0)
    assert 0.8 < found["coverage"] < 1.2
    assert 0.03 * 62.5e-12 < found["span"] < 0.3 * 62.5e-12
    assert 2e-12 < found["decision_delay"] < 16e-12


def test_reversing_source_holds_then_swaps_sign():
    inp, inn = sc._reversing_source(0.5, 0.2, -0.2, 120e-12, edge=5e-12)
    values = [float(word) for word in inp[4:-1].split()]
    assert values == pytest.approx([0.0, 0.6, 120e-12, 0.6, 125e-12, 0.4])
    values = [float(word) for word in inn[4:-1].split()]
    assert values[1::2] == pytest.approx([0.4, 0.4, 0.6])


def test_reversals_count_decisions_that_follow_the_late_input(monkeypatch, tmp_path, nominal):
    seen = {}

    def evaluation(context, workdir, instances, count, stop, name):
        seen["count"] = count
        # cases run code by code, delay by delay, positive first: one reversal in the second
        decided = [k % 2 == 0 for k in range(count)]
        decided[1] = True
        return None, None, None, decided

    monkeypatch.setattr(sc, "_first_evaluation", evaluation)
    assert sc.reversals(nominal, tmp_path) == 1
    assert seen["count"] == 3 * 3 * 2


# clock duty and precharge

def square(time, high, period=250e-12, rise=10e-12, fall=6e-12, vdd=0.7, start=20e-12):
    """Trapezoid clock whose crossings of vdd/2 are `high` apart, rising first at start."""
    phase = np.mod(time - start + rise / 2, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - rise / 2 - high + fall / 2) / fall, 0, 1)
    return vdd * (up - down)


def test_clock_duty_of_a_known_clock():
    time = np.arange(0, 2e-9, 0.25e-12)
    found = sc.clock_duty(time, square(time, 155e-12), 0.7, 0.3e-9)
    assert found["duty"] == pytest.approx(0.62, abs=1e-3)
    assert found["high"] == pytest.approx(155e-12, abs=0.2e-12)
    assert found["period"] == pytest.approx(250e-12, abs=0.1e-12)
    assert found["rise"] == pytest.approx(8e-12, abs=0.3e-12)
    assert found["fall"] == pytest.approx(4.8e-12, abs=0.3e-12)
    other = sc.clock_duty(time, square(time, 95e-12), 0.7, 0.3e-9)
    assert other["duty"] == pytest.approx(0.38, abs=1e-3)


def test_clock_duty_needs_a_whole_clock():
    time = np.arange(0, 2e-9, 0.25e-12)
    wave = square(time, 155e-12)
    with pytest.raises(sc.CharError):
        sc.clock_duty(time, 0.3 * wave, 0.7, 0.3e-9)
    with pytest.raises(sc.CharError):
        sc.clock_duty(time, np.where(time > 1e-9, np.nan, wave), 0.7, 0.3e-9)
    with pytest.raises(sc.CharError):
        sc.clock_duty(time, wave, 0.7, 1.6e-9)
    with pytest.raises(sc.CharError):
        sc.clock_duty(time[:-1], wave, 0.7, 0.3e-9)


def test_duty_at_keeps_the_excess_and_takes_the_largest():
    phases = [{"high": 155e-12, "period": 250e-12}, {"high": 140e-12, "period": 240e-12}]
    assert sc.duty_at(phases) == pytest.approx(0.62)
    assert sc.duty_at(phases[::-1]) == pytest.approx(0.62)
    # 170 ps high in 280 ps is 30 ps over half, so 62% at 250 ps, not 60.7%
    assert sc.duty_at([{"high": 170e-12, "period": 280e-12}]) == pytest.approx(0.62)
    for broken in ([], [{"high": 260e-12, "period": 250e-12}],
                   [{"high": float("nan"), "period": 250e-12}]):
        with pytest.raises(sc.CharError):
            sc.duty_at(broken)


def precharge_case(decisions, low_side_deficit, vdd=0.7, period=250e-12, high=155e-12):
    """Outputs whose losing side falls in each high phase and recovers in the low phase.

    low_side_deficit maps a decision to how far its low output is below vdd as the next
    clock edge starts.
    """
    time = np.arange(0, (len(decisions) + 1) * period, 0.25e-12)
    clock = square(time, high, period)
    outp = np.full_like(time, vdd)
    outn = np.full_like(time, vdd)
    start = 20e-12
    low_time = period - high - 4e-12
    for k, decision in enumerate(decisions):
        begin = start + k * period
        end = begin + high
        recovery = -low_time / np.log(low_side_deficit[decision] / vdd)
        side = np.where((time > begin + 5e-12) & (time <= end), 0.0,
                        np.where(time > end, vdd - vdd * np.exp(-(time - end) / recovery), vdd))
        window = (time > begin) & (time <= begin + period)
        if decision:
            outp[window] = side[window]
        else:
            outn[window] = side[window]
    return time, clock, outp, outn


def test_precharge_deficits_by_previous_decision():
    time, clock, outp, outn = precharge_case([1, 0, 1, 1, 0, 0], {1: 12e-3, 0: 3e-3})
    found = sc.precharge_deficits(time, clock, {"outp": outp, "outn": outn}, 0.7, 0.0)
    assert len(found[1]) == 3 and len(found[0]) == 3
    assert [entry["node"] for entry in found[1]] == ["outp"] * 3
    assert [entry["node"] for entry in found[0]] == ["outn"] * 3
    for entry in found[1]:
        assert entry["deficit"] == pytest.approx(12e-3, rel=0.05)
    for entry in found[0]:
        assert entry["deficit"] == pytest.approx(3e-3, rel=0.05)


def test_precharge_needs_outputs_and_decisions():
    time, clock, outp, outn = precharge_case([1, 0, 1], {1: 12e-3, 0: 3e-3})
    with pytest.raises(sc.CharError):
        sc.precharge_deficits(time, clock, {"outp": outp}, 0.7, 0.0)
    with pytest.raises(sc.CharError):
        sc.precharge_deficits(time, clock, {"outp": outp, "outn": np.full_like(time, 0.4)}, 0.7, 0.0)
    with pytest.raises(sc.CharError):
        sc.precharge_deficits(time, clock, {"outp": outp, "outn": outn[:-1]}, 0.7, 0.0)
    with pytest.raises(sc.CharError):
        sc.precharge_deficits(time, np.zeros_like(time), {"outp": outp, "outn": outn}, 0.7, 0.0)
