#!/usr/bin/env python3
"""Chain offset at the sampler inputs with cal high, at CTLE codes 0, 8 and 15, per mismatch draw."""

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

from benches import code_change  # noqa: E402
from characterise import chain_char, mismatch, offset_sim, sampler_char, spice  # noqa: E402
from characterise.slice_char import cpu_seconds  # noqa: E402

CODES = (0, 8, 15)
CELLS = ["rx_term", "bias", "ctle", "gain_stage", "gain_select", "strongarm", "sr_latch"]
# A code change must move the trimmed threshold by less than half a trim step, so that the
# trim found at one code stays the nearest code at every other.
STEP_SHARE = 0.5


class OffsetCodesError(RuntimeError):
    pass


def deck(header, cells, chain_text, top, vdd, codes=CODES):
    """One drawn chain and its samplers, one operating point a CTLE code."""
    levels = {code: code_change.code_levels(code, vdd) for code in codes}
    first = levels[codes[0]]
    lines = [f"* chain offset at CTLE codes {', '.join(map(str, codes))} with cal high",
             header, cells, chain_text,
             f"xchain sp sn ctle3 ctle2 ctle1 ctle0 {top}",
             *[f"Vcode{bit} ctle{bit} 0 {first[bit]:g}" for bit in range(chain_char.CODE_BITS)],
             chain_char.sampler_load(cells), ".control"]
    for code in codes:
        lines += [f"alter @vcode{bit}[dc] = {levels[code][bit]:g}"
                  for bit in range(chain_char.CODE_BITS)]
        lines += ["op", f"write code{code:02d}.raw v(sp) v(sn)"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(header, cells, draw, vdd, workdir, codes=CODES):
    """Differential and common-mode output (V) of one drawn chain at each code."""
    tag, rng, sigma = draw
    text, top, _ = mismatch.draw(cells + "\n" + code_change.chain_subckt(cells), "code_chain",
                                 tag, sigma, rng)
    folder = Path(workdir) / tag
    folder.mkdir(parents=True, exist_ok=True)
    for code in codes:
        (folder / f"code{code:02d}.raw").unlink(missing_ok=True)
    spice.run(deck(header, cells, text, top, vdd, codes), folder, name="offset_codes")
    found = {}
    for code in codes:
        waves = spice.read_raw(folder / f"code{code:02d}.raw")
        values = [np.real(waves.get(vector, np.array([]))) for vector in ("v(sp)", "v(sn)")]
        if any(value.size != 1 or not np.isfinite(value[0]) for value in values):
            raise OffsetCodesError(f"{tag}: code{code:02d}.raw holds no operating point")
        found[code] = (float(values[0][0] - values[1][0]), float(values[0][0] + values[1][0]) / 2)
    return found


def largest_change(offsets):
    """Largest difference (V) between the offsets of any two codes."""
    values = np.asarray(list(offsets.values()), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetCodesError("a change needs finite offsets at two codes or more")
    return float(values.max() - values.min())


def summary(rows, trim_step):
    """Figures over the draws. rows maps a draw's tag to {code: offset in V}."""
    if not rows:
        raise OffsetCodesError("no draws")
    if not (np.isfinite(trim_step) and trim_step > 0):
        raise OffsetCodesError(f"trim step {trim_step!r} is not a positive step")
    changes = {tag: largest_change(offsets) for tag, offsets in rows.items()}
    worst = max(changes, key=changes.get)
    codes = sorted(next(iter(rows.values())))
    figures = {"draws": len(rows), "trim_step_mv": 1e3 * trim_step,
               "change_worst_nv": 1e9 * changes[worst],
               "change_rms_nv": 1e9 * float(np.sqrt(np.mean(np.square(list(changes.values()))))),
               "change_worst_steps": changes[worst] / trim_step}
    for code in codes:
        values = [offsets[code] for offsets in rows.values()]
        figures[f"offset_code{code}_rms_mv"] = 1e3 * float(np.sqrt(np.mean(np.square(values))))
    return figures, worst


def run(header, cells, workdir, jobs):
    start = cpu_seconds()
    vdd = offset_sim.header_value(header, "vdd")
    if vdd is None or not 0.3 < vdd < 1.5:
        raise OffsetCodesError(f"the header gives vdd = {vdd!r}")
    sigma = offset_sim.sigma_fin_mv(header, os.environ)
    draws = code_change.chain_draws(sigma)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda draw: simulate(header, cells, draw, vdd, workdir), draws))
    rows = {draw[0]: {code: value[0] for code, value in result.items()}
            for draw, result in zip(draws, found)}

    # trim step of the nominal sampler at the chain's output common mode
    common = float(np.mean([value[1] for result in found for value in result.values()]))
    thresholds = sampler_char.thresholds((header, cells), Path(workdir) / "trim_step", cm=common)
    trim_step = sampler_char.trim_step(thresholds)

    figures, worst = summary(rows, trim_step)
    figures["common_mode_mv"] = 1e3 * common
    figures["cpu_s"] = cpu_seconds() - start
    table = [f"{tag}: " + ", ".join(f"code {code} {1e3 * value:+.3f} mV"
                                    for code, value in offsets.items())
             + f", largest change {1e9 * largest_change(offsets):.2f} nV"
             for tag, offsets in rows.items()]
    notes = [f"{len(rows)} chains drawn as the offset bench draws them, {sigma:g} mV per fin, "
             "cal high, eight nominal StrongARMs on the bus, one operating point a code",
             f"trim step of the nominal sampler over trim codes 15 to 17 at {1e3 * common:.0f} mV "
             "common mode",
             f"largest change on {worst}"]
    return figures, notes, table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)

    workdir = Path(options.workdir or f"build/offset_codes/{options.corner}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        header = spice.header(options.corner)
        cells = spice.cells(CELLS)
        figures, notes, table = run(header, cells, workdir, max(1, options.jobs))
    except (spice.SpiceError, offset_sim.OffsetError, mismatch.MismatchError,
            code_change.CodeChangeError, sampler_char.CharError, OffsetCodesError, KeyError,
            ValueError) as error:
        print(f"offset_codes: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"note: corner {options.corner}, schematic")
    for note in notes:
        print(f"note: {note}")
    for line in table:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["change_worst_steps"] < STEP_SHARE:
        print(f"offset_codes: met, every change under {STEP_SHARE:g} of a trim step")
    else:
        print(f"offset_codes: missed, a change of {figures['change_worst_steps']:.2f} trim steps")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
