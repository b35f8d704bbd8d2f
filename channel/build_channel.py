"""Writes channel/channel.sp from the line parameters below."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

Z0 = 50.0
PAD_FARADS = 150e-15
NYQUIST = 8e9

# Skin and dielectric branch corners, Hz
SKIN_CORNERS = np.geomspace(100e6, 40e9, 4)
DIELECTRIC_CORNERS = np.geomspace(1e9, 16e9, 3)
FIT_FREQUENCIES = np.geomspace(100e6, 20e9, 200)

OUTPUT = Path(__file__).resolve().parent / "channel.sp"


@dataclass
class Section:
    name: str
    delay: float              # s, whole section
    segments: int
    cell_delay: float         # s, lumped part of each segment
    dc_ohms: float            # series resistance at DC
    conductor_db: float       # conductor loss at 8 GHz
    dielectric_db: float      # dielectric loss at 8 GHz


@dataclass
class Cell:
    """Lumped RLGC pi cell that follows the T line of each segment."""
    dc_ohms: float
    skin: list                # (ohms, henries) of each parallel R-L block
    inductance: float
    capacitance: float
    dielectric: list          # (ohms, farads) of each series R-C branch


def branch_response(frequencies, corners):
    """Real part of a unit branch, normalised to its value far above its corner."""
    ratio = (frequencies[:, None] / corners[None, :]) ** 2
    return ratio / (1.0 + ratio)


def fit_rising(frequencies, target, corners):
    """Non-negative branch heights whose sum follows target (relative error)."""
    basis = branch_response(frequencies, corners) / target[:, None]
    heights, _ = nnls(basis, np.ones_like(target))
    return heights


def make_cell(section, loss_scale=1.0):
    per_cell = 1.0 / section.segments
    neper = np.log(10) / 20

    # Conductor: R(f) = Rdc + Rs sqrt(f / 8 GHz), alpha = R / (2 Z0)
    skin_ohms = 2 * Z0 * section.conductor_db * loss_scale * neper * per_cell
    dc_ohms = section.dc_ohms * per_cell
    skin_target = (skin_ohms - dc_ohms) * np.sqrt(FIT_FREQUENCIES / NYQUIST)
    skin_heights = fit_rising(FIT_FREQUENCIES, skin_target, SKIN_CORNERS)
    skin = [(height, height / (2 * np.pi * corner))
            for height, corner in zip(skin_heights, SKIN_CORNERS) if height > 1e-6]

    # Dielectric: G(f) = G8 f / 8 GHz, alpha = G Z0 / 2
    g8 = 2 * section.dielectric_db * loss_scale * neper * per_cell / Z0
    g_target = g8 * FIT_FREQUENCIES / NYQUIST
    g_heights = fit_rising(FIT_FREQUENCIES, g_target, DIELECTRIC_CORNERS)
    dielectric = [(1.0 / height, height / (2 * np.pi * corner))
                  for height, corner in zip(g_heights, DIELECTRIC_CORNERS) if height > 1e-9]

    # Outer L and C make the cell 50 ohm and cell_delay long at 8 GHz
    omega = 2 * np.pi * NYQUIST
    inner_l = sum(np.imag(skin_block(omega, r, l)) for r, l in skin) / omega
    inner_c = sum(np.imag(1.0 / (r + 1.0 / (1j * omega * c))) for r, c in dielectric) / omega
    inductance = Z0 * section.cell_delay - inner_l
    capacitance = section.cell_delay / Z0 - inner_c
    if inductance <= 0 or capacitance <= 0:
        raise ValueError(f"{section.name}: cell too short for its loss branches")
    return Cell(dc_ohms, skin, inductance, capacitance, dielectric)


def skin_block(omega, ohms, henries):
    jwl = 1j * omega * henries
    return ohms * jwl / (ohms + jwl)


def cell_abcd(cell, frequencies):
    omega = 2 * np.pi * frequencies
    series = cell.dc_ohms + 1j * omega * cell.inductance
    for ohms, henries in cell.skin:
        series = series + skin_block(omega, ohms, henries)
    shunt = 1j * omega * cell.capacitance
    for ohms, farads in cell.dielectric:
        shunt = shunt + 1.0 / (ohms + 1.0 / (1j * omega * farads))
    one = np.ones_like(omega, dtype=complex)
    zero = np.zeros_like(one)
    half = np.array([[one, zero], [shunt / 2, one]])
    return [half, np.array([[one, series], [zero, one]]), half]


def line_abcd(delay, frequencies):
    theta = 2 * np.pi * frequencies * delay
    return np.array([[np.cos(theta) + 0j, 1j * Z0 * np.sin(theta)],
                     [1j * np.sin(theta) / Z0, np.cos(theta) + 0j]])


def shunt_abcd(farads, frequencies):
    omega = 2 * np.pi * frequencies
    one = np.ones_like(omega, dtype=complex)
    return np.array([[one, 0 * one], [1j * omega * farads, one]])


def chain(matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.einsum("ijf,jkf->ikf", total, matrix)
    return total


def line_delays(section):
    """T line delays, staggered so the cells' small reflections never add up in phase."""
    stagger = 1 + 0.3 * np.sin(2.39996 * np.arange(section.segments) + 1.0)
    spare = section.delay - section.segments * section.cell_delay
    return spare * stagger / stagger.sum()


