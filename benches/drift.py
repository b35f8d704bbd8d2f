#!/usr/bin/env python3
"""Drift bench: the ring at held codes over temperature and supply on transistors, and PRBS through the trained logic while the die moves."""

import argparse
import os
import re
import sys
from pathlib import Path

# The fits and FFTs are small, and the machine is shared, so numpy keeps to one thread
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from characterise import ring_char, sampler_char, slice_char, spice  # noqa: E402
from model.slice_model import RING_HZ  # noqa: E402

TEMPERATURES = (0.0, 25.0, 50.0, 75.0, 100.0)
SUPPLIES = (0.665, 0.735)
ENDS = (0.0, 100.0)
# path after ready, in us: the supply to the end that slows the drift, across to the end
# that speeds it, the temperature ramp to the far end there, and the supply back across
SUPPLY_SWING_US = 20.0
TEMPERATURE_RAMP_US = 200.0
PATH_STEP_US = 5.0


def at_condition(header, temp, vdd):
    """The corner's header at another temperature and supply."""
    for pattern in (r"^\.temp\s+\S+\s*$", r"^\.param\s+vdd\s*=\s*\S+\s*$"):
        if len(re.findall(pattern, header, flags=re.MULTILINE)) != 1:
            raise spice.SpiceError(f"the header has no single line matching {pattern}")
    header = re.sub(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", header, flags=re.MULTILINE)
    return re.sub(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", header,
                  flags=re.MULTILINE)


def corner_condition(header):
    """The corner's own temperature and supply, read from its header."""
    temp = re.search(r"^\.temp\s+(\S+)\s*$", header, flags=re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, flags=re.MULTILINE)
    if temp is None or vdd is None:
        raise spice.SpiceError("the header names no temperature or no supply")
    return float(temp.group(1)), float(vdd.group(1))


def held_codes(ring_hz, target_hz=RING_HZ):
    """Band and coarse code nearest target_hz on the corner's table, as training finds them."""
    ring_hz = np.asarray(ring_hz, dtype=float)
    middles = ring_hz[:, ring_hz.shape[1] // 2]
    band = int(np.argmin(np.abs(np.log(middles / target_hz))))
    code = int(np.argmin(np.abs(np.log(ring_hz[band] / target_hz))))
    return band, code


def ring_at_conditions(context, workdir, band, code, expected_hz, conditions):
    """Ring frequency (Hz) at fine code 16 for each (temp, vdd), from short transistor runs."""
    header, cells = context
    found = {}
    for temp, vdd in conditions:
        folder = Path(workdir) / f"t{temp:g}_v{vdd:g}"
        found[(temp, vdd)] = ring_char.tuning_frequency((at_condition(header, temp, vdd), cells),
                                                        folder, band, code, expected_hz)
    return found


class RingDrift:
    """The ring's frequency at held codes against temperature and supply.

    Between the measured temperatures the log of the frequency is interpolated linearly.
    The supply's share is the ratio measured at 0 C and at 100 C, interpolated linearly in
    temperature between them.
    """

    def __init__(self, frequencies, nominal_vdd):
        self.frequencies = dict(frequencies)
        self.nominal_vdd = float(nominal_vdd)
        self.temperatures = np.array(sorted({temp for temp, vdd in self.frequencies
                                             if vdd == self.nominal_vdd}))
        if self.temperatures.size < 2:
            raise ValueError("the drift needs the ring at two or more temperatures")
        for temp in ENDS:
            for vdd in SUPPLIES:
                if (temp, vdd) not in self.frequencies and vdd != self.nominal_vdd:
                    raise ValueError(f"the ring was not run at {temp:g} C and {vdd:g} V")
        if any(value <= 0 for value in self.frequencies.values()):
            raise ValueError("a ring run gave no frequency")

    def nominal(self, temp):
        logs = [np.log(self.frequencies[(value, self.nominal_vdd)]) for value in self.temperatures]
        return float(np.exp(np.interp(temp, self.temperatures, logs)))

    def supply_ratio(self, temp, vdd):
        low, high = min(SUPPLIES), max(SUPPLIES)
        if not low <= vdd <= high:
            raise ValueError(f"supply {vdd:g} V lies outside the measured {low:g} .. {high:g} V")
        if vdd == self.nominal_vdd:
            return 1.0
        # linear in vdd between the nominal supply and the measured end on its side
        side = high if vdd > self.nominal_vdd else low
        share = (vdd - self.nominal_vdd) / (side - self.nominal_vdd)
        logs = [np.log(self.frequencies[(end, side)] / self.frequencies[(end, self.nominal_vdd)])
                for end in ENDS]
        return float(np.exp(share * np.interp(temp, ENDS, logs)))

    def frequency(self, temp, vdd):
        return self.nominal(temp) * self.supply_ratio(temp, vdd)


def drift_path(drift, reference, start_temp):
    """(time_us, ring scale against reference) every PATH_STEP_US along the path from start_temp.

    The temperature ramps to the other end at the supply that adds to its drift, after the
    supply has visited both of its ends, and the supply crosses both ends again there.
    """
    end_temp = ENDS[1] if start_temp == ENDS[0] else ENDS[0]
    nominal = drift.nominal_vdd
    direction = np.sign(np.log(drift.nominal(end_temp) / drift.nominal(start_temp)))
    adding = max(SUPPLIES, key=lambda vdd: direction * np.log(drift.supply_ratio(end_temp, vdd)))
    other = min(SUPPLIES) if adding == max(SUPPLIES) else max(SUPPLIES)
    corners = [(0.0, start_temp, nominal),
               (SUPPLY_SWING_US, start_temp, other),
               (3 * SUPPLY_SWING_US, start_temp, adding),
               (3 * SUPPLY_SWING_US + TEMPERATURE_RAMP_US, end_temp, adding),
               (5 * SUPPLY_SWING_US + TEMPERATURE_RAMP_US, end_temp, other),
               (6 * SUPPLY_SWING_US + TEMPERATURE_RAMP_US, end_temp, nominal)]
    times = np.arange(0.0, corners[-1][0] + PATH_STEP_US / 2, PATH_STEP_US)
    corner_times = [corner[0] for corner in corners]
    temps = np.interp(times, corner_times, [corner[1] for corner in corners])
    vdds = np.interp(times, corner_times, [corner[2] for corner in corners])
    return [(float(time), drift.frequency(temp, vdd) / reference)
            for time, temp, vdd in zip(times, temps, vdds)]


def run(context, workdir):
    """Characterise, run the ring at held codes, train at each end and drift; return figures."""
    from tb import drift as drift_run
    from tb.training import Start

    workdir = Path(workdir)
    found = slice_char.characterise(context, workdir / "char")
    seconds = dict(found.seconds)
    parameters = slice_char.slice_parameters(found)
    temp, vdd = corner_condition(context[0])

    # the ring at held codes on transistors
    band, code = held_codes(found.ring_hz)
    conditions = [(value, vdd) for value in TEMPERATURES]
    conditions += [(end, supply) for end in ENDS for supply in SUPPLIES if supply != vdd]
    if (temp, vdd) not in conditions:
        conditions.append((temp, vdd))
    frequencies, seconds["ring"] = slice_char.elapsed(
        ring_at_conditions, context, workdir / "ring", band, code, found.ring_hz[band, code],
        conditions)
    drift = RingDrift(frequencies, vdd)
    reference = frequencies[(temp, vdd)]

    # trainings at either end, each followed by its drift
    (bench, seconds["tb_build"]) = slice_char.elapsed(slice_char.trainer, workdir)
    cases = []
    for index, end in enumerate(ENDS):
        start = Start(band=None, ref_ppm=300.0 if index else -300.0, seed=index + 1)
        cases.append((f"from{end:g}c", parameters, start, drift_path(drift, reference, end)))
    runs, seconds["drift"] = slice_char.elapsed(drift_run.measure, bench, cases)

    figures = {"held_band": band, "held_coarse": code}
    for value in TEMPERATURES:
        figures[f"ring_{value:g}c_ghz"] = frequencies[(value, vdd)] * 1e-9
    for end in ENDS:
        for supply in SUPPLIES:
            figures[f"ring_{end:g}c_{supply * 1e3:.0f}mv_ghz"] = drift.frequency(end, supply) * 1e-9
    span = drift.nominal(ENDS[1]) / drift.nominal(ENDS[0])
    figures["ring_drift_0c_100c_ppm"] = (span - 1) * 1e6
    figures["ring_drift_ppm_per_c"] = np.log(span) * 1e6 / (ENDS[1] - ENDS[0])
    supply_ppm = [np.log(drift.frequency(end, max(SUPPLIES)) / drift.frequency(end, min(SUPPLIES)))
                  * 1e6 / ((max(SUPPLIES) - min(SUPPLIES)) * 1e3) for end in ENDS]
    figures["ring_supply_ppm_per_mv"] = max(supply_ppm, key=abs)
    path_scales = [scale for _, _, _, points in cases for _, scale in points]
    figures["drift_path_span_ppm"] = (max(path_scales) / min(path_scales) - 1) * 1e6

    notes = []
    for (label, _, start, points), result in zip(cases, runs):
        training = result.training
        figures[f"errors_{label}"] = result.errors if training.ready else -1
        figures[f"words_{label}"] = result.words
        figures[f"ready_{label}"] = int(training.ready)
        figures[f"training_{label}_us"] = training.training_us if training.ready else -1
        figures[f"coarse_low_{label}"], figures[f"coarse_high_{label}"] = result.coarse_range
        figures[f"fine_low_{label}"], figures[f"fine_high_{label}"] = result.fine_range
        figures[f"carries_{label}"] = result.carries
        figures[f"track_limit_{label}"] = int(result.track_limit)
        figures[f"worst_tracking_{label}_ui"] = result.worst_tracking_ui
        notes.append(f"{label}: trained to band {training.band}, coarse {training.coarse}, fine "
                     f"{training.fine}, CTLE {training.ctle} "
                     f"({'ready' if training.ready else 'never ready'}, fail code "
                     f"0x{training.fail_code:02x}), then {result.words} words over "
                     f"{points[-1][0]:g} us with {result.errors} PRBS errors")
    ready = [result for result in runs if result.training.ready]
    # a run that never got ready checked nothing, so it counts as one error and no bits
    figures["errors"] = max(result.errors if result.training.ready else 1 for result in runs)
    figures["bits_checked"] = 32 * min(result.words for result in runs) if ready else 0
    seconds["total"] = sum(seconds.values())
    for name, value in seconds.items():
        figures[f"cpu_{name}_s"] = value

    notes.insert(0, f"the ring ran at band {band}, coarse {code}, fine 16 (the codes nearest "
                    f"{RING_HZ / 1e9:g} GHz on the corner's table) at "
                    f"{', '.join(f'{value:g}' for value in TEMPERATURES)} C at {vdd:g} V and at "
                    f"{' and '.join(f'{value:g}' for value in SUPPLIES)} V at 0 and 100 C, each a "
                    f"short transistor run of the ring with its bias and phase loads")
    notes.insert(1, "assumed: temperature and supply scale the whole ring table by the ratio "
                    "measured at the held codes, so the table keeps its shape; the coarse and "
                    "fine steps in ppm are those of the corner's own table")
    notes.insert(2, f"each run trains at one end of 0 to 100 C at {vdd:g} V on the scaled table "
                    f"(the reference at -300 ppm from 0 C and +300 ppm from 100 C), then checks "
                    f"PRBS7 in PRBS-check mode while the supply swings to both ends over "
                    f"{3 * SUPPLY_SWING_US:g} us, the temperature ramps to the other end in "
                    f"{TEMPERATURE_RAMP_US:g} us at the supply that adds to the drift, and the "
                    f"supply swings back across; the rates are accelerated far past a real die's")
    return {"figures": figures, "notes": notes, "runs": runs}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/drift"))
    options = parser.parse_args(argv)

    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    context = spice.context() or slice_char.local_context(options.corner, options.wire_scale)
    try:
        result = run(context, workdir)
    except (spice.SpiceError, sampler_char.CharError, RuntimeError, ValueError, KeyError) as error:
        print(f"drift: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for note in result["notes"]:
        print(f"note: {note}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
