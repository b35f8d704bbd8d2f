"""Block characterisation at one corner and wire scale, and the slice model's parameters from it."""

import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import codes, fit, pda
from characterise import chain_char, channel_char, sampler_char, spice, store
from model.pulse import UI

CELLS = ("rx_term", "ctle", "gain_stage", "gain_select", "bias", "strongarm", "sr_latch", "tspc_flop",
         "ring_stage", "current_dac", "clock_buffer")
CHANNELS = ("channel14", "channel18")
NYQUIST = 8e9
# time the sampler has to resolve, inside its 125 ps evaluation phase
TSA = 120e-12
RJ = 0.5e-12
# The vertical budget takes the specification's limit on the offset after trim, not a
# trim step, because the offset bench measures the residual on the transistors.
ASSUMED_OFFSET = 8e-3
SAMPLERS = 8
SAMPLER_NAMES = ("td0", "td1", "td2", "td3", "te0", "te1", "te2", "te3")
# words at the end of a training whose phase sets the lock point
LOCK_WORDS = 32
# The chain's response is smooth, so 20 points a decade carry its pulse within 0.1%
CHAIN_POINTS = 20
# the leak is taken as the worst ratio over the band that carries the data
LEAK_BAND = (100e6, 10e9)
# The logic's frequency target is 4096 clk2g cycles in 256 reference cycles, so the
# reference runs at the bit rate over 128
BITS_PER_REFERENCE = 128
# Boost codes 0 to 15 are the 14 dB mode, where the boost is the CTLE code. Codes 16 to 31
# will select long-reach mode (CTLE code 15, third stage at boost - 16), which the chain
# characterisation cannot build yet, so only the first sixteen are measured.
BOOST_CODES = tuple(range(16))
LONG_REACH_CODES = tuple(range(16, 32))


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


@dataclass
class Characterisation:
    """Everything the model takes from the transistors at one corner, in SI units."""

    vdd: float
    channels: dict                  # name -> (f, H), transmitter to pads
    limiter: codes.Limiter
    responses: codes.ChainResponses
    tables: dict                    # channel name -> {ctle code: codes.evaluate row}, every code
    ctle: dict                      # channel name -> the peak-distortion search's pick
    noise_v: dict                   # ctle code -> rms noise at the sampler inputs, every code
    cal_leak: float
    cal_offset_v: float             # chain output with cal high, differential
    sampler_cm: float               # chain output common mode with cal high
    regeneration: dict              # tint, tau_reg, gint
    thresholds: dict                # trim code -> input-referred threshold
    trim_lsb_v: float
    aperture: dict                  # t, w, span, decision_delay, coverage
    reversals: int = None           # decisions that followed an input reversed after the edge
    ring_hz: np.ndarray = None
    fine_ppm: np.ndarray = None
    seconds: dict = field(default_factory=dict)
    ui: float = UI

    @property
    def resolution_v(self):
        """Smallest input the sampler resolves to full swing by TSA."""
        regeneration = self.regeneration
        return self.vdd / (regeneration["gint"]
                           * np.exp((TSA - regeneration["tint"]) / regeneration["tau_reg"]))

    @property
    def offset_v(self):
        """Threshold at trim code 16 against the signal, the chain's own output included."""
        return self.thresholds[sampler_char.TRIM_MID] - self.cal_offset_v

    def chain_gain(self, code, at=NYQUIST):
        f, H = self.responses[code]
        if not f[0] <= at <= f[-1]:
            raise ValueError(f"{at:g} Hz lies outside the chain sweep")
        return float(np.exp(np.interp(np.log(at), np.log(f), np.log(np.abs(H)))))

    def noise_at_pads(self, code):
        """Noise at the sampler inputs referred to the pads through the gain at Nyquist."""
        return self.noise_v[code] / self.chain_gain(code)


def vdd_of(header):
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise ValueError("the corner header does not set vdd")


