Design notes
============

Each note is a failure met while the slice was designed, with its cause and the fix that is
now in the design. They are grouped by block.

Channel and termination
-----------------------

Negative lumped elements in the first channel cells
   We first gave every channel cell 3 ps of lumped L and C and fitted the skin and
   dielectric branches to it. The branches' own inductance and capacitance at 8 GHz came out
   larger than the cell's, so the outer L and C went negative, because each short cell
   carried the loss of a long stretch of line. The board cells are now 6 ps long, and the
   dielectric branch corners run from 1 to 16 GHz.

Stopband from identical segments
   Twelve identical board segments formed a periodic structure with a stopband near 15 GHz,
   which added about 2 dB of loss at 10 GHz. The cells are now symmetric pi sections and the
   T line delays are staggered by 30% either way, so the line tracks its target loss within
   0.5 dB up to 15 GHz.

Two-pole fit of the channel
   Fitting two real poles to the channel's magnitude on a log frequency grid pushed the
   second pole to its bound, because one pole fits the loss near DC best on such a grid.
   Fitting in dB on a linear grid from DC to 10 GHz gives poles at 2.60 and 13.99 GHz, which
   the CTLE zeros now follow.

Series switch of the termination
   A 16-fin series transmission gate gave only a 16.6 GHz pole at ss with 15 fF of load, and
   doubling the NMOS helped little. At a 0.45 V common mode the PMOS does the conducting, so
   the switch is now a 48-fin PMOS with a 16-fin NMOS.

Calibration leak on the kit's cards
   The leak with ``cal`` high read below 1e-5 %, because the kit's cards give an open switch
   almost no drain-source capacitance. The hold switches are sized so that an assumed 0.5 fF
   across each series switch still leaks under 1% (0.65% at ss), so the figure does not rest
   on that property of the cards.

Return-loss sweep without 8 GHz
   The first return-loss sweep was logarithmic and had no point at 8 GHz, so the worst case
   was read at 7.94 GHz. The deck now sweeps linearly from 10 MHz to 8 GHz in 10 MHz steps.

Gain chain and bias
-------------------

Output common mode across corners
   A fixed mirrored tail current with resistors spread by 15% put the chain output at
   0.435 V at ss and 0.565 V at ff. ``bias`` now sets ``ictle`` and ``igain`` with a replica
   half-circuit and a small OTA, so each replica load drops ``vdd`` less a reference at 0.714
   of ``vdd``. The output sits at 0.498, 0.473 and 0.520 V at tt, ss and ff.

Exact ring base current
   A PMOS mirror copy of ``iref`` left the ``ibase`` diode 4.6% low at ss and 6% high at ff
   from drain-voltage mismatch. The copy that now feeds the diode is cascoded, so its drain
   voltage no longer sets its ratio (see Ring drift with temperature).

Tails moved the CTLE zero
   With Rs·Cs held constant, the first CTLE's zero still moved from 2.9 GHz at code 0 to
   4.7 GHz at code 15, because the tails' output resistance (about 4 kohm) sits across Rs and
   dominates it at high codes. A fixed 5.5 fF in the bank accounts for it, and the zero stays
   between 2.5 and 2.7 GHz.

Degeneration limited at ss
   With the CTLE pairs at 5 uA per fin the tails' output resistance capped the degeneration
   factor near 6 at ss. Running the pairs at 2.5 uA per fin gives the tails about 50 mV more
   drain voltage, and the factor at code 15 rose to about 10.

Peaking with the zeros on the channel's poles
   The first builds reached only 7.2 dB of peaking at tt and 8.2 dB at ss, because the
   second CTLE's zero at 14 GHz adds little at 8 GHz and the first CTLE's poles were low.
   With the first CTLE fixed as above and a 400 ohm load on the second CTLE (its output now
   feeds an AC-coupled stage, so its common mode is free), ss peaking reached 12.1 dB.

