#!/usr/bin/env python3
"""Ones fraction of every sampler with cal high at its trimmed code, in the chain's own noise."""

import argparse
import math
import os
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cal_prbs  # noqa: E402
from cal_prbs import CalError, Count  # noqa: E402
from channel import tx  # noqa: E402
from model import offset_trim  # noqa: E402
from characterise import mismatch, offset_sim, spice  # noqa: E402
from characterise.slice_char import SAMPLER_NAMES, cpu_seconds  # noqa: E402

PERIOD = cal_prbs.PERIOD
COUNT = offset_trim.COUNT_DECISIONS
# The sampler's 7 ps integration holds the step to 1 ps, as in the PRBS runs.
MAX_STEP = "1p"
# the recount ramps settle the last step, so the bit counts take fewer decisions
SEARCH_EVALUATIONS = 8
FRACTION_LIMIT = 0.1
NOISE_INDEX = 301
# Noise points every 10 ps carry the chain's noise to 50 GHz. A B source draws them,
# because every point of a PWL source is a breakpoint that cuts ngspice's step.
NOISE_SPACING = 10e-12
NOISE_START = cal_prbs.FIRST_EDGE
NOISE_SWEEP = (1e6, 100e9)
# the injected noise must measure within this share of the chain's own
NOISE_TOLERANCE = 0.2
# Recount ramps: a current at the sampler inputs sweeps them over +/-RAMP_SPAN, one
# evaluation per step of RAMP_STEP. The gain stage load only sizes the current, and the
# shift itself is read from the run.
RAMP_SPAN = 15e-3
RAMP_STEP = 1.5e-3
LOAD_OHMS = 312.5


# pads, noise and ramp

def quiet_pads():
    """The bench transmitter resting at zero differential, its 50 ohm on the pads' own load."""
    return [f".include {ROOT / 'channel/pad_esd.sp'}",
            tx.transmitter_levels(np.zeros(1), ui=cal_prbs.UI, delay=cal_prbs.TX_DELAY,
                                  nodes=("padp", "padn")),
            "xpad padp padn 0 pad_esd"]


def b_source_pwl(name, into, out_of, times, amps):
    """A B source pushing a piecewise-linear current into `into` and out of `out_of`."""
    times, amps = np.asarray(times, dtype=float), np.asarray(amps, dtype=float)
    if times.size < 2 or times.size != amps.size or np.any(np.diff(times) <= 0):
        raise CalError("a current waveform needs two or more points on rising times")
    if not np.all(np.isfinite(amps)):
        raise CalError("a current waveform holds a value that is not finite")
    words = [f"{t:.5e}, {a:.5e}," for t, a in zip(times, amps)]
    words[-1] = words[-1].rstrip(",") + ")"
    return cal_prbs.continued(f"B{name} {out_of} {into} I = pwl(time,", words)


def noise_spectrum(context, drawn, top, ctle, workdir, start=()):
    """Chain noise at the sampler inputs with cal high, and its density referred to tp-tn.

    Returns (frequencies, output density V/rtHz, injected density A/rtHz, total V rms).
    The clocks rest low, so every sampler loads the bus in precharge.
    """
    name = "noise"
    low, high = NOISE_SWEEP
    lines = [
        "* GAYLE chain noise with cal high",
        *cal_prbs.bench_lines(context, drawn, top, ctle,
                              [offset_trim.TRIM_MID] * len(SAMPLER_NAMES), quiet_pads(),
                              ["Inoise tn tp dc 0 ac 1", *start]),
        ".control",
        f"noise v(sp,sn) Inoise dec 20 {low:g} {high:g}",
        "setplot noise1",
        f"write {name}.raw onoise_spectrum inoise_spectrum",
        "setplot noise2",
        "let chain_noise_v = onoise_total",
        "print chain_noise_v",
        ".endc",
        ".end",
    ]
    folder = Path(workdir)
    (folder / f"{name}.raw").unlink(missing_ok=True)
    _, figures = spice.run("\n".join(lines) + "\n", folder, name=name)
    wave = spice.read_raw(folder / f"{name}.raw")
    for vector in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if vector not in wave:
            raise CalError(f"{name}.raw lacks {vector}")
    if "chain_noise_v" not in figures:
        raise CalError("the noise run printed no total")
    frequencies = np.real(wave["frequency"])
    output = np.abs(wave["onoise_spectrum"])
    injected = np.abs(wave["inoise_spectrum"])
    total = figures["chain_noise_v"]
    if not (frequencies.size > 10 and np.all(np.isfinite(output)) and np.all(np.isfinite(injected))
            and 0 < total < 0.1):
        raise CalError(f"the noise run is garbled (total {total!r} V rms)")
    return frequencies, output, injected, total