def cal_leak(normal, leaking, band=LEAK_BAND):
    """Worst ratio of the cal-high response to the normal one over the band."""
    f, H = codes.check_pair(normal, "normal response")
    f_cal, H_cal = codes.check_pair(leaking, "cal response")
    if f.size != f_cal.size or not np.allclose(f, f_cal, rtol=1e-9):
        raise ValueError("the two responses must share their frequencies")
    inside = (f >= band[0]) & (f <= band[1])
    if not np.any(inside):
        raise ValueError("no frequency inside the leak band")
    return float(np.max(np.abs(H_cal[inside]) / np.abs(H[inside])))


def check_boost(boost):
    if boost not in BOOST_CODES + LONG_REACH_CODES:
        raise ValueError(f"boost code {boost!r} is outside 0 .. 31")


def chain_at_boost(context, workdir, boost, grid):
    """Chain AC response on grid and integrated noise (V rms) at the sampler inputs at one boost code."""
    check_boost(boost)
    workdir = Path(workdir)
    response = chain_char.chain_ac(context, workdir / f"chain_{boost:02d}", boost, grid)
    noise = chain_char.chain_noise(context, workdir / f"noise_{boost:02d}", boost)
    return response, noise


def ring_table(context, workdir):
    from characterise import ring_char

    ring_hz, fine_ppm = ring_char.frequency_table(context, workdir)
    ring_hz, fine_ppm = np.asarray(ring_hz, dtype=float), np.asarray(fine_ppm, dtype=float)
    if ring_hz.shape != (8, 1024) or fine_ppm.shape != (32,):
        raise ValueError(f"ring table has shapes {ring_hz.shape} and {fine_ppm.shape}")
    return ring_hz, fine_ppm


def scaled_ring(found, scale):
    """A copy of the characterisation whose ring table runs scale times as fast.

    The fine segment's steps are relative, so they keep their ppm.
    """
    import dataclasses

    if found.ring_hz is None:
        raise ValueError("the characterisation holds no ring table")
    if not np.isfinite(scale) or scale <= 0:
        raise ValueError(f"ring table scale {scale!r} is not a positive number")
    return dataclasses.replace(found, ring_hz=np.asarray(found.ring_hz, dtype=float) * scale)


def characterise(context, workdir, ring=True, channels=CHANNELS, ui=UI, boosts=BOOST_CODES):
    """Measure the blocks at the context's corner and wire scale.

    Every channel gets a row at every boost code in boosts, and its pick is still the
    one of codes.search over the codes it visits. The chain is characterised once a
    code (response and integrated noise) and shared by the channels. The samplers are
    measured at the chain's own output common mode with cal high. One ngspice run goes
    at a time, and each step's CPU seconds are kept. Every ngspice step goes through the
    store, so benches at the same corner share it. The eyes and pulses are those of bits
    ui long.
    """
    if context is None or len(context) != 2:
        raise ValueError("context must be a (header, cells) pair")
    header, _ = context
    for boost in boosts:
        check_boost(boost)
    workdir = Path(workdir)
    seconds = {}

    def step(name, function, *arguments, **keywords):
        mark = cpu_seconds()
        if arguments and arguments[0] is context:
            value = store.cached(name, function, *arguments, **keywords)
        else:
            value = function(*arguments, **keywords)
        seconds[name] = seconds.get(name, 0.0) + cpu_seconds() - mark
        return value

    # channels and limiter
    responses_of = {name: step("channel", channel_char.channel_ac, context, workdir / name, name)
                    for name in channels}
    limiter = codes.Limiter(*step("limiter", chain_char.chain_limit, context, workdir / "limit",
                                  chain_char.LIMIT_CODE))

    # chain at every boost code, shared by the channels
    grid = chain_char.log_grid(per_decade=CHAIN_POINTS)
    chain = {code: step("chain", chain_at_boost, context, workdir, code, grid) for code in boosts}
    responses = codes.ChainResponses(lambda code: chain[code][0])
    noise = {code: chain[code][1] for code in boosts}

    # code search
    tables, chosen = {}, {}
    for name in channels:
        channel_fit = step("ctle_search", fit.fit, *responses_of[name])

        def evaluate_code(code, name=name, channel_fit=channel_fit):
            return codes.evaluate(responses_of[name], responses[code], ui=ui, limiter=limiter,
                                  channel_fit=channel_fit, chain_fit=responses.fit(code))

        chosen[name], visited = step("ctle_search", codes.search, evaluate_code)
        tables[name] = step("every_code", codes.complete, visited, evaluate_code, boosts)

    # calibration leak at the pick
    main = chosen[channels[0]]
    leaking = step("cal", chain_char.chain_ac, context, workdir / "cal_ac", main, grid, cal=True)
    leak = cal_leak(responses[main], leaking)
    cal_offset, cm = step("cal", chain_char.cal_operating_point, context, workdir / "cal_op", main)

    # samplers at the chain's output common mode
    thresholds = step("sampler", sampler_char.thresholds, context, workdir / "thresholds", cm=cm)
    regeneration = step("sampler", sampler_char.regeneration, context, workdir / "regeneration", cm,
                        threshold=thresholds[sampler_char.TRIM_MID])
    lsb = sampler_char.trim_step(thresholds)
    reversals = step("sampler", sampler_char.reversals, context, workdir / "reversal", cm)
    aperture = step("aperture", sampler_char.aperture, context, workdir / "aperture",
                    regeneration["tint"], thresholds[sampler_char.TRIM_MID], cm)

    found = Characterisation(
        vdd=vdd_of(header), channels=responses_of, limiter=limiter, responses=responses,
        tables=tables, ctle=chosen, noise_v=noise, cal_leak=leak, cal_offset_v=cal_offset,
        sampler_cm=cm, regeneration=regeneration, thresholds=thresholds, trim_lsb_v=lsb,
        aperture=aperture, reversals=reversals, seconds=seconds, ui=ui)
    if ring:
        found.ring_hz, found.fine_ppm = step("ring", ring_table, context, workdir / "ring")
    return found


