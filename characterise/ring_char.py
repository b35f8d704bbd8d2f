"""Ring oscillator characterisation: frequency, phase spacing, band and DAC codes."""

import re
from pathlib import Path

import numpy as np

from characterise import spice

PHASES = 8
CODE_BITS = 10
CODE_FULL = 2 ** CODE_BITS - 1
FINE_UNITS = 31
FINE_MID = 16
COARSE_MID = 512
THERMOMETER_BITS = 2
SEGMENT = 2 ** (CODE_BITS - THERMOMETER_BITS)
BINARY_BITS = CODE_BITS - THERMOMETER_BITS
WINDOW = (0.2, 0.8)
BANDS = range(8)
SETTLE = 1 / 3

# ring nodes ph0..ph7 of a running ring at band 3, as fractions of vdd
RUNNING_STATE = (0.336, 0.046, 0.253, 0.561, 0.794, 0.997, 0.993, 0.973)
# codes whose ring frequency the table measures in every band, and the band that adds a third
TUNING_CODES = (0, CODE_FULL)
CURVATURE_BAND = 3
BAND_STEP = 1.055
# A settled window may still move this much against the window half its length earlier.
SETTLED_DRIFT_PPM = 200
# the largest scale of the short-run table that we trust a settled run to give
SCALE_LIMIT = 0.05


class TableError(spice.SpiceError):
    """The ring table, or its scale from a settled run, cannot be used."""


def ring_deck(context, band, code, stop=3e-9, fine=FINE_MID, start="kick", source_stepping=False):
    """Ring level fed by the bias block, with its phases loaded like the slice.

    The ring starts either kicked into its differential mode or from a snapshot of its
    running state, which settles within two cycles. Source stepping finds the same
    operating point in a third of the iterations that gmin stepping takes.
    """
    if not 0 <= band <= 7 or not 0 <= code <= CODE_FULL or not 0 <= fine <= FINE_UNITS:
        raise ValueError(f"band {band}, coarse code {code} or fine code {fine} out of range")
    if start == "kick":
        initial = ".ic v(xring.ph0)=0 v(xring.ph4)={vdd}"
    elif start == "running":
        initial = ".ic " + " ".join(f"v(xring.ph{k})={{{share:g}*vdd}}"
                                    for k, share in enumerate(RUNNING_STATE))
    else:
        raise ValueError(f"unknown start {start}")
    header, cells = context
    options = ".option noopiter gminsteps=0" if source_stepping else ""
    ring_text = (spice.ROOT / "ip" / "ring.sp").read_text()
    level = lambda on: "{vdd}" if on else "0"
    sources = [f"Vband{k} band{k} 0 {level((band >> k) & 1)}" for k in range(3)]
    sources += [f"Vcoarse{k} coarse{k} 0 {level((code >> k) & 1)}" for k in range(CODE_BITS)]
    sources += [f"Vfine{k} fine{k} 0 {level(fine > k)}" for k in range(FINE_UNITS)]
    loads = []
    for k in range(PHASES):
        loads.append(f"Csampler{k} ck{k} 0 {{2f*capacitor_scale}}")
        loads.append(f"Cflop{k} ck{k} 0 {{3f*capacitor_scale}}")
        loads.append(f"Cw_ck{k} ck{k} 0 {{3f*capacitor_scale*wire_scale}}")
    coarse = " ".join(f"coarse{k}" for k in reversed(range(CODE_BITS)))
    fines = " ".join(f"fine{k}" for k in reversed(range(FINE_UNITS)))
    phases = " ".join(f"ck{k}" for k in reversed(range(PHASES)))
    vectors = " ".join(f"v(ck{k})" for k in range(PHASES))
    return f"""* GAYLE ring frequency and phases
{header}
{cells}
{ring_text}
{options}
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
xbias iref ictle igain ibase vcm_in vdd 0 bias
Cw_ibase ibase 0 {{1f*capacitor_scale*wire_scale}}
xring band2 band1 band0 {coarse}
+ {fines}
+ ibase {phases} vdd 0 ring
{chr(10).join(sources)}
{chr(10).join(loads)}

* An exactly symmetric start stays at the common-mode point.
{initial}
.tran 1p {stop:g} 0 1p
.control
set filetype=binary
run
write ring.raw {vectors} i(vdd)
.endc
.end
"""


