#!/usr/bin/env python3
"""Reach bench: the logic's own CTLE code and the margins at 1e-12 on the 18 to 28 dB channels, slice model at the corner."""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

# The fits and FFTs are small, and the machine is shared, so numpy keeps to one thread
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from characterise import sampler_char, slice_char, spice  # noqa: E402
from model import jitter as jitter_measure  # noqa: E402


def load_model_bench():
    # benches/model.py shares its name with the model package, so it is loaded by path
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the sinusoidal jitter and phase spacing are the model bench's own
model_bench = load_model_bench()

CHANNELS = {"channel18": "18db", "channel22": "22db", "channel26": "26db", "channel28": "28db"}
RESET_CODE = 8
# reset's code first, then both rails, so the walk is seen from below and from above
START_CODES = (RESET_CODE, 0, 15)
# Long reach is enabled on the boards past 18 dB, where the walk may go on to boost code
# 31, whose rail is the top start. At ff the 22 dB channel rails at 15 in the 14 dB mode.
LONG_REACH_CHANNELS = ("channel22", "channel26", "channel28")
LONG_REACH_TOP = 31
BOOSTS = slice_char.BOOST_CODES + slice_char.LONG_REACH_CODES


# The trainer needs a ring table. The loop locks on the crossings whatever the ring's
# tuning, and the tuning only sets how fast it gets there and how wide it dithers, so we
# train on the logic bench's stated table (bands 6% apart, steps of 190 and 100 ppm) rather
# than spend the ring runs on it. The model bench trains on the corner's own table.
def stated_ring():
    from tb import logic_bench

    return logic_bench.ring_table(), logic_bench.fine_table()


def channel_starts(found, channel, start_codes=START_CODES):
    from tb.training import Start

    reference = 1 / (slice_char.BITS_PER_REFERENCE * found.ui)
    long_reach = channel in LONG_REACH_CHANNELS
    starts = []
    for index, code in enumerate(start_codes):
        top = long_reach and code == start_codes[-1]
        starts.append(Start(band=None, ref_ppm=0.0, ctle=15 if top else code, reach=top,
                            tcode=LONG_REACH_TOP - 16 if top else 0, long_reach=long_reach,
                            ref_hz=reference, seed=index + 1))
    return starts


def start_boost(start):
    return 16 + start.tcode if start.reach else start.ctle


def channel_jobs(parameters, starts):
    """(parameters, start, jittered) for one channel, the first start carrying the jitter run."""
    return [(parameters, start, index == 0) for index, start in enumerate(starts)]


def train(bench, jobs, processes=2):
    """Trainings of (parameters, start, jittered) in one simulator build, results in order.

    A jittered job trains and then reads the tracking error under the model bench's
    sinusoidal jitter, and comes back as a tb.jitter.JitterExtremes with its training.
    """
    from tb import jitter as jitter_run
    from tb import sim
    from tb.training import LIMIT_US, SJ_PERIODS, unwrap

    listed = []
    for index, (parameters, start, jittered) in enumerate(jobs):
        if jittered:
            job, = jitter_run.extremes_jobs(parameters, start, (model_bench.SJ_REQUIRED_UIPP,),
                                            model_bench.SJ_HZ, SJ_PERIODS, LIMIT_US)
        else:
            job = sim.job(start.label, "tb.training:training_job", parameters=parameters,
                          start=start)
        listed.append(dict(job, name=f"{index}_{job['name']}"))
    return [unwrap(result) for result in
            bench.simulator.run_split(listed, bench.next_dir("reach"), processes)]


def merit_ratio(found, channel, training):
    """Merit at the code a training ended on over the best code's, 0 when it never got ready."""
    return slice_char.adapt_figures(found, channel, training.boost)[2] if training.ready else 0.0


def channel_figures(found, channel, jittered, trainings):
    """Figures of one channel from its jitter run and its trainings.

    The first training is the jitter run's own, from reset's code, and the budget and
    margins are taken at the code it adapted to.
    """
    suffix = CHANNELS[channel]
    main = trainings[0]
    if jittered.training is not main:
        raise ValueError(f"the first training of {channel} is not its jitter run's")
    pick, best, _ = slice_char.adapt_figures(found, channel, main.boost)
    merits = slice_char.merits(found, channel)
    figures = {
        f"ctle_code_{suffix}": main.boost,
        f"long_reach_{suffix}": int(channel in LONG_REACH_CHANNELS),
        f"third_stage_code_{suffix}": main.tcode if main.reach else -1,
        f"ctle_pick_{suffix}": pick,
        f"ctle_best_{suffix}": best,
        f"adapt_merit_ratio_{suffix}": min(merit_ratio(found, channel, item) for item in trainings),
        f"merit_{suffix}_mv_ui": 1e3 * merits[main.boost],
        f"merit_best_{suffix}_mv_ui": 1e3 * merits[best],
    }
    for item in trainings[1:]:
        figures[f"ctle_code_{suffix}_from{start_boost(item.start)}"] = item.boost
    figures.update({
        f"starts_ready_{suffix}": sum(item.ready for item in trainings),
        f"adapt_rail_{suffix}": int(main.ctle_rail),
        f"adapt_steps_{suffix}": main.ctle_steps,
        f"adapt_worst_{suffix}_us": max(item.adapt_us for item in trainings),
        f"training_worst_{suffix}_us": max(item.training_us if item.ready else item.end_us
                                           for item in trainings),
    })

    budget = slice_char.budget(found, channel, code=main.boost)
    figures.update({
        f"margin_{suffix}_mv": 1e3 * budget["vertical_margin"],
        f"linear_eye_height_{suffix}_mv": 1e3 * budget["linear_eye_height"],
        f"linear_eye_width_{suffix}_ui": budget["linear_eye_width_ui"],
        f"vertical_threshold_{suffix}_mv": 1e3 * budget["vertical_threshold"],
        f"eye_width_threshold_{suffix}_ui": budget["eye_width_threshold_ui"],
        f"eye_left_threshold_{suffix}_ui": budget["eye_left_ui"],
        f"eye_right_threshold_{suffix}_ui": budget["eye_right_ui"],
        f"noise_{suffix}_mv": 1e3 * found.noise_v[main.boost],
        f"noise_pad_{suffix}_uv": 1e6 * budget["noise_pad_v"],
    })

    # A slice that never got ready has no tracking error, so its timing margin is left out
    if main.ready:
        low, high = jittered.lows[0], jittered.highs[0]
        figures.update({
            f"tracking_error_{suffix}_low_ui": low,
            f"tracking_error_{suffix}_high_ui": high,
            f"margin_{suffix}_ui": jitter_measure.margin_ui(
                low, high, budget["eye_left_ui"], budget["eye_right_ui"],
                model_bench.PHASE_SPACING_UI),
        })
    return figures


