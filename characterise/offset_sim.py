"""Offset bench simulations: mismatched chains at DC, samplers through precharge and evaluation."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from characterise import chain_char, mismatch, sampler_char, spice

PERIOD = 250e-12
CLOCK_EDGE = 15e-12
# Every case starts in the previous evaluation's high phase, with the sampler decided from
# the operating point, so its precharge starts from the lowest levels a high phase can
# leave. The clock then falls at time 0, stays low for the slice's low phase and evaluates
# once, and the outputs and q are read where that high phase ends (clk falling through
# HIGH_END).
PREVIOUS_INPUT = 50e-3
# how long the nominal sampler holds a decision before its state is taken as the guess
DECIDED_HOLD = 300e-12
HIGH_END = 0.9
SETTLE = 2e-12
# the clk pin's low phase may stray this far from the slice's
LOW_PHASE_TOLERANCE = 1e-12
# The sampler integrates for about 7 ps at tt, and a 3 ps step moved a threshold by 8 mV.
MAX_STEP = 1e-12
# A sampler costs about a tenth less CPU in a deck of 8 than in one of 16, and no less in
# a deck of 4. The device load time of a time point grows faster than the deck.
BATCH = 8
TRIM_BITS = 5
TRIM_MID = 16
CAL_CTLE_CODE = 8
LOGIC_LOW = 0.25
LOGIC_HIGH = 0.75
# a resolved decision leaves the outputs this fraction of vdd apart as the high phase ends
FULL_SWING = 0.8
# Thresholds: a first pair this far either side of the estimate, readout level as a
# fraction of vdd, the widest decision bracket a line through its outputs is read across,
# how far past its points such a line guides the next case, the narrowest bracket split
# further (or this fraction of its distance from the estimate), and how far from its
# estimate a threshold is sought.
PAIR_STEP = 1.5e-3
READOUT_LEVEL = 0.15
MAX_BRACKET = 8e-3
TRUST = 6e-3
NARROW = 0.3e-3
FAR_RESOLUTION = 0.03
REACH = 128e-3
MAX_ROUNDS = 20


class OffsetError(RuntimeError):
    pass


def trim_bits(code):
    if not 0 <= int(code) < 2 ** TRIM_BITS or int(code) != code:
        raise OffsetError(f"trim code {code!r} is outside 0..{2 ** TRIM_BITS - 1}")
    return [(int(code) >> bit) & 1 for bit in range(TRIM_BITS - 1, -1, -1)]


def header_value(header, name):
    """A .param of the corner header, or None when the header lacks it."""
    found = None
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == name:
            try:
                found = float(words[2])
            except ValueError as error:
                raise OffsetError(f".param {name} = {words[2]!r} is not a number") from error
    return found


def sigma_fin_mv(header, environment):
    """Threshold sigma per fin (mV) from the header, checked against signoff's variable."""
    from_header = header_value(header, "vth_sigma_fin_mv")
    text = environment.get("SIGNOFF_VTH_SIGMA_FIN_MV")
    from_environment = None
    if text:
        try:
            from_environment = float(text)
        except ValueError as error:
            raise OffsetError(f"SIGNOFF_VTH_SIGMA_FIN_MV = {text!r} is not a number") from error
    if from_header is None and from_environment is None:
        raise OffsetError("no vth_sigma_fin_mv in the header or the environment")
    if from_header is not None and from_environment is not None and from_header != from_environment:
        raise OffsetError(f"vth_sigma_fin_mv is {from_header:g} in the header and "
                          f"{from_environment:g} in the environment")
    value = from_header if from_header is not None else from_environment
    if not 0 < value < 1000:
        raise OffsetError(f"vth_sigma_fin_mv = {value!r} is not a plausible sigma")
    return value


# chains with cal high

def chain_subckt(cells):
    """Bias, termination, both CTLEs and both gain stages with cal high, as one subcircuit."""
    body = chain_char.chain_netlist(cells, CAL_CTLE_CODE, cal=True, samplers=False)
    return (".subckt offset_chain sp sn\n" + body
            + "Vpadp padp 0 0\nVpadn padn 0 0\n.ends offset_chain\n")


