#!/usr/bin/env python3
"""Writes doc/plots/bathtub_tt.png: the tt lane's errors over phase beside the model's bathtub."""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(ROOT))

from model import pda  # noqa: E402
from characterise import slice_char  # noqa: E402
from model.pulse import UI, peak  # noqa: E402

spec = importlib.util.spec_from_file_location("margin_scan", HERE / "margins.py")
scan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scan)

RATE = 1e-12
SWINGS = (1.0, 0.5, 0.25)
BINS = 256
# the lane and this characterisation must agree on the pulse peak to well under a step
PEAK_TOLERANCE_PS = 0.05


def preset_phase(rows):
    """Lock point and pulse peak (s) and the CTLE code that every run of the scan shares."""
    locks = np.array([row["lock_point_ps"] for row in rows])
    peaks = np.array([row["pulse_peak_ps"] for row in rows])
    if np.ptp(locks) > 0.01 or np.ptp(peaks) > 0.01:
        raise scan.ScanError("the runs were trained to different lock points")
    codes = {row["ctle_code"] for row in rows}
    if len(codes) != 1:
        raise scan.ScanError(f"the runs were trained to CTLE codes {sorted(codes)}")
    return locks[0] * 1e-12, peaks[0] * 1e-12, codes.pop()


def from_preset(phases_ui, weighted_peak, lock_point, ui=UI):
    """Bathtub phases, taken from the weighted pulse's peak, as shifts from the lane's preset."""
    return np.asarray(phases_ui, dtype=float) + (weighted_peak - lock_point) / ui


def crossing_edges(phases, values, limit):
    """Phases on either side of the lowest value where values rise through limit.

    Edges are interpolated linearly. Returns None when no value reaches limit, and a side
    that stays under it to the end of the sweep ends at its last phase.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 3:
        raise ValueError("edges need matching phases and values, three or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("phases or values hold NaN or infinity")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("phases must rise")
    best = int(np.argmin(values))
    if values[best] > limit:
        return None

    def edge(direction):
        index = best
        while 0 <= index + direction < values.size and values[index + direction] <= limit:
            index += direction
        if not 0 <= index + direction < values.size:
            return phases[index]
        inner, outer = values[index], values[index + direction]
        fraction = (limit - inner) / (outer - inner)
        return phases[index] + fraction * (phases[index + direction] - phases[index])

    return float(edge(-1)), float(edge(+1))


def rate_edges(phases, rates, rate=RATE):
    """Edges of the bathtub at rate, interpolated in log rate."""
    rates = np.asarray(rates, dtype=float)
    if np.any(rates < 0):
        raise ValueError("rates must be non-negative")
    return crossing_edges(phases, np.log10(np.maximum(rates, 1e-300)), np.log10(rate))


def opening_edges(phases, opening):
    """Edges of the noiseless eye, where the worst pattern's opening closes."""
    return crossing_edges(phases, -np.asarray(opening, dtype=float), 0.0)


def error_free_span(rows):
    """Earliest and latest full-swing shifts with no errors, reached from 0 without a gap."""
    shifts = {row["phase_shift_ui"]: row["errors"] for row in rows if row["tx_swing"] == 1.0}
    if shifts.get(0.0) != 0:
        return None
    ordered = sorted(shifts)
    centre = ordered.index(0.0)
    low = high = centre
    while low > 0 and shifts[ordered[low - 1]] == 0:
        low -= 1
    while high < len(ordered) - 1 and shifts[ordered[high + 1]] == 0:
        high += 1
    return ordered[low], ordered[high]


def model_assumptions(found, channel=slice_char.CHANNELS[0], code=None):
    """The model bench's budget terms at the code the lane trained to (the pick when None)."""
    code = found.ctle[channel] if code is None else code
    if code not in found.noise_v:
        raise scan.ScanError(f"the characterisation has no noise at CTLE code {code}")
    weights = np.asarray(found.aperture["w"], dtype=float)
    return {"ctle_code": code, "noise_v": found.noise_v[code], "offset_v": slice_char.ASSUMED_OFFSET,
            "resolution_v": found.resolution_v, "rj_s": slice_char.RJ,
            "aperture_t": np.asarray(found.aperture["t"], dtype=float), "aperture_w": weights,
            "aperture_span_s": found.aperture["span"]}


