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
those of ``signoff sim`` of the lane at each corner of the table, as CI runs it, on commit
58ee103 (tt and ss) and on commit 3a031a9 (ss with doubled wires and ff), whose circuits are
the same. A short run proves no low error rate, and
ngspice's devices are silent in transient, so the error counts are counts on these bits
only.

==============================================  ==========  ===========  ===========  ============  ===========  ===================
Figure                                          Limit       tt           ss           ss, wire x2   ff           Source
==============================================  ==========  ===========  ===========  ============  ===========  ===================
Bit errors, 127 bits compared                   0           0            0            0             0            schematic
Word errors of the co-simulated deserializer                0 of 127     0 of 127     0 of 127      0 of 127     schematic
Sampler-input eye height (mV)                   50 at ss    746          637          622           757          schematic
Sampler-input eye width (UI)                    0.40 at ss  0.910        0.898        0.898         0.914        schematic
Model eye height (mV)                                       743          627          614           756          model
Model eye width (UI)                                        0.911        0.901        0.900         0.914        model
Model against lane, height (%)                  20          0.5          1.6          1.3           0.1          model and schematic
Model against lane, width (%)                   20          0.07         0.3          0.2           0.03         model and schematic
Eye height at the second CTLE (mV)                          235          228          218           198          schematic
Model linear eye at the second CTLE (mV)                    243          240          229           200          model
Model against lane, second CTLE (%)             20          3.1          5.4          5.0           1.5          model and schematic
Energy (pJ/bit), ring and buffers included      1.3 at tt   0.40         0.33         0.34          0.51         schematic
Lane's ring against the model's table (ppm)     300         -44          -1840        -2218         +769         schematic and model
Sampling phase error, first compared bit (UI)   0.1 budget  -0.014       0.080        0.080         -0.063       schematic
Sampling phase error, last compared bit (UI)    0.1 budget  -0.008       -0.172       -0.197        0.044        schematic
Sampler-input offset, first half (mV)                       2.1          4.1          5.1           3.4          schematic
Sampler-input offset, second half (mV)                      0.1          -1.1         -1.7          1.5          schematic
Trained CTLE code, band, coarse, fine                       8, 4, 546,   0, 4, 678,   1, 3, 612,    8, 5, 497,   model and RTL
                                                            15           18           15            14
Trained trims, all eight samplers                           16, td3 and  16, td3 and  16, td3 and   16, td3 and  model and RTL
                                                            te2 15       te2 15       te2 15        te2 15
Training time of the lane's own start (us)                  48.9         48.9         49.0          48.7         model and RTL
==============================================  ==========  ===========  ===========  ============  ===========  ===================

The trims are 15 and 16 because the lane's netlist carries no mismatch, the trim's zero lies
between codes 15 and 16, and the samplers' offset with ``cal`` high is within a step. The ring's frequency
against the table is the table's frequency at the trained band, coarse and fine codes
against the lane's own ring over the compared bits. The short-run table misses the loaded
ring by up to 2218 ppm, so the sampling phase drifts to -0.172 UI at ss and -0.197 UI at ss
with doubled wires by the last compared bit, beyond its 0.1 UI budget though no bit is in
error. That is listed in ``signoff/pending``, and the design notes give the loaded-ring
table that brought the tt lane within 30 ppm.

20 Gb/s lane
------------

The stretch lane runs the same deck at 50 ps a bit with the ring at 5 GHz, on codes that
the logic trained on the slice model against a 156.25 MHz reference. The figures come from
``signoff sim`` of ``lane20`` at tt on commit 3a031a9. The stretch row is met.

==============================================  ==========  ==============  ===================
Figure                                          Limit       tt              Source
==============================================  ==========  ==============  ===================
Bit errors at the demux outputs, 127 compared   0           0               schematic
Word errors of the co-simulated deserializer                0 of 127        schematic
Sampler-input eye height (mV) and width (UI)                683, 0.903      schematic
Model eye height (mV) and width (UI)                        675, 0.906      model
Energy (pJ/bit), ring and buffers included                  0.33            schematic
Lane's ring against the model's table (ppm)                 -283            schematic and model
Sampling phase error, first and last bit (UI)               0.024, -0.034   schematic
Trained CTLE code, band, coarse, fine                       8, 1, 715, 18   model and RTL
Training time of the lane's own start (us)                  39.6            model and RTL
==============================================  ==========  ==============  ===================

Model figures
-------------