def chain_offsets(header, cells, draws, workdir, name="chains"):
    """Differential output and common mode (V) of each drawn chain, from one operating point.

    draws is a list of (tag, rng, sigma per fin in mV). Returns (differential, common mode)
    for each. The nominal chain's operating point seeds every drawn one through .nodeset,
    so the large deck converges without stepping.
    """
    text = cells + "\n" + chain_subckt(cells)
    start = _run_raw("\n".join([f"* offset bench {name} nominal", header, text,
                                 "xchain0 sp0 sn0 offset_chain", ".control", "op",
                                 f"write {name}_nominal.raw", ".endc", ".end", ""]),
                     workdir, f"{name}_nominal")
    guesses = {}
    for vector, values in start.items():
        match = re.fullmatch(r"v\(xchain0\.([a-z0-9_.]+)\)", vector)
        if match and np.isfinite(values[0]):
            guesses[match.group(1)] = float(np.real(values[0]))
    copies, lines = [], []
    for index, (tag, rng, sigma) in enumerate(draws):
        netlist, top, _ = mismatch.draw(text, "offset_chain", tag, sigma, rng)
        copies.append(netlist)
        lines.append(f"xchain{index} sp{index} sn{index} {top}")
        if guesses:
            lines.append(".nodeset " + " ".join(f"v(xchain{index}.{node})={value:.5g}"
                                                for node, value in guesses.items()))
    vectors = " ".join(f"v(sp{i}) v(sn{i})" for i in range(len(draws)))
    deck = "\n".join([f"* offset bench {name}", header, cells, *copies, *lines,
                      ".control", "op", f"write {name}.raw {vectors}", ".endc", ".end", ""])
    waves = _run_raw(deck, workdir, name)
    found = []
    for index in range(len(draws)):
        positive = _vector(waves, f"v(sp{index})", name)[0]
        negative = _vector(waves, f"v(sn{index})", name)[0]
        diff, common = positive - negative, (positive + negative) / 2
        if not (abs(diff) < 0.3 and 0.2 < common < 1.0):
            raise OffsetError(f"chain {index} sits at {diff:g} V differential, {common:g} V common")
        found.append((float(diff), float(common)))
    return found


# samplers

@dataclass
class Sampler:
    """One sampler copy: its StrongARM and SR latch subcircuits and the test case around them."""

    tag: str
    text: str
    case: str


@dataclass
class Case:
    """One sampler through one evaluation: trim code, latch start state and input voltages."""

    sampler: str
    code: int
    previous: int
    positive: float
    negative: float


@dataclass
class Outcome:
    time: np.ndarray
    diff: np.ndarray          # outn - outp, rises for an input above the threshold
    edge: float               # the sampler's clk crossing vdd/2, rising
    fall: float               # where the high phase ends, clk falling through HIGH_END
    q: float                  # SETTLE after the high phase ends
    outp_at_fall: float
    outn_at_fall: float
    low: float = float("nan")  # the clk pin's low phase before the evaluation


@dataclass
class Bench:
    header: str
    cells: str
    vdd: float
    duty: float               # the slice's clock, high for this fraction of the period
    samplers: dict = field(default_factory=dict)
    nodesets: dict = field(default_factory=dict)  # decided state by previous decision
    source_low: float = None  # the ideal clock's low time, set for the clk pin's
    decks: int = 0
    instances: int = 0

    def __post_init__(self):
        if self.source_low is None:
            self.source_low = (1 - self.duty) * PERIOD


