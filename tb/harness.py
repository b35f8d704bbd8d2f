"""cocotb side of the slice testbench: one call of the slice model a word."""

import importlib
import os
import pickle
import traceback
from dataclasses import dataclass, field

import cocotb
from cocotb.handle import _GPISetAction
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model.slice_model import RING_HZ, SliceModel

DEPOSIT = _GPISetAction.DEPOSIT.value
REF_HZ = 125e6
# a stopped ring is polled at this interval, against the watchdog's reference cycles
STALL_POLL_NS = 20
# clk500 must rise before the next clk2g falling edge, where the deserializer samples it
MAX_LAG_FS = 150_000
TRIMS = 8
MASK64 = (1 << 64) - 1
MASK32 = (1 << 32) - 1


@dataclass
class Outputs:
    """gayle_logic's outputs at a word start, decoded from the testbench's packed views."""

    cal: int
    ctle: int
    band: int
    coarse: int
    fine: int
    trim: tuple
    ready: int
    failed: int
    fail_code: int
    state: int
    word_valid: int
    fine_thermometer: int
    stalled: int
    error_count: int
    reg_rdata: int
    data_word: int
    counting: int = 0
    sequencer_state: int = 0
    sequencer_fail_code: int = 0
    clk500_edges: int = 0
    group_edges: int = 0
    adapted: int = 0
    ctle_rail: int = 0
    ctle_steps: int = 0
    vote_total: int = 0
    reach: int = 0
    tcode: int = 0

    @classmethod
    def decode(cls, view):
        codes = view & MASK64
        status = (view >> 64) & MASK64
        edges = (view >> 160) & MASK32
        adapt = view >> 192
        total = (adapt >> 7) & 0xFFFF
        return cls(cal=codes & 1, ctle=(codes >> 1) & 0xF, band=(codes >> 5) & 0x7,
                   coarse=(codes >> 8) & 0x3FF, fine=(codes >> 18) & 0x1F,
                   trim=tuple((codes >> (23 + 5 * i)) & 0x1F for i in range(TRIMS)),
                   ready=status & 1, failed=(status >> 1) & 1, fail_code=(status >> 2) & 0xFF,
                   state=(status >> 10) & 0xF, word_valid=(status >> 14) & 1,
                   fine_thermometer=(status >> 15) & 1, stalled=(status >> 16) & 1,
                   error_count=(status >> 17) & 0xFFFF, reg_rdata=(status >> 33) & 0xFFFF,
                   counting=(status >> 49) & 1, sequencer_state=(status >> 50) & 0xF,
                   sequencer_fail_code=(status >> 54) & 0xFF, data_word=(view >> 128) & MASK32,
                   clk500_edges=edges & 0xFFFF, group_edges=(edges >> 16) & 0xFFFF,
                   adapted=adapt & 1, ctle_rail=(adapt >> 1) & 1, ctle_steps=(adapt >> 2) & 0x1F,
                   vote_total=total - (1 << 16) if total >> 15 else total,
                   reach=(adapt >> 23) & 1, tcode=(adapt >> 24) & 0xF)

    @property
    def boost(self):
        """Joint boost code: the CTLE code, or 16 plus the third stage's code in long reach."""
        return 16 + self.tcode if self.reach else self.ctle

    @property
    def slice_codes(self):
        return (self.cal, self.ctle, self.band, self.coarse, self.fine, self.trim, self.reach,
                self.tcode)


@dataclass
class Trace:
    """One row a word: time from reset release, sequencer state, ring codes and phase."""

    time_us: list = field(default_factory=list)
    state: list = field(default_factory=list)
    cal: list = field(default_factory=list)
    ctle: list = field(default_factory=list)
    boost: list = field(default_factory=list)
    counting: list = field(default_factory=list)
    band: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    frequency_error_ppm: list = field(default_factory=list)
    phase_error_ui: list = field(default_factory=list)
    tracking_error_ui: list = field(default_factory=list)

    def add(self, time_us, outputs, word):
        self.time_us.append(time_us)
        self.state.append(outputs.state)
        self.cal.append(outputs.cal)
        self.ctle.append(outputs.ctle)
        self.boost.append(outputs.boost)
        self.counting.append(outputs.counting)
        self.band.append(outputs.band)
        self.coarse.append(outputs.coarse)
        self.fine.append(outputs.fine)
        self.frequency_error_ppm.append(word.frequency_error_ppm)
        self.phase_error_ui.append(word.phase_error_ui)
        self.tracking_error_ui.append(word.tracking_error_ui)


def forced_edges(data, sign):
    """Edge samples that make every transition of a 32-bit data word vote sign (+1 late, -1 early).

    Edge bit j lies between data bits j and j + 1. A late clock samples the later bit there,
    an early one the earlier bit. Bit 31 votes with the next word's first bit on its transitions.
    """
    if sign not in (1, -1):
        raise ValueError(f"vote sign {sign!r} is not +1 or -1")
    if not 0 <= data < 1 << 32:
        raise ValueError(f"data {data!r} is not a 32-bit word")
    if sign < 0:
        return data
    return (data >> 1) | ((~data >> 31 & 1) << 31)


def ref_half_period_fs(ref_ppm, ref_hz=REF_HZ):
    """Half period of a reference at ref_hz that runs ref_ppm slow (negative: fast)."""
    return int(round(0.5e15 / (ref_hz * (1 - ref_ppm * 1e-6))))


