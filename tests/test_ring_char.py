import numpy as np
import pytest

from characterise import ring_char, spice

VDD = 0.7


def clock(time, period, delay, vdd=VDD, edge=5e-12):
    """Trapezoidal clock with 50 % duty and linear edges, rising at delay + n * period."""
    phase = np.mod(time - delay, period)
    high = period / 2
    wave = np.where(phase < edge, phase / edge, 1.0)
    wave = np.where(phase >= high, np.clip(1.0 - (phase - high) / edge, 0.0, 1.0), wave)
    return vdd * wave


def eight_phases(period, shifts=None):
    time = np.arange(0, 3e-9, 0.5e-12)
    shifts = shifts or [0.0] * 8
    waves = [clock(time, period, 7e-12 + k * period / 8 + shifts[k]) for k in range(8)]
    return time, waves


def test_period_of_a_known_clock():
    time, waves = eight_phases(250e-12)
    assert ring_char.settled_period(time, waves[0], VDD) == pytest.approx(250e-12, rel=1e-4)


def test_falling_edges_are_not_counted():
    time = np.arange(0, 3e-9, 0.5e-12)
    wave = clock(time, 250e-12, 10e-12)
    edges = ring_char.rising_crossings(time, wave, VDD / 2)
    assert np.allclose(np.diff(edges), 250e-12, rtol=1e-4)
    assert edges[0] == pytest.approx(12.5e-12, abs=0.1e-12)


def test_even_phases_have_no_spacing_error():
    time, waves = eight_phases(250e-12)
    errors, period = ring_char.phase_errors(time, waves, VDD)
    assert period == pytest.approx(250e-12, rel=1e-4)
    assert np.max(np.abs(errors)) < 1e-3


def test_a_late_phase_shows_with_its_sign():
    # ck3 late by 6.25 ps is +0.1 UI after ck2 and -0.1 UI before ck4
    shifts = [0.0] * 8
    shifts[3] = 6.25e-12
    time, waves = eight_phases(250e-12, shifts)
    errors, _ = ring_char.phase_errors(time, waves, VDD)
    assert errors[3] == pytest.approx(0.1, abs=2e-3)
    assert errors[4] == pytest.approx(-0.1, abs=2e-3)
    assert np.abs(np.delete(errors, [3, 4])).max() < 2e-3


def test_a_stopped_ring_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(spice.SpiceError):
        ring_char.settled_period(time, np.full(time.size, VDD / 2), VDD)


def test_too_few_cycles_fail():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(spice.SpiceError):
        ring_char.settled_period(time, clock(time, 1e-9, 0.1e-9), VDD)


def test_garbled_vectors_fail():
    with pytest.raises(ValueError):
        ring_char.rising_crossings(np.arange(10.0), np.arange(9.0), 0.35)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "ring.raw")


def test_code_from_three_points():
    # linear DAC from 3.8 GHz to 4.4 GHz, so 4.1 GHz sits at mid code
    frequencies = [3.8e9, 3.8e9 + 0.6e9 * 512 / 1023, 4.4e9]
    assert ring_char.code_for(frequencies, 4.1e9) == pytest.approx(511.5, abs=1)
    assert ring_char.code_for(frequencies, 3.9e9) == pytest.approx(170.5, abs=1)
    assert ring_char.code_for(frequencies, 4.5e9) is None


def test_code_rejects_a_falling_or_short_sweep():
    with pytest.raises(ValueError):
        ring_char.code_for([4.4e9, 4.1e9, 3.8e9], 4.0e9)
    with pytest.raises(ValueError):
        ring_char.code_for([3.8e9, 4.4e9], 4.0e9)


def fake_ring(monkeypatch, f0=5.0e9):
    calls = []

    def frequency(context, workdir, band, code, stop=3e-9):
        calls.append((band, code))
        return f0 * (1 + 0.16 * code / 1023) / 1.06 ** band

    monkeypatch.setattr(ring_char, "ring_frequency", frequency)
    return calls


