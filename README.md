# GAYLE

GAYLE is a 16 Gb/s NRZ receiver slice for the host link of an accelerator, designed on the
ASAP7 predictive FinFET models at 0.70 V. It takes the differential pad signal through a
100 ohm termination, two CTLE stages and two gain stages to eight quarter-rate StrongARM
samplers (four for data, four for edges), retimes their decisions in a transistor 1:2 demux
and builds a 32-bit word at 500 MHz in an RTL 1:4 deserializer. The sampling clock is a
four-stage differential ring at 4 GHz with eight phases half a UI apart, tuned by three band
bits and a 10-bit current DAC and steered by a bang-bang phase detector and a digital loop
filter.

```
 bench TX ── channel ── pad/ESD ─ rx_term ─ ctle ─ ctle ─ gain_stage ─ gain_stage ─┬─ 4 data samplers ─ SR ─┐
 400 mVppd   14 dB @ 8 GHz        100 ohm    (code)                                 └─ 4 edge samplers ─ SR ─┤
                                   cal                                                       demux12 (1:2, 2 GHz)
 bias ─ ring (4 diff stages, 8 phases) ─ clock_buffer x8 ─ samplers     divider ─ clk2g, clk500           │ 16 bits
         ^ band[2:0], current_dac[9:0]                                                         RTL deserializer (1:4)
         └────────── loop filter ─ bang-bang PD ─ (sequencer, PRBS, registers) ── word[31:0] ─────────────┘
```

## Results

The transistor lane at the typical corner carries PRBS7 from the bench transmitter through
the 14 dB channel into the slice and compares 127 bits after a 64-bit preamble with those
sent. Every figure below is from the lane bench (225 bits simulated a corner) in a whole
`signoff run signoff/gayle.toml` of this revision, as CI runs it, except where the source
column names a deck. The datasheet
(`doc/datasheet.rst`) has the full table.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Bit errors, 127 bits compared | 0 | 0 | 0 | 0 | schematic |
| Sampler-input eye height | 50 mV at ss | 766 mV | 647 mV | 806 mV | schematic |
| Sampler-input eye width | 0.40 UI at ss | 0.876 UI | 0.901 UI | 0.780 UI | schematic |
| Model eye height against the lane | 20% | 0.7% | 0.4% | 1.1% | model and schematic |
| Model eye width against the lane | 20% | 0.2% | 0.6% | 0.4% | model and schematic |
| Energy per bit, ring and clock buffers included | 1.3 pJ at tt | 0.30 pJ | 0.24 pJ | 0.40 pJ | schematic |
| Sampling phase error, first and last compared bits | 0.1 UI budget | 0.001, 0.013 UI | 0.018, 0.000 UI | 0.003, 0.006 UI | schematic |
| Peaking at 8 GHz over 50 MHz, code 15 | 10 dB at ss | | 12.08 dB | | schematic, `peaking` deck |
| Differential return loss to 8 GHz | 10 dB | 14.03 dB | 12.11 dB | 15.01 dB | schematic, `return_loss` deck |

With doubled wire loads at ss the lane had no error in 127 bits, with an eye of 632 mV and
0.899 UI. A short run proves no low error rate, and ngspice's devices are silent in
transient, so these counts are counts on these bits only. Rows that are not met yet, and the
parts not built yet, are listed with their reasons in `signoff/pending`.

## Setting up and running

Two commands do all the set-up on a fresh machine of the project's kind (Debian with the
ASAP7 kit under `$PDK_ROOT`, ngspice 45, Verilator, Icarus and `signoff` installed):

| Command | What it does |
|---|---|
| `make lane` | Builds the co-simulation library and runs the transistor lane at the typical corner through `signoff sim` (about 12 CPU minutes). |
| `make review` | Runs the design-review decks that are too long for CI (demux bit order and ring tuning at ss and ff). |
| `make test` | Builds everything from source, runs the pytest suite, then `signoff run signoff/gayle.toml` whole. |

`.ci/run` installs the Python packages of `requirements.txt` and any missing Debian tools,
checks that the machine's own tools are present and calls `make test`.

## Sign-off

The project needs the machine's `signoff` command. It runs every bench at the corners of
`signoff/gayle.limits.toml` (a copy of the locked limits) and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. While rows remain open, the
run ends `SIGNOFF OPEN`, and every open row is listed with its reason in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One block a file as a hand-written SPICE subcircuit, and the levels above (`ring`, `sampler_bank`, `gayle_slice`) |
| `channel/` | Channel ladders, pad and ESD load, and the bench transmitter |
| `rtl/` | SystemVerilog of the slice logic (`gayle_logic`: deserializer, phase detector, two-gear loop filter, sequencer, frequency counter, watchdog, PRBS checker, registers) and the lane's co-simulation top |
| `tb/` | The cocotb testbench around the slice model, its training runner and the Icarus reset test |
| `model/` | The Python model, block characterisation and measurement code |
| `benches/` | ngspice decks and the lane command bench |
| `signoff/` | `gayle.toml`, the copied limits and the pending list |
| `tests/` | pytest for the measurement code, the model and the logic |
| `doc/` | Datasheet, design review, design notes, the sizing report (written by `model/sizing.py`) and the plots (written by `make plots`) |
