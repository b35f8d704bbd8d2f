"""Pattern eye by superposition of the pulse response, and the peak-distortion eye."""

from dataclasses import dataclass

import numpy as np

from model import ber
from model import eye as eye_measure
from model.prbs import prbs7
from model import pulse
from model.pulse import UI, peak

# The bench transmitter's one, as an open-circuit differential voltage (400 mVppd into 100 ohm)
LEVEL = 0.4
PREAMBLE = 64
COMPARED = 127
SEED = 0x7F


@dataclass
class PatternEye:
    eye: eye_measure.Eye
    peak_time: float
    peak_height: float
    t: np.ndarray
    v: np.ndarray


@dataclass
class PeakDistortion:
    height: float            # V, at the best phase
    height_at_peak: float    # V, sampling on the pulse peak
    width_ui: float
    best_phase_ui: float
    main: float              # main cursor of the unit pulse at the pulse peak
    isi_sum: float           # sum of |ISI| at the pulse peak
    cursors: np.ndarray      # cursors at the pulse peak, first is cursor -pre
    pre: int
    opening: np.ndarray      # worst-case opening over phase (V)
    phases: np.ndarray


def check_pulse(t, p):
    t, p = pulse.check_pulse(t, p)
    step = np.diff(t)
    if np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("pulse must sit on a uniform, increasing time grid")
    if abs(t[0]) > 1e-6 * step[0]:
        raise ValueError("pulse time must start at the bit's launch, t = 0")
    return t, p


def pattern(t, p, bits, ui=UI, level=LEVEL):
    """Waveform of the bit sequence, bit k launched at k*ui, on the pulse's own grid.

    The transmitter rests at zero before the first bit, so nothing is added before it.
    The waveform is exact only while every bit's pulse is still inside the span.
    """
    t, p = check_pulse(t, p)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if not ui > 0 or not level > 0:
        raise ValueError("ui and level must be positive")

    step = t[1] - t[0]
    amplitudes = level * (2.0 * bits - 1.0)
    v = np.zeros_like(p)
    shift = ui / step
    if abs(shift - round(shift)) < 1e-6:
        shift = int(round(shift))
        for index, amplitude in enumerate(amplitudes):
            start = index * shift
            if start >= t.size:
                break
            v[start:] += amplitude * p[:t.size - start]
    else:
        for index, amplitude in enumerate(amplitudes):
            v += amplitude * np.interp(t - index * ui, t, p, left=0.0, right=0.0)
    return t, v


def lane_bits(preamble=PREAMBLE, compared=COMPARED, seed=SEED):
    return np.asarray(prbs7(preamble + compared, seed=seed))


def pattern_eye(t, p, ui=UI, level=LEVEL, preamble=PREAMBLE, compared=COMPARED, seed=SEED,
                bins=64, limiter=None):
    """The lane's PRBS7 pattern through the pulse, folded on the pulse peak.

    A limiter, if given, maps the linear waveform onto the chain's large-signal output.
    """
    t, p = check_pulse(t, p)
    bits = lane_bits(preamble, compared, seed)
    peak_time, peak_height = peak(t, p)
    last = peak_time + (bits.size - 0.5) * ui
    if last > t[-1]:
        raise ValueError(f"pulse span {t[-1]:g} s ends before the last compared bit at {last:g} s")
    tt, v = pattern(t, p, bits, ui, level)
    if limiter is not None:
        v = np.asarray(limiter(v), dtype=float)
        if v.shape != tt.shape or not np.all(np.isfinite(v)):
            raise ValueError("limiter returned a garbled waveform")
    measured = eye_measure.measure(tt, v, 0.0, ui, bits, peak_time, preamble, compared, bins)
    return PatternEye(measured, peak_time, peak_height, tt, v)


def cursors_at(t, p, time, ui, pre, post):
    offsets = np.arange(-pre, post + 1)
    return np.interp(time + offsets * ui, t, p, left=0.0, right=0.0)


def peak_distortion(t, p, ui=UI, level=LEVEL, pre=None, post=None, bins=64):
    """Worst-case eye from the cursors, 2*level*(main - sum |ISI|), swept over phase.

    pre and post default to every cursor inside the pulse span. Note that an AC coupled
    pulse has a long tail of small cursors, so post should be the run length that the
    pattern can really build (the bits sent before the last compared one).
    """
    t, p = check_pulse(t, p)
    peak_time, _ = peak(t, p)
    available_pre = int(np.floor(peak_time / ui))
    available_post = int(np.floor((t[-1] - peak_time) / ui))
    pre = available_pre if pre is None else int(pre)
    post = available_post if post is None else int(post)
    if pre < 0 or post < 0:
        raise ValueError("cursor counts must not be negative")
    if post > available_post:
        raise ValueError(f"{post} post-cursors asked but the span holds {available_post}")

    phases = (np.arange(bins) + 0.5) / bins - 0.5
    opening = np.empty(bins)
    for index, phase in enumerate(phases):
        values = cursors_at(t, p, peak_time + phase * ui, ui, pre, post)
        main = values[pre]
        opening[index] = 2 * level * (main - (np.sum(np.abs(values)) - abs(main)))

    at_peak = cursors_at(t, p, peak_time, ui, pre, post)
    main = at_peak[pre]
    isi_sum = float(np.sum(np.abs(at_peak)) - abs(main))

    best = int(np.argmax(opening))
    open_bins = opening > 0
    width = 0.0
    if open_bins[best]:
        left = right = best
        while left > 0 and open_bins[left - 1]:
            left -= 1
        while right < bins - 1 and open_bins[right + 1]:
            right += 1
        width = (right - left + 1) / bins
    return PeakDistortion(height=float(opening[best]), height_at_peak=float(2 * level * (main - isi_sum)),
                          width_ui=float(width), best_phase_ui=float(phases[best]), main=float(main),
                          isi_sum=isi_sum, cursors=at_peak, pre=pre, opening=opening, phases=phases)


