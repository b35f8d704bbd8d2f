import numpy as np
import pytest

from model import slice_model
from model.prbs import prbs7
from model.slice_model import UI, Codes, SliceModel, SliceParameters

STEP = 0.5e-12
RING = 4e9
PATTERN = prbs7(127, seed=0x7F)


def square_pulse(height=0.2, span=2e-9):
    """One bit with 1 ps edges, so bit k holds from k UI + 1 ps to (k + 1) UI + 1 ps."""
    t = np.arange(0, span, STEP)
    p = height * (np.clip((t - 0.5e-12) / 1e-12, 0, 1) - np.clip((t - UI - 0.5e-12) / 1e-12, 0, 1))
    return t, p


def cursor_pulse(cursors, peak=200e-12, span=2e-9):
    t = np.arange(0, span, STEP)
    p = np.zeros_like(t)
    for offset, value in cursors.items():
        p += value * np.clip(1 - np.abs((t - peak - offset * UI) / UI), 0, None)
    return t, p


def parameters(**changes):
    values = dict(
        ring_hz=np.full((8, 1024), RING),
        fine_ppm=100.0 * (np.arange(32) - 16),
        pulses={8: square_pulse()},
        limiter=None,
        aperture_t=np.array([0.0]),
        aperture_w=np.array([1.0]),
        offset_v=np.zeros(8),
        ctle_offset_v={},
        trim_lsb_v=np.full(8, 5e-3),
        noise_v=0.0,
        cal_leak=0.01,
        rj_s=0.0,
    )
    values.update(changes)
    return SliceParameters(**values)


def codes(cal=0, ctle=8, band=3, coarse=512, fine=16, trim=(16,) * 8):
    return Codes(cal, ctle, band, coarse, fine, trim)


def sent(first, count):
    return PATTERN[np.arange(first, first + count) % 127]


def test_data_follow_the_pattern_bit_zero_earliest():
    model = SliceModel(parameters(), tx_offset_ui=0.5)
    for index in range(5):
        word = model.step(codes())
        assert list(word.data_bits) == list(sent(32 * index, 32))
        assert word.data == sum(int(bit) << i for i, bit in enumerate(word.data_bits))


def test_edge_lies_half_a_ui_after_its_data_bit():
    # bit k holds from k UI + 1 ps, so the edge decision moves to the next bit
    # once the data decision sits later than half a UI into its bit
    early = SliceModel(parameters(), tx_offset_ui=0.45).step(codes())
    late = SliceModel(parameters(), tx_offset_ui=0.55).step(codes())
    assert list(early.edge_bits) == list(sent(0, 32))
    assert list(late.edge_bits) == list(sent(1, 32))
    assert list(early.data_bits) == list(late.data_bits) == list(sent(0, 32))


def test_aperture_moves_the_decision():
    shifted = parameters(aperture_t=np.array([0.3 * UI]), aperture_w=np.array([1.0]))
    assert list(SliceModel(shifted, tx_offset_ui=0.75).step(codes()).data_bits) == list(sent(1, 32))
    assert list(SliceModel(shifted, tx_offset_ui=0.65).step(codes()).data_bits) == list(sent(0, 32))

    # two equal weights a UI apart average two bits, so only equal bits clear a threshold
    split = parameters(aperture_t=np.array([0.0, UI]), aperture_w=np.array([0.5, 0.5]),
                       offset_v=np.full(8, 0.1))
    bits = SliceModel(split, tx_offset_ui=0.5).step(codes()).data_bits
    assert list(bits) == list(sent(0, 32) & sent(1, 32))


def test_pulses_superpose_with_the_sign_of_each_bit():
    # a one adds the pulse and a zero subtracts it, so v = a[k] + 0.5 a[k-1]
    p = parameters(pulses={8: cursor_pulse({0: 1.0, 1: 0.5})}, offset_v=np.full(8, 0.75))
    model = SliceModel(p, tx_offset_ui=200e-12 / UI + 3)
    word = model.step(codes())
    expected = sent(3, 32) & sent(2, 32)
    assert list(word.data_bits) == list(expected)
    assert word.phase_error_ui == pytest.approx(0.0, abs=0.01)
    assert SliceModel(p, tx_offset_ui=200e-12 / UI + 3.2).step(codes()).phase_error_ui == pytest.approx(0.2, abs=0.01)