def rising_crossings(time, wave, level):
    """Times where wave rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 3:
        raise ValueError("time and wave must be equal-length vectors")
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settled_period(time, wave, vdd, settle_fraction=SETTLE, min_cycles=4):
    """Mean period over the settled part of a full-swing clock."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    start = time[0] + settle_fraction * (time[-1] - time[0])
    tail = wave[time >= start]
    if tail.size == 0 or tail.min() > 0.1 * vdd or tail.max() < 0.9 * vdd:
        raise spice.SpiceError("clock does not swing rail to rail in the settled window")
    edges = rising_crossings(time, wave, vdd / 2)
    edges = edges[edges >= start]
    if edges.size < min_cycles + 1:
        raise spice.SpiceError(f"only {edges.size} rising edges in the settled window")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def phase_errors(time, waves, vdd, settle_fraction=SETTLE):
    """Spacing error of each phase after the one before, in UI (a quarter period)."""
    period = settled_period(time, waves[0], vdd, settle_fraction)
    start = time[0] + settle_fraction * (time[-1] - time[0])
    reference = rising_crossings(time, waves[0], vdd / 2)
    reference = reference[reference >= start][0]
    offsets = []
    for wave in waves:
        edges = rising_crossings(time, wave, vdd / 2)
        edges = edges[edges >= reference]
        if edges.size == 0:
            raise spice.SpiceError("a phase has no rising edge after the reference")
        offsets.append((edges[0] - reference) % period)
    offsets = np.array(offsets)
    spacing = offsets - np.roll(offsets, 1)
    spacing[0] += period
    step = period / len(waves)
    return (spacing - step) / (period / 4), period


def _vdd(header):
    match = re.search(r"(?im)^\.param\b.*\bvdd\s*=\s*([-+0-9.eE]+)", header)
    if not match:
        raise spice.SpiceError("corner header has no vdd")
    return float(match.group(1))


def _simulate(context, workdir, band, code, stop):
    workdir = Path(workdir) / f"band{band}_code{code}"
    spice.run(ring_deck(context, band, code, stop), workdir, name="ring")
    raw = spice.read_raw(workdir / "ring.raw")
    try:
        waves = [raw[f"v(ck{k})"] for k in range(PHASES)]
        return raw["time"], waves, raw["i(vdd)"], _vdd(context[0])
    except KeyError as exc:
        raise spice.SpiceError(f"raw file lacks {exc}") from exc


def ring_frequency(context, workdir, band, code, stop=3e-9):
    """Frequency of buffered ck0 once settled."""
    time, waves, _, vdd = _simulate(context, workdir, band, code, stop)
    return 1.0 / settled_period(time, waves[0], vdd)


def ring_phases(context, workdir, band, code, stop=3e-9):
    """Frequency, the eight spacing errors in UI and the supply current."""
    time, waves, current, vdd = _simulate(context, workdir, band, code, stop)
    errors, period = phase_errors(time, waves, vdd)
    start = time[0] + SETTLE * (time[-1] - time[0])
    settled = time >= start
    supply = -np.trapezoid(current[settled], time[settled]) / (time[settled][-1] - time[settled][0])
    return {"frequency": 1.0 / period, "errors_ui": errors,
            "worst_ui": float(np.max(np.abs(errors))), "supply_current": supply}


def code_for(frequencies, target_hz):
    """DAC code at the target from frequencies at codes 0, 512 and 1023 (quadratic)."""
    codes = np.array([0.0, 512.0, float(CODE_FULL)])
    values = np.asarray(frequencies, dtype=float)
    if values.shape != (3,) or not np.all(np.diff(values) > 0):
        raise ValueError(f"frequencies must rise with code, got {frequencies}")
    if not values[0] <= target_hz <= values[2]:
        return None
    grid = np.arange(CODE_FULL + 1)
    curve = np.polyval(np.polyfit(codes, values, 2), grid)
    return int(grid[np.argmin(np.abs(curve - target_hz))])


