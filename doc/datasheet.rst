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

The lane figures come from the ``lane`` bench. It characterises the blocks at its corner,
trains the real logic around the slice model to find the CTLE, band, coarse, fine and trim
codes, presets the ring phase from the model's lock point and simulates 225 bits of PRBS7
on the transistor slice, of which 127 after a 64-bit preamble are compared. The figures are
those of a whole ``signoff run signoff/gayle.toml`` on this revision, as CI runs it, which
runs the lane at the four corners of the table. A short run proves no low error rate, and
ngspice's devices are silent in transient, so the error counts are counts on these bits
only.

==============================================  ==========  ===========  ===========  ============  ===========  ===================
Figure                                          Limit       tt           ss           ss, wire x2   ff           Source
==============================================  ==========  ===========  ===========  ============  ===========  ===================
Bit errors, 127 bits compared                   0           0            0            0             0            schematic
Word errors of the co-simulated deserializer                0 of 64      0 of 96      0 of 96       0 of 64      schematic
Sampler-input eye height (mV)                   50 at ss    746          631          615           784          schematic
Sampler-input eye width (UI)                    0.40 at ss  0.871        0.898        0.899         0.770        schematic
Model eye height (mV)                                       741          625          612           759          model
Model eye width (UI)                                        0.868        0.901        0.900         0.761        model
Model against lane, height (%)                  20          0.8          1.0          0.6           3.1          model and schematic
Model against lane, width (%)                   20          0.3          0.4          0.2           1.3          model and schematic
Eye height at the second CTLE (mV)                          233          227          217           206          schematic
Model linear eye at the second CTLE (mV)                    241          239          228           210          model
Model against lane, second CTLE (%)             20          3.3          5.5          4.9           2.0          model and schematic
Energy (pJ/bit), ring and buffers included      1.3 at tt   0.38         0.30         0.31          0.49         schematic
Sampling phase error, first compared bit (UI)   0.1 budget  -0.017       -0.008       -0.023        -0.005       schematic
Sampling phase error, last compared bit (UI)    0.1 budget  0.008        -0.026       -0.025        -0.013       schematic
Sampler-input offset, first half (mV)                       3.1          5.0          5.8           3.3          schematic
Sampler-input offset, second half (mV)                      -0.9         -1.8         -2.1          -0.8         schematic
Trained CTLE code, band, coarse, fine                       3, 3, 513,   0, 3, 650,   1, 0, 639,    0, 4, 539,   model and RTL
                                                            14           16           15            17
Trained trims, all eight samplers                           16           16           16            16           model and RTL
Training time of the lane's own start (us)                  48.9         48.9         49.4          48.8         model and RTL
==============================================  ==========  ===========  ===========  ============  ===========  ===================

The trims are all 16 because the lane's netlist carries no mismatch and its samplers'
offset with ``cal`` high is under a millivolt, within a trim step.

Model figures
-------------

The ``model`` bench characterises the blocks at its corner, runs the peak-distortion
budget on the linear eye and trains the real logic around the slice model from 16 starts:
the ring table scaled so that each of the eight bands in turn holds 4 GHz at its middle
coarse code, with the reference 300 ppm fast and 300 ppm slow. Every error rate is an
estimate that assumes the lane's PRBS7 pattern, Gaussian noise from the chain's integrated
``.noise``, 0.5 ps rms of random jitter, a residual offset of one trim step and 0.06 UI of
phase spacing error. The figures are those of the same whole ``signoff run``.