@pytest.mark.parametrize("first_band", [0, 7])
def test_band_search_from_either_end(monkeypatch, first_band):
    calls = fake_ring(monkeypatch)
    result = ring_char.band_and_code(None, "unused", 4.0e9, first_band=first_band)
    expected = 5.0e9 * (1 + 0.16 * result["code"] / 1023) / 1.06 ** result["band"]
    assert 205 <= result["code"] <= 818
    assert result["frequency"] == pytest.approx(expected)
    assert result["frequency"] == pytest.approx(4.0e9, rel=2e-4)
    assert result["band"] == 5
    assert len(calls) == result["runs"] <= 10


def test_unreachable_target_fails(monkeypatch):
    fake_ring(monkeypatch)
    with pytest.raises(spice.SpiceError):
        ring_char.band_and_code(None, "unused", 8.0e9)


def test_deck_rejects_a_bad_code():
    with pytest.raises(ValueError):
        ring_char.ring_deck(("", ""), 0, 1024)


def test_frequency_follows_code_and_band(tmp_path):
    context = (spice.header("tt"), spice.cells(["bias", "current_dac", "ring_stage", "clock_buffer"]))
    slow_code = ring_char.ring_frequency(context, tmp_path, 3, 0)
    fast_code = ring_char.ring_frequency(context, tmp_path, 3, 1023)
    slow_band = ring_char.ring_frequency(context, tmp_path, 7, 0)
    assert 3.0e9 < slow_code < 6.0e9
    assert fast_code > 1.08 * slow_code
    assert slow_band < slow_code / 1.15


def test_vdd_from_the_corner_header():
    assert ring_char._vdd(spice.header("ss")) == pytest.approx(0.665)
    with pytest.raises(spice.SpiceError):
        ring_char._vdd("* no supply here\n.temp 27\n")


def test_deck_rejects_a_bad_fine_code_or_start():
    with pytest.raises(ValueError):
        ring_char.ring_deck(("", ""), 3, 512, fine=32)
    with pytest.raises(ValueError):
        ring_char.ring_deck(("", ""), 3, 512, start="warm")


def test_deck_drives_coarse_and_fine_pins():
    deck = ring_char.ring_deck(("", ""), 3, 513, fine=2)
    assert "Vcoarse9 coarse9 0 {vdd}" in deck and "Vcoarse0 coarse0 0 {vdd}" in deck
    assert "Vcoarse8 coarse8 0 0" in deck
    assert "Vfine1 fine1 0 {vdd}" in deck and "Vfine2 fine2 0 0" in deck
    assert "Vband1 band1 0 {vdd}" in deck and "Vband2 band2 0 0" in deck


def test_mean_period_of_eight_phases():
    time, waves = eight_phases(240e-12)
    assert ring_char.mean_period(time, waves, VDD, 1e-9) == pytest.approx(240e-12, rel=1e-4)


def test_mean_period_rejects_phases_that_disagree():
    time = np.arange(0, 3e-9, 0.5e-12)
    waves = [clock(time, 250e-12, 7e-12 + k * 31.25e-12) for k in range(7)]
    waves.append(clock(time, 275e-12, 7e-12))
    with pytest.raises(spice.SpiceError):
        ring_char.mean_period(time, waves, VDD, 1e-9)


def test_mean_period_needs_two_edges_on_every_phase():
    time, waves = eight_phases(250e-12)
    with pytest.raises(spice.SpiceError):
        ring_char.mean_period(time, waves, VDD, 2.8e-9)


def test_dac_codes_hold_levels_bits_and_every_fine_code():
    codes = ring_char.dac_codes()
    for level in range(4):
        assert (256 * level, 16) in codes and (256 * level + 255, 16) in codes
    for bit in range(8):
        assert (512 + (1 << bit), 16) in codes
    assert [fine for coarse, fine in codes if coarse == 512 and fine != 16] == \
        [f for f in range(32) if f != 16]
    assert (0, 16) in codes and (1023, 16) in codes


