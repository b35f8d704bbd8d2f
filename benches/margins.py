#!/usr/bin/env python3
"""Margin scan of the transistor lane at tt over sampling phase and transmitter swing."""

import argparse
import csv
import math
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from characterise import spice  # noqa: E402

# name, phase shift in UI, transmitter swing as a fraction of 400 mVppd
POINTS = [
    ("shift_0", 0.0, 1.0),
    ("shift_m0.2", -0.2, 1.0),
    ("shift_p0.2", 0.2, 1.0),
    ("shift_m0.3", -0.3, 1.0),
    ("shift_p0.3", 0.3, 1.0),
    ("shift_m0.4", -0.4, 1.0),
    ("shift_p0.4", 0.4, 1.0),
    ("swing_0.5", 0.0, 0.5),
    ("swing_0.25", 0.0, 0.25),
]
# beyond the scan's widest shifts, where the noiseless model eye closes
EDGES = [
    ("shift_m0.45", -0.45, 1.0),
    ("shift_p0.45", 0.45, 1.0),
]
SETS = {"scan": (POINTS, "margins.csv"), "edges": (EDGES, "margins_edges.csv")}

FIGURES = ["errors", "bits_compared", "eye_height_mv", "eye_width_ui",
           "sampling_phase_error_first_ui", "sampling_phase_error_last_ui", "lock_point_ps",
           "pulse_peak_ps", "ctle_code", "cpu_total_s"]
COLUMNS = ["name", "phase_shift_ui", "tx_swing"] + FIGURES


class ScanError(Exception):
    pass


def command(shift, swing, workdir, corner="tt"):
    return [sys.executable, str(ROOT / "benches/lane.py"), "--corner", corner,
            "--phase-shift-ui", f"{shift:g}", "--tx-swing", f"{swing:g}", "--workdir", str(workdir)]


def run_point(point, out):
    name, shift, swing = point
    log = out / f"{name}.txt"
    with open(log, "w") as stream:
        finished = subprocess.run(command(shift, swing, out / name), stdout=stream,
                                  stderr=subprocess.STDOUT, cwd=ROOT)
    return finished.returncode


def read_point(point, log):
    """One row of the table from a lane log. A missing log or figure raises ScanError."""
    name, shift, swing = point
    if not Path(log).is_file():
        raise ScanError(f"{name}: log {log} is missing")
    figures = spice.parse_figures(Path(log).read_text())
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        raise ScanError(f"{name}: log has no {', '.join(missing)}")
    for figure in FIGURES:
        if not math.isfinite(figures[figure]):
            raise ScanError(f"{name}: {figure} is {figures[figure]}")
    if abs(figures.get("phase_shift_ui", math.nan) - shift) > 1e-9:
        raise ScanError(f"{name}: log is of another phase shift")
    if abs(figures.get("tx_swing_mvppd", math.nan) - 400 * swing) > 1e-6:
        raise ScanError(f"{name}: log is of another swing")
    row = {"name": name, "phase_shift_ui": shift, "tx_swing": swing}
    row.update({figure: figures[figure] for figure in FIGURES})
    row["errors"] = int(row["errors"])
    row["bits_compared"] = int(row["bits_compared"])
    row["ctle_code"] = int(row["ctle_code"])
    return row


def write_table(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def read_table(path):
    """Rows of a scan table, numbers converted. A garbled table raises ScanError."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"scan table {path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            raise ScanError(f"{path}: columns {reader.fieldnames} are not {COLUMNS}")
        rows = []
        for line in reader:
            try:
                row = {"name": line["name"]}
                row.update({key: float(line[key]) for key in COLUMNS[1:]})
            except (TypeError, ValueError) as error:
                raise ScanError(f"{path}: {error}") from error
            row["errors"] = int(row["errors"])
            row["bits_compared"] = int(row["bits_compared"])
            row["ctle_code"] = int(row["ctle_code"])
            rows.append(row)
    if not rows:
        raise ScanError(f"{path} has no rows")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default="build/margins")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--points", choices=sorted(SETS), default="scan")
    parser.add_argument("--collect-only", action="store_true",
                        help="build the table from the logs of an earlier scan")
    args = parser.parse_args()
    points, table = SETS[args.points]

    out = Path(args.workdir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    failed = []

    # lane runs, at most jobs at once
    if not args.collect_only:
        wall = time.time()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            codes = list(pool.map(lambda point: run_point(point, out), points))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        for point, code in zip(points, codes):
            if code != 0:
                failed.append(f"{point[0]} (exit {code})")
        print(f"scan_cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
        print(f"scan_wall_minutes = {(time.time() - wall) / 60:.1f}")

    # table of every point that ran
    rows = []
    for point in points:
        try:
            rows.append(read_point(point, out / f"{point[0]}.txt"))
        except ScanError as error:
            if not any(entry.startswith(point[0] + " ") for entry in failed):
                failed.append(str(error))
    write_table(rows, out / table)
    for row in rows:
        print(f"{row['name']}: {row['errors']} errors of {row['bits_compared']}, "
              f"{row['eye_height_mv']:.0f} mV, {row['eye_width_ui']:.3f} UI, phase error "
              f"{row['sampling_phase_error_first_ui']:+.3f} to "
              f"{row['sampling_phase_error_last_ui']:+.3f} UI, {row['cpu_total_s'] / 60:.1f} CPU min")

    if failed:
        print("margins: failed: " + "; ".join(failed))
        return 1
    print(f"margins: {len(rows)} runs, none failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
