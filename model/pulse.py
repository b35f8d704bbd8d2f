"""Pulse response of a fitted or sampled transfer to one NRZ bit with linear edges."""

import numpy as np

from model.fit import TWO_PI, Fit, check_response, fit

UI = 62.5e-12
EDGE = 15e-12
STEP = 0.5e-12


def check_timing(ui, edge, step, span):
    for name, value in (("ui", ui), ("edge", edge), ("step", step), ("span", span)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value}")
    if edge > ui:
        raise ValueError(f"edge {edge} is longer than the bit {ui}")
    if span < ui:
        raise ValueError(f"span {span} is shorter than one bit")


def bit_spectrum(f, ui=UI, edge=EDGE):
    """Spectrum of a unit bit that starts rising at t = 0 and starts falling at t = ui."""
    f = np.asarray(f, dtype=float)
    shape = np.sinc(f * ui) * np.sinc(f * edge)
    return ui * shape * np.exp(-1j * np.pi * f * (ui + edge))


def phi2(x):
    """(exp(x) - 1 - x) / x**2, without the cancellation near zero."""
    x = np.asarray(x, dtype=complex)
    small = np.abs(x) < 1e-4
    safe = np.where(small, 1.0, x)
    value = (np.expm1(safe) - safe) / safe ** 2
    series = 0.5 + x / 6 + x ** 2 / 24
    return np.where(small, series, value)


def ramp_response(fitted, t):
    """Response of the rational part to the unit ramp t*u(t)."""
    t = np.asarray(t, dtype=float)
    positive = np.where(t > 0, t, 0.0)
    total = fitted.direct * positive
    for pole, residue in zip(fitted.poles, fitted.residues):
        total = total + residue * positive ** 2 * phi2(pole * positive)
    return np.real(total)


def time_grid(span, step):
    return np.arange(int(round(span / step)) + 1) * step


def pulse_from_fit(fitted, ui=UI, edge=EDGE, step=STEP, span=None):
    """Analytic pulse response from the fit's poles and residues."""
    if not isinstance(fitted, Fit):
        raise TypeError(f"expected a Fit, got {type(fitted).__name__}")
    span = fitted.delay + 64 * ui if span is None else span
    check_timing(ui, edge, step, span)
    t = time_grid(span, step)
    local = t - fitted.delay
    p = (ramp_response(fitted, local) - ramp_response(fitted, local - edge)
         - ramp_response(fitted, local - ui) + ramp_response(fitted, local - ui - edge)) / edge
    return t, p


def interpolate_response(f, H, fitted, grid):
    """H on a new grid: the data in band, the fit outside it and at DC.

    We take the fit's delay out before interpolating so that the phase left over is
    smooth between the points of a log grid.
    """
    undelayed = H * np.exp(1j * TWO_PI * f * fitted.delay)
    result = fitted.rational(grid)
    inside = (grid >= f[0]) & (grid <= f[-1])
    if np.any(inside):
        log_f = np.log(f)
        log_grid = np.log(grid[inside])
        magnitude = np.interp(log_grid, log_f, np.log(np.abs(undelayed)))
        phase = np.interp(log_grid, log_f, np.unwrap(np.angle(undelayed)))
        result[inside] = np.exp(magnitude + 1j * phase)
    return result * np.exp(-1j * TWO_PI * grid * fitted.delay)


def pulse_from_samples(f, H, fitted=None, ui=UI, edge=EDGE, step=STEP, span=None, period=64e-9):
    """Pulse response of the sampled response: the fit's own pulse plus the rest by FFT.

    Only the difference between the data and the fit goes through the inverse FFT. The
    coupling capacitors give the pulse a tail of 100 ns or more, which would wrap
    around any affordable FFT period as an offset, and the fit's analytic pulse
    carries that tail exactly. Outside the sampled band the difference is zero.
    """
    f, H = check_response(f, H)
    if np.any(np.abs(H) == 0):
        raise ValueError("sampled response has a zero, so its phase is undefined")
    fitted = fit(f, H) if fitted is None else fitted
    span = fitted.delay + 64 * ui if span is None else span
    check_timing(ui, edge, step, span)
    t, p = pulse_from_fit(fitted, ui, edge, step, span)

    count = 1 << int(np.ceil(np.log2(max(period, 2 * span) / step)))
    grid = np.fft.rfftfreq(count, step)
    residual = interpolate_response(f, H, fitted, grid) - fitted.evaluate(grid)
    correction = np.fft.irfft(residual * bit_spectrum(grid, ui, edge), n=count) / step
    return t, p + correction[:t.size]


def pulse(response, ui=UI, edge=EDGE, step=STEP, span=None):
    """Pulse of a Fit (analytic) or of an (f, H) pair (inverse FFT, fit outside the band)."""
    if isinstance(response, Fit):
        return pulse_from_fit(response, ui, edge, step, span)
    if isinstance(response, tuple) and len(response) == 2:
        return pulse_from_samples(*response, ui=ui, edge=edge, step=step, span=span)
    raise TypeError("response must be a Fit or an (f, H) pair")


def check_pulse(t, p):
    """Matching finite arrays of three points or more, on an increasing time axis."""
    t = np.asarray(t, dtype=float)
    p = np.asarray(p, dtype=float)
    if t.ndim != 1 or t.shape != p.shape or t.size < 3:
        raise ValueError("pulse needs matching time and value arrays of three points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(p))):
        raise ValueError("pulse contains NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("pulse time must increase")
    return t, p


def peak(t, p):
    """Time and height of the pulse maximum, refined by a parabola through three points."""
    t, p = check_pulse(t, p)
    index = int(np.argmax(p))
    if p[index] <= 0 or p[index] < -p.min():
        raise ValueError("pulse swings further negative than positive, so the response is inverted or zero")
    if index == 0 or index == p.size - 1:
        raise ValueError("pulse peak sits at the end of the span")

    left, middle, right = p[index - 1:index + 2]
    curvature = left - 2 * middle + right
    shift = 0.0 if curvature == 0 else 0.5 * (left - right) / curvature
    step = t[index + 1] - t[index]
    height = middle - 0.25 * (left - right) * shift
    return float(t[index] + shift * step), float(height)