def slice_parameters(found, rj_s=RJ, channel=CHANNELS[0]):
    """SliceParameters for the slice model from a characterisation.

    The pulses and noise are those of every code on the channel, the pulses scaled to
    the transmitter's one level. The eight samplers share one netlist, so they share one
    threshold and one trim step, and the chain's samplers see no offset that a CTLE code
    changes, because the gain stages are AC coupled.
    """
    from model.slice_model import SliceParameters

    if found.ring_hz is None or found.fine_ppm is None:
        raise ValueError("the characterisation holds no ring table")
    pulses = {code: (row["pulse"][0], pda.LEVEL * row["pulse"][1])
              for code, row in found.tables[channel].items()}
    missing = sorted(set(pulses) - set(found.noise_v))
    if missing:
        raise ValueError(f"no noise figure at CTLE codes {missing}")
    weights = np.asarray(found.aperture["w"], dtype=float)
    return SliceParameters(
        ring_hz=found.ring_hz, fine_ppm=found.fine_ppm, pulses=pulses, limiter=found.limiter,
        aperture_t=np.asarray(found.aperture["t"], dtype=float), aperture_w=weights / weights.sum(),
        offset_v=np.full(SAMPLERS, found.offset_v), ctle_offset_v={},
        trim_lsb_v=np.full(SAMPLERS, found.trim_lsb_v),
        noise_v={code: float(found.noise_v[code]) for code in pulses}, cal_leak=found.cal_leak,
        rj_s=rj_s,
        ui=found.ui)


def budget(found, channel=CHANNELS[0], code=None, rj_s=RJ, rate=1e-12, offset=ASSUMED_OFFSET):
    """The peak-distortion budget of one channel at its pick (or the code given)."""
    code = found.ctle[channel] if code is None else code
    if code not in found.noise_v:
        raise ValueError(f"no noise figure at CTLE code {code}")
    if code not in found.tables[channel]:
        raise ValueError(f"no pulse of {channel} at CTLE code {code}")
    t, p = found.tables[channel][code]["pulse"]
    result = pda.budget(t, p, found.aperture["t"], found.aperture["w"], offset,
                        found.resolution_v, found.noise_v[code], rj_s, rate=rate)
    result["ctle_code"] = code
    result["noise_pad_v"] = found.noise_at_pads(code)
    return result


def merits(found, channel=CHANNELS[0]):
    """Pattern-eye merit (V UI) of the channel at every code characterised."""
    if channel not in found.tables:
        raise ValueError(f"{channel} was not characterised")
    return codes.merits(found.tables[channel])