def band_and_code(context, workdir, target_hz, first_band=3, stop=3e-9):
    """Band whose 20..80 % coarse window holds the target, and the coarse code there.

    The fine code stays at its mid code throughout.
    """
    low, high = (round(edge * CODE_FULL) for edge in WINDOW)
    tried = {}
    band = first_band
    runs = 0
    while band in BANDS and band not in tried:
        sweep = [ring_frequency(context, workdir, band, code, stop) for code in (0, 512, CODE_FULL)]
        runs += 3
        tried[band] = sweep
        code = code_for(sweep, target_hz)
        if code is not None and low <= code <= high:
            check = ring_frequency(context, workdir, band, code, stop)
            return {"band": band, "code": code, "frequency": check, "runs": runs + 1, "sweeps": tried}

        # Jump by the number of 6 % band steps between the mid code and the target, at least one.
        # A slower band is a higher band number.
        steps = round(np.log(sweep[1] / target_hz) / np.log(1.06))
        if steps == 0:
            steps = 1 if target_hz < sweep[1] else -1
        band = min(max(band + steps, 0), 7)
    raise spice.SpiceError(f"no band holds {target_hz:g} Hz in its DAC window: {tried}")


def mean_period(time, waves, vdd, start):
    """Period from the rising edges of every phase after start, each phase fitted on its own."""
    periods = []
    for wave in waves:
        edges = rising_crossings(time, wave, vdd / 2)
        edges = edges[edges >= start]
        if edges.size < 2:
            raise spice.SpiceError(f"only {edges.size} rising edges after {start:.3g} s")
        periods.append(np.polyfit(np.arange(edges.size), edges, 1)[0])
    periods = np.array(periods)
    if np.ptp(periods) > 0.01 * periods.mean():
        raise spice.SpiceError(f"phases disagree on the period: {periods}")
    return float(periods.mean())


def window_period(time, waves, vdd, start, stop):
    """Mean period of every phase's rising edges inside [start, stop], and its drift.

    The drift is how far in ppm the period moved against the same window half its length
    earlier, which shows a ring that has not settled.
    """
    def period_in(begin, end):
        periods = []
        for wave in waves:
            edges = rising_crossings(time, wave, vdd / 2)
            edges = edges[(edges >= begin) & (edges <= end)]
            if edges.size < 2:
                raise spice.SpiceError(f"only {edges.size} rising edges between {begin:.4g} and "
                                       f"{end:.4g} s")
            periods.append(np.polyfit(np.arange(edges.size), edges, 1)[0])
        periods = np.array(periods)
        if np.ptp(periods) > 0.01 * periods.mean():
            raise spice.SpiceError(f"phases disagree on the period: {periods}")
        return float(periods.mean())

    period = period_in(start, stop)
    shift = (stop - start) / 2
    earlier = period_in(start - shift, stop - shift)
    return period, (period / earlier - 1) * 1e6


