"""CTLE code choice on the model's pattern eye, the lock point and the sampler trim codes."""

import numpy as np

from model import fit, pda, pulse

CODES = (0, 4, 8, 12, 15)
# every code the logic's adaptation can walk to
ALL_CODES = tuple(range(16))
# boost codes above 15 are the long-reach mode's
LAST_BOOST = 31
REFINE = 2
TRIM_MID = 16
TRIM_MAX = 31

# The fit only fills in outside the sampled band, so a loose fit is tolerable, a poor one is not
FIT_LIMIT = 0.02
# A higher code must beat the lower ones by more than this to be chosen (V UI)
TIE = 0.1e-3
# The coarse walk stops once the eye has fallen below this share of the best one
FALL = 0.9


def check_pair(response, name):
    if not isinstance(response, tuple) or len(response) != 2:
        raise ValueError(f"{name} must be an (f, H) pair")
    return fit.check_response(*response)


class Limiter:
    """The chain's settled large-signal transfer applied behind its linear response.

    This is a Wiener model. The linear output is referred back to the input through
    the transfer's own small-signal gain and mapped through the transfer, so small
    signals pass unchanged and large ones clip where the chain clips.
    """

    def __init__(self, vin, vout):
        vin = np.asarray(vin, dtype=float)
        vout = np.asarray(vout, dtype=float)
        if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 9:
            raise ValueError("transfer needs matching input and output sweeps of nine points or more")
        if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
            raise ValueError("transfer contains NaN or infinity")
        if np.any(np.diff(vin) <= 0) or not vin[0] < 0 < vin[-1]:
            raise ValueError("transfer input must increase through zero")
        if np.any(np.diff(vout) < -1e-4 * np.ptp(vout)):
            raise ValueError("transfer output falls as the input rises, so the chain is inverted or broken")
        centre = np.argsort(np.abs(vin))[:7]
        self.gain = float(np.polyfit(vin[centre], vout[centre], 3)[2])
        if not self.gain > 0:
            raise ValueError("transfer has no positive small-signal gain")
        self.offset = float(np.interp(0.0, vin, vout))
        self.vin, self.vout = vin, vout

    @property
    def swing(self):
        """Output limits as (lowest, highest) in V."""
        return float(self.vout[0]), float(self.vout[-1])

    def __call__(self, v):
        # the DC offset of the sweep is left out, because the AC model carries no offset
        return np.interp(np.asarray(v, dtype=float) / self.gain, self.vin, self.vout) - self.offset


def resample(f, H, grid):
    """H on another grid, interpolated in log frequency with its bulk delay taken out."""
    f, H = fit.check_response(f, H)
    grid = np.asarray(grid, dtype=float)
    if grid[0] < f[0] * (1 - 1e-9) or grid[-1] > f[-1] * (1 + 1e-9):
        raise ValueError("the new grid reaches outside the sampled band")
    if np.any(np.abs(H) == 0):
        raise ValueError("response has a zero, so its phase is undefined")
    delay = fit.estimate_delay(f, H)
    undelayed = H * np.exp(2j * np.pi * f * delay)
    log_f, log_grid = np.log(f), np.log(np.clip(grid, f[0], f[-1]))
    magnitude = np.interp(log_grid, log_f, np.log(np.abs(undelayed)))
    phase = np.interp(log_grid, log_f, np.unwrap(np.angle(undelayed)))
    return np.exp(magnitude + 1j * phase) * np.exp(-2j * np.pi * grid * delay)


