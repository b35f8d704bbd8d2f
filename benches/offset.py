#!/usr/bin/env python3
"""Offset bench: mismatched chains and samplers, the sequencer's trim search and the residual."""

import argparse
import os
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import offset_trim  # noqa: E402
from characterise import mismatch, offset_sim, sampler_char, spice  # noqa: E402
from characterise.offset_sim import Case, Job  # noqa: E402
from characterise.slice_char import cpu_seconds  # noqa: E402

CELLS = ["rx_term", "bias", "ctle", "gain_stage", "gain_select", "strongarm", "sr_latch", "ring_stage",
         "current_dac", "clock_buffer"]
SAMPLERS_PER_SEED = 8
EXTRA_CHAINS_PER_SEED = 4
COMMON_MODE_SHIFTS = (-0.05, 0.0, 0.05)
LOW_COMMON_MODE = 0.40
UNDECIDED_INPUT = 20e-3
# the nominal table's first guess, near the trim step at mid code
LSB_GUESS = 5e-3
# Thresholds of the drawn samplers are sought this far from their guess, four times the
# residual limit. Past it a sampler's offset counts as unbounded.
REACH = 32e-3
UNBOUNDED = ("residual_mv", "residual_prev0_mv", "residual_prev1_mv", "raw_sigma_mv")
FIGURES = ("residual_mv", "residual_prev0_mv", "residual_prev1_mv", "raw_sigma_mv",
           "chain_sigma_mv", "lsb_mv", "max_step_mv", "range_mv", "range_low_mv",
           "range_high_mv", "undecided_codes", "moved_threshold_cases", "flagged_samplers",
           "clock_duty_pct", "hysteresis_mv", "cpu_s")


def local_context(corner, wire_scale=None):
    return spice.header(corner, wire_scale), spice.cells(CELLS)


def generator(seed, index):
    return np.random.default_rng([mismatch.SEEDS[seed], index])


def sampler_tag(seed, index):
    return f"{seed}{index}"


class Clock:
    """CPU seconds of this process and its ngspice children, step by step."""

    def __init__(self):
        self.mark = cpu_seconds()
        self.steps = {}

    def lap(self, name):
        now = cpu_seconds()
        self.steps[name] = self.steps.get(name, 0.0) + now - self.mark
        self.mark = now


def chains(context, sigma, workdir):
    """Chain offsets with cal high: one chain per seed, more for the sigma, and the nominal one."""
    header, cells = context
    draws = [(f"{seed}_chain", generator(seed, 0), sigma) for seed in mismatch.SEEDS]
    draws += [(f"{seed}_extra{k}", generator(seed, 100 + k), sigma)
              for seed in mismatch.SEEDS for k in range(EXTRA_CHAINS_PER_SEED)]
    draws.append(("nominal", np.random.default_rng(0), 0.0))
    found = offset_sim.chain_offsets(header, cells, draws, workdir)
    seeds = {seed: found[index] for index, seed in enumerate(mismatch.SEEDS)}
    drawn = [diff for diff, _ in found[:-1]]
    return seeds, drawn, found[-1]


def nominal_table(bench, common, workdir):
    """Thresholds of the nominal sampler at every code, from a previous 0, walking out from 16.

    Also returns the codes whose decisions fell somewhere as the input rose.
    """
    table, inverted = {}, set()
    found = offset_sim.thresholds(bench, [Job("nominal", offset_trim.TRIM_MID, 0, common, 0.0)],
                                  workdir, "nominal16")
    table[offset_trim.TRIM_MID] = found[0].value
    below, above = offset_trim.TRIM_MID - 1, offset_trim.TRIM_MID + 1
    while below >= 0 or above <= offset_trim.TRIM_TOP:
        jobs = []
        for code, direction in ((below, 1), (above, -1)):
            if not 0 <= code <= offset_trim.TRIM_TOP:
                continue
            last = table[code + direction]
            before = table.get(code + 2 * direction)
            guess = last - direction * LSB_GUESS if before is None else 2 * last - before
            jobs.append(Job("nominal", code, 0, common, guess))
        results = offset_sim.thresholds(bench, jobs, workdir, f"nominal{below}_{above}")
        for job, result in zip(jobs, results):
            if not np.isfinite(result.value):
                raise offset_sim.OffsetError(
                    f"the nominal sampler shows no threshold near code {job.code}")
            table[job.code] = result.value
            if result.inverted:
                inverted.add(job.code)
        below, above = below - 1, above + 1
    return table, inverted


