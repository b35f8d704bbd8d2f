"""Lane logic through ngspice d_cosim, checked against a cycle model, and its lint."""

import random
import subprocess
import tempfile
from bisect import bisect_right
from pathlib import Path

import pytest

from model import spice

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "rtl" / "lane_logic.so"
RUNS = Path("/tmp/rtl")

VDD = 0.7
CLK2G_PS = 500
CLK500_PS = 2000
FIRST_EDGE_PS = 100
DATA_DELAY_PS = 40
RESET_END_PS = 10_250
EDGE_PS = 10
BRIDGE_DELAY_PS = 1
COSIM_DELAY_PS = 10
FRACTION_BITS = 12
TRACK_PROPORTIONAL = 1
TRACK_INTEGRAL_SHIFT = 8
ACQUIRE_PROPORTIONAL = 8
ACQUIRE_INTEGRAL_SHIFT = 6

INPUTS = ([f"init_code{i}" for i in range(9, -1, -1)] + [f"eout{i}" for i in range(7, -1, -1)]
          + [f"dout{i}" for i in range(7, -1, -1)] + ["rst", "clk500", "clk2g"])
OUTPUTS = (["valid"] + [f"word{i}" for i in range(31, -1, -1)]
           + [f"dac_code{i}" for i in range(9, -1, -1)])


class VcdError(RuntimeError):
    pass


# VCD reading

def read_vcd(path):
    """Return {signal: (times in s, values)} from an eprvcd file."""
    path = Path(path)
    if not path.is_file():
        raise VcdError(f"VCD file {path} is missing")
    names, changes, scale, time, body = {}, {}, None, None, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not body:
            fields = line.split()
            if fields[0] == "$timescale":
                units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
                text = "".join(fields[1:-1]) if fields[-1] == "$end" else "".join(fields[1:])
                digits = text.rstrip("munpfs")
                unit = text[len(digits):]
                if not digits.isdigit() or unit not in units:
                    raise VcdError(f"{path}:{number}: bad timescale {line!r}")
                scale = int(digits) * units[unit]
            elif fields[0] == "$var":
                if len(fields) < 6 or fields[2] != "1":
                    raise VcdError(f"{path}:{number}: bad variable {line!r}")
                names[fields[3]] = fields[4]
                changes[fields[4]] = ([], [])
            elif fields[0] == "$enddefinitions":
                body = True
            continue
        if line.startswith("$"):
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise VcdError(f"{path}:{number}: bad time {line!r}")
            time = int(line[1:])
            continue
        value, code = line[0], line[1:]
        if value not in "01xzXZ" or code not in names:
            raise VcdError(f"{path}:{number}: unparsed line {line!r}")
        times, values = changes[names[code]]
        times.append((time or 0) * scale)
        values.append(value.lower())
    if not body or scale is None or not names:
        raise VcdError(f"{path}: no definitions or timescale")
    return changes


def bit_at(changes, name, time):
    if name not in changes:
        raise VcdError(f"signal {name} is not in the VCD")
    times, values = changes[name]
    index = bisect_right(times, time) - 1
    if index < 0 or values[index] not in "01":
        raise VcdError(f"signal {name} is not 0 or 1 at {time:.4g} s")
    return int(values[index])


def bus_at(changes, prefix, width, time):
    return sum(bit_at(changes, f"{prefix}{i}", time) << i for i in range(width))


# Cycle model of bbpd and loop_filter in the tracking gear

def vote_sum(data, edges, valid, last_data, last_edge, last_valid):
    total = 0
    for i in range(32):
        earlier = last_data if i == 0 else (data >> (i - 1)) & 1
        sample = last_edge if i == 0 else (edges >> (i - 1)) & 1
        later = (data >> i) & 1
        if valid and (i or last_valid) and earlier != later:
            total += 1 if sample == later else -1
    return total


def loop_codes(init_code, votes, proportional_step=TRACK_PROPORTIONAL,
               integral_shift=TRACK_INTEGRAL_SHIFT):
    """DAC code after each clock edge, for votes made just after the edge before."""
    top = (1 << (10 + FRACTION_BITS)) - 1
    integrator, modulator, codes = init_code << FRACTION_BITS, 0, []
    for vote in votes:
        fraction = integrator & ((1 << FRACTION_BITS) - 1)
        carry = (modulator + fraction) >> FRACTION_BITS
        proportional = proportional_step * ((vote > 0) - (vote < 0))
        code = min(max((integrator >> FRACTION_BITS) + carry + proportional, 0), 1023)
        modulator = (modulator + fraction) & ((1 << FRACTION_BITS) - 1)
        step = vote * (1 << (FRACTION_BITS - integral_shift))
        integrator = min(max(integrator + step, 0), top)
        codes.append(code)
    return codes


