#!/usr/bin/env python3
"""Bit order of demux12 with decisions settling at their earliest and latest times."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402
from model.prbs import prbs7  # noqa: E402

DECK = ROOT / "benches" / "demux_order.sp"
CELLS = ["divider", "demux12"]
PERIOD = 250e-12
STEP = 31.25e-12
FIRST = 100e-12
STOP = 10.1e-9
RAMP = 10e-12
CLOCK_EDGE = 15e-12
CYCLES = 38

# Settle time after the sampler's clock, latch included, in seconds: (earliest, latest)
SETTLE_SS = {"data": (27e-12, 72e-12), "edge": (27e-12, 142e-12)}
SPEEDUP = {"ss": 1.0, "tt": 0.8, "ff": 0.6}
# Delay of the bench's phase inverters, from the ideal edge's midpoint to the ck crossing
CLOCK_BUFFER = {"ss": 18.7e-12, "tt": 14e-12, "ff": 11e-12}
CLOCK_BUFFER_TOLERANCE = 3e-12
DATA_PHASE = (0, 2, 4, 6)
EDGE_PHASE = (1, 3, 5, 7)


class OrderError(RuntimeError):
    pass


def corner_of(header):
    first = header.lstrip().splitlines()[0].split()
    if len(first) < 2 or first[0] != "*" or first[1] not in SPEEDUP:
        raise OrderError(f"cannot tell the corner from the header line {first!r}")
    return first[1]


def patterns(cycles, seed=3):
    data = prbs7(4 * cycles).reshape(cycles, 4)
    rng = np.random.default_rng(seed)
    edges = rng.integers(0, 2, size=(cycles, 4))
    late = rng.integers(0, 2, size=(cycles, 8))
    return data, edges, late


def pwl_source(name, node, phase, values, late, settle, base):
    """The latch stand-in is an inverter, so the source carries the inverted level."""
    points = [(0.0, 1)]
    level = 0
    for n, value in enumerate(values):
        if value == level:
            continue
        t = FIRST + phase * STEP + n * PERIOD + base + settle[late[n]] - RAMP / 2
        points += [(t, 1 - level), (t + RAMP, 1 - value)]
        level = value
    text = " ".join(f"{t:.5e} {{{'vdd' if high else '0'}}}" for t, high in points)
    return f"v{name} {node} 0 pwl({text})"


def inputs(corner, data, edges, late):
    scale = SPEEDUP[corner]
    base = CLOCK_EDGE / 2 + CLOCK_BUFFER[corner]
    lines = []
    for i in range(4):
        settle = tuple(s * scale for s in SETTLE_SS["data"])
        lines.append(pwl_source(f"d{i}", f"dsrc{i}", DATA_PHASE[i], data[:, i], late[:, i], settle, base))
        settle = tuple(s * scale for s in SETTLE_SS["edge"])
        lines.append(pwl_source(f"e{i}", f"esrc{i}", EDGE_PHASE[i], edges[:, i], late[:, 4 + i], settle, base))
    return "\n".join(lines) + "\n"


def rising(t, v, level):
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def check_order(waves, vdd_level, data, edges):
    """Compare every output word with the bits it must hold; returns (errors, checked, spread)."""
    t = waves["time"]
    clock = rising(t, waves["v(clk2g)"], vdd_level / 2)
    if clock.size < 4:
        raise OrderError(f"clk2g rose only {clock.size} times")
    errors = checked = 0
    latest = 0.0
    for edge in clock:
        c0 = int(np.floor((edge - FIRST - 2e-12) / PERIOD))
        first, second = c0 - 3, c0 - 2
        if first < 1 or second >= len(data) or edge + 0.45 * 2 * PERIOD > t[-1]:
            continue
        expected_d = np.r_[data[first], data[second]]
        expected_e = np.r_[edges[first], edges[second]]
        at = edge + 0.45 * 2 * PERIOD
        for j in range(8):
            for name, expected in ((f"v(dout{j})", expected_d[j]), (f"v(eout{j})", expected_e[j])):
                wave = waves[name]
                value = np.interp(at, t, wave)
                if abs(value - vdd_level / 2) < 0.3 * vdd_level:
                    raise OrderError(f"{name} is at {value:.3f} V, not a logic level, at {at:.4e}")
                errors += int((value > vdd_level / 2) != bool(expected))
                checked += 1
                # last crossing of this output within the cycle after the clock edge
                window = (t > edge - 0.1 * PERIOD) & (t < edge + 2 * PERIOD - 0.1 * PERIOD)
                w = wave[window]
                cross = np.nonzero(np.diff(np.sign(w - vdd_level / 2)) != 0)[0]
                if cross.size:
                    latest = max(latest, t[window][cross[-1]] - edge)
    if checked == 0:
        raise OrderError("no output word could be checked")
    return errors, checked, latest


def divider_deck(context, state):
    """Divider alone from a forced state of its three flops (1 = node high)."""
    header, cells = context
    levels = " ".join(f"v(xdiv.{node})={{{'vdd' if bit else 0}}}"
                      for node, bit in zip(("half_n", "qa_n", "qb_n"), state))
    return "\n".join([
        "* divider start-up", header, cells, "vdd vdd 0 {vdd}",
        f"vph0 pre0 0 pulse({{vdd}} 0 100p 15p 15p {PERIOD / 2 - 15e-12:.4e} {PERIOD:.4e})",
        "Npck0 ck0 pre0 vdd vdd pmos_lvt l=20n nfin=6",
        "Nnck0 ck0 pre0 0 0 nmos_lvt l=20n nfin=4",
        "xdiv ck0 clk2g clk500 vdd 0 divider",
        "Cld2g clk2g 0 {4f*capacitor_scale}",
        "Cw_ck0 ck0 0 {3f*capacitor_scale*wire_scale}",
        "Cw_clk2g clk2g 0 {2f*capacitor_scale*wire_scale}",
        "Cw_clk500 clk500 0 {2f*capacitor_scale*wire_scale}",
        f".ic {levels}",
        ".tran 1p 5n 0 1p", ".control", "run", "write divider.raw v(ck0) v(clk2g) v(clk500)",
        ".endc", ".end", ""])


def check_divider(waves, vdd_level):
    """Periods of clk2g and clk500 after the first nanosecond, and clk500's lag on clk2g."""
    t = waves["time"]
    ck = rising(t, waves["v(ck0)"], vdd_level / 2)
    half = rising(t, waves["v(clk2g)"], vdd_level / 2)
    quarter = rising(t, waves["v(clk500)"], vdd_level / 2)
    half, quarter = half[half > 1e-9], quarter[quarter > 1e-9]
    if half.size < 4 or quarter.size < 1:
        raise OrderError("the divider did not start")
    half_period = np.diff(half)
    if np.max(np.abs(half_period - 2 * PERIOD)) > 1e-12:
        raise OrderError(f"clk2g periods {half_period} are not 500 ps")
    if quarter.size >= 2 and np.max(np.abs(np.diff(quarter) - 8 * PERIOD)) > 1e-12:
        raise OrderError(f"clk500 periods {np.diff(quarter)} are not 2 ns")
    lag = np.array([q - half[half <= q][-1] for q in quarter if np.any(half <= q)])
    delay = np.array([h - ck[ck <= h][-1] for h in half])
    return float(np.max(lag)), float(np.max(delay))


