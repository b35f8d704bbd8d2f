import re

import numpy as np
import pytest

from channel import build_channel, response
from channel.tx import transmitter, waveform
from characterise.spice import SpiceError


def pwl_points(text, source):
    line = re.search(rf"^V{source} .*?\)", text, re.M | re.S).group(0)
    numbers = re.findall(r"([-+0-9.eE]+)p\s+([-+0-9.eE]+)", line.replace("\n+", " "))
    return np.array([[float(t) * 1e-12, float(v)] for t, v in numbers])


# Channel in ngspice

LOSSES_DB = {"channel14": 14.0, "channel18": 18.0, "channel22": 22.0, "channel26": 26.0,
             "channel28": 28.0}
# package, board and package, one way
LINE_DELAYS = {"channel14": 480e-12, "channel18": 580e-12, "channel22": 680e-12,
               "channel26": 780e-12, "channel28": 830e-12}


@pytest.mark.parametrize("name", response.CHANNELS)
def test_channel_loses_its_loss_at_8_ghz(tmp_path, name):
    frequencies, s21 = response.insertion(name, tmp_path, stop=20e9, step=50e6)
    assert response.loss_db(frequencies, s21, 8e9) == pytest.approx(LOSSES_DB[name], abs=0.5)
    assert response.loss_db(frequencies, s21, 1e9) < response.loss_db(frequencies, s21, 8e9)


def test_every_channel_is_tested():
    assert set(response.CHANNELS) == set(LOSSES_DB) == set(LINE_DELAYS)


def test_longer_channels_lose_more_at_every_frequency(tmp_path):
    losses = []
    for name in response.CHANNELS:
        frequencies, s21 = response.insertion(name, tmp_path / name, stop=16e9, step=1e9)
        losses.append(-20 * np.log10(np.abs(s21)))
    assert all(np.all(shorter < longer) for shorter, longer in zip(losses, losses[1:]))


@pytest.mark.parametrize("name", response.CHANNELS)
def test_pulse_matches_inverse_fft_of_s21(tmp_path, name):
    frequencies, s21 = response.insertion(name, tmp_path / "ac")
    times, volts = response.pulse(name, tmp_path / "tran")
    fft_times, fft_volts = response.pulse_from_s21(frequencies, s21)
    height, when = response.peak(times, volts)
    fft_height, fft_when = response.peak(fft_times, fft_volts)
    assert height == pytest.approx(fft_height, rel=0.05)
    assert abs(when - fft_when) < 3e-12

    # 400 mVppd cut by the loss, and delayed by the line and the pulse's own centre
    assert 0.03 < height < 0.2
    assert LINE_DELAYS[name] + 20e-12 < when < LINE_DELAYS[name] + 320e-12


def test_channel_netlist_is_what_its_generator_writes(tmp_path, monkeypatch):
    monkeypatch.setattr(build_channel, "OUTPUT", tmp_path / "channel.sp")
    assert build_channel.main() == 0
    assert (tmp_path / "channel.sp").read_text() == response.CHANNEL_FILE.read_text()


def test_missing_channel_file_raises(tmp_path):
    with pytest.raises(SpiceError):
        response.insertion("channel14", tmp_path, path=tmp_path / "channel.sp")


def test_unknown_channel_raises(tmp_path):
    with pytest.raises(ValueError):
        response.insertion("channel99", tmp_path)


# Measurement helpers on known signals

def test_pulse_from_flat_s21_is_the_source_pulse():
    # A 100 ps delay and no loss: 200 mV differential, centred 100 ps after the bit's middle.
    step = 50e6
    frequencies = np.arange(1, 1601) * step
    s21 = np.exp(-2j * np.pi * frequencies * 100e-12)
    times, volts = response.pulse_from_s21(frequencies, s21, start=100e-12)
    height, when = response.peak(times, volts)
    assert height == pytest.approx(0.2, rel=0.03)
    assert when == pytest.approx(100e-12 + 100e-12 + (62.5e-12 + 15e-12) / 2, abs=20e-12)
    assert np.sum(volts) * (times[1] - times[0]) == pytest.approx(0.2 * 62.5e-12, rel=0.01)


