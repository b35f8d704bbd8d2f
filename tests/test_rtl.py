"""Lane logic through ngspice d_cosim against a cycle model, the loop filter's gears, and
lint and Icarus compiles of every logic module."""

import fcntl
import random
import shutil
import subprocess
import tempfile
from bisect import bisect_right
from pathlib import Path

import pytest

from characterise import spice
from model.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "rtl" / "lane_logic.so"
RUNS = Path("/tmp/rtl")
RTL_MODULES = sorted(path.stem for path in (ROOT / "rtl").glob("*.sv"))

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
FINE_BITS = 5
FINE_UNITS = 31
COARSE_BITS = 10
TRACK_PROPORTIONAL = 1
TRACK_INTEGRAL_SHIFT = 8
ACQUIRE_PROPORTIONAL = 3
ACQUIRE_INTEGRAL_SHIFT = 9

# The loop filter registers the word's vote sum straight into the code
LATENCY = 1

INPUTS = ([f"init_fine{i}" for i in range(FINE_BITS - 1, -1, -1)]
          + [f"eout{i}" for i in range(7, -1, -1)]
          + [f"dout{i}" for i in range(7, -1, -1)] + ["rst", "clk500", "clk2g"])
OUTPUTS = (["valid"] + [f"word{i}" for i in range(31, -1, -1)]
           + [f"fine{i}" for i in range(FINE_UNITS - 1, -1, -1)])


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


def thermometer_at(changes, prefix, units, time):
    """Code of a thermometer bus, which must have its lowest units on and no gap."""
    bits = [bit_at(changes, f"{prefix}{i}", time) for i in range(units)]
    code = sum(bits)
    if bits != [1] * code + [0] * (units - code):
        raise VcdError(f"{prefix} is not a thermometer code at {time:.4g} s: {bits}")
    return code


