"""Drift bench: header edits, the ring's drift against temperature and supply, and the path."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from characterise import spice
from tb.drift import path_scale

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("drift_bench", ROOT / "benches" / "drift.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()

HEADER = "* tt\n.include cards.pm\n.option seed=1\n.temp 27\n.param vdd=0.7\n.param wire_scale=1.0\n"


def test_header_moves_temperature_and_supply_only():
    moved = bench.at_condition(HEADER, 100, 0.665)
    assert ".temp 100\n" in moved and ".param vdd=0.665\n" in moved
    assert ".temp 27" not in moved and ".param vdd=0.7\n" not in moved
    assert ".param wire_scale=1.0" in moved
    assert bench.corner_condition(moved) == (100.0, 0.665)
    assert bench.corner_condition(HEADER) == (27.0, 0.7)


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""),
                                    HEADER.replace(".param vdd=0.7\n", ""),
                                    HEADER + ".temp 50\n"])
def test_header_without_one_line_each_fails(header):
    with pytest.raises(spice.SpiceError):
        bench.at_condition(header, 0, 0.7)


def ring(per_c=1000e-6, per_mv=400e-6, nominal=0.7):
    """Frequencies of a ring that speeds up per_c a degree and per_mv a mV, from 4 GHz at 0 C."""
    def frequency(temp, vdd):
        return 4e9 * math.exp(per_c * temp + per_mv * (vdd - nominal) * 1e3)
    points = {(temp, nominal): frequency(temp, nominal) for temp in bench.TEMPERATURES}
    points.update({(end, vdd): frequency(end, vdd) for end in bench.ENDS for vdd in bench.SUPPLIES})
    return bench.RingDrift(points, nominal), frequency


def test_drift_interpolates_temperature_and_supply():
    drift, frequency = ring()
    for temp, vdd in ((10, 0.7), (37.5, 0.68), (90, 0.735), (0, 0.665), (100, 0.72)):
        assert drift.frequency(temp, vdd) == pytest.approx(frequency(temp, vdd), rel=1e-9)


def test_drift_outside_measured_supplies_fails():
    drift, _ = ring()
    with pytest.raises(ValueError):
        drift.frequency(50, 0.75)


def test_drift_missing_supply_run_fails():
    _, frequency = ring()
    points = {(temp, 0.7): frequency(temp, 0.7) for temp in bench.TEMPERATURES}
    with pytest.raises(ValueError):
        bench.RingDrift(points, 0.7)


@pytest.mark.parametrize("per_c, start, adding", [(1000e-6, 0.0, 0.735), (1000e-6, 100.0, 0.665),
                                                  (-1000e-6, 0.0, 0.665), (-1000e-6, 100.0, 0.735)])
def test_path_ramps_at_the_supply_that_adds(per_c, start, adding):
    drift, frequency = ring(per_c=per_c)
    reference = frequency(27, 0.7)
    points = bench.drift_path(drift, reference, start)
    times = [point[0] for point in points]
    assert times[0] == 0 and times[-1] == pytest.approx(6 * bench.SUPPLY_SWING_US + bench.TEMPERATURE_RAMP_US)
    assert points[0][1] == pytest.approx(frequency(start, 0.7) / reference)
    end = 100.0 - start
    assert points[-1][1] == pytest.approx(frequency(end, 0.7) / reference)
    ramp_end = 3 * bench.SUPPLY_SWING_US + bench.TEMPERATURE_RAMP_US
    at_ramp_end = points[times.index(ramp_end)][1]
    assert at_ramp_end == pytest.approx(frequency(end, adding) / reference)
    scales = [point[1] for point in points]
    # the far end at the adding supply is the path's extreme
    assert at_ramp_end == (max(scales) if frequency(end, 0.7) > frequency(start, 0.7) else min(scales))


def test_path_scale_is_logarithmic_between_points():
    points = [(0.0, 1.0), (10.0, 1.0), (20.0, 1.21)]
    assert path_scale(points, 5.0) == pytest.approx(1.0)
    assert path_scale(points, 15.0) == pytest.approx(1.1)
    assert path_scale(points, 30.0) == pytest.approx(1.21)
    assert path_scale(points, -1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("points", [[(0.0, 1.0)], [(0.0, 1.0), (0.0, 1.1)], [(5.0, 1.0), (1.0, 1.1)],
                                    [(0.0, 1.0), (1.0, 0.0)]])
def test_garbled_path_fails(points):
    with pytest.raises(ValueError):
        path_scale(points, 0.5)


def test_held_codes_pick_the_nearest_band_and_code():
    codes = np.arange(1024)
    table = np.array([4e9 * 1.06 ** (3 - band) * (1 + 190e-6 * (codes - 512)) for band in range(8)])
    table[2] *= 1.025
    band, code = bench.held_codes(table)
    assert band == 3
    assert code == 512
    band, code = bench.held_codes(table * 1.01)
    assert band == 3 and abs(code - (512 - 52)) <= 1