The ``model`` bench characterises the blocks at its corner, runs the peak-distortion
budget on the linear eye and trains the real logic around the slice model from 24 starts,
each with the reference 300 ppm fast and 300 ppm slow. Sixteen scale the ring table so that
each of the eight bands in turn holds 4 GHz at its middle coarse code. The other eight take
the corner's own table, a table with 4 GHz between the band that holds it and its
neighbour, and tables with 4 GHz at coarse codes 100 and 920 of that band. The training
time is the worst of all 24. Every error rate is an estimate that assumes the lane's PRBS7
pattern, Gaussian noise from the chain's integrated ``.noise``, 0.5 ps rms of random jitter,
a residual offset after trim of 8 mV (the specification's limit, assumed rather than
measured) and 0.06 UI of phase spacing error. Jitter tolerance and the 18 dB timing margin
hold the tracking error's lowest and highest excursion against the left and right edges of
the eye at the 1e-12 threshold, both counted from the pulse's peak, so an offset between
the lock point and the eye's centre counts. The 18 dB channel gets its own training and
jitter run. The figures are those of the whole ``signoff run`` on commit a8735ec.

===================================================  ==========  ==============  ==============  ==============  ======
Figure                                               Limit       tt              ss              ff              Source
===================================================  ==========  ==============  ==============  ==============  ======
Training from reset to ready, worst of 24 (us)       100         50.2            50.3            49.8            model
Slowest start (band at 4 GHz, reference)                         band 0, fast    band 0, fast    band 1, fast    model
Slowest start on the corner's own table (us)                     49.4            49.5            49.0            model
Slowest start with 4 GHz between two bands (us)                  49.5            49.3            49.3            model
Slowest start, 4 GHz at coarse code 100 (us)                     49.2            48.8            49.0            model
Slowest start, 4 GHz at coarse code 920 (us)                     49.8            49.4            49.2            model
Jitter tolerance at 20 MHz, estimated 1e-12 (UIpp)   0.2         0.62            0.57            0.55            model
Tracking error under 0.2 UIpp at 20 MHz (UIpp)                   0.238           0.229           0.253           model
Its lowest and highest excursion (UI)                            -0.141, +0.097  -0.109, +0.120  -0.152, +0.101  model
Bang-bang dither in the tracking gear (UIpp)         0.04 plan   0.022           0.026           0.030           model
Eye width at the 1e-12 vertical threshold (UI)       0.50 plan   0.722           0.704           0.717           model
Its left and right edges (UI)                                    -0.379, +0.343  -0.345, +0.359  -0.377, +0.340  model
Sampler aperture, 80% of the weight (UI)             0.3 plan    0.074           0.110           0.067           model
Chosen CTLE code                                                 8               0               8               model
Linear eye height at the samplers (mV)                           1587            1114            1513            model
Noise at the samplers (mV rms)                                   12.9            10.2            14.5            model
Noise referred to the pads (uV rms)                  1000 plan   759             838             786             model
Residual offset in the budget, assumed (mV)          8           8               8               8               model
Vertical threshold at 1e-12 (mV)                     half eye    198             160             220             model
Trim step (mV)                                       6 plan      4.57            4.73            4.55            model
Frequency error entering the acquisition gear (ppm)              -647            -629            -538            model
Frequency error entering the tracking gear (ppm)                 -112            -111            99              model
Frequency error at ready (ppm)                                   14              18              16              model
18 dB channel: CTLE code                                         9               8               12              model
18 dB channel: voltage margin (mV), stretch          0           685             469             452             model
18 dB channel: timing margin (UI), stretch           0           0.339           0.351           0.267           model
CPU time of the bench (s)                            360 plan    365             380             380             model
===================================================  ==========  ==============  ==============  ==============  ======

``doc/plots/training_tt.png`` shows the slowest start at tt of ``signoff sim`` on commit
8a18bb7 (band 0 with the reference 300 ppm fast, 50.1 us), drawn by
``benches/plot_training.py`` from the trace that the bench saved. In the table, a fast
reference is the start at -300 ppm and a slow one the start at +300 ppm. The gear-change
errors are those of the worst of the 24 starts. The frequency acquisition leaves up to
647 ppm, the 300 ppm of the reference plus about two coarse steps. That is more than the
acquisition gear's proportional step of three coarse LSB (about 570 ppm), and its
integrator pulls in the rest, so every start reached ready. The band search keeps the band
whose count at the middle code lies nearest 4 GHz, so the starts placed at codes 100 and
920 train in a neighbouring band (see the design notes). The first CTLE adds source
capacitance from code 8 up, so its upper codes peak more, the model picks code 8 for the
14 dB channel at tt and ff, and the 18 dB margins hold at every corner. The bench's CPU time
is slightly above the six minutes planned for it (see the design notes).

