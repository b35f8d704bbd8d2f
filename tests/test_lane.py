import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import measure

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
