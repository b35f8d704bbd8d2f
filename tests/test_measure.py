"""Waveform measurements on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure
from characterise import spice
from model.prbs import prbs7
from model.vcd import read_vcd, value_at

CASES = Path(__file__).resolve().parent / "cases"


def triangle():
    # 0 -> 1 over the first ns, back to 0 over the second, twice
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    return t, v


def test_rising_and_falling_crossings():
    t, v = triangle()
    rising = measure.crossing_times(t, v, 0.25, rising=True)
    falling = measure.crossing_times(t, v, 0.25, rising=False)
    assert rising == pytest.approx([0.25e-9, 2.25e-9])
    assert falling == pytest.approx([1.75e-9, 3.75e-9])


def test_crossing_on_a_sample_is_counted_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.5, 1.0, 1.0])
    assert measure.crossing_times(t, v, 0.5) == pytest.approx([1.0])


def test_crossing_errors():
    t, v = triangle()
    with pytest.raises(ValueError):
        measure.crossing_times(t, v, 2.0)
    with pytest.raises(ValueError):
        measure.crossing_times(t, v[:-1], 0.5)
    with pytest.raises(ValueError):
        measure.crossing_times(t[::-1], v, 0.5)
    with pytest.raises(ValueError):
        measure.crossing_times(t, np.where(v > 0.9, np.nan, v), 0.5)


def test_energy_of_constant_current():
    t = np.linspace(0, 20e-9, 11)
    current = np.full_like(t, 1e-3)
    energy = measure.energy_per_bit(t, current, 0.7, 2e-9, 12e-9, 16e9)
    assert energy == pytest.approx(0.7e-3 * 10e-9 / 160)
    assert measure.energy_per_bit(t, current, 0.7, 2e-9, 12e-9, 32e9) == pytest.approx(energy / 2)


def test_energy_of_pulse_with_uneven_steps():
    # 2 mA for 1 ns inside a 4 ns window, sampled unevenly, window between samples
    t = np.array([0.0, 0.3, 1.0, 1.0001, 1.5, 2.0, 2.0001, 3.7, 5.0]) * 1e-9
    current = np.array([0, 0, 0, 2, 2, 2, 0, 0, 0]) * 1e-3
    energy = measure.energy_per_bit(t, current, 0.7, 0.5e-9, 4.5e-9, 16e9)
    assert energy == pytest.approx(0.7 * 2e-3 * 1.0e-9 / 64, rel=1e-3)


def test_energy_with_supply_waveform():
    t = np.linspace(0, 1e-9, 101)
    supply = np.where(t < 0.5e-9, 0.6, 0.8)
    energy = measure.energy_per_bit(t, np.full_like(t, 1e-3), supply, 0.0, 1e-9, 16e9)
    assert energy == pytest.approx(0.7e-3 * 1e-9 / 16, rel=0.02)


def test_energy_sign_and_window_errors():
    t = np.linspace(0, 20e-9, 11)
    current = np.full_like(t, 1e-3)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, -current, 0.7, 2e-9, 12e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 0.7, 12e-9, 2e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 0.7, 2e-9, 30e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 0.7, 2e-9, 12e-9, 0.0)


def test_mean_is_time_weighted():
    # dense samples at the low level must not pull the mean down
    t = np.concatenate((np.linspace(0, 1, 101), [1.001, 4.0]))
    v = np.concatenate((np.zeros(101), [1.0, 1.0]))
    assert measure.mean_in_window(t, v, 0.0, 4.0) == pytest.approx(3.0 / 4.0, rel=1e-3)


def test_mean_of_ramp_in_partial_window():
    t = np.array([0.0, 1.0, 10.0])
    v = np.array([0.0, 1.0, 10.0])
    assert measure.mean_in_window(t, v, 2.5, 6.5) == pytest.approx(4.5)
    assert measure.mean_in_window(t, -v, 2.5, 6.5) == pytest.approx(-4.5)
    with pytest.raises(ValueError):
        measure.mean_in_window(t, v, -1.0, 6.5)
    with pytest.raises(ValueError):
        measure.mean_in_window(t, v, 6.5, 6.5)


def test_phase_error_sign_and_wrap():
    ui = 62.5e-12
    centre = 1e-9
    assert measure.phase_error_ui(centre + 0.1 * ui, centre, ui) == pytest.approx(0.1)
    assert measure.phase_error_ui(centre - 0.1 * ui, centre, ui) == pytest.approx(-0.1)
    assert measure.phase_error_ui(centre + 0.7 * ui, centre, ui) == pytest.approx(-0.3)
    assert measure.phase_error_ui(centre - 3.2 * ui, centre, ui) == pytest.approx(-0.2)
    assert measure.phase_error_ui(centre + 0.5 * ui, centre, ui) == pytest.approx(-0.5)
    errors = measure.phase_error_ui(centre + np.array([0.2, -0.2]) * ui, centre, ui)
    assert errors == pytest.approx([0.2, -0.2])
    with pytest.raises(ValueError):
        measure.phase_error_ui(centre, centre, 0.0)
    with pytest.raises(ValueError):
        measure.phase_error_ui(np.nan, centre, ui)


def test_words_unpack_lsb_first():
    assert measure.words_to_bits([0x1], width=4) == [1, 0, 0, 0]
    assert measure.words_to_bits([0x8], width=4) == [0, 0, 0, 1]
    assert measure.words_to_bits([0x3, 0xC], width=4) == [1, 1, 0, 0, 0, 0, 1, 1]
    assert measure.words_to_bits([0x80000001]) == [1] + [0] * 30 + [1]


def test_words_errors():
    with pytest.raises(ValueError):
        measure.words_to_bits([0x10], width=4)
    with pytest.raises(ValueError):
        measure.words_to_bits([-1], width=4)
    with pytest.raises(ValueError):
        measure.words_to_bits([1.0], width=4)
    with pytest.raises(ValueError):
        measure.words_to_bits([], width=4)
    with pytest.raises(ValueError):
        measure.words_to_bits([1], width=0)


def test_sample_digital_levels():
    t = np.array([0.0, 1.0, 1.02, 2.0, 2.02, 3.0]) * 1e-9
    v = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    levels = measure.sample_digital(t, v, [0.5e-9, 1.5e-9, 2.5e-9], 0.35)
    assert list(levels) == [0, 1, 0]
    inverted = measure.sample_digital(t, 0.7 - v, [0.5e-9, 1.5e-9, 2.5e-9], 0.35)
    assert list(inverted) == [1, 0, 1]


def test_sample_digital_errors():
    t = np.array([0.0, 1.0, 2.0]) * 1e-9
    v = np.array([0.0, 0.7, 0.7])
    with pytest.raises(ValueError):
        measure.sample_digital(t, v, [0.5e-9], 0.35, margin=0.1)
    with pytest.raises(ValueError):
        measure.sample_digital(t, v, [3e-9], 0.35)
    with pytest.raises(ValueError):
        measure.sample_digital(t, v, [], 0.35)


def test_bits_are_checked():
    assert list(measure.as_bits("0110")) == [0, 1, 1, 0]
    assert list(measure.as_bits([True, False])) == [1, 0]
    with pytest.raises(ValueError):
        measure.as_bits([0, 1, 0.5])
    with pytest.raises(ValueError):
        measure.as_bits(["a", "b"])
    with pytest.raises(ValueError):
        measure.as_bits([])


def test_ngspice_dump():
    changes = read_vcd(CASES / "vcd_ngspice.txt")
    assert set(changes) == {"da", "db", "dn"}
    assert changes["da"][:3] == [(0.0, 0), (pytest.approx(105.5e-12), "x"),
                                 (pytest.approx(107.499e-12), 1)]
    assert changes["dn"][0] == (0.0, 1)
    assert value_at(changes["da"], 200e-12) == 1
    assert value_at(changes["da"], 320e-12) == 0
    assert value_at(changes["db"], 310e-12) == 1
    assert value_at(changes["dn"], 50e-12) == 1


def test_unknown_or_unset_value_raises():
    changes = read_vcd(CASES / "vcd_ngspice.txt")
    with pytest.raises(ValueError):
        value_at(changes["da"], 106e-12)
    with pytest.raises(ValueError):
        value_at([(1e-9, 1)], 0.5e-9)


def test_scopes_vectors_and_reals():
    changes = read_vcd(CASES / "vcd_scoped.txt")
    assert set(changes) == {"lane.clk500", "lane.word[31:0]", "lane.loop.code[9:0]",
                            "lane.loop.phase"}
    word = changes["lane.word[31:0]"]
    assert word[0] == (0.0, "x" * 32)
    assert word[1] == (pytest.approx(1e-9), 0x80000001)
    assert word[2] == (pytest.approx(3e-9), 0xF)
    assert value_at(changes["lane.loop.code[9:0]"], 1.5e-9) == 512
    assert value_at(changes["lane.loop.code[9:0]"], 2e-9) == 513
    assert changes["lane.loop.phase"][-1] == (pytest.approx(2e-9), -0.125)
    assert [value for _, value in changes["lane.clk500"]] == [0, 1, 0, 1]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("$timescale 10ps $end\n", ""),
    lambda text: text.replace("$timescale 10ps $end", "$timescale 3ps $end"),
    lambda text: text.replace("$enddefinitions $end", ""),
    lambda text: text.replace("#200", "#50"),
    lambda text: text.replace("#300", "#3x0"),
    lambda text: text.replace("b1111 %", "b1111 ?"),
    lambda text: text.replace("b1000000001 &", "b10000000001 &"),
    lambda text: text.replace("b1111 %", "b1121 %"),
    lambda text: text.replace("r-0.125 '", "rzero '"),
    lambda text: text + "q!\n",
    lambda text: "",
])
def test_garbled_dumps_raise(tmp_path, edit):
    path = tmp_path / "garbled.vcd"
    path.write_text(edit((CASES / "vcd_scoped.txt").read_text()))
    with pytest.raises(ValueError):
        read_vcd(path)


def test_missing_dump_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_vcd(tmp_path / "nothere.vcd")


def test_dump_written_by_ngspice(tmp_path):
    deck = """digital dump
