#!/usr/bin/env python3
"""Sampling clock duty and StrongARM precharge in the slice, and the sampler's hysteresis."""

import argparse
import os
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import tx  # noqa: E402
from characterise import offset_sim, ring_char, sampler_char, spice  # noqa: E402
from characterise.slice_char import cpu_seconds  # noqa: E402
from model.prbs import prbs7  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CELLS = ["rx_term", "bias", "ctle", "gain_stage", "gain_select", "strongarm", "sr_latch", "tspc_flop",
         "ring_stage", "current_dac", "clock_buffer"]
SEARCH_CELLS = ["bias", "ring_stage", "current_dac", "clock_buffer"]
LEVELS = ["ip/ring.sp", "ip/sampler_bank.sp", "ip/divider.sp", "ip/demux12.sp",
          "ip/gayle_slice.sp"]
PHASES = 8
TARGET_HZ = 4e9
FINE = ring_char.FINE_MID
CTLE_CODE = 8
TRIM_CODE = 16
STEP = "1p"
STOP = 4e-9
# the ring and its DAC output settle within about nine cycles of the operating point
SETTLE = 2e-9
TX_DELAY = 0.5e-9
SAMPLERS = (("d0", 0), ("d1", 2), ("d2", 4), ("d3", 6), ("e0", 1), ("e1", 3), ("e2", 5),
            ("e3", 7))
# the ring level's estimate, which the offset bench and the sampler characterisation use,
# must agree with the slice this closely
ESTIMATE_TOLERANCE = 0.015
SAMPLER_CELLS = ["strongarm", "sr_latch"]
SOLVERS = ("sparse", "klu")


class DutyError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def slice_instance(band, coarse):
    tie = lambda level: "high" if level else "0"  # noqa: E731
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


def sampler_vectors():
    vectors = [f"v(xslice.ck{k})" for k in range(PHASES)]
    for name, _ in SAMPLERS:
        bank = "xslice.xsamplers"
        vectors += [f"v({bank}.sp_{name})", f"v({bank}.sn_{name})",
                    f"v({bank}.xsa_{name}.xp)", f"v({bank}.xsa_{name}.xn)"]
    return vectors


def slice_deck(header, cells, band, coarse, solver):
    levels = "".join(f".include {ROOT / level}\n" for level in LEVELS)
    if solver == "sparse":
        start = ".ic " + " ".join(f"v(xslice.xring.ph{k})={{{share:g}*vdd}}"
                                  for k, share in enumerate(ring_char.RUNNING_STATE))
    elif solver == "klu":
        start = ".option klu"
    else:
        raise DutyError(f"unknown solver {solver}")
    pattern = list(prbs7(int((STOP - TX_DELAY) / 62.5e-12) + 2))
    return f"""* GAYLE sampling clock duty and sampler precharge
{header}
{cells}
{levels}
.include {ROOT / 'channel/channel.sp'}
* Dynamic nodes of the TSPC flops float at the operating point. A 1 Gohm shunt on every
* node settles them and loads nothing.
.option rshunt=1e9
.option minbreak=1e-16
vdd vdd 0 {{vdd}}
vslice_supply slice_vdd vdd 0
vhigh high vdd 0
iref vdd iref 20u
{tx.transmitter(pattern, delay=TX_DELAY)}
xchannel txp txn padp padn channel14
{slice_instance(band, coarse)}
{start}
.tran {STEP} {STOP:g} 0 {STEP}
.control
set filetype=binary
run
write slice.raw {' '.join(sampler_vectors())}
.endc
.end
"""


def run_slice(corner, workdir, wire_scale=None):
    header = spice.header(corner, wire_scale)
    # the ring level's own search, whose duty the offset bench and the sampler's
    # characterisation take
    started = cpu_seconds()
    search = sampler_char.ring_clock_duty((header, spice.cells(SEARCH_CELLS)), workdir / "search",
                                          TARGET_HZ)
    search["cpu_s"] = cpu_seconds() - started
    # The ring starts from a running state on Sparse. At ss that operating point fails at
    # iref, and on KLU from the solver's own path, as in the lane, the runs at tt and ff
    # stopped on a time step too small at the second CTLE's output after 3.3 ns.
    for solver in SOLVERS:
        try:
            spice.run(slice_deck(header, spice.cells(CELLS), search["band"], search["code"], solver),
                      workdir / "slice", name="slice")
        except spice.SpiceError as error:
            print(f"note: {corner} slice on {solver}: {error}")
            continue
        search["solver"] = solver
        break
    else:
        raise DutyError(f"the slice deck ran on neither {' nor '.join(SOLVERS)}")
    raw = spice.read_raw(workdir / "slice" / "slice.raw")
    missing = [name for name in ["time", *sampler_vectors()] if name not in raw]
    if missing:
        raise DutyError(f"slice.raw lacks {', '.join(missing)}")
    if raw["time"][-1] < STOP * (1 - 1e-6):
        raise DutyError(f"the slice run stopped at {raw['time'][-1]:g} s of {STOP:g} s")
    return search, {name: np.real(values) for name, values in raw.items()}


