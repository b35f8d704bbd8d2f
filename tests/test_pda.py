import numpy as np
import pytest

from model import pda

UI, STEP = 62.5e-12, 0.5e-12
PEAK = 300e-12
CURSORS = {-1: 0.1, 0: 1.0, 1: 0.3, 2: -0.1}


def cursor_pulse(cursors=CURSORS, span=14e-9):
    """Straight lines between the cursors, so each cursor is exact at PEAK + k*UI."""
    t = np.arange(0, span, STEP)
    p = np.zeros_like(t)
    for offset, value in cursors.items():
        p += value * np.clip(1 - np.abs((t - PEAK - offset * UI) / UI), 0, None)
    return t, p


def test_single_bits_keep_sign_and_level():
    t, p = cursor_pulse(span=2e-9)
    _, one = pda.pattern(t, p, [1])
    _, zero = pda.pattern(t, p, [0])
    assert one == pytest.approx(0.4 * p)
    assert zero == pytest.approx(-0.4 * p)
    _, pair = pda.pattern(t, p, [1, 0], level=0.2)
    index = int(round((PEAK + UI) / STEP))
    assert pair[index] == pytest.approx(0.2 * (0.3 - 1.0))


def test_peak_distortion_from_known_cursors():
    t, p = cursor_pulse()
    result = pda.peak_distortion(t, p, post=190)
    assert result.main == pytest.approx(1.0, abs=1e-3)
    assert result.isi_sum == pytest.approx(0.5, abs=1e-3)
    assert result.height_at_peak == pytest.approx(2 * 0.4 * 0.5, abs=1e-3)
    assert result.cursors[result.pre - 1:result.pre + 3] == pytest.approx([0.1, 1.0, 0.3, -0.1], abs=1e-3)


def test_isi_sign_and_side_do_not_change_the_worst_case():
    heights = []
    for cursors in ({-1: 0.1, 0: 1.0, 1: 0.3}, {-1: 0.3, 0: 1.0, 1: 0.1}, {-1: -0.1, 0: 1.0, 1: -0.3}):
        t, p = cursor_pulse(cursors)
        heights.append(pda.peak_distortion(t, p, post=190).height_at_peak)
    assert heights == pytest.approx([0.48] * 3, abs=1e-3)


def test_pattern_eye_meets_peak_distortion():
    t, p = cursor_pulse()
    result = pda.pattern_eye(t, p)
    worst = pda.peak_distortion(t, p, post=190)
    assert result.peak_time == pytest.approx(PEAK, abs=0.5e-12)

    # PRBS7 holds every run of four bits, so its eye reaches the worst case
    assert result.eye.height == pytest.approx(worst.height, rel=0.02)
    assert result.eye.height == pytest.approx(0.4, rel=0.03)
    assert result.eye.width_ui == pytest.approx(worst.width_ui, abs=0.05)
    assert abs(result.eye.centre_phase_ui) < 0.1


def test_level_scales_the_eye():
    t, p = cursor_pulse()
    small = pda.pattern_eye(t, p, level=0.2).eye.height
    large = pda.pattern_eye(t, p, level=0.4).eye.height
    assert large == pytest.approx(2 * small, rel=1e-6)


def test_limiter_acts_on_the_waveform():
    t, p = cursor_pulse()
    plain = pda.pattern_eye(t, p).eye.height
    assert pda.pattern_eye(t, p, limiter=lambda v: 2 * v).eye.height == pytest.approx(2 * plain)
    clipped = pda.pattern_eye(t, p, limiter=lambda v: np.clip(v, -0.1, 0.1)).eye.height
    assert clipped == pytest.approx(0.2, abs=1e-3)
    with pytest.raises(ValueError):
        pda.pattern_eye(t, p, limiter=lambda v: v[:-1])


def test_short_or_garbled_pulses_raise():
    t, p = cursor_pulse(span=5e-9)
    with pytest.raises(ValueError, match="before the last compared bit"):
        pda.pattern_eye(t, p)
    t, p = cursor_pulse()
    with pytest.raises(ValueError):
        pda.pattern(t + 1e-12, p, [1, 0])
    with pytest.raises(ValueError):
        pda.pattern(t, p, [1, 2])
    bent = t.copy()
    bent[100:] += 0.1e-12
    with pytest.raises(ValueError):
        pda.pattern_eye(bent, p)
    with pytest.raises(ValueError):
        pda.peak_distortion(t, p, post=10000)
