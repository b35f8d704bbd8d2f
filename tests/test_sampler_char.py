import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import demux_order  # noqa: E402
from model import sampler_char as sc  # noqa: E402
from model import spice  # noqa: E402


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
    offset = sc.sampler_offset(nominal, tmp_path, trim_code=16)
    assert abs(offset) <= 3e-3


def test_higher_code_raises_the_threshold(nominal, tmp_path):
    mid = sc.sampler_offset(nominal, tmp_path / "mid", trim_code=16, tolerance=0.5e-3)
    high = sc.sampler_offset(nominal, tmp_path / "high", trim_code=20, tolerance=0.5e-3)
    assert high - mid > 5e-3


def test_decision_delay_is_plausible(nominal, tmp_path):
    delay = sc.decision_delay(nominal, tmp_path, tolerance=0.5e-12)
    assert 0 < delay < 60e-12
