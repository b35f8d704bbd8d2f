import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import jitter
from tb import jitter as jitter_run
from tb.harness import load_function
from tb.training import Start
from model.slice_model import SliceModel
from tests.test_slice_model import UI, codes, cursor_pulse, parameters

# 20 MHz jitter read over words of 2 ns, 25 words a period
SJ_HZ = 20e6
WORDS = 250
PEAK = 200e-12


def held_loop(uipp, lock_offset_ui):
    """Tracking error of the slice model at fixed codes, so the loop makes no phase update.

    The ring runs at exactly a quarter of the bit rate, so the sampling phase stays
    lock_offset_ui after the pulse's peak.
    """
    model = SliceModel(parameters(pulses={8: cursor_pulse({0: 0.2}, peak=PEAK)}),
                       tx_offset_ui=PEAK / UI + lock_offset_ui)
    model.set_jitter(uipp, SJ_HZ)
    return [model.step(codes()).tracking_error_ui for _ in range(WORDS)]


@pytest.mark.parametrize("uipp", [0.1, 0.3, 0.6])
def test_held_loop_reads_the_injected_jitter(uipp):
    low, high = jitter.extremes(held_loop(uipp, lock_offset_ui=0.0))
    # 25 points a period read the sine's peaks within 1 - cos(pi / 25), under 1%
    assert high - low == pytest.approx(uipp, rel=0.01)
    assert high == pytest.approx(uipp / 2, rel=0.01)
    assert low == pytest.approx(-uipp / 2, rel=0.01)


@pytest.mark.parametrize("offset", [0.08, -0.08])
def test_held_loop_keeps_its_lock_offset(offset):
    low, high = jitter.extremes(held_loop(0.2, lock_offset_ui=offset))
    assert 0.5 * (low + high) == pytest.approx(offset, abs=0.005)
    assert high - low == pytest.approx(0.2, rel=0.01)


def test_extremes_unwrap_across_the_fold():
    # a window that wanders past +0.5 UI comes back wrapped to -0.5
    errors = np.r_[np.linspace(0.3, 0.7, 9), np.linspace(0.7, 0.3, 9)]
    wrapped = errors - np.round(errors)
    assert jitter.extremes(wrapped) == pytest.approx((0.3, 0.7))


@pytest.mark.parametrize("errors", [[0.1], [], [0.1, float("nan")], [[0.1, 0.2]]])
def test_extremes_refuse_a_garbled_window(errors):
    with pytest.raises(ValueError):
        jitter.extremes(errors)


def held_tolerance(offset, amplitudes=(0.1, 0.2, 0.3, 0.4, 0.5)):
    """Tolerance of a held loop locked offset from the centre of an eye 0.5 UI wide."""
    lows = [offset - amplitude / 2 for amplitude in amplitudes]
    highs = [offset + amplitude / 2 for amplitude in amplitudes]
    return jitter.tolerance(amplitudes, lows, highs, (offset, offset), -0.25, 0.25, 0.06)


def test_tolerance_of_a_centred_lock_is_the_width_less_the_spacing():
    assert held_tolerance(0.0) == pytest.approx((0.44, False))


@pytest.mark.parametrize("offset", [0.05, -0.05, 0.02])
def test_a_lock_offset_costs_twice_itself(offset):
    tolerance, bound = held_tolerance(offset)
    assert tolerance == pytest.approx(0.44 - 2 * abs(offset))
    assert not bound


def test_tolerance_from_the_held_model_loses_twice_the_offset():
    amplitudes = (0.1, 0.2, 0.3, 0.4, 0.5)

    def measured(lock_offset_ui):
        windows = [jitter.extremes(held_loop(amplitude, lock_offset_ui)) for amplitude in amplitudes]
        dither = jitter.extremes(held_loop(0.0, lock_offset_ui))
        return jitter.tolerance(amplitudes, [w[0] for w in windows], [w[1] for w in windows],
                                dither, -0.25, 0.25, 0.06)[0]

    centred = measured(0.0)
    assert centred == pytest.approx(0.44, abs=0.005)
    assert measured(0.06) == pytest.approx(centred - 0.12, abs=0.005)
    assert measured(-0.06) == pytest.approx(centred - 0.12, abs=0.005)


