"""Gain chain sizing from first principles, written to doc/sizing_report.rst."""

import argparse
import tempfile
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from characterise import chain_char, mismatch, sampler_char, slice_char, spice
from model import ber, codes, fit, jitter, pda, pulse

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


# third CTLE stage

LONG_CHANNEL = "channel28"
SHORT_CHANNEL = "channel14"
THIRD_ZEROS = (0.35e9, 0.5e9, 0.7e9, 1e9, 1.5e9, 2e9, 3e9)
LONG_CODES = tuple(range(chain_char.LONG_REACH, chain_char.BOOST_CODES))
# every third long-reach code first, then the neighbours of the best one
COARSE_LONG_CODES = (16, 19, 22, 25, 28, 31)
SHORT_CODES = tuple(range(chain_char.LONG_REACH))
# The sweep trains no loop, so the lock sits at the eye's centre at threshold and the
# tracking error is the bang-bang dither's target, beside the model bench's phase spacing.
DITHER_UI = 0.04
PHASE_SPACING_UI = 0.06
PAD_NOISE_BUDGET = 1e-3


def third_stage_cells(cells_text, zero=None, runit=None):
    """The cells with the third CTLE's zero (Hz) or unit resistance (ohm) replaced."""
    for name, value in (("zero_3", zero), ("runit_3", runit)):
        if value is None:
            continue
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r} is not a positive number")
        pattern = re.compile(rf"^\.param {name}=\S+[ \t]*$", re.MULTILINE | re.IGNORECASE)
        if len(pattern.findall(cells_text)) != 1:
            raise ValueError(f"the cells hold no single .param {name} line")
        cells_text = pattern.sub(f".param {name}={value:g}", cells_text)
    return cells_text


def timing_margin_ui(left, right, dither=DITHER_UI, spacing=PHASE_SPACING_UI):
    """Twice the narrower side of the eye at threshold, with the dither centred in it."""
    centre = 0.5 * (left + right)
    return 2 * jitter.timing_margin(centre - dither / 2, centre + dither / 2, min(left, centre),
                                    max(right, centre), spacing)


def code_margins(found, channel_response, chain_response, noise, ui=pulse.UI, channel_fit=None):
    """Linear eye, threshold, vertical margin (V) and timing margin (UI) of one code at 1e-12."""
    chain_fit = None if channel_fit is None else fit.fit(*chain_response)
    row = codes.evaluate(channel_response, chain_response, ui=ui, channel_fit=channel_fit,
                         chain_fit=chain_fit)
    t, p = row["pulse"]
    result = pda.budget(t, p, found.aperture["t"], found.aperture["w"], slice_char.ASSUMED_OFFSET,
                        found.resolution_v, noise, slice_char.RJ, ui=ui)
    return {
        "linear_eye_height": result["linear_eye_height"],
        "vertical_threshold": result["vertical_threshold"],
        "vertical_margin": result["vertical_margin"],
        "eye_width_threshold_ui": result["eye_width_threshold_ui"],
        "timing_margin_ui": timing_margin_ui(result["eye_left_ui"], result["eye_right_ui"]),
    }


def best_code(rows):
    """Code with the largest vertical margin, the timing margin breaking a tie."""
    if not rows:
        raise ValueError("no codes to choose from")
    return max(rows, key=lambda code: (round(rows[code]["vertical_margin"], 6),
                                        rows[code]["timing_margin_ui"]))


def boost_row(context, workdir, found, channel, boost, third_always=False, channel_fit=None):
    """Chain figures and margins on one channel at one boost code."""
    figures = chain_char.boost_figures(context, workdir, boost,
                                       chain_char.log_grid(per_decade=slice_char.CHAIN_POINTS),
                                       third_always=third_always)
    figures.update(code_margins(found, found.channels[channel],
                                (figures["frequencies"], figures["response"]), figures["noise_v"],
                                found.ui, channel_fit))
    return figures