# Cycle model of bbpd and loop_filter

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
               integral_shift=TRACK_INTEGRAL_SHIFT, code_bits=FINE_BITS, enables=None,
               moves=None):
    """Code after each clock edge, for votes made just before it; a disabled edge holds.

    The proportional step follows the vote at the same edge, and the integrator takes each
    vote one edge later, whether or not that earlier edge was enabled. moves maps an edge's
    index to a recentre of that many codes, which moves code and integrator at that edge.
    """
    top = (1 << (code_bits + FRACTION_BITS)) - 1
    code_top = (1 << code_bits) - 1
    integrator, modulator, code, codes = init_code << FRACTION_BITS, 0, init_code, []
    held = 0
    for index, vote in enumerate(votes):
        if enables is None or enables[index]:
            fraction = integrator & ((1 << FRACTION_BITS) - 1)
            carry = (modulator + fraction) >> FRACTION_BITS
            proportional = proportional_step * ((vote > 0) - (vote < 0))
            move = (moves or {}).get(index, 0)
            code = min(max((integrator >> FRACTION_BITS) + carry + proportional + move, 0),
                       code_top)
            modulator = (modulator + fraction) & ((1 << FRACTION_BITS) - 1)
            step = held * (1 << (FRACTION_BITS - integral_shift)) + (move << FRACTION_BITS)
            integrator = min(max(integrator + step, 0), top)
        held = vote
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
        bits = ([(init_code >> i) & 1 for i in range(FINE_BITS - 1, -1, -1)]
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
    """Valid, word and fine code just before each clk500 edge, for the edge before it."""
    rows = []
    for edge, following in zip(rises, rises[1:]):
        time = following - 100e-12
        rows.append((edge, bit_at(changes, "valid", time), bus_at(changes, "word", 32, time),
                     thermometer_at(changes, "fine", FINE_UNITS, time)))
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

    # Votes are zero until the first valid word, so the model starts at the initial code
    codes = loop_codes(init_code, votes)
    observed_codes = [row[3] for row in rows]
    assert observed_codes[:LATENCY] == [init_code] * LATENCY
    assert observed_codes[LATENCY:] == codes[:-LATENCY]
    return observed_codes


def random_groups(count, seed):
    generator = random.Random(seed)
    return [generator.getrandbits(8) for _ in range(count)]


# Tests

@pytest.fixture(scope="module")
def library():
    # pytest-xdist workers would rebuild the library over each other, so one builds at a time
    (ROOT / "build").mkdir(exist_ok=True)
    with open(ROOT / "build" / "cosim.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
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
    # 32 late votes add 1/8 LSB a cycle, from the second edge, on top of one LSB of
    # proportional step
    assert loop_codes(16, [32] * 12) == [17] * 5 + [18, 17] + [18] * 5
    assert loop_codes(16, [-32] * 12) == [15, 15, 14, 15, 15, 14, 15] + [14] * 5
    assert loop_codes(31, [32] * 4) == [31] * 4
    assert loop_codes(0, [-32] * 4) == [0] * 4
    # The acquisition gear on the coarse code, and a hold
    assert loop_codes(500, [32] * 4, ACQUIRE_PROPORTIONAL, ACQUIRE_INTEGRAL_SHIFT,
                      COARSE_BITS) == [503] * 4
    assert loop_codes(1022, [32] * 2, ACQUIRE_PROPORTIONAL, ACQUIRE_INTEGRAL_SHIFT,
                      COARSE_BITS) == [1023] * 2
    assert loop_codes(16, [32] * 4, enables=[0, 1, 0, 1]) == [16, 17, 17, 17]


def test_words_and_codes_match_model(library):
    data_groups = random_groups(160, seed=7)
    edge_groups = random_groups(160, seed=8)
    changes, rises = run_lane_logic(data_groups, edge_groups, 21, name="random")
    rows = observed(changes, rises)
    check_against_model(data_groups, edge_groups, 21, rows)
    assert sum(row[1] for row in rows) >= 30


def test_words_do_not_depend_on_clk500_lag(library):
    data_groups = random_groups(80, seed=11)
    edge_groups = random_groups(80, seed=12)
    results = []
    for lag_ps in (0, 30, 60):
        changes, rises = run_lane_logic(data_groups, edge_groups, 9, lag_ps, name=f"lag{lag_ps}")
        rows = observed(changes, rises)
        check_against_model(data_groups, edge_groups, 9, rows)
        results.append([(edge_index(row[0]), row[1], row[2], row[3]) for row in rows])
    assert results[0] == results[1] == results[2]


def test_code_is_init_code_during_reset(library):
    data_groups = [0xAA] * 40
    edge_groups = [0x55] * 40
    changes, rises = run_lane_logic(data_groups, edge_groups, 23, name="reset")
    for time_ps in range(2 * COSIM_DELAY_PS, RESET_END_PS, 250):
        assert thermometer_at(changes, "fine", FINE_UNITS, time_ps * 1e-12) == 23
        assert bit_at(changes, "valid", time_ps * 1e-12) == 0


@pytest.mark.parametrize("edge_pattern, init_code, direction", [
    (0x55, 16, +1),
    (0xAA, 16, -1),
    (0x55, 29, +1),
    (0xAA, 2, -1),
])
def test_code_follows_votes(library, edge_pattern, init_code, direction):
    # Alternating data, with each edge sample equal to the later bit (0x55, clock late)
    # or to the earlier bit (0xAA, clock early)
    data_groups = [0xAA] * 240
    edge_groups = [edge_pattern] * 240
    changes, rises = run_lane_logic(data_groups, edge_groups, init_code,
                                    name=f"votes_{init_code}_{edge_pattern:02x}")
    codes = check_against_model(data_groups, edge_groups, init_code, observed(changes, rises))
    rail = (1 << FINE_BITS) - 1 if direction > 0 else 0
    expected = min(max(init_code + direction * 6, 0), (1 << FINE_BITS) - 1)
    assert codes[0] == init_code
    assert direction * (codes[-1] - expected) >= 0
    assert min(codes) >= min(init_code, rail) and max(codes) <= max(init_code, rail)


def run_loop_filter(votes, init_code, code_bits, proportional_step, integral_shift,
                    hold=(0, -1), recentre=0, recentre_at=-1, recentre_direction=0):
    """Run loop_filter alone under Icarus; return the reset and load codes and the code after
    each edge. Votes with an index in the hold range are given with enable low. With
    recentre_at set, a recentre pulse in recentre_direction comes every 50 edges from it."""
    RUNS.mkdir(parents=True, exist_ok=True)
    workdir = Path(tempfile.mkdtemp(prefix="loop_filter_", dir=RUNS))
    (workdir / "votes.txt").write_text("\n".join(str(vote) for vote in votes) + "\n")
    sources = [ROOT / "tests" / "cases" / "rtl_loop_filter_tb.sv", ROOT / "rtl" / "loop_filter.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(workdir / "tb.vvp"),
                               f"-Prtl_loop_filter_tb.CODE_BITS={code_bits}",
                               f"-Prtl_loop_filter_tb.PROPORTIONAL={proportional_step}",
                               f"-Prtl_loop_filter_tb.RECENTRE={recentre}"]
                              + [str(path) for path in sources], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(workdir / "tb.vvp"),
                             f"+votes={workdir / 'votes.txt'}",
                             f"+init={init_code}", f"+shift={integral_shift}",
                             f"+hold_first={hold[0]}", f"+hold_last={hold[1]}",
                             f"+recentre_at={recentre_at}",
                             f"+recentre_direction={recentre_direction}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    fixed, codes = {}, []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("reset", "load"):
            fixed[fields[0]] = int(fields[1])
        elif fields and fields[0] == "code":
            codes.append(int(fields[1]))
        elif line.strip() and "$finish called" not in line:
            raise AssertionError(f"unparsed line {line!r}")
    assert len(codes) == len(votes)
    return fixed, codes


@pytest.mark.parametrize("code_bits, proportional_step, integral_shift, inits, rise", [
    (COARSE_BITS, ACQUIRE_PROPORTIONAL, ACQUIRE_INTEGRAL_SHIFT, (1015, 700, 5), 5),
    (FINE_BITS, TRACK_PROPORTIONAL, TRACK_INTEGRAL_SHIFT, (30, 16, 1), 6),
])
def test_loop_filter_gears(code_bits, proportional_step, integral_shift, inits, rise):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    generator = random.Random(5)
    votes = ([32] * 40 + [-32] * 40 + [0] * 5
             + [generator.randint(-20, 24) for _ in range(150)] + [-32] * 200)
    hold = (100, 119)
    enables = [not hold[0] <= index <= hold[1] for index in range(len(votes))]
    for init_code in inits:
        fixed, codes = run_loop_filter(votes, init_code, code_bits, proportional_step,
                                       integral_shift, hold)
        assert fixed == {"reset": 1 << (code_bits - 1), "load": init_code}
        assert codes == loop_codes(init_code, votes, proportional_step, integral_shift,
                                   code_bits, enables)
        assert len(set(codes[hold[0]:hold[1] + 1])) == 1
    # 40 cycles of 32 late votes: the proportional step plus 40 * 32 / 2^shift LSB
    assert abs(codes[39] - inits[-1] - rise) <= 1


@pytest.mark.parametrize("direction", [-1, 1])
def test_loop_filter_recentre(direction):
    """Recentre pulses move code and integrator together by two codes, and none lands while
    the filter holds (pulses at 10, 60, 110 and 160, with 100 to 119 held)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    generator = random.Random(11)
    votes = [generator.randint(-6, 6) for _ in range(200)]
    hold = (100, 119)
    enables = [not hold[0] <= index <= hold[1] for index in range(len(votes))]
    moves = {index: 2 * direction for index in (10, 60, 160)}
    fixed, codes = run_loop_filter(votes, 16, FINE_BITS, TRACK_PROPORTIONAL, TRACK_INTEGRAL_SHIFT,
                                   hold, recentre=2, recentre_at=10, recentre_direction=direction)
    assert fixed == {"reset": 16, "load": 16}
    assert codes == loop_codes(16, votes, enables=enables, moves=moves)
    plain = loop_codes(16, votes, enables=enables)
    # three landed pulses of two codes, none of the held one, wherever no rail clips
    assert codes[-1] - plain[-1] == 6 * direction


def run_case(bench, sources, arguments, name, parameters=()):
    """Compile a testbench of tests/cases with rtl sources under Icarus and return its lines."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    RUNS.mkdir(parents=True, exist_ok=True)
    workdir = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=RUNS))
    files = [ROOT / "tests" / "cases" / bench] + [ROOT / "rtl" / source for source in sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(workdir / "tb.vvp"), *parameters]
                              + [str(path) for path in files], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(workdir / "tb.vvp"), *arguments],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split() for line in result.stdout.splitlines()
            if line.strip() and "$finish called" not in line]


