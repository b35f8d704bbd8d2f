import numpy as np
import pytest

from model import fit

F = np.geomspace(1e6, 40e9, 461)
S = 2j * np.pi * F
W = 2 * np.pi


def two_pole(delay=123.4e-12):
    return 2.0 / ((1 + S / (W * 1.5e9)) * (1 + S / (W * 6e9))) * np.exp(-S * delay)


def test_two_poles_and_delay():
    result = fit.fit(F, two_pole())
    poles = np.sort(result.poles.real) / W
    assert result.order == 2
    assert poles == pytest.approx([-6e9, -1.5e9], rel=0.01)
    assert np.all(np.abs(result.poles.imag) < 1e-3 * np.abs(result.poles))
    assert result.delay == pytest.approx(123.4e-12, abs=0.5e-12)
    assert result.dc_gain() == pytest.approx(2.0, rel=1e-3)
    assert result.rms_error < 1e-6


def test_pole_zero_and_delay():
    zero = W * 0.8e9
    H = 1.5 * (1 + S / zero) / ((1 + S / (W * 1.5e9)) * (1 + S / (W * 6e9))) * np.exp(-S * 77e-12)
    result = fit.fit(F, H)
    assert np.sort(result.poles.real) / W == pytest.approx([-6e9, -1.5e9], rel=0.01)
    zeros = result.zeros()
    assert zeros.size == 1
    assert zeros[0].real / W == pytest.approx(-0.8e9, rel=0.01)
    assert result.delay == pytest.approx(77e-12, abs=0.5e-12)


def test_resonant_pair():
    natural = W * 10e9
    H = natural ** 2 / (S ** 2 + S * natural / 0.9 + natural ** 2) * np.exp(-S * 300e-12)
    result = fit.fit(F, H)
    assert result.order == 2
    assert np.abs(result.poles) / W == pytest.approx([10e9, 10e9], rel=0.01)
    assert result.delay == pytest.approx(300e-12, abs=0.5e-12)


def test_evaluate_keeps_delay_sign():
    result = fit.fit(F, two_pole(200e-12))
    assert np.max(np.abs(result.evaluate(F) - two_pole(200e-12))) < 1e-5
    assert np.max(np.abs(result.evaluate(F) - two_pole(-200e-12))) > 0.1


def test_low_order_reports_its_error():
    four = two_pole() / ((1 + S / (W * 3e9)) * (1 + S / (W * 12e9)))
    result = fit.fit(F, four, order=2)
    assert result.rms_error > 1e-3
    assert fit.fit(F, four).rms_error < 1e-3


def test_grid_too_coarse_for_delay():
    coarse = np.geomspace(1e6, 40e9, 185)
    H = 1 / (1 + 2j * np.pi * coarse / (W * 5e9)) * np.exp(-2j * np.pi * coarse * 500e-12)
    with pytest.raises(ValueError, match="too coarse"):
        fit.fit(coarse, H)


@pytest.mark.parametrize("garble", ["nan", "order", "shape", "zero", "negative"])
def test_garbled_input_raises(garble):
    f, H = F.copy(), two_pole()
    if garble == "nan":
        H[10] = np.nan
    elif garble == "order":
        f = f[::-1]
    elif garble == "shape":
        H = H[:-1]
    elif garble == "zero":
        H = np.zeros_like(H)
    elif garble == "negative":
        f = f - 2e6
    with pytest.raises(ValueError):
        fit.fit(f, H)