def case_subckt(name, strongarm, latch):
    """Clock inverters, Thevenin source resistors and wire loads around one sampler copy.

    The clock comes from an ideal edge through two inverters, the second sized like the
    clock buffer's output stage.
    Each input sees the last gain stage's load resistor and the bus wire.
    """
    return "\n".join([
        f".subckt {name} cksrc sp sn q qb t4 t3 t2 t1 t0 vdd",
        "Npckb ckb cksrc vdd vdd pmos_lvt l=20n nfin=8",
        "Nnckb ckb cksrc 0 0 nmos_lvt l=20n nfin=6",
        "Npck clk ckb vdd vdd pmos_lvt l=20n nfin=32",
        "Nnck clk ckb 0 0 nmos_lvt l=20n nfin=24",
        "Cwckb ckb 0 {0.15f*capacitor_scale*wire_scale}",
        "Cwck clk 0 {3f*capacitor_scale*wire_scale}",
        "Rinp sp inp {312.5*resistor_scale}",
        "Rinn sn inn {312.5*resistor_scale}",
        "Cwinp inp 0 {4f*capacitor_scale*wire_scale}",
        "Cwinn inn 0 {4f*capacitor_scale*wire_scale}",
        f"xsa inp inn clk outp outn t4 t3 t2 t1 t0 vdd 0 {strongarm}",
        "Cwop outp 0 {1f*capacitor_scale*wire_scale}",
        "Cwon outn 0 {1f*capacitor_scale*wire_scale}",
        f"xsr outp outn q qb vdd 0 {latch}",
        "Cwq q 0 {1f*capacitor_scale*wire_scale}",
        "Cwqb qb 0 {0.15f*capacitor_scale*wire_scale}",
        f".ends {name}",
    ]) + "\n"


def nominal_sampler(bench):
    sampler = Sampler("nominal", "", case_subckt("case_nominal", "strongarm", "sr_latch"))
    bench.samplers["nominal"] = sampler
    return sampler


def draw_sampler(bench, tag, sigma, rng):
    """A mismatched copy of the StrongARM and its SR latch."""
    arm, arm_name, _ = mismatch.draw(bench.cells, "strongarm", tag, sigma, rng)
    latch, latch_name, _ = mismatch.draw(bench.cells, "sr_latch", tag, sigma, rng)
    sampler = Sampler(tag, arm + latch, case_subckt(f"case_{tag}", arm_name, latch_name))
    bench.samplers[tag] = sampler
    return sampler


def make_bench(context, duty):
    header, cells = context
    if not 0.3 < duty < 0.7:
        raise OffsetError(f"a clock duty of {duty!r} is not a sampling clock's")
    low = cells.lower()
    for name in ("strongarm", "sr_latch"):
        if not chain_char.has_cell(low, name):
            raise OffsetError(f"the cells lack {name}")
    vdd = header_value(header, "vdd")
    if vdd is None or not 0.3 < vdd < 1.5:
        raise OffsetError(f"the header gives vdd = {vdd!r}")
    return Bench(header, cells, vdd, float(duty))


def _run_raw(deck, workdir, name):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.raw").unlink(missing_ok=True)
    spice.run(deck, workdir, name=name)
    return spice.read_raw(workdir / f"{name}.raw")


def _vector(waves, name, deck):
    if name not in waves:
        raise OffsetError(f"{deck}.raw lacks {name}")
    values = np.real(waves[name])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError(f"{deck}.raw holds no finite {name}")
    return values


