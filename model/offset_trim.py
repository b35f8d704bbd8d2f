"""The sequencer's offset trim search on sampler decisions, and the offset bench's figures."""

from dataclasses import dataclass, field

import numpy as np

TRIM_BITS = 5
TRIM_MID = 16
TRIM_TOP = 2 ** TRIM_BITS - 1
WORD_DECISIONS = 8
COUNT_DECISIONS = 64 * WORD_DECISIONS
HALF = COUNT_DECISIONS // 2
BAND_LOW = 205
BAND_HIGH = 307
CAL_WAIT_DECISIONS = 600 * WORD_DECISIONS
TRIM_WAIT_DECISIONS = 4 * WORD_DECISIONS


class TrimError(RuntimeError):
    pass


class Missing(Exception):
    """The search needs decisions at codes not simulated yet."""

    def __init__(self, codes):
        super().__init__(f"decisions missing at codes {codes}")
        self.codes = list(codes)


def run_decisions(after_zero, after_one, state, decisions):
    """Expected ones over a run of decisions, and the chance that the last one is a one.

    after_zero and after_one are the chances of a one when the previous decision was a zero
    or a one. Transistor decisions make them 0 or 1, or 0.5 for a decision left between
    logic levels. The run starts from state, the chance that the decision before it was a
    one. Fixed decisions give all ones, none, a run that holds the previous decision, or
    alternation (half the run).
    """
    for value in (after_zero, after_one, state):
        if not 0.0 <= value <= 1.0:
            raise TrimError(f"{value!r} is not a chance")
    ones = 0.0
    for _ in range(int(decisions)):
        state = state * after_one + (1.0 - state) * after_zero
        ones += state
    return ones, state


def neighbour(code):
    return TRIM_TOP - 1 if code == TRIM_TOP else code + 1


def flagged(chosen, accepted, chosen_count):
    """The sequencer's verdict: recounts not accepted, or a rail code whose own count still
    asks for a code beyond it (more than 60% ones at the top code, fewer than 40% at 0)."""
    return (not accepted or (chosen == TRIM_TOP and chosen_count > BAND_HIGH)
            or (chosen == 0 and chosen_count < BAND_LOW))


@dataclass
class Search:
    """One trim search as the sequencer runs it, from a given previous decision."""

    previous: int
    codes: list = field(default_factory=list)        # codes of the five search counts
    counts: list = field(default_factory=list)       # their ones
    search_code: int = 0
    first_count: float = 0.0
    neighbour: int = 0
    second_count: float = 0.0
    chosen: int = 0
    accepted: bool = False
    flagged: bool = False


def search(decisions, previous):
    """The sequencer's search on a table {code: (ones after a zero, ones after a one)}.

    Raises Missing with the codes that it needs next. At the recount it asks for the
    search code and its neighbour together, because both are known by then.
    """
    if previous not in (0, 1):
        raise TrimError(f"previous decision {previous!r} is not 0 or 1")
    result = Search(previous)
    state = float(previous)

    def count(code, wait, wanted=None):
        nonlocal state
        if code not in decisions:
            raise Missing([c for c in (wanted or [code]) if c not in decisions])
        after_zero, after_one = decisions[code]
        _, state = run_decisions(after_zero, after_one, state, wait)
        ones, state = run_decisions(after_zero, after_one, state, COUNT_DECISIONS)
        return ones

    code = TRIM_MID
    for bit in range(TRIM_BITS - 1, -1, -1):
        ones = count(code, CAL_WAIT_DECISIONS if bit == TRIM_BITS - 1 else TRIM_WAIT_DECISIONS)
        result.codes.append(code)
        result.counts.append(ones)
        if ones <= HALF:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)

    result.search_code = code
    result.neighbour = neighbour(code)
    result.first_count = count(code, TRIM_WAIT_DECISIONS, [code, result.neighbour])
    result.second_count = count(result.neighbour, TRIM_WAIT_DECISIONS)
    first, second = result.first_count, result.second_count
    nearer = abs(first - HALF) <= abs(second - HALF)
    result.chosen = code if nearer else result.neighbour
    result.accepted = (BAND_LOW <= first <= BAND_HIGH or BAND_LOW <= second <= BAND_HIGH
                       or (first > HALF and second < HALF) or (first < HALF and second > HALF))
    result.flagged = flagged(result.chosen, result.accepted, first if nearer else second)
    return result


# figures

def worst(values, allow_nan=False):
    """Largest magnitude and its index.

    With allow_nan, a nan (a threshold that was not found) makes the worst infinite,
    because that sampler's offset has no bound.
    """
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise TrimError("no values to take the worst of")
    if np.any(np.isinf(values)) or (np.any(np.isnan(values)) and not allow_nan):
        raise TrimError("a value to take the worst of is not finite")
    if np.any(np.isnan(values)):
        return float("inf"), int(np.flatnonzero(np.isnan(values))[0])
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def rms(values, allow_nan=False):
    """Root mean square. With allow_nan a nan makes it infinite, as in worst."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isinf(values)) or (np.any(np.isnan(values)) and not allow_nan):
        raise TrimError("rms needs finite values")
    if np.any(np.isnan(values)):
        return float("inf")
    return float(np.sqrt(np.mean(values ** 2)))


def trim_figures(thresholds):
    """Step and range of a threshold table {code: V} covering every code."""
    codes = list(range(TRIM_TOP + 1))
    missing = [code for code in codes if code not in thresholds]
    if missing:
        raise TrimError(f"thresholds missing at codes {missing}")
    values = np.array([thresholds[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise TrimError("a threshold is not finite")
    steps = np.diff(values)
    low = values[0] - values[TRIM_MID]
    high = values[TRIM_TOP] - values[TRIM_MID]
    return {
        "lsb": float((values[TRIM_TOP] - values[0]) / TRIM_TOP),
        "max_step": float(np.max(np.abs(steps))),
        "min_step": float(np.min(steps)),
        "range_low": float(low),
        "range_high": float(high),
        "range": float(min(abs(low), abs(high))),
    }


def threshold_guess(table, decisions, offset, code, step):
    """A sampler's threshold at code, from the nominal table shifted to fit its decisions.

    decisions {code: (after a zero, after a one)} were taken with offset at the input.
    A code that decided one from both states has its threshold below offset, one that
    decided zero has it above. The nominal table is shifted to the middle of the bounds
    that gives, or step past the only bound there is.
    """
    low, high = -np.inf, np.inf
    for visited, (after_zero, after_one) in decisions.items():
        bound = offset - table[visited]
        if after_zero >= 0.5 and after_one >= 0.5:
            high = min(high, bound)
        elif after_zero < 0.5 and after_one < 0.5:
            low = max(low, bound)
    if np.isfinite(low) and np.isfinite(high):
        shift = (low + high) / 2
    elif np.isfinite(low):
        shift = low + step
    elif np.isfinite(high):
        shift = high - step
    else:
        shift = offset - table[TRIM_MID]
    return table[code] + shift
