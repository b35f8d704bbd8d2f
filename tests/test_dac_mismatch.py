import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dac_mismatch", ROOT / "benches/dac_mismatch.py")
dac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac)


def geometric(count, ratio):
    return ratio ** np.arange(count)


def readings_for(coarse, fine):
    """Sweep readings in schedule order from outputs by coarse and by fine code."""
    return np.array([coarse[code] if index < dac.COARSE_CODES else fine[fine_code]
                     for index, (code, fine_code) in enumerate(dac.schedule())])


def test_schedule_moves_one_switch_at_a_time_and_covers_every_code():
    points = dac.schedule()
    coarse = [code for code, _ in points[:dac.COARSE_CODES]]
    assert sorted(coarse) == list(range(dac.COARSE_CODES))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(coarse, coarse[1:]))
    assert points[dac.COARSE_CODES - 1] == (dac.COARSE_MID, dac.FINE_MID)
    fines = [fine for _, fine in points[dac.COARSE_CODES - 1:]]
    assert set(fines) == set(range(dac.FINE_UNITS + 1))
    assert all(abs(a - b) == 1 for a, b in zip(fines, fines[1:]))


def test_deck_tables_hold_each_scheduled_code():
    text = dac.deck("* tt", "", "", "current_dac", 0.7)
    points = dac.schedule()
    for name, level in (("coarse9", lambda c, f: (c >> 9) & 1), ("coarse0", lambda c, f: c & 1),
                        ("fine15", lambda c, f: f > 15), ("fine16", lambda c, f: f > 16)):
        line = next(row for row in text.splitlines() if row.startswith(f"E{name} "))
        pairs = re.findall(r"\(([-0-9.e]+),([-0-9.e]+)\)", line)
        x, y = np.array(pairs, dtype=float).T
        held = np.interp((dac.HOLD + dac.MOVE) * np.arange(len(points)) + dac.HOLD / 2, x, y)
        assert np.array_equal(held, [0.7 * level(c, f) for c, f in points]), name
    assert "xdac coarse9 coarse8" in text and "+ fine30 fine29" in text


def test_steps_of_a_known_ramp():
    # 0.1 % a code in output is 0.08 % a code in frequency at a slope of 0.8
    steps = dac.steps_ppm(geometric(10, 1.001), 0.8)
    assert steps == pytest.approx(np.full(9, (1.001 ** 0.8 - 1) * 1e6), rel=1e-9)
    assert steps[0] == pytest.approx(799.9, abs=0.1)


def test_dnl_of_one_doubled_step():
    output = np.exp(np.r_[0, np.cumsum([1, 1, 1, 2, 1, 1, 1, 1, 1, 1])] * 1e-3)
    values = dac.dnl(output)
    assert values[3] == pytest.approx(2 / 1.1 - 1)
    assert np.delete(values, 3) == pytest.approx(np.full(9, 1 / 1.1 - 1))


def test_dnl_of_a_falling_output_fails():
    with pytest.raises(dac.DacError):
        dac.dnl(geometric(8, 0.99))


def test_slope_of_a_power_law():
    currents = (100e-6, 120e-6)
    frequencies = tuple(4e9 * (current / 100e-6) ** 0.7 for current in currents)
    assert dac.current_slope(frequencies, currents) == pytest.approx(0.7)
    with pytest.raises(dac.DacError):
        dac.current_slope(frequencies[::-1], currents)


def test_largest_keeps_its_sign_in_either_order():
    assert dac.largest([100.0, -300.0, 200.0]) == (1, -300.0)
    assert dac.largest([200.0, -300.0, 100.0]) == (1, -300.0)
    assert dac.largest([-100.0, 300.0]) == (1, 300.0)
    with pytest.raises(dac.DacError):
        dac.largest([1.0, np.nan])