def find_nodesets(bench, workdir, common):
    """Node voltages of the nominal sampler decided each way at code 16, as starting guesses.

    Every case starts from its previous decision with the clock high, so ngspice's operating
    point converges in a few iterations from these instead of stepping gmin. The state is
    the end of a long high phase started from decided outputs, because a bare operating
    point lands on the latch's balanced point. Only the nodes that the run finds are used,
    so the guess follows whatever the cells hold.

    The clk pin's low phase through the stand-in inverters is then measured on the nominal
    sampler, and the ideal clock's low time is set to give the slice's.
    """
    sampler = bench.samplers.get("nominal") or nominal_sampler(bench)
    trims = " ".join("vdd" if bit else "0" for bit in trim_bits(TRIM_MID))
    for previous in (0, 1):
        sign = 1 if previous else -1
        state = bench.vdd if previous else 0.0
        deck = "\n".join([
            "* offset bench nominal decided state", bench.header, bench.cells, sampler.case,
            "vdd vdd 0 {vdd}", "vck cksrc 0 {vdd}",
            f"vp sp0 0 {common + sign * PREVIOUS_INPUT / 2:.6f}",
            f"vn sn0 0 {common - sign * PREVIOUS_INPUT / 2:.6f}",
            f"x0 cksrc sp0 sn0 q0 qb0 {trims} vdd case_nominal",
            f".ic v(x0.outp)={bench.vdd - state:g} v(x0.outn)={state:g} "
            f"v(q0)={state:g} v(qb0)={bench.vdd - state:g}",
            ".option gminsteps=0", f".tran 1p {DECIDED_HOLD:.4e} 0 {MAX_STEP:.3e}",
            ".control", "set filetype=binary", "run", f"write nodeset{previous}.raw", ".endc",
            ".end", ""])
        waves = _run_raw(deck, workdir, f"nodeset{previous}")
        found = {}
        for name, values in waves.items():
            match = re.fullmatch(r"v\(x0\.([a-z0-9_.]+)\)", name)
            if match and np.isfinite(values[-1]) and -0.1 <= values[-1] <= bench.vdd + 0.1:
                found[match.group(1)] = float(np.real(values[-1]))
        if not {"clk", "outp", "outn"} <= found.keys():
            raise OffsetError("the nominal operating point lacks the case's own nodes")
        if sign * (found["outn"] - found["outp"]) < FULL_SWING * bench.vdd:
            raise OffsetError(f"the nominal sampler would not hold a previous {previous}")
        bench.nodesets[previous] = found

    # The stand-in inverters delay the clk pin's rise and fall by different amounts.
    bench.source_low = (1 - bench.duty) * PERIOD
    case = Case("nominal", TRIM_MID, 0, common, common)
    for _ in range(2):
        low = simulate(bench, [case], Path(workdir) / "clock", "clock", check_low=False)[0].low
        bench.source_low += (1 - bench.duty) * PERIOD - low
    return bench.nodesets


def _crossings(time, values, level, rising):
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return [float(time[i] + (level - values[i]) / (values[i + 1] - values[i])
                  * (time[i + 1] - time[i])) for i in index]