Offset from split tails
   One tail device shifted by one sigma gave about 170 mV at the samplers, beyond the trim
   range, because a split tail's mismatch reaches the input multiplied by the degeneration
   factor less one, and the DC gain after the first CTLE amplified it. The gain-stage inputs
   are now AC coupled (500 fF and 200 kohm, a corner near 1.6 MHz like the termination's),
   so only the last pair's offset reaches the samplers.

Gain pairs above 5 uA per fin at ff
   The replica sets about 0.2 V across a load that is 15% smaller at ff, so the 140-fin
   gain pairs ran at 5.8 uA per fin there, and the chain's offset at the samplers was
   10.0 to 10.7 mV against the 10 mV budget. Widening the pairs alone (180 to 256 fins) left
   the offset at 10.4 to 10.6 mV, because gm/Id rose about as fast as the threshold spread
   fell. A 2.5 kohm shunt across the outputs met the offset but cut the clipped swing by
   20%, and the ff CTLE search moved from code 0 to code 5. The pairs now have 224 fins with
   20 ohm of source degeneration a side, which sets the DC gain back to 2.7 at tt and 3.0 at
   ff. A 64-draw run with every device of the chain drawn gave 7.4, 6.3 and 8.0 mV at tt,
   ss and ff, at 2.9, 2.4 and 3.6 uA per fin.

Replica mismatch moved the common mode
   With 2-fin and 4-fin replica devices and 2-fin loop amplifiers, 64 mismatch draws moved
   the chain's output common mode with a sigma of 65, 57 and 71 mV at tt, ss and ff, and up
   to 29 draws in 64 left the samplers' ±50 mV window. The gain replica is now 100 times
   larger (200 and 400 fins on 200 ohm) and the CTLE replica 32 times, and the loop
   amplifiers have 384-fin rvt pairs, degenerated 96-fin mirrors and a resistor tail, which
   gives 8.6, 7.1 and 9.5 mV with no draw beyond 26 mV. The price is 1.48 mA at tt. A wide
   LVT pair in the loop amplifier first ran so deep in weak inversion that its output device
   neared triode, and a tail mirrored from ``ibase`` followed the ring diode's own mismatch,
   so the pair is rvt at 0.15 uA per fin and the tail a 2 kohm resistor. Both loops keep a
   phase margin of 84 degrees or more at every corner.

Peaking with low resistors at ss
   At ss with resistors and capacitors at 0.85 (a crossed corner, ``make crossed``) the
   peaking at code 15 fell to 6.34 dB, and the first CTLE's zero moved from 2.1 to 4.2 GHz.
   The ss corner runs both at 1.15, so the crossing takes Rs·Cs to 0.55 of its ss value,
   which alone moves the zero 1.82 times. The replica also gives the first CTLE's tails
   334 uA against 249 uA, their drains sit at 0.19 V, and their output resistance
   (3.3 kohm) shunts the 3.4 kohm of degeneration, which adds the remaining 1.10 times. Our
   first three attempts went after the smaller part. Stacked tail devices and a higher
   ``vcm_in`` recovered little, and moving the first zero from 2.6 to 1.0 GHz at every code
   gave 10.69 dB but took the zero off the channel's dominant pole.

   The first CTLE now adds Cs at its upper codes only. A 20 fF capacitor (``Cbridge3``)
   bridges the bit-3 switch, which is open from code 8 up. At DC the branch stays out, so
   the degeneration and the DC gain do not change, but at high frequency the capacitor in
   series with the branch's own 31 fF adds about 12 fF to the 13 fF of Cs at code 15. Below
   code 8 the closed switch shorts it. With the first CTLE's output probed in the peaking
   deck, its gain at ss with R and C at 0.85 now rises 3 dB above its DC value at 1.65 GHz
   (4.12 GHz before), below the 2.53 GHz where it did at tt before, so the zero at code 15
   stays under its nominal frequency. At
   nominal R and C the zeros of codes 8 to 15 sit below the channel's pole, and the model
   picks its code from the eyes, not from the zero. The second CTLE adds only 0.6 dB at
   8 GHz at ss and is left as it was. Peaking at code 15 is given below. The figures after
   come from commit 31d820a and those before from 68cf906, the tt and ss ones from
   ``signoff sim signoff/gayle.toml peaking --corner tt`` (and ``ss``) and the crossed one
   from ``python3 benches/crossed_decks.py peaking --corner ss --set resistor_scale=0.85
   --set capacitor_scale=0.85``, each in under 3 CPU seconds.

   ====================  ===========  ===========
   Peaking, code 15      Before (dB)  After (dB)
   ====================  ===========  ===========
   tt                    9.69         14.28
   ss                    11.56        15.59
   ss, R and C at 0.85   6.38         10.73
   ====================  ===========  ===========

   The peaking still rises with the code at every corner, with a step of 1.6 to 1.9 dB from
   code 7 to code 8 where the capacitor comes in (``python3 -m characterise.chain_char
   --corner tt --codes 0,4,7,8,12,15``, and ss and ff). Because code 8 now has more peaking, the
   model picks it for the 14 dB channel at tt and ff (code 3 and 0 before), and higher
   codes for the 18 dB channel, which gains margin everywhere (see the section on the
   18 dB channel).

   The transistor lane trains the 14 dB code, so it now runs at code 8 at tt and ff with
   the new capacitor in the signal path, and at code 0 at ss as before, where the closed
   switch shorts it. It had no error at any of the three. The figures before are those of
   the whole ``signoff run`` on commit d19a319, and those after come from ``signoff sim
   signoff/gayle.toml lane --corner CORNER --at wire_scale=1.0`` on commit 31d820a, which
   took 1528, 1170 and 1663 CPU seconds at tt, ss and ff on a machine shared with other
   runs.

   ==============================  =============  =============  =============
   Lane figure, before and after   tt             ss             ff
   ==============================  =============  =============  =============
   Bit errors of 127               0, 0           0, 0           0, 0
   CTLE code                       3, 8           0, 0           0, 8
   Eye height (mV)                 746, 749       635, 635       758, 761
   Eye width (UI)                  0.870, 0.911   0.899, 0.898   0.771, 0.914
   Energy (pJ/bit)                 0.40, 0.40     0.33, 0.33     0.50, 0.50
   ==============================  =============  =============  =============

   The offset bench holds code 8 with ``cal`` high, so its chains carry the capacitor too.
   Its figures at tt did not move (``signoff sim signoff/gayle.toml offset --corner tt`` on
   commit aedf1d5, 466 and 461 CPU seconds): a residual of 15.14 and 15.64 mV with normal
   and doubled wires, a chain sigma of 8.32 mV, and a largest step of 5.72 mV.

Code change with cal high
   A new CTLE code moves both CTLEs' DC offset, and the gain stages' couplings pass that
   move on to the samplers as a step and then take it away again. The two couplings are in
   cascade, each 500 fF into 200 kohm with the pair's gate behind it (131 to 137 ns at ss
   and 100 to 103 ns at tt, read from the waveforms' zero crossings), so the step decays as
   (1 - t/τ)·e^(-t/τ). It crosses zero near τ, undershoots by 13.5% of the step near 2τ, and
   800 ns after the change, six time constants at ss, 1.3% of it is left. The sequencer
   applies the code in settle with ``cal`` high and waits 600 ``clk500`` cycles from the
   change (826 ns or more) before the trim's first count, and the trim needs 0.5 mV or less
   left at the sampler inputs by 800 ns at ss.

   ``benches/code_change.py`` (``make code-change``, outside CI) measures this on the 40
   chains that the offset bench draws, one for each seed and four extra ones, with ``cal``
   high. Each chain drives eight nominal StrongARMs as they stand at this commit (24 fins a
   side in the input pair). Their clocks are held, four evaluating and four in precharge
   as in the chain's AC runs, because the tail lasts a microsecond and a clocked sampler
   needs picosecond steps. The code goes from 8 to 0 at t = 0 in 15 ps and the transient
   runs to 2 us. The residue is the differential input at 800 ns less the same draw's
   operating point at code 0. The step at 0+ is the move from the operating point at
   code 8, taken back to t = 0 along a line through 3 and 6 ns, once the code edge's own
   kick has died out. The transient uses Gear integration with steps of up to 5 ns,
   because trapezoidal steps that long rang from point to point by ±0.8 mV on the chain's
   picosecond poles. Rerun at 0.5 ns, the first draw's residue moved by 0.1 uV, and every
   transient ends within 0.2 uV of its operating point at code 0. The figures come from
   ``python3 benches/code_change.py --corner ss`` on commit 802e431 and ``--corner tt`` on
   commit 18623d2, whose bench is the same. ``make code-change`` on commit 8052f79 gave the
   same ss figures in 387 CPU seconds.

   ===================================  ===========  ===========
   Code 8 to 0, 40 chains               ss           tt
   ===================================  ===========  ===========
   Residue at 800 ns, rms (mV)          0.148        0.058
   Residue at 800 ns, worst (mV)        0.336        0.136
   Step at 0+, rms (mV)                 11.1         20.0
   Step at 0+, worst (mV)               25.3         47.2
   Last draw within 0.5 mV (ns)         732          639
   Chain offset at code 8, rms (mV)     7.07         8.32
   CPU time (s)                         436          491
   ===================================  ===========  ===========

   The requirement is met at ss, with 0.16 mV to spare in the worst draw (the chain of seed
   hazel, -0.34 mV). The couplings' time constant against the 800 ns wait sets the residue,
   and the samplers only load the bus. The worst draw would reach 0.5 mV with a time
   constant 9% longer (148 ns against its 135 ns) or with a step of 38 mV against its
   25 mV. The operating points at code 0 and code 8 agree within 0.01 uV at the sampler
   inputs, because the couplings stop the CTLEs' DC offset. At ss the offsets at code 8
   match the offset bench's own chain operating points within 0.04 uV, so the draws are
   the same.

Noise of the first CTLE at its high codes
   The chain's noise at the sampler inputs, referred to the pads through its gain at 8 GHz,
   was 1.13, 1.12 and 1.31 mV rms at code 15 at tt, ss and ff, against a budget of 1 mV at
   every code. It grows with the code, because the gain at 8 GHz falls faster than the noise
   does. The per-device summary of ``.noise`` put 54 to 67% of the noise power at code 15 in
   the first CTLE. At ff its two tails alone gave 36%, its loads 17% and its pair 11%. The
   tails run at 2.5 uA per fin, close to weak inversion, so their noise current per unit of
   bias current is high, and the degeneration carries it to the input.

   Two changes took most of it out. The first CTLE now runs four copies of its pair, tails
   and code switches (``copies``) at four times its former current, with a quarter of its
   resistances (``runit`` of 4 kohm and loads of 167 ohm). Its DC gain, its output level and
   R·C in every branch stay as before, and its own noise voltage halves. Every tail on
   ``ictle`` also has a source resistor of 20 kohm divided by its fins (41.7 ohm on the
   first CTLE's 480 fins, 167 ohm on the second CTLE's 120), and so does the CTLE replica in
   ``bias`` (156 ohm on 128 fins). The tails keep 2.5 uA per fin and each resistor drops
   about 50 mV. At ff and code 15 the tails and their resistors now give 5.6% of the old
   total noise power, where the four copies alone would have left 9% (36% over four). The
   second CTLE changes only by its tail resistor, which it needs to keep matching the
   replica. ``cextra`` makes up for the tails' output resistance, which the degeneration
   doubles, so it is doubled (11 fF) rather than scaled four times with the rest.

   With the bridge capacitor scaled to 80 fF like the rest (commit eccf473), the peaking at
   ss with R and C at 0.85 fell from 10.73 to 9.88 dB. At that crossing the replica gives
   the tails more current and the tail resistors leave them close to their saturation
   voltage, so their output resistance shunts the degeneration again. ``Cbridge3`` is now
   120 fF, which adds 61 fF of Cs from code 8 up and brings the crossing back to 10.70 dB.
   It also lowers the zero of codes 8 to 15 at nominal R and C. The peaking at code 15 at tt
   rose from 14.28 to 15.74 dB and the step from code 7 to code 8 from 1.87 to 2.32 dB
   (``python3 -m characterise.chain_char --corner tt --codes 0,7,8,15`` on 04d5156 and
   cccdb5a), and the lower codes moved by 0.3 to 0.4 dB.

   The noise figures come from ``make noise-codes NOISE_CORNER=CORNER``, which runs
   ``benches/noise_codes.py``. It integrates ``.noise`` at the sampler inputs from 1 MHz to
   40 GHz at every code with the chain and loads of the model's characterisation, divides by
   the chain's gain at 8 GHz at that code, and lists each instance's and device's share of
   the noise power at the worst code. It fails when any code exceeds 1 mV. The script of
   commit afd0f88 was run on that commit and on a copy of 04d5156, and took 25 to 38 CPU
   seconds a corner on the loaded machine. The tails' shares at ff come from the longer list
   of commit d5bd6f8, whose figures are the same. Code 15 is the worst code at every corner, before
   and after (schematic).

   ==========================  ==========  ==========  ==========
   Noise at the pads (uV rms)  tt          ss          ff
   ==========================  ==========  ==========  ==========
   Code 0                      680, 494    837, 633    672, 474
   Code 8                      757, 534    890, 661    785, 535
   Code 13                     962, 675    1027, 751   1072, 727
   Code 14                     1035, 727   1069, 779   1178, 801
   Code 15                     1126, 794   1116, 812   1314, 900
   ==========================  ==========  ==========  ==========

   The other rows that the CTLE bears on, before (04d5156) and after (cccdb5a, whose cells
   the later commits keep). Peaking and return loss come from ``signoff sim
   signoff/gayle.toml peaking --corner CORNER`` (and ``return_loss``), the crossing from
   ``python3 benches/crossed_decks.py peaking --corner ss --set resistor_scale=0.85 --set
   capacitor_scale=0.85``, the supply current of the chain and bias and the output common
   mode from the operating point that ``make noise-codes`` prints at code 15, and the
   limiter from ``chain_char.chain_limit`` at its code 8, as the slope over steps up to 3 mV
   and the largest settled output (schematic).

   =======================================  ==============  ==============  ==============
   Figure, before and after                 tt              ss              ff
   =======================================  ==============  ==============  ==============
   Peaking at code 15 (dB)                  14.28, 15.74    15.59, 16.44    12.06, 13.86
   Gain at 50 MHz, code 15 (dB)             5.76, 4.65      2.43, 1.98      7.25, 5.65
   Peaking, ss with R and C at 0.85 (dB)                    10.73, 10.70
   Return loss (dB)                         14.03, 13.20    12.11, 11.56    15.01, 14.27
   Chain and bias supply current (mA)       5.38, 7.14      4.48, 5.93      6.66, 8.83
   Output common mode (V)                   0.498, 0.498    0.472, 0.472    0.523, 0.523
   Limiter small-step gain at code 8        6.3, 6.0        3.9, 3.8        7.9, 7.3
   Limiter largest output (mV)              396, 396        358, 358        417, 417
   =======================================  ==============  ==============  ==============

   The crossings of ``make crossed`` were run the way that target runs them (``signoff sim``
   with ``--at temp=0``, or ``--at temp=100 --at vdd=0.665``, and ``benches/crossed_decks.py``
   for R and C), before and after on the same commits (schematic).

   =======================================  ==============
   Crossing, before and after               Figure (dB)
   =======================================  ==============
   Peaking at code 15, ss at 0 C            15.75, 16.71
   Return loss, ss at 0 C                   12.08, 11.46
   Return loss, ff at 100 C and 0.665 V     15.03, 14.31
   Return loss, ss with R and C at 0.85     15.12, 14.47
   Return loss, ff with R and C at 1.15     11.96, 11.13
   =======================================  ==============

   The DC gain at code 15 fell by up to 1.6 dB because the tails no longer shunt the
   degeneration, which is also where the extra peaking comes from. The input pair's four
   times larger gate costs 0.55 to 0.83 dB of return loss. The extra 1.76 mA at tt is about
   1.2 mW, or 0.08 pJ/bit at 16 Gb/s on top of the lane's 0.40 pJ/bit, an estimate from the
   operating point since the lane was not rerun.

   At ff and code 15 the noise power now splits 35% in the second CTLE, 31% in the first,
   28% in the termination's series switches (22% in the two 48-fin PMOS) and 7% in the gain
   stages. Scaling the first CTLE further buys little, since even a noiseless first stage
   would leave about 0.75 mV at ff. The next cuts lie in the termination's switches and the
   second CTLE's loads and degeneration.

   The offset bench at tt (``signoff sim signoff/gayle.toml offset --corner tt`` on
   482228f) gave a residual of 5.07 and 5.18 mV with normal and doubled wires and a chain
   sigma of 8.32 mV, the same as before this change. The ``reach``
   bench (``signoff sim signoff/gayle.toml reach --corner CORNER`` on 2478214, model) shows
   what the lower noise buys on the long channels. The figures before are those of the
   section on reach, from commit 7a0c216.

   =========================================  ==============  ==============  ==============
   Reach figure, before and after             tt              ss              ff
   =========================================  ==============  ==============  ==============
   18 dB: adapted code                        9, 8            8, 8            13, 12
   18 dB: noise referred to the pads (uV)     786, 536        892, 663        1073, 671
   18 dB: vertical margin (mV)                688.7, 835.3    474.1, 524.9    419.3, 592.4
   22 dB: adapted code                        14, 13          12, 12          15, 15
   22 dB: pick and best code, after           13, 13          12, 12          14, 14
   22 dB: merit ratio, worst start            0.994, 1        1, 1            1, 0.935
   22 dB: noise referred to the pads (uV)     1037, 676       994, 729        1316, 901
   22 dB: vertical margin (mV)                213.6, 321.6    184.5, 238.5    106.1, 190.2
   CPU seconds, under load                    96, 161         93, 182         96, 214
   =========================================  ==============  ==============  ==============

   At ff the 22 dB channel is no longer under-equalised at code 15, so its best code is now
   14, and the walk still ends at the rail with 0.935 of the best merit (the row asks for
   0.9). Every start reached ready at every corner.

   Two readers of the netlist see the copies as one. ``characterise.mismatch`` reads ``m``
   only as a number, so the offset bench draws each of the first CTLE's devices as one of
   120 fins, with twice the threshold spread that its 480 fins give. The first CTLE's offset
   stops at the gain stages' couplings, so no offset figure rests on it. The sizing report's
   cell table likewise reads 120 fins for the CTLE pair and tails, the size of one copy.

Samplers, demux and divider
---------------------------

Decision reversal in the StrongARM
   The first transistor lane at tt made 32 errors in 127 bits although the sampler-input
   eye was 770 mV high and 0.86 UI wide, and sampling that eye at the measured decision
   instants gave no error. With the chain's 400 mV swing, an input that reversed 20 to 50 ps
   after the clock edge pulled the decided low output back up, because the PMOS trim current
   of that design kept lifting the integrating node on the side whose input device had
   turned off. Cross-coupled keepers with a late foot held the low output then. The trim is
   now made of NMOS units that only discharge the integrating nodes, so nothing lifts a
   decided side, and the keepers and their delay line are gone.

PMOS trim that could not lower the threshold
   The PMOS trim fed current into the integrating nodes. It could move the threshold only
   9 to 46 mV below code 16, was not monotonic, and at a 0.40 V input common mode its current
   held both nodes up so that 99 to 159 of 256 cases never decided (whole signoff run on
   c1d0045). An earlier NMOS trim beside the input pair, gated by the bits and sourced at the
   tail, moved code 16 to -120 mV, one fin being worth 47 mV.

Steered trim units
   Each bit now drives a unit on ``xp`` and its twin on ``xn`` from complementary lines, so 31
   fins of unit conduct at every code and only their split follows the code. The x nodes carry
   the same capacitance at every code, and the step is linear. All units share one source
   node ``ts``, whose current two feet set. Units with a node of their own (a stack, a series
   resistor, or a pair of steering switches) moved that node's charge into the integrating
   node with the code, which gave steps of the wrong sign and bit weights that did not add,
   and stacked units left floating nodes on which the operating point failed.

Bit drivers too weak for their units
   With 1-fin inverters on every bit line the 16-fin unit's gate followed the integrating
   node's fall through its overlap capacitance, and the step from code 15 to 16 was
   -24.3 mV at tt. The drivers now have the fins of their unit, and the steps at tt lie
   between 4.74 and 5.51 mV.

Trim step over corners
   A foot on the shared tail alone gave a mean step of 4.06 mV at ff and 5.33 mV at ss. A
   foot switched by ``clk`` alone gave 5.84 and 5.30 mV with steps 30% larger at the ends of
   the code range. Two fins on the tail and nine on ``clk``, with one always-on fin on each
   side, give 5.12, 5.02 and 5.23 mV at ff, tt and ss with the largest step 5.75, 5.72 and
   5.95 mV and a range of 78.6, 76.5 and 79.7 mV (scratch nominal tables, the offset bench's
   own walk).

Residual offset under mismatch
   The whole signoff run on commit 4869813 leaves 15.1, 21.8 and 16.4 mV at tt, ss and ff
   against the 8 mV row. In a run of the same bench at tt with each sampler's search
   printed, five of the eight worst samplers ended at code 15 with code 16 deciding the
   other way, so the threshold jumps by 11 mV or more at the top bit's carry. The units run
   in moderate inversion under the feet, so one fin's current has a sigma near a quarter of
   its value, and the carry's error is about 0.7 of a step. Three attempts are recorded,
   each an offset bench run at tt on a scratch copy of the sampler. The scratch runs read
   the cells in another order, so the same seeds gave other samplers than the bench's, and
   the three compare only among themselves:

   #. The design as it stands: 11.4 mV, raw sigma 22.6 mV.
   #. A strong clocked foot (24 fins) with 16 always-on fins a side, so that the units run
      harder: 16.6 mV, range 69 mV, eight searches flagged at code 0 or 31.
   #. A top bit of 15 fins for one unit of overlap at the carry: 10.3 mV, but the largest
      step reached 6.08 and 6.23 mV at ff and ss.

   Meeting 8 mV needs a carry error under about 0.6 of a step at the worst of 64 samplers,
   which with units of this kind means some ten fins per step. The ladder trim below
   replaced these units.

Trim from an auxiliary pair
   The trim is now an auxiliary pair beside the input pair, whose gates take a differential
   voltage from two R-2R ladders that the trim bits drive (``ip/strongarm.sp``). The
   ladders' weights are ratios of ideal resistors, so no carry has an error, and the pair's
   own mismatch only scales the step and adds an offset that the code absorbs. Pull-ups of
   45 kohm divide each ladder's swing by 3.2 and lift the gates to 0.59 V at tt, so a code
   moves the gates apart by 13.6 mV and the lower gate stays at 0.48 V or more. The pair
   has 5 fins a side on a 20-fin tail of its own.

   The first pair (6 fins a side) ran on a 4-fin tail of its own. That tail limited the
   current, the pair steered it from side to side, and the thresholds at codes 0 and 31
   reached only -25.6 and +22.4 mV from code 16, with steps of 0.2 to 3.6 mV (offset bench
   at tt, first ladder draft). A 16-fin tail works as a switch instead, so each auxiliary
   device's current follows its own gate. With weaker pull-ups (70 kohm, a wider swing)
   the top codes compressed at ss to 2.6 mV a code, so the swing is set by the pair's
   width rather than by the pull-ups. Once the characterisation's clock had the slice's
   edge (below), a 4-fin pair on 50 kohm gave a mean step of 4.1 mV at tt and a range of
   61.6 mV above code 16, and a 5-fin pair on 50 kohm gave 5.58 mV at tt with a largest
   step of 6.005 mV at ss (offset bench, scratch copies). The pair has 5 fins on 45 kohm.

Stacked auxiliary devices
   The auxiliary pair carries a sixth of the sampler's offset variance. Stacking two
   devices on each side (8 and 8 fins, then 12 and 12) cut that share to under 5%, but a
   stack needs more headroom as the x nodes fall, and the ends of the range compressed:
   the steps near codes 0 and 31 fell to 1.2 to 2 mV at tt, and at ff the decisions near
   code 31 were not monotonic (sampler thresholds at codes 0 to 31, scratch runs). The
   pair stays a single device on each side.

Latch devices that set the offset
   A run that moves one device's threshold by its own sigma at a time
   (``benches/sampler_sensitivity.py``, ``make sampler-sensitivity``) showed that the latch
   NMOS pass their threshold to the input almost undivided. In the first ladder draft, at
   8 fins, they carried 54% of the variance and the predicted raw sigma was 18.4 mV at tt
   (with the characterisation's former clock inverters). They now have 32 fins. With the
   slice's sharper clock edge they pass their threshold on 1.27 times, which is why they
   still carry the largest share. The table below is the run at tt on commit 58ee103, at
   code 16 and a 0.5 V input common mode, 90 CPU seconds. The bit drivers, the precharge
   devices, the tails and the SR latch add less than 0.1% each.

   ===================  ======  ===========  ============  ==========
   Device               Fins    Sigma (mV)   Shift (mV)    Share (%)
   ===================  ======  ===========  ============  ==========
   Nlatp, Nlatn         32      5.30         6.71, 6.68    19.1, 18.9
   Ninp, Ninn           24      6.12         6.12, 6.13    15.9, 15.9
   Nauxp, Nauxn         5       13.4         5.37, 5.34    12.2, 12.1
   Nplatp, Nplatn       6       12.2         2.60, 2.63    2.9, 2.9
   Root sum of squares                       15.4
   ===================  ======  ===========  ============  ==========

Clock inverter without its wire load
   At ff the offset bench stopped on a time step too small at the inner node of the clock
   inverters that stand in for the clock buffer, which carried no wire load. With the
   0.15 fF that every local net carries, the same deck runs in 2.6 CPU seconds.

A 3 ps step on a 7 ps integration
   The sampler now integrates for about 7 ps at tt, against 11 ps before, and the offset
   bench's 3 ps step put the threshold at code 0 about 8 mV off: two cases 3 mV apart
   decided apart at 3 ps and alike at 1 and 0.5 ps. The bench now steps at 1 ps, which
   costs about 1.9 times the CPU time of a deck.

Clock edges of the characterisation at ss
   The auxiliary tail brings the clk pin to 42 fins. Through the characterisation's
   2-fin and 6-fin inverters the clk pin rose in 50 ps at ss with doubled wires, and the
   offset bench found no whole high phase. The second inverter now has the clock buffer's
   output stage (32 and 24 fins), so the characterisation sees the slice's own edge.

Calibration runs
   The first lane run of DR11 simulated the whole slice with ring and demux and took over an
   hour a corner, so ``benches/cal_lane.py`` now runs the front end and samplers alone on the
   same draw as ``benches/cal_prbs.py``. A noiseless recount always leaves up to a whole
   step, so the recount's two counts come from a slow ramp that reads each sampler's residual
   and the count that the chain's noise would give it. Pulse clocks set breakpoints that
   doubled the run time, so the clocks are tanh-shaped sines through the kit inverters. A
   3 ps step aborted at ff, and a stop a hair past ngspice's last step left a final step too
   small to take, so the runs used 2 to 2.5 ps and stop on a whole 10 ps. The PRBS runs took
   459 to 574 CPU s a corner and the lane runs 795 to 879 CPU s on the steered trim.

   The ladder trim's sampler integrates for about 7 ps, so the runs moved to 1.5 ps (see A
   3 ps step on a 7 ps integration). At ff a 1.5 ps step stopped a search deck on a time
   step too small at 110 ps, on the pad node, and 1.2 ps stopped the same deck at its last
   point on a clock source. At 1 ps it ran through, so both runs now step at 1 ps.

Calibration runs that switched the code
   Each calibration run held code 16 through the operating point, switched the trims to the
   run's code 20 ps in and counted from 0.85 ns. The ladders settle a code change with a
   time constant of 1.6 ns at tt, so the counts saw a code still on its way. In
   ``benches/cal_lane.py`` at tt (commit 3a031a9) the search of td0 counted 5 and then 3 of 8
   ones at codes 28 and 29 and 93 of 512 at both on the recount, and three samplers were
   flagged. The runs now tie each sampler's bits to the run's own code from the operating
   point on. In the slice the sequencer waits four ``clk500`` cycles (8 ns) from a code
   change to its count, 3.8 time constants even at ss (2.1 ns with R and C at 1.15), so
   2% of the step is left as the count starts and less than 0.01 code over the count.
   With the bits tied, ``benches/cal_lane.py`` on commit 66f8033 flags no search, and the
   worst ones fraction lies 0.090, 0.150 and 0.092 from one half at tt, ss and ff, in
   2871, 2858 and 2969 CPU s on a loaded machine. At ss the chain's noise is 10.1 mV rms and
   te2 ends 2.64 mV from its threshold, about half a step, so ``dr11_ones_fraction`` stays
   listed.

Undecided cases and a moving threshold
   The offset bench first counted a case as undecided when it decided the other way from
   the chain's threshold at another common mode. The trim's step grows as the common mode
   falls, so at 0.40 V the codes far from 16 decide the other way although their outputs
   reach full swing. The bench now counts as undecided only a case whose outputs do not end
   the high phase full swing or whose q disagrees with them, and prints the others as
   ``moved_threshold_cases``.

Offset bench run time
   Each deck holds the SR latches' previous state with ``.ic``, and ngspice's gmin stepping
   then failed on the kit's internal nodes before source stepping found the operating point,
   at up to 60 CPU seconds for 16 samplers at some codes. With ``gminsteps=0`` the same decks
   take 5 s and give the same waveforms. The bench took 178 to 215 CPU seconds a run in the
   whole signoff run on commit 4869813.

Sampling clock duty
   The ring's stages are starved at the foot, so their falling edges are slower than their
   rising ones, and the clock buffers pass that on as a long high phase. At the samplers'
   clock pins of the running slice every phase is high for 60.1, 62.1 and 63.6% of
   its cycle at ss, tt and ff, which leaves the StrongARM 99.9, 94.9 and 91.0 ps to
   precharge instead of the 125 ps that its precharge devices were sized for. Until now the
   sampler's characterisation and the offset bench clocked it at 50%.

   ``make sampler-duty`` (``benches/sampler_duty.py``) measures this on the whole slice at
   the band and coarse code for 4 GHz, with PRBS7 through the 14 dB channel, CTLE code 8 and
   every trim at 16. It reads the duty of all eight phases from 2 to 4 ns and, for each data
   and edge sampler, how far its outputs and integrating nodes sit below vdd as its clock
   starts to rise (2% of vdd), filed by the decision before. It then takes one nominal
   sampler through the slice's low phase from each decision, with its input at zero, and
   finds its threshold at code 16 after a 0 and after a 1, at the slice's duty and at 50%.
   The table gives ``python3 benches/sampler_duty.py --corner CORNER`` as the target runs
   it, at tt and ff on commit 6898de9 and at ss on 7e01a83, which holds the same bench
   (schematic, CPU seconds on a loaded machine, the ss one with its failed start).

   ==============================================  ==============  ==============  ==============
   Figure                                          ss              tt              ff
   ==============================================  ==============  ==============  ==============
   Band, coarse code, solver of the slice run      3, 231, KLU     3, 205, Sparse  5, 499, Sparse
   Ring frequency (GHz)                            3.9967          3.9986          3.9991
   Duty at the clock pins, eight phases (%)        60.06           62.05           63.59 to 63.60
   Low phase (ps)                                  99.9            94.9            91.0
   Clock pin rise and fall, 10 to 90% (ps)         7.9, 7.7        5.5, 5.9        4.4, 5.0
   Duty from the ring level (%)                    60.00           62.00           63.51
   Deepest sampler node below vdd in the slice,    7.79, 7.66      14.20, 14.16    11.44, 11.36
   after a 0 and after a 1 (mV)
   Lone sampler after a 0, outp and outn above     1.77, 0.65      1.74, 1.68      2.28, 2.28
   vdd as its clock starts to rise (mV)
   Threshold at code 16 after a 0, after a 1 (mV)  3.46, 1.49      2.33, 2.59      2.31, 2.64
   The same at 50% duty (mV)                       2.37, 2.60      2.28, 2.66      2.33, 2.67
   CPU (s)                                         176             168             194
   ==============================================  ==============  ==============  ==============

   In the slice the integrating nodes sit 7.8 to 14.2 mV below vdd as the clock rises, and
   equally after a 0 and after a 1, because the data couples into them through the input
   pair while they precharge. The previous decision shows only in the lone sampler.

   We keep the clock and run the sampler's benches at the slice's own duty. Bringing the
   duty to 50% would take 25 to 34 ps off every high phase, and the excess grows from ss to
   ff, against the way a buffer's own delay moves. The buffer's edges are 4 to 8 ps long,
   so only its input inverter's trip point on the ring's slow falling edge could move that
   much, and an input PMOS of three times its NMOS already cost the lane its operating point
   at ss (see Buffer input that stopped the lane's operating point). A clean 50% needs the
   falling edge taken from the opposite ring node, which changes the ring level.

   Every offset bench case now starts decided from its previous decision with the clock
   high (the operating point of a high phase that never ends, so its precharge starts from
   the lowest levels), passes through the slice's low phase and evaluates once. The ideal
   clock's low time is trimmed once so that the clk pin behind the stand-in inverters is low
   for the slice's low phase, and every deck is checked against it within 1 ps. The
   sampler's characterisation for the model uses the same duty in every run that spans a
   precharge (the regeneration fit, the decision delay and thresholds read after a
   precharge). Both take the duty from the ring level with lumped phase loads, at the band
   and coarse code that its own search finds for 4 GHz, which costs the offset bench 28 to
   50 CPU s, and ``make sampler-duty`` holds that estimate to the slice within 1.5 points.

   In the regeneration fit Tint and tau_reg hardly move. At the slice's duty against 50%,
   Tint is 5.94, 7.13 and 4.73 ps at tt, ss and ff either way, and tau_reg 3.39, 4.94 and
   2.51 ps against 3.34, 4.96 and 2.49 ps. Gint rises from 0.93, 0.78 and 0.88 to 1.04, 2.05
   and 0.93, because its first evaluation decides the same way and at ss leaves part of that
   decision on the outputs. These come from scratch calls of the fit on commit 7e01a83 with
   every cell, a 0.5 V common mode and the input 1 mV above 2.5 mV.

Hysteresis from a short precharge
   At ss the slice's 100 ps low phase leaves the StrongARM's outputs about a mV apart as the
   next evaluation starts, the output that was low still the lower, so the sampler leans
   towards its previous decision. The nominal sampler's threshold at code 16 lies 1.98 mV
   higher after a 0 than after a 1 at the slice's duty, where at 50% it lies 0.24 mV lower, and
   with every wire load doubled the shift reaches 10.4 mV (offset bench below). At tt and
   ff the threshold after a 1 stays 0.25 to 0.34 mV above that after a 0, a lean the other
   way of the size that the SR latch's load gives (DR13), and at 50% it is 0.35 to 0.38 mV.

   The offset bench's decisions are noiseless, so a chain offset inside that band holds a
   count at its starting state, and the recount rejects the search. With the chain's own
   noise (10.1 mV rms at ss, see Calibration runs that switched the code) the count would
   move instead, which is not simulated. The runs below are ``signoff sim
   signoff/gayle.toml offset --corner CORNER`` with ``--at wire_scale=1.0`` or ``2.0`` on
   commit 77131e2, and at ss with normal wires on 0d33737, which holds the same bench
   (schematic, CPU seconds on a loaded machine).

   =========================================  ==========  ==========  ==========
   Offset bench at the slice's duty           tt          ss          ff
   =========================================  ==========  ==========  ==========
   Residual after trim, worst (mV)            5.45        7.06        5.66
   From a previous 0, from a previous 1 (mV)  5.45, 5.16  5.21, 7.06  5.66, 5.27
   Threshold after a 1 less after a 0 (mV)    0.25        -1.70       0.34
   Searches the recount rejects, of 128       0           48          0
   Raw offset sigma at code 16 (mV)           14.95       15.07       15.37
   Chain offset sigma (mV)                    8.32        7.07        8.98
   Trim step, mean (mV)                       4.89        5.05        5.00
   Trim step, largest and smallest (mV)       5.25, 4.56  5.31, 4.85  5.32, 4.49
   Range below and above code 16 (mV)         78.2, 73.3  80.5, 76.2  80.0, 74.9
   Cases that fail to decide                  0           0           0
   Clock duty (%)                             62.00       60.00       63.52
   Low phase (ps)                             95.0        100.0       91.2
   CPU (s)                                    332         337         380
   =========================================  ==========  ==========  ==========

   =========================================  ==========  ============  ==========
   The same with wire loads doubled           tt          ss            ff
   =========================================  ==========  ============  ==========
   Residual after trim, worst (mV)            5.62        15.59         4.87
   From a previous 0, from a previous 1 (mV)  4.84, 5.62  11.66, 15.59  4.87, 4.82
   Threshold after a 1 less after a 0 (mV)    -0.65       -10.43        0.08
   Searches the recount rejects, of 128       8           118           0
   Raw offset sigma at code 16 (mV)           14.08       15.88         14.40
   Chain offset sigma (mV)                    8.32        7.07          8.98
   Trim step, mean (mV)                       4.51        4.71          4.61
   Trim step, largest and smallest (mV)       4.73, 4.28  5.02, 4.36    5.00, 4.13
   Range below and above code 16 (mV)         72.0, 67.8  74.1, 71.9    73.7, 69.1
   Cases that fail to decide                  0           0             0
   Clock duty (%)                             61.63       59.52         64.07
   Low phase (ps)                             95.9        101.2         89.8
   CPU (s)                                    378         464           411
   =========================================  ==========  ============  ==========

   The row with doubled wires is now missed at ss, where it was met with the sampler
   clocked at 50% (4.65 mV, ``signoff sim`` on 58ee103), and at tt the doubled wires turn
   the lean towards the previous decision too. The output precharge devices are the fix. A
   scratch copy of the sampler with 6-fin output precharge PMOS (3 now) leaves 5.36 mV at
   ss with doubled wires, its threshold 0.20 mV higher after a 1 and no rejected search
   (the offset bench's own ``run`` on that copy, 422 CPU s). The sampler now has 6-fin
   output precharge devices. They add six fins of gate to every clock phase and drain
   capacitance on the outputs, and every bench that characterises the ring picks that up
   at its own corner. The offset bench on the 6-fin sampler (``signoff sim`` at tt, ss and
   ff with both wire loads on commit c3ccad3, schematic, run six at once beside other work)
   gives the table below.

   ==========================================  ==============  ==============  ==============
   6-fin output precharge                      tt              ss              ff
   ==========================================  ==============  ==============  ==============
   Residual after trim, worst (mV)             5.07            5.53            5.83
   The same with doubled wire loads (mV)       5.18            5.36            4.95
   Raw offset sigma at code 16 (mV)            14.70           14.67           15.10
   Threshold after a 1 less after a 0 (mV)     0.34            0.47            0.30
   The same with doubled wire loads (mV)       0.18            0.20            0.16
   Trim step, largest (mV)                     5.18            5.27            5.46
   Range below and above code 16 (mV)          -76.9, 72.0     -80.7, 75.7     -79.2, 73.9
   The same with doubled wire loads (mV)       -72.1, 67.6     -75.1, 70.5     -73.1, 68.3
   Cases that fail to decide                   0               0               0
   ==========================================  ==============  ==============  ==============

   The residual meets 8 mV everywhere and the hysteresis is gone. The range above code 16
   falls short of the 75 mV planned at every point but ss with normal wires, and below
   code 16 with doubled wires at tt and ff, which stands in ``signoff/pending``.

A decided start from a bare operating point
   The offset bench first took its decided starting state from an operating point with the
   clock high and ``.ic`` on the outputs, but ``.ic`` does not hold nodes in a standalone
   ``op``, and the latch settled at its balanced point with both outputs near 0.30 V at tt.
   The guess now comes from a 300 ps transient of the nominal sampler started from decided
   outputs, and every case holds its outputs and q by ``.ic`` into its transient.

The duty deck's operating point at ss
   The first slice deck of ``make sampler-duty`` started its ring from a running state by
   ``.ic`` on the default solver, and at ss it stopped at the operating point with a time
   step too small at ``iref``. Started like the lane, on KLU and from the solver's own path,
   it ran at ss but stopped at tt and ff after 3.35 and 3.54 ns with a time step too small
   at the second CTLE's output. The bench now tries the running start on the default solver
   first and the lane's start on KLU after it, and names the one that ran.

The duty from the ring level at another band
   The ring level's first estimate of the duty ran at band 3, coarse code 512, with lumped
   phase loads, and gave 59.10% at ss and 62.29% at ff against 60.06 and 63.60% in the
   slice. The slice runs at coarse code 231 in band 3 at ss and at code 499 in band 5 at
   ff, and the edges' excess follows the starving current and the band capacitance. The
   estimate now runs at the band and code that the ring level's search finds for 4 GHz,
   and comes within 0.09 points of the slice at every corner.

Divider operating point
   At ff the divide-by-two loop did not converge at the operating point, because its output
   floats while the clock is low. A 100 Mohm resistor to ``vdd`` on that node settles it and
   also starts clk2g low.

clk2g against the ck0 group
   clk2g rises one divider delay (35 ps at tt, 50 ps at ss) after ck0, which is when the
   flops merged onto ck0 change. That group is re-registered on ck4 before the 1:2 split.

demux_order at the crossed corners
   The divider start-up deck found no operating point from flop state [0, 0, 1] between 0
   and 10 C, and at ss with low resistors the bench stopped on its own timing check because
   its input timing was keyed to the corner's name. The divider deck now carries
   ``rshunt=1e9`` like the lane, the inputs are timed from a phase-inverter delay measured at
   the run's own header, and the bench passes at every crossing.

Flops written out one by one
   The demux and the divider carried each of their 46 TSPC flops as nine devices and five
   wire loads of their own, 783 lines in ``demux12`` alone, so a change to the flop had to be
   made 46 times. Every flop is now an instance of the leaf cell ``tspc_flop``, and
   ``demux12`` and ``divider`` are levels above it that the benches include. The slice, flattened
   with both versions of the two files, kept the same 2028 devices on the same nets (a
   one-off comparison when the cell was made), and ``demux_order`` gives the same figures at tt, ss and ff, with waveforms within 1 uV of
   the written-out netlist's at tt. The lane at tt moved by 0.11 mV of eye height and
   0.001 UI of sampling phase. Swapping two groups of lines in the written-out ``demux12``
   moved it about as far (0.06 mV and 0.0006 UI), so we take the shift as rounding from the
   order in which ngspice numbers the nodes.

Ring and DAC
------------

Starving from the top
   A ring stage starved from the top with a decoupled virtual supply barely followed its
   current (1.5 times the current gave 1.17 times the frequency), because the virtual supply
   rose with current and the keeper fight carried much of it. The stages are now starved at
   the NMOS foot without decoupling, and the frequency goes roughly as I^0.7.

Wire load dominating the ring nodes
   With small devices the 3 fF phase wire dominated each ring node, so doubling the wire
   load at ss cut the frequency by 27% and the spread from ff to ss with doubled wires
   (1.68) was wider than the bands could cover. Wider inverters and buffer inputs make the
   device capacitance dominate, which brought the spread to about 1.3.

Keepers that held the ring latched
   Started from the common-mode latch state, keepers of 8 to 16 fins against 48-fin
   inverters stayed latched, and 20 to 24 fins started only after 0.4 to 1.3 ns. With 32
   fins the ring starts within 0.3 ns at every corner. A power-up ramp from zero started
   even with weak keepers, so the start-up deck begins from the latch state.

Non-monotonic first DAC
   The first DAC made sub-reference densities of 1.25 uA and 39 nA per fin and was
   non-monotonic even at nominal (-32 LSB at 511 to 512), because DIBL at 20 nm makes
   low-Vds diodes mirror badly. The second DAC ran every bit at the density of ``ibase`` and
   mirrored its lower half back to an NMOS sink at 35:1, which held it monotonic at nominal
   but not under mismatch (next note).

Binary DAC carries under mismatch
   At 5 uA per fin one fin's threshold offset moves a bit by about 40%, and a mismatch run
   gave -110 LSB at the 511 to 512 carry. The DAC is now split into a coarse code, held
   after training, and a fine thermometer. Every source runs at 19.5 nA per fin with 150 mV
   across its own resistor, which divides a threshold offset by about six, and a coarse LSB
   is 8 fins. A mismatch run of 8 seeds at tt, outside CI, gave a largest coarse step of
   633 ppm of ring frequency and a worst fine DNL of -0.20 LSB.

Series switches out of headroom at ss
   With the 161-fin summing diode, ``sum`` sat at 0.32 V at ss and a unit behind three series
   switches had 3.3 Ut of drain voltage left. The summing diode is now 483 fins, which puts
   ``sum`` at 0.40 V at ss, only the top two bits are thermometer units, and their switches
   are 128 fins, so every source keeps at least 5 Ut.

Ring drift with temperature
   With ``ibase`` held at 20 uA and the codes held at band 3, coarse 512 and fine 16, the
   ring ran 10.9% faster at 100 C than at 0 C at tt, 9.5% at ss and 11.6% at ff. Even with
   the tracking loop carrying into the coarse code (next note), training leaves the coarse
   code anywhere within about a band's step of the middle of a 19% range, so that drift was
   more than the loop could follow. The ring's frequency goes as the 0.63 power of its
   current (iref at 18 and 22 uA), so ``ibase`` must fall about 15% over 0 to 100 C.

   ``bias`` now feeds the diode with 1.6 times ``iref`` less a PTAT current of 12.3 uA at
   27 C from a beta multiplier in weak inversion. The PTAT current scales as 1/R, which
   gives ss less slope and ff more, as their rings need. It also raises ``ibase`` at ss
   and lowers it at ff, so the corners move towards each other. The PMOS copy into the
   diode is cascoded because a plain mirror moved ``ibase`` by 1.1% between 0.665 and
   0.735 V. With the cascode it moves 0.25%, and the ring's supply sensitivity at tt went
   from 418 to 433 ppm/mV.

   The table gives the ``ibase`` diode current in uA from a DC sweep of ``bias``, and the
   ring's drift from 0 to 100 C at band 3, coarse 512 and fine 16 before and after the
   change (``ring_tuning`` with ``--at temp=0,100``).

   ===============  ======  ======  ======  ======  ======  ========  ========
   Corner           0 C     25 C    50 C    75 C    100 C   Before    After
   ===============  ======  ======  ======  ======  ======  ========  ========
   tt, 0.70 V       21.08   20.18   19.29   18.44   17.65   +10.9%    -0.25%
   ss, 0.665 V      22.33   21.53   20.75   19.98   19.25   +9.5%     -0.57%
   ff, 0.735 V      19.39   18.36   17.37   16.42   15.57   +11.6%    -0.45%
   ===============  ======  ======  ======  ======  ======  ========  ========

   Between the ends the ring bows by 0.7 to 1.1% peak to peak, lowest between 50 and 75 C, because
   its drift grows slightly faster than linear while the PTAT current is linear in
   temperature. ``Nst1`` pushes current into the core while its gate node is low, so the
   core has no zero-current state at power-up.

Ring drift after lock
   Every lane, model and logic run trained and then ran at one temperature and one supply,
   so none showed that the ring moves far more than the fine segment can follow. The
   ``drift`` bench runs the ring with its bias, DAC and phase loads at the corner's held
   codes (band 4, coarse 546, fine 16 at tt) at 0 to 100 C and at 0.665 and 0.735 V. At
   tt it runs 11.2% faster at 100 C than at 0 C (1058 ppm/C) and 502 ppm/mV faster with the
   supply (``signoff sim signoff/gayle.toml drift --corner tt`` on 4df08bf). The fine
   segment spans about 3000 ppm, or 1.5 C. On the logic that held the coarse code after
   lock, both runs of that bench (training at 0 C and at 100 C, then the supply to both ends,
   the temperature to the other end in 200 us, the supply back across) ended with the fine
   code on a rail and the PRBS checker at its full scale of 65535 errors.

   The tracking loop now carries into the coarse code. When the fine integrator reaches 24
   the coarse code steps up and the fine integrator and code step down two units at the
   same ``clk500`` edge, and at 8 the opposite, at least 32 cycles apart. A carry leaves
   the coarse step's error against two fine units, so we kept the band between the two
   thresholds wider than the worst mismatch step of the DAC run (540 ppm, about 5.5 units)
   to avoid a carry that bounces straight back. On the logic bench's stated table a drift of
   6% up and then 5% down at about 1000 ppm/us passes with no error, coarse 207 to 778 in
   876 carries, fine 7 to 26, and a worst tracking error of 0.026 UI. The model bench at tt
   on 1151058 gives the same training time (58.8 us) and jitter tolerance (0.52 UIpp) as
   before, and the flow still closes (setup and hold slack 11.6 and 50.3 ps at the slow
   library, 100.5 and 20.0 ps at the fast one, no router violation, ``make flow`` on a
   loaded machine, 51 CPU minutes).

   The carries alone did not fix the drift bench. The coarse code spans about 19% of
   frequency in a band, and training leaves it anywhere within about a band's step of the
   middle, while 0 to 100 C with the supply adds 14.7% in one direction. At tt the run from
   0 C carried the coarse code from 344 down to 0 and still counted 65535 errors, and the
   run from 100 C counted 41748 (drift bench on 1151058). A band step (about 5%) cannot be
   taken without a frequency step of the same order, so the ring's own drift had to shrink
   (previous note).

   With both changes the ``drift`` bench counts no error at tt, ss and ff after training at
   either end, over 160000 words a run (``signoff sim`` of the bench at each corner on the
   circuits and logic of c7149c6). The ring at the held codes moves +803, -3044 and -1247 ppm
   from 0 to 100 C at tt, ss and ff, and 504, 422 and 607 ppm/mV with the supply, so the
   supply now sets most of the path's span (4.1%, 3.6% and 5.2%). The coarse code moved by
   up to 297 codes in a run, the fine code stayed within 7 to 26, and the worst tracking
   error was 0.042, 0.070 and 0.091 UI. The bench took 190 to 211 CPU s a corner with the
   other two corners beside it, of which the ring runs took 21 to 26 s and the two drift
   runs 49 s. The rest is the characterisation that the ``model`` bench shares at the same
   corner.

A DAC that doubled the ring's run time
   ngspice evaluates every device at every time step, static or not, and a split DAC with
   two devices a fine unit took a 3 ns ring run from 9.5 to 17.7 CPU seconds. Each fine unit
   is now one PMOS whose resistor hangs from its own enable, and the thermometer bits are
   decoded in the switch networks rather than in gates, which leaves the DAC at 68 devices.

Bit weights that did not add
   The output mirror compresses the DAC's sum by about 7% over full scale, so a table built
   by adding bit weights measured above the mid code put the top binary carries 0.24 LSB
   off. The characterisation undoes a quadratic compression fitted to the spans of the
   thermometer levels before it adds the bits, which leaves 0.02 LSB.

The slice's supply on its hundredth port
   With the fine enables the slice has 112 ports, and ngspice reads the hundredth and later
   nodes of an X line as parameters when a .param has their name. The lane's ``vdd`` became
   a node called ``{vdd}`` and the whole slice sat at 0 V. The lane now feeds the slice
   through a node that no .param names.

Phase spacing under mismatch
   With the ring starved from the top, a mismatch draw gave up to 0.11 UI of phase spacing
   error, 0.05 UI of it from buffers fed by slow starved edges. Starving at the foot with
   500 ohm of degeneration and a doubled first buffer inverter brought the worst of 8 seeds
   to 0.03 UI in a ring deck with lumped loads, but the project's run (``make
   ring-mismatch``), which draws the ring and buffers inside the whole slice, gave 0.0525,
   0.0430 and 0.0590 UI at tt, ss and ff. A linear model fitted to single-device threshold
   shifts in a ring deck put most of the variance in the ring's PMOS, the buffers' input
   devices and the feet, and little in the ring's NMOS. The feet now have 1344 fins at
   166.7 ohm, the ring's PMOS are twice its NMOS, the keepers and band capacitors follow,
   and the DAC's output diode grew to keep the feet's ratio. The buffers' input inverter has
   twice the PMOS of its NMOS, so it trips above mid-supply where the ring's rising edge is
   steeper. ``make ring-mismatch`` now gives 0.0212, 0.0191 and 0.0215 UI (a copy of the
   working tree before commit, 897 to 1118 CPU s a corner), and 4 GHz stays in band 3.

Buffer input that stopped the lane's operating point
   Three times the NMOS in the buffers' input PMOS gave 0.0202, 0.0181 and 0.0216 UI, but
   the lane's phase-probe deck at ss then found no operating point: gmin and source
   stepping both failed, with or without ``gminsteps=0``. With twice the NMOS the same deck
   converges in 29 CPU s, and the spacing stays within 0.022 UI.

Threshold readout beside real decisions
   The lane at ss with doubled wire loads stopped in its characterisation: the threshold
   of trim code 15, read from the sampler's small-signal output, was -4.91 mV, and the
   decisions 1 mV either side of it did not fall on either side. The bisection of real
   decisions puts it at -4.15 mV, so the latch was not linear enough at the readout for
   that code. A code whose decisions do not bracket the readout is now bisected on real
   decisions, which the readout was only a faster stand-in for.

Ring table from the loaded slice
   The lane prints ``ring_frequency_model_error_ppm``, the model table's frequency at the
   trained band, coarse and fine codes against the lane's own ring, fitted over the
   compared bits on the rising edges of ``ck0``, ``ck2``, ``ck4`` and ``ck6`` of the main
   run. On the short-run table that the lane and the model bench still use, the ss lane's
   ring runs at 4.0078 GHz against the table's 4.00027 GHz at its trained codes (band 4,
   coarse 678, fine 17), -1877 ppm, and its sampling phase moves from +0.077 UI at the
   first compared bit to -0.169 UI at the last, still with no error in the 127 bits and in
   the words over all of them (``signoff sim signoff/gayle.toml lane --corner ss --at
   wire_scale=1.0`` on 727db28, 1276 CPU s). ``lane_phase_drift`` in ``signoff/pending``
   holds it.

   The remedy is a table read on the ring as the slice loads it. Each of its 17 points
   (coarse codes 0 and 1023 in every band, and 512 in band 3) is one transient of the whole
   ``gayle_slice`` with its band and coarse code tied, fine code 16, every trim at 16, CTLE
   code 8 and PRBS7 on the pads, so every phase drives its sampler with its latch, the
   demux flops and the divider, exactly as in the lane. Each run starts from the slice's
   operating point with the lane's solver settings, and the frequency is the mean over all
   eight phases in a 0.75 ns window. A first attempt visited every band and code in one
   transient, but a coarse code step rings the DAC's output for about 2 ns (``ictl`` at tt
   went from 0.308 V to 0.360 V and was still at 0.353 V 0.5 ns later), so its read windows
   drifted by 1.8 to 3.1%.

   We measured the settling on runs of 12 ns at tt and 10 ns at ss. The ring and its DAC
   output settle from the operating point within about nine cycles: at ss in band 3 a
   0.75 ns window read from 1.3, 1.5, 1.8 and 2.0 ns lies 400, 190, 53 and 11 ppm below one
   read from 2.3 ns, so a window from 2.0 ns is long enough to within the cycle-to-cycle
   scatter (about 10 ppm over eight phases). The floating plates of the band capacitors
   whose switches are open never settle in a run that we can afford. At tt they stretch the
   period by 72 ppm in band 3 and 186 ppm in band 0 between 1.5 and 11 ns, and the lane's
   compared bits see them 5 to 13 ns old, so the lane's ring is expected 40 to 70 ppm slower
   than such a table in band 3. At ss the operating point of the whole slice at coarse code
   1023 fails under KLU at the termination's coupling node, and the default solver with
   source stepping finds it (7 ppm from KLU on a tt point).

   Against the loaded runs, the short-run table at tt was 828 ppm fast in band 0 at code 0,
   183 ppm slow in band 3 at code 512 and 740 ppm slow in band 3 at code 1023, so its slope
   in band 3 was about 15% off. With a loaded table at tt read from 1.3 ns, the tt lane's
   ring came within -30.4 ppm of it and its sampling phase error was -0.035 UI at the first
   compared bit and -0.026 UI at the last, with no error (``signoff sim signoff/gayle.toml
   lane --corner tt --at wire_scale=1.0`` on commit 3f5c05f, 1713 CPU s on a loaded
   machine, of which 1225 s in the main run). That table took 2123 CPU s, and a point at ss
   on the default solver about 4 CPU minutes, so a table costs 35 to 70 CPU minutes a
   corner. It must be made once a corner and wire scale and committed with a hash of every
   cell it simulates, and any change to a cell on the ring's load makes it again. The tables
   at ss, ss with doubled wires and ff are not made, and the sampler's redesign for its trim
   changes the load on every phase, so the lane moves to loaded tables once that sampler is
   in. ``lane_phase_drift`` stays listed until then.