def model_bathtubs(found, lock_point, lane_peak, lane_code=None):
    """The model's bathtubs at tt, as shifts from the lane's preset, one a swing.

    The budget terms are those of the model bench, and the full-swing curve must match its
    budget. The instant-sampling bathtub at full swing is kept beside them to show what the
    aperture weighting changes.
    """
    channel = slice_char.CHANNELS[0]
    assumptions = model_assumptions(found, channel, lane_code)
    code = assumptions["ctle_code"]
    t, p = found.tables[channel][code]["pulse"]
    if abs(found.tables[channel][code]["peak_time"] - lane_peak) > PEAK_TOLERANCE_PS * 1e-12:
        raise scan.ScanError("the characterisation's pulse peak is not the lane's")
    aperture_t, aperture_w = assumptions["aperture_t"], assumptions["aperture_w"]
    terms = (assumptions["offset_v"], assumptions["resolution_v"], assumptions["noise_v"],
             assumptions["rj_s"])

    curves = {}
    for label, swing, times, weights in ([(f"swing {swing:g}", swing, aperture_t, aperture_w)
                                          for swing in SWINGS]
                                         + [("instant", 1.0, [0.0], [1.0])]):
        weighted = pda.apply_aperture(t, p, times, weights)
        weighted_peak, _ = peak(t, weighted)
        result = pda.budget(t, p, times, weights, *terms, level=pda.LEVEL * swing, rate=RATE,
                            bins=BINS)
        phases = from_preset(result["bathtub_phases"], weighted_peak, lock_point)
        noiseless = pda.pattern_eye(t, weighted, level=pda.LEVEL * swing, bins=BINS).eye
        curves[label] = {"swing": swing, "phases": phases, "rates": result["bathtub_rates"],
                         "width": result["bathtub_width_ui"],
                         "edges": rate_edges(phases, result["bathtub_rates"]),
                         "noiseless_edges": opening_edges(
                             from_preset(noiseless.phases, weighted_peak, lock_point),
                             noiseless.opening),
                         "vertical_threshold": result["vertical_threshold"],
                         "vertical_margin": result["vertical_margin"]}

    # the model bench's own budget, which the full-swing curve must repeat
    bench = slice_char.budget(found, channel, code, rate=RATE)
    full = curves["swing 1"]
    if not (np.isclose(bench["vertical_threshold"], full["vertical_threshold"], rtol=1e-9)
            and np.isclose(bench["bathtub_width_ui"], full["width"], rtol=1e-9, atol=1e-12)):
        raise scan.ScanError("the full-swing bathtub does not repeat the model bench's budget")
    return curves, assumptions


def assumption_figures(assumptions):
    """The budget terms under the names that the model bench prints them."""
    return {"ctle_code": assumptions["ctle_code"],
            "noise_mv": 1e3 * assumptions["noise_v"],
            "offset_residual_assumed_mv": 1e3 * assumptions["offset_v"],
            "resolution_uv": 1e6 * assumptions["resolution_v"],
            "random_jitter_rms_ps": 1e12 * assumptions["rj_s"],
            "aperture_ui": assumptions["aperture_span_s"] / UI}


def assumption_text(assumptions):
    figures = assumption_figures(assumptions)
    return (f"{figures['noise_mv']:.2f} mV rms noise at the samplers (CTLE code "
            f"{figures['ctle_code']}), {figures['random_jitter_rms_ps']:.1f} ps rms random jitter,\n"
            f"{figures['offset_residual_assumed_mv']:g} mV residual offset (assumed), "
            f"{figures['resolution_uv']:.0f} uV resolution, "
            f"aperture {figures['aperture_ui']:.3f} UI")


