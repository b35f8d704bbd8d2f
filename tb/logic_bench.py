#!/usr/bin/env python3
"""Logic bench: gayle_logic trained around the slice model, and its reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.codes import Limiter  # noqa: E402
from model.slice_model import TRIM_MAX, TRIM_MID, UI, SliceModel, SliceParameters  # noqa: E402
from tb import sim  # noqa: E402
from tb.training import (CONTROL, ERRORS, HOLD, MISSION, PRBS_CHECK, Start, band_starts,  # noqa: E402
                         boost_register, ctle_register, ended, model_for, run_until, summary,
                         train_to_end)

STEP = 0.5e-12
TRIM, BAND_SEARCH, ACQUIRE, READY, FAILED, ADAPT = 1, 2, 4, 6, 7, 8
PHASE_LOCK_FAILURE, WATCHDOG_FAILURE = 0x40, 0x50
WALK_LIMIT_US = 20.0
STEP_LIMIT_US = 1.3
CTLE = 0x02
RESTART = 0x10
CAL_WAIT_NS = 800.0
LATENCY_LIMIT_CYCLES = 3
TRACK_PROPORTIONAL = 1
TRAINING_LIMIT_US = 150.0
CHECK_WORDS = 1000
# the drift case checks 170 us of words, and 6% of ring is about 300 coarse LSB
DRIFT_WORDS = 80000
DRIFT_COARSE_STEPS = 250
TRIM_FAILURE_US = 10.0
RESIDUAL_LIMIT_V = 8e-3
OUTPUTS = ("reg_rdata", "cal", "ctle", "reach", "tcode", "band", "coarse", "fine", "trim", "data_word",
           "word_valid", "ready", "failed", "fail_code", "state", "error_count")
SAMPLER_NAMES = ("td0", "td1", "td2", "td3", "te0", "te1", "te2", "te3")
REGISTERS = 32
RESET_REGISTERS = {0x00: 0x0000, 0x01: 0x0000, 0x02: 0x0008, 0x03: 0x0003, 0x04: 0x0200,
                   0x05: 0x0010, **{0x06 + index: 0x0010 for index in range(8)}, 0x0E: 0x0000,
                   0x0F: 0x94BE, 0x10: 0x0000, 0x11: 0x0008, 0x12: 0x0000}


class BenchError(RuntimeError):
    """A result the bench cannot read."""


# Stated slice parameters

def channel_pulse(fast_tau, gain, slow_share, slow_tau, delay=100e-12, span=6e-9):
    """One bit through a third-order roll-off plus a slow tail, as at the sampler inputs."""
    t = np.arange(0, span, STEP)

    def step(x):
        x = np.clip(x, 0, None)
        y = x / fast_tau
        fast = 1 - np.exp(-y) * (1 + y + y * y / 2)
        return (1 - slow_share) * fast + slow_share * (1 - np.exp(-x / slow_tau))

    return t, gain * (step(t - delay) - step(t - delay - UI))


# CTLE like ip/ctle.sp: the source degeneration at code c is 1/(17 - c) of a unit, so the
# peaking D = 1 + DEGENERATION / (17 - c), and the pole sits D times above the zero. From code
# 8 up the bridge capacitor lowers the zero by BRIDGE with the pole held, so the step from 7
# to 8 is the largest. The gain above the pole is the same at every code, and the stage adds
# no offset that moves with the code.
CTLE_ZERO_TAU = 100e-12
DEGENERATION = 4.0
BRIDGE = 1.2

# The third stage in long reach sits behind the CTLE at code 15. Its zero is at 60 ps and its
# peaking rises by a quarter a code from 1.25 at third-stage code 0, so switching it in at
# boost code 16 adds the same quarter as every later step.
THIRD_ZERO_TAU = 60e-12
THIRD_PEAKING_STEP = 0.25


def peaking_stage(v, peaking, zero_tau, pole_tau):
    """v through a zero at zero_tau and a pole at pole_tau, unit gain above the pole."""
    decay = np.exp(-STEP / pole_tau)
    low = lfilter([1 - decay], [1, -decay], v)
    return v - (1 - pole_tau / zero_tau) * low


def ctle_pulse(t, v, code):
    """A pulse through the CTLE at code, unit gain above its pole."""
    if not 0 <= code < 16:
        raise ValueError(f"CTLE code {code} is outside 0 .. 15")
    peaking = 1 + DEGENERATION / (17 - code)
    zero_tau = CTLE_ZERO_TAU * (BRIDGE if code >= 8 else 1.0)
    return t, peaking_stage(v, peaking, zero_tau, CTLE_ZERO_TAU / peaking)


def third_stage_pulse(t, v, tcode):
    """A pulse through the third stage at its own code 0 to 15."""
    if not 0 <= tcode < 16:
        raise ValueError(f"third-stage code {tcode} is outside 0 .. 15")
    peaking = 1 + THIRD_PEAKING_STEP * (tcode + 1)
    return t, peaking_stage(v, peaking, THIRD_ZERO_TAU, THIRD_ZERO_TAU / peaking)


def pulse_family(fast_tau, gain, slow_share, slow_tau, span=6e-9, long_reach=False):
    """Pulses at every boost code, 0 to 15, or 0 to 31 with the third stage in long reach."""
    t, v = channel_pulse(fast_tau, gain, slow_share, slow_tau, span=span)
    family = {code: ctle_pulse(t, v, code) for code in range(16)}
    if long_reach:
        top = family[15][1]
        family.update({16 + tcode: third_stage_pulse(t, top, tcode) for tcode in range(16)})
    return family


# The bench's channels. On the 14 dB stand-in the vote changes sign between codes 7 and 8,
# where it is smaller at 7, and the linear PRBS7 eye is tallest at codes 5 to 7. On the long
# channel the vote lies inside the dead band at code 11. The short channel is over-equalised
# at every code, so the walk ends at code 0. The reach channel is the 14 dB stand-in with a
# 39.5 ps roll-off. It stays under-equalised up to code 15, and in long reach its vote lies
# inside the dead band at boost code 18. The 30 dB channel is closed at every code.
CHANNEL_14DB = (14e-12, 0.3, 0.3, 150e-12)
CHANNEL_LONG = (14e-12, 0.3, 0.6, 250e-12)
CHANNEL_SHORT = (14e-12, 0.3, 0.05, 150e-12)
CHANNEL_REACH = (39.5e-12, 0.3, 0.3, 150e-12)
CHANNEL_30DB = (50e-12, 0.12, 0.45, 300e-12)
ADAPTED_CODES = {"14db": 7, "long": 11, "short": 0, "reach": 18}


def ring_table():
    """Bands 6% apart (band 0 fastest, band 3 at 4 GHz mid-code), 190 ppm a coarse LSB."""
    codes = np.arange(1024) - 512
    bow = 190e-6 * codes + 2e-8 * codes ** 2
    wander = np.cumsum(np.random.default_rng(7).normal(0, 0.1, 1024)) * 19e-6
    return np.outer(4e9 * 1.06 ** (3 - np.arange(8)), (1 + bow) * (1 + wander))


def fine_table():
    """31 units near 100 ppm each with 3% mismatch, zero at code 16."""
    units = 100.0 * (1 + 0.03 * np.random.default_rng(11).standard_normal(31))
    steps = np.concatenate([[0.0], np.cumsum(units)])
    return steps - steps[16]


def stated_parameters(channel=CHANNEL_14DB, **changes):
    vin = np.linspace(-0.3, 0.3, 61)
    aperture_t = np.linspace(-18e-12, 6e-12, 13)
    weights = np.exp(-((aperture_t + 6e-12) / 7e-12) ** 2)
    values = dict(
        ring_hz=ring_table(),
        fine_ppm=fine_table(),
        pulses=pulse_family(*channel),
        limiter=Limiter(vin, 0.4 * np.tanh(3 * vin / 0.4)),
        aperture_t=aperture_t,
        aperture_w=weights / weights.sum(),
        offset_v=np.array([3.1, -2.4, 4.7, -1.2, 0.8, -3.6, 2.2, -4.3]) * 1e-3,
        ctle_offset_v={},
        trim_lsb_v=np.full(8, 5e-3),
        noise_v=1.5e-3,
        cal_leak=0.01,
        rj_s=0.5e-12,
    )
    values.update(changes)
    return SliceParameters(**values)


# Result readers

def parse_reset_report(text):
    """{port: 1 if it had an unknown bit} from the reset test's output; BenchError otherwise."""
    found = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line == "reset check done":
            done = True
            continue
        match = re.fullmatch(r"output (\w+) ([01])", line)
        if match is None:
            if line.startswith("output"):
                raise BenchError(f"unreadable reset test line {line!r}")
            continue
        name, value = match.groups()
        if name not in OUTPUTS or name in found:
            raise BenchError(f"reset test names output {name!r} unexpectedly")
        found[name] = int(value)
    missing = [name for name in OUTPUTS if name not in found]
    if missing or not done:
        raise BenchError(f"reset test ended without {', '.join(missing) or 'its closing line'}")
    return found