def settled_frequency(time, waves, vdd, start, stop, max_drift_ppm=SETTLED_DRIFT_PPM):
    """Frequency of the phases' rising edges over [start, stop], and its drift in ppm.

    The window half its length earlier must lie inside the record too, because the drift
    is read against it, and a ring that still drifts more than max_drift_ppm fails.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or not np.all(np.isfinite(time)):
        raise TableError("the settled run's time vector is garbled")
    if np.any(np.diff(time) <= 0):
        raise TableError("the settled run's time does not rise")
    if not waves or any(np.shape(wave) != time.shape or not np.all(np.isfinite(wave))
                        for wave in waves):
        raise TableError("a phase of the settled run is missing or garbled")
    if not 0 < start < stop or start - (stop - start) / 2 < time[0] or stop > time[-1]:
        raise TableError(f"window {start:.4g} to {stop:.4g} s does not fit the run's "
                         f"{time[0]:.4g} to {time[-1]:.4g} s")
    period, drift = window_period(time, waves, vdd, start, stop)
    if not abs(drift) <= max_drift_ppm:
        raise TableError(f"the ring still drifts {drift:+.0f} ppm in the settled window")
    return 1 / period, drift


def table_scale(settled_hz, table_hz, limit=SCALE_LIMIT):
    """Ratio of a settled ring's frequency to the table's at the same codes."""
    for name, value in (("settled frequency", settled_hz), ("table frequency", table_hz)):
        if not np.isfinite(value) or value <= 0:
            raise TableError(f"{name} {value!r} is not a positive frequency")
    scale = settled_hz / table_hz
    if abs(scale - 1) > limit:
        raise TableError(f"the settled ring runs {(scale - 1) * 1e6:+.0f} ppm off the table, "
                         f"beyond the {limit * 1e6:.0f} ppm that a scale may correct")
    return float(scale)


def settling_profile(time, waves, vdd, width, start, stop):
    """(window end, period) of windows width long stepping by width from start up to stop."""
    ends = np.arange(stop, start + width - 1e-15, -width)[::-1]
    profile = []
    for end in ends:
        period, _ = window_period(time, waves, vdd, end - width, end)
        profile.append((float(end), period))
    return profile


def dac_codes():
    """(coarse, fine) codes whose DAC current builds the table.

    Both ends of every thermometer level, each binary bit on its own above the mid code,
    and every fine code at the mid code. The tuning codes are among them.
    """
    codes = []
    for level in range(2 ** THERMOMETER_BITS):
        codes += [(level * SEGMENT, FINE_MID), (level * SEGMENT + SEGMENT - 1, FINE_MID)]
    codes += [(COARSE_MID + (1 << bit), FINE_MID) for bit in range(BINARY_BITS)]
    codes += [(COARSE_MID, fine) for fine in range(FINE_UNITS + 1)]
    return codes


def dac_deck(context, codes):
    """Bias and DAC alone, stepped through the codes in one DC sweep.

    Each code holds over one unit of the sweep and is read half way, away from the
    corners of the table, which ngspice rounds over a tenth of a unit. The output current
    shows as the voltage across the degeneration of the DAC's output diode.
    """
    header, cells = context
    level = f"{_vdd(header):g}"

    def table(states):
        return " ".join(f"({2 * index},{level if on else 0}) ({2 * index + 1},{level if on else 0})"
                        for index, on in enumerate(states))

    sources = [f"Ecoarse{k} coarse{k} 0 TABLE {{v(step)}} = "
               + table([(code >> k) & 1 for code, _ in codes]) for k in range(CODE_BITS)]
    sources += [f"Efine{k} fine{k} 0 TABLE {{v(step)}} = "
                + table([fine > k for _, fine in codes]) for k in range(FINE_UNITS)]
    coarse = " ".join(f"coarse{k}" for k in reversed(range(CODE_BITS)))
    fines = " ".join(f"fine{k}" for k in reversed(range(FINE_UNITS)))
    return f"""* GAYLE DAC output current against code
{header}
{cells}
* Quarter steps through each change of code, and up to 200 iterations a point, keep the
* sweep from falling back to gmin stepping, which can fail at a point of a long sweep.
.option itl2=200
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
xbias iref ictle igain ibase vcm_in vdd 0 bias
Vstep step 0 0
{chr(10).join(sources)}
xdac {coarse}
+ {fines}
+ ibase ictl vdd 0 current_dac
.dc Vstep 0 {2 * len(codes) - 1} 0.25
.control
set filetype=binary
run
write dac.raw v(xdac.out)
.endc
.end
"""


def dac_currents(context, workdir, codes):
    """DAC output (as the voltage across its output degeneration) at each code."""
    workdir = Path(workdir)
    spice.run(dac_deck(context, codes), workdir, name="dac")
    raw = spice.read_raw(workdir / "dac.raw")
    if "v(xdac.out)" not in raw or len(raw) < 2:
        raise spice.SpiceError("DAC sweep lacks v(xdac.out)")
    step = next(iter(raw.values()))
    wanted = 2 * np.arange(len(codes)) + 0.5
    index = np.searchsorted(step, wanted - 1e-6)
    if np.any(index >= step.size):
        raise spice.SpiceError("DAC sweep stopped short of its codes")
    if not np.allclose(step[index], wanted):
        raise spice.SpiceError("DAC sweep missed a point where a code is read")
    values = raw["v(xdac.out)"][index]
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise spice.SpiceError("DAC sweep gave a non-positive output")
    return dict(zip(codes, values))


def coarse_currents(level_ends, mid_output, bit_outputs):
    """DAC output at every coarse code from its measured parts.

    level_ends holds the output at the first and last code of each thermometer level,
    and bit_outputs the output with each binary bit on by itself above the mid code,
    whose own output is mid_output. The output mirror compresses the DAC's sum, which
    shows as level spans that shrink from level to level. We undo a quadratic compression
    fitted to the spans, share each level's span among the bits by their own weights, and
    compress again, so every bit keeps its weight at every level.
    """
    ends = np.asarray(level_ends, dtype=float)
    bits = np.asarray(bit_outputs, dtype=float)
    levels = 2 ** THERMOMETER_BITS
    if ends.shape != (levels, 2) or bits.shape != (BINARY_BITS,):
        raise ValueError(f"need {levels} level ends and {BINARY_BITS} bit outputs")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(bits)) and np.isfinite(mid_output)):
        raise ValueError("DAC parts are not finite")
    spans = ends[:, 1] - ends[:, 0]
    if np.any(spans <= 0):
        raise ValueError(f"a thermometer level does not rise: {spans}")

    # output = start + x - k x^2, where x adds up the DAC's parts
    start = ends[0, 0]
    centres = ends.mean(axis=1) - start
    scale, slope = np.linalg.lstsq(np.column_stack([np.ones(levels), -2 * centres]), spans,
                                   rcond=None)[0]
    k = slope / scale

    def to_sum(output):
        rise = np.asarray(output, dtype=float) - start
        if abs(k * (ends[-1, 1] - start)) < 1e-12:
            return rise
        discriminant = 1 - 4 * k * rise
        if np.any(discriminant <= 0):
            raise ValueError("DAC output bends too far to undo its compression")
        return (1 - np.sqrt(discriminant)) / (2 * k)

    weights = to_sum(bits) - to_sum(mid_output)
    if np.any(weights <= 0):
        raise ValueError(f"a binary bit adds no current: {weights}")
    low = np.arange(SEGMENT)
    share = ((low[:, None] >> np.arange(BINARY_BITS)) & 1) @ weights / weights.sum()
    first, last = to_sum(ends[:, 0]), to_sum(ends[:, 1])
    total = first[:, None] + (last - first)[:, None] * share[None, :]
    return (start + total - k * total ** 2).ravel()


def fit_tuning(currents, frequencies):
    """Each band's frequency as a quadratic in the log of the DAC output.

    currents maps the tuning codes and the mid code to the DAC output, frequencies maps
    (band, code) to Hz for both tuning codes in every band and the mid code in the
    curvature band, whose curvature every band shares. Returns rows of (a, slope, curvature)
    about the log of the mid code's output.
    """
    low, high = TUNING_CODES
    centre = np.log(currents[COARSE_MID])
    x_low, x_high, x_mid = (np.log(currents[code]) - centre for code in (low, high, COARSE_MID))
    if not x_low < x_mid < x_high:
        raise ValueError("DAC output does not rise from the low to the mid to the high tuning code")
    band = CURVATURE_BAND
    rows = np.array([[1, x, x * x] for x in (x_low, x_mid, x_high)])
    values = np.log([frequencies[(band, low)], frequencies[(band, COARSE_MID)],
                     frequencies[(band, high)]])
    curvature = np.linalg.solve(rows, values)[2]
    coefficients = []
    for band in BANDS:
        f_low, f_high = frequencies[(band, low)], frequencies[(band, high)]
        if not 0 < f_low < f_high:
            raise ValueError(f"band {band} does not speed up with code: {f_low:g} to {f_high:g} Hz")
        y_low = np.log(f_low) - curvature * x_low ** 2
        y_high = np.log(f_high) - curvature * x_high ** 2
        slope = (y_high - y_low) / (x_high - x_low)
        coefficients.append((y_low - slope * x_low, slope, curvature))
    return np.array(coefficients), centre


def tuning_table(coefficients, centre, coarse_output, fine_output):
    """ring_hz by band and coarse code, and fine_ppm against the fine mid code.

    The fine units are read on the curvature band at the coarse mid code.
    """
    coarse_output = np.asarray(coarse_output, dtype=float)
    fine_output = np.asarray(fine_output, dtype=float)
    if coarse_output.shape != (CODE_FULL + 1,) or fine_output.shape != (FINE_UNITS + 1,):
        raise ValueError("need the DAC output at every coarse and every fine code")
    if np.any(coarse_output <= 0) or np.any(fine_output <= 0):
        raise ValueError("DAC output must be positive")

    def frequency(row, output):
        x = np.log(output) - centre
        return np.exp(row[0] + row[1] * x + row[2] * x * x)

    ring_hz = np.array([frequency(row, coarse_output) for row in coefficients])
    fine_hz = frequency(coefficients[CURVATURE_BAND], fine_output)
    fine_ppm = (fine_hz / fine_hz[FINE_MID] - 1) * 1e6
    fine_ppm[FINE_MID] = 0.0
    return ring_hz, fine_ppm


def tuning_frequency(context, workdir, band, code, expected_hz):
    """Frequency of one band and code from a short run started in the running state.

    The run settles for two cycles of the expected period and is read over just over two
    more, which leaves two edges on every phase while the estimate is within 2%. A run
    that comes out slower than that is made again with a longer window.
    """
    period = 1 / expected_hz
    settle = 2 * period
    run_dir = Path(workdir) / f"band{band}_code{code}"
    for window in (2.05 * period, 3.5 * period):
        spice.run(ring_deck(context, band, code, settle + window, start="running",
                            source_stepping=True), run_dir, name="ring")
        raw = spice.read_raw(run_dir / "ring.raw")
        try:
            waves = [raw[f"v(ck{k})"] for k in range(PHASES)]
        except KeyError as exc:
            raise spice.SpiceError(f"raw file lacks {exc}") from exc
        edges = [rising_crossings(raw["time"], wave, _vdd(context[0]) / 2) for wave in waves]
        if min(np.count_nonzero(times >= settle) for times in edges) >= 2:
            return 1 / mean_period(raw["time"], waves, _vdd(context[0]), settle)
    raise spice.SpiceError(f"band {band} code {code} ran far slower than {expected_hz:g} Hz")


def frequency_table(context, workdir):
    """(ring_hz, fine_ppm) of the slice model from DC DAC sweeps and short ring runs.

    The DAC output comes from one DC sweep over its levels, bits and fine units, so every
    part enters with its own weight. Two runs a band at the tuning codes, and one more at
    the mid code of the curvature band, give frequency against DAC output. The runs are
    read before the floating plates of the band capacitors that are off have settled, so
    at tt band 0 reads about 500 ppm fast against the ring 2.5 ns later, band 3 about 150
    ppm and band 7 under 20 ppm.
    """
    workdir = Path(workdir)
    codes = dac_codes()
    output = dac_currents(context, workdir / "dac", codes)
    ends = [[output[(level * SEGMENT, FINE_MID)], output[(level * SEGMENT + SEGMENT - 1, FINE_MID)]]
            for level in range(2 ** THERMOMETER_BITS)]
    middle = output[(COARSE_MID, FINE_MID)]
    bits = [output[(COARSE_MID + (1 << bit), FINE_MID)] for bit in range(BINARY_BITS)]
    coarse_output = coarse_currents(ends, middle, bits)
    fine_output = [output[(COARSE_MID, fine)] for fine in range(FINE_UNITS + 1)]

    # Each run's length comes from the nearest run already made: the curvature band's mid
    # code from a nominal 4 GHz less 5%, then its tuning codes, then band by band outwards.
    ring_dir = workdir / "ring"
    frequencies = {}
    centre = (CURVATURE_BAND, COARSE_MID)
    frequencies[centre] = tuning_frequency(context, ring_dir, *centre, expected_hz=3.8e9)
    for code, ratio in zip(TUNING_CODES, (0.89, 1.09)):
        frequencies[(CURVATURE_BAND, code)] = tuning_frequency(
            context, ring_dir, CURVATURE_BAND, code, frequencies[centre] * ratio)
    for band in [*range(CURVATURE_BAND - 1, -1, -1), *range(CURVATURE_BAND + 1, len(BANDS))]:
        outward = -1 if band < CURVATURE_BAND else 1
        neighbour, further = band - outward, band - 2 * outward
        for code in TUNING_CODES:
            step = BAND_STEP ** -outward
            if (further, code) in frequencies:
                step = frequencies[(neighbour, code)] / frequencies[(further, code)]
            expected = frequencies[(neighbour, code)] * step
            frequencies[(band, code)] = tuning_frequency(context, ring_dir, band, code, expected)
    currents = {code: coarse_output[code] for code in (*TUNING_CODES, COARSE_MID)}
    coefficients, centre_log = fit_tuning(currents, frequencies)
    return tuning_table(coefficients, centre_log, coarse_output, fine_output)
