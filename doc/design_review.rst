Design review
=============

The plan was reviewed before any block was designed, by reviewers who read only the
specification and the plan and worked concrete cases through it. A second reading of the plan
added three cases later, and the built receiver was reviewed once its rows were met. Each finding
below is stated as its failing case, with the fix now in
the design and the test or run that covers it. Every run named here was made on the
schematic. The logic bench and the model bench are the ``logic`` and ``model`` benches of
``signoff/rx.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The demultiplexers and ``clk2g`` had separate, unreset divide-by-2 stages. In about half
       of all start-ups they came up one 4 GHz cycle apart, ``clk2g`` landed inside the data
       transitions and every word was scrambled, with no retry able to mend it.
     - serious
     - One divide state: the first stage of ``div32``, reset by ``div_rst`` and released on an
       edge retimed to ``ck0``, clocks the demultiplexers, and ``clk2g`` is launched 250 ps
       after their common update.
     - ``benches/startup.py`` (div32, four demuxes and a capture on ``clk2g``, run by hand from
       both initial states): words in order with 0 errors at tt, slow and fast, outputs valid for
       at least 445 ps of 500.
   * - 2
     - The ``model_eye`` row compared a peak-distortion eye with a 127-bit PRBS7 eye. On this
       channel the two differ by 25 to 38 %, so the row would fail with a perfect model.
     - serious
     - The model superposes its pulse response over the lane's own bits and counted window and
       folds it as the lane does. The peak-distortion eye stays for the margin rows.
     - The ``lane`` bench at every corner prints ``lane.model_error_pct`` from the model's
       pattern eye (``model/pattern.py``). ``tests/test_pattern.py`` holds the pattern eye to
       direct superposition of a known pulse.
   * - 3
     - Nothing held the PFD and charge pump off during the band search. With ``fb`` stopped,
       40 µA fought the hold of ``vctrl`` and moved it by 70 to 140 mV, so several bands
       counted 256.
     - serious
     - The PFD is held in reset and the pump is off while ``hold_mid`` is asserted.
     - ``benches/pfd_tran.sp`` (PFD outputs stay below 2.2 uV under ``hold_mid``) and
       ``benches/cp_hold.sp`` (``vctrl`` within 0.8 mV of ``vmid`` with the reference running),
       both at tt, run by hand on the netlists of that time. Run by hand at tt on the netlists
       of commit 82f0c94 and on the working tree before commit c51bfb2, ``cp_hold.sp`` stops
       with "timestep too small" at the release of ``hold_mid`` (a hold error of -0.22 mV up to
       there on the latter), so this row rests on the older run.
   * - 4
     - The binary band search can stop one band away, leaving 4.0 GHz at 0.447 V, outside the
       middle 60 % of the control range.
     - serious
     - After the search the bands c and c+1 are counted again and the one nearer 256 is kept.
     - Logic-bench cases ``boundary_above`` and ``boundary_below`` (4.0 GHz 0.3 % above and
       below a band boundary), which the planted fault ``tests/faults/logic_band_neighbour.patch``
       fails. The ``vco`` and ``model`` benches print the picked band's position at every
       corner (``vco.band_pos_pct``, ``model.band_pos_pct``).
   * - 5
     - Trimming with CTLE stage 1 switched off left its offset untrimmed, and shorting the
       input instead let the far end's data through, which blinds the ones count.
     - serious
     - In calibration both CTLE stages stay biased, series switches isolate the stage-1 gates
       from the pads and shunt switches hold them at ``vcm``.
     - ``benches/ctle_cal.sp``, run by hand: at most 0.30 mV of the far end's signal reaches the
       CTLE output at tt, slow and fast. The logic trims CTLE and sampler offsets together
       (``logic/rx_trim_search.sv``), and the model bench runs that search on the sampler's
       measured transfer at each corner. The ``sampler`` bench runs the search over 30
       mismatch seeds of the CTLE and the sampler together (``sampler_offset``, at most 5.2 mV
       after trim at every corner).
   * - 6
     - After lock, loss of data froze the samplers on their offsets and a one-sided vote walked
       ``vctrl`` away, with no way out of the locked or error state.
     - serious
     - A loss-of-lock monitor returns to PFD mode and hands over again when data returns.
     - Logic-bench cases ``data_lost_and_restored`` (the lane drops to PFD mode with the VCO
       held and locks again 9.1 us after the data returns, in an earlier run of the bench) and
       ``vco_walk_outside_fast_window``, which replaced ``vco_walk_off_after_lock``, and the
       model's hold case in ``tests/test_loop.py``.
   * - 7
     - With Kvco at 1.0 GHz/V and 5 % band steps, 4.0 GHz can fall at 18 % on one band and 83 %
       on the next.
     - serious
     - Band step at most 4 % and Kvco at least 1.9 GHz/V over 0.26 to 0.44 V.
     - ``benches/vco_bands.py`` at tt, run by hand: band step at most 3.68 %, Kvco at least
       4.34 GHz/V, the middle 60 % spans 6.2 band steps. The ``vco`` bench covers every corner
       (``vco_band``, 48 to 52 %, with steps of up to 6.6 % on the reworked ring).
   * - 8
     - CI could not finish in 30 minutes: full band tables in two benches, a lane too short to
       count 127 bits, and faults rerunning the lane at every corner.
     - serious
     - Block runs cut to what the loop uses, the lane sized as channel delay + 16 UI + 128
       counted bits, circuit faults aimed at block rows.
     - The lane's size and CI's wall time in ``README.md``. Circuit faults are aimed at the
       ``ctle``, ``vco`` and ``model`` benches, never at the lane.
   * - 9
     - At 2 µA the bang-bang loop dithers 5 to 13 ps peak to peak against 1 ps budgeted.
     - minor
     - Bang-bang current about 0.5 µA.
     - The lane bench runs the pump at code 000, 0.51 uA (``benches/cp_iv.sp``). The loop model
       prints its dither (``model.dither_ps``, 4.0 to 4.9 ps peak to peak over both signs of
       300 ppm at the three corners, against 3 ps in the timing budget).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Lock and loss of lock were decided by the PRBS7 checker, so live traffic would drop a
       locked link into retries and a link that starts with traffic would never lock.
     - serious
     - Lock and loss of lock are to be decided from signs that do not depend on the data
       pattern (``fb`` against ``ref``, transition density, edge-vote balance). The PRBS7
       checker stays a test function that steers nothing.
     - Lock is decided from ``sig`` and the word clock counted against ``ref``
       (``logic/rx_sequencer.sv``). Logic-bench cases ``traffic_from_start`` and
       ``traffic_after_lock`` (PRBS15 locks and stays locked while the PRBS7 checker counts
       errors).
   * - 2
     - The band is fixed at start-up with no budget for drift. The case holds: a band found at
       0 C and 0.735 V no longer reaches 4.0 GHz at 100 C and 0.665 V, and one found hot needs
       0.21 V when cold (first VCO, by the drift mode of the hand bench that ``benches/drift.py``
       replaced).
     - serious
     - The vctrl window (``vwin``) restarts the band search when ``vctrl`` leaves 0.23 to
       0.47 V.
     - Logic-bench cases ``band_end_high`` and ``band_end_low`` with ``vwin``'s measured
       thresholds (``band_end_low`` was a listed miss until its ramp was made steep enough to
       reach ``vlow``, finding 26 below). ``vwin`` is a transistor block with its own rows. The
       row ``vco_drift`` that held the reworked VCO is withdrawn (finding 39).
   * - 3
     - The trim code's encoding and polarity were open, and nothing joined the logic to the real
       DAC, so a two's complement search against a sign and magnitude DAC could pass every row.
     - serious
     - The encoding is sign and magnitude with ``trim5`` the sign, and a positive code makes a
       one more likely (``doc/datasheet.rst``). The threshold was measured at raw codes of both
       signs.
     - The block runs measure the threshold at eight raw codes of both signs at each corner
       (``model/blocks.py``), the loop model interpolates it, and the logic's own search runs
       on it in the model bench, in the logic-bench case ``calibration_out_of_range`` and, over
       30 mismatch seeds, in ``benches/sampler.py``.