def search_codes(evaluate_code, coarse=COARSE_LONG_CODES, allowed=LONG_CODES):
    """Rows of the coarse codes and of the best one's neighbours within two codes."""
    rows = {code: evaluate_code(code) for code in coarse}
    centre = best_code(rows)
    for code in range(centre - 2, centre + 3):
        if code in allowed and code not in rows:
            rows[code] = evaluate_code(code)
    return rows


def reach_corner(corner, workdir, zeros=THIRD_ZEROS, codes_long=LONG_CODES):
    """The 28 dB sweep of the third zero at one corner, with both chains on both channels."""
    workdir = Path(workdir)
    context = slice_char.local_context(corner)
    found = slice_char.characterise(context, workdir / "char", ring=False,
                                    channels=(SHORT_CHANNEL, LONG_CHANNEL))
    long_fit = fit.fit(*found.channels[LONG_CHANNEL])
    result = {"found": found, "sweep": {}}
    for zero in zeros:
        swept = (context[0], third_stage_cells(context[1], zero=zero))

        def evaluate_code(code, swept=swept, zero=zero):
            return boost_row(swept, workdir / f"zero_{zero / 1e9:g}g" / f"code{code:02d}", found,
                             LONG_CHANNEL, code, channel_fit=long_fit)

        result["sweep"][zero] = search_codes(evaluate_code, allowed=codes_long)
    return result


def bandwidth_3db(frequencies, response):
    """Frequency (Hz) above the gain's peak where it has fallen 3 dB below that peak."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequencies.size < 2 or frequencies.shape != magnitude.shape:
        raise ValueError("the response needs two or more points, one per frequency")
    top = int(np.argmax(magnitude))
    level = magnitude[top] / math.sqrt(2)
    below = np.nonzero(magnitude[top:] < level)[0]
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its peak inside the sweep")
    index = top + int(below[0])
    low, high = np.log(frequencies[index - 1]), np.log(frequencies[index])
    share = (level - magnitude[index - 1]) / (magnitude[index] - magnitude[index - 1])
    return float(np.exp(low + share * (high - low)))


def afforded_pad_noise(row, found):
    """Noise referred to the pads (V rms) that would leave the row's eye a vertical margin of zero."""
    quantile = ber.q_inverse(1e-12)
    sampler = (row["linear_eye_height"] / 2 - slice_char.ASSUMED_OFFSET - found.resolution_v) / quantile
    return max(sampler, 0.0) * row["noise_pad_v"] / row["noise_v"]


def corners_met(rows):
    return sum(row["vertical_margin"] >= 0 and row["timing_margin_ui"] >= 0 for row in rows)


def choose_zero(results):
    """Zero with the most corners meeting both 28 dB margins at their best codes.

    The worst corner's vertical margin, then its timing margin, decide between zeros
    that meet at as many corners.
    """
    zeros = set.intersection(*(set(result["sweep"]) for result in results.values()))
    if not zeros:
        raise ValueError("no zero was swept at every corner")

    def rank(zero):
        rows = [result["sweep"][zero][best_code(result["sweep"][zero])] for result in results.values()]
        return (corners_met(rows), min(row["vertical_margin"] for row in rows),
                min(row["timing_margin_ui"] for row in rows))

    return max(sorted(zeros), key=rank)


def todays_netlist(cells_text, code):
    """The chain netlist as it stood before the third stage: no ctle3, gain_stage first."""
    text = chain_char.chain_netlist(cells_text, code)
    lines = text.splitlines()
    kept = [line for line in lines
            if not line.startswith(("xctle3 ", "Cw_c3p ", "Cw_c3n ", "Vreach ", "Vtcode"))]
    first = [index for index, line in enumerate(kept) if line.startswith("xgain1 ")]
    if len(lines) - len(kept) != 3 + 1 + chain_char.CODE_BITS or len(first) != 1:
        raise ValueError("the chain netlist no longer has one third stage and one selector")
    kept[first[0]] = "xgain1 c2p c2n g1p g1n igain vdd 0 gain_stage"
    return "\n".join(kept) + "\n"