def trim_searches(bench, seeds, owners, workdir, clock):
    """Both searches of every sampler, simulating each new (sampler, code) from both states."""
    decisions = {tag: {} for tag in owners}
    outcomes_seen = {}
    searches = {}
    round_index = 0
    while True:
        wanted = set()
        for tag in sorted(owners):
            for previous in (0, 1):
                if (tag, previous) in searches:
                    continue
                try:
                    searches[tag, previous] = offset_trim.search(decisions[tag], previous)
                except offset_trim.Missing as missing:
                    wanted |= {(tag, code) for code in missing.codes}
        if not wanted:
            return searches, decisions, outcomes_seen
        cases, keys = [], sorted(wanted)
        for tag, code in keys:
            diff, common = seeds[owners[tag]]
            for previous in (0, 1):
                cases.append(Case(tag, code, previous, common + diff / 2, common - diff / 2))
        outcomes = offset_sim.simulate(bench, cases, workdir, f"search{round_index}")
        for n, (tag, code) in enumerate(keys):
            pair = outcomes[2 * n:2 * n + 2]
            decisions[tag][code] = tuple(offset_sim.decision(outcome, bench.vdd)
                                         for outcome in pair)
            for previous, outcome in enumerate(pair):
                outcomes_seen[tag, code, previous] = outcome
        clock.lap(f"search{round_index}")
        round_index += 1


def residuals(bench, seeds, owners, searches, decisions, seen, table, workdir):
    """Thresholds at every final code from both previous states.

    Each starts from the search's own case at the chain offset, and its first new case
    goes just past the guess, on the side the search saw.
    """
    keys = sorted({(tag, search.chosen, previous)
                   for (tag, _), search in searches.items() for previous in (0, 1)})
    jobs, anchors = [], []
    for tag, code, previous in keys:
        diff, common = seeds[owners[tag]]
        guess = offset_trim.threshold_guess(table, decisions[tag], diff, code, LSB_GUESS)
        if decisions[tag][code][previous] >= 0.5:
            guess = min(guess, diff - offset_sim.PAIR_STEP)
        else:
            guess = max(guess, diff + offset_sim.PAIR_STEP)
        jobs.append(Job(tag, code, previous, common, guess))
        anchors.append((diff, seen[tag, code, previous]))
    results = offset_sim.thresholds(bench, jobs, workdir, "residual", anchors, REACH)
    return {key: result for key, result in zip(keys, results)}


def raw_offsets(bench, seeds, owners, decisions, seen, table, workdir):
    """Thresholds at code 16 from a previous 0, less the chain offset."""
    tags = sorted(owners)
    jobs, anchors = [], []
    for tag in tags:
        diff, common = seeds[owners[tag]]
        guess = offset_trim.threshold_guess(table, decisions[tag], diff, offset_trim.TRIM_MID,
                                            LSB_GUESS)
        jobs.append(Job(tag, offset_trim.TRIM_MID, 0, common, guess))
        anchors.append((diff, seen[tag, offset_trim.TRIM_MID, 0]))
    results = offset_sim.thresholds(bench, jobs, workdir, "raw", anchors, REACH)
    return {tag: result.value - seeds[owners[tag]][0] for tag, result in zip(tags, results)}