def test_trim_raises_the_threshold():
    # offset 7 mV and 5 mV steps: the threshold falls below zero at code 14 and lower
    p = parameters(offset_v=np.full(8, 7e-3), cal_leak=0.0)
    ones = []
    for trim in (13, 14, 15, 16, 17):
        word = SliceModel(p).step(codes(cal=1, trim=(trim,) * 8))
        ones.append(int(word.data_bits.all() and word.edge_bits.all()))
        assert word.data_bits.all() == word.data_bits.any()
    assert ones == [1, 1, 0, 0, 0]


def test_each_sampler_has_its_own_offset_and_trim():
    offsets = np.array([-10, -5, 0, 5, 10, 15, -15, 3]) * 1e-3 + 1e-3
    p = parameters(offset_v=offsets, cal_leak=0.0)
    trim = (18, 17, 16, 15, 14, 13, 19, 16)
    word = SliceModel(p).step(codes(cal=1, trim=trim))
    # every threshold sits at +1 mV except the last, at +4 mV, so all read zero
    assert not word.data_bits.any() and not word.edge_bits.any()
    assert word.thresholds == pytest.approx([1e-3] * 7 + [4e-3])
    lowered = (19, 18, 17, 16, 15, 14, 20, 17)
    word = SliceModel(p).step(codes(cal=1, trim=lowered))
    assert word.thresholds == pytest.approx([6e-3] * 7 + [9e-3])
    word = SliceModel(p).step(codes(cal=1, trim=tuple(code - 2 for code in trim)))
    assert word.data_bits.all() and word.edge_bits.all()


def test_ctle_code_adds_its_chain_offset():
    p = parameters(pulses={8: square_pulse(), 10: square_pulse()}, ctle_offset_v={10: 12e-3})
    model = SliceModel(p)
    assert model.thresholds(10, (16,) * 8) - model.thresholds(8, (16,) * 8) == pytest.approx([12e-3] * 8)


def test_noise_spreads_the_decision():
    # threshold at one sigma: Q(1) = 15.9% ones
    p = parameters(offset_v=np.full(8, 2e-3), noise_v=2e-3, cal_leak=0.0)
    model = SliceModel(p)
    ones = sum(int(model.step(codes(cal=1)).data_bits.sum()) for _ in range(400))
    assert ones / (400 * 32) == pytest.approx(0.1587, abs=0.01)


@pytest.mark.parametrize("noisy, quiet", [(8, 10), (10, 8)])
def test_noise_follows_the_code_in_use(noisy, quiet):
    # 2 mV at one code against a 2 mV threshold gives Q(1) ones, and none at the quiet code
    p = parameters(pulses={8: square_pulse(), 10: square_pulse()}, offset_v=np.full(8, 2e-3),
                   noise_v={noisy: 2e-3, quiet: 0.0}, cal_leak=0.0)
    model = SliceModel(p)
    counts = {}
    for code in (noisy, quiet):
        counts[code] = sum(int(model.step(codes(cal=1, ctle=code)).data_bits.sum()) for _ in range(400))
    assert counts[noisy] / (400 * 32) == pytest.approx(0.1587, abs=0.01)
    assert counts[quiet] == 0
    assert p.noise_at(noisy) == 2e-3 and p.noise_at(quiet) == 0.0


def test_one_noise_figure_serves_every_code():
    p = parameters(pulses={8: square_pulse(), 10: square_pulse()}, noise_v=3e-3)
    assert p.noise_at(8) == p.noise_at(10) == 3e-3
    # the same draws as a dict that gives every code the same figure
    by_code = parameters(pulses={8: square_pulse(), 10: square_pulse()}, noise_v={8: 3e-3, 10: 3e-3})
    for ctle in (8, 10):
        one = [SliceModel(p, seed=5).step(codes(ctle=ctle)).data for _ in range(3)]
        each = [SliceModel(by_code, seed=5).step(codes(ctle=ctle)).data for _ in range(3)]
        assert one == each


def test_pattern_replaces_prbs7():
    # a transmitter parked at its zero level reads zero everywhere, and 1100 repeats
    zeros = SliceModel(parameters(pattern=np.zeros(1, dtype=int)), tx_offset_ui=0.5).step(codes())
    assert zeros.data == 0 and zeros.edges == 0
    word = SliceModel(parameters(pattern=[1, 1, 0, 0]), tx_offset_ui=0.6).step(codes())
    assert word.data == 0x33333333 and word.edges == 0x99999999