def todays_chain(context, workdir, code=15):
    """Gain at 50 MHz and 8 GHz (dB) and supply current (A) of the chain before the third stage."""
    header, cells_text = context
    deck = ("* chain before the third stage, AC and operating point\n" + header + cells_text + "\n"
            + todays_netlist(cells_text, code)
            + "Vpadp padp padmid dc 0 ac 0.5\nVpadn padn padmid dc 0 ac -0.5\nRpadmid padmid 0 1g\n"
            ".control\nop\nlet supply_current = -i(Vdd)\nprint supply_current\n"
            "ac dec 40 1meg 40g\nlet gain_db = db(v(sp) - v(sn))\n"
            "meas ac gain_50mhz_db find gain_db at=50meg\nmeas ac gain_8ghz_db find gain_db at=8g\n"
            ".endc\n.end\n")
    _, figures = spice.run(deck, workdir, name="todays_chain")
    missing = {"supply_current", "gain_50mhz_db", "gain_8ghz_db"} - figures.keys()
    if missing:
        raise spice.SpiceError(f"the chain before the third stage printed no {sorted(missing)}")
    return figures


def chain_summary(row):
    return {
        "gain_50mhz_db": row["gain_50mhz_db"],
        "peaking_db": row["gain_8ghz_db"] - row["gain_50mhz_db"],
        "noise_pad_v": row["noise_pad_v"],
        "bandwidth": bandwidth_3db(row["frequencies"], row["response"]),
        "supply_current": row["supply_current"],
    }


def compare_chains(corner, workdir, result, zero):
    """Both chains at one corner: figures at their top codes and margins on both channels.

    The four-stage chain is the switched chain with reach low, whose 14 dB codes are the
    characterisation's. The five-stage chain keeps the third stage in the path at code 0
    for the 14 dB codes, and its long-reach codes are the sweep's at the chosen zero.
    """
    workdir = Path(workdir)
    found = result["found"]
    context = slice_char.local_context(corner)
    context = (context[0], third_stage_cells(context[1], zero=zero))
    short_fit = fit.fit(*found.channels[SHORT_CHANNEL])
    long_fit = fit.fit(*found.channels[LONG_CHANNEL])

    # every long-reach code at the chosen zero
    rows = result["sweep"][zero]
    for code in LONG_CODES:
        if code not in rows:
            rows[code] = boost_row(context, workdir / f"long{code:02d}", found, LONG_CHANNEL, code,
                                   channel_fit=long_fit)
    long_best = best_code(rows)

    # four stages
    four_short = {code: slice_char.budget(found, SHORT_CHANNEL, code=code) for code in SHORT_CODES}
    for code, row in four_short.items():
        row["timing_margin_ui"] = timing_margin_ui(row["eye_left_ui"], row["eye_right_ui"])
    four_top = boost_row(context, workdir / "four15", found, LONG_CHANNEL, SHORT_CODES[-1],
                         channel_fit=long_fit)
    four_short_best = best_code(four_short)

    # five stages, the third one always in the path
    def five_code(code):
        return boost_row(context, workdir / f"five{code:02d}", found, SHORT_CHANNEL, code,
                         third_always=True, channel_fit=short_fit)

    five_short = search_codes(five_code, coarse=(0, 3, 6, 9, 12, 15), allowed=SHORT_CODES)
    five_short_best = best_code(five_short)

    return {
        "today": todays_chain(context, workdir / "today"),
        "long_rows": rows,
        "long_best": long_best,
        "four": dict(chain_summary(four_top), short_code=four_short_best,
                     short=four_short[four_short_best], long_code=SHORT_CODES[-1], long=four_top),
        "five": dict(chain_summary(five_short[SHORT_CODES[-1]]), short_code=five_short_best,
                     short=five_short[five_short_best], long_code=long_best, long=rows[long_best]),
        "switched": dict(chain_summary(rows[long_best]), short_code=four_short_best,
                         short=four_short[four_short_best], long_code=long_best,
                         long=rows[long_best]),
    }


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


def source_commit():
    """Short commit of the sources, marked when the cells or scripts differ from it."""
    import subprocess

    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=spice.ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "ip", "characterise", "model", "channel")
    return f"{commit} with local changes" if changed else commit


