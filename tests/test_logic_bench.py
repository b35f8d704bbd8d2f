import numpy as np
import pytest

from model import pda
from model.prbs import prbs7
from tb import logic_bench
from tb.harness import Outputs, forced_edges, ref_half_period_fs
from tb.logic_bench import (BenchError, first_count_waits, framing, impulse_response, latency_cycles,
                            parse_register_reads, parse_reset_report, prbs_errors, register_mismatches,
                            residuals, response_lag)
from tb.training import Start, Training, boost_register, ctle_register, state_us

REPORT = "\n".join(f"output {name} 0" for name in logic_bench.OUTPUTS) + "\nreset check done\n"


def register_report(values=None, phases=("reset", "released")):
    values = values or {}
    return "".join(f"register {phase} {address} {values.get(address, logic_bench.RESET_REGISTERS.get(address, 0)):04x}\n"
                   for phase in phases for address in range(32))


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


def test_register_reads_compare_with_reset_values():
    reads = parse_register_reads("output ready 0\n" + register_report())
    assert reads["reset"][0x0F] == 0x94BE and reads["released"][0x04] == 0x200
    assert register_mismatches(reads) == []
    wrong = parse_register_reads(register_report({0x02: 0x0009}).replace("released 31 0000", "released 31 00x0"))
    assert register_mismatches(wrong) == [("reset", 2, 9), ("released", 2, 9), ("released", 31, None)]


@pytest.mark.parametrize("garbled", [
    register_report(phases=("reset",)),
    register_report().replace("register reset 5 0010\n", ""),
    register_report().replace("register reset 5 0010", "register reset 5 10"),
    register_report() + "register reset 5 0010\n",
    register_report().replace("register reset 5", "register reset 32"),
])
def test_garbled_register_reads_raise(garbled):
    with pytest.raises(BenchError):
        parse_register_reads(garbled)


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
    # one code up raises every threshold by one step, and the CTLE code adds no offset
    assert residuals(p, 10, (17,) * 8) - left == pytest.approx(np.full(8, 5e-3))
    assert residuals(p, 15, (16,) * 8) == pytest.approx(residuals(p, 0, (16,) * 8))


def test_stated_channels_open_and_close():
    # pulses spanning the lane's 191 bits; the 14 dB eye is tallest at codes 5 to 7
    heights = {}
    for name in ("CHANNEL_14DB", "CHANNEL_30DB"):
        family = logic_bench.pulse_family(*getattr(logic_bench, name), span=14e-9)
        heights[name] = [pda.pattern_eye(t, v, level=1.0).eye.height for t, v in family.values()]
    assert heights["CHANNEL_14DB"][7] == pytest.approx(0.319, abs=0.005)
    assert int(np.argmax(heights["CHANNEL_14DB"])) in (5, 6, 7)
    assert max(heights["CHANNEL_30DB"]) < 0


def test_ctle_pulse_gain_and_peaking():
    t, v = logic_bench.channel_pulse(*logic_bench.CHANNEL_14DB)
    area = np.sum(v)
    ratios = []
    for code in range(16):
        _, out = logic_bench.ctle_pulse(t, v, code)
        ratios.append(np.sum(out) / area)
        # the gain above the pole is one at every code
        first = np.flatnonzero(v > 1e-3 * v.max())[0]
        assert out[first] == pytest.approx(v[first], rel=0.05)
    # the DC gain falls as 1/D, with D = 1 + 4/(17 - c), and the bridge divides it by 1.2 from code 8
    assert ratios[0] == pytest.approx(1 / (1 + 4 / 17), rel=0.01)
    assert ratios[15] == pytest.approx(1 / (3 * 1.2), rel=0.01)
    steps = -np.diff(ratios)
    assert np.all(steps > 0) and int(np.argmax(steps)) == 7
    with pytest.raises(ValueError):
        logic_bench.ctle_pulse(t, v, 16)


def test_third_stage_extends_the_boost():
    t, v = logic_bench.channel_pulse(*logic_bench.CHANNEL_REACH)
    family = logic_bench.pulse_family(*logic_bench.CHANNEL_REACH, long_reach=True)
    assert sorted(family) == list(range(32))
    assert sorted(logic_bench.pulse_family(*logic_bench.CHANNEL_REACH)) == list(range(16))
    ratios = np.array([np.sum(family[code][1]) / np.sum(v) for code in range(32)])
    # one monotonic boost: the DC gain falls at every step, through 15 to 16 too
    assert np.all(np.diff(ratios) < 0)
    # behind code 15 the third stage's DC gain is 1/D, with D = 1 + (k + 1)/4
    assert ratios[16] / ratios[15] == pytest.approx(1 / 1.25, rel=0.01)
    assert ratios[31] / ratios[15] == pytest.approx(1 / 5.0, rel=0.01)
    first = np.flatnonzero(v > 1e-3 * v.max())[0]
    assert family[31][1][first] == pytest.approx(v[first], rel=0.05)
    with pytest.raises(ValueError):
        logic_bench.third_stage_pulse(t, v, 16)