def test_cal_leaves_only_the_leak():
    # 0.2 V of signal leaks 2 mV at 1% and 4 mV at 2%, against a 3 mV threshold
    low = SliceModel(parameters(offset_v=np.full(8, 3e-3), cal_leak=0.01), tx_offset_ui=0.5)
    high = SliceModel(parameters(offset_v=np.full(8, 3e-3), cal_leak=0.02), tx_offset_ui=0.5)
    assert not low.step(codes(cal=1)).data_bits.any()
    assert list(high.step(codes(cal=1)).data_bits) == list(sent(0, 32))


def test_limiter_clips_ahead_of_the_threshold():
    clip = parameters(limiter=lambda v: np.clip(v, -0.1, 0.1), offset_v=np.full(8, 0.15))
    assert not SliceModel(clip, tx_offset_ui=0.5).step(codes()).data_bits.any()
    linear = parameters(offset_v=np.full(8, 0.15))
    assert list(SliceModel(linear, tx_offset_ui=0.5).step(codes()).data_bits) == list(sent(0, 32))


def test_ring_frequency_from_band_coarse_and_fine():
    ring = np.outer(4e9 * 1.06 ** -np.arange(8), 1 + 190e-6 * (np.arange(1024) - 512))
    model = SliceModel(parameters(ring_hz=ring))
    expected = 4e9 * 1.06 ** -2 * (1 + 190e-6 * 88) * (1 + 400e-6)
    assert model.frequency(2, 600, 20) == pytest.approx(expected, rel=1e-12)
    word = model.step(codes(band=2, coarse=600, fine=20))
    assert word.ring_fs == round(1e15 / expected)
    assert model.time_fs == 8 * word.ring_fs
    assert word.frequency_error_ppm == pytest.approx((expected / 4e9 - 1) * 1e6, abs=1e-6)


@pytest.mark.parametrize("ppm, first_same", [(1000, 13), (-1000, 4)])
def test_phase_drifts_at_the_ring_offset(ppm, first_same):
    # data start 0.9 UI into their bits. A fast ring samples 32 ppm of a UI earlier each
    # word and a slow one later, so the edge decision leaves the next bit once the data
    # decision has moved from 0.9 UI to below 0.5 UI (fast) or past 1.0 UI (slow).
    p = parameters(ring_hz=np.full((8, 1024), 4e9 * (1 + ppm * 1e-6)))
    model = SliceModel(p, tx_offset_ui=0.9 + 1e-12 / UI)
    same = []
    phases = []
    for index in range(20):
        word = model.step(codes())
        phases.append(word.phase_error_ui)
        start = int(np.argmax([np.array_equal(word.data_bits, sent(k, 32)) for k in range(160)]))
        same.append(np.array_equal(word.edge_bits, sent(start, 32)))
    assert same.index(True) == first_same
    drift = np.diff(np.unwrap(phases, period=1))
    assert drift == pytest.approx(-32 * ppm * 1e-6 / (1 + ppm * 1e-6), abs=1e-4)
    assert np.sum(drift) == pytest.approx(-19 * 32 * ppm * 1e-6 / (1 + ppm * 1e-6), abs=1e-4)


def test_sinusoidal_jitter_is_peak_to_peak():
    # edges sit 0.25 UI before the crossing, so they reach the next bit only when the
    # jitter moves the crossing earlier by more than 0.25 UI, that is above 0.5 UIpp
    def reaches(uipp):
        model = SliceModel(parameters(sj_uipp=uipp, sj_hz=20e6), tx_offset_ui=0.25)
        crossed = False
        errors = []
        for _ in range(50):
            word = model.step(codes())
            start = int(np.argmax([np.array_equal(word.data_bits, sent(k, 32)) for k in range(127)]))
            crossed |= not np.array_equal(word.edge_bits, sent(start, 32))
            difference = word.tracking_error_ui - word.phase_error_ui
            errors.append(difference - round(difference))
        return crossed, np.ptp(errors)

    crossed, spread = reaches(0.4)
    assert not crossed and spread == pytest.approx(0.4, rel=0.02)
    crossed, spread = reaches(0.6)
    assert crossed and spread == pytest.approx(0.6, rel=0.02)


def test_random_jitter_moves_each_crossing():
    # edges 4 ps after the crossing with 4 ps rms: the later bit is read with Q(-1) = 84%
    p = parameters(rj_s=4e-12)
    model = SliceModel(p, tx_offset_ui=0.5 + 5e-12 / UI)
    later = total = 0
    for _ in range(300):
        word = model.step(codes())
        start = int(np.argmax([np.array_equal(word.data_bits, sent(k, 32)) for k in range(127)]))
        before, after = sent(start, 32), sent(start + 1, 32)
        moved = before != after
        later += int(np.sum(word.edge_bits[moved] == after[moved]))
        total += int(np.sum(moved))
    assert later / total == pytest.approx(0.841, abs=0.02)