def report(processes, chains, measured, cells, samplers, reach=None, commit=None):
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
        f"This report is generated by ``{COMMAND}``, run from the project's root"
        + (f" on commit {commit}." if commit else "."),
        "It simulates every figure below at tt, ss and ff and rewrites this file.",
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
        "The last gain stage sets the pair width of ``gain_stage``, and the first gain stage,",
        "now ``gain_select``, copies it in both of its pairs so that either mode sees the same",
        "gain. Only the last stage's pair offset reaches the samplers, times its DC gain, which",
        f"is highest at ff. At {cell_fins('gain_stage', 'Ninp')} fins per side it stays under the offset budget at every corner",
        f"(see the measured chain below), and the pairs run at {processes['ff'].current_fin * 1e6:.1f} uA per fin at ff, under the",
        "5 uA per fin above which they lose gain at the low supply. The loads carry the replica's",
        "current, so they set the output common mode, and their drop alone would give the wide",
        "pair more gain than the chain was set for. A resistor in each source takes the gain",
        "back to that value (the stage gain in the first table) and leaves the loads, and so the",
        "common mode and the clipped swing, as they were. The degeneration lowers the",
        "replica-loaded stage's gain-bandwidth, and with it alpha.",
        "",
        "The CTLE is also one cell. Its instance parameter ``stage`` (1, 2 or 3) selects the bank,",
        "the zero and the load, so the second CTLE must be instantiated with ``stage=2``. Any other",
        "stage number makes the cell's values infinite, and ngspice stops on the first load",
        "(``unknown parameter (inf)``, exit code 1). The CTLE pairs run at 2.5 uA per fin",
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
        "These come from characterise/chain_char.py, pad to sampler inputs through rx_term, the",
        "first two CTLEs, ``gain_select`` with ``reach`` low, the last gain stage and eight",
        "StrongARMs, with every wire load drawn. The third CTLE is biased and idle, as in the",
        "14 dB mode. The reference gain is taken at 50 MHz, on the flat part above the coupling",
        "corners.",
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
    if reach is not None:
        lines += reach_report(*reach)
    return "\n".join(lines)


def millivolts(value):
    return f"{value * 1e3:.1f}"


def microvolts(value):
    return f"{value * 1e6:.0f}"


