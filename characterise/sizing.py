"""Gain chain sizing from first principles, written to doc/sizing_report.rst."""

import argparse
import tempfile
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from characterise import chain_char, mismatch, sampler_char, slice_char, spice

BIT_RATE = 16e9
CHAIN_BANDWIDTH = 0.7 * BIT_RATE
NYQUIST = BIT_RATE / 2
BOLTZMANN = 1.380649e-23
GAMMA = 1.0
LOAD_DROP = 0.2
VTH_SIGMA_FIN = 30e-3
WIRE_BETWEEN = 1e-15
WIRE_BUS = 4e-15
CHANNEL_POLES = (2.60e9, 13.99e9)
CHANNEL_LOSS_DB = 14.0
TX_SWING = 0.4
EYE_TARGET = 80e-3
NOISE_NEED = 1.5e-3
OFFSET_BUDGET = 10e-3

# time the sampler has to resolve, inside its 125 ps evaluation phase
SAMPLER_TSA = 120e-12
SAMPLER_CODE = 15

REPORT = spice.ROOT / "doc" / "sizing_report.rst"
COMMAND = "python3 -m characterise.sizing"


def bandwidth_shrink(bandwidth, stages):
    """Bandwidth each of `stages` equal first-order stages needs for a chain of `bandwidth`."""
    if stages < 1 or int(stages) != stages:
        raise ValueError(f"stage count {stages!r} must be a positive integer")
    if bandwidth <= 0:
        raise ValueError("bandwidth must be positive")
    return bandwidth / math.sqrt(2 ** (1 / stages) - 1)


def replica_gbw(alpha, ft):
    """Gain-bandwidth of a replica-loaded stage, fa = alpha * fT."""
    return alpha * ft


def stage_gbw(fa, beta, width_ratio):
    """Gain-bandwidth of a stage driving a next stage `width_ratio` times its own width."""
    if width_ratio < 0 or beta < 0:
        raise ValueError("beta and the width ratio cannot be negative")
    return fa * (1 + beta) / (beta + width_ratio)


def stage_gain(fa, fs, beta, width_ratio):
    """DC gain of a stage with bandwidth fs."""
    if fs <= 0:
        raise ValueError("stage bandwidth must be positive")
    return stage_gbw(fa, beta, width_ratio) / fs


def sampler_gain(gint, tsa, tint, tau):
    return gint * math.exp((tsa - tint) / tau)


def swing_need(vdd, gint, tint, tau, tsa=SAMPLER_TSA):
    """Smallest sampler input the regeneration brings to vdd in time."""
    return vdd / sampler_gain(gint, tsa, tint, tau)


@dataclass
class Process:
    """Figures measured on the replica-loaded gain stage and the sampler bus at one corner."""
    corner: str
    vdd: float
    temp_c: float
    alpha: float
    beta: float
    ft: float
    stage_gain: float
    cin_fin: float
    current_fin: float
    sampler_bus: float

    @property
    def gm_fin(self):
        # eq. 3, fa = gm / ((1 + beta) Cin)
        return 2 * math.pi * replica_gbw(self.alpha, self.ft) * (1 + self.beta) * self.cin_fin


@dataclass
class Stage:
    kind: str
    fins: float = 0.0
    gain_hf: float = 0.0
    gain_dc: float = 0.0
    degeneration: float = 1.0
    zero: float = 0.0
    current: float = 0.0
    gain_nyquist: float = 0.0
    noise: float = 0.0
    offset: float = 0.0
    noise_out: float = 0.0
    offset_out: float = 0.0


@dataclass
class Chain:
    stages_count: int
    stage_bandwidth: float
    feasible: bool
    stages: list = field(default_factory=list)
    power: float = math.nan
    dc_gain: float = math.nan
    peaking_db: float = math.nan
    swing: float = math.nan
    noise: float = math.nan
    offset: float = math.nan


def chain_kinds(count):
    return ["ctle"] * min(count, 2) + ["gain"] * max(count - 2, 0)


