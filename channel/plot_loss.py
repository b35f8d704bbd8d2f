"""Generates doc/plots/channel_loss.png from ngspice AC runs of every channel."""

import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from channel import response

OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "plots" / "channel_loss.png"


def main(corner="tt"):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    with tempfile.TemporaryDirectory() as folder:
        for name in response.CHANNELS:
            frequencies, s21 = response.insertion(name, Path(folder) / name, corner,
                                                  stop=20e9, step=10e6)
            at_nyquist = response.loss_db(frequencies, s21, 8e9)
            axes.semilogx(frequencies, 20 * np.log10(np.abs(s21)),
                          label=f"{name} ({at_nyquist:.1f} dB at 8 GHz)")
    axes.axvline(8e9, color="grey", linestyle="--", linewidth=1)
    axes.text(8.3e9, -5, "8 GHz", color="grey")
    axes.set_xlim(10e6, 20e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential |S21| (dB)")
    axes.set_title(f"Channel loss between 50 ohm ports with pads, {corner}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