def test_seed_figures_find_the_bumped_carry():
    coarse = np.log(geometric(dac.COARSE_CODES, 1.0003))
    coarse[512:] += 0.002
    coarse = np.exp(coarse)
    fine = geometric(dac.FINE_UNITS + 1, 1.0001)
    figures = dac.seed_figures(coarse, fine, 1.0)
    assert figures["coarse_step_code"] == 511
    assert figures["coarse_step_max_ppm"] == pytest.approx((1.0003 * np.exp(0.002) - 1) * 1e6)
    assert figures["fine_range_ppm"] == pytest.approx((1.0001 ** 31 - 1) * 1e6)
    assert figures["fine_lsb_ppm"] == pytest.approx(100.0, abs=1e-6)
    assert figures["fine_dnl_worst_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_corner_takes_the_worst_seed_in_either_order():
    first = {"coarse_step_max_ppm": 700.0, "coarse_step_code": 127, "coarse_dnl_worst_lsb": -2.5,
             "fine_lsb_ppm": 90.0, "fine_range_ppm": 2800.0, "fine_dnl_worst_lsb": -0.1}
    second = {"coarse_step_max_ppm": -400.0, "coarse_step_code": 511, "coarse_dnl_worst_lsb": 3.0,
              "fine_lsb_ppm": 110.0, "fine_range_ppm": 3400.0, "fine_dnl_worst_lsb": -0.3}
    for order in (("a", "b"), ("b", "a")):
        seeds = dict(zip(order, (first, second) if order[0] == "a" else (second, first)))
        figures = dac.corner_figures(seeds)
        assert figures["coarse_step_max_ppm"] == 700.0
        assert figures["coarse_step_max_code"] == 127
        assert figures["coarse_step_max_seed"] == "a"
        assert figures["coarse_dnl_worst_lsb"] == 3.0
        assert figures["fine_range_ppm"] == 2800.0
        assert figures["fine_dnl_worst_lsb"] == -0.3
        assert figures["fine_lsb_ppm"] == pytest.approx(100.0)
        assert figures["fine_margin_ppm"] == pytest.approx(2800.0 - 700.0 - 600.0)


def test_split_readings_returns_codes_in_order():
    coarse = geometric(dac.COARSE_CODES, 1.0003)
    fine = coarse[dac.COARSE_MID] * geometric(dac.FINE_UNITS + 1, 1.0001) / 1.0001 ** dac.FINE_MID
    got_coarse, got_fine = dac.split_readings(readings_for(coarse, fine))
    assert got_coarse == pytest.approx(coarse)
    assert got_fine == pytest.approx(fine)


def test_split_readings_of_an_unsettled_or_short_sweep_fail():
    coarse = geometric(dac.COARSE_CODES, 1.0003)
    fine = coarse[dac.COARSE_MID] * geometric(dac.FINE_UNITS + 1, 1.0001) / 1.0001 ** dac.FINE_MID
    values = readings_for(coarse, fine)
    # fine code 12 on the way down, read again on the way up
    values[dac.COARSE_CODES + 3] *= 1.00001
    with pytest.raises(dac.DacError):
        dac.split_readings(values)
    with pytest.raises(dac.DacError):
        dac.split_readings(readings_for(coarse, fine)[:-1])


def test_read_sweep_rejects_missing_short_and_negative_sweeps():
    count = 4
    period = dac.HOLD + dac.MOVE
    sweep = np.arange(0, period * (count - 1) + dac.HOLD + 1e-9, dac.SWEEP_STEP)
    good = {"v(v-sweep)": sweep, "v(xdac.out)": 0.08 + sweep * 1e-5}
    wanted = period * np.arange(count) + dac.HOLD / 2
    assert dac.read_sweep(good, count) == pytest.approx(0.08 + wanted * 1e-5)
    with pytest.raises(dac.DacError):
        dac.read_sweep({"v(v-sweep)": sweep}, count)
    with pytest.raises(dac.DacError):
        dac.read_sweep({"v(v-sweep)": sweep[:-3], "v(xdac.out)": good["v(xdac.out)"][:-3]}, count)
    with pytest.raises(dac.DacError):
        dac.read_sweep({"v(v-sweep)": sweep, "v(xdac.out)": -good["v(xdac.out)"]}, count)


def test_draws_are_reproduced_from_the_seed_names():
    first, again = dac.draws(30.0), dac.draws(30.0)
    assert list(first) == ["nominal", *dac.mismatch.SEEDS]
    assert first == again
    assert first["nominal"] == ("", "current_dac")
    assert first["ash"][1] == "current_dac_ash"
    assert first["ash"][0].count("delvtrand=") == 68
    assert first["ash"][0] != first["birch"][0].replace("current_dac_birch", "current_dac_ash")