def parse_register_reads(text):
    """{phase: {address: value or None when unknown}} from the reset test's register lines.

    The test reads every address once with rst held ("reset") and once after release
    ("released"), one line each: register PHASE ADDRESS VALUE, the value in hex.
    """
    reads = {"reset": {}, "released": {}}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("register"):
            continue
        match = re.fullmatch(r"register (reset|released) (\d+) ([0-9a-fA-FxXzZ]{4})", line)
        if match is None:
            raise BenchError(f"unreadable reset test line {line!r}")
        phase, address, value = match.group(1), int(match.group(2)), match.group(3)
        if address >= REGISTERS or address in reads[phase]:
            raise BenchError(f"reset test reads address {address} unexpectedly")
        reads[phase][address] = None if re.search("[xXzZ]", value) else int(value, 16)
    for phase, found in reads.items():
        if len(found) != REGISTERS:
            raise BenchError(f"reset test read {len(found)} of {REGISTERS} addresses {phase}")
    return reads


def register_mismatches(reads):
    """[(phase, address, value)] of every read that is unknown or not its reset value."""
    return [(phase, address, value) for phase, found in reads.items()
            for address, value in sorted(found.items())
            if value is None or value != RESET_REGISTERS.get(address, 0)]


def prbs_errors(words):
    """Errors of PRBS7 (x^7 + x^6 + 1) in a run of 32-bit words, bit 0 earliest.

    Every bit is checked against the bits seven and six before it, from the eighth bit
    of the run on, and a word of all zeros or all ones counts as one more error.
    None ends a run.
    """
    errors = 0
    history = []
    for word in list(words) + [None]:
        if word is None:
            bits = np.asarray(history, dtype=np.int8)
            if bits.size > 7:
                errors += int(np.sum(bits[7:] ^ bits[:-7] ^ bits[1:-6]))
            history = []
            continue
        if not 0 <= word < 1 << 32:
            raise BenchError(f"word {word!r} is not 32 bits")
        errors += int(word in (0, 0xFFFFFFFF))
        history.extend((word >> index) & 1 for index in range(32))
    return errors


def framing(sent, received, latencies=range(0, 6)):
    """(latency, mismatches): the word delay at which the logic's words best match those sent."""
    if len(sent) != len(received) or not sent:
        raise BenchError("sent and received words must be non-empty runs of equal length")
    best = None
    for latency in latencies:
        pairs = [(sent[index - latency], word) for index, word in enumerate(received)
                 if index >= latency and word is not None]
        if not pairs:
            continue
        mismatches = sum(a != b for a, b in pairs)
        if best is None or mismatches < best[1]:
            best = (latency, mismatches, len(pairs))
    if best is None:
        raise BenchError("no valid word was received")
    return best


def first_count_waits(time_us, cal, ctle, counting, latency):
    """Waits from each CTLE change or rise of cal to the first trim count after it.

    Row k of the arrays holds the outputs read at the start of word k, and counting[k] says
    that the word then on data_word joins a count. That word holds the decisions of word
    k - latency, so the wait runs from the start of the first word sampled with the new code
    to the start of the first word counted. Cal high from the first row counts from there.
    A change followed by another before any count is passed over. Returns a list of
    {"row", "count_row", "wait_ns"}.
    """
    time_us, cal, ctle, counting = (np.asarray(values) for values in (time_us, cal, ctle, counting))
    if not (time_us.size == cal.size == ctle.size == counting.size) or time_us.size < 2:
        raise BenchError("the trace needs equal columns of two rows or more")
    if not 0 <= latency < time_us.size:
        raise BenchError(f"word latency {latency} does not fit the trace")
    changes = [0] if cal[0] else []
    changes += [row for row in range(1, time_us.size)
                if ctle[row] != ctle[row - 1] or (cal[row] and not cal[row - 1])]
    counts = np.flatnonzero(counting)
    waits = []
    for index, row in enumerate(changes):
        later = counts[counts >= row]
        if later.size == 0:
            continue
        count_row = int(later[0])
        if index + 1 < len(changes) and changes[index + 1] <= count_row:
            continue
        decided = count_row - latency
        waits.append({"row": row, "count_row": count_row,
                      "wait_ns": (time_us[decided] - time_us[row]) * 1e3 if decided >= 0 else -np.inf})
    return waits


def impulse_response(codes, marks, lags):
    """Mean code after words forced late less the mean after words forced early, at each lag.

    codes[k] is the code read at the start of word k, and marks holds (k, sign) for each
    forced word.
    """
    codes = np.asarray(codes, dtype=float)
    response = []
    for lag in lags:
        late = [codes[row + lag] for row, sign in marks if sign > 0 and row + lag < codes.size]
        early = [codes[row + lag] for row, sign in marks if sign < 0 and row + lag < codes.size]
        if not late or not early:
            raise BenchError(f"no forced word of each sign is followed by {lag} words")
        response.append(float(np.mean(late) - np.mean(early)))
    return np.array(response)


def response_lag(response, step):
    """The first lag at which late votes have raised the code by step or more."""
    response = np.asarray(response, dtype=float)
    if response.size == 0 or not np.all(np.isfinite(response)):
        raise BenchError("the impulse response is empty or not finite")
    hits = np.flatnonzero(response >= step)
    if hits.size == 0:
        raise BenchError(f"late votes never raised the code by {step} (response {np.round(response, 2)})")
    return int(hits[0])


def latency_cycles(clk500_edges, group_edges, marks, lag):
    """clk500 edges from a forced word's first group on dout to the code that it moved.

    clk500_edges[k] is the edge count when the code of word k was read, group_edges[k] the
    count when word k - 1 reached dout. The counters are 16 bits wide. One value for every
    forced word, or BenchError.
    """
    cycles = {(int(clk500_edges[row + lag]) - int(group_edges[row + 1])) % (1 << 16)
              for row, _ in marks if row + max(lag, 1) < len(clk500_edges)}
    if len(cycles) != 1:
        raise BenchError(f"the forced words moved the code after {sorted(cycles) or 'no'} clk500 edges")
    return cycles.pop()


def residuals(parameters, ctle, trims):
    """Each sampler's threshold with cal high at the trims found (V)."""
    trims = np.asarray(trims, dtype=float)
    return (parameters.offset_v + parameters.ctle_offset_v.get(ctle, 0.0)
            + (trims - TRIM_MID) * parameters.trim_lsb_v)


