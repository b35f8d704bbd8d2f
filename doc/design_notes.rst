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
   from drain-voltage mismatch. The bench current now runs through 1 kohm straight into the
   4-fin ``ibase`` diode, which carries exactly 20 uA.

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
