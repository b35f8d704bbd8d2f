"""Measurement code of the two calibration runs: trim search, code comparison, ones and noise."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cal_prbs = load("cal_prbs")
cal_lane = load("cal_lane")
offset_trim = cal_prbs.offset_trim
measure = cal_prbs.measure

VDD = 0.7
LSB = 5e-3


# trim search fed one count at a time

def sequence(threshold_of, offset, evaluations=16):
    """The search on noiseless counts, every decision one when offset lies above the threshold."""
    sequencer = cal_prbs.Sequencer(0)
    while not sequencer.done:
        code = sequencer.code
        ones = evaluations if offset > threshold_of(code) else 0
        sequencer.record(cal_prbs.Count(code, ones, evaluations, 0))
    return sequencer


@pytest.mark.parametrize("offset_mv", [-80.0, -41.3, -7.6, -2.4, 0.0, 1.2, 2.6, 13.9, 52.5, 80.0])
def test_search_matches_the_offset_bench_emulation(offset_mv):
    threshold = {code: (code - 16) * LSB + 0.7e-3 for code in range(32)}
    table = {code: (float(offset_mv * 1e-3 > value),) * 2 for code, value in threshold.items()}
    expected = offset_trim.search(table, 0)
    found = sequence(threshold.get, offset_mv * 1e-3).result
    for field in ("codes", "counts", "search_code", "neighbour", "first_count", "second_count",
                  "chosen", "accepted", "flagged"):
        assert getattr(found, field) == getattr(expected, field), field


def test_counts_are_scaled_to_the_sequencers_count():
    assert cal_prbs.Count(16, 9, 16, 0).scaled == 288
    assert cal_prbs.Count(16, 8, 16, 0).scaled == offset_trim.HALF


def test_half_the_ones_clears_the_bit():
    sequencer = cal_prbs.Sequencer(0)
    sequencer.record(cal_prbs.Count(16, 8, 16, 0))
    assert sequencer.code == 8
    sequencer.record(cal_prbs.Count(8, 9, 16, 0))
    assert sequencer.code == 12


def test_a_count_at_the_wrong_code_or_past_the_end_fails():
    sequencer = cal_prbs.Sequencer(0)
    with pytest.raises(cal_prbs.CalError):
        sequencer.record(cal_prbs.Count(17, 16, 16, 0))
    finished = sequence(lambda code: (code - 16) * LSB, 0.0)
    with pytest.raises(cal_prbs.CalError):
        finished.record(cal_prbs.Count(finished.code, 0, 16, 0))


def test_a_recount_on_one_side_is_flagged():
    sequencer = cal_prbs.Sequencer(0)
    for _ in range(cal_prbs.SEARCH_COUNTS):
        sequencer.record(cal_prbs.Count(sequencer.code, 16, 16, 0))
    assert sequencer.result.chosen == offset_trim.TRIM_TOP and sequencer.result.flagged


# code comparison

def test_largest_code_difference():
    assert cal_prbs.largest_difference([16] * 8, [16] * 8) == 0
    assert cal_prbs.largest_difference([16, 3, 30, 0, 31, 16, 16, 16],
                                       [17, 3, 28, 0, 31, 16, 15, 16]) == 2


@pytest.mark.parametrize("first, second", [
    ([16] * 8, [16] * 7),
    ([], []),
    ([16] * 8, [16] * 7 + [32]),
    ([-1] + [16] * 7, [16] * 8),
])
def test_garbled_codes_fail(first, second):
    with pytest.raises(cal_prbs.CalError):
        cal_prbs.largest_difference(first, second)


# decisions read from the latch outputs

def test_latch_levels():
    assert cal_prbs.level(0.69, VDD) == 1.0
    assert cal_prbs.level(0.01, VDD) == 0.0
    assert cal_prbs.level(0.35, VDD) == 0.5
    with pytest.raises(cal_prbs.CalError):
        cal_prbs.level(1.2, VDD)


def synthetic_run(pattern, evaluations):
    """Clock pins on their phases and latch outputs holding pattern[i][k] from each rise on."""
    stop = cal_prbs.stop_time(evaluations)
    time = np.arange(0.0, stop, 1e-12)
    wave = {"time": time}
    for index, (phase, output) in enumerate(zip(cal_prbs.PHASES, cal_prbs.OUTPUTS)):
        rises = (cal_prbs.FIRST_EDGE + 10e-12 + phase * cal_prbs.PHASE_STEP
                 + cal_prbs.PERIOD * np.arange(cal_prbs.SETTLE_CYCLES + evaluations + 1))
        inside = np.mod(time - rises[0], cal_prbs.PERIOD) < cal_prbs.PERIOD / 2
        wave[f"v(ck{phase})"] = np.where((time >= rises[0]) & inside, VDD, 0.0)
        slot = np.clip(np.floor((time - rises[0] - 40e-12) / cal_prbs.PERIOD).astype(int), -1, None)
        bits = np.asarray(pattern[index])
        wave[f"v({output})"] = np.where(slot >= 0, VDD * bits[np.clip(slot, 0, bits.size - 1)], 0.0)
    return wave


def test_decisions_are_read_on_each_samplers_own_phase():
    evaluations = 16
    rng = np.random.default_rng(5)
    pattern = rng.integers(0, 2, (8, cal_prbs.SETTLE_CYCLES + evaluations + 1))
    found = cal_prbs.decisions(synthetic_run(pattern, evaluations), VDD, evaluations)
    start = cal_prbs.SETTLE_CYCLES - 1
    assert np.array_equal(found, pattern[:, start:start + evaluations + 1])


def test_a_run_too_short_for_the_count_fails():
    evaluations = 16
    wave = synthetic_run(np.ones((8, 40), dtype=int), evaluations)
    with pytest.raises(cal_prbs.CalError):
        cal_prbs.decisions(wave, VDD, evaluations + 4)
    del wave["v(d2)"]
    with pytest.raises(cal_prbs.CalError):
        cal_prbs.decisions(wave, VDD, evaluations)


def test_stop_lies_on_a_whole_10_ps_past_the_last_read():
    for evaluations in (8, 16, 20, 512):
        stop = cal_prbs.stop_time(evaluations)
        assert stop / 10e-12 == pytest.approx(round(stop / 10e-12), abs=1e-6)
        last_read = (cal_prbs.FIRST_EDGE + 7 * cal_prbs.PHASE_STEP + cal_prbs.READ_AFTER
                     + (cal_prbs.SETTLE_CYCLES + evaluations - 1) * cal_prbs.PERIOD + 10e-12)
        assert last_read < stop < last_read + 40e-12


def test_trims_are_tied_to_each_runs_code():
    nets = cal_prbs.trim_nets([16, 16, 16, 16, 16, 16, 16, 17])
    assert nets[:35] == ["vdd", "0", "0", "0", "0"] * 7
    assert nets[35:] == ["vdd", "0", "0", "0", "vdd"]
    with pytest.raises(Exception):
        cal_prbs.trim_nets([16] * 7 + [32])


# bench clocks and deck

CLOCK = re.compile(r"Bck(\d) cksrc\d 0 V = time > (\S+) \? \{vdd\}/2\*\(1\+tanh\((\S+)\*sin\((\S+)"
                   r"\*\(time-(\S+)\)\)\)\) : 0")


def clock_sources():
    """Each phase's bench source as a function of time, parsed back from its deck line."""
    sources = {}
    for line in cal_prbs.clock_lines():
        match = CLOCK.fullmatch(line)
        if match:
            phase, start, sharpness, omega, middle = match.groups()
            start, sharpness, omega, middle = map(float, (start, sharpness, omega, middle))
            sources[int(phase)] = (lambda t, s=start, k=sharpness, w=omega, m=middle: np.where(
                t > s, VDD / 2 * (1 + np.tanh(k * np.sin(w * (t - m)))), 0.0))
    return sources


