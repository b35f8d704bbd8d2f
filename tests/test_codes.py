import shutil
from pathlib import Path

import numpy as np
import pytest

from model import codes, fit
from characterise import channel_char, spice

CASES = Path(__file__).resolve().parent / "cases"
W = 2 * np.pi
F = np.geomspace(1e6, 40e9, 921)
S = 2j * np.pi * F
CHAIN_F = np.geomspace(1e6, 40e9, 185)
CHAIN_S = 2j * np.pi * CHAIN_F


def zero_of(code):
    """Synthetic CTLE zero, 20 GHz at code 0 down to 1 GHz at code 15."""
    return 20e9 * 10 ** (-code * np.log10(20) / 15)


def ctle(code):
    """Fixed high-frequency gain, so a lower zero gives more peaking and less DC gain."""
    z = zero_of(code)
    H = 3 * (CHAIN_S + W * z) / (CHAIN_S + W * 20e9) / (1 + CHAIN_S / (W * 20e9))
    return CHAIN_F, H * np.exp(-CHAIN_S * 10e-12)


def chains(picked=range(16)):
    return {code: ctle(code) for code in picked}


def test_lossy_channel_picks_the_matching_zero():
    pole = 2e9
    channel = (F, np.exp(-S * 500e-12) / ((1 + S / (W * pole)) * (1 + S / (W * 10e9))))
    assert 20 * np.log10(abs(channel[1][np.argmin(abs(F - 8e9))])) == pytest.approx(-14.4, abs=0.2)
    code, table = codes.choose_ctle_code(channel, chains(range(0, 16, 3)))
    assert code in (9, 12)
    assert 0.5 * pole < zero_of(code) < 2 * pole
    assert table[code]["eye_height"] > table[0]["eye_height"] + 0.1
    assert table[code]["eye_height"] > table[15]["eye_height"]
    assert table[code]["peak_time"] == pytest.approx(580e-12, abs=30e-12)


def test_flat_channel_picks_the_lowest_code():
    channel = (F, np.exp(-S * 200e-12) / (1 + S / (W * 30e9)))
    code, table = codes.choose_ctle_code(channel, chains((0, 5, 10, 15)))
    assert code == 0
    heights = [table[c]["eye_height"] for c in (0, 5, 10, 15)]
    assert heights == sorted(heights, reverse=True)


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_pick_takes_the_larger_eye_in_either_order(order):
    for larger in order:
        table = {c: {"eye_height": 0.05, "eye_width_ui": 0.8} for c in order}
        table[larger]["eye_height"] = 0.08
        assert codes.pick(table) == larger


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_pick_takes_the_lower_code_on_a_tie(order):
    table = {c: {"eye_height": 0.05, "eye_width_ui": 0.8} for c in order}
    assert codes.pick(table) == 3
    table[7]["eye_height"] = 0.05 + 0.05e-3
    assert codes.pick(table) == 3


def test_lock_point_adds_the_centre_phase():
    assert codes.lock_point(600e-12, 0.1) == pytest.approx(606.25e-12)
    assert codes.lock_point(600e-12, -0.1) == pytest.approx(593.75e-12)
    with pytest.raises(ValueError):
        codes.lock_point(600e-12, 0.7)
    with pytest.raises(ValueError):
        codes.lock_point(np.nan, 0.0)


def test_trim_code_cancels_the_offset():
    assert codes.trim_code(10e-3, 5e-3) == (14, False)
    assert codes.trim_code(-10e-3, 5e-3) == (18, False)
    assert codes.trim_code(0.0, 5e-3) == (16, False)
    assert codes.trim_code(200e-3, 5e-3) == (0, True)
    with pytest.raises(ValueError, match="reversed"):
        codes.trim_code(10e-3, -5e-3)


def test_combine_on_different_grids():
    channel = (F, np.exp(-S * 500e-12) / (1 + S / (W * 2e9)))
    f, H = codes.combine(channel, ctle(6))
    z = zero_of(6)
    exact = (channel[1] * 3 * (S + W * z) / (S + W * 20e9) / (1 + S / (W * 20e9))
             * np.exp(-S * 10e-12))
    assert f == pytest.approx(F)
    assert np.max(np.abs(H - exact)) < 1e-3 * np.max(np.abs(exact))


def tanh_transfer(gain=10.0, swing=0.4):
    vin = np.linspace(-0.3, 0.3, 241)
    return vin, swing * np.tanh(gain * vin / swing)


def test_limiter_passes_small_signals_and_clips_large_ones():
    limiter = codes.Limiter(*tanh_transfer())
    assert limiter.gain == pytest.approx(10.0, rel=1e-3)
    assert limiter.swing == pytest.approx((-0.4, 0.4), rel=1e-3)
    assert limiter(np.array([0.01, -0.01])) == pytest.approx([0.01, -0.01], rel=0.01)
    assert limiter(np.array([5.0, -5.0])) == pytest.approx([0.4, -0.4], rel=1e-3)
    assert limiter(np.array([0.4]))[0] == pytest.approx(0.4 * np.tanh(1.0), rel=1e-3)