def _deck(bench, cases, name):
    used = sorted({case.sampler for case in cases})
    parts = ["* offset bench " + name, bench.header, bench.cells]
    for tag in used:
        if tag not in bench.samplers:
            raise OffsetError(f"sampler {tag} was never drawn")
        parts += [bench.samplers[tag].text, bench.samplers[tag].case]
    # The ideal clock falls at 0 and rises again after source_low, which with the two
    # inverters' delays (about 10 ps) gives the clk pin the slice's low phase. It falls
    # again one period after its first fall.
    stop = PERIOD + CLOCK_EDGE + 12e-12
    width = bench.source_low - CLOCK_EDGE
    if not 0 < width < PERIOD - 3 * CLOCK_EDGE:
        raise OffsetError(f"a low phase of {bench.source_low!r} s does not fit the period")
    parts += ["vdd vdd 0 {vdd}",
              f"vck cksrc 0 pulse({{vdd}} 0 0 {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
              f"{width:.4e} {PERIOD:.4e})"]
    vectors = []
    for k, case in enumerate(cases):
        if case.previous not in bench.nodesets:
            raise OffsetError(f"no decided state for a previous {case.previous}")
        trims = " ".join("vdd" if bit else "0" for bit in trim_bits(case.code))
        state = bench.vdd if case.previous else 0.0
        sign = 1 if case.previous else -1
        # The input holds the previous decision's sign through the operating point and
        # moves to the case's own as the clock falls.
        common = (case.positive + case.negative) / 2
        before = (common + sign * PREVIOUS_INPUT / 2, common - sign * PREVIOUS_INPUT / 2)
        for side, held, value in (("p", before[0], case.positive), ("n", before[1], case.negative)):
            parts.append(f"v{side}{k} s{side}{k} 0 pwl(0 {held:.7f} {CLOCK_EDGE:.4e} {held:.7f} "
                         f"{2 * CLOCK_EDGE:.4e} {value:.7f})")
        parts += [f"x{k} cksrc sp{k} sn{k} q{k} qb{k} {trims} vdd case_{case.sampler}",
                  f".ic v(q{k})={state:g} v(qb{k})={bench.vdd - state:g} "
                  f"v(x{k}.outp)={bench.vdd - state:g} v(x{k}.outn)={state:g}"]
        guesses = [f"v(x{k}.{node})={value:.5g}"
                   for node, value in bench.nodesets[case.previous].items()
                   if node not in ("inp", "inn")]
        if guesses:
            parts.append(".nodeset " + " ".join(guesses))
        vectors += [f"v(q{k})", f"v(x{k}.clk)", f"v(x{k}.outp)", f"v(x{k}.outn)"]
    # With the latch held by .ic, gmin stepping fails on the kit's internal nodes and
    # ends in source stepping anyway, after up to ten times the run's own cost.
    parts += [".option gminsteps=0",
              f".tran 1p {stop:.4e} 0 {MAX_STEP:.3e}", ".control", "set filetype=binary",
              "run", f"write {name}.raw " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(parts), stop


def simulate(bench, cases, workdir, name="cases", check_low=True):
    """Outcome of every case, in decks of BATCH samplers."""
    outcomes = []
    for start in range(0, len(cases), BATCH):
        batch = cases[start:start + BATCH]
        deck_name = f"{name}_{start // BATCH}"
        deck, stop = _deck(bench, batch, deck_name)
        waves = _run_raw(deck, Path(workdir) / deck_name, deck_name)
        bench.decks += 1
        bench.instances += len(batch)
        time = _vector(waves, "time", deck_name)
        if time[-1] < stop * (1 - 1e-6):
            raise OffsetError(f"{deck_name} stopped at {time[-1]:g} s of {stop:g} s")
        for k in range(len(batch)):
            clock = _vector(waves, f"v(x{k}.clk)", deck_name)
            falls = _crossings(time, clock, bench.vdd / 2, False)
            rises = _crossings(time, clock, bench.vdd / 2, True)
            if not falls or not rises or not falls[0] < rises[0]:
                raise OffsetError(f"{deck_name}: sampler {k} saw no whole low phase")
            low = rises[0] - falls[0]
            if check_low and abs(low - (1 - bench.duty) * PERIOD) > LOW_PHASE_TOLERANCE:
                raise OffsetError(f"{deck_name}: sampler {k} was low for {low * 1e12:.2f} ps, "
                                  f"not the slice's {(1 - bench.duty) * PERIOD * 1e12:.2f} ps")
            ends = [t for t in _crossings(time, clock, HIGH_END * bench.vdd, False) if t > rises[0]]
            if not ends:
                raise OffsetError(f"{deck_name}: sampler {k} saw no whole high phase")
            if ends[0] + SETTLE > time[-1] * (1 + 1e-9):
                raise OffsetError(f"{deck_name}: the run ends before sampler {k} is read")
            outp = _vector(waves, f"v(x{k}.outp)", deck_name)
            outn = _vector(waves, f"v(x{k}.outn)", deck_name)
            q = _vector(waves, f"v(q{k})", deck_name)
            begin = q[0] / bench.vdd
            if not (begin >= LOGIC_HIGH if batch[k].previous else begin <= LOGIC_LOW):
                raise OffsetError(f"{deck_name}: sampler {k} started with q = {q[0]:g} V, "
                                  f"not the previous {batch[k].previous}")
            held = (outn[0] - outp[0]) * (1 if batch[k].previous else -1)
            if held < FULL_SWING * bench.vdd:
                raise OffsetError(f"{deck_name}: sampler {k} did not start decided as its "
                                  f"previous {batch[k].previous}")
            outcomes.append(Outcome(time, outn - outp, rises[0], ends[0],
                                    float(np.interp(ends[0] + SETTLE, time, q)),
                                    float(np.interp(ends[0], time, outp)),
                                    float(np.interp(ends[0], time, outn)), low))
    return outcomes


def decision(outcome, vdd):
    """1 or 0 for a clean logic level of q as the high phase ends, 0.5 for a level between."""
    level = outcome.q / vdd
    if not -0.15 <= level <= 1.15:
        raise OffsetError(f"q = {outcome.q:g} V is outside the supply")
    if level >= LOGIC_HIGH:
        return 1.0
    if level <= LOGIC_LOW:
        return 0.0
    return 0.5


def resolved(outcome, vdd):
    """+1 or -1 when the outputs ended the high phase full swing apart, else 0."""
    diff = outcome.outn_at_fall - outcome.outp_at_fall
    if abs(diff) < FULL_SWING * vdd:
        return 0
    return 1 if diff > 0 else -1


def decided(outcome, vdd, sign):
    """True when the sampler resolved to the given sign with full swing before its clock fell."""
    return resolved(outcome, vdd) == sign and decision(outcome, vdd) == (1.0 if sign > 0 else 0.0)


# thresholds from real decisions and the small-signal output

@dataclass
class Job:
    """A threshold wanted: sampler, code, latch start state, input common mode and a guess."""

    sampler: str
    code: int
    previous: int
    common: float
    estimate: float


@dataclass
class Threshold:
    value: float              # V, nan where no rising decision edge was found
    inverted: bool            # some pair of inputs saw the decision fall as the input rose
    simulated: int            # cases this threshold took


def pair_zero(low, high, low_input, high_input, level):
    """Zero of a line through two cases' outputs, read once the larger reaches level (V).

    The cases may come from different runs, so the second is taken onto the first's
    time points.
    """
    other = np.interp(low.time, high.time, high.diff)
    after = max(low.edge, high.edge)
    try:
        at = sampler_char.readout_time(low.time, np.vstack([low.diff, other]), level, after)
        if at > min(low.fall, high.fall):
            raise OffsetError(f"no output reached {level * 1e3:.0f} mV in the high phase")
        outputs = [float(np.interp(at, low.time, values)) for values in (low.diff, other)]
        return sampler_char.linear_zero(low_input, high_input, *outputs)
    except sampler_char.CharError as error:
        raise OffsetError(str(error)) from error


def _case(job, diff):
    return Case(job.sampler, job.code, job.previous, job.common + diff / 2, job.common - diff / 2)


def _rising_edge(points, near):
    """The pair of neighbouring points, by input, where the decision rises, nearest `near`.

    points are (input, decision, ...) tuples, and None means no edge.
    """
    points = sorted(points, key=lambda point: point[0])
    edges = [(a, b) for a, b in zip(points, points[1:]) if a[1] < 0.5 <= b[1]]
    if not edges:
        return None
    return min(edges, key=lambda edge: abs((edge[0][0] + edge[1][0]) / 2 - near))


def _falls(points):
    points = sorted(points, key=lambda point: point[0])
    return any(a[1] > 0.5 and b[1] < 0.5 for a, b in zip(points, points[1:]))


def _next_probes(points, estimate, level, reach):
    """Either ('found', value) or ('probe', [inputs]) or ('lost', None) for one job."""
    edge = _rising_edge(points, estimate)
    if edge is not None:
        (low_input, _, low), (high_input, _, high) = edge
        width = high_input - low_input
        try:
            zero = pair_zero(low, high, low_input, high_input, level)
        except OffsetError:
            zero = None
        inside = zero is not None and low_input <= zero <= high_input
        # far from its estimate a threshold needs less resolution
        if width <= max(NARROW, FAR_RESOLUTION * abs((low_input + high_input) / 2 - estimate)):
            return "found", zero if inside else (low_input + high_input) / 2
        if inside and width <= MAX_BRACKET:
            return "found", zero
        # Halve the bracket, and where the line's zero lies inside, bracket that too.
        splits = {round((low_input + high_input) / 2, 7)}
        if inside:
            splits |= {round(float(x), 7) for x in (zero - PAIR_STEP, zero + PAIR_STEP)
                       if low_input < x < high_input}
        return "probe", sorted(splits)
    inputs = [point[0] for point in points]
    levels = [point[1] for point in points]
    ordered = sorted(points, key=lambda point: point[0])
    probes = []
    # Look above when some decision is zero and below when some is one, so only
    # falling edges send the next cases both ways.
    for up in ([True] if min(levels) < 0.5 else []) + ([False] if max(levels) >= 0.5 else []):
        sign = 1 if up else -1
        extreme = max(inputs) if up else min(inputs)
        distance = min(max(2 * abs(extreme - estimate), 4e-3), reach)
        target = estimate + sign * distance
        if sign * (target - extreme) <= 0:
            continue
        # A line through the two outermost outputs is trusted a little way past them.
        near = ordered[-2:] if up else ordered[:2]
        if len(near) == 2:
            try:
                zero = pair_zero(near[0][2], near[1][2], near[0][0], near[1][0], level)
            except OffsetError:
                zero = None
            if zero is not None and 0 < sign * (zero - extreme) <= TRUST:
                target = zero + sign * PAIR_STEP
        probes.append(target)
    if not probes:
        return "lost", None
    return "probe", probes


def thresholds(bench, jobs, workdir, name, anchors=None, reach=REACH):
    """Input-referred threshold of each job from real decisions and the small-signal output.

    A job starts from a pair of cases PAIR_STEP either side of its estimate, or from an
    anchor (a case already run at some input) and one case just past the estimate. Once
    real decisions bracket the threshold within MAX_BRACKET, the zero of a line through
    the two bracketing outputs, read when the larger reaches READOUT_LEVEL of vdd, is the
    threshold. Until then each round adds a case just past the line's zero, or ever
    farther out, and a bracket whose line misses it is split. A job finds no threshold
    (nan) when nothing rises within reach of its estimate. On a code whose decisions are
    not monotonic the rising edge nearest the estimate is taken, and marked.
    """
    level = READOUT_LEVEL * bench.vdd
    count = len(jobs)
    points = [[] for _ in range(count)]
    simulated = [0] * count
    found = [None] * count
    lost = [False] * count
    probes = {}
    for i, job in enumerate(jobs):
        anchor = anchors[i] if anchors else None
        if anchor is None:
            probes[i] = [job.estimate - PAIR_STEP, job.estimate + PAIR_STEP]
            continue
        input_value, outcome = anchor
        points[i].append((input_value, decision(outcome, bench.vdd), outcome))
        side = 1 if job.estimate >= input_value else -1
        probes[i] = [job.estimate + side * PAIR_STEP]
    for round_index in range(MAX_ROUNDS):
        if not probes:
            break
        order = [(i, x) for i in sorted(probes) for x in probes[i]]
        outcomes = simulate(bench, [_case(jobs[i], x) for i, x in order], workdir,
                            f"{name}_round{round_index}")
        for (i, x), outcome in zip(order, outcomes):
            points[i].append((x, decision(outcome, bench.vdd), outcome))
            simulated[i] += 1
        probes = {}
        for i in sorted({i for i, _ in order}):
            verdict, value = _next_probes(points[i], jobs[i].estimate, level, reach)
            if verdict == "found":
                found[i] = value
            elif verdict == "lost":
                lost[i] = True
            else:
                probes[i] = value
    if probes:
        raise OffsetError(f"{len(probes)} thresholds of {name} were still open after "
                          f"{MAX_ROUNDS} rounds")
    return [Threshold(float("nan") if value is None else float(value), _falls(job_points), cases)
            for value, job_points, cases in zip(found, points, simulated)]