def test_clock_sources_rise_on_their_phases_with_the_stated_edge():
    sources = clock_sources()
    assert sorted(sources) == list(range(8))
    time = np.arange(0.0, 2e-9, 0.01e-12)
    for phase, source in sources.items():
        wave = source(time)
        rises = measure.crossing_times(time, wave, VDD / 2)
        expected = cal_prbs.FIRST_EDGE + phase * cal_prbs.PHASE_STEP
        assert rises[0] == pytest.approx(expected, abs=0.05e-12)
        assert np.diff(rises) == pytest.approx(cal_prbs.PERIOD, abs=0.05e-12)
        low = measure.crossing_times(time, wave, 0.1 * VDD)[0]
        high = measure.crossing_times(time, wave, 0.9 * VDD)[0]
        assert high - low == pytest.approx(cal_prbs.CLOCK_EDGE, rel=0.01)
        # rests low, and starts without a step
        assert np.all(wave[time < expected - cal_prbs.PERIOD / 4] == 0)
        assert np.max(np.abs(np.diff(wave))) < 0.01 * VDD


def test_clock_sources_set_no_breakpoints():
    lines = "\n".join(cal_prbs.clock_lines()).lower()
    assert "pulse" not in lines and "pwl" not in lines
    assert sum(line.startswith("bck") for line in lines.splitlines()) == 8


