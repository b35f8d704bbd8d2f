#!/usr/bin/env python3
"""Transistor lane on the 18 dB channel at the code that training leaves, eye on its own pulse."""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import adapt_check  # noqa: E402

FIGURES = ["errors", "bits_compared", "bits_simulated", "eye_height_mv", "eye_width_ui",
           "ctle_code", "energy_pj_per_bit", "pulse_peak_ps", "lock_point_ps",
           "sampling_phase_error_first_ui", "sampling_phase_error_last_ui", "cpu_total_s",
           "vote_sum", "vote_transitions", "model_vote_sum"]
# the lane prints the peak-distortion pick beside an adapted or held code
PICK = "ctle_pick"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default="build/lane18")
    parser.add_argument("--collect-only", action="store_true",
                        help="read the log of an earlier run")
    args = parser.parse_args(argv)

    out = Path(args.workdir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    log = out / "lane.txt"
    if not args.collect_only:
        wall = time.time()
        status = adapt_check.run_lane(adapt_check.lane_command(None, out / "run", args.corner),
                                      log)
        print(f"lane exited {status} after {(time.time() - wall) / 60:.1f} minutes of wall time")
        if status != 0:
            print(log.read_text()[-2000:])
            print(f"lane18: failed, the lane exited {status}")
            return 1
    try:
        figures = adapt_check.read_run(log, FIGURES)
    except adapt_check.CheckError as error:
        print(f"lane18: failed: {error}")
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    if PICK in figures:
        print(f"{PICK} = {int(figures[PICK])}")
    else:
        print("note: the lane printed no pick, so its code is the peak-distortion pick itself")
    if figures["errors"] != 0:
        print(f"lane18: missed, {int(figures['errors'])} errors in "
              f"{int(figures['bits_compared'])} bits")
        return 1
    print(f"lane18: met, no error in {int(figures['bits_compared'])} bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
