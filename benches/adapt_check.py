#!/usr/bin/env python3
"""CTLE vote sums of the transistor lane on the 18 dB channel at a low and a high held code."""

import argparse
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from characterise import spice  # noqa: E402
from model import ber, measure, pda  # noqa: E402
from model.slice_model import POINTS_PER_UI, waveform_table  # noqa: E402

CHANNEL = "channel18"
# code 5 lies below the sign change of the 18 dB channel and code 13 above it
CODES = (5, 13)
EXPECTED_SIGN = {5: +1, 13: -1}
# Between two equal bits the edge decision must equal them. More disagreements than this
# share of those pairs means the edge stream is not aligned with the data.
QUIET_LIMIT = 0.1

VOTE_FIGURES = ["vote_sum", "vote_transitions", "vote_quiet_disagreements", "vote_quiet_pairs",
                "model_vote_sum", "model_vote_transitions"]
RUN_FIGURES = ["errors", "bits_compared", "ctle_code", "ctle_pick", "eye_height_mv",
               "eye_width_ui", "lock_point_ps", "cpu_total_s"] + VOTE_FIGURES


class CheckError(Exception):
    pass


# votes

def periodic_votes(pattern, data, edges):
    """Votes over one period of a repeated pattern, every transition counted once.

    data[k] is the decision on pattern bit k and edges[k] the edge decision between bits
    k and k+1, wrapping at the end.
    """
    count = len(pattern)
    if len(data) != count or len(edges) != count:
        raise ValueError("pattern, data and edges must have the same length")
    index = np.arange(-2, count)
    return measure.ctle_votes(np.asarray(data)[index % count],
                              np.asarray(edges)[index[:-1] % count])


def model_votes(t, p, pattern, lock_point, ui, limiter=None, aperture_t=(0.0,),
                aperture_w=(1.0,), level=pda.LEVEL):
    """Votes of the slice model's noiseless samplers on a repeated pattern.

    The waveform is the model's own (pulse superposed over the pattern, limiter and
    aperture applied), with data decisions at the lock point after each bit's launch and
    edge decisions half a UI later. Thresholds sit at zero, as after trim.
    """
    pattern = measure.as_bits(pattern, "pattern")
    weights = np.asarray(aperture_w, dtype=float)
    table = waveform_table(np.asarray(t, dtype=float), level * np.asarray(p, dtype=float),
                           pattern, limiter, 1.0, np.asarray(aperture_t, dtype=float),
                           weights / weights.sum(), ui=ui)
    period = pattern.size * POINTS_PER_UI
    grid = np.arange(period + 1, dtype=float)
    at = lambda offsets: np.interp(np.mod(offsets * POINTS_PER_UI, period), grid, table)
    bits = np.arange(pattern.size)
    data = (at(bits + lock_point / ui) > 0).astype(np.int8)
    edges = (at(bits + 0.5 + lock_point / ui) > 0).astype(np.int8)
    return periodic_votes(pattern, data, edges)


def lane_votes(wave, vdd, bits, tx_delay, stop, ui, found, training, channel):
    """Vote figures of a finished lane: its edge decisions at the demux's eout outputs and
    the model's on the same compared bits at its lock point."""
    from benches import lane

    data = lane.demux_bits(wave, vdd, tx_delay, stop, ui)
    edges = lane.demux_bits(wave, vdd, tx_delay, stop, ui, outputs="eout")
    if len(edges) != len(data):
        raise SystemExit(f"lane: {len(data)} data bits but {len(edges)} edge decisions")
    shift = ber.compare(bits, data, preamble=lane.PREAMBLE, count=lane.COMPARED).shift
    first = lane.PREAMBLE - shift
    if first < 2:
        raise SystemExit("lane: no decisions before the first compared bit")
    window = slice(first - 2, first + lane.COMPARED)
    votes = measure.ctle_votes(data[window], edges[first - 2:first + lane.COMPARED - 1])
    quiet_pairs = int(np.count_nonzero(np.diff(data[window]) == 0))
    if votes.quiet_disagreements > QUIET_LIMIT * quiet_pairs:
        raise SystemExit(f"lane: {votes.quiet_disagreements} of {quiet_pairs} edge decisions "
                         "between equal bits differ from them, so the edges are misaligned")

    code = training["ctle_code"]
    t, p = found.tables[channel][code]["pulse"]
    compared = bits[lane.PREAMBLE:lane.PREAMBLE + lane.COMPARED]
    model = model_votes(t, p, compared, training["lock_point"], ui, found.limiter,
                        found.aperture["t"], found.aperture["w"])
    return {
        "vote_sum": votes.total,
        "vote_transitions": votes.transitions,
        "vote_quiet_disagreements": votes.quiet_disagreements,
        "vote_quiet_pairs": quiet_pairs,
        "model_vote_sum": model.total,
        "model_vote_transitions": model.transitions,
    }


