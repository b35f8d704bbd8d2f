#!/usr/bin/env python3
"""Each sampler device's share of the input-referred offset, one device moved at a time."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from characterise import mismatch, offset_sim, sampler_char, spice  # noqa: E402
from characterise.slice_char import cpu_seconds  # noqa: E402

CELLS = ("strongarm", "sr_latch")
TRIM_CODE = 16
COMMON_MODE = 0.5


class SensitivityError(RuntimeError):
    pass


def devices(text, cell):
    """(name, fins) of every transistor of one subcircuit."""
    found = mismatch.subcircuits(text)
    if cell not in found:
        raise SensitivityError(f"subckt {cell} not found")
    return [(line.split()[0], mismatch.device_fins(line))
            for line in found[cell][1] if line.split()[0][0].lower() == "n"]


def moved(text, device, shift):
    """The netlist with one device's threshold moved by shift (V)."""
    lines, hits = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == device:
            code, dollar, comment = line.partition("$")
            line = f"{code.rstrip()} delvtrand={shift:.6e}" + (f" {dollar}{comment}" if dollar else "")
            hits += 1
        lines.append(line)
    if hits != 1:
        raise SensitivityError(f"device {device} found {hits} times")
    return "\n".join(lines) + "\n"


def shares(shifts):
    """Each shift's share of their sum of squares, and that sum's root."""
    values = np.array(list(shifts.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SensitivityError("every device needs a finite threshold shift")
    total = float(np.sum(values ** 2))
    if not total > 0:
        raise SensitivityError("no device moved the threshold")
    return {name: float(value ** 2 / total) for name, value in shifts.items()}, float(np.sqrt(total))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default="build/sensitivity")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    start = cpu_seconds()
    header = spice.header(args.corner, 1.0)
    sigma_fin = offset_sim.header_value(header, "vth_sigma_fin_mv")
    if sigma_fin is None:
        raise SensitivityError("the corner header has no vth_sigma_fin_mv")
    texts = {cell: spice.cells([cell]) for cell in CELLS}
    workdir = Path(args.workdir)

    def threshold(name, cells):
        found = sampler_char.thresholds((header, cells), workdir / name, trim_codes=(TRIM_CODE,),
                                        cm=COMMON_MODE)
        return found[TRIM_CODE]

    runs = [("nominal", texts["strongarm"] + texts["sr_latch"], None, 0.0)]
    for cell in CELLS:
        for device, fins in devices(texts[cell], cell):
            sigma = sigma_fin * 1e-3 / np.sqrt(fins)
            other = texts["sr_latch"] if cell == "strongarm" else texts["strongarm"]
            runs.append((f"{cell}.{device}", moved(texts[cell], device, sigma) + other,
                         fins, sigma))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        values = list(pool.map(lambda run: threshold(run[0].replace(".", "_"), run[1]), runs))
    nominal = values[0]
    shifts = {name: value - nominal for (name, _, _, _), value in zip(runs[1:], values[1:])}
    share, root = shares(shifts)

    print(f"corner = {args.corner}, trim code {TRIM_CODE}, input common mode {COMMON_MODE} V")
    print(f"nominal_threshold_mv = {1e3 * nominal:.3f}")
    print(f"{'device':24s} {'fins':>5s} {'sigma_mv':>9s} {'shift_mv':>9s} {'share_%':>8s}")
    for (name, _, fins, sigma), value in zip(runs[1:], values[1:]):
        print(f"{name:24s} {fins:5g} {1e3 * sigma:9.2f} {1e3 * (value - nominal):9.3f} "
              f"{100 * share[name]:8.1f}")
    print(f"predicted_sigma_mv = {1e3 * root:.2f}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SensitivityError, sampler_char.CharError, spice.SpiceError,
            mismatch.MismatchError, offset_sim.OffsetError) as error:
        sys.exit(f"sampler_sensitivity: {error}")