Sampler offset and doubled wire loads
-------------------------------------

The ``offset`` bench draws eight chips from the named seeds of ``characterise/mismatch.py``: each
chain (bias, termination, both CTLEs and both gain stages, ``cal`` high) and eight
StrongARMs with their latches carry a ``delvtrand`` of 30 mV/sqrt(fins) on every device.
Each sampler sees its chain's DC output through the gain stage's load resistance, and the
sequencer's trim search runs on real transistor decisions from a previous 0 and a previous
1. The step, range and undecided counts are those of the nominal sampler, and every code is
checked at the chain's common mode, 50 mV either side of it and 0.40 V. The trim is an
auxiliary pair driven by two resistor ladders, so its steps are set by ideal resistors and
carry no gap under mismatch. The figures come from ``signoff sim`` of the offset bench at
each corner and wire load on commit 58ee103 (schematic). The residual after the search
meets the 8 mV row at every corner with both wire loads.

==============================================  ==========  ========  ========  ========  ========  ========  ========
Figure                                          Limit       tt        tt, x2    ss        ss, x2    ff        ff, x2
==============================================  ==========  ========  ========  ========  ========  ========  ========
Residual offset after trim, worst (mV)          8           5.83      5.10      6.00      4.65      5.78      5.33
Raw offset sigma at code 16 (mV)                16 plan     15.3      14.3      15.3      14.3      15.9      14.7
Mean trim step, nominal sampler (mV)            5 plan      5.18      4.84      5.45      4.97      5.40      4.84
Largest single trim step (mV)                   6           5.45      5.10      5.59      5.15      5.99      5.30
Smallest single trim step (mV)                              4.92      4.57      5.17      4.79      4.96      4.55
Trim range below code 16 (mV)                   -75         -82.9     -77.5     -87.1     -79.4     -86.6     -77.5
Trim range above code 16 (mV)                   75          77.7      72.7      81.8      74.6      80.9      72.4
Undecided cases, of 256                         0           0         0         0         0         0         0
Cases whose threshold moved with common mode                0         0         0         0         0         0
Searches flagged by the sequencer, of 128                   0         0         0         0         0         0
CPU time (s)                                    240         490       503       473       469       492       500
==============================================  ==========  ========  ========  ========  ========  ========  ========

The chain's offset sigma at the samplers is that of the chains alone (8.32, 7.07 and 8.98 mV
at tt, ss and ff), so the range above code 16 covers 4.4 to 4.9 sigma of sampler and chain
together at the locked corners. The bench took 469 to 503 CPU seconds, against the 240
planned, because the sampler's 7 ps integration needs a 1 ps step (design notes). With
doubled wire loads the step shrinks by 7 to 10%, and the range above code 16 falls to 72.4 to 74.6 mV, under the 75 mV planned. The residual
falls with it, because a search that ends a whole step from the offset is the worst case
of a noiseless count.

Doubled wire loads move the margins at ss as follows (lanes and offset bench above,
schematic). The eye and offset rows are the ones that the specification reruns with every
wire load doubled.

==============================================  ==========  ==========  ========
Margin at ss                                    Normal      Doubled     Moved
==============================================  ==========  ==========  ========
Sampler-input eye height over 50 mV (mV)        587         572         -3%
Sampler-input eye width over 0.40 UI (UI)       0.498       0.498       0%
Eye height at the second CTLE (mV)              228         218         -4%
Linear-eye agreement, margin to 20% (points)    14.6        15.0        +3%
Residual offset after trim, margin to 8 mV      2.00        3.35        +68%
==============================================  ==========  ==========  ========

No margin shrinks by more than a third. The offset margin grows with doubled loads because
the heavier x nodes shrink the trim step, and the worst residual of a noiseless search is
close to a whole step.

Logic
-----

