#!/usr/bin/env python3
"""Chain noise referred to the pads at every CTLE code, one corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from characterise import chain_char, spice  # noqa: E402
from characterise.slice_char import NYQUIST, cpu_seconds  # noqa: E402

CODES = tuple(range(2 ** chain_char.CODE_BITS))
BUDGET = 1e-3
SHOWN = 20


class NoiseCodesError(RuntimeError):
    pass


def pad_referred(noise, frequencies, response, at=NYQUIST):
    """Noise (V rms) at the sampler inputs over the chain's gain magnitude at `at`."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response)
    if not (np.isfinite(noise) and noise > 0):
        raise NoiseCodesError(f"noise {noise!r} V rms is not a positive figure")
    if frequencies.size < 2 or frequencies.shape != response.shape:
        raise NoiseCodesError("the response needs two or more points, one a frequency")
    if (not np.all(np.isfinite(response)) or np.any(np.abs(response) == 0)
            or np.any(np.diff(frequencies) <= 0)):
        raise NoiseCodesError("the response is garbled")
    if not frequencies[0] <= at <= frequencies[-1]:
        raise NoiseCodesError(f"{at:g} Hz lies outside the sweep")
    gain = 10 ** (chain_char.gain_db(frequencies, response, at) / 20)
    return float(noise / gain), float(gain)


def worst(rows):
    """Code with the highest noise at the pads. rows maps a code to (noise, gain, at pads)."""
    if not rows:
        raise NoiseCodesError("no codes")
    return max(rows, key=lambda code: rows[code][2])


def device_shares(log):
    """Each device's share of the integrated output noise power, from ngspice's summary."""
    values = {}
    total = None
    for line in log.splitlines():
        match = re.match(r"\s*onoise_total(_\S+)?\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise NoiseCodesError(f"unreadable noise line: {line.strip()}") from error
        if match.group(1) is None:
            total = value
        else:
            values[match.group(1)[1:]] = value
    if total is None or not total > 0:
        raise NoiseCodesError("the noise summary has no total")
    # a device's own sources carry its name and a suffix, and only the device totals count
    devices = {name: value for name, value in values.items()
               if not any(name.startswith(other + "_") for other in values if other != name)}
    if not devices:
        raise NoiseCodesError("the noise summary lists no device")
    shares = {name: value ** 2 / total ** 2 for name, value in devices.items()}
    if abs(sum(shares.values()) - 1) > 0.02:
        raise NoiseCodesError(f"device shares sum to {sum(shares.values()):.3f}, not 1")
    return shares


def instance_shares(shares):
    """Shares summed over each instance of the chain (xctle1, xterm and so on)."""
    grouped = {}
    for name, share in shares.items():
        parts = name.split(".")
        key = parts[1] if len(parts) > 2 else name
        grouped[key] = grouped.get(key, 0.0) + share
    return grouped


def noise_summary(context, workdir, code):
    header, cells_text = context
    deck = ("* chain noise by device\n" + header + cells_text + "\n"
            + chain_char.chain_netlist(cells_text, code)
            + "Vpadp padp padmid dc 0 ac 0.5\nVpadn padn padmid dc 0 ac -0.5\n"
            "Rpadmid padmid 0 1g\n"
            ".control\n"
            "noise v(sp,sn) Vpadp dec 40 1e6 40e9 1\n"
            "setplot noise2\n"
            "print all\n"
            ".endc\n.end\n")
    log, _ = spice.run(deck, workdir, name="noise_summary")
    return device_shares(log)


def run(corner, workdir, codes=CODES):
    context = chain_char.local_context(corner)
    workdir.mkdir(parents=True, exist_ok=True)
    chain_char.chain_operating_point(context, workdir)
    rows = {}
    for code in codes:
        noise = chain_char.chain_noise(context, workdir, code)
        frequencies, response = chain_char.chain_ac(context, workdir, code)
        pads, gain = pad_referred(noise, frequencies, response)
        rows[code] = (noise, gain, pads)
    highest = worst(rows)
    return rows, highest, noise_summary(context, workdir, highest)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default=None)
    options = parser.parse_args(argv)

    start = cpu_seconds()
    workdir = Path(options.workdir or f"build/noise_codes/{options.corner}").resolve()
    try:
        rows, highest, shares = run(options.corner, workdir)
    except (spice.SpiceError, NoiseCodesError, KeyError, ValueError) as error:
        print(f"noise_codes: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"note: corner {options.corner}, schematic, .noise from 1 MHz to 40 GHz at the "
          "sampler inputs over the chain's gain at 8 GHz")
    print("code  noise_mv  gain_8ghz  pads_uv")
    for code, (noise, gain, pads) in rows.items():
        print(f"{code:4d}  {1e3 * noise:8.3f}  {gain:9.2f}  {1e6 * pads:7.0f}")
    print(f"worst_code = {highest}")
    print(f"worst_pads_uv = {1e6 * rows[highest][2]:.0f}")
    print(f"shares of the noise power at code {highest}, by instance and by device")
    for name, share in sorted(instance_shares(shares).items(), key=lambda item: -item[1]):
        if share >= 1e-3:
            print(f"  {name:24s} {100 * share:5.1f}%")
    for name, share in sorted(shares.items(), key=lambda item: -item[1])[:SHOWN]:
        print(f"  {name:24s} {100 * share:5.1f}%")
    print(f"cpu_s = {cpu_seconds() - start:.0f}")
    if rows[highest][2] <= BUDGET:
        print(f"noise_codes: met, every code at {1e6 * BUDGET:.0f} uV or less")
        return 0
    print(f"noise_codes: missed at code {highest}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