Review of the changed plan
--------------------------

Three cases from a second reading of the plan changed the sequence, the drift budget and the
sampler row. One fresh reviewer then read the specification and the changed plan and worked cases
through it by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Live traffic. The lane locked on PRBS7, the far end switched to traffic, the checker
       counted errors in nearly every word and loss of lock fired, so a link that starts with
       traffic never locked.
     - serious
     - Lock and loss of lock come from ``sig`` and the word clock against ``ref``. The PRBS7
       checker steers nothing.
     - Logic-bench cases ``traffic_from_start`` and ``traffic_after_lock``.
   * - 2
     - Counting ``fb`` over 64 words is 16 reference cycles, one count is 62,500 ppm, and a VCO
       2 % off passed as locked in two windows of three.
     - serious
     - The word clock is counted over 1024 reference cycles (244 ppm a count, +-4 counts), with
       a fast window of 128 cycles at +-1 %.
     - Logic-bench cases ``lock_*_plus_300``, ``lock_*_minus_300``, ``vco_off_at_handover``,
       ``vco_walk_outside_fast_window`` (a 1.5 % step just after a lock window drops lock within
       two fast windows) and ``vco_walk_inside_fast_window`` (a 0.8 % step is left to the lock
       window, which drops lock 1,025 cycles later). They replaced ``vco_walk_off_after_lock``
       (lock dropped 1.02 us after a 2 % kick).
   * - 3
     - Far end idle. The trimmed samplers give transitions on noise, lock came on noise and the
       untrimmed edge samplers walked ``vctrl`` away.
     - serious
     - A signal detect (``sigdet``) gates the hand-over and lock, and sends tracking back to PFD
       mode when the signal goes.
     - Logic-bench cases ``idle_from_start`` (no hand-over in 60 us, VCO held within 50 ppm of
       4.0 GHz) and ``data_lost_and_restored``, with the model standing in for ``sigdet``. The
       transistor ``sigdet`` and its bench cover it at every corner (``sigdet_asserted`` and
       ``sigdet_idle``, 30 seeds).
   * - 4
     - Drift under traffic to a band end. ``vctrl`` pinned, the VCO topped out below the far
       end, bits slipped and ``fb`` still read near ``ref``, so the lane stayed locked with
       errors.
     - serious
     - A vctrl window comparator (``vwin``, 0.23 and 0.47 V) restarts the band search.
     - Logic-bench cases ``band_end_high`` and ``band_end_low`` (both pass, findings 26 and 34
       below) and the ``vwin`` bench (``vwin_low``, ``vwin_high``, ``vwin_low_seeds`` and
       ``vwin_high_seeds``).
   * - 5
     - Five magnitude bits at 4 mV give +-124 mV, while 4.5 sigma of the 38.8 mV raw offset is
       175 mV.
     - serious
     - The sampler's raw sigma must come down to 15 mV and never above 27 mV.
     - The sampler was enlarged and its trim made a second input pair: raw sigma 19 mV with the
       CTLE, reach 4.98 sigma or more, at most 5.2 mV after trim (``sampler`` bench, 30 seeds).
   * - 6
     - Two band steps from either end of the range can't hold with steps of at most 4 %, since
       the bands span 0 to 15 over the corners.
     - moderate
     - The middle 60 % of the control range must span at least two band steps at every corner.
     - The ``vco`` bench prints ``vco.span_to_step`` at every corner (8.4 to 9.7 on the
       reworked ring), and the picked band lies at least 3 steps from either end.

