"""AC response and operating point of the gain chain, pad to sampler inputs."""

import argparse
import tempfile
import sys
from pathlib import Path

import numpy as np

from characterise import spice

CHAIN_CELLS = ["bias", "ctle", "gain_stage", "gain_select"]
LOAD_CELLS = ["rx_term", "strongarm"]
CODE_BITS = 4
# joint boost code: 0 to 15 is the CTLE code with reach low, 16 to 31 is reach high with
# the CTLE code at 15 and the third stage's code at boost - 16
BOOST_CODES = 32
LONG_REACH = 2 ** CODE_BITS
SAMPLERS = 8
IREF = 20e-6
SAMPLER_INPUTS = ("sp", "sn")
SECOND_CTLE = ("c2p", "c2n")
SAMPLER_BUS_STAND_IN = 8.7e-15  # eight StrongARMs per side, four evaluating, at tt


def has_cell(cells_text, name):
    return any(line.split()[:2] == [".subckt", name]
               for line in cells_text.lower().splitlines() if line.strip())


def local_context(corner="tt", wire_scale=None):
    """Header and cells as signoff would give them, for runs outside signoff."""
    names = list(CHAIN_CELLS)
    for name in LOAD_CELLS:
        if (spice.ROOT / "ip" / f"{name}.sp").is_file():
            names.append(name)
    return spice.header(corner, wire_scale), spice.cells(names)


def split_boost(boost, third_always=False):
    """(CTLE code, reach, third-stage code) of a joint boost code.

    With third_always the third stage stays selected at the codes below 16 too, at its
    own code 0, as in a chain that has no selector.
    """
    if not 0 <= int(boost) < BOOST_CODES or int(boost) != boost:
        raise ValueError(f"boost code {boost!r} is outside 0..{BOOST_CODES - 1}")
    boost = int(boost)
    if boost < LONG_REACH:
        return boost, int(bool(third_always)), 0
    return LONG_REACH - 1, 1, boost - LONG_REACH


def code_sources(code, third_always=False):
    """Sources on the CTLE code, the reach bit and the third stage's code for a boost code."""
    ctle, reach, third = split_boost(code, third_always)
    lines = []
    for bit in range(CODE_BITS):
        level = "{vdd}" if (ctle >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} ctle{bit} 0 {level}")
    lines.append(f"Vreach reach 0 {'{vdd}' if reach else 0}")
    for bit in range(CODE_BITS):
        level = "{vdd}" if (third >> bit) & 1 else "0"
        lines.append(f"Vtcode{bit} tcode{bit} 0 {level}")
    return "\n".join(lines) + "\n"


def front_end(cells_text, cal=False):
    """Pad to the first CTLE's inputs: rx_term when it exists, else its R and C stand-in."""
    if has_cell(cells_text, "rx_term"):
        return (f"Vcal cal 0 {'{vdd}' if cal else 0}\n"
                "xterm padp padn tp tn vcm_in cal vdd 0 rx_term\n")
    if cal:
        raise ValueError("the rx_term stand-in has no calibration switches")
    # stand-in for the missing rx_term, its coupling network only
    return ("Rtermp padp ctap {50*resistor_scale}\nRtermn padn ctap {50*resistor_scale}\n"
            "Cctap ctap 0 {1p*capacitor_scale}\n"
            "Ccoupp padp tp {500f*capacitor_scale}\nCcoupn padn tn {500f*capacitor_scale}\n"
            "Rbiasp tp vcm_in {200k*resistor_scale}\nRbiasn tn vcm_in {200k*resistor_scale}\n")


def sampler_load(cells_text, samplers=True):
    """Eight samplers on the bus, half evaluating as in operation, or their stand-in."""
    if samplers and has_cell(cells_text, "strongarm"):
        # own supply, so the chain's current is read alone
        lines = ["Vddsampler vddsampler 0 {vdd}", "Vckhigh ckhigh 0 {vdd}", "Vcklow cklow 0 0"]
        for index in range(SAMPLERS):
            clock = "ckhigh" if index % 2 else "cklow"
            lines.append(f"xsampler{index} sp sn {clock} sa{index}p sa{index}n "
                         "vddsampler 0 0 0 0 vddsampler 0 strongarm")
        return "\n".join(lines) + "\n"
    return (f"Csamplerp sp 0 {{{SAMPLER_BUS_STAND_IN:g}*capacitor_scale}}\n"
            f"Csamplern sn 0 {{{SAMPLER_BUS_STAND_IN:g}*capacitor_scale}}\n")