def test_deck_brings_out_the_front_ends_ports_and_adds_sources():
    text = cal_prbs.deck(("* tt", ""), "", "cal_front_ash", 8, [16] * 8, ["* pads"], 5e-9,
                         "quiet_0", ["Bnoise tn tp I = pwl(time, 0, 0, 1n, 1u)"])
    assert text.startswith("* GAYLE offset trim with cal high")
    assert "\n+ d3 d2 d1 d0 e3 e2 e1 e0 tp tn sp sn vdd 0 cal_front_ash\n" in text
    assert "\nBnoise tn tp I = pwl(time, 0, 0, 1n, 1u)\n" in text
    assert "\n.ic v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(e0)=0 v(e1)=0 v(e2)=0 v(e3)=0\n" in text
    assert "\n.option minbreak=1e-16\n.tran 1p 5.00000e-09 0 1p\n" in text
    assert " v(sp) v(sn) " in text
    assert ".subckt cal_front " in cal_prbs.front_text()
    assert " tp tn sp sn vdd vss\n" in cal_prbs.front_text()


def test_long_lines_are_continued():
    words = [f"v(x{index})=0.35" for index in range(40)]
    text = cal_prbs.continued(".nodeset", words)
    lines = text.splitlines()
    assert lines[0].startswith(".nodeset v(x0)=0.35") and len(lines) > 1
    assert all(line.startswith("+ ") and len(line) < 100 for line in lines[1:])
    assert " ".join(line.lstrip("+").strip() for line in lines) == ".nodeset " + " ".join(words)


# current sources drawn by B sources

def pwl_values(text):
    """Times and values of a B source's pwl, read back from its deck lines."""
    body = " ".join(line.lstrip("+") for line in text.splitlines())
    numbers = body.split("pwl(time,", 1)[1].rstrip(")").replace(",", " ").split()
    values = np.array([float(word) for word in numbers])
    return values[0::2], values[1::2]


def test_b_source_pushes_into_its_node_and_reads_back():
    times = np.array([0.0, 1e-11, 2.5e-11, 4e-11])
    amps = np.array([0.0, 2e-6, -3e-6, 1.5e-6])
    text = cal_lane.b_source_pwl("noise", "tp", "tn", times, amps)
    assert text.startswith("Bnoise tn tp I = pwl(time,")
    read_times, read_amps = pwl_values(text)
    assert read_times == pytest.approx(times, abs=1e-16)
    assert read_amps == pytest.approx(amps, rel=1e-5)
    many = cal_lane.b_source_pwl("noise", "tp", "tn", np.arange(300) * 1e-11, np.ones(300))
    assert all(len(line) <= 101 for line in many.splitlines())
    assert all(line.startswith("+") for line in many.splitlines()[1:])


