#!/usr/bin/env python3
"""CTLE code change with cal high: what the gain stages' couplings leave at the sampler inputs."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import offset  # noqa: E402
from characterise import chain_char, mismatch, offset_sim, spice  # noqa: E402
from characterise.slice_char import cpu_seconds  # noqa: E402

CELLS = ["rx_term", "bias", "ctle", "gain_stage", "gain_select", "strongarm"]
FROM_CODE = offset_sim.CAL_CTLE_CODE
TO_CODE = 0
EDGE = 15e-12
# the sequencer's first trim count comes 600 clk500 cycles after the code, 826 ns or more
READ_AT = 800e-9
SETTLED_BAND = 0.5e-3
# The code edge kicks the bus for a nanosecond or two, and the couplings start to decay
# the step at once (1.5% a ns at ss), so the step at 0+ is taken back to t = 0 along a
# line through 3 and 6 ns.
STEP_READS = (3e-9, 6e-9)
# Past 15 coupling time constants the transient must land on the code-0 operating point.
STOP = 2e-6
END_TOLERANCE = 20e-6
# The tail decays over 100 ns or more, so steps of up to 5 ns lose nothing, and ngspice
# still takes its own small steps across the code edge. One draw is rerun at 0.5 ns, and a
# residue that moves by more than FINE_TOLERANCE fails the bench.
MAX_STEP = 5e-9
FINE_STEP = 0.5e-9
FINE_TOLERANCE = 20e-6
JOBS = 2


class CodeChangeError(RuntimeError):
    pass


@dataclass
class Draw:
    tag: str
    time: np.ndarray
    diff: np.ndarray          # v(sp) - v(sn) through the transient, code 8 at t = 0
    settled: float            # v(sp) - v(sn) at the code-0 operating point


# chains

def chain_subckt(cells):
    """The offset bench's chain with cal high, its code lines brought out as pins.

    The devices come in the offset bench's order, so a generator draws them the same.
    The sampler stand-in goes, because the real samplers load the bus instead.
    """
    body = chain_char.chain_netlist(cells, FROM_CODE, cal=True, samplers=False).splitlines()
    kept = [line for line in body if not line.startswith(("Vcode", "Csampler"))]
    if len(body) - len(kept) != chain_char.CODE_BITS + 2:
        raise CodeChangeError("the chain netlist no longer has four code sources and a "
                              "two-capacitor sampler stand-in")
    return (".subckt code_chain sp sn ctle3 ctle2 ctle1 ctle0\n" + "\n".join(kept)
            + "\nVpadp padp 0 0\nVpadn padn 0 0\n.ends code_chain\n")


def chain_draws(sigma):
    """The offset bench's drawn chains: one per seed and its extras, without the nominal one."""
    draws = [(f"{seed}_chain", offset.generator(seed, 0), sigma) for seed in mismatch.SEEDS]
    draws += [(f"{seed}_extra{k}", offset.generator(seed, 100 + k), sigma)
              for seed in mismatch.SEEDS for k in range(offset.EXTRA_CHAINS_PER_SEED)]
    return draws


def code_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(chain_char.CODE_BITS)]


def deck(header, cells, chain_text, top, vdd, max_step):
    """One drawn chain and its samplers: the code change through a transient, then code 0 held.

    ngspice's op takes a PWL source's value at t = 0, so the code-0 operating point comes
    after the transient, with every code source altered to its final level.
    """
    before, after = code_levels(FROM_CODE, vdd), code_levels(TO_CODE, vdd)
    sources = [f"Vcode{bit} ctle{bit} 0 pwl(0 {before[bit]:g} {EDGE:.3e} {after[bit]:g})"
               for bit in range(chain_char.CODE_BITS)]
    held = [f"alter @vcode{bit}[pwl] = [ 0 {after[bit]:g} {EDGE:.3e} {after[bit]:g} ]"
            for bit in range(chain_char.CODE_BITS)]
    return "\n".join([
        f"* CTLE code {FROM_CODE} to {TO_CODE} with cal high", header, cells, chain_text,
        f"xchain sp sn ctle3 ctle2 ctle1 ctle0 {top}", *sources,
        chain_char.sampler_load(cells),
        # Trapezoidal steps of nanoseconds ring from point to point on the chain's ps poles.
        ".option method=gear",
        ".control", "set filetype=binary",
        f"tran 1n {STOP:.4e} 0 {max_step:.4e}", "write tran.raw v(sp) v(sn)",
        *held, "op", "write settled.raw v(sp) v(sn)",
        ".endc", ".end", ""])


