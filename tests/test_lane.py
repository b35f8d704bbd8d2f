import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

UI = lane.UI
PERIOD = 4 * UI
EDGE = 1.013e-9
DELAY = 10.6e-12
LOCK = 530e-12


def data_decisions(edge=EDGE, period=PERIOD, delay=DELAY, count=200):
    """Every data decision of the ring, four a period on ck0, ck2, ck4 and ck6."""
    return edge + delay + np.arange(-8, count) * period / 4


def phase_at(tx_delay, decisions, index, lock=LOCK):
    centre = tx_delay + index * UI + lock
    nearest = decisions[np.argmin(np.abs(decisions - centre))]
    return measure.phase_error_ui(nearest, centre, UI)


def test_preset_puts_a_data_decision_on_the_lock_point():
    tx_delay = lane.preset_delay(EDGE, PERIOD, DELAY, LOCK)
    assert lane.REST <= tx_delay < lane.REST + UI
    decisions = data_decisions()
    for index in (lane.PREAMBLE, lane.PREAMBLE + lane.COMPARED - 1):
        assert phase_at(tx_delay, decisions, index) == pytest.approx(0.0, abs=1e-9)


def test_known_delay():
    # the decision near the middle bit lands at 9.51 ns, 127.68 UI after rest plus lock
    assert lane.preset_delay(1e-9, 250e-12, 10e-12, 530e-12) == pytest.approx(1.0425e-9, abs=1e-16)


@pytest.mark.parametrize("shift", [0.3, -0.3, 0.1, 0.45])
def test_shift_moves_the_decision_late_by_the_shift(shift):
    tx_delay = lane.preset_delay(EDGE, PERIOD, DELAY, LOCK, shift)
    decisions = data_decisions()
    middle = lane.PREAMBLE + lane.COMPARED // 2
    for index in (lane.PREAMBLE, middle, lane.PREAMBLE + lane.COMPARED - 1):
        assert phase_at(tx_delay, decisions, index) == pytest.approx(shift, abs=1e-9)


def test_a_longer_decision_delay_delays_the_transmitter_as_much():
    base = lane.preset_delay(EDGE, PERIOD, DELAY, LOCK)
    later = lane.preset_delay(EDGE, PERIOD, DELAY + 7e-12, LOCK)
    assert np.mod(later - base, UI) == pytest.approx(7e-12, abs=1e-18)


@pytest.mark.parametrize("arguments", [
    (float("nan"), PERIOD, DELAY, LOCK, 0.0),
    (EDGE, PERIOD, DELAY, float("inf"), 0.0),
    (EDGE, PERIOD, DELAY, LOCK, float("nan")),
    (EDGE, 1e-9, DELAY, LOCK, 0.0),
    (EDGE, -PERIOD, DELAY, LOCK, 0.0),
])
def test_garbled_probe_or_model_figures_fail(arguments):
    with pytest.raises(ValueError):
        lane.preset_delay(*arguments)


FAST_UI = 50e-12


def test_known_delay_at_twenty_gigabit():
    # the middle bit's decision lands at 7.81 ns, 125.6 UI after rest plus lock
    delay = lane.preset_delay(1e-9, 200e-12, 10e-12, 530e-12, ui=FAST_UI)
    assert delay == pytest.approx(1.030e-9, abs=1e-16)
    decisions = 1e-9 + 10e-12 + np.arange(-8, 200) * 50e-12
    for index in (lane.PREAMBLE, lane.PREAMBLE + lane.COMPARED - 1):
        centre = delay + index * FAST_UI + 530e-12
        nearest = decisions[np.argmin(np.abs(decisions - centre))]
        assert measure.phase_error_ui(nearest, centre, FAST_UI) == pytest.approx(0.0, abs=1e-9)


def test_a_four_gigahertz_ring_is_refused_at_twenty_gigabit():
    with pytest.raises(ValueError):
        lane.preset_delay(1e-9, 250e-12, 10e-12, 530e-12, ui=FAST_UI)