def prbs_run(mode, words=12):
    lines = run_case("rtl_prbs_tb.sv", ["prbs_generator.sv", "prbs_checker.sv"],
                     [f"+words={words}", f"+mode={mode}"], f"prbs{mode}")
    sent = [int(fields[1], 16) for fields in lines if fields[0] == "word"]
    checks = [tuple(int(value) for value in fields[1:]) for fields in lines if fields[0] == "check"]
    if len(sent) + len(checks) != len(lines) or len(sent) != words or len(checks) != words:
        raise AssertionError(f"unparsed PRBS output {lines}")
    return sent, checks


def test_prbs_generator_matches_model():
    sent, checks = prbs_run(0)
    bits = prbs7(32 * len(sent))
    assert sent == [sum(int(bits[32 * word + i]) << i for i in range(32))
                    for word in range(len(sent))]
    assert checks == [(1, 1, 0)] * len(sent)


def test_prbs_checker_counts_dead_and_flipped_words():
    # A dead input is never clean, one error a word
    _, checks = prbs_run(1)
    assert checks == [(1, 0, count) for count in range(1, len(checks) + 1)]
    # One flipped bit is seen at its place and again six and seven bits later
    _, checks = prbs_run(2)
    assert [check[1] for check in checks] == [1] * 5 + [0] + [1] * 6
    assert checks[-1][2] == 3