@dataclass
class Outcome:
    name: str
    passed: bool
    detail: str


def training_note(training):
    if training.ready:
        return f"ready in {training.training_us:.1f} us"
    return f"not ready after {training.end_us:.1f} us (state {training.state}, fail_code 0x{training.fail_code:02x})"


# Jobs, run inside the simulator process

async def check_prbs(harness, words):
    """PRBS-check mode for words words: the logic's error count and our own."""
    await harness.write(CONTROL, PRBS_CHECK)
    await harness.write(ERRORS, 0)
    harness.keep_words = True
    harness.received = []
    harness.sent = []
    await harness.run(words)
    harness.keep_words = False
    return {"rtl_errors": harness.outputs.error_count, "own_errors": prbs_errors(harness.received),
            "words": len(harness.received), "ready": harness.outputs.ready}


async def band_job(harness, parameters, start):
    training = await train_to_end(harness, model_for(parameters, start), start, TRAINING_LIMIT_US)
    check = await check_prbs(harness, CHECK_WORDS) if training.ready else None
    training.trace = {}
    return {"training": training, "check": check}


def state_before_failure(states):
    """The last state before the trace first shows FAILED, None when it never does."""
    states = np.asarray(states)
    failed = np.flatnonzero(states == FAILED)
    if failed.size == 0 or failed[0] == 0:
        return None
    return int(states[failed[0] - 1])


async def trim_job(harness, parameters, start, limit_us):
    training = await train_to_end(harness, model_for(parameters, start), start, limit_us)
    states = training.trace["state"]
    training.trace = {}
    return {"training": training, "ever_ready": bool(np.any(states == READY)),
            "from_state": state_before_failure(states)}


async def beyond_job(harness, parameters, start, after_us):
    """Training that must fail: run to the failure, then on for after_us to see it stay."""
    model = model_for(parameters, start)
    training = await train_to_end(harness, model, start, TRAINING_LIMIT_US)
    await run_until(harness, training.end_us + after_us, lambda outputs: False)
    final = summary(harness, start, training.cpu_s)
    states = final.trace["state"]
    final.trace = {}
    return {"training": final, "ever_ready": bool(np.any(states == READY)),
            "from_state": state_before_failure(states)}


async def stop_job(harness, parameters, start, stopped_us):
    """Train to ready (or to a failure), then stop the ring and watch the reference side."""
    training = await train_to_end(harness, model_for(parameters, start), start, TRAINING_LIMIT_US)
    training.trace = {}
    harness.model.stopped = True
    await harness.step()
    stopped_at = harness.now_fs()
    while (harness.now_fs() - stopped_at) * 1e-9 < stopped_us:
        await harness.step()
    return {"training": training, "stalled": bool(harness.stalled and harness.outputs.stalled),
            "outputs": harness.outputs, "stopped_us": (harness.now_fs() - stopped_at) * 1e-9}


async def range_job(harness, parameters, start):
    """Training with one sampler's offset near an end of the trim's range."""
    training = await train_to_end(harness, model_for(parameters, start), start, TRAINING_LIMIT_US)
    states = training.trace["state"]
    training.trace = {}
    return {"training": training, "ever_ready": bool(np.any(states == READY))}


async def wait_job(harness, parameters, start, settle_words, first_code, code, limit_us):
    """A training with a CTLE write late in settle, then a second write once ready."""
    harness.keep_words = True
    cpu = time.process_time()
    await harness.start(model_for(parameters, start), ref_ppm=start.ref_ppm, lag_ps=start.lag_ps)
    await harness.release()
    await harness.run(settle_words)
    await harness.write(CTLE, first_code)
    await run_until(harness, TRAINING_LIMIT_US, lambda outputs: outputs.ready or outputs.failed)
    training = summary(harness, start, time.process_time() - cpu)
    retrained = None
    if training.ready:
        await harness.write(CTLE, code)
        await run_until(harness, training.end_us + limit_us, lambda outputs: not outputs.ready)
        await run_until(harness, training.end_us + limit_us, lambda outputs: outputs.ready or outputs.failed)
        retrained = summary(harness, start, 0.0)
    harness.keep_words = False
    trace = retrained.trace if retrained else training.trace
    training.trace = {}
    if retrained:
        retrained.trace = {}
    latency, mismatches, _ = framing(harness.sent, harness.received)
    return {"training": training, "retrained": retrained, "framing": (latency, mismatches),
            "ready_row": int(np.flatnonzero(trace["state"] == READY)[0]) if training.ready else None,
            "trace": {name: trace[name] for name in ("time_us", "cal", "ctle", "counting")}}


async def latency_job(harness, parameters, start, impulses, seed):
    """Train to ready, then force words of late or early votes and follow the fine code."""
    training = await train_to_end(harness, model_for(parameters, start), start, TRAINING_LIMIT_US)
    training.trace = {}
    if not training.ready:
        return {"training": training}
    generator = np.random.default_rng(seed)
    signs = generator.permutation([1] * impulses + [-1] * impulses)
    gaps = generator.integers(10, 18, size=signs.size)
    rows, marks = [], []
    for sign, gap in zip(signs, gaps):
        harness.force_next = int(sign)
        marks.append((len(rows), int(sign)))
        for _ in range(int(gap)):
            outputs = await harness.step()
            rows.append((outputs.fine, outputs.clk500_edges, outputs.group_edges, outputs.ready))
    fine, clk500_edges, group_edges, ready = (list(column) for column in zip(*rows))
    return {"training": training, "fine": fine, "clk500_edges": clk500_edges,
            "group_edges": group_edges, "marks": marks, "ready": bool(all(ready))}


class StallingModel(SliceModel):
    """A slice whose ring does not start at one band."""

    dead_band = None

    def frequency(self, band, coarse, fine):
        if band == self.dead_band:
            return 0.0
        return super().frequency(band, coarse, fine)


def snapshot(outputs):
    return {"state": outputs.state, "fail_code": outputs.fail_code, "failed": outputs.failed,
            "ready": outputs.ready, "band": outputs.band, "coarse": outputs.coarse, "fine": outputs.fine,
            "sequencer_state": outputs.sequencer_state,
            "sequencer_fail_code": outputs.sequencer_fail_code}


async def band_stop_job(harness, parameters, start, dead_band, after_us):
    """The ring stops at a band of the search, twice, and trains once the band runs again."""
    model = StallingModel(parameters if start.band is None else model_for(parameters, start).parameters,
                          tx_offset_ui=start.tx_offset_ui, seed=start.seed)
    model.dead_band = dead_band
    result = {"stops": []}

    async def stop_and_recover(limit_us):
        stalled = False
        states = []
        begun = harness.time_us()
        while harness.time_us() < begun + limit_us:
            outputs = await harness.step()
            states.append(outputs.state)
            stalled |= harness.stalled
            if stalled and outputs.failed and not harness.stalled:
                break
        entered = [state for state in states if state != FAILED]
        failed_at = harness.time_us()
        await run_until(harness, failed_at + after_us, lambda outputs: False)
        return {"stalled": stalled, "running": not harness.stalled,
                "from_state": entered[-1] if entered else None, "at_us": failed_at,
                "outputs": snapshot(harness.outputs)}

    await harness.start(model, ref_ppm=start.ref_ppm, lag_ps=start.lag_ps)
    await harness.release()
    result["stops"].append(await stop_and_recover(20.0))

    # a restart with the band still dead must clear the failure and stop again there
    await harness.write(CONTROL, RESTART)
    await harness.run(250)
    result["cleared"] = snapshot(harness.outputs)
    result["stops"].append(await stop_and_recover(20.0))

    model.dead_band = None
    await harness.write(CONTROL, RESTART)
    restarted_at = harness.time_us()
    await run_until(harness, restarted_at + TRAINING_LIMIT_US,
                    lambda outputs: outputs.ready or (outputs.failed and outputs.state == FAILED
                                                      and outputs.fail_code != WATCHDOG_FAILURE))
    result["final"] = snapshot(harness.outputs)
    result["retrain_us"] = harness.time_us() - restarted_at
    return result


