"""Ring oscillator characterisation: frequency, phase spacing, band and DAC code."""

import re
from pathlib import Path

import numpy as np

from model import spice

PHASES = 8
CODE_BITS = 10
CODE_FULL = 2 ** CODE_BITS - 1
WINDOW = (0.2, 0.8)
BANDS = range(8)
SETTLE = 1 / 3


def ring_deck(context, band, code, stop=3e-9):
    """Ring level fed by the bias block, with its phases loaded like the slice."""
    if not 0 <= band <= 7 or not 0 <= code <= CODE_FULL:
        raise ValueError(f"band {band} or code {code} out of range")
    header, cells = context
    ring_text = (spice.ROOT / "ip" / "ring.sp").read_text()
    bits = [f"Vband{k} band{k} 0 {{{'vdd' if (band >> k) & 1 else 0}}}" for k in range(3)]
    bits += [f"Vcode{k} code{k} 0 {{{'vdd' if (code >> k) & 1 else 0}}}" for k in range(CODE_BITS)]
    loads = []
    for k in range(PHASES):
        loads.append(f"Csampler{k} ck{k} 0 {{2f*capacitor_scale}}")
        loads.append(f"Cflop{k} ck{k} 0 {{3f*capacitor_scale}}")
        loads.append(f"Cw_ck{k} ck{k} 0 {{3f*capacitor_scale*wire_scale}}")
    codes = " ".join(f"code{k}" for k in reversed(range(CODE_BITS)))
    phases = " ".join(f"ck{k}" for k in reversed(range(PHASES)))
    vectors = " ".join(f"v(ck{k})" for k in range(PHASES))
    return f"""* GAYLE ring frequency and phases
{header}
{cells}
{ring_text}
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
xbias iref ictle igain ibase vcm_in vdd 0 bias
Cw_ibase ibase 0 {{1f*capacitor_scale*wire_scale}}
xring band2 band1 band0 {codes} ibase {phases} vdd 0 ring
{chr(10).join(bits)}
{chr(10).join(loads)}

* Kick the differential mode, because an exactly symmetric start stays at the common-mode point.
.ic v(xring.ph0)=0 v(xring.ph4)={{vdd}}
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
    """Band whose 20..80 % DAC window holds the target, and the code there."""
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