@pytest.mark.parametrize("times, amps", [
    ([0.0, 1e-11, 1e-11], [0.0, 1.0, 2.0]),
    ([0.0, 2e-11, 1e-11], [0.0, 1.0, 2.0]),
    ([0.0, 1e-11], [0.0, 1.0, 2.0]),
    ([0.0, 1e-11, 2e-11], [0.0, np.nan, 2.0]),
    ([0.0], [0.0]),
])
def test_garbled_currents_fail(times, amps):
    with pytest.raises(cal_lane.CalError):
        cal_lane.b_source_pwl("noise", "tp", "tn", times, amps)


# noise

def as_drawn(samples, spacing):
    """Samples as the lines of a PWL draw them, below their Nyquist frequency."""
    bins = np.fft.rfftfreq(len(samples), spacing)
    return np.fft.irfft(np.fft.rfft(samples) * np.sinc(bins * spacing) ** 2, len(samples))


def test_flat_noise_density_gives_its_rms():
    spacing, count, density = 10e-12, 1 << 16, 3e-11
    samples = cal_lane.noise_samples(np.random.default_rng(5), count, spacing,
                                     [1e6, 1e12], [density, density])
    nyquist = 1 / (2 * spacing)
    assert np.std(as_drawn(samples, spacing)) == pytest.approx(density * np.sqrt(nyquist),
                                                               rel=0.02)


def test_noise_lands_in_its_own_band():
    spacing, count = 10e-12, 1 << 16
    frequencies = np.array([1e6, 2e9, 2.0001e9, 4e9, 4.0001e9, 1e12])
    density = np.array([0.0, 0.0, 5e-11, 5e-11, 0.0, 0.0])
    samples = as_drawn(cal_lane.noise_samples(np.random.default_rng(6), count, spacing,
                                              frequencies, density), spacing)
    bins = np.fft.rfftfreq(count, spacing)
    power = np.abs(np.fft.rfft(samples)) ** 2
    inside = (bins > 2.1e9) & (bins < 3.9e9)
    outside = (bins < 1.9e9) | (bins > 4.1e9)
    assert power[outside].sum() < 1e-6 * power[inside].sum()
    assert np.std(samples) == pytest.approx(5e-11 * np.sqrt(2e9), rel=0.05)


def test_noise_is_reproduced_from_its_seed():
    draw = [cal_lane.noise_samples(np.random.default_rng([1101, 301]), 256, 10e-12,
                                   [1e6, 1e11], [1e-11, 1e-11]) for _ in range(2)]
    assert np.array_equal(*draw)


@pytest.mark.parametrize("frequencies, density", [
    ([1e9, 1e6], [1.0, 1.0]),
    ([1e6, 1e9], [1.0, -1.0]),
    ([1e6, 1e9], [1.0, np.nan]),
    ([0.0, 1e9], [1.0, 1.0]),
    ([1e6, 1e9], [1.0]),
])
def test_garbled_noise_density_fails(frequencies, density):
    with pytest.raises(cal_lane.CalError):
        cal_lane.noise_samples(np.random.default_rng(1), 64, 10e-12, frequencies, density)


def test_noise_rests_until_its_start():
    samples = np.linspace(1.0, 2.0, 100)
    times, amps = pwl_values(cal_lane.noise_lines(samples * 1e-6, 10e-12, start=100e-12)[0])
    assert np.all(amps[times < 100e-12] == 0)
    assert amps[times >= 100e-12] == pytest.approx(1e-6 * samples[10:], rel=1e-5)


