"""Rational fit with a bulk delay, H(s) ~ exp(-s*td) * (sum r_k/(s - p_k) + d)."""

from dataclasses import dataclass

import numpy as np

TWO_PI = 2.0 * np.pi


@dataclass
class Fit:
    poles: np.ndarray
    residues: np.ndarray
    direct: float
    delay: float
    rms_error: float
    max_error: float

    @property
    def order(self):
        return len(self.poles)

    def rational(self, f):
        """The fit without its delay term at the frequencies f (Hz)."""
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        terms = self.residues[None, :] / (s[..., None] - self.poles[None, :])
        return terms.sum(axis=-1) + self.direct

    def evaluate(self, f):
        f = np.asarray(f, dtype=float)
        return self.rational(f) * np.exp(-1j * TWO_PI * f * self.delay)

    def at(self, s):
        """The rational part at complex frequencies s (rad/s)."""
        s = np.asarray(s, dtype=complex)
        return (self.residues[None, :] / (s[..., None] - self.poles[None, :])).sum(axis=-1) + self.direct

    def dc_gain(self):
        return float(np.real(self.direct - np.sum(self.residues / self.poles)))

    def zeros(self):
        """Zeros of the rational part, in rad/s."""
        scale = np.exp(np.mean(np.log(np.abs(self.poles))))
        poles = self.poles / scale
        residues = self.residues / scale
        numerator = self.direct * np.poly(poles)
        for index, residue in enumerate(residues):
            others = np.delete(poles, index)
            numerator = np.polyadd(numerator, residue * np.poly(others))
        numerator = np.trim_zeros(np.real_if_close(numerator, tol=1e6), "f")
        if len(numerator) < 2:
            return np.array([], dtype=complex)
        roots = np.roots(numerator) * scale

        # a direct term left by rounding puts one zero far out of band
        return roots[np.abs(roots) < 100 * np.abs(self.poles).max()]