def run(context, workdir):
    """Characterise, train on both channels from every start, and return figures and notes."""
    workdir = Path(workdir)
    found = slice_char.characterise(context, workdir / "char", ring=False, channels=tuple(CHANNELS),
                                    boosts=BOOSTS)
    seconds = dict(found.seconds)
    found.ring_hz, found.fine_ppm = stated_ring()

    # trainings and jitter runs, every channel in one simulator build
    (bench, seconds["tb_build"]) = slice_char.elapsed(slice_char.trainer, workdir)
    jobs = []
    for channel in CHANNELS:
        jobs += channel_jobs(slice_char.slice_parameters(found, channel=channel),
                             channel_starts(found, channel))
    results, seconds["training"] = slice_char.elapsed(train, bench, jobs)
    count = len(START_CODES)
    jittered = {channel: results[index * count] for index, channel in enumerate(CHANNELS)}
    by_channel = {channel: [jittered[channel].training]
                  + results[index * count + 1:(index + 1) * count]
                  for index, channel in enumerate(CHANNELS)}

    figures, notes = {}, []
    for channel in CHANNELS:
        figures.update(channel_figures(found, channel, jittered[channel], by_channel[channel]))
        if not by_channel[channel][0].ready:
            notes.append(f"{channel} never got ready from code {RESET_CODE}, so it has no "
                         f"tracking error and margin_{CHANNELS[channel]}_ui was not measured")
        for item in by_channel[channel]:
            notes.append(f"{channel} from code {start_boost(item.start)}: code {item.boost} after "
                         f"{item.ctle_steps} steps ({'rail, ' if item.ctle_rail else ''}"
                         f"{'ready' if item.ready else 'never ready'}, state {item.state}, "
                         f"fail code 0x{item.fail_code:02x}, last vote sum {item.vote_total})")
    seconds["total"] = sum(seconds.values())
    for name, value in seconds.items():
        figures[f"cpu_{name}_s"] = value

    notes.insert(0, f"the merit ratio is the worst over starts at codes "
                    f"{', '.join(str(code) for code in START_CODES)}, where a start that never "
                    f"reached ready counts 0. The times are the worst over the starts too, and the "
                    f"other figures are at the code adapted from reset's code {RESET_CODE}")
    notes.insert(1, f"the trainings run on the logic bench's stated ring table, and the margins "
                    f"are estimates from the model at 1e-12 with the chain's integrated noise at "
                    f"the adapted code, {slice_char.RJ * 1e12:.1f} ps rms of random jitter and "
                    f"{1e3 * slice_char.ASSUMED_OFFSET:g} mV of residual offset assumed, as in "
                    f"the model bench")
    notes.insert(2, f"each timing margin holds the tracking error's extremes under "
                    f"{model_bench.SJ_REQUIRED_UIPP} UIpp of sinusoidal jitter at "
                    f"{model_bench.SJ_HZ / 1e6:g} MHz, read after the training from code "
                    f"{RESET_CODE}, against the eye's edges at the 1e-12 threshold, with "
                    f"{model_bench.PHASE_SPACING_UI} UI of phase spacing error assumed")
    notes.insert(3, f"boost codes {BOOSTS[0]} to {BOOSTS[-1]} are characterised, 16 and up with "
                    f"the third CTLE stage switched in, and the codes are joint boost codes. Long "
                    f"reach is enabled on {' and '.join(LONG_REACH_CHANNELS)}, where the starts "
                    f"are codes {', '.join(str(code) for code in START_CODES[:-1])} and "
                    f"{LONG_REACH_TOP}, and the walk on the other channels stays within 0 to 15")
    return {"figures": figures, "notes": notes, "found": found, "trainings": by_channel,
            "jitter": jittered}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/reach"))
    options = parser.parse_args(argv)

    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    context = spice.context() or slice_char.local_context(options.corner, options.wire_scale)
    try:
        result = run(context, workdir)
    except (spice.SpiceError, sampler_char.CharError, RuntimeError, ValueError, KeyError) as error:
        print(f"reach: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for note in result["notes"]:
        print(f"note: {note}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
