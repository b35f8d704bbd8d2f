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
coarse[9:0]             digital  ring DAC coarse code, higher is faster, set by training and then carried into by the tracking loop
fine[30:0]              digital  ring DAC fine thermometer (31 equal units), moved by the tracking loop
ctle[3:0]               digital  CTLE code, 15 the most peaking
td<i>[4:0], te<i>[4:0]  digital  trim of data and edge sampler i, offset binary, 16 near zero
dout[7:0], eout[7:0]    digital  data and edge decisions at 2 GHz, dout0 the earliest
clk2g, clk500           digital  divided clocks for the deserializer and the logic
======================  =======  ============================================================

Measured figures
----------------

The lane figures come from the ``lane`` bench. It characterises the blocks at its corner,
trains the real logic around the slice model to find the band, coarse, fine and trim codes
and the CTLE code that the logic adapts to, runs a settled 6 ns simulation of the loaded
slice at those codes to scale the model's ring table to the lane's own ring, trains again on
the scaled table, presets the ring phase from the model's lock point and simulates about 280
bits of PRBS7 on the transistor slice, of which 127 after a 64-bit preamble are compared.
The figures are those of the whole ``signoff run`` of a clean-clone ``.ci/run`` on commit
4e124f3. A short run proves no low error rate, and ngspice's devices are silent in
transient, so the error counts are counts on these bits only. The CPU times were taken
inside that run, with the other benches beside each lane.

=============================================  ==========  ========  ========  ===========  ========  ===================
Figure                                         Limit       tt        ss        ss, wire x2  ff        Source
=============================================  ==========  ========  ========  ===========  ========  ===================
Bit errors, 127 bits compared                  0           0         0         0            0         schematic
Word errors of the co-simulated deserializer               0 of 127  0 of 127  0 of 127     0 of 127  schematic
Sampler-input eye height (mV)                  50 at ss    691       616       596          769       schematic
Sampler-input eye width (UI)                   0.40 at ss  0.880     0.896     0.895        0.935     schematic
Model eye height (mV)                                      684       609       597          762       model
Model eye width (UI)                                       0.878     0.898     0.896        0.934     model
Model against lane, height (%)                 20          0.9       1.1       0.1          0.8       model and schematic
Model against lane, width (%)                  20          0.24      0.21      0.14         0.13      model and schematic
Eye height at the second CTLE (mV)                         182       214       206          204       schematic
Model linear eye at the second CTLE (mV)                   185       225       215          207       model
Model against lane, second CTLE (%)            20          1.3       4.9       4.4          1.6       model and schematic
Energy (pJ/bit), ring and buffers included     1.3 at tt   0.51      0.41      0.42         0.65      schematic
Scale of the short-run ring table (ppm)                    -193      +1304     +1684        -1076     schematic
Lane's ring against the scaled table (ppm)     300 plan    -35       -10       -27          -41       schematic and model
Sampling phase error, first compared bit (UI)  0.1 plan    +0.010    +0.008    +0.034       +0.020    schematic
Sampling phase error, last compared bit (UI)   0.1 plan    -0.017    +0.020    +0.017       +0.014    schematic
Adapted CTLE code                                          7         0         1            8         model and RTL
Peak-distortion pick                                       8         0         1            8         model
Trained band, coarse code                                  4, 529    3, 365    2, 346       5, 609    model and RTL
Training time of the lane's own start (us)                 50.9      50.0      50.1         51.4      model and RTL
CPU time of the bench (s)                      480 plan    854       818       769          882
=============================================  ==========  ========  ========  ===========  ========  ===================


The lane runs on the code that the logic adapted to, and the model's peak-distortion pick
is printed beside it. At tt the walk keeps code 7, one below the pick, because it keeps
whichever code of the sign change gives the smaller vote (see CTLE adaptation below). The
short-run ring table misses the loaded ring by up to 1684 ppm, so the lane scales it by its
settled run before it trains, and then runs within 41 ppm of it at every corner. The
sampling phase stays within 0.034 UI of the model's lock point from the first to the last
compared bit. The lane's CPU time is over the eight minutes aimed at and stands in
``signoff/pending``. The energy counts every supply and the reference.

20 Gb/s lane
------------