def noise_samples(rng, count, spacing, frequencies, density):
    """Seeded samples whose one-sided density follows density (per rtHz), drawn as lines.

    Unit white samples at this spacing hold a one-sided density of 2 * spacing, and the
    lines drawn between them pass sinc^2 of it, so the shape divides by both.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if count < 16 or not spacing > 0:
        raise CalError("noise needs 16 or more points and a spacing")
    if (frequencies.size < 2 or frequencies.size != density.size
            or np.any(np.diff(frequencies) <= 0)):
        raise CalError("a noise density needs two or more points on rising frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and frequencies[0] > 0):
        raise CalError("a noise density must be finite and not negative, on positive frequencies")
    bins = np.fft.rfftfreq(count, spacing)
    inside = (bins >= frequencies[0]) & (bins <= frequencies[-1])
    shape = np.zeros(bins.size)
    shape[inside] = np.interp(np.log(bins[inside]), np.log(frequencies), density)
    shape /= np.sqrt(2 * spacing) * np.sinc(bins * spacing) ** 2
    return np.fft.irfft(np.fft.rfft(rng.standard_normal(count)) * shape, count)


def noise_lines(samples, spacing, start=NOISE_START):
    """The noise current across the first CTLE's inputs, at rest until start."""
    amps = np.array(samples, dtype=float)
    amps[:int(np.ceil(start / spacing - 1e-6))] = 0.0
    return [b_source_pwl("noise", "tp", "tn", np.arange(amps.size) * spacing, amps)]


def ramp_current(evaluations):
    """Times and amps of a current that sweeps the sampler inputs evenly over the counted
    evaluations, from -RAMP_SPAN to +RAMP_SPAN.

    It holds its first value through the operating point and the settle, so every
    evaluation sees a slope of one RAMP_STEP a period.
    """
    amps = RAMP_SPAN / (2 * LOAD_OHMS)
    first = cal_prbs.FIRST_EDGE + cal_prbs.SETTLE_CYCLES * PERIOD
    times = [0.0, first - PERIOD / 2, first + (evaluations - 0.5) * PERIOD]
    return np.array(times), np.array([-amps, -amps, amps])


def ramp_evaluations():
    return int(round(2 * RAMP_SPAN / RAMP_STEP))


# readings