def test_reach_channel_needs_the_third_stage():
    # open at code 15, so a walk that rails there still trains, and taller in long reach
    family = logic_bench.pulse_family(*logic_bench.CHANNEL_REACH, span=14e-9, long_reach=True)
    heights = np.array([pda.pattern_eye(t, v, level=1.0).eye.height for t, v in family.values()])
    assert heights[15] == pytest.approx(0.0194, abs=0.002)
    assert np.all(heights[:14] < heights[15])
    assert int(np.argmax(heights)) > 16 and heights.max() > 1.2 * heights[15]


def test_stated_parameters_carry_no_ctle_offset():
    p = logic_bench.stated_parameters()
    assert all(value == 0 for value in p.ctle_offset_v.values())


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


def test_trim_judge_names_the_sampler_the_state_and_the_time():
    judge = logic_bench.judge_trim(6)
    trimmed = {"ever_ready": False, "from_state": logic_bench.TRIM}
    assert judge({"training": training(), **trimmed})[0]
    assert not judge({"training": training(fail_code=0x15), **trimmed})[0]
    assert not judge({"training": training(end_us=10.5), **trimmed})[0]
    assert not judge({"training": training(), **trimmed, "ever_ready": True})[0]
    assert not judge({"training": training(), **trimmed, "from_state": logic_bench.BAND_SEARCH})[0]


def test_beyond_judge_needs_the_phase_lock_code_after_acquisition():
    failed = {"ever_ready": False, "from_state": logic_bench.ACQUIRE + 1}
    assert logic_bench.judge_beyond({"training": training(fail_code=0x40), **failed})[0]
    assert not logic_bench.judge_beyond({"training": training(fail_code=0x20), **failed})[0]
    assert not logic_bench.judge_beyond({"training": training(fail_code=0x40), **failed,
                                         "from_state": logic_bench.BAND_SEARCH})[0]
    assert logic_bench.state_before_failure([0, 1, 1, 2, 4, 5, 7, 7]) == 5
    assert logic_bench.state_before_failure([0, 1, 2]) is None


def test_trim_range_ends_at_the_rail_codes():
    p = logic_bench.stated_parameters()
    low, high = logic_bench.trim_range(p, 2)
    assert (low, high) == pytest.approx((-75e-3, 80e-3))
    # the rail codes null those offsets exactly
    assert residuals(p.__class__(**{**vars(p), "offset_v": np.full(8, low)}), 8, (31,) * 8) \
        == pytest.approx(np.zeros(8), abs=1e-12)
    assert logic_bench.trim_range(p, 2, ctle=10) == pytest.approx((low, high))


def test_first_count_waits_known_answer():
    # 2 ns words; the code changes at row 3 and again at row 10, cal is high from row 0,
    # and counts start at rows 7 (after the first change) and 20
    rows = 30
    time_us = np.arange(rows) * 2e-3
    cal = np.ones(rows, dtype=int)
    ctle = np.array([8] * 3 + [3] * 7 + [5] * 20)
    counting = np.zeros(rows, dtype=int)
    counting[[7, 8, 20, 21]] = 1
    waits = first_count_waits(time_us, cal, ctle, counting, latency=2)
    assert [(wait["row"], wait["count_row"]) for wait in waits] == [(3, 7), (10, 20)]
    assert [wait["wait_ns"] for wait in waits] == pytest.approx([4.0, 16.0])
    # a count of decisions taken before the change shows as a negative wait
    assert first_count_waits(time_us, cal, ctle, counting, latency=6)[0]["wait_ns"] < 0
    cal[12:] = 0
    cal[15:] = 1
    assert [wait["row"] for wait in first_count_waits(time_us, cal, ctle, counting, 2)] == [3, 15]


def test_first_count_waits_rejects_bad_traces():
    with pytest.raises(BenchError):
        first_count_waits([0.0, 1.0], [1, 1], [8], [0, 1], 0)
    with pytest.raises(BenchError):
        first_count_waits([0.0, 1.0], [1, 1], [8, 8], [0, 1], 5)


