"""Eye of the sampler-input differential voltage, folded at one UI over the compared bits."""

from dataclasses import dataclass

import numpy as np

from model.measure import as_bits, as_waveform


@dataclass
class Fold:
    phases: np.ndarray      # bin centres in UI, in [-0.5, 0.5)
    values: np.ndarray      # one row a folded bit, one column a phase bin (V)
    labels: np.ndarray      # bit sent for each row
    first: int


@dataclass
class Eye:
    height: float           # V, negative when the eye is closed
    width_ui: float
    best_phase_ui: float
    centre_phase_ui: float
    opening: np.ndarray     # inner opening per phase bin (V)
    phases: np.ndarray


def fold(t, v, t0, ui, bits, centre, first, count, bins=64):
    """Resample bits first .. first+count-1 onto bins points a UI, one row per bit."""
    t, v = as_waveform(t, v)
    bits = as_bits(bits)
    for name, value in (("t0", t0), ("ui", ui), ("centre", centre)):
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if not ui > 0:
        raise ValueError("UI must be positive")
    if not (isinstance(bins, (int, np.integer)) and bins >= 8):
        raise ValueError("bins must be an integer of at least 8")
    if not (isinstance(first, (int, np.integer)) and isinstance(count, (int, np.integer))):
        raise ValueError("first and count must be integers")
    if first < 0 or count < 1 or first + count > bits.size:
        raise ValueError(f"bits {first} .. {first + count - 1} are not all in the "
                         f"{bits.size} bits given")

    start = t0 + centre + (first - 0.5) * ui
    stop = t0 + centre + (first + count - 0.5) * ui
    slack = 1e-6 * ui
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"fold window {start:g} .. {stop:g} s lies outside the data "
                         f"{t[0]:g} .. {t[-1]:g} s")

    # sample at bin centres so that every point has an unambiguous label
    phases = (np.arange(bins) + 0.5) / bins - 0.5
    index = np.arange(first, first + count)
    times = t0 + centre + (index[:, None] + phases[None, :]) * ui
    values = np.interp(times, t, v)
    return Fold(phases=phases, values=values, labels=bits[index], first=int(first))


def opening_of(folded):
    ones = folded.values[folded.labels == 1]
    zeros = folded.values[folded.labels == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("the folded bits must contain both ones and zeros")
    return ones.min(axis=0) - zeros.max(axis=0)


def _open_span(opening, phases):
    """Edges (UI, unwrapped) of the positive span around the best bin, circular in phase."""
    bins = opening.size
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        return phases[best], phases[best]
    if np.all(opening > 0):
        return phases[best] - 0.5, phases[best] + 0.5

    right = best
    while opening[(right + 1) % bins] > 0:
        right += 1
    left = best
    while opening[(left - 1) % bins] > 0:
        left -= 1

    return _edge(opening, left, -1), _edge(opening, right, +1)


def _edge(opening, last_open, direction):
    """Zero crossing beyond the last open bin, in the given direction."""
    bins = opening.size
    inner = opening[last_open % bins]
    outer = opening[(last_open + direction) % bins]
    if (last_open + direction) % bins == (last_open % bins) + direction:
        beyond = inner / (inner - outer)
    else:
        # The label changes at the fold edge, so the opening jumps there and the next bin
        # says nothing. Extrapolate from the open side instead and stop at the edge.
        slope = inner - opening[(last_open - direction) % bins]
        beyond = min(inner / -slope, 0.5) if slope < 0 else 0.5
    return (last_open + 0.5) / bins - 0.5 + direction * beyond / bins


def _wrap(phase):
    return float(np.mod(phase + 0.5, 1.0) - 0.5)


def measure_fold(folded):
    opening = opening_of(folded)
    best = int(np.argmax(opening))
    left, right = _open_span(opening, folded.phases)
    return Eye(height=float(opening[best]), width_ui=float(right - left),
               best_phase_ui=float(folded.phases[best]),
               centre_phase_ui=_wrap(0.5 * (left + right)),
               opening=opening, phases=folded.phases.copy())


def measure(t, v, t0, ui, bits, centre, first, count, bins=64):
    """Height, width and centre of the eye folded over bits first .. first+count-1.

    Bit k was launched at t0 + k*ui and its nominal centre at the observation point is
    t0 + k*ui + centre, where centre is the pulse response's peak delay.
    """
    return measure_fold(fold(t, v, t0, ui, bits, centre, first, count, bins))


def model_error_pct(model, measured):
    """|model - measured| / measured in percent, for an eye figure that is open on transistors.

    A closed or missing measured figure gives no meaningful ratio, so it raises.
    """
    for name, value in (("model", model), ("measured", measured)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{name} figure {value!r} is not a number")
        if not np.isfinite(value):
            raise ValueError(f"{name} figure is not finite")
    if not measured > 0:
        raise ValueError(f"measured figure {measured:g} is not positive, so the eye is closed")
    return float(abs(model - measured) / measured * 100)


def plot(folded, path, eye=None, title=None):
    """Write a small PNG of the folded eye, traces coloured by the bit sent."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=120)
    for row, label in zip(folded.values, folded.labels):
        axes.plot(folded.phases, row * 1e3, color="tab:blue" if label else "tab:red",
                  linewidth=0.6, alpha=0.4)

    if eye is not None:
        best = int(np.argmax(eye.opening))
        ones = folded.values[folded.labels == 1][:, best].min()
        zeros = folded.values[folded.labels == 0][:, best].max()
        axes.vlines(eye.best_phase_ui, zeros * 1e3, ones * 1e3, color="black", linewidth=1.2)
        if eye.width_ui > 0:
            level = 0.5 * (ones + zeros) * 1e3
            left = eye.centre_phase_ui - 0.5 * eye.width_ui
            right = eye.centre_phase_ui + 0.5 * eye.width_ui
            # a span that crosses the fold edge is drawn in two pieces
            for shift in (-1.0, 0.0, 1.0):
                low, high = max(left + shift, -0.5), min(right + shift, 0.5)
                if high > low:
                    axes.hlines(level, low, high, color="black", linewidth=1.2)
        axes.set_title(title or f"height {eye.height * 1e3:.1f} mV, width {eye.width_ui:.2f} UI",
                       fontsize=9)
    elif title:
        axes.set_title(title, fontsize=9)

    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("phase (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