def linear_dac(bit_weights, level_steps, start=0.1):
    """Output of a thermometer-over-binary DAC that adds its parts exactly."""
    bit_weights = np.asarray(bit_weights, dtype=float)
    levels = np.concatenate([[0.0], np.cumsum(level_steps)])
    codes = np.arange(1024)
    low = ((codes[:, None] & 255) >> np.arange(8)) & 1
    return start + levels[codes >> 8] + low @ bit_weights


def parts(output):
    ends = [[output[256 * level], output[256 * level + 255]] for level in range(4)]
    return ends, output[512], [output[512 + (1 << bit)] for bit in range(8)]


def test_coarse_currents_of_an_exact_dac():
    lsb = 20e-6
    weights = lsb * 2.0 ** np.arange(8) * (1 + 0.01 * np.array([3, -2, 1, 0, -1, 2, -3, 1]))
    output = linear_dac(weights, [256.7 * lsb, 255.1 * lsb, 256.3 * lsb])
    assert ring_char.coarse_currents(*parts(output)) == pytest.approx(output, abs=1e-6 * lsb)


def test_coarse_currents_show_a_doubled_bit():
    lsb = 20e-6
    weights = lsb * 2.0 ** np.arange(8)
    weights[5] *= 2
    output = linear_dac(weights, [256 * lsb] * 3)
    table = ring_char.coarse_currents(*parts(output))
    # bit 5 now carries 64 LSB, so the step into code 32 is 33 LSB and into 64 is -31 LSB
    assert (table[32] - table[31]) / lsb == pytest.approx(33, abs=0.01)
    assert (table[64] - table[63]) / lsb == pytest.approx(-31, abs=0.01)


def test_coarse_currents_undo_the_mirror_compression():
    # The output bends 5 % over full scale. Added without undoing it, the bits measured
    # above the mid code would misplace the top binary carries by about 0.3 LSB.
    lsb = 20e-6
    total = linear_dac(lsb * 2.0 ** np.arange(8), [256 * lsb] * 3, start=0)
    k = 0.05 / (2 * total[-1])
    output = 0.1 + total - k * total ** 2
    table = ring_char.coarse_currents(*parts(output))
    assert np.max(np.abs(table - output)) / lsb < 0.02
    step = (table[128] - table[127]) / (output[128] - output[127])
    assert step == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("change", ["shape", "nan", "falling_level", "dead_bit"])
def test_coarse_currents_reject_garbled_parts(change):
    lsb = 20e-6
    ends, middle, bits = parts(linear_dac(lsb * 2.0 ** np.arange(8), [256 * lsb] * 3))
    ends = np.array(ends)
    bits = np.array(bits)
    if change == "shape":
        bits = bits[:7]
    elif change == "nan":
        ends[2, 1] = np.nan
    elif change == "falling_level":
        ends[1] = ends[1][::-1]
    else:
        bits[3] = middle
    with pytest.raises(ValueError):
        ring_char.coarse_currents(ends, middle, bits)


def tuning_samples(amplitude, slope, curvature):
    """A ring with log f = log A_b + slope_b x + curvature x^2, x = log(I / I_mid)."""
    currents = {0: 0.100, 512: 0.114, 1023: 0.128}
    centre = np.log(currents[512])
    frequencies = {}
    for band in range(8):
        for code in (0, 512, 1023):
            x = np.log(currents[code]) - centre
            log_ratio = slope[band] * x + curvature * x * x
            frequencies[(band, code)] = amplitude[band] * np.exp(log_ratio)
    return currents, frequencies


def test_fit_tuning_recovers_each_band():
    amplitude = 4e9 * 1.055 ** (3 - np.arange(8))
    slope = np.linspace(0.85, 0.7, 8)
    currents, frequencies = tuning_samples(amplitude, slope, -0.04)
    coefficients, centre = ring_char.fit_tuning(currents, frequencies)
    assert centre == pytest.approx(np.log(0.114))
    assert coefficients[:, 0] == pytest.approx(np.log(amplitude), abs=1e-12)
    assert coefficients[:, 1] == pytest.approx(slope, abs=1e-9)
    assert coefficients[:, 2] == pytest.approx(-0.04, abs=1e-9)