async def lag_job(harness, parameters, start):
    harness.keep_words = True
    training = await train_to_end(harness, model_for(parameters, start), start, TRAINING_LIMIT_US)
    harness.keep_words = False
    training.trace = {}
    return {"training": training, "latency": framing(harness.sent, harness.received),
            "received": list(harness.received)}


async def boundary_job(harness, parameters, seeds, limit_us):
    """Trim only, once for each seed: runs until the sequencer leaves the trim."""
    rows = []
    for seed in seeds:
        start = Start(band=None, ref_ppm=300, seed=seed)
        model = SliceModel(parameters, tx_offset_ui=start.tx_offset_ui, seed=seed)
        await harness.start(model, ref_ppm=start.ref_ppm)
        await harness.release()
        await run_until(harness, limit_us, lambda outputs: outputs.state > TRIM or outputs.failed)
        outputs = harness.outputs
        rows.append({"seed": seed, "state": outputs.state, "fail_code": outputs.fail_code,
                     "trims": outputs.trim, "ctle": outputs.ctle})
    return rows


async def ctle_job(harness, parameters, start, code, limit_us):
    training = await train_to_end(harness, model_for(parameters, start), start, TRAINING_LIMIT_US)
    training.trace = {}
    if not training.ready:
        return {"training": training}
    before = harness.outputs
    await harness.write(CTLE, code)
    states, codes = [], []
    written_at = harness.now_fs()
    limit_fs = written_at + limit_us * 1e9
    while harness.now_fs() < limit_fs:
        outputs = await harness.step()
        states.append(outputs.state)
        codes.append(outputs.ctle)
        if len(states) > 16 and (outputs.ready or outputs.failed):
            break
    after = harness.outputs
    return {"training": training, "before": before, "after": after, "states": states, "codes": codes,
            "retrain_us": (harness.now_fs() - written_at) * 1e-9}


async def mode_job(harness, parameters, start):
    training = await train_to_end(harness, model_for(parameters, start), start, TRAINING_LIMIT_US)
    training.trace = {}
    if not training.ready:
        return {"training": training}
    steps = []

    async def settle(mode, words):
        await harness.write(CONTROL, mode)
        await harness.run(words)
        steps.append({"mode": mode, "ready": harness.outputs.ready})

    await settle(MISSION, 300)
    steps.append({"mode": PRBS_CHECK, **await check_prbs(harness, CHECK_WORDS)})
    await harness.write(CONTROL, HOLD)
    frozen = []
    for _ in range(300):
        outputs = await harness.step()
        frozen.append((outputs.ctle, outputs.band, outputs.coarse, outputs.fine, outputs.trim))
    steps.append({"mode": HOLD, "codes": len(set(frozen[2:])), "ready": harness.outputs.ready})
    await settle(MISSION, 500)
    steps.append({"mode": PRBS_CHECK, **await check_prbs(harness, CHECK_WORDS)})
    await settle(MISSION, 100)
    return {"training": training, "steps": steps}


def walk_steps(time_us, state, ctle):
    """The codes that the walks went through and how long each code was held (us).

    A walk runs while state reads ADAPT, and each code is timed from the row where it
    appeared to the row where the next code or the end of the walk appeared.
    """
    time_us, state, ctle = (np.asarray(values) for values in (time_us, state, ctle))
    if not (time_us.size == state.size == ctle.size):
        raise BenchError("the trace's columns differ in length")
    walks = []
    rows = np.flatnonzero(state == ADAPT)
    if rows.size == 0:
        return walks
    breaks = np.flatnonzero(np.diff(rows) > 1)
    for first, last in zip(np.r_[rows[0], rows[breaks + 1]], np.r_[rows[breaks], rows[-1]]):
        end = min(last + 1, time_us.size - 1)
        changes = [first] + [row for row in range(first + 1, last + 1) if ctle[row] != ctle[row - 1]]
        walks.append({"codes": [int(ctle[row]) for row in changes],
                      "held_us": [float(time_us[later] - time_us[row])
                                  for row, later in zip(changes, changes[1:] + [end])]})
    return walks


def walk_result(training, extra=None):
    trace = training.trace
    training.trace = {}
    result = {"training": training, "walks": walk_steps(trace["time_us"], trace["state"], trace["boost"]),
              "states": [int(value) for value in np.unique(trace["state"])]}
    result.update(extra or {})
    return result


async def begin(harness, model, start):
    """Reset under the model, release and write the start's CTLE register, as training does."""
    await harness.start(model, ref_ppm=start.ref_ppm, lag_ps=start.lag_ps, ref_hz=start.ref_hz)
    await harness.release()
    if start.written:
        await harness.run(16)
        await harness.write(CTLE, ctle_register(start))


def walking(steps):
    return lambda outputs: ended(outputs) or (outputs.state == ADAPT and outputs.ctle_steps >= steps)


def snapshot_walk(outputs):
    return {"state": outputs.state, "ctle": outputs.ctle, "reach": outputs.reach, "tcode": outputs.tcode,
            "boost": outputs.boost, "steps": outputs.ctle_steps, "vote_total": outputs.vote_total,
            "fail_code": outputs.fail_code}


async def adapt_job(harness, parameters, start):
    training = await train_to_end(harness, model_for(parameters, start), start, TRAINING_LIMIT_US)
    return walk_result(training)


async def reset_walk_job(harness, parameters, start, after_steps):
    """Reset asserted in the middle of a walk, then a whole training from the reset code."""
    model = model_for(parameters, start)
    cpu = time.process_time()
    await begin(harness, model, start)
    await run_until(harness, TRAINING_LIMIT_US, walking(after_steps))
    interrupted = snapshot_walk(harness.outputs)
    await harness.start(model, ref_ppm=start.ref_ppm, lag_ps=start.lag_ps, ref_hz=start.ref_hz)
    in_reset = snapshot_walk(harness.outputs)
    await harness.release()
    await run_until(harness, TRAINING_LIMIT_US, ended)
    training = summary(harness, start, time.process_time() - cpu)
    return walk_result(training, {"interrupted": interrupted, "in_reset": in_reset})


async def hold_walk_job(harness, parameters, start, after_steps, hold_words):
    """Hold mode for hold_words words in the middle of a walk, then mission mode again."""
    cpu = time.process_time()
    await begin(harness, model_for(parameters, start), start)
    await run_until(harness, TRAINING_LIMIT_US, walking(after_steps))
    held_from = snapshot_walk(harness.outputs)
    await harness.write(CONTROL, HOLD)
    held = []
    for _ in range(hold_words):
        held.append(tuple(snapshot_walk(await harness.step()).values()))
    await harness.write(CONTROL, MISSION)
    await run_until(harness, TRAINING_LIMIT_US, ended)
    training = summary(harness, start, time.process_time() - cpu)
    return walk_result(training, {"held_from": held_from, "held": held})


async def write_walk_job(harness, parameters, start, after_steps, code):
    """A write of the joint code (CTLE register) in the middle of a walk, taken up once ready."""
    cpu = time.process_time()
    await begin(harness, model_for(parameters, start), start)
    await run_until(harness, TRAINING_LIMIT_US, walking(after_steps))
    written = snapshot_walk(harness.outputs)
    await harness.write(CTLE, boost_register(code, long_reach=start.long_reach))
    await run_until(harness, TRAINING_LIMIT_US, ended)
    first = snapshot_walk(harness.outputs)
    first_ready = bool(harness.outputs.ready)
    if first_ready:
        await run_until(harness, TRAINING_LIMIT_US, lambda outputs: not outputs.ready)
        await run_until(harness, 2 * TRAINING_LIMIT_US, ended)
    training = summary(harness, start, time.process_time() - cpu)
    return walk_result(training, {"written": written, "first": first, "first_ready": first_ready})