===================================================  ==========  ==========  ==========  ==========  ======
Figure                                               Limit       tt          ss          ff          Source
===================================================  ==========  ==========  ==========  ==========  ======
Training from reset to ready, worst of 16 (us)       100         49.7        50.0        49.8        model
Jitter tolerance at 20 MHz, estimated 1e-12 (UIpp)   0.2         0.57        0.59        0.46        model
Tracking error under 0.2 UIpp at 20 MHz (UIpp)                   0.238       0.239       0.251       model
Bang-bang dither in the tracking gear (UIpp)         0.04 plan   0.032       0.030       0.033       model
Eye width at the 1e-12 vertical threshold (UI)       0.50 plan   0.680       0.699       0.572       model
Sampler aperture, 80% of the weight (UI)             0.3 plan    0.197       0.313       0.120       model
Chosen CTLE code                                                 3           0           0           model
Linear eye height at the samplers (mV)                           1503        1032        1543        model
Noise at the samplers (mV rms)                                   13.5        10.1        16.0        model
Noise referred to the pads (uV rms)                  1000 plan   727         836         668         model
Vertical threshold at 1e-12 (mV)                     half eye    200         152         235         model
Trim step (mV)                                       6 plan      4.75        4.97        4.72        model
Frequency error entering the acquisition gear (ppm)              -559        -639        -564        model
Frequency error entering the tracking gear (ppm)                 -58         75          76        model
Frequency error at ready (ppm)                                   15          -13         -10          model
18 dB channel: voltage margin (mV), stretch          0           422         309         238         model
18 dB channel: timing margin (UI), stretch           0           0.136       0.209       -0.070      model
===================================================  ==========  ==========  ==========  ==========  ======

``doc/plots/training_tt.png`` shows the slowest start at tt of the same run (band 1 at
+300 ppm), drawn by ``benches/plot_training.py`` from the trace that the bench saved. The
gear-change errors are those of the worst of the 16 starts. The frequency acquisition
leaves up to 639 ppm, the 300 ppm of the reference plus about two coarse steps. That is
more than the acquisition gear's proportional step of three coarse LSB (about 570 ppm),
and its integrator pulls in the rest, so every start reached ready. The
18 dB timing margin is missed at ff, where the aperture is narrowest but the eye at
threshold on the 18 dB channel is only 0.24 UI wide. It is a stretch row and gates nothing.

Sampler offset and doubled wire loads
-------------------------------------

The ``offset`` bench draws eight chips from the named seeds of ``model/mismatch.py``: each
chain (bias, termination, both CTLEs and both gain stages, ``cal`` high) and eight
StrongARMs with their latches carry a ``delvtrand`` of 30 mV/sqrt(fins) on every device.
Each sampler sees its chain's DC output through the gain stage's load resistance, and the
sequencer's trim search runs on real transistor decisions from a previous 0 and a previous
1. The figures below are those of the same whole ``signoff run`` (schematic). The trim that
is in the design cannot lower the threshold by more than 9 to 46 mV, so many searches end
at code 0 and the residual is not finite. The offset rows are missed and listed in
``signoff/pending``, and at ff with normal wire loads the bench stopped on a time step too
small at the sampler's keeper delay line.

==============================================  ==========  ========  ========  ========  ========  ========
Figure                                          Limit       tt        tt, x2    ss        ss, x2    ff, x2
==============================================  ==========  ========  ========  ========  ========  ========
Residual offset after trim, worst (mV)          8           none      none      54.4      none      none
Searches flagged by the sequencer, of 128                   54        44        24        68        54
Chain offset sigma at the samplers (mV)         10 plan     8.32      8.32      7.07      7.07      8.98
Mean trim step, nominal sampler (mV)            6 plan      3.92      4.68      5.12      4.61      4.49
Largest single trim step (mV)                   6 plan      11.4      12.8      11.8      13.3      13.1
Trim range below code 16 (mV)                   -75 plan    -9.1      -24.9     -45.6     -21.8     -13.8
Trim range above code 16 (mV)                   75 plan     112.5     120.2     113.2     121.0     125.3
Undecided cases, of 256                         0 plan      124       123       99        159       143
CPU time (s)                                    240 plan    286       281       247       380       330
==============================================  ==========  ========  ========  ========  ========  ========

Doubled wire loads move the margins as follows (same run, schematic). The eye and offset
rows are the ones that the specification reruns with every wire load doubled.