def test_fit_tuning_rejects_a_band_that_slows_with_code():
    currents, frequencies = tuning_samples(np.full(8, 4e9), np.full(8, 0.8), 0.0)
    frequencies[(5, 0)], frequencies[(5, 1023)] = frequencies[(5, 1023)], frequencies[(5, 0)]
    with pytest.raises(ValueError):
        ring_char.fit_tuning(currents, frequencies)


def test_fit_tuning_rejects_currents_out_of_order():
    currents, frequencies = tuning_samples(np.full(8, 4e9), np.full(8, 0.8), 0.0)
    currents[512] = 0.13
    with pytest.raises(ValueError):
        ring_char.fit_tuning(currents, frequencies)


def test_tuning_table_of_a_ring_that_follows_its_current():
    # frequency in proportion to DAC output in every band, 6 % between bands
    coefficients = np.column_stack([np.log(4e9 * 1.06 ** (3 - np.arange(8))), np.ones(8),
                                    np.zeros(8)])
    centre = np.log(0.114)
    coarse = np.linspace(0.100, 0.128, 1024)
    fine = 0.114 * (1 + 100e-6 * (np.arange(32) - 16))
    ring_hz, fine_ppm = ring_char.tuning_table(coefficients, centre, coarse, fine)
    assert ring_hz.shape == (8, 1024)
    assert ring_hz[3] == pytest.approx(4e9 * coarse / 0.114, rel=1e-12)
    assert ring_hz[0, 0] / ring_hz[1, 0] == pytest.approx(1.06)
    assert fine_ppm[16] == 0
    assert fine_ppm == pytest.approx(100 * (np.arange(32) - 16), abs=1e-6)


def test_tuning_table_halves_the_fine_step_with_half_the_slope():
    coefficients = np.column_stack([np.full(8, np.log(4e9)), np.full(8, 0.5), np.zeros(8)])
    fine = 0.114 * (1 + 100e-6 * (np.arange(32) - 16))
    _, fine_ppm = ring_char.tuning_table(coefficients, np.log(0.114), np.linspace(0.1, 0.128, 1024),
                                         fine)
    assert fine_ppm[31] == pytest.approx(750, rel=1e-3)
    assert fine_ppm[0] == pytest.approx(-800, rel=1e-3)


def test_tuning_table_rejects_missing_codes():
    coefficients = np.column_stack([np.full(8, np.log(4e9)), np.ones(8), np.zeros(8)])
    with pytest.raises(ValueError):
        ring_char.tuning_table(coefficients, 0.0, np.ones(1023), np.ones(32))
    with pytest.raises(ValueError):
        ring_char.tuning_table(coefficients, 0.0, np.ones(1024), np.r_[np.ones(31), 0.0])


def test_dac_weights_from_the_netlist(tmp_path):
    # every binary bit twice the one below, the top levels 256 LSB, a fine unit half an LSB
    context = (spice.header("tt"), spice.cells(["bias", "current_dac"]))
    codes = ring_char.dac_codes()
    output = ring_char.dac_currents(context, tmp_path, codes)
    middle = output[(512, 16)]
    bits = np.array([output[(512 + (1 << bit), 16)] - middle for bit in range(8)])
    lsb = bits[0]
    assert bits / lsb == pytest.approx(2.0 ** np.arange(8), rel=0.03)
    for level in range(3):
        step = output[(256 * (level + 1), 16)] - output[(256 * level, 16)]
        assert step / lsb == pytest.approx(256, rel=0.06)
    fine = np.diff([output[(512, f)] for f in range(32)])
    assert fine / lsb == pytest.approx(np.full(31, 0.53), rel=0.1)