@pytest.mark.parametrize("garble", ["inverted", "unsorted", "nan", "short"])
def test_limiter_refuses_a_garbled_transfer(garble):
    vin, vout = tanh_transfer()
    if garble == "inverted":
        vout = -vout
    elif garble == "unsorted":
        vin = vin[::-1]
    elif garble == "nan":
        vout[3] = np.nan
    elif garble == "short":
        vin, vout = vin[:4], vout[:4]
    with pytest.raises(ValueError):
        codes.Limiter(vin, vout)


def test_limiter_caps_the_pattern_eye():
    channel = (F, np.exp(-S * 500e-12) / ((1 + S / (W * 2e9)) * (1 + S / (W * 10e9))))
    linear = codes.evaluate(channel, ctle(12))
    limited = codes.evaluate(channel, ctle(12), limiter=codes.Limiter(*tanh_transfer(swing=0.05)))
    assert limited["linear_eye_height"] == pytest.approx(linear["eye_height"])
    assert 0.05 < limited["eye_height"] < 0.1
    assert limited["eye_width_ui"] == pytest.approx(linear["eye_width_ui"], abs=0.02)


CTLE_ONLY = ("* header", ".subckt ctle inp inn outp outn code3 code2 code1 code0 ibias vdd vss\n.ends\n")


def test_channel_ac_needs_the_channel_file(monkeypatch, tmp_path):
    monkeypatch.setattr(channel_char, "CHANNEL_FILE", tmp_path / "nochannel.sp")
    with pytest.raises(FileNotFoundError):
        channel_char.channel_ac(CTLE_ONLY, tmp_path)


@pytest.mark.parametrize("raw", [None, "model_garbled_raw.txt"])
def test_channel_ac_refuses_a_missing_or_garbled_result(monkeypatch, tmp_path, raw):
    def fake_run(deck, workdir, timeout=3600, name="deck"):
        if raw:
            shutil.copy(CASES / raw, Path(workdir) / "channel.raw")
        return "", {}

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SpiceError):
        channel_char.channel_ac(CTLE_ONLY, tmp_path)


def test_channel_ac_rejects_an_uneven_grid():
    with pytest.raises(ValueError):
        channel_char.sweep_of(np.linspace(1e6, 40e9, 100))
    assert channel_char.sweep_of(np.geomspace(1e6, 1e9, 31)) == (1e6, 1e9, 10)


def test_channel14_at_typical(tmp_path):
    context = (spice.header("tt"), spice.cells(["rx_term", "ctle", "bias"]))
    f, H = channel_char.channel_ac(context, tmp_path)
    assert f[0] == pytest.approx(1e6) and f[-1] == pytest.approx(40e9)

    # into a matched load the pads see half the open-circuit voltage, so S21 = 2 H
    loss = -20 * np.log10(2 * abs(H[np.argmin(abs(f - 8e9))]))
    assert loss == pytest.approx(14.0, abs=1.5)
    assert 0.8 < 2 * abs(H[np.argmin(abs(f - 50e6))]) < 1.05
    assert np.real(H[np.argmin(abs(f - 50e6))]) > 0


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_pick_takes_the_wider_eye_at_equal_height(order):
    for wider in order:
        table = {c: {"eye_height": 0.4, "eye_width_ui": 0.6} for c in order}
        table[wider]["eye_width_ui"] = 0.85
        assert codes.pick(table) == wider


def test_closed_eye_counts_as_zero():
    table = {2: {"eye_height": -0.3, "eye_width_ui": 0.0},
             5: {"eye_height": 0.01, "eye_width_ui": 0.1}}
    assert codes.merit(table[2]) == 0.0
    assert codes.pick(table) == 5


# search with as few codes as the eye allows

def row(merit):
    return {"eye_height": merit, "eye_width_ui": 1.0}


def counting(merits):
    visited = []

    def evaluate_code(code):
        visited.append(code)
        return row(merits[code])

    return evaluate_code, visited


def test_search_stops_where_the_eye_falls_and_refines_the_peak():
    merits = {code: 0.6 - 0.01 * (code - 3) ** 2 for code in range(16)}
    evaluate_code, visited = counting(merits)
    code, table = codes.search(evaluate_code, codes=(0, 4, 8, 12, 15))
    assert code == 3
    # 8 has fallen to 0.35 against 0.59 at 4, so 12 and 15 are never simulated
    assert 8 in visited and 12 not in visited and 15 not in visited
    assert sorted(visited) == [0, 2, 3, 4, 5, 6, 8]
    assert set(table) == set(visited)


@pytest.mark.parametrize("peak", [2, 13])
def test_search_finds_a_peak_at_either_end(peak):
    merits = {code: 0.6 - 0.01 * (code - peak) ** 2 for code in range(16)}
    evaluate_code, visited = counting(merits)
    assert codes.search(evaluate_code)[0] == peak
    assert len(visited) == len(set(visited))


