GAYLE datasheet
===============

GAYLE is a 16 Gb/s NRZ receiver slice on the ASAP7 predictive FinFET models. It is a
pre-layout design: every figure below comes from ngspice on the schematic netlists or from
the Python model, as the source column says, and none from an extracted layout.

Operating conditions
--------------------

=================  ============================================================
Supply             0.70 V (0.665 V at ss, 0.735 V at ff)
Temperature        27 C at tt, 100 C at ss, 0 C at ff
Passives           ideal, scaled by 1.15 at ss and 0.85 at ff
Wire loads         0.15 fF local, 1 fF between blocks, 4 fF per side on the sampler
                   bus, 3 fF on each clock phase, 2 fF on each demux or divider clock,
                   all doubled in the ``wire_scale = 2`` runs
Bit rate           16 Gb/s (UI 62.5 ps), ring at 4 GHz, word clock 500 MHz
Channel            the project's own 14 dB RLGC ladder with 150 fF of pad and ESD at
                   each end, driven by a 400 mVppd bench transmitter with 15 ps edges
=================  ============================================================

Slice ports
-----------

======================  =======  ============================================================
Port                    Kind     Function
======================  =======  ============================================================
padp, padn              analog   differential input, 100 ohm termination
iref                    analog   20 uA reference current into the slice
cal                     digital  high disconnects the chain from the pads for offset trim
band[2:0]               digital  ring band, 0 the fastest
coarse[9:0]             digital  ring DAC coarse code, higher is faster, set by training and held
fine[30:0]              digital  ring DAC fine thermometer (31 equal units), moved by the tracking loop
ctle[3:0]               digital  CTLE code, 15 the most peaking
td<i>[4:0], te<i>[4:0]  digital  trim of data and edge sampler i, offset binary, 16 near zero
dout[7:0], eout[7:0]    digital  data and edge decisions at 2 GHz, dout0 the earliest
clk2g, clk500           digital  divided clocks for the deserializer and the logic
======================  =======  ============================================================

Measured figures
----------------

The lane figures come from the ``lane`` bench, which trains on the model, presets the ring
phase and simulates 225 bits of PRBS7 on the transistor slice, of which 127 after a 64-bit
preamble are compared. The figures are those of a whole ``signoff run signoff/gayle.toml``
on this revision, as CI runs it, which runs the lane at the four corners of the table.
A short run proves no low error rate, and ngspice's devices are silent in transient, so the
error counts are counts on these bits only.

=============================================  ==========  =========  =========  ===========  =========  ===================
Figure                                         Limit       tt         ss         ss, wire x2  ff         Source
=============================================  ==========  =========  =========  ===========  =========  ===================
Bit errors, 127 bits compared                  0           0          0          0            0          schematic
Sampler-input eye height (mV)                  50 at ss    766        647        632          806        schematic
Sampler-input eye width (UI)                   0.40 at ss  0.876      0.901      0.899        0.780      schematic
Model eye height (mV)                                      761        644        632          796        model
Model eye width (UI)                                       0.877      0.906      0.904        0.777      model
Model against lane, height (%)                 20          0.7        0.4        0.0          1.1        model and schematic
Model against lane, width (%)                  20          0.2        0.6        0.6          0.4        model and schematic
Energy (pJ/bit), ring and buffers included     1.3 at tt   0.30       0.24       0.25         0.40       schematic
Sampling phase error, first compared bit (UI)  0.1 budget  0.001      0.018      0.026        0.003      schematic
Sampling phase error, last compared bit (UI)   0.1 budget  0.013      0.000      -0.003       0.006      schematic
Sampler-input offset, first half (mV)                      2.4        4.8        5.6          2.6        schematic
Sampler-input offset, second half (mV)                     -0.6       -1.6       -2.0         -0.6       schematic
CTLE code, ring band, DAC code                             3, 5, 340  0, 4, 420  0, 2, 705    0, 6, 252  model
=============================================  ==========  =========  =========  ===========  =========  ===================

The same lane at ss with the run stopped 1.2 ns past the last eye centre counted 64 errors at the
demux outputs while its words had none, because the stream was one bit short (see the design
notes). The lane now runs 1.6 ns past it.

==============================================  ========  =====================================  ============================
Figure                                          Limit     Value                                  Source
==============================================  ========  =====================================  ============================
Peaking at 8 GHz over 50 MHz, code 15 (dB)      10 at ss  12.08 at ss                            schematic, peaking deck
Differential return loss to 8 GHz (dB)          10        14.03 at tt, 12.11 at ss, 15.01 at ff  schematic, return_loss deck
Pad signal at the CTLE input with cal high (%)  1         3e-4 at ss                             schematic, cal_leak deck
Ring start-up from the common-mode state (ns)             0.23 at ss                             schematic, ring_startup deck
Demux bit order over 272 bits (errors)          0         0 at ss                                schematic, demux_order bench
==============================================  ========  =====================================  ============================

The peaking and return-loss figures are signoff's figures of a whole ``signoff run``. The
cal leak, start-up and demux order figures come from ``signoff sim`` of each bench at ss,
and the first two also run in the pytest suite at tt, ss and ff.

What is not characterised yet
-----------------------------

Offset after trim over mismatch, training time and jitter tolerance wait for the offset
bench, the sequencer and the model bench. The list of open rows with their reasons is
``signoff/pending``.
