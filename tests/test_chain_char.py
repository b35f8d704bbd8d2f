"""The chain's AC response and operating point, pad to sampler inputs, at tt."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import chain_char, spice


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
    assert 2e-3 < figures["supply_current"] < 6e-3


@pytest.mark.parametrize("code", [-1, 16, 3.5])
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