# Cases

@dataclass
class Case:
    name: str
    job: dict
    judge: object


def judge_band(result):
    training, check = result["training"], result["check"]
    if not training.ready:
        return False, training_note(training)
    detail = (f"{training_note(training)}, band {training.band} coarse {training.coarse} "
              f"fine {training.fine}, {check['words']} words checked, "
              f"errors {check['rtl_errors']} (logic) {check['own_errors']} (bench)")
    detail += f", {walk_note(training)}"
    passed = (check["rtl_errors"] == 0 and check["own_errors"] == 0 and check["ready"]
              and check["words"] >= CHECK_WORDS - 8 and training.invalid_fine_words == 0
              and training.ctle == ADAPTED_CODES["14db"])
    if training.invalid_fine_words:
        detail += f", fine not a thermometer code in {training.invalid_fine_words} words"
    return passed, detail


def judge_trim(sampler):
    def judge(result):
        training = result["training"]
        expected = 0x10 + sampler
        passed = (training.failed and training.fail_code == expected and not result["ever_ready"]
                  and result["from_state"] == TRIM and training.end_us <= TRIM_FAILURE_US)
        return passed, (f"fail_code 0x{training.fail_code:02x} (0x{expected:02x} expected) from "
                        f"{state_name(result['from_state'])} at {training.end_us:.2f} us, "
                        f"trims {list(training.trims)}" + (", ready seen" if result["ever_ready"] else ""))
    return judge


def state_name(state):
    names = ("settle", "trim", "band search", "frequency", "acquire", "track", "ready", "failed", "adapt")
    return "none" if state is None else names[state] if 0 <= state < len(names) else str(state)


def judge_beyond(result):
    """Phase lock must fail with its own code, from acquisition or tracking."""
    training = result["training"]
    passed = (training.failed and training.state == FAILED and training.fail_code == PHASE_LOCK_FAILURE
              and result["from_state"] in (ACQUIRE, ACQUIRE + 1) and not result["ever_ready"])
    return passed, (f"failed {int(training.failed)} fail_code 0x{training.fail_code:02x} "
                    f"(0x{PHASE_LOCK_FAILURE:02x} expected) from {state_name(result['from_state'])} at "
                    f"{training.end_us:.1f} us, ready {'seen' if result['ever_ready'] else 'never seen'}")


def judge_stop(result):
    training, outputs = result["training"], result["outputs"]
    passed = (result["stalled"] and outputs.failed and outputs.fail_code == 0x50 and outputs.band == 3
              and outputs.coarse == 512 and outputs.fine == 16 and not outputs.ready)
    return passed, (f"stopped {'when ready' if training.ready else 'after ' + training_note(training)}, "
                    f"clocks stopped {int(result['stalled'])} for {result['stopped_us']:.1f} us, "
                    f"fail_code 0x{outputs.fail_code:02x} failed {outputs.failed} ready {outputs.ready}, "
                    f"band {outputs.band} coarse {outputs.coarse} fine {outputs.fine}")


def trim_range(parameters, sampler, ctle=8):
    """(low, high): the sampler offsets that trim codes TRIM_MAX and 0 null exactly (V)."""
    chain = parameters.ctle_offset_v.get(ctle, 0.0)
    step = parameters.trim_lsb_v[sampler]
    return -chain - (TRIM_MAX - TRIM_MID) * step, -chain + TRIM_MID * step


def judge_range_inside(parameters, sampler, rail):
    def judge(result):
        training = result["training"]
        if not training.ready:
            return False, training_note(training)
        left = residuals(parameters, training.ctle, training.trims)[sampler]
        passed = training.trims[sampler] == rail and abs(left) <= RESIDUAL_LIMIT_V
        return passed, (f"{training_note(training)}, {SAMPLER_NAMES[sampler]} trimmed to "
                        f"{training.trims[sampler]} (rail {rail}), residual {left * 1e3:+.1f} mV")
    return judge


def judge_waits(result):
    """The first count after the CTLE write in settle and after the one once ready."""
    training, retrained = result["training"], result["retrained"]
    latency, mismatches = result["framing"]
    if not training.ready or retrained is None:
        return False, "never ready before the second write: " + training_note(training)
    trace = result["trace"]
    try:
        waits = first_count_waits(trace["time_us"], trace["cal"], trace["ctle"], trace["counting"], latency)
    except BenchError as error:
        return False, str(error)
    before = [wait for wait in waits if wait["row"] < result["ready_row"]]
    after = [wait for wait in waits if wait["row"] >= result["ready_row"]]
    passed = (mismatches == 0 and len(before) == 1 and len(after) == 1 and retrained.ready
              and retrained.ctle == trace["ctle"][-1]
              and all(wait["wait_ns"] >= CAL_WAIT_NS for wait in waits))
    shown = ", ".join(f"{wait['wait_ns']:.0f} ns" for wait in waits)
    return passed, (f"waits from the code change to the first counted decision {shown or 'none'} "
                    f"(training {len(before)}, after ready {len(after)}), words framed at latency "
                    f"{latency} with {mismatches} mismatches, {training_note(training)}, "
                    f"ready again {retrained.ready}")


def measure_latency(result):
    """(latency_cycles, word lag, response) of a latency job, or BenchError."""
    if not result["training"].ready or not result.get("ready"):
        raise BenchError("the loop was not ready throughout the forced words")
    response = impulse_response(result["fine"], result["marks"], range(8))
    lag = response_lag(response, TRACK_PROPORTIONAL)
    return latency_cycles(result["clk500_edges"], result["group_edges"], result["marks"], lag), lag, response


def judge_latency(result):
    try:
        cycles, lag, response = measure_latency(result)
    except BenchError as error:
        return False, str(error)
    return cycles <= LATENCY_LIMIT_CYCLES, (
        f"{cycles} clk500 cycles from a word's first group on dout to the fine code that its votes "
        f"move (limit {LATENCY_LIMIT_CYCLES}), code read {lag} words after the forced word, "
        f"{len(result['marks'])} forced words, response " + " ".join(f"{value:+.2f}" for value in response))


def judge_band_stop(result):
    def stopped(stop):
        out = stop["outputs"]
        return (stop["stalled"] and stop["running"] and stop["from_state"] == BAND_SEARCH
                and out["failed"] and out["fail_code"] == WATCHDOG_FAILURE and out["band"] == 3
                and out["coarse"] == 512 and out["fine"] == 16 and out["sequencer_state"] == FAILED
                and out["sequencer_fail_code"] == WATCHDOG_FAILURE)

    cleared, final = result["cleared"], result["final"]
    checks = {
        "first stop": stopped(result["stops"][0]),
        "restart cleared": (not cleared["failed"] and cleared["fail_code"] == 0
                            and cleared["sequencer_fail_code"] == 0 and cleared["state"] != FAILED),
        "second stop": stopped(result["stops"][1]),
        "ready once the band runs": bool(final["ready"]),
    }
    notes = []
    for stop in result["stops"]:
        out = stop["outputs"]
        notes.append(f"stopped {int(stop['stalled'])} from {state_name(stop['from_state'])}, ring running "
                     f"{int(stop['running'])}, fail_code 0x{out['fail_code']:02x} (sequencer "
                     f"0x{out['sequencer_fail_code']:02x}, state {out['sequencer_state']}), band "
                     f"{out['band']} coarse {out['coarse']} fine {out['fine']}")
    missed = [name for name, ok in checks.items() if not ok]
    return not missed, ("; ".join(notes) + f"; after restart state {cleared['state']} fail_code "
                        f"0x{cleared['fail_code']:02x}; ready {final['ready']} "
                        f"{result['retrain_us']:.1f} us after the last restart"
                        + (f"; missed: {', '.join(missed)}" if missed else ""))