def slice_figures(waves, vdd, start=SETTLE):
    time = waves["time"]
    clocks = {}
    for k in range(PHASES):
        clocks[f"ck{k}"] = sampler_char.clock_duty(time, waves[f"v(xslice.ck{k})"], vdd, start)
    precharge = {}
    for name, phase in SAMPLERS:
        bank = "xslice.xsamplers"
        nodes = {"outp": waves[f"v({bank}.sp_{name})"], "outn": waves[f"v({bank}.sn_{name})"],
                 "xp": waves[f"v({bank}.xsa_{name}.xp)"], "xn": waves[f"v({bank}.xsa_{name}.xn)"]}
        precharge[name] = sampler_char.precharge_deficits(
            time, waves[f"v(xslice.ck{phase})"], nodes, vdd, start)
    return clocks, precharge


def report_slice(corner, search, clocks, precharge):
    print(f"note: {corner} slice, schematic, band {search['band']} coarse {search['code']} fine "
          f"{FINE}, {search['solver']}, PRBS7 through the 14 dB channel, CTLE code {CTLE_CODE}, trims at {TRIM_CODE}, "
          f"clock pins read from {SETTLE * 1e9:g} to {STOP * 1e9:g} ns")
    duties = [clock["duty"] for clock in clocks.values()]
    for name, clock in clocks.items():
        print(f"note: {corner} {name} duty {clock['duty'] * 100:.2f}% high {clock['high'] * 1e12:.1f} ps "
              f"period {clock['period'] * 1e12:.2f} ps rise {clock['rise'] * 1e12:.1f} ps "
              f"fall {clock['fall'] * 1e12:.1f} ps")
    period = np.mean([clock["period"] for clock in clocks.values()])
    print(f"{corner}_ring_ghz = {1e-9 / period:.4f}")
    print(f"{corner}_duty_min_pct = {100 * min(duties):.2f}")
    print(f"{corner}_duty_max_pct = {100 * max(duties):.2f}")
    print(f"{corner}_low_phase_min_ps = "
          f"{1e12 * min(c['period'] - c['high'] for c in clocks.values()):.1f}")
    for previous in (0, 1):
        found = [value for sampler in precharge.values() for value in sampler[previous]]
        if not found:
            raise DutyError(f"{corner}: no evaluation followed a previous {previous}")
        worst = max(found, key=lambda entry: entry["deficit"])
        print(f"note: {corner} after a previous {previous}: {len(found)} edges, worst "
              f"{worst['node']} {worst['deficit'] * 1e3:.2f} mV below vdd as the clock starts "
              f"to rise")
        print(f"{corner}_precharge_prev{previous}_mv = {worst['deficit'] * 1e3:.3f}")


def sampler_precharge(corner, workdir, duty, wire_scale=None):
    """Node deficits before the next evaluation and the threshold after each decision.

    The nominal sampler at code 16 starts decided each way with the clock high, as every
    offset bench case does, and passes through the slice's low phase with its input at
    zero. Its thresholds at code 16 after a 0 and after a 1 give the hysteresis.
    """
    header = spice.header(corner, wire_scale)
    bench = offset_sim.make_bench((header, spice.cells(SAMPLER_CELLS)), duty)
    offset_sim.nominal_sampler(bench)
    common = 0.5
    offset_sim.find_nodesets(bench, workdir / "nodeset", common)
    cases = [offset_sim.Case("nominal", TRIM_CODE, previous, common, common) for previous in (0, 1)]
    deck, _ = offset_sim._deck(bench, cases, "precharge")
    nodes = " ".join(f"v(x{k}.xsa.xp) v(x{k}.xsa.xn)" for k in range(len(cases)))
    deck = deck.replace("write precharge.raw ", f"write precharge.raw {nodes} ")
    spice.run(deck, workdir / "precharge", name="precharge")
    waves = spice.read_raw(workdir / "precharge" / "precharge.raw")
    found = {}
    for k, case in enumerate(cases):
        names = {"outp": f"v(x{k}.outp)", "outn": f"v(x{k}.outn)", "xp": f"v(x{k}.xsa.xp)",
                 "xn": f"v(x{k}.xsa.xn)", "clk": f"v(x{k}.clk)"}
        missing = [vector for vector in names.values() if vector not in waves]
        if missing:
            raise DutyError(f"precharge.raw lacks {', '.join(missing)}")
        time = np.real(waves["time"])
        deficits = sampler_char.precharge_deficits(
            time, np.real(waves[names["clk"]]),
            {name: np.real(waves[vector]) for name, vector in names.items() if name != "clk"},
            bench.vdd, 0.0)
        if len(deficits[case.previous]) != 1 or deficits[1 - case.previous]:
            raise DutyError(f"the precharge case after a {case.previous} was not read once")
        found[case.previous] = deficits[case.previous][0]
    return found, hysteresis(bench, workdir / "thresholds", common), bench.source_low