def test_periodic_rest_takes_out_the_pattern_and_keeps_the_noise():
    period, spacing = 250e-12, 1e-12
    time = np.arange(0.0, 200 * period, spacing)
    pattern = 0.02 * np.exp(-(np.arange(time.size) % 250) / 10)
    noise = 2e-3 * np.random.default_rng(8).standard_normal(time.size)
    rest = cal_lane.periodic_rest(time, pattern + noise, 1e-9, 49e-9, period)
    assert rest == pytest.approx(2e-3, rel=0.03)
    assert cal_lane.periodic_rest(time, pattern, 1e-9, 49e-9, period) < 1e-9
    with pytest.raises(cal_lane.CalError):
        cal_lane.periodic_rest(time, pattern, 1e-9, 2e-9, period)
    with pytest.raises(cal_lane.CalError):
        cal_lane.periodic_rest(time, pattern, 1e-9, 60e-9, period)


# recount ramps

def test_ramp_sweeps_the_span_one_step_an_evaluation():
    evaluations = cal_lane.ramp_evaluations()
    assert evaluations * cal_lane.RAMP_STEP == pytest.approx(2 * cal_lane.RAMP_SPAN)
    times, amps = cal_lane.ramp_current(evaluations)
    first = cal_prbs.FIRST_EDGE + cal_prbs.SETTLE_CYCLES * cal_prbs.PERIOD
    edges = first + cal_prbs.PERIOD * np.arange(evaluations)
    shifts = 2 * cal_lane.LOAD_OHMS * np.interp(edges, times, amps)
    assert np.diff(shifts) == pytest.approx(cal_lane.RAMP_STEP, rel=1e-9)
    assert shifts[0] == pytest.approx(-cal_lane.RAMP_SPAN + cal_lane.RAMP_STEP / 2)
    assert np.interp([0.0, first - cal_prbs.PERIOD], times, amps) == pytest.approx([amps[0]] * 2)


@pytest.mark.parametrize("value", [5.3e-3, -7.1e-3, 0.2e-3])
def test_residual_from_a_clean_crossing(value):
    shifts = np.linspace(-15.5e-3, 15.5e-3, 32)
    found = (shifts > -value).astype(float)
    residual, bound = cal_lane.residual(shifts, found)
    assert residual == pytest.approx(value, abs=0.5e-3) and not bound
    # a falling ramp reads the same
    assert cal_lane.residual(shifts[::-1], found[::-1]) == (residual, bound)


def test_residual_counts_chatter_and_undecided_halves():
    shifts = np.arange(8) * 1e-3
    assert cal_lane.residual(shifts, [0, 0, 1, 0, 1, 1, 1, 1])[0] == pytest.approx(-2.5e-3)
    assert cal_lane.residual(shifts, [0, 0, 0, 0.5, 1, 1, 1, 1])[0] == pytest.approx(-3.0e-3)


def test_a_crossing_beyond_the_ramp_is_a_bound():
    shifts = np.arange(8) * 1e-3
    assert cal_lane.residual(shifts, np.ones(8)) == (pytest.approx(0.5e-3), True)
    assert cal_lane.residual(shifts, np.zeros(8)) == (pytest.approx(-7.5e-3), True)


@pytest.mark.parametrize("shifts, found", [
    ([0.0, 1e-3, 2e-3, 3e-3], [0, 1, 1]),
    ([0.0, 1e-3, 1e-3, 3e-3], [0, 0, 1, 1]),
    ([0.0, 1e-3, 2e-3, 3e-3], [0, 0, 2, 1]),
    ([0.0, 1e-3, 2e-3], [0, 1, 1]),
    ([0.0, np.nan, 2e-3, 3e-3], [0, 0, 1, 1]),
])
def test_garbled_ramps_fail(shifts, found):
    with pytest.raises(cal_lane.CalError):
        cal_lane.residual(shifts, found)