def test_tolerance_uses_each_edge_and_both_orders():
    # an eye whose right edge is near: only the high extreme binds
    lows, highs = [-0.05, -0.1], [0.05, 0.1]
    # margins 0.03 and -0.02 UI, so the edge lies 60% of the way to 0.2 UIpp
    assert jitter.tolerance([0.1, 0.2], lows, highs, (0.0, 0.0), -0.4, 0.09, 0.02) \
        == pytest.approx((0.16, False))
    assert jitter.tolerance([0.2, 0.1], lows[::-1], highs[::-1], (0.0, 0.0), -0.4, 0.09, 0.02) \
        == pytest.approx((0.16, False))
    assert jitter.tolerance([0.1, 0.2], lows, highs, (0.0, 0.0), -0.09, 0.4, 0.02) \
        == pytest.approx((0.16, False))
    assert jitter.tolerance([0.1, 0.2], lows, highs, (0.0, 0.0), -0.5, 0.5, 0.06) == (0.2, True)
    assert jitter.tolerance([0.1, 0.2], lows, highs, (-0.3, 0.3), -0.25, 0.25, 0.06) == (0.0, False)


def test_margin_is_the_width_less_the_tracking_error_and_spacing():
    # eye from -0.3 to +0.2 UI, tracking error from -0.1 to +0.1 UI, 0.06 UI of spacing
    assert jitter.margin_ui(-0.1, 0.1, -0.3, 0.2, 0.06) == pytest.approx(2 * (0.1 - 0.03))
    assert jitter.margin_ui(-0.1, 0.1, -0.2, 0.3, 0.06) == pytest.approx(2 * (0.1 - 0.03))
    assert jitter.margin_ui(-0.2, 0.2, -0.15, 0.15, 0.0) == pytest.approx(-0.1)


@pytest.mark.parametrize("values", [(0.1, -0.1, -0.3, 0.3), (-0.1, 0.1, 0.3, -0.3),
                                    (-0.1, float("nan"), -0.3, 0.3)])
def test_margin_refuses_garbled_extremes_or_edges(values):
    with pytest.raises(ValueError):
        jitter.margin_ui(*values, 0.06)


def test_tolerance_refuses_garbled_inputs():
    with pytest.raises(ValueError):
        jitter.tolerance([0.1, 0.2], [-0.05], [0.05, 0.1], (0.0, 0.0), -0.25, 0.25, 0.06)
    with pytest.raises(ValueError):
        jitter.tolerance([0.1, 0.2], [-0.05, float("nan")], [0.05, 0.1], (0.0, 0.0), -0.25, 0.25, 0.06)
    with pytest.raises(ValueError):
        jitter.tolerance([0.1, 0.2], [0.05, 0.1], [-0.05, -0.1], (0.0, 0.0), -0.25, 0.25, 0.06)
    with pytest.raises(ValueError):
        jitter.tolerance([], [], [], (0.0, 0.0), -0.25, 0.25, 0.06)


# the closed-loop run in the logic bench

def test_model_maths_stays_out_of_the_logic_bench():
    root = Path(__file__).resolve().parent.parent
    probe = ("import sys; import model.jitter; "
             "print(sorted(name for name in sys.modules if name == 'tb' or name.startswith('tb.')))")
    found = subprocess.run([sys.executable, "-c", probe], cwd=root, capture_output=True, text=True,
                           check=True)
    assert found.stdout.strip() == "[]"


def test_job_names_the_coroutine_it_runs():
    jobs = jitter_run.extremes_jobs(parameters=None, start=Start(), amplitudes=(0.1, 0.2),
                                    frequency_hz=SJ_HZ, periods=10, limit_us=150.0)
    assert len(jobs) == 1
    assert load_function(jobs[0]["function"]) is jitter_run.extremes_job
    assert jobs[0]["arguments"]["amplitudes"] == [0.1, 0.2]


def test_job_refuses_a_short_window():
    with pytest.raises(ValueError, match="ten"):
        jitter_run.extremes_jobs(parameters=None, start=Start(), amplitudes=(0.1,),
                                 frequency_hz=SJ_HZ, periods=9, limit_us=150.0)


def test_extremes_record_gives_peak_to_peak():
    record = jitter_run.JitterExtremes(training=None, dither=(-0.01, 0.02), amplitudes_uipp=[0.2, 0.4],
                                       lows=[-0.12, -0.25], highs=[0.09, 0.16], errors=[0, 0],
                                       frequency_hz=SJ_HZ, periods=10)
    assert record.dither_uipp == pytest.approx(0.03)
    assert record.tracking_error_uipp == pytest.approx([0.21, 0.41])