@pytest.mark.parametrize("garble", ["short", "missing", "shifted"])
def test_dac_sweep_that_falls_short_fails(monkeypatch, garble):
    codes = ring_char.dac_codes()
    step = np.arange(0, 2 * len(codes), 0.25)
    raw = {"v-sweep": step, "v(xdac.out)": 0.1 + 1e-5 * step}
    if garble == "short":
        raw = {name: vector[: step.size // 2] for name, vector in raw.items()}
    elif garble == "missing":
        del raw["v(xdac.out)"]
    else:
        raw["v-sweep"] = step + 0.1
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", {}))
    monkeypatch.setattr(spice, "read_raw", lambda path: raw)
    with pytest.raises(spice.SpiceError):
        ring_char.dac_currents(("* tt\n.param vdd=0.7\n", ""), "unused", codes)


def test_dac_sweep_reads_each_code_half_way(monkeypatch):
    codes = ring_char.dac_codes()
    step = np.arange(0, 2 * len(codes), 0.25)
    raw = {"v-sweep": step, "v(xdac.out)": 0.1 + 1e-5 * step}
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", {}))
    monkeypatch.setattr(spice, "read_raw", lambda path: raw)
    output = ring_char.dac_currents(("* tt\n.param vdd=0.7\n", ""), "unused", codes)
    assert output[codes[0]] == pytest.approx(0.1 + 0.5e-5)
    assert output[codes[10]] == pytest.approx(0.1 + 20.5e-5)


def eight_clocks(period, chirp=0.0, vdd=0.7, stop=3e-9, edge=5e-12):
    """Eight phases with linear edges whose period grows by chirp (relative) over the run."""
    time = np.arange(0, stop, 0.5e-12)
    phase = time / period * (1 - 0.5 * chirp * time / stop)
    waves = []
    for k in range(8):
        since = ((phase - k / 8) % 1.0) * period
        rising = np.clip(since / edge, 0, 1)
        falling = np.clip((since - period / 2) / edge, 0, 1)
        waves.append(vdd * (rising - falling))
    return time, waves


def test_window_period_of_known_clocks():
    time, waves = eight_clocks(250e-12)
    period, drift = ring_char.window_period(time, waves, 0.7, 1e-9, 2.5e-9)
    assert period == pytest.approx(250e-12, rel=1e-5)
    assert abs(drift) < 20


def test_window_drift_shows_with_its_sign():
    # the period grows by 1000 ppm over 3 ns, so by 250 ppm over the 0.75 ns shift
    time, waves = eight_clocks(250e-12, chirp=1e-3)
    _, drift = ring_char.window_period(time, waves, 0.7, 1e-9, 2.5e-9)
    assert drift == pytest.approx(250, abs=40)


def test_a_window_without_edges_fails():
    time, waves = eight_clocks(250e-12)
    with pytest.raises(spice.SpiceError):
        ring_char.window_period(time, waves, 0.7, 1e-9, 1.2e-9)


def settling_clocks(final_period, excess, tau, stop=6e-9, vdd=0.7, edge=5e-12, phases=4):
    """Even phases of a ring whose period starts excess (relative) long and settles with tau."""
    time = np.linspace(0, stop, round(stop / 0.5e-12) + 1)
    period = final_period * (1 + excess * np.exp(-time / tau))
    cycles = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (1 / period[1:]
                                                                      + 1 / period[:-1]))])
    waves = []
    for k in range(phases):
        since = ((cycles - k / phases) % 1.0) * final_period
        rising = np.clip(since / edge, 0, 1)
        falling = np.clip((since - final_period / 2) / edge, 0, 1)
        waves.append(vdd * (rising - falling))
    return time, waves


def test_settled_frequency_of_a_settling_ring():
    # 2000 ppm slow at the start, settling with 0.8 ns, is within 10 ppm over 3.5 to 6 ns,
    # while the same window from 1 ns reads hundreds of ppm slow
    time, waves = settling_clocks(250e-12, 2e-3, 0.8e-9)
    frequency, drift = ring_char.settled_frequency(time, waves, 0.7, 3.5e-9, 6e-9)
    assert frequency == pytest.approx(4e9, rel=15e-6)
    assert -60 < drift < 0
    early, _ = ring_char.window_period(time, waves, 0.7, 1e-9, 3.5e-9)
    assert early / 250e-12 - 1 > 150e-6