Short-run ring table scaled by a settled run
   Rather than a whole loaded table, the lane now takes the short-run table's shape and
   gives it the scale of its own ring at the corner. The logic first trains on the
   short-run table as it is. The lane's own deck then runs at those codes for 6 ns with the
   transmitter silent, which is the phase probe lengthened, so every phase drives its real
   sampler, latch, demux flops and divider. The ring's frequency is read on the rising
   edges of ``ck0``, ``ck2``, ``ck4`` and ``ck6`` over the last 2.5 ns of that run, and its
   ratio to the table's frequency at the same band, coarse and fine codes multiplies the
   whole table. The logic then trains again on the scaled table, and the lane runs on the
   codes it finds there.

   When the second training lands on the codes of the settled run, that run is also the
   phase probe, and the preset takes its period from the settled window. Otherwise a 3 ns
   probe runs at the new codes, as before. Such a probe fits its period while the ring is
   still settling, several hundred ppm long at ss, so the preset takes the settled run's
   period times the ratio of the two runs' fits over 1.5 to 3 ns, because both rings settle
   alike from the operating point. The short-run table's error differs from band to band,
   so when the band moves with the scale the new codes are measured once more (two settled
   runs at most). The lane stops if the settled window still drifts by more than 200 ppm
   against the window half its length earlier, if the fine code moves inside it, or if the
   scale exceeds 5%.

   We measured the settling on the lane's deck at ss, at the codes trained on the
   short-run table (band 4, coarse 678, fine 18), run for 9.9 ns with ``python3
   benches/lane.py --corner ss --workdir build/settling/ss --settled-stop 9.9005e-9
   --settled-only`` on commit 6e340ef (schematic, 194 CPU s on a loaded machine). The
   ring's period over 0.5 ns windows is below, printed to 1 fs (4 ppm). The excess falls
   about threefold each nanosecond from 3 to 5 ns and more slowly after. The fine code read
   18 at 7.4 ns and 19 at 9.9 ns, so the windows after 8.9 ns are left out.

   ============================  =========  ==========================
   Window (ns)                   Period     Against 8.4 to 8.9 ns
   ============================  =========  ==========================
   1.4 to 1.9                    249.844    +1379 ppm
   2.4 to 2.9                    249.571    +285 ppm
   2.9 to 3.4                    249.538    +152 ppm
   3.4 to 3.9                    249.521    +84 ppm
   3.9 to 4.4                    249.513    +52 ppm
   4.4 to 4.9                    249.507    +28 ppm
   4.9 to 5.4                    249.504    +16 ppm
   5.4 to 5.9                    249.503    +12 ppm
   6.4 to 6.9                    249.501    +4 ppm
   8.4 to 8.9                    249.500    0
   ============================  =========  ==========================

   The window from 3.5 to 6 ns therefore reads about 40 ppm slow against the ring late in
   the run, and the lane's compared bits lie 5 to 13 ns into its main run. That is small
   against the 300 ppm budget, and the lanes below show it as a table 5 to 34 ppm slow. A
   longer run would cost about 20 CPU s a nanosecond on a loaded machine for little gain.
   The drift that the lane prints, its window against the one 1.25 ns earlier, was -84 ppm
   at ss.

   The lanes then ran as below (``signoff sim signoff/gayle.toml lane --corner C --at
   wire_scale=W`` on commit 6e340ef, schematic with the model's table, on a machine loaded
   to about 15 processes on eight cores). The ring errors before the scale are those of the
   whole CI run on a clean clone of 8b878fb, and the phase errors before it those of the
   lanes on 58ee103 and 3a031a9 that the results table of the overview gives. In every run
   the second training moved a code, at tt only the fine code, so the phase probe was never
   shared.

   ==========================================  ==============  ==============  ==============  ==============
   Figure                                      tt              ss              ff              ss, wires x2
   ==========================================  ==============  ==============  ==============  ==============
   Errors, word errors, of 127 bits            0, 0            0, 0            0, 0            0, 0
   ``ring_frequency_model_error_ppm``          -33.8           -23.1           -24.1           -4.6
   The same before the scale                   -44             -1840           +769            -2218
   Short-run table at the trained codes (ppm)  -103.0          -1826           +715            -2192
   Scale of the short-run table (ppm)          +69.2           +1806           -739            +2192
   Settled window's drift (ppm)                -55.3           -84.0           -40.2           -112.5
   Sampling phase error, first, last (UI)      +0.021, +0.007  +0.020, +0.003  +0.010, -0.006  +0.000, +0.004
   The same before the scale                   -0.014, -0.008  +0.080, -0.172  -0.063, +0.044
   Band, coarse, fine of the settled run       4, 546, 15      4, 678, 18      5, 497, 14      3, 612, 15
   Band, coarse, fine of the lane              4, 546, 16      4, 667, 17      5, 500, 18      3, 598, 16
   Eye height (mV), width (UI)                 742, 0.911      643, 0.898      765, 0.914      619, 0.898
   Energy (pJ/bit)                             0.403           0.334           0.509           0.340
   Training, short-run and scaled table (us)   48.86, 48.86    48.89, 48.89    48.75, 48.76    49.05, 49.05
   CPU s: settled run, probe, main run         126, 84, 420    125, 64, 399    143, 69, 448    124, 64, 397
   CPU s: whole lane                           744             696             787             697
   ==========================================  ==============  ==============  ==============  ==============

   Every corner now meets the ±300 ppm and the ±0.1 UI of the plan, and with doubled wires
   at ss the drift came closest to its 200 ppm bound, so ``lane_phase_drift`` has left
   ``signoff/pending``.

   The 20 Gb/s lane makes its own scale the same way. At tt it scaled the short-run table by
   +280 ppm (settled at band 1, coarse 715, fine 18, drift -67.9 ppm) and ran at band 1,
   coarse 713, fine 17 with no error in 127 bits and no word error, a ring -6.5 ppm from the
   scaled table (-287 ppm from the short-run one), sampling phase errors of +0.029 and
   +0.025 UI, a 690 mV, 0.904 UI eye and 0.331 pJ/bit, in 707 CPU s of which the settled run
   took 125 and the probe 77 (``signoff sim signoff/gayle.toml lane20 --corner tt`` on
   commit 6424fc2, schematic, same machine).

   The settled run and the second training add 128 to 146 CPU s to a lane on the loaded
   machine, and a quiet machine runs the transients in about half that time. A probe shared
   with the settled run would save the 3 ns probe (64 to 84 s here). Every lane in CI (four
   at 16 Gb/s and ``lane20``) makes its own scale, so CI gains about 11 to 12 CPU minutes
   as measured under load, likely about half that on a quiet machine.

   The ``model`` bench does not make the scale. Its figures are training time, jitter
   tolerance and margins, and a 2000 ppm scale moves only where 4 GHz falls inside a band,
   by about ten coarse codes. The bench already trains from tables shifted so that 4 GHz
   falls between bands and near coarse codes 100 and 920, each at ±300 ppm, and the fine
   step that sets the dither is relative, so the scale changes neither. The lane's two
   trainings above took the same time to within 0.01 us. A settled run costs about 2 CPU
   minutes on a loaded machine, and the model bench runs six times in CI (three corners and
   the fault batch), so it would add about 12 CPU minutes for no figure that moves.

Settling profile windows of two periods
   With the shaped ring current the ff lane stopped in its settled run with only one rising
   edge of a phase between 1.5 and 2.0 ns (``signoff sim`` of the lane at ff on c7149c6),
   and the ff lane with doubled wire loads had stopped the same way between 1.0 and 1.5 ns
   on earlier commits. The ring itself ran cleanly at 250 ps. The settling profile, which
   only prints the period in successive windows, read windows of 0.5 ns, exactly two
   periods at 4 GHz, so a ring a few ppm slow whose edges sat on both ends of a window left
   one edge inside it. The windows are now 0.75 ns, three periods, and
   ``tests/test_ring_char.py`` shows two-period windows missing an edge at some alignment
   and three-period windows never doing so.

