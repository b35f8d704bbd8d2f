Slice logic and registers
=========================

The slice logic (``rtl/gayle_logic.sv``) trains the slice after reset and then keeps the
ring locked to the data. It runs on ``clk500``, the ring divided by eight, so every time
below is given at 500 MHz and scales with the ring during the band search. Only the
deserializer and the frequency counter's front run on ``clk2g``, and the watchdog runs on
the 125 MHz ``ref_clk``. A register port on ``clk500`` sets the boost code that adaptation
starts from (or holds, in manual mode), the loop gains and the mode, and reads back the codes
and the status. Besides the 4-bit ``ctle`` code the logic drives ``reach``, which switches
the slice's third CTLE stage in for long boards, and that stage's own code ``tcode[3:0]``.

Training
--------

Training starts when ``rst`` is released or when CONTROL.restart is written. Each step has
its own time-out, and a step that fails stops training in state 7 with a failure code that
stays until reset or a restart. The states run in the order 0 to 4, 8, 5 and 6. State 8 was
added after the others, so they keep their numbers.

=====  ========================  ========================================================  ========  =========
State  Step                      Method                                                    Time      Time-out
=====  ========================  ========================================================  ========  =========
0      settle                    ``cal`` high and the CTLE code applied, fixed wait,       1.0 us    2 us
                                 then the first valid word
1      offset trim               the rest of the 600-cycle wait, then all eight samplers   1.2 us    4 us
                                 at once, 5-step search and two recounts, 64 words a
                                 count
2      band search               bands 0 to 7 at coarse 512 and fine 16, 2 us count each   16.9 us   28 us
3      frequency acquisition     search of the coarse code with 2 us counts, then one      27.3 us   32 us
                                 8 us count applied as a correction
4      phase lock, acquisition   bang-bang loop on the coarse code until its integrator    0.5 us    16 us
                                 stays within one coarse LSB for 256 words                 or more   (4 and 5)
8      CTLE adaptation           tracking gear on, the boost code walked one step at a     1.0 us    18 us
                                 time from the CTLE register's code (see below), skipped   to
                                 in manual mode                                            17.0 us
5      phase lock, tracking      bang-bang loop on the fine code, 1024 consecutive         2.0 us
                                 error-free PRBS7 words                                    or more
6      ready                     tracking goes on
7      failed                    codes hold, see ``fail_code``
=====  ========================  ========================================================  ========  =========

The times of states 0 to 3 are set by their counts, so with about 3 us of phase lock on
clean data training reaches ready near 49 us after reset, plus the walk. The time-outs add
up to 100 us, so even a failure is flagged within the 100 us of the training limit, except
in long reach (see below). Phase lock's time-out runs through states 4 and 5 and stops while
the walk runs.

The CTLE register's codes are applied to ``ctle``, ``reach`` and ``tcode`` on entering
settle, and a write during settle is applied at once. Each change of the code sends a step
through the gain stages' couplings (500 fF into 200 kohm, 132 ns at ss, two in cascade), and
raising ``cal`` sends another. The first trim count therefore waits until ``cal`` has been
high and the code unchanged for 600 ``clk500`` cycles. That is 1.2 us at 4 GHz and still
826 ns at the fastest ring that training can reach (1376 ps a cycle), against the six time
constants (800 ns) that the step needs to die out. Writing the register after ready raises
``cal``, applies the code, repeats the trim after the same wait and then phase lock from
state 4, starting from the band and coarse code already found (about 5 us in all), and then
a new walk from the written code. A write made after settle, during the walk too, is taken
up the same way once ready is reached.

CTLE adaptation
~~~~~~~~~~~~~~~

Once phase lock has moved to the tracking gear, ``ctle_adapt`` walks the boost code from the
code in the CTLE register, with the phase loop still tracking. It uses the edge samples that
the phase detector already has. Each transition between data bits d[n-1] and d[n] whose
earlier bit d[n-2] is known votes. Its edge sample is late when it still equals d[n-1], and
the vote is +1 when the transition is late after a run (d[n-2] = d[n-1]) or early after an
isolated bit, and -1 otherwise. That is the same as +1 when the edge sample equals d[n-2].
A positive sum means under-equalisation, so the code goes up.

Each step waits 256 cycles for the phase loop to settle on the new group delay, then sums
the votes of 256 words, about 4100 transitions of PRBS7. The sum then decides:

===============================================  ============================================
Sum at code c                                    Action
===============================================  ============================================
within +-192 (the dead band)                     the walk ends at c
above +192                                       c + 1, or a rail at 15 (31 in long reach)
below -192                                       c - 1, or a rail at 0
beyond the dead band against the last step       the walk ends at whichever of c and the code
                                                 before gave the smaller sum, going back to
                                                 it with one more settling wait if needed
===============================================  ============================================