def plot(rows, curves, assumptions, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.9), dpi=90, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})

    # model bathtubs
    styles = {"swing 1": ("tab:blue", "-"), "swing 0.5": ("tab:green", "-"),
              "swing 0.25": ("tab:orange", "-"), "instant": ("tab:blue", ":")}
    names = {"swing 1": "400 mVppd, aperture weighted", "swing 0.5": "200 mVppd, aperture weighted",
             "swing 0.25": "100 mVppd, aperture weighted",
             "instant": "400 mVppd, instant sample"}
    for label, curve in curves.items():
        colour, line = styles[label]
        top.semilogy(curve["phases"], np.maximum(curve["rates"], 1e-30), color=colour,
                     linestyle=line, linewidth=1.0, label=names[label])
    top.axhline(RATE, color="red", linewidth=0.8, linestyle="--")
    top.text(0.02, RATE * 3, "1e-12", color="red", fontsize=7)
    top.set_ylim(1e-30, 1)
    top.set_ylabel("estimated error rate", fontsize=8)
    top.set_title("tt model (estimate) on the model bench's budget terms:\n"
                  + assumption_text(assumptions), fontsize=7.5)
    # the sampler's weighting, drawn around the preset's decision instant
    weights = assumptions["aperture_w"]
    weight_axis = top.twinx()
    weight_axis.fill_between(assumptions["aperture_t"] / UI, weights / weights.max(), step="mid",
                             color="grey", alpha=0.3, linewidth=0)
    weight_axis.set_ylim(0, 6)
    weight_axis.set_yticks([])
    centre = float(np.sum(assumptions["aperture_t"] * weights)) / UI
    weight_axis.text(centre, 1.1, "sampler aperture", fontsize=6.5, color="dimgrey",
                     ha="center")

    # where the noiseless model eye at full swing closes, which is where a lane without
    # noise must start to make errors
    noiseless = curves["swing 1"]["noiseless_edges"]
    if noiseless is not None:
        for axis in (top, bottom):
            for index, edge in enumerate(noiseless):
                axis.axvline(edge, color="tab:blue", linewidth=0.8, linestyle="-.",
                             label="noiseless model eye edge" if index == 0 else None)
    top.legend(fontsize=6.5, loc="lower right", framealpha=0.9)

    # transistor lane
    full = sorted((row for row in rows if row["tx_swing"] == 1.0), key=lambda r: r["phase_shift_ui"])
    shifts = [row["phase_shift_ui"] for row in full]
    bottom.plot(shifts, [row["errors"] for row in full], "o-", color="black", markersize=4,
                linewidth=0.8, label="400 mVppd")
    for row in rows:
        if row["tx_swing"] != 1.0:
            colour = styles[f"swing {row['tx_swing']:g}"][0]
            bottom.plot(row["phase_shift_ui"], row["errors"], "s", color=colour, markersize=5,
                        label=f"{400 * row['tx_swing']:.0f} mVppd at {row['phase_shift_ui']:+g} UI: "
                              f"{row['errors']} errors")
    for row in full:
        bottom.annotate(f"{row['errors']}", (row["phase_shift_ui"], row["errors"]),
                        textcoords="offset points", xytext=(4, 4), fontsize=7)
    compared = max(row["bits_compared"] for row in rows)
    bottom.set_ylim(-2, max(10, max(row["errors"] for row in rows) * 1.3))
    bottom.set_ylabel(f"errors of {compared}", fontsize=8)
    bottom.set_xlabel("sampling phase from the preset (UI, positive late)", fontsize=8)
    bottom.set_title("tt transistor lane (schematic), make margins and margin-edges, PRBS7",
                    fontsize=8)
    bottom.legend(fontsize=6.5, loc="upper center")

    bottom.set_xlim(-0.5, 0.5)
    for axis in (top, bottom):
        axis.axvline(0.0, color="grey", linewidth=0.6)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", action="append",
                        help="a scan table, given once for each (build/margins/margins.csv "
                             "when none is)")
    parser.add_argument("--workdir", default="build/margins/model",
                        help="folder for the model's own characterisation at tt")
    parser.add_argument("--plot", default=str(ROOT / "doc/plots/bathtub_tt.png"))
    options = parser.parse_args(argv)

    try:
        rows = [row for table in options.table or ["build/margins/margins.csv"]
                for row in scan.read_table(table)]
        names = [row["name"] for row in rows]
        if len(set(names)) != len(names):
            raise scan.ScanError("a point appears in more than one table")
        lock_point, lane_peak, lane_code = preset_phase(rows)
        found = slice_char.characterise(slice_char.local_context("tt"),
                                        Path(options.workdir).resolve() / "char", ring=False,
                                        channels=slice_char.CHANNELS[:1])
        curves, assumptions = model_bathtubs(found, lock_point, lane_peak, lane_code)
    except (scan.ScanError, ValueError, RuntimeError) as error:
        print(f"plot_margins: {error}", file=sys.stderr)
        return 1
    plot(rows, curves, assumptions, options.plot)

    print("note: model rates are estimates on the model bench's budget terms: "
          + assumption_text(assumptions).replace("\n", " "))
    for name, value in assumption_figures(assumptions).items():
        print(f"{name} = {value:.6g}")
    for label, curve in curves.items():
        stem = label.replace(" ", "_").replace(".", "p")
        print(f"model_{stem}_bathtub_width_ui_est = {curve['width']:.4g}")
        print(f"model_{stem}_vertical_margin_mv_est = {curve['vertical_margin'] * 1e3:.4g}")
        if curve["edges"] is not None:
            print(f"model_{stem}_early_edge_ui_est = {curve['edges'][0]:.4g}")
            print(f"model_{stem}_late_edge_ui_est = {curve['edges'][1]:.4g}")
        if curve["noiseless_edges"] is not None:
            print(f"model_{stem}_noiseless_early_edge_ui = {curve['noiseless_edges'][0]:.4g}")
            print(f"model_{stem}_noiseless_late_edge_ui = {curve['noiseless_edges'][1]:.4g}")
    span = error_free_span(rows)
    if span is not None:
        print(f"lane_error_free_early_ui = {span[0]:.4g}")
        print(f"lane_error_free_late_ui = {span[1]:.4g}")
    print(f"model_cpu_s = {sum(found.seconds.values()):.4g}")
    print(f"wrote {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
