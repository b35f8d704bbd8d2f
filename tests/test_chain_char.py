"""The chain's AC response and operating point, pad to sampler inputs, at tt."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from characterise import chain_char, spice


@pytest.fixture(scope="module")
def context():
    return chain_char.local_context("tt")


@pytest.fixture(scope="module")
def responses(context, tmp_path_factory):
    workdir = tmp_path_factory.mktemp("chain")
    return {code: chain_char.chain_ac(context, workdir / f"code{code}", code) for code in (0, 15)}


def test_dc_gain_is_positive(responses):
    frequencies, response = responses[15]
    at = np.argmin(abs(frequencies - 50e6))
    assert response[at].real > 0
    assert abs(np.angle(response[at], deg=True)) < 30


def test_code15_gain_at_50mhz_within_3db(responses):
    frequencies, response = responses[15]
    assert chain_char.gain_db(frequencies, response, 50e6) == pytest.approx(5.6, abs=3.0)


def test_code15_peaks_more_than_code0(responses):
    peaking = {}
    for code, (frequencies, response) in responses.items():
        peaking[code] = (chain_char.gain_db(frequencies, response, 8e9)
                         - chain_char.gain_db(frequencies, response, 50e6))
    assert peaking[15] > peaking[0] + 2.0


def test_operating_point(context, tmp_path):
    figures = chain_char.chain_operating_point(context, tmp_path)
    assert 0.45 < figures["output_cm"] < 0.55
    assert 4e-3 < figures["supply_current"] < 10e-3


@pytest.mark.parametrize("code", [-1, 32, 3.5])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        chain_char.code_sources(code)


def test_missing_context_fails(tmp_path):
    with pytest.raises(ValueError):
        chain_char.chain_ac(None, tmp_path, 15)


def test_bad_grid_fails(context, tmp_path):
    with pytest.raises(ValueError):
        chain_char.chain_ac(context, tmp_path, 15, freqs=[-1.0, 1e9])


def test_gain_outside_sweep_fails():
    frequencies = np.array([1e6, 1e9])
    with pytest.raises(ValueError):
        chain_char.gain_db(frequencies, np.ones(2), 8e9)


def test_garbled_cells_fail(tmp_path):
    header = spice.header("tt")
    with pytest.raises(spice.SpiceError):
        chain_char.chain_ac((header, ".subckt ctle a b\n.ends ctle\n"), tmp_path, 15)


def test_cal_high_opens_the_termination(context):
    _, cells = context
    assert "Vcal cal 0 {vdd}" in chain_char.chain_netlist(cells, 8, cal=True)
    assert "Vcal cal 0 0" in chain_char.chain_netlist(cells, 8)
    with pytest.raises(ValueError):
        chain_char.front_end(".subckt ctle a b\n.ends\n", cal=True)


def test_stand_in_bus_replaces_the_samplers(context):
    _, cells = context
    with_samplers = chain_char.chain_netlist(cells, 8)
    stand_in = chain_char.chain_netlist(cells, 8, samplers=False)
    assert with_samplers.count(" strongarm") == 8
    assert " strongarm" not in stand_in and "Csamplerp sp 0" in stand_in


def fake_run(figures):
    return lambda deck, workdir, timeout=3600, name="deck": ("", figures)


@pytest.mark.parametrize("figures", [{}, {"cal_output_diff": 0.0}, {"cal_output_diff": 0.0, "cal_output_cm": -1.0}])
def test_cal_operating_point_refuses_missing_or_garbled_figures(monkeypatch, context, tmp_path, figures):
    monkeypatch.setattr(spice, "run", fake_run(figures))
    with pytest.raises(spice.SpiceError):
        chain_char.cal_operating_point(context, tmp_path, 8)


def test_cal_operating_point_returns_difference_then_common_mode(monkeypatch, context, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run({"cal_output_diff": -2e-3, "cal_output_cm": 0.49}))
    assert chain_char.cal_operating_point(context, tmp_path, 8) == (-2e-3, 0.49)


@pytest.mark.parametrize("figures", [{}, {"chain_noise_v": 0.0}, {"chain_noise_v": 3.0}])
def test_noise_refuses_a_missing_or_implausible_total(monkeypatch, context, tmp_path, figures):
    monkeypatch.setattr(spice, "run", fake_run(figures))
    with pytest.raises(spice.SpiceError):
        chain_char.chain_noise(context, tmp_path, 8)


def test_chain_ac_refuses_a_missing_raw_file(monkeypatch, context, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run({}))
    with pytest.raises(spice.SpiceError):
        chain_char.chain_ac(context, tmp_path, 8)


def test_cal_leak_is_small_and_the_common_mode_sits_mid_rail(context, tmp_path):
    grid = chain_char.log_grid(per_decade=10)
    normal = chain_char.chain_ac(context, tmp_path / "normal", 8, grid)
    leaking = chain_char.chain_ac(context, tmp_path / "cal", 8, grid, cal=True)
    at = np.argmin(abs(grid - 8e9))
    assert abs(leaking[1][at]) < 0.01 * abs(normal[1][at])
    diff, cm = chain_char.cal_operating_point(context, tmp_path / "op", 8)
    assert abs(diff) < 5e-3 and 0.45 < cm < 0.55


def test_step_levels_alternate_about_zero():
    points, windows, stop = chain_char.step_levels([0.01, 0.1], hold=0.5e-9, edge=15e-12, rest=1e-9)
    assert stop == pytest.approx(3e-9)
    assert [level for _, _, level in windows] == [0.01, -0.01, 0.1, -0.1]
    assert points[0] == (0.0, 0.0) and points[1] == (1e-9, 0.0)
    assert points[2] == pytest.approx((1.015e-9, 0.01))
    for low, high, level in windows:
        held = [v for t, v in points if low <= t <= high]
        assert held and all(v == level for v in held)


def test_chain_limit_refuses_a_missing_result(monkeypatch, tmp_path):
    monkeypatch.setattr(chain_char, "chain_netlist", lambda cells, code, **options: "")
    monkeypatch.setattr(spice, "run", lambda deck, workdir, timeout=3600, name="deck": ("", {}))
    with pytest.raises(spice.SpiceError):
        chain_char.chain_limit(("* header", "* cells"), tmp_path)


# joint boost code

@pytest.mark.parametrize("boost, expected", [(0, (0, 0, 0)), (9, (9, 0, 0)), (15, (15, 0, 0)),
                                             (16, (15, 1, 0)), (21, (15, 1, 5)), (31, (15, 1, 15))])
def test_split_boost_known_answers(boost, expected):
    assert chain_char.split_boost(boost) == expected


def test_third_always_selects_the_third_stage_at_its_code_0():
    assert chain_char.split_boost(9, third_always=True) == (9, 1, 0)
    assert chain_char.split_boost(21, third_always=True) == (15, 1, 5)


def test_low_codes_keep_their_ctle_meaning():
    lines = chain_char.code_sources(5).splitlines()
    assert lines[:4] == ["Vcode0 ctle0 0 {vdd}", "Vcode1 ctle1 0 0", "Vcode2 ctle2 0 {vdd}",
                         "Vcode3 ctle3 0 0"]
    assert "Vreach reach 0 0" in lines
    assert all(line.endswith(" 0") for line in lines if line.startswith("Vtcode"))


def test_long_reach_code_sets_reach_and_the_third_code():
    lines = chain_char.code_sources(22).splitlines()
    assert "Vreach reach 0 {vdd}" in lines
    assert [line.split()[-1] for line in lines if line.startswith("Vcode")] == ["{vdd}"] * 4
    # 22 - 16 = 6, bits 1 and 2
    assert [line.split()[-1] for line in lines if line.startswith("Vtcode")] == ["0", "{vdd}", "{vdd}", "0"]


@pytest.fixture(scope="module")
def long_reach(context, tmp_path_factory):
    workdir = tmp_path_factory.mktemp("long")
    return {code: chain_char.boost_figures(context, workdir / f"code{code}", code)
            for code in (15, 16, 31)}


def peaking(figures):
    return figures["gain_8ghz_db"] - figures["gain_50mhz_db"]


def test_long_reach_boost_rises_from_code_15(long_reach):
    assert peaking(long_reach[16]) >= peaking(long_reach[15])
    assert peaking(long_reach[31]) > peaking(long_reach[16]) + 2.0


def test_boost_figures_refer_the_noise_through_the_gain_at_8ghz(long_reach):
    for figures in long_reach.values():
        gain = 10 ** (figures["gain_8ghz_db"] / 20)
        assert figures["noise_pad_v"] == pytest.approx(figures["noise_v"] / gain, rel=0.01)
        assert 0.45 < figures["output_cm"] < 0.55


@pytest.mark.parametrize("boost", [-1, 32, 15.5])
def test_boost_figures_refuse_a_code_out_of_range(context, tmp_path, boost):
    with pytest.raises(ValueError):
        chain_char.boost_figures(context, tmp_path, boost)