def adapt_figures(found, channel, adapted_code):
    """(pick, best code, merit at the adapted code over the best code's) on one channel."""
    if channel not in found.tables:
        raise ValueError(f"{channel} was not characterised")
    ratio, best = codes.merit_ratio(found.tables[channel], adapted_code)
    return found.ctle[channel], best, ratio


def second_ctle_eye(context, workdir, found, channel=CHANNELS[0], code=None):
    """Linear PRBS7 eye at the second CTLE's outputs (c2p, c2n) behind the channel.

    This is the model's linear part alone, ahead of the gain stages that clip, so the
    lane can hold it against its own eye at the same nodes.
    """
    code = found.ctle[channel] if code is None else code
    grid = chain_char.log_grid(per_decade=CHAIN_POINTS)
    response = chain_char.chain_ac(context, workdir, code, grid, output=chain_char.SECOND_CTLE)
    row = codes.evaluate(found.channels[channel], response, ui=found.ui)
    row["ctle_code"] = code
    return row


# one training for the transistor lane

def trainer(workdir):
    """gayle_tb built in workdir/tb, ready to train."""
    from tb.training import Trainer

    return Trainer(Path(workdir) / "tb").build()


def lock_point(training, peak_time, words=LOCK_WORDS, ui=UI):
    """Launch to data decision (s), from the circular mean of the last words' phase."""
    phases = np.asarray(training.trace["phase_error_ui"], dtype=float)[-words:]
    if phases.size == 0:
        raise ValueError("the training left no phase trace")
    mean = np.angle(np.mean(np.exp(2j * np.pi * phases))) / (2 * np.pi)
    return float(peak_time + mean * ui)


def trained_codes(found, bench, parameters=None, channel=CHANNELS[0], manual=False):
    """Codes that the logic finds on the slice model at this corner, for the transistor lane.

    One start is enough: the corner's own ring table, so that the band and coarse code
    apply to its ring, the reference at 0 ppm and the model's pick written at release.
    The logic may adapt away from the pick, and the lane then runs on the code that the
    logic holds, with the lock point and eye of that code's pulse. The reference follows
    the characterisation's bit rate. bench is a built trainer. With manual set the logic
    holds the written code and does not adapt.
    """
    from tb.training import Start

    parameters = slice_parameters(found, channel=channel) if parameters is None else parameters
    chosen = found.ctle[channel]
    reference = 1 / (BITS_PER_REFERENCE * found.ui)
    training = bench.train(parameters, [Start(band=None, ref_ppm=0.0, ctle=chosen,
                                              ref_hz=reference, manual=manual)])[0]
    if not training.ready:
        raise RuntimeError(f"training on the model never reached ready (state {training.state}, "
                           f"fail_code 0x{training.fail_code:02x})")
    if training.ctle not in found.tables[channel]:
        raise RuntimeError(f"the logic holds CTLE code {training.ctle}, which has no pulse on "
                           f"{channel}")
    row = found.tables[channel][training.ctle]
    return {
        "ctle_code": training.ctle,
        "ctle_pick": chosen,
        "band": training.band,
        "coarse": training.coarse,
        "dac_code": training.coarse,
        "fine": training.fine,
        "trims": tuple(training.trims),
        "trim_codes": dict(zip(SAMPLER_NAMES, training.trims)),
        "lock_point": lock_point(training, row["peak_time"], ui=found.ui),
        "decision_delay": found.aperture["decision_delay"],
        "peak_time": row["peak_time"],
        "eye_height": row["eye_height"],
        "eye_width_ui": row["eye_width_ui"],
        "linear_eye_height": row["linear_eye_height"],
        "training_us": training.training_us,
    }


def local_context(corner, wire_scale=None):
    """Header and every leaf cell, as signoff gives them, for runs by hand."""
    return spice.header(corner, wire_scale), spice.cells(CELLS)


def elapsed(function, *arguments, **keywords):
    """Value and CPU seconds of a call, children included."""
    mark = cpu_seconds()
    value = function(*arguments, **keywords)
    return value, cpu_seconds() - mark

