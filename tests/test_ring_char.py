import numpy as np
import pytest

from model import ring_char, spice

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