Settled runs that ended on the time grid
   Three settled scans of the silent deck at ss (``python3 benches/lane.py --corner ss
   --settled-only``) failed at their last point with a time step too small: to 12 ns on
   c026620, with the transmitter's step to its resting level at the end of the run, to
   12 ns on 143a923 with that step beyond the end, both at ``xchannel.xpackage_rxp.x1.s2``,
   and to 11.9 ns on 03da9f0 at ``padp``. The log gave a last step of 1.25e-24 s, so the
   1 ps steps of a deck with no breakpoint near its end reach the stop time only to within
   rounding. The settled run now ends half a step off the grid (6.0005 ns), and the scan to
   9.9005 ns above ended cleanly.

Logic and co-simulation
-----------------------

Output bits above 31 of the co-simulated logic
   The first co-simulation returned a word valid flag and word bits that copied the DAC
   code. The installed vlnggen shim tests each output bit with an ``int`` shift, which reads
   the wrong bits of a 43-bit vector from bit 31 up. We build with a copy of the shim that
   shifts a 64-bit one, and the build fails if a 32-bit shift is left.

Library name from vlnggen
   vlnggen names its library after the first ``.v`` source, so with only ``.sv`` sources it
   wrote a hidden file called ``.so``. The build runs in a clean folder and renames it.

Silent make hid the shim
   ``make -s build`` failed with "vlnggen did not use the patched shim", because make's
   silent flag reached the inner make that vlnggen runs, and the compiler lines that show
   the patched shim's include path were never printed. The build now clears ``MAKEFLAGS``
   for vlnggen, and the check on those lines stays as it was.

Bench cell list left behind by a merge
   The ``lane20`` bench was added while the flops became the cell ``tspc_flop``, and its
   cell list still named ``demux12`` and ``divider``, which are no longer listed cells. The
   whole signoff run that was under way when this was seen was stopped before the bench ran,
   and the list is now the lane's own.

Reset of the loop filter
   Verilator's lint flagged one synchronised reset that fed both asynchronously reset flops
   and the loop filter's synchronous load of the trained code, which can't be an
   asynchronous reset because the value is not a constant. The loop filter has its own reset
   synchroniser.

Tracking gear that diverged
   A cycle model of the loop (three cycles of latency, 16 votes a word, 0.5 ps rms jitter,
   0.0032 UI a cycle per LSB) showed that a tracking gear with only an integrator step of one
   LSB a cycle diverges. With a one-LSB proportional step and 2^-8 LSB per vote into the
   integrator it settles to 0.036 UIpp.

Step timer cleared one cycle late
   The first sequencer failed every training with 8'h40 at about 46 us. Its step timer
   was cleared by the state change, so on the first cycle of a new state the time-out
   test still saw the previous step's count, and frequency acquisition (about 13,600
   cycles) had already passed the phase lock's time-out of 8,000. The logic bench's
   trainings showed it. The time-out now compares a count that reads zero on a state's
   first cycle, and every start reaches ready near 49 us.

CTLE code written in reset
   The model bench's trainings ran at CTLE code 8 although the bench wrote the chosen
   code right after releasing reset. The register write landed while the logic's reset
   synchronisers still held the registers, so it was lost. The bench now writes the code
   16 words after release, well inside the 1 us settle step and before the trim loads it.