def test_stopped_ring_makes_no_word():
    ring = np.full((8, 1024), 4e9)
    ring[0, :] = 0.0
    model = SliceModel(parameters(ring_hz=ring))
    assert model.step(codes(band=0)) is None
    assert model.time_fs == 0
    word = model.step(codes(band=1), now_fs=1_000_000)
    assert word.start_fs == 1_000_000
    with pytest.raises(ValueError):
        model.step(codes(), now_fs=5)


def test_seed_repeats_the_noise():
    p = parameters(noise_v=5e-3, cal_leak=0.0)
    first = [SliceModel(p, seed=3).step(codes(cal=1)).data for _ in range(3)]
    again = [SliceModel(p, seed=3).step(codes(cal=1)).data for _ in range(3)]
    other = [SliceModel(p, seed=4).step(codes(cal=1)).data for _ in range(3)]
    assert first == again
    assert first != other


def test_scaled_table_puts_four_ghz_at_the_middle_of_a_band():
    ring = np.outer(4.5e9 * 1.06 ** -np.arange(8), 1 + 190e-6 * (np.arange(1024) - 512))
    p = parameters(ring_hz=ring)
    for band in range(8):
        scaled = slice_model.scaled_to_band(p, band)
        assert scaled.ring_hz[band, 512] == pytest.approx(4e9, rel=1e-12)
        assert scaled.ring_hz[0, 0] / scaled.ring_hz[7, 1023] == pytest.approx(ring[0, 0] / ring[7, 1023])


def test_placed_table_puts_four_ghz_at_a_code_or_between_two_bands():
    ring = np.outer(4.5e9 * 1.06 ** -np.arange(8), 1 + 190e-6 * (np.arange(1024) - 512))
    p = parameters(ring_hz=ring)
    near_rail = slice_model.placed(p, 0, coarse=100)
    assert near_rail.ring_hz[0, 100] == pytest.approx(4e9, rel=1e-12)
    assert near_rail.ring_hz[0, 512] > 4e9
    assert slice_model.placed(p, 7, coarse=920).ring_hz[7, 920] == pytest.approx(4e9, rel=1e-12)
    between = slice_model.placed(p, 3, between=True).ring_hz
    # 6% apart, so 4 GHz lies 3% above band 4's middle and 3% below band 3's
    assert between[3, 512] / 4e9 == pytest.approx(1.06 ** 0.5, rel=1e-9)
    assert between[4, 512] / 4e9 == pytest.approx(1.06 ** -0.5, rel=1e-9)
    for band, coarse, between in ((8, 512, False), (3, 1024, False), (7, 512, True), (2, -1, False)):
        with pytest.raises(ValueError):
            slice_model.placed(p, band, coarse=coarse, between=between)


@pytest.mark.parametrize("change", [
    dict(ring_hz=np.full((8, 512), 4e9)),
    dict(ring_hz=np.full((8, 1024), 4.0)),
    dict(ring_hz=np.full((8, 1024), np.nan)),
    dict(fine_ppm=100.0 * np.arange(32)),
    dict(fine_ppm=np.zeros(31)),
    dict(pulses={}),
    dict(pulses={32: square_pulse()}),
    dict(pulses={-1: square_pulse()}),
    dict(pulses={8: (np.arange(10.0), np.zeros(10))}),
    dict(pulses={8: (lambda t, p: (t, -p))(*square_pulse())}),
    dict(aperture_w=np.array([0.5])),
    dict(aperture_t=np.array([0.0, 1e-12]), aperture_w=np.array([1.0])),
    dict(offset_v=np.zeros(7)),
    dict(offset_v=np.full(8, 5.0)),
    dict(trim_lsb_v=np.full(8, -5e-3)),
    dict(ctle_offset_v={32: 0.0}),
    dict(noise_v=-1e-3),
    dict(noise_v={8: -1e-3}),
    dict(noise_v={8: 0.5}),
    dict(noise_v={8: float("nan")}),
    dict(noise_v={9: 1e-3}),
    dict(noise_v={8: 1e-3, 32: 1e-3}),
    dict(pulses={8: square_pulse(), 20: square_pulse()}, noise_v={8: 1e-3}),
    dict(noise_v="1 mV"),
    dict(cal_leak=1.5),
    dict(rj_s=float("nan")),
    dict(limiter="tanh"),
    dict(pattern=[0, 2, 1]),
    dict(pattern=[]),
])
def test_garbled_parameters_raise(change):
    with pytest.raises(ValueError):
        parameters(**change)