def size_chain(process, count, bandwidth=CHAIN_BANDWIDTH):
    """Least-energy widths for `count` stages, every node at the shrunk stage bandwidth."""
    fs = bandwidth_shrink(bandwidth, count)
    chain = Chain(count, fs, True)
    kinds = chain_kinds(count)

    # Each stage runs at the headroom-limited gain, and at most what eq. 5 allows
    # for equal widths. Widths follow backward from the sampler bus.
    fa = replica_gbw(process.alpha, process.ft)
    gain = min(process.stage_gain, stage_gain(fa, fs, process.beta, 1.0))
    denominator = process.gm_fin - 2 * math.pi * fs * gain * process.beta * process.cin_fin
    if gain < 1 or denominator <= 0:
        return Chain(count, fs, False)
    load = process.sampler_bus + WIRE_BUS
    stages = []
    for kind in reversed(kinds):
        fins = 2 * math.pi * fs * gain * load / denominator
        stages.append(Stage(kind, fins=fins, gain_hf=gain))
        load = fins * process.cin_fin + WIRE_BETWEEN
    stages.reverse()

    # Coincident CTLE poles at the stage bandwidth set each degeneration, K = fs / zero
    for stage, zero in zip((s for s in stages if s.kind == "ctle"), CHANNEL_POLES):
        stage.zero = zero
        stage.degeneration = max(1.0, fs / zero)
    for stage in stages:
        stage.gain_dc = stage.gain_hf / stage.degeneration
        stage.current = 2 * stage.fins * process.current_fin

    # gains at Nyquist, where the eye's noise lives
    for stage in stages:
        if stage.kind == "ctle":
            stage.gain_nyquist = (stage.gain_dc * abs(1 + 1j * NYQUIST / stage.zero)
                                  / abs(1 + 1j * NYQUIST / fs) ** 2)
        else:
            stage.gain_nyquist = stage.gain_dc / abs(1 + 1j * NYQUIST / fs)

    # noise and offset, input-referred per stage, then at the samplers
    kt = BOLTZMANN * (process.temp_c + 273.15)
    noise_bandwidth = math.pi / 2 * bandwidth
    for stage in stages:
        gm = process.gm_fin * stage.fins
        density = 8 * kt * GAMMA / gm + 8 * kt / (gm * stage.gain_hf)
        if stage.kind == "ctle":
            # split tails and Rs both reach the input scaled by the degeneration
            density += 8 * kt * GAMMA * (stage.degeneration - 1) ** 2 / gm
            density += 8 * kt * (stage.degeneration - 1) / gm
        stage.noise = math.sqrt(density * noise_bandwidth)
        pair = math.sqrt(2) * VTH_SIGMA_FIN / math.sqrt(stage.fins)
        tails = (stage.degeneration - 1) * pair if stage.kind == "ctle" else 0.0
        stage.offset = math.hypot(pair, tails)
    # gain stages are AC coupled at their inputs, so only offset born after the
    # last coupling reaches the samplers
    coupled = max((i for i, s in enumerate(stages) if s.kind == "gain"), default=0)
    for index, stage in enumerate(stages):
        stage.noise_out = stage.noise * math.prod(s.gain_nyquist for s in stages[index:])
        reaches = index >= coupled
        stage.offset_out = stage.offset * math.prod(s.gain_dc for s in stages[index:]) if reaches else 0.0

    chain.stages = stages
    chain.power = process.vdd * sum(s.current for s in stages)
    chain.dc_gain = math.prod(s.gain_dc for s in stages)
    response = 1.0
    for stage in stages:
        poles = 2 if stage.kind == "ctle" else 1
        if stage.kind == "ctle":
            response *= abs(1 + 1j * NYQUIST / stage.zero)
        response /= abs(1 + 1j * NYQUIST / fs) ** poles
    chain.peaking_db = 20 * math.log10(response)
    chain.swing = equalized_pad_swing(count) * chain.dc_gain
    chain.noise = math.sqrt(sum(s.noise_out ** 2 for s in stages))
    chain.offset = math.sqrt(sum(s.offset_out ** 2 for s in stages))
    return chain


def equalized_pad_swing(ctle_count):
    """Transmitter swing after the channel's loss at DC, the level a full equaliser restores."""
    shape = 1.0
    for pole in CHANNEL_POLES:
        shape *= abs(1 + 1j * NYQUIST / pole)
    dc_loss_db = CHANNEL_LOSS_DB - 20 * math.log10(shape)
    return TX_SWING * 10 ** (-dc_loss_db / 20)


# measurement benches