The logic's registers, training steps, failure codes and time-outs are in
``doc/registers.rst``. The logic bench (``tb/logic_bench.py``) trains ``gayle_logic`` in
Verilator around the slice model with stated parameters and checks 40 cases: training from
each band at +300 and -300 ppm followed by error-free PRBS-check, ±110 and ±150 mV on a data
and an edge sampler, offsets 2 mV inside and 3 mV outside the trim's range at both ends, a
30 dB channel, a stopped ring after ready and during band search with two restarts, clk500
lagging clk2g by 0, 30 and 60 ps, no signal (silent and parked at zero), trim offsets on a
code boundary over 16 seeds, CTLE writes in settle and after ready with the wait before the
first trim count, the decision-to-DAC latency, mode changes and every register read after
reset. Each failure case requires its own failure code and the state that it fails from.
The Icarus reset test reads every register address in reset and after release.

====================================================  ==========  ==========
Logic bench figure                                    Required    Result
====================================================  ==========  ==========
Cases failed, of 40                                   0           0
Decision-to-DAC latency, ``latency_cycles``           3 or less   3
Wait from a CTLE change to the first trim count (ns)  800         1066, 1198
Outputs unknown after reset                           0           0
Register reads off their reset value                  0           0
====================================================  ==========  ==========

The failed cases and the unknown outputs are the specification's rows. The latency of three
cycles is the loop's budget for its dither and limit cycle, and the 800 ns wait is six time
constants of the gain stages' couplings at ss.

The latency counts ``clk500`` edges from a word's first 8-bit group on the demux's output to
the fine code that the word's votes move. The two waits are those after a write late in
settle and after a write once ready, at the bench's ring of 4.49 and 4.0 GHz. The figures
come from ``signoff sim signoff/gayle.toml logic`` on commit 978ed03 (RTL and model).

The logic is placed and routed by the kit's stock OpenROAD flow on ASAP7 (the ``flow`` bench
in the whole ``signoff run`` on commit a8735ec), with clk2g at 344 ps and clk500 at 1376 ps,
the periods of the fastest ring that training can reach (5.807 GHz at ss), and a derate of
5% early and late. ``doc/plots/logic_layout.png`` shows its routing metals M2 to M7 and the
power grid, drawn by ``make flow-plot`` from the GDS of ``make flow`` on commit 2f87b0b,
before the vote moved into the loop filters' code registers and the trim's wait was added.
The present RTL synthesises to 8489 cells and 1099 um2 (8500 and 1102 um2 before).

==========================================  ==========  ===========
Figure                                      Limit       Routed
==========================================  ==========  ===========
DRC and placement violations                0           0
Setup and hold slack, slow library (ns)     0           0.0028, 0.0600
Setup and hold slack, fast library (ns)     0           0.0993, 0.0157
==========================================  ==========  ===========

The violations are the detailed router's count at its last iteration, with placement
violations and unrouted nets. The router's standalone checker still reports 88 spacing and
end-of-line markers on the same database, which stay open in ``signoff/pending`` until a
third check judges them.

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
eight named seeds of ``characterise/mismatch.py``, at each corner. They run outside CI (schematic).
The DAC run converts current to frequency with the nominal ring's measured slope
d ln f / d ln I at the corner. The DAC figures come from a working copy with the resized
ring, DAC mirror and the first buffer sizing tried (three times the NMOS in the buffers'
input PMOS), and the ring figures from a copy of commit 4869813's circuits.

==================================================  ==========  ===========  ===========  ===========
Figure                                              Outcome     tt           ss           ff
==================================================  ==========  ===========  ===========  ===========
Largest coarse step, worst seed (ppm)                           540          486          570
Worst fine DNL (LSB)                                above -0.5  -0.20        -0.17        -0.22
Fine range less largest step less 600 ppm (ppm)     above 0     1580         1549         1526
Worst phase spacing error, ring and buffers (UI)    ±0.03       0.0212       0.0191       0.0215
Rms phase spacing error (UI)                                    0.0066       0.0064       0.0067
==================================================  ==========  ===========  ===========  ===========

The coarse code is not monotonic under mismatch at its carries, which the frequency count
absorbs because the coarse code is held once it is found. The phase spacing now meets its
budget at every corner, after the ring and buffers were resized (design notes).

Crossed corners
---------------

