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

The slice trains itself. After reset the logic trims the eight samplers with `cal` high,
searches the ring's bands, sets the coarse DAC code from frequency counts against the
125 MHz reference, closes the phase loop, first on the coarse code and then on the fine
segment, then walks its own CTLE code from the edge samplers' votes and reports ready after
1024 error-free PRBS7 words. From then on the tracking loop carries its fine segment into
the coarse code, and `bias` shapes the ring's current against temperature, so the lock holds
as the die warms or cools and the supply moves (the `drift` bench). The `model` bench runs
that training with the real
SystemVerilog around a slice model whose parameters come from ngspice runs of the blocks at
the same corner. The transistor lane then runs on the codes that this training found, with
the model's ring table scaled by a settled run of the loaded slice: PRBS7 from the bench
transmitter through the 14 dB channel into the slice, 127 bits compared after a 64-bit
preamble (about 280 bits simulated a corner).

The figures below are from the whole `signoff run signoff/gayle.toml` of a clean-clone
`.ci/run` on commit 549a4eb, except where the source column names another run. The
datasheet (`doc/datasheet.rst`) has the full tables.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Bit errors, 127 bits compared | 0 | 0 | 0 | 0 | schematic, clean-clone CI run on 4e124f3 |
| Sampler-input eye height | 50 mV at ss | 691 mV | 616 mV | 769 mV | schematic, clean-clone CI run on 4e124f3 |
| Sampler-input eye width | 0.40 UI at ss | 0.880 UI | 0.896 UI | 0.935 UI | schematic, clean-clone CI run on 4e124f3 |
| Model eye height against the lane | 20% | 0.9% | 1.1% | 0.8% | model and schematic, clean-clone CI run on 4e124f3 |
| Model eye width against the lane | 20% | 0.24% | 0.21% | 0.13% | model and schematic, clean-clone CI run on 4e124f3 |
| Model linear eye at the second CTLE against the lane | 20% | 1.3% | 4.9% | 1.6% | model and schematic, clean-clone CI run on 4e124f3 |
| Energy per bit, ring and clock buffers included | 1.3 pJ at tt | 0.51 pJ | 0.41 pJ | 0.65 pJ | schematic, clean-clone CI run on 4e124f3 |
| Lane's ring against the model's ring table, scaled by the settled run | ±300 ppm (plan) | −35 ppm | −10 ppm | −41 ppm | schematic and model, clean-clone CI run on 4e124f3 |
| Sampling phase error at the first and last compared bit | ±0.1 UI (plan) | +0.010, −0.017 UI | +0.008, +0.020 UI | +0.020, +0.014 UI | schematic, clean-clone CI run on 4e124f3 |
| CTLE code adapted by the logic, and the peak-distortion pick | | 7, 8 | 0, 0 | 8, 8 | model and RTL, clean-clone CI run on 4e124f3 |
| Pattern-eye merit at the adapted code over the best code's, worst of 26 starts | 0.9 (plan) | 0.915 | 0.994 | 0.996 | model |
| Training from reset to ready with the CTLE walk, worst of 26 starts at ±300 ppm | 100 us | 58.7 us | 63.7 us | 59.5 us | model |
| PRBS errors after training at 0 C and at 100 C while the die moves over 0 to 100 C and the supply over 0.665 to 0.735 V (320 us a run) | 0 | 0, 0 | 0, 0 | 0, 0 | model, ring drift from schematic runs, `drift` bench in the clean-clone CI run on 4e124f3 |
| Sinusoidal jitter tolerance at 20 MHz, estimated 1e-12 | 0.2 UIpp | 0.50 UIpp | 0.58 UIpp | 0.61 UIpp | model |
| Logic bench cases failed, of 59 | 0 | 0 | | | RTL and model, clean-clone CI run on 4e124f3 |
| Decision-to-DAC latency from the demux's output, in clk500 cycles (loop budget 3) | | 3 | | | RTL and model |
| Peaking at 8 GHz over 50 MHz, code 15 | 10 dB at ss | 14.28 dB | 15.59 dB | | schematic, `peaking` deck (tt from `signoff sim` on 31d820a) |
| Differential return loss to 8 GHz | 10 dB | 14.03 dB | 12.11 dB | 15.01 dB | schematic, `return_loss` deck |
| Sampler offset after trim, worst of 8 seeds x 8 samplers | 8 mV | 5.07 mV | 5.53 mV | 5.83 mV | schematic, `offset` bench |
| The same with every wire load doubled | 8 mV | 5.18 mV | 5.36 mV | 4.95 mV | schematic, `offset` bench |
| Sampler raw offset sigma at code 16 | 16 mV (plan) | 14.7 mV | 14.7 mV | 15.1 mV | schematic, `offset` bench |
| Trim step, largest, and range, smaller side | 6 mV, 75 mV (plan) | 5.18, 72.0 mV | 5.27, 75.7 mV | 5.46, 73.9 mV | schematic, `offset` bench |
| Sampling clock duty at the samplers | | 62.0% | 60.0% | 63.5% | schematic, `offset` bench |
| Sampling phase from the preset with no error in 127 bits (7 errors at −0.45 UI) | | −0.4 to +0.45 UI | | | schematic, `make margins` and `make margin-edges` on 8b878fb (code 8, before the CTLE walk) |
| Margin on the 18 dB channel, estimated 1e-12 (stretch) | 0 | 688 mV, 0.33 UI | 473 mV, 0.35 UI | 419 mV, 0.28 UI | model |
| Merit at the adapted code over the best, 18 and 22 dB channels | 0.9 (plan) | 0.992, 0.994 | 1.000, 1.000 | 0.998, 1.000 | model, `reach` bench |
| Bit errors at 20 Gb/s, 127 bits compared (stretch) | 0 | 0 | | | schematic, clean-clone CI run on 4e124f3 |
| Logic through the stock OpenROAD flow: router violations, worst setup and hold slack at the slow and fast libraries with a 5% derate | 0, 0 ns | 0; slow 11.6 ps, 50 ps; fast 100 ps, 20 ps | | | routed logic, `flow` bench, clean-clone CI run on 4e124f3 |