def judge_lags(results):
    """Every lag frames each word as it was sent, at one latency."""
    details = []
    passed = True
    latencies = set()
    for lag, result in results.items():
        latency, mismatches, compared = result["latency"]
        latencies.add(latency)
        passed &= mismatches == 0
        details.append(f"{lag} ps: {mismatches} of {compared} words differ at latency {latency}, "
                       f"{training_note(result['training'])}")
    passed &= len(latencies) == 1
    streams = [result["received"] for result in results.values()]
    same = all(stream == streams[0] for stream in streams[1:])
    details.append("runs identical word for word" if same else "runs differ after the same framing")
    return passed, "; ".join(details)


def judge_boundary(parameters):
    def judge(rows):
        rejected = [row for row in rows if row["state"] <= TRIM or row["fail_code"] != 0]
        worst = max(float(np.max(np.abs(residuals(parameters, row["ctle"], row["trims"])))) for row in rows)
        seeds = [row["seed"] for row in rows]
        passed = not rejected and worst <= parameters.trim_lsb_v.max() + 1e-9
        detail = (f"{len(rows)} seeds ({' '.join(map(str, seeds))}), {len(rejected)} rejected, "
                  f"worst residual {worst * 1e3:.1f} mV")
        if rejected:
            detail += ", rejected: " + " ".join(f"{row['seed']}:0x{row['fail_code']:02x}" for row in rejected)
        return passed, detail
    return judge


def judge_ctle(parameters, code, adapted):
    """A write once ready repeats the trim at the written code, and a new walk then starts
    from it and ends at the channel's own code."""
    def judge(result):
        training = result["training"]
        if not training.ready:
            return False, "never ready before the write: " + training_note(training)
        before, after, states = result["before"], result["after"], result["states"]
        stale = np.max(np.abs(residuals(parameters, code, before.trim)))
        left = np.abs(residuals(parameters, after.ctle, after.trim))
        trim_codes = sorted({ctle for state, ctle in zip(states, result["codes"]) if state == TRIM})
        retrained = TRIM in states
        passed = (retrained and trim_codes == [code] and ADAPT in states and after.ready
                  and after.ctle == adapted and float(np.max(left)) <= RESIDUAL_LIMIT_V)
        walked = "run" if ADAPT in states else "not run"
        return passed, (f"trim {'repeated' if retrained else 'not repeated'} at code "
                        f"{' '.join(map(str, trim_codes)) or 'none'}, walk {walked}, "
                        f"ready {after.ready} after {result['retrain_us']:.1f} us, ctle {after.ctle} "
                        f"({adapted} expected), worst residual {np.max(left) * 1e3:.1f} mV "
                        f"({stale * 1e3:.1f} mV with the old trims)")
    return judge


def walk_note(training):
    code = (f"boost {training.boost} (ctle {training.ctle}, tcode {training.tcode})" if training.reach
            else f"ctle {training.ctle}")
    return (f"{code} after {training.ctle_steps} steps"
            + (" at a rail" if training.ctle_rail else "")
            + f", last vote sum {training.vote_total:+d}, {training.adapt_us:.1f} us adapting")


def walk_checks(result, expected, start_code, rail=False):
    """Checks that every walking case shares: ready, the expected joint code and its parts, and
    a walk by single steps from start_code, with each code held no longer than a step may take."""
    training, walks = result["training"], result["walks"]
    codes = walks[-1]["codes"] if walks else []
    held = walks[-1]["held_us"] if walks else []
    return {
        "ready": training.ready and training.state == READY and training.fail_code == 0,
        "code": training.boost == expected,
        "ctle, reach and tcode": ((training.ctle, training.reach, training.tcode)
                                  == (min(expected, 15), expected > 15, max(expected - 16, 0))),
        "rail flag": training.ctle_rail == rail,
        "walk finished": training.adapted,
        "single steps from the start code": (bool(codes) and codes[0] == start_code
                                             and all(abs(a - b) == 1 for a, b in zip(codes, codes[1:]))),
        "step time": bool(held) and max(held) <= STEP_LIMIT_US,
    }


def verdict(checks, detail):
    missed = [name for name, ok in checks.items() if not ok]
    return not missed, detail + (f"; missed: {', '.join(missed)}" if missed else "")


def walk_detail(result):
    training, walks = result["training"], result["walks"]
    shown = "; ".join(" ".join(map(str, walk["codes"])) for walk in walks) or "none"
    longest = max((max(walk["held_us"]) for walk in walks if walk["held_us"]), default=0.0)
    return (f"{training_note(training)}, state {training.state}, {walk_note(training)}, codes {shown}, "
            f"longest step {longest:.2f} us")


def judge_adapt(expected, start_code, rail=False, steps=None):
    def judge(result):
        training = result["training"]
        checks = walk_checks(result, expected, start_code, rail)
        checks["walk time"] = training.adapt_us <= WALK_LIMIT_US
        if steps is not None:
            checks["steps"] = training.ctle_steps == steps
        return verdict(checks, walk_detail(result))
    return judge


def judge_reset_walk(expected, after_steps, rail=False, in_reach=False):
    def judge(result):
        interrupted, in_reset = result["interrupted"], result["in_reset"]
        checks = walk_checks(result, expected, 8, rail)
        checks["reset in the walk"] = (interrupted["state"] == ADAPT and interrupted["steps"] >= after_steps
                                       and bool(interrupted["reach"]) == in_reach)
        checks["reset values"] = (in_reset["state"] == 0 and in_reset["ctle"] == 8 and in_reset["reach"] == 0
                                  and in_reset["tcode"] == 0 and in_reset["steps"] == 0
                                  and in_reset["vote_total"] == 0 and in_reset["fail_code"] == 0)
        checks["one walk after reset"] = len(result["walks"]) == 1
        return verdict(checks, (f"reset at code {interrupted['boost']} after {interrupted['steps']} steps, "
                                f"in reset state {in_reset['state']} code {in_reset['boost']}, then "
                                + walk_detail(result)))
    return judge


def judge_hold_walk(expected, start_code):
    def judge(result):
        held_from, held = result["held_from"], result["held"]
        frozen = set(held[2:])
        checks = walk_checks(result, expected, start_code)
        del checks["step time"]
        checks["held in the walk"] = held_from["state"] == ADAPT
        checks["frozen"] = len(frozen) == 1 and next(iter(frozen))[0] == ADAPT
        return verdict(checks, (f"held at code {held_from['ctle']} after {held_from['steps']} steps for "
                                f"{len(held)} words, {len(frozen)} sets of walk outputs while held, then "
                                + walk_detail(result)))
    return judge


def judge_write_walk(expected, code):
    def judge(result):
        written, first = result["written"], result["first"]
        walks = result["walks"]
        checks = walk_checks(result, expected, code)
        checks["written in the walk"] = written["state"] == ADAPT
        checks["first walk ended ready"] = result["first_ready"] and first["boost"] == expected
        checks["second walk"] = len(walks) == 2
        return verdict(checks, (f"written at code {written['boost']} after {written['steps']} steps, first "
                                f"ready at code {first['boost']}, then " + walk_detail(result)))
    return judge