def reach_report(results, zero, compared):
    """Lines of the report's long-reach section from the sweep and the chain comparison."""
    corners = list(results)
    quantile = ber.q_inverse(1e-12)
    lines = [
        "Third CTLE stage for long reach",
        "-------------------------------",
        "",
        "The long-reach mode adds a third CTLE (``ctle`` with ``stage=3``) behind the second one.",
        "It reaches the samplers through ``gain_select``, the first gain stage with a second",
        "AC-coupled input pair on its loads. The mode bit ``reach`` steers the stage's tail to one",
        "pair or the other, so the unused path carries no current and no switch stands in the",
        "signal. One boost code from 0 to 31 covers both modes. Codes 0 to 15 are today's CTLE",
        "codes with ``reach`` low, and codes 16 to 31 hold the CTLE code at 15, raise ``reach``",
        "and set the third stage's code to the boost less 16.",
        "",
        "Every figure in this section is from the model on the chain's AC responses and",
        "``.noise`` runs (schematic blocks at each corner through characterise/chain_char.py),",
        f"with {1e3 * slice_char.ASSUMED_OFFSET:g} mV of residual offset, the sampler's resolution and "
        f"aperture measured at the corner and {slice_char.RJ * 1e12:.1f} ps rms of random jitter, as",
        "in the model bench. The vertical margin is the linear PRBS7 eye less the threshold",
        f"2 (offset + resolution + {quantile:.2f} noise) at 1e-12. The timing margin is the eye's width at",
        f"that threshold, less the random jitter, the dither's {DITHER_UI:g} UIpp and the {PHASE_SPACING_UI:g} UI phase",
        "spacing, with the lock taken at the eye's centre because the sweep trains no loop. It",
        "is therefore an upper bound on the model bench's figure for the same eye.",
        "",
        "Noise budget on the 28 dB channel",
        "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "A margin of zero at 1e-12 leaves (H / 2 - offset - resolution) / "
        f"{quantile:.2f} of rms noise at the",
        "sampler inputs for an eye of height H. Referred to the pads through the chain's gain at",
        "8 GHz, that is the noise the eye can afford. The first table holds the four-stage chain at",
        "code 15 on the 28 dB channel, and the noise that the 1 mV budget leaves for a third stage",
        "in quadrature with it.",
        "",
    ]
    rows = []
    for corner in corners:
        four = compared[corner]["four"]["long"]
        found = results[corner]["found"]
        left = max(PAD_NOISE_BUDGET ** 2 - four["noise_pad_v"] ** 2, 0.0) ** 0.5
        rows.append([corner, millivolts(four["linear_eye_height"]), millivolts(four["vertical_threshold"]),
                     millivolts(four["vertical_margin"]), microvolts(four["noise_pad_v"]),
                     microvolts(afforded_pad_noise(four, found)), microvolts(left)])
    lines += [table(["corner", "eye (mV)", "threshold (mV)", "margin (mV)", "pad noise (uV)",
                     "afforded (uV)", "left by 1 mV (uV)"], rows), ""]
    short = [corner for corner in corners if compared[corner]["four"]["long"]["vertical_margin"] < 0]
    spent = [corner for corner in corners
             if compared[corner]["four"]["long"]["noise_pad_v"] >= PAD_NOISE_BUDGET]
    lines += [
        f"The four-stage chain leaves a negative vertical margin at {len(short)} of the "
        f"{len(corners)} corners"
        + (f" ({', '.join(short)})" if short else "") + ". Its referred noise alone "
        + (f"uses up the 1 mV budget at {', '.join(spent)}" if spent else "stays inside the 1 mV budget")
        + ",",
        "so the third stage gets no share of that budget. It must lower the referred noise as",
        "it opens the eye, which a stage can do only by raising the gain at 8 GHz faster than the",
        "noise at the samplers, and its own noise must stay well below the first CTLE's. The",
        "same figures at the chosen zero and its best codes follow the sweep.",
        "",
        "Sweep of the third zero",
        "~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "The third CTLE keeps the second one's load and input pair, and its bank has the same",
        "construction, so only the zero and the unit resistance are new. At each zero the sweep",
        "visits every third long-reach code, then the two codes either side of the best one, and",
        "keeps the code with the largest vertical margin.",
        "",
    ]
    rows = []
    for swept in sorted(set.intersection(*(set(results[corner]["sweep"]) for corner in corners))):
        for corner in corners:
            sweep = results[corner]["sweep"][swept]
            code = best_code(sweep)
            row = sweep[code]
            rows.append([f"{swept / 1e9:g}", corner, code, millivolts(row["linear_eye_height"]),
                         millivolts(row["vertical_threshold"]), millivolts(row["vertical_margin"]),
                         f"{row['timing_margin_ui']:.3f}", microvolts(row["noise_pad_v"])])
    lines += [table(["zero (GHz)", "corner", "best code", "eye (mV)", "threshold (mV)",
                     "margin (mV)", "timing (UI)", "pad noise (uV)"], rows), ""]

    chosen_rows = {corner: compared[corner]["long_rows"][compared[corner]["long_best"]]
                   for corner in corners}
    worst_corner = min(corners, key=lambda corner: chosen_rows[corner]["vertical_margin"])
    met = corners_met(chosen_rows.values())
    lines += [
        f"We take the zero at {zero / 1e9:g} GHz. Its best codes meet both margins at {met} of the "
        f"{len(corners)} corners,",
        "the most of any zero swept, and among those its worst corner "
        f"({worst_corner}) keeps the largest vertical",
        f"margin, {millivolts(chosen_rows[worst_corner]['vertical_margin'])} mV. The best codes "
        "at that zero set the degeneration, and",
        "the bank's range around them is the cell's.",
        "",
    ]
    rows = []
    for corner in corners:
        row = chosen_rows[corner]
        found = results[corner]["found"]
        afforded = afforded_pad_noise(row, found)
        four = compared[corner]["four"]["long"]["noise_pad_v"]
        rows.append([corner, compared[corner]["long_best"], millivolts(row["linear_eye_height"]),
                     millivolts(row["vertical_margin"]), f"{row['timing_margin_ui']:.3f}",
                     microvolts(row["noise_pad_v"]), microvolts(four), microvolts(afforded)])
    lines += [table(["corner", "code", "eye (mV)", "margin (mV)", "timing (UI)", "pad noise (uV)",
                     "at code 15 (uV)", "afforded (uV)"], rows), ""]
    lower = [corner for corner in corners
             if chosen_rows[corner]["noise_pad_v"] < compared[corner]["four"]["long"]["noise_pad_v"]]
    lines += [
        f"The referred noise at the best code is below the four-stage chain's at code 15 at "
        f"{len(lower)} of the {len(corners)} corners.",
        "Its .noise total at the samplers rises with the third stage, but the gain at 8 GHz",
        "rises more, so the stage's own share cannot be read as a difference of the two. The",
        "afforded column is the noise that the eye at that code could carry at zero margin.",
        "",
        "Noise at the long-reach codes",
        "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        f"At the chosen zero, the peaking (8 GHz over 50 MHz) and the noise referred to the pads at",
        "every long-reach code, with the four-stage chain's code 15 for reference:",
        "",
    ]
    rows = []
    for code in (SHORT_CODES[-1],) + LONG_CODES:
        cells = [code]
        for corner in corners:
            row = (compared[corner]["four"]["long"] if code == SHORT_CODES[-1]
                   else compared[corner]["long_rows"][code])
            cells.append(f"{row['gain_8ghz_db'] - row['gain_50mhz_db']:.2f}")
        for corner in corners:
            row = (compared[corner]["four"]["long"] if code == SHORT_CODES[-1]
                   else compared[corner]["long_rows"][code])
            cells.append(microvolts(row["noise_pad_v"]))
        rows.append(cells)
    lines += [table(["code"] + [f"peaking {corner} (dB)" for corner in corners]
                    + [f"pad noise {corner} (uV)" for corner in corners], rows), ""]

    over = [f"{code} at {corner}" for corner in corners for code in LONG_CODES
            if compared[corner]["long_rows"][code]["noise_pad_v"] > PAD_NOISE_BUDGET]
    within = {corner: [code for code in LONG_CODES
                       if compared[corner]["long_rows"][code]["noise_pad_v"] <= PAD_NOISE_BUDGET]
              for corner in corners}
    monotonic = all(np.all(np.diff([compared[corner]["long_rows"][code]["gain_8ghz_db"]
                                    - compared[corner]["long_rows"][code]["gain_50mhz_db"]
                                    for code in LONG_CODES]) > 0) for corner in corners)
    floor = all(compared[corner]["long_rows"][LONG_CODES[0]]["gain_8ghz_db"]
                - compared[corner]["long_rows"][LONG_CODES[0]]["gain_50mhz_db"]
                >= compared[corner]["four"]["peaking_db"] for corner in corners)
    lines += [
        f"The peaking {'rises with every code' if monotonic else 'does not rise with every code'} "
        f"at every corner, and code 16 {'peaks at least as much as' if floor else 'peaks less than'} code 15 "
        "of the four-stage chain.",
        f"{len(over)} of the {len(LONG_CODES) * len(corners)} long-reach points exceed the 1 mV budget."
        + "".join(f" At {corner} codes {codes_in[0]} to {codes_in[-1]} stay within it."
                  for corner, codes_in in within.items() if codes_in and len(codes_in) < len(LONG_CODES))
        + "".join(f" At {corner} no code stays within it." for corner, codes_in in within.items()
                  if not codes_in),
        "",
        "Four or five stages",
        "~~~~~~~~~~~~~~~~~~~",
        "",
        "Three chains are compared at each corner. The four-stage chain is today's, as the",
        "switched chain runs it with ``reach`` low. The switched chain adds the third stage at",
        "codes 16 to 31 only. The five-stage chain keeps the third stage in the path at every",
        "code, at its code 0 for the 14 dB codes. Gain, peaking, referred noise, bandwidth (where",
        "the gain falls 3 dB below its peak) and current are at code 15 for the four-stage chain",
        "and the five-stage chain, and at the best 28 dB code for the switched one. Supply current",
        "is the chain's and its bias's. The margins are at each channel's best code.",
        "",
    ]
    rows = []
    for corner in corners:
        for name, label in (("four", "N = 4"), ("switched", "switched"), ("five", "N = 5")):
            item = compared[corner][name]
            rows.append([corner, label, f"{item['gain_50mhz_db']:.2f}", f"{item['peaking_db']:.2f}",
                         microvolts(item["noise_pad_v"]), f"{item['bandwidth'] / 1e9:.1f}",
                         f"{item['supply_current'] * 1e3:.2f}",
                         f"{item['short_code']}: {millivolts(item['short']['vertical_margin'])}, "
                         f"{item['short']['timing_margin_ui']:.3f}",
                         f"{item['long_code']}: {millivolts(item['long']['vertical_margin'])}, "
                         f"{item['long']['timing_margin_ui']:.3f}"])
    lines += [table(["corner", "chain", "gain (dB)", "peaking (dB)", "pad noise (uV)",
                     "bandwidth (GHz)", "current (mA)", "14 dB code: mV, UI", "28 dB code: mV, UI"],
                    rows), ""]
    railed = [corner for corner in corners if compared[corner]["five"]["short_code"] == 0]
    railed_four = [corner for corner in corners if compared[corner]["four"]["short_code"] == 0]
    gained = [compared[corner]["five"]["gain_50mhz_db"] - compared[corner]["four"]["gain_50mhz_db"]
              for corner in corners]
    added = {corner: compared[corner]["four"]["supply_current"]
             - compared[corner]["today"]["supply_current"] for corner in corners}
    lines += [
        "The five-stage chain and the switched chain share their 28 dB figures, because both run",
        "the third stage there. In the 14 dB mode the five-stage chain's third stage at code 0",
        f"adds {min(gained):.1f} to {max(gained):.1f} dB of gain and some boost to every code. Its linear "
        "margins on 14 dB",
        "are larger for that gain, which the clipping gain stages take back. Its best 14 dB code",
        f"by vertical margin is 0 at {len(railed)} of the {len(corners)} corners, against "
        f"{len(railed_four)} for the four-stage chain, so",
        "the extra boost pushes the 14 dB channel's best code further toward the bottom of the",
        "range. The margins do not argue against five stages, but five stages change every",
        "14 dB code's response, on which the signed-off rows, the adaptation's stated pulses and",
        "the model's picks rest. We therefore switch the third stage in. The 14 dB mode keeps",
        "the four-stage chain, and its adaptation walks the same sixteen codes.",
        "",
        "The third CTLE stays biased in both modes, which keeps its input load on the second",
        "CTLE the same in both. The table below holds the chain as it was before the third",
        "stage (no third CTLE, ``gain_stage`` first) against the switched chain with ``reach``",
        "low, both at code 15, so it shows what the 14 dB mode gives up for the selector.",
        "",
        table(["corner", "current before (mA)", "current added (mA)", "gain before (dB)",
               "gain now (dB)", "8 GHz before (dB)", "8 GHz now (dB)"],
              [[corner, f"{compared[corner]['today']['supply_current'] * 1e3:.2f}",
                f"{added[corner] * 1e3:.2f}",
                f"{compared[corner]['today']['gain_50mhz_db']:.2f}",
                f"{compared[corner]['four']['gain_50mhz_db']:.2f}",
                f"{compared[corner]['today']['gain_8ghz_db']:.2f}",
                f"{compared[corner]['four']['long']['gain_8ghz_db']:.2f}"] for corner in corners]),
        "",
    ]
    return lines


