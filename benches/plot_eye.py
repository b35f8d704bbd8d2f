#!/usr/bin/env python3
"""Writes doc/plots/eye_tt.png from the saved waveform of the margin scan's run at the preset."""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(ROOT))

from characterise import spice  # noqa: E402
from model import eye  # noqa: E402
from model.prbs import prbs7  # noqa: E402

spec = importlib.util.spec_from_file_location("lane_bench", HERE / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

FIGURES = ("phase_shift_ui", "tx_swing_mvppd", "tx_delay_ps", "pulse_peak_ps", "eye_height_mv",
           "eye_width_ui", "bits_compared", "errors")
# the fold must repeat the lane's own eye to within its printed digits and a bin's rounding
HEIGHT_TOLERANCE_MV = 0.5
WIDTH_TOLERANCE_UI = 0.002


class EyeError(Exception):
    pass


def read_figures(log):
    """The lane's printed figures that the fold needs. A missing log or figure raises EyeError."""
    log = Path(log)
    if not log.is_file():
        raise EyeError(f"lane log {log} is missing")
    figures = spice.parse_figures(log.read_text())
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise EyeError(f"{log} has no {', '.join(missing)}")
    if not all(np.isfinite(figures[name]) for name in FIGURES):
        raise EyeError(f"{log} holds a figure that is not finite")
    return figures


def fold_run(time, diff, tx_delay, figures, ui=lane.UI):
    """The lane's sampler-input eye, folded over its compared bits on the pulse's peak."""
    bits = list(prbs7(lane.PREAMBLE + lane.COMPARED + lane.SENT_AFTER))
    folded = eye.fold(time, diff, tx_delay, ui, bits, figures["pulse_peak_ps"] * 1e-12,
                      lane.PREAMBLE, lane.COMPARED)
    found = eye.measure_fold(folded)
    height_mv = max(found.height, 0.0) * 1e3
    if abs(height_mv - figures["eye_height_mv"]) > HEIGHT_TOLERANCE_MV \
            or abs(found.width_ui - figures["eye_width_ui"]) > WIDTH_TOLERANCE_UI:
        raise EyeError(f"the fold gives {height_mv:.1f} mV and {found.width_ui:.3f} UI, the lane "
                       f"printed {figures['eye_height_mv']:.1f} mV and "
                       f"{figures['eye_width_ui']:.3f} UI")
    return folded, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/margins/shift_0",
                        help="the lane's run folder, holding lane/lane.raw")
    parser.add_argument("--log", default="build/margins/shift_0.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default=str(ROOT / "doc/plots/eye_tt.png"))
    options = parser.parse_args(argv)
    run = Path(options.run)

    try:
        figures = read_figures(options.log)
        if figures["phase_shift_ui"] != 0 or abs(figures["tx_swing_mvppd"] - 400) > 1e-6:
            raise EyeError(f"{options.log} is not the run at the preset with the full swing")
        tx_delay = figures["tx_delay_ps"] * 1e-12
        wave = spice.read_raw(run / "lane" / "lane.raw")
        diff = wave["v(xslice.sp)"] - wave["v(xslice.sn)"]
        folded, found = fold_run(wave["time"], diff, tx_delay, figures)
    except (EyeError, spice.SpiceError, KeyError, ValueError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    title = (f"{options.corner} lane (schematic), make margins at the preset\n"
             f"400 mVppd, {int(figures['errors'])} errors of {int(figures['bits_compared'])}, "
             f"{found.height * 1e3:.0f} mV, {found.width_ui:.3f} UI")
    eye.plot(folded, options.plot, found, title=title)
    print(f"eye_height_mv = {found.height * 1e3:.6g}")
    print(f"eye_width_ui = {found.width_ui:.6g}")
    print(f"wrote {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