def judge_manual(code, reach=False, tcode=0):
    def judge(result):
        training = result["training"]
        checks = {
            "ready": training.ready and training.state == READY and training.fail_code == 0,
            "code held": (training.ctle, training.reach, training.tcode) == (code, reach, tcode),
            "no walk": ADAPT not in result["states"] and not training.adapted and training.ctle_steps == 0,
        }
        held = f"ctle {training.ctle}" + (f", reach, tcode {training.tcode}" if training.reach else "")
        return verdict(checks, f"{training_note(training)}, state {training.state}, {held}, "
                               f"states seen {' '.join(map(str, result['states']))}")
    return judge


def judge_modes(result):
    training = result["training"]
    if not training.ready:
        return False, "never ready: " + training_note(training)
    notes = []
    passed = True
    for step in result["steps"]:
        if step["mode"] == PRBS_CHECK:
            ok = step["rtl_errors"] == 0 and step["own_errors"] == 0 and step["ready"]
            notes.append(f"check {step['rtl_errors']}/{step['own_errors']} errors")
        elif step["mode"] == HOLD:
            ok = step["codes"] == 1
            notes.append(f"hold {'frozen' if ok else str(step['codes']) + ' code sets'}")
        else:
            ok = bool(step["ready"])
            notes.append(f"mission ready {step['ready']}")
        passed &= ok
    return passed, ", ".join(notes)