def impulse_codes(lag, step, rows=400, seed=3):
    generator = np.random.default_rng(seed)
    codes = 16 + generator.integers(-1, 2, size=rows).astype(float)
    marks = [(row, 1 if index % 3 else -1) for index, row in enumerate(range(5, rows - 12, 13))]
    for row, sign in marks:
        codes[row + lag] += sign * step
    return codes, marks


def test_impulse_response_finds_the_lag():
    codes, marks = impulse_codes(lag=3, step=1)
    response = impulse_response(codes, marks, range(8))
    assert response[3] == pytest.approx(2.0, abs=0.4)
    assert np.all(np.abs(np.delete(response, 3)) < 0.6)
    assert response_lag(response, 1) == 3
    # a loop that moves the wrong way never reaches the step
    flipped, _ = impulse_codes(lag=3, step=-1)
    with pytest.raises(BenchError):
        response_lag(impulse_response(flipped, marks, range(8)), 1)
    with pytest.raises(BenchError):
        impulse_response(codes, [(row, 1) for row, _ in marks], range(8))
    with pytest.raises(BenchError):
        response_lag([], 1)


def test_latency_counts_clk500_edges():
    # the first group of word k reaches dout one edge after word k's code is read, so a
    # code read three words later has seen three edges since
    rows = 40
    clk500_edges = np.arange(rows) + 100
    group_edges = np.concatenate([[0], clk500_edges[:-1]])
    marks = [(5, 1), (17, -1), (29, 1)]
    assert latency_cycles(clk500_edges, group_edges, marks, 3) == 3
    assert latency_cycles(clk500_edges, group_edges, marks, 4) == 4
    wrapped = (clk500_edges + 65_530) % 65_536
    assert latency_cycles(wrapped, np.concatenate([[0], wrapped[:-1]]), marks, 3) == 3
    skewed = group_edges.copy()
    skewed[18] -= 1
    with pytest.raises(BenchError):
        latency_cycles(clk500_edges, skewed, marks, 3)


def alexander_votes(data, edges):
    """Late minus early votes of the 31 pairs inside one word."""
    total = 0
    for i in range(1, 32):
        earlier, later, sample = (data >> (i - 1)) & 1, (data >> i) & 1, (edges >> (i - 1)) & 1
        if earlier != later:
            total += 1 if sample == later else -1
    return total


def test_forced_edges_vote_every_transition():
    for data in (0xAAAAAAAA, 0x0F0F1234, 0x80000001):
        transitions = bin((data ^ (data >> 1)) & 0x7FFFFFFF).count("1")
        assert alexander_votes(data, forced_edges(data, 1)) == transitions
        assert alexander_votes(data, forced_edges(data, -1)) == -transitions
    with pytest.raises(ValueError):
        forced_edges(5, 0)
    with pytest.raises(ValueError):
        forced_edges(1 << 32, 1)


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
    status = (1 | (0x13 << 2) | (6 << 10) | (1 << 14) | (1 << 15) | (0xBEEF << 17) | (0x1234 << 33)
              | (1 << 49) | (7 << 50) | (0x50 << 54))
    edges = 0x1234 | 0xABCD << 16
    outputs = Outputs.decode(codes | status << 64 | 0xDEADBEEF << 128 | edges << 160)
    assert outputs.slice_codes == (1, 10, 5, 700, 17, trims, 0, 0)
    assert (outputs.ready, outputs.failed, outputs.fail_code, outputs.state) == (1, 0, 0x13, 6)
    assert (outputs.error_count, outputs.reg_rdata, outputs.data_word) == (0xBEEF, 0x1234, 0xDEADBEEF)
    assert (outputs.counting, outputs.sequencer_state, outputs.sequencer_fail_code) == (1, 7, 0x50)
    assert (outputs.clk500_edges, outputs.group_edges) == (0x1234, 0xABCD)


def test_reference_offset_sign():
    # a reference 300 ppm slow has a longer half period
    assert ref_half_period_fs(0) == 4_000_000
    assert ref_half_period_fs(300) == round(4_000_000 / (1 - 300e-6))
    assert ref_half_period_fs(-300) < 4_000_000


def walk_trace():
    # 2 ns rows: a walk 8, 7, 8 from row 3 to row 9, a ready stretch, then a walk 0, 1 from row 14
    states = [4] * 3 + [8] * 7 + [6] * 4 + [8] * 3 + [5] * 2
    ctle = [8] * 3 + [8, 8, 7, 7, 7, 8, 8] + [8] * 4 + [0, 1, 1] + [1] * 2
    return np.arange(len(states)) * 2e-3, np.array(states), np.array(ctle)