def chain_netlist(cells_text, code, cal=False, samplers=True, third_always=False):
    """Bias, termination, chain and sampler bus at a boost code, with cal high or low.

    samplers=False puts the capacitor stand-in on the bus. Settled large-signal runs
    need only the load's capacitance, and the stand-in has a tenth of the devices.
    """
    return ("Vdd vdd 0 {vdd}\n"
            f"Iref vdd iref {IREF:g}\n"
            "xbias iref ictle igain ibase vcm_in vdd 0 bias\n"
            + code_sources(code, third_always)
            + front_end(cells_text, cal)
            + "xctle1 tp tn c1p c1n ctle3 ctle2 ctle1 ctle0 ictle vdd 0 ctle stage=1\n"
            "xctle2 c1p c1n c2p c2n ctle3 ctle2 ctle1 ctle0 ictle vdd 0 ctle stage=2\n"
            "xctle3 c2p c2n c3p c3n tcode3 tcode2 tcode1 tcode0 ictle vdd 0 ctle stage=3\n"
            "xgain1 c2p c2n c3p c3n g1p g1n reach igain vdd 0 gain_select\n"
            "xgain2 g1p g1n sp sn igain vdd 0 gain_stage\n"
            + sampler_load(cells_text, samplers)
            # wire loads between blocks and on the sampler bus
            + "".join(f"Cw_{net} {net} 0 {{1f*capacitor_scale*wire_scale}}\n"
                      for net in ("tp", "tn", "c1p", "c1n", "c2p", "c2n", "c3p", "c3n",
                                  "g1p", "g1n"))
            + "Cw_sp sp 0 {4f*capacitor_scale*wire_scale}\n"
            "Cw_sn sn 0 {4f*capacitor_scale*wire_scale}\n")


def log_grid(start=1e6, stop=40e9, per_decade=40):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def chain_ac(context, workdir, code, freqs=None, cal=False, output=SAMPLER_INPUTS,
             third_always=False):
    """Frequencies and complex gain from the pad differential voltage to the sampler inputs.

    With cal high the gain is the leak of the termination's calibration switches. output
    names another differential pair of the chain to read instead (SECOND_CTLE).
    """
    if context is None or len(context) != 2:
        raise ValueError("context must be a (header, cells) pair")
    if tuple(output) not in (SAMPLER_INPUTS, SECOND_CTLE):
        raise ValueError(f"output {output!r} is not a differential pair of the chain")
    positive, negative = (f"v({node})" for node in output)
    header, cells_text = context
    grid = log_grid() if freqs is None else np.asarray(freqs, dtype=float)
    if grid.size < 2 or np.any(grid <= 0):
        raise ValueError("the frequency grid needs two or more positive points")
    start, stop = grid[0], grid[-1]
    per_decade = max(1, int(round((grid.size - 1) / np.log10(stop / start))))
    deck = ("* chain pad to sampler inputs, AC\n" + header + cells_text + "\n"
            + chain_netlist(cells_text, code, cal, third_always=third_always)
            # the pad source rests at zero differential on the termination's own tap
            + "Vpadp padp padmid dc 0 ac 0.5\nVpadn padn padmid dc 0 ac -0.5\n"
            "Rpadmid padmid 0 1g\n"
            + ".control\n"
            f"ac dec {per_decade} {start:g} {stop:g}\n"
            f"write chain_ac.raw v(padp) v(padn) {positive} {negative}\n"
            ".endc\n.end\n")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "chain_ac.raw").unlink(missing_ok=True)
    spice.run(deck, workdir, name="chain_ac")
    raw = spice.read_raw(workdir / "chain_ac.raw")
    for name in ("frequency", "v(padp)", "v(padn)", positive, negative):
        if name not in raw:
            raise spice.SpiceError(f"chain_ac.raw in {workdir} lacks {name}")
    frequencies = np.real(raw["frequency"])
    response = (raw[positive] - raw[negative]) / (raw["v(padp)"] - raw["v(padn)"])
    if freqs is not None:
        response = (np.interp(grid, frequencies, response.real)
                    + 1j * np.interp(grid, frequencies, response.imag))
        frequencies = grid
    if not np.all(np.isfinite(response)):
        raise spice.SpiceError("the chain's AC response holds non-finite points")
    return frequencies, response