def clocked_outputs(words, ui, change_after, vdd=0.7, step=1e-12):
    """clk2g at eight UI a cycle and dout0..7 that take word n change_after its nth rise."""
    cycle = 8 * ui
    time = np.arange(0, (len(words) + 1) * cycle, step)
    wave = {"time": time, "v(clk2g)": vdd * ((time % cycle) < cycle / 2)}
    index = np.floor((time - change_after) / cycle).astype(int)
    for bit in range(8):
        levels = np.array([(word >> bit) & 1 for word in words] + [0])
        wave[f"v(dout{bit})"] = vdd * np.where(index >= 0, levels[np.clip(index, 0, len(words))], 0)
    return wave


def test_demux_samples_half_a_clk2g_cycle_after_its_edge_at_twenty_gigabit():
    # The outputs take word n 225 ps after rise n, so a 200 ps sample after rise n + 1
    # reads word n and a 250 ps one (the 16 Gb/s half cycle) would read word n + 1.
    words = [0x5A, 0xC3, 0x0F, 0xF0, 0x81]
    wave = clocked_outputs(words, FAST_UI, 225e-12)
    stream = lane.demux_bits(wave, 0.7, 0.1e-9, wave["time"][-1], ui=FAST_UI)
    assert stream == [(word >> bit) & 1 for word in words for bit in range(8)]
    assert lane.demux_bits(wave, 0.7, 0.1e-9, wave["time"][-1])[:8] == [(0xC3 >> bit) & 1
                                                                         for bit in range(8)]


def test_demux_of_missing_outputs_fails():
    wave = clocked_outputs([0x5A, 0xC3, 0x0F], FAST_UI, 100e-12)
    del wave["v(dout3)"]
    with pytest.raises(KeyError):
        lane.demux_bits(wave, 0.7, 0.1e-9, wave["time"][-1], ui=FAST_UI)


