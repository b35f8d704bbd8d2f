Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were
given only the requirements and the plan. Each finding below is a failing case they worked
through by hand or in quick stand-in simulations, and the fix that went into the plan. The
last column names the test or run of this project that covers the finding. Where that run
is not built yet, the column says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The 64-bit preamble gives the loop too few updates, so the lane rests on its ring phase
       preset, and a preset without the delay from ring node to sampler decision (0.5 to
       0.8 UI at ss) samples near the crossings.
     - serious
     - The lane measures the decision delay of the sampler on its own corner and adds it to
       the preset. The preset error is budgeted at 0.1 UI.
     - ``lane`` prints ``sampling_phase_error_first_ui`` and ``sampling_phase_error_last_ui``:
       -0.024 and 0.001 UI at tt, -0.006 and -0.045 UI at ss, -0.034 and -0.047 UI at ss
       with doubled wire loads, -0.009 and -0.015 UI at ff (whole signoff run).
   * - DR2
     - A transmitter that starts on a data level charges the coupling capacitors at the
       operating point, and the decaying offset caused errors in a linear model.
     - serious
     - The transmitter rests at zero differential through the operating point and its first
       nanosecond, and the coupling time constant is 100 ns (500 fF into 200 kohm).
     - ``lane`` prints ``input_mean_first_mv`` and ``input_mean_second_mv`` at the CTLE input,
       and ``input_offset_first_mv`` and ``input_offset_second_mv``, the midpoint of the one
       and zero levels at the sampler input, which the pattern's balance does not move:
       2.6 and -0.7 mV at tt, 4.8 and -1.6 mV at ss (whole signoff run).
   * - DR3
     - A calibration short behind the coupling capacitors leaks most of the pad signal into
       the samplers during trim.
     - serious
     - Series transmission gates open between the coupling capacitors and the CTLE gates in
       calibration, and the gates are tied to ``vcm_in``. The leak must be 1% or less at
       8 GHz.
     - ``benches/cal_leak.sp`` prints ``cal_leak_pct`` (3e-4 % at ss), run at tt, ss and ff
       by ``tests/test_review_decks.py``. The kit's cards give an open switch almost no
       drain-source capacitance, so the hold switches are sized for 0.65% at ss with an
       assumed 0.5 fF across each series switch. ``make cal-prbs`` trims one mismatch draw
       (seed ash) with quiet pads and with PRBS7 from the bench transmitter on the pads: the
       codes differ by at most 1 at tt and ff and not at all at ss (single runs outside CI,
       the trim of commit f29cee2).
   * - DR4
     - A ring fed only by the DAC stops at code 0 and has a coarse LSB, and the logic clocked
       by it then cannot flag the failure.
     - serious
     - A base current from ``bias`` plus a DAC adding 0 to 15%. The DAC resets to mid scale.
       A watchdog in the reference domain flags a stopped clock.
     - ``benches/ring_tuning.sp`` (``make review``) prints the frequency at bands 0 and 7 and
       codes 0, 512 and 1023: 4.89 to 5.66 GHz in band 0 and 3.19 to 3.68 GHz in band 7 at
       ss, 4.86 to 5.90 and 3.67 to 4.45 GHz at ff, from the DAC before its split. The
       logic bench's ``ring_stop`` case stops the clocks after ready and gets failure code
       8'h50 with band 3, coarse 512 and fine 16 forced.
   * - DR5
     - Counting clk500 quantises the frequency search too coarsely, and the tracking gear is
       entered too far off frequency.
     - serious
     - Count clk2g, apply the final count as a correction, and enter the tracking gear only
       once the integrator has settled. Bands are 6% apart with a DAC window of 9% or more.
     - The ``model`` bench prints the frequency error and the codes at the entry of each
       gear for the worst of its 16 starts at every corner
       (``acquisition_entry_freq_error_ppm``, ``tracking_entry_freq_error_ppm``,
       ``ready_entry_freq_error_ppm``).
   * - DR6
     - A binary trim search always finishes, so a sampler beyond the trim range reports
       ready.
     - serious
     - Recount at the final code and its neighbour, and flag codes 0 and 31.
     - The logic bench puts +110, -110, +150 and -150 mV on ``td1`` and on ``te2``, and every
       case ends in 8'h11 or 8'h16 at 2.1 us, within the 10 us asked.
   * - DR7
     - A sign-only search leaves up to one LSB, not half.
     - serious
     - Budget one LSB plus DNL, aim at a 5 mV LSB that tracks gm, and a range of 75 mV or
       more.
     - The ``offset`` bench prints ``lsb_mv``, ``max_step_mv``, ``range_mv`` and
       ``residual_mv`` at every corner and with doubled wire loads. In the whole signoff run
       on commit 4869813 the steered NMOS trim has a mean step of 5.02 to 5.26 mV, a largest
       step of 5.72 to 5.99 mV and a range of 76.5 mV or more at tt, ss and ff, but the
       residual is 15.1 to 21.8 mV, because the carries of one-fin units leave gaps under
       mismatch. Three attempts are in the design notes, and the row is listed.
   * - DR8
     - The least-energy chain had no offset constraint, so the chain's offset was too large
       to trim on some chips.
     - serious
     - The chain's offset is a sizing constraint, and each CTLE zero sits on its own channel
       pole so both keep DC degeneration.
     - ``doc/sizing_report.rst`` lists each stage's offset share. The ``offset`` bench
       prints ``chain_sigma_mv`` over 32 chain draws with every chain device drawn: 8.32,
       7.07 and 8.98 mV at tt, ss and ff (whole signoff run, ff with doubled wire loads).
   * - DR9
     - No single clock phase captures all four data decisions at both ss and ff.
     - serious
     - Retime each decision five phases later, merge onto ``ck4`` and ``ck0``, then split 1:2.
     - ``benches/demux_order.py`` (``make review``) at ss and ff checks the order of all 16
       bits: no error in 272 bits at either corner.
   * - DR10
     - The tracking loop's error under 0.2 UIpp at 20 MHz needs a wider eye at the 1e-12
       threshold than planned.
     - serious
     - Budget 0.45 UI at threshold and hold the loop latency to three cycles.
     - The logic bench forces words of late and early votes and prints ``latency_cycles``,
       the ``clk500`` edges from a word's first 8-bit group on the demux's output to the
       fine code that its votes move: 3 (``doc/registers.rst``). The ``model`` bench prints
       ``dither_uipp``, ``tracking_error_uipp`` under 0.2 UIpp at 20 MHz and
       ``eye_width_threshold_ui`` at every corner.
   * - DR11
     - The lane's trims came from a model without the lane's own sampler offsets.
     - minor
     - The lane measures each sampler's offset with ``cal`` high before training.
     - The sampler's threshold with ``cal`` high is measured at its corner at codes 15, 16
       and 17 and given to the slice model, and the lane's trims are those the sequencer
       found by training around that model. ``make cal-lane`` runs the front end and
       samplers of one mismatch draw (seed ash) with ``cal`` high at the codes the search
       found, with the chain's own noise injected at the first CTLE's inputs, and counts 512
       decisions a sampler. On the ladder trim the worst ones fraction lies 0.090, 0.150 and
       0.092 from 0.5 at tt, ss and ff against 0.1 (single runs on 66f8033, outside CI). At
       ss the chain's noise is lowest and two samplers end about half a step from their
       thresholds. Listed as ``dr11_ones_fraction``.
   * - DR12
     - clk500 lags clk2g by a divider delay, so the word framing in co-simulation differs
       from the routed netlist.
     - minor
     - A clk2g holding register loaded two cycles before clk500 rises.
     - ``tests/test_rtl.py`` gives identical words with clk500 lagging by 0, 30 and 60 ps in
       a d_cosim deck. The logic bench's ``clk500_lag_0_30_60ps`` case trains with each lag
       and compares every word with the bits sent, with no word different at the same
       two-word latency. ``flow/gayle_logic.sdc`` gives clk500 the divider's delay as source
       latency, 14 ps early and 30 ps late (``demux_order``'s divider deck at ff and ss).
   * - DR13
     - The NAND SR latch's threshold depends on the previous decision when driven at the
       output-side input.
     - serious
     - The StrongARM drives the NANDs' ground-side inputs.
     - The ``offset`` bench runs each trim search and measures each final threshold from
       a previous 0 and a previous 1, prints ``residual_prev0_mv`` and
       ``residual_prev1_mv``, and takes the worse as ``residual_mv``. In the whole signoff
       run on commit 4869813 the two differ by 0.1 to 0.6 mV at every corner.
   * - DR14
     - The ring's frequency moves with the time step, and the co-simulated integrator starts
       at its reset value.
     - serious
     - Characterise the ring with the lane's own step settings, and start the integrator at
       the trained code.
     - ``characterise/ring_char.py`` uses the lane's step settings, and the lane's co-simulated
       loop loads the trained fine code during reset. Covered by the lane's sampling phase error at the
       first and last compared bits (DR1's run).
   * - DR15
     - Mismatch in the ring's current devices breaks the phase spacing budget.
     - minor
     - Size the current devices and buffers for matching.
     - ``make ring-mismatch`` (8 seeds, ring and buffers drawn inside the whole slice) gives
       0.0212, 0.0191 and 0.0215 UI at tt, ss and ff on commit 4869813's circuits, within
       the 0.03 UI budget.
   * - DR16
     - Three thermometer bits do not keep the DAC monotonic under mismatch.
     - minor
     - More thermometer bits or a binary part sized for matching.
     - The DAC is now a held coarse code and a fine thermometer (DR26). ``make dac-mismatch``
       gives a worst fine DNL of -0.20, -0.17 and -0.22 LSB at tt, ss and ff (8 seeds).
   * - DR17
     - An eye that straddles the fold edge is truncated.
     - minor
     - Centre the fold on the pulse response's peak.
     - ``tests/test_eye.py`` checks an eye across the fold edge against the centred eye.
   * - DR18
     - A ring with weak keepers stays latched from its common-mode state, and chain pairs
       lose gain at 0.665 V above 5 uA per fin.
     - minor
     - Size the keepers for start-up, and run chain pairs at 5 uA per fin or less.
     - ``benches/ring_startup.sp`` at tt, ss and ff in ``tests/test_review_decks.py``
       (0.19, 0.23 and 0.17 ns to full swing with 32-fin keepers), and the sizing report's
       operating points. The gain-stage pairs now have 224 fins and run at 2.9, 2.4 and
       3.6 uA per fin at tt, ss and ff, and at 4.04 uA per fin or less in 64 mismatch draws
       at ff (scratch runs recorded in the design notes).

Second review
-------------

A second reading of the plan and the specification found five more cases. None was
simulated by that review. Each case that held for the plan is kept here with the rule it
adds. Rules for parts that are not built yet bind those parts when they are built, and the
cases stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2.1
     - The peaking figure takes its reference at the lowest frequency of the AC sweep. The
       coupling capacitors put a high-pass corner near 1 MHz, so a reference taken there is
       tens of dB too low and any CTLE passes the peaking row.
     - serious
     - The reference gain is taken on the flat part of the response at 50 MHz, above the
       coupling corners and below the CTLE zeros, and is printed beside the peaking.
     - ``benches/peaking.sp`` prints ``gain_50mhz_db`` and ``peaking_db``.
   * - R2.2
     - A self-synchronising PRBS7 checker predicts a constant 0 without error, so a lane
       with no signal, whose samplers all read 0, can be declared locked and ready.
     - serious
     - The checker counts an all-zero word as an error, because PRBS7 never has more than
       six zeros in a row. The logic bench gets a no-signal case that must end in failure.
     - The logic bench's ``no_signal_parked_at_zero`` case parks the transmitter so that
       every decision is zero, and the logic fails with 8'h40 and never reports ready. The
       fault ``checker_passes_zeros`` takes the all-zero rule out of the checker, and the
       same case then reaches ready.
   * - R2.3
     - The trim recount at the final code and its neighbour has a sigma of 2.2% in the ones
       fraction at 512 samples, so a sampler whose residual is near zero can fail the
       crossing test (about 14% of trainings with eight samplers).
     - serious
     - Accept the trim when either recount lies within a noise band around one half (40% to
       60%), and fail only when both counts are clearly on the same side.
     - The logic bench's ``trim_recount_boundary`` case puts every sampler's offset on a
       trim code boundary with 1.5 mV of noise, and no trim was rejected over 16 seeds.
   * - R2.4
     - A CTLE code written after the trim changes the chain's DC gain and so its offset at
       the samplers, while status still shows ready.
     - serious
     - The CTLE code is loaded before the trim starts, and a write to it repeats the trim.
       The logic bench gets a case that writes a new code after ready.
     - The logic bench's ``ctle_write_after_ready`` case writes code 10 after ready, the
       trim repeats and ready returns after 3.7 us with every residual within 2.3 mV, where
       the old trims would have left 14.2 mV.
   * - R2.5
     - Training clocks the logic from the ring while it searches, so clk500 and clk2g can
       run faster than the flow's 500 MHz and 2 GHz during the band and DAC search.
     - serious
     - The flow constrains clk500 and clk2g to the highest frequency that the ring reaches
       over every band and DAC code used in training, at the matching corner.
     - ``flow/gayle_logic.sdc`` takes the top of every band and code (band 0, coarse 1023,
       fine 31), 5.807 GHz at ss and 5.647 GHz at ff from the ``ring_tuning`` deck, and
       times both library corners at the faster ss periods (clk2g 344 ps, clk500 1376 ps).
       The ``flow`` bench meets setup and hold at both libraries with a 5% derate (``make
       flow`` on 2f87b0b, slow setup slack 1.3 ps).

Review of the first transistor lane
-----------------------------------

The first lane was reviewed with its netlists, benches, waveforms, plots, design notes and
pending list in hand, and with the figures of a whole CI run. One more review worked cases
against the revised plan by hand, in Python and in short ngspice runs of its own. The
findings changed the plan and are kept here with the run that covers each. Runs named
"whole signoff run" are those of ``signoff run signoff/gayle.toml`` on this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR19
     - The StrongARM's trim does not track the pair's bias, and at ss the sampler does not
       resolve at a 0.40 V input common mode or at trim code 0, so a trim search can store a
       code at which the sampler cannot decide.
     - serious
     - Hold the trim to outcomes: a step of 6 mV or less, a range of 75 mV or more, and a
       decision at every code over the chain's output common mode ±50 mV.
     - The trim is now steered NMOS units that only discharge the integrating nodes. The
       ``offset`` bench prints ``undecided_codes`` over every code at the chain's common mode
       ±50 mV and 0.40 V: none of 256 at tt, ss and ff with normal and doubled wire loads in
       the whole signoff run on commit 4869813, with the steps and range of DR7's run. At the
       crossed corners the range falls to 73.5 mV at ss and 0 C and the largest step reaches
       6.38 mV at ff, 100 C and 0.665 V, which is listed.
   * - DR20
     - The binary DAC gave -110 LSB of DNL at a major carry in one mismatch draw.
     - serious
     - Superseded by DR26.
     - DR26's run.
   * - DR21
     - ``ck0`` carries the divider's input inverter and the other phases carry no dummy.
     - minor
     - A matching dummy on each other phase.
     - ``ip/gayle_slice.sp`` puts a copy of the divider's input stage on ``ck1`` to ``ck7``.
       ``make ring-mismatch`` prints the spacing error with the dummies in place (DR15's
       run).
   * - DR22
     - The gain stages clip, so the clipped eye cannot show whether the chain's noise
       matters.
     - serious
     - Keep the vertical budget on the model's linear eye, with offset, resolution and
       ``.noise`` in the same domain, and hold the noise referred to the pads at 1 mV rms or
       less.
     - The ``model`` bench prints ``linear_eye_height_mv``, ``noise_pad_uv`` and
       ``vertical_threshold_mv`` at every corner.
   * - DR23
     - The model's agreement with the lane rests on a limiter taken from the same
       transistors, so it barely tests the linear model.
     - serious
     - Compare the model's linear eye with the lane's eye at the second CTLE's output.
     - The ``lane`` prints ``linear_eye_height_model_error_pct`` at every corner, held to
       20% by the row ``model_linear_eye_agreement``.
   * - DR24
     - Zero errors in 127 bits with a clipped eye and a preset phase says nothing about how
       far the lane is from failing.
     - minor
     - A margin scan of the transistor lane over phase and swing beside the model's
       bathtub.
     - ``make margins`` on 8b878fb ran the tt lane at 0, ±0.2, ±0.3 and ±0.4 UI and at a
       half and a quarter of the transmitter's swing, and ``make margin-edges`` added
       ±0.45 UI. The lane had no error from -0.4 to +0.45 UI and at a quarter swing, and
       7 errors at -0.45 UI, plotted beside the model's bathtub in
       ``doc/plots/bathtub_tt.png`` and tabled in the datasheet.
   * - DR25
     - The first CI took 23.5 minutes before the model, offset, logic and flow benches were
       added.
     - serious
     - A CPU budget for every bench, measured and recorded, and pytest over the cores.
     - Each bench's CPU time and CI's wall time are recorded in ``doc/design_notes.rst``.
       pytest runs with pytest-xdist.
   * - DR26
     - A thermometer upper segment under the stated mismatch left a DNL of -13 to -45 LSB,
       and a lock code near a carry makes a large bang-bang step.
     - serious
     - A held coarse code and a fine thermometer segment of equal units, moved only by the
       tracking gear, whose range covers the largest coarse step plus 600 ppm.
     - ``ip/current_dac.sp`` and ``benches/ring_tuning.sp``. ``make dac-mismatch`` gives a
       largest coarse step of 566, 465 and 619 ppm and a narrowest fine range of 2851, 2513
       and 2923 ppm at tt, ss and ff, so the fine range covers the step plus 600 ppm with
       1447 ppm or more to spare.
   * - DR27
     - One coarse LSB held for a cycle moves the phase 0.0061 UI, which makes 0.07 UIpp of
       dither and 0.29 UIpp of tracking error.
     - serious
     - A tracking step near 100 ppm in the fine segment, and 0.50 UI at threshold.
     - The ``model`` bench prints ``dither_uipp``, ``tracking_error_uipp`` and
       ``eye_width_threshold_ui`` at every corner.
   * - DR28
     - Faults run after the main batch, and cocotb that wakes on every clock edge makes
       sixteen trainings cost minutes.
     - serious
     - Clocks generated in HDL and a slice model that acts once per word, and faults aimed
       at the shortest bench.
     - ``tb/gayle_tb.sv`` generates ``clk2g``, ``clk500`` and ``ref_clk``, and the model acts
       once per word. The ``model`` bench prints the CPU seconds of its trainings
       (``cpu_training_s``). The layout fault ``cell_on_neighbour`` damages a copy of the
       routed database (``needs``) and reruns only the flow bench's checks, which count its
       two placement violations.
   * - DR29
     - The model folds the sampler input as an instant sample, but the StrongARM integrates
       its input for tens of picoseconds, so timing figures are too kind.
     - serious
     - Measure the sampler's timing sensitivity at each corner and weight the input by it
       before every timing figure.
     - The ``model`` bench prints ``aperture_ui`` and applies the weights in its bathtub,
       eye width at threshold, jitter tolerance and 18 dB timing margin. Two lanes at tt with
       the phase preset moved by +0.3 and -0.3 UI (``benches/lane.py --phase-shift-ui``,
       outside CI) had no error in 127 bits each. The margin scan of DR24 on 8b878fb found the
       lane's early edge between -0.4 and -0.45 UI, while the model's noiseless eye, weighted
       by the aperture, closes at -0.456 UI, so the model overstates the early timing margin
       by at least 0.006 UI at tt.

Review of the trained slice
---------------------------

The trained slice was reviewed from its netlists, RTL, benches, notes and a whole CI run.
The findings below are each answered by a change and a run, or stand in
``signoff/pending`` where the run is not yet made.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR30
     - The offset bench leaves 15.1, 21.8 and 16.4 mV after trim at tt, ss and ff against
       8 mV. Binary weights made of transistors in moderate inversion carry a threshold
       mismatch at every carry near 1.8 steps, and no split of the same fins changes that.
     - serious
     - A trim whose weights come from the ideal passives, so that a transistor's mismatch
       can only scale the step or add a fixed offset.
     - The trim is now an auxiliary pair beside the input pair, driven by two R-2R ladders
       of ideal resistors from the trim bits (design notes, Trim from an auxiliary pair).
       The offset bench leaves 5.83, 6.00 and 5.78 mV at tt, ss and ff, and 5.10, 4.65 and
       5.33 mV with doubled wire loads (``signoff sim`` of ``offset`` on 58ee103). The fault
       ``trim_bit_swapped`` now exchanges two resistors of one ladder.
   * - DR31
     - The sampler's raw offset sigma is 22 to 26 mV, so the trim's range covers only 2.7 to
       3.2 sigma of sampler and chain.
     - serious
     - Enlarge the devices that a per-device sensitivity run shows to dominate, to 16 mV
       or less, and hold the range at 3.5 sigma or more.
     - A per-device run (``make sampler-sensitivity``) put 54% of the variance on the
       8-fin latch NMOS of the first ladder draft. With the latch NMOS at 32 fins the
       predicted raw sigma is 15.4 mV at tt, and the offset bench measures 15.3, 15.3 and
       15.9 mV at tt, ss and ff. The range above code 16 is 77.7 to 81.8 mV, 4.4 to 4.9
       sigma of sampler and chain (same runs as DR30).
   * - DR32
     - The CTLE code was written in the cycle that raised ``cal``, and the trim counted
       128 ns later, while the coupling of each gain stage takes 132 ns at ss.
     - serious
     - Apply the code on entering settle and wait 800 ns or more before the first count,
       also after a code written once ready.
     - The sequencer raises ``cal`` and applies the code on entering settle, and the first
       count waits 600 ``clk500`` cycles with the code unchanged (826 ns at the fastest
       ring). The logic bench measures 1066 ns from a write late in settle and 1198 ns from
       a write after ready to the first counted decision (``signoff sim`` of ``logic`` on
       978ed03). The offset bench still holds code 8 throughout. ``make code-change``
       changes the code from 8 to 0 in the offset bench's 40 chain draws with ``cal`` high,
       which leaves 0.148 mV rms and 0.336 mV at worst at the sampler inputs 800 ns later
       at ss, against 0.5 mV (design notes, Code change with cal high).
   * - DR33
     - A search that ended at code 0 or 31 failed even when its recount there was balanced,
       so an offset inside the printed range could fail training.
     - serious
     - Fail at a rail code only when its own recount asks for a code beyond it.
     - Logic bench cases at -73 and -78 mV and at +78 and +83 mV: the inside ones reach
       ready on codes 31 and 0, the outside ones fail with 0x12 and 0x15 from the trim
       state, naming the sampler (978ed03). The offset bench's search follows the same rule
       (``model/offset_trim.py``) and flags none of its 128 searches at tt (e6177fb).
   * - DR34
     - The lane's ring runs 1750 to 2280 ppm off the model's table at ss, so its sampling
       phase drifts by up to 0.2 UI over the compared bits.
     - serious
     - Characterise the ring with the slice's real phase loads, settled, and print the
       lane's own ring frequency against the table's.
     - The lane prints ``ring_frequency_model_error_ppm`` and the phase error at the first
       and last compared bits. A settled 6 ns run of the loaded slice at the trained codes
       scales the short-run table (+58, +1799, +2191 and -762 ppm at tt, ss, ss with doubled
       wires and ff) before the logic trains again, and the lane's ring then runs -31, -24,
       +4 and -32 ppm off the table, with the phase within 0.022 UI of the lock point at
       both bits (whole ``signoff run`` on 549a4eb).
   * - DR35
     - The model budgeted the residual offset as one trim step and held only the tracking
       error's peak-to-peak against the eye.
     - serious
     - Budget the specification's 8 mV as an assumption, and hold the tracking error's
       extremes against the eye's edges at threshold.
     - The ``model`` bench prints ``offset_residual_assumed_mv`` and ``trim_lsb_mv`` apart,
       and its jitter tolerance is 0.554, 0.525 and 0.437 UIpp at tt, ss and ff
       (``signoff sim`` on 8a18bb7). ``tests/test_jitter.py`` checks that with the codes
       held the measured tracking error equals the injected jitter, and that a lock offset
       lowers the tolerance by twice itself. The phase spacing stays a stated 0.06 UI,
       beside the 0.0215 UI that ``make ring-mismatch`` measured.
   * - DR36
     - Every training start placed 4 GHz at the middle coarse code of a band.
     - serious
     - Train also on the corner's own table, between two bands and near coarse codes 100
       and 920, each at +300 and -300 ppm.
     - The ``model`` bench trains 24 starts and prints the slowest: 50.09, 50.24 and
       49.89 us at tt, ss and ff, band 0 at its middle code in each (8a18bb7).
       ``doc/plots/training_tt.png`` shows the slowest start.
   * - DR37
     - The decision-to-DAC latency was counted from the word register, and from the
       decision it was 3 to 4 cycles.
     - serious
     - Shorten the path and measure it in the logic bench.
     - Each loop filter keeps its next code ready for a late, early or zero vote, and the
       word's vote picks one. The logic bench prints ``latency_cycles`` = 3, from a word's
       first 8-bit group on the demux's output to the fine code (978ed03).
   * - DR38
     - Failure cases accepted any failure code, the watchdog never tripped the sequencer,
       and the reset test read one register.
     - minor
     - Each case requires its own code and the state it stops in, the ring is stopped in
       band search, and the reset test reads every address.
     - The beyond-reach and both no-signal cases end in 0x40 from tracking after
       acquisition was reached. A ring stopped at band 1 is restarted by the watchdog's
       forced codes, the sequencer ends in 0x50, and a restart clears it. The reset test
       reads all 32 addresses (logic bench on 978ed03, 40 cases).
   * - DR39
     - Peaking at code 15 fell to 6.34 dB at ss with resistors and capacitors at 0.85.
     - serious
     - Let the highest codes add Cs, so that the zero stays at or below its nominal
       frequency.
     - A 20 fF capacitor across the first CTLE's bit-3 switch adds Cs from code 8 up.
       Peaking at code 15 is 10.73 dB at ss with R and C at 0.85
       (``benches/crossed_decks.py`` on 31d820a), 14.28 dB at tt and 15.59 dB at ss. The
       lane on 31d820a had no error at tt, ss and ff.
   * - DR40
     - The stock flow's Yosys reader rejected a ``return`` inside a function, and the clocks
       were constrained below the ring's fastest frequency in band search.
     - minor
     - Read the RTL through the slang front end and constrain the clocks at the fastest
       ring that training reaches.
     - ``flow/config.mk`` reads through slang, and ``flow/gayle_logic.sdc`` sets clk2g to
       344 ps and clk500 to 1376 ps. The ``flow`` bench prints the router's violations and
       the slack at the slow and fast libraries.

Review of the adaptation and reach plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR41
     - The logic bench's stated pulses only scaled their rise time and gain with the code,
       so every vote was positive and the walk ran to code 15 from any start.
     - serious
     - Stated pulses through a degenerated CTLE per code that over-equalise above a stated
       code, step unevenly from 7 to 8 and carry no code-dependent offset.
     - The logic bench's pulses peak by 1 + 4/(17 - code) with a bridge from code 8 up. Its
       walking cases start from codes 0, 8 and 15 on a 14 dB and a long stand-in channel
       (ending on 7 and 11), walk a short channel to the rail at 0 in fifteen steps with no
       failure, and take a reset, a hold and a CTLE write during the walk (52 cases, none
       failed, ``signoff sim`` of ``logic`` on 8e76f3d). The fault ``adapt_vote_reversed``
       sends every walk to a rail and fails 28 cases.
   * - DR42
     - Run inside tracking, the walk shared the phase-lock timer, so a fifteen-step walk
       after a slow acquisition failed with the phase-lock code.
     - serious
     - A sequencer state of its own with its own time-out and failure code, waits counted
       at the locked 500 MHz, and each step within 1.3 us.
     - ``rtl/ctle_adapt.sv`` runs in state 8 with a 9000-cycle time-out and failure 8'h70,
       each step 516 cycles (1.03 us). The Icarus sequencer test trips 8'h70 after 9001
       cycles and shows phase lock's timer pausing during the walk. The fifteen-step case
       walks in 16.5 us.
   * - DR43
     - The new figures in the model bench would have run six times a CI and every further
       channel again at every corner, on a CI already over its CPU.
     - serious
     - Only the 14 dB adaptation and two starts in the model bench, the longer channels in
       a ``reach`` bench that no fault reruns, transistor evidence as make targets.
     - The ``model`` bench trains 26 starts and the ``reach`` bench the 18 and 22 dB
       channels from three starts each, with no ring runs. CI's CPU time is in the design
       notes.
   * - DR44
     - The noise referred to the pads at code 15 is over the 1 mV budget at every corner.
     - serious
     - Hold 1 mV at every code the adaptation reaches and lower the first CTLE's noise at
       its high codes.
     - The first CTLE runs four copies of its pair, tails and switches on a quarter of the
       resistance, with degenerated tails. ``make noise-codes`` on afd0f88 gives 794, 812 and 900 uV at
       code 15 at tt, ss and ff, and the ``reach`` bench 512 to 842 uV at the adapted codes
       of the 18 to 28 dB channels in both modes (tt and ff on 3b3ae1c, ss on 2d3bdf7).
   * - DR45
     - A three-pole fit does not place a third zero, and ``ctle.sp`` builds the second CTLE
       for any stage number but 1.
     - serious
     - Sweep the third zero on the model's 28 dB margin and reject unknown stage numbers.
     - ``characterise/sizing.py`` sweeps the third zero from 0.35 to 3 GHz on the 28 dB
       margin at every corner (sizing report), and 0.5 GHz is chosen. ``ctle.sp`` holds one
       value a stage and makes every value infinite for another stage number, and
       ``tests/test_ctle_stage.py`` shows ngspice failing for stages 4, 0 and 2.5. The 28 dB
       timing margin is still negative (``signoff/pending``).
   * - DR46
     - The best eye lies on the upper code of the sign change on 14 dB and on the lower one
       on 18 and 22 dB, and at ss the best 14 dB code is the rail 0.
     - minor
     - Keep the code with the smaller vote magnitude, measured on both, and report a rail
       without failing.
     - ``ctle_adapt`` keeps the smaller sum and reports a rail. The merit ratio at the
       adapted code is printed by the ``model`` bench (14 dB) and the ``reach`` bench
       (18 and 22 dB) at every corner and held to 0.9 by unlocked rows.
   * - DR47
     - The model integrated noise only at the chosen codes, took the lock point from the
       pick and stopped when the logic's code differed from it.
     - minor
     - Pulse, peak time and noise at every code, and the lane's code and preset from the
       adapted code.
     - The characterisation covers codes 0 to 15, and the lane runs on the adapted code and
       prints ``ctle_pick`` beside ``ctle_code`` at every corner.
   * - DR48
     - After training, the ring moved about 1000 ppm/C and 500 ppm/mV at held codes against a
       fine segment of 3000 ppm, so warming by 1.5 C or a few mV of supply lost lock.
     - serious
     - A PTAT-shaped ``ibase`` holds the ring at held codes to 1.2% peak to peak over 0 to
       100 C, and the tracking loop carries into the coarse code.
     - The ``drift`` bench trains at 0 C and at 100 C, moves temperature and supply over their
       ranges, and holds the PRBS errors to 0 at every corner.