With doubled wire loads at ss the lane had no error in 127 bits, with an eye of 596 mV and
0.895 UI (the same CI run). A short run proves no low error rate, and ngspice's devices are silent in
transient, so these counts are counts on these bits only. The model's rates are estimates
that assume the chain's integrated noise and 0.5 ps rms of random jitter. Rows that are not
met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`.

## Setting up and running

Two commands do all the set-up on a fresh machine of the project's kind (Debian with the
ASAP7 kit under `$PDK_ROOT`, ngspice 45, Verilator, Icarus and `signoff` installed):

| Command | What it does |
|---|---|
| `make lane` | Installs the Python packages of `requirements.txt` once (cocotb and pytest-xdist among them), builds the co-simulation library and runs the transistor lane at the typical corner through `signoff sim` (854 CPU seconds inside the clean-clone CI run on 4e124f3). |
| `make lane20` | Runs the 20 Gb/s stretch lane at the typical corner through `signoff sim` (579 CPU seconds inside the clean-clone CI run on 4e124f3, sharing the tt lane's characterisation). |
| `make review` | Runs the design-review decks that are too long for CI (demux bit order and ring tuning at ss and ff). |
| `make crossed` | Runs the blocks' shortest benches at the crossed corners (ss at 0 C, ff at 100 C and 0.665 V, R/C at 0.85 with ss and 1.15 with ff), outside CI, into `build/crossed/` (about 35 CPU minutes). |
| `make dac-mismatch` | Mismatch run of the current DAC over eight named seeds at tt, ss and ff, into `build/mismatch/` (about 9 CPU minutes). |
| `make ring-mismatch` | Mismatch run of the ring and clock buffers inside the slice over eight named seeds at tt, ss and ff (about 50 CPU minutes); it fails if the phase spacing misses its budget. |
| `make cal-prbs` | Offset trim with `cal` high on one mismatch draw, with quiet pads and with PRBS7 on the pads, at tt, ss and ff, into `build/cal/` (DR3). |
| `make cal-lane` | The lane's front end and samplers with `cal` high, a mismatch draw, the trimmed codes and the chain's own noise, ones fraction per sampler at tt, ss and ff (DR11). |
| `make code-change` | A CTLE code change from 8 to 0 with `cal` high on the offset bench's 40 chain draws at ss, and what it leaves at the sampler inputs 800 ns later (DR32). |
| `make sampler-sensitivity` | Each sampler device's threshold moved by its own sigma in turn at tt, and its share of the input-referred offset (DR31). |
| `make sampler-duty` | Measures the duty of the eight sampling clocks at their pins in the running slice at tt, ss and ff, how far each sampler's nodes sit below vdd as its clock rises, and one sampler's threshold after a 0 and after a 1 at the slice's duty and at 50%. |
| `make offset-codes` | The chain's offset with `cal` high at CTLE codes 0, 8 and 15 on the offset bench's 40 chain draws at tt, ss and ff, against half a trim step. |
| `make noise-codes` | The chain's noise at the sampler inputs referred to the pads at CTLE codes 0 to 15 at one corner (`NOISE_CORNER=tt` by default), with each device's share at the worst code; it fails above 1 mV. |
| `make adapt-check` | The transistor lane at tt on the 18 dB channel with the CTLE held at codes 5 and 13, and the CTLE vote sum of the transistor edge decisions beside the model's. Opposite signs that match the model's are the result sought; a miss is recorded, and the target fails only if a run failed. |
| `make lane18` | The transistor lane at tt on the 18 dB channel at the code that the logic adapts to, with the eye folded on that channel's own pulse. |
| `make margins` | Runs the transistor lane at tt with its sampling phase moved 0, ±0.2, ±0.3 and ±0.4 UI from the preset and with the transmitter at a half and a quarter of its swing, three runs at once into `build/margins/`, keeps its table as `doc/plots/margins_tt.csv`, draws `doc/plots/bathtub_tt.png` beside the model's bathtub and folds `doc/plots/eye_tt.png` from the run at the preset (outside CI; the scan on 8b878fb took 80 CPU minutes and 49 minutes of wall time at two runs at once on a loaded machine). It fails if any run failed, but not on bit errors. `make margin-edges` adds two lanes at ±0.45 UI to the same plot. |
| `make flow` | Places and routes `gayle_logic` with the kit's ORFS flow (`$FLOW_HOME`, by default `/opt/orfs/flow`) into `build/flow/` when the routed database is missing or older than the RTL and `flow/`, then prints its DRC count and its slack at the slow and fast libraries (2888 CPU seconds and 10.6 minutes of wall time from scratch on eight threads, `signoff sim` of the flow bench alone on the machine on 30d76bb). `make flow-plot` draws `doc/plots/logic_layout.png` from its GDS. |
| `make test` | Installs the Python packages, builds everything from source, runs the pytest suite, then `signoff run signoff/gayle.toml` whole. |

Every target that runs Python first installs the packages of `requirements.txt`, once for
each interpreter (`make python-packages`, stamped in `build/`). `.ci/run` installs any missing
Debian tools (pip among them), checks that the machine's own tools are present and calls
`make test`. pytest runs over every core.

## Sign-off

The project needs the machine's `signoff` command. It runs every bench at the corners of
`signoff/gayle.limits.toml` (a copy of the locked limits) and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. While rows remain open, the
run ends `SIGNOFF OPEN`, and every open row is listed with its reason in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One leaf cell a file as a hand-written SPICE subcircuit, and the levels above (`ring`, `sampler_bank`, `demux12`, `divider`, `gayle_slice`). The demux's and divider's flops are all one cell, `tspc_flop`. |
| `channel/` | Channel ladders, pad and ESD load, and the bench transmitter |
| `rtl/` | SystemVerilog of the slice logic (`gayle_logic`: deserializer, phase detector, two-gear loop filter, sequencer, frequency counter, watchdog, PRBS checker, registers) and the lane's co-simulation top |
| `tb/` | The cocotb testbench around the slice model, its training runner and the Icarus reset test |
| `model/` | The link model as equations: pulse response, fits, peak distortion, pattern eye, error-rate estimates, CTLE code choice, the trim search and the slice model for the logic bench, and the waveform measurements |
| `characterise/` | Block characterisation through ngspice at a corner (channel, chain, sampler, ring, mismatch draws and the offset bench's runs), the sizing script and the ngspice runner |
| `benches/` | ngspice decks and the lane command bench |
| `flow/` | The ORFS configuration and constraints of `gayle_logic`, the checks of its routed database and the layout plot's script |
| `signoff/` | `gayle.toml`, the copied limits and the pending list |
| `tests/` | pytest for the measurement code, the model and the logic |
| `doc/` | Datasheet, design review, design notes, the sizing report (written by `python3 -m characterise.sizing`) and the plots (written by `make plots`) |