Review of the sequencer
-----------------------

The sequencer departs from the plan's steps where the lane gives the logic no ``up`` and ``dn``
and where a SerDes must not hand over on noise. PFD lock is judged from ``fb`` counted over 256
reference cycles (within +-1 of 256 in two windows in a row), the hand-over waits for ``sig``
with the VCO held by the PFD, loss of ``sig`` or a window in tracking returns to PFD mode and
skips the trim, ``vlow`` or ``vhigh`` restarts the band search and keeps the trim, and a data-lock
time-out trims again on the retry. One fresh reviewer read the specification, the plan and the
sequencer's RTL and worked cases through the change.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``sig`` reached the sequencer with no filter. One low sample of 8 ns in tracking cost
       about 12 us of lost lock, and a ``sig`` low once every 8 us kept the lane from ever
       locking while no time-out fired.
     - moderate
     - Data lock and tracking are left only after ``sig`` has been low for 16 reference cycles
       in a row (128 ns).
     - An Icarus run of the sequencer, by hand: 15 low samples keep lock, 16 drop it, and one low
       sample every 8 us no longer stops lock (27.5 us to lock). Logic-bench case
       ``data_lost_and_restored``.
   * - 2
     - Frequency windows can't tell a tracking CDR from a frozen one at +-300 ppm. With the
       bang-bang path dead, the word clock still reads 4096 +-1 and the lane reports lock while
       it slips a bit every 208 ns.
     - moderate
     - None in the logic, since the lane brings no vote or edge sample to it. ``locked`` means
       a signal and a frequency within +-1000 ppm of the reference (stated in the datasheet).
       Phase tracking is judged by the model's bit errors, never by ``locked``.
     - The ``model`` bench's ``track_errors`` row. The planted fault
       ``tests/faults/cp_bb_votes_crossed.patch`` (bang-bang votes crossed at the pump) keeps
       ``locked`` asserted and gives 130,074 model errors at tt; sign-off now counts it caught by
       the ``votes`` bench's ``bb_vote_charge`` row, which needs no loop run.
   * - 3
     - PFD and trim time-outs looped back to step 1 forever and never reached the error state.
     - minor
     - Those time-outs count into the same retries as the data-lock time-out.
     - An Icarus run of the sequencer, by hand: a PFD that never locks ends in the error state at
       108 us after two retries, and so does a trim that never finishes. The logic-bench cases
       ``pfd_timeouts_give_up`` and ``trim_timeouts_give_up`` now check both on every run.