==============================================  ==========  ==========  ========
Margin at ss                                    Normal      Doubled     Moved
==============================================  ==========  ==========  ========
Sampler-input eye height over 50 mV (mV)        581         565         -3%
Sampler-input eye width over 0.40 UI (UI)       0.498       0.499       0%
Eye height at the second CTLE (mV)              227         217         -4%
Linear-eye agreement, margin to 20% (points)    14.5        15.1        +4%
Residual offset after trim, margin to 8 mV      -46.4       none        not met
==============================================  ==========  ==========  ========

No margin that is met shrinks by more than a third. The offset margin is not met at either
load with the trim in the design.

Logic
-----

The logic's registers, training steps, failure codes and time-outs are in
``doc/registers.rst``. The logic bench (``tb/logic_bench.py``) trains ``gayle_logic`` in
Verilator around the slice model with stated parameters and checks 32 cases: training from
each band at +300 and -300 ppm followed by error-free PRBS-check, ±110 and ±150 mV on a data
and an edge sampler, a 30 dB channel, a stopped ring, clk500 lagging clk2g by 0, 30 and
60 ps, no signal (silent and parked at zero), trim offsets on a code boundary over 16 seeds,
a CTLE write after ready and mode changes. In the whole ``signoff run`` every case passed,
and the Icarus reset test found no output unknown after reset (RTL and model).

Ring and DAC
------------

The ring's current DAC is a coarse code that training sets and then holds, and a fine
segment of 31 equal units that only the tracking loop moves. The figures below come from
``signoff sim signoff/gayle.toml ring_tuning --corner tt`` (schematic).

==================================================  ===========================
Figure                                              tt
==================================================  ===========================
Band 0, coarse 0, 512 and 1023 (GHz)                4.238, 4.699, 5.135
Band 7, coarse 0, 512 and 1023 (GHz)                2.978, 3.298, 3.599
Band 3, coarse 512, fine 0, 16 and 31 (GHz)         3.9928, 3.9992, 4.0050
Fine LSB and range (ppm)                            98.2 and 3045
Mean coarse LSB (ppm)                               194
Coarse step at 127/128, 255/256, 511/512 (ppm)      209, 189, 184
Coarse step at 767/768 (ppm)                        151
==================================================  ===========================

Mismatch runs
-------------

``make dac-mismatch`` and ``make ring-mismatch`` draw a ``delvtrand`` of
``vth_sigma_fin_mv``/sqrt(fins) (30 mV) on every device of the blocks named below, over the
eight named seeds of ``model/mismatch.py``, at each corner. They run outside CI, and the
figures are those of their runs on this revision (schematic). The DAC run converts current
to frequency with the nominal ring's measured slope d ln f / d ln I at the corner.

==================================================  ==========  ===========  ===========  ===========
Figure                                              Outcome     tt           ss           ff
==================================================  ==========  ===========  ===========  ===========
Largest coarse step, worst seed (ppm)                           566          465          619
Worst coarse DNL (LSB)                                          -2.49        -2.20        -2.75
Mean fine LSB (ppm)                                 near 100    99.8         86.5         103.3
Narrowest fine range (ppm)                                      2851         2513         2923
Worst fine DNL (LSB)                                above -0.5  -0.20        -0.17        -0.22
Fine range less largest step less 600 ppm (ppm)     above 0     1685         1447         1704
Worst phase spacing error, ring and buffers (UI)    ±0.03       0.0525       0.0430       0.0590
Rms phase spacing error (UI)                                    0.0146       0.0130       0.0162
==================================================  ==========  ===========  ===========  ===========

The coarse code is not monotonic under mismatch (down to -2.75 LSB at a carry), which the
frequency count absorbs because the coarse code is held once it is found. The phase spacing
misses its budget at every corner. Its cause and a scratch fix are in the design notes, and
the item is listed in ``signoff/pending``.

Crossed corners
---------------