``make crossed`` runs the blocks' shortest benches at four crossings of the specification's
ranges: ss at 0 C, ff at 100 C and 0.665 V, ss with resistors and capacitors at 0.85, and
ff with both at 1.15 (schematic, outside CI). Termination, cal leak, ring start-up, ring
tuning and the demux order hold at all four. The ring reaches 4 GHz inside the coarse
window in at least one band at every crossing (band 1 at ss and 0 C, bands 6 and 7 at ff,
100 C and 0.665 V). Peaking at ss with low resistors fell to 6.34 dB against the 10 dB
that the slow corner must give. The first CTLE now adds source capacitance from code 8 up
(commit 31d820a), and the peaking there is 10.73 dB. The table's peaking row comes from that
commit (``signoff sim`` with ``--at``, and ``benches/crossed_decks.py`` for the R/C
crossings). The ring
rows of the table below are those of the ring before its resizing. The resized ring, with
the first buffer sizing tried, started and held 4 GHz in a coarse window at all four
crossings in runs of a working copy, and ``make crossed`` has not been rerun since.

The sampler's shortest bench is the offset bench, and the model bench characterises every
block of the slice at the crossing before it trains the logic. The offset bench ran at each
crossing with ``signoff sim`` and ``--at`` on the ladder trim (schematic, outside CI, on
commit 8044275). The trim decides at every code everywhere, its largest step is 5.94 mV or
less, and the residual meets 8 mV at all four crossings. Its range above code 16 is
74.8 mV at ss and 0 C, 0.2 mV under the 75 mV that the locked corners meet. The model
rows of the table (training, jitter tolerance and the 18 dB margins) come from the model
bench at each
crossing on commit 31d820a, where training and jitter tolerance hold and the 18 dB stretch
margins are met at all four. The transistor lane was not run at the crossings.

==================================  ==========  ==========  ===========  ==========  ===========
Figure                              Limit       ss, 0 C     ff, 100 C,   ss, R/C     ff, R/C
                                                            0.665 V      0.85        1.15
==================================  ==========  ==========  ===========  ==========  ===========
Return loss (dB)                    10          12.09       15.02        15.12       11.96
Cal leak at 8 GHz (%)               1           5e-7        2.9e-4       3.1e-4      1.4e-7
Peaking, highest code (dB)          10 at ss    15.75       11.85        10.73       16.28
Ring start-up to full swing (ns)                0.219       0.185        0.208       0.196
Bands holding 4 GHz                             1           6, 7         4, 5        1, 2
demux_order errors, all 16 bits     0           0 of 272    0 of 288     0 of 272    0 of 272
Trim step, mean (mV)                            4.99        5.69         5.69        5.15
Trim step, largest (mV)             6           5.20        5.94         5.85        5.38
Trim range, smaller side (mV)       75          74.8        85.4         85.5        77.3
Trim cases undecided of 256         0           0           0            0           0
Residual offset after trim (mV)     8           5.30        5.74         6.32        5.50
Training time (us)                  100         50.13       49.80        49.86       50.10
Jitter tolerance (UIpp)             0.2         0.548       0.574        0.524       0.622
18 dB margin, voltage (mV)          0           959         187          95.3        1745
18 dB margin, timing (UI)           0           0.374       0.245        0.188       0.405
==================================  ==========  ==========  ===========  ==========  ===========

Margin scan
-----------

A preset phase and 0 errors in 127 bits say little about how far the lane is from failing,
so ``make margins`` moves the tt lane away from its operating point and counts what breaks.
It runs the whole transistor lane nine times at tt, each on its own training: with the
ring phase preset moved 0, ±0.2, ±0.3 and ±0.4 UI (``--phase-shift-ui``, positive late),
and at the preset with the bench transmitter at a half and a quarter of its 400 mVppd
(``--tx-swing 0.5`` and ``0.25``). The lane moves its transmitter rather than its ring, so
every run samples on the same trained codes. Every one of the nine ran clean, so
``make margin-edges`` adds two lanes at ±0.45 UI.

The nine lanes ran as the target's scan step (``benches/margins.py --workdir build/margins
--jobs 2``, two runs at once) on commit 8b878fb, and the two at ±0.45 UI as the scan step of
``make margin-edges`` on commit aeca459, whose lane, blocks and characterisation are those of
8b878fb. Their tables were written by ``benches/margins.py`` on commit aeca459 (the nine
with ``--collect-only``) and are kept as ``doc/plots/margins_tt.csv`` and
``doc/plots/margin_edges_tt.csv``. ``doc/plots/bathtub_tt.png`` was drawn from both by
``benches/plot_margins.py`` on commit 51bc2c3, as ``make margin-edges`` does. All lane
figures are schematic, from noiseless transients of 276 or 277 bits with 127 compared.

==========================  =============  ===========  ==========  ====================  ==========
Point                       Errors of 127  Eye height   Eye width   Sampling phase error  Source
                                           (mV)         (UI)        first, last bit (UI)