def judge_drift(result):
    training = result.training
    if not training.ready:
        return False, "never ready: " + training_note(training)
    checks = {
        "no errors": result.errors == 0 and result.words >= DRIFT_WORDS,
        "coarse followed": (result.coarse_range[0] <= training.coarse - DRIFT_COARSE_STEPS
                            and result.coarse_range[1] >= training.coarse + DRIFT_COARSE_STEPS // 2),
        "fine off its rails": result.fine_range[0] > 0 and result.fine_range[1] < 31,
        "no limit": not result.track_limit,
    }
    return verdict(checks, (f"{training_note(training)} at coarse {training.coarse}, {result.words} words "
                            f"with {result.errors} errors, coarse {result.coarse_range[0]} to "
                            f"{result.coarse_range[1]} in {result.carries} carries, fine "
                            f"{result.fine_range[0]} to {result.fine_range[1]}, worst tracking "
                            f"{result.worst_tracking_ui:.3f} UI"))


def judge_drift_limit(result):
    training = result.training
    if not training.ready:
        return False, "never ready: " + training_note(training)
    checks = {"coarse at its top": result.coarse_range[1] == 1023, "limit reported": result.track_limit}
    return verdict(checks, (f"{training_note(training)} at coarse {training.coarse}, coarse "
                            f"{result.coarse_range[0]} to {result.coarse_range[1]}, fine "
                            f"{result.fine_range[0]} to {result.fine_range[1]}, limit "
                            f"{'reported' if result.track_limit else 'not reported'}"))


def build_cases(parameters):
    cases = []

    def add(name, function, judge, **arguments):
        cases.append(Case(name, sim.job(name, f"tb.logic_bench:{function}", **arguments), judge))

    for start in band_starts():
        add(f"train_{start.label}", "band_job", judge_band, parameters=parameters, start=start)

    for sampler in (1, 6):
        for millivolts in (110, -110, 150, -150):
            offsets = parameters.offset_v.copy()
            offsets[sampler] += millivolts * 1e-3
            add(f"trim_{SAMPLER_NAMES[sampler]}_{millivolts:+d}mV", "trim_job", judge_trim(sampler),
                parameters=replace(parameters, offset_v=offsets), start=Start(band=3, ref_ppm=300, seed=40),
                limit_us=TRIM_FAILURE_US + 2)

    # offsets 2 mV inside and 3 mV outside the range that trim codes 31 and 0 reach
    for sampler, end, rail in ((2, 0, TRIM_MAX), (5, 1, 0)):
        edge = trim_range(parameters, sampler)[end]
        inward = 1 if end == 0 else -1
        for margin_mv, inside in ((2, True), (3, False)):
            offsets = parameters.offset_v.copy()
            offsets[sampler] = edge + inward * margin_mv * 1e-3 * (1 if inside else -1)
            shifted = replace(parameters, offset_v=offsets)
            name = (f"trim_range_{SAMPLER_NAMES[sampler]}_{offsets[sampler] * 1e3:+.0f}mV_"
                    f"{'inside' if inside else 'outside'}")
            start = Start(band=3, ref_ppm=-300, seed=70 + sampler)
            if inside:
                add(name, "range_job", judge_range_inside(shifted, sampler, rail), parameters=shifted,
                    start=start)
            else:
                add(name, "trim_job", judge_trim(sampler), parameters=shifted, start=start,
                    limit_us=TRIM_FAILURE_US + 2)

    beyond = replace(parameters, pulses=pulse_family(*CHANNEL_30DB))
    add("channel_30db", "beyond_job", judge_beyond, parameters=beyond,
        start=Start(band=3, ref_ppm=-300, seed=50), after_us=10.0)
    # no signal: a silent pad, where the samplers read their own noise, and a transmitter
    # parked at its zero level, where every sampler reads 0 (R2.2 of the design review)
    add("no_signal_silent", "beyond_job", judge_beyond, parameters=replace(parameters, level=0.0),
        start=Start(band=5, ref_ppm=300, seed=51), after_us=10.0)
    add("no_signal_parked_at_zero", "beyond_job", judge_beyond,
        parameters=replace(parameters, pattern=np.zeros(1, dtype=int)),
        start=Start(band=1, ref_ppm=-300, seed=55), after_us=10.0)

    add("ring_stop", "stop_job", judge_stop, parameters=parameters, start=Start(band=2, ref_ppm=-300, seed=52),
        stopped_us=2.0)
    add("ring_stop_in_band_search", "band_stop_job", judge_band_stop, parameters=parameters,
        start=Start(band=4, ref_ppm=300, seed=56), dead_band=1, after_us=2.0)

    add("cal_wait_after_ctle_writes", "wait_job", judge_waits, parameters=parameters,
        start=Start(band=5, ref_ppm=-300, seed=57), settle_words=300, first_code=3, code=10, limit_us=40.0)
    add("decision_to_dac_latency", "latency_job", judge_latency, parameters=parameters,
        start=Start(band=3, ref_ppm=300, seed=58), impulses=60, seed=58)

    # offsets on whole trim codes, so the final code's ones fraction is a coin toss
    boundary = replace(parameters, offset_v=np.array([10, -5, 15, -10, 5, 0, -15, 20]) * 1e-3)
    add("trim_recount_boundary", "boundary_job", judge_boundary(boundary), parameters=boundary,
        seeds=list(range(100, 116)), limit_us=6.0)

    # With adaptation on, the written code starts the retrim and a new walk, which goes back
    # to the channel's own code, so the code no longer holds at the written value
    add("ctle_write_after_ready", "ctle_job", judge_ctle(parameters, 10, ADAPTED_CODES["14db"]),
        parameters=parameters, start=Start(band=4, ref_ppm=300, seed=53), code=10, limit_us=40.0)
    add("mode_changes", "mode_job", judge_modes, parameters=parameters, start=Start(band=6, ref_ppm=-300, seed=54))

    # CTLE walks, each from its start code to its channel's code
    channels = {"14db": parameters, "long": replace(parameters, pulses=pulse_family(*CHANNEL_LONG)),
                "short": replace(parameters, pulses=pulse_family(*CHANNEL_SHORT))}
    for index, (channel, code) in enumerate((channel, code) for channel in ("14db", "long")
                                            for code in (0, 8, 15)):
        add(f"adapt_{channel}_from_{code}", "adapt_job", judge_adapt(ADAPTED_CODES[channel], code),
            parameters=channels[channel], start=Start(band=3, ref_ppm=300 if index % 2 else -300,
                                                      seed=80 + index, ctle=code))
    add("adapt_short_no_sign_change", "adapt_job", judge_adapt(0, 8, rail=True),
        parameters=channels["short"], start=Start(band=5, ref_ppm=300, seed=86))
    add("adapt_short_fifteen_steps", "adapt_job", judge_adapt(0, 15, rail=True, steps=15),
        parameters=channels["short"], start=Start(band=2, ref_ppm=-300, seed=87, ctle=15))
    add("adapt_reset_in_walk", "reset_walk_job", judge_reset_walk(ADAPTED_CODES["14db"], 3),
        parameters=parameters, start=Start(band=3, ref_ppm=-300, seed=88, ctle=0), after_steps=3)
    add("adapt_hold_in_walk", "hold_walk_job", judge_hold_walk(ADAPTED_CODES["long"], 0),
        parameters=channels["long"], start=Start(band=4, ref_ppm=300, seed=89, ctle=0), after_steps=3,
        hold_words=300)
    add("adapt_ctle_write_in_walk", "write_walk_job", judge_write_walk(ADAPTED_CODES["14db"], 0),
        parameters=parameters, start=Start(band=6, ref_ppm=-300, seed=90, ctle=15), after_steps=3, code=0)
    add("adapt_manual_holds_code", "adapt_job", judge_manual(13), parameters=parameters,
        start=Start(band=3, ref_ppm=300, seed=91, ctle=13, manual=True))

    # Drift after ready: the ring 6% fast and then 5% slow against its table at about 1000
    # ppm/us, which the tracking gear follows by carrying into the coarse code, and a ring
    # placed near the top of the coarse code that slows 10%, past the top of whichever band
    # training picks
    cases.append(Case("drift_carries_into_coarse", sim.job(
        "drift_carries_into_coarse", "tb.drift:drift_job", parameters=parameters,
        start=Start(band=3, ref_ppm=-300, seed=97, ctle=ADAPTED_CODES["14db"], manual=True),
        points=[(0.0, 1.0), (10.0, 1.0), (70.0, 1.06), (170.0, 0.95), (180.0, 0.95)],
        limit_us=TRAINING_LIMIT_US), judge_drift))
    cases.append(Case("drift_past_coarse_top", sim.job(
        "drift_past_coarse_top", "tb.drift:drift_job", parameters=parameters,
        start=Start(band=3, coarse=920, ref_ppm=300, seed=98, ctle=ADAPTED_CODES["14db"], manual=True),
        points=[(0.0, 1.0), (5.0, 1.0), (85.0, 0.9)], limit_us=TRAINING_LIMIT_US),
        judge_drift_limit))

    # Long reach, on a channel that the CTLE alone leaves under-equalised at code 15
    reach = replace(parameters, pulses=pulse_family(*CHANNEL_REACH, long_reach=True))
    expected = ADAPTED_CODES["reach"]
    add("adapt_reach_from_8", "adapt_job", judge_adapt(expected, 8), parameters=reach,
        start=Start(band=5, ref_ppm=-300, seed=92, ctle=8, long_reach=True))
    add("adapt_reach_disabled_rails_at_15", "adapt_job", judge_adapt(15, 13, rail=True), parameters=reach,
        start=Start(band=1, ref_ppm=300, seed=93, ctle=13))
    # manual mode holds reach and tcode, two codes above the walk's, even with long reach off
    add("adapt_reach_manual_holds_codes", "adapt_job", judge_manual(15, reach=True, tcode=4),
        parameters=reach, start=Start(band=2, ref_ppm=-300, seed=94, ctle=15, reach=True, tcode=4,
                                      manual=True))
    add("adapt_reach_write_in_walk", "write_walk_job", judge_write_walk(expected, 24), parameters=reach,
        start=Start(band=6, ref_ppm=300, seed=95, ctle=15, long_reach=True), after_steps=2, code=24)
    add("adapt_reach_reset_in_walk", "reset_walk_job", judge_reset_walk(15, 2, rail=True, in_reach=True),
        parameters=reach, start=Start(band=4, ref_ppm=-300, seed=96, ctle=15, long_reach=True), after_steps=2)
    return cases


def lag_cases(parameters):
    return {lag: sim.job(f"clk500_lag_{lag}ps", "tb.logic_bench:lag_job", parameters=parameters,
                         start=Start(band=3, ref_ppm=300, seed=60, lag_ps=lag))
            for lag in (0, 30, 60)}


# Reset test

def reset_test(work_dir):
    """Unknown output ports of gayle_logic after reset and every register read, from Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise sim.SimulationError(f"{tool} is not installed")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / "reset_check.vvp"
    command = ["iverilog", "-g2012", "-s", "reset_check", "-o", str(image),
               *map(str, sim.rtl_sources()), str(ROOT / "tb" / "reset_check.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise sim.SimulationError(f"Icarus compile failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work_dir)
    if ran.returncode != 0:
        raise sim.SimulationError(f"Icarus run failed:\n{ran.stdout}{ran.stderr}")
    return parse_reset_report(ran.stdout), parse_register_reads(ran.stdout)


# Bench

def run_bench(work_dir, processes=sim.MAX_PROCESSES):
    parameters = stated_parameters()
    cpu_started = sim.cpu_seconds()
    unknown, reads = reset_test(work_dir / "reset")

    simulator = sim.Simulator(work_dir / "build").build()
    cases = build_cases(parameters)
    lags = lag_cases(parameters)
    jobs = [case.job for case in cases] + list(lags.values())
    results = simulator.run_split(jobs, work_dir / "runs", processes)

    errors = [f"{result['name']}:\n{result['error']}" for result in results if "error" in result]
    if errors:
        raise sim.SimulationError("jobs raised:\n" + "\n".join(errors))
    by_name = {result["name"]: result["result"] for result in results}

    outcomes = []
    for case in cases:
        passed, detail = case.judge(by_name[case.name])
        outcomes.append(Outcome(case.name, passed, detail))
    passed, detail = judge_lags({lag: by_name[job["name"]] for lag, job in lags.items()})
    outcomes.append(Outcome("clk500_lag_0_30_60ps", passed, detail))

    wrong = register_mismatches(reads)
    outcomes.append(Outcome("reset_registers", not wrong, (
        f"{REGISTERS} addresses read in reset and after release, "
        + (", ".join(f"{phase} 0x{address:02x} read {'unknown' if value is None else hex(value)}"
                     for phase, address, value in wrong) if wrong else "every one at its reset value"))))

    try:
        latency = measure_latency(by_name["decision_to_dac_latency"])[0]
    except BenchError:
        latency = None
    figures = {"unknown": unknown, "register_mismatches": len(wrong), "latency_cycles": latency}
    return outcomes, figures, simulator.build_seconds, sim.cpu_seconds() - cpu_started


def main():
    work_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    wall = time.monotonic()
    try:
        outcomes, figures, build_seconds, cpu = run_bench(work_dir)
    except (sim.SimulationError, BenchError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    for outcome in outcomes:
        print(f"case {outcome.name}: {'pass' if outcome.passed else 'miss'}, {outcome.detail}")
    unknown = figures["unknown"]
    for port, flag in unknown.items():
        if flag:
            print(f"reset: output {port} has an unknown bit")
    if figures["latency_cycles"] is not None:
        print(f"latency_cycles = {figures['latency_cycles']}")
    print(f"build_cpu_s = {build_seconds:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - wall:.1f}")
    print(f"failures = {sum(not outcome.passed for outcome in outcomes)}")
    print(f"cases = {len(outcomes)}")
    print(f"reset_unknown_outputs = {sum(unknown.values())}")
    print(f"reset_register_mismatches = {figures['register_mismatches']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