``make crossed`` runs the blocks' shortest benches at four crossings of the specification's
ranges: ss at 0 C, ff at 100 C and 0.665 V, ss with resistors and capacitors at 0.85, and
ff with both at 1.15 (schematic, outside CI). Termination, cal leak, ring start-up, ring
tuning and the demux order hold at all four. The ring reaches 4 GHz inside the coarse
window in at least one band at every crossing (band 1 at ss and 0 C, bands 6 and 7 at ff,
100 C and 0.665 V). Peaking falls to 6.34 dB at ss with low resistors against the 10 dB
that the slow corner must give, and that case is listed in ``signoff/pending``.

The sampler's shortest bench is the offset bench, and the model bench characterises every
block of the slice at the crossing before it trains the logic, so both ran once at each
crossing (``signoff sim`` with ``--at`` for the model, the offset bench with an edited
header, schematic, outside CI, on commit 7a28f00 with the ring of that commit). The trim
decides at every code everywhere. Its range falls to 73.5 mV at ss and 0 C, and its
largest step reaches 6.38 mV at ff, 100 C and 0.665 V and 6.05 mV at ff with R/C 1.15,
against the 75 mV and 6 mV that the locked corners meet. Training and jitter tolerance
hold at every crossing. The 18 dB stretch margins are missed at ff, 100 C and 0.665 V and
at ss with R/C 0.85, where the peaking is low. The transistor lane was not run at the
crossings.

==================================  ==========  ==========  ===========  ==========  ===========
Figure                              Limit       ss, 0 C     ff, 100 C,   ss, R/C     ff, R/C
                                                            0.665 V      0.85        1.15
==================================  ==========  ==========  ===========  ==========  ===========
Return loss (dB)                    10          12.09       15.02        15.12       11.96
Cal leak at 8 GHz (%)               1           5e-7        2.9e-4       3.1e-4      1.4e-7
Peaking, highest code (dB)          10 at ss    11.42       7.14         6.34        11.60
Ring start-up to full swing (ns)                0.219       0.185        0.208       0.196
Bands holding 4 GHz                             1           6, 7         4, 5        1, 2
demux_order errors, all 16 bits     0           0 of 272    0 of 288     0 of 272    0 of 272
Trim step, mean (mV)                            4.83        5.82         5.25        5.25
Trim step, largest (mV)             6           5.53        6.38         5.80        6.05
Trim range, smaller side (mV)       75          73.5        88.9         80.0        80.1
Trim cases undecided of 256         0           0           0            0           0
Residual offset after trim (mV)     8           11.8        15.8         23.0        14.4
Training time (us)                  100         49.96       49.69        49.89       49.95
Jitter tolerance (UIpp)             0.2         0.611       0.391        0.375       0.621
18 dB margin, voltage (mV)          0           803         52.1         -0.63       1411
18 dB margin, timing (UI)           0           0.263       -0.163       -0.314      0.324
==================================  ==========  ==========  ===========  ==========  ===========

Aperture against the transistor lane
------------------------------------

Two transistor lanes at tt with the ring phase preset moved 0.3 UI late and 0.3 UI early
(``benches/lane.py --corner tt --phase-shift-ui 0.3`` and ``-0.3``, outside CI) had no
error in 127 bits each, with their measured sampling phases at +0.284 and -0.316 UI from
the eye centre (schematic). A scan of the slice model at tt with the sampler's measured
aperture, made outside the project's runs with ``model/pda.py`` and the characterisation
of ``model/slice_char.py``, keeps its noiseless decisions free of error from -0.416 to
+0.434 UI around the preset, and its bathtub at an estimated 1e-12 open from -0.363 to
+0.372 UI (model, scratch scan). Both shifted lanes are
inside those bounds, so they agree with the model but do not test its edge. The scan to
±0.4 UI is part of ``make margins``, which is not built yet.

What is not characterised yet
-----------------------------

The offset after a working trim, the lane and model at the crossed corners, the logic's flow
and the 20 Gb/s lane are not built yet. Every open row and part, with its reason, is listed in
``signoff/pending``.