# sampler aperture and the budget at an error rate

def check_aperture(aperture_t, aperture_w, ui=UI):
    aperture_t = np.asarray(aperture_t, dtype=float)
    aperture_w = np.asarray(aperture_w, dtype=float)
    if aperture_t.ndim != 1 or aperture_t.shape != aperture_w.shape or aperture_t.size == 0:
        raise ValueError("aperture needs matching, non-empty times and weights")
    if not (np.all(np.isfinite(aperture_t)) and np.all(np.isfinite(aperture_w))):
        raise ValueError("aperture holds NaN or infinity")
    if abs(aperture_w.sum() - 1) > 1e-6:
        raise ValueError(f"aperture weights sum to {aperture_w.sum():.6f}, not 1")
    if np.any(np.abs(aperture_t) > 2 * ui):
        raise ValueError("aperture reaches more than two UI from the decision instant")
    return aperture_t, aperture_w


def apply_aperture(t, p, aperture_t, aperture_w, ui=UI):
    """The pulse as the sampler weighs it, the weighted input over the aperture at each instant."""
    t, p = check_pulse(t, p)
    aperture_t, aperture_w = check_aperture(aperture_t, aperture_w, ui)
    weighted = np.zeros_like(p)
    for offset, weight in zip(aperture_t, aperture_w):
        # nothing arrives before the launch, and the coupling tail holds its last value
        weighted += weight * np.interp(t + offset, t, p, left=0.0, right=p[-1])
    return weighted


def edges_at(opening, phases, level):
    """Left and right edges (UI) of the span around the best bin where the opening exceeds level.

    The edges are interpolated between bins. The label changes at the fold edge, so a
    span that reaches it stops there. A closed eye gives the best bin's phase twice.
    """
    opening = np.asarray(opening, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if opening.ndim != 1 or opening.shape != phases.shape or opening.size < 8:
        raise ValueError("width needs matching openings and phases, eight or more")
    if not (np.all(np.isfinite(opening)) and np.isfinite(level)):
        raise ValueError("opening and level must be finite")
    step = phases[1] - phases[0]
    best = int(np.argmax(opening))
    if opening[best] <= level:
        return float(phases[best]), float(phases[best])

    def edge(direction):
        index = best
        while 0 <= index + direction < opening.size and opening[index + direction] > level:
            index += direction
        if not 0 <= index + direction < opening.size:
            return phases[index] + direction * step / 2
        inner, outer = opening[index], opening[index + direction]
        return phases[index] + direction * step * (inner - level) / (inner - outer)

    return float(edge(-1)), float(edge(+1))


def width_at(opening, phases, level):
    """Span of phase (UI) around the best bin where the opening exceeds level."""
    left, right = edges_at(opening, phases, level)
    return right - left


def budget(t, p, aperture_t, aperture_w, offset, resolution, noise, rj_s, ui=UI, level=LEVEL,
           rate=1e-12, bins=256):
    """Linear PRBS7 eye through the aperture against the vertical and timing needs at rate.

    The eye is the linear one (no limiter), so offset, resolution and noise meet it in
    the same domain. The width at the vertical threshold loses the random jitter's
    peak-to-peak at the rate, and the bathtub spreads the voltage rates over phase by it.
    The eye's edges at threshold, each moved in by half that jitter, are given against the
    pulse's own peak, where the slice model's phase is zero.
    """
    weighted = apply_aperture(t, p, aperture_t, aperture_w, ui)
    linear = pattern_eye(t, weighted, ui=ui, level=level, bins=bins).eye
    threshold = ber.vertical_threshold(offset, resolution, noise, rate)
    left, right = edges_at(linear.opening, linear.phases, threshold)
    width = right - left
    jitter = ber.random_jitter_ui(rj_s, ui, rate)

    # The eye is folded on the weighted pulse's peak, but the slice model counts its phase
    # from the pulse's own peak, so the edges move to that reference.
    shift = (peak(t, weighted)[0] - peak(t, p)[0]) / ui
    left, right = left + shift + jitter / 2, right + shift - jitter / 2
    if left > right:
        left = right = 0.5 * (left + right)
    rates, bathtub_width = ber.bathtub(linear.phases, linear.opening, offset + resolution, noise,
                                       rj_s / ui, rate)
    worst = peak_distortion(t, weighted, ui=ui, level=level, post=PREAMBLE + COMPARED - 1)
    return {
        "linear_eye_height": linear.height,
        "linear_eye_width_ui": linear.width_ui,
        "vertical_threshold": threshold,
        "vertical_margin": linear.height - threshold,
        "width_at_threshold_ui": width,
        "random_jitter_ui": jitter,
        "eye_width_threshold_ui": max(width - jitter, 0.0),
        "eye_left_ui": left,
        "eye_right_ui": right,
        "bathtub_phases": linear.phases,
        "bathtub_rates": rates,
        "bathtub_width_ui": bathtub_width,
        "pda_height": worst.height,
        "centre_phase_ui": linear.centre_phase_ui,
    }