==========================  =============  ===========  ==========  ====================  ==========
Preset, 400 mVppd           0              746          0.910       -0.014, -0.008        schematic
-0.2 UI                     0              755          0.912       -0.216, -0.210        schematic
+0.2 UI                     0              752          0.911       +0.186, +0.185        schematic
-0.3 UI                     0              752          0.911       -0.314, -0.307        schematic
+0.3 UI                     0              755          0.912       +0.285, +0.282        schematic
-0.4 UI                     0              750          0.912       -0.414, -0.408        schematic
+0.4 UI                     0              756          0.913       +0.386, +0.385        schematic
-0.45 UI, margin-edges      7              745          0.912       -0.465, -0.459        schematic
+0.45 UI, margin-edges      0              752          0.911       +0.436, +0.436        schematic
Preset, 200 mVppd           0              600          0.909       -0.023, -0.017        schematic
Preset, 100 mVppd           0              376          0.908       -0.028, -0.021        schematic
==========================  =============  ===========  ==========  ====================  ==========

The eye is the sampler-input eye, folded over every phase, so it stays put while the shift
moves the sampling phase error. ``doc/plots/eye_tt.png`` shows it for the run at the preset
with the full swing. ``benches/plot_eye.py`` (commit c66cb77) folds that run's saved
waveform over its 127 compared bits at one UI, centred on the pulse's peak as the lane folds
it, rather than running a lane of its own, and stops unless it gets the lane's own 746 mV and
0.910 UI (schematic).

The model's bathtubs come from a characterisation of the same blocks at tt, which the plot
runs without the ring, with the linear eye weighted by the sampler's measured aperture. They take the model bench's budget terms:
12.92 mV rms of Gaussian noise at the samplers (the chain's integrated ``.noise`` at code 8,
the lane's code), 0.5 ps rms of random jitter, a residual offset of 8 mV (the
specification's limit, assumed), the sampler's resolution (under 1 uV) and its aperture of
0.066 UI. The full-swing bathtub is therefore the model bench's own, whose
``bathtub_width_ui_est`` was 0.7724 UI in ``signoff sim signoff/gayle.toml model --corner tt``
on commit a26aae5. The noiseless edges are where the inner opening of the lane's own PRBS7
bits, weighted by the aperture, closes. A transient lane has no noise, so those are the
edges it should meet. Every rate is an estimate.

=========================  ======================  ==========  ===========  ==================  ======
Transmitter                Bathtub at estimated    Width (UI)  Vertical     Noiseless eye       Source
                           1e-12, from the preset              margin (mV)  edges, from the
                           (UI)                                             preset (UI)
=========================  ======================  ==========  ===========  ==================  ======
400 mVppd                  -0.3864 to +0.3860      0.7724      1395         -0.4561 to +0.4545  model
200 mVppd                  -0.3579 to +0.3608      0.7187      598.5        -0.4561 to +0.4545  model
100 mVppd                  -0.2796 to +0.2938      0.5734      200.3        -0.4561 to +0.4545  model
400 mVppd, instant sample  -0.3946 to +0.3783      0.7728      1403         -0.4642 to +0.4466  model
=========================  ======================  ==========  ===========  ==================  ======

The margin is the distance from the preset to the first point with errors. At tt the lane
has no error from 0.4 UI early to 0.45 UI late and 7 errors at 0.45 UI early, so its timing
margin is at least 0.4 UI early and 0.45 UI late. It has no error at a quarter of the
transmitter's swing either, where the sampler-input eye is still 376 mV. The model's
estimated 1e-12 edges (-0.386 and +0.386 UI) fall inside that span on both sides, as they
must for a lane without noise. The noiseless model eye closes only at -0.456 UI, while the
lane already failed at -0.45 UI (a measured phase of -0.465 to -0.459 UI from its eye
centre), so on the early side the model overstates the noiseless timing margin by at least
0.006 UI. On the late side the lane is clean at +0.45 UI, inside the model's +0.455 UI. The
aperture at tt is narrow (0.066 UI), so the weighted and the instant bathtubs differ by less
than 0.001 UI in width at 1e-12, and the instant one sits about 0.008 UI earlier.

What is not characterised yet
-----------------------------

The residual offset after trim misses its row, and the transistor lane has not been run at
the crossed corners. The router's standalone checker reports 64 markers on the routed
logic that the router itself does not, and the 20 Gb/s lane has been run at tt only. Every open row and part, with its
reason, is listed in ``signoff/pending``.