A settling wait and a count take 516 cycles, 1.03 us at the locked 500 MHz, so the longest
walk, sixteen counts and a step back, takes about 8520 cycles (17.0 us), and the 18 us
time-out (9000 cycles) fails only a walk that has stopped. It fails with 8'h70 in state 8.
A walk that ends at a rail sets ADAPT.rail and goes on to state 5, because a channel may
need less or more equalisation than the CTLE has and still be error-free there. ADAPT and
VOTES read the code, the rail flag, the number of steps and the last count's sum.

The boost code is one scale over both CTLE paths. Codes 0 to 15 are the CTLE codes with the
third stage out, and codes 16 to 31 switch the third stage in behind the CTLE at code 15, so
the boost rises at every step:

==========  ==========  =========  ============
Boost code  ``ctle``    ``reach``  ``tcode``
==========  ==========  =========  ============
0 to 15     boost code  0          0
16 to 31    15          1          boost - 16
==========  ==========  =========  ============

CTLE.long_reach lets the walk go above 15. It resets to 0, so after power-up the walk covers
0 to 15 as it always did and rails at 15 on a channel that needs more. With it set the top
rail is 31, and the walk's time-out is 35 us (17500 cycles), because 32 counts and a step
back take 16770 cycles (33.5 us). The longest walk adds those 33.5 us to the 49 us before
the walk and the 2 us of the PRBS check, inside the 100 us training limit, but the
time-outs then add up to 117 us, so a failure in long reach can be flagged up to 17 us later
than that limit. ADAPT.steps stops at 31, which only a walk from 0 to 31 and back by one
would pass.

The walk starts from 16 + CTLE.tcode when both CTLE.reach and CTLE.long_reach are set, and
from the CTLE code otherwise, and the trim runs at that code. A write once ready starts a
new walk from its code as before. The long-reach bit is taken up with the code, so a write
during a walk changes neither that walk's range nor its time-out.

The walk does not raise ``cal`` and does not retrim. The gain stages are AC coupled, so the
samplers' offset does not follow the CTLE code once the couplings have settled. The step that
a code change sends through the couplings moves rising and falling transitions in opposite
directions, and PRBS7 has as many of each after runs and after isolated bits, so it cancels
in the sum, and it has fallen to 2% by the end of the settling wait anyway.

With CTLE.manual set, state 4 goes straight to state 5 and the written ``ctle``, ``reach``
and ``tcode`` hold exactly as written, whatever CTLE.long_reach says. Hold mode freezes the
walk with the rest of the sequencer.

Offset trim
~~~~~~~~~~~

Each sampler's ones are counted in its own bit positions of the word (data sampler ``i``
in ``data_word`` bits ``i``, ``i+4`` ... ``i+28``, edge sampler ``i`` likewise in the edge
word), 512 samples in 64 words. A count above 256 keeps the trial bit, because a higher
code raises the threshold. After the five steps the final code and its upper neighbour are
recounted, and the one nearer to 256 is kept. The trim of sampler ``i`` fails with
8'h10 + ``i`` (the lowest failing sampler is named) when both recounts lie outside 205 to
307 on the same side of 256. A kept code of 31 or 0 fails only when its own count still
asks for a code beyond it, that is above 307 at code 31 or below 205 at code 0, so an
offset that a rail code nulls is trimmed and the whole range stays usable.

Frequency acquisition
~~~~~~~~~~~~~~~~~~~~~

The frequency counter counts ``clk2g`` over 256 ``ref_clk`` cycles (target 4096, 244 ppm
a count) or 1024 cycles (target 16384, 61 ppm a count). The band search keeps the band
whose count is nearest 4096 and fails with 8'h20 when that count is more than 246 away
(6%). Its count at coarse 512 decides the first bit of the coarse search, so the search
takes nine more short counts. The long count's error is then turned into whole coarse LSBs
with the ``coarse_lsb_ppm`` field of GAINS and applied. Acquisition fails with 8'h30 when
the searched or corrected code is 0 or 1023 or when the correction exceeds 6 LSB.

Loop filter
~~~~~~~~~~~

The phase detector sums 32 Alexander votes a word. The acquisition gear steps the coarse
code by 3 LSB (about 550 ppm) with the vote's sign and integrates the votes on the coarse
code. At the gear change the coarse code is set to its integrator rounded, and the tracking
gear then steps the fine code by one unit (about 100 ppm) and integrates on the fine code.
Both integrators carry a 12-bit fraction, which a first-order sigma-delta turns into a carry
on the code.

The tracking gear keeps the fine integrator near its middle, so the loop follows the ring
as it drifts with temperature and supply, by about 1000 ppm a degree. When the integrator's
whole part reaches 24, the coarse code goes up by one and the fine integrator and code down
by two units at the same ``clk500`` edge, because one coarse LSB is about two fine units
(190 against 98 ppm). At 8 or below the coarse code goes down and the fine code up. Carries
are at least 32 cycles apart. The frequency step that a carry leaves is the coarse step's
error against two fine units, which the loop absorbs like any other drift. With the coarse
code at 0 or 1023 no carry is made, and STATUS bit 2 is set until reset or a restart,
because the ring has drifted past what the coarse code can follow. Carries run in the
adaptation, tracking and ready states, and not in hold mode.

