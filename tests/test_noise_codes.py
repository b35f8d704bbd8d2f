import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import noise_codes  # noqa: E402

FREQUENCIES = np.geomspace(1e6, 40e9, 200)


def single_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCIES / pole)


def test_pad_noise_divides_by_the_gain_at_nyquist():
    # a pole at 8 GHz takes the gain of 20 to 20 / sqrt(2) there
    pads, gain = noise_codes.pad_referred(10e-3, FREQUENCIES, single_pole(20, 8e9))
    assert gain == pytest.approx(20 / np.sqrt(2), rel=2e-3)
    assert pads == pytest.approx(10e-3 * np.sqrt(2) / 20, rel=2e-3)


def test_pad_noise_ignores_the_sign_of_the_gain():
    pads, _ = noise_codes.pad_referred(5e-3, FREQUENCIES, -single_pole(10, 1e12))
    assert pads == pytest.approx(0.5e-3, rel=1e-3)


@pytest.mark.parametrize("noise", [0.0, -1e-3, float("nan")])
def test_pad_noise_needs_a_positive_noise(noise):
    with pytest.raises(noise_codes.NoiseCodesError):
        noise_codes.pad_referred(noise, FREQUENCIES, single_pole(10, 8e9))


def test_garbled_or_short_responses_fail():
    response = single_pole(10, 8e9)
    response[5] = np.nan
    with pytest.raises(noise_codes.NoiseCodesError):
        noise_codes.pad_referred(1e-3, FREQUENCIES, response)
    with pytest.raises(noise_codes.NoiseCodesError):
        noise_codes.pad_referred(1e-3, FREQUENCIES[:1], response[:1])
    with pytest.raises(noise_codes.NoiseCodesError):
        noise_codes.pad_referred(1e-3, FREQUENCIES[:50], response)
    with pytest.raises(noise_codes.NoiseCodesError):
        noise_codes.pad_referred(1e-3, FREQUENCIES, np.zeros_like(response))


def test_nyquist_outside_the_sweep_fails():
    low = np.geomspace(1e6, 4e9, 100)
    with pytest.raises(noise_codes.NoiseCodesError):
        noise_codes.pad_referred(1e-3, low, 10 / (1 + 1j * low / 8e9))


def test_worst_code_in_either_order():
    quiet, loud = (10e-3, 20.0, 0.5e-3), (9e-3, 9.0, 1.0e-3)
    assert noise_codes.worst({0: quiet, 15: loud}) == 15
    assert noise_codes.worst({15: loud, 0: quiet}) == 15
    assert noise_codes.worst({0: loud, 15: quiet}) == 0


def test_worst_of_no_codes_fails():
    with pytest.raises(noise_codes.NoiseCodesError):
        noise_codes.worst({})


SUMMARY = """
onoise_total = 5.000000e-03
onoise_total_n.xctle1.ntailp = 3.000000e-03
onoise_total_n.xctle1.ntailp_id = 3.000000e-03
onoise_total_r.xctle1.rloadp = 2.000000e-03
onoise_total_r.xctle1.rloadp_thermal = 2.000000e-03
onoise_total_n.xterm.nseriesp_p = 3.464102e-03
onoise_total_n.xterm.nseriesp_p_id = 3.464102e-03
"""


def test_device_shares_count_each_device_once():
    shares = noise_codes.device_shares(SUMMARY)
    assert set(shares) == {"n.xctle1.ntailp", "r.xctle1.rloadp", "n.xterm.nseriesp_p"}
    assert shares["n.xctle1.ntailp"] == pytest.approx(0.36)
    assert shares["r.xctle1.rloadp"] == pytest.approx(0.16)
    assert noise_codes.instance_shares(shares) == pytest.approx({"xctle1": 0.52, "xterm": 0.48})


def test_device_shares_that_miss_the_total_fail():
    with pytest.raises(noise_codes.NoiseCodesError):
        noise_codes.device_shares(SUMMARY.replace("5.000000e-03", "2.500000e-03", 1))


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-3\n",
                                  SUMMARY.replace("onoise_total = 5.000000e-03\n", ""),
                                  SUMMARY.replace("3.000000e-03\n", "three\n", 1)])
def test_missing_or_garbled_summaries_fail(text):
    with pytest.raises(noise_codes.NoiseCodesError):
        noise_codes.device_shares(text)
