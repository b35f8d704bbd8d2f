#!/usr/bin/env python3
"""Model bench: blocks characterised at the corner, the budget at 1e-12, and the logic trained around the slice model."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

# The fits and FFTs are small, and the machine is shared, so numpy keeps to one thread
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

# This file shares its name with the model package, so its own folder leaves the path.
ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(ROOT))

from characterise import sampler_char, slice_char, spice  # noqa: E402
from model import jitter as jitter_measure  # noqa: E402
from model.pulse import UI  # noqa: E402
from model.slice_model import RING_HZ  # noqa: E402

SJ_HZ = 20e6
SJ_REQUIRED_UIPP = 0.2
AMPLITUDES_UIPP = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8)
# stated phase spacing error, 0.03 UI either way
PHASE_SPACING_UI = 0.06
# worst spacing error between adjacent phases of make ring-mismatch at tt, ss and ff
RING_MISMATCH_SPACING_UI = 0.0215
GEARS = {"acquisition": 4, "tracking": 5, "ready": 6}
# words before a gear change whose frequency error is averaged
GEAR_WORDS = 32
REF_PPMS = (300, -300)
RAIL_CODES = (100, 920)
# CTLE codes written at release of the two extra starts on the corner's own table, so that
# the walk crosses the most codes, with the slower reference
WALK_CODES = (0, 15)
WALK_PPM = -300


# training through the logic

def home_band(ring_hz, target_hz=RING_HZ):
    """The band whose middle coarse code lies nearest target_hz on the table."""
    ring_hz = np.asarray(ring_hz, dtype=float)
    middles = ring_hz[:, ring_hz.shape[1] // 2]
    if not np.all(middles > 0):
        raise ValueError("a band of the ring table is stopped at its middle code")
    return int(np.argmin(np.abs(np.log(middles / target_hz))))


def starts(ctle, ring_hz, target_hz=RING_HZ):
    """Training starts, each with the reference 300 ppm slow and 300 ppm fast.

    Every band with 4 GHz at its middle coarse code, then the corner's own table, then
    tables placed around the band that holds 4 GHz on it: 4 GHz between that band and
    its neighbour on the side of 4 GHz, and at coarse codes 100 and 920 of that band.
    Each start writes the chosen CTLE code at release.
    """
    from tb.training import Start, band_starts

    ring_hz = np.asarray(ring_hz, dtype=float)
    band = home_band(ring_hz, target_hz)
    # the lower band number is the faster one
    slow = ring_hz[band, ring_hz.shape[1] // 2] < target_hz
    lower = min(max(band - 1 if slow else band, 0), ring_hz.shape[0] - 2)
    placements = [dict(band=None), dict(band=lower, between=True)]
    placements += [dict(band=band, coarse=code) for code in RAIL_CODES]

    chosen = band_starts(REF_PPMS)
    seed = len(chosen) + 1
    for placement in placements:
        for ppm in REF_PPMS:
            chosen.append(Start(ref_ppm=ppm, seed=seed, **placement))
            seed += 1
    return [dataclasses.replace(start, ctle=ctle) for start in chosen]


def walk_starts(first_seed):
    """Starts on the corner's own table that write codes 0 and 15 at release."""
    from tb.training import Start

    return [Start(ref_ppm=WALK_PPM, seed=first_seed + index, ctle=code)
            for index, code in enumerate(WALK_CODES)]


def worst_ratio(found, channel, trainings):
    """The lowest merit ratio over the trainings' adapted codes, and the training that gives it."""
    if not trainings:
        raise ValueError("no trainings to judge")
    ratios = [slice_char.adapt_figures(found, channel, item.ctle)[2] for item in trainings]
    worst = int(np.argmin(ratios))
    return ratios[worst], worst