def test_search_walks_on_across_a_closed_eye():
    merits = {code: max(0.0, 0.05 * (code - 6)) for code in range(16)}
    evaluate_code, _ = counting(merits)
    assert codes.search(evaluate_code)[0] == 15


# every code and the merit ratio

def test_complete_fills_every_code_and_keeps_the_rows_searched():
    merits = {code: 0.6 - 0.01 * (code - 3) ** 2 for code in range(16)}
    evaluate_code, visited = counting(merits)
    pick, table = codes.search(evaluate_code)
    searched = len(visited)
    full = codes.complete(table, evaluate_code)
    assert list(full) == list(range(16))
    assert all(full[code] is table[code] for code in table)
    # each code is evaluated once in all
    assert sorted(visited) == list(range(16)) and len(visited) > searched
    # the pick stays that of the search
    assert pick == 3 and codes.pick(full) == 3
    for outside in (-1, 32, 2.5):
        with pytest.raises(ValueError):
            codes.complete(table, evaluate_code, codes=(0, outside))


@pytest.mark.parametrize("order", [(4, 9), (9, 4)])
def test_merit_ratio_against_the_best_code_in_either_order(order):
    better, worse = order
    table = {better: {"eye_height": 0.4, "eye_width_ui": 0.8},
             worse: {"eye_height": 0.4, "eye_width_ui": 0.6},
             12: {"eye_height": -0.1, "eye_width_ui": 0.0}}
    assert codes.merits(table)[better] == pytest.approx(0.32)
    assert codes.merit_ratio(table, worse) == (pytest.approx(0.75), better)
    assert codes.merit_ratio(table, better) == (pytest.approx(1.0), better)
    assert codes.merit_ratio(table, 12) == (0.0, better)


def test_merit_ratio_takes_the_lower_of_two_equal_codes():
    table = {code: {"eye_height": 0.4, "eye_width_ui": 0.5} for code in (3, 7)}
    assert codes.merit_ratio(table, 7) == (1.0, 3)


def test_merit_ratio_refuses_a_missing_code_or_closed_eyes():
    table = {3: {"eye_height": 0.4, "eye_width_ui": 0.5}}
    with pytest.raises(ValueError, match="no row"):
        codes.merit_ratio(table, 4)
    with pytest.raises(ValueError, match="closed"):
        codes.merit_ratio({3: {"eye_height": -0.2, "eye_width_ui": 0.0}}, 3)
    with pytest.raises(ValueError):
        codes.merits({})
    with pytest.raises(ValueError):
        codes.merit_ratio({3: {"eye_height": float("nan"), "eye_width_ui": 0.5}}, 3)


# cascaded fits

def test_product_of_fits_is_the_cascade():
    channel = (F, np.exp(-S * 500e-12) / ((1 + S / (W * 2e9)) * (1 + S / (W * 10e9))))
    chain = ctle(9)
    channel_fit, chain_fit = fit.fit(*channel), fit.fit(*chain)
    product = fit.product(channel_fit, chain_fit)
    f, H = codes.combine(channel, chain)
    assert product.delay == pytest.approx(channel_fit.delay + chain_fit.delay)
    assert np.max(np.abs(product.evaluate(f) - H)) < 2e-3 * np.max(np.abs(H))
    assert product.dc_gain() == pytest.approx(channel_fit.dc_gain() * chain_fit.dc_gain(), rel=1e-6)


def test_product_refuses_a_shared_pole_and_a_non_fit():
    single = fit.Fit(np.array([-1e9 + 0j]), np.array([1e9 + 0j]), 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError, match="share"):
        fit.product(single, single)
    with pytest.raises(TypeError):
        fit.product(single, (F, F))


def test_evaluate_with_fits_matches_a_fresh_fit():
    channel = (F, np.exp(-S * 500e-12) / ((1 + S / (W * 2e9)) * (1 + S / (W * 10e9))))
    fresh = codes.evaluate(channel, ctle(9))
    cascaded = codes.evaluate(channel, ctle(9), channel_fit=fit.fit(*channel),
                              chain_fit=fit.fit(*ctle(9)))
    assert cascaded["linear_eye_height"] == pytest.approx(fresh["linear_eye_height"], rel=1e-3)
    assert cascaded["peak_time"] == pytest.approx(fresh["peak_time"], abs=0.2e-12)
    with pytest.raises(ValueError, match="fits only"):
        codes.evaluate(channel, ctle(9), channel_fit=fit.fit(*channel), chain_fit=fit.fit(*ctle(2)))


def test_chain_responses_simulate_each_code_once():
    calls = []
    responses = codes.ChainResponses(lambda code: (calls.append(code), ctle(code))[1])
    first = responses[5]
    assert responses[5] is first and 5 in responses and 6 not in responses
    assert responses.fit(5) is responses.fit(5)
    assert calls == [5]
    garbled = codes.ChainResponses(lambda code: (CHAIN_F, CHAIN_F[:-1]))
    with pytest.raises(ValueError):
        garbled[3]
