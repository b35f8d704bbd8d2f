import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import adapt_check  # noqa: E402
from model.prbs import prbs7  # noqa: E402

UI = 62.5e-12
TIME = np.arange(0, 40 * UI, UI / 64)
PEAK = 3 * UI


def pulse(tail):
    """A bump one UI wide at 3 UI with a slow tail after it, negative when over-equalised."""
    main = np.exp(-((TIME - PEAK) / (0.45 * UI)) ** 2)
    after = np.clip(TIME - PEAK - 0.5 * UI, 0, None)
    return main + tail * np.exp(-after / (1.5 * UI)) * (1 - np.exp(-after / (0.3 * UI)))


def test_model_votes_up_on_a_long_tail_and_down_on_a_negative_one():
    bits = prbs7(127)
    under = adapt_check.model_votes(TIME, pulse(0.3), bits, PEAK, UI)
    over = adapt_check.model_votes(TIME, pulse(-0.2), bits, PEAK, UI)
    # PRBS7 has 64 transitions a period, and each is counted once
    assert under.transitions == over.transitions == 64
    assert under.total > 40
    assert over.total < -40
    assert under.quiet_disagreements == over.quiet_disagreements == 0


def test_model_votes_follow_the_limiter_only_through_its_sign():
    bits = prbs7(127)
    plain = adapt_check.model_votes(TIME, pulse(0.3), bits, PEAK, UI)
    clipped = adapt_check.model_votes(TIME, pulse(0.3), bits, PEAK, UI,
                                      limiter=lambda v: 0.3 * np.tanh(v / 0.1))
    assert clipped.total == plain.total


def test_periodic_votes_wrap_the_pattern():
    pattern = [0, 0, 1, 1]
    # edges after each bit: quiet, transition, quiet, transition back to bit 0
    late = adapt_check.periodic_votes(pattern, pattern, [0, 0, 1, 1])
    assert (late.total, late.transitions) == (2, 2)
    early = adapt_check.periodic_votes(pattern, pattern, [0, 1, 1, 0])
    assert (early.total, early.transitions) == (-2, 2)
    with pytest.raises(ValueError):
        adapt_check.periodic_votes(pattern, pattern, [0, 1, 1])


def rows(low, high, model_low=None, model_high=None):
    return {5: {"vote_sum": low, "model_vote_sum": low if model_low is None else model_low},
            13: {"vote_sum": high, "model_vote_sum": high if model_high is None else model_high}}


def test_verdict_needs_code_5_up_and_code_13_down():
    assert adapt_check.verdict(rows(12, -30)) == {"opposite": True, "model_match": True}
    assert adapt_check.verdict(rows(-30, 12)) == {"opposite": False, "model_match": True}
    assert adapt_check.verdict(rows(12, 0))["opposite"] is False
    assert adapt_check.verdict(rows(12, 30))["opposite"] is False


def test_verdict_compares_each_sign_with_the_model():
    assert adapt_check.verdict(rows(12, -30, model_high=4))["model_match"] is False
    assert adapt_check.verdict(rows(12, -30, model_low=-4))["model_match"] is False
    assert adapt_check.verdict(rows(12, -30, 3, -1))["model_match"] is True


def write_log(path, figures):
    path.write_text("note: transistors\n" + "".join(f"{name} = {value}\n"
                                                    for name, value in figures.items()))


FIGURES = {name: 1 for name in adapt_check.RUN_FIGURES}


def test_run_figures_are_read(tmp_path):
    write_log(tmp_path / "run.txt", {**FIGURES, "ctle_code": 13, "vote_sum": -21})
    figures = adapt_check.read_run(tmp_path / "run.txt", adapt_check.RUN_FIGURES, 13)
    assert figures["vote_sum"] == -21


@pytest.mark.parametrize("figures, code", [
    ({name: value for name, value in FIGURES.items() if name != "vote_sum"}, 1),
    ({**FIGURES, "model_vote_sum": "nan"}, 1),
    (FIGURES, 5),
])
def test_bad_run_logs_raise(tmp_path, figures, code):
    write_log(tmp_path / "run.txt", figures)
    with pytest.raises(adapt_check.CheckError):
        adapt_check.read_run(tmp_path / "run.txt", adapt_check.RUN_FIGURES, code)


def test_missing_run_log_raises(tmp_path):
    with pytest.raises(adapt_check.CheckError):
        adapt_check.read_run(tmp_path / "run.txt", adapt_check.RUN_FIGURES)


def demux_wave(bits, edges, ui=UI, vdd=0.7):
    """Demux outputs that hold bits and edge decisions eight a clk2g cycle, in time order."""
    cycle = 8 * ui
    count = len(bits) // 8 + 2
    time = np.arange(0, count * cycle, ui / 8)
    clock = vdd * (np.mod(time - 0.25 * cycle, cycle) < cycle / 2)
    group = np.clip(np.floor((time - 0.25 * cycle) / cycle).astype(int), 0, None)
    wave = {"time": time, "v(clk2g)": clock}
    for k in range(8):
        for name, stream in (("dout", bits), ("eout", edges)):
            padded = np.concatenate([stream, np.zeros(8 * count + 8, dtype=int)])
            wave[f"v({name}{k})"] = vdd * padded[8 * group + k]
    return wave, time[-1]


def run_up_edges(bits):
    """Edge decisions that vote +1 at every transition: late after a run, early otherwise."""
    edges = []
    for k in range(len(bits) - 1):
        after_run = k >= 1 and bits[k - 1] == bits[k]
        edges.append(bits[k] if bits[k] == bits[k + 1] or after_run else bits[k + 1])
    return edges + [bits[-1]]


class Found:
    limiter = None
    aperture = {"t": [0.0], "w": [1.0]}
    tables = {"channel18": {5: {"pulse": (TIME, pulse(0.3))}}}


TRAINING = {"ctle_code": 5, "lock_point": PEAK}


def test_lane_votes_read_the_demux_outputs():
    from benches import lane

    bits = list(prbs7(lane.PREAMBLE + lane.COMPARED + lane.SENT_AFTER))
    edges = run_up_edges(bits)
    wave, stop = demux_wave(bits, edges)
    figures = adapt_check.lane_votes(wave, 0.7, bits, 0.0, stop, UI, Found, TRAINING,
                                     "channel18")
    assert figures["vote_sum"] == figures["vote_transitions"] == 64
    assert figures["vote_quiet_disagreements"] == 0
    assert figures["model_vote_sum"] > 40

    down = [1 - edge if bits[k] != bits[min(k + 1, len(bits) - 1)] else edge
            for k, edge in enumerate(edges)]
    wave, stop = demux_wave(bits, down)
    figures = adapt_check.lane_votes(wave, 0.7, bits, 0.0, stop, UI, Found, TRAINING,
                                     "channel18")
    assert figures["vote_sum"] == -64


def test_lane_votes_refuse_edges_a_bit_out_of_step():
    from benches import lane

    bits = list(prbs7(lane.PREAMBLE + lane.COMPARED + lane.SENT_AFTER))
    edges = run_up_edges(bits)
    wave, stop = demux_wave(bits, [0] + edges[:-1])
    with pytest.raises(SystemExit):
        adapt_check.lane_votes(wave, 0.7, bits, 0.0, stop, UI, Found, TRAINING, "channel18")
