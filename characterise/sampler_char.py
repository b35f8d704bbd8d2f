"""StrongARM sampler characterisation: sampling instant, offset, trim and regeneration."""

from pathlib import Path

import numpy as np

from characterise import spice

PERIOD = 250e-12
FIRST_EDGE = 100e-12
CLOCK_EDGE = 15e-12
STEP_EDGE = 5e-12
SOURCE_OHMS = 500.0
POINTS = 8
TRIM_BITS = 5
TRIM_MID = 16


class CharError(RuntimeError):
    pass


def _bits(code):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise CharError(f"trim code {code} is outside 0..{2 ** TRIM_BITS - 1}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS - 1, -1, -1)]


def _context(context):
    if context is None:
        raise CharError("no simulation context (header and cells)")
    header, cells = context
    if ".subckt strongarm" not in cells.lower() or ".subckt sr_latch" not in cells.lower():
        raise CharError("the cells lack strongarm or sr_latch")
    return header, cells


def _instance(index, inp_source, inn_source, trim_code, source_ohms=SOURCE_OHMS):
    """One sampler with its own clock inverters, input resistors, latch and wire loads."""
    k = index
    trims = " ".join("vdd" if bit else "0" for bit in _bits(trim_code))
    return "\n".join([
        f"Npckb{k} ckb{k} cksrc vdd vdd pmos_lvt l=20n nfin=8",
        f"Nnckb{k} ckb{k} cksrc 0 0 nmos_lvt l=20n nfin=6",
        f"Npck{k} clk{k} ckb{k} vdd vdd pmos_lvt l=20n nfin=32",
        f"Nnck{k} clk{k} ckb{k} 0 0 nmos_lvt l=20n nfin=24",
        f"Cwckb{k} ckb{k} 0 {{0.15f*capacitor_scale*wire_scale}}",
        f"Cwck{k} clk{k} 0 {{3f*capacitor_scale*wire_scale}}",
        f"vinp{k} sp{k} 0 {inp_source}",
        f"vinn{k} sn{k} 0 {inn_source}",
        f"Rinp{k} sp{k} inp{k} {source_ohms:g}",
        f"Rinn{k} sn{k} inn{k} {source_ohms:g}",
        f"Cwinp{k} inp{k} 0 {{4f*capacitor_scale*wire_scale}}",
        f"Cwinn{k} inn{k} 0 {{4f*capacitor_scale*wire_scale}}",
        f"xsa{k} inp{k} inn{k} clk{k} outp{k} outn{k} {trims} vdd 0 strongarm",
        f"Cwop{k} outp{k} 0 {{1f*capacitor_scale*wire_scale}}",
        f"Cwon{k} outn{k} 0 {{1f*capacitor_scale*wire_scale}}",
        f"xsr{k} outp{k} outn{k} q{k} qb{k} vdd 0 sr_latch",
        f"Cwq{k} q{k} 0 {{1f*capacitor_scale*wire_scale}}",
        f"Cwqb{k} qb{k} 0 {{0.15f*capacitor_scale*wire_scale}}",
    ])


def _deck(context, instances, stop, control, duty=0.5):
    header, cells = _context(context)
    # The clock source is ideal. Every sampler sees it through two inverters whose second
    # one has the clock buffer's output stage, so the clk pin's edge is the slice's.
    if not 0.3 < duty < 0.7:
        raise CharError(f"a clock duty of {duty!r} is not a sampling clock's")
    clock = (f"vck cksrc 0 pulse(0 {{vdd}} {FIRST_EDGE - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.3e} "
             f"{CLOCK_EDGE:.3e} {duty * PERIOD - CLOCK_EDGE:.4e} {PERIOD:.4e})")
    return "\n".join(["* strongarm characterisation", header, cells, "vdd vdd 0 {vdd}", clock,
                      *instances, f".tran 1p {stop:.4e} 0 1p", ".control", "run", *control,
                      ".endc", ".end", ""])


def _decisions(figures, count, vdd_level):
    found = []
    for k in range(count):
        name = f"q{k}"
        if name not in figures:
            raise CharError(f"decision {name} missing from the simulation output")
        value = figures[name]
        if not np.isfinite(value) or value < -0.1 or value > vdd_level + 0.1:
            raise CharError(f"decision {name} = {value} is not a logic level")
        found.append(value > vdd_level / 2)
    return found


def _vdd(header):
    for line in header.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 3 and parts[0].lower() == ".param" and parts[1].lower() == "vdd":
            return float(parts[2])
    raise CharError("the header does not define vdd")


def _narrow(low, high, decide, tolerance, label):
    """Multisection search: decide(points) -> list of bools, True above the threshold."""
    ends = decide([low, high])
    if ends[0] or not ends[1]:
        raise CharError(f"{label}: no decision change between {low:g} and {high:g}")
    while high - low > tolerance:
        points = [low, *np.linspace(low, high, POINTS + 2)[1:-1], high]
        flips = [False, *decide(points[1:-1]), True]
        # Within the simulator's own tolerance the decisions near the threshold can be
        # out of order, so take the split that misplaces the fewest points.
        misplaced = [sum(flips[:k]) + sum(not up for up in flips[k:]) for k in range(1, len(points))]
        best = min(misplaced)
        if best > 2:
            raise CharError(f"{label}: decisions are not monotonic between {low:g} and {high:g}")
        k = [k for k, count in enumerate(misplaced, 1) if count == best][0]
        low, high = points[k - 1], points[k]
    return (low + high) / 2


def _offset_decider(context, workdir, trim_code, cm, previous, duty):
    header, _ = _context(context)
    vdd_level = _vdd(header)
    runs = [0]
    evaluations = 3
    sample_at = FIRST_EDGE + (evaluations - 1) * PERIOD + 0.8 * PERIOD

    def decide(points):
        instances = []
        for k, diff in enumerate(points):
            if previous is None:
                inp, inn = f"{cm + diff / 2:.6f}", f"{cm - diff / 2:.6f}"
            else:
                # Force the latch to the given state, then switch to the test input as
                # the clock falls.
                start = 0.05 if previous else -0.05
                t_switch = FIRST_EDGE + (1 + duty) * PERIOD
                inp = (f"pwl(0 {cm + start / 2:.6f} {t_switch:.4e} {cm + start / 2:.6f} "
                       f"{t_switch + STEP_EDGE:.4e} {cm + diff / 2:.6f})")
                inn = (f"pwl(0 {cm - start / 2:.6f} {t_switch:.4e} {cm - start / 2:.6f} "
                       f"{t_switch + STEP_EDGE:.4e} {cm - diff / 2:.6f})")
            instances.append(_instance(k, inp, inn, trim_code))
        control = [f"meas tran q{k} find v(q{k}) at={sample_at:.4e}" for k in range(len(points))]
        control += [f"echo q{k} = $&q{k}" for k in range(len(points))]
        deck = _deck(context, instances, sample_at + 5e-12, control, duty)
        runs[0] += 1
        _, figures = spice.run(deck, Path(workdir) / f"offset_{runs[0]}", name="offset")
        return _decisions(figures, len(points), vdd_level)

    return decide


def sampler_offset(context, workdir, trim_code=TRIM_MID, cm=0.5, previous=None, span=0.2,
                   tolerance=0.1e-3, duty=None):
    """Input-referred threshold in volts: the v(inp) - v(inn) at which the decision flips.

    The third evaluation is read, after two precharges at the clock duty given, or at the
    slice's when the context holds the ring's cells.
    """
    if duty is None:
        duty = slice_duty(context, Path(workdir) / "clock")
    decide = _offset_decider(context, workdir, trim_code, cm, previous, duty)
    return _narrow(-span, span, decide, tolerance, f"offset at code {trim_code}")


def trim_lsb(context, workdir, cm=0.5, low_code=8, high_code=24):
    """Mean threshold step per code between two codes, in volts."""
    low = sampler_offset(context, Path(workdir) / f"code{low_code}", low_code, cm)
    high = sampler_offset(context, Path(workdir) / f"code{high_code}", high_code, cm)
    return (high - low) / (high_code - low_code)


def trim_range(context, workdir, cm=0.5):
    """Thresholds at codes 0 and 31 in volts, as (lowest, highest)."""
    low = sampler_offset(context, Path(workdir) / "code0", 0, cm)
    high = sampler_offset(context, Path(workdir) / "code31", 2 ** TRIM_BITS - 1, cm)
    return low, high


def _clock_crossing(figures, name="tclk"):
    if name not in figures or not np.isfinite(figures[name]) or figures[name] <= 0:
        raise CharError(f"clock crossing {name} missing or invalid")
    return figures[name]


def decision_delay(context, workdir, cm=0.5, swing=0.04, tolerance=0.1e-12, duty=None):
    """Seconds from the clk pin crossing vdd/2 to the effective sampling instant.

    The second evaluation is read, after a precharge at the slice's clock duty.
    """
    header, _ = _context(context)
    if duty is None:
        duty = slice_duty(context, Path(workdir) / "clock")
    vdd_level = _vdd(header)
    edge = FIRST_EDGE + PERIOD
    sample_at = edge + 0.8 * PERIOD
    runs = [0]
    crossing = []

    def decide(offsets):
        # A falling step (+swing to -swing) at time edge + offset: a step after the
        # sampling instant leaves a one, so the decision is True above the instant.
        instances = []
        for k, offset in enumerate(offsets):
            t0 = edge + offset - STEP_EDGE / 2
            high, low = swing / 2, -swing / 2
            inp = (f"pwl(0 {cm + high / 2:.6f} {t0:.5e} {cm + high / 2:.6f} "
                   f"{t0 + STEP_EDGE:.5e} {cm + low / 2:.6f})")
            inn = (f"pwl(0 {cm - high / 2:.6f} {t0:.5e} {cm - high / 2:.6f} "
                   f"{t0 + STEP_EDGE:.5e} {cm - low / 2:.6f})")
            instances.append(_instance(k, inp, inn, TRIM_MID))
        control = [f"meas tran tclk when v(clk0)={vdd_level / 2:.4f} rise=2"]
        control += [f"meas tran q{k} find v(q{k}) at={sample_at:.4e}" for k in range(len(offsets))]
        control += ["echo tclk = $&tclk"]
        control += [f"echo q{k} = $&q{k}" for k in range(len(offsets))]
        deck = _deck(context, instances, sample_at + 5e-12, control, duty)
        runs[0] += 1
        _, figures = spice.run(deck, Path(workdir) / f"delay_{runs[0]}", name="delay")
        crossing.append(_clock_crossing(figures))
        return _decisions(figures, len(offsets), vdd_level)

    instant = _narrow(-60e-12, 120e-12, decide, tolerance, "sampling instant")
    # The input step's breakpoints move the time points, so the interpolated clock
    # crossing wanders by a few tens of fs between runs. More than the search's own
    # tolerance means the runs are not comparable.
    if max(crossing) - min(crossing) > tolerance:
        raise CharError("clock crossing moved between runs")
    return edge + instant - float(np.mean(crossing))


def fit_regeneration(time, outp, outn, clock, vdd_level, vthp, vin):
    """Tint, tau_reg and Gint from one evaluation with a small input vin (volts)."""
    time, outp, outn, clock = (np.asarray(x, dtype=float) for x in (time, outp, outn, clock))
    if time.size < 10 or not (time.size == outp.size == outn.size == clock.size):
        raise CharError("regeneration waveforms are empty or of unequal length")
    if vin == 0:
        raise CharError("regeneration needs a non-zero input")
    rising = np.nonzero((clock[:-1] < vdd_level / 2) & (clock[1:] >= vdd_level / 2))[0]
    if rising.size == 0:
        raise CharError("no rising clock edge in the regeneration run")
    i = rising[0]
    t_clock = time[i] + (vdd_level / 2 - clock[i]) / (clock[i + 1] - clock[i]) * (time[i + 1] - time[i])
    after = time > t_clock
    lower = np.minimum(outp, outn)
    diff = (outn - outp) * np.sign(vin)
    # Integration ends when the falling output turns its latch PMOS on.
    start = np.nonzero(after & (lower < vdd_level - vthp))[0]
    if start.size == 0:
        raise CharError("the outputs never left precharge")
    t_int = time[start[0]]
    # Exponential growth between 5% and 40% of the supply, where both latch pairs are on
    window = after & (time >= t_int) & (diff > 0.05 * vdd_level) & (diff < 0.4 * vdd_level)
    index = np.nonzero(window)[0]
    if index.size < 4:
        raise CharError("too few points in the regeneration window")
    index = index[: np.argmax(np.diff(np.r_[index, index[-1] + 2]) > 1) + 1]
    slope, _ = np.polyfit(time[index], np.log(diff[index]), 1)
    if slope <= 0:
        raise CharError("the output difference does not grow")
    gain = float(np.interp(t_int, time, diff)) / abs(vin)
    return {"tint": t_int - t_clock, "tau_reg": 1.0 / slope, "gint": gain}


def regeneration(context, workdir, cm=0.5, vin=1e-3, threshold=0.0, duty=None):
    """Tint and tau_reg in seconds (and Gint) from the output difference growth.

    The input is vin above the sampler's threshold at code 16, because that threshold
    sits about half a trim step from zero. The second evaluation is read, after a
    precharge at the slice's clock duty. The first one decides the same way, and at ss
    the precharge ends early enough to leave part of that decision on the outputs, which
    raises Gint there.
    """
    header, _ = _context(context)
    if duty is None:
        duty = slice_duty(context, Path(workdir) / "clock")
    vdd_level = _vdd(header)
    instance = _instance(0, *_differential(cm, threshold + vin), TRIM_MID)
    # Diode-connected PMOS at 1 uA per fin gives the threshold that ends integration.
    probe = "\n".join(["Npvth vthnode vthnode vdd vdd pmos_lvt l=20n nfin=1",
                       "ivth vthnode 0 1u"])
    stop = FIRST_EDGE + PERIOD + 0.5 * PERIOD
    raw = "regeneration.raw"
    control = [f"write {raw} v(clk0) v(outp0) v(outn0) v(vthnode)"]
    deck = _deck(context, [instance, probe], stop, control, duty)
    workdir = Path(workdir)
    spice.run(deck, workdir, name="regeneration")
    waves = spice.read_raw(workdir / raw)
    vthp = vdd_level - float(np.median(waves["v(vthnode)"]))
    if not 0.05 < vthp < vdd_level:
        raise CharError(f"PMOS threshold probe gave {vthp:g} V")
    t = waves["time"]
    keep = t >= FIRST_EDGE + PERIOD - 0.3 * PERIOD
    return fit_regeneration(t[keep], waves["v(outp0)"][keep], waves["v(outn0)"][keep],
                            waves["v(clk0)"][keep], vdd_level, vthp, vin)


# small-signal readout through the first evaluation

def _differential(cm, diff):
    return f"{cm + diff / 2:.6f}", f"{cm - diff / 2:.6f}"


def _first_evaluation(context, workdir, instances, count, stop, name):
    """Run instances through the first clock edge; return time, clk0 crossing and outn - outp."""
    header, _ = _context(context)
    vdd_level = _vdd(header)
    vectors = " ".join(f"v(outp{k}) v(outn{k})" for k in range(count))
    control = ["set filetype=binary", f"write {name}.raw v(clk0) {vectors}"]
    control += [f"meas tran q{k} find v(q{k}) at={stop - 2e-12:.4e}" for k in range(count)]
    control += [f"echo q{k} = $&q{k}" for k in range(count)]
    # Every latch starts from the same state. Left to the operating point, each copy lands
    # in either state, and the latch's pull on the outputs (DR13) differs between copies
    # by more than the signals read here.
    start = [f".ic v(q{k})=0 v(qb{k})={vdd_level:g}" for k in range(count)]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.raw").unlink(missing_ok=True)
    _, figures = spice.run(_deck(context, [*instances, *start], stop, control), workdir, name=name)
    waves = spice.read_raw(workdir / f"{name}.raw")
    for vector in ["v(clk0)"] + [f"v(out{side}{k})" for k in range(count) for side in "pn"]:
        if vector not in waves:
            raise CharError(f"{name}.raw lacks {vector}")
    time = np.real(waves["time"])
    if time[-1] < stop * (1 - 1e-6):
        raise CharError(f"{name} stopped at {time[-1]:g} s of {stop:g} s")
    crossings = np.nonzero((waves["v(clk0)"][:-1] < vdd_level / 2)
                           & (waves["v(clk0)"][1:] >= vdd_level / 2))[0]
    if crossings.size == 0:
        raise CharError(f"{name}: clk0 never rose")
    i = crossings[0]
    clock = np.real(waves["v(clk0)"])
    t_clock = time[i] + (vdd_level / 2 - clock[i]) / (clock[i + 1] - clock[i]) * (time[i + 1] - time[i])
    diffs = np.array([np.real(waves[f"v(outn{k})"] - waves[f"v(outp{k})"]) for k in range(count)])
    return time, t_clock, diffs, _decisions(figures, count, vdd_level)


def readout_time(time, diffs, level, after):
    """First time after `after` at which the largest |difference| reaches level."""
    time = np.asarray(time, dtype=float)
    largest = np.max(np.abs(np.atleast_2d(diffs)), axis=0)
    index = np.nonzero((time > after) & (largest >= level))[0]
    if index.size == 0:
        raise CharError(f"no output difference reached {level * 1e3:.0f} mV")
    i = index[0]
    if i == 0 or time[i - 1] <= after:
        return float(time[i])
    fraction = (level - largest[i - 1]) / (largest[i] - largest[i - 1])
    return float(time[i - 1] + fraction * (time[i] - time[i - 1]))


def linear_zero(low_input, high_input, low_output, high_output):
    """Input at which a straight line through two (input, output) points crosses zero."""
    if not high_input > low_input:
        raise CharError("the two inputs must differ and be in order")
    slope = (high_output - low_output) / (high_input - low_input)
    if not slope > 0:
        raise CharError("the output difference does not rise with the input, so the sign is swapped")
    return float(low_input - low_output / slope)


def thresholds(context, workdir, trim_codes=(TRIM_MID - 1, TRIM_MID, TRIM_MID + 1), cm=0.5,
               step=1e-3, lsb_guess=5e-3, level=0.05):
    """Input-referred threshold of each trim code from the sampler's small-signal output.

    Each code gets a pair of inputs step either side of its estimate, and the zero of
    outn - outp between them is read once the larger difference reaches level, while the
    latch is still near linear. The second pass centres the pair on the first estimate,
    and its decisions must then fall either side, so every threshold is also bracketed by
    real decisions within step. Where they do not, the latch was not linear enough at the
    readout, and that code's threshold is found by bisecting real decisions instead.
    """
    trim_codes = [int(code) for code in trim_codes]
    if len(set(trim_codes)) != len(trim_codes) or not trim_codes:
        raise CharError("trim codes must be distinct")
    estimates = {code: (code - TRIM_MID) * lsb_guess for code in trim_codes}
    stop = FIRST_EDGE + 0.8 * PERIOD
    workdir = Path(workdir)
    for attempt in range(2):
        instances = []
        for n, code in enumerate(trim_codes):
            for side, diff in enumerate((estimates[code] - step, estimates[code] + step)):
                instances.append(_instance(2 * n + side, *_differential(cm, diff), code))
        time, t_clock, diffs, decided = _first_evaluation(
            context, workdir / f"pass{attempt}", instances, len(instances), stop, "linear")
        at = readout_time(time, diffs, level, t_clock)
        outputs = [float(np.interp(at, time, row)) for row in diffs]
        for n, code in enumerate(trim_codes):
            if attempt and (decided[2 * n] or not decided[2 * n + 1]):
                estimates[code] = sampler_offset(context, workdir / f"bisect_{code}", code, cm)
                continue
            estimates[code] = linear_zero(estimates[code] - step, estimates[code] + step,
                                          outputs[2 * n], outputs[2 * n + 1])
    return estimates


def trim_step(found):
    """Mean threshold step per code (V) over the codes measured, from a least-squares line."""
    codes = np.array(sorted(found), dtype=float)
    if codes.size < 2:
        raise CharError("a trim step needs thresholds at two codes or more")
    values = np.array([found[int(code)] for code in codes])
    if not np.all(np.isfinite(values)):
        raise CharError("thresholds must be finite")
    slope = float(np.polyfit(codes, values, 1)[0])
    if not slope > 0:
        raise CharError(f"the threshold falls as the trim code rises ({slope * 1e3:.2f} mV a code)")
    return slope


def _reversing_source(cm, before, after, at, edge=STEP_EDGE):
    """Differential PWL that holds `before` and moves to `after` at time `at`."""
    points = [(0.0, before), (at, before), (at + edge, after)]
    inp = " ".join(f"{t:.5e} {cm + level / 2:.6f}" for t, level in points)
    inn = " ".join(f"{t:.5e} {cm - level / 2:.6f}" for t, level in points)
    return f"pwl({inp})", f"pwl({inn})"


def reversals(context, workdir, cm=0.5, swing=0.4, delays=(20e-12, 35e-12, 50e-12),
              trim_codes=(0, TRIM_MID, 2 ** TRIM_BITS - 1)):
    """Count of decisions that follow an input reversed after the clock edge.

    Each sampler sees swing/2 of one sign until `delay` after the source's clock edge and
    then swing/2 of the other. A sound StrongARM has decided by then, so q must keep the
    first sign.
    """
    cases = [(code, delay, sign) for code in trim_codes for delay in delays for sign in (1, -1)]
    instances = [_instance(k, *_reversing_source(cm, sign * swing / 2, -sign * swing / 2,
                                                 FIRST_EDGE + delay), code)
                 for k, (code, delay, sign) in enumerate(cases)]
    stop = FIRST_EDGE + 0.8 * PERIOD
    _, _, _, decided = _first_evaluation(context, workdir, instances, len(instances), stop,
                                         "reversal")
    return sum(1 for (code, delay, sign), high in zip(cases, decided) if high != (sign > 0))


def aperture_weights(times, sensitivity, slot):
    """Weights that sum to one, the decision instant and the span holding 80% of them.

    Each sensitivity is the output's response to a pulse of width slot centred at its
    time. The decision instant is where the cumulative weight passes one half, the
    instant a step input must cross to leave the decision balanced.
    """
    times = np.asarray(times, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if times.ndim != 1 or times.shape != sensitivity.shape or times.size < 5:
        raise CharError("aperture needs matching times and sensitivities, five or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(sensitivity))):
        raise CharError("aperture data hold NaN or infinity")
    if np.any(np.diff(times) <= 0) or not slot > 0:
        raise CharError("aperture times must increase and the slot must be positive")
    total = float(np.sum(sensitivity))
    if not total > 0:
        raise CharError("the sampler does not respond to its input with the right sign")
    weights = sensitivity / total
    peak = np.max(np.abs(weights))
    if abs(weights[0]) > 0.05 * peak or abs(weights[-1]) > 0.05 * peak:
        raise CharError("the aperture reaches past the pulse times simulated")

    edges = np.concatenate([[times[0] - slot / 2], times + slot / 2])
    cumulative = np.concatenate([[0.0], np.cumsum(weights)])

    def when(fraction, last=False):
        above = cumulative >= fraction
        if last:
            # last upward crossing, so a weight that dips below zero is counted once
            below = np.nonzero(~above[:-1] & above[1:])[0]
            i = below[-1] if below.size else 0
        else:
            i = int(np.argmax(above)) - 1
        i = max(i, 0)
        rise = cumulative[i + 1] - cumulative[i]
        fraction_of_slot = 0.0 if rise == 0 else (fraction - cumulative[i]) / rise
        return float(edges[i] + fraction_of_slot * (edges[i + 1] - edges[i]))

    instant = when(0.5)
    return {"t": times - instant, "w": weights, "instant": instant,
            "span": when(0.9, last=True) - when(0.1)}


def _pulse_source(cm, bias, centre, width, amplitude, edge=2e-12):
    """Differential PWL with a trapezoid pulse of the given width at half height."""
    rise = centre - width / 2 - edge / 2
    points = [(0.0, bias), (rise, bias), (rise + edge, bias + amplitude),
              (rise + width, bias + amplitude), (rise + width + edge, bias)]
    inp = " ".join(f"{t:.5e} {cm + level / 2:.6f}" for t, level in points)
    inn = " ".join(f"{t:.5e} {cm - level / 2:.6f}" for t, level in points)
    return f"pwl({inp})", f"pwl({inn})"


def aperture(context, workdir, tint, threshold=0.0, cm=0.5, slot=None, amplitude=5e-3,
             level=0.1, source_ohms=50.0):
    """Timing sensitivity of the decision, measured with a small pulse moved across the edge.

    The input rests on the sampler's threshold. One sampler sees no pulse and every other
    sees a pulse of width slot (tint/6 by default) at its own time, from the source edge
    to 30 ps past the integration time tint. The change of outn - outp against the
    pulseless one, read while the latch is still near linear, is that time's weight. A
    low source resistance keeps the weights those of the pin voltage. Times are taken from the clk pin crossing
    vdd/2 and returned relative to the decision instant, with the decision delay, the 80%
    span and the share of a held input's effect that the pulses cover.
    """
    if not 0 < tint < PERIOD / 2:
        raise CharError(f"integration time {tint!r} s is outside the clock's high phase")
    # a sixth of the integration time still resolves the fast corner's narrow peak
    slot = float(np.clip(tint / 6, 2.5e-12, 5e-12)) if slot is None else float(slot)
    offsets = np.arange(0.0, tint + 30e-12 + slot / 2, slot)
    instances = [_instance(0, *_differential(cm, threshold), TRIM_MID, source_ohms),
                 _instance(1, *_differential(cm, threshold + amplitude), TRIM_MID, source_ohms)]
    for k, offset in enumerate(offsets, 2):
        inp, inn = _pulse_source(cm, threshold, FIRST_EDGE + offset, slot, amplitude)
        instances.append(_instance(k, inp, inn, TRIM_MID, source_ohms))
    count = len(instances)
    end = FIRST_EDGE + 0.5 * PERIOD
    time, t_clock, diffs, _ = _first_evaluation(context, workdir, instances, count, end, "aperture")
    response = diffs - diffs[0]
    at = readout_time(time, response[1:], level, t_clock)
    values = np.array([float(np.interp(at, time, row)) for row in response])
    held, sensitivity = values[1], values[2:]
    result = aperture_weights(FIRST_EDGE + offsets - t_clock, sensitivity, slot)
    result["decision_delay"] = result["instant"]
    result["coverage"] = float(np.sum(sensitivity) / held) if held > 0 else float("nan")
    if not 0.8 < result["coverage"] < 1.2:
        raise CharError(f"the pulses cover {result['coverage']:.2f} of a held input's effect, "
                        "so the aperture is not all inside the times simulated")
    return result


# clock duty and precharge in a running slice

def _edges(time, wave, level, rising):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (
        time[index + 1] - time[index])


def _waveform(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise CharError("a clock needs a wave on the time axis")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise CharError("the clock holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise CharError("time must increase")
    return time, wave


def clock_duty(time, wave, vdd_level, start, cycles=3):
    """High fraction of a clock at vdd/2 over whole cycles after start, with its edges.

    Each cycle runs from one rising crossing to the next. Returns duty, high time, period
    and the 10 to 90% rise and fall times, each a mean over the cycles.
    """
    time, wave = _waveform(time, wave)
    tail = wave[time >= start]
    if tail.size == 0 or tail.min() > 0.1 * vdd_level or tail.max() < 0.9 * vdd_level:
        raise CharError("the clock does not swing rail to rail after the start")
    rises = _edges(time, wave, vdd_level / 2, True)
    rises = rises[rises >= start]
    falls = _edges(time, wave, vdd_level / 2, False)
    if rises.size < cycles + 1:
        raise CharError(f"only {rises.size} rising edges after {start:g} s")
    highs, periods = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise CharError(f"{inside.size} falling edges in the cycle from {begin:g} s")
        highs.append(inside[0] - begin)
        periods.append(end - begin)
    highs, periods = np.array(highs), np.array(periods)

    def transition(rising):
        low = _edges(time, wave, 0.1 * vdd_level, rising)
        high = _edges(time, wave, 0.9 * vdd_level, rising)
        first, second = (low, high) if rising else (high, low)
        spans = []
        for t in first[first >= start]:
            after = second[second > t]
            if after.size:
                spans.append(after[0] - t)
        if not spans:
            raise CharError("no whole clock edge after the start")
        return float(np.mean(spans))

    return {"duty": float(np.mean(highs / periods)), "high": float(np.mean(highs)),
            "period": float(np.mean(periods)), "rise": transition(True),
            "fall": transition(False), "cycles": int(highs.size)}


def precharge_deficits(time, clock, nodes, vdd_level, start, at=0.02):
    """How far each precharged node sits below vdd as the clock starts to rise.

    nodes maps outp, outn and any internal nodes to their waves. Every rising edge after
    start whose high phase before it lies inside the run is read where the clock crosses
    `at` of vdd, and is filed under the decision of that earlier high phase (outn above
    outp at its falling crossing is a 1). Returns {0: [...], 1: [...]} with the largest
    deficit in volts, its node and the decision's output difference.
    """
    time, clock = _waveform(time, clock)
    if not {"outp", "outn"} <= set(nodes):
        raise CharError("precharge needs the outputs outp and outn")
    waves = {}
    for name, wave in nodes.items():
        _, waves[name] = _waveform(time, wave)
    starts = _edges(time, clock, at * vdd_level, True)
    falls = _edges(time, clock, vdd_level / 2, False)
    found = {0: [], 1: []}
    for t in starts[starts >= start]:
        before = falls[falls < t]
        if before.size == 0 or before[-1] < start:
            continue
        decided = float(np.interp(before[-1], time, waves["outn"] - waves["outp"]))
        if abs(decided) < 0.5 * vdd_level:
            raise CharError(f"the decision before {t:g} s left the outputs {decided:g} V apart")
        deficits = {name: vdd_level - float(np.interp(t, time, wave)) for name, wave in waves.items()}
        node = max(deficits, key=deficits.get)
        found[1 if decided > 0 else 0].append(
            {"time": float(t), "deficit": deficits[node], "node": node, "decided": decided,
             "nodes": deficits})
    if not found[0] and not found[1]:
        raise CharError("no rising clock edge followed a whole high phase")
    return found


# duties already measured in this process, by corner header and cells
_DUTIES = {}


def slice_duty(context, workdir):
    """The slice's sampling clock duty for this context, measured once a process."""
    key = hash(tuple(context))
    if key not in _DUTIES:
        _DUTIES[key] = ring_clock_duty(context, workdir)["duty"]
    return _DUTIES[key]


def ring_clock_duty(context, workdir, target_hz=1 / PERIOD, period=PERIOD):
    """The sampling clocks' duty at the clock buffers' outputs, taken to the period given.

    The ring level runs with its phases loaded as in the slice's ring table, at the band and
    coarse code that the ring's own search finds for the target, and its last run is read.
    Every phase's high time in excess of half its own period is taken as the same excess at
    `period`, because the edges' own rates set it. The largest over the eight phases is
    returned, with the band, code, the ring's period and each phase's figures.
    """
    from characterise import ring_char

    workdir = Path(workdir)
    header, _ = _context_cells(context, ("bias", "ring_stage", "current_dac", "clock_buffer"))
    vdd_level = _vdd(header)
    search = ring_char.band_and_code(context, workdir, target_hz)
    waves = spice.read_raw(workdir / f"band{search['band']}_code{search['code']}" / "ring.raw")
    found = []
    for k in range(ring_char.PHASES):
        if f"v(ck{k})" not in waves:
            raise CharError(f"ring.raw lacks v(ck{k})")
        time = np.real(waves["time"])
        found.append(clock_duty(time, np.real(waves[f"v(ck{k})"]), vdd_level,
                                time[-1] * ring_char.SETTLE))
    return {"duty": duty_at(found, period), "band": search["band"], "code": search["code"],
            "ring_period": float(np.mean([entry["period"] for entry in found])), "phases": found}


def duty_at(phases, period=PERIOD):
    """Largest duty of the phases when each keeps its high time's excess over half its period."""
    if not phases:
        raise CharError("no clock phases")
    excess = []
    for entry in phases:
        high, own = entry["high"], entry["period"]
        if not (np.isfinite(high) and np.isfinite(own) and 0 < high < own):
            raise CharError(f"a high time of {high!r} s in a period of {own!r} s")
        excess.append(high - own / 2)
    duty = 0.5 + max(excess) / period
    if not 0 < duty < 1:
        raise CharError(f"the clocks' duty comes out at {duty:g} at {period:g} s")
    return float(duty)


def _context_cells(context, names):
    if context is None:
        raise CharError("no simulation context (header and cells)")
    header, cells = context
    low = cells.lower()
    missing = [name for name in names if f".subckt {name}" not in low]
    if missing:
        raise CharError(f"the cells lack {', '.join(missing)}")
    return header, cells