def simulate(header, cells, draw, vdd, workdir, max_step=MAX_STEP):
    tag, rng, sigma = draw
    text, top, _ = mismatch.draw(cells + "\n" + chain_subckt(cells), "code_chain", tag, sigma,
                                 rng)
    folder = Path(workdir) / tag
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("tran.raw", "settled.raw"):
        (folder / name).unlink(missing_ok=True)
    spice.run(deck(header, cells, text, top, vdd, max_step), folder, name="code_change")
    tran = spice.read_raw(folder / "tran.raw")
    held = spice.read_raw(folder / "settled.raw")
    for waves, name in ((tran, "tran.raw"), (held, "settled.raw")):
        for vector in ("v(sp)", "v(sn)"):
            values = np.real(waves.get(vector, np.array([])))
            if values.size == 0 or not np.all(np.isfinite(values)):
                raise CodeChangeError(f"{tag}: {name} holds no finite {vector}")
    if "time" not in tran:
        raise CodeChangeError(f"{tag}: tran.raw has no time axis")
    time = np.real(tran["time"])
    diff = np.real(tran["v(sp)"] - tran["v(sn)"])
    settled = float(np.real(held["v(sp)"] - held["v(sn)"])[0])
    return Draw(tag, time, diff, settled)


# residue arithmetic

def check_wave(time, diff, until):
    time, diff = np.asarray(time, dtype=float), np.asarray(diff, dtype=float)
    if time.ndim != 1 or time.shape != diff.shape or time.size < 3:
        raise CodeChangeError("the waveform needs matching time and value arrays of 3 or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(diff))):
        raise CodeChangeError("the waveform holds non-finite points")
    if time[0] != 0 or np.any(np.diff(time) <= 0):
        raise CodeChangeError("the time axis must start at 0 and rise")
    if time[-1] < until:
        raise CodeChangeError(f"the waveform ends at {time[-1]:.4g} s, before {until:.4g} s")
    return time, diff


def residue(time, diff, settled, at=READ_AT):
    """What is left at `at` of the move to the settled value (V, signed)."""
    time, diff = check_wave(time, diff, at)
    return float(np.interp(at, time, diff)) - settled


def step(time, diff, reads=STEP_READS):
    """The move from the first point, the old operating point, at 0+ (V, signed)."""
    early, late = reads
    time, diff = check_wave(time, diff, late)
    first, second = (float(np.interp(at, time, diff)) - float(diff[0]) for at in reads)
    return first + (first - second) * early / (late - early)


def settle_time(time, diff, settled, band=SETTLED_BAND):
    """When the wave last leaves settled ± band, interpolated on the segment that crosses.

    Zero if it never leaves, and an error if it is still outside at the end.
    """
    time, diff = check_wave(time, diff, 0.0)
    outside = np.abs(diff - settled) > band
    if outside[-1]:
        raise CodeChangeError(f"the wave is still {1e3 * (diff[-1] - settled):.3f} mV off at "
                              f"{time[-1]:.4g} s")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    error = diff[last:last + 2] - settled
    edge = np.sign(error[0]) * band
    return float(time[last] + (edge - error[0]) / (error[1] - error[0])
                 * (time[last + 1] - time[last]))


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))


def worst(values):
    return float(np.max(np.abs(np.asarray(values, dtype=float))))