The vote sum is not registered. Each filter has the next code ready for a late, an early
and an empty vote, and the word's vote picks one at the ``clk500`` edge after the word
register, so the proportional step reaches the code one cycle after the word. The
integrator takes the vote a cycle later, because the vote tree and the integrator's add in
series would not fit in one cycle at the fastest ring. Counted from a decision's arrival on
the demux's output (``dout`` and ``eout``), the code moves on the third ``clk500`` edge for
the first 8-bit group of a word and on the second for the last, because the first group
waits in the deserializer for the rest of its word. The logic bench measures the worst of
these as ``latency_cycles``. The fine code is thermometer decoded onto ``fine[30:0]`` (unit
``u`` on when the code is above ``u``) without a further register.

Watchdog
~~~~~~~~

A heartbeat from ``clk500`` is watched in the ``ref_clk`` domain. When it has not changed
for 16 ``ref_clk`` cycles (128 ns), the outputs are forced to band 3, coarse 512 and fine 16,
``state`` to 7, ``fail_code`` to 8'h50 and ``failed`` high, with no ``clk500`` edge needed.
The trip clears on reset or on a restart.

Failure codes
-------------

==============  ============================================================
Code            Cause
==============  ============================================================
8'h00           none
8'h10 + i       trim of sampler ``i`` (0 to 3 data, 4 to 7 edge) failed,
                its offset beyond the trim's range
8'h20           band search found no band within 6%, or timed out
8'h30           frequency acquisition railed, needed more than 6 LSB of
                correction, or timed out
8'h40           phase lock timed out
8'h50           watchdog, ``clk500`` stopped
8'h60           settle or trim timed out
8'h70           CTLE adaptation timed out
==============  ============================================================

Modes
-----

====  ==========  ==============================================================
Mode  Name        Behaviour
====  ==========  ==============================================================
0     mission     training and tracking, ERRORS holds
1     PRBS-check  as mission, and the PRBS7 checker's errors add into ERRORS
2     hold        the loop filters, the codes and the sequencer with its
                  time-outs are frozen
3     (reserved)  as mission
====  ==========  ==============================================================

The checker predicts each bit from the bits six and seven places before it
(x^7 + x^6 + 1), so it locks to any PRBS7 phase. A word of all zeros or all ones adds one
error, because a dead input would predict itself without error.

Registers
---------

Registers are 16 bits wide on ``clk500``. ``reg_rdata`` is a combinational read of
``reg_addr``, writes take effect on the next ``clk500`` edge, and unlisted addresses read
zero.

=======  ========  ======  =========  ======================================================
Address  Name      Access  Reset      Fields
=======  ========  ======  =========  ======================================================
0x00     CONTROL   RW      0x0000     [1:0] mode, [4] restart (write 1, reads 0)
0x01     STATUS    RO      0x0000     [0] ready, [1] failed, [2] track_limit, the fine
                                      integrator asked for a coarse code past 0 or
                                      1023, [7:4] state, [15:8] fail_code
0x02     CTLE      RW      0x0008     [3:0] CTLE code, applied at once in settle, else
                                      at a retrim once ready, where adaptation starts,
                                      [4] manual, the codes hold and are not adapted,
                                      [5] reach, third stage in, [9:6] tcode, third
                                      stage's code, [10] long_reach, the walk may go
                                      above boost code 15
0x03     BAND      RO      0x0003     [2:0] ring band
0x04     COARSE    RO      0x0200     [9:0] coarse DAC code
0x05     FINE      RO      0x0010     [4:0] fine DAC code
0x06+i   TRIMi     RO      0x0010     [4:0] trim of sampler ``i``, i = 0 to 7
0x0E     ERRORS    RO/W    0x0000     [15:0] PRBS7 errors, saturating; any write clears
0x0F     GAINS     RW      0x94BE     [9:0] coarse LSB in ppm (190), [12:10] acquisition
                                      integral shift less 4 (5, so 2^-9), [15:13] tracking
                                      integral shift less 4 (4, so 2^-8)
0x10     LOCK      RO      0x0000     [13:0] last frequency count less its target, signed
                                      and saturating, [14] that count was a long one,
                                      [15] tracking gear
0x11     ADAPT     RO      0x0008     [3:0] CTLE code on ``ctle``, [4] the last walk ended at
                                      a rail, [5] the last walk has finished, [10:6] code
                                      steps of the last walk, the step back included, up
                                      to 31, [11] ``reach``, [15:12] ``tcode``
0x12     VOTES     RO      0x0000     [15:0] vote sum of the last walk's last count, signed
=======  ========  ======  =========  ======================================================

BAND, COARSE, FINE, STATUS and LOCK show the values on the slice outputs, so they show the
watchdog's forced codes once it has tripped. An integral shift of ``s`` adds the vote sum
times 2^-s of a code LSB to the integrator each word. In GAINS the coarse LSB should be set
from the ring's characterisation, because it scales the final correction of the coarse
code.