class Harness:
    """Drives gayle_tb from the slice model, one word each time word_request toggles.

    Each word we read the logic's outputs, step the model at the codes found and write
    the ring period and the word's decisions. A model that returns no word stops the
    clocks, and we then poll the outputs on a timer until the ring runs again.
    """

    def __init__(self, dut):
        self.dut = dut
        self.request = dut.word_request.value_change
        # The hot reads and writes go straight to the GPI handles, because the public
        # accessors cost tens of microseconds a word over 30,000 words a training.
        self.view = dut.view._handle
        self.ring_fs = dut.ring_fs._handle
        self.data_next = dut.data_next._handle
        self.edge_next = dut.edge_next._handle
        self.model = None
        self.outputs = None
        self.word = None
        self.words = 0
        self.stalled = False
        self.release_fs = None
        self.trace = None
        self.sent = []
        self.received = []
        self.keep_words = False
        self.pending_write = None
        self.writing = False
        self.invalid_fine = 0
        self.first = True
        self.lag_fs = 0
        self.force_next = None

    # raw access
    def read_outputs(self):
        return Outputs.decode(int(self.view.get_signal_val_binstr(), 2))

    def write_word(self, ring_fs, data, edges):
        self.ring_fs.set_signal_val_int(DEPOSIT, ring_fs)
        self.data_next.set_signal_val_int(DEPOSIT, data)
        self.edge_next.set_signal_val_int(DEPOSIT, edges)

    def now_fs(self):
        return int(round(get_sim_time("fs")))

    # set-up
    async def start(self, model, ref_ppm=0.0, lag_ps=0.0, reset_words=32, ref_hz=None):
        """Reset the logic under a new model and run reset_words words in reset."""
        if not isinstance(model, SliceModel):
            raise TypeError("start needs a SliceModel")
        dut = self.dut
        self.model = model
        self.trace = Trace()
        self.sent = []
        self.received = []
        self.words = 0
        self.invalid_fine = 0
        self.release_fs = None
        self.pending_write = None
        self.lag_fs = int(round(lag_ps * 1e3))
        if not 0 <= self.lag_fs <= MAX_LAG_FS:
            raise ValueError(f"clk500 lag of {lag_ps} ps lies outside 0 .. {MAX_LAG_FS * 1e-3:g} ps")
        dut.lag_fs.value = self.lag_fs
        dut.ref_half_fs.value = ref_half_period_fs(ref_ppm, REF_HZ if ref_hz is None else ref_hz)
        dut.rst.value = 1
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.writing = False
        self.first = True
        if int(dut.ring_fs.value.to_unsigned()) == 0 and not self.stalled:
            # the clocks wait for a first period, so any period starts them here
            dut.ring_fs.value = int(round(1e15 / RING_HZ))
        for _ in range(reset_words):
            await self.step()

    async def release(self):
        self.dut.rst.value = 0
        self.release_fs = self.now_fs()

    # one word
    async def step(self):
        """Advance one word, or one poll of a stopped ring. Returns the outputs read."""
        dut = self.dut
        if self.stalled:
            await Timer(STALL_POLL_NS, unit="ns")
        else:
            await self.request
        outputs = self.read_outputs()
        self.outputs = outputs
        if not outputs.fine_thermometer:
            self.invalid_fine += 1

        # register port, one write held for one word
        if self.writing:
            dut.reg_write.value = 0
            self.writing = False
        if self.pending_write is not None:
            address, value = self.pending_write
            dut.reg_addr.value = address
            dut.reg_wdata.value = value
            dut.reg_write.value = 1
            self.writing = True
            self.pending_write = None

        now = self.now_fs() if (self.stalled or self.first) else None
        word = self.model.step(outputs.slice_codes, now_fs=now)
        self.first = False
        if word is None:
            if not self.stalled:
                dut.ring_fs.value = 0
                self.stalled = True
            self.word = None
            return outputs

        if word.ring_fs <= self.lag_fs:
            raise ValueError(f"ring period {word.ring_fs} fs is shorter than the clk500 lag")
        edges = word.edges
        if self.force_next is not None:
            edges = forced_edges(word.data, self.force_next)
            self.force_next = None
        self.write_word(word.ring_fs, word.data, edges)
        self.stalled = False
        self.word = word
        self.words += 1
        if self.release_fs is not None:
            self.trace.add((word.start_fs - self.release_fs) * 1e-9, outputs, word)
        if self.keep_words:
            self.sent.append(word.data)
            self.received.append(outputs.data_word if outputs.word_valid else None)
        return outputs

    def time_us(self):
        """Time since reset release (us)."""
        return (self.now_fs() - self.release_fs) * 1e-9

    async def run(self, words, until=None):
        """Run up to words words, stopping early when until(outputs) holds."""
        for _ in range(int(words)):
            outputs = await self.step()
            if until is not None and until(outputs):
                return True
        return False

    async def write(self, address, value):
        """Write a register; the logic takes it on the next clk500 edge."""
        self.pending_write = (int(address), int(value))
        await self.step()
        await self.step()

    async def read(self, address):
        """Read a register through the combinational port, one word after setting the address."""
        self.dut.reg_addr.value = int(address)
        return (await self.step()).reg_rdata


def load_function(path):
    module, name = path.split(":")
    return getattr(importlib.import_module(module), name)


@cocotb.test()
async def run_jobs(dut):
    """Run every job of the job file in turn, saving the results after each one."""
    with open(os.environ["GAYLE_JOBS"], "rb") as handle:
        jobs = pickle.load(handle)
    results_path = os.environ["GAYLE_RESULTS"]
    harness = Harness(dut)
    results = []
    for job in jobs:
        try:
            result = await load_function(job["function"])(harness, **job.get("arguments", {}))
            results.append({"name": job["name"], "result": result})
        except Exception:
            results.append({"name": job["name"], "error": traceback.format_exc()})
        with open(results_path + ".part", "wb") as handle:
            pickle.dump(results, handle)
        os.replace(results_path + ".part", results_path)
