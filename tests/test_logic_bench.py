import numpy as np
import pytest

from model import pda
from model.prbs import prbs7
from tb import logic_bench
from tb.harness import Outputs, ref_half_period_fs
from tb.logic_bench import BenchError, framing, parse_reset_report, prbs_errors, residuals
from tb.training import Start, Training

REPORT = "\n".join(f"output {name} 0" for name in logic_bench.OUTPUTS) + "\nreset check done\n"


def words_of(bits):
    return [int(sum(int(bit) << index for index, bit in enumerate(bits[start:start + 32])))
            for start in range(0, len(bits) - 31, 32)]


def test_reset_report_counts_each_port():
    assert sum(parse_reset_report(REPORT).values()) == 0
    marked = REPORT.replace("output coarse 0", "output coarse 1").replace("output fine 0", "output fine 1")
    found = parse_reset_report("VCD info: dumpfile\n" + marked)
    assert sum(found.values()) == 2 and found["coarse"] == found["fine"] == 1


@pytest.mark.parametrize("garbled", [
    REPORT.replace("output trim 0\n", ""),
    REPORT.replace("reset check done\n", ""),
    REPORT.replace("output ready 0", "output ready x"),
    REPORT + "output ready 0\n",
    REPORT.replace("output state 0", "output stat 0"),
    "",
])
def test_garbled_reset_report_raises(garbled):
    with pytest.raises(BenchError):
        parse_reset_report(garbled)


def test_prbs_checker_counts_known_errors():
    bits = np.tile(prbs7(127, seed=0x7F), 10)[5:5 + 32 * 30]
    words = words_of(bits)
    assert prbs_errors(words) == 0

    # one flipped bit breaks its own check and those seven and six bits later
    flipped = list(words)
    flipped[10] ^= 1 << 4
    assert prbs_errors(flipped) == 3

    # a dead input reads as the pattern that predicts itself, so each word counts once
    assert prbs_errors([0] * 20) == 20
    assert prbs_errors([0xFFFFFFFF] * 4) == 4 + 3 * 32 + 25

    # a gap restarts the check instead of comparing across it
    assert prbs_errors(words[:5] + [None] + words[9:]) == 0
    with pytest.raises(BenchError):
        prbs_errors([1 << 32])


def test_framing_finds_the_latency():
    sent = list(range(100, 140))
    received = [None, None] + sent[:-2]
    assert framing(sent, received) == (2, 0, 38)
    slipped = [None, None] + [word << 1 for word in sent[:-2]]
    latency, mismatches, _ = framing(sent, slipped)
    assert mismatches > 30
    with pytest.raises(BenchError):
        framing(sent, [None] * len(sent))
    with pytest.raises(BenchError):
        framing(sent, received[:-1])


def test_residual_sign_follows_the_trim():
    p = logic_bench.stated_parameters()
    left = residuals(p, 8, (16,) * 8)
    assert left == pytest.approx(p.offset_v)
    # one code up raises every threshold by one step, and code 10 adds 12 mV of chain offset
    assert residuals(p, 10, (17,) * 8) - left == pytest.approx(np.full(8, 17e-3))


def test_stated_channels_open_and_close():
    # the pulses are at code 8 and span the lane's 191 bits
    t, wide = logic_bench.channel_pulse(*logic_bench.CHANNEL_14DB, span=14e-9)
    _, closed = logic_bench.channel_pulse(*logic_bench.CHANNEL_30DB, span=14e-9)
    assert pda.pattern_eye(t, wide, level=1.0).eye.height == pytest.approx(0.314, abs=0.01)
    assert pda.pattern_eye(t, closed, level=1.0).eye.height < 0


def test_stated_ring_table():
    ring = logic_bench.ring_table()
    assert ring[3, 512] == pytest.approx(4e9, rel=1e-3)
    assert ring[2, 512] / ring[3, 512] == pytest.approx(1.06, rel=1e-3)
    lsb = np.median(np.diff(ring[3, 412:612])) / ring[3, 512]
    assert lsb == pytest.approx(190e-6, rel=0.05)
    assert logic_bench.fine_table()[16] == 0 and np.all(np.diff(logic_bench.fine_table()) > 80)


def training(**changes):
    values = dict(start=Start(), ready=False, failed=True, training_us=None, end_us=2.1, fail_code=0x16,
                  state=7, ctle=8, band=3, coarse=512, fine=16, trims=(16,) * 8, words=1000, cpu_s=0.1,
                  invalid_fine_words=0)
    values.update(changes)
    return Training(**values)


def test_trim_judge_names_the_sampler_and_the_time():
    judge = logic_bench.judge_trim(6)
    assert judge({"training": training(), "ever_ready": False})[0]
    assert not judge({"training": training(fail_code=0x15), "ever_ready": False})[0]
    assert not judge({"training": training(end_us=10.5), "ever_ready": False})[0]
    assert not judge({"training": training(), "ever_ready": True})[0]


def test_lag_judge_needs_one_framing():
    def lag(latency, mismatches):
        return {"latency": (latency, mismatches, 100), "training": training(), "received": [1, 2]}

    assert logic_bench.judge_lags({0: lag(2, 0), 30: lag(2, 0), 60: lag(2, 0)})[0]
    assert not logic_bench.judge_lags({0: lag(2, 0), 30: lag(3, 0), 60: lag(2, 0)})[0]
    assert not logic_bench.judge_lags({0: lag(2, 0), 30: lag(2, 1), 60: lag(2, 0)})[0]


def test_outputs_decode_the_packed_view():
    trims = (0, 31, 16, 1, 2, 3, 4, 5)
    codes = 1 | (10 << 1) | (5 << 5) | (700 << 8) | (17 << 18)
    for index, trim in enumerate(trims):
        codes |= trim << (23 + 5 * index)
    status = 1 | (0x13 << 2) | (6 << 10) | (1 << 14) | (1 << 15) | (0xBEEF << 17) | (0x1234 << 33)
    outputs = Outputs.decode(codes | status << 64 | 0xDEADBEEF << 128)
    assert outputs.slice_codes == (1, 10, 5, 700, 17, trims)
    assert (outputs.ready, outputs.failed, outputs.fail_code, outputs.state) == (1, 0, 0x13, 6)
    assert (outputs.error_count, outputs.reg_rdata, outputs.data_word) == (0xBEEF, 0x1234, 0xDEADBEEF)


def test_reference_offset_sign():
    # a reference 300 ppm slow has a longer half period
    assert ref_half_period_fs(0) == 4_000_000
    assert ref_half_period_fs(300) == round(4_000_000 / (1 - 300e-6))
    assert ref_half_period_fs(-300) < 4_000_000