@pytest.mark.parametrize("ppm", [0, 30000, -30000])
def test_freq_counter_counts_clk2g(ppm):
    period_ps = 500 / (1 + ppm * 1e-6)
    lines = run_case("rtl_freq_counter_tb.sv", ["freq_counter.sv"], [f"+period={period_ps:.6f}"],
                     f"freq_counter{ppm}")
    results = {fields[0]: (int(fields[1]), int(fields[2])) for fields in lines}
    assert sorted(results) == ["long", "queued", "short"] and len(lines) == 3
    assert abs(results["short"][0] - 4096 * (1 + ppm * 1e-6)) <= 1
    assert abs(results["long"][0] - 16384 * (1 + ppm * 1e-6)) <= 1
    # A start during a long count: only the later short count is reported
    assert abs(results["queued"][0] - 4096 * (1 + ppm * 1e-6)) <= 1
    # A short count takes its 2048 ns gate plus the crossings
    first_ns = results["short"][1] - 20
    assert 2048 <= first_ns <= 2048 + 120


def tool_output(command):
    """Output of a tool run from the repository root; a missing tool fails the test."""
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_every_module_is_in_the_makefile():
    code, output = tool_output(["make", "--no-print-directory", "-s", "rtl-sources"])
    assert code == 0, output
    listed = sorted(Path(name).stem for name in output.split())
    assert listed == RTL_MODULES


@pytest.mark.parametrize("module", RTL_MODULES)
def test_module_lint(module):
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL_MODULES]
    code, output = tool_output(["verilator", "--lint-only", "-Wall", "--top-module", module]
                               + sources)
    assert code == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


@pytest.mark.parametrize("module", RTL_MODULES)
def test_module_iverilog(module, tmp_path):
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL_MODULES]
    code, output = tool_output(["iverilog", "-g2012", "-Wall", "-s", module,
                                "-o", str(tmp_path / f"{module}.vvp")] + sources)
    assert code == 0, output
    assert not output.strip(), output


def test_lint_is_clean():
    code, output = tool_output(["make", "--no-print-directory", "rtl-lint"])
    assert code == 0, output
    assert "%Warning" not in output and "%Error" not in output
    assert output.count("lint ") == len(RTL_MODULES)


def test_iverilog_compiles():
    code, output = tool_output(["make", "--no-print-directory", "rtl-iverilog"])
    assert code == 0, output
    lines = [line for line in output.splitlines() if line.strip()]
    assert len(lines) == len(RTL_MODULES), output
    assert all(line.startswith("iverilog ") for line in lines), output


def adapt_run(start, split, below, above, hold=(-1, -1), long_reach=False):
    """ctle_adapt alone under Icarus: (code changes as (cycle, code), and the end)."""
    lines = run_case("rtl_ctle_adapt_tb.sv", ["ctle_adapt.sv"],
                     [f"+start={start}", f"+split={split}", f"+below={below}", f"+above={above}",
                      f"+hold_first={hold[0]}", f"+hold_last={hold[1]}", f"+long={int(long_reach)}"],
                     f"ctle_adapt{start}")
    starts = [fields for fields in lines if fields[0] == "start"]
    changes = [(int(fields[1]), int(fields[2])) for fields in lines if fields[0] == "step"]
    ends = [fields for fields in lines if fields[0] == "done"]
    if len(starts) != 1 or len(ends) != 1 or len(starts) + len(changes) + len(ends) != len(lines):
        raise AssertionError(f"unparsed ctle_adapt output {lines}")
    cycle, code, steps, rail, adapted, total = (int(value) for value in ends[0][1:])
    return [(int(starts[0][1]), int(starts[0][2]))] + changes, {
        "cycle": cycle, "code": code, "steps": steps, "rail": rail, "adapted": adapted, "total": total}