def expected_word(groups, edge_index):
    """The word framed for the clk500 edge that follows clk2g edge edge_index."""
    word = 0
    for k, group in enumerate(range(edge_index - 5, edge_index - 1)):
        word |= groups[group] << (8 * k)
    return word


# Deck

def run_lane_logic(data_groups, edge_groups, init_code, lag_ps=30, name="lane_logic"):
    """Co-simulate lane_logic and return the VCD changes and the clk500 edge times."""
    if not LIBRARY.is_file():
        raise FileNotFoundError(f"{LIBRARY} is missing, run make cosim")
    count = len(data_groups)
    stop_ps = FIRST_EDGE_PS + (count - 2) * CLK2G_PS

    # Group g is on dout from just after clk2g edge g - 1 to just after edge g
    rows = []
    for group in range(count):
        time_ps = 0 if group == 0 else FIRST_EDGE_PS + (group - 1) * CLK2G_PS + DATA_DELAY_PS
        bits = ([(init_code >> i) & 1 for i in range(9, -1, -1)]
                + [(edge_groups[group] >> i) & 1 for i in range(7, -1, -1)]
                + [(data_groups[group] >> i) & 1 for i in range(7, -1, -1)])
        rows.append(f"{time_ps}e-12 " + " ".join(f"{bit}s" for bit in bits))

    # Sources cross vdd/2 half an edge after their delay
    half = EDGE_PS / 2
    deck = f"""lane_logic co-simulation
vclk2g clk2g_a 0 pulse(0 {VDD} {FIRST_EDGE_PS - half}p {EDGE_PS}p {EDGE_PS}p {CLK2G_PS / 2 - EDGE_PS}p {CLK2G_PS}p)
vclk500 clk500_a 0 pulse(0 {VDD} {FIRST_EDGE_PS + lag_ps - half}p {EDGE_PS}p {EDGE_PS}p {CLK500_PS / 2 - EDGE_PS}p {CLK500_PS}p)
vrst rst_a 0 pwl(0 {VDD} {RESET_END_PS - half}p {VDD} {RESET_END_PS + half}p 0)
aclocks [clk2g_a clk500_a rst_a] [clk2g clk500 rst] clock_bridge
.model clock_bridge adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay={BRIDGE_DELAY_PS}p fall_delay={BRIDGE_DELAY_PS}p)
apattern [{" ".join(INPUTS[:-3])}] pattern
.model pattern d_source(input_file="pattern.txt")
alane_logic [{" ".join(INPUTS)}] [{" ".join(OUTPUTS)}] lane_logic
.model lane_logic d_cosim(simulation="{LIBRARY}" delay={COSIM_DELAY_PS}p)
.tran 1p {stop_ps}p 0 1p
.control
run
eprvcd clk2g clk500 rst {" ".join(OUTPUTS)} > lane_logic.vcd
.endc
.end
"""
    RUNS.mkdir(parents=True, exist_ok=True)
    workdir = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=RUNS))
    (workdir / "pattern.txt").write_text("\n".join(rows) + "\n")
    log, _ = spice.run(deck, workdir, timeout=600, name=name)
    if "warning" in log.lower():
        raise spice.SpiceError(f"d_cosim warned in {workdir}")
    changes = read_vcd(workdir / "lane_logic.vcd")
    clk500_times, clk500_values = changes["clk500"]
    rises = [t for t, v, previous in zip(clk500_times[1:], clk500_values[1:], clk500_values)
             if v == "1" and previous == "0"]
    if len(rises) < (stop_ps - FIRST_EDGE_PS) // CLK500_PS - 1:
        raise VcdError(f"only {len(rises)} clk500 edges in {workdir}")
    return changes, rises


def observed(changes, rises):
    """Valid, word and DAC code just before each clk500 edge, for the edge before it."""
    rows = []
    for edge, following in zip(rises, rises[1:]):
        time = following - 100e-12
        rows.append((edge, bit_at(changes, "valid", time), bus_at(changes, "word", 32, time),
                     bus_at(changes, "dac_code", 10, time)))
    return rows


def edge_index(time):
    """clk2g edge number of the clk500 edge at time."""
    return round((time * 1e12 - FIRST_EDGE_PS) / CLK2G_PS)