V1 a 0 pulse(0 0.7 100p 10p 10p 200p 500p)
Aadc [a] [da] adc1
.model adc1 adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
Ainv da dn inv1
.model inv1 d_inverter(rise_delay=5e-12 fall_delay=5e-12)
.tran 1p 1n 0 1p
.control
run
eprvcd da dn > out.vcd
quit
.endc
.end
"""
    spice.run(deck, tmp_path, timeout=60)
    changes = read_vcd(tmp_path / "out.vcd")
    # the inverter output lags its input by its own 5 ps
    for time in (50e-12, 250e-12, 400e-12, 700e-12):
        assert value_at(changes["dn"], time) == 1 - value_at(changes["da"], time)
    rise = [time for time, value in changes["da"] if value == 1][0]
    fall = [time for time, value in changes["dn"] if value == 0][0]
    assert fall - rise == pytest.approx(5e-12, abs=1.5e-12)
    assert rise == pytest.approx(107.5e-12, abs=2e-12)


# CTLE votes

VOTE_DATA = [0, 0, 1, 0, 1, 1, 0]
# late after a run (+1), early after an isolated bit (+1), late after an isolated bit (-1),
# late after a run (+1), and the two quiet edges equal to their bits
VOTE_EDGES = [0, 0, 0, 0, 1, 1]


def flipped_at_transitions(data, edges):
    return [1 - edge if data[k] != data[k + 1] else edge for k, edge in enumerate(edges)]


def test_votes_of_a_constructed_sequence():
    votes = measure.ctle_votes(VOTE_DATA, VOTE_EDGES)
    assert (votes.total, votes.transitions, votes.quiet_disagreements) == (2, 4, 0)


def test_votes_change_sign_when_the_edges_flip():
    votes = measure.ctle_votes(VOTE_DATA, flipped_at_transitions(VOTE_DATA, VOTE_EDGES))
    assert (votes.total, votes.transitions) == (-2, 4)


def test_every_transition_of_prbs7_votes_up_when_runs_end_late():
    data = list(prbs7(130))
    # late after a run and early after an isolated bit: the edge equals d[n-1] after a run
    edges = []
    for k in range(len(data) - 1):
        moved = data[k] != data[k + 1]
        after_run = k >= 1 and data[k - 1] == data[k]
        edges.append(data[k] if not moved or after_run else data[k + 1])
    votes = measure.ctle_votes(data, edges)
    transitions = sum(data[n - 1] != data[n] for n in range(2, len(data)))
    assert votes.total == votes.transitions == transitions > 50
    down = measure.ctle_votes(data, flipped_at_transitions(data, edges))
    assert down.total == -transitions


def test_quiet_edges_that_differ_are_counted():
    edges = list(VOTE_EDGES)
    edges[0], edges[4] = 1, 0
    votes = measure.ctle_votes(VOTE_DATA, edges)
    assert (votes.total, votes.quiet_disagreements) == (2, 2)


@pytest.mark.parametrize("data, edges", [
    (VOTE_DATA, VOTE_EDGES[:-1]),
    (VOTE_DATA, VOTE_EDGES + [0]),
    (VOTE_DATA[:2], VOTE_EDGES[:1]),
    ([0, 1, 2, 0], [0, 0, 0]),
    ("0120", "000"),
    ([], []),
])
def test_garbled_votes_input_raises(data, edges):
    with pytest.raises(ValueError):
        measure.ctle_votes(data, edges)