def undecided(bench, table, commons, workdir):
    """Cases 20 mV either side of each code's threshold that fail to decide, by common mode.

    A case decides when its outputs end the high phase full swing apart and q holds the
    level they set. The latch starts in the opposite state, so a decision has to flip it.
    The thresholds come from the chain's common mode, so a case that decides the other way
    at another common mode shows how far the threshold moved, and is counted apart.
    """
    cases, labels = [], []
    for code in range(offset_trim.TRIM_TOP + 1):
        for common in commons:
            for sign in (-1, 1):
                diff = table[code] + sign * UNDECIDED_INPUT
                cases.append(Case("nominal", code, 0 if sign > 0 else 1,
                                  common + diff / 2, common - diff / 2))
                labels.append((code, common, sign))
    outcomes = offset_sim.simulate(bench, cases, workdir, "undecided")
    failed, unresolved, moved = [], [], []
    for label, outcome in zip(labels, outcomes):
        sign = offset_sim.resolved(outcome, bench.vdd)
        if sign == 0:
            unresolved.append(label)
        if sign == 0 or not offset_sim.decided(outcome, bench.vdd, sign):
            failed.append(label)
        elif sign != label[2]:
            moved.append(label)
    return failed, unresolved, moved


def check_figures(figures):
    """Every figure must be a number, and only a threshold not found may leave one unbounded."""
    for name in FIGURES:
        if name not in figures:
            raise offset_sim.OffsetError(f"figure {name} is missing")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or np.isnan(value) or (
                np.isinf(value) and name not in UNBOUNDED):
            raise offset_sim.OffsetError(f"figure {name} came out as {value!r}")


