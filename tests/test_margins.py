"""Margin scan table and the bathtub plot's phase arithmetic."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot = load("plot_margins_under_test", "benches/plot_margins.py")
scan = plot.scan

UI = 62.5e-12


def lane_log(shift=0.2, swing=1.0, errors=3, drop=None):
    figures = {"errors": errors, "bits_compared": 127, "eye_height_mv": 745.5,
               "eye_width_ui": 0.87, "sampling_phase_error_first_ui": 0.01,
               "sampling_phase_error_last_ui": -0.02, "lock_point_ps": 530.25,
               "pulse_peak_ps": 528.5, "ctle_code": 8, "cpu_total_s": 700, "phase_shift_ui": shift,
               "tx_swing_mvppd": 400 * swing}
    lines = ["note: transistors, noiseless transient"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items() if name != drop]
    return "\n".join(lines) + "\n"


def row(shift, errors, swing=1.0):
    return {"name": f"point_{shift}_{swing}", "phase_shift_ui": shift, "tx_swing": swing,
            "errors": errors, "bits_compared": 127, "eye_height_mv": 700.0, "eye_width_ui": 0.8,
            "sampling_phase_error_first_ui": 0.0, "sampling_phase_error_last_ui": 0.0,
            "lock_point_ps": 530.0, "pulse_peak_ps": 528.0, "ctle_code": 8, "cpu_total_s": 700.0}


# scan table

def test_log_gives_its_row(tmp_path):
    log = tmp_path / "shift_p0.2.txt"
    log.write_text(lane_log(shift=0.2, errors=3))
    got = scan.read_point(("shift_p0.2", 0.2, 1.0), log)
    assert got["errors"] == 3 and got["bits_compared"] == 127
    assert got["eye_height_mv"] == pytest.approx(745.5)
    assert got["lock_point_ps"] == pytest.approx(530.25)
    assert got["ctle_code"] == 8


def test_table_round_trip(tmp_path):
    rows = [row(0.0, 0), row(0.4, 12), row(0.0, 1, swing=0.25)]
    scan.write_table(rows, tmp_path / "margins.csv")
    back = scan.read_table(tmp_path / "margins.csv")
    assert [item["errors"] for item in back] == [0, 12, 1]
    assert back[2]["tx_swing"] == 0.25


def test_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "shift_0.txt"
    log.write_text(lane_log(shift=0.0, drop="errors"))
    with pytest.raises(scan.ScanError, match="errors"):
        scan.read_point(("shift_0", 0.0, 1.0), log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(scan.ScanError, match="missing"):
        scan.read_point(("shift_0", 0.0, 1.0), tmp_path / "shift_0.txt")


def test_log_of_another_point_fails(tmp_path):
    log = tmp_path / "swing_0.5.txt"
    log.write_text(lane_log(shift=0.0, swing=1.0))
    with pytest.raises(scan.ScanError, match="swing"):
        scan.read_point(("swing_0.5", 0.0, 0.5), log)
    log.write_text(lane_log(shift=-0.2))
    with pytest.raises(scan.ScanError, match="phase"):
        scan.read_point(("swing_0.5", 0.2, 1.0), log)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "margins.csv"
    scan.write_table([row(0.0, 0)], path)
    path.write_text(path.read_text().replace(",0,127,", ",none,127,"))
    with pytest.raises(scan.ScanError):
        scan.read_table(path)
    path.write_text("name,errors\nshift_0,0\n")
    with pytest.raises(scan.ScanError, match="columns"):
        scan.read_table(path)
    with pytest.raises(scan.ScanError, match="missing"):
        scan.read_table(tmp_path / "absent.csv")


def test_command_names_the_point():
    words = scan.command(-0.3, 0.5, "build/margins/x")
    assert words[words.index("--phase-shift-ui") + 1] == "-0.3"
    assert words[words.index("--tx-swing") + 1] == "0.5"


# phase arithmetic of the plot

def test_bathtub_phase_from_preset():
    # weighted peak 3.125 ps (0.05 UI) before the lock point, so model phase 0.05 is the preset
    shifted = plot.from_preset([0.05, 0.25], 530e-12 - 3.125e-12, 530e-12, UI)
    assert shifted == pytest.approx([0.0, 0.2])


def test_rate_edges_known_answer():
    phases = np.linspace(-0.5, 0.5, 101)
    # log10 rate falls 100 a UI towards the middle, so 1e-12 is met 0.12 UI from it
    rates = 10.0 ** (-24 + 100 * np.abs(phases))
    early, late = plot.rate_edges(phases, rates)
    assert early == pytest.approx(-0.12, abs=1e-9)
    assert late == pytest.approx(0.12, abs=1e-9)
    assert plot.rate_edges(phases, np.full(101, 1e-3)) is None


def test_noiseless_edges_known_answer():
    phases = np.linspace(-0.5, 0.5, 101)
    # opening of 1 V at the middle that closes 0.4 UI either side of it
    opening = 1.0 - 2.5 * np.abs(phases - 0.05)
    early, late = plot.opening_edges(phases, opening)
    assert early == pytest.approx(-0.35, abs=1e-9)
    assert late == pytest.approx(0.45, abs=1e-9)
    assert plot.opening_edges(phases, -np.ones(101)) is None


def test_rate_edges_refuses_garbled_input():
    with pytest.raises(ValueError):
        plot.rate_edges([0.0, 0.1, 0.2], [1e-3, np.nan, 1e-3])
    with pytest.raises(ValueError):
        plot.rate_edges([0.0, 0.2, 0.1], [1e-3, 1e-20, 1e-3])


def test_error_free_span_stops_at_the_first_errors():
    rows = [row(-0.4, 20), row(-0.3, 0), row(-0.2, 0), row(0.0, 0), row(0.2, 0), row(0.3, 5),
            row(0.4, 0), row(0.0, 9, swing=0.25)]
    assert plot.error_free_span(rows) == (-0.3, 0.2)
    assert plot.error_free_span([row(0.0, 2), row(0.2, 0)]) is None


def test_runs_trained_apart_fail():
    rows = [row(0.0, 0), row(0.2, 0)]
    assert plot.preset_phase(rows) == pytest.approx((530e-12, 528e-12, 8))
    rows[1]["lock_point_ps"] = 531.0
    with pytest.raises(scan.ScanError, match="lock"):
        plot.preset_phase(rows)
    rows = [row(0.0, 0), row(0.2, 0)]
    rows[0]["ctle_code"] = 9
    with pytest.raises(scan.ScanError, match="CTLE"):
        plot.preset_phase(rows)


def test_plot_is_small(tmp_path):
    phases = np.linspace(-0.5, 0.5, 256)
    curves = {label: {"phases": phases, "rates": 10.0 ** (-30 + 150 * np.abs(phases)),
                      "noiseless_edges": (-0.42, 0.43)}
              for label in ("swing 1", "swing 0.5", "swing 0.25", "instant")}
    assumptions = {"noise_v": 12e-3, "rj_s": 0.5e-12, "offset_v": 8e-3, "ctle_code": 9,
                   "resolution_v": 40e-6, "aperture_t": np.linspace(-30e-12, 15e-12, 10),
                   "aperture_w": np.full(10, 0.1), "aperture_span_s": 4.6e-12}
    rows = [row(shift, abs(shift) > 0.35) for shift in (-0.4, -0.3, -0.2, 0.0, 0.2, 0.3, 0.4)]
    rows += [row(0.0, 0, 0.5), row(0.0, 0, 0.25)]
    path = tmp_path / "bathtub.png"
    plot.plot(rows, curves, assumptions, path)
    assert 5_000 < path.stat().st_size < 100_000


def gaussian_characterisation():
    """A symmetric pulse with no ISI to speak of and a two-point aperture, in place of ngspice."""
    import types

    t = np.arange(0, 13e-9, 0.5e-12)
    p = 0.8 * np.exp(-0.5 * ((t - 500e-12) / 20e-12) ** 2)
    # the trim step is deliberately unlike the assumed residual, which the budget must take
    return types.SimpleNamespace(
        ctle={"channel14": 3},
        tables={"channel14": {3: {"pulse": (t, p), "peak_time": 500e-12}}},
        aperture={"t": np.array([-2.5e-12, 2.5e-12]), "w": np.array([0.5, 0.5]), "span": 5e-12},
        noise_v={3: 10e-3}, trim_lsb_v=4.6e-3, resolution_v=0.0,
        noise_at_pads=lambda code: 1e-3)


def test_model_bathtubs_sit_on_the_preset():
    found = gaussian_characterisation()
    # the lane samples 3.125 ps (0.05 UI) after the pulse peak, so the eye centres at -0.05
    curves, assumptions = plot.model_bathtubs(found, 500e-12 + 3.125e-12, 500e-12)
    early, late = curves["instant"]["noiseless_edges"]
    assert (early + late) / 2 == pytest.approx(-0.05, abs=0.01)
    assert late - early == pytest.approx(curves["swing 1"]["noiseless_edges"][1]
                                         - curves["swing 1"]["noiseless_edges"][0], abs=0.02)
    # a quarter of the swing narrows the bathtub at 1e-12 but keeps the noiseless edges
    assert curves["swing 0.25"]["width"] < curves["swing 1"]["width"]
    assert curves["swing 0.25"]["noiseless_edges"] == pytest.approx(
        curves["swing 1"]["noiseless_edges"], abs=1e-9)
    assert assumptions["noise_v"] == 10e-3


def test_model_bathtubs_refuse_another_training():
    with pytest.raises(scan.ScanError, match="peak"):
        plot.model_bathtubs(gaussian_characterisation(), 503e-12, 501e-12)


def test_model_bathtubs_take_the_model_bench_terms():
    found = gaussian_characterisation()
    curves, assumptions = plot.model_bathtubs(found, 500e-12, 500e-12, lane_code=3)
    # 2 (8 mV assumed + 0 + Q^-1(1e-12) x 10 mV), with Q^-1(1e-12) = 7.034
    assert curves["swing 1"]["vertical_threshold"] == pytest.approx(0.15669, rel=1e-3)
    assert curves["swing 0.25"]["vertical_threshold"] == pytest.approx(0.15669, rel=1e-3)
    figures = plot.assumption_figures(assumptions)
    assert figures["offset_residual_assumed_mv"] == pytest.approx(8.0)
    assert figures["noise_mv"] == pytest.approx(10.0)
    assert figures["random_jitter_rms_ps"] == pytest.approx(0.5)
    assert figures["aperture_ui"] == pytest.approx(0.08)
    assert figures["ctle_code"] == 3
    text = plot.assumption_text(assumptions)
    assert "8 mV residual offset" in text and "CTLE code 3" in text


def test_model_bathtubs_follow_the_lane_code():
    found = gaussian_characterisation()
    found.ctle = {"channel14": 4}
    _, assumptions = plot.model_bathtubs(found, 500e-12, 500e-12, lane_code=3)
    assert assumptions["ctle_code"] == 3


def test_model_bathtubs_refuse_a_code_not_characterised():
    with pytest.raises(scan.ScanError, match="CTLE code 4"):
        plot.model_bathtubs(gaussian_characterisation(), 500e-12, 500e-12, lane_code=4)
    found = gaussian_characterisation()
    found.noise_v = {8: 10e-3}
    with pytest.raises(scan.ScanError, match="noise"):
        plot.model_bathtubs(found, 500e-12, 500e-12)


def test_model_bathtubs_fail_off_the_bench_budget(monkeypatch):
    budget = plot.slice_char.budget

    def wider(*arguments, **keywords):
        result = budget(*arguments, **keywords)
        result["vertical_threshold"] *= 2
        return result

    monkeypatch.setattr(plot.slice_char, "budget", wider)
    with pytest.raises(scan.ScanError, match="model bench"):
        plot.model_bathtubs(gaussian_characterisation(), 500e-12, 500e-12)


# eye of the scan's run at the preset

eye_plot = load("plot_eye_under_test", "benches/plot_eye.py")


def sent_waveform(tx_delay, peak, amplitude=0.3):
    """The lane's PRBS7 bits as NRZ levels of +-amplitude, centred peak after each launch."""
    lane = eye_plot.lane
    bits = np.array(list(eye_plot.prbs7(lane.PREAMBLE + lane.COMPARED + lane.SENT_AFTER)))
    time = np.arange(0, tx_delay + peak + (bits.size + 1) * UI, 0.25e-12)
    index = np.clip(np.floor((time - tx_delay - peak) / UI + 0.5).astype(int), 0, bits.size - 1)
    return time, amplitude * (2 * bits[index] - 1)