def ramp_wave(ohms, evaluations):
    """Clocks on every phase, and sampler inputs following the ramp with a periodic kickback."""
    wave = synthetic_run(np.zeros((8, evaluations + cal_prbs.SETTLE_CYCLES + 1), dtype=int),
                         evaluations)
    times, amps = cal_lane.ramp_current(evaluations)
    kickback = 3e-3 * np.cos(2 * np.pi * wave["time"] / cal_prbs.PHASE_STEP)
    wave["v(sp)"] = 0.5 + ohms * np.interp(wave["time"], times, amps) / 2 + kickback
    wave["v(sn)"] = 0.5 - ohms * np.interp(wave["time"], times, amps) / 2
    return wave, times, amps


def test_ramp_shifts_are_read_against_the_current():
    evaluations = 16
    wave, times, amps = ramp_wave(540.0, evaluations)
    shifts, ohms = cal_lane.ramp_shifts(wave, VDD, evaluations, times, amps)
    assert ohms == pytest.approx(540.0, rel=1e-6)
    assert shifts.shape == (8, evaluations)
    assert np.all(np.diff(shifts, axis=1) > 0)
    assert shifts[0, -1] - shifts[0, 0] == pytest.approx(
        540.0 * cal_lane.RAMP_SPAN / cal_lane.LOAD_OHMS * (evaluations - 1) / evaluations,
        rel=1e-6)
    wave, times, amps = ramp_wave(5.0, evaluations)
    with pytest.raises(cal_lane.CalError):
        cal_lane.ramp_shifts(wave, VDD, evaluations, times, amps)


def test_expected_ones_in_gaussian_noise():
    assert cal_lane.expected_ones(0.0, 12e-3) == pytest.approx(256)
    assert cal_lane.expected_ones(12e-3, 12e-3) == pytest.approx(512 * 0.841345, rel=1e-5)
    assert cal_lane.expected_ones(-12e-3, 12e-3) == pytest.approx(512 * 0.158655, rel=1e-5)
    with pytest.raises(cal_lane.CalError):
        cal_lane.expected_ones(1e-3, 0.0)


@pytest.mark.parametrize("search, neighbour, nearer", [
    (4e-3, -1e-3, "neighbour"),
    (1e-3, -4e-3, "search"),
])
def test_recount_keeps_the_code_nearer_half_ones(search, neighbour, nearer):
    sequencer = cal_prbs.Sequencer(0)
    offset = 0.0
    for _ in range(offset_trim.TRIM_BITS):
        code = sequencer.code
        threshold = (code - 16) * LSB - 0.5e-3
        sequencer.record(cal_lane.Count(code, 16 * (offset > threshold), 16, 0))
    result = sequencer.result
    for residual in (search, neighbour):
        sequencer.record(cal_lane.Count(sequencer.code, cal_lane.expected_ones(residual, 12e-3),
                                        cal_lane.COUNT, 0))
    assert result.chosen == (result.search_code if nearer == "search" else result.neighbour)
    assert result.accepted and not result.flagged


# ones fractions

def test_fractions_and_worst_distance():
    values = cal_lane.fractions([256, 205, 307, 300], [512] * 4)
    assert values == pytest.approx([0.5, 0.400390625, 0.599609375, 0.5859375])
    assert cal_lane.worst_distance(values) == pytest.approx(0.099609375)
    assert cal_lane.worst_distance([0.45, 0.62]) == pytest.approx(0.12)
    assert cal_lane.worst_distance([0.62, 0.45]) == pytest.approx(0.12)
    assert cal_lane.worst_distance([0.55, 0.38]) == pytest.approx(0.12)


@pytest.mark.parametrize("ones, decisions", [([513], [512]), ([1], [0]), ([-1], [512]),
                                             ([1, 2], [512]), ([], [])])
def test_garbled_fractions_fail(ones, decisions):
    with pytest.raises(cal_lane.CalError):
        cal_lane.fractions(ones, decisions)


def test_a_fraction_outside_zero_to_one_fails():
    with pytest.raises(cal_lane.CalError):
        cal_lane.worst_distance([0.5, 1.2])
    with pytest.raises(cal_lane.CalError):
        cal_lane.worst_distance([])
