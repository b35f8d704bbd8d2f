"""StrongARM sampler characterisation: sampling instant, offset, trim and regeneration."""

from pathlib import Path

import numpy as np

from model import spice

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


def _instance(index, inp_source, inn_source, trim_code):
    """One sampler with its own clock inverters, input resistors, latch and wire loads."""
    k = index
    trims = " ".join("vdd" if bit else "0" for bit in _bits(trim_code))
    return "\n".join([
        f"Npckb{k} ckb{k} cksrc vdd vdd pmos_lvt l=20n nfin=2",
        f"Nnckb{k} ckb{k} cksrc 0 0 nmos_lvt l=20n nfin=2",
        f"Npck{k} clk{k} ckb{k} vdd vdd pmos_lvt l=20n nfin=6",
        f"Nnck{k} clk{k} ckb{k} 0 0 nmos_lvt l=20n nfin=4",
        f"Cwck{k} clk{k} 0 {{3f*capacitor_scale*wire_scale}}",
        f"vinp{k} sp{k} 0 {inp_source}",
        f"vinn{k} sn{k} 0 {inn_source}",
        f"Rinp{k} sp{k} inp{k} {SOURCE_OHMS:g}",
        f"Rinn{k} sn{k} inn{k} {SOURCE_OHMS:g}",
        f"Cwinp{k} inp{k} 0 {{4f*capacitor_scale*wire_scale}}",
        f"Cwinn{k} inn{k} 0 {{4f*capacitor_scale*wire_scale}}",
        f"xsa{k} inp{k} inn{k} clk{k} outp{k} outn{k} {trims} vdd 0 strongarm",
        f"Cwop{k} outp{k} 0 {{1f*capacitor_scale*wire_scale}}",
        f"Cwon{k} outn{k} 0 {{1f*capacitor_scale*wire_scale}}",
        f"xsr{k} outp{k} outn{k} q{k} qb{k} vdd 0 sr_latch",
        f"Cwq{k} q{k} 0 {{1f*capacitor_scale*wire_scale}}",
        f"Cwqb{k} qb{k} 0 {{0.15f*capacitor_scale*wire_scale}}",
    ])


def _deck(context, instances, stop, control):
    header, cells = _context(context)
    # The clock source is ideal; every sampler sees it through two kit inverters.
    clock = (f"vck cksrc 0 pulse(0 {{vdd}} {FIRST_EDGE - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.3e} "
             f"{CLOCK_EDGE:.3e} {PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})")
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


def _offset_decider(context, workdir, trim_code, cm, previous):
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
                # Force the latch to the given state, then switch to the test input while
                # the clock is low.
                start = 0.05 if previous else -0.05
                t_switch = FIRST_EDGE + 1.6 * PERIOD
                inp = (f"pwl(0 {cm + start / 2:.6f} {t_switch:.4e} {cm + start / 2:.6f} "
                       f"{t_switch + STEP_EDGE:.4e} {cm + diff / 2:.6f})")
                inn = (f"pwl(0 {cm - start / 2:.6f} {t_switch:.4e} {cm - start / 2:.6f} "
                       f"{t_switch + STEP_EDGE:.4e} {cm - diff / 2:.6f})")
            instances.append(_instance(k, inp, inn, trim_code))
        control = [f"meas tran q{k} find v(q{k}) at={sample_at:.4e}" for k in range(len(points))]
        control += [f"echo q{k} = $&q{k}" for k in range(len(points))]
        deck = _deck(context, instances, sample_at + 5e-12, control)
        runs[0] += 1
        _, figures = spice.run(deck, Path(workdir) / f"offset_{runs[0]}", name="offset")
        return _decisions(figures, len(points), vdd_level)

    return decide


def sampler_offset(context, workdir, trim_code=TRIM_MID, cm=0.5, previous=None, span=0.2,
                   tolerance=0.1e-3):
    """Input-referred threshold in volts: the v(inp) - v(inn) at which the decision flips."""
    decide = _offset_decider(context, workdir, trim_code, cm, previous)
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


def decision_delay(context, workdir, cm=0.5, swing=0.04, tolerance=0.1e-12):
    """Seconds from the clk pin crossing vdd/2 to the effective sampling instant."""
    header, _ = _context(context)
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
        deck = _deck(context, instances, sample_at + 5e-12, control)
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


def regeneration(context, workdir, cm=0.5, vin=1e-3):
    """Tint and tau_reg in seconds (and Gint) from the output difference growth."""
    header, _ = _context(context)
    vdd_level = _vdd(header)
    instance = _instance(0, f"{cm + vin / 2:.6f}", f"{cm - vin / 2:.6f}", TRIM_MID)
    # Diode-connected PMOS at 1 uA per fin gives the threshold that ends integration.
    probe = "\n".join(["Npvth vthnode vthnode vdd vdd pmos_lvt l=20n nfin=1",
                       "ivth vthnode 0 1u"])
    stop = FIRST_EDGE + PERIOD + 0.5 * PERIOD
    raw = "regeneration.raw"
    control = [f"write {raw} v(clk0) v(outp0) v(outn0) v(vthnode)"]
    deck = _deck(context, [instance, probe], stop, control)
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
