#!/usr/bin/env python3
"""Transistor lane: PRBS7 from the bench transmitter through the channel into the slice."""

import argparse
import os
import sys
from pathlib import Path

# The fits and FFTs are small, and the machine is shared, so numpy keeps to one thread
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import tx  # noqa: E402
from model import ber, eye, measure, vcd  # noqa: E402
from characterise import ring_char, slice_char, spice  # noqa: E402
from model.prbs import prbs7  # noqa: E402

CELLS = ["rx_term", "bias", "ctle", "gain_stage", "gain_select", "strongarm", "sr_latch", "tspc_flop",
         "ring_stage", "current_dac", "clock_buffer"]
LEVELS = ["ip/ring.sp", "ip/sampler_bank.sp", "ip/divider.sp", "ip/demux12.sp",
          "ip/gayle_slice.sp"]

UI = 62.5e-12
PREAMBLE = 64
COMPARED = 127
REST = 1e-9
PROBE_STOP = 3e-9
# The settled run is the phase probe lengthened until the ring and its band capacitors have
# settled, and it reads the ring over its last window. It ends half a step off the 1 ps grid,
# because runs of the silent deck that ended on it at 11.9 and 12 ns failed at their last point
# with a time step too small.
SETTLED_STOP = 6.0005e-9
SETTLED_WINDOW = 2.5e-9
SETTLE_AFTER = 1.6e-9
# Three ring periods a window of the settling profile. Windows of two periods held a single
# rising edge of a phase whenever the ring ran a few ppm slow and its edges sat on both ends.
PROFILE_WIDTH = 0.75e-9
# bits sent after the compared ones, so that the words around the last compared bit carry data
SENT_AFTER = 40
STEP = "1p"
# The deserializer frames words from its third clk2g cycle after reset, so the logic leaves
# reset early enough for the first word to hold the first compared bit.
RESET_RELEASE = 2.5e-9
# A decision reaches the demux outputs within 24 UI, and the holding register loads two
# clk2g cycles (16 UI) before the clk500 rise that shows its word, read 16 UI later.
DEMUX_LATENCY_UI = 24
WORD_READ_UI = 16
DATA_CLOCKS = ("ck0", "ck2", "ck4", "ck6")


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def tie(level):
    return "vdd" if level else "0"


def slice_instance(training):
    band = " ".join(tie(b) for b in bits_of(training["band"], 3))
    coarse = " ".join(tie(b) for b in bits_of(training["dac_code"], 10))
    fine = " ".join(f"fine{k}" for k in range(30, -1, -1))
    ctle = " ".join(tie(b) for b in bits_of(training["ctle_code"], 4))
    trims = []
    for kind in ("td", "te"):
        for index in range(4):
            trims += [tie(b) for b in bits_of(training["trim_codes"][f"{kind}{index}"], 5)]
    douts = " ".join(f"dout{k}" for k in range(7, -1, -1))
    eouts = " ".join(f"eout{k}" for k in range(7, -1, -1))
    # ngspice reads the hundredth and later nodes of an X line as parameters when a .param
    # has their name, which would leave the slice unpowered on a node called {vdd}. The
    # supply comes in through a node that no .param names.
    return ("vslice_supply slice_vdd vdd 0\n"
            f"xslice padp padn iref 0 {band} {coarse}\n+ {fine}\n+ {ctle} 0 0 0 0 0\n+ {' '.join(trims)}\n"
            f"+ {douts} {eouts} clk2g clk500 slice_vdd 0 gayle_slice\n")