def check_against_model(data_groups, edge_groups, init_code, rows):
    """Compare words and codes with the cycle model; return the observed codes."""
    votes = []
    last = (0, 0, 0)
    for edge, valid, word, _ in rows:
        index = edge_index(edge)
        data = expected_word(data_groups, index)
        edges = expected_word(edge_groups, index)
        if valid:
            assert word == data, f"word at {edge * 1e9:.3f} ns"
        votes.append(vote_sum(data, edges, valid, *last))
        last = (data >> 31, edges >> 31, valid)
    valid_rows = [row for row in rows if row[1]]
    assert valid_rows, "no valid word"
    first = rows.index(valid_rows[0])
    assert all(row[1] for row in rows[first:]), "valid dropped"
    assert rows[first][0] > RESET_END_PS * 1e-12

    # Votes are zero until the first valid word, so the model starts at the reset code
    codes = loop_codes(init_code, votes)
    observed_codes = [row[3] for row in rows]
    assert observed_codes[1:] == codes[:-1]
    return observed_codes


def random_groups(count, seed):
    generator = random.Random(seed)
    return [generator.getrandbits(8) for _ in range(count)]


# Tests

@pytest.fixture(scope="module")
def library():
    result = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert LIBRARY.is_file()
    return LIBRARY


def test_vcd_reader_known_answer(tmp_path):
    path = tmp_path / "known.vcd"
    path.write_text("$timescale 1 ps $end\n$var wire 1 ! a $end\n$var wire 1 \" b $end\n"
                    "$enddefinitions $end\n$dumpvars\n0!\n1\"\n$end\n#100\n1!\n#250\n0\"\n")
    changes = read_vcd(path)
    assert bit_at(changes, "a", 99e-12) == 0
    assert bit_at(changes, "a", 100e-12) == 1
    assert bit_at(changes, "b", 249e-12) == 1
    assert bit_at(changes, "b", 251e-12) == 0


def test_vcd_reader_rejects_bad_input(tmp_path):
    with pytest.raises(VcdError):
        read_vcd(tmp_path / "missing.vcd")
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text("$timescale 1 ps $end\n$var wire 1 ! a $end\n$enddefinitions $end\n"
                       "#0\n0!\n#10\n1?\n")
    with pytest.raises(VcdError):
        read_vcd(garbled)
    empty = tmp_path / "empty.vcd"
    empty.write_text("$timescale 1 ps $end\n")
    with pytest.raises(VcdError):
        read_vcd(empty)
    good = tmp_path / "good.vcd"
    good.write_text("$timescale 1 ps $end\n$var wire 1 ! a $end\n$enddefinitions $end\n#5\nx!\n")
    changes = read_vcd(good)
    with pytest.raises(VcdError):
        bit_at(changes, "a", 1e-12)
    with pytest.raises(VcdError):
        bit_at(changes, "a", 10e-12)
    with pytest.raises(VcdError):
        bit_at(changes, "b", 10e-12)


def test_model_votes_and_codes_known_answer():
    # Alternating data with the edge sample equal to the later bit: all 32 pairs vote late
    assert vote_sum(0xAAAAAAAA, 0x55555555, 1, 1, 0, 1) == 32
    assert vote_sum(0xAAAAAAAA, 0xAAAAAAAA, 1, 1, 1, 1) == -32
    assert vote_sum(0xAAAAAAAA, 0x55555555, 1, 1, 0, 0) == 31
    assert vote_sum(0xAAAAAAAA, 0x55555555, 0, 1, 0, 1) == 0
    # One pair across the word boundary, 1 then 0 with the edge sample 0: late
    assert vote_sum(0x00000000, 0x00000000, 1, 1, 0, 1) == 1
    assert vote_sum(0x00000000, 0x00000000, 1, 1, 1, 1) == -1
    # 32 late votes add 1/8 LSB a cycle on top of one LSB of proportional step
    assert loop_codes(500, [32] * 12) == [501] * 4 + [502, 501] + [502] * 5 + [503]
    assert loop_codes(500, [-32] * 12) == [499, 498, 499, 499, 498, 499] + [498] * 5 + [497]
    assert loop_codes(1023, [32] * 4) == [1023] * 4
    assert loop_codes(0, [-32] * 4) == [0] * 4


def test_words_and_codes_match_model(library):
    data_groups = random_groups(160, seed=7)
    edge_groups = random_groups(160, seed=8)
    changes, rises = run_lane_logic(data_groups, edge_groups, 665, name="random")
    rows = observed(changes, rises)
    check_against_model(data_groups, edge_groups, 665, rows)
    assert sum(row[1] for row in rows) >= 30