def hysteresis(bench, workdir, common):
    """Thresholds at code 16 after a 0 and after a 1, in volts."""
    jobs = [offset_sim.Job("nominal", TRIM_CODE, previous, common, 2.5e-3) for previous in (0, 1)]
    after = offset_sim.thresholds(bench, jobs, workdir, "hysteresis")
    if not all(np.isfinite(result.value) for result in after):
        raise DutyError("no threshold at code 16 after one of the decisions")
    return after[0].value, after[1].value


def half_duty_hysteresis(corner, workdir, wire_scale=None, common=0.5):
    """The same thresholds with the clock at 50% duty, for comparison."""
    header = spice.header(corner, wire_scale)
    bench = offset_sim.make_bench((header, spice.cells(SAMPLER_CELLS)), 0.5)
    offset_sim.nominal_sampler(bench)
    offset_sim.find_nodesets(bench, workdir / "nodeset", common)
    return hysteresis(bench, workdir / "thresholds", common)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="corner to run, repeatable; every corner when left out")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--workdir", default="build/sampler_duty")
    args = parser.parse_args(argv)
    failed = False
    for corner in args.corner or CORNERS:
        started = cpu_seconds()
        workdir = Path(args.workdir).resolve() / corner
        try:
            search, waves = run_slice(corner, workdir, args.wire_scale)
            vdd = spice.corners()[corner].vdd
            clocks, precharge = slice_figures(waves, vdd)
            report_slice(corner, search, clocks, precharge)

            # the ring level's estimate against the slice
            duty = max(clock["duty"] for clock in clocks.values())
            print(f"{corner}_duty_estimate_pct = {100 * search['duty']:.2f}")
            print(f"{corner}_duty_estimate_cpu_s = {search['cpu_s']:.1f}")
            if abs(search["duty"] - duty) > ESTIMATE_TOLERANCE:
                raise DutyError(f"the ring level puts the duty at {100 * search['duty']:.2f}%, "
                                f"the slice at {100 * duty:.2f}%")

            # one sampler at the slice's duty
            found, (after_zero, after_one), source_low = sampler_precharge(
                corner, workdir / "sampler", duty, args.wire_scale)
            print(f"note: {corner} sampler clocked at {100 * duty:.2f}% duty (ideal clock low for "
                  f"{source_low * 1e12:.2f} ps), input at zero, code {TRIM_CODE}")
            for previous in (0, 1):
                entry = found[previous]
                each = ", ".join(f"{node} {value * 1e3:.2f}" for node, value in entry["nodes"].items())
                print(f"note: {corner} sampler after a {previous}, mV below vdd as the clock "
                      f"starts to rise: {each}")
                print(f"{corner}_sampler_precharge_prev{previous}_mv = {entry['deficit'] * 1e3:.3f}")
            print(f"{corner}_threshold_prev0_mv = {after_zero * 1e3:.3f}")
            print(f"{corner}_threshold_prev1_mv = {after_one * 1e3:.3f}")
            print(f"{corner}_hysteresis_mv = {(after_one - after_zero) * 1e3:.3f}")
            half_zero, half_one = half_duty_hysteresis(corner, workdir / "half", args.wire_scale)
            print(f"{corner}_half_duty_threshold_prev0_mv = {half_zero * 1e3:.3f}")
            print(f"{corner}_half_duty_threshold_prev1_mv = {half_one * 1e3:.3f}")
            print(f"{corner}_half_duty_hysteresis_mv = {(half_one - half_zero) * 1e3:.3f}")
        except (DutyError, sampler_char.CharError, spice.SpiceError, offset_sim.OffsetError,
                ValueError) as error:
            print(f"sampler_duty failed at {corner}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{corner}_cpu_s = {cpu_seconds() - started:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