def periodic_rest(time, values, start, stop, period, spacing=1e-12):
    """rms of a waveform over start..stop once its mean pattern over one period is taken out.

    Kickback and clock coupling repeat every period, so what is left is the noise.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    points = int(round(period / spacing))
    cycles = int((stop - start) // period)
    if cycles < 8 or points < 4:
        raise CalError("a periodic rest needs eight or more periods of four or more points")
    if start < time[0] or start + cycles * period > time[-1] or not np.all(np.isfinite(values)):
        raise CalError("the window lies outside the finite waveform")
    grid = start + np.arange(cycles * points) * (period / points)
    folded = np.interp(grid, time, values).reshape(cycles, points)
    rest = folded - folded.mean(axis=0)
    return float(np.sqrt(np.sum(rest ** 2) / (rest.size - points)))


def residual(shifts, found):
    """A sampler's input minus its threshold (V), from its decisions along a ramp.

    shifts are the ramp's shifts of the input at each decision. A decision turns to one
    where the shift passes the threshold less the input, and counting the zeros keeps a
    chattering or undecided sampler near that crossing. Returns the residual and whether
    it is only a bound, the crossing lying beyond the ramp's end.
    """
    shifts, found = np.asarray(shifts, dtype=float), np.asarray(found, dtype=float)
    if shifts.size < 4 or shifts.size != found.size:
        raise CalError("a residual needs four or more decisions, each with its shift")
    if not (np.all(np.isfinite(shifts)) and np.all((found >= 0) & (found <= 1))):
        raise CalError("a ramp's shifts or decisions are garbled")
    order = np.argsort(shifts)
    shifts, found = shifts[order], found[order]
    if np.any(np.diff(shifts) <= 0):
        raise CalError("a ramp's shifts repeat")
    edges = np.concatenate([[1.5 * shifts[0] - 0.5 * shifts[1]], (shifts[1:] + shifts[:-1]) / 2,
                            [1.5 * shifts[-1] - 0.5 * shifts[-2]]])
    zeros = found.size - found.sum()
    crossing = float(np.interp(zeros, np.arange(edges.size), edges))
    return -crossing, zeros in (0, found.size)


def ramp_shifts(wave, vdd, evaluations, times, amps):
    """The ramp's shift of the sampler inputs at each sampler's counted evaluations.

    The sampler-input voltage at each clock edge is fitted against the ramp's current, one
    line per sampler, so the shift is the common slope times the current.
    """
    time = np.real(wave["time"])
    inputs = np.real(wave["v(sp)"] - wave["v(sn)"])
    currents, slopes = [], []
    for phase in cal_prbs.PHASES:
        edges = cal_prbs.clock_rises(wave, phase, vdd, evaluations)[1:]
        current = np.interp(edges, times, amps)
        slopes.append(np.polyfit(current, np.interp(edges, time, inputs), 1)[0])
        currents.append(current)
    ohms = float(np.median(slopes))
    if not 0.2 * LOAD_OHMS < ohms < 5 * LOAD_OHMS:
        raise CalError(f"the ramp moved the sampler inputs by {ohms:g} V/A")
    return np.array(currents) * ohms, ohms


def expected_ones(residual_v, noise_v, decisions=COUNT):
    """Ones that a count gives on average with this residual in Gaussian noise."""
    if not noise_v > 0:
        raise CalError(f"noise of {noise_v!r} V rms cannot set a count")
    return decisions * 0.5 * (1 + math.erf(residual_v / (noise_v * math.sqrt(2))))


def fractions(ones, decisions):
    ones, decisions = np.asarray(ones, dtype=float), np.asarray(decisions, dtype=float)
    if (ones.shape != decisions.shape or ones.size == 0 or np.any(decisions <= 0)
            or np.any(ones < 0) or np.any(ones > decisions)):
        raise CalError("ones and decisions do not make fractions")
    return ones / decisions


def worst_distance(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all((values >= 0) & (values <= 1)):
        raise CalError("a ones fraction lies outside 0..1")
    return float(np.max(np.abs(values - 0.5)))


# run

def run(context, seed, ctle, evaluations, workdir):
    started = cpu_seconds()
    header, cells = context
    if evaluations < SEARCH_EVALUATIONS:
        raise CalError(f"{evaluations} evaluations a count, fewer than {SEARCH_EVALUATIONS}")
    vdd = offset_sim.header_value(header, "vdd")
    if vdd is None:
        raise CalError("the header gives no vdd")
    sigma = offset_sim.sigma_fin_mv(header, os.environ)
    drawn, top, record = cal_prbs.draw_front(cells, seed, sigma)
    pads = quiet_pads()
    workdir = Path(workdir)
    start = cal_prbs.operating_point(context, drawn, top, ctle, pads, workdir)

    # noise of the drawn chain
    frequencies, _, injected, noise_v = noise_spectrum(context, drawn, top, ctle,
                                                       workdir / "noise", start)

    # bit counts of the search
    sequencers, waves = cal_prbs.trim_run(context, drawn, top, ctle, pads, evaluations,
                                          workdir / "search", vdd, "search", start,
                                          counts=offset_trim.TRIM_BITS, max_step=MAX_STEP)

    # Recount. The sequencer keeps whichever of the two codes counts nearer half ones,
    # which only the chain's noise tells apart, so we read each sampler's residual on a
    # slow ramp and give the sequencer the count that this noise gives on average.
    ramp = ramp_evaluations()
    times, amps = ramp_current(ramp)
    residuals, bounded, ohms = {}, 0, []
    for step in ("search", "neighbour"):
        codes = [sequencer.code for sequencer in sequencers]
        found, wave = cal_prbs.transient(context, drawn, top, ctle, codes, pads, ramp,
                                         workdir / f"ramp_{step}", f"ramp_{step}", vdd,
                                         [b_source_pwl("ramp", "sp", "sn", times, amps),
                                          *start], max_step=MAX_STEP)
        shifts, slope = ramp_shifts(wave, vdd, ramp, times, amps)
        ohms.append(slope)
        for name, sequencer, code, row, shift in zip(SAMPLER_NAMES, sequencers, codes, found,
                                                     shifts):
            value, bound = residual(shift, row[1:])
            residuals[name, code] = value
            bounded += bound
            sequencer.record(Count(code, expected_ones(value, noise_v), COUNT, 0))
    chosen = [sequencer.result.chosen for sequencer in sequencers]

    # 64 words at the chosen codes in the chain's own noise
    rng = np.random.default_rng([mismatch.SEEDS[seed], NOISE_INDEX])
    stop = cal_prbs.stop_time(COUNT)
    samples = noise_samples(rng, int(np.ceil(stop / NOISE_SPACING)) + 2, NOISE_SPACING,
                            frequencies, injected)
    counting = cpu_seconds()
    found, wave = cal_prbs.transient(context, drawn, top, ctle, chosen, pads, COUNT,
                                     workdir / "count", "count", vdd,
                                     noise_lines(samples, NOISE_SPACING) + start,
                                     max_step=MAX_STEP)
    counting = cpu_seconds() - counting
    counted = found[:, 1:]
    fraction = fractions(counted.sum(axis=1), np.full(len(SAMPLER_NAMES), COUNT))
    first = cal_prbs.FIRST_EDGE + cal_prbs.SETTLE_CYCLES * PERIOD
    measured = periodic_rest(np.real(wave["time"]), np.real(wave["v(sp)"] - wave["v(sn)"]),
                             first, first + COUNT * PERIOD, PERIOD)
    if abs(measured / noise_v - 1) > NOISE_TOLERANCE:
        raise CalError(f"the injected noise measured {1e3 * measured:.2f} mV rms at the sampler "
                       f"inputs against the chain's {1e3 * noise_v:.2f} mV")

    figures = {"worst_fraction_distance": worst_distance(fraction)}
    for index, name in enumerate(SAMPLER_NAMES):
        figures[f"ones_fraction_{name}"] = float(fraction[index])
    for index, name in enumerate(SAMPLER_NAMES):
        residual_v = residuals[name, chosen[index]]
        figures[f"code_{name}"] = chosen[index]
        figures[f"residual_{name}_mv"] = 1e3 * residual_v
        figures[f"expected_fraction_{name}"] = expected_ones(residual_v, noise_v, 1)
    figures.update({
        "flagged": sum(sequencer.result.flagged for sequencer in sequencers),
        "undecided": int(np.sum(counted == 0.5)),
        "residuals_bounded": bounded,
        "noise_chain_mv": 1e3 * noise_v,
        "noise_injected_mv": 1e3 * measured,
        "ramp_ohms": float(np.mean(ohms)),
        "chain_offset_mv": 1e3 * float(np.real(waves[0]["v(sp)"][0] - waves[0]["v(sn)"][0])),
        "decisions_per_sampler": COUNT,
        "transients": offset_trim.TRIM_BITS + 3,
        "devices_drawn": len(record),
        "cpu_count_s": counting,
        "cpu_s": cpu_seconds() - started,
    })
    return figures, sequencers, sigma


def report(figures, sequencers, seed, ctle, sigma, evaluations):
    lines = [
        f"note: seed {seed}, the front end of the offset trim run with cal high (termination, "
        f"both CTLEs at code {ctle}, both gain stages, bias and the eight StrongARMs with their "
        f"SR latches) drawn at {sigma:g} mV per fin ({figures['devices_drawn']} devices)",
        f"note: search bits from noiseless counts of {evaluations} decisions, recount from each "
        "sampler's residual on a ramp of the sampler inputs and the count that the chain's "
        "noise gives it on average",
        f"note: the last transient counts {COUNT} decisions of every sampler at its chosen code, "
        "with the chain's noise from its own .noise injected as a seeded current across the "
        "first CTLE's inputs",
        "note: the bench clock phases are squared-up sines through two kit inverters each, the "
        "pads rest on the bench transmitter, and the demux and ring are not simulated",
    ]
    for name, sequencer in zip(SAMPLER_NAMES, sequencers):
        steps = " ".join(f"{count.code}:{count.ones:g}/{count.evaluations}"
                         for count in sequencer.counts)
        lines.append(f"note: {name} counts {steps} -> code {sequencer.result.chosen}"
                     f"{' flagged' if sequencer.result.flagged else ''}")
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--seed", default="ash", help="named seed of characterise/mismatch.py")
    parser.add_argument("--ctle", type=int, default=offset_sim.CAL_CTLE_CODE)
    parser.add_argument("--evaluations", type=int, default=SEARCH_EVALUATIONS,
                        help="decisions of each sampler in one count of the search bits")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/cal_lane"))
    options = parser.parse_args(argv)

    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        context = spice.context() or (spice.header(options.corner, options.wire_scale),
                                      spice.cells(cal_prbs.CELLS))
        figures, sequencers, sigma = run(context, options.seed, options.ctle,
                                         options.evaluations, workdir)
    except (spice.SpiceError, offset_sim.OffsetError, mismatch.MismatchError, CalError,
            ValueError) as error:
        print(f"cal_lane: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(report(figures, sequencers, options.seed, options.ctle, sigma, options.evaluations))
    if figures["worst_fraction_distance"] > FRACTION_LIMIT:
        print(f"cal_lane: a sampler's ones fraction lies more than {FRACTION_LIMIT} from one half",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
