#!/usr/bin/env python3
"""Writes doc/plots/training_tt.png: the model bench's slowest training at tt, from reset to ready."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(ROOT))

# sequencer states in the order training passes them, the CTLE walk between the two gears
STATE_ORDER = (0, 1, 2, 3, 4, 8, 5, 6, 7)
STATE_NAMES = ("settle", "trim", "band", "frequency", "acquisition", "adaptation", "tracking",
               "ready", "failed")
FIELDS = ("time_us", "state", "coarse", "fine", "boost", "frequency_error_ppm", "phase_error_ui")


def load_trace(path):
    """Trace arrays of one training, as benches/model.py writes them."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"training trace {path} is missing")
    with np.load(path) as data:
        missing = [name for name in FIELDS if name not in data]
        if missing:
            raise ValueError(f"{path} lacks {', '.join(missing)}")
        trace = {name: np.asarray(data[name], dtype=float) for name in FIELDS}
        label = str(data["label"]) if "label" in data else path.stem
    sizes = {values.size for values in trace.values()}
    if len(sizes) != 1 or sizes.pop() < 2:
        raise ValueError(f"{path} holds traces of unequal or too short length")
    if np.any(np.diff(trace["time_us"]) <= 0):
        raise ValueError(f"{path} has a time axis that does not rise")
    unknown = set(trace["state"].astype(int).tolist()) - set(STATE_ORDER)
    if unknown:
        raise ValueError(f"{path} holds states {sorted(unknown)} that the sequencer does not have")
    return trace, label


def plot(trace, label, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = trace["time_us"]
    figure, axes = plt.subplots(5, 1, figsize=(6.0, 7.6), dpi=90, sharex=True)

    position = {state: index for index, state in enumerate(STATE_ORDER)}
    axes[0].step(time, [position[int(state)] for state in trace["state"]], where="post",
                 color="black", linewidth=0.9)
    axes[0].set_yticks(range(len(STATE_NAMES)))
    axes[0].set_yticklabels(STATE_NAMES, fontsize=7)
    axes[0].set_ylim(-0.5, len(STATE_NAMES) - 0.5)
    axes[0].set_title(f"training at tt from {label}", fontsize=9)

    # the band search sweeps tens of percent, and the loop settles within a few hundred ppm
    axes[1].plot(time, trace["frequency_error_ppm"], color="tab:blue", linewidth=0.8)
    axes[1].set_yscale("symlog", linthresh=1000)
    axes[1].set_ylabel("frequency\nerror (ppm)", fontsize=8)

    axes[2].step(time, trace["coarse"], where="post", color="tab:green", linewidth=0.9)
    axes[2].set_ylabel("coarse code", fontsize=8, color="tab:green")
    fine = axes[2].twinx()
    fine.step(time, trace["fine"], where="post", color="tab:orange", linewidth=0.9)
    fine.set_ylabel("fine code", fontsize=8, color="tab:orange")
    fine.set_ylim(-1, 32)

    axes[3].step(time, trace["boost"], where="post", color="tab:purple", linewidth=0.9)
    axes[3].set_ylabel("CTLE boost\ncode", fontsize=8)
    axes[3].set_ylim(-0.5, max(15.5, float(np.max(trace["boost"])) + 0.5))

    # only once the phase loop runs does the phase mean anything
    locking = trace["state"] >= 4
    axes[4].plot(time[locking], trace["phase_error_ui"][locking], ".", color="tab:red",
                 markersize=1.0)
    axes[4].set_ylabel("phase error\n(UI)", fontsize=8)
    axes[4].set_ylim(-0.5, 0.5)
    axes[4].set_xlabel("time from reset release (us)", fontsize=8)

    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    fine.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trace", help="a worst_training.npz of an earlier model bench run at tt")
    parser.add_argument("--workdir", default="build/plots/model_tt")
    parser.add_argument("--output", default=str(ROOT / "doc/plots/training_tt.png"))
    options = parser.parse_args(argv)

    if options.trace:
        path = Path(options.trace)
    else:
        # the whole model bench at tt, which leaves the trace in its folder
        import importlib.util
        spec = importlib.util.spec_from_file_location("model_bench", HERE / "model.py")
        bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(bench)
        if bench.main(["--corner", "tt", "--workdir", options.workdir]) != 0:
            return 1
        path = Path(options.workdir) / "worst_training.npz"
    trace, label = load_trace(path)
    plot(trace, label, options.output)
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