# 256 words a count and a dead band of +-192: +2 a word sums to +512 and -6 to -1536
@pytest.mark.parametrize("start, split, below, above, long_reach, codes, total", [
    # up past the sign change and back, because the upper code's sum is the larger
    (2, 6, 2, -6, False, [2, 3, 4, 5, 6, 5], -1536),
    # down past the sign change, keeping the lower code, whose sum is the smaller
    (9, 6, 2, -6, False, [9, 8, 7, 6, 5], 512),
    # in the dead band at once
    (11, 6, 0, 0, False, [11], 0),
    # to a rail at each end
    (13, 6, 2, 2, False, [13, 14, 15], 512),
    (15, 6, -2, -2, False, list(range(15, -1, -1)), -512),
    # long reach: through 15 into the third stage and back from 23, and down from 31
    (13, 23, 2, -6, True, list(range(13, 24)) + [22], -1536),
    (31, 20, 2, -6, True, list(range(31, 18, -1)), 512),
    # the whole joint range to its top rail, and a walk that stops at 15 without long reach
    (0, 31, 2, 2, True, list(range(32)), 512),
    (8, 31, 2, 2, False, list(range(8, 16)), 512),
])
def test_ctle_adapt_walks(start, split, below, above, long_reach, codes, total):
    changes, end = adapt_run(start, split, below, above, long_reach=long_reach)
    assert [code for _, code in changes] == codes
    rail = codes[-1] in (0, 31 if long_reach else 15) and below == above != 0
    assert end == {"cycle": end["cycle"], "code": codes[-1], "steps": len(codes) - 1, "rail": int(rail),
                   "adapted": 1, "total": total}
    # every settling wait and count fits in 1.3 us of the locked 500 MHz
    ends = [cycle for cycle, _ in changes[1:]] + [end["cycle"]]
    cycles = [later - earlier for (earlier, _), later in zip(changes, ends)]
    assert max(cycles) <= 650 and min(cycles) >= 256
    assert changes[1:] == [] or cycles[0] >= 512


def test_ctle_adapt_step_count_stops_at_31():
    # 31 steps up to the top and one back, because the sum at 31 is the larger
    changes, end = adapt_run(0, 31, 2, -6, long_reach=True)
    assert [code for _, code in changes] == list(range(32)) + [30]
    assert (end["code"], end["steps"], end["rail"], end["adapted"]) == (30, 31, 0, 1)
    # a 31-step walk fits the long-reach time-out of 17500 cycles
    assert 31 * 512 < end["cycle"] - changes[0][0] < 17000


def test_ctle_adapt_holds_when_run_is_low():
    changes, end = adapt_run(2, 6, 2, -6)
    held_changes, held_end = adapt_run(2, 6, 2, -6, hold=(1000, 1999))
    assert [code for _, code in held_changes] == [code for _, code in changes]
    assert held_end["cycle"] == end["cycle"] + 1000
    assert {**held_end, "cycle": 0} == {**end, "cycle": 0}


def sequencer_lines(adapt_after, clean=1, manual=0, long_reach=0, fine=16, carry_cycles=0):
    return run_case("rtl_sequencer_tb.sv", ["sequencer.sv"],
                    [f"+adapt_after={adapt_after}", f"+clean={clean}", f"+manual={manual}",
                     f"+long={long_reach}", f"+fine={fine}", f"+carry_cycles={carry_cycles}"],
                    f"sequencer{adapt_after}")


def sequencer_run(adapt_after, clean=1, manual=0, long_reach=0):
    """The sequencer alone under Icarus: [(cycle, state, fail_code)] at each state change."""
    lines = sequencer_lines(adapt_after, clean, manual, long_reach)
    changes = [tuple(int(value) for value in fields[1:]) for fields in lines if fields[0] == "state"]
    ends = [fields for fields in lines if fields[0] == "end"]
    if len(ends) != 1 or len(changes) + 1 != len(lines) or any(len(change) != 3 for change in changes):
        raise AssertionError(f"unparsed sequencer output {lines}")
    return changes


