"""The offset bench's trim search emulation, figures and threshold measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import offset_trim  # noqa: E402
from characterise import offset_sim, spice  # noqa: E402
from characterise.offset_sim import Job, Outcome  # noqa: E402
from model.offset_trim import search  # noqa: E402

LSB = 5e-3


def table_from(thresholds, offset):
    """Decisions at a chain offset from thresholds {code: (after a zero, after a one)}."""
    decisions = {}
    for code, (after_zero, after_one) in thresholds.items():
        decisions[code] = (float(offset > after_zero), float(offset > after_one))
    return decisions


def linear(offset_mv=1.2, lsb=LSB):
    threshold = {code: (code - 16) * lsb + offset_mv * 1e-3 for code in range(32)}
    return {code: (value, value) for code, value in threshold.items()}


# runs of decisions

def test_runs_of_fixed_decisions():
    assert offset_trim.run_decisions(1.0, 1.0, 0.0, 512) == (512.0, 1.0)
    assert offset_trim.run_decisions(0.0, 0.0, 1.0, 512) == (0.0, 0.0)
    assert offset_trim.run_decisions(0.0, 1.0, 1.0, 512) == (512.0, 1.0)
    assert offset_trim.run_decisions(0.0, 1.0, 0.0, 512) == (0.0, 0.0)
    ones, state = offset_trim.run_decisions(1.0, 0.0, 0.0, 512)
    assert ones == 256.0 and state == 0.0


def test_an_undecided_level_counts_half():
    ones, state = offset_trim.run_decisions(0.5, 0.5, 1.0, 512)
    assert ones == pytest.approx(256.0) and state == pytest.approx(0.5)


def test_a_chance_outside_zero_to_one_fails():
    with pytest.raises(offset_trim.TrimError):
        offset_trim.run_decisions(1.2, 0.0, 0.0, 8)


# the search

def test_search_on_a_linear_table_from_both_states():
    decisions = table_from(linear(), 3.3e-3)
    for previous in (0, 1):
        result = search(decisions, previous)
        assert result.codes == [16, 24, 20, 18, 17]
        assert result.counts == [512.0, 0.0, 0.0, 0.0, 0.0]
        assert (result.search_code, result.neighbour) == (16, 17)
        assert (result.first_count, result.second_count) == (512.0, 0.0)
        assert result.chosen == 16 and result.accepted and not result.flagged


def test_search_lands_below_a_negative_offset():
    # thresholds -18.8 and -13.8 mV at codes 12 and 13, with the offset between them
    result = search(table_from(linear(), -15e-3), 0)
    assert result.codes == [16, 8, 12, 14, 13]
    assert result.search_code == 12 and result.chosen == 12 and not result.flagged


def test_search_asks_for_codes_one_step_at_a_time():
    decisions, asked = {}, []
    full = table_from(linear(), 3.3e-3)
    while True:
        try:
            result = search(decisions, 1)
            break
        except offset_trim.Missing as missing:
            asked.append(missing.codes)
            decisions.update({code: full[code] for code in missing.codes})
    assert asked == [[16], [24], [20], [18], [17]]
    assert result.chosen == 16


def test_recount_asks_only_for_codes_not_seen():
    full = table_from(linear(), -0.2)
    with pytest.raises(offset_trim.Missing) as missing:
        search({code: full[code] for code in (16, 8, 4, 2, 1)}, 0)
    assert missing.value.codes == [0]


def test_previous_state_steers_the_search():
    # From a previous 0 the threshold sits 1 mV higher than from a previous 1, and the
    # offset lies between them at code 16, so code 16 repeats the previous decision.
    thresholds = {code: (value + 1e-3, value - 1e-3)
                  for code, (value, _) in linear(offset_mv=0.0).items()}
    decisions = table_from(thresholds, 0.0)
    assert decisions[16] == (0.0, 1.0)
    low, high = search(decisions, 0), search(decisions, 1)
    assert low.counts[0] == 0.0 and high.counts[0] == 512.0
    assert low.codes == [16, 8, 12, 14, 15] and high.codes == [16, 24, 20, 18, 17]
    # The recount reaches code 16 straight after a run that left the latch on the far
    # side, so both counts of each search land on one side and the trim fails.
    assert (low.first_count, low.second_count) == (512.0, 512.0)
    assert (high.first_count, high.second_count) == (0.0, 0.0)
    assert low.chosen == 15 and high.chosen == 16
    assert low.flagged and high.flagged


def test_alternating_decisions_count_as_half_and_clear_the_bit():
    decisions = table_from(linear(), 3.3e-3)
    decisions[16] = (1.0, 0.0)
    result = search(decisions, 0)
    assert result.counts[0] == 256.0
    assert result.codes[1] == 8


def test_a_non_monotonic_code_gives_a_large_residual():
    thresholds = linear()
    thresholds[24] = (-50e-3, -50e-3)
    offset = 3.3e-3
    result = search(table_from(thresholds, offset), 0)
    assert result.codes == [16, 24, 28, 26, 25]
    assert result.chosen == 24 and result.accepted and not result.flagged
    residual = abs(offset - thresholds[result.chosen][0])
    assert residual > 50e-3


def test_an_offset_just_inside_either_rail_is_accepted():
    # noise puts each rail code's threshold on the offset, so its own recount is balanced
    top = table_from(linear(), 74e-3)
    top[31] = (0.55, 0.55)
    high = search(top, 0)
    assert high.search_code == 31 and high.first_count == pytest.approx(281.6)
    assert high.chosen == 31 and high.accepted and not high.flagged
    bottom = table_from(linear(), -76e-3)
    bottom[0] = (0.45, 0.45)
    low = search(bottom, 1)
    assert low.search_code == 0 and low.first_count == pytest.approx(230.4)
    assert low.chosen == 0 and low.accepted and not low.flagged


def test_a_rail_flags_only_a_count_beyond_it():
    assert offset_trim.flagged(31, True, 308) and not offset_trim.flagged(31, True, 307)
    assert offset_trim.flagged(0, True, 204) and not offset_trim.flagged(0, True, 205)
    assert not offset_trim.flagged(31, True, 0) and not offset_trim.flagged(0, True, 512)
    assert not offset_trim.flagged(30, True, 512) and offset_trim.flagged(16, False, 256)


def test_an_offset_beyond_the_range_is_flagged():
    high = search(table_from(linear(), 0.2), 0)
    assert high.search_code == 31 and high.neighbour == 30
    assert high.chosen == 31 and high.flagged
    low = search(table_from(linear(), -0.2), 1)
    assert low.search_code == 0 and low.chosen == 0 and low.flagged


def test_previous_must_be_a_decision():
    with pytest.raises(offset_trim.TrimError):
        search(table_from(linear(), 0.0), 2)


# figures

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert offset_trim.worst([1e-3, -3e-3, 2e-3]) == (3e-3, 1)
    assert offset_trim.worst([2e-3, -3e-3, 1e-3]) == (3e-3, 1)
    assert offset_trim.worst([-3e-3, 2.5e-3]) == (3e-3, 0)
    assert offset_trim.worst([2.5e-3, -3e-3]) == (3e-3, 1)


def test_worst_of_a_missing_threshold():
    assert offset_trim.worst([1e-3, float("nan")], allow_nan=True) == (float("inf"), 1)
    with pytest.raises(offset_trim.TrimError):
        offset_trim.worst([1e-3, float("nan")])
    with pytest.raises(offset_trim.TrimError):
        offset_trim.worst([])


def test_rms():
    assert offset_trim.rms([3e-3, -4e-3]) == pytest.approx(np.sqrt(12.5) * 1e-3)
    assert offset_trim.rms([1.0, float("nan")], allow_nan=True) == float("inf")
    with pytest.raises(offset_trim.TrimError):
        offset_trim.rms([1.0, float("nan")])


def test_trim_figures_of_a_linear_table():
    figures = offset_trim.trim_figures({code: (code - 16) * 5e-3 for code in range(32)})
    assert figures["lsb"] == pytest.approx(5e-3)
    assert figures["max_step"] == pytest.approx(5e-3)
    assert figures["range_low"] == pytest.approx(-80e-3)
    assert figures["range_high"] == pytest.approx(75e-3)
    assert figures["range"] == pytest.approx(75e-3)


def test_trim_figures_of_a_broken_table():
    table = {code: (code - 16) * 5e-3 for code in range(32)}
    table[3] = table[4] + 12e-3
    figures = offset_trim.trim_figures(table)
    assert figures["max_step"] == pytest.approx(22e-3)
    assert figures["min_step"] == pytest.approx(-12e-3)
    with pytest.raises(offset_trim.TrimError):
        offset_trim.trim_figures({code: 0.0 for code in range(31)})
    table[5] = float("nan")
    with pytest.raises(offset_trim.TrimError):
        offset_trim.trim_figures(table)


def test_threshold_guess_from_the_decisions_seen():
    table = {code: (code - 16) * 5e-3 for code in range(32)}
    # the sampler's thresholds sit 5 to 10 mV above the nominal ones
    decisions = {16: (1.0, 1.0), 17: (0.0, 0.0)}
    guess = offset_trim.threshold_guess(table, decisions, 10e-3, 16, 5e-3)
    assert guess == pytest.approx(7.5e-3)
    one_sided = offset_trim.threshold_guess(table, {16: (0.0, 0.0)}, 10e-3, 16, 5e-3)
    assert one_sided == pytest.approx(15e-3)


# reading the simulator

def test_sigma_per_fin_comes_from_the_header_or_signoff():
    header = "* tt\n.param vdd=0.7\n.param vth_sigma_fin_mv=30\n"
    assert offset_sim.sigma_fin_mv(header, {}) == 30.0
    assert offset_sim.sigma_fin_mv("* tt\n", {"SIGNOFF_VTH_SIGMA_FIN_MV": "25"}) == 25.0
    with pytest.raises(offset_sim.OffsetError):
        offset_sim.sigma_fin_mv("* tt\n.param vdd=0.7\n", {})
    with pytest.raises(offset_sim.OffsetError):
        offset_sim.sigma_fin_mv(header, {"SIGNOFF_VTH_SIGMA_FIN_MV": "20"})
    with pytest.raises(offset_sim.OffsetError):
        offset_sim.sigma_fin_mv("* tt\n.param vth_sigma_fin_mv=3O\n", {})


def outcome(q, outp=0.7, outn=0.7, vdd=0.7):
    time = np.linspace(0, 160e-12, 50)
    return Outcome(time, np.zeros_like(time), 20e-12, 140e-12, q, outp, outn)


def test_decisions_need_a_level_inside_the_supply():
    assert offset_sim.decision(outcome(0.69), 0.7) == 1.0
    assert offset_sim.decision(outcome(0.01), 0.7) == 0.0
    assert offset_sim.decision(outcome(0.35), 0.7) == 0.5
    with pytest.raises(offset_sim.OffsetError):
        offset_sim.decision(outcome(1.4), 0.7)
    with pytest.raises(offset_sim.OffsetError):
        offset_sim.decision(outcome(float("nan")), 0.7)


def test_resolved_needs_full_swing_and_the_sign():
    assert offset_sim.resolved(outcome(0.7, outp=0.05, outn=0.69), 0.7) == 1
    assert offset_sim.resolved(outcome(0.0, outp=0.69, outn=0.05), 0.7) == -1
    assert offset_sim.resolved(outcome(0.7, outp=0.30, outn=0.69), 0.7) == 0
    assert offset_sim.decided(outcome(0.7, outp=0.05, outn=0.69), 0.7, 1)
    assert not offset_sim.decided(outcome(0.7, outp=0.05, outn=0.69), 0.7, -1)
    # resolved one way while the latch holds the other
    assert not offset_sim.decided(outcome(0.0, outp=0.05, outn=0.69), 0.7, 1)


def test_missing_or_garbled_vectors_fail():
    waves = {"time": np.array([0.0, 1e-12]), "v(q0)": np.array([0.0, np.nan])}
    with pytest.raises(offset_sim.OffsetError):
        offset_sim._vector(waves, "v(x0.outp)", "deck")
    with pytest.raises(offset_sim.OffsetError):
        offset_sim._vector(waves, "v(q0)", "deck")
    with pytest.raises(offset_sim.OffsetError):
        offset_sim._vector({"v(q0)": np.array([])}, "v(q0)", "deck")


def clock_wave(time, low=95e-12, fall=10e-12, edge=6e-12, vdd=0.7):
    """A clk pin high at the start, low from fall for low, high again for the rest."""
    down = np.clip((time - fall) / edge + 0.5, 0, 1)
    up = np.clip((time - fall - low) / edge + 0.5, 0, 1)
    again = np.clip((time - fall - 250e-12) / edge + 0.5, 0, 1)
    return vdd * (1 - down + up - again)


def synthetic_run(duty=0.62, previous=0):
    bench = offset_sim.Bench("* tt\n.param vdd=0.7\n", "", 0.7, duty)
    offset_sim.nominal_sampler(bench)
    bench.nodesets = {0: {"clk": 0.7}, 1: {"clk": 0.7}}
    case = offset_sim.Case("nominal", 16, previous, 0.5, 0.5)
    time = np.linspace(0, 300e-12, 601)
    decided = np.where(time < 20e-12, 0.0, 0.7)
    whole = {"time": time, "v(q0)": np.full_like(time, 0.7 * previous),
             "v(x0.clk)": clock_wave(time, low=(1 - duty) * offset_sim.PERIOD),
             "v(x0.outp)": decided if previous else np.full_like(time, 0.7),
             "v(x0.outn)": np.full_like(time, 0.7) if previous else decided}
    return bench, case, whole


def test_a_run_reads_the_evaluation_after_the_low_phase(monkeypatch):
    for previous in (0, 1):
        bench, case, whole = synthetic_run(previous=previous)
        monkeypatch.setattr(offset_sim, "_run_raw", lambda deck, workdir, name: dict(whole))
        outcome = offset_sim.simulate(bench, [case], "unused")[0]
        assert outcome.low == pytest.approx(0.38 * offset_sim.PERIOD, abs=0.1e-12)
        assert outcome.edge == pytest.approx(10e-12 + 0.38 * offset_sim.PERIOD, abs=0.1e-12)
        assert outcome.edge < outcome.fall < outcome.edge + 0.62 * offset_sim.PERIOD
        assert outcome.q == pytest.approx(0.7 * previous)


def test_a_clock_off_the_slice_duty_fails(monkeypatch):
    # the pin is low for 50% of the period where the slice's is low for 38%
    bench, case, whole = synthetic_run()
    whole["v(x0.clk)"] = clock_wave(whole["time"], low=125e-12)
    monkeypatch.setattr(offset_sim, "_run_raw", lambda deck, workdir, name: dict(whole))
    with pytest.raises(offset_sim.OffsetError):
        offset_sim.simulate(bench, [case], "unused")
    bench.duty = 0.5
    assert offset_sim.simulate(bench, [case], "unused")[0].low == pytest.approx(125e-12, abs=0.1e-12)


def test_a_case_that_did_not_start_decided_fails(monkeypatch):
    bench, case, whole = synthetic_run(previous=1)
    whole["v(x0.outp)"] = np.full_like(whole["time"], 0.7)
    monkeypatch.setattr(offset_sim, "_run_raw", lambda deck, workdir, name: dict(whole))
    with pytest.raises(offset_sim.OffsetError):
        offset_sim.simulate(bench, [case], "unused")


def test_a_run_that_stops_early_or_lacks_a_vector_fails(monkeypatch):
    bench, case, whole = synthetic_run()
    monkeypatch.setattr(offset_sim, "_run_raw", lambda deck, workdir, name: dict(whole))
    assert offset_sim.simulate(bench, [case], "unused")[0].q == 0.0
    lacking = dict(whole)
    del lacking["v(x0.outn)"]
    monkeypatch.setattr(offset_sim, "_run_raw", lambda deck, workdir, name: lacking)
    with pytest.raises(offset_sim.OffsetError):
        offset_sim.simulate(bench, [case], "unused")
    short = {name: values[:400] for name, values in whole.items()}
    monkeypatch.setattr(offset_sim, "_run_raw", lambda deck, workdir, name: short)
    with pytest.raises(offset_sim.OffsetError):
        offset_sim.simulate(bench, [case], "unused")


def test_a_bench_needs_a_sampling_clock_duty():
    context = ("* tt\n.param vdd=0.7\n", ".subckt strongarm a\n.ends\n.subckt sr_latch a\n.ends\n")
    assert offset_sim.make_bench(context, 0.62).source_low == pytest.approx(95e-12)
    for duty in (0.0, 0.25, 0.8, float("nan")):
        with pytest.raises(offset_sim.OffsetError):
            offset_sim.make_bench(context, duty)


def test_rising_edges_and_falls():
    points = [(0.0, 0.0), (1.0, 1.0), (2.0, 0.0), (3.0, 1.0)]
    assert offset_sim._rising_edge(points, 2.6) == ((2.0, 0.0), (3.0, 1.0))
    assert offset_sim._rising_edge(points, 0.2) == ((0.0, 0.0), (1.0, 1.0))
    assert offset_sim._rising_edge([(0.0, 1.0), (1.0, 0.0)], 0.5) is None
    assert offset_sim._falls(points) and not offset_sim._falls([(0.0, 0.0), (1.0, 1.0)])


# thresholds on a synthetic sampler

class Synthetic:
    """A sampler whose output grows as gain * (input - threshold) * exp(t / tau)."""

    def __init__(self, thresholds, vdd=0.7):
        self.thresholds = thresholds
        self.vdd = vdd
        self.cases = 0

    def threshold(self, code, diff):
        value = self.thresholds[code]
        return value(diff) if callable(value) else value

    def __call__(self, bench, cases, workdir, name="cases"):
        time = np.linspace(0, 170e-12, 341)
        edge, fall = 20e-12, 145e-12
        outcomes = []
        for case in cases:
            self.cases += 1
            diff = case.positive - case.negative
            error = diff - self.threshold(case.code, diff)
            grow = 5.0 * np.exp(np.clip(time - edge, 0, None) / 6e-12) * (time > edge)
            signal = np.clip(error * grow, -self.vdd, self.vdd)
            q = self.vdd if signal[-1] > 0 else 0.0
            outcomes.append(Outcome(time, signal, edge, fall, q, 0.0, 0.0))
        return outcomes


@pytest.fixture
def synthetic_bench():
    bench = offset_sim.Bench("* tt\n.param vdd=0.7\n", "", 0.7, 0.62)
    offset_sim.nominal_sampler(bench)
    return bench


def test_thresholds_bracketed_near_and_far(monkeypatch, synthetic_bench):
    sampler = Synthetic({16: 0.4e-3, 17: 4.7e-3, 18: 40e-3, 19: -37e-3})
    monkeypatch.setattr(offset_sim, "simulate", sampler)
    jobs = [Job("nominal", code, 0, 0.5, 0.0) for code in (16, 17, 18, 19)]
    found = offset_sim.thresholds(synthetic_bench, jobs, "unused", "test")
    assert found[0].value == pytest.approx(0.4e-3, abs=1e-6) and found[0].simulated == 2
    for result, expected in zip(found[1:], (4.7e-3, 40e-3, -37e-3)):
        assert result.value == pytest.approx(expected, abs=1e-6)
        assert not result.inverted
    assert found[1].simulated == 3
    assert max(result.simulated for result in found) <= 10


def test_threshold_from_an_anchor_takes_one_more_case(monkeypatch, synthetic_bench):
    sampler = Synthetic({20: 6.1e-3})
    monkeypatch.setattr(offset_sim, "simulate", sampler)
    start = offset_sim.Case("nominal", 20, 0, 0.5 + 1.5e-3, 0.5 - 1.5e-3)
    anchor = sampler(synthetic_bench, [start], "unused")[0]
    sampler.cases = 0
    job = Job("nominal", 20, 0, 0.5, 5e-3)
    found = offset_sim.thresholds(synthetic_bench, [job], "unused", "test", [(3e-3, anchor)])
    assert found[0].value == pytest.approx(6.1e-3, abs=1e-6)
    assert found[0].simulated == 1 and sampler.cases == 1


def test_a_bracket_whose_line_misses_is_split(monkeypatch, synthetic_bench):
    # the outputs say 1 mV, the decisions flip at 2.2 mV
    class Misread(Synthetic):
        def __call__(self, bench, cases, workdir, name="cases"):
            outcomes = super().__call__(bench, cases, workdir, name)
            for case, outcome in zip(cases, outcomes):
                diff = case.positive - case.negative
                outcome.q = self.vdd if diff > 2.2e-3 else 0.0
            return outcomes

    sampler = Misread({16: 1e-3})
    monkeypatch.setattr(offset_sim, "simulate", sampler)
    job = Job("nominal", 16, 0, 0.5, 0.0)
    found = offset_sim.thresholds(synthetic_bench, [job], "unused", "test")
    assert found[0].value == pytest.approx(2.2e-3, abs=offset_sim.NARROW)


def test_threshold_of_a_non_monotonic_code_is_marked(monkeypatch, synthetic_bench):
    # decisions one between -30 and -10 mV and above 2 mV: two rising edges and a fall
    def folded(diff):
        if diff < -30e-3:
            return -30e-3
        if diff < -10e-3:
            return -60e-3
        return 2e-3

    sampler = Synthetic({5: folded})
    monkeypatch.setattr(offset_sim, "simulate", sampler)
    job = Job("nominal", 5, 0, 0.5, -9e-3)
    found = offset_sim.thresholds(synthetic_bench, [job], "unused", "test")
    # the rising edge nearer the estimate wins
    assert found[0].inverted
    assert found[0].value == pytest.approx(2e-3, abs=offset_sim.NARROW)


def test_a_sampler_without_an_edge_gives_nan(monkeypatch, synthetic_bench):
    sampler = Synthetic({16: 1.0})
    monkeypatch.setattr(offset_sim, "simulate", sampler)
    job = Job("nominal", 16, 0, 0.5, 0.0)
    found = offset_sim.thresholds(synthetic_bench, [job], "unused", "test")
    assert np.isnan(found[0].value)
    assert found[0].simulated < 12


# ngspice, a few seconds

@pytest.fixture(scope="module")
def nominal_bench(tmp_path_factory):
    bench = offset_sim.make_bench((spice.header("tt"), spice.cells(["strongarm", "sr_latch"])), 0.62)
    offset_sim.nominal_sampler(bench)
    offset_sim.find_nodesets(bench, tmp_path_factory.mktemp("nodeset"), 0.5)
    return bench


def test_nominal_sampler_decides_both_ways(nominal_bench, tmp_path):
    cases = [offset_sim.Case("nominal", 16, 1, 0.49, 0.51),
             offset_sim.Case("nominal", 16, 0, 0.51, 0.49)]
    low, high = offset_sim.simulate(nominal_bench, cases, tmp_path)
    assert offset_sim.decision(low, nominal_bench.vdd) == 0.0
    assert offset_sim.decision(high, nominal_bench.vdd) == 1.0
    assert 0 < low.edge < low.fall


def test_nominal_threshold_at_mid_code_is_about_half_a_step_up(nominal_bench, tmp_path):
    # the trim's zero falls between codes 15 and 16
    job = Job("nominal", 16, 0, 0.5, 2.5e-3)
    found = offset_sim.thresholds(nominal_bench, [job], tmp_path, "mid")
    assert 1.5e-3 < found[0].value < 4e-3
    assert found[0].simulated == 2


# the bench's own steps on a synthetic sampler

def curved(code):
    return 4.5e-3 * (code - 16) + 0.05e-3 * (code - 16) ** 2


def test_nominal_walk_recovers_every_code(monkeypatch, synthetic_bench):
    sys.path.append(str(ROOT / "benches"))
    import offset as bench_script

    sampler = Synthetic({code: curved(code) for code in range(32)})
    monkeypatch.setattr(offset_sim, "simulate", sampler)
    table, inverted = bench_script.nominal_table(synthetic_bench, 0.5, "unused")
    assert sorted(table) == list(range(32)) and not inverted
    for code in range(32):
        assert table[code] == pytest.approx(curved(code), abs=1e-6)
    assert sampler.cases <= 3 * 32


def test_bench_searches_match_the_emulation(monkeypatch, synthetic_bench):
    sys.path.append(str(ROOT / "benches"))
    import offset as bench_script

    sampler = Synthetic({code: curved(code) + 2e-3 for code in range(32)})
    monkeypatch.setattr(offset_sim, "simulate", sampler)
    seeds = {"ash": (7e-3, 0.5), "birch": (-21e-3, 0.5)}
    owners = {"nominal": "ash"}
    searches, decisions, seen = bench_script.trim_searches(synthetic_bench, seeds, owners, "unused",
                                                           bench_script.Clock())
    expected = search({code: (float(7e-3 > curved(code) + 2e-3),) * 2 for code in range(32)}, 0)
    for previous in (0, 1):
        assert searches["nominal", previous].chosen == expected.chosen
        assert searches["nominal", previous].codes == expected.codes
    assert sampler.cases == 2 * len(decisions["nominal"])
    assert set(seen) == {("nominal", code, previous)
                         for code in decisions["nominal"] for previous in (0, 1)}


def test_every_figure_must_be_there_and_a_number():
    sys.path.append(str(ROOT / "benches"))
    import offset as bench_script

    figures = {name: 1.0 for name in bench_script.FIGURES}
    bench_script.check_figures(figures)
    bench_script.check_figures(dict(figures, residual_mv=float("inf")))
    for broken in (dict(figures, lsb_mv=float("nan")), dict(figures, range_mv=float("inf")),
                   {name: value for name, value in figures.items() if name != "cpu_s"},
                   dict(figures, undecided_codes="12")):
        with pytest.raises(offset_sim.OffsetError):
            bench_script.check_figures(broken)