def gain_db(frequencies, response, at):
    if not frequencies[0] <= at <= frequencies[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequencies), 20 * np.log10(np.abs(response))))


def chain_operating_point(context, workdir, code=15, third_always=False, quiet=False):
    """Output common mode (V) and supply current (A) of the chain with its bias."""
    header, cells_text = context
    deck = ("* chain operating point\n" + header + cells_text + "\n"
            + chain_netlist(cells_text, code, third_always=third_always)
            + "Vpadp padp 0 0\nVpadn padn 0 0\n"
            + ".control\nop\n"
            "let output_cm = (v(sp) + v(sn)) / 2\n"
            "let supply_current = -i(Vdd)\n"
            "print output_cm supply_current\n"
            ".endc\n.end\n")
    _, figures = spice.run(deck, workdir, name="chain_op")
    missing = {"output_cm", "supply_current"} - figures.keys()
    if missing:
        raise spice.SpiceError(f"operating point lacks {sorted(missing)}")
    result = {"output_cm": figures["output_cm"], "supply_current": figures["supply_current"]}
    if not quiet:
        print(f"output_cm = {result['output_cm']:.4f}")
        print(f"supply_current = {result['supply_current']:.6g}")
    return result


def cal_operating_point(context, workdir, code):
    """Differential output (V) and common mode (V) at the sampler inputs with cal high."""
    header, cells_text = context
    deck = ("* chain operating point with cal high\n" + header + cells_text + "\n"
            + chain_netlist(cells_text, code, cal=True, samplers=False)
            + "Vpadp padp 0 0\nVpadn padn 0 0\n"
            + ".control\nop\n"
            "let cal_output_diff = v(sp) - v(sn)\n"
            "let cal_output_cm = (v(sp) + v(sn)) / 2\n"
            "print cal_output_diff cal_output_cm\n"
            ".endc\n.end\n")
    _, figures = spice.run(deck, workdir, name="chain_cal_op")
    missing = {"cal_output_diff", "cal_output_cm"} - figures.keys()
    if missing:
        raise spice.SpiceError(f"operating point with cal high lacks {sorted(missing)}")
    diff, cm = figures["cal_output_diff"], figures["cal_output_cm"]
    if not (abs(diff) < 0.5 and 0 < cm < 1.5):
        raise spice.SpiceError(f"cal operating point is garbled: {diff:g} V differential, {cm:g} V common")
    return diff, cm


def chain_noise(context, workdir, code, start=1e6, stop=40e9, third_always=False):
    """Integrated differential noise (V rms) at the sampler inputs over start..stop."""
    header, cells_text = context
    deck = ("* chain noise at the sampler inputs\n" + header + cells_text + "\n"
            + chain_netlist(cells_text, code, third_always=third_always)
            + "Vpadp padp padmid dc 0 ac 0.5\nVpadn padn padmid dc 0 ac -0.5\n"
            "Rpadmid padmid 0 1g\n"
            ".control\n"
            f"noise v(sp,sn) Vpadp dec 40 {start:g} {stop:g}\n"
            "setplot noise2\n"
            "let chain_noise_v = onoise_total\n"
            "print chain_noise_v\n"
            ".endc\n.end\n")
    _, figures = spice.run(deck, workdir, name="chain_noise")
    if "chain_noise_v" not in figures:
        raise spice.SpiceError("noise run printed no total")
    noise = figures["chain_noise_v"]
    if not 0 < noise < 1:
        raise spice.SpiceError(f"noise total {noise!r} V rms is not a plausible figure")
    return noise


