#!/usr/bin/env python3
"""Offset trim with cal high on one mismatch draw, with quiet pads and with PRBS7 on the pads."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import tx  # noqa: E402
from model import measure, offset_trim  # noqa: E402
from characterise import mismatch, offset_sim, spice  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from characterise.slice_char import SAMPLER_NAMES, cpu_seconds  # noqa: E402

CELLS = ["rx_term", "bias", "ctle", "gain_stage", "gain_select", "strongarm", "sr_latch",
         "sampler_bank"]
UI = 62.5e-12
PERIOD = 4 * UI
PHASE_STEP = PERIOD / 8
CLOCK_EDGE = 15e-12
# tanh(k sin) rises from 10% to 90% over 2 atanh(0.8) / k radians
CLOCK_SHARPNESS = 2 * np.arctanh(0.8) / (2 * np.pi * CLOCK_EDGE / PERIOD)
FIRST_EDGE = 100e-12
TX_DELAY = 20e-12
# the PRBS reaches the pads 0.5 ns in, so counting starts after three clock cycles
SETTLE_CYCLES = 3
EVALUATIONS = 16
READ_AFTER = 0.8 * PERIOD
# The runs read only decisions, but the sampler integrates for about 7 ps, and a 2 ps
# step left a decision near its threshold a quarter off in its outputs. At ff a 1.5 ps
# step stopped the deck on a time step too small, so the step stays at 1 ps.
STEP = "1p"
MAX_STEP = "1p"
LOGIC_LOW = 0.25
LOGIC_HIGH = 0.75
DRAW_INDEX = 300
SEARCH_COUNTS = offset_trim.TRIM_BITS + 2
# sampler i: its ring phase and its SR latch output in sampler_bank
PHASES = (0, 2, 4, 6, 1, 3, 5, 7)
OUTPUTS = ("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3")
RUNS = ("quiet", "prbs")

FRONT = """\
.subckt cal_front padp padn cal ctle3 ctle2 ctle1 ctle0 iref ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0
+ {trims}
+ d3 d2 d1 d0 e3 e2 e1 e0 tp tn sp sn vdd vss
xterm padp padn tp tn vcm_in cal vdd vss rx_term
xctle1 tp tn c1p c1n ctle3 ctle2 ctle1 ctle0 ictle vdd vss ctle stage=1
xctle2 c1p c1n c2p c2n ctle3 ctle2 ctle1 ctle0 ictle vdd vss ctle stage=2
xctle3 c2p c2n c3p c3n vss vss vss vss ictle vdd vss ctle stage=3
xgain1 c2p c2n c3p c3n g1p g1n vss igain vdd vss gain_select
xgain2 g1p g1n sp sn igain vdd vss gain_stage
xbias iref ictle igain ibase vcm_in vdd vss bias
xsamplers sp sn ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0
+ {trims}
+ d3 d2 d1 d0 e3 e2 e1 e0 vdd vss sampler_bank
{wires}
.ends cal_front
"""
WIRES = {"tp": 1, "tn": 1, "c1p": 1, "c1n": 1, "c2p": 1, "c2n": 1, "c3p": 1, "c3n": 1,
         "g1p": 1, "g1n": 1,
         "ictle": 1, "igain": 1, "ibase": 1, "vcm_in": 1, "sp": 4, "sn": 4}


class CalError(RuntimeError):
    pass


def trim_ports():
    return " ".join(f"{name}_{bit}" for name in SAMPLER_NAMES for bit in range(4, -1, -1))


def front_text():
    """Termination, both CTLEs, both gain stages, bias and the sampler bank, as in the slice."""
    wires = "\n".join(f"Cw_{net} {net} vss {{{value}f*capacitor_scale*wire_scale}}"
                      for net, value in WIRES.items())
    return FRONT.format(trims=trim_ports(), wires=wires)


def draw_front(cells, seed, sigma):
    """The front end with every device of the chain and the samplers drawn from a named seed."""
    if seed not in mismatch.SEEDS:
        raise CalError(f"seed {seed!r} is not one of {', '.join(mismatch.SEEDS)}")
    rng = np.random.default_rng([mismatch.SEEDS[seed], DRAW_INDEX])
    text, top, record = mismatch.draw(cells + "\n" + front_text(), "cal_front", seed, sigma, rng)
    return text, top, record


def bits_of(code, width):
    return [(int(code) >> bit) & 1 for bit in range(width - 1, -1, -1)]


def trim_nets(codes):
    """Trim bits of every sampler, tied to the step's code from the operating point on.

    The ladders take 1.6 ns to settle a code change, longer than the settle cycles before
    the counts, so each run starts at its own code rather than switching to it.
    """
    if len(codes) != len(SAMPLER_NAMES):
        raise CalError(f"{len(codes)} trim codes for {len(SAMPLER_NAMES)} samplers")
    return ["vdd" if bit else "0" for code in codes for bit in offset_sim.trim_bits(code)]


def clock_lines():
    """Eight phases, each from a bench source through two kit inverters as the ring's buffers.

    The sources are squared-up sines and not pulses, because every corner of a pulse is a
    breakpoint that cuts ngspice's step, and eight phases of them doubled the run time.
    Each rests low until the middle of the low phase before its first edge.
    """
    lines = []
    for phase in range(8):
        middle = FIRST_EDGE + phase * PHASE_STEP
        lines += [
            f"Bck{phase} cksrc{phase} 0 V = time > {middle - PERIOD / 4:.5e} ? "
            f"{{vdd}}/2*(1+tanh({CLOCK_SHARPNESS:.4f}*sin({2 * np.pi / PERIOD:.6e}"
            f"*(time-{middle:.5e})))) : 0",
            f"Npckb{phase} ckb{phase} cksrc{phase} vdd vdd pmos_lvt l=20n nfin=8",
            f"Nnckb{phase} ckb{phase} cksrc{phase} 0 0 nmos_lvt l=20n nfin=6",
            f"Npck{phase} ck{phase} ckb{phase} vdd vdd pmos_lvt l=20n nfin=32",
            f"Nnck{phase} ck{phase} ckb{phase} 0 0 nmos_lvt l=20n nfin=24",
            f"Cwckb{phase} ckb{phase} 0 {{0.15f*capacitor_scale*wire_scale}}",
            f"Cwck{phase} ck{phase} 0 {{3f*capacitor_scale*wire_scale}}",
        ]
    return lines


def stop_time(evaluations):
    """Just past the last read of the latest phase, whose clock pin lags its source about 10 ps.

    The stop lies on a whole 10 ps, because a stop a hair past ngspice's last step left it
    a final step too small to take.
    """
    last = FIRST_EDGE + (SETTLE_CYCLES + evaluations - 1) * PERIOD + 7 * PHASE_STEP
    return round(np.ceil((last + READ_AFTER + 30e-12) / 10e-12)) * 10e-12


def pad_lines(run, stop):
    """The bench transmitter through the channel, sending PRBS7 from TX_DELAY or resting."""
    if run == "prbs":
        count = int(np.ceil((stop - TX_DELAY) / UI)) + 1
        source = tx.transmitter(prbs7(count), ui=UI, delay=TX_DELAY)
    elif run == "quiet":
        source = tx.transmitter_levels(np.zeros(1), ui=UI, delay=TX_DELAY)
    else:
        raise CalError(f"run {run!r} is not one of {RUNS}")
    return [f".include {ROOT / 'channel/channel.sp'}", source,
            "xchannel txp txn padp padn channel14"]


def continued(first, words, width=100):
    """A netlist line of words, broken into '+' continuation lines."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) >= width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def bench_lines(context, drawn, top, ctle, codes, pads, extra=()):
    """The drawn front end with cal high, its clocks, trims and pads, and extra lines.

    The front end's tp, tn, sp and sn ports come out to nets of the same names, so that
    sources and analyses can reach the first CTLE's inputs and the sampler inputs.
    """
    header, cells = context
    nets = trim_nets(codes)
    ctle_ties = " ".join("vdd" if bit else "0" for bit in bits_of(ctle, 4))
    clocks = " ".join(f"ck{phase}" for phase in range(7, -1, -1))
    return [
        header,
        cells,
        drawn,
        "vdd vdd 0 {vdd}",
        "iref vdd iref 20u",
        *pads,
        *clock_lines(),
        f"xfront padp padn vdd {ctle_ties} iref {clocks}\n+ {' '.join(nets)}\n"
        f"+ d3 d2 d1 d0 e3 e2 e1 e0 tp tn sp sn vdd 0 {top}",
        # An SR latch's operating point can be its metastable one, and regenerating from it
        # in the first steps collapsed the time step, so every latch starts at zero.
        ".ic " + " ".join(f"v({net})=0" for net in OUTPUTS),
        *extra,
    ]