def sign(value):
    return int(np.sign(value))


def verdict(rows):
    """Whether the lane's sums have opposite signs, each as expected, and match the model's."""
    lane_signs = {code: sign(row["vote_sum"]) for code, row in rows.items()}
    model_signs = {code: sign(row["model_vote_sum"]) for code, row in rows.items()}
    opposite = len(set(lane_signs.values())) == len(rows) and 0 not in lane_signs.values()
    expected = all(lane_signs[code] == EXPECTED_SIGN[code] for code in rows)
    matched = all(lane_signs[code] == model_signs[code] for code in rows)
    return {"opposite": opposite and expected, "model_match": matched}


# lane runs

def lane_command(code, workdir, corner="tt", channel=CHANNEL):
    command = [sys.executable, str(ROOT / "benches/lane.py"), "--corner", corner,
               "--channel", channel, "--edge-votes", "--workdir", str(workdir)]
    return command if code is None else command + ["--ctle-code", str(code)]


def run_lane(command, log):
    with open(log, "w") as stream:
        return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT).returncode


def read_run(log, names, code=None):
    """Figures of one lane log. A missing log or figure, or another code, raises CheckError."""
    log = Path(log)
    if not log.is_file():
        raise CheckError(f"log {log} is missing")
    figures = spice.parse_figures(log.read_text())
    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError(f"{log.name} has no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise CheckError(f"{log.name}: {name} is {figures[name]}")
    if code is not None and int(figures["ctle_code"]) != code:
        raise CheckError(f"{log.name} is a run at CTLE code {int(figures['ctle_code'])}, "
                         f"not {code}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default="build/adapt_check")
    parser.add_argument("--collect-only", action="store_true",
                        help="read the logs of an earlier check")
    args = parser.parse_args(argv)

    out = Path(args.workdir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    failed = []

    # one lane a code, one after the other
    for code in CODES:
        if args.collect_only:
            continue
        wall = time.time()
        status = run_lane(lane_command(code, out / f"code_{code:02d}", args.corner),
                          out / f"code_{code:02d}.txt")
        print(f"code {code}: lane exited {status} after {(time.time() - wall) / 60:.1f} "
              "minutes of wall time")
        if status != 0:
            failed.append(f"code {code} (exit {status})")

    rows = {}
    for code in CODES:
        try:
            rows[code] = read_run(out / f"code_{code:02d}.txt", RUN_FIGURES, code)
        except CheckError as error:
            failed.append(str(error))

    for code, row in rows.items():
        print(f"code {code} (pick {int(row['ctle_pick'])}): vote sum {int(row['vote_sum']):+d} "
              f"over {int(row['vote_transitions'])} transitions, model {int(row['model_vote_sum']):+d} "
              f"over {int(row['model_vote_transitions'])}, {int(row['errors'])} errors in "
              f"{int(row['bits_compared'])} bits, {int(row['vote_quiet_disagreements'])} of "
              f"{int(row['vote_quiet_pairs'])} edges between equal bits disagree, "
              f"{row['cpu_total_s']:.0f} CPU s")
        print(f"vote_sum_code{code} = {int(row['vote_sum'])}")
        print(f"vote_transitions_code{code} = {int(row['vote_transitions'])}")
        print(f"model_vote_sum_code{code} = {int(row['model_vote_sum'])}")
    if failed:
        print("adapt_check: failed: " + "; ".join(failed))
        return 1

    found = verdict(rows)
    print(f"signs_opposite = {int(found['opposite'])}")
    print(f"signs_match_model = {int(found['model_match'])}")
    if found["opposite"] and found["model_match"]:
        print("adapt_check: met, code 5 votes up and code 13 down, as the model's do")
    else:
        print("adapt_check: missed, recorded as a result")
    return 0


if __name__ == "__main__":
    sys.exit(main())