def run(context, workdir, environment):
    header, _ = context
    clock = Clock()
    workdir = Path(workdir)
    sigma = offset_sim.sigma_fin_mv(header, environment)

    # the slice's clock duty
    duty = sampler_char.ring_clock_duty(context, workdir / "clock")
    bench = offset_sim.make_bench(context, duty["duty"])
    clock.lap("clock")

    # chains with cal high
    seeds, drawn, (_, common) = chains(context, sigma, workdir / "chains")
    clock.lap("chains")

    # samplers
    owners = {}
    for seed in mismatch.SEEDS:
        for index in range(SAMPLERS_PER_SEED):
            tag = sampler_tag(seed, index)
            offset_sim.draw_sampler(bench, tag, sigma, generator(seed, 1 + index))
            owners[tag] = seed
    offset_sim.nominal_sampler(bench)
    offset_sim.find_nodesets(bench, workdir / "nodeset", common)
    clock.lap("nodeset")

    # nominal sampler
    table, inverted = nominal_table(bench, common, workdir / "nominal")
    trim = offset_trim.trim_figures(table)
    after_one = offset_sim.thresholds(
        bench, [Job("nominal", offset_trim.TRIM_MID, 1, common, table[offset_trim.TRIM_MID])],
        workdir / "nominal", "nominal16_after_one")[0].value
    if not np.isfinite(after_one):
        raise offset_sim.OffsetError("the nominal sampler shows no threshold at code 16 after a 1")
    clock.lap("nominal")

    # trim searches and residuals
    searches, decisions, seen = trim_searches(bench, seeds, owners, workdir / "search", clock)
    found = residuals(bench, seeds, owners, searches, decisions, seen, table, workdir / "residual")
    clock.lap("residual")
    errors = {0: [], 1: []}
    for (tag, _), search in sorted(searches.items()):
        for previous in (0, 1):
            threshold = found[tag, search.chosen, previous].value
            errors[previous].append(seeds[owners[tag]][0] - threshold)
    missing = sum(not np.isfinite(value) for values in errors.values() for value in values)
    residual_prev0 = offset_trim.worst(errors[0], allow_nan=True)[0]
    residual_prev1 = offset_trim.worst(errors[1], allow_nan=True)[0]
    residual = max(residual_prev0, residual_prev1)

    raw = raw_offsets(bench, seeds, owners, decisions, seen, table, workdir / "raw")
    clock.lap("raw")

    commons = [common + shift for shift in COMMON_MODE_SHIFTS] + [LOW_COMMON_MODE]
    failed, unresolved, moved = undecided(bench, table, commons, workdir / "undecided")
    clock.lap("undecided")

    figures = {
        "residual_mv": 1e3 * residual,
        "residual_prev0_mv": 1e3 * residual_prev0,
        "residual_prev1_mv": 1e3 * residual_prev1,
        "raw_sigma_mv": 1e3 * offset_trim.rms(list(raw.values()), allow_nan=True),
        "chain_sigma_mv": 1e3 * offset_trim.rms(drawn),
        "chain_common_mode_v": common,
        "chain_common_mode_low_v": min(cm for _, cm in seeds.values()),
        "chain_common_mode_high_v": max(cm for _, cm in seeds.values()),
        "clock_duty_pct": 100 * bench.duty,
        "clock_low_ps": 1e12 * (1 - bench.duty) * offset_sim.PERIOD,
        "hysteresis_mv": 1e3 * (after_one - table[offset_trim.TRIM_MID]),
        "lsb_mv": 1e3 * trim["lsb"],
        "max_step_mv": 1e3 * trim["max_step"],
        "min_step_mv": 1e3 * trim["min_step"],
        "range_mv": 1e3 * trim["range"],
        "range_low_mv": 1e3 * trim["range_low"],
        "range_high_mv": 1e3 * trim["range_high"],
        "inverted_codes": len(inverted),
        "thresholds_not_found": missing + sum(not np.isfinite(value) for value in raw.values()),
        "residual_thresholds_inverted": sum(result.inverted for result in found.values()),
        "undecided_codes": len(failed),
        "unresolved_cases": len(unresolved),
        "moved_threshold_cases": len(moved),
        "flagged_samplers": sum(search.flagged for search in searches.values()),
        "searches": len(searches),
        "decks": bench.decks,
        "sampler_evaluations": bench.instances,
    }
    clock.lap("figures")
    for name, value in clock.steps.items():
        figures[f"cpu_{name}_s"] = value
    figures["cpu_s"] = sum(clock.steps.values())
    check_figures(figures)
    notes = [
        f"schematic figures from {len(mismatch.SEEDS)} seeds ({', '.join(mismatch.SEEDS)}) of "
        f"{SAMPLERS_PER_SEED} StrongARMs with their SR latches, every device drawn at "
        f"{sigma:g} mV per fin, in {bench.instances} sampler evaluations in {bench.decks} decks",
        f"each seed's whole chain (bias, rx_term, both CTLEs at code "
        f"{offset_sim.CAL_CTLE_CODE}, both gain stages) is drawn and solved with cal high, "
        f"with {len(drawn)} chains for chain_sigma_mv",
        "each sampler sees its seed's chain output as a DC source through 312.5 ohm times "
        "resistor_scale per side with the 4 fF bus wire, and the other samplers on the bus, "
        "their kickback and the gain stage's own output capacitance are not simulated",
        f"the clock stands in for the slice's at {100 * bench.duty:.2f}% duty, the largest of "
        f"the ring level's eight phases with lumped loads at band {duty['band']}, coarse "
        f"{duty['code']} ({duty['ring_period'] * 1e12:.1f} ps, its high time's excess over "
        f"half a period taken at 250 ps)",
        "decisions are single transistor evaluations from each previous decision, each "
        "starting decided from the operating point with the clock high and passing through "
        "the slice's low phase before it evaluates, the 512-decision counts are built from "
        "them, and no noise is simulated",
        "hysteresis_mv is the nominal sampler's threshold at code 16 after a 1 less that "
        "after a 0",
        "the nominal table (lsb, steps, range) and the raw offsets at code 16 start from a "
        "previous 0 only, and the residuals from both",
        "thresholds are read from the small-signal outputs of two evaluations whose real "
        "decisions bracket them within 8 mV, or by splitting the bracket to 0.3 mV where "
        "the outputs do not agree, and a drawn sampler's threshold not found within 32 mV of "
        "its guess makes its figure inf",
        "undecided_codes counts cases 20 mV either side of each code's threshold, taken at "
        "the chain's common mode, that fail to end the high phase full swing with q at the "
        "level the outputs set, at all four common modes, and moved_threshold_cases those that "
        "decided the other way because the threshold moved with the common mode; the demux "
        "flop loading q is not simulated",
    ]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/offset"))
    options = parser.parse_args(argv)

    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        context = spice.context() or local_context(options.corner, options.wire_scale)
        figures, notes = run(context, workdir, os.environ)
    except (spice.SpiceError, offset_sim.OffsetError, offset_trim.TrimError,
            mismatch.MismatchError, ValueError) as error:
        print(f"offset: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