def test_walk_steps_known_answer():
    time_us, states, ctle = walk_trace()
    walks = logic_bench.walk_steps(time_us, states, ctle)
    assert [walk["codes"] for walk in walks] == [[8, 7, 8], [0, 1]]
    assert walks[0]["held_us"] == pytest.approx([4e-3, 6e-3, 4e-3])
    assert walks[1]["held_us"] == pytest.approx([2e-3, 4e-3])
    assert logic_bench.walk_steps(time_us, np.full(time_us.size, 6), ctle) == []
    with pytest.raises(BenchError):
        logic_bench.walk_steps(time_us, states[:-1], ctle)


def test_state_us_known_answer():
    time_us, states, _ = walk_trace()
    assert state_us(time_us, states, 8) == pytest.approx(10 * 2e-3)
    assert state_us(time_us, states, 6) == pytest.approx(4 * 2e-3)
    assert state_us([], [], 8) == 0.0
    with pytest.raises(ValueError):
        state_us(time_us, states[:-1], 8)


def test_ctle_register_sets_the_manual_bit():
    assert ctle_register(Start()) == 8
    assert ctle_register(Start(ctle=3)) == 3
    assert ctle_register(Start(ctle=13, manual=True)) == 0x1D
    assert Start(band=3, manual=True).label.endswith("_manual")


def test_ctle_register_carries_the_third_stage():
    # [5] reach, [9:6] tcode, [10] long reach
    assert ctle_register(Start(ctle=15, reach=True, tcode=5, manual=True)) == 0x17F
    assert ctle_register(Start(ctle=8, long_reach=True)) == 0x408
    assert boost_register(24, long_reach=True) == 0x62F
    assert boost_register(16, manual=True) == 0x3F
    assert boost_register(7) == 7 and boost_register(15, long_reach=True) == 0x40F
    for bad in (32, -1, 20):
        with pytest.raises(ValueError):
            boost_register(bad)
    with pytest.raises(ValueError):
        ctle_register(Start(tcode=16))
    assert not Start().written and Start(long_reach=True).written and Start(tcode=1).written
    assert Start(band=3, long_reach=True).label.endswith("_long")


def test_outputs_decode_the_walk():
    for total in (-1386, 524):
        adapt = 1 | (1 << 1) | (15 << 2) | ((total & 0xFFFF) << 7)
        outputs = Outputs.decode(adapt << 192)
        walk = (outputs.adapted, outputs.ctle_rail, outputs.ctle_steps, outputs.vote_total)
        assert walk == (1, 1, 15, total)
        assert outputs.clk500_edges == outputs.group_edges == 0
        assert (outputs.reach, outputs.tcode, outputs.boost) == (0, 0, 0)
    # reach and tcode above the vote sum, and the joint code from them
    outputs = Outputs.decode((15 << 1) | ((1 | 5 << 1) << 23 + 192))
    assert (outputs.ctle, outputs.reach, outputs.tcode, outputs.boost) == (15, 1, 5, 21)
    assert outputs.slice_codes[-2:] == (1, 5) and outputs.vote_total == 0
    assert Outputs.decode(12 << 1 | 9 << 24 + 192).boost == 12


def test_training_carries_the_joint_code():
    assert training(ctle=11).boost == 11
    long = training(ctle=15, reach=True, tcode=3)
    assert (long.boost, long.ctle, long.reach, long.tcode) == (19, 15, True, 3)


def walk_result(held=(1.03, 1.03), codes=(8, 7), **changes):
    values = dict(ready=True, failed=False, fail_code=0, state=6, training_us=52.0, ctle=codes[-1],
                  adapted=True, ctle_steps=len(codes) - 1, adapt_us=sum(held))
    values.update(changes)
    return {"training": training(**values), "walks": [{"codes": list(codes), "held_us": list(held)}],
            "states": [0, 1, 2, 3, 4, 5, 6, 8]}