def ctle_copies(stage):
    """Parallel copies (m) of the CTLE's pair, tails and switches at one stage."""
    text = (spice.ROOT / "ip" / "ctle.sp").read_text()
    match = re.search(rf"^\.param\s+copies_{stage}\s*=\s*(\d+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"ip/ctle.sp sets no copies_{stage}")
    return int(match.group(1))


def counted(fins, copies):
    return str(fins) if copies == 1 else f"{fins * copies} ({copies} x {fins})"


def cell_table():
    gain_fins = cell_fins("gain_stage", "Ninp")
    ctle_fins = cell_fins("ctle", "Ninp")
    tail_fins = cell_fins("ctle", "Ntailp")
    first, later = ctle_copies(1), ctle_copies(2)
    if ctle_copies(3) != later:
        raise ValueError("the second and third CTLEs no longer share their copies")
    return [
        ["gain_stage", "Ninp, Ninn", str(gain_fins), "last stage offset under the budget at ff"],
        ["gain_stage", "Ntail", str(cell_fins("gain_stage", "Ntail")), "2.5 uA per fin, matches the bias replica"],
        ["ctle, stage 1", "Ninp, Ninn", counted(ctle_fins, first),
         "2.5 uA per fin for tail headroom, copies lower the noise"],
        ["ctle, stage 1", "Ntailp, Ntailn", counted(tail_fins, first),
         "2.5 uA per fin, matches the bias replica"],
        ["ctle, stages 2 and 3", "Ninp, Ninn", counted(ctle_fins, later), "2.5 uA per fin for tail headroom"],
        ["ctle, stages 2 and 3", "Ntailp, Ntailn", counted(tail_fins, later),
         "2.5 uA per fin, matches the bias replica"],
        ["gain_select", "Ninp, Ninn, Ninp3, Ninn3", str(cell_fins("gain_select", "Ninp3")),
         "as gain_stage, each pair carries the whole tail"],
        ["gain_select", "Nsteer2, Nsteer3", str(cell_fins("gain_select", "Nsteer3")),
         "35 to 43 mV drop at the full tail"],
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    args.workdir = args.workdir or tempfile.mkdtemp(prefix="sizing_")
    commit = source_commit()
    processes = {}
    for corner in ("tt", "ss", "ff"):
        processes[corner] = measure(corner, Path(args.workdir) / corner)
    chains = [size_chain(processes["tt"], count) for count in range(1, 7)]
    measured = {corner: measure_chain(corner, Path(args.workdir) / corner)
                for corner in ("tt", "ss", "ff")}
    samplers = {corner: measure_sampler(corner, Path(args.workdir) / corner / "sampler")
                for corner in ("tt", "ss", "ff")}
    results = {corner: reach_corner(corner, Path(args.workdir) / corner / "reach")
               for corner in ("tt", "ss", "ff")}
    zero = choose_zero(results)
    compared = {corner: compare_chains(corner, Path(args.workdir) / corner / "compare",
                                       results[corner], zero)
                for corner in results}
    Path(args.report).write_text(report(processes, chains, measured, cell_table(), samplers,
                                        reach=(results, zero, compared), commit=commit))
    print(f"third_zero_ghz = {zero / 1e9:g}")
    for corner, item in compared.items():
        best = item["long_rows"][item["long_best"]]
        print(f"long_best_code_{corner} = {item['long_best']}")
        print(f"margin_28db_mv_{corner} = {best['vertical_margin'] * 1e3:.2f}")
        print(f"margin_28db_ui_{corner} = {best['timing_margin_ui']:.4f}")
        print(f"current_added_ma_{corner} = "
              f"{(item['four']['supply_current'] - item['today']['supply_current']) * 1e3:.3f}")
        for code, row in sorted(item["long_rows"].items()):
            print(f"noise_pad_code{code:02d}_{corner}_uv = {row['noise_pad_v'] * 1e6:.1f}")
    for chain in chains:
        print(f"stages{chain.stages_count}_power_mw = {chain.power * 1e3:.3f}")
    for corner, figures in samplers.items():
        print(f"sampler_tint_ps_{corner} = {figures['tint'] * 1e12:.4g}")
        print(f"sampler_tau_reg_ps_{corner} = {figures['tau_reg'] * 1e12:.4g}")
        print(f"sampler_gint_{corner} = {figures['gint']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