Checked and found sound by the reviewer: the time from reset to lock at +-300 ppm (30 to 32 us,
96 us with one data-lock failure), the window counts at both signs of 300 ppm, the release of
``hold_mid`` and ``div_rst`` on one edge, the settling of ``vctrl`` after a band restart, the idle
far end, traffic that is not PRBS7, data lost for 1 us, 10 us and 1 ms, reset and a cleared
``start`` in the middle of each step, the hand-over on the falling edge, the counter widths and
the retry sequence.

Review of the built receiver
----------------------------

Once every row of the specification was met, four reviewers read the landed design at commit
82f0c94 side by side, each one part of it (the netlists, the model and lane bench, the logic and
flow, the documents), and ran small decks and model runs of their own. A clean-clone sign-off run
of the same commit had passed every item. The findings are numbered 16 to 32, after the fifteen
findings of the first review and the review of the changed plan. Findings 16 to 20 and 30
concern noise, jitter and the loop's detector, and the work that measured noise and jitter at each
corner and judged the loop on them covers them. Finding 31, the adaptation of the CTLE boost, is
the next piece of work. The others are fixed in the design, and the last column names the bench
and row that cover each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Random jitter, noise, sensitivity, aperture and phase spacing are constants in the model.
       With the ring's phase noise at a plausible level the loop leaves about 2.1 ps rms at the
       sampler and the tt timing margin falls from 0.52 to about 0.16 UI, and 10 dB worse the
       loop slips.
     - serious
     - Measure the ring's phase noise, R1's noise, the CTLE's and the sampler's noise, aperture
       and spacing at each corner, feed them to the model, and budget 1.0 ps rms of jitter at
       the sampler.
     - Block runs of the ``model`` bench (``model/ringnoise.py``, ``model/samplernoise.py``,
       ``model/pumpcharge.py``) and the margins, which now take every measured term. In the CI
       run of commit b63c5bd: noise at the samplers 3.3 mV rms at every corner, aperture width
       12.3, 19.7 and 7.9 ps at tt, slow and fast, random jitter at the sampler 0.933, 0.836 and
       0.786 ps rms (row ``sampler_rj``, met by a margin of about 1.4 times the loop's scatter
       at tt, after six recorded attempts), timing margin 0.22, 0.09 and 0.31 UI.
   * - 17
     - The model counts a sample as wrong only where a fixed peak-distortion mask is closed, so
       0 errors in 100,000 bits holds unless the loop slips, and the RTL's error count is the
       model's own.
     - serious
     - Draw each decision from its sampled level plus seeded noise, and give a rate estimate
       from recorded positions, called an estimate.
     - ``model`` bench: every decision is drawn from the sampled level plus noise, and
       ``track_errors`` counts the decisions that differ from the bits sent (0 at each sign and
       corner in the CI run of commit ad637b9); ``model/jitter.py`` gives the error-rate estimate and the bathtub,
       called an estimate, with the noise and jitter it assumes.
   * - 18
     - The loop's edge samplers are ideal, while on the project channel the crossings spread 13
       to 21 ps with the data and the edge samplers carry about 19 mV sigma of offset.
     - serious
     - Per-pattern crossing offsets from the pulse response and per-sampler edge offsets in the
       loop model.
     - ``model`` bench: the edge samplers read the pattern's level at their instants, so the
       crossings' data-dependent jitter comes from the levels, with the offsets of four mismatch
       seeds from S-curves (up to 25.9, 25.7 and 27.8 mV at tt, slow and fast in the CI run of commit ad637b9).
   * - 19
     - ``bbpd`` ORs four staggered windows, so a vote is high about 187 ps a cycle on random
       data against the model's one 125 ps pulse.
     - moderate
     - Measure the charge per one to four voting pairs through ``bbpd`` and ``cp`` and let the
       model read it.
     - Block run of the vote charge (``model/pumpcharge.py``), which the loop model reads: 64,
       116, 150 and 167 aC for one to four pairs at tt in the CI run of commit ad637b9. It found that a lone vote of
       either sign added positive charge (+154 and +17 aC at tt), and the pump's bang-bang path was
       mended (cascodes and a dummy follower of its own, ``doc/notes.rst``).
   * - 20
     - No jitter tolerance or transfer is judged, and the loop peaks +7.8 dB at 50 MHz, which a
       retimer passes on.
     - serious
     - Tolerance and transfer from the model as rows of the project's own, with the loop retuned
       (finding 33).
     - ``model`` bench rows ``jtol_1mhz``, ``jtol_9p6mhz``, ``jtol_30mhz``, ``jtol_100mhz`` and
       ``jitter_peaking``: in the CI run of commit ad637b9 the tolerance reaches the search's cap of four times the mask
       up to 30 MHz and 0.23, 0.26 and 0.35 UIpp at 100 MHz, and the transfer peaks 0.47, 0.36
       and 0.36 dB at tt, slow and fast.
   * - 21
     - ``div32`` reset only its first divide-by-2, so ``fb`` restarted at any of 32 phases after
       ``div_rst``, while the sequencer, the loop model and the logic harness each assumed
       another start. Every lock case read the same lock time, a best case.
     - moderate
     - Every stage is reset, the first cleared and the other four set, so ``fb`` first rises 32
       ``ck0`` cycles after the release from any state. The loop model and the harness start the
       divider as the circuit does.
     - ``divider`` bench at tt, slow and fast, both start states, row ``divider_first_fb`` (32
       cycles). Logic-bench lock cases with the true start (32.048 us, held to 35 us).
   * - 22
     - The bias start-up's pull-up sank 4.9 to 7.4 uA, so an offset of about 2 sigma of the sense
       device left the start-up device on while the core ran. The lane and pump decks needed a
       ``.nodeset`` on the bias.
     - serious
     - A start-up that senses the core's own current through a PMOS copy into 1.5 Mohm and an
       inverter, and no ``.nodeset`` on the bias in any deck.
     - ``bias_start`` bench at tt, slow and fast, a supply ramp from 0 V over the clean die and 30
       seeds at 0 C and 100 C, rows ``bias_start_failed`` and ``bias_start_startup_on`` (0 and 0,
       where the old block left the start-up on in 4 to 10 dies). The ``lane`` and ``cp`` benches
       run without a start point on the bias.
   * - 23
     - ``vwin``'s high comparator summed two input pairs into one mirror, so 1 mV of mirror
       offset moved its trip by 2.5 mV (24.8 mV sigma), and two of 30 seeds never tripped. At
       tt the held band needed 0.444 V against a 0.4655 V trip, so about one die in five would
       restart the band search in ordinary drift and drop the link.
     - serious
     - Each comparator is one input pair against a threshold made as a voltage, from a reference
       of the block's own whose step is the difference in work function of two device flavours.
       ``vlow`` has 10 mV of hysteresis. ``vhigh`` has none, since every way of switching its
       reference that was tried left the lane's operating point unfound at one corner, and the
       logic's filter of 16 samples stands in (``vwin_hysteresis`` stands open).
     - ``vwin`` bench at tt, slow and fast over 30 seeds, rows ``vwin_low``, ``vwin_high``,
       ``vwin_low_seeds`` and ``vwin_high_seeds`` (no seed outside 0.21 to 0.25 V and 0.45 to
       0.49 V, 3.5 to 4.0 mV sigma, on the working tree before commit ef95ca4). The same at the
       four crossed corners, by hand.
   * - 24
     - One sample of ``vlow`` or ``vhigh`` restarted the band search, and restarts never counted
       as retries, so a stuck or chattering comparator cycled through steps 1 to 5 for ever.
     - moderate
     - ``vlow`` and ``vhigh`` filtered over 16 samples, window restarts counted as retries, the
       window ignored in step 3, and the retry count cleared only after 1 ms of tracking.
     - Logic-bench cases ``stuck_vhigh_gives_up``, ``window_filter_and_mask``,
       ``window_restarts_give_up`` and ``retries_clear_after_tracking`` (row
       ``logic_failures``).
   * - 25
     - Four slips planted together in the logic (lock window doubled, ``vlow`` dropped, data-lock
       time-out removed, hand-over on the rising edge) passed all 19 cases of the logic bench. No
       case reached a time-out, a retry, the error state or the back-off, and the bounds were
       several band steps and 100 us wide.
     - serious
     - 30 cases: each time-out with its retries, the error state and the back-off, the far end
       at +-800 and -1500 ppm, both sides of the fast window, and a check that the pump's
       controls change only on a falling reference edge. Lock cases held to 35 us, the band
       within half a step of 4.0 GHz and vctrl within half a band step of vmid.
     - Logic bench (row ``logic_failures``), cases ``pfd_timeouts_give_up``,
       ``trim_timeouts_give_up``, ``data_lock_timeouts_back_off``, ``no_lock_tt_minus_1500``,
       ``lock_tt_plus_800``, ``lock_tt_minus_800``, ``vco_walk_outside_fast_window``,
       ``vco_walk_inside_fast_window`` and the lock cases. Each slip, planted alone in a copy of
       the RTL and run by hand, fails at least one case.
   * - 26
     - The listed miss ``band_end_low`` was the bench's ramp, not the design, and while it was
       listed nothing exercised ``vlow``.
     - moderate
     - A ramp of 0.6 %/us, at which ``vlow`` trips and the lane relocks. The listed miss and its
       pending row are removed.
     - Logic-bench case ``band_end_low``. ``logic/bench/misses.txt`` is empty, and the bench
       prints ``listed_misses`` beside ``failures``.
   * - 27
     - The SDC's asynchronous groups left the Gray, ones-count and snapshot buses without a
       bound. The flow bench read neither the annotation report nor the unconstrained endpoints,
       and the ``d_i`` window had no margin (248 to 250 ps measured against 250 ps in the SDC).
     - moderate
     - A ``set_max_delay`` bound on every crossing (one source period for a bus, one destination
       period for a synchroniser's first stage). The flow bench fails on a loaded net without
       parasitics, an unconstrained data endpoint or a crossing timed as synchronous. ``d_i``'s
       minimum input delay comes from a sign-off bench with margin. No hold-side slip is planted,
       since it would run the whole flow again in CI.
     - ``flow`` bench, which counts 78 crossing endpoints and fails when
       ``unannotated_nets``, ``unconstrained_endpoints`` or ``synchronous_crossings`` is above 0
       (each 0 in the run on the working tree before commit 6910fcb). ``divider`` bench rows ``demux_window`` (10.4 ps of hold margin over 238 ps at every
       corner) and ``demux_order``.
   * - 28
     - Twelve 100 Mohm ties in the pump held the disabled legs' source nodes only so that the
       operating point converged, a simulator aid written into the circuit.
     - moderate
     - 1-fin hold switches from each disabled PFD leg and ``bb0`` to its core's sum node, drain
       switches on ``bb1`` and ``bb2``, and a 40 uA tail for the replica's follower in PFD mode.
       The pump bench runs with no ``.nodeset``, no start point and no shunt resistance, and runs
       the seeds again at 0 C.
     - ``cp`` bench at tt, slow and fast over 30 seeds, rows ``cp_mismatch`` (3.18 % at slow),
       ``cp_mismatch_tt_fast`` (3.39 and 3.76 % at tt and fast) and ``cp_cold_operating_point``
       (no seed lost at 0 C), on the working tree before commit c51bfb2.
   * - 29
     - The sampler's trim DAC is a ratio of vdd, so a 5 % supply move after the trim shifts a
       code-15 correction by about 2.9 mV. Its trim pair doubles the sampler's noise power, and
       its lower switches measure 43 to 79 kohm against a comment of a tenth of a step.
     - moderate
     - The residual offset after a +-5 % supply step at the held code as a row, and the comment
       mended with the measured resistances. A capacitive trim was not tried, and the trim
       pair's noise goes with the noise work.
     - ``sampler`` bench row ``sampler_offset_supply`` (6.29, 6.07 and 6.52 mV at tt, slow and
       fast against 10 mV, in ``signoff sim`` runs on the working tree before commit bc31f49).
   * - 30
     - The ring moves 4.4 GHz/V with its supply, half of it through floor and ceiling devices
       gated from the rails, and every deck has an ideal supply.
     - moderate
     - Print the supply pushing and its jitter, run a lane with a supply network, and drive
       floor and ceiling from the bias if it matters.
     - Block runs of the ``model`` bench: pushing 4.49, 6.16 and 3.31 GHz/V and 3.09, 3.98 and
       2.15 ps peak to peak of clock deviation for 1 mV of ripple at 125 MHz at tt, slow and fast
       in the CI run of commit ad637b9. Holding the floor and ceiling off the rails cut the pushing by only 14 % at tt,
       so they stay. ``make supply`` ran the tt lane on bumps and 200 pF of decap once: 0 errors,
       ck0's period jitter 0.32 ps rms against 0.31 on the ideal supply (datasheet, "Supply
       network").
   * - 31
     - The four boost codes over-equalise every channel below about 22 dB, and the statistic the
       logic can see ties every code.
     - serious (adaptation)
     - Eight codes down to at most 6 dB, edge demuxes, and the edge statistic that compares runs
       against alternations.
     - The next piece of work, adaptation of the CTLE boost.
   * - 32
     - The datasheet's model and lane tables came from an older run than its results table, the
       results table named its run only in an RST comment, the release claim did not say what
       the release run judged and what stood open, the logic bench's 0 failures stood beside a
       failing listed case, and the risk of finding 23 was not stated.
     - moderate
     - Every generated table and plot from one sign-off run, each under a visible line naming
       the run and its verdict. Plain statements of what the release run judged and of what
       stood open. Listed misses printed beside failures.
     - ``benches/results_table.py``, ``benches/plot_eye.py`` and ``benches/plot_layout.py``
       (``make docs``), with ``tests/test_results_table.py`` and ``tests/test_plots.py``. The
       Results sections of ``README.md`` and ``doc/datasheet.rst``.

Review of the plan's changes after it
-------------------------------------

One fresh reviewer read the specification and the plan's changes for the work beyond the
specification, with small numpy models of the bang-bang loop and the PFD re-acquisition.
Findings 33, 34 and 36 are fixed in the design. Findings 35 and 37 concern the training of the
boost and the edge demultiplexers, and the next piece of work covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - In tracking, the filter's R1 C2 pole sits below the bang-bang loop's crossover, so the
       loop peaks +1.3 to +7 dB against a 1 dB target.
     - serious
     - C2 switched down about ten times in tracking, or a vote path of its own, and the
       bang-bang current set from the measured Kvco.
     - C2 is 0.27 pF on vctrl in tracking, with C2b (2.43 pF) joined only in PFD mode
       (``circuits/lf.sp``): the peaking fell from 4.6 dB to 0.47 dB at tt (row
       ``jitter_peaking``, the CI run of commit ad637b9), and the planted fault ``lf_track_switch`` that ties the switch
       on is caught by that row. The bang-bang current stays 0.5 uA: twice the current with R1
       halved met the random-jitter row too on the loop model of the time but took the pump's
       mismatch over its row, and with the pump mended for it missed the row at tt on the loop
       model that draws real decisions (attempts 5 and 6 in ``doc/notes.rst``).
   * - 34
     - ``vwin`` could trip inside the allowed drift (at 1.9 GHz/V a 3 % drift from a 0.405 V pick
       reaches 0.468 V), and a return to PFD mode with a large phase error kicks vctrl by +0.2 V
       for 34 to 77 ns, which an unmasked ``vwin`` turned into a band search.
     - serious
     - ``vlow`` and ``vhigh`` filtered over 16 samples and ignored in step 3 until the PFD
       locks.
     - Logic-bench case ``window_filter_and_mask`` (``vhigh`` for 64 samples after a return to
       PFD mode restarts nothing). The drift budget's row ``vco_drift`` is withdrawn (finding 39).
   * - 35
     - Training the boost at 1024 reference cycles a code, walking from code 0, can take the
       sequence past 100 us, and a pattern without alternations never decides.
     - serious
     - 256 cycles a code from the middle code, the code held when a class has too few
       transitions, and the step bounded in the sequence.
     - The next piece of work, adaptation of the CTLE boost.
   * - 36
     - Closing 1.0 ps rms with the ring's power alone needs about 7 mW of ring.
     - moderate
     - The loop first, the ring's power second.
     - ``model`` bench: with the measured ring (L(1 MHz) of -89.4 dBc/Hz at tt, -90.0 in the run of ad637b9, a figure of merit
       of -160 to -163 dB) the ring's walk left about 0.34 ps of the random jitter at the
       sampler and R1's noise about 0.81 ps (runs by hand of ``model/jitter.py`` at tt, one source
       at a time, before the pump's vote was mended), so the loop, not the ring's power, sets it,
       and the ring keeps its power (energy row, the CI run of commit ad637b9). With R1 halved
       under twice the vote current (attempt 6 in ``doc/notes.rst``) the walk's share grew to
       0.51 ps against 0.67 ps from the filter at tt, so the ring's power is the next lever on
       ``sampler_rj``, which holds by little (0.933 ps at tt in the CI run of commit b63c5bd).
   * - 37
     - An edge lane retimed from one phase straight to the next gets half the data lanes'
       window, and at some corner it comes up a 4 GHz cycle off.
     - moderate
     - Retime along hops of at least 93.75 ps, and check each edge bit's slot at every corner.
     - The next piece of work, the edge demuxes that adaptation needs.

Checks of the landed design
---------------------------

Checks of the landed design, on its stated mismatch model and against its own runs, found the
following.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - Over seeds 1001 to 1300 at slow four dies missed the pump's 5 % (6.51 % worst), which the
       bench's 30 seeds never reached.
     - serious
     - sram drain switches on the open coded legs, whose lvt leakage set it.
     - ``cp`` row ``cp_mismatch_bb_tail``.
   * - 39
     - The drift bench searched at 0.35 V, not at the chip's vmid, so ``vco_drift``'s margins
       were false, and the lane's warm-up sentence contradicted its table at slow.
     - moderate
     - ``vco_drift`` withdrawn, both statements replaced.
     - Datasheet, VCO and lane sections.