def test_adapt_judge_needs_the_code_the_rail_and_the_times():
    judge = logic_bench.judge_adapt(7, 8)
    assert judge(walk_result())[0]
    assert not judge(walk_result(codes=(8, 9)))[0]
    assert not judge(walk_result(ctle_rail=True))[0]
    assert not judge(walk_result(held=(1.03, 1.4)))[0]
    assert not judge(walk_result(held=(1.4, 1.03)))[0]
    assert not judge(walk_result(codes=(8, 6, 7)))[0]
    assert not judge(walk_result(codes=(9, 8, 7)))[0]
    assert not judge(walk_result(state=7, fail_code=0x70, ready=False))[0]
    fifteen = list(range(15, -1, -1))
    rail = logic_bench.judge_adapt(0, 15, rail=True, steps=15)
    assert rail(walk_result(held=[1.03] * 16, codes=fifteen, ctle_rail=True))[0]
    assert not rail(walk_result(held=[1.03] * 16, codes=fifteen, ctle_rail=True, ctle_steps=14))[0]
    assert not rail(walk_result(held=[1.03] * 16, codes=fifteen, ctle_rail=True, adapt_us=20.5))[0]
    assert not rail(walk_result(held=[1.03] * 16, codes=fifteen))[0]


def test_longest_step_is_the_worst_in_either_order():
    assert "longest step 1.20 us" in logic_bench.walk_detail(walk_result(held=(1.2, 1.0)))
    assert "longest step 1.20 us" in logic_bench.walk_detail(walk_result(held=(1.0, 1.2)))


def test_adapt_judge_needs_the_parts_of_a_long_reach_code():
    judge = logic_bench.judge_adapt(18, 15)
    held = (1.03,) * 4
    codes = (15, 16, 17, 18)
    assert judge(walk_result(held, codes, ctle=15, reach=True, tcode=2))[0]
    assert not judge(walk_result(held, codes, ctle=15, reach=True, tcode=2, boost=17))[0]
    assert not judge(walk_result(held, codes, ctle=14, reach=True, tcode=2, boost=18))[0]
    assert not judge(walk_result(held, codes, ctle=15, reach=False, tcode=2, boost=18))[0]
    assert not judge(walk_result(held, (15, 17, 18), ctle=15, reach=True, tcode=2))[0]
    # a rail at 15 with the third stage out
    rail = logic_bench.judge_adapt(15, 13, rail=True)
    assert rail(walk_result((1.03,) * 3, (13, 14, 15), ctle_rail=True))[0]
    assert not rail(walk_result((1.03,) * 4, (13, 14, 15, 16), ctle=15, reach=True, tcode=0, ctle_rail=True))[0]


def test_manual_judge_holds_reach_and_tcode():
    judge = logic_bench.judge_manual(15, reach=True, tcode=4)
    states = [0, 1, 2, 3, 4, 5, 6]
    held = dict(ready=True, failed=False, fail_code=0, state=6, ctle=15, training_us=50.0)
    assert judge({"training": training(**held, reach=True, tcode=4), "states": states})[0]
    assert not judge({"training": training(**held, reach=True, tcode=3), "states": states})[0]
    assert not judge({"training": training(**held), "states": states})[0]


def test_reset_judge_needs_reach_in_the_walk_and_out_after_reset():
    judge = logic_bench.judge_reset_walk(15, 2, rail=True, in_reach=True)
    interrupted = {"state": 8, "ctle": 15, "reach": 1, "tcode": 0, "boost": 16, "steps": 2,
                   "vote_total": 900, "fail_code": 0}
    in_reset = {"state": 0, "ctle": 8, "reach": 0, "tcode": 0, "boost": 8, "steps": 0, "vote_total": 0,
                "fail_code": 0}
    walked = walk_result((1.03,) * 8, tuple(range(8, 16)), ctle_rail=True)
    assert judge({**walked, "interrupted": interrupted, "in_reset": in_reset})[0]
    assert not judge({**walked, "interrupted": {**interrupted, "reach": 0}, "in_reset": in_reset})[0]
    assert not judge({**walked, "interrupted": interrupted, "in_reset": {**in_reset, "reach": 1}})[0]
    assert not judge({**walked, "interrupted": interrupted, "in_reset": {**in_reset, "tcode": 2}})[0]


def test_manual_judge_needs_the_held_code_and_no_walk():
    judge = logic_bench.judge_manual(13)
    held = {"training": training(ready=True, failed=False, fail_code=0, state=6, ctle=13, training_us=50.0),
            "states": [0, 1, 2, 3, 4, 5, 6]}
    assert judge(held)[0]
    assert not judge({**held, "states": [0, 1, 2, 3, 4, 5, 6, 8]})[0]
    assert not judge({**held, "training": training(ready=True, failed=False, fail_code=0, state=6, ctle=7,
                                                   training_us=50.0)})[0]
