#!/usr/bin/env python3
"""Phase spacing of the ring and its clock buffers under threshold mismatch, in the slice."""

import argparse
import os
import resource
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import tx  # noqa: E402
from characterise import mismatch, ring_char, spice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CELLS = ["rx_term", "bias", "ctle", "gain_stage", "gain_select", "strongarm", "sr_latch", "tspc_flop",
         "ring_stage", "current_dac", "clock_buffer"]
SEARCH_CELLS = ["bias", "ring_stage", "current_dac", "clock_buffer"]
PHASES = 8
TARGET_HZ = 4e9
FINE = ring_char.FINE_MID
CTLE_CODE = 8
TRIM_CODE = 16
STEP = "1p"
STOP = 3e-9
SETTLE = 1e-9
BUDGET_UI = 0.03
# stream of the ring's draws under each seed name
STREAM = 101
# the two halves of the window must agree this closely, or the ring has not settled
SETTLED_UI = 0.003
# ring nodes ph0..ph7 in the common-mode latch that a power-up falls into
LATCH_STATE = (1, 0, 1, 0, 1, 0, 1, 0)


class RingError(RuntimeError):
    pass


def drawn_ring(sigma_mv, seed):
    """The ring level with its stages and buffers drawn, named ring so the slice takes it.

    current_dac is left out of the drawn text, so the copy keeps the nominal DAC.
    """
    text = "\n".join((ROOT / "ip" / f"{name}.sp").read_text()
                     for name in ("ring", "ring_stage", "clock_buffer"))
    rng = np.random.default_rng([mismatch.SEEDS[seed], STREAM])
    netlist, top, record = mismatch.draw(text, "ring", seed, sigma_mv, rng)
    stages = {path.split(".")[1] for path, _, _ in record}
    wanted = {f"xstage{k}" for k in range(1, 5)} | {f"xbuffer{k}" for k in range(PHASES)}
    if stages != wanted:
        raise RingError(f"{seed}: the draw covers {sorted(stages)}")
    netlist = netlist.replace(f".subckt {top} ", ".subckt ring ").replace(f".ends {top}\n",
                                                                         ".ends ring\n")
    return netlist, record


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def slice_instance(band, coarse):
    tie = lambda level: "high" if level else "0"
    band_ties = " ".join(tie(b) for b in bits(band, 3))
    coarse_ties = " ".join(tie(b) for b in bits(coarse, 10))
    fine_ties = " ".join(tie(FINE > k) for k in range(ring_char.FINE_UNITS - 1, -1, -1))
    ctle_ties = " ".join(tie(b) for b in bits(CTLE_CODE, 4))
    trim_ties = " ".join(tie(b) for _ in range(PHASES) for b in bits(TRIM_CODE, 5))
    douts = " ".join(f"dout{k}" for k in range(PHASES - 1, -1, -1))
    eouts = " ".join(f"eout{k}" for k in range(PHASES - 1, -1, -1))
    # ngspice reads the hundredth and later nodes of an X line as parameters when a .param
    # has their name, so the supply and the ties come in on nodes that no .param names.
    return (f"xslice padp padn iref 0 {band_ties} {coarse_ties}\n+ {fine_ties}\n+ {ctle_ties} 0 0 0 0 0\n"
            f"+ {trim_ties}\n+ {douts} {eouts} clk2g clk500 slice_vdd 0 gayle_slice")