def carry_run(fine, carry_cycles):
    """State changes, carries [(cycle, coarse, up, down)] after ready, and (limit, coarse) at the end."""
    lines = sequencer_lines(1000, fine=fine, carry_cycles=carry_cycles)
    changes = [tuple(map(int, fields[1:])) for fields in lines if fields[0] == "state"]
    carries = [tuple(map(int, fields[1:])) for fields in lines if fields[0] == "carry"]
    limits = [tuple(map(int, fields[1:])) for fields in lines if fields[0] == "limit"]
    if (len(limits) != 1 or len(changes) + len(carries) + 2 != len(lines)
            or any(len(row) != 4 for row in carries)):
        raise AssertionError(f"unparsed sequencer output {lines}")
    return changes, carries, limits[0]


def test_sequencer_carries_into_coarse_until_its_top():
    """A fine integrator held at 24 after ready moves the coarse code up one every 33 cycles,
    each time with the fine segment recentred down, until 1023, and then reports the limit."""
    changes, carries, (limit, coarse) = carry_run(24, 18000)
    assert changes[-1][1:] == (6, 0)
    assert all((up, down) == (0, 1) for _, _, up, down in carries)
    codes = [code for _, code, _, _ in carries]
    assert codes == list(range(codes[0], codes[0] + len(codes)))
    assert codes[-1] == 1023 and coarse == 1023 and limit == 1
    cycles = [cycle for cycle, _, _, _ in carries]
    assert {later - earlier for earlier, later in zip(cycles, cycles[1:])} == {33}


def test_sequencer_carries_down_and_holds_in_the_middle():
    _, carries, (limit, coarse) = carry_run(8, 2000)
    assert len(carries) >= 55 and all((up, down) == (1, 0) for _, _, up, down in carries)
    codes = [code for _, code, _, _ in carries]
    assert codes == list(range(codes[0], codes[0] - len(codes), -1)) and coarse == codes[-1]
    assert limit == 0
    _, carries, (limit, coarse) = carry_run(9, 2000)
    assert carries == [] and limit == 0
    _, carries, _ = carry_run(23, 2000)
    assert carries == []


def state_cycles(changes, state):
    """Cycles from entering state to leaving it."""
    rows = [index for index, change in enumerate(changes) if change[1] == state]
    if len(rows) != 1 or rows[0] + 1 >= len(changes):
        raise AssertionError(f"state {state} not entered and left once in {changes}")
    return changes[rows[0] + 1][0] - changes[rows[0]][0]


@pytest.mark.parametrize("long_reach, cycles", [(0, 9000), (1, 17500)])
def test_sequencer_walk_time_out(long_reach, cycles):
    changes = sequencer_run(-1, long_reach=long_reach)
    assert [change[1] for change in changes] == [1, 2, 3, 4, 8, 7]
    assert changes[-1][2] == 0x70
    assert cycles <= state_cycles(changes, 8) <= cycles + 2


def test_sequencer_long_reach_fits_the_longest_walk():
    # 32 counts and a step back take 16770 cycles in ctle_adapt, which only long reach allows
    walked = sequencer_run(16800, long_reach=1)
    assert [change[1] for change in walked] == [1, 2, 3, 4, 8, 5, 6]
    assert all(change[2] == 0 for change in walked)
    assert 16800 <= state_cycles(walked, 8) <= 16803
    assert [change[1:] for change in sequencer_run(16800)][-2:] == [(8, 0), (7, 0x70)]


def test_sequencer_lock_time_out_skips_the_walk():
    changes = sequencer_run(1000, clean=0)
    assert [change[1] for change in changes] == [1, 2, 3, 4, 8, 5, 7]
    assert changes[-1][2] == 0x40
    assert 1000 <= state_cycles(changes, 8) <= 1003
    # acquisition and tracking share phase lock's 8000 cycles, the walk does not count
    assert 7999 <= state_cycles(changes, 4) + state_cycles(changes, 5) <= 8003


def test_sequencer_walks_unless_manual():
    walked = sequencer_run(1000)
    assert [change[1] for change in walked] == [1, 2, 3, 4, 8, 5, 6]
    assert all(change[2] == 0 for change in walked)
    assert 1024 <= state_cycles(walked, 5) <= 1026
    held = sequencer_run(-1, manual=1)
    assert [change[1] for change in held] == [1, 2, 3, 4, 5, 6]