def test_pulse_from_s21_needs_a_linear_sweep():
    frequencies = np.geomspace(1e7, 1e10, 100)
    with pytest.raises(ValueError):
        response.pulse_from_s21(frequencies, np.ones(100, dtype=complex))


def test_peak_finds_the_larger_of_two_in_either_order():
    times = np.arange(0, 100e-12, 1e-12)
    first = np.exp(-((times - 30e-12) / 5e-12) ** 2)
    second = 0.5 * np.exp(-((times - 70e-12) / 5e-12) ** 2)
    assert response.peak(times, first + second)[1] == pytest.approx(30e-12, abs=0.1e-12)
    assert response.peak(times, 0.5 * first + 2 * second)[1] == pytest.approx(70e-12, abs=0.1e-12)


def test_peak_rejects_garbled_waveform():
    with pytest.raises(ValueError):
        response.peak([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        response.peak(np.arange(5.0), np.array([0, 1, np.nan, 1, 0]))


def test_loss_outside_sweep_raises():
    frequencies = np.linspace(1e8, 1e10, 100)
    with pytest.raises(ValueError):
        response.loss_db(frequencies, np.ones(100), 2e10)


# Bench transmitter

def test_transmitter_levels_and_timing():
    text = transmitter([1, 0, 0], ui=62.5e-12, delay=1e-9, edge=15e-12)
    positive = pwl_points(text, "txp")
    negative = pwl_points(text, "txn")

    # Rest at exactly zero differential through the operating point
    assert positive[0, 1] == negative[0, 1] == pytest.approx(0.35)
    assert positive[1, 0] == pytest.approx(1e-9)
    assert positive[1, 1] == pytest.approx(0.35)

    # A one drives txp up by 200 mV, open circuit, within 15 ps
    assert positive[2, 0] == pytest.approx(1e-9 + 15e-12)
    assert positive[2, 1] == pytest.approx(0.55)
    assert negative[2, 1] == pytest.approx(0.15)

    # The zero that follows starts its edge at the start of bit 1
    assert positive[3, 0] == pytest.approx(1e-9 + 62.5e-12)
    assert positive[4, 1] == pytest.approx(0.15)
    assert "Rtxp tx_srcp txp 50" in text


def test_transmitter_swing_scales_about_the_common_mode():
    full = pwl_points(transmitter([1, 0]), "txp")
    quarter = pwl_points(transmitter([1, 0], swing=0.25), "txp")
    negative = pwl_points(transmitter([1, 0], swing=0.25), "txn")
    assert quarter[:, 0] == pytest.approx(full[:, 0])
    # a one moves txp up by 50 mV and txn down by 50 mV, open circuit
    assert quarter[2, 1] == pytest.approx(0.40)
    assert negative[2, 1] == pytest.approx(0.30)
    assert quarter[4, 1] == pytest.approx(0.30)


@pytest.mark.parametrize("swing", [0.0, -0.5, 1.5])
def test_transmitter_rejects_a_swing_outside_its_range(swing):
    with pytest.raises(ValueError):
        transmitter([1, 0], swing=swing)


def test_waveform_returns_to_rest_after_the_last_bit():
    times, values = waveform([1, -1], ui=50e-12, delay=100e-12, edge=10e-12)
    assert list(values) == [0, 0, 1, 1, -1, -1, 0]
    assert times[-1] == pytest.approx(100e-12 + 2 * 50e-12 + 10e-12)


@pytest.mark.parametrize("bits", [[], [0, 2], [[0, 1]]])
def test_transmitter_rejects_bad_bits(bits):
    with pytest.raises(ValueError):
        transmitter(bits)