def divider_startup(context, workdir):
    """Start the divider from all eight flop states; returns (failures, clk500 lag, clk2g delay)."""
    header, _ = context
    vdd_level = float(spice.corners()[corner_of(header)].vdd)
    failures, lags, delays = 0, [], []
    for index in range(8):
        state = [(index >> bit) & 1 for bit in (2, 1, 0)]
        folder = Path(workdir) / f"divider_{index}"
        try:
            spice.run(divider_deck(context, state), folder, name="divider")
            lag, delay = check_divider(spice.read_raw(folder / "divider.raw"), vdd_level)
        except OrderError as exc:
            print(f"divider from state {state}: {exc}", file=sys.stderr)
            failures += 1
            continue
        lags.append(lag)
        delays.append(delay)
    return failures, max(lags, default=float("nan")), max(delays, default=float("nan"))


def run(context, workdir):
    header, cells = context
    corner = corner_of(header)
    vdd_level = float(spice.corners()[corner].vdd)
    data, edges, late = patterns(CYCLES)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "demux_inputs.sp").write_text(inputs(corner, data, edges, late))
    deck = "* demux12 order\n" + header + cells + "\n" + DECK.read_text().split("\n", 1)[1]
    spice.run(deck, workdir, name="demux_order")
    waves = spice.read_raw(workdir / "demux_order.raw")
    ck0 = rising(waves["time"], waves["v(ck0)"], vdd_level / 2)
    buffer = np.median(ck0 - FIRST - CLOCK_EDGE / 2 - PERIOD * np.round((ck0 - FIRST) / PERIOD))
    if abs(buffer - CLOCK_BUFFER[corner]) > CLOCK_BUFFER_TOLERANCE:
        raise OrderError(f"phase inverter delay {buffer * 1e12:.1f} ps, the inputs assume "
                         f"{CLOCK_BUFFER[corner] * 1e12:.1f} ps")
    return check_order(waves, vdd_level, data, edges)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff when run outside signoff")
    parser.add_argument("--workdir", default="runs/tmp/demux_order")
    args = parser.parse_args()
    context = spice.context()
    if context is None:
        if args.corner is None:
            parser.error("give --corner outside signoff")
        context = (spice.header(args.corner), spice.cells(CELLS))
    errors, checked, latest = run(context, args.workdir)
    failures, lag, delay = divider_startup(context, Path(args.workdir) / "divider")
    print(f"order_errors = {errors}")
    print(f"bits_checked = {checked}")
    print(f"output_settle_ps = {latest * 1e12:.1f}")
    print(f"divider_start_failures = {failures}")
    print(f"clk2g_delay_ps = {delay * 1e12:.1f}")
    print(f"clk500_lag_ps = {lag * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OrderError, spice.SpiceError) as exc:
        print(f"demux_order failed: {exc}", file=sys.stderr)
        sys.exit(1)