def section_matrices(section, cell, frequencies):
    matrices = []
    for delay in line_delays(section):
        matrices.append(line_abcd(delay, frequencies))
        matrices += cell_abcd(cell, frequencies)
    return matrices


def s21(sections, cells, frequencies, pad=PAD_FARADS):
    """Single-ended S21 between 50 ohm ports, equal to the differential one."""
    parts = [shunt_abcd(pad, frequencies)]
    for section, cell in zip(sections, cells):
        parts += section_matrices(section, cell, frequencies)
    parts.append(shunt_abcd(pad, frequencies))
    (a, b), (c, d) = chain(parts)
    return 2.0 / (a + b / Z0 + c * Z0 + d)


def two_pole_fit(frequencies, response):
    """k / ((1 + s/p1)(1 + s/p2)) fitted to |response| in dB; poles in Hz."""
    target = 20 * np.log10(np.abs(response))

    def error(x):
        k, p1, p2 = x
        model = (20 * np.log10(k) - 10 * np.log10(1 + (frequencies / p1) ** 2)
                 - 10 * np.log10(1 + (frequencies / p2) ** 2))
        return model - target

    result = least_squares(error, [0.9, 1e9, 10e9], bounds=([1e-3, 1e7, 1e7], [2, 1e12, 1e12]))
    k, p1, p2 = result.x
    return k, min(p1, p2), max(p1, p2)


PACKAGE = Section("package", delay=40e-12, segments=2, cell_delay=4e-12, dc_ohms=0.5,
                  conductor_db=0.9, dielectric_db=0.3)
BOARD14 = Section("board14", delay=400e-12, segments=12, cell_delay=6e-12, dc_ohms=2.5,
                  conductor_db=5.0, dielectric_db=6.5)
BOARD18 = Section("board18", delay=500e-12, segments=14, cell_delay=6e-12, dc_ohms=3.0,
                  conductor_db=6.5, dielectric_db=8.5)
BOARD22 = Section("board22", delay=600e-12, segments=16, cell_delay=6e-12, dc_ohms=3.5,
                  conductor_db=8.0, dielectric_db=10.5)
BOARD26 = Section("board26", delay=700e-12, segments=18, cell_delay=6e-12, dc_ohms=4.0,
                  conductor_db=9.5, dielectric_db=12.5)
BOARD28 = Section("board28", delay=750e-12, segments=20, cell_delay=6e-12, dc_ohms=4.3,
                  conductor_db=10.2, dielectric_db=13.5)


def solve(board, target_db):
    """Scales the board's loss so the whole channel loses target_db at 8 GHz."""
    package_cell = make_cell(PACKAGE)
    at_nyquist = np.array([NYQUIST])

    def miss(scale):
        cells = [package_cell, make_cell(board, scale), package_cell]
        loss = -20 * np.log10(np.abs(s21([PACKAGE, board, PACKAGE], cells, at_nyquist)[0]))
        return loss - target_db

    scale = brentq(miss, 0.6, 1.3, xtol=1e-6)
    return [package_cell, make_cell(board, scale), package_cell], scale


def cell_lines(name, cell):
    lines = [f".subckt {name} a b"]

    # Series arm
    series = [("Rdc", cell.dc_ohms, None)]
    series += [(f"skin{index}", ohms, henries) for index, (ohms, henries) in enumerate(cell.skin)]
    series.append(("Lline", cell.inductance, None))
    node = "a"
    for position, (label, first, second) in enumerate(series):
        after = "b" if position == len(series) - 1 else f"s{position + 1}"
        if second is None:
            lines.append(f"{label} {node} {after} {first:.5g}")
        else:
            lines.append(f"R{label} {node} {after} {first:.5g}")
            lines.append(f"L{label} {node} {after} {second:.5g}")
        node = after

    # Shunt arm, half at each end
    for end in ("a", "b"):
        lines.append(f"Cline_{end} {end} 0 {cell.capacitance / 2:.5g}")
        for index, (ohms, farads) in enumerate(cell.dielectric):
            lines.append(f"Rdiel{index}_{end} {end} d{index}_{end} {2 * ohms:.5g}")
            lines.append(f"Cdiel{index}_{end} d{index}_{end} 0 {farads / 2:.5g}")
    lines.append(f".ends {name}")
    return lines


def section_lines(section, cell_name):
    lines = [f".subckt {section.name} a b"]
    node = "a"
    for index, delay in enumerate(line_delays(section)):
        middle = f"t{index}"
        after = "b" if index == section.segments - 1 else f"n{index}"
        lines.append(f"T{index} {node} 0 {middle} 0 Z0=50 TD={delay * 1e12:.4g}p rel=10")
        lines.append(f"X{index} {middle} {after} {cell_name}")
        node = after
    lines.append(f".ends {section.name}")
    return lines