def write_words(path, words, ui, change_after):
    """clk500 at 32 UI a cycle, rising from the first cycle on, and a valid word bus that
    takes word n change_after n cycles."""
    cycle = round(32 * ui * 1e15)
    names = ["clk500_d", "word_valid_d"] + [f"word{k}_d" for k in range(32)]
    codes = {name: chr(33 + index) for index, name in enumerate(names)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "#0", f"0{codes['clk500_d']}", f"1{codes['word_valid_d']}"]
    events = []
    for index in range(1, len(words) + 1):
        events.append((index * cycle, [f"1{codes['clk500_d']}"]))
        events.append((index * cycle + cycle // 2, [f"0{codes['clk500_d']}"]))
    for index, word in enumerate(words):
        events.append((index * cycle + round(change_after * 1e15),
                       [f"{(word >> k) & 1}{codes[f'word{k}_d']}" for k in range(32)]))
    for time, changes in sorted(events):
        lines += [f"#{time}"] + changes
    path.write_text("\n".join(lines) + "\n")


def test_words_are_read_mid_way_through_clk500_at_twenty_gigabit(tmp_path):
    # The bus takes word n 900 ps after n cycles, so the 800 ps read after rise n + 1 gets
    # word n, where the 16 Gb/s read at 1 ns would get word n + 1.
    words = [0x12345678, 0x9ABCDEF0, 0x0F0F0F0F, 0xFFFF0000]
    path = tmp_path / "words.vcd"
    write_words(path, words, FAST_UI, 900e-12)
    assert lane.word_bits(path, ui=FAST_UI) == measure.words_to_bits(words[:3])
    assert lane.word_bits(path) == measure.words_to_bits(words[1:4])


def test_words_from_a_missing_dump_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        lane.word_bits(tmp_path / "words.vcd", ui=FAST_UI)


def test_model_error_is_left_out_against_a_closed_eye():
    assert lane.model_error(0.1, 0.08) == pytest.approx(25.0)
    assert lane.model_error(0.06, 0.08) == pytest.approx(25.0)
    assert lane.model_error(0.1, -0.02) is None
    with pytest.raises(ValueError):
        lane.model_error(float("nan"), 0.08)


def test_a_word_stop_reads_the_word_after_the_last_decision():
    # the decision at 12.0 ns needs a clk500 rise at 12.0 + 40 UI = 14.5 ns or later; the
    # rises fall at 0.9 + 2 n ns, so 14.9 ns, read 16 UI later and stopped 2 UI after that
    stop = lane.word_stop(12.0e-9, 0.9e-9, 250e-12)
    assert stop == pytest.approx(14.9e-9 + 18 * UI, abs=1e-15)
    assert lane.word_stop(12.0e-9, 0.9e-9 + 2e-9 * 5, 250e-12) == pytest.approx(stop, abs=1e-15)
    with pytest.raises(ValueError):
        lane.word_stop(12.0e-9, float("nan"), 250e-12)


def test_words_that_miss_compared_bits_fail():
    sent = list(prbs7(lane.PREAMBLE + lane.COMPARED + lane.SENT_AFTER))
    assert lane.word_errors(sent, sent[30:]) == 0
    flipped = sent[30:]
    flipped[lane.PREAMBLE - 30] ^= 1
    flipped[lane.PREAMBLE + lane.COMPARED - 31] ^= 1
    assert lane.word_errors(sent, flipped) == 2
    with pytest.raises(SystemExit):
        lane.word_errors(sent, sent[100:200])


def square(time, period, delay, vdd=0.7):
    return vdd * (((time - delay) % period) < period / 2)


def closed_eye_run(seed=7, ui=UI, ring_period=250e-12, vdd=0.7, stuck=False):
    """Waves of a main run whose sampler inputs carry no trace of the data.

    The clocks run as in a lane, the demux outputs toggle at random and the inputs carry a
    tone that the PRBS never lines up with, so every eye is closed.
    """
    rng = np.random.default_rng(seed)
    bits = list(prbs7(lane.PREAMBLE + lane.COMPARED + lane.SENT_AFTER))
    tx_delay = 1.02e-9
    stop = tx_delay + (len(bits) + 8) * ui
    time = np.arange(0, stop, 1e-12)
    tone = 0.05 * np.sin(2 * np.pi * 1.37e9 * time)
    wave = {"time": time, "i(vdd)": np.full(time.size, -2e-3),
            "v(xslice.sp)": 0.35 + tone, "v(xslice.sn)": 0.35 - tone,
            "v(xslice.tp)": 0.35 + tone / 5, "v(xslice.tn)": 0.35 - tone / 5,
            "v(xslice.c2p)": 0.35 + tone / 2, "v(xslice.c2n)": 0.35 - tone / 2,
            "v(clk2g)": square(time, 2 * ring_period, 3e-12),
            "v(clk500)": square(time, 8 * ring_period, 40e-12)}
    for unit in range(31):
        wave[f"v(fine{unit})"] = np.full(time.size, vdd * (unit < 14))
    for index, name in enumerate(lane.DATA_CLOCKS):
        wave[f"v(xslice.{name})"] = square(time, ring_period, 5e-12 + index * ring_period / 4)
    cycle = 2 * ring_period
    groups = np.floor((time - 225e-12) / cycle).astype(int)
    for bit in range(8):
        levels = np.zeros(groups.max() + 2) if stuck else rng.integers(0, 2, groups.max() + 2)
        wave[f"v(dout{bit})"] = vdd * levels[np.clip(groups, 0, None)]
    training = {"peak_time": 0.4e-9, "decision_delay": 10e-12, "lock_point": 0.41e-9,
                "eye_height": 0.3, "eye_width_ui": 0.8, "ctle_code": 8, "ctle_pick": 9, "band": 3,
                "dac_code": 512, "fine": 16, "trim_codes": {"td0": 16}, "training_us": 50.0}
    second_ctle = {"peak_time": 0.3e-9, "linear_eye_height": 0.2, "linear_eye_width_ui": 0.7}
    words = [0 if stuck else int(bit) for bit in rng.integers(0, 2, len(bits) + 30)]
    return wave, words, bits, training, second_ctle, tx_delay, stop


@pytest.mark.parametrize("stuck", [False, True])
def test_a_closed_eye_gives_its_errors_and_a_zero_eye(stuck):
    wave, words, bits, training, second_ctle, tx_delay, stop = closed_eye_run(stuck=stuck)
    figures, lane_eye = lane.analyse(wave, words, bits, training, second_ctle, tx_delay, stop,
                                     0.7, UI, 4.001e9)
    assert lane_eye.height < 0
    assert figures["eye_height_mv"] == 0.0
    assert figures["eye_width_ui"] == 0.0
    assert figures["second_ctle_eye_height_mv"] == 0.0
    assert figures["eye_height_model_error_pct"] is None
    assert figures["linear_eye_height_model_error_pct"] is None
    assert 30 < figures["errors"] < 100
    assert 30 < figures["word_errors"] < 100
    assert figures["bits_compared"] == lane.COMPARED
    assert figures["fine_code_first"] == figures["fine_code_last"] == 14
    assert (figures["ctle_code"], figures["ctle_pick"]) == (8, 9)


def test_ring_frequency_error_against_the_table():
    # the clocks run at 4 GHz and the table says 4.001 GHz, so the model is 250 ppm fast
    wave, words, bits, training, second_ctle, tx_delay, stop = closed_eye_run()
    figures, _ = lane.analyse(wave, words, bits, training, second_ctle, tx_delay, stop, 0.7, UI,
                              4.001e9)
    assert figures["ring_frequency_hz"] == pytest.approx(4e9, rel=1e-6)
    assert figures["ring_frequency_model_error_ppm"] == pytest.approx(250.0, abs=1.0)
    slow, _ = lane.analyse(wave, words, bits, training, second_ctle, tx_delay, stop, 0.7, UI,
                           3.999e9)
    assert slow["ring_frequency_model_error_ppm"] == pytest.approx(-250.0, abs=1.0)


def test_table_frequency_takes_the_fine_code():
    class Found:
        ring_hz = np.full((8, 1024), 4e9)
        fine_ppm = np.linspace(-1600, 1500, 32)

    Found.ring_hz[3, 600] = 4.1e9
    training = {"band": 3, "dac_code": 600, "fine": 31}
    assert lane.table_frequency(Found, training) == pytest.approx(4.1e9 * (1 + 1500e-6))


def ramp_clock(time, period, delay, vdd=0.7, edge=6e-12):
    since = (time - delay) % period
    return vdd * (np.clip(since / edge, 0, 1) - np.clip((since - period / 2) / edge, 0, 1))


def settled_waves(stop=6e-9, period=249.5e-12, fine=17, moved_at=None, vdd=0.7, excess=0.0,
                  tau=0.8e-9):
    """Data clocks whose period starts excess (relative) long and settles with tau."""
    time = np.linspace(0, stop, round(stop / 1e-12) + 1)
    wave = {"time": time, "v(clk500)": square(time, 8 * period, 40e-12)}
    stretch = 1 + excess * np.exp(-time / tau)
    cycles = np.concatenate([[0.0], np.cumsum(np.diff(time) / period
                                              * 0.5 * (1 / stretch[1:] + 1 / stretch[:-1]))])
    for index, name in enumerate(lane.DATA_CLOCKS):
        wave[f"v(xslice.{name})"] = ramp_clock(cycles * period, period,
                                               5e-12 + index * period / 4)
    for unit in range(31):
        level = np.full(time.size, vdd * (unit < fine))
        if moved_at is not None and unit == fine:
            level[time > moved_at] = vdd
        wave[f"v(fine{unit})"] = level
    return wave


def fake_probe(monkeypatch, wave):
    monkeypatch.setattr(lane.spice, "run", lambda text, workdir, name: ("", {}))
    monkeypatch.setattr(lane.spice, "read_raw", lambda path: wave)


def test_settled_probe_gives_the_ring_and_its_fine_code(monkeypatch, tmp_path):
    fake_probe(monkeypatch, settled_waves())
    probe = lane.phase_probe("deck", tmp_path, 0.7, 6e-9, lane.SETTLED_WINDOW)
    assert probe["frequency"] == pytest.approx(1 / 249.5e-12, rel=2e-6)
    assert abs(probe["drift_ppm"]) < 5
    assert probe["fines"] == (17, 17)
    assert lane.settled_fine(probe) == 17
    assert probe["period"] == pytest.approx(249.5e-12, rel=2e-6)
    assert probe["ck0"] > 6e-9 - 249.5e-12
    assert probe["clk500"] > 6e-9 - 8 * 249.5e-12
    assert probe["deck"] == "deck"


def test_a_short_probe_reads_no_frequency(monkeypatch, tmp_path):
    fake_probe(monkeypatch, settled_waves(stop=3e-9, period=250.5e-12))
    probe = lane.phase_probe("deck", tmp_path, 0.7, 3e-9)
    assert probe["period"] == pytest.approx(250.5e-12, rel=2e-6)
    assert "frequency" not in probe


def test_a_fine_code_that_moves_in_the_window_fails(monkeypatch, tmp_path):
    fake_probe(monkeypatch, settled_waves(moved_at=5e-9))
    probe = lane.phase_probe("deck", tmp_path, 0.7, 6e-9, lane.SETTLED_WINDOW)
    assert probe["fines"] == (17, 18)
    with pytest.raises(lane.ring_char.TableError, match="fine code"):
        lane.settled_fine(probe)


def test_a_probe_that_stopped_short_fails(monkeypatch, tmp_path):
    wave = settled_waves()
    fake_probe(monkeypatch, {name: values[:4000] for name, values in wave.items()})
    with pytest.raises(SystemExit):
        lane.phase_probe("deck", tmp_path, 0.7, 6e-9, lane.SETTLED_WINDOW)


def test_a_stopped_ring_fails_in_the_probe(monkeypatch, tmp_path):
    wave = settled_waves()
    for name in lane.DATA_CLOCKS:
        wave[f"v(xslice.{name})"] = np.zeros(wave["time"].size)
    fake_probe(monkeypatch, wave)
    with pytest.raises(SystemExit):
        lane.phase_probe("deck", tmp_path, 0.7, 6e-9, lane.SETTLED_WINDOW)


def test_the_probe_is_shared_only_on_the_same_codes(monkeypatch):
    monkeypatch.setattr(lane, "logic", lambda training, release: f"* fine {training['fine']}\n")
    context = ("* corner\n", "* cells\n")
    training = {"band": 4, "dac_code": 678, "fine": 16, "ctle_code": 8,
                "trim_codes": {f"{kind}{index}": 16 for kind in ("td", "te") for index in range(4)}}
    settled = lane.probe_deck(context, training, 6e-9, settled=True)
    assert lane.probe_deck(context, dict(training), 6e-9, settled=True) == settled
    assert "v(fine30)" in settled and "v(fine30)" not in lane.probe_deck(context, training, 3e-9)
    for key, value in (("dac_code", 668), ("band", 3), ("fine", 17), ("ctle_code", 7)):
        assert lane.probe_deck(context, {**training, key: value}, 6e-9, settled=True) != settled


def test_a_scaled_table_keeps_its_shape_and_fine_steps():
    import dataclasses

    from characterise import slice_char

    @dataclasses.dataclass
    class Found:
        ring_hz: np.ndarray
        fine_ppm: np.ndarray

    table = np.linspace(3.6e9, 4.4e9, 8 * 1024).reshape(8, 1024)
    found = Found(table.copy(), np.linspace(-1600, 1500, 32))
    faster = slice_char.scaled_ring(found, 1.002)
    assert faster.ring_hz[4, 678] == pytest.approx(table[4, 678] * 1.002)
    assert np.array_equal(faster.fine_ppm, found.fine_ppm)
    assert np.array_equal(found.ring_hz, table)
    slower = slice_char.scaled_ring(found, 0.998)
    assert slower.ring_hz[0, 0] < found.ring_hz[0, 0] < faster.ring_hz[0, 0]
    for bad in (float("nan"), 0.0, -1.0):
        with pytest.raises(ValueError):
            slice_char.scaled_ring(found, bad)


def test_a_short_probe_takes_the_settled_period_across(monkeypatch, tmp_path):
    # both runs settle from 4000 ppm long with 0.8 ns, the short probe's ring 2000 ppm slower
    fake_probe(monkeypatch, settled_waves(stop=6e-9, period=249.5e-12, excess=4e-3))
    settled = lane.phase_probe("deck", tmp_path, 0.7, 6e-9, lane.SETTLED_WINDOW)
    fake_probe(monkeypatch, settled_waves(stop=3e-9, period=250e-12, excess=4e-3))
    probe = lane.phase_probe("deck", tmp_path, 0.7, 3e-9)
    assert probe["period"] / 250e-12 - 1 > 200e-6
    assert lane.settled_period(settled, probe) == pytest.approx(250e-12, rel=20e-6)
    assert lane.settled_period(settled, settled) == pytest.approx(settled["period"])


def test_a_garbled_or_far_probe_is_not_taken_across(monkeypatch, tmp_path):
    fake_probe(monkeypatch, settled_waves())
    settled = lane.phase_probe("deck", tmp_path, 0.7, 6e-9, lane.SETTLED_WINDOW)
    for period in (float("nan"), -250e-12, 275e-12):
        with pytest.raises(ValueError):
            lane.settled_period(settled, {**settled, "period": period})