def boost_figures(context, workdir, boost, freqs=None, third_always=False):
    """AC response, integrated noise and operating point of the chain at one boost code.

    Codes 0 to 15 are the 14 dB mode's CTLE codes and 16 to 31 the long-reach mode's.
    The noise is referred to the pads through the gain at 8 GHz as well.
    """
    workdir = Path(workdir)
    frequencies, response = chain_ac(context, workdir, boost, freqs, third_always=third_always)
    noise = chain_noise(context, workdir, boost, third_always=third_always)
    point = chain_operating_point(context, workdir, boost, third_always, quiet=True)
    if frequencies[0] > 50e6 or frequencies[-1] < 8e9:
        raise ValueError("the frequency grid must span 50 MHz to 8 GHz")
    nyquist = np.exp(np.interp(np.log(8e9), np.log(frequencies), np.log(np.abs(response))))
    return {
        "boost": int(boost),
        "frequencies": frequencies,
        "response": response,
        "gain_50mhz_db": gain_db(frequencies, response, 50e6),
        "gain_8ghz_db": gain_db(frequencies, response, 8e9),
        "noise_v": noise,
        "noise_pad_v": noise / nyquist,
        "output_cm": point["output_cm"],
        "supply_current": point["supply_current"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--codes", default="0,4,8,12,15")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    args.workdir = args.workdir or tempfile.mkdtemp(prefix="chain_char_")
    context = spice.context() or local_context(args.corner, args.wire_scale)
    workdir = Path(args.workdir) / args.corner
    chain_operating_point(context, workdir)
    print(f"noise_code15_mv = {chain_noise(context, workdir, 15) * 1e3:.3f}")
    for code in (int(text) for text in args.codes.split(",")):
        frequencies, response = chain_ac(context, workdir, code)
        low = gain_db(frequencies, response, 50e6)
        high = gain_db(frequencies, response, 8e9)
        print(f"code{code}_gain_50mhz_db = {low:.2f}")
        print(f"code{code}_gain_8ghz_db = {high:.2f}")
        print(f"code{code}_peaking_db = {high - low:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# Large-signal transfer

LIMIT_CODE = 8


def step_levels(amplitudes, hold, edge, rest):
    """Alternating +a, -a steps at the pads, so the coupling capacitors stay near balance."""
    points = [(0.0, 0.0), (rest, 0.0)]
    windows = []
    now = rest
    for amplitude in amplitudes:
        for level in (amplitude, -amplitude):
            points += [(now + edge, level), (now + hold, level)]
            windows.append((now + hold - 0.1 * hold, now + hold, level))
            now += hold
    return points, windows, now


def limit_deck(context, code, points, stop):
    header, cells = context
    pwl_p = " ".join(f"{t:.6e} {level / 2:.6f}" for t, level in points)
    pwl_n = " ".join(f"{t:.6e} {-level / 2:.6f}" for t, level in points)
    return ("* chain large-signal steps from the pads\n" + header + cells + "\n"
            + chain_netlist(cells, code, samplers=False)
            + f"Vpadp padp 0 pwl({pwl_p})\nVpadn padn 0 pwl({pwl_n})\n"
            ".control\n"
            f"tran 1p {stop:.6e} 0 1p\n"
            "write limit.raw v(padp) v(padn) v(sp) v(sn)\n"
            ".endc\n.end\n")


def chain_limit(context, workdir, code=8, amplitudes=None, hold=0.5e-9, edge=15e-12, rest=1e-9):
    """Settled differential output against pad input for steps of rising size.

    The gain stages are AC coupled, so a DC sweep shows nothing. Each step is held
    for 0.5 ns, which is long against the chain's settling and short against the
    coupling's 100 ns, and the output is averaged over the last tenth of the hold.
    Returns (vin, vout) sorted by vin, with the rest level taken as zero.
    """
    amplitudes = np.geomspace(2e-3, 0.3, 12) if amplitudes is None else np.asarray(amplitudes)
    points, windows, stop = step_levels(amplitudes, hold, edge, rest)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "limit.raw").unlink(missing_ok=True)
    spice.run(limit_deck(context, code, points, stop), workdir, name="limit")
    raw = spice.read_raw(workdir / "limit.raw")
    for name in ("time", "v(padp)", "v(padn)", "v(sp)", "v(sn)"):
        if name not in raw:
            raise spice.SpiceError(f"limit.raw in {workdir} lacks {name}")
    t = np.real(raw["time"])
    if t[-1] < stop * (1 - 1e-6):
        raise spice.SpiceError(f"transient in {workdir} stopped at {t[-1]:g} s of {stop:g} s")
    vin_wave = np.real(raw["v(padp)"] - raw["v(padn)"])
    vout_wave = np.real(raw["v(sp)"] - raw["v(sn)"])

    def settled(wave, low, high):
        inside = (t >= low) & (t <= high)
        if np.count_nonzero(inside) < 3:
            raise spice.SpiceError(f"too few time points between {low:g} and {high:g} s")
        return float(np.mean(wave[inside]))

    resting = settled(vout_wave, 0.9 * rest, rest)
    vin = [0.0] + [settled(vin_wave, low, high) for low, high, _ in windows]
    vout = [0.0] + [settled(vout_wave, low, high) - resting for low, high, _ in windows]
    order = np.argsort(vin)
    return np.asarray(vin)[order], np.asarray(vout)[order]