def check_response(f, H):
    f = np.asarray(f, dtype=float)
    H = np.asarray(H, dtype=complex)
    if f.ndim != 1 or H.shape != f.shape:
        raise ValueError(f"frequency and response shapes differ: {f.shape} and {H.shape}")
    if f.size < 4:
        raise ValueError("a response needs at least four frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(H))):
        raise ValueError("response contains NaN or infinity")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if not np.any(np.abs(H) > 0):
        raise ValueError("response is zero everywhere")
    return f, H


def slope_delay(f, H, band):
    omega = TWO_PI * f[band]
    phase = np.unwrap(np.angle(H[band]))
    return -float(np.polyfit(omega, phase, 1)[0])


def estimate_delay(f, H, top_decades=0.5):
    """Bulk delay from the phase slope over the top of the band, never negative.

    A log grid too coarse for the delay aliases the phase at the top and gives a wrong
    slope there. The slope a decade lower bounds the delay, so we raise when even that
    bound turns more than 0.9 pi between the top two points.
    """
    f, H = check_response(f, H)
    top = f >= f[-1] / 10 ** top_decades
    if np.count_nonzero(top) < 3:
        top = np.zeros(f.size, dtype=bool)
        top[-3:] = True
    lower = (f >= f[-1] / 30) & (f <= f[-1] / 3)
    estimate = slope_delay(f, H, top)
    bound = estimate
    if np.count_nonzero(lower) >= 3:
        bound = max(bound, slope_delay(f, H, lower))
    if TWO_PI * (f[-1] - f[-2]) * bound > 0.9 * np.pi:
        raise ValueError(f"frequency grid too coarse for a delay near {bound * 1e12:.0f} ps")
    return max(0.0, estimate)


def starting_poles(f, order):
    """Lightly damped pairs spread over the band on a log scale, plus one real pole if odd."""
    low, high = TWO_PI * f[0], TWO_PI * f[-1]
    pairs = order // 2
    poles = []
    if order % 2:
        poles.append(-np.sqrt(low * high))
    if pairs:
        for beta in np.geomspace(low, high, pairs):
            poles += [-beta / 100 + 1j * beta, -beta / 100 - 1j * beta]
    return np.array(poles, dtype=complex)


def split_poles(poles):
    """Real poles and the upper member of each complex pair, with stable real parts."""
    poles = np.asarray(poles, dtype=complex)
    poles = np.where(poles.real > 0, -poles.real + 1j * poles.imag, poles)
    poles = np.where(poles.real == 0, -1e-6 * np.abs(poles) + 1j * poles.imag, poles)
    kept = []
    for pole in poles:
        if abs(pole.imag) <= 1e-9 * abs(pole):
            kept.append((complex(pole.real, 0.0), False))
        elif pole.imag > 0:
            kept.append((pole, True))
    return kept


def basis(s, kept):
    columns = []
    for pole, pair in kept:
        if pair:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
        else:
            columns.append(1 / (s - pole))
    return np.column_stack(columns)


def solve_real(matrix, target, weight):
    """Weighted real least squares on a complex system, columns scaled for conditioning."""
    matrix = matrix * weight[:, None]
    target = target * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    rhs = np.concatenate([target.real, target.imag])
    norms = np.linalg.norm(stacked, axis=0)
    norms[norms == 0] = 1.0
    solution = np.linalg.lstsq(stacked / norms, rhs, rcond=None)[0]
    return solution / norms


def relocate(kept, coefficients):
    """Zeros of sigma(s) = 1 + sum c_k phi_k(s), which become the next poles."""
    size = len(coefficients)
    a = np.zeros((size, size))
    b = np.zeros(size)
    row = 0
    for pole, pair in kept:
        if pair:
            a[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[row] = 2.0
            row += 2
        else:
            a[row, row] = pole.real
            b[row] = 1.0
            row += 1
    return np.linalg.eigvals(a - np.outer(b, coefficients))


def expand(kept, coefficients):
    poles, residues = [], []
    index = 0
    for pole, pair in kept:
        if pair:
            residue = coefficients[index] + 1j * coefficients[index + 1]
            poles += [pole, np.conj(pole)]
            residues += [residue, np.conj(residue)]
            index += 2
        else:
            poles.append(pole)
            residues.append(complex(coefficients[index]))
            index += 1
    return np.array(poles), np.array(residues)


def default_weight(H, floor=1e-3):
    """Relative weighting, floored so that the stop band does not dominate."""
    magnitude = np.abs(H)
    return 1.0 / np.maximum(magnitude, floor * magnitude.max())


def vector_fit(f, H, order, delay=0.0, weight=None, iterations=40, tolerance=1e-9):
    """Vector fit of H with a fixed delay taken out first."""
    f, H = check_response(f, H)
    if order < 1:
        raise ValueError(f"order must be at least 1, got {order}")
    if f.size < 2 * order + 2:
        raise ValueError(f"{f.size} frequencies are too few for order {order}")
    weight = default_weight(H) if weight is None else np.asarray(weight, dtype=float)
    s = 1j * TWO_PI * f
    data = H * np.exp(s * delay)

    # pole relocation
    poles = starting_poles(f, order)
    for _ in range(iterations):
        kept = split_poles(poles)
        phi = basis(s, kept)
        size = phi.shape[1]
        matrix = np.hstack([phi, np.ones((f.size, 1)), -data[:, None] * phi])
        solution = solve_real(matrix, data, weight)
        new_poles = relocate(kept, solution[size + 1:])
        new_poles = np.where(new_poles.real > 0, -np.conj(new_poles), new_poles)
        change = np.max(np.abs(np.sort_complex(new_poles) - np.sort_complex(poles))
                        / np.abs(np.sort_complex(poles)))
        poles = new_poles
        if change < tolerance:
            break

    # residues on the final poles
    kept = split_poles(poles)
    phi = basis(s, kept)
    matrix = np.hstack([phi, np.ones((f.size, 1))])
    solution = solve_real(matrix, data, weight)
    poles, residues = expand(kept, solution[:-1])
    direct = float(solution[-1])

    result = Fit(poles, residues, direct, float(delay), 0.0, 0.0)
    error = np.abs(result.evaluate(f) - H)
    result.rms_error = float(np.sqrt(np.mean(error ** 2) / np.mean(np.abs(H) ** 2)))
    result.max_error = float(error.max() / np.abs(H).max())
    return result


def weighted_error(f, H, order, delay, weight):
    fitted = vector_fit(f, H, order, delay, weight, iterations=15)
    residual = (fitted.evaluate(f) - H) * weight
    return float(np.sqrt(np.mean(np.abs(residual) ** 2)))


def search_delay(f, H, order, guess, span, weight, points=41):
    """Delay of least weighted fit error near the guess."""
    low = max(0.0, guess - span)
    grid = np.linspace(low, guess + span, points)
    errors = [weighted_error(f, H, order, delay, weight) for delay in grid]
    best = int(np.argmin(errors))
    left = grid[max(best - 1, 0)]
    right = grid[min(best + 1, grid.size - 1)]

    # golden section inside the best grid cell
    ratio = (np.sqrt(5) - 1) / 2
    a, b = left, right
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    error_c = weighted_error(f, H, order, c, weight)
    error_d = weighted_error(f, H, order, d, weight)
    while b - a > 0.02e-12:
        if error_c < error_d:
            b, d, error_d = d, c, error_c
            c = b - ratio * (b - a)
            error_c = weighted_error(f, H, order, c, weight)
        else:
            a, c, error_c = c, d, error_d
            d = a + ratio * (b - a)
            error_d = weighted_error(f, H, order, d, weight)
    middle = (a + b) / 2
    if errors[best] < weighted_error(f, H, order, middle, weight):
        return float(grid[best])
    return float(middle)


def fit(f, H, order=None, delay=None, max_order=24, target=1e-3, weight=None):
    """Fit H with the least order (even, up to max_order) that meets the target rms error.

    With delay None the delay comes from the phase slope and is then refined by the
    least fit error. The returned Fit carries its errors, and the caller judges them.
    """
    f, H = check_response(f, H)
    weight = default_weight(H) if weight is None else np.asarray(weight, dtype=float)
    guess = estimate_delay(f, H) if delay is None else float(delay)
    if guess < 0:
        raise ValueError(f"delay must not be negative, got {guess}")
    orders = [order] if order is not None else list(range(2, max_order + 1, 2))

    # A rational part of high order absorbs part of the delay, so the delay is searched
    # again at every order on a thinned grid, near the last order's result.
    thin = np.unique(np.linspace(0, f.size - 1, min(f.size, 200)).round().astype(int))
    best = None
    chosen, span, points = guess, max(0.2 * guess, 20e-12), 41
    for trial in orders:
        if f.size < 2 * trial + 2:
            break
        if delay is None:
            chosen = search_delay(f[thin], H[thin], trial, chosen, span, weight[thin], points)
            span, points = max(0.02 * chosen, 4e-12), 5
        result = vector_fit(f, H, trial, chosen, weight)
        if best is None or result.rms_error < best.rms_error:
            best = result
        if result.rms_error <= target:
            break
    if best is None:
        raise ValueError(f"{f.size} frequencies are too few to fit")
    return best


def product(first, second):
    """The cascade of two fits as one fit, exactly, by partial fractions.

    Each pole keeps its own residue times the other fit at that pole, so the two fits
    must share no pole. The errors are left at zero for the caller to judge.
    """
    for name, value in (("first", first), ("second", second)):
        if not isinstance(value, Fit):
            raise TypeError(f"{name} must be a Fit, got {type(value).__name__}")
    gaps = np.abs(first.poles[:, None] - second.poles[None, :])
    scale = np.maximum(np.abs(first.poles[:, None]), np.abs(second.poles[None, :]))
    if first.order and second.order and np.any(gaps <= 1e-9 * scale):
        raise ValueError("the two fits share a pole, so their product has a double pole")
    poles = np.concatenate([first.poles, second.poles])
    residues = np.concatenate([first.residues * second.at(first.poles),
                               second.residues * first.at(second.poles)])
    return Fit(poles, residues, first.direct * second.direct, first.delay + second.delay, 0.0, 0.0)