def bench_deck(name, header, cells_text):
    text = (spice.ROOT / "benches" / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    return title + "\n" + header + cells_text + "\n" + body


def measure(corner, workdir, context=None):
    header, cells_text = context or (spice.header(corner),
                                     spice.cells(["bias", "gain_stage", "strongarm"]))
    workdir = Path(workdir)
    _, stage = spice.run(bench_deck("stage_replica", header, cells_text),
                         workdir / "stage_replica", name="stage_replica")
    _, load = spice.run(bench_deck("stage_sampler_load", header, cells_text),
                        workdir / "stage_sampler_load", name="stage_sampler_load")
    need = {"alpha", "beta", "ft_ghz", "stage_gain", "cin_ff", "pair_ua_per_fin"}
    missing = need - stage.keys()
    if missing or "sampler_bus_ff" not in load:
        raise spice.SpiceError(f"replica benches did not print {sorted(missing) or ['sampler_bus_ff']}")
    pair_fins = cell_fins("gain_stage", "Ninp")
    current_fin = stage["pair_ua_per_fin"] * 1e-6
    corner_data = spice.corners()[corner]
    return Process(corner=corner, vdd=corner_data.vdd, temp_c=corner_data.temp,
                   alpha=stage["alpha"], beta=stage["beta"], ft=stage["ft_ghz"] * 1e9,
                   stage_gain=stage["stage_gain"], cin_fin=stage["cin_ff"] * 1e-15 / pair_fins,
                   current_fin=current_fin,
                   sampler_bus=load["sampler_bus_ff"] * 1e-15)


def last_pair_offset(context, workdir, code=15, shift=1e-3):
    """Offset sigma (V) at the sampler inputs from the last gain stage's pair, cal high.

    Both gain stages get the shift, but the second one's coupling capacitors stop the
    first one's, so the samplers see the last pair alone.
    """
    header, cells_text = context
    block = re.search(r"^\.subckt gain_stage\b.*?^\.ends gain_stage\b", cells_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ValueError("no gain_stage subcircuit in the cells")
    pair = re.search(r"^Ninp\s[^$\n]*", block.group(0), re.MULTILINE | re.IGNORECASE)
    if not pair:
        raise ValueError("gain_stage has no Ninp")
    shifted = block.group(0).replace(pair.group(0), f"{pair.group(0).rstrip()} delvtrand={shift:g} ", 1)
    workdir = Path(workdir)
    base, _ = chain_char.cal_operating_point(context, workdir / "offset_nominal", code)
    moved, _ = chain_char.cal_operating_point(
        (header, cells_text.replace(block.group(0), shifted)), workdir / "offset_shifted", code)
    fins = mismatch.device_fins(pair.group(0))
    return abs(moved - base) / shift * math.sqrt(2) * VTH_SIGMA_FIN / math.sqrt(fins)


def measure_sampler(corner, workdir, code=SAMPLER_CODE):
    """Tint, tau_reg and Gint of the StrongARM, measured as the model bench measures them.

    The sampler sits at the chain's output common mode with cal high, and its input lies
    1 mV above its threshold at trim code 16.
    """
    context = slice_char.local_context(corner)
    workdir = Path(workdir)
    _, cm = chain_char.cal_operating_point(context, workdir / "cal_op", code)
    middle = sampler_char.TRIM_MID
    threshold = sampler_char.thresholds(context, workdir / "thresholds", trim_codes=(middle,),
                                        cm=cm)[middle]
    figures = sampler_char.regeneration(context, workdir / "regeneration", cm, threshold=threshold)
    figures["cm"] = cm
    figures["vdd"] = spice.corners()[corner].vdd
    figures["swing_need"] = swing_need(figures["vdd"], figures["gint"], figures["tint"],
                                       figures["tau_reg"])
    return figures


def measure_chain(corner, workdir, codes=(0, 4, 8, 12, 15)):
    context = chain_char.local_context(corner)
    figures = chain_char.chain_operating_point(context, workdir / "chain")
    figures["noise"] = chain_char.chain_noise(context, workdir / "chain", 15)
    figures["offset"] = last_pair_offset(context, workdir / "chain")
    figures["codes"] = {}
    for code in codes:
        frequencies, response = chain_char.chain_ac(context, workdir / "chain", code)
        figures["codes"][code] = (chain_char.gain_db(frequencies, response, 50e6),
                                  chain_char.gain_db(frequencies, response, NYQUIST))
    return figures


def cell_fins(cell, device):
    text = (spice.ROOT / "ip" / f"{cell}.sp").read_text()
    match = re.search(rf"^{device}\s.*\bnfin=(\d+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no {device} with nfin in ip/{cell}.sp")
    return int(match.group(1))


# report

def table(headers, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(headers, widths)), rule]
    lines += ["  ".join(str(item).ljust(w) for item, w in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def report(processes, chains, measured, cells, samplers):
    chosen = next(c for c in chains if c.stages_count == 4)
    first = chosen.stages[0]
    noise_fins = first.fins * (chosen.noise / NOISE_NEED) ** 2
    sampler = samplers["tt"]
    largest = max(samplers, key=lambda corner: samplers[corner]["swing_need"])
    lines = [
        f".. Generated by characterise/sizing.py ({COMMAND}). Edit the script, not this file.",
        "",
        "Gain chain sizing",
        "=================",
        "",
        f"This report is generated by ``{COMMAND}``, run from the project's root. It",
        "simulates every figure below at tt, ss and ff and rewrites this file.",
        "",
        "We size the chain with the method of Settaluri et al., \"First Principles Optimization",
        "of Opto-Electronic Communication Links\", Section II-A. N first-order stages in a row",
        f"must each reach f_S = B / sqrt(2^(1/N) - 1) for the chain to reach B = {CHAIN_BANDWIDTH / 1e9:.1f} GHz",
        "(0.7 times the bit rate). A stage loaded by its own replica reaches a gain-bandwidth",
        "fa = alpha fT, and a stage whose next stage is r times wider reaches a gain of",
        "(fa / f_S)(1 + beta) / (beta + r) (eqs. 3 to 5). In this chain the gain is capped by",
        f"headroom before it reaches that value, because every load drops {LOAD_DROP * 1e3:.0f} mV to put the",
        "output common mode at 0.5 V. The least-energy widths are then the ones where each",
        "node just reaches f_S at that gain, worked backward from the sampler bus.",
        "",
        "Alpha and beta",
        "--------------",
        "",
        "Both come from benches/stage_replica.sp, where a gain stage drives a copy of itself that",
        "drives a third copy. The sampler bus load comes from benches/stage_sampler_load.sp",
        "(eight StrongARMs, four evaluating and four in reset).",
        "",
        table(["corner", "alpha", "beta", "fT (GHz)", "stage gain", "Cin per fin (aF)",
               "uA per fin", "sampler bus (fF)"],
              [[p.corner, f"{p.alpha:.3f}", f"{p.beta:.3f}", f"{p.ft / 1e9:.0f}",
                f"{p.stage_gain:.2f}", f"{p.cin_fin * 1e18:.1f}", f"{p.current_fin * 1e6:.2f}",
                f"{p.sampler_bus * 1e15:.2f}"] for p in processes.values()]),
        "",
        "Needs at the samplers",
        "---------------------",
        "",
        "The sampler's swing need is VDD / (Gint exp((TSA - Tint) / tau_reg)), with TSA = "
        f"{SAMPLER_TSA * 1e12:.0f} ps. Tint, tau_reg and Gint are measured on the StrongARM at each corner by",
        "the regeneration run of characterise/sampler_char.py, as the model bench measures them: the",
        "sampler sits at the chain's output common mode with cal high, and its input lies 1 mV",
        "above its threshold at trim code 16.",
        "",
        table(["corner", "common mode (V)", "Tint (ps)", "tau_reg (ps)", "Gint", "swing need (V)"],
              [[corner, f"{figures['cm']:.3f}", f"{figures['tint'] * 1e12:.2f}",
                f"{figures['tau_reg'] * 1e12:.2f}", f"{figures['gint']:.3f}",
                f"{figures['swing_need']:.2e}"] for corner, figures in samplers.items()]),
        "",
        f"At tt the need is {sampler['swing_need']:.2e} V, and the largest, at {largest}, is "
        f"{samplers[largest]['swing_need']:.2e} V. At quarter rate the regeneration time is",
        "so long that the swing need never binds. The chain is sized instead by the eye that the",
        f"voltage budget asks for ({EYE_TARGET * 1e3:.0f} mV), the noise need ({NOISE_NEED * 1e3:.1f} mV rms) and "
        f"the offset budget ({OFFSET_BUDGET * 1e3:.0f} mV sigma with {VTH_SIGMA_FIN * 1e3:.0f} mV / sqrt(fins) per device).",
        "",
        f"The channel's two fitted poles sit at {CHANNEL_POLES[0] / 1e9:.2f} and {CHANNEL_POLES[1] / 1e9:.2f} GHz. "
        f"Its loss at DC is what remains of the {CHANNEL_LOSS_DB:.0f} dB at Nyquist once both poles are equalised, "
        f"so a full equaliser restores {equalized_pad_swing(2) * 1e3:.0f} mVppd of the {TX_SWING * 1e3:.0f} mVppd sent. "
        "The swing column below is that level times the chain's DC gain, before residual ISI.",
        "",
        "Stage count",
        "-----------",
        "",
        "The first two stages are CTLEs, whose zeros sit on the channel's two poles. Their two",
        "poles coincide at f_S, so the degeneration K = f_S / zero follows from the stage count",
        f"(at four stages K is {chosen.stages[0].degeneration:.1f} and {chosen.stages[1].degeneration:.2f}). "
        "The rest are gain stages, AC coupled at their inputs. Noise is referred to the samplers with",
        "the stages' gains at Nyquist over a noise bandwidth of pi/2 times B, and offset with",
        "their DC gains, both at tt.",
        "",
        table(["N", "f_S (GHz)", "power (mW)", "DC gain", "peaking (dB)", "swing (mV)",
               "noise (mV)", "offset (mV)"],
              [[c.stages_count, f"{c.stage_bandwidth / 1e9:.1f}", f"{c.power * 1e3:.2f}",
                f"{c.dc_gain:.2f}", f"{c.peaking_db:.1f}", f"{c.swing * 1e3:.0f}",
                f"{c.noise * 1e3:.1f}", f"{c.offset * 1e3:.1f}"]
               if c.feasible else [c.stages_count, f"{c.stage_bandwidth / 1e9:.1f}"] + ["-"] * 6
               for c in chains]),
        "",
        "One stage cannot cancel both channel poles. Two CTLEs alone carry the offset of both",
        "split-tail stages straight to the samplers, because nothing after them is AC coupled.",
        "From three stages on, the last gain stage's coupling leaves only its own pair's offset.",
        "Three stages already clear the swing target in this first-order model, and the fourth",
        "buys the margin that residual ISI, the slow corner and the CTLEs' DC attenuation at",
        "the highest code take away. Five and six stages add power and noise with nothing left",
        "to gain. So four stages (two CTLEs and two gain stages) suffice, and we use four.",
        "",
        "Shares at four stages",
        "---------------------",
        "",
        table(["stage", "fins", "K", "gain (DC)", "gain (Nyquist)", "current (mA)",
               "noise share (mV)", "offset share (mV)"],
              [[f"{s.kind} {i + 1}", f"{s.fins:.0f}", f"{s.degeneration:.2f}", f"{s.gain_dc:.2f}",
                f"{s.gain_nyquist:.2f}", f"{s.current * 1e3:.2f}", f"{s.noise_out * 1e3:.2f}",
                f"{s.offset_out * 1e3:.1f}"] for i, s in enumerate(chosen.stages)]),
        "",
        f"The least-energy chain draws {chosen.power * 1e3:.2f} mW against the 8 mW target. Its widths",
        "are a floor set by bandwidth alone, and the cells carry more, for the reasons below.",
        "",
        "The first CTLE sets the noise. Its split tails and its degeneration resistor reach the",
        "input scaled by K - 1, and at K near 10 they dwarf the pair's own noise. Meeting the",
        f"noise need by width alone would take about {noise_fins:.0f} fins per side in that stage, far",
        "beyond the energy target, so this chain does not meet the noise need. The noise is",
        f"still small against the swing ({chosen.noise * 1e3:.0f} mV rms against {chosen.swing * 1e3:.0f} mVppd in the model),",
        "but the model's error-rate estimates must carry the measured noise below, not the",
        "1.5 mV of the budget.",
        "",
        "Sizes in the cells",
        "------------------",
        "",
        table(["cell", "device", "fins per side", "reason"], cells),
        "",
        "The gain stage is one cell used twice, so both instances carry the width that the last",
        "stage needs. Only that stage's pair offset reaches the samplers, times its DC gain, which",
        f"is highest at ff. At {cell_fins('gain_stage', 'Ninp')} fins per side it stays under the offset budget at every corner",
        f"(see the measured chain below), and the pairs run at {processes['ff'].current_fin * 1e6:.1f} uA per fin at ff, under the",
        "5 uA per fin above which they lose gain at the low supply. The loads carry the replica's",
        "current, so they set the output common mode, and their drop alone would give the wide",
        "pair more gain than the chain was set for. A resistor in each source takes the gain",
        "back to that value (the stage gain in the first table) and leaves the loads, and so the",
        "common mode and the clipped swing, as they were. The degeneration lowers the",
        "replica-loaded stage's gain-bandwidth, and with it alpha.",
        "",
        "The CTLE is also one cell. Its instance parameter ``stage`` (1 or 2) selects the bank,",
        "the zero and the load, so the second CTLE must be instantiated with ``stage=2``. The CTLE pairs run at 2.5 uA per fin",
        "so that their lower gate-source voltage leaves the tails enough drain voltage. The",
        "tails' output resistance sits across the degeneration and would otherwise cap K near 6",
        "at ss. A fixed capacitor (``cextra``) in the first CTLE's bank makes up for that output",
        "conductance, so the zero holds across codes up to code 7. From code 8 up a",
        "capacitor across the open bit-3 switch adds Cs, so the upper codes peak more and",
        "code 15 keeps 10 dB at ss with resistors and capacitors at 0.85.",
        "",
        "Measured chain",
        "--------------",
        "",
        "These come from characterise/chain_char.py, pad to sampler inputs through rx_term, both CTLEs,",
        "both gain stages and eight StrongARMs, with every wire load drawn. The reference gain",
        "is taken at 50 MHz, on the flat part above the coupling corners.",
        "",
    ]
    for corner, figures in measured.items():
        lines += [
            f"At {corner}, the output common mode is {figures['output_cm']:.3f} V, the chain and bias draw "
            f"{figures['supply_current'] * 1e3:.2f} mA, and the integrated noise at code 15 (1 MHz to 40 GHz) is "
            f"{figures['noise'] * 1e3:.1f} mV rms. With cal high, the last gain stage's pair gives an offset sigma "
            f"of {figures['offset'] * 1e3:.1f} mV at the samplers.",
            "",
            table(["code", "gain at 50 MHz (dB)", "gain at 8 GHz (dB)", "peaking (dB)"],
                  [[code, f"{low:.2f}", f"{high:.2f}", f"{high - low:.2f}"]
                   for code, (low, high) in figures["codes"].items()]),
            "",
        ]
    return "\n".join(lines)


def cell_table():
    gain_fins = cell_fins("gain_stage", "Ninp")
    ctle_fins = cell_fins("ctle", "Ninp")
    return [
        ["gain_stage", "Ninp, Ninn", str(gain_fins), "last stage offset under the budget at ff"],
        ["gain_stage", "Ntail", str(cell_fins("gain_stage", "Ntail")), "2.5 uA per fin, matches the bias replica"],
        ["ctle", "Ninp, Ninn", str(ctle_fins), "2.5 uA per fin for tail headroom"],
        ["ctle", "Ntailp, Ntailn", str(cell_fins("ctle", "Ntailp")), "2.5 uA per fin, matches the bias replica"],
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    args.workdir = args.workdir or tempfile.mkdtemp(prefix="sizing_")
    processes = {}
    for corner in ("tt", "ss", "ff"):
        processes[corner] = measure(corner, Path(args.workdir) / corner)
    chains = [size_chain(processes["tt"], count) for count in range(1, 7)]
    measured = {corner: measure_chain(corner, Path(args.workdir) / corner)
                for corner in ("tt", "ss", "ff")}
    samplers = {corner: measure_sampler(corner, Path(args.workdir) / corner / "sampler")
                for corner in ("tt", "ss", "ff")}
    Path(args.report).write_text(report(processes, chains, measured, cell_table(), samplers))
    for chain in chains:
        print(f"stages{chain.stages_count}_power_mw = {chain.power * 1e3:.3f}")
    for corner, figures in samplers.items():
        print(f"sampler_tint_ps_{corner} = {figures['tint'] * 1e12:.4g}")
        print(f"sampler_tau_reg_ps_{corner} = {figures['tau_reg'] * 1e12:.4g}")
        print(f"sampler_gint_{corner} = {figures['gint']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