The stretch lane runs the same deck at 50 ps a bit with the ring at 5 GHz, on codes that
the logic trained on the slice model against a 156.25 MHz reference, with its own settled
run to scale the ring table. The figures come from the ``lane20`` bench at tt in the whole
``signoff run`` of the clean-clone ``.ci/run`` on commit 4e124f3. The stretch row is met.

==============================================  ==========  ==============  ===================
Figure                                          Limit       tt              Source
==============================================  ==========  ==============  ===================
Bit errors at the demux outputs, 127 compared   0           0               schematic
Word errors of the co-simulated deserializer                0 of 127        schematic
Sampler-input eye height (mV) and width (UI)                613, 0.867      schematic
Model eye height (mV) and width (UI)                        602, 0.859      model
Energy (pJ/bit), ring and buffers included      0.5 plan    0.42            schematic
Scale of the short-run ring table (ppm)                     +35             schematic
Lane's ring against the scaled table (ppm)      300 plan    -36             schematic and model
Sampling phase error, first and last bit (UI)   0.1 plan    +0.005, +0.016  schematic
Adapted CTLE code and pick                                  7, 8            model and RTL
Trained band, coarse, fine                                  1, 696, 14      model and RTL
Training time of the lane's own start (us)                  41.2            model and RTL
CPU time of the bench (s)                       720 plan    579
==============================================  ==========  ==============  ===================

Model figures
-------------

