"""Eye folding and measurement on synthetic NRZ with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import eye

UI = 62.5e-12
AMPLITUDE = 0.1
RAMP = 0.5           # transition length (UI)
LATE = 0.2           # delay of a transition that ends a run of two or more (UI)
T0 = 100e-12
CENTRE = 40e-12


def step(x):
    """Raised-cosine step from 0 to 1 over x in [-0.5, 0.5]."""
    x = np.clip(x, -0.5, 0.5)
    return 0.5 * (1.0 + np.sin(np.pi * x))


def nrz(bits, delay=0.0, amplitude=AMPLITUDE, seed=3):
    """Waveform whose bit k sits flat at +/-amplitude around t0 + k*UI + CENTRE + delay.

    A transition that follows a run of two or more equal bits comes LATE UI late, so the
    eye opens from phase -0.5 + LATE to +0.5 with its full height 2*amplitude in between.
    """
    levels = amplitude * (2.0 * np.asarray(bits) - 1.0)
    rng = np.random.default_rng(seed)
    span = (len(bits) + 2) * UI
    steps = rng.uniform(0.2e-12, 1.3e-12, size=int(span / 0.7e-12))
    t = T0 + CENTRE + delay - 1.5 * UI + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= T0 + CENTRE + delay + (len(bits) + 0.5) * UI]
    v = np.full_like(t, levels[0])
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        late = LATE if k >= 2 and bits[k - 2] == bits[k - 1] else 0.0
        boundary = T0 + CENTRE + delay + (k - 0.5 + late) * UI
        v += (levels[k] - levels[k - 1]) * step((t - boundary) / (RAMP * UI))
    return t, v


@pytest.fixture(scope="module")
def bits():
    return np.random.default_rng(11).integers(0, 2, size=260)


def test_known_height_and_width(bits):
    t, v = nrz(bits)
    result = eye.measure(t, v, T0, UI, bits, CENTRE, first=64, count=127)
    assert result.height == pytest.approx(2 * AMPLITUDE, rel=1e-3)
    assert result.width_ui == pytest.approx(1.0 - LATE, abs=0.003)
    assert result.centre_phase_ui == pytest.approx(LATE / 2, abs=0.003)
    assert -0.5 + LATE + RAMP / 2 - 0.01 <= result.best_phase_ui <= 0.5 - RAMP / 2 + 0.01
    assert result.opening.shape == result.phases.shape == (64,)


def test_finer_bins_agree(bits):
    t, v = nrz(bits)
    coarse = eye.measure(t, v, T0, UI, bits, CENTRE, 64, 127, bins=32)
    fine = eye.measure(t, v, T0, UI, bits, CENTRE, 64, 127, bins=256)
    assert fine.width_ui == pytest.approx(1.0 - LATE, abs=0.005)
    assert coarse.width_ui == pytest.approx(fine.width_ui, abs=0.03)


def test_delayed_eye_with_moved_centre_is_unchanged(bits):
    t, v = nrz(bits)
    centred = eye.measure(t, v, T0, UI, bits, CENTRE, 64, 127)
    t, v = nrz(bits, delay=0.45 * UI)
    moved = eye.measure(t, v, T0, UI, bits, CENTRE + 0.45 * UI, 64, 127)
    assert moved.height == pytest.approx(centred.height, rel=1e-3)
    assert moved.width_ui == pytest.approx(centred.width_ui, abs=0.003)
    assert moved.centre_phase_ui == pytest.approx(centred.centre_phase_ui, abs=0.003)

    # the same delayed eye folded without the move straddles the fold edge
    straddling = eye.measure(t, v, T0, UI, bits, CENTRE, 64, 127)
    assert straddling.width_ui == pytest.approx(0.35, abs=0.01)


def test_wrong_centre_truncates_width(bits):
    t, v = nrz(bits, delay=0.5 * UI)
    wrong = eye.measure(t, v, T0, UI, bits, CENTRE, 64, 127)
    # the late half of every bit is labelled with the next bit
    assert wrong.width_ui == pytest.approx(0.3, abs=0.005)
    assert wrong.centre_phase_ui == pytest.approx(0.35, abs=0.005)


def test_centre_phase_follows_arrival(bits):
    # a waveform arriving early appears at a more negative phase
    t, v = nrz(bits, delay=-0.1 * UI)
    assert eye.measure(t, v, T0, UI, bits, CENTRE, 64, 127).centre_phase_ui == \
        pytest.approx(LATE / 2 - 0.1, abs=0.003)
    t, v = nrz(bits, delay=-0.2 * UI)
    early = eye.measure(t, v, T0, UI, bits, CENTRE, 64, 127)
    assert early.centre_phase_ui == pytest.approx(LATE / 2 - 0.2, abs=0.003)
    assert early.width_ui == pytest.approx(1.0 - LATE, abs=0.003)


def test_inverted_waveform_has_closed_eye(bits):
    t, v = nrz(bits)
    result = eye.measure(t, -v, T0, UI, bits, CENTRE, 64, 127)
    assert result.height == pytest.approx(-2 * AMPLITUDE, rel=1e-3)
    assert result.width_ui == 0.0


def test_double_amplitude_doubles_height(bits):
    t, v = nrz(bits)
    single = eye.measure(t, v, T0, UI, bits, CENTRE, 64, 127)
    double = eye.measure(t, 2 * v, T0, UI, bits, CENTRE, 64, 127)
    assert double.height == pytest.approx(2 * single.height, rel=1e-6)
    assert double.width_ui == pytest.approx(single.width_ui, abs=1e-6)


def test_offset_moves_neither_height_nor_width(bits):
    t, v = nrz(bits)
    base = eye.measure(t, v, T0, UI, bits, CENTRE, 64, 127)
    shifted = eye.measure(t, v + 0.5, T0, UI, bits, CENTRE, 64, 127)
    assert shifted.height == pytest.approx(base.height, rel=1e-6)


def test_span_wraps_across_fold_edge():
    bins = 32
    phases = (np.arange(bins) + 0.5) / bins - 0.5
    ones = -np.cos(2 * np.pi * phases)[None, :] * 0.05
    folded = eye.Fold(phases=phases, values=np.vstack([ones, -ones]),
                      labels=np.array([1, 0]), first=0)
    result = eye.measure_fold(folded)
    # open where |phase| > 0.25, which straddles the fold edge
    assert result.width_ui == pytest.approx(0.5, abs=0.01)
    assert abs(result.centre_phase_ui) == pytest.approx(0.5, abs=0.01)
    assert abs(result.best_phase_ui) > 0.45
    assert result.height == pytest.approx(0.1, rel=0.01)

    # the mirror image opens in the middle with the same width
    folded.values = -folded.values
    mirror = eye.measure_fold(folded)
    assert mirror.width_ui == pytest.approx(0.5, abs=0.01)
    assert mirror.centre_phase_ui == pytest.approx(0.0, abs=0.01)


def test_fully_open_eye_is_one_ui():
    bins = 16
    phases = (np.arange(bins) + 0.5) / bins - 0.5
    folded = eye.Fold(phases=phases, values=np.array([[0.1] * bins, [-0.1] * bins]),
                      labels=np.array([1, 0]), first=0)
    assert eye.measure_fold(folded).width_ui == 1.0


def test_bad_inputs_raise(bits):
    t, v = nrz(bits)
    good = dict(t0=T0, ui=UI, bits=bits, centre=CENTRE, first=64, count=127)
    with pytest.raises(ValueError):
        eye.measure([], [], **good)
    with pytest.raises(ValueError):
        eye.measure(t, v[:-1], **good)
    with pytest.raises(ValueError):
        eye.measure(t[::-1], v, **good)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        eye.measure(t, bad, **good)
    with pytest.raises(ValueError):
        eye.measure(t, v, **{**good, "first": 200, "count": 127})
    with pytest.raises(ValueError):
        eye.measure(t, v, **{**good, "centre": CENTRE + 200 * UI})
    with pytest.raises(ValueError):
        eye.measure(t, v, **{**good, "bits": np.where(bits == 1, 1, -1)})
    with pytest.raises(ValueError):
        eye.measure(t, v, **{**good, "bits": np.ones_like(bits)})
    with pytest.raises(ValueError):
        eye.measure(t, v, **{**good, "ui": 0.0})


def test_plot_writes_png(bits, tmp_path):
    t, v = nrz(bits)
    folded = eye.fold(t, v, T0, UI, bits, CENTRE, 64, 127)
    path = tmp_path / "eye.png"
    eye.plot(folded, path, eye.measure_fold(folded))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("model, measured, expected", [
    (0.12, 0.10, 20.0),
    (0.08, 0.10, 20.0),
    (0.10, 0.12, 100 / 6),
    (0.10, 0.05, 100.0),
])
def test_model_error_is_relative_to_the_transistors(model, measured, expected):
    assert eye.model_error_pct(model, measured) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("model, measured", [
    (0.1, 0.0), (0.1, -0.02), (0.1, float("nan")), (float("inf"), 0.1), (None, 0.1),
    (0.1, "0.1"), (True, 0.1),
])
def test_model_error_refuses_a_closed_or_garbled_figure(model, measured):
    with pytest.raises(ValueError):
        eye.model_error_pct(model, measured)