def operating_point(context, drawn, top, ctle, pads, workdir):
    """.nodeset lines that hold the front end's operating point with every trim at code 16.

    Every count starts from this same point, so we find it once, and each deck then
    converges in a few iterations instead of stepping gmin.
    """
    name = "operating_point"
    lines = [
        "* GAYLE offset trim with cal high, operating point",
        *bench_lines(context, drawn, top, ctle, [offset_trim.TRIM_MID] * len(SAMPLER_NAMES), pads),
        ".control",
        "op",
        f"write {name}.raw all",
        ".endc",
        ".end",
    ]
    folder = Path(workdir)
    (folder / f"{name}.raw").unlink(missing_ok=True)
    spice.run("\n".join(lines) + "\n", folder, name=name)
    wave = spice.read_raw(folder / f"{name}.raw")
    # nodes inside devices take no .nodeset
    values = [f"{vector}={float(np.real(points[0])):.6g}" for vector, points in wave.items()
              if vector.startswith("v(") and "#" not in vector and np.isfinite(points[0])]
    if len(values) < 100:
        raise CalError(f"the operating point holds {len(values)} node voltages")
    return [continued(".nodeset", values)]


def deck(context, drawn, top, ctle, codes, pads, stop, name, extra=(), saves=(),
         max_step=MAX_STEP):
    vectors = ([f"v({net})" for net in OUTPUTS] + [f"v(ck{phase})" for phase in range(8)]
               + ["v(sp)", "v(sn)", "v(padp)", "v(padn)", *saves])
    lines = [
        f"* GAYLE offset trim with cal high, {name}",
        *bench_lines(context, drawn, top, ctle, codes, pads, extra),
        # breakpoints of the transmitter and the channel's delay lines can fall within
        # rounding of each other, where the default spacing stalls the step
        ".option minbreak=1e-16",
        f".tran {STEP} {stop:.5e} 0 {max_step}",
        ".control",
        "set filetype=binary",
        "run",
        f"write {name}.raw " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def level(value, vdd):
    """1, 0, or 0.5 for a latch output caught between logic levels."""
    fraction = value / vdd
    if not -0.15 <= fraction <= 1.15:
        raise CalError(f"latch output {value:g} V lies outside the supply")
    if fraction >= LOGIC_HIGH:
        return 1.0
    if fraction <= LOGIC_LOW:
        return 0.0
    return 0.5


def clock_rises(wave, phase, vdd, evaluations):
    """Rising edges at a phase's clock pin: the last one of the settle, then the counted ones."""
    name = f"v(ck{phase})"
    if name not in wave or not np.all(np.isfinite(wave[name])):
        raise CalError(f"the run lacks a finite {name}")
    rises = measure.crossing_times(np.real(wave["time"]), np.real(wave[name]), vdd / 2)
    first = int(np.searchsorted(rises, FIRST_EDGE + SETTLE_CYCLES * PERIOD))
    if first < 1 or first + evaluations > rises.size:
        raise CalError(f"sampler on ck{phase} has {rises.size} clock edges, "
                       f"too few for {evaluations} counted evaluations")
    return rises[first - 1:first + evaluations]


def decisions(wave, vdd, evaluations):
    """Each sampler's decisions: the last settle evaluation, then the counted ones."""
    time = np.real(wave["time"])
    found = []
    for phase, output in zip(PHASES, OUTPUTS):
        vector = f"v({output})"
        if vector not in wave or not np.all(np.isfinite(wave[vector])):
            raise CalError(f"the run lacks a finite {vector}")
        reads = clock_rises(wave, phase, vdd, evaluations) + READ_AFTER
        if reads[-1] > time[-1]:
            raise CalError(f"the run ends before the last read of ck{phase}")
        values = np.interp(reads, time, np.real(wave[vector]))
        found.append([level(value, vdd) for value in values])
    return np.array(found)


@dataclass
class Count:
    code: int
    ones: float
    evaluations: int
    undecided: int

    @property
    def scaled(self):
        """Ones as the sequencer's count of COUNT_DECISIONS would read them."""
        return self.ones * offset_trim.COUNT_DECISIONS / self.evaluations


class Sequencer:
    """One sampler's trim search as rtl/sequencer.sv runs it, fed one count at a time.

    Five counts set the bits from bit 4 down, then the search code and its neighbour
    are counted again. Every count is a new one, never reused, and the result is the
    offset bench's Search record.
    """

    def __init__(self, previous):
        self.result = offset_trim.Search(previous)
        self.code = offset_trim.TRIM_MID
        self.bit = offset_trim.TRIM_BITS - 1
        self.counts = []

    @property
    def done(self):
        return len(self.counts) == SEARCH_COUNTS

    def record(self, count):
        if self.done:
            raise CalError("the search has no count left to take")
        if count.code != self.code:
            raise CalError(f"a count at code {count.code} came while the search is at {self.code}")
        self.counts.append(count)
        ones = count.scaled
        result = self.result
        if self.bit >= 0:
            result.codes.append(self.code)
            result.counts.append(ones)
            if ones <= offset_trim.HALF:
                self.code &= ~(1 << self.bit)
            if self.bit:
                self.code |= 1 << (self.bit - 1)
            self.bit -= 1
            if self.bit < 0:
                result.search_code = self.code
                result.neighbour = offset_trim.neighbour(self.code)
            return
        if len(self.counts) == offset_trim.TRIM_BITS + 1:
            result.first_count = ones
            self.code = result.neighbour
            return
        result.second_count = ones
        first, second = result.first_count, result.second_count
        half = offset_trim.HALF
        nearer = abs(first - half) <= abs(second - half)
        result.chosen = result.search_code if nearer else result.neighbour
        result.accepted = (offset_trim.BAND_LOW <= first <= offset_trim.BAND_HIGH
                           or offset_trim.BAND_LOW <= second <= offset_trim.BAND_HIGH
                           or (first > half and second < half) or (first < half and second > half))
        result.flagged = offset_trim.flagged(result.chosen, result.accepted, first if nearer else second)


def largest_difference(first, second):
    """Largest code difference between two runs over the same samplers."""
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape or first.size == 0:
        raise CalError("the two runs must hold codes of the same samplers")
    if not (np.all((0 <= first) & (first <= offset_trim.TRIM_TOP))
            and np.all((0 <= second) & (second <= offset_trim.TRIM_TOP))):
        raise CalError("a trim code lies outside 0..31")
    return int(np.max(np.abs(first.astype(int) - second.astype(int))))


def transient(context, drawn, top, ctle, codes, pads, evaluations, folder, name, vdd,
              extra=(), saves=(), max_step=MAX_STEP):
    """One count: a transient from the operating point, and every sampler's decisions."""
    stop = stop_time(evaluations)
    text = deck(context, drawn, top, ctle, codes, pads, stop, name, extra, saves, max_step)
    folder = Path(folder)
    (folder / f"{name}.raw").unlink(missing_ok=True)
    spice.run(text, folder, name=name)
    wave = spice.read_raw(folder / f"{name}.raw")
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise CalError(f"{name} stopped at {wave['time'][-1]:g} s of {stop:g} s")
    return decisions(wave, vdd, evaluations), wave


def trim_run(context, drawn, top, ctle, pads, evaluations, workdir, vdd, name, start=(),
             counts=SEARCH_COUNTS, max_step=MAX_STEP):
    """The search of all eight samplers, one transient a count, every sampler at its own code.

    start holds the .nodeset lines of the operating point, and counts stops the search
    early, after the bit counts for instance.
    """
    sequencers = None
    waves = []
    for step in range(counts):
        codes = ([offset_trim.TRIM_MID] * len(SAMPLER_NAMES) if sequencers is None
                 else [sequencer.code for sequencer in sequencers])
        label = f"{name}_{step}"
        found, wave = transient(context, drawn, top, ctle, codes, pads, evaluations,
                                Path(workdir) / label, label, vdd, start, max_step=max_step)
        if sequencers is None:
            sequencers = [Sequencer(int(row[0] >= 0.5)) for row in found]
        for sequencer, row, code in zip(sequencers, found, codes):
            counted = row[1:]
            sequencer.record(Count(code, float(counted.sum()), evaluations,
                                   int(np.sum(counted == 0.5))))
        waves.append(wave)
    return sequencers, waves


def pad_and_input_figures(quiet, prbs, evaluations):
    """Pad swing of the PRBS run, and the sampler-input difference between the first counts.

    Both first counts hold every sampler at code 16 from the same operating point, so
    the difference at the sampler inputs is what the pad signal moves there.
    """
    start = FIRST_EDGE + SETTLE_CYCLES * PERIOD
    stop = start + evaluations * PERIOD
    grid = np.arange(start, stop, 1e-12)

    def on_grid(wave, positive, negative):
        return np.interp(grid, np.real(wave["time"]), np.real(wave[positive] - wave[negative]))

    pads = on_grid(prbs, "v(padp)", "v(padn)")
    quiet_pads = on_grid(quiet, "v(padp)", "v(padn)")
    inputs = on_grid(prbs, "v(sp)", "v(sn)") - on_grid(quiet, "v(sp)", "v(sn)")
    return {
        "pad_swing_prbs_mvpp": 1e3 * float(np.ptp(pads)),
        "pad_swing_quiet_mvpp": 1e3 * float(np.ptp(quiet_pads)),
        "input_difference_rms_uv": 1e6 * float(np.sqrt(np.mean(inputs ** 2))),
        "input_difference_peak_uv": 1e6 * float(np.max(np.abs(inputs))),
        "chain_offset_mv": 1e3 * float(np.real(quiet["v(sp)"][0] - quiet["v(sn)"][0])),
    }


def run(context, seed, ctle, evaluations, workdir):
    started = cpu_seconds()
    header, cells = context
    if evaluations < 16:
        raise CalError(f"{evaluations} evaluations a count, fewer than 16")
    vdd = offset_sim.header_value(header, "vdd")
    if vdd is None:
        raise CalError("the header gives no vdd")
    sigma = offset_sim.sigma_fin_mv(header, os.environ)
    drawn, top, record = draw_front(cells, seed, sigma)

    start = operating_point(context, drawn, top, ctle, pad_lines("quiet", stop_time(evaluations)),
                            workdir)
    results, waves = {}, {}
    for name in RUNS:
        pads = pad_lines(name, stop_time(evaluations))
        results[name], waves[name] = trim_run(context, drawn, top, ctle, pads, evaluations,
                                              Path(workdir) / name, vdd, name, start)
        if not all(sequencer.done for sequencer in results[name]):
            raise CalError(f"a search of the {name} run did not finish")

    codes = {name: [sequencer.result.chosen for sequencer in results[name]] for name in RUNS}
    figures = {
        "largest_code_difference": largest_difference(codes["quiet"], codes["prbs"]),
        **pad_and_input_figures(waves["quiet"][0], waves["prbs"][0], evaluations),
    }
    for name in RUNS:
        figures[f"flagged_{name}"] = sum(sequencer.result.flagged for sequencer in results[name])
        figures[f"undecided_{name}"] = sum(count.undecided for sequencer in results[name]
                                           for count in sequencer.counts)
    for index, sampler in enumerate(SAMPLER_NAMES):
        for name in RUNS:
            figures[f"code_{name}_{sampler}"] = codes[name][index]
    figures["evaluations_per_count"] = evaluations
    figures["transients"] = SEARCH_COUNTS * len(RUNS)
    figures["devices_drawn"] = len(record)
    figures["cpu_s"] = cpu_seconds() - started
    return figures, results, sigma


def report(figures, results, seed, ctle, sigma, evaluations):
    lines = [
        f"note: seed {seed}, every device of the termination, both CTLEs at code {ctle}, both "
        f"gain stages, bias and the eight StrongARMs with their SR latches drawn at "
        f"{sigma:g} mV per fin ({figures['devices_drawn']} devices), cal high",
        f"note: each count is one transient from the same operating point, {SETTLE_CYCLES} "
        f"clock cycles of settle, then {evaluations} decisions of each sampler on its own phase, "
        f"scaled to the sequencer's {offset_trim.COUNT_DECISIONS}",
        "note: noiseless transients, the bench clock phases are squared-up sines through two "
        "kit inverters each, and the demux and ring are not simulated",
    ]
    for name in RUNS:
        for sampler, sequencer in zip(SAMPLER_NAMES, results[name]):
            steps = " ".join(f"{count.code}:{count.ones:g}/{count.evaluations}"
                             for count in sequencer.counts)
            lines.append(f"note: {name} {sampler} counts {steps} -> code {sequencer.result.chosen}"
                         f"{' flagged' if sequencer.result.flagged else ''}")
    for name in RUNS:
        codes = " ".join(str(sequencer.result.chosen) for sequencer in results[name])
        lines.append(f"note: {name} codes {codes}")
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--seed", default="ash", help="named seed of characterise/mismatch.py")
    parser.add_argument("--ctle", type=int, default=offset_sim.CAL_CTLE_CODE)
    parser.add_argument("--evaluations", type=int, default=EVALUATIONS,
                        help="decisions of each sampler in one count")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/cal_prbs"))
    options = parser.parse_args(argv)

    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        context = spice.context() or (spice.header(options.corner, options.wire_scale),
                                      spice.cells(CELLS))
        figures, results, sigma = run(context, options.seed, options.ctle, options.evaluations,
                                      workdir)
    except (spice.SpiceError, offset_sim.OffsetError, mismatch.MismatchError, CalError,
            ValueError) as error:
        print(f"cal_prbs: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(report(figures, results, options.seed, options.ctle, sigma, options.evaluations))
    if figures["largest_code_difference"] > 1:
        print("cal_prbs: the PRBS run's codes differ from the quiet run's by more than one LSB",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