The ``model`` bench characterises the blocks at its corner, the chain at every CTLE code,
runs the peak-distortion budget on the linear eye and trains the real logic around the
slice model from 26 starts. Sixteen scale the ring table so that each of the eight bands in
turn holds 4 GHz at its middle coarse code, with the reference 300 ppm fast and 300 ppm
slow. Eight take the corner's own table, a table with 4 GHz between the band that holds it
and its neighbour, and tables with 4 GHz at coarse codes 100 and 920 of that band, at both
references. These 24 write the peak-distortion pick at release, and two more on the
corner's own table write codes 0 and 15. Every start then adapts its CTLE code after phase
lock, and the training time is the worst of all 26, the walk included. The budget figures
are at the adapted code of the start on the corner's own table. Every error rate is an
estimate that assumes the lane's PRBS7 pattern, Gaussian noise from the chain's integrated
``.noise`` at the code, 0.5 ps rms of random jitter, a residual offset after trim of 8 mV
(the specification's limit, assumed rather than measured) and 0.06 UI of phase spacing
error. Jitter tolerance and the 18 dB timing margin hold the tracking error's lowest and
highest excursion against the left and right edges of the eye at the 1e-12 threshold, both
counted from the pulse's peak, so an offset between the lock point and the eye's centre
counts. The 18 dB channel gets its own training and jitter run. The figures are those of
the whole ``signoff run`` of the clean-clone ``.ci/run`` on commit 549a4eb.

====================================================  =========  =====  =====  ======  ======
Figure                                                Limit      tt     ss     ff      Source
====================================================  =========  =====  =====  ======  ======
Training from reset to ready, worst of 26 (us)        100        58.7   63.7   59.5    model
Longest CTLE walk of any start (us)                              9.8    14.5   10.3    model
Adapted CTLE code, table start                                   7      1      8       model
Adapted code from codes 0 and 15                                 7, 7   2, 2   9, 8    model
Peak-distortion pick and best merit code                         8, 8   0, 0   8, 8    model
Merit at the adapted code over the best, worst start  0.9 plan   0.915  0.994  0.996   model
Jitter tolerance at 20 MHz, estimated 1e-12 (UIpp)    0.2        0.50   0.58   0.61    model
Tracking error under 0.2 UIpp at 20 MHz (UIpp)                   0.247  0.236  0.236   model
Bang-bang dither in the tracking gear (UIpp)          0.04 plan  0.026  0.027  0.028   model
Eye width at the 1e-12 vertical threshold (UI)        0.50 plan  0.683  0.708  0.717   model
Sampler aperture, 80% of the weight (UI)              0.3 plan   0.065  0.072  0.058   model
Linear eye height at the samplers (mV)                           1279   1103   1515    model
Noise at the samplers (mV rms)                                   12.9   10.2   14.5    model
Noise referred to the pads (uV rms)                   1000 plan  854    851    786     model
Residual offset in the budget, assumed (mV)           8          8      8      8       model
Vertical threshold at 1e-12 (mV)                      half eye   197    159    220     model
Trim step (mV)                                        6 plan     5.10   5.34   5.51    model
18 dB channel: adapted code and pick                             9, 9   8, 8   13, 12  model
18 dB channel: voltage margin (mV), stretch           0          688    473    419     model
18 dB channel: timing margin (UI), stretch            0          0.327  0.348  0.281   model
CPU time of the bench (s)                             360 plan   275    255    324     model
====================================================  =========  =====  =====  ======  ======


``doc/plots/training_tt.png`` shows the slowest start at tt of ``signoff sim`` on commit
8a18bb7 (band 0 with the reference 300 ppm fast, 50.1 us), drawn by
``benches/plot_training.py`` from the trace that the bench saved, before the CTLE walk was
added. It has not been redrawn since. Every one of the 26 starts reached ready at every
corner. The slowest start at tt and ff is the one from code 0 (nine steps), and at ss the one
from code 15 (thirteen steps). The walk costs 9.8 to 14.5 us at worst, so training stays
at 64 us or less against the 100 us limit and the 75 us aimed at. The jitter tolerance at
tt fell from 0.54 to 0.50 UIpp with the adaptation, because the adapted code 7 gives a
narrower eye at threshold than code 8. The bench's CPU time was taken inside the whole run.

CTLE adaptation
---------------

After phase lock the logic walks the CTLE code from its edge samplers, one code a step,
with a settling wait of 256 ``clk500`` cycles and a count of 256 words a step. A transition
votes +1 when its edge sample shows it late after a run or early after an isolated bit,
which is what an under-equalised channel does, and the code rises when the sum exceeds
+192 and falls below -192. On a change of sign the walk keeps whichever of the two codes
gave the smaller sum, and at code 0 or 15 it stops and reports a rail, which is no failure.
The walk has its own sequencer state (8), its own time-out of 18 us and its own failure
code (8'h70). CTLE.manual holds a written code instead (``doc/registers.rst``).

The merit of a code is the height times the width of the model's pattern eye at the
samplers. The table gives the code that the walk ends on against the peak-distortion pick
and the code of best merit, on the 14 dB channel from the ``model`` bench above and on the
18 and 22 dB channels from the ``reach`` bench, both in the whole ``signoff run`` on commit
549a4eb (model). The ``reach`` bench trains from codes 8, 0 and 15 on each channel, and its
ratio is the worst of the three. It trains on the logic bench's stated ring table instead of
the corner's own, because the loop locks on the data's crossings whatever the ring's tuning,
which saves the ring runs.

==============================================  =========  ==========  ==========  ==========  ======
Figure                                          Goal       tt          ss          ff          Source
==============================================  =========  ==========  ==========  ==========  ======
18 dB: adapted code, pick, best code                       10, 9, 9    8, 8, 8     13, 12, 12  model
18 dB: adapted code from codes 0 and 15                    9, 9        8, 8        13, 13      model
18 dB: merit at the adapted code over the best  0.9        0.992       1.000       0.998       model
18 dB: walk ended at a rail                                0           0           0           model
18 dB: training with the walk, worst (us)       100        60.9        58.8        65.0        model
18 dB: linear eye height (mV)                              855         624         616         model
18 dB: vertical margin at 1e-12 (mV)                       663         473         419         model
18 dB: eye width at the 1e-12 threshold (UI)               0.663       0.661       0.604       model
18 dB: noise referred to the pads (uV rms)      1000 plan  819         892         1073        model
22 dB: adapted code, pick, best code                       14, 13, 13  12, 12, 12  15, 15, 15  model
22 dB: adapted code from codes 0 and 15                    14, 14      12, 12      15, 15      model
22 dB: merit at the adapted code over the best  0.9        0.994       1.000       1.000       model
22 dB: walk ended at a rail                                0           0           1           model
22 dB: training with the walk, worst (us)       100        64.5        62.4        65.5        model
22 dB: linear eye height (mV)                              392         329         293         model
22 dB: vertical margin at 1e-12 (mV)                       213         184         106         model
22 dB: eye width at the 1e-12 threshold (UI)               0.535       0.538       0.378       model
22 dB: noise referred to the pads (uV rms)      1000 plan  1037        995         1316        model
CPU time of the bench (s)                                  197         176         236         model
==============================================  =========  ==========  ==========  ==========  ======


The adapted code lies within two codes of the pick, and its merit is 0.915 or more of the
best at every corner and channel. The 14 dB channel at tt is the weakest case: the vote
changes sign between codes 7 and 8, the sums there are close, and the walk keeps 7 where the
best eye is at 8. On the 22 dB channel at ff the walk ends at the rail, which is also the
best code, so that channel is still under-equalised there. The noise referred to the pads
exceeds 1 mV at the adapted code of the 18 dB channel at ff and of the 22 dB channel at tt
and ff, which stands in ``signoff/pending``.

Three make targets outside CI check the adaptation's premises on transistors at tt
(schematic, figures from the design notes' runs named there). ``make adapt-check`` holds
the CTLE at codes 5 and 13 on the 18 dB channel and sums the votes of the lane's edge
decisions over the 127 compared bits (commit 9b12d09, repeated with the same figures on
c3159cb): +26 and -12 of 64 on the transistors against +40 and -60 in the model, so the
signs are opposite and match, with no error in either lane. ``make lane18`` runs the lane on
the 18 dB channel at the code the walk leaves, which was the pick, code 9, on commit
16fc9d8: 0 errors in 127 bits, an eye of 628 mV and 0.891 UI folded on that channel's own
pulse (619 mV and 0.895 UI in the model) and 0.403 pJ/bit, an energy from before the first
CTLE's four copies and the third CTLE stage, which draw more. ``make offset-codes`` sets codes
0, 8 and 15 on the offset bench's 40 drawn chains with ``cal`` high (commit ff424cc): the
chain's output offset moves by at most 1.06 nV between codes at tt, ss and ff, against a
trim step of 5.3 to 5.8 mV, so the trim made at the starting code holds for every code the
walk visits. Those runs predate the sampler's 6-fin output precharge and the ring table's
settled scale.

Long reach
----------

For boards past about 20 dB at 8 GHz the slice switches a third CTLE in behind the second
one. The third CTLE is the same cell with its zero at 0.5 GHz, and it reaches the first
gain stage through a second AC-coupled input pair on that stage's loads, whose tail the
``reach`` bit steers (``gain_select``), so the 14 dB mode keeps its four-stage chain. The
logic walks one joint boost code, 0 to 15 on the CTLE code with the third stage out, and 16
to 31 with the CTLE code at 15 and the third stage's code rising. The walk goes above 15
only with CTLE.long_reach set, which reset clears (``doc/registers.rst``).

The table gives the ``reach`` bench (model) with long reach enabled on the 22, 26 and 28 dB
channels and not on the 18 dB one, from ``signoff sim signoff/gayle.toml reach`` on commit
3b3ae1c at tt and ff and on 2d3bdf7 at ss, whose bench kept the 22 dB channel in the 14 dB
mode. The margins are estimates at 1e-12 with the chain's integrated noise at the adapted
code, 8 mV of residual offset and 0.5 ps rms of random jitter assumed, the timing margin
under 0.2 UIpp of sinusoidal jitter at 20 MHz with 0.06 UI of phase spacing, as in the
model bench.

==============================================  =========  ==============  ==============  ==============  ======
Figure                                          Goal       tt              ss              ff              Source
==============================================  =========  ==============  ==============  ==============  ======
18 dB: adapted code, merit ratio                0.9        8, 1.000        8, 1.000        12, 1.000       model
22 dB: adapted boost code, merit ratio          0.9        13, 1.000       12, 1.000       15, 0.814       model
22 dB: margin at 1e-12 (mV, UI)                 0          307.5, 0.337    221.9, 0.321    187.1, 0.267    model
26 dB: adapted boost code                                  15              15              16              model
26 dB: margin at 1e-12 (mV, UI)                 0          107.8, 0.160    84.4, 0.168     102.7, 0.038    model
28 dB: adapted boost code                                  16              16              19              model
28 dB: margin at 1e-12 (mV, UI)                 0          74.0, -0.004    49.7, -0.062    40.7, -0.092    model
Noise at the pads at the adapted code (uV rms)  1000       512 to 748      643 to 781      632 to 842      model
==============================================  =========  ==============  ==============  ==============  ======

The 28 dB channel clears its voltage threshold at every corner, but its timing margin is
still slightly negative, and on 22 dB at ff the walk keeps code 15 where the third stage's
first code is better. Both stand in ``signoff/pending`` with the attempts in the design
notes. The third CTLE stays biased in both modes and draws 0.61, 0.50 and 0.76 mA at tt, ss
and ff (``python3 -m characterise.sizing`` on ba16751, schematic). The transistor lane has
not been run in long-reach mode, so there is no schematic figure for it yet and no energy
per bit in that mode (``make lane28`` is not built).

Sampler offset and doubled wire loads
-------------------------------------

The ``offset`` bench draws eight chips from the named seeds of ``characterise/mismatch.py``: each
chain (bias, termination, both CTLEs and both gain stages, ``cal`` high) and eight
StrongARMs with their latches carry a ``delvtrand`` of 30 mV/sqrt(fins) on every device.
Each sampler sees its chain's DC output through the gain stage's load resistance, and the
sequencer's trim search runs on real transistor decisions from a previous 0 and a previous
1. The samplers are clocked at the slice's own duty, which the bench measures on the ring
at its corner (60 to 64% high, so the precharge lasts 90 to 101 ps), and every decision
starts from the previous one through that short low phase. The step, range and undecided
counts are those of the nominal sampler, and every code is checked at the chain's common
mode, 50 mV either side of it and 0.40 V. The trim is an auxiliary pair driven by two
resistor ladders, so its steps are set by ideal resistors and carry no gap under mismatch.
The figures come from the offset bench at each corner and wire load in the whole
``signoff run`` of the clean-clone ``.ci/run`` on commit 549a4eb (schematic). The residual
after the search meets the 8 mV row at every corner with both wire loads.

=========================================  ========  =====  ======  =====  ======  =====  ======
Figure                                     Limit     tt     tt, x2  ss     ss, x2  ff     ff, x2
=========================================  ========  =====  ======  =====  ======  =====  ======
Residual offset after trim, worst (mV)     8         5.07   5.18    5.53   5.36    5.83   4.95
Threshold after a 1 less after a 0 (mV)              0.34   0.18    0.47   0.20    0.30   0.16
Raw offset sigma at code 16 (mV)           16 plan   14.7   13.9    14.7   13.9    15.1   14.3
Mean trim step, nominal sampler (mV)       5 plan    4.80   4.51    5.05   4.70    4.94   4.56
Largest single trim step (mV)              6         5.18   4.75    5.27   4.95    5.46   5.02
Smallest single trim step (mV)                       4.55   4.23    4.86   4.49    4.48   4.19
Trim range below code 16 (mV)              -75 plan  -76.9  -72.1   -80.7  -75.1   -79.2  -73.1
Trim range above code 16 (mV)              75 plan   72.0   67.6    75.7   70.5    73.9   68.3
Undecided cases                            0         0      0       0      0       0      0
Searches flagged by the sequencer, of 128            0      0       0      0       0      0
Clock duty of the slice (%)                          62.0   61.6    60.0   59.5    63.5   64.1
CPU time (s)                               240 plan  426    421     421    419     463    441
=========================================  ========  =====  ======  =====  ======  =====  ======


The chain's offset sigma at the samplers is that of the chains alone (8.32, 7.07 and 8.98 mV
at tt, ss and ff), so the smaller side of the range covers 4.0 to 4.7 sigma of sampler and
chain together. It falls short of the 75 mV planned at every point but ss with normal wires,
which stands in ``signoff/pending``. The sampler's output precharge devices are 6 fins,
because at the slice's duty the former 3 fins left the outputs about a mV apart at ss, and
with doubled wire loads that leaned the sampler 10.4 mV towards its previous decision and
left a residual of 15.6 mV (design notes). The lean is now 0.5 mV or less. The bench took
419 to 463 CPU seconds inside the whole run, against the 240 planned, which stands in
``signoff/pending`` too.

Doubled wire loads move the margins at ss as follows (lanes and offset bench above,
schematic). The eye and offset rows are the ones that the specification reruns with every
wire load doubled.

==============================================  ==========  ==========  ========
Margin at ss                                    Normal      Doubled     Moved
==============================================  ==========  ==========  ========
Sampler-input eye height over 50 mV (mV)        592         561         -5%
Sampler-input eye width over 0.40 UI (UI)       0.501       0.499       0%
Eye height at the second CTLE (mV)              224         210         -6%
Linear-eye agreement, margin to 20% (points)    14.8        15.8        +7%
Residual offset after trim, margin to 8 mV      2.47        2.64        +7%
==============================================  ==========  ==========  ========

No margin shrinks by more than a tenth. The offset margin grows a little with doubled loads
because the heavier x nodes shrink the trim step, and the worst residual of a noiseless
search is close to a whole step. The figures are those of the whole run on commit 549a4eb.

Logic
-----

The logic's registers, training steps, failure codes and time-outs are in
``doc/registers.rst``. The logic bench (``tb/logic_bench.py``) trains ``gayle_logic`` in
Verilator around the slice model with stated parameters and checks 59 cases: training from
each band at +300 and -300 ppm followed by error-free PRBS-check, ±110 and ±150 mV on a data
and an edge sampler, offsets 2 mV inside and 3 mV outside the trim's range at both ends, a
30 dB channel, a stopped ring after ready and during band search with two restarts, clk500
lagging clk2g by 0, 30 and 60 ps, no signal (silent and parked at zero), trim offsets on a
code boundary over 16 seeds, CTLE writes in settle and after ready with the wait before the
first trim count, the decision-to-DAC latency, mode changes and every register read after
reset. Twelve cases walk the CTLE code: from codes 0, 8 and 15 on a 14 dB stand-in channel
(ending on 7) and on a longer one (ending on 11), on a short channel with no sign change
to the rail at 0, once in fifteen steps, with a reset, a hold and a CTLE write during the
walk, and with CTLE.manual holding code 13. Five cases cover long reach: a walk from code 8,
the walk with long reach off, manual codes, and a write and a reset during the walk. Two cases move the ring after ready: 6% fast and then 5% slow against its table at
about 1000 ppm/us, which the loop must follow by carrying into the coarse code with no PRBS
error, and 10% slow from near the top of the coarse code, where STATUS must report the
limit. The stated pulses pass through a degenerated
CTLE whose peaking grows with the code and jumps from 7 to 8, and they carry no
code-dependent offset. Each failure case requires its own failure code and the state that
it fails from. The Icarus reset test reads every register address in reset and after
release.

====================================================  ==========  ==========
Logic bench figure                                    Required    Result
====================================================  ==========  ==========
Cases failed, of 59                                   0           0
Decision-to-DAC latency, ``latency_cycles``           3 or less   3
Wait from a CTLE change to the first trim count (ns)  800         1066, 1198
Longest CTLE walk, fifteen steps (us)                 20          16.5
Outputs unknown after reset                           0           0
Register reads off their reset value                  0           0
CPU time of the bench (s)                             180 plan    185
====================================================  ==========  ==========

The failed cases and the unknown outputs are the specification's rows. The latency of three
cycles is the loop's budget for its dither and limit cycle, and the 800 ns wait is six time
constants of the gain stages' couplings at ss.

The latency counts ``clk500`` edges from a word's first 8-bit group on the demux's output to
the fine code that the word's votes move. The two waits are those after a write late in
settle and after a write once ready, at the bench's ring of 4.49 and 4.0 GHz. The figures
come from the ``logic`` bench in the whole ``signoff run`` of the clean-clone ``.ci/run`` on
commit 4e124f3 (RTL and model). The fault ``adapt_vote_reversed`` reverses the vote's sign
and sends every walk to a rail, and the bench fails on it.

The logic is placed and routed by the kit's stock OpenROAD flow on ASAP7 (the ``flow`` bench
in the whole ``signoff run`` of the clean-clone ``.ci/run`` on commit 4e124f3), with clk2g
at 344 ps and clk500 at 1376 ps, the periods of the fastest ring that training can reach
(5.807 GHz at ss), and a derate of 5% early and late. ``doc/plots/logic_layout.png`` shows
its routing metals M2 to M7 and the power grid, drawn by ``make flow-plot`` from the GDS of
``make flow`` on commit 2f87b0b, before the vote moved into the loop filters' code registers,
the trim's wait was added and ``ctle_adapt`` was placed, and it has not been redrawn since.
The routed block now holds 1056 flops in 1474 um2 of cells other than fill (``make flow`` on
commit f266630, design notes).

==========================================  ==========  ===========
Figure                                      Limit       Routed
==========================================  ==========  ===========
DRC and placement violations                0           0
Setup and hold slack, slow library (ns)     0           0.0116, 0.0503
Setup and hold slack, fast library (ns)     0           0.1005, 0.0200
==========================================  ==========  ===========

The violations are the detailed router's count at its last iteration, with placement
violations and unrouted nets. The router's standalone checker reports 115 spacing and
end-of-line markers on the same database, which stay open in ``signoff/pending`` until a
third check judges them. On commit 549a4eb the worst setup paths at the slow library
were in the deserializer, and the worst into ``ctle_adapt`` had 337 ps of slack.

Ring and DAC
------------

The ring's current DAC is a coarse code that training sets, and a fine segment of 31 equal
units that the tracking loop moves. The tracking loop carries into the coarse code whenever
the fine integrator leaves 9 to 23, so the loop follows the ring's drift with temperature
and supply after lock (Loop filter in Slice logic and registers). The figures below come from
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

``bias`` shapes ``ibase`` against temperature so that the ring holds its frequency at fixed
codes (design notes). The table gives band 3, coarse 512, fine 16 from the same deck with
``--at temp`` at each corner's own supply (schematic). At tt and 27 C the same figure is
4.1850, 4.2495 and 4.3139 GHz at 0.665, 0.70 and 0.735 V, or 433 ppm/mV.

=============  ===========  ===========  ===========  ============
Corner         0 C (GHz)    50 C (GHz)   100 C (GHz)  0 to 100 C
=============  ===========  ===========  ===========  ============
tt, 0.70 V     4.2708       4.2397       4.2600       -0.25%
ss, 0.665 V    4.1270       4.0979       4.1036       -0.57%
ff, 0.735 V    4.3356       4.2870       4.3161       -0.45%
=============  ===========  ===========  ===========  ============

Drift after training
--------------------

The ``drift`` bench trains the logic around the slice model at one end of 0 to 100 C and
then checks PRBS7 while the die moves. The supply goes to both ends of 0.665 to 0.735 V, the
temperature ramps to the other end in 200 us at the supply that adds to its drift, and the
supply swings back across, 320 us in all. The ring's frequency along that path comes from
short transistor runs of the ring at the held codes at 0, 25, 50, 75 and 100 C and at both
supply ends at 0 and 100 C, applied to the whole ring table, which keeps its shape (an
assumption). The rates are far faster than a real die's. Figures from ``signoff sim
signoff/gayle.toml drift`` at each corner on the circuits and logic of commit c7149c6.

=================================================  =======  ==============  ==============  ==============  ===========
Figure                                             Limit    tt              ss              ff              Source
=================================================  =======  ==============  ==============  ==============  ===========
PRBS errors after training at 0 C and at 100 C     0        0, 0            0, 0            0, 0            model
Words checked a run                                         160000          160000          160000          model
Ring at held codes, 0 to 100 C (ppm)                        +803            -3044           -1247           schematic
Ring against supply (ppm/mV)                                504             422             607             schematic
Span of the path's ring frequency (%)                       4.1             3.6             5.2             schematic
Coarse codes over the two runs                              412 to 629      196 to 385      602 to 899      model and RTL
Fine codes over the two runs                                7 to 26         7 to 26         7 to 26         model and RTL
Worst tracking error from the lock point (UI)               0.042           0.070           0.091           model and RTL
=================================================  =======  ==============  ==============  ==============  ===========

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

The coarse code is not monotonic under mismatch at its carries. The frequency count absorbs
that during acquisition, and after lock a coarse step's error against the two fine units
that the tracking loop takes back with it is absorbed by the loop, at most the largest step
above less two units (about 350 ppm). The phase spacing now meets its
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
the code of the scan's lanes on commit 8b878fb, before the CTLE walk), 0.5 ps rms of random jitter, a residual offset of 8 mV (the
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

The transistor lane has not been run at the crossed corners, and the crossed corners and the
calibration runs of the trim have not been repeated on the present sampler. The router's
standalone checker reports markers on the routed logic that the router itself does not, and
the 20 Gb/s lane has been run at tt only. The margin scan and ``doc/plots/training_tt.png``
predate the CTLE walk, so they show the tt lane on code 8 and a training without the walk.
Every open row and part, with its reason, is listed in ``signoff/pending``.
