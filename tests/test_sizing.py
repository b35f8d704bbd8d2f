"""Bandwidth shrink, stage gain and the chain sizing model."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from characterise import sizing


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