def test_garbled_codes_raise():
    model = SliceModel(parameters())
    for bad in (dict(band=8), dict(coarse=1024), dict(fine=32), dict(cal=2), dict(ctle=-1),
                dict(trim=(16,) * 7), dict(trim=(32,) * 8)):
        with pytest.raises(ValueError):
            model.step(codes(**bad))
    # the third stage's fields: out of range, or in with the CTLE off code 15
    for reach, tcode, ctle in ((2, 0, 15), (1, 16, 15), (1, -1, 15), (1, 3, 14)):
        with pytest.raises(ValueError):
            model.step(Codes(0, ctle, 3, 512, 16, (16,) * 8, reach, tcode))
    with pytest.raises(ValueError):
        model.step((0, 8, 3, 512, 16, (16,) * 8, 0))


def test_boost_codes_pick_the_third_stage():
    # boost code 20 is the CTLE at 15 with the third stage at 4; its chain offset of 0.5 V
    # holds every decision at zero, where code 15 follows the pattern
    p = parameters(pulses={15: square_pulse(), 20: square_pulse()}, ctle_offset_v={20: 0.5},
                   noise_v={15: 0.0, 20: 0.0})
    model = SliceModel(p, tx_offset_ui=0.5)
    plain = model.step(codes(ctle=15))
    assert list(plain.data_bits) == list(sent(0, 32))
    boosted = model.step(Codes(0, 15, 3, 512, 16, (16,) * 8, 1, 4))
    assert not boosted.data_bits.any() and not boosted.edge_bits.any()
    assert boosted.thresholds == pytest.approx(np.full(8, 0.5))
    assert Codes(0, 15, 3, 512, 16, (16,) * 8, 1, 4).boost == 20 and codes(ctle=15).boost == 15
    # a word at the next word's codes reads the same pattern on again
    assert list(model.step(codes(ctle=15)).data_bits) == list(sent(64, 32))
    # a boost code without a pulse cannot be stepped
    with pytest.raises(KeyError):
        model.step(Codes(0, 15, 3, 512, 16, (16,) * 8, 1, 5))


def test_a_shorter_ui_follows_the_pattern_at_its_own_ring():
    ui = 50e-12
    t = np.arange(0, 2e-9, STEP)
    bit = 0.2 * (np.clip((t - 0.5e-12) / 1e-12, 0, 1) - np.clip((t - ui - 0.5e-12) / 1e-12, 0, 1))
    fast = parameters(ui=ui, pulses={8: (t, bit)}, ring_hz=np.full((8, 1024), 5e9))
    model = SliceModel(fast, tx_offset_ui=0.5)
    for index in range(3):
        word = model.step(codes())
        assert list(word.data_bits) == list(sent(32 * index, 32))
        assert word.frequency_error_ppm == pytest.approx(0.0, abs=1e-6)
        assert word.ring_fs == 200_000

    # the 4 GHz ring against 50 ps bits runs 20% slow
    slow = SliceModel(parameters(ui=ui, pulses={8: (t, bit)}), tx_offset_ui=0.5)
    assert slow.step(codes()).frequency_error_ppm == pytest.approx(-200000, abs=1e-3)


@pytest.mark.parametrize("ui", [50.0, float("nan"), 0.0])
def test_garbled_ui_raises(ui):
    with pytest.raises(ValueError):
        parameters(ui=ui)


def test_ring_scale_moves_frequency_and_word_length():
    model = SliceModel(parameters())
    plain = model.step(codes())
    model.set_ring_scale(1.02)
    assert model.frequency(3, 512, 20) == pytest.approx(RING * 1.0004 * 1.02)
    faster = model.step(codes())
    assert faster.ring_fs == pytest.approx(plain.ring_fs / 1.02, abs=1)
    assert faster.frequency_error_ppm == pytest.approx(plain.frequency_error_ppm + 20000, rel=0.01)


@pytest.mark.parametrize("scale", [0.0, 2.5, float("nan"), "1.0"])
def test_ring_scale_out_of_range_fails(scale):
    with pytest.raises(ValueError):
        SliceModel(parameters()).set_ring_scale(scale)