def logic(training, release):
    """Deserializer, phase detector and tracking loop through d_cosim, bridged both ways.

    The coarse code is tied in the slice instance, and the loop moves only the fine
    thermometer, from the trained fine code.
    """
    library = ROOT / "build/rtl/lane_logic.so"
    if not library.is_file():
        raise SystemExit(f"lane: {library} is missing (make cosim)")
    names = lambda stem, count: " ".join(f"{stem}{k}" for k in range(count - 1, -1, -1))
    digital = lambda text: " ".join(f"{net}_d" for net in text.split())
    inputs = f"clk2g clk500 rst {names('dout', 8)} {names('eout', 8)}"
    init_fine = int(training["fine"])
    ties = "".join(f"atie{k} init_fine{k}_d {'tie_high' if bit else 'tie_low'}\n"
                   for k, bit in zip(range(4, -1, -1), bits_of(init_fine, 5)))
    words = f"word_valid {names('word', 32)}"
    return (
        ".model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)\n"
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)\n"
        ".model tie_high d_pullup\n"
        ".model tie_low d_pulldown\n"
        f'.model lane_logic d_cosim(simulation="{library}" delay=10p)\n'
        # rst rises just after the start, because the flops reset on its edge or on a clock
        f"vrst rst 0 pwl(0 0 100p 0 110p {{vdd}} {release:.4e} {{vdd}} {release + 10e-12:.4e} 0)\n"
        f"alogic_in [{inputs}]\n+ [{digital(inputs)}] to_digital\n"
        + ties +
        f"alane_logic [{digital(names('init_fine', 5))} {digital(names('eout', 8))} "
        f"{digital(names('dout', 8))} rst_d clk500_d clk2g_d]\n"
        f"+ [{digital(words)} {digital(names('fine', 31))}] lane_logic\n"
        f"alogic_out [{digital(names('fine', 31))}] [{names('fine', 31)}] to_analog\n"
    )