def deck(header, cells, ring_text, band, coarse):
    initial = " ".join(f"v(xslice.xring.ph{k})={{{level}*vdd}}"
                       for k, level in enumerate(LATCH_STATE))
    vectors = " ".join(f"v(xslice.ck{k})" for k in range(PHASES))
    return f"""* GAYLE ring and clock buffer mismatch
{header}
{cells}
{ring_text}
.include {ROOT / 'ip' / 'sampler_bank.sp'}
.include {ROOT / 'ip' / 'divider.sp'}
.include {ROOT / 'ip' / 'demux12.sp'}
.include {ROOT / 'ip' / 'gayle_slice.sp'}
* Dynamic nodes of the TSPC flops float at the operating point. A 1 Gohm shunt on every
* node settles them and loads nothing.
.option rshunt=1e9
vdd vdd 0 {{vdd}}
vslice_supply slice_vdd vdd 0
vhigh high vdd 0
iref vdd iref 20u

* bench transmitter at rest
vtxp txp 0 {tx.COMMON_MODE}
vtxn txn 0 {tx.COMMON_MODE}
rtxp txp padp {tx.SOURCE_OHMS}
rtxn txn padn {tx.SOURCE_OHMS}

{slice_instance(band, coarse)}

* The ring starts from the latch state, which only the draw's own asymmetry can leave.
.ic {initial}
.tran {STEP} {STOP:g} 0 {STEP}
.control
set filetype=binary
run
write ring.raw {vectors}
.endc
.end
"""


def phase_spacing(time, waves, vdd, start):
    """Spacing of each phase after the one before against an eighth of the period, in UI.

    Each phase's rising edges after start are fitted on a common period. Returns
    (errors of ck0..ck7, period), where the error of ck0 is its spacing after ck7.
    """
    time = np.asarray(time, dtype=float)
    if len(waves) != PHASES:
        raise RingError(f"{len(waves)} phases, not {PHASES}")
    edges = []
    for index, wave in enumerate(waves):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise RingError(f"ck{index} is not a finite wave on the time axis")
        tail = wave[time >= start]
        if tail.size == 0 or tail.min() > 0.1 * vdd or tail.max() < 0.9 * vdd:
            raise RingError(f"ck{index} does not swing rail to rail after {start:.3g} s")
        found = ring_char.rising_crossings(time, wave, vdd / 2)
        found = found[found >= start]
        if found.size < 3:
            raise RingError(f"ck{index} has {found.size} rising edges after {start:.3g} s")
        edges.append(found)
    counts = [found.size for found in edges]
    if max(counts) - min(counts) > 1:
        raise RingError(f"the phases have {counts} rising edges")

    periods = np.array([np.polyfit(np.arange(found.size), found, 1)[0] for found in edges])
    if np.ptp(periods) > 0.005 * periods.mean():
        raise RingError(f"the phases disagree on the period: {periods}")
    period = float(periods.mean())

    # each phase's mean edge position against its ideal place after ck0's first edge
    reference = edges[0][0]
    ideal = np.arange(PHASES) * period / PHASES
    offset = []
    for found, place in zip(edges, ideal):
        late = found - reference - place
        offset.append(np.mean(late - np.round(late / period) * period))
    offset = np.array(offset)
    misplaced = np.abs(offset) > period / (2 * PHASES)
    if np.any(misplaced):
        raise RingError(f"phases out of order: ck{np.nonzero(misplaced)[0].tolist()} sit "
                        f"{np.round(offset / period * PHASES, 2).tolist()} eighths off")
    positions = ideal + offset
    spacing = np.diff(np.r_[positions[-1] - period, positions])
    return (spacing - period / PHASES) / (period / 4), period


def settled_spacing(time, waves, vdd, start, stop):
    """Spacing errors over the window, after checking that both its halves agree."""
    middle = 0.5 * (start + stop)
    time = np.asarray(time, dtype=float)
    first = time <= middle
    early, _ = phase_spacing(time[first], [np.asarray(w)[first] for w in waves], vdd, start)
    late, _ = phase_spacing(time[~first], [np.asarray(w)[~first] for w in waves], vdd, middle)
    if np.max(np.abs(early - late)) > SETTLED_UI:
        raise RingError(f"spacing moved by {np.max(np.abs(early - late)):.4f} UI within the "
                        f"window, so the ring has not settled")
    return phase_spacing(time, waves, vdd, start)


def worst(errors):
    """Largest magnitude over every phase of every seed, with its sign."""
    values = np.concatenate([np.ravel(np.asarray(e, dtype=float)) for e in errors])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RingError("no finite spacing errors")
    return float(values[np.argmax(np.abs(values))])