def test_fold_run_repeats_the_lane_eye():
    time, diff = sent_waveform(1.015e-9, 528e-12)
    figures = {"pulse_peak_ps": 528.0, "eye_height_mv": 600.0, "eye_width_ui": 1.0}
    _, found = eye_plot.fold_run(time, diff, 1.015e-9, figures)
    assert found.height == pytest.approx(0.6, abs=1e-9)
    figures["eye_width_ui"] = found.width_ui
    # a launch half a UI off folds across the transitions and closes the eye
    with pytest.raises(eye_plot.EyeError, match="fold gives"):
        eye_plot.fold_run(time, diff, 1.015e-9 + UI / 2, figures)
    figures["eye_height_mv"] = 300.0
    with pytest.raises(eye_plot.EyeError, match="printed 300"):
        eye_plot.fold_run(time, diff, 1.015e-9, figures)


def test_eye_figures_missing_fail(tmp_path):
    with pytest.raises(eye_plot.EyeError, match="missing"):
        eye_plot.read_figures(tmp_path / "shift_0.txt")
    log = tmp_path / "shift_0.txt"
    log.write_text(lane_log(shift=0.0) + "tx_delay_ps = 1015\n")
    assert eye_plot.read_figures(log)["tx_delay_ps"] == pytest.approx(1015)
    log.write_text(lane_log(shift=0.0))
    with pytest.raises(eye_plot.EyeError, match="tx_delay_ps"):
        eye_plot.read_figures(log)


def test_point_in_two_tables_fails(tmp_path):
    table = tmp_path / "margins.csv"
    scan.write_table([row(0.0, 0), row(0.2, 0)], table)
    assert plot.main(["--table", str(table), "--table", str(table),
                      "--plot", str(tmp_path / "bathtub.png")]) == 1
    assert not (tmp_path / "bathtub.png").exists()


def test_edge_points_lie_beyond_the_scan():
    widest = max(abs(shift) for _, shift, _ in scan.POINTS)
    assert all(abs(shift) > widest and swing == 1.0 for _, shift, swing in scan.EDGES)
    assert not {name for name, _, _ in scan.POINTS} & {name for name, _, _ in scan.EDGES}
