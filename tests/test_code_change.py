"""The code-change bench's residue arithmetic and its draws, without simulation."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from characterise import mismatch, offset_sim, spice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("code_change", ROOT / "benches/code_change.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TAU = 132e-9
STEP = 10e-3
SETTLED = -1.2e-3


def cascade(stop=2e-6, step=STEP, tau=TAU, settled=SETTLED):
    """Two equal high-pass couplings after a step at t = 0, the old level first."""
    time = np.concatenate([[0.0], np.linspace(1e-12, stop, 20001)])
    x = time / tau
    wave = settled + step * np.exp(-x) * (1 - x)
    wave[0] = settled
    return time, wave


def leaves_band(step=STEP, band=0.5e-3, tau=TAU):
    """Last time |step e^-x (1 - x)| equals band, past the undershoot's peak at x = 2."""
    low, high = 2.0, 40.0
    for _ in range(100):
        middle = (low + high) / 2
        outside = step * np.exp(-middle) * (middle - 1) > band
        low, high = (middle, high) if outside else (low, middle)
    return low * tau


# known answers

def test_residue_of_two_couplings():
    time, wave = cascade()
    x = 800e-9 / TAU
    expected = STEP * np.exp(-x) * (1 - x)
    assert expected == pytest.approx(-0.11806e-3, rel=1e-3)
    assert bench.residue(time, wave, SETTLED) == pytest.approx(expected, rel=1e-3)


def test_residue_sign_follows_the_step():
    time, wave = cascade(step=-STEP)
    assert bench.residue(time, wave, SETTLED) > 0


def test_step_at_zero_plus():
    time, wave = cascade()
    assert bench.step(time, wave) == pytest.approx(STEP, rel=3e-3)
    time, wave = cascade(step=-STEP)
    assert bench.step(time, wave) == pytest.approx(-STEP, rel=3e-3)


def test_settle_time_past_the_undershoot():
    time, wave = cascade()
    assert bench.settle_time(time, wave, SETTLED) == pytest.approx(leaves_band(), rel=1e-3)
    assert 540e-9 < leaves_band() < 550e-9


def test_a_small_step_never_leaves_the_band():
    time, wave = cascade(step=0.3e-3)
    assert bench.settle_time(time, wave, SETTLED) == 0.0


def test_figures_over_draws():
    draws = [bench.Draw(tag, *cascade(step=size)[:2], SETTLED)
             for tag, size in (("a", 10e-3), ("b", -20e-3))]
    figures = bench.figures_of(draws)
    x = 800e-9 / TAU
    tail = np.exp(-x) * (x - 1)
    assert figures["residue_worst_mv"] == pytest.approx(20 * tail, rel=1e-3)
    assert figures["residue_rms_mv"] == pytest.approx(np.sqrt(250) * tail, rel=1e-3)
    assert figures["step_worst_mv"] == pytest.approx(20, rel=3e-3)
    assert figures["settle_0p5mv_ns"] == pytest.approx(1e9 * leaves_band(20e-3), rel=1e-3)
    assert figures["offset_code8_rms_mv"] == pytest.approx(1.2)


# garbled input

def test_a_wave_that_ends_early_fails():
    time, wave = cascade(stop=700e-9)
    with pytest.raises(bench.CodeChangeError):
        bench.residue(time, wave, SETTLED)


def test_a_wave_still_outside_the_band_fails():
    time, wave = cascade()
    with pytest.raises(bench.CodeChangeError):
        bench.settle_time(time, wave + 1e-3, SETTLED)


@pytest.mark.parametrize("garble", ["nan", "reversed", "short", "late_start"])
def test_garbled_waves_fail(garble):
    time, wave = cascade()
    if garble == "nan":
        wave[500] = np.nan
    elif garble == "reversed":
        time[100], time[101] = time[101], time[100]
    elif garble == "short":
        wave = wave[:-1]
    else:
        time = time + 1e-9
    with pytest.raises(bench.CodeChangeError):
        bench.residue(time, wave, SETTLED)


def test_a_transient_off_its_operating_point_fails():
    time, wave = cascade()
    with pytest.raises(bench.CodeChangeError):
        bench.figures_of([bench.Draw("a", time, wave, SETTLED + 0.1e-3)])


# draws

def test_draws_are_the_offset_benchs(monkeypatch):
    spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches/offset.py")
    offset = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(offset)
    seen = []
    monkeypatch.setattr(offset.offset_sim, "chain_offsets",
                        lambda header, cells, draws, workdir: seen.extend(draws)
                        or [(0.0, 0.5)] * len(draws))
    offset.chains(("", ""), 30.0, None)
    ours = bench.chain_draws(30.0)
    assert len(ours) >= 24
    assert [tag for tag, _, _ in ours] == [tag for tag, _, _ in seen[:-1]]
    for (_, mine, _), (_, theirs, _) in zip(ours, seen):
        assert mine.bit_generator.state == theirs.bit_generator.state


def test_every_chain_device_gets_the_offset_benchs_shift():
    cells = spice.cells(bench.CELLS)
    ours = mismatch.draw(cells + "\n" + bench.chain_subckt(cells), "code_chain", "t", 30.0,
                         np.random.default_rng([1101, 0]))[2]
    theirs = mismatch.draw(cells + "\n" + offset_sim.chain_subckt(cells), "offset_chain", "t",
                           30.0, np.random.default_rng([1101, 0]))[2]
    strip = lambda record: [(path.split(".", 1)[1], fins, shift) for path, fins, shift in record]
    assert len(ours) > 50
    assert strip(ours) == strip(theirs)


def test_the_bench_chain_has_code_pins_and_no_stand_in():
    text = bench.chain_subckt(spice.cells(bench.CELLS))
    assert text.startswith(".subckt code_chain sp sn ctle3 ctle2 ctle1 ctle0\n")
    assert "Vcode" not in text and "Csampler" not in text
