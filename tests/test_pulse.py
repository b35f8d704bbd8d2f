import numpy as np
import pytest

from model import fit, pulse

UI, EDGE, TAU = 62.5e-12, 15e-12, 20e-12
F = np.geomspace(1e6, 40e9, 461)
S = 2j * np.pi * F


def ramp(t):
    t = np.maximum(t, 0.0)
    return t - TAU + TAU * np.exp(-t / TAU)


def closed_form(t, delay=0.0, gain=1.0):
    """RC low-pass driven by a bit with linear edges, written out by hand."""
    t = t - delay
    return gain * (ramp(t) - ramp(t - EDGE) - ramp(t - UI) + ramp(t - UI - EDGE)) / EDGE


def rc_fit(gain=1.0, delay=0.0):
    return fit.Fit(np.array([-1 / TAU + 0j]), np.array([gain / TAU + 0j]), 0.0, delay, 0.0, 0.0)


def test_bit_spectrum_area():
    assert pulse.bit_spectrum(np.array([0.0]))[0] == pytest.approx(UI)


def test_rc_analytic_matches_closed_form():
    t, p = pulse.pulse(rc_fit(), span=1e-9)
    assert t[1] - t[0] == pytest.approx(0.5e-12)
    assert np.max(np.abs(p - closed_form(t))) < 1e-9
    time, height = pulse.peak(t, p)
    assert height == pytest.approx(closed_form(np.array([time]))[0], rel=1e-4)
    assert height == pytest.approx(0.936, abs=0.002)


def test_rc_sampled_matches_closed_form():
    t, p = pulse.pulse((F, 2.0 / (1 + S * TAU)), span=1e-9)
    assert np.max(np.abs(p - closed_form(t, gain=2.0))) < 2e-3


def test_delay_shifts_peak_later():
    base_time, base_height = pulse.peak(*pulse.pulse(rc_fit(), span=1e-9))
    time, height = pulse.peak(*pulse.pulse(rc_fit(delay=100e-12), span=1e-9))
    assert time - base_time == pytest.approx(100e-12, abs=0.1e-12)
    assert height == pytest.approx(base_height, rel=1e-6)

    sampled = pulse.pulse((F, np.exp(-S * 100e-12) / (1 + S * TAU)), span=1e-9)
    time, _ = pulse.peak(*sampled)
    assert time - base_time == pytest.approx(100e-12, abs=0.5e-12)
    assert np.max(np.abs(sampled[1] - closed_form(sampled[0], delay=100e-12))) < 2e-3


def test_coupling_tail_does_not_wrap():
    """A 100 ns coupling tail must not reappear as an offset ahead of the pulse."""
    a, b = 1 / 100e-9, 1 / TAU
    exact = fit.Fit(np.array([-a + 0j, -b + 0j]), np.array([-a * b / (b - a) + 0j, b * b / (b - a) + 0j]),
                    0.0, 300e-12, 0.0, 0.0)
    H = S / (S + a) / (1 + S * TAU) * np.exp(-S * 300e-12)
    t, p = pulse.pulse((F, H), span=12e-9)
    t_exact, p_exact = pulse.pulse(exact, span=12e-9)
    assert np.max(np.abs(p[t < 290e-12])) < 1e-4
    assert np.max(np.abs(p - p_exact)) < 2e-3
    late = t > 2e-9
    assert np.mean(p[late]) == pytest.approx(np.mean(p_exact[late]), rel=0.01)
    assert np.mean(p[late]) < 0


def test_peak_picks_the_larger_hump_in_either_order():
    t = np.arange(0, 1e-9, 0.5e-12)
    small = 0.5 * np.exp(-((t - 200e-12) / 20e-12) ** 2)
    large = 0.8 * np.exp(-((t - 600e-12) / 20e-12) ** 2)
    assert pulse.peak(t, small + large) == pytest.approx((600e-12, 0.8), rel=1e-3)
    swapped = 0.8 * np.exp(-((t - 200e-12) / 20e-12) ** 2) + 0.5 * np.exp(-((t - 600e-12) / 20e-12) ** 2)
    assert pulse.peak(t, swapped) == pytest.approx((200e-12, 0.8), rel=1e-3)


def test_peak_refuses_inverted_or_garbled_pulses():
    t, p = pulse.pulse(rc_fit(), span=1e-9)
    with pytest.raises(ValueError, match="inverted"):
        pulse.peak(t, -p)
    bad = p.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        pulse.peak(t, bad)
    with pytest.raises(ValueError):
        pulse.peak(t[:-1], p)


def test_bad_responses_raise():
    with pytest.raises(TypeError):
        pulse.pulse([F, 1 / (1 + S * TAU)])
    with pytest.raises(ValueError):
        pulse.pulse((F[::-1], 1 / (1 + S * TAU)))
    with pytest.raises(ValueError):
        pulse.pulse(rc_fit(), span=10e-12)