def combine(channel_H, chain_H):
    """Channel times chain on the channel's grid, clipped to the band both cover."""
    f_channel, H_channel = check_pair(channel_H, "channel response")
    f_chain, H_chain = check_pair(chain_H, "chain response")
    if f_chain.size == f_channel.size and np.allclose(f_chain, f_channel, rtol=1e-9, atol=0):
        return f_channel, H_channel * H_chain
    inside = (f_channel >= f_chain[0] * (1 - 1e-9)) & (f_channel <= f_chain[-1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 20:
        raise ValueError("channel and chain responses share fewer than 20 frequencies")
    f = f_channel[inside]
    return f, H_channel[inside] * resample(f_chain, H_chain, f)


def fitted_pair(f, H, channel_fit=None, chain_fit=None):
    """Fit of the combined response, the product of the two fits when both are given.

    The product's error is measured against the combined response, so a fit of the
    wrong chain or channel shows as a poor fit.
    """
    if channel_fit is None or chain_fit is None:
        return fit.fit(f, H)
    fitted = fit.product(channel_fit, chain_fit)
    error = np.abs(fitted.evaluate(f) - H)
    fitted.rms_error = float(np.sqrt(np.mean(error ** 2) / np.mean(np.abs(H) ** 2)))
    fitted.max_error = float(error.max() / np.abs(H).max())
    return fitted


def evaluate(channel_H, chain_H, ui=pulse.UI, level=pda.LEVEL, limiter=None, channel_fit=None,
             chain_fit=None):
    """Pattern eye and peak-distortion eye of one chain response behind the channel.

    The pattern eye passes through the limiter when one is given. The linear eye and
    the peak-distortion eye never do. With fits of the channel and of the chain given,
    their product stands for the fit of the combined response, which is far cheaper
    than fitting the combination afresh.
    """
    f, H = combine(channel_H, chain_H)
    fitted = fitted_pair(f, H, channel_fit, chain_fit)
    if fitted.rms_error > FIT_LIMIT:
        raise ValueError(f"combined response fits only to {fitted.rms_error:.3f} rms "
                         f"with {fitted.order} poles")

    bits = pda.PREAMBLE + pda.COMPARED
    span = fitted.delay + (bits + 24) * ui
    t, p = pulse.pulse_from_samples(f, H, fitted, ui=ui, span=span)
    linear = pda.pattern_eye(t, p, ui=ui, level=level)
    pattern = linear if limiter is None else pda.pattern_eye(t, p, ui=ui, level=level, limiter=limiter)
    worst = pda.peak_distortion(t, p, ui=ui, level=level, post=bits - 1)
    return {
        "linear_eye_height": linear.eye.height,
        "linear_eye_width_ui": linear.eye.width_ui,
        "eye_height": pattern.eye.height,
        "eye_width_ui": pattern.eye.width_ui,
        "centre_phase_ui": pattern.eye.centre_phase_ui,
        "best_phase_ui": pattern.eye.best_phase_ui,
        "peak_time": pattern.peak_time,
        "peak_height": pattern.peak_height,
        "pda_height": worst.height,
        "pda_width_ui": worst.width_ui,
        "fit_order": fitted.order,
        "fit_rms_error": fitted.rms_error,
        "delay": fitted.delay,
        "pulse": (t, p),
        "pattern": pattern,
    }


def choose_ctle_code(channel_H, chain_H_by_code, ui=pulse.UI, level=pda.LEVEL, tie=TIE,
                     limiter=None):
    """Code with the largest PRBS7 pattern eye (height times width), the lower code on a tie.

    Without a limiter the eye is the linear one. Returns (code, table) where the table
    maps each code to its evaluate() row.
    """
    if not chain_H_by_code:
        raise ValueError("no chain responses given")
    table = {}
    for code in sorted(chain_H_by_code):
        if not 0 <= int(code) <= 15:
            raise ValueError(f"ctle code {code} is outside 0 .. 15")
        table[int(code)] = evaluate(channel_H, chain_H_by_code[code], ui, level, limiter)
    return pick(table, tie), table


def merit(row):
    """Height times width of the pattern eye, in V UI.

    The gain stages clip, so the clipped eye's height hardly moves across codes while its
    width does. A closed eye counts as zero whatever its depth.
    """
    height, width = row["eye_height"], row["eye_width_ui"]
    if not (np.isfinite(height) and np.isfinite(width)):
        raise ValueError("eye height and width must be finite")
    return max(height, 0.0) * max(width, 0.0)


def pick(table, tie=TIE):
    best = None
    for code in sorted(table):
        value = merit(table[code])
        if best is None or value > merit(table[best]) + tie:
            best = code
    return best


def search(evaluate_code, codes=CODES, refine=REFINE, fall=FALL, tie=TIE):
    """CTLE code of the largest pattern eye, visiting as few codes as the eye allows.

    The coarse codes are walked upwards and the walk stops once the merit has fallen
    below fall times the best so far, because the eye only closes further from there.
    The neighbours of the best coarse code within refine are then visited. evaluate_code
    maps a code to its evaluate() row, and the rows visited are returned with the code.
    """
    table = {}

    def visit(code):
        if code not in table:
            table[code] = evaluate_code(code)
        return merit(table[code])

    best = 0.0
    for code in sorted(codes):
        value = visit(code)
        if value < fall * best:
            break
        best = max(best, value)
    centre = pick(table, tie)
    for code in range(centre - refine, centre + refine + 1):
        if 0 <= code <= 15:
            visit(code)
    return pick(table, tie), table


def complete(table, evaluate_code, codes=ALL_CODES):
    """The table with a row for every code (a boost code), the rows already there kept as they are."""
    full = dict(table)
    for code in codes:
        if not 0 <= int(code) <= LAST_BOOST or int(code) != code:
            raise ValueError(f"boost code {code!r} is outside 0 .. {LAST_BOOST}")
        if int(code) not in full:
            full[int(code)] = evaluate_code(int(code))
    return dict(sorted(full.items()))


def merits(table):
    """Pattern-eye merit (V UI) of every code in the table."""
    if not table:
        raise ValueError("no codes in the table")
    return {int(code): merit(row) for code, row in sorted(table.items())}


def merit_ratio(table, code):
    """Merit at code over the best code's, and the best code (the lower one on equal merit)."""
    values = merits(table)
    if code not in values:
        raise ValueError(f"CTLE code {code!r} has no row in the table")
    best = max(values, key=lambda key: (values[key], -key))
    if not values[best] > 0:
        raise ValueError("every eye in the table is closed, so no code has a merit to compare")
    return values[code] / values[best], best


def lock_point(peak_time, centre_phase_ui, ui=pulse.UI):
    """Time from a bit's launch at the transmitter to the model eye centre at the samplers."""
    if not (np.isfinite(peak_time) and np.isfinite(centre_phase_ui)):
        raise ValueError("peak time and centre phase must be finite")
    if not -0.5 <= centre_phase_ui <= 0.5:
        raise ValueError(f"centre phase {centre_phase_ui} UI lies outside the fold")
    return float(peak_time + centre_phase_ui * ui)


def trim_code(offset, lsb):
    """Trim that cancels an input offset, where a higher code raises the threshold."""
    if not (np.isfinite(offset) and np.isfinite(lsb)):
        raise ValueError("offset and trim step must be finite")
    if lsb <= 0:
        raise ValueError(f"trim step {lsb * 1e3:.2f} mV is not positive, so the trim sign is reversed")
    code = TRIM_MID - int(round(offset / lsb))
    return int(min(max(code, 0), TRIM_MAX)), not 0 < code < TRIM_MAX


class ChainResponses:
    """Chain AC responses and their fits by CTLE code, each simulated once."""

    def __init__(self, simulate):
        self.simulate = simulate
        self.responses = {}
        self.fits = {}

    def __getitem__(self, code):
        if code not in self.responses:
            self.responses[code] = check_pair(self.simulate(code), f"chain response of code {code}")
        return self.responses[code]

    def fit(self, code):
        if code not in self.fits:
            self.fits[code] = fit.fit(*self[code])
        return self.fits[code]

    def __contains__(self, code):
        return code in self.responses
