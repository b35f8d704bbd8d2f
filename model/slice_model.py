"""Slice model for the logic benches, one 500 MHz word at a time."""

from dataclasses import dataclass, field, replace
from typing import NamedTuple

import numpy as np

from model import pulse as pulse_shape
from model.prbs import PERIOD, prbs7

UI = pulse_shape.UI
DATA_RATE = 1 / UI
RING_HZ = DATA_RATE / 4
RING_PERIODS_PER_WORD = 8
BITS_PER_WORD = 32
BANDS = 8
COARSE_CODES = 1024
FINE_CODES = 32
FINE_MID = 16
TRIM_MID = 16
TRIM_MAX = 31
SAMPLERS = 8
CTLE_CODES = 16
THIRD_STAGE_CODES = 16
BOOST_CODES = CTLE_CODES + THIRD_STAGE_CODES
PRBS_SEED = 0x7F
# table points a UI; linear interpolation between them is good to a few uV on our pulses
POINTS_PER_UI = 64


@dataclass
class SliceParameters:
    """What the slice model needs, in SI units.

    Pulses, noise and chain offsets are keyed by the joint boost code: the CTLE code 0 to
    15, or 16 plus the third stage's code 0 to 15 in long reach, where the CTLE sits at 15.
    A bit sent as one adds pulses[boost] to the sampler input and a zero subtracts it,
    so a pulse is the response to the transmitter's one level (pda.LEVEL times the
    unit pulse of pda). noise_v is the rms noise at the sampler inputs, either one
    figure for every code or a dict {boost_code: V} that covers every code of pulses.
    """

    ring_hz: np.ndarray
    fine_ppm: np.ndarray
    pulses: dict
    limiter: object
    aperture_t: np.ndarray
    aperture_w: np.ndarray
    offset_v: np.ndarray
    ctle_offset_v: dict
    trim_lsb_v: np.ndarray
    noise_v: float | dict
    cal_leak: float
    rj_s: float
    # transmitter swing against full swing, 0 for a silent link
    level: float = 1.0
    sj_uipp: float = 0.0
    sj_hz: float = 20e6
    seed: int = 1
    # bits the transmitter repeats, PRBS7 from seed 0x7F when None
    pattern: np.ndarray = None
    ui: float = UI

    def __post_init__(self):
        self.ui = finite_float(self.ui, "ui")
        if not 20e-12 <= self.ui <= 200e-12:
            raise ValueError(f"ui = {self.ui:g} s lies outside 20 .. 200 ps, so its unit is wrong")

        self.ring_hz = finite_array(self.ring_hz, (BANDS, COARSE_CODES), "ring_hz")
        if np.any(self.ring_hz < 0):
            raise ValueError("ring_hz has a negative frequency")
        if np.any((self.ring_hz > 0) & (self.ring_hz < 1e8)) or np.any(self.ring_hz > 2e10):
            raise ValueError("ring_hz holds a frequency outside 0.1 to 20 GHz, so its unit is wrong")

        self.fine_ppm = finite_array(self.fine_ppm, (FINE_CODES,), "fine_ppm")
        if abs(self.fine_ppm[FINE_MID]) > 1e-6:
            raise ValueError("fine_ppm must be zero at fine code 16, its reference")
        if np.any(np.abs(self.fine_ppm) > 1e5):
            raise ValueError("fine_ppm moves the ring by more than 10%")

        if not isinstance(self.pulses, dict) or not self.pulses:
            raise ValueError("pulses must be a non-empty dict {boost_code: (t, v)}")
        checked = {}
        for code, response in self.pulses.items():
            code = boost_code(code)
            if not isinstance(response, tuple) or len(response) != 2:
                raise ValueError(f"pulse of boost code {code} must be a (t, v) pair")
            t, v = pulse_shape.check_pulse(*response)
            pulse_shape.peak(t, v)
            if t[0] < -1e-15:
                raise ValueError(f"pulse of boost code {code} starts before the launch")
            checked[code] = (t, v)
        self.pulses = checked

        if self.limiter is not None and not callable(self.limiter):
            raise ValueError("limiter must be callable or None")

        self.aperture_t = finite_array(self.aperture_t, None, "aperture_t")
        self.aperture_w = finite_array(self.aperture_w, self.aperture_t.shape, "aperture_w")
        if self.aperture_t.ndim != 1 or self.aperture_t.size == 0:
            raise ValueError("aperture_t must be a non-empty vector")
        if abs(self.aperture_w.sum() - 1) > 1e-6:
            raise ValueError(f"aperture weights sum to {self.aperture_w.sum():.6f}, not 1")
        if np.any(np.abs(self.aperture_t) > 2 * self.ui):
            raise ValueError("aperture reaches more than two UI from the decision instant")

        self.offset_v = finite_array(self.offset_v, (SAMPLERS,), "offset_v")
        self.trim_lsb_v = finite_array(self.trim_lsb_v, (SAMPLERS,), "trim_lsb_v")
        if np.any(self.trim_lsb_v <= 0):
            raise ValueError("trim_lsb_v must be positive, because a higher code raises the threshold")
        if np.any(np.abs(self.offset_v) > 1.0) or np.any(self.trim_lsb_v > 0.1):
            raise ValueError("offset_v or trim_lsb_v is not in volts")

        if not isinstance(self.ctle_offset_v, dict):
            raise ValueError("ctle_offset_v must be a dict {boost_code: V}")
        self.ctle_offset_v = {boost_code(code): finite_float(value, "ctle_offset_v")
                              for code, value in self.ctle_offset_v.items()}

        if isinstance(self.noise_v, dict):
            noise = {}
            for code, value in self.noise_v.items():
                code = boost_code(code)
                noise[code] = finite_float(value, f"noise_v at boost code {code}")
                if not 0 <= noise[code] <= 0.1:
                    raise ValueError(f"noise_v = {noise[code]:g} at boost code {code} lies "
                                     f"outside 0 .. 0.1")
            missing = sorted(set(self.pulses) - set(noise))
            if missing:
                raise ValueError(f"noise_v has no figure at boost codes {missing}")
            self.noise_v = dict(sorted(noise.items()))
        else:
            value = finite_float(self.noise_v, "noise_v")
            if not 0 <= value <= 0.1:
                raise ValueError(f"noise_v = {value:g} lies outside 0 .. 0.1")
            self.noise_v = value
        for name, low, high in (("cal_leak", 0, 1), ("rj_s", 0, 10e-12),
                                ("level", 0, 10), ("sj_uipp", 0, 100), ("sj_hz", 0, 1e10)):
            value = finite_float(getattr(self, name), name)
            if not low <= value <= high:
                raise ValueError(f"{name} = {value:g} lies outside {low:g} .. {high:g}")
            setattr(self, name, value)
        if isinstance(self.seed, bool) or not isinstance(self.seed, (int, np.integer)):
            raise ValueError("seed must be an integer")
        if self.pattern is None:
            self.pattern = prbs7(PERIOD, seed=PRBS_SEED)
        self.pattern = np.asarray(self.pattern)
        if self.pattern.ndim != 1 or self.pattern.size == 0 or not np.all((self.pattern == 0) | (self.pattern == 1)):
            raise ValueError("pattern must be a non-empty sequence of 0 and 1")
        self.pattern = self.pattern.astype(np.int8)

    def noise_at(self, boost):
        """rms noise at the sampler inputs (V) at a boost code."""
        if isinstance(self.noise_v, dict):
            if boost not in self.noise_v:
                raise KeyError(f"no noise figure for boost code {boost}")
            return self.noise_v[boost]
        return self.noise_v


