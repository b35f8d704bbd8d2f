"""Trainings of gayle_logic around the slice model, for the model and logic benches."""

import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.slice_model import COARSE_CODES, SliceModel, placed
from tb import sim

LIMIT_US = 150.0
SJ_PERIODS = 10
READY_STATE = 6
ADAPT_STATE = 8
CONTROL, CTLE, ERRORS = 0x00, 0x02, 0x0E
MISSION, PRBS_CHECK, HOLD = 0, 1, 2
COARSE_MID = COARSE_CODES // 2
RESET_CTLE = 8
MANUAL = 0x10
REACH = 0x20
TCODE_SHIFT = 6
LONG_REACH = 0x400


@dataclass
class Start:
    """One training start: the band placed at 4 GHz (None keeps the table) and the reference.

    The table is scaled so that 4 GHz sits at coarse code coarse of band, or between band
    and the band above it at that code when between is set. The logic counts sixteen
    clk2g cycles a reference cycle, so ref_hz sets the ring's target (156.25 MHz for 5 GHz).
    The logic walks the CTLE code from ctle (or from reset's code 8), unless manual is set,
    where the written code holds. With long_reach set the walk covers the joint boost codes
    0 to 31 and starts from 16 + tcode when reach is set. In manual mode ctle, reach and tcode
    hold as written.
    """

    band: int | None = None
    ref_ppm: float = 0.0
    seed: int = 1
    tx_offset_ui: float = 0.37
    lag_ps: float = 0.0
    ctle: int | None = None        # CTLE code written right after release, None keeps reset's
    ref_hz: float | None = None    # None keeps the bench's 125 MHz
    coarse: int = COARSE_MID
    between: bool = False
    manual: bool = False           # hold the CTLE code, no adaptation
    reach: bool = False            # third stage in
    tcode: int = 0                 # third stage's code
    long_reach: bool = False       # the walk may go above 15

    @property
    def written(self):
        """Whether a CTLE write follows release."""
        return self.ctle is not None or self.manual or self.reach or self.tcode != 0 or self.long_reach

    @property
    def label(self):
        if self.band is None:
            place = "table"
        elif self.between:
            place = f"band{self.band}-{self.band + 1}"
        else:
            place = f"band{self.band}"
        if self.band is not None and self.coarse != COARSE_MID:
            place += f"_code{self.coarse}"
        manual = "_manual" if self.manual else ""
        long_reach = "_long" if self.long_reach else ""
        return f"{place}_{self.ref_ppm:+.0f}ppm_seed{self.seed}{manual}{long_reach}"


@dataclass
class Training:
    start: Start
    ready: bool
    failed: bool
    training_us: float | None      # reset release to ready, None when never ready
    end_us: float                  # time of the last word run
    fail_code: int
    state: int
    ctle: int                      # CTLE code, the boost code up to 15
    band: int
    coarse: int
    fine: int
    trims: tuple
    words: int
    cpu_s: float                   # CPU time of the training in the simulator process
    invalid_fine_words: int        # words whose fine output was not a thermometer code
    trace: dict = field(repr=False, default_factory=dict)
    adapted: bool = False          # the last CTLE walk has finished
    ctle_steps: int = 0            # code steps of the last walk, a step back included
    ctle_rail: bool = False        # the last walk stopped at 0 or at the top of its range
    vote_total: int = 0            # vote sum of the walk's last count
    adapt_us: float = 0.0          # time spent in the walk's state
    boost: int | None = None       # joint boost code, the CTLE code when reach is low
    reach: bool = False            # third stage in
    tcode: int = 0                 # third stage's code

    def __post_init__(self):
        if self.boost is None:
            self.boost = 16 + self.tcode if self.reach else self.ctle


def band_starts(ref_ppms=(300, -300), bands=range(8), seed=1):
    return [Start(band=band, ref_ppm=ppm, seed=seed + index)
            for index, (band, ppm) in enumerate((b, p) for b in bands for p in ref_ppms)]


def model_for(parameters, start):
    if start.band is not None:
        parameters = placed(parameters, start.band, start.coarse, start.between)
    return SliceModel(parameters, tx_offset_ui=start.tx_offset_ui, seed=start.seed)


def trace_arrays(trace):
    return {name: np.asarray(values) for name, values in vars(trace).items()}


def ended(outputs):
    return outputs.ready or outputs.failed


async def run_until(harness, limit_us, until):
    """Run words until until(outputs) holds or limit_us passes after reset release."""
    limit_fs = harness.release_fs + limit_us * 1e9
    while harness.model.time_fs < limit_fs:
        outputs = await harness.step()
        if until(outputs):
            return True
    return False