def gear_changes(trace, words=GEAR_WORDS):
    """Time and ring codes at the first word of each gear, None if never reached.

    The frequency error is the mean over the words before the change, because the
    bang-bang proportional step moves each word's frequency by hundreds of ppm.
    """
    state = np.asarray(trace["state"])
    changes = {}
    for name, code in GEARS.items():
        entered = np.flatnonzero((state == code) & (np.r_[-1, state[:-1]] != code))
        if entered.size == 0:
            changes[name] = None
            continue
        index = int(entered[0])
        changes[name] = {key: float(trace[key][index]) for key in ("time_us", "band", "coarse", "fine")}
        before = np.asarray(trace["frequency_error_ppm"][max(index - words, 0):index], dtype=float)
        changes[name]["frequency_error_ppm"] = float(before.mean()) if before.size else float("nan")
    return changes


def worst_gear_changes(trainings):
    """For each gear, the start with the largest frequency error on entering it."""
    worst = {}
    for name in GEARS:
        rows = [changes[name] for changes in (gear_changes(item.trace) for item in trainings)
                if changes[name] is not None]
        worst[name] = max(rows, key=lambda row: abs(row["frequency_error_ppm"])) if rows else None
    return worst


def training_time(trainings, limit_us=None):
    """Worst time to ready (us).

    A start that never got ready counts as the simulation's limit, because its time to
    ready is at least that long, whenever its run stopped (a failed sequencer stops early).
    """
    from tb.training import LIMIT_US

    limit_us = LIMIT_US if limit_us is None else limit_us
    if not trainings:
        raise ValueError("no trainings to judge")
    times = [item.training_us if item.ready and item.training_us is not None
             else max(limit_us, item.end_us) for item in trainings]
    worst = int(np.argmax(times))
    return float(times[worst]), worst


# the whole bench

def group_of(start):
    """The kind of placement of a start, for the per-group figures."""
    if start.band is None:
        return "table"
    if start.between:
        return "between"
    if start.coarse in RAIL_CODES:
        return f"code{start.coarse}"
    return "bands"


def measure_jitter(bench, parameters, start, amplitudes, budget):
    """Tracking error's extremes at each amplitude and the tolerance against the eye's edges."""
    from tb import jitter as jitter_run
    from tb.training import LIMIT_US, SJ_PERIODS

    measured = jitter_run.measure(bench, parameters, start, amplitudes, SJ_HZ, SJ_PERIODS,
                                  LIMIT_US)
    if not measured.training.ready:
        return measured, None
    # the logic adapts its CTLE code, so the eye is the one of the code it ended on
    edges = budget(measured.training.ctle)
    tolerance = jitter_measure.tolerance(measured.amplitudes_uipp, measured.lows, measured.highs,
                                         measured.dither, edges["eye_left_ui"],
                                         edges["eye_right_ui"], PHASE_SPACING_UI)
    return measured, tolerance