def deck(context, training, bits, tx_delay, stop, raw_name, saves, ui=UI, swing=1.0,
         channel="channel14"):
    header, cells = context
    levels = "".join(f".include {ROOT / level}\n" for level in LEVELS)
    lines = [
        "* GAYLE lane",
        header,
        cells,
        levels,
        f".include {ROOT / 'channel/channel.sp'}",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 20u",
        tx.transmitter(bits, ui=ui, delay=tx_delay, nodes=("txp", "txn"), name="tx",
                       swing=swing),
        f"xchannel txp txn padp padn {channel}",
        slice_instance(training),
        logic(training, RESET_RELEASE),
        # Dynamic nodes of the TSPC flops float at the operating point, which leaves the
        # matrix singular. A 1 Gohm shunt on every node settles them and is far too weak to
        # load any analog node (the coupling network is 200 kohm).
        ".option rshunt=1e9",
        # Breakpoints of the transmitter and of the channel's delay lines can fall within
        # rounding of each other, where the default spacing stalls the step at 1e-24 s.
        ".option minbreak=1e-16",
        # KLU factors the slice's matrix in a third of Sparse's time. The ring's start phase
        # follows the solver's path to the operating point, so the probe and the lane share it.
        ".option klu",
        f".tran {STEP} {stop:.4e} 0 {STEP}",
        ".control",
        "set num_threads=1",
        "run",
        "rusage traniter tranpoints rejected",
        f"write {raw_name} " + " ".join(saves),
        "eprvcd clk500_d word_valid_d " + " ".join(f"word{k}_d" for k in range(31, -1, -1))
        + " > words.vcd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def data_clock_edges(wave, vdd):
    edges = []
    for name in DATA_CLOCKS:
        edges.append(measure.crossing_times(wave["time"], wave[f"v(xslice.{name})"], vdd / 2))
    return np.sort(np.concatenate(edges))


def demux_bits(wave, vdd, start, stop, ui=UI, outputs="dout"):
    """Data bits (or edge decisions, from eout) in time order, sampled mid-cycle after every
    clk2g rising edge."""
    time = wave["time"]
    half_cycle = 4 * ui
    rises = measure.crossing_times(time, wave["v(clk2g)"], vdd / 2)
    rises = rises[(rises > start) & (rises + half_cycle + 10e-12 < stop)]
    stream = []
    for edge in rises:
        when = np.array([edge + half_cycle])
        for k in range(8):
            stream.append(int(measure.sample_digital(time, wave[f"v({outputs}{k})"], when,
                                                     vdd / 2)[0]))
    return stream


def word_bits(path, ui=UI, stop=None):
    """Data bits of every valid word, sampled mid-way through each clk500 cycle.

    Without the run's end time the last clk500 rise is left out, because its word may
    not have been read before the run ended.
    """
    changes = vcd.read_vcd(path)
    rises = [time for (time, value), (_, before) in zip(changes["clk500_d"][1:],
                                                        changes["clk500_d"][:-1])
             if value == 1 and before == 0]
    rises = rises[:-1] if stop is None else [edge for edge in rises
                                             if edge + WORD_READ_UI * ui < stop]
    stream = []
    for edge in rises:
        when = edge + WORD_READ_UI * ui
        if vcd.value_at(changes["word_valid_d"], when) != 1:
            continue
        word = sum(vcd.value_at(changes[f"word{k}_d"], when) << k for k in range(32))
        stream += measure.words_to_bits([word])
    return stream


def model_error(model, measured):
    """Model error in percent against an open transistor eye, None against a closed one."""
    return eye.model_error_pct(model, measured) if measured > 0 else None


def word_stop(last_decision, clk500_edge, period, ui=UI):
    """End of the main run at which the word holding the last compared bit has been read.

    clk500_edge is a clk500 rise of the phase probe and period the ring's, so clk500 rises
    every eight periods from it in the main run too.
    """
    for name, value in (("last decision", last_decision), ("clk500 edge", clk500_edge),
                        ("period", period)):
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    cycle = 8 * period
    earliest = last_decision + (DEMUX_LATENCY_UI + 16) * ui
    rise = clk500_edge + np.ceil((earliest - clk500_edge) / cycle) * cycle
    return float(rise + (WORD_READ_UI + 2) * ui)


def word_errors(sent, words):
    """Errors of the words on the compared bits, which they must cover."""
    try:
        return ber.compare(sent, words, preamble=PREAMBLE, count=COMPARED).errors
    except ValueError as error:
        raise SystemExit(f"lane: the deserializer's words miss compared bits: {error}") from None


def ring_frequency(wave, vdd, start, stop):
    """Frequency of the data clocks' rising edges between start and stop."""
    period, _ = ring_char.window_period(wave["time"], [wave[f"v(xslice.{name})"]
                                                       for name in DATA_CLOCKS], vdd, start, stop)
    return 1 / period


def fine_code(wave, vdd, when):
    """Fine code on the slice's thermometer lines at a time."""
    return int(sum(np.interp(when, wave["time"], wave[f"v(fine{k})"]) > vdd / 2
                   for k in range(31)))


def table_frequency(found, training):
    """The model's ring frequency at the trained band, coarse and fine codes."""
    band, coarse, fine = training["band"], training["dac_code"], training["fine"]
    return float(found.ring_hz[band, coarse] * (1 + found.fine_ppm[fine] * 1e-6))


def probe_deck(context, training, stop, ui=UI, settled=False, channel="channel14"):
    """The lane's deck with the transmitter silent, saving what the probe reads."""
    saves = ["v(clk500)"] + [f"v(xslice.{name})" for name in DATA_CLOCKS]
    if settled:
        saves += [f"v(fine{k})" for k in range(31)]
    return deck(context, training, [0] * 4, stop, stop, "probe.raw", saves, ui, channel=channel)


def fitted_period(edges, start, stop):
    """Period of a line fitted to the edges inside (start, stop]."""
    inside = edges[(edges > start) & (edges <= stop)]
    if len(inside) < 4:
        raise SystemExit(f"lane: only {len(inside)} ck0 edges between {start:.3g} and {stop:.3g} s")
    return np.polyfit(np.arange(len(inside)), inside, 1)[0]


def phase_probe(text, workdir, vdd, stop, window=None, early_stop=PROBE_STOP):
    """The ring's own phase in the lane's deck, and with a window its settled frequency.

    The period for the preset is fitted to ck0 over the window, or over the second half of
    a probe without one. A settled run also keeps the period that a probe early_stop long
    would fit, so that such a probe at other codes can be brought to the settled ring.
    """
    log, _ = spice.run(text, workdir, name="probe")
    wave = spice.read_raw(Path(workdir) / "probe.raw")
    if wave["time"][-1] < stop * 0.999:
        raise SystemExit(f"lane: the phase probe stopped at {wave['time'][-1]:.3e} s")
    start = stop - window if window else stop / 2
    try:
        ck0 = measure.crossing_times(wave["time"], wave["v(xslice.ck0)"], vdd / 2)
    except ValueError:
        ck0 = np.array([])
    if np.count_nonzero(ck0 > start) < 4:
        raise SystemExit("lane: the ring did not run in the phase probe")
    try:
        clk500 = measure.crossing_times(wave["time"], wave["v(clk500)"], vdd / 2)[-1]
    except ValueError:
        raise SystemExit("lane: clk500 never rose in the phase probe") from None
    probe = {"deck": text, "log": log, "ck0": ck0[-1], "period": fitted_period(ck0, start, stop),
             "clk500": clk500}
    if window:
        probe["early_period"] = fitted_period(ck0, early_stop / 2, early_stop)
        clocks = [wave[f"v(xslice.{name})"] for name in DATA_CLOCKS]
        probe["frequency"], probe["drift_ppm"] = ring_char.settled_frequency(
            wave["time"], clocks, vdd, start, stop)
        probe["fines"] = tuple(fine_code(wave, vdd, when) for when in (start, stop))
        probe["profile"] = ring_char.settling_profile(wave["time"], clocks, vdd, PROFILE_WIDTH,
                                                      1e-9, stop)
    return probe


def settled_period(settled, probe):
    """The ring period at a short probe's codes once settled.

    A short probe fits its period while the ring still settles, several hundred ppm long at
    ss, and the settled run at nearby codes shows the same transient over the same window,
    so the ratio of the two early fits carries the settled period across.
    """
    periods = (settled["period"], settled["early_period"], probe["period"])
    if not all(np.isfinite(value) and value > 0 for value in periods):
        raise ValueError(f"the probes' periods {periods} are not all positive")
    ratio = probe["period"] / settled["early_period"]
    if abs(ratio - 1) > ring_char.SCALE_LIMIT:
        raise ValueError(f"the probe's ring runs {(ratio - 1) * 1e6:+.0f} ppm off the settled "
                         "run's")
    return settled["period"] * ratio


def settled_fine(probe):
    """The fine code that held over the settled window."""
    first, last = probe["fines"]
    if first != last:
        raise ring_char.TableError(f"the fine code moved from {first} to {last} in the settled "
                                   "window")
    return first


def preset_delay(ck0_edge, period, decision_delay, lock_point, shift_ui=0.0, ui=UI):
    """Transmitter delay that puts the data decisions shift_ui after the model's lock point.

    The ring's phase is set by the deck, so the transmitter moves instead. ck0_edge is a
    rising edge of ck0 and period the ring period, both from the phase probe. The data
    decision nearest the middle compared bit fixes the delay, and a positive shift
    samples late.
    """
    for name, value in (("ck0 edge", ck0_edge), ("period", period),
                        ("decision delay", decision_delay), ("lock point", lock_point),
                        ("shift", shift_ui)):
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if not 3 * ui < period < 5 * ui:
        raise ValueError(f"ring period {period:g} s is not near four UI")
    middle = REST + (PREAMBLE + COMPARED // 2) * ui + lock_point
    cycles = round((middle - ck0_edge) / period)
    decision = ck0_edge + cycles * period + decision_delay
    offset = (decision - lock_point - shift_ui * ui - REST) % ui
    return REST + offset


def analyse(wave, words, bits, training, second_ctle, tx_delay, stop, vdd, ui, table_hz):
    """Every figure of a finished main run, and its sampler-input eye.

    A closed eye gives zero height and width and its error count, and the model errors
    against it are left out (None).
    """
    time = wave["time"]

    # bits at the demux outputs, and from the co-simulated deserializer
    received = demux_bits(wave, vdd, tx_delay, stop, ui)
    result = ber.compare(bits, received, preamble=PREAMBLE, count=COMPARED)
    errors_in_words = word_errors(bits, words)

    # sampler-input eye
    diff = wave["v(xslice.sp)"] - wave["v(xslice.sn)"]
    lane_eye = eye.measure(time, diff, tx_delay, ui, bits, training["peak_time"], PREAMBLE,
                           COMPARED)

    # eye at the second CTLE's output, folded on the model's pulse peak there
    linear = wave["v(xslice.c2p)"] - wave["v(xslice.c2n)"]
    linear_eye = eye.measure(time, linear, tx_delay, ui, bits, second_ctle["peak_time"], PREAMBLE,
                             COMPARED)

    # energy over the compared bits
    first_centre = tx_delay + PREAMBLE * ui + training["peak_time"]
    window_stop = first_centre + COMPARED * ui
    energy = measure.energy_per_bit(time, -wave["i(vdd)"], vdd, first_centre, window_stop,
                                    1 / ui)

    # ring frequency over the compared bits against the model's table, and the fine code
    # that the co-simulated loop holds at both ends
    lane_hz = ring_frequency(wave, vdd, first_centre, window_stop)
    fine_codes = [fine_code(wave, vdd, when) for when in (first_centre, window_stop)]

    # sampling phase at the first and last compared bits
    clocks = data_clock_edges(wave, vdd) + training["decision_delay"]
    centre_shift = training["peak_time"] + lane_eye.centre_phase_ui * ui
    errors_ui = []
    for index in (PREAMBLE, PREAMBLE + COMPARED - 1):
        centre = tx_delay + index * ui + centre_shift
        nearest = clocks[np.argmin(np.abs(clocks - centre))]
        errors_ui.append(measure.phase_error_ui(nearest, centre, ui))

    # input mean over each half (coupling capacitors)
    half = first_centre + (COMPARED // 2) * ui
    input_diff = wave["v(xslice.tp)"] - wave["v(xslice.tn)"]
    mean_first = measure.mean_in_window(time, input_diff, first_centre, half)
    mean_second = measure.mean_in_window(time, input_diff, half, window_stop)

    # offset of the sampler input in each half, as the midpoint of the one and zero levels
    # at the eye centre, so that the pattern's own balance does not enter
    centres = tx_delay + np.arange(len(bits)) * ui + centre_shift
    levels = np.interp(centres, time, diff)
    sent = np.asarray(bits)
    offsets_mv = []
    for lo, hi in ((PREAMBLE, PREAMBLE + COMPARED // 2),
                   (PREAMBLE + COMPARED // 2, PREAMBLE + COMPARED)):
        ones = levels[lo:hi][sent[lo:hi] == 1]
        zeros = levels[lo:hi][sent[lo:hi] == 0]
        offsets_mv.append((ones.mean() + zeros.mean()) / 2 * 1e3)

    # model against transistors
    model_height = training["eye_height"]
    model_width = training["eye_width_ui"]
    model_linear = second_ctle["linear_eye_height"]

    figures = {
        "errors": result.errors,
        "bits_compared": result.compared,
        "bits_simulated": int(round((stop - tx_delay) / ui)),
        "word_bits": len(words),
        "word_bits_compared": COMPARED,
        "word_errors": errors_in_words,
        "eye_height_mv": max(lane_eye.height, 0.0) * 1e3,
        "eye_width_ui": lane_eye.width_ui,
        "eye_height_model_mv": model_height * 1e3,
        "eye_width_model_ui": model_width,
        "eye_height_model_error_pct": model_error(model_height, lane_eye.height),
        "eye_width_model_error_pct": model_error(model_width, lane_eye.width_ui),
        "second_ctle_eye_height_mv": max(linear_eye.height, 0.0) * 1e3,
        "second_ctle_eye_width_ui": linear_eye.width_ui,
        "second_ctle_eye_height_model_mv": model_linear * 1e3,
        "second_ctle_eye_width_model_ui": second_ctle["linear_eye_width_ui"],
        "linear_eye_height_model_error_pct": model_error(model_linear, linear_eye.height),
        "energy_pj_per_bit": energy * 1e12,
        "ring_frequency_hz": lane_hz,
        "ring_frequency_table_hz": table_hz,
        "ring_frequency_model_error_ppm": (table_hz / lane_hz - 1) * 1e6,
        "fine_code_first": fine_codes[0],
        "fine_code_last": fine_codes[1],
        "sampling_phase_error_first_ui": errors_ui[0],
        "sampling_phase_error_last_ui": errors_ui[1],
        "input_mean_first_mv": mean_first * 1e3,
        "input_mean_second_mv": mean_second * 1e3,
        "input_offset_first_mv": offsets_mv[0],
        "input_offset_second_mv": offsets_mv[1],
        "ctle_code": training["ctle_code"],
        "ctle_pick": training["ctle_pick"],
        "band": training["band"],
        "dac_code": training["dac_code"],
        "fine_code": training["fine"],
        **{f"trim_{name}": code for name, code in training["trim_codes"].items()},
        "training_us": training["training_us"],
        "lock_point_ps": training["lock_point"] * 1e12,
        "pulse_peak_ps": training["peak_time"] * 1e12,
        "decision_delay_ps": training["decision_delay"] * 1e12,
    }
    return figures, lane_eye


def hold_code(found, channel, code):
    """Make a written CTLE code the one that training holds, and return the model's pick."""
    if code not in found.tables[channel]:
        raise ValueError(f"CTLE code {code} has no pulse on {channel}")
    pick = found.ctle[channel]
    found.ctle[channel] = code
    return pick


def main(argv=None, rate=16e9, name="lane"):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", f"build/{name}"))
    parser.add_argument("--eye-plot", help="write the folded sampler-input eye to this PNG")
    parser.add_argument("--phase-shift-ui", type=float, default=0.0,
                        help="move the ring phase preset by this many UI, positive late")
    parser.add_argument("--rate", type=float, default=rate, help="bit rate in b/s")
    parser.add_argument("--tx-swing", type=float, default=1.0,
                        help="transmitter swing as a fraction of its 400 mVppd")
    parser.add_argument("--channel", default=slice_char.CHANNELS[0], choices=slice_char.CHANNELS)
    parser.add_argument("--ctle-code", type=int, default=None, choices=range(16),
                        help="hold this CTLE code instead of the model's pick")
    parser.add_argument("--edge-votes", action="store_true",
                        help="also print the CTLE votes of the edge decisions and of the model")
    parser.add_argument("--settled-stop", type=float, default=SETTLED_STOP,
                        help="length of the settled run in s")
    parser.add_argument("--settled-only", action="store_true",
                        help="stop after the settled run and print the ring's period by window")
    args = parser.parse_args(argv)
    if not 10e9 <= args.rate <= 25e9:
        raise SystemExit(f"lane: a bit rate of {args.rate:g} b/s is outside the ring's reach")
    if not 0 < args.tx_swing <= 1:
        parser.error(f"--tx-swing {args.tx_swing} must be above 0 and at most 1")
    ui = 1 / args.rate

    started = slice_char.cpu_seconds()
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    context = spice.context()
    if context is None:
        context = (spice.header(args.corner, args.wire_scale), spice.cells(CELLS))
    vdd = spice.corners()[args.corner].vdd
    seconds = {}

    def step(label, function, *arguments, **keywords):
        value, spent = slice_char.elapsed(function, *arguments, **keywords)
        seconds[label] = seconds.get(label, 0.0) + spent
        return value

    # blocks at this corner, and the logic trained around the slice model
    try:
        found = slice_char.characterise(context, workdir / "char",
                                        channels=(args.channel,), ui=ui)
    except ring_char.TableError as error:
        raise SystemExit(f"{name}: {error}") from None
    seconds.update(found.seconds)
    held = args.ctle_code is not None
    pick = hold_code(found, args.channel, args.ctle_code) if held else None
    bench = step("tb_build", slice_char.trainer, workdir)

    # settled run of the loaded slice at the codes trained on the short-run table, which
    # scales the table before the logic trains for the lane. The short-run table's error
    # differs from band to band, so a band that moves with the scale is measured once more.
    short_table = found
    training = step("training_short_table", slice_char.trained_codes, found, bench,
                    channel=args.channel, manual=held)
    first = training
    settled_stop = args.settled_stop
    for attempt in range(2):
        try:
            settled = step("settled", phase_probe,
                           probe_deck(context, training, settled_stop, ui, True,
                                      args.channel),
                           workdir / ("settled", "settled_again")[attempt], vdd, settled_stop,
                           SETTLED_WINDOW)
            if args.settled_only:
                print(f"ring_settled_frequency_hz = {settled['frequency']:.6g}")
                print(f"ring_settled_drift_ppm = {settled['drift_ppm']:.6g}")
                print(f"ring_settled_fine_code_first = {settled['fines'][0]}")
                print(f"ring_settled_fine_code_last = {settled['fines'][1]}")
                for end, window_period in settled["profile"]:
                    print(f"ring_period_to_{end * 1e12:.0f}ps_ps = {window_period * 1e12:.6g}")
                print(f"cpu_settled_s = {seconds['settled']:.6g}")
                return
            measured = {**training, "fine": settled_fine(settled)}
            scale = ring_char.table_scale(settled["frequency"],
                                          table_frequency(short_table, measured))
        except ring_char.TableError as error:
            raise SystemExit(f"{name}: {error}") from None
        found = slice_char.scaled_ring(short_table, scale)
        training = step("training", slice_char.trained_codes, found, bench,
                        channel=args.channel, manual=held)
        if training["band"] == measured["band"]:
            break
    if held:
        training["ctle_pick"] = pick
    second_ctle = step("linear_eye", slice_char.second_ctle_eye, context, workdir / "second_ctle",
                       found, channel=args.channel, code=training["ctle_code"])

    # phase probe: the settled run when the scaled table trained the same codes, otherwise
    # a short run of this very deck
    shared = probe_deck(context, training, settled_stop, ui, True, args.channel) == settled["deck"]
    if shared:
        probe = settled
        period = probe["period"]
    else:
        probe = step("probe", phase_probe,
                     probe_deck(context, training, PROBE_STOP, ui, channel=args.channel),
                     workdir / "probe", vdd, PROBE_STOP)
        period = settled_period(settled, probe)
    clk500 = probe["clk500"]

    # preset: the model's lock point on a data decision, moved by the shift asked for
    lock = training["lock_point"]
    tx_delay = preset_delay(probe["ck0"], period, training["decision_delay"], lock,
                            args.phase_shift_ui, ui)
    bits = list(prbs7(PREAMBLE + COMPARED + SENT_AFTER))
    last_centre = tx_delay + (PREAMBLE + COMPARED) * ui + lock
    stop = max(last_centre + SETTLE_AFTER * ui / UI,
               word_stop(last_centre - ui, clk500, period, ui))

    saves = (["v(xslice.sp)", "v(xslice.sn)", "v(xslice.tp)", "v(xslice.tn)", "v(xslice.c2p)",
              "v(xslice.c2n)", "i(vdd)", "v(clk2g)", "v(clk500)"]
             + [f"v(xslice.{name})" for name in DATA_CLOCKS]
             + [f"v(dout{k})" for k in range(8)]
             + [f"v(fine{k})" for k in range(31)])
    if args.edge_votes:
        saves += [f"v(eout{k})" for k in range(8)]
    lane_log, _ = step("lane", spice.run,
                       deck(context, training, bits, tx_delay, stop, "lane.raw", saves, ui,
                            args.tx_swing, channel=args.channel),
                       workdir / "lane", name="lane")
    wave = spice.read_raw(workdir / "lane" / "lane.raw")
    if wave["time"][-1] < stop * 0.999:
        raise SystemExit(f"lane: simulation stopped at {wave['time'][-1]:.3e} s of {stop:.3e} s")
    words = word_bits(workdir / "lane" / "words.vcd", ui, stop)
    figures, lane_eye = analyse(wave, words, bits, training, second_ctle, tx_delay, stop, vdd, ui,
                                table_frequency(found, training))

    if args.eye_plot:
        diff = wave["v(xslice.sp)"] - wave["v(xslice.sn)"]
        folded = eye.fold(wave["time"], diff, tx_delay, ui, bits, training["peak_time"], PREAMBLE,
                          COMPARED)
        eye.plot(folded, args.eye_plot, lane_eye,
                 title=f"{args.corner} lane, {COMPARED} bits: {lane_eye.height * 1e3:.0f} mV, "
                       f"{lane_eye.width_ui:.2f} UI")

    if args.edge_votes:
        from benches import adapt_check

        figures.update(adapt_check.lane_votes(wave, vdd, bits, tx_delay, stop, ui, found,
                                              training, args.channel))
    figures["ring_frequency_short_table_error_ppm"] = (
        table_frequency(short_table, training) / figures["ring_frequency_hz"] - 1) * 1e6
    figures["ring_table_scale_ppm"] = (scale - 1) * 1e6
    figures["ring_settled_frequency_hz"] = settled["frequency"]
    figures["ring_settled_drift_ppm"] = settled["drift_ppm"]
    figures["ring_settled_band"] = measured["band"]
    figures["ring_settled_dac_code"] = measured["dac_code"]
    figures["ring_settled_fine_code"] = measured["fine"]
    figures["ring_settled_runs"] = attempt + 1
    figures["training_short_table_us"] = first["training_us"]
    figures["probe_shared"] = int(shared)
    figures["probe_period_ps"] = period * 1e12
    figures["phase_shift_ui"] = args.phase_shift_ui
    figures["tx_delay_ps"] = tx_delay * 1e12
    figures["tx_swing_mvppd"] = args.tx_swing * 2 * tx.SWING * 1e3
    seconds["total"] = slice_char.cpu_seconds() - started
    figures.update({f"cpu_{name}_s": value for name, value in seconds.items()})
    logs = [("settled", settled["log"])] + ([] if shared else [("probe", probe["log"])])
    for label, log in logs + [("lane", lane_log)]:
        figures.update({f"{label}_{name}": value
                        for name, value in spice.transient_counts(log).items()})
    print(f"note: transistors, noiseless transient, {figures['bits_compared']} bits compared of "
          f"{figures['bits_simulated']} simulated, so the count proves no error rate")
    if args.rate != 16e9:
        print(f"note: {args.rate / 1e9:g} Gb/s, ring target {args.rate / 4e9:g} GHz, codes trained "
              f"by the logic on the slice model against a "
              f"{args.rate / slice_char.BITS_PER_REFERENCE / 1e6:g} MHz reference")
    for name, value in figures.items():
        if value is None:
            print(f"note: {name} is not printed, because the transistor eye is closed")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
