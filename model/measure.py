"""Waveform measurements shared by the benches, the lane and the model."""

from dataclasses import dataclass

import numpy as np


def as_waveform(t, v):
    """Check a sampled waveform and return it as float arrays."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but value has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time must increase")
    return t, v


def as_bits(bits, name="bits"):
    """Bits as an int8 array of 0 and 1; a string of 0 and 1 is accepted too."""
    if isinstance(bits, str):
        if set(bits) - {"0", "1"}:
            raise ValueError(f"{name} string may hold only 0 and 1")
        bits = [int(c) for c in bits]
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence")
    if array.dtype == bool:
        return array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} must be numeric 0 and 1")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} may hold only 0 and 1")
    return array.astype(np.int8)


def _window(t, t_start, t_stop):
    if not t_stop > t_start:
        raise ValueError(f"window {t_start:g} .. {t_stop:g} is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:g} .. {t_stop:g} lies outside the data "
                         f"{t[0]:g} .. {t[-1]:g}")


def _integral(t, v, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    vw = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)))


def crossing_times(t, v, level, rising=True):
    """Times where v crosses level in the given direction, by linear interpolation."""
    t, v = as_waveform(t, v)
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        kind = "rising" if rising else "falling"
        raise ValueError(f"no {kind} crossing of {level:g}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bit_rate):
    """Supply energy per bit over a window; i_supply is positive when drawn from vdd.

    ngspice reports the current of a voltage source as flowing into its positive node,
    so the current drawn from a supply source is minus i(vsupply).
    """
    t, i_supply = as_waveform(t, i_supply)
    _window(t, t_start, t_stop)
    if not bit_rate > 0:
        raise ValueError("bit rate must be positive")
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(vdd)):
        raise ValueError("vdd contains NaN or infinity")
    energy = _integral(t, vdd * i_supply, t_start, t_stop)
    if energy <= 0:
        raise ValueError(f"supply energy {energy:g} J is not positive, so the current sign "
                         "is probably inverted")
    return energy / ((t_stop - t_start) * bit_rate)


def mean_in_window(t, v, t_start, t_stop):
    """Time-weighted mean of v over a window."""
    t, v = as_waveform(t, v)
    _window(t, t_start, t_stop)
    return _integral(t, v, t_start, t_stop) / (t_stop - t_start)


def phase_error_ui(decision_time, eye_centre_time, ui):
    """Decision time minus eye centre in UI, wrapped to [-0.5, 0.5); positive is late."""
    if not ui > 0:
        raise ValueError("UI must be positive")
    decision = np.asarray(decision_time, dtype=float)
    centre = np.asarray(eye_centre_time, dtype=float)
    if not (np.all(np.isfinite(decision)) and np.all(np.isfinite(centre))):
        raise ValueError("times contain NaN or infinity")
    error = np.mod((decision - centre) / ui + 0.5, 1.0) - 0.5
    return float(error) if error.ndim == 0 else error


def words_to_bits(word_values, width=32):
    """Unpack words into bits in time order, the LSB of each word being its earliest bit."""
    if not (isinstance(width, (int, np.integer)) and width > 0):
        raise ValueError("width must be a positive integer")
    bits = []
    for word in word_values:
        if isinstance(word, (bool, np.bool_)) or not isinstance(word, (int, np.integer)):
            raise ValueError(f"word {word!r} is not an integer")
        word = int(word)
        if word < 0 or word >> width:
            raise ValueError(f"word {word:#x} does not fit in {width} bits")
        bits.extend((word >> position) & 1 for position in range(width))
    if not bits:
        raise ValueError("no words given")
    return bits


def sample_digital(t, v, times, threshold, margin=0.0):
    """Logic level (0 or 1) of an analog-saved digital node at the given times.

    A sample closer to the threshold than margin raises, because the node is then
    still switching and the level would be a guess.
    """
    t, v = as_waveform(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("sample times are empty or not finite")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time lies outside the data")
    values = np.interp(times, t, v)
    close = np.abs(values - threshold) < margin
    if np.any(close):
        where = times[np.argmax(close)]
        raise ValueError(f"node is within {margin:g} of the threshold at {where:g} s")
    return (values > threshold).astype(np.int8)


@dataclass
class Votes:
    total: int              # positive when the CTLE is under-equalised
    transitions: int        # transitions that voted
    quiet_disagreements: int  # edge decisions between equal bits that differ from them


def ctle_votes(data, edges):
    """Sum of the CTLE adaptation's votes over a run of data and edge decisions.

    edges[n] is the edge decision between data[n] and data[n+1], so there is one edge fewer
    than data bits. A transition from data[n-1] to data[n] votes when data[n-2] is known.
    Its edge decision is late when it still equals data[n-1], and the vote is +1 when it is
    late after a run (data[n-2] equal to data[n-1]) or early after an isolated bit, -1
    otherwise. Between equal bits the edge decision must equal them, and the count of those
    that do not tells a misaligned edge stream.
    """
    data = as_bits(data, "data")
    edges = as_bits(edges, "edges")
    if edges.size != data.size - 1:
        raise ValueError(f"{data.size} data bits need {data.size - 1} edge decisions, "
                         f"not {edges.size}")
    if data.size < 3:
        raise ValueError("a vote needs at least three data bits")

    before, earlier, later = data[:-2], data[1:-1], data[2:]
    sample = edges[1:]
    moved = earlier != later
    late = sample == earlier
    after_run = before == earlier
    votes = np.where(late == after_run, 1, -1)[moved]

    quiet = data[:-1] == data[1:]
    disagreements = int(np.count_nonzero(edges[quiet] != data[:-1][quiet]))
    return Votes(total=int(votes.sum()), transitions=int(votes.size),
                 quiet_disagreements=disagreements)
