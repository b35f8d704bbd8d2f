"""Bandwidth shrink, stage gain and the chain sizing model."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from characterise import chain_char, sizing


def test_bandwidth_shrink_known_numbers():
    # 2^(1/4) - 1 = 0.189207, its root 0.434979
    assert sizing.bandwidth_shrink(11.2e9, 4) == pytest.approx(25.748e9, rel=1e-4)
    assert sizing.bandwidth_shrink(11.2e9, 2) == pytest.approx(17.402e9, rel=1e-4)
    assert sizing.bandwidth_shrink(11.2e9, 1) == pytest.approx(11.2e9, rel=1e-9)


def test_bandwidth_shrink_grows_with_stage_count():
    values = [sizing.bandwidth_shrink(1e9, count) for count in range(1, 7)]
    assert values == sorted(values)


@pytest.mark.parametrize("stages", [0, -1, 2.5])
def test_bandwidth_shrink_rejects_bad_stage_count(stages):
    with pytest.raises(ValueError):
        sizing.bandwidth_shrink(11.2e9, stages)


def test_bandwidth_shrink_rejects_bad_bandwidth():
    with pytest.raises(ValueError):
        sizing.bandwidth_shrink(0.0, 4)


def test_stage_gain_hand_case():
    # fa = 0.4 x 250 GHz = 100 GHz, fs = 20 GHz, beta = 0.25, next stage twice as wide:
    # GBW = 100 x 1.25 / 2.25 = 55.556 GHz, gain = 55.556 / 20 = 2.7778
    fa = sizing.replica_gbw(0.4, 250e9)
    assert fa == pytest.approx(100e9)
    assert sizing.stage_gbw(fa, 0.25, 2.0) == pytest.approx(55.556e9, rel=1e-4)
    assert sizing.stage_gain(fa, 20e9, 0.25, 2.0) == pytest.approx(2.7778, rel=1e-4)


def test_stage_gain_replica_loaded_equals_fa_over_fs():
    assert sizing.stage_gain(100e9, 25e9, 0.3, 1.0) == pytest.approx(4.0)


def test_stage_gain_falls_with_a_wider_next_stage_in_both_orders():
    narrow = sizing.stage_gain(100e9, 20e9, 0.25, 0.5)
    wide = sizing.stage_gain(100e9, 20e9, 0.25, 2.0)
    assert narrow > wide
    assert narrow / wide == pytest.approx(2.25 / 0.75)


@pytest.mark.parametrize("beta, ratio, fs", [(-0.1, 1.0, 20e9), (0.2, -1.0, 20e9), (0.2, 1.0, 0.0)])
def test_stage_gain_rejects_bad_inputs(beta, ratio, fs):
    with pytest.raises(ValueError):
        sizing.stage_gain(100e9, fs, beta, ratio)


def test_sampler_swing_need():
    gain = sizing.sampler_gain(2.0, 120e-12, 15e-12, 5e-12)
    assert gain == pytest.approx(2.0 * math.exp(21.0))
    need = sizing.swing_need(0.7, gint=2.0, tsa=120e-12, tint=15e-12, tau=5e-12)
    assert need == pytest.approx(0.7 / (2.0 * math.exp(21.0)))


def process(ft=270e9):
    return sizing.Process(corner="tt", vdd=0.7, temp_c=27.0, alpha=0.44, beta=0.16, ft=ft,
                          stage_gain=2.6, cin_fin=70e-18, current_fin=4.6e-6,
                          sampler_bus=8e-15)


def test_four_stage_chain():
    chain = sizing.size_chain(process(), 4)
    assert chain.feasible
    kinds = [stage.kind for stage in chain.stages]
    assert kinds == ["ctle", "ctle", "gain", "gain"]
    # coincident CTLE poles at f_S: K = 25.748 / 2.60 and 25.748 / 13.99
    assert chain.stages[0].degeneration == pytest.approx(9.903, rel=1e-3)
    assert chain.stages[1].degeneration == pytest.approx(1.8405, rel=1e-3)
    # widths grow toward the sampler bus
    fins = [stage.fins for stage in chain.stages]
    assert fins == sorted(fins)
    # the last stage's coupling leaves only its own offset at the samplers
    assert [stage.offset_out for stage in chain.stages[:3]] == [0.0, 0.0, 0.0]
    last = chain.stages[3]
    assert last.offset_out == pytest.approx(
        math.sqrt(2) * 30e-3 / math.sqrt(last.fins) * 2.6, rel=1e-6)


def test_slow_devices_cannot_reach_six_stage_bandwidth():
    assert not sizing.size_chain(process(ft=20e9), 6).feasible


def test_cell_fins_missing_device_fails():
    with pytest.raises(ValueError):
        sizing.cell_fins("gain_stage", "Nnothere")


def sampler_figures(tint, tau, gint):
    need = sizing.swing_need(0.7, gint, tint, tau)
    return {"cm": 0.5, "tint": tint, "tau_reg": tau, "gint": gint, "vdd": 0.7, "swing_need": need}


def chain_figures():
    return {"output_cm": 0.5, "supply_current": 5e-3, "noise": 10e-3, "offset": 8e-3,
            "codes": {15: (5.0, 15.0)}}


def test_report_carries_the_measured_sampler_and_its_command():
    chains = [sizing.size_chain(process(), count) for count in range(1, 7)]
    samplers = {"tt": sampler_figures(11e-12, 3.2e-12, 1.5),
                "ss": sampler_figures(14e-12, 4.0e-12, 1.2),
                "ff": sampler_figures(9e-12, 2.8e-12, 1.7)}
    text = sizing.report({"tt": process(), "ss": process(), "ff": process()}, chains,
                         {"tt": chain_figures()}, sizing.cell_table(), samplers)
    assert sizing.COMMAND in text.splitlines()[0]
    # 0.7 / (1.2 exp(106 / 4)), the slowest regeneration, is the largest need
    assert "at ss, is 1.81e-12 V" in text
    assert "11.00" in text and "3.20" in text and "1.500" in text
    with pytest.raises(KeyError):
        sizing.report({"tt": process(), "ss": process(), "ff": process()}, chains,
                      {"tt": chain_figures()}, sizing.cell_table(), {"ss": samplers["ss"]})


# third CTLE stage

def test_bandwidth_of_one_pole_is_the_pole():
    frequencies = np.geomspace(1e6, 100e9, 2001)
    response = 1 / (1 + 1j * frequencies / 5e9)
    assert sizing.bandwidth_3db(frequencies, response) == pytest.approx(5e9, rel=0.01)


def test_bandwidth_is_taken_above_the_peak():
    frequencies = np.geomspace(1e6, 100e9, 2001)
    response = (1 + 1j * frequencies / 1e9) / (1 + 1j * frequencies / 10e9) ** 2
    found = sizing.bandwidth_3db(frequencies, response)
    magnitude = np.abs((1 + 1j * found / 1e9) / (1 + 1j * found / 10e9) ** 2)
    assert found > 10e9
    assert magnitude == pytest.approx(np.abs(response).max() / np.sqrt(2), rel=0.01)


@pytest.mark.parametrize("response", [np.ones(50), np.ones(49)])
def test_bandwidth_refuses_a_flat_or_garbled_response(response):
    with pytest.raises(ValueError):
        sizing.bandwidth_3db(np.geomspace(1e6, 1e9, 50), response)


CELL = """.param zero_2=14g
.param zero_3=4g
.param runit_3=3.2k
"""


def test_third_stage_cells_replace_only_the_third_stage():
    text = sizing.third_stage_cells(CELL, zero=2.5e9, runit=5000)
    assert ".param zero_3=2.5e+09" in text and ".param runit_3=5000" in text
    assert ".param zero_2=14g" in text


@pytest.mark.parametrize("cells, zero", [(CELL.replace("zero_3", "zero_4"), 2e9), (CELL, 0.0),
                                         (CELL, -1e9), (CELL + ".param zero_3=5g\n", 2e9)])
def test_third_stage_cells_refuse_a_missing_line_or_bad_value(cells, zero):
    with pytest.raises(ValueError):
        sizing.third_stage_cells(cells, zero=zero)


def test_timing_margin_known_answers():
    # 0.6 UI at threshold, less 0.04 of dither and 0.06 of spacing
    assert sizing.timing_margin_ui(-0.3, 0.3) == pytest.approx(0.5)
    assert sizing.timing_margin_ui(0.1, 0.3) == pytest.approx(0.1)
    assert sizing.timing_margin_ui(0.0, 0.0) == pytest.approx(-0.1)


def rows_of(margins, timing=None):
    timing = timing or {code: 0.0 for code in margins}
    return {code: {"vertical_margin": value, "timing_margin_ui": timing[code]}
            for code, value in margins.items()}


def test_best_code_takes_the_largest_margin_in_either_order():
    assert sizing.best_code(rows_of({20: 0.01, 21: 0.03})) == 21
    assert sizing.best_code(rows_of({20: 0.03, 21: 0.01})) == 20
    assert sizing.best_code(rows_of({20: 0.02, 21: 0.02}, {20: 0.1, 21: 0.2})) == 21
    with pytest.raises(ValueError):
        sizing.best_code({})


def test_search_codes_refines_around_the_best_coarse_code():
    visited = []

    def evaluate(code):
        visited.append(code)
        return {"vertical_margin": -abs(code - 24) * 1e-3, "timing_margin_ui": 0.0}

    rows = sizing.search_codes(evaluate)
    assert sizing.best_code(rows) == 24
    assert set(visited) == {16, 19, 22, 25, 28, 31, 23, 24, 26, 27}


def sweep_result(margins):
    return {"sweep": {zero: rows_of({16: value}) for zero, value in margins.items()}}


def test_choose_zero_takes_the_best_worst_corner_in_either_order():
    first = {"tt": sweep_result({2e9: 0.010, 4e9: 0.020}), "ff": sweep_result({2e9: 0.005, 4e9: -0.001})}
    assert sizing.choose_zero(first) == 2e9
    second = {"tt": sweep_result({2e9: -0.001, 4e9: 0.020}), "ff": sweep_result({2e9: 0.010, 4e9: 0.005})}
    assert sizing.choose_zero(second) == 4e9


def test_choose_zero_counts_corners_that_meet_both_margins_first():
    results = {"tt": {"sweep": {1e9: rows_of({16: 0.010}, {16: 0.1}), 2e9: rows_of({16: 0.020}, {16: -0.01})}},
               "ff": {"sweep": {1e9: rows_of({16: -0.010}), 2e9: rows_of({16: -0.009})}}}
    assert sizing.choose_zero(results) == 1e9


def test_afforded_noise_known_answer():
    class Found:
        resolution_v = 1e-3

    row = {"linear_eye_height": 0.2, "noise_v": 10e-3, "noise_pad_v": 1e-3}
    # (100 - 8 - 1) mV / 7.034 at the samplers, a tenth of it at the pads
    assert sizing.afforded_pad_noise(row, Found()) == pytest.approx(91e-3 / 7.034 / 10, rel=1e-3)
    row["linear_eye_height"] = 0.01
    assert sizing.afforded_pad_noise(row, Found()) == 0.0


def test_todays_netlist_drops_the_third_stage_and_selector():
    cells = chain_char.local_context("tt")[1]
    text = sizing.todays_netlist(cells, 15)
    assert "ctle stage=3" not in text and "gain_select" not in text and "reach" not in text
    assert "xgain1 c2p c2n g1p g1n igain vdd 0 gain_stage" in text
    assert "xctle2 c1p c1n c2p c2n" in text


def test_todays_netlist_refuses_a_chain_without_a_third_stage(monkeypatch):
    original = chain_char.chain_netlist
    monkeypatch.setattr(chain_char, "chain_netlist",
                        lambda cells, code, **options: "\n".join(
                            line for line in original(cells, code).splitlines()
                            if not line.startswith("xctle3")))
    with pytest.raises(ValueError):
        sizing.todays_netlist(chain_char.local_context("tt")[1], 15)


def long_row(margin, peaking, noise_pad):
    frequencies = np.geomspace(1e6, 40e9, 200)
    return {"vertical_margin": margin, "timing_margin_ui": 0.05, "linear_eye_height": 0.2,
            "vertical_threshold": 0.2 - margin, "noise_v": 10 * noise_pad, "noise_pad_v": noise_pad,
            "gain_50mhz_db": 5.0, "gain_8ghz_db": 5.0 + peaking, "frequencies": frequencies,
            "response": 1 / (1 + 1j * frequencies / 10e9), "supply_current": 6e-3}


def test_reach_report_names_the_chosen_zero_and_every_code():
    class Found:
        resolution_v = 1e-3

    results, compared = {}, {}
    for corner, shift in (("tt", 0.0), ("ff", -0.02)):
        rows = {code: long_row(shift + 0.001 * (code - 16), 15 + 0.5 * (code - 16), 1.1e-3)
                for code in sizing.LONG_CODES}
        results[corner] = {"found": Found(), "sweep": {1e9: rows, 2e9: {16: long_row(shift - 0.05, 15, 1e-3)}}}
        four = long_row(-0.03, 14, 1.05e-3)
        summary = dict(sizing.chain_summary(four), short_code=8, short=long_row(0.9, 8, 0.8e-3),
                       long_code=15, long=four)
        compared[corner] = {"today": {"supply_current": 5.4e-3, "gain_50mhz_db": 5.7, "gain_8ghz_db": 20.0},
                            "long_rows": rows, "long_best": 31, "four": summary,
                            "switched": dict(summary, long_code=31, long=rows[31]),
                            "five": dict(summary, short=long_row(0.85, 8, 0.8e-3))}
    zero = sizing.choose_zero(results)
    assert zero == 1e9
    text = "\n".join(sizing.reach_report(results, zero, compared))
    assert "zero at 1 GHz" in text and "(ff)" in text
    assert "rises with every code" in text and "peaks at least as much as" in text
    assert "32 of the 32 long-reach points exceed the 1 mV budget" in text
    assert "At tt no code stays within it" in text
    assert "adds 0.0 to 0.0 dB of gain" in text
    assert "by vertical margin is 0 at 0 of the 2 corners, against 0 for the four-stage chain" in text
    # 6.0 mA against 5.4 mA before
    assert "0.60" in text


def test_cell_table_counts_the_first_ctles_copies():
    rows = {(row[0], row[1]): row[2] for row in sizing.cell_table()}
    pair = sizing.cell_fins("ctle", "Ninp")
    assert rows["ctle, stage 1", "Ninp, Ninn"] == f"{4 * pair} (4 x {pair})"
    assert rows["ctle, stages 2 and 3", "Ninp, Ninn"] == str(pair)