def channel_lines(name, board):
    return [f".subckt {name} txp txn padp padn",
            "Xpad_tx txp txn 0 pad_esd",
            f"Xpackage_txp txp board_txp package",
            f"Xboard_p board_txp board_rxp {board}",
            f"Xpackage_rxp board_rxp padp package",
            f"Xpackage_txn txn board_txn package",
            f"Xboard_n board_txn board_rxn {board}",
            f"Xpackage_rxn board_rxn padn package",
            "Xpad_rx padp padn 0 pad_esd",
            f".ends {name}"]


def main():
    cells14, scale14 = solve(BOARD14, 14.0)
    cells18, scale18 = solve(BOARD18, 18.0)
    cells22, scale22 = solve(BOARD22, 22.0)
    cells26, scale26 = solve(BOARD26, 26.0)
    cells28, scale28 = solve(BOARD28, 28.0)

    fit_band = np.linspace(10e6, 10e9, 400)
    response14 = s21([PACKAGE, BOARD14, PACKAGE], cells14, fit_band)
    k, p1, p2 = two_pole_fit(fit_band, response14)
    fitted = k / np.sqrt((1 + (fit_band / p1) ** 2) * (1 + (fit_band / p2) ** 2))
    fit_error = np.max(np.abs(20 * np.log10(fitted / np.abs(response14))))
    delay14 = 2 * PACKAGE.delay + BOARD14.delay
    delay18 = 2 * PACKAGE.delay + BOARD18.delay
    delay22 = 2 * PACKAGE.delay + BOARD22.delay
    delay26 = 2 * PACKAGE.delay + BOARD26.delay
    delay28 = 2 * PACKAGE.delay + BOARD28.delay

    text = [
        f"* GAYLE channel models, written by channel/build_channel.py",
        f"* With pads and 50 ohm ports, |S21| of channel14 from DC to 10 GHz fits k/((1+s/p1)(1+s/p2))",
        f"* with p1 = {p1 / 1e9:.2f} GHz and p2 = {p2 / 1e9:.2f} GHz (in dB, within {fit_error:.1f} dB).",
        "",
        "* The lines are a board and a package, so their R, L, G and C stay fixed at every",
        "* corner. Only the pad capacitors scale with capacitor_scale.",
        "* Each segment is a lossless T line carrying the delay, then one lumped RLGC pi cell.",
        "* Skin loss comes from parallel R-L blocks in series, dielectric loss from series",
        "* R-C branches to ground.",
        "",
        ".include pad_esd.sp",
        "",
        "* Package, one side",
    ]
    text += cell_lines("package_cell", cells14[0])
    text += section_lines(PACKAGE, "package_cell")
    text += ["", f"* Board trace for 14 dB ({BOARD14.delay * 1e12:.0f} ps), one side"]
    text += cell_lines("board14_cell", cells14[1])
    text += section_lines(BOARD14, "board14_cell")
    text += ["", f"* Board trace for 18 dB ({BOARD18.delay * 1e12:.0f} ps), one side"]
    text += cell_lines("board18_cell", cells18[1])
    text += section_lines(BOARD18, "board18_cell")
    text += ["", f"* Board trace for 22 dB ({BOARD22.delay * 1e12:.0f} ps), one side"]
    text += cell_lines("board22_cell", cells22[1])
    text += section_lines(BOARD22, "board22_cell")
    text += ["", f"* Board trace for 26 dB ({BOARD26.delay * 1e12:.0f} ps), one side"]
    text += cell_lines("board26_cell", cells26[1])
    text += section_lines(BOARD26, "board26_cell")
    text += ["", f"* Board trace for 28 dB ({BOARD28.delay * 1e12:.0f} ps), one side"]
    text += cell_lines("board28_cell", cells28[1])
    text += section_lines(BOARD28, "board28_cell")
    text += ["", f"* 14 dB at 8 GHz, {delay14 * 1e12:.0f} ps"]
    text += channel_lines("channel14", "board14")
    text += ["", f"* 18 dB at 8 GHz, {delay18 * 1e12:.0f} ps"]
    text += channel_lines("channel18", "board18")
    text += ["", f"* 22 dB at 8 GHz, {delay22 * 1e12:.0f} ps"]
    text += channel_lines("channel22", "board22")
    text += ["", f"* 26 dB at 8 GHz, {delay26 * 1e12:.0f} ps"]
    text += channel_lines("channel26", "board26")
    text += ["", f"* 28 dB at 8 GHz, {delay28 * 1e12:.0f} ps"]
    text += channel_lines("channel28", "board28")
    OUTPUT.write_text("\n".join(text) + "\n")
    print(f"board scale 14 dB {scale14:.3f}, 18 dB {scale18:.3f}, 22 dB {scale22:.3f}, "
          f"26 dB {scale26:.3f}, 28 dB {scale28:.3f}, "
          f"poles {p1 / 1e9:.3f} GHz {p2 / 1e9:.3f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