def test_a_ring_still_settling_fails():
    # 3000 ppm settling with 3 ns still drifts about -300 ppm over the window
    time, waves = settling_clocks(250e-12, 3e-3, 3e-9)
    with pytest.raises(ring_char.TableError, match="drifts"):
        ring_char.settled_frequency(time, waves, 0.7, 3.5e-9, 6e-9)
    _, drift = ring_char.window_period(time, waves, 0.7, 3.5e-9, 6e-9)
    assert -450 < drift < -200


@pytest.mark.parametrize("garble", ["nan", "short", "none", "window", "order", "flat"])
def test_garbled_settled_runs_fail(garble):
    time, waves = settling_clocks(250e-12, 2e-3, 0.8e-9)
    start, stop = 3.5e-9, 6e-9
    if garble == "nan":
        waves[2] = waves[2].copy()
        waves[2][9000] = np.nan
    elif garble == "short":
        waves[1] = waves[1][:-10]
    elif garble == "none":
        waves = []
    elif garble == "window":
        start, stop = 4.5e-9, 7e-9
    elif garble == "order":
        time = time[::-1]
    elif garble == "flat":
        waves[3] = np.full(time.size, 0.35)
    with pytest.raises(spice.SpiceError):
        ring_char.settled_frequency(time, waves, 0.7, start, stop)


def test_table_scale_in_both_orders():
    assert ring_char.table_scale(4.008e9, 4.0e9) == pytest.approx(1.002, abs=1e-9)
    assert ring_char.table_scale(4.0e9, 4.008e9) == pytest.approx(1 / 1.002, abs=1e-9)


@pytest.mark.parametrize("pair", [(float("nan"), 4e9), (4e9, 0.0), (-4e9, 4e9), (4.4e9, 4e9),
                                  (4e9, float("inf"))])
def test_table_scale_rejects_garbled_or_far_frequencies(pair):
    with pytest.raises(ring_char.TableError):
        ring_char.table_scale(*pair)


def test_settling_profile_follows_the_period_down():
    time, waves = settling_clocks(250e-12, 2e-3, 0.8e-9)
    profile = ring_char.settling_profile(time, waves, 0.7, 0.5e-9, 1e-9, 6e-9)
    ends = [end for end, _ in profile]
    assert ends[0] == pytest.approx(1.5e-9) and ends[-1] == pytest.approx(6e-9)
    assert np.allclose(np.diff(ends), 0.5e-9)
    periods = np.array([period for _, period in profile])
    assert np.all(np.diff(periods) < 0)
    assert periods[-1] == pytest.approx(250e-12, rel=10e-6)
    # the window from 1 to 1.5 ns reads about 420 ppm of excess
    first = periods[int(np.argmin(np.abs(np.array(ends) - 1.5e-9)))]
    assert first / 250e-12 - 1 == pytest.approx(2e-3 * np.exp(-1.25 / 0.8), rel=0.15)


def test_settling_profile_needs_three_periods_a_window():
    """A ring 0.8% slow of 4 GHz: windows of two periods miss an edge at some alignment,
    and windows of three periods, as the lane reads them, never do."""
    time, waves = settling_clocks(252e-12, 0.0, 1e-9, stop=6.3e-9)
    missed = 0
    for shift in range(25):
        stop = 6.25e-9 - shift * 10e-12
        try:
            ring_char.settling_profile(time, waves, 0.7, 0.5e-9, 1e-9, stop)
        except spice.SpiceError:
            missed += 1
        profile = ring_char.settling_profile(time, waves, 0.7, 0.75e-9, 1e-9, stop)
        assert all(period == pytest.approx(252e-12, rel=1e-5) for _, period in profile)
    assert missed > 0