def finite_array(value, shape, name):
    array = np.array(value, dtype=float)
    if shape is not None and array.shape != shape:
        raise ValueError(f"{name} must have shape {shape}, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def finite_float(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return float(value)


def boost_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < BOOST_CODES:
        raise ValueError(f"boost code {code!r} is outside 0 .. {BOOST_CODES - 1}")
    return int(code)


class Codes(NamedTuple):
    """The logic's outputs that act on the slice."""

    cal: int
    ctle: int
    band: int
    coarse: int
    fine: int
    trim: tuple
    reach: int = 0
    tcode: int = 0

    @property
    def boost(self):
        return CTLE_CODES + self.tcode if self.reach else self.ctle


def check_codes(codes):
    """Codes as plain integers, or ValueError when one is out of range.

    reach and tcode may be left off, and then stay 0. With reach high the CTLE must sit at
    15, because the model knows only the joint boost codes.
    """
    if len(codes) not in (6, 8):
        raise ValueError(f"codes need 6 or 8 fields: {codes}")
    cal, ctle, band, coarse, fine, trim, *third = codes
    reach, tcode = third or (0, 0)
    trim = tuple(trim)
    if not (cal in (0, 1) and 0 <= ctle < CTLE_CODES and 0 <= band < BANDS
            and 0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES
            and len(trim) == SAMPLERS and 0 <= min(trim) and max(trim) <= TRIM_MAX
            and reach in (0, 1) and 0 <= tcode < THIRD_STAGE_CODES):
        raise ValueError(f"codes out of range: {codes}")
    if reach and ctle != CTLE_CODES - 1:
        raise ValueError(f"CTLE code {ctle} with the third stage in is off the joint boost code")
    return Codes(int(cal), int(ctle), int(band), int(coarse), int(fine), tuple(int(code) for code in trim),
                 int(reach), int(tcode))


@dataclass
class Word:
    start_fs: int             # start of the word's eight ring periods
    ring_fs: int              # ring period used for the word
    data: int                 # bit i is data decision i, bit 0 earliest
    edges: int                # bit i is the edge decision between data bits i and i+1
    data_bits: np.ndarray
    edge_bits: np.ndarray
    frequency_error_ppm: float     # four bits a ring period against the data rate
    phase_error_ui: float          # first data decision against the eye centre
    tracking_error_ui: float       # the same less the transmitter's sinusoidal jitter
    thresholds: np.ndarray = field(repr=False, default=None)


def waveform_table(t, v, pattern, limiter, level, aperture_t, aperture_w, points=POINTS_PER_UI,
                   ui=UI):
    """Sampler input over one period of the pattern, weighted over the aperture.

    The transmitter has sent the pattern forever, so the waveform is periodic and we
    build it by circular convolution of the bits with the pulse folded onto one period.
    Point k*points + s lies at k UI + s/points UI from the launch of the pattern's bit 0.
    """
    period = pattern.size
    step = ui / points
    cursors = int(np.ceil(t[-1] / ui)) + 1
    cursors = period * int(np.ceil(cursors / period))
    grid = (np.arange(cursors)[:, None] + np.arange(points)[None, :] / points) * ui
    sampled = np.interp(grid, t, v, left=0.0, right=0.0)
    folded = sampled.reshape(-1, period, points).sum(axis=0)

    amplitudes = 2.0 * pattern - 1.0
    spectrum = np.fft.fft(amplitudes)[:, None] * np.fft.fft(folded, axis=0)
    linear = level * np.real(np.fft.ifft(spectrum, axis=0)).ravel()

    if limiter is not None:
        limited = np.asarray(limiter(linear), dtype=float)
        if limited.shape != linear.shape or not np.all(np.isfinite(limited)):
            raise ValueError("limiter returned a garbled waveform")
    else:
        limited = linear

    times = np.arange(linear.size) * step
    weighted = np.zeros_like(limited)
    for offset, weight in zip(aperture_t, aperture_w):
        weighted += weight * np.interp(times + offset, times, limited, period=period * ui)
    # one point past the end, so that interpolation needs no wrap
    return np.append(weighted, weighted[0])


class SliceModel:
    """Ring, transmitter and samplers, advanced one word at a time.

    The ring's phase is integrated in femtoseconds of ring period, the same period the
    testbench gives clk2g, so model time and simulator time agree exactly. tx_offset_ui
    places the transmitter's bit 0 against the ring's first word. Inside a word we count
    time in points of the waveform table, POINTS_PER_UI a UI.
    """

    def __init__(self, parameters, tx_offset_ui=0.0, seed=None):
        if not isinstance(parameters, SliceParameters):
            raise TypeError("parameters must be SliceParameters")
        self.parameters = parameters
        self.ui = parameters.ui
        self.time_fs = 0
        self.exact_fs = 0.0
        self.ring_phase = 0        # ring periods integrated, whole at every word start
        self.words = 0
        self.stopped = False
        # the ring's frequency against its table, moved by temperature and supply
        self.ring_scale = 1.0
        self.tx_offset = finite_float(tx_offset_ui, "tx_offset_ui") * self.ui
        self.sj_uipp = parameters.sj_uipp
        self.sj_hz = parameters.sj_hz
        self.sj_start = 0.0
        streams = np.random.SeedSequence(int(parameters.seed if seed is None else seed)).spawn(2)
        # unit draws scaled by the noise of the code in use at each word
        noisy = (any(value > 0 for value in parameters.noise_v.values())
                 if isinstance(parameters.noise_v, dict) else parameters.noise_v > 0)
        self.noise = Draws(streams[0], 1.0 if noisy else 0.0)
        self.jitter = Draws(streams[1], parameters.rj_s * POINTS_PER_UI / self.ui)
        self.crossing_first = None
        self.crossing_jitter = np.zeros(0)
        self.tables = {}
        self.peaks = {}
        self.threshold_cache = {}
        self.codes_given = None
        self.codes_checked = None
        self.period_points = parameters.pattern.size * POINTS_PER_UI
        self.grid = np.arange(self.period_points + 1, dtype=float)

        # decisions in time order, data m at m/4 of a ring period and its edge 1/8 later
        self.decision_offsets = np.arange(2 * BITS_PER_WORD) / 8
        samplers = np.arange(BITS_PER_WORD) % 4
        self.sampler_of = np.stack([samplers, samplers + 4], axis=1).ravel()

    # ring
    def frequency(self, band, coarse, fine):
        """Ring frequency at the given codes (Hz), 0 when the ring is stopped."""
        if self.stopped:
            return 0.0
        p = self.parameters
        return float(p.ring_hz[band, coarse] * (1 + p.fine_ppm[fine] * 1e-6) * self.ring_scale)

    def set_ring_scale(self, scale):
        """Move the whole ring table by scale, as a change of temperature or supply does."""
        scale = finite_float(scale, "ring scale")
        if not 0.5 <= scale <= 2.0:
            raise ValueError(f"ring scale {scale:g} lies outside 0.5 .. 2")
        self.ring_scale = scale

    def set_jitter(self, uipp, hz=None, start_s=0.0):
        """Sinusoidal jitter of uipp UI peak to peak, rising through zero at start_s."""
        self.sj_uipp = finite_float(uipp, "sinusoidal jitter")
        if hz is not None:
            self.sj_hz = finite_float(hz, "sinusoidal jitter frequency")
        self.sj_start = finite_float(start_s, "sinusoidal jitter start") + self.tx_offset

    def sinusoidal_jitter(self, tx_time):
        """Transmitter's sinusoidal jitter at tx_time (s)."""
        if self.sj_uipp == 0:
            return 0.0
        return 0.5 * self.sj_uipp * self.ui * np.sin(2 * np.pi * self.sj_hz * (tx_time - self.sj_start))

    # link
    def table(self, boost):
        if boost not in self.tables:
            p = self.parameters
            if boost not in p.pulses:
                raise KeyError(f"no pulse for boost code {boost}")
            t, v = p.pulses[boost]
            self.tables[boost] = waveform_table(t, v, p.pattern, p.limiter, p.level, p.aperture_t,
                                                p.aperture_w, ui=self.ui)
            self.peaks[boost] = pulse_shape.peak(t, v)[0]
        return self.tables[boost]

    def random_jitter(self, first, last):
        """Random jitter of crossings first .. last in table points, drawn once each."""
        if self.crossing_first is None:
            self.crossing_first = first
        if last >= self.crossing_first + self.crossing_jitter.size:
            keep = max(0, first - self.crossing_first)
            needed = last + 1 - self.crossing_first - self.crossing_jitter.size
            self.crossing_jitter = np.concatenate([self.crossing_jitter[keep:],
                                                   self.jitter.take(max(needed, 1024))])
            self.crossing_first += keep
        if first < self.crossing_first:
            raise ValueError("crossing jitter asked for a crossing already dropped")
        return self.crossing_jitter[first - self.crossing_first:last + 1 - self.crossing_first]

    def sampler_input(self, boost, tx_time, cal):
        """Aperture-weighted sampler input at transmitter times tx_time (s, ascending).

        The transmitter's jitter moves each crossing, so a decision near crossing n
        sees the waveform shifted by that crossing's jitter.
        """
        table = self.table(boost)
        moved = tx_time - self.sinusoidal_jitter(tx_time) if self.sj_uipp else tx_time
        points = moved * (POINTS_PER_UI / self.ui)
        if self.parameters.rj_s > 0:
            crossing = np.floor((tx_time - self.peaks[boost]) * (1 / self.ui)).astype(np.int64)
            first = int(crossing[0])
            points = points - self.random_jitter(first, int(crossing[-1]))[crossing - first]
        value = np.interp(np.mod(points, self.period_points), self.grid, table)
        return self.parameters.cal_leak * value if cal else value

    def thresholds(self, boost, trim):
        """Each sampler's threshold (V), sampler index 0..3 data, 4..7 edge."""
        return self.decision_thresholds(boost, trim)[0]

    def decision_thresholds(self, boost, trim):
        """The thresholds and the threshold of each of a word's 64 decisions in time order."""
        key = (boost, tuple(trim))
        if key not in self.threshold_cache:
            p = self.parameters
            codes = np.asarray(trim, dtype=float)
            threshold = p.offset_v + p.ctle_offset_v.get(boost, 0.0) + (codes - TRIM_MID) * p.trim_lsb_v
            self.threshold_cache[key] = (threshold, threshold[self.sampler_of])
        return self.threshold_cache[key]

    # one word
    def step(self, codes, now_fs=None):
        """Advance eight ring periods at the codes' frequency and return the decisions.

        now_fs moves the model's clock forward to the simulator's while the ring was
        stopped. A stopped ring returns None and keeps its phase.
        """
        # The codes change rarely from word to word, so they are checked only on a change
        if codes != self.codes_given:
            self.codes_checked = check_codes(codes)
            self.codes_given = codes
        codes = self.codes_checked
        if now_fs is not None:
            if now_fs < self.time_fs:
                raise ValueError(f"time {now_fs} fs lies before the model's {self.time_fs} fs")
            self.time_fs = int(now_fs)
            self.exact_fs = float(self.time_fs)
        frequency = self.frequency(codes.band, codes.coarse, codes.fine)
        if frequency <= 0:
            return None

        # The simulator's clocks step in whole femtoseconds, 4 ppm of a ring period, so
        # each word's period is rounded to keep the word's end on the exact phase.
        end_fs = self.exact_fs + RING_PERIODS_PER_WORD * 1e15 / frequency
        ring_fs = int(round((end_fs - self.time_fs) / RING_PERIODS_PER_WORD))

        start = self.time_fs * 1e-15 + self.tx_offset
        tx_time = start + self.decision_offsets * (ring_fs * 1e-15)
        boost = codes.boost
        value = self.sampler_input(boost, tx_time, codes.cal)
        threshold, expanded = self.decision_thresholds(boost, codes.trim)
        noise = self.noise.take(2 * BITS_PER_WORD) * self.parameters.noise_at(boost)
        decisions = (value + noise > expanded).reshape(BITS_PER_WORD, 2)

        packed = np.packbits(decisions.T, bitorder="little").tobytes()
        phase = (start - self.peaks[boost]) / self.ui
        tracking = phase - float(self.sinusoidal_jitter(start)) / self.ui
        word = Word(start_fs=self.time_fs, ring_fs=ring_fs,
                    data=int.from_bytes(packed[:4], "little"), edges=int.from_bytes(packed[4:], "little"),
                    data_bits=decisions[:, 0], edge_bits=decisions[:, 1],
                    frequency_error_ppm=(4 * frequency * self.ui - 1) * 1e6,
                    phase_error_ui=phase - round(phase),
                    tracking_error_ui=tracking - round(tracking),
                    thresholds=threshold)

        self.time_fs += RING_PERIODS_PER_WORD * ring_fs
        self.exact_fs = end_fs
        self.ring_phase += RING_PERIODS_PER_WORD
        self.words += 1
        return word


class Draws:
    """Seeded Gaussian draws times scale, taken in order from blocks."""

    BLOCK = 1 << 14

    def __init__(self, seed, scale):
        self.generator = np.random.default_rng(seed)
        self.scale = float(scale)
        self.block = np.zeros(0)
        self.used = 0

    def take(self, count):
        if self.scale == 0:
            return np.zeros(count)
        if self.used + count > self.block.size:
            self.block = self.scale * self.generator.standard_normal(max(self.BLOCK, count))
            self.used = 0
        self.used += count
        return self.block[self.used - count:self.used]


def scaled_to_band(parameters, band, target_hz=RING_HZ):
    """A copy whose ring table puts target_hz at the middle coarse code of band."""
    return placed(parameters, band, target_hz=target_hz)


def placed(parameters, band, coarse=COARSE_CODES // 2, between=False, target_hz=RING_HZ):
    """A copy of the parameters with the whole ring table scaled so that target_hz sits at
    coarse code coarse of band, or between band and band + 1 at that code (at the
    geometric mean of their two frequencies) when between is set."""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise ValueError(f"band {band!r} is outside 0 .. 7")
    if isinstance(coarse, bool) or not isinstance(coarse, (int, np.integer)) \
            or not 0 <= coarse < COARSE_CODES:
        raise ValueError(f"coarse code {coarse!r} is outside 0 .. {COARSE_CODES - 1}")
    if between and band == BANDS - 1:
        raise ValueError(f"band {band} has no band above it")
    bands = (band, band + 1) if between else (band,)
    frequencies = parameters.ring_hz[bands, coarse]
    if not np.all(frequencies > 0):
        raise ValueError(f"band {band} is stopped at coarse code {coarse}")
    return replace(parameters, ring_hz=parameters.ring_hz * (target_hz / np.exp(np.mean(np.log(frequencies)))))