def test_words_do_not_depend_on_clk500_lag(library):
    data_groups = random_groups(80, seed=11)
    edge_groups = random_groups(80, seed=12)
    results = []
    for lag_ps in (0, 30, 60):
        changes, rises = run_lane_logic(data_groups, edge_groups, 300, lag_ps, name=f"lag{lag_ps}")
        rows = observed(changes, rises)
        check_against_model(data_groups, edge_groups, 300, rows)
        results.append([(edge_index(row[0]), row[1], row[2], row[3]) for row in rows])
    assert results[0] == results[1] == results[2]


def test_code_is_init_code_during_reset(library):
    data_groups = [0xAA] * 40
    edge_groups = [0x55] * 40
    changes, rises = run_lane_logic(data_groups, edge_groups, 665, name="reset")
    for time_ps in range(2 * COSIM_DELAY_PS, RESET_END_PS, 250):
        assert bus_at(changes, "dac_code", 10, time_ps * 1e-12) == 665
        assert bit_at(changes, "valid", time_ps * 1e-12) == 0


@pytest.mark.parametrize("edge_pattern, init_code, direction", [
    (0x55, 665, +1),
    (0xAA, 665, -1),
    (0x55, 1020, +1),
    (0xAA, 3, -1),
])
def test_code_follows_votes(library, edge_pattern, init_code, direction):
    # Alternating data, with each edge sample equal to the later bit (0x55, clock late)
    # or to the earlier bit (0xAA, clock early)
    data_groups = [0xAA] * 240
    edge_groups = [edge_pattern] * 240
    changes, rises = run_lane_logic(data_groups, edge_groups, init_code,
                                    name=f"votes_{init_code}_{edge_pattern:02x}")
    codes = check_against_model(data_groups, edge_groups, init_code, observed(changes, rises))
    rail = 1023 if direction > 0 else 0
    expected = min(max(init_code + direction * 6, 0), 1023)
    assert codes[0] == init_code
    assert direction * (codes[-1] - expected) >= 0
    assert min(codes) >= min(init_code, rail) and max(codes) <= max(init_code, rail)


def run_loop_filter(votes, init_code, tracking):
    """Run loop_filter alone under Icarus; return the reset codes and the code after each edge."""
    RUNS.mkdir(parents=True, exist_ok=True)
    workdir = Path(tempfile.mkdtemp(prefix="loop_filter_", dir=RUNS))
    (workdir / "votes.txt").write_text("\n".join(str(vote) for vote in votes) + "\n")
    sources = [ROOT / "tests" / "cases" / "rtl_loop_filter_tb.sv", ROOT / "rtl" / "loop_filter.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(workdir / "tb.vvp")]
                              + [str(path) for path in sources], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(workdir / "tb.vvp"), f"+votes={workdir / 'votes.txt'}",
                             f"+init={init_code}", f"+tracking={int(tracking)}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    reset, codes = [], []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("reset", "code"):
            (reset if fields[0] == "reset" else codes).append(int(fields[1]))
        elif line.strip() and "$finish called" not in line:
            raise AssertionError(f"unparsed line {line!r}")
    assert len(codes) == len(votes)
    return reset, codes


@pytest.mark.parametrize("tracking, proportional_step, integral_shift, rise", [
    (False, ACQUIRE_PROPORTIONAL, ACQUIRE_INTEGRAL_SHIFT, 28),
    (True, TRACK_PROPORTIONAL, TRACK_INTEGRAL_SHIFT, 6),
])
def test_loop_filter_gears(tracking, proportional_step, integral_shift, rise):
    generator = random.Random(5)
    votes = ([32] * 40 + [-32] * 40 + [0] * 5
             + [generator.randint(-20, 24) for _ in range(150)] + [-32] * 200)
    for init_code in (1015, 700, 5):
        reset, codes = run_loop_filter(votes, init_code, tracking)
        assert reset == [init_code, init_code]
        assert codes == loop_codes(init_code, votes, proportional_step, integral_shift)
    # 40 cycles of 32 late votes: the proportional step plus 40 * 32 / 2^shift LSB
    assert abs(codes[39] - 5 - rise) <= 1


def test_lint_is_clean():
    result = subprocess.run(["make", "--no-print-directory", "rtl-lint"], cwd=ROOT,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output
    assert output.count("lint ") == len(list((ROOT / "rtl").glob("*.sv")))


def test_iverilog_compiles():
    result = subprocess.run(["make", "--no-print-directory", "rtl-iverilog"], cwd=ROOT,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    lines = [line for line in output.splitlines() if line.strip()]
    assert lines and all(line.startswith("iverilog ") for line in lines), output
