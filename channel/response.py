"""Insertion loss and pulse response of the channel models, from ngspice."""

from pathlib import Path

import numpy as np

from channel.tx import transmitter_levels, SWING
from characterise import spice

CHANNEL_FILE = Path(__file__).resolve().parent / "channel.sp"
CHANNELS = ("channel14", "channel18", "channel22", "channel26", "channel28")


def channel_include(path=CHANNEL_FILE):
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"channel netlist {path} is missing")
    return f".include {path}\n"


def check_name(name):
    if name not in CHANNELS:
        raise ValueError(f"unknown channel {name!r}, expected one of {CHANNELS}")


def ac_deck(name, stop, step, header, path=CHANNEL_FILE):
    check_name(name)
    points = int(round(stop / step))
    return (f"{name} insertion loss\n{header}{channel_include(path)}"
            "Vsrcp srcp 0 dc 0.35 ac 0.5\n"
            "Vsrcn srcn 0 dc 0.35 ac 0.5 180\n"
            "Rsrcp srcp txp 50\nRsrcn srcn txn 50\n"
            f"Xchannel txp txn padp padn {name}\n"
            "Rloadp padp 0 50\nRloadn padn 0 50\n"
            f".ac lin {points} {step:g} {stop:g}\n"
            ".control\nrun\nwrite response.raw v(padp) v(padn)\n.endc\n.end\n")


def insertion(name, workdir, corner="tt", stop=80e9, step=50e6, path=CHANNEL_FILE):
    """Frequencies and differential S21 between 50 ohm ports (1 V differential drive)."""
    workdir = Path(workdir)
    spice.run(ac_deck(name, stop, step, spice.header(corner), path), workdir, name="insertion")
    raw = spice.read_raw(workdir / "response.raw")
    frequencies = np.real(raw["frequency"])
    return frequencies, 2.0 * (raw["v(padp)"] - raw["v(padn)"])


def loss_db(frequencies, s21, at):
    if not frequencies[0] <= at <= frequencies[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    magnitude = np.interp(at, frequencies, np.abs(s21))
    return -20 * np.log10(magnitude)


def pulse_deck(name, ui, edge, start, stop, header, path=CHANNEL_FILE):
    check_name(name)
    return (f"{name} pulse response\n{header}{channel_include(path)}"
            + transmitter_levels([1.0], ui=ui, delay=start, edge=edge)
            + f"Xchannel txp txn padp padn {name}\n"
            "Rloadp padp 0 50\nRloadn padn 0 50\n"
            f".tran 1p {stop:g} 0 1p\n"
            ".control\nrun\nwrite response.raw v(padp) v(padn)\n.endc\n.end\n")


def pulse(name, workdir, corner="tt", ui=62.5e-12, edge=15e-12, start=100e-12, stop=3e-9,
          path=CHANNEL_FILE):
    """Time and differential pad voltage for one bit sent from rest."""
    workdir = Path(workdir)
    spice.run(pulse_deck(name, ui, edge, start, stop, spice.header(corner), path), workdir,
              name="pulse")
    raw = spice.read_raw(workdir / "response.raw")
    return np.real(raw["time"]), np.real(raw["v(padp)"] - raw["v(padn)"])


def pulse_from_s21(frequencies, s21, ui=62.5e-12, edge=15e-12, start=100e-12, step=0.25e-12):
    """The same bit through S21 by inverse FFT; the sweep must start at its own step."""
    spacing = frequencies[1] - frequencies[0]
    if not np.allclose(np.diff(frequencies), spacing, rtol=1e-6) or \
            abs(frequencies[0] - spacing) > 1e-6 * spacing:
        raise ValueError("the sweep must be linear and start one step above DC")
    grid = np.concatenate([[0.0], frequencies])
    response = np.concatenate([[s21[0].real], s21])

    # Trapezoid of 2 SWING volts open circuit, ui wide at half height
    source = (2 * SWING * ui * np.sinc(grid * ui) * np.sinc(grid * edge)
              * np.exp(-2j * np.pi * grid * (start + ui / 2 + edge / 2)))
    count = int(round(1.0 / (spacing * step)))
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[:grid.size] = source * response / 2
    volts = np.fft.irfft(spectrum, n=count) * count * spacing
    return np.arange(count) / (count * spacing), volts


def peak(times, volts, step=0.05e-12):
    """Height and time of the largest value, on a fine grid."""
    times = np.asarray(times)
    volts = np.asarray(volts)
    if times.size < 3 or times.size != volts.size or not np.all(np.isfinite(volts)):
        raise ValueError("waveform is empty or garbled")
    fine = np.arange(times[0], times[-1], step)
    values = np.interp(fine, times, volts)
    index = int(np.argmax(values))
    return values[index], fine[index]