Vote and loop filter in one cycle
   To bring the decision-to-DAC latency from four ``clk500`` edges to three we first fed the
   vote sum straight into the filters' integrator and code registers. OpenSTA on the flow's
   synthesised netlist, with the project's constraints, the slow library, ideal clocks and
   no wires, then gave the integrator's path from the word register -472 ps of setup slack
   against the 1376 ps period, because the vote tree, the shift and the integrator's add ran
   in series. The filters now keep the next code ready for a late, an early and an empty vote
   and let the vote pick one, while the integrator takes the vote a cycle later. The vote is
   also summed as one tree over each pair's vote plus one, with no subtraction after it, and
   ``word_valid`` gates the sum instead of every pair. Even so, ABC folded the three-way pick
   into the clamps in one of two syntheses and left -21 ps, so the three codes and the vote's
   two signs are kept as nets. The worst path into a code register then has +29 to +87 ps
   in the same timing over two syntheses, where the former vote register had +86 ps. Note
   that ABC moves unchanged paths by about 100 ps between syntheses of nearly the same RTL.
   The PRBS checker's error count, untouched here, had +94 ps before and -104 ps in the
   synthesis of commit 96a7fc8. The flow's own repair took that synthesis through
   placement and clock tree synthesis (the stock flow's ``cts`` target) to a worst setup
   slack of 11 ps, with a shortest clk500 period of 1365 ps. Routed, it keeps 2.8 ps of
   setup slack at the slow library (see Flow run time).

Calibration wait counted at 4 GHz
   A first wait of 410 ``clk500`` cycles before the trim's first count measured 728 ns in
   the logic bench, because band 3 at the middle code ran at 4.49 GHz in that training and
   a cycle lasted 1.78 ns. The wait has to hold at any ring that training can reach, so it
   is now 600 cycles, 826 ns at the 1376 ps of the fastest ring.

CTLE adaptation in the logic
----------------------------

The slice picks its own CTLE code after phase lock, in sequencer state 8 between the two
gears' lock and the 1024-word PRBS check. ``ctle_adapt`` sums a vote over the edge samples
that the phase detector already has, and walks the code one step at a time from the code in
the CTLE register. The register map (``doc/registers.rst``) gives the states, fields and
failure code. Here we explain why each number is what it is.

The vote
   A transition from d[n-1] to d[n] crosses later after a run (d[n-2] = d[n-1]) than after
   an isolated bit when the channel is under-equalised, and earlier when it is
   over-equalised. The edge sample between the two bits still equals d[n-1] when the
   crossing is late, so a transition votes +1 when it is late after a run or early after an
   isolated bit, and -1 otherwise. In logic that is just "edge sample equals d[n-2]". The
   limiting gain stages keep the zero crossings, so the vote sees through them. A phase
   offset of the bang-bang loop moves every crossing against the sample by the same amount,
   which adds as many +1 after runs as -1 after isolated bits, because PRBS7 has its four
   three-bit patterns around a transition equally often. For the same reason the step that
   a code change sends through the AC couplings, which moves rising and falling transitions
   in opposite directions, cancels in the sum.

Count and dead band
   PRBS7 has 64 transitions in 127 bits, so a count of 256 words holds about 4100 votes.
   Where the votes are coin flips their sum has a standard deviation of about 64, and the
   dead band of +-192 is three of those, so a code on the balance steps away by chance in
   about one count in 370. A step made by chance is taken back by the keep rule, because the
   sum at the next code is larger. One code from the balance the stated 14 dB channel of the
   logic bench sums to +450 to +583 (code 7) and about -3000 (code 8), far outside the band.
   The sums are 16 bits wide and saturate nowhere, since 256 words give at most +-8192.

Settling wait
   After each step the phase loop must settle on the new group delay before the next count.
   The tracking gear's proportional step moves the phase 0.0032 UI a word, so a change of a
   few picoseconds of group delay is followed within tens of words. The wait is 256
   ``clk500`` cycles (512 ns), which also lets the step through the couplings fall to 2%
   (132 ns time constant at ss). After lock ``clk500`` runs at 500 MHz within 300 ppm, so
   these waits are counted at that rate and not at the fastest ring, unlike the wait before
   a trim count.

Step time and time-out
   A settling wait, a count of 256 words, two cycles of the vote pipeline and the decision
   take 516 cycles, 1.03 us, against the 1.3 us that lets fifteen steps fit in 20 us. The
   longest walk, sixteen counts and a step back, takes about 8520 cycles (17.0 us), so the
   time-out of 9000 cycles (18 us) fails only a walk that has stopped, with 8'h70 in state
   8. The time-outs of all states then add up to 100 us. Phase lock's time-out covers states
   4 and 5 and stops during the walk, because the walk's length depends on the start code.
   Around the slice model every word is valid, so no logic bench case can stall a walk. The
   time-outs are checked instead on the sequencer alone under Icarus (``tests/test_rtl.py``),
   where a walk that never ends fails with 8'h70 after 9001 cycles in state 8, and a walk of
   1000 cycles followed by dirty words fails with 8'h40 once states 4 and 5 together have
   run 8000 cycles.

Keep rule and rail
   When a sum beyond the dead band points back against the last step, the logic keeps
   whichever of the two codes gave the smaller sum, measured on both, and returns with one
   more settling wait if that is the previous code. No fixed rule is right on every channel,
   because the best eye lies on the upper code of the sign change on the 14 dB channel and
   on the lower one on the 18 and 22 dB channels. A walk that asks for a code beyond 0 or 15
   stops there and reports a rail, which is no failure, because at ss the best code on the
   14 dB channel is code 0.

No cal and no retrim during the walk
   The trim runs with ``cal`` high at the starting code. The gain stages are AC coupled, so
   the samplers' offset does not follow the CTLE code once the couplings have settled, and
   the step that a code change sends through them is cancelled in the vote and has nearly
   died out before the count starts. A retrim at every step would cost a trim and a relock
   (about 5 us) each and lose the lock the vote relies on. The waits of the trim (DR32) stay
   as they were. A code written once ready still retrims, relocks and then walks again from
   the written code.

Manual mode and reset
   CTLE.manual (bit 4 of the CTLE register) skips state 8 and holds the written code, as
   before. It resets to 0 with the code at 8, so the slice adapts by itself after reset.
   Hold mode freezes the walk with the rest of the sequencer.

Timing
   The vote is kept off the loop's critical paths. Each transition's vote goes into four
   registered octet sums, then a registered word sum, then the running total, and the
   comparisons with the dead band and the magnitude are registered before the decision
   uses them, so no path of ``ctle_adapt`` adds more than a 16-bit add or compare to a
   register. The pipeline's data registers have no reset, since only words marked by the
   count reach the total.

Stated pulses of the logic bench
   The old stated pulses only scaled their rise time and gain with the code, so the vote
   never changed sign (DR41). A training of the RTL of commit c102051 around them (band 3,
   +300 ppm, ``tb.training.Trainer``) ended its walk in the dead band at code 7 from code 0
   and at code 13 from code 8. The bench's pulses now pass each channel through a CTLE of
   the form of ``ip/ctle.sp``: the degeneration at code c is 1/(17 - c) of a unit, so the
   peaking is D = 1 + 4/(17 - c), the pole sits D times above a zero of 100 ps time
   constant, and from code 8 up a bridge lowers the zero by 1.2 with the pole held, which
   makes the step from 7 to 8 the largest. The gain above the pole is one at every code,
   and the CTLE adds no offset, so ``ctle_offset_v`` is empty. Three channels serve the walk:
   the 14 dB stand-in, whose vote changes sign between codes 7 and 8, a long channel whose
   vote sits inside the dead band at code 11, and a short one that is over-equalised at
   every code. The 30 dB channel is now one that stays closed at every code.

Icarus and a constant bit select
   The first ``ctle_adapt`` kept the last two data bits of a word in a two-bit vector and
   read its bits inside ``always_comb``. Icarus compiles that with a warning that the
   process is sensitive to the whole vector, which fails the clean compile of
   ``tests/test_rtl.py``. The two bits are now separate registers.

Logic bench on the walk
   ``signoff sim signoff/gayle.toml logic`` on commit f1fa9cc (RTL and model) passed all 52
   cases with no output unknown after reset, every register at its reset value and a
   latency of 3 cycles. The bench took 153 CPU s (24 s of it the Verilator build) and 314 s
   of wall time on a machine loaded to about fifteen processes, with the flow running
   beside it on eight threads. The same command on commit 87192c5, whose RTL and bench
   differ only in comments and line breaks, gave the same 52 results in 149 CPU s and 105 s
   of wall time at a load of about nine. The twelve walking cases alone, run by themselves
   through the bench's own jobs, took 44 CPU s, and the bench
   now runs twice in the fault batch, once for each logic fault. The walking cases gave:

   ======================================  ===========  ======  ==================  ==========
   Case                                    Channel      Start   Codes               Walk (us)
   ======================================  ===========  ======  ==================  ==========
   ``adapt_14db_from_0``                   14 dB        0       0 to 8, back to 7   9.8
   ``adapt_14db_from_8``                   14 dB        8       8, 7                2.1
   ``adapt_14db_from_15``                  14 dB        15      15 down to 7        9.3
   ``adapt_long_from_0``                   long         0       0 up to 11          12.4
   ``adapt_long_from_8``                   long         8       8 up to 11          4.1
   ``adapt_long_from_15``                  long         15      15 down to 11       5.2
   ``adapt_short_no_sign_change``          short        8       8 down to 0, rail   9.3
   ``adapt_short_fifteen_steps``           short        15      15 down to 0, rail  16.5
   ``adapt_reset_in_walk``                 14 dB        0       reset at 2, 8, 7    2.1
   ``adapt_hold_in_walk``                  long         0       held at 2, to 11    13.0
   ``adapt_ctle_write_in_walk``            14 dB        15      to 7, then 0 to 7   19.1
   ``adapt_manual_holds_code``             14 dB        13      none, 13 held
   ======================================  ===========  ======  ==================  ==========

   Every one ended ready in state 6 with its expected code, and the sixteen band starts
   walked from 8 to 7 in 2.1 us and were ready in 50.8 to 52.0 us. The longest code was
   held for 1.04 us (1.64 us in the hold case, which includes 300 words in hold). The walk
   time of the write case counts both walks. With the vote reversed
   (``tests/faults/adapt_vote_reversed.patch``) the same bench, run by hand as
   ``python3 tb/logic_bench.py`` in a patched copy of the same RTL and bench, failed 28 of its
   52 cases, every walk running to a rail, in 150 CPU s.

Long reach in the logic
-----------------------

The slice gets a third CTLE stage for long boards. The logic switches it in with ``reach``
and sets it with its own code ``tcode[3:0]``, beside the 4-bit ``ctle``. The adaptation walks
one joint boost code over both paths. Codes 0 to 15 are the CTLE codes with the third stage
out, and codes 16 to 31 are the CTLE at 15 with the third stage in at code boost - 16. The
register map gives the fields and the walk's rules, and here we explain the choices.

Register fields
   The new fields sit in the CTLE register beside the code and the manual bit (``reach`` in
   bit 5, ``tcode`` in bits 9 to 6 and ``long_reach`` in bit 10), so one write sets the start
   code, its path and the mode, as a CTLE write did before. A write of the old form, code and
   manual bit only, clears them and keeps the 14 dB mode. ADAPT reads ``reach`` and
   ``tcode`` back in its top five bits, which were free. Its step count stays 5 bits wide and
   stops at 31, because only a walk from 0 to 31 with a step back makes 32 steps.

Long reach off after reset
   ``long_reach`` resets to 0, so after power-up the walk covers 0 to 15 on every channel,
   not only on the 14 dB one, where it reaches 7 or 8 either way. At ff the 22 dB channel is
   still under-equalised at code 15 (see Reach on the 18 and 22 dB channels), and a walk
   allowed past it would switch the third stage in there, where the ``reach`` bench has no
   third-stage pulse to follow it yet. The bit is latched with the code, on entering settle and when a write is
   taken up once ready, so the top of a walk and its time-out never change while it runs.

Start code and manual mode
   In adaptive mode the register hands the sequencer the parts of the joint code that the
   walk starts from, so the trim runs at that code. It is 16 + ``tcode`` when ``reach`` and
   ``long_reach`` are both set, and the CTLE code otherwise. In manual mode the three fields
   go out as written, whatever ``long_reach`` says, so that any combination can be held for
   characterisation, including ones off the joint code.

Time-out
   A count still takes 516 cycles, so the longest walk in long reach, over all 32 codes with
   a step back, takes 16770 cycles (``tests/test_rtl.py`` on ``ctle_adapt`` under Icarus).
   Its time-out of 17500 cycles is set just above that, as the 14 dB mode's is. The step
   timer was 14 bits wide and saturates at 16383 cycles, below that time-out, so it is now
   15 bits.

Slice model
   The slice model keys its pulses, noise and chain offsets by the joint code, 0 to 31. A
   word with ``reach`` high and the CTLE off code 15 raises an error, because no pulse is
   given for it. The model now checks the codes only when they change from one word to the
   next and keeps each trim's 64 decision thresholds, which saves time on every word and
   changes no decision (see the bench run below).

Stated pulses for long reach
   The reach channel is the 14 dB stand-in with a 39.5 ps roll-off instead of 14 ps. The
   stated third stage has its zero at 60 ps, and its peaking rises by a quarter a code, from
   1.25 at its code 0 to 5 at code 15, so the DC gain falls at every step from boost code 0
   to 31, the step from 15 to 16 included (``tests/test_logic_bench.py``). The channel's
   linear eye is open at code 15 and taller in long reach. A first channel with a 40 ps
   roll-off left the walk at boost code 18 with sums of +103 and +153, near enough to +192
   that noise could carry a walk on to 19. At 39.5 ps four trainings from codes 8 and 15
   ended at 18 with sums of -72 to +16 (the bench's ``adapt_job`` through ``tb.sim``, RTL of
   commit 9f9dd79, model), so 18 is the stated code.

Logic bench on long reach
   ``signoff sim signoff/gayle.toml logic`` on commit 024483a (RTL and model) passed all 57
   cases, with no output unknown after reset, every register at its reset value and a
   latency of 3 cycles. The five long-reach cases run on the reach channel:

   ======================================  ==========================  ====================  ==========
   Case                                    Start                       Codes                 Walk (us)
   ======================================  ==========================  ====================  ==========
   ``adapt_reach_from_8``                  8, long reach               8 up to 18            11.4
   ``adapt_reach_disabled_rails_at_15``    13                          13 to 15, rail        3.1
   ``adapt_reach_manual_holds_codes``      ctle 15, reach, tcode 4,    none, all three held
                                           manual, long reach off
   ``adapt_reach_write_in_walk``           15, long reach, 24 written  15 to 18, then 24     11.4
                                           at 16                       down to 18
   ``adapt_reach_reset_in_walk``           15, long reach, reset at    8 to 15, rail         8.3
                                           16
   ======================================  ==========================  ====================  ==========

   Every one ended ready in state 6, and those at 18 read ``ctle`` 15, ``reach`` high and
   ``tcode`` 2. The walks that railed at 15 ended with sums of +3383 and +3376, so with the
   third stage out the channel's vote is still far from the dead band at code 15. The reset
   case read code 8 with ``reach`` and ``tcode`` at 0 during reset, and its walk after reset
   had long reach off. The 52 earlier cases printed what they printed before, except the
   clk500 lag case, whose jobs now run at other places in the two simulator processes and
   compared 36 to 174 more words. The same command on commit 8549a7a, whose RTL and bench
   differ only in comments and line breaks, printed the same 57 results.

   CPU time was measured in four pairs of runs, each pair one run of the 57 cases and one of
   the 52 cases of commit 04d5156 from a copy of that commit, on the shared machine at a load
   of seven to eleven processes. The bench's ``cpu_s`` was:

   ====  ==================  ==================  ===============================
   Pair  Commit 04d5156 (s)  57 cases (s)        Commit of the 57 cases
   ====  ==================  ==================  ===============================
   1     183.2               194.4               024483a
   2     179.8               191.5               024483a
   3     182.5               226.9               8549a7a
   4     189.4               217.7               8549a7a, run first
   ====  ==================  ==================  ===============================

   The Verilator build took 23 to 36 s of each. The jobs simulate 2838 us of logic time
   against 2504 us before, 13% more (the simulator processes' own results in pairs 1 and 4),
   and the model's saving per word takes back part of that. The spread between pairs comes
   from the machine's load, so the figures are no budget.

   With the vote reversed (``tests/faults/adapt_vote_reversed.patch``) the
   bench, run by hand as ``python3 tb/logic_bench.py`` in a patched copy of commit 024483a,
   failed 32 of its 57 cases in 203 CPU s, among them every long-reach case but the manual
   one.

CTLE adaptation on transistors
------------------------------

Three make targets outside CI hold the adaptation's premises against the transistors: the
vote's sign on the 18 dB channel either side of its balance, a lane on the code that the
adaptation leaves there, and the samplers' offset with ``cal`` high at codes far apart. Every
figure below is from the schematic at tt unless the table says otherwise, and the CPU times
were taken on a machine carrying 5 to 16 busy processes on its eight cores, so they are no
budget. The lane takes ``--channel``, ``--ctle-code`` and ``--edge-votes`` for these runs, and
without them it runs and prints exactly as in CI.

Vote sums at codes 5 and 13
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make adapt-check`` runs the transistor lane on the 18 dB channel (``channel18``) twice,
one run after the other, with the CTLE held at code 5 and then at code 13. The other codes
come from training the logic on the slice model with that code written and CTLE.manual set.
The lane then saves the demux's edge outputs (``eout0`` to ``eout7``) and samples them in
the same way as the data outputs, so edge decision k lies between data bits k and k+1. Each
transition among the 127 compared bits votes as the logic does (``measure.ctle_votes``), with
its earlier bit taken from the preamble where needed. Between two equal bits the edge
decision must equal them, and the lane fails when more than a tenth of those disagree,
because the edge stream would then be out of step with the data. None disagreed in any run
below (0 of 63).

The model's sum comes from the slice model's own waveform at the same code: the pulse on the
same 127 bits, repeated, through the limiter and the sampler's aperture, with data decisions
at the lock point that training found and edge decisions half a UI later, and every
threshold at zero. PRBS7 has 64 transitions in a period, so both sums count 64 votes. A
sign that differs from the model's is printed as a miss, and only a run that fails makes the
target fail.

==================================  ==============  ==============  =========
Figure                              Code 5          Code 13         Source
==================================  ==============  ==============  =========
Vote sum                            +26 of 64       -12 of 64       schematic
Vote sum                            +40 of 64       -60 of 64       model
Errors in 127 bits                  0               0               schematic
Eye height (mV) and width (UI)      533, 0.689      568, 0.908      schematic
Eye height (mV) and width (UI)      527, 0.683      554, 0.907      model
CPU seconds, total and transient    543, 361        504, 348
==================================  ==============  ==============  =========

These are from ``make adapt-check`` on commit 9b12d09, where the logic had no adaptation and
held the written code. The peak-distortion pick on this channel is code 9. So code 5 votes
up and code 13 down, on the transistors as in the model, and the check is met. On commit
c3159cb, with the adaptation in the logic and CTLE.manual set, the same target gave the
same figures at both codes (622 and 661 CPU s).

The transistor sums are smaller than the model's, most at code 13. The logic steps on a sum
once it lies beyond the dead band of ±192 over 256 words (64.5 periods of PRBS7), and at the
rates above a count would sum to about +1680 at code 5 and -770 at code 13, far outside it.

Lane on the 18 dB channel
~~~~~~~~~~~~~~~~~~~~~~~~~

``make lane18`` runs the lane on the 18 dB channel at the code that training leaves with
the adaptation on, starting from the pick. The eye is folded on the 18 dB channel's own pulse
at that code, whose peak lies 633.9 ps after launch, and the lane also prints its vote sums.
On commit 16fc9d8 the walk ended on the pick itself, code 9, and training took 51.4 us
against 48.9 us with a code held.

=======================================  ===============  ==============
Figure                                   tt               Source
=======================================  ===============  ==============
Bit errors at the demux outputs          0 of 127         schematic
Word errors of the co-simulated logic    0 of 127         schematic
Bits simulated                           277              schematic
Sampler-input eye height (mV)            628              schematic
Sampler-input eye width (UI)             0.891            schematic
Eye height (mV) and width (UI)           619, 0.895       model
CTLE code and pick                       9, 9             model and RTL
Energy (pJ/bit)                          0.403            schematic
Sampling phase error, first, last (UI)   -0.020, -0.038   schematic
Vote sum                                 +2 of 64         schematic
Vote sum                                 +4 of 64         model
CPU seconds, total and transient         593, 405
=======================================  ===============  ==============

Code 9 lies close to the balance on both sides, and the 18 dB target of no error in 127 bits
is met.

Chain offset against the CTLE code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make offset-codes`` takes the offset bench's 40 drawn chains (eight seeds, a chain and four
extra chains each), with ``cal`` high and eight nominal StrongARMs on the bus, and finds the
operating point at CTLE codes 0, 8 and 15. Each draw prints its differential output at every
code and the largest change between them. The trim step is that of the nominal sampler over
trim codes 15 to 17 at the chains' common mode. A change must stay under half a trim step,
so that the trim found at one code remains the nearest at every other.

=====================================  ===========  ===========  ===========
Figure                                 tt           ss           ff
=====================================  ===========  ===========  ===========
Largest change over the draws (nV)     1.06         0.77         0.91
Chain offset sigma at every code (mV)  8.32         7.07         8.98
Trim step (mV)                         5.26         5.37         5.78
CPU seconds                            81           55           91
=====================================  ===========  ===========  ===========

These are from ``make offset-codes`` on commit ff424cc. The changes are at the
solver's tolerance, because with ``cal`` high the first CTLE's gates sit at ``vcm_in`` and
the coupling capacitors ahead of each gain stage carry no DC, so the CTLE's own offset never
reaches the samplers once the couplings have settled. The step that a code change sends
through the couplings before then is the subject of ``make code-change`` (DR32), which this
target does not repeat.

No failure was met on the way.

Logic layout
------------

``gayle_logic`` and its modules (``lane_logic`` aside) go through the kit's stock
OpenROAD-flow-scripts flow on ASAP7 with ``flow/config.mk`` and ``flow/gayle_logic.sdc``, and
``make flow`` runs it into ``build/flow``. Yosys reads the RTL through its slang front end,
because the stock reader rejects the ``return`` inside a function of the sequencer. Synthesis
maps to the slow library (``CORNER = WC``), and every repair in the flow sees the slow and the
fast library together. The core is square at 50% utilisation (about 47 um on a side inside a
2 um margin), global placement aims at 60% density, and hold is repaired with 20 ps of margin
and setup with 10 ps. The routed block holds 1276 um2 of cells, 58% of the core.

The flow runs only when the routed database is missing or older than the RTL, the
configuration or the constraints. The checks then always run on ``6_final.odb`` in three
sessions of their own (``flow/checks.tcl``). The layout session counts placement violations
(``check_placement``), the violations that the detailed router reports at its last iteration
in the flow's log, and signal nets with no routing. It also runs the router's standalone
checker (``check_drc``) and prints its markers as ``check_drc_markers``, beside the count.
A missing log, or a log without the router's count, fails the bench. Each timing session loads one library corner, reads the constraints and takes its
parasitics from OpenRCX on the routed wires.

The clocks are constrained at the fastest ring that training can reach, not at 2 GHz and
500 MHz. Training searches the bands at the DAC's mid code and then acquires over the coarse
code, and the phase loop can carry the coarse code to either end of a band, so we take the top
of every band and code: band 0, coarse 1023, fine 31. The ``ring_tuning`` deck puts the ring
faster at ss than at ff there, so the ss periods serve both library corners.

======================================================  ===========  ===========
Ring at band 0, coarse 1023                             ss           ff
======================================================  ===========  ===========
Fine 16 (GHz)                                           5.7988       5.6394
Fine 31 over fine 16 (band 3, coarse 512)               1.00134      1.00140
Fine 31 (GHz)                                           5.807        5.647
clk500 after clk2g at the divider (ps)                  29.5         14.8
======================================================  ===========  ===========

The frequencies come from ``signoff sim signoff/gayle.toml ring_tuning --corner ss`` and
``--corner ff``, and the divider's delay from the divider deck of the ``demux_order`` bench at
each corner. The constraints round the ring period down to 172 ps, so clk2g is 344 ps and
clk500 1376 ps, and clk500 carries the divider's delay as source latency, 14 ps early and
30 ps late. ref_clk is 125 MHz and asynchronous to the ring. Its crossings are toggle
synchronisers whose data is held while the toggle crosses, so each path between ref_clk and
the ring clocks keeps a bound of the capturing clock's period, with no hold check, rather than
being cut. Every timing run, in the flow and in the checks, applies a derate of 5% early and
late.

``make flow`` on commit 2f87b0b gave the figures below, with the layout session rerun by
``flow/checks.tcl`` of commit ff62e5f on the same routed database. The timing
meets at both library corners with the ss ring's periods, with 1.3 ps to spare on setup at
the slow library. The detailed router ended its fifth iteration with no violation (2418, 235,
143, 3, 1 and 0 over its iterations). Its standalone checker disagrees. On the same database
it reports 64 markers, and 59 of them lie a few nm between shapes of one net (end-of-line
keepout, end-of-line spacing and metal spacing on M2 and M3). The database straight out of
detailed routing (``5_2_route.odb``) gives the same 64. A second route at 35% utilisation and
45% placement density (``make flow`` with those two settings, outside the project) also ended
with no violation in the router and 79 markers in the checker, so the markers do not come
from congestion. OpenROAD's developers describe the checker as an engine that drives the
router rather than a general DRC, and the kit's KLayout deck (``asap7.lydrc``) was still on
its cell-level fin and gate rules after 20 minutes on this block. We count the router's own
figure and keep the markers listed in ``signoff/pending`` until a third check judges them.

=============================  ==========  ==============================================
Figure                         Limit       Result
=============================  ==========  ==============================================
DRC and placement violations   0           0 (router 0, placement 0, unrouted nets 0),
                                           check_drc markers 64
Setup slack, slow (ns)         0 or more   0.0013
Hold slack, slow (ns)          0 or more   0.0564
Setup slack, fast (ns)         0 or more   0.0992
Hold slack, fast (ns)          0 or more   0.0195
Derate (%)                     5 or more   5
=============================  ==========  ==============================================

The layout fault (``tests/faults/cell_on_neighbour.patch``) moves a flop of the routed
database onto the cell beside it, as a hand edit after routing might, and saves the database
over. In a copy with the routed database and its routing log, the layout session counted 2
placement violations (the overlap and the moved cell's padding), so ``drc_violations`` rose
from 0 to 2 and ``flow_drc`` failed without routing again. The checker's markers rose from 64
to 84.

Vote sum as a chain
   The phase detector summed its 32 votes in a loop of conditional steps, which synthesis
   kept as a chain of 32 adders, near 6 ns at the slow library against the 1376 ps clk500
   period. The PRBS checker's error sum had the same form. Both now count ones in a tree of
   adders five deep.

Frequency counter at the fastest ring
   The 16-bit free-running count and the difference of its two snapshots missed the 344 ps
   clk2g period by 312 and 549 ps after clock tree synthesis, because ABC built both as
   ripple chains. The count is now four nibbles, each adding its carry a cycle after the
   nibble below wraps, and a snapshot keeps the carries still owed. clk500 copies both
   snapshots and forms the difference a cycle later, so a count arrives one clk500 cycle
   later than before.

Frame detection across half a cycle
   The deserializer finds clk500's rise by sampling clk500 on the falling edge of clk2g. The
   rise was decoded on the rising edge, so a flop and a gate had half a clk2g cycle, and the
   path missed by 30 ps. Decoding it on the falling edge left a flop-to-flop path that still
   missed by 9 ps with the kit's flop with reset. The two registers on that path now have no
   reset, so synthesis picks faster flops. clk2g runs through reset, so both hold known
   values before it is released.

Synthesis clock period from the constraints
   The stock flow reads ABC's clock period from the first ``-period`` in the SDC, which here
   is a Tcl variable, so ABC ran without one. ``flow/config.mk`` reads the clk2g period from
   the SDC itself.

With the RTL changes above, the logic bench still passed all 32 cases, with no output unknown
after reset, and ``make rtl-lint`` is clean.

Flow run time
~~~~~~~~~~~~~

The flow was planned at 15 CPU minutes, and in the whole ``signoff run`` on commit d19a319
it took 4359 CPU seconds and 41 minutes on two threads. Every ORFS step logs its own elapsed
and CPU time, and those logs show three costs. The router's pin access runs twice, once
before global routing and once in detailed routing, and on this block it took 429 and
513 CPU seconds. Nearly all of that goes into choosing access points for rows of abutting
cells (5942 such groups here), because each pair of neighbours is checked for spacing in
every combination of their access patterns. The steps ahead of routing spend a further
minute or two each on the stock metrics reports and, in global placement, on a routability
mode that never inflated a cell on this block. The rest is detailed routing. The router
always makes three full rip-up passes over the block, 7 by 7 global cells at a time, and a
profile of one pass shows the time in the maze search and its spacing costs, not in
congestion. Global routing uses a third of M2, a quarter of M3 and almost nothing above
M5.

The runs below were made on this machine while it carried a load of six to nine other
processes on its eight cores, so the CPU times are not comparable with the CI run on a
clean clone. Compare runs within the table, step by step.

=======================================  ==================  ==================  =================
Step (CPU s)                             Stock, RTL of       Padded, RTL of      Padded, RTL of
                                         d19a319             d19a319             96783a3
=======================================  ==================  ==================  =================
Synthesis to global routing              1390                585                 499
of which global routing                  728                 177                 197
of which its pin access                  429                 51                  38
Detailed routing, pin access             513                 42                  46
Detailed routing, first pass             (stopped)           1188 (2562 viol.)   1287 (2662 viol.)
Detailed routing, later passes                                (stopped)           1676, 1387, 528, 64
Detailed routing, whole                                                          5057
Fill, report and GDS                                                             68
``make flow`` with its checks                                                    5972, 55.7 min
=======================================  ==================  ==================  =================

The padded runs place every cell with one free site on each side
(``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT`` of 1,
with ``PLACE_DENSITY`` raised to 0.75 because the padded cells fill 70% of the same core),
turn off the routability mode of global placement (``GPL_ROUTABILITY_DRIVEN = 0``) and skip
the metrics reports and the IR drop analysis of the flow's own steps, which the checks do
not read. No cell then abuts another, so pin access sees single cells (10497 groups) and
fell from 942 to 84 CPU seconds, and synthesis to global routing from 1390 to 499. The
router's passes did not get cheaper. The padded run on the RTL of commit 96783a3 ended
detailed routing with no violation after five iterations (2662, 350, 211, 9 and 0) and
gave the figures below, from ``make flow`` in a copy of the project with that RTL.

=============================  ==========  ===========================================
Figure                         Limit       Padded run, RTL of 96783a3
=============================  ==========  ===========================================
DRC and placement violations   0           0, check_drc markers 129
Setup slack, slow (ns)         0 or more   -0.0712
Hold slack, slow (ns)          0 or more   0.0537
Setup slack, fast (ns)         0 or more   0.0934
Hold slack, fast (ns)          0 or more   0.0123
Derate (%)                     5 or more   5
=============================  ==========  ===========================================

The setup miss is described below, and ``flow/config.mk`` is back to abutting cells at 60%
density with the routability mode on. It keeps only the skipped reports and IR drop
analysis, which leave the design unchanged. Through global routing (the stock flow's
``grt`` target, 1226 CPU seconds and 14 minutes) the RTL of the merge of commit 28e09a4
ended its repair with 7 ps of setup slack on estimated wires, at
``prbs_checker.error_count[14]``, and inserted 125 hold buffers. The present RTL, routed
with the stock placement and the reports still on (``make flow`` on commit 6baa2b1, whose
RTL is that of 96a7fc8), meets every flow row with 2.8 ps of setup slack at the slow
library. Its ORFS steps took 5495 CPU seconds and 62 minutes on two threads while the
machine carried a load of about ten.

=============================  ==========  ===========================================
Figure                         Limit       Stock placement, RTL of 96a7fc8
=============================  ==========  ===========================================
DRC and placement violations   0           0, check_drc markers 88
Setup slack, slow (ns)         0 or more   0.0028
Hold slack, slow (ns)          0 or more   0.0600
Setup slack, fast (ns)         0 or more   0.0993
Hold slack, fast (ns)          0 or more   0.0157
Derate (%)                     5 or more   5
=============================  ==========  ===========================================

``flow_cpu_time`` stays open in ``signoff/pending``.

Padded placement against the clk2g to clk500 transfer
   With the cells a site apart, clk500 reached the deserializer's word registers 154 ps
   after its edge at the slow library (30 ps of it the divider's source latency), against
   97 ps for clk2g at the hold registers. Hold repair, which sees both libraries in one session, then put three
   buffers on the output of ``deserializer.data_hold[23]``, in the stretch that feeds both
   its own enable loop and ``deserializer.data_word[23]``, and three more in front of the
   word register. The clk2g to clk500 transfer has one clk2g period (344 ps) for setup, so
   the slow library missed by 71 ps on that path, by 54 ps on ``edge_hold[0]`` to
   ``edge_word[0]`` and by 49 ps on the loop of ``data_hold[23]``. The placement of the
   stock settings, which met setup there, is back in the configuration. The padding can
   return once the hold and setup of this transfer are repaired apart, for example with the
   hold buffers placed next to the word registers only.

Flow with the CTLE walk
~~~~~~~~~~~~~~~~~~~~~~~

``make flow`` on commit f266630, whose RTL is that of c102051 with ``ctle_adapt`` and state 8,
routed the logic with no violation after five iterations of the detailed router (2722, 249,
159, 1 and 0) and met every flow row. The routed block holds 1056 flops (400 um2) and
1474 um2 of cells other than fill, from the run's own ``6_report.json``. The worst setup paths
at the slow library stay in the deserializer, from ``dout`` and ``eout`` into the clk2g
holding registers and from those into the word registers. The worst path into
``ctle_adapt``, through its step count, has 337 ps of setup slack at the slow library in an
OpenSTA session on the same routed database, its extracted parasitics and the same
constraints and derate.

=============================  ==========  ===========================================
Figure                         Limit       Routed, commit f266630
=============================  ==========  ===========================================
DRC and placement violations   0           0, check_drc markers 128
Setup slack, slow (ns)         0 or more   0.0041
Hold slack, slow (ns)          0 or more   0.0551
Setup slack, fast (ns)         0 or more   0.1002
Hold slack, fast (ns)          0 or more   0.0157
Derate (%)                     5 or more   5
=============================  ==========  ===========================================

The flow ends last in CI's main batch, so the flow and its checks now take one thread for
every core that ``nproc`` reports instead of two. On this machine's eight cores, loaded to
about fifteen processes by the other work under way, ``make flow`` from an empty
``build/flow`` took 2896 CPU s and 25.2 minutes of wall time (``/usr/bin/time``), an average
of 1.9 cores. Its ORFS steps took 2731 CPU s by their own logs: detailed routing 1744 (14.4
minutes), global routing 427, global placement 441 and synthesis 34. The run before it, on
two threads with a load of about ten, took 5495 CPU s and 62 minutes for the ORFS steps
alone, so the extra threads added no CPU in this run. The router's passes take most
of the wall time, and they are the part that spreads over threads.

Flow on one thread under signoff
   In the clean-clone CI run on commit 549a4eb the flow ran on one thread. signoff gives
   every bench ``OMP_NUM_THREADS=1``, and ``nproc`` obeys that variable, so the count taken
   from it was 1 under signoff though it was 8 by hand. The Makefile and ``flow/config.mk``
   now count the cores with ``OMP_NUM_THREADS`` and ``OMP_THREAD_LIMIT`` removed from
   ``nproc``'s environment, which still follows the process's CPU affinity.
   ``signoff sim signoff/gayle.toml flow`` in a fresh clone of commit 30d76bb, alone on the
   machine, then routed on eight threads in 10.6 minutes of wall time and 2888 CPU s
   (``/usr/bin/time``), its ORFS steps 2670 CPU s, against 44 minutes and 2610 CPU s on one
   thread. It met every flow row with the same slack as before (0.0041 and 0.0551 ns at the
   slow library, 0.1002 and 0.0157 ns at the fast one, no violation).

Flops without reset
~~~~~~~~~~~~~~~~~~~

Detailed routing takes most of the flow's time, and its cost follows the cells and pins that
it has to connect. Before this change 1027 of the block's 1056 flops were the kit's flop with
asynchronous set and reset (``DFFASRHQNx1``). It has five pins, and the flow gives each one a
tie cell of its own for the pin that stays unused, so the routed block held 1032 tie cells and
the reset net of each domain had to reach all of them. Many of these flops hold data whose
reset value is never read, because a valid flag, a toggle or a load marks the data before
anything uses it. Those registers now load without reset, so they map to a flop with clock,
data and output only and need no tie cell. Yosys picks the kit's x4 flop with a true output
(``DFFHQx4``) for them rather than the smaller ``DFFHQNx1``.

================  ==========================================  =====  ==================================
Module            Registers that lost their reset             Flops  Read only after
================  ==========================================  =====  ==================================
deserializer      ``data_shift``, ``edge_shift``,             176    ``word_valid``, which rises once
                  ``data_hold``, ``edge_hold``,                      four groups have shifted in
                  ``data_word``, ``edge_word``                       since reset
deserializer      ``clk500_sample``                           1      runs free (see below)
freq_counter      ``first_snapshot``, ``last_snapshot``,      92     the result toggle, then
                  ``first_taken``, ``last_taken``, ``count``         ``count_valid``
freq_counter      ``request_long``, ``pending_long``,         13     the request toggle or the start
                  ``gate_long``, ``gate_count``                      of the gate
loop_filter       ``vote_held``, one register for both        7      the first valid word, because
                  gears after synthesis                              the vote is zero until then
prbs_checker      ``clean``                                   1      follows ``valid``
================  ==========================================  =====  ==================================

Every flag, counter, code and register that the ports or the register map show keeps its
reset, and so do the free-running counters of the frequency counter and the watchdog, which
would otherwise stay unknown in simulation. The clocks run through reset, so the registers
without reset hold known values before it is released. The watchdog's idle counter is now
4 bits wide, which is all that its limit of 16 needs.

Deserializer inputs
   ``dout`` and ``eout`` used to load both the shift register and the holding register's
   enable. The input delay is 0 at least and 103 ps at most, and the clk2g tree reaches these
   flops 60 to 90 ps after the port's clock, so hold repair puts a chain of six to nine
   buffers on these inputs, and the path through the enable then had almost no setup slack at
   the slow library (4.1 ps in the run before this change). With the plain flops the same
   paths missed setup by 37 ps (commit b9484dd), and by 0.7 ps with ``DFFHQNx1`` chosen
   instead (commit 342b7c3, with ``DFFHQx4`` set as don't use). Keeping the reset on the
   holding register alone met setup but missed hold at the fast library by 12.7 ps, on an
   input net that fed both registers. The inputs now load the shift register only, and
   ``flow/config.mk`` is back to the kit's choice of flop. The shift register holds four
   groups, and the holding register takes all of it one clk2g cycle before clk500 rises
   instead of two, from a load that is delayed by one more flop. That adds 17 flops without
   reset. The words, ``word_valid`` and the clk500 edge that takes them are as before.
   ``clk500_sample`` runs without reset, because when reset held it at zero the load came
   twice a word during reset, and at zero lag the second load met the clk500 edge, so the
   words shown during reset changed with the lag. The lane co-simulation in
   ``tests/test_rtl.py`` compares every word at clk500 lags of 0, 30 and 60 ps.

Flops merged with ctle_adapt
   The PRBS checker's history and ``checked`` and the phase detector's last pair keep their
   reset. Synthesis merges them with flops of ``ctle_adapt`` that register the same bits with
   a reset, so dropping theirs (commit 9c3c7e2) added four flops instead of saving any.

With the RTL of commit bac4d83, ``signoff sim signoff/gayle.toml logic --corner tt`` passed all
52 cases with no output unknown after reset, no register read off its reset value and a
latency of 3 cycles. The Icarus reset test, run by hand with ``iverilog`` and ``vvp``, read
the same values at every address in reset and after release as on commit 04d5156, and
``python3 -m pytest -q tests/test_rtl.py`` passed its 57 tests.

Each column below is one ``make flow FLOW_THREADS=3`` in a copy of the project at the given
commit, and the fourth is commit b9484dd with the holding register's reset put back. The
first, second and last runs were made one at a time while the machine's load average lay
between 4 and 15, and the third and fourth side by side, so their CPU times are higher for
that reason alone. The step times are from the ORFS logs, the cells from the run's ``6_report.json``
(instances other than fill and tap cells, and area other than fill) and the flops from
Yosys's statistics.

=======================================  ========  ========  ========  ========  ========
Figure                                   04d5156   b9484dd   342b7c3   b9484dd,  bac4d83
                                                                       hold
                                                                       reset
=======================================  ========  ========  ========  ========  ========
Flops with reset                         1027      737       737       801       737
Flops without reset                      29        318       318       254       336
Tie cells                                1032      742       742       806       742
Instances                                12213     11816     11850     11978     11563
Cell area (um2)                          1474      1447      1423      1451      1430
Router violations by iteration           2722,     2443,     2475,     2498,     2389,
                                         249,      198,      252,      208,      164,
                                         159,      104,      105,      141,      90,
                                         1, 0      0         3, 0      7, 0      2, 2, 0
Global routing (CPU s)                   393       374       397       363       269
Detailed routing (CPU s)                 2013      1933      2117      2132      2048
ORFS steps (CPU s)                       2626      2513      2749      2729      2545
Setup slack, slow (ns)                   0.0041    -0.0372   -0.0007   0.0081    0.0102
Hold slack, slow (ns)                    0.0551    0.0504    0.0547    0.0184    0.0473
Setup slack, fast (ns)                   0.1002    0.1001    0.1068    0.0931    0.0954
Hold slack, fast (ns)                    0.0157    0.0165    0.0077    -0.0127   0.0152
DRC violations                           0         0         0         0         0
check_drc markers                        128       94        137       114       105
=======================================  ========  ========  ========  ========  ========

Commit bac4d83 meets every flow row, and its worst setup path at the slow library is now the
half-cycle path from ``clk500_rise`` to ``load`` (10.2 ps). Against the run before the change
it routes 650 fewer instances (5%), 290 of them tie cells, and 44 um2 less cell area. Global
routing fell from 393 to 269 CPU s. Detailed routing did not get cheaper (2013 and 2048 CPU s),
because the router needed six iterations instead of five and its first passes cost about as
much as before. A second run of commit bac4d83, made alone while the load average lay
between 2 and 4, gave the same layout, iterations and slacks in 254 CPU s of global routing,
1875 of detailed routing and 2342 for all ORFS steps. Load alone therefore moves detailed
routing by about 9%, more than the difference between the first and last runs above, so we
count only the global routing figure as a gain.

After the change 737 flops keep a reset. A Yosys synthesis of the RTL of commit bac4d83 that
keeps the hierarchy (slang front end, generic cells) counts 450 flops with reset in the
sequencer, 100 in ``ctle_adapt`` and 26 in ``registers``. Several of the sequencer's registers are cleared or
loaded when their step begins, for example the trim's ``ones`` and ``first_count``, the band
search's ``best_count``, the correction's ``remaining`` and phase lock's ``reference``, so
they may not need a reset either. Together they hold 220 flops.

Simulation and measurement
--------------------------

Every batch run simulated twice
   A deck with an analysis line and a control block that calls ``run`` logged its data
   rows twice under ``ngspice -b``, because batch mode runs the netlist's analyses again
   after the control block. The runner ends every control block with ``quit``, which halves
   the run time.

Floating nodes at the slice's operating point
   The slice's operating point failed with every node at NaN. The TSPC flops of the demux
   and divider leave dynamic nodes with no conducting path when their clocks are static,
   and the kit's cards give them no leakage, so the matrix is singular. The lane sets
   ``rshunt`` to 1 Gohm, far too weak to load any analog node (the coupling networks are
   200 kohm).

Eye width at the fold edge
   The eye width read 0.793 UI instead of 0.800 UI on a synthetic eye, because where the
   open span ends at the fold edge the opening jumps as the label changes, and
   interpolating towards the closed bin on the other side is meaningless. The measurement
   now extrapolates from the open side and stops at the edge.

Breakpoints that stalled the lane
   The first full lane stopped at the start of the transmitter's bit 127 with a time step of
   1e-24 s, and a chain-only run of the same pattern did not. Breakpoints of the
   transmitter's PWL and of the clock edges fell within rounding of each other, which the
   default breakpoint spacing cannot separate. The lane sets ``minbreak`` to 1e-16 s, after
   which the same deck runs through.

One compared bit short at ss
   The slow-corner lane reported 64 errors while its words had none. The demux delivers the
   last compared bit about 1.4 ns after its eye centre at ss, and the run stopped 1.2 ns
   after it, so the stream was one bit short and the alignment moved to a wrong shift. The
   lane now runs 1.6 ns past the last eye centre and samples every clk2g cycle that is
   260 ps old at the stop.

Words that held half the compared bits
   The co-simulated deserializer's words held only the last 64 of the 127 compared bits,
   because the logic left reset at 5 ns and the deserializer frames its first word three
   clk2g cycles after its own reset, while the first compared bit is decided near 5.5 ns.
   The logic now leaves reset at 2.5 ns, and the main run ends 18 UI after the first clk500
   rise that comes 40 UI or more after the last compared decision, found from the clk500
   edges of the phase probe. That rise carries the word holding the last compared bit. The
   lane sends 40 bits after the compared ones, so those words carry data, and
   ``word_errors`` counts over all 127 compared bits. The main run is 3.4 ns longer for it.
   A closed eye now prints its error counts with zero eye height and width rather than a
   negative height or an exception (``tests/test_lane.py`` runs the analysis on a
   synthetic closed eye).

Clock crossing between sampler runs
   The decision-delay search at ff failed because the interpolated clock crossing moved by a
   few tens of fs between runs, which the search checked against 0.01 ps. The input step's
   breakpoints move the time points, so the check now uses the search's own tolerance of
   0.1 ps and the mean crossing.

CTLE code chosen on height alone
   The first training picked code 0 at every corner. The gain stages clip, so the clipped
   eye's height was within 25 mV over codes 0 to 5 while code 0 had the narrowest eye. The
   code is now chosen on the product of the pattern eye's height and width, and tt moved to
   code 3.

Residual offset of one trim step
   The model's vertical budget took one trim step (4.57 mV at tt) as the offset left after
   trim and printed it as ``offset_residual_mv``, while the offset bench measures 15 to
   22 mV. The budget now takes the specification's limit of 8 mV as an assumption, printed
   as ``offset_residual_assumed_mv``, and the trim step is printed only as ``trim_lsb_mv``.
   The vertical threshold at tt rose from 200.4 to 207.3 mV. Note that the model's figures
   hold only once the trim meets its own row (``offset_trimmed`` in ``signoff/pending``).

Jitter tolerance from the peak-to-peak alone
   Jitter tolerance held the tracking error's peak-to-peak against the eye width at
   threshold, as if the bang-bang loop locked on the eye's centre. It locks where the edge
   samplers see as many early crossings as late ones, and with unequal ISI before and after
   the cursor that is not the centre. The bench now reads the lowest and highest tracking
   error over each window (``model/jitter.py``) and holds each against its own edge of the
   eye at the 1e-12 threshold, both counted from the pulse's peak, with half of the 0.06 UI
   of phase spacing on each side. A lock offset then costs twice itself, which a pytest case
   checks on the slice model with its codes held, beside one where the tracking error must
   equal the injected jitter. The 18 dB channel locks on its own crossings, so it gets its
   own training and a jitter run at 0.2 UIpp, and its margin is twice the narrower side. At
   tt the middle of the tracking error under 0.2 UIpp sits 0.009 UI before the centre of the
   14 dB eye at threshold and 0.002 UI after that of the 18 dB eye. jtol fell from 0.571 to
   0.554 UIpp, mostly from that offset and partly from the 8 mV residual above.

Training starts at the middle of a band only
   The sixteen starts each scaled the ring table so that 4 GHz sat at the middle coarse code
   of one band, so all of them read 50.0 to 50.2 us. Eight more starts now train on the
   corner's own table, with 4 GHz between the band that holds it and its neighbour, and with
   4 GHz at coarse codes 100 and 920 of that band, each with the reference 300 ppm slow and
   fast. The band search keeps the band whose count at code 512 lies nearest the target, so
   at tt a target at code 100 of band 4 trains in band 5 at code 386, and one at code 920
   trains in band 3 at code 546. The logic therefore never ends near a coarse rail of a middle
   band. In the end bands a target at code 100 of band 7 or at code 920 of band 0 lies 8.2%
   or 6.6% from that band's middle at tt, beyond the search's 6% limit, and the search fails
   there with code 0x20 (at 18.4 and 19.8 us in two trainings on the tt parameters of
   commit 8a18bb7, run outside the bench). Such a table puts 4 GHz outside what the eight
   bands cover, so the bench does not train it. Every one of the 24 starts reached ready at tt, ss and ff. The
   eight new starts took 48.5 to 49.5 us, and the slowest start is still band 0 at its
   middle code (50.1, 50.2 and 49.9 us).

Bathtub on one trim step of offset
   The model bathtub of the margin plot took one trim step as the offset left after trim,
   while the model bench budgets the specification's 8 mV as an assumption, so the plot and
   the bench drew different bathtubs from the same characterisation. The plot now takes
   every budget term from the model bench (the assumed 8 mV, the noise at the lane's CTLE
   code, 0.5 ps rms of random jitter, the sampler's resolution and its aperture), states
   them on the plot and prints them under the bench's names. It stops when its full-swing
   curve does not repeat the bench's own budget. On the scan's tt characterisation, the plot
   of commit 8b878fb took a trim step of 5.26 mV and drew a full-swing bathtub 0.7745 UI wide
   at an estimated 1e-12. With 8 mV it is 0.7724 UI, the ``bathtub_width_ui_est`` of
   ``signoff sim signoff/gayle.toml model --corner tt`` on commit a26aae5 (model). At a
   quarter of the swing the width falls from 0.5829 to 0.5734 UI.

Margin scan older than the sampler
   The datasheet's margin scan ran on commit 01ac8cb, before the present sampler, and its
   table was not committed, so its 2 errors at -0.4 UI no longer described the lane. We ran the
   nine lanes of ``make margins`` again on commit 8b878fb (``benches/margins.py --workdir
   build/margins --jobs 2``, schematic). All nine had no error in 127 bits, -0.4 UI
   included, so the scan no longer found the edge on either side. Two more lanes at
   ±0.45 UI, now ``make margin-edges`` (commit aeca459, same lane), gave 7 errors at -0.45 UI
   and none at +0.45 UI. The model's noiseless eye closes at -0.456 and +0.455 UI from the
   preset, so on the early side it still overstates the lane's timing margin, now by at
   least 0.006 UI. The targets now copy their tables beside the bathtub plot, where they
   are committed with it.

Eye plot of the first lane
   ``doc/plots/eye_tt.png`` still showed the first lane's eye (766 mV), because the line of
   ``make plots`` that drew it runs a lane of its own and the plot had not been redrawn. It
   is now folded from the saved waveform of the margin scan's run at the preset, so it is
   redrawn with every scan and shows the lane that the scan measured. The generator finds
   the transmitter's delay again from the saved phase probe, as the lane does, and stops
   unless its fold repeats the eye that the lane printed. On the scan's run at the preset
   (commit 8b878fb), ``benches/plot_eye.py`` of commit c66cb77 gave 746.416 mV and
   0.910207 UI, the lane's own figures to the last printed digit (schematic).

Jitter run inside the link model
   ``model/jitter.py`` imported the logic bench to train the logic and read its tracking
   error under jitter, so the link model depended on the testbench built around it. The
   job and its result record moved to ``tb/jitter.py``. The equations on the tracking error
   (its extremes over a window, the timing margin and the tolerance) stay in the model with
   no import of ``tb``, which a pytest case checks. The model bench at tt after the move
   (``signoff sim`` on commit a26aae5) ran its jitter job in the simulator as before and
   printed a ``jtol_uipp`` of 0.541.

18 dB channel at ff
-------------------

On the former CTLE the stretch row on the 18 dB channel held its voltage margin at every
corner but missed its timing margin at ff, -0.094 UI in ``signoff sim signoff/gayle.toml
model --corner ff`` on commit 8a18bb7 (0.123 UI at tt and 0.195 UI at ss, -0.086 UI at ff in
the whole ``signoff run`` on d19a319 before the budget took 8 mV and the tracking error's
extremes). The model picked CTLE code 3 for the 18 dB channel at ff, and the linear eye at
the samplers was 466 mV high. The fast chain has the most gain and the most noise at the
samplers (16.1 mV rms at the 14 dB code, against 10.2 mV at ss), so the vertical threshold
at 1e-12 was 234 mV, half of that eye, and the eye was only 0.236 UI wide at the threshold,
from -0.104 to +0.133 UI about the pulse's peak. Trained on its own pulses, the loop's
tracking error under 0.2 UIpp at 20 MHz ran from -0.104 to +0.150 UI, so with 0.03 UI of
phase spacing either way the late side was 0.047 UI short, twice which is the -0.094 UI
printed. At ss the same budget had a 152 mV threshold on a 496 mV eye, 0.517 UI wide.

Since the first CTLE adds Cs from code 8 up (see Peaking with low resistors at ss), its upper
codes peak more, and the model now picks code 12 for the 18 dB channel at ff. The eye
there is 654 mV high with a 195 mV threshold and 0.586 UI wide at it, and with 0.251 UIpp
of tracking error the timing margin is 0.275 UI. The table gives the model bench's picks and
18 dB margins before (commit 68cf906, or the whole signoff run on d19a319, whose design
files are the same) and after (commit 31d820a), each from ``signoff sim signoff/gayle.toml
model --corner CORNER`` with ``--at`` for the crossings.

=====================  ==============  ==============  ===================  ===================
Corner                 Codes, 14 and   Codes, 14 and   18 dB margin before  18 dB margin after
                       18 dB, before   18 dB, after    (mV, UI)             (mV, UI)
=====================  ==============  ==============  ===================  ===================
tt                     3, 5            8, 9            447.0, 0.141         691.9, 0.364
ff                     0, 3            8, 12           240, -0.086          458.7, 0.275
ss, R and C at 0.85    0, 6            8, 15           -0.63, -0.316        95.3, 0.188
=====================  ==============  ==============  ===================  ===================

The other three crossings of ``make crossed`` meet both 18 dB margins too (after only):
186.5 mV and 0.245 UI at ff, 100 C and 0.665 V with codes 8 and 13, 958.9 mV and
0.374 UI at ss and 0 C with codes 0 and 8, and 1744.8 mV and 0.405 UI at ff with R and C at
1.15 with codes 0 and 8. Training reached ready from all 16 starts everywhere, and the
jitter tolerance at 20 MHz lies between 0.52 and 0.62 UIpp at the four crossings (0.36 UIpp
at ss with R and C at 0.85 before).

These runs were made on the model bench before its budget took the specification's 8 mV
of residual offset and the tracking error's extremes about the eye centre, and before the
training starts off the band centres, so the whole signoff run gives the figures at tt, ss
and ff on the present bench. On the present bench the worst crossing, ss with R and C at
0.85, keeps 88.8 mV and 0.134 UI with codes 8 and 15, a jitter tolerance of 0.46 UIpp and
every start ready in 50.0 us or less (``signoff sim signoff/gayle.toml model --corner ss
--at resistor_scale=0.85 --at capacitor_scale=0.85`` on d77c301, 377 CPU s). The model bench took 471 CPU seconds at tt before and 502 after, 466 at ff after, 361 and
367 at ss with R and C at 0.85 before and after, and 364 to 449 at the other crossings, on a
machine shared with other runs.

Lane at 20 Gb/s
---------------

The 20 Gb/s lane (``benches/lane20.py``) runs the 16 Gb/s lane's script with the bit rate
passed in, so every time that follows from the UI scales with it. At 50 ps a bit the ring
runs at 5 GHz with its eight phases 25 ps apart, clk2g at 2.5 GHz and clk500 at 625 MHz.
The characterisation builds its pulses and pattern eyes from 50 ps bits, and the CTLE code
is chosen on those eyes. The samplers, their trim step and their aperture come from the
same runs as at 16 Gb/s, which clock the sampler at 4 GHz.

We train the real logic on the slice model at the matching rates, as at 16 Gb/s. The
register map has no frequency target. The counter aims at 4096 clk2g cycles in 256
reference cycles, which ties the ring to 32 times the reference, so the testbench's
reference runs at the bit rate over 128 (156.25 MHz at 20 Gb/s) and the RTL is unchanged.
The band and coarse code come from the corner's ring table and the lock point from the
model's pulse at 50 ps. The lane prints a note line with the rate and the reference.

The demux outputs are sampled half a clk2g cycle (4 UI, 200 ps) after each rising edge,
the words mid-way through each clk500 cycle (16 UI), and the run goes on 25.6 UI (1.28 ns)
past the last eye centre. These are the 16 Gb/s windows in UI.

Results at tt
~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/gayle.toml lane20 --corner tt --at
wire_scale=1.0 --out build/lane20_sim`` on commit ff7f157, which took 1155 CPU seconds (main
transistor run 697). The specification's stretch row asks for zero errors on 127 compared
bits, and it is met.

========================================  ==============  =========
Figure                                    tt              Source
========================================  ==============  =========
Bit errors at the demux outputs           0 of 127        schematic
Bits simulated                            227             schematic
Word errors of the co-simulated logic     0 of 64         schematic
Sampler-input eye height (mV)             655             schematic
Sampler-input eye width (UI)              0.859           schematic
Model eye height (mV) and width (UI)      654, 0.850      model
Eye height at the second CTLE (mV)        159             schematic
Model linear eye at the second CTLE (mV)  162             model
Energy (pJ/bit)                           0.33            schematic
Sampling phase error, first, last (UI)    0.005, -0.042   schematic
CTLE code, band, coarse, fine             5, 1, 715, 17   model and RTL
Trims, all eight samplers                 16              model and RTL
Training time (us)                        39.5            model and RTL
========================================  ==============  =========

Training takes 39.5 us against 48.7 us at 16 Gb/s because the sequencer counts its waits in
clk500 cycles and the counter's gates in reference cycles, and both run 25% faster. The ring
ran at 5.0002 GHz in the phase probe and 5.0018 GHz in the lane, so the phase drifts by
0.047 UI over the compared bits. The ring table at tt, read out with
``slice_char.ring_table`` on the same commit, spans 4.70 to 5.64 GHz in band 0 and 4.38 to
5.26 GHz in band 1. The band search takes band 1 because its count at coarse 512
(4.83 GHz) lies nearer the target than band 0's (5.18 GHz), and 5 GHz then falls at
coarse 715. ``python3 benches/lane20.py --corner tt --workdir
build/lane20_tt`` on commit 4b252c2, whose bench code is unchanged, printed the same figures
in 1038 CPU seconds (main transistor run 671).
In the whole ``signoff run`` on commit d19a319, with the demux's flops as one cell and the
lane's transients on KLU, the 20 Gb/s lane again had no error in 127 bits and no word
error, with a 655 mV, 0.859 UI eye, 0.33 pJ/bit, fine code 16 and sampling phase errors of
0.002 and -0.034 UI, in 838 CPU seconds (main transistor run 494).

Both CPU times were taken on a machine loaded to about ten processes on eight cores, where
the 16 Gb/s lane run beside the first one took 1284 s against 719 s in the whole signoff
run. They are not yet a measure against the 12 CPU minutes aimed at, which stays open in
``signoff/pending``. No failure was met on the way.

CTLE adaptation on the model
----------------------------

The characterisation now covers every CTLE code that the logic's walk can reach. For each
channel it is asked for, and at each code from 0 to 15, it gives the pulse at the sampler
inputs, its peak time, the limited PRBS7 pattern eye and its merit (height times width),
and it integrates the chain's ``.noise`` at every code. Each code's chain AC response is
simulated once and shared by the channels. The peak-distortion search still walks its
coarse codes and their neighbours and picks the code as before, and the codes it did not
visit are filled in after it, so the pick does not move. ``slice_char.merits`` and
``slice_char.adapt_figures`` give the merit of every code and, for an adapted code, the
pick, the best code and the merit ratio, so that other benches can judge a walk the same
way.

The slice model takes its noise as a figure per code and scales each word's draws by the
noise of the code that the logic holds, so a walk meets each code's own noise. One figure
still serves every code, as in the logic bench. The lane trains once from the pick, runs
on the code that the logic adapted to, takes its lock point and model eye from that code's
pulse, and prints the pick as ``ctle_pick`` beside ``ctle_code``.

The model bench writes the pick at release in its 24 starts, as before, and the logic walks
from there. Two more starts on the corner's own table at -300 ppm write codes 0 and 15.
``ctle_code`` is the code that the table start at +300 ppm adapted to, and the budget
(linear eye, vertical threshold, noise at the pads) is given at that code, with the pick's
own figures printed as ``pick_*`` when the two differ. ``adapt_merit_ratio`` is the lowest
merit ratio over the adapted codes of all 26 starts. Jitter tolerance and the 18 dB margins
are held against the eye of the code that their own training ended on. The table gives the
bench at each corner, model figures all. The tt column is ``signoff sim signoff/gayle.toml
model --corner tt`` on commit fe3942f, and the ss and ff columns are ``python3
benches/model.py --corner ss`` (and ``ff``) on commit a6df174, which holds the same bench.

=======================================  ==============  ==============  ==============
Figure                                   tt              ss              ff
=======================================  ==============  ==============  ==============
ctle_pick, ctle_best_code                8, 8            0, 0            8, 8
ctle_code                                7               1               9
Adapted codes over all 26 starts         7               1 to 2          8 to 9
Adapted from code 0, from code 15        7, 7            1, 2            9, 9
adapt_merit_ratio (at code)              0.915 (7)       0.994 (2)       0.996 (9)
training_us (worst start)                58.8 (from 0)   63.7 (from 15)  59.4 (from 0)
Longest walk (training_adapt_us)         9.8             14.5            10.3
jtol_uipp (code of its run)              0.504 (7)       0.594 (2)       0.530 (8)
ctle_code_18db, ctle_pick_18db           9, 9            8, 8            13, 12
margin_18db_mv, margin_18db_ui           688.7, 0.337    474.1, 0.353    419.3, 0.284
Pad noise, adapted and pick (uV)         854, 758        851, 838        824, 786
Vertical margin, adapted and pick (mV)   1083.1, 1394.9  945.8, 963.9    1220.8, 1296.0
cpu_total_s                              200             185             193
=======================================  ==============  ==============  ==============

Every start reached ready and finished its walk, and no walk stopped at a rail. At tt the
walk stops at code 7 from every start, while the best merit is at code 8. The vote changes
sign between the two, and the logic keeps the code with the smaller vote magnitude, which
is 7. The first CTLE's bridge capacitor makes the step from 7 to 8 the largest, and code 7
keeps 0.915 of code 8's merit (619.2 against 676.8 mV UI). Its linear eye is lower
(1280.6 against 1592.7 mV) and its eye at the 1e-12 threshold narrower (0.683 against
0.722 UI), so jitter tolerance at tt fell from 0.541 UIpp on the pick (``python3
benches/model.py --corner tt`` on commit 8b878fb) to 0.504 UIpp.

The noise referred to the pads at tt rises from 681 uV at code 0 to 854 uV at code 7, falls
to 758 uV at code 8, where the bridge capacitor adds gain at Nyquist, and reaches 1037 and
1128 uV at codes 14 and 15, over the 1 mV budget. The bench prints it at every code
(``noise_pad_codeNN_uv``) beside each code's merit (``merit_codeNN_mv_ui``). The adapted
codes at tt, ss and ff all stay under 1 mV.

The extra codes cost little. One ``.noise`` run of the chain takes about 0.6 CPU s, no more
than an AC run of it (one of each at code 8 at tt), so the 16 runs take 10 to 12 CPU s
against 1.3 s for the two codes before, and the grid of 40 points a decade was kept. Filling in the codes that
the search skipped (``cpu_every_code_s``, chain AC runs and pattern eyes) takes 9 to 13 s.
Training 26 starts with the walk took 62 to 68 s at tt against 52 s for 24 starts without
it. The bench took 183 and 200 CPU s at tt (a direct run and the ``signoff sim`` run above)
against 153 s for the bench of commit 8b878fb run right after the first, on a machine
shared with other work (load averages of 6.5 to 15 on eight cores around these runs). From the bench's 168 to 179 s on a quiet machine
we therefore expect about 200 to 235 s, inside its 6 minutes, but that is not measured.

The transistor lane trained from the pick, ran on the adapted code and had no error in 127
compared bits at tt, ss and ff (schematic, with the model's errors against it). The tt
columns are ``signoff sim signoff/gayle.toml lane --corner tt`` on commit fe3942f, which
runs the lane with the stated wire loads and with them doubled. The ss and ff columns are
``python3 benches/lane.py --corner ss`` (and ``ff``) on commit 324ac06, which holds the
same lane.

=======================================  ==============  ==============  ==============  ==============
Figure                                   tt              tt, wire x2     ss              ff
=======================================  ==============  ==============  ==============  ==============
ctle_code, ctle_pick                     7, 8            7, 8            1, 0            9, 8
errors, word_errors                      0, 0            0, 0            0, 0            0, 0
eye_height_mv, eye_width_ui              713.7, 0.883    705.6, 0.881    633.6, 0.900    749.7, 0.919
eye_height_model_error_pct               1.76            1.75            1.53            0.35
eye_width_model_error_pct                0.04            0.04            0.55            0.13
linear_eye_height_model_error_pct        1.85            1.89            5.17            1.30
sampling_phase_error_first_ui, last      -0.013, -0.031  -0.025, -0.029  0.076, -0.165   -0.050, 0.033
energy_pj_per_bit                        0.403           0.409           0.334           0.509
cpu_total_s                              638             590             634             690
=======================================  ==============  ==============  ==============  ==============

The bathtub plot of ``make margins`` (``benches/plot_margins.py``) still builds the model's
curves at the pick and refuses a lane whose pulse peak differs, so it must take the lane's
``ctle_code`` before the next scan. At tt the two peaks are 0.3 ps apart (535.2 ps at
code 7, 534.9 ps at code 8).

Tests slowed by sixteen codes
   Once every characterisation filled in all sixteen codes on both channels, the stand-in
   characterisation in ``tests/test_slice_char.py`` took about 7 s a test, and the file
   116 s on one core. The tests that only read a characterisation now share one per
   module, and the file takes 32 s.

Reach on the 18 and 22 dB channels
----------------------------------

The 22 dB channel (``channel22``) is built like the 14 and 18 dB ones, with a longer board
trace between the same packages and 150 fF of pad and ESD at each end. Its board is 600 ps
long in 16 segments, each a staggered lossless T line and one 6 ps RLGC pi cell with the
same skin and dielectric branches. It starts from 3.5 ohm at DC, 8.0 dB of conductor loss
and 10.5 dB of dielectric loss at 8 GHz, one step on from the 14 and 18 dB boards, and
``channel/build_channel.py`` scales its loss by 1.035 so that the channel loses 22.0 dB at
8 GHz between 50 ohm ports (``python3 -m channel.plot_loss`` at tt on commit 62c5dc5,
ngspice, drawn in ``doc/plots/channel_loss.png``). The 14 and 18 dB subcircuits in the
regenerated ``channel.sp`` are the same line for line as before, so no figure on them
moves.

The ``reach`` bench (``benches/reach.py``) checks that the logic's CTLE adaptation lands on
a good code on the longer channels. At its corner it characterises the blocks as the model
bench does, for the 18 and 22 dB channels only, and both channels share the sixteen chain
responses. The real logic is then trained around the slice model on each channel from
three starts, reset's code 8 and the rails 0 and 15, so that the walk is seen from below
and from above. For each channel the bench prints the code adapted from code 8, the
peak-distortion pick and the best code, and the merit ratio, which is the pattern-eye merit
(height times width) at the adapted code over the best code's, the worst of the three
starts. A start that never reaches ready counts 0. Beside them it prints the linear eye,
the vertical threshold and margin at 1e-12, the eye width at threshold and the noise at the
adapted code.

No fault reruns the bench, and it makes no ring runs. The loop locks on the crossings
whatever the ring's tuning, which only sets how fast it gets there and how wide it
dithers, so the trainings take the logic bench's stated ring table. The model bench still
trains on the corner's own table.

The table gives the figures of ``signoff sim signoff/gayle.toml reach --corner CORNER`` on
commit 7a0c216, one corner at a time (model). The eye figures are at the code adapted from
code 8, and every start reached ready at every corner. A second run at tt on commit
b0ce304 printed the same figures and took 100 CPU s.

=========================================  ============  ============  ============
Figure                                     tt            ss            ff
=========================================  ============  ============  ============
18 dB: adapted, pick and best code         9, 9, 9       8, 8, 8       13, 12, 12
18 dB: merit ratio, worst start            1             1             0.998
18 dB: linear eye (mV)                     883.6         625.3         616.4
18 dB: vertical threshold, margin (mV)     194.8, 688.7  151.2, 474.1  197.1, 419.3
18 dB: eye width at threshold (UI)         0.656         0.662         0.604
18 dB: noise referred to the pads (uV)     786           892           1073
22 dB: adapted, pick and best code         14, 13, 13    12, 12, 12    15, 15, 15
22 dB: merit ratio, worst start            0.994         1             1
22 dB: linear eye (mV)                     391.9         329.6         292.7
22 dB: vertical threshold, margin (mV)     178.3, 213.6  145.1, 184.5  186.6, 106.1
22 dB: eye width at threshold (UI)         0.535         0.539         0.378
22 dB: noise referred to the pads (uV)     1037          994           1316
Longest adaptation, any start (us)         15.5          13.4          16.5
CPU seconds of the bench, under load       96            93            96
=========================================  ============  ============  ============

Every start on a channel ended on the same code. At tt the 22 dB walk keeps code 14,
where the merit peaks at 13, because the vote sum is smaller at 14. Code 14 still holds
0.994 of the best merit. At ff the 22 dB channel is still under-equalised at code 15, so
the walk stops at the rail, which is also the best code. The noise referred to the pads
exceeds the 1 mV budget at the adapted code of the 22 dB channel at tt and ff and of the
18 dB channel at ff. The CPU seconds are the bench's own ``cpu_total_s``, measured beside
other work on the shared machine, of which the Verilator build takes 21 to 22 s and the
six trainings 17 s.

Margins on the longer channels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``reach`` bench now also trains on the 26 and 28 dB channels (``channel26`` and
``channel28``, built like the others with longer boards), and on every channel it prints
the voltage and timing margins at an estimated 1e-12 at the code adapted from code 8. We
take them as the model bench takes its 18 dB margins. The voltage margin is the linear eye
less the vertical threshold, which holds the code's own integrated noise, the 8 mV of
residual offset assumed and the sampler's resolution. The timing margin holds the tracking
error's extremes under 0.2 UIpp of jitter at 20 MHz against the eye's edges at threshold
with 0.06 UI of phase spacing, and it is twice the narrower side
(``model.jitter.margin_ui``). The tracking error is read in the training from code 8 itself
once it is ready, so the margins cost no extra training. When that training never gets
ready there is no tracking error, so the timing margin is not printed and its row fails.

The chain is characterised through one function, ``slice_char.chain_at_boost``, which gives
the AC response and the integrated noise at one boost code. Each code runs once and serves
all four channels. Boost codes 0 to 15 are today's CTLE codes. Codes 16 to 31 will be the
long-reach mode with the third CTLE stage, and they are refused until the chain
characterisation can build that stage.

The table gives ``signoff sim signoff/gayle.toml reach --corner CORNER`` on commit b2fd60e,
one corner at a time (model). Each figure is at the code adapted from code 8, and the noise
is referred to the pads through the chain's gain at 8 GHz.

=========================================  ===============  ===============  ===============
Figure                                     tt               ss               ff
=========================================  ===============  ===============  ===============
18 dB: adapted code                        10               8                13
18 dB: margin (mV, UI)                     663.4, 0.344     473.2, 0.353     418.9, 0.286
18 dB: noise at the pads (uV rms)          819              892              1073
22 dB: adapted code                        14               12               15 (rail)
22 dB: margin (mV, UI)                     213.2, 0.209     184.0, 0.228     105.9, 0.062
22 dB: noise at the pads (uV rms)          1037             995              1316
26 dB: adapted code                        15 (rail)        15               15 (rail)
26 dB: linear eye, threshold (mV)          210.8, 175.0     182.3, 140.9     126.8, 186.6
26 dB: eye width at threshold (UI)         0.229            0.297            0
26 dB: margin (mV, UI)                     35.7, -0.112     41.4, -0.036     -59.8, -0.355
28 dB: adapted code                        15 (rail)        15 (rail)        15 (rail)
28 dB: linear eye, threshold (mV)          144.1, 175.0     137.7, 140.9     61.4, 186.6
28 dB: margin (mV, UI)                     -30.9, -0.364    -3.2, -0.339     -125.2, none
Noise at the pads at code 15 (uV rms)      1128             1119             1316
=========================================  ===============  ===============  ===============

Every start on a channel ended on the same code, and every start reached ready except the
three on the 28 dB channel at ff. The 22 dB margins hold at every corner, with the least
timing margin at ff, where the channel already rails at code 15.

The bench took 164.0 CPU s on commit 04d5156 and 178.9 CPU s on b2fd60e at tt (its own
``cpu_total_s``), run one after the other beside other work at a load average of 10 to 12
on eight cores. The trainings rose from 22.4 to 39.7 s (twelve starts and four jitter runs
against six starts), and the chain runs with the search and the filled-in codes from 38.1 to
48.4 s. The sampler step moved from 61.0 to 44.9 s with its code unchanged, which shows how
far the load alone moves these figures.

Two CTLEs do not reach 26 and 28 dB
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

On both long channels the walk ends at code 15 at every corner. It stops there at the rail
with vote sums of +1275 to +2814, so the chain is still under-equalised, except on 26 dB at
ss, where the vote changes sign between codes 14 and 15. At tt and ss the 26 dB eye clears its
voltage threshold but is only 0.23 to 0.30 UI wide at threshold, against a tracking error of
about 0.25 UIpp plus 0.06 UI of spacing. At ff both long channels are closed at threshold,
and on 28 dB the PRBS check never sees 1024 clean words, so every start ends on the
phase-lock time-out (fail code 0x40). The cause is the missing boost, and the fix is the
third CTLE stage of the long-reach mode, which is not built yet. The rows stand in
``signoff/pending`` until then.

The noise referred to the pads is over 1 mV rms at codes 13 to 15 (1.04 to 1.32 mV), so the
noise rows fail at the adapted code on the 22, 26 and 28 dB channels, and on 18 dB at ff.
A third stage will not lower it, because the first CTLE's split tails and degeneration set
it, and lowering them at the high codes is still open.

Long reach with the third stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the third CTLE stage and the quieter first CTLE merged, the ``reach`` bench
characterises boost codes 0 to 31, codes 16 and up with ``reach`` high and the third stage
switched in through ``gain_select``. Long reach is enabled on the 22, 26 and 28 dB
channels, whose starts are boost codes 8, 0 and 31. The 18 dB channel keeps the 14 dB
mode's walk within 0 to 15 and its starts at 8, 0 and 15. We enabled long reach on 22 dB
too once the first run showed that the 14 dB mode ends there at 15 at ff.

The table gives ``signoff sim signoff/gayle.toml reach --corner CORNER`` on commit 3b3ae1c
at tt and ff and on 2d3bdf7 at ss, whose bench differs only in keeping the 22 dB channel in
the 14 dB mode (model). Each figure is at the code adapted from code 8.

=========================================  ===============  ===============  ===============
Figure                                     tt               ss               ff
=========================================  ===============  ===============  ===============
18 dB: adapted code, merit ratio           8, 1             8, 1             12, 1
18 dB: noise at the pads (uV rms)          512              643              632
22 dB: adapted code, merit ratio           13, 1            12, 1            15, 0.814
22 dB: margin (mV, UI)                     307.5, 0.337     221.9, 0.321     187.1, 0.267
22 dB: noise at the pads (uV rms)          640              703              842
26 dB: adapted code, best code             15, 16           15, 16           16, 16
26 dB: margin (mV, UI)                     107.8, 0.160     84.4, 0.168      102.7, 0.038
26 dB: noise at the pads (uV rms)          748              781              827
28 dB: adapted code, best code             16, 16           16, 16           19, 17
28 dB: margin (mV, UI)                     74.0, -0.004     49.7, -0.062     40.7, -0.092
28 dB: noise at the pads (uV rms)          731              771              819
CPU seconds of the bench, under load       249              229              294
=========================================  ===============  ===============  ===============

Every noise row and every margin but the 28 dB timing margin is now met at every corner.
The step from boost code 15 to 16 switches the third stage in at its lowest code, and on
22 dB at ff the pattern-eye merit rises by 23% across it (282 to 347 mV UI). Where the vote
changes sign across that step, the keep rule of DR46 chooses between two codes that differ
too much: on 22 dB at ff the walk keeps 15 at 0.814 of the best merit, which is at 16, and
on 26 dB at tt it keeps 15 where 16 is best. A third-stage code 0 with less boost, or a
keep rule that weighs the two codes otherwise, is the change to try. The 22 dB row stands
in ``signoff/pending``, and 26 dB has no merit row.

28 dB timing margin
^^^^^^^^^^^^^^^^^^^

The timing margin on 28 dB is the one reach figure still negative. The attempts so far:

#. Two CTLEs alone (``reach`` on b2fd60e): the walk rails at 15 and the margin is -0.364 and
   -0.339 UI at tt and ss, and the loop never locks at ff.
#. The third stage's zero swept on the model's 28 dB margin with the first CTLE as it was
   (``python3 -m characterise.sizing`` on ba16751, the sizing report of that commit): at
   0.5 GHz the sweep gave 0.052, 0.024 and -0.100 UI at tt, ss and ff, an upper bound that
   assumes the lock at the eye centre, and the referred noise was 1.04 to 1.22 mV.
#. The third stage with the first CTLE on four copies and a quarter of the resistance
   (this table): the voltage margins are 41 to 74 mV and the noise 0.73 to 0.82 mV, but the
   eye at threshold is only 0.35 to 0.45 UI wide against the trained loop's tracking error
   of about 0.26 UIpp under the 0.2 UIpp of jitter and 0.06 UI of phase spacing.

The sizing script run again on the merged circuits (``python3 -m characterise.sizing`` on
2d3bdf7, 25 minutes, not committed) meets both sweep margins at every corner for every zero
from 0.35 to 1 GHz, and its rule, the largest vertical margin at the worst corner, then
takes 0.7 GHz (49.7 mV at ss). Its timing figures are upper bounds without the loop, and
they favour the lowest zero: 0.222, 0.171 and 0.155 UI at 0.35 GHz against 0.222, 0.202
and 0.041 UI at 0.5 GHz. A copy of 3b3ae1c with the third zero at 0.35 GHz gave -0.027,
-0.096 and -0.072 UI on 28 dB in the ``reach`` bench at tt, ss and ff, no better than
0.5 GHz, so the cell keeps 0.5 GHz and the committed sizing report stays the one of
ba16751, which chose it. The trained loop's tracking error, not the eye's sweep figures,
sets the miss, so the next attempt is a third-stage bank whose lowest code boosts less,
with the loop in the sweep. The row stands in ``signoff/pending`` with these figures.

Merit ratio on 14 dB at tt
^^^^^^^^^^^^^^^^^^^^^^^^^^

The quieter first CTLE runs on a quarter of the resistance, and its bridge capacitor went
from 20 to 120 fF to hold 10.7 dB of peaking at ss with R and C at 0.85. That makes the
uneven step from code 7 to 8 larger (2.32 dB of peaking against 1.87). The ``model`` bench
on 3b3ae1c adapts to code 7 at tt from every start, with the best merit at 8, and the
ratio fell from 0.915 to 0.889 against the 0.9 aimed at (0.996 at ss and 1.000 at ff). The
lane at tt on the adapted code still has no error, with an eye of 694 mV and 0.880 UI
(``signoff sim signoff/gayle.toml lane --corner tt`` on cb94c10). The row stands in
``signoff/pending``. A smaller bridge that still holds the crossed corner's peaking, or the
same keep rule change as for the 15 to 16 step, is the fix to try.

CPU time in CI
--------------

The clean-clone ``.ci/run`` on commit 549a4eb, with nothing else on the machine, took
89 minutes of wall time and 250 CPU minutes (245 user, 5 system), and ended SIGNOFF PASS
with every fault caught: pytest 847 cases in 77 s over eight cores, the main batch 3629 s
and the fault batch 1621 s. The table gives what each bench printed in that run
(``cpu_total_s`` of the lanes, the ``model`` and ``reach`` benches, ``cpu_s`` of the offset
and logic benches), and for the flow the CPU time of its ORFS steps from their own logs.

=====================  ==========  ==========  ==========  ==========================================
Run                    tt          ss          ff          Notes
=====================  ==========  ==========  ==========  ==========================================
lane                   935         869         1012        ss with doubled wires 818; settled run
                                                           135 to 157, probe 69 to 90, main run
                                                           432 to 539
lane20                 823                                 settled run 147, main run 379
model                  275         255         324         26 starts; 292, 294 and 333 in the fault
                                                           batch
reach                  197         176         236         no ring runs
offset                 426         421         463         doubled wires 421, 419 and 441; 509, 609
                                                           and 498 in the fault batch
logic                  189                                 199 and 200 in the fault batch
flow                   2610                                one thread, 44 minutes of wall time,
                                                           detailed routing 2082
=====================  ==========  ==========  ==========  ==========================================

Against the run on 8b878fb (146 CPU minutes, 39 minutes of wall time) the offset bench has
roughly doubled, because every case now starts from its previous decision and passes
through the slice's own low phase, and it runs nine times. The lanes each carry a settled
run of the loaded slice, which never served as their phase probe here because the second
training moved a code at every corner. The ``reach`` bench is new, and the logic bench has
twelve more cases. The flow ran on one thread (see Flow on one thread under signoff), which
made the main batch end an hour after it started. The whole is over the 200 CPU minutes
that leave a two-core machine room within CI's 120 minutes, so ``ci_cpu_time`` stands in
``signoff/pending``. The cheapest cuts in sight are a settled run that also serves as the
probe, and an offset bench whose previous-decision runs share their decks.

The clean-clone ``.ci/run`` on commit 4e124f3, with nothing else on the machine, took
46 minutes of wall time and 215 CPU minutes (210 user, 5 system), and ended SIGNOFF OPEN
with only the pending rows open and every fault caught: pytest 982 cases in 157 s over
eight cores, the main batch 1322 s and the fault batch 1259 s. Benches at one corner share
their characterisation there, so the bench that reaches a step first pays for it.

=====================  ==========  ==========  ==========  ==========================================
Run                    tt          ss          ff          Notes
=====================  ==========  ==========  ==========  ==========================================
lane                   854         818         882         ss with doubled wires 769; settled run
                                                           138 to 152, probe 67 to 70, main run
                                                           400 to 450
lane20                 579                                 on the tt lane's characterisation
model                  94          99          105         223 to 279 in the fault batch
reach                  116         106         117
drift                  101         93          90          ring runs and two drift runs
offset                 361         340         371         doubled wires 331, 321 and 324; 402, 407
                                                           and 433 in the fault batch
logic                  185                                 210 and 204 in the fault batch
flow                   2589                                eight threads, detailed routing 1714
=====================  ==========  ==========  ==========  ==========================================

Each bench's CPU time below is what the bench itself prints (``cpu_total_s`` of the lanes
and the ``model`` bench, ``cpu_s`` of the offset and logic benches) in the whole
``signoff run`` on commits a8735ec and d19a319, each run by ``.ci/run`` on a clean clone of
eight cores. The flow's time is that of its ORFS steps, from their own logs.

=====================  ==========  ==========  ===========================================================
Run                    a8735ec     d19a319     Notes on a8735ec
=====================  ==========  ==========  ===========================================================
lane, tt               1245        964         probe 145, main transistor run 899 (19,214 points)
lane, ss               1130        901
lane, ss, wire x2      1138        901
lane, ff               1260        980
lane20, tt             1045        838         main transistor run 683 (15,555 points)
model, tt              365         265         24 starts, training 137, ring table 90
model, ss              380         267
model, ff              380         309
offset, tt             316         270
offset, tt, wire x2    305         279
offset, ss             315         265
offset, ss, wire x2    316         277
offset, ff             322         280
offset, ff, wire x2    321         281
logic                  229         196         40 cases, and 33 s to build
flow                   4699        4359        detailed routing 3334, 44 min of wall time on two threads
=====================  ==========  ==========  ===========================================================

The lanes' main run is now about 3.4 ns longer, so that the deserializer's words reach the
last compared bit, and the model bench trains 24 starts instead of 16. On a8735ec the flow
skipped its own metrics reports and IR drop analysis and routed the new RTL, and it still
took more than before, almost all of it in detailed routing.

This machine ran slower than the one of the run on 4869813. The same lane at tt, on commit
c721222, took 1119 CPU s here against 719 s there, so every figure above carries about a
factor of 1.5 against the earlier table. The lane on KLU costs about 0.86 of the lane
before it on the same machine (below). It stays above the 8 CPU minutes aimed at, and
``lane_cpu_time`` stays open. The flow is far above the 15 CPU minutes planned for it, and
``flow_cpu_time`` stays open.

The whole ``.ci/run`` on a8735ec took 79 minutes of wall time and 303 CPU minutes (297 user,
6 system): pytest 673 cases in 152 s over eight cores, the main batch of signoff 3607 s and
the fault batch 939 s. On d19a319 it took 74 minutes and 265 CPU minutes (259 user, 6
system), and a clean clone before the flow and the 20 Gb/s lane took 198 CPU minutes. The
main batch ends with the flow, which signoff starts after the lanes and which routes for
about 29 minutes. A machine of two cores allows 240 CPU minutes within CI's 120 minutes, and
we hold the whole to 200 to leave room, so ``ci_cpu_time`` stands in ``signoff/pending``.
The flow (78 minutes), the five lanes (97 minutes) and the model and offset benches
(50 minutes) make most of it. The loaded-ring table, once committed, takes the ring runs out
of the lanes and the model bench (about 11 minutes in all).
``benches/ring_tuning.sp`` takes 414 CPU seconds at tt and runs only under ``make review``,
because no row uses it.

With the ladder trim the offset bench steps at 1 ps (A 3 ps step on a 7 ps integration),
and ``signoff sim`` of it on commit 58ee103 took 490, 473 and 492 CPU s at tt, ss and ff
and 503, 469 and 500 s with doubled wire loads, on a machine loaded to about ten
processes. That is about twice the 4 CPU minutes planned, so ``offset_cpu_time`` stands in
``signoff/pending``. The lanes on the same sampler took 1294, 1237, 1144 and 1271 CPU s at
tt, ss, ss with doubled wires and ff, and the 20 Gb/s lane 1116 s (commits 58ee103 and
3a031a9, same load).

Bench time-outs on a loaded machine
   The whole ``.ci/run`` on a clean clone of commit 7d918e2 ran beside three runs of
   ``benches/cal_lane.py`` outside it, eleven busy processes on eight cores. Every lane at
   16 Gb/s ran past its 30-minute time-out and every offset bench past its 10 minutes, so
   their rows had no value and the run failed. The model, logic, flow, deck and 20 Gb/s
   rows were met. The offset bench now needs about 8 CPU minutes, so its time-out is 25
   minutes, and the lanes' is 45 minutes. No figure or gate changed with them.

The ``model`` bench with 24 training starts and its two jitter runs took 547, 446 and
385 CPU s at tt, ss and ff (``signoff sim`` on commit 8a18bb7, one corner at a time, on a
machine that other work kept near a load average of 9 on eight cores), against the six
minutes planned for it. The bench before that change took 505 CPU s at tt on the same
machine an hour earlier, with 141 s of training for 16 starts, where the whole run on
d19a319 measured 265 s. The eight added starts cost half the training time again (190 s
for 24 starts at tt) and the 18 dB jitter run 5 to 11 s. The ring table takes 111 to
155 s and the Verilator build 37 to 56 s, and the starts change neither. Scaled by the run
on d19a319 the bench would take about 320 s at tt and ss and 360 s at ff, but that is not
measured, and ``model_cpu_time`` stays open in ``signoff/pending``.

Almost all of a lane's CPU time goes into two transient runs of the whole slice, the 3 ns
phase probe and the main run of about 15.1 ns. Both step at the 1 ps limit, so they take one
time point a picosecond (3,016 and 15,660 at tt) with at most one rejected point, and each
point needs 3.4 to 3.5 Newton iterations. Loading the devices, nearly all BSIM-CMG, takes 84
to 89% of the transient time, and the rest of the lane (block characterisation, the
Verilator build, training and the linear eye) takes about 200 s. The lane now prints its
time points, rejected points and iterations (``probe_timepoints``, ``lane_iterations`` and
so on), which do not vary with the machine's load.

We cut the cost by running the probe and the main run on ngspice's KLU solver (commit
64d5766). In the probe's own statistics, factoring and solving took 11% of the transient
time under Sparse and 5% under KLU. The ring's start phase follows the solver's path to
the operating point, and under KLU the probe's last ``ck0`` edge moved by 20 ps. The preset
follows it, so the figures moved only by the spread that such a start gives. The table
below holds both runs at tt, each made with
``python3 benches/lane.py --corner tt --workdir build/lane_tt`` on a clean export of its
commit. They ran at the same time on the shared machine, with 8 to 10 jobs on its 8 cores.

=====================================  ============  ============
Step (CPU s)                           c721222       53833d0
=====================================  ============  ============
block characterisation                 162           147
of which the ring table                91            81
Verilator build of the testbench       36            35
training                               10            7
linear eye at the second CTLE          12            12
phase probe                            171           149
main transistor run                    729           617
total                                  1119          968
=====================================  ============  ============

Steps whose code did not change differ by 10 to 20% between the two runs, which is the
noise of a loaded machine, so the 14% saved on the two transients is partly that noise.
From the solver's share alone we expect 7% of the transient time. On this machine the lane
costs 1.6 to 1.8 times what the whole signoff run on 4869813 measured (719 s), so we expect
620 to 670 s in CI, still above the 480 s aimed at. The figures of the same runs, and of a
pair at ss, are below.

=====================================  ============  ============  ============  ============
Figure                                 tt, before    tt, KLU       ss, before    ss, KLU
=====================================  ============  ============  ============  ============
errors, word_errors                    0, 0          0, 0          0, 0          0, 0
eye_height_mv                          745.59        745.79        634.32        633.80
eye_width_ui                           0.8697        0.8698        0.8985        0.8985
second_ctle_eye_height_mv              233.38        233.38        226.98        226.98
linear_eye_height_model_error_pct      3.307         3.307         5.424         5.427
energy_pj_per_bit                      0.3996        0.3996        0.3319        0.3319
sampling_phase_error_first_ui          -0.0142       -0.0161       0.0732        0.0702
sampling_phase_error_last_ui           -0.0289       -0.0310       -0.1478       -0.1509
input_mean_first_mv                    28.50         28.50         30.64         30.64
input_mean_second_mv                   -23.56        -23.56        -25.72        -25.72
dac_code, fine_code                    546, 16       546, 16       678, 15       678, 15
=====================================  ============  ============  ============  ============

The ss runs were made one after the other with ``--corner ss``, and the start phase moved by
37 ps there. The largest changes are 0.5 mV of eye height at ss and up to 0.003 UI of
sampling phase error, which is the spread that a new start phase gives.

With KLU the lane also ran without errors at ff and at ss with doubled wires. Against the
whole signoff run on 4869813, which the runs before KLU repeat to every printed digit at tt
and ss, the sampling phase errors moved by 0.005 UI at ff and by 0.013 and 0.014 UI at ss
with doubled wires, where the phase drifts most. To see whether that is the start phase
again, we ran the lane before KLU at ss with doubled wires twice more with ``rshunt`` at
1.001e9 and 0.999e9, which starts the ring 45 ps earlier and 30 ps later than under KLU and
is far too weak to load any node. These gave 0.074 and 0.081 UI at the first compared bit
and -0.214 and -0.206 UI at the last, so the start phase alone spreads them over 0.015 UI
there, and KLU's 0.076 and -0.212 UI lie inside that spread.

The step limit is what sets the cost, and it cannot move without moving the figures.
Three attempts at fewer or cheaper time points are recorded, each on the tt lane or its
probe deck with KLU:

#. A 1.5 ps limit in the lane and in the ring table's runs, as the ring's frequency follows
   the step limit. The main run fell to 10,719 points, but training chose DAC code 547 and
   fine code 17 in place of 546 and 16, and the sampling phase error moved from -0.016 to
   -0.006 UI at the first compared bit and from -0.031 to -0.052 UI at the last.
#. A 2 ps limit. The probe stopped at 2.27 ns with a time step too small, after a singular
   matrix at a node inside the demux.
#. Looser or other integration settings on the probe deck. ``reltol=2e-3`` saved 1.3% of
   the Newton iterations, and Gear integration took 6% more and moved the ring's period
   by 80 ppm. ngspice lowers ``trtol`` to 1 when XSPICE devices are present, but the steps
   sit at the limit, so at 2 ps ``set xtrtol=7`` gave the same points and iterations. A
   probe with the co-simulated logic replaced by tied fine-code inputs took the same 3.4
   iterations a point, so the bridges and ``d_cosim`` cost nothing that shows.

The probe cannot be shortened either. Fitted over 1.5 to 3 ns, its period predicts the
main run's ``ck0`` edge near 9 ns within 2.0 ps, while a fit over 1.0 to 2.5 ns misses by
4.5 ps and one over 0.5 to 1.5 ns by 14.7 ps, because the ring is still settling. Most of
that settling comes from the co-simulated fine code. Over 1.5 to 3 ns the probe measures a
period of 250.058 ps, the main run's compared bits 249.970 ps, and the probe with tied
fine-code inputs 249.964 ps. This bears on the lane's phase drift, which stays listed in
``signoff/pending``.

``make margins`` runs outside CI. Its nine tt lanes took 180 CPU minutes in all (19.1 to
21.6 each, from their own ``cpu_total_s``) and 79 minutes of wall time at three runs at
once, on commit 01ac8cb. The machine carried about nine busy processes on its eight cores
throughout, and each lane cost well above the 12 CPU minutes of the CI run above, so we
budget 20 minutes a lane for the scan. Drawing the plot characterises tt once more without
the ring, which takes 1 to 1.5 CPU minutes. One further lane at -0.35 UI, run alone on a
quieter machine, took 18 CPU minutes.

The scan on commit 8b878fb, at two runs at once, took 79.6 CPU minutes and 48.7 minutes of
wall time, 8.4 to 9.7 CPU minutes a lane, while other jobs kept the load average between
about 3 and 15. Those are measured under load and are no budget. The plot's
characterisation took 0.7 CPU minutes, and the eye plot about a second.

Offset bench in decks of eight samplers
   The offset bench spends nearly all its time in single evaluations of one sampler, each a
   277 ps transient from its previous decision through the slice's low phase. In a deck of
   16 samplers from the tt search, the transient took 95% of ngspice's time, at 303 time
   points with 2.6 Newton iterations a point, and the operating point took 8 iterations. So
   the bench's cost follows the number of evaluations (1332 at tt) and the price of one,
   and hardly the number of decks.

   An evaluation costs less in a smaller deck, because the device load time of a time point
   grows faster than the deck. We ran the same 16 cases of that deck as one deck and as two
   decks of eight, in turn, eight times each on the loaded machine. The medians were 3.14
   and 2.82 CPU s, and the fastest runs 2.88 and 2.54 s. Four decks of four cost the same as
   two of eight. The bench now runs decks of eight (commit 9be4795).

   Each pair of runs below is ``signoff sim signoff/gayle.toml offset --corner C`` on commit
   04d5156 and then on 9be4795, schematic, run one after the other on a machine that other
   work kept at a load average of 6 to 14. Every other figure printed the same digits in
   both runs, except the CPU time of each step, ``decks``, which went from about 105 to 183,
   and ``sampler_evaluations`` at tt with doubled wires, 1340 and then 1341. In all eight
   runs ``residual_prev0_mv`` equals ``residual_mv``.

   ======================  ==================  ==================  ==================  ==================
   Figure                  tt                  tt, wire x2         ss                  ss, wire x2
   ======================  ==================  ==================  ==================  ==================
   ``residual_mv``         5.0732, 5.0732      5.1837, 5.1848      5.5261, 5.5261      5.3637, 5.3686
   ``residual_prev1_mv``   4.6893, 4.6893      4.9707, 4.9717      5.0105, 5.0105      5.1124, 5.1206
   ``raw_sigma_mv``        14.7026, 14.7022    13.9160, 13.9161    14.6675, 14.6674    13.9492, 13.9487
   ``cpu_s``               403, 348            413, 349            428, 387            417, 398
   ======================  ==================  ==================  ==================  ==================

   The moves are those of a sampler whose deck changed company, at most 8.3 uV. The CPU
   figures carry the machine's load as well, because the ring runs for the duty, whose code
   did not change, also took 16 to 36% less in the second run of each pair. The paired deck
   runs above are the better measure of the cut, about a tenth of the sampler evaluations.

Offset bench cuts that do not pay
   Both previous states of a case already run as two instances of the same deck. One
   transient for both could share only the operating point, about 5% of a deck's time, and
   its second evaluation would start from the state that the first decision left rather
   than from the decided operating point that every case starts from.

   The trim search visited exactly five codes a sampler, each from both states, in five
   rounds of 128 evaluations at tt, and every recount found its two codes among them. The
   search simulates nothing twice.

   The clock duty cannot come from a cheaper run. In the tt run on 04d5156 the band search
   ran band 3 at codes 0, 512 and 1023, and then at code 205, which it found and whose duty
   the bench prints (61.996%). The three sweep runs gave 62.84%, 60.90% and 59.43%, so
   neither a sweep run nor a line between two of them (62.07% at code 205) gives the same
   figure.

Lanes' settled run and phase probe
   The lanes are unchanged. The settled run can serve as the phase probe only when the
   second training keeps every code, because the ring's start phase follows the solver's
   path to the operating point (20 ps between Sparse and KLU, 30 to 45 ps for ``rshunt``
   moved by 0.1%, see above), so the probe must be the main run's own deck. A settled run
   at the second training's codes would need the scale before it runs. A shorter settled
   run would read its window earlier on the settling profile at ss given above, where the
   period still runs tens of ppm long, and the drift that the lane bounds at 200 ppm was
   already -112.5 ppm at ss with doubled wires. The preset now takes the settled period
   times the ratio of the two runs' early fits, so the probe's own fit no longer sets the
   period, and a shorter probe is the one cut left there.

   The tt lane of ``signoff sim signoff/gayle.toml lane --corner tt`` on commit 7d0e7fb,
   whose lane is that of 04d5156 (schematic, on the loaded machine), took 1043 CPU s, of
   which 157 s for the settled run, 85 s for the probe and 561 s for the main run, with no
   error. We read its runs again with the probe cut at 2.5 ns and both early fits taken over
   1.25 to 2.5 ns. The preset's ``ck0`` edge near 9 ns moved 0.04 ps later (9123.886 against
   9123.849 ps), while the main run's own edge there fell at 9123.615 ps, because the loop
   moves the fine code. That cut saves a sixth of the probe, about 14 CPU s of this lane, and
   a probe of 2 ns leaves only four ``ck0`` edges in its fit. We kept the 3 ns probe,
   because ss, where the ring settles most, was not run.

Slow sampler tests
   ``test_higher_code_raises_the_threshold`` searched the thresholds at codes 16 and 20 to
   0.5 mV in eight decks, to show that four codes raise the threshold by more than 5 mV. It
   now takes four decisions in two decks: code 16 has flipped at 5 mV and code 20 not yet at
   10 mV, and both flip inside 50 mV. ``test_decision_delay_is_plausible`` narrows the
   sampling instant to 2.5 ps rather than 0.5 ps, one deck fewer, against its bound of 0
   to 60 ps. Run one after the other with ``python3 -m pytest tests/test_sampler_char.py``
   on the loaded machine, the two took 33.5 and 12.1 s before and 2.1 and 7.2 s after.
   The ring's ``test_frequency_follows_code_and_band`` is now the longest of the tests of
   the offset bench, lanes and ring (26.6 s), and its band 7 run needs its 3 ns to leave
   five edges in the settled window.

Shared characterisation and one Verilator build
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone run on 549a4eb the lanes, ``lane20``, the ``model`` bench and the
``reach`` bench each characterised the same blocks at their corner: the chain at every
code, its noise, the limiter, the samplers, the aperture and the ring table, 170 to 190
CPU s a bench, and every bench that trains built the same Verilator model (21 to 34 s,
eighteen builds a CI). Now every ngspice step of ``slice_char.characterise`` goes through
``characterise/store.py``. Its key is a digest of the step, its arguments without run
folders, the corner header and the cell netlist without comments, and every file under
``ip/``, ``channel/``, ``characterise/`` and ``model/``. The first bench to reach a step
runs it under a file lock in ``build/characterisation`` and the others wait and read its
result, so benches at one corner still run side by side and each keeps its own run folder.
A patched copy of a cell, as in a fault run, has another digest and runs its own steps.
``tb/sim.py`` does the same for the Verilator build, keyed by the RTL, the testbench's top,
the build options and the tool versions. The tests keep a store of their own for every
run and every test, so stubbed steps never meet real ones.

On one machine, ``signoff sim signoff/gayle.toml model --corner tt`` followed by the
``reach`` bench at tt on commit 3b10cd7 gave the model bench's figures of the clean-clone
run digit for digit, and the ``reach`` bench then spent 0 s on the limiter and the noise,
0.2 s on its Verilator build against 27 s, and 99 CPU s in all against 197 in the
clean-clone run. The logic bench that followed read the same build (0.2 s) and passed its
cases. The ``reach`` bench's samplers are measured at the common mode of the 18 dB pick,
not the 14 dB one, so it still runs its own sampler steps.

Third CTLE stage
----------------

The long-reach mode puts a third CTLE behind the second one. It is the same ``ctle`` cell
instantiated with ``stage=3``, and it reaches the samplers through ``gain_select``, which
replaces the first gain stage. ``gain_select`` is ``gain_stage`` with a second AC-coupled
input pair on the same loads, one pair fed by the second CTLE and one by the third. The
512-fin tail feeds the two pairs' common sources through two 256-fin LVT steering devices
gated by ``reach`` and its inverse, so the unused pair carries no current. The steering
devices carry only common-mode current, and no switch stands in the signal path. Both pairs
keep ``gain_stage``'s 224 fins and 20 ohm of degeneration, so either mode sees the same
gain, and each pair carries the whole tail when it is selected.

The slice has five new pins after ``ctle0``:

==================  ====================================================================
Pin                 Function
==================  ====================================================================
``reach``           high selects the third CTLE (long-reach mode)
``tcode3..tcode0``  the third CTLE's code, where a low bit switches a degeneration branch in
==================  ====================================================================

The logic walks one boost code from 0 to 31 over both modes, so the boost must rise with
the code across the step from 15 to 16:

==========  ===========  ======================  ========================
Boost code  ``reach``    ``ctle3..ctle0``        ``tcode3..tcode0``
==========  ===========  ======================  ========================
0 to 15     low          the boost code          0
16 to 31    high         15                      the boost code less 16
==========  ===========  ======================  ========================

``characterise/chain_char.py`` takes the boost code wherever it took the CTLE code, and
codes 0 to 15 mean exactly what they meant before. ``chain_char.boost_figures`` gives the AC
response at the sampler inputs, the integrated ``.noise``, the noise referred to the pads
through the gain at 8 GHz, and the operating point at one boost code, for a bench that
walks the long-reach codes. A code outside 0 to 31 raises an error.

Stage numbers the cell does not know
   The cell used to pick each value with ``stage==1 ? a : b``, so ``stage=3`` would have
   built the second CTLE without a word. Each value now has its own ``.param`` line per
   stage (``runit_1``, ``runit_2``, ``runit_3`` and so on), and the value the cell uses is
   multiplied by ``stage_check = 1/(stage==1 || stage==2 || stage==3)``. ngspice evaluates
   1/0 in a ``.param`` as infinity and says nothing, so the check has to act through the
   elements. With ``stage=4`` the first load's value is infinite, and ngspice stops with
   ``unknown parameter (inf)`` and exit code 1, which ``characterise/spice.py`` raises on.
   ``tests/test_ctle_stage.py`` runs stages 4, 0 and 2.5 and expects that error, and checks
   that stage 3 peaks at least 3 dB more than stage 2 at code 15.

Sizing the third stage
   The three-pole fits of the 28 dB channel do not fix a third pole, so the zero was swept
   on the model's 28 dB margins at every corner (``python3 -m characterise.sizing`` on
   commit ba16751, model on schematic blocks, whose figures match those of the same run on
   commits 9f5069c and 06534d8). The sizing report gives the whole sweep, the
   noise budget, the referred noise at every long-reach code and the comparison of four and
   five stages. The third CTLE keeps the second one's 400 ohm load and 120-fin pair, since
   both drive an AC-coupled pair, and its bank has no bridge capacitor. Its unit resistance
   of 3.2 kohm gives a degeneration range that covers the best codes of every corner.

   We swept the zero from 0.35 to 3 GHz. The margins fall as the zero rises above 0.7 GHz
   at every corner, which suggests that the long board's slowly rising loss sets the
   remaining ISI rather than a third pole. A zero at 0.5 GHz meets
   both 28 dB margins at tt and ss, which no other zero does, and is the one in the cell.
   At 0.35 GHz the best codes at tt and ss sit at code 16 and the timing margin at ss is
   negative. The figures below are at each corner's best long-reach code at 0.5 GHz.

   ======================================  ==========  ==========  ==========
   28 dB channel, zero at 0.5 GHz          tt          ss          ff
   ======================================  ==========  ==========  ==========
   Best boost code                         18          16          28
   Linear eye (mV)                         280.7       198.4       261.7
   Vertical margin (mV)                    27.6        16.3        -19.2
   Timing margin (UI)                      0.052       0.024       -0.100
   Noise referred to the pads (uV)         1031        1044        1128
   Four-stage chain at code 15, margin     -25.3       -1.2        -116.5
   ======================================  ==========  ==========  ==========

   The timing margin is taken with the lock at the eye's centre and the dither at its
   0.04 UIpp target, because the sweep trains no loop, so it is an upper bound on what
   the ``reach`` bench will print for the same eye.

28 dB margin missed at ff
   At ff the best code at every zero swept leaves a negative vertical margin (-13.6 mV at
   0.35 GHz and -19.2 mV at 0.5 GHz) and no width at threshold. The eye opens to 262 mV, but
   the noise referred to the pads is 1.10 to 1.22 mV at the long-reach codes, so the
   threshold is 281 mV. The four-stage chain at code 15 already carries 1.25 mV there, and
   the first CTLE's split tails and degeneration set it. The third stage lowers the
   referred noise, because it raises the gain at 8 GHz faster than the noise at the
   samplers, but not to the 1.05 mV that its eye could afford. Lowering the first CTLE's
   noise at its high codes is the fix, and the 28 dB margins at ff must be taken again
   once that lands. The 1 mV budget is also missed at every long-reach code at ss and ff
   and at codes 16 to 24 at tt (sizing report).

Switched, not always in the path
   With the third stage always in the path at its code 0, the 14 dB codes gain 0.2 to
   2.1 dB and some boost. Their linear margins in the model grow with that gain, which the
   clipping gain stages take back in the lane. The best 14 dB code by vertical margin is
   code 0 at tt, ss and ff with five stages, against tt and ss with four, so the extra
   boost pushes the 14 dB channel further toward the bottom of the range. The margins
   alone do not rule five stages out. We switch the third stage in because five stages
   would change every 14 dB code's response, on which the signed-off rows, the logic
   bench's stated pulses and the model's picks rest, and the 28 dB figures are the same
   either way.

What the 14 dB mode gives up
   The third CTLE stays biased in both modes, so the second CTLE sees the same load in
   both. Against the chain before this change at code 15 (no third CTLE, ``gain_stage``
   first, the same run), the chain and its bias draw 0.61, 0.50 and 0.76 mA more at tt,
   ss and ff, and the gain at 8 GHz is 0.53, 0.67 and 0.42 dB lower, from the idle pair's
   capacitance on the first gain stage's loads. At tt the added current is 0.43 mW, which
   adds about 0.027 pJ/bit to the lane's 0.40 pJ/bit. These are expectations for the
   lanes, which were not run here:

   * The lane's energy rises by about 0.03 pJ/bit at every corner, and its eye height
     should move by well under the 0.5 dB of gain, because the gain stages clip.
   * The 14 dB pulses change a little, so the model's pick and the adapted code can move
     by one code at a corner.
   * The offset bench's chain now holds the third CTLE and the selector ahead of the last
     gain stage, so every draw from there on changes. Only the last pair's offset reaches
     the samplers, so the residual and the chain sigma should stay within their spread,
     but their figures will move.
   * The decks that build the chain by hand (``benches/peaking.sp``, ``cal_leak.sp``,
     ``return_loss.sp`` and ``cal_prbs.py``) still build the four-stage chain with
     ``gain_stage`` and no third CTLE. With the selector and the third CTLE at ``reach``
     low, the peaking at code 15 should fall by about the 8 GHz gain above (15.08 dB at ss
     in the sizing run against 15.58 dB for the chain before). The return loss and the calibration leak
     sit ahead of the CTLEs and should not move.

   The sizing run took 1412 and 1452 CPU s of user time at three corners (on 06534d8 and
   9f5069c), measured beside other work on the shared machine, so it is no budget.