def figures_of(draws):
    if not draws:
        raise CodeChangeError("no draws")
    ends = []
    for draw in draws:
        end = abs(float(draw.diff[-1]) - draw.settled)
        if end > END_TOLERANCE:
            raise CodeChangeError(f"{draw.tag}: the transient ends {1e6 * end:.1f} uV from the "
                                  f"code-{TO_CODE} operating point")
        ends.append(end)
    residues = [residue(d.time, d.diff, d.settled) for d in draws]
    steps = [step(d.time, d.diff) for d in draws]
    return {
        "draws": len(draws),
        "residue_rms_mv": 1e3 * rms(residues),
        "residue_worst_mv": 1e3 * worst(residues),
        "step_rms_mv": 1e3 * rms(steps),
        "step_worst_mv": 1e3 * worst(steps),
        "settle_0p5mv_ns": 1e9 * max(settle_time(d.time, d.diff, d.settled) for d in draws),
        "offset_code8_rms_mv": 1e3 * rms([d.diff[0] for d in draws]),
        "offset_code0_rms_mv": 1e3 * rms([d.settled for d in draws]),
        "end_error_worst_uv": 1e6 * max(ends),
    }


# bench

def run(header, cells, workdir, jobs, check_step):
    start = cpu_seconds()
    vdd = offset_sim.header_value(header, "vdd")
    if vdd is None or not 0.3 < vdd < 1.5:
        raise CodeChangeError(f"the header gives vdd = {vdd!r}")
    sigma = offset_sim.sigma_fin_mv(header, os.environ)
    draws = chain_draws(sigma)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda draw: simulate(header, cells, draw, vdd, workdir), draws))
    figures = figures_of(found)

    # the first draw again at a fine step
    if check_step:
        fine = simulate(header, cells, chain_draws(sigma)[0], vdd, Path(workdir) / "fine",
                        FINE_STEP)
        change = abs(residue(fine.time, fine.diff, fine.settled)
                     - residue(found[0].time, found[0].diff, found[0].settled))
        if change > FINE_TOLERANCE:
            raise CodeChangeError(f"{fine.tag}: the residue moved {1e6 * change:.1f} uV at a "
                                  f"{FINE_STEP * 1e9:g} ns step")
        figures["fine_step_residue_change_uv"] = 1e6 * change

    figures["max_step_ns"] = 1e9 * MAX_STEP
    figures["cpu_s"] = cpu_seconds() - start
    for name, value in figures.items():
        if isinstance(value, float) and not np.isfinite(value):
            raise CodeChangeError(f"figure {name} came out as {value!r}")
    notes = [
        f"{len(found)} chains drawn as the offset bench draws them, {sigma:g} mV per fin, "
        f"cal high, CTLE code {FROM_CODE} to {TO_CODE} at t = 0 in {EDGE * 1e12:g} ps",
        "eight nominal StrongARMs load the bus, clocks held with four evaluating and four "
        "in precharge",
        f"residue at {READ_AT * 1e9:g} ns against the code-{TO_CODE} operating point, step "
        f"at 0+ against the code-{FROM_CODE} one, time step at most {MAX_STEP * 1e9:g} ns "
        f"(gear), the first draw rerun at {FINE_STEP * 1e9:g} ns",
    ]
    worst_draw = max(found, key=lambda d: abs(residue(d.time, d.diff, d.settled)))
    notes.append(f"largest residue on {worst_draw.tag}: "
                 f"{1e3 * residue(worst_draw.time, worst_draw.diff, worst_draw.settled):+.4f} mV")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--no-step-check", action="store_true",
                        help="skip the rerun of one draw at the fine time step")
    options = parser.parse_args(argv)

    workdir = Path(options.workdir or f"build/code_change/{options.corner}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        header = spice.header(options.corner)
        cells = spice.cells(CELLS)
        figures, notes = run(header, cells, workdir, max(1, options.jobs),
                             not options.no_step_check)
    except (spice.SpiceError, offset_sim.OffsetError, mismatch.MismatchError,
            CodeChangeError, KeyError, ValueError) as error:
        print(f"code_change: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"note: corner {options.corner}")
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