def rms(errors):
    values = np.concatenate([np.ravel(np.asarray(e, dtype=float)) for e in errors])
    return float(np.sqrt(np.mean(values ** 2)))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_corner(corner, workdir, seeds):
    start = cpu_seconds()
    settings = spice.corners()[corner]
    sigma = float(settings.params["vth_sigma_fin_mv"])
    header = spice.header(corner)

    # band and coarse code for 4 GHz on the nominal ring, found as the model finds them
    search = ring_char.band_and_code((header, spice.cells(SEARCH_CELLS)), workdir / "search",
                                     TARGET_HZ)
    band, coarse = search["band"], search["code"]

    cells = spice.cells(CELLS)
    per_seed = {}
    for seed in seeds:
        ring_text, _ = drawn_ring(sigma, seed)
        run_dir = workdir / seed
        try:
            spice.run(deck(header, cells, ring_text, band, coarse), run_dir, name="ring")
            raw = spice.read_raw(run_dir / "ring.raw")
            waves = [raw[f"v(xslice.ck{k})"] for k in range(PHASES)]
            errors, period = settled_spacing(raw["time"], waves, settings.vdd, SETTLE, STOP)
        except KeyError as exc:
            raise RingError(f"{seed}: raw file lacks {exc}") from exc
        except (RingError, spice.SpiceError) as exc:
            raise RingError(f"{seed}: {exc}") from exc
        per_seed[seed] = {"errors": errors, "frequency": 1 / period}
    return {"band": band, "coarse": coarse, "search_hz": search["frequency"],
            "per_seed": per_seed, "cpu_s": cpu_seconds() - start}


def report(corner, result):
    per_seed = result["per_seed"]
    errors = [seed["errors"] for seed in per_seed.values()]
    frequencies = [seed["frequency"] for seed in per_seed.values()]
    print(f"note: corner {corner}, schematic, {len(per_seed)} seeds of vth_sigma_fin_mv on "
          f"the ring stages and clock buffers, DAC and loads nominal")
    print(f"note: band {result['band']}, coarse {result['coarse']}, fine {FINE} "
          f"({result['search_hz'] / 1e9:.4f} GHz on the nominal ring with lumped phase loads)")
    print(f"note: spacing of the rising edges at the sampler clock pins from {SETTLE * 1e9:g} "
          f"to {STOP * 1e9:g} ns, in UI of the ring's own period (quarter period)")
    print("note: seed     GHz     " + " ".join(f"ck{k:<6}" for k in range(PHASES)))
    for name, seed in per_seed.items():
        print(f"note: {name:<8} {seed['frequency'] / 1e9:.4f}  "
              + " ".join(f"{value:+.4f}" for value in seed["errors"]))
    print(f"phase_error_worst_ui = {worst(errors):+.4f}")
    print(f"phase_error_rms_ui = {rms(errors):.4f}")
    print(f"frequency_ghz_min = {min(frequencies) / 1e9:.4f}")
    print(f"frequency_ghz_max = {max(frequencies) / 1e9:.4f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="corner to run, repeatable; every corner when left out")
    parser.add_argument("--seed", choices=list(mismatch.SEEDS), action="append",
                        help="seed to run, repeatable; every seed when left out")
    parser.add_argument("--workdir", default="build/mismatch/ring")
    args = parser.parse_args()
    seeds = args.seed or list(mismatch.SEEDS)
    failed = False
    for corner in args.corner or CORNERS:
        try:
            result = run_corner(corner, Path(args.workdir) / corner, seeds)
        except (RingError, spice.SpiceError, mismatch.MismatchError, ValueError) as exc:
            print(f"ring_mismatch failed at {corner}: {exc}", file=sys.stderr)
            failed = True
            continue
        report(corner, result)
        errors = [seed["errors"] for seed in result["per_seed"].values()]
        failed |= abs(worst(errors)) > BUDGET_UI
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
