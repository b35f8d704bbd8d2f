import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sampler_duty  # noqa: E402


def test_the_slice_deck_starts_on_either_solver():
    sparse = sampler_duty.slice_deck("* tt\n", "", 3, 205, "sparse")
    klu = sampler_duty.slice_deck("* tt\n", "", 3, 205, "klu")
    assert ".ic v(xslice.xring.ph0)" in sparse and ".option klu" not in sparse
    assert ".option klu" in klu and ".ic " not in klu
    with pytest.raises(sampler_duty.DutyError):
        sampler_duty.slice_deck("* tt\n", "", 3, 205, "nokit")


def test_the_slice_ties_its_band_and_code():
    instance = sampler_duty.slice_instance(5, 499)
    words = instance.split()
    assert words[4] == "0" and words[5:8] == ["high", "0", "high"]
    assert words[8:18] == ["0", "high", "high", "high", "high", "high", "0", "0", "high", "high"]


def test_a_report_needs_evaluations_after_both_decisions(capsys):
    clocks = {f"ck{k}": {"duty": 0.62, "high": 155e-12, "period": 250e-12, "rise": 5e-12,
                         "fall": 6e-12} for k in range(8)}
    entry = {"deficit": 2e-3, "node": "xp"}
    sampler_duty.report_slice("tt", {"band": 3, "code": 205, "solver": "klu"}, clocks,
                              {"d0": {0: [entry], 1: [dict(entry, deficit=5e-3)]}})
    out = capsys.readouterr().out
    assert "tt_duty_max_pct = 62.00" in out and "tt_low_phase_min_ps = 95.0" in out
    assert "tt_precharge_prev0_mv = 2.000" in out and "tt_precharge_prev1_mv = 5.000" in out
    with pytest.raises(sampler_duty.DutyError):
        sampler_duty.report_slice("tt", {"band": 3, "code": 205, "solver": "klu"}, clocks,
                                  {"d0": {0: [entry], 1: []}})