def run(context, workdir):
    """Characterise, budget, train and measure jitter; return every figure and the pieces."""
    workdir = Path(workdir)
    found = slice_char.characterise(context, workdir / "char")
    seconds = dict(found.seconds)
    parameters = slice_char.slice_parameters(found)
    channel, stretch_channel = slice_char.CHANNELS
    pick, stretch_pick = found.ctle[channel], found.ctle[stretch_channel]
    budgets = {}

    def budget_of(name):
        def at(code):
            if (name, code) not in budgets:
                budgets[name, code] = slice_char.budget(found, name, code)
            return budgets[name, code]
        return at

    # trainings, every start but the last two writing the pick at release
    (bench, seconds["tb_build"]) = slice_char.elapsed(slice_char.trainer, workdir)
    chosen = starts(pick, found.ring_hz)
    chosen += walk_starts(max(start.seed for start in chosen) + 1)
    trainings, seconds["training"] = slice_char.elapsed(bench.train, parameters, chosen, processes=2)
    training_us, worst = training_time(trainings)
    walks = trainings[-len(WALK_CODES):]

    # The table start at +300 ppm gives the slice's code, and the budget is taken there
    table = next(item for item in trainings[:-len(WALK_CODES)]
                 if group_of(item.start) == "table" and item.start.ref_ppm > 0)
    ctle = table.ctle
    main = budget_of(channel)(ctle)
    ratio, ratio_worst = worst_ratio(found, channel, trainings)
    _, best, pick_ratio = slice_char.adapt_figures(found, channel, pick)
    ready = [index for index in np.argsort([-(item.training_us or 0.0) for item in trainings])
             if trainings[index].ready]

    # A logic that never locks tolerates no jitter, and then the figures that the jitter
    # runs measure are left out rather than made up
    jitter = stretch_jitter = None
    if ready:
        start = trainings[ready[0]].start
        (jitter, found_tolerance), seconds["jitter"] = slice_char.elapsed(
            measure_jitter, bench, parameters, start, AMPLITUDES_UIPP, budget_of(channel))
        if found_tolerance is None:
            raise RuntimeError(f"the jitter run's training from {start.label} never reached ready")
        tolerance, bound = found_tolerance
        required = AMPLITUDES_UIPP.index(SJ_REQUIRED_UIPP)

        # The 18 dB channel locks to its own crossings, so its lock point against its own
        # eye comes from a run on its own pulses
        stretch_parameters = slice_char.slice_parameters(found, channel=stretch_channel)
        stretch_start = dataclasses.replace(start, ctle=stretch_pick)
        (stretch_jitter, _), seconds["jitter_18db"] = slice_char.elapsed(
            measure_jitter, bench, stretch_parameters, stretch_start, (SJ_REQUIRED_UIPP,),
            budget_of(stretch_channel))
    else:
        tolerance, bound = 0.0, False
    gears = worst_gear_changes(trainings)

    # The 18 dB budget is taken at the code that its own training adapted to, and at the
    # pick when that training never got ready
    stretch_adapted = stretch_jitter is not None and stretch_jitter.training.ready
    stretch = budget_of(stretch_channel)(stretch_jitter.training.ctle if stretch_adapted
                                         else stretch_pick)

    figures = {
        "training_us": training_us,
        "trainings": len(trainings),
        "trainings_not_ready": sum(not item.ready for item in trainings),
        "training_worst_band": -1 if trainings[worst].start.band is None else trainings[worst].start.band,
        "training_worst_placed_code": (-1 if trainings[worst].start.band is None
                                       else trainings[worst].start.coarse),
        "training_worst_between": int(trainings[worst].start.between),
        "training_worst_ref_ppm": trainings[worst].start.ref_ppm,
        "training_ctle_code": trainings[worst].ctle,
        "training_adapt_us": max(item.adapt_us for item in trainings),
        "trainings_not_adapted": sum(not item.adapted for item in trainings),
    }
    for group in ("bands", "table", "between", *(f"code{code}" for code in RAIL_CODES)):
        members = [item for item in trainings[:-len(WALK_CODES)] if group_of(item.start) == group]
        figures[f"training_{group}_us"] = training_time(members)[0]
    for item in walks:
        figures[f"training_from{item.start.ctle}_us"] = training_time([item])[0]
        figures[f"ctle_code_from{item.start.ctle}"] = item.ctle
        figures[f"ctle_steps_from{item.start.ctle}"] = item.ctle_steps
        figures[f"ctle_rail_from{item.start.ctle}"] = int(item.ctle_rail)
    figures.update({
        "ctle_code": ctle,
        "ctle_pick": pick,
        "ctle_best_code": best,
        "adapt_merit_ratio": ratio,
        "adapt_merit_ratio_code": trainings[ratio_worst].ctle,
        "pick_merit_ratio": pick_ratio,
        "ctle_code_lowest": min(item.ctle for item in trainings),
        "ctle_code_highest": max(item.ctle for item in trainings),
        "ctle_rail": int(table.ctle_rail),
    })
    figures.update({
        "jtol_uipp": tolerance,
        "jtol_lower_bound": int(bound),
        "jitter_run": int(jitter is not None),
        "margin_18db_mv": 1e3 * stretch["vertical_margin"],
        "linear_eye_height_mv": 1e3 * main["linear_eye_height"],
        "linear_eye_width_ui": main["linear_eye_width_ui"],
        "noise_mv": 1e3 * found.noise_v[ctle],
        "noise_pad_uv": 1e6 * main["noise_pad_v"],
        "offset_residual_assumed_mv": 1e3 * slice_char.ASSUMED_OFFSET,
        "resolution_uv": 1e6 * found.resolution_v,
        "vertical_threshold_mv": 1e3 * main["vertical_threshold"],
        "vertical_margin_mv": 1e3 * main["vertical_margin"],
        "eye_width_threshold_ui": main["eye_width_threshold_ui"],
        "eye_left_threshold_ui": main["eye_left_ui"],
        "eye_right_threshold_ui": main["eye_right_ui"],
        "width_at_threshold_before_rj_ui": main["width_at_threshold_ui"],
        "random_jitter_ui": main["random_jitter_ui"],
        "bathtub_width_ui_est": main["bathtub_width_ui"],
        "pda_height_mv": 1e3 * main["pda_height"],
        "ctle_code_18db": stretch["ctle_code"],
        "ctle_pick_18db": stretch_pick,
        "linear_eye_height_18db_mv": 1e3 * stretch["linear_eye_height"],
        "vertical_threshold_18db_mv": 1e3 * stretch["vertical_threshold"],
        "eye_width_threshold_18db_ui": stretch["eye_width_threshold_ui"],
        "eye_left_threshold_18db_ui": stretch["eye_left_ui"],
        "eye_right_threshold_18db_ui": stretch["eye_right_ui"],
        "aperture_ui": found.aperture["span"] / UI,
        "aperture_coverage": found.aperture["coverage"],
        "decision_delay_ps": 1e12 * found.aperture["decision_delay"],
        "sampler_tint_ps": 1e12 * found.regeneration["tint"],
        "sampler_tau_reg_ps": 1e12 * found.regeneration["tau_reg"],
        "sampler_gint": found.regeneration["gint"],
        "sampler_offset_mv": 1e3 * found.offset_v,
        "trim_lsb_mv": 1e3 * found.trim_lsb_v,
        "decision_reversals": found.reversals,
        "cal_leak": found.cal_leak,
        "chain_output_cm_v": found.sampler_cm,
    })
    if ctle != pick:
        at_pick = budget_of(channel)(pick)
        figures.update({
            "pick_linear_eye_height_mv": 1e3 * at_pick["linear_eye_height"],
            "pick_noise_pad_uv": 1e6 * at_pick["noise_pad_v"],
            "pick_vertical_threshold_mv": 1e3 * at_pick["vertical_threshold"],
            "pick_vertical_margin_mv": 1e3 * at_pick["vertical_margin"],
            "pick_eye_width_threshold_ui": at_pick["eye_width_threshold_ui"],
        })
    for code, value in slice_char.merits(found, channel).items():
        figures[f"merit_code{code:02d}_mv_ui"] = 1e3 * value
    for code in sorted(found.noise_v):
        figures[f"noise_pad_code{code:02d}_uv"] = 1e6 * found.noise_at_pads(code)
    if jitter is not None:
        figures["jtol_ctle_code"] = jitter.training.ctle
        low, high = jitter.lows[required], jitter.highs[required]
        figures["dither_uipp"] = jitter.dither_uipp
        figures["dither_low_ui"], figures["dither_high_ui"] = jitter.dither
        figures["tracking_error_uipp"] = high - low
        figures["tracking_error_low_ui"] = low
        figures["tracking_error_high_ui"] = high
        figures["sj_errors"] = jitter.errors[required]
    if stretch_jitter is not None and stretch_jitter.training.ready:
        stretch_low, stretch_high = stretch_jitter.lows[0], stretch_jitter.highs[0]
        figures["tracking_error_18db_low_ui"] = stretch_low
        figures["tracking_error_18db_high_ui"] = stretch_high
        # twice the narrower side, which is the width less the tracking error and the
        # spacing when the lock sits at the eye's centre
        figures["margin_18db_ui"] = 2 * jitter_measure.timing_margin(
            stretch_low, stretch_high, stretch["eye_left_ui"], stretch["eye_right_ui"],
            PHASE_SPACING_UI)
    for name, change in gears.items():
        if change is None:
            figures[f"{name}_reached"] = 0
            continue
        figures[f"{name}_entry_freq_error_ppm"] = change["frequency_error_ppm"]
        figures[f"{name}_entry_coarse"] = change["coarse"]
        figures[f"{name}_entry_fine"] = change["fine"]
    seconds["total"] = sum(seconds.values())
    for name, value in seconds.items():
        figures[f"cpu_{name}_s"] = value

    notes = [
        f"error rates and the figures at 1e-12 are estimates from the model, assuming the lane's "
        f"PRBS7 pattern, Gaussian noise of {1e3 * found.noise_v[ctle]:.2f} mV rms at the samplers "
        f"from the chain's integrated noise, {slice_char.RJ * 1e12:.1f} ps rms of random jitter "
        f"and a residual offset after trim of {1e3 * slice_char.ASSUMED_OFFSET:g} mV, the "
        f"specification's limit, assumed (offset_residual_assumed_mv) rather than measured here",
        f"jtol and the 18 dB timing margin hold the tracking error's lowest and highest "
        f"excursion, dither included, against the eye's left and right edges at the 1e-12 "
        f"threshold, both counted from the pulse's peak, with {PHASE_SPACING_UI} UI of phase "
        f"spacing error assumed ({PHASE_SPACING_UI / 2:g} UI either way), where make "
        f"ring-mismatch measured a worst spacing error of {RING_MISMATCH_SPACING_UI} UI between "
        f"adjacent phases over tt, ss and ff",
        f"ctle_code is the code that the logic adapted to from the table start at +300 ppm, "
        f"which wrote the pick (ctle_pick) at release, and the budget figures are at that code "
        f"(those at the pick are printed as pick_* when it differs); adapt_merit_ratio is the "
        f"lowest, over all {len(trainings)} starts' adapted codes, of the 14 dB pattern-eye merit "
        f"at the adapted code over that of the best code (ctle_best_code), noiseless model",
        f"the last {len(WALK_CODES)} starts train on the corner's own table at {WALK_PPM:+d} ppm "
        f"with codes {' and '.join(str(code) for code in WALK_CODES)} written at release; the "
        f"18 dB budget is at the code that its own training adapted to (ctle_code_18db) from "
        f"its pick (ctle_pick_18db)",
        f"worst training start: {trainings[worst].start.label} "
        f"({'ready' if trainings[worst].ready else 'never ready'}, band {trainings[worst].band}, "
        f"coarse code {trainings[worst].coarse} at the end)",
    ]
    for group in ("table", "between", *(f"code{code}" for code in RAIL_CODES)):
        for item in (item for item in trainings if group_of(item.start) == group):
            notes.append(f"start {item.start.label} ended in band {item.band} at coarse code "
                         f"{item.coarse} and CTLE code {item.ctle} from {item.start.ctle} after "
                         f"{item.end_us:.1f} us ({'ready' if item.ready else 'never ready'})")
    if jitter is None:
        notes.append("no training reached ready, so jtol_uipp is 0 and the jitter runs, their "
                     "tracking error and the 18 dB timing margin were not measured")
    elif not stretch_jitter.training.ready:
        notes.append("the training on the 18 dB channel never reached ready, so its tracking "
                     "error and margin_18db_ui were not measured, and its budget is at the pick")
    return {"figures": figures, "notes": notes, "found": found, "parameters": parameters,
            "trainings": trainings, "worst": worst, "jitter": jitter, "budget": (main, stretch)}


def write_results(result, workdir):
    """The worst start's training trace and the 14 dB bathtub, for the plots."""
    training = result["trainings"][result["worst"]]
    np.savez(Path(workdir) / "worst_training.npz", label=training.start.label,
             training_us=training.training_us,
             **{name: np.asarray(values) for name, values in training.trace.items()})
    main = result["budget"][0]
    np.savez(Path(workdir) / "bathtub.npz", phase_ui=main["bathtub_phases"],
             rate_est=main["bathtub_rates"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    options = parser.parse_args(argv)

    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    context = spice.context() or slice_char.local_context(options.corner, options.wire_scale)
    try:
        result = run(context, workdir)
    except (spice.SpiceError, sampler_char.CharError, RuntimeError, ValueError, KeyError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    write_results(result, workdir)
    for note in result["notes"]:
        print(f"note: {note}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