async def train_to_end(harness, model, start, limit_us=LIMIT_US):
    """Reset under the model, release, and run until ready, failure or limit_us."""
    cpu = time.process_time()
    await harness.start(model, ref_ppm=start.ref_ppm, lag_ps=start.lag_ps, ref_hz=start.ref_hz)
    await harness.release()

    # The logic's reset synchronisers hold the registers for a few words after release, and
    # the settle step lasts 1 us, so the code goes in after 16 words and before the trim
    if start.written:
        await harness.run(16)
        await harness.write(CTLE, ctle_register(start))
    await run_until(harness, limit_us, ended)
    return summary(harness, start, time.process_time() - cpu)


def boost_register(boost, long_reach=False, manual=False):
    """CTLE register value for a joint boost code 0 to 31."""
    if not 0 <= boost < 32 or (boost > 15 and not (long_reach or manual)):
        raise ValueError(f"boost code {boost} needs long reach or manual mode")
    value = boost if boost < 16 else 15 | REACH | (boost - 16) << TCODE_SHIFT
    return value | (MANUAL if manual else 0) | (LONG_REACH if long_reach else 0)


def ctle_register(start):
    if not 0 <= start.tcode < 16:
        raise ValueError(f"third-stage code {start.tcode} is outside 0 .. 15")
    code = RESET_CTLE if start.ctle is None else int(start.ctle)
    return (code | (MANUAL if start.manual else 0) | (REACH if start.reach else 0)
            | int(start.tcode) << TCODE_SHIFT | (LONG_REACH if start.long_reach else 0))


def state_us(time_us, states, state):
    """Time spent in state over a trace, each row lasting until the next one (us)."""
    time_us, states = np.asarray(time_us, dtype=float), np.asarray(states)
    if time_us.size != states.size:
        raise ValueError("the trace's time and state columns differ in length")
    if time_us.size == 0:
        return 0.0
    durations = np.diff(time_us, append=time_us[-1])
    return float(np.sum(durations[states == state]))


def summary(harness, start, cpu_s):
    outputs = harness.outputs
    trace = trace_arrays(harness.trace)
    ready_at = np.flatnonzero(trace["state"] == READY_STATE) if trace["state"].size else []
    return Training(start=start, ready=bool(outputs.ready), failed=bool(outputs.failed),
                    training_us=float(trace["time_us"][ready_at[0]]) if len(ready_at) else None,
                    end_us=float(trace["time_us"][-1]) if trace["time_us"].size else 0.0,
                    fail_code=outputs.fail_code, state=outputs.state, ctle=outputs.ctle,
                    band=outputs.band, coarse=outputs.coarse, fine=outputs.fine,
                    trims=outputs.trim, words=harness.words, cpu_s=cpu_s,
                    invalid_fine_words=harness.invalid_fine, trace=trace,
                    adapted=bool(outputs.adapted), ctle_steps=outputs.ctle_steps,
                    ctle_rail=bool(outputs.ctle_rail), vote_total=outputs.vote_total,
                    adapt_us=state_us(trace["time_us"], trace["state"], ADAPT_STATE),
                    boost=outputs.boost, reach=bool(outputs.reach), tcode=outputs.tcode)


# jobs, run inside the simulator process
async def training_job(harness, parameters, start, limit_us=LIMIT_US):
    return await train_to_end(harness, model_for(parameters, start), start, limit_us)


def word_seconds(harness):
    return harness.word.ring_fs * 8e-15


class Trainer:
    """gayle_tb built once, trainings run in one or two simulator processes.

    For example, from a plain script:
        trainer = Trainer("build/model/tb").build()
        results = trainer.train(parameters, band_starts(), processes=2)
    """

    def __init__(self, work_dir, sources=None):
        self.work_dir = Path(work_dir).resolve()
        self.simulator = sim.Simulator(self.work_dir / "build", sources)
        self.runs = 0

    def build(self):
        self.simulator.build()
        return self

    def next_dir(self, name):
        self.runs += 1
        return self.work_dir / f"{name}{self.runs}"

    def train(self, parameters, starts, limit_us=LIMIT_US, processes=1):
        """One Training for each start, in order."""
        jobs = [sim.job(start.label, "tb.training:training_job", parameters=parameters, start=start,
                        limit_us=limit_us) for start in starts]
        return [unwrap(result) for result in
                self.simulator.run_split(jobs, self.next_dir("train"), processes)]


def unwrap(result):
    if "error" in result:
        raise sim.SimulationError(f"job {result['name']} raised:\n{result['error']}")
    return result["result"]
