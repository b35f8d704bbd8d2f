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


# aperture and budget

def test_aperture_of_one_tap_shifts_the_pulse_earlier_or_later():
    t, p = cursor_pulse(span=2e-9)
    later = pda.apply_aperture(t, p, [10e-12], [1.0])
    index = int(round(PEAK / STEP))
    # a decision that weighs the input 10 ps after it sees the peak 10 ps sooner
    assert later[index - 20] == pytest.approx(p[index])
    earlier = pda.apply_aperture(t, p, [-10e-12], [1.0])
    assert earlier[index + 20] == pytest.approx(p[index])


def test_two_taps_average_the_pulse():
    t, p = cursor_pulse(span=2e-9)
    both = pda.apply_aperture(t, p, [-5e-12, 5e-12], [0.25, 0.75])
    index = int(round(PEAK / STEP))
    expected = 0.25 * p[index - 10] + 0.75 * p[index + 10]
    assert both[index] == pytest.approx(expected)


@pytest.mark.parametrize("weights, times", [([0.5, 0.4], [0.0, 1e-12]), ([1.0], [200e-12]),
                                            ([np.nan], [0.0]), ([0.5, 0.5], [0.0])])
def test_aperture_refuses_garbled_weights(weights, times):
    t, p = cursor_pulse(span=2e-9)
    with pytest.raises(ValueError):
        pda.apply_aperture(t, p, times, weights)


def test_width_at_a_level_of_a_triangle():
    phases = (np.arange(64) + 0.5) / 64 - 0.5
    opening = 1.0 - 4 * np.abs(phases - 0.05)
    assert pda.width_at(opening, phases, 0.0) == pytest.approx(0.5, abs=1e-6)
    assert pda.width_at(opening, phases, 0.6) == pytest.approx(0.2, abs=1e-6)
    assert pda.width_at(opening, phases, 1.5) == 0.0
    # an eye open to the fold edge stops there
    assert pda.width_at(np.ones(64), phases, 0.5) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        pda.width_at(opening[:-1], phases, 0.0)
    assert pda.edges_at(opening, phases, 0.6) == pytest.approx((-0.05, 0.15), abs=1e-6)


@pytest.mark.parametrize("delay_ui", [0.1, -0.1])
def test_budget_edges_sit_about_the_pulse_peak_less_the_aperture_delay(delay_ui):
    # the sampler weighs its input delay_ui after its instant, so it must sample that early
    def centre(result):
        return 0.5 * (result["eye_left_ui"] + result["eye_right_ui"])

    single = pda.budget(*cursor_pulse({0: 1.0}), [0.0], [1.0], offset=5e-3, resolution=0.0,
                        noise=2e-3, rj_s=0.5e-12)
    assert centre(single) == pytest.approx(0.0, abs=0.01)
    t, p = cursor_pulse()
    held = pda.budget(t, p, [0.0], [1.0], offset=5e-3, resolution=0.0, noise=2e-3, rj_s=0.5e-12)
    assert held["eye_right_ui"] - held["eye_left_ui"] == pytest.approx(held["eye_width_threshold_ui"])
    moved = pda.budget(t, p, [delay_ui * UI], [1.0], offset=5e-3, resolution=0.0, noise=2e-3,
                       rj_s=0.5e-12)
    assert centre(moved) - centre(held) == pytest.approx(-delay_ui, abs=0.01)


def test_budget_of_a_known_eye():
    t, p = cursor_pulse()
    result = pda.budget(t, p, [0.0], [1.0], offset=5e-3, resolution=0.0, noise=2e-3, rj_s=0.5e-12)
    assert result["linear_eye_height"] == pytest.approx(0.4, rel=0.03)
    assert result["vertical_threshold"] == pytest.approx(2 * (5e-3 + 7.0345 * 2e-3), rel=1e-3)
    assert result["vertical_margin"] == pytest.approx(result["linear_eye_height"]
                                                      - result["vertical_threshold"])
    assert result["random_jitter_ui"] == pytest.approx(2 * 7.0345 * 0.5e-12 / UI, rel=1e-3)
    assert result["eye_width_threshold_ui"] == pytest.approx(result["width_at_threshold_ui"]
                                                             - result["random_jitter_ui"])
    assert 0 < result["width_at_threshold_ui"] < result["linear_eye_width_ui"]
    noisier = pda.budget(t, p, [0.0], [1.0], offset=5e-3, resolution=0.0, noise=8e-3, rj_s=0.5e-12)
    assert noisier["width_at_threshold_ui"] < result["width_at_threshold_ui"]


def test_budget_of_a_closed_eye_has_no_width():
    t, p = cursor_pulse({-1: 0.5, 0: 1.0, 1: 0.6})
    result = pda.budget(t, p, [0.0], [1.0], offset=5e-3, resolution=0.0, noise=2e-3, rj_s=0.5e-12)
    assert result["vertical_margin"] < 0
    assert result["eye_width_threshold_ui"] == 0.0
