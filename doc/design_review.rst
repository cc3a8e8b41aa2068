Design review
=============

The plan was reviewed before any block was designed, by reviewers who read only the
specification and the plan and worked concrete cases through it. A second reading of the plan
added three cases later. Each finding below is stated as its failing case, with the fix now in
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
       both at tt, run by hand.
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
     - Logic-bench cases ``data_lost_and_restored`` and ``vco_walk_off_after_lock`` (the lane
       drops to PFD mode with the VCO held and locks again 9.1 us after the data returns), and
       the model's hold case in ``tests/test_loop.py``.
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
       0.47 V. The drift row of the ring itself is still open.
     - Logic-bench cases ``band_end_high`` and ``band_end_low`` with ``vwin``'s measured
       thresholds; ``band_end_low`` is a listed miss, since the reworked ring cannot drift to
       0.23 V. The reworked VCO holds the row ``vco_drift`` (``benches/drift.py``) and ``vwin`` is a
       transistor block with its own rows.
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
     - Logic-bench cases ``lock_*_plus_300``, ``lock_*_minus_300``, ``vco_off_at_handover``
       and ``vco_walk_off_after_lock`` (lock dropped 1.02 us after a 2 % kick).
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
     - Logic-bench cases ``band_end_high`` and ``band_end_low`` (a listed miss since the ring
       was reworked), the ``vwin`` bench (``vwin_low`` and ``vwin_high``) and the ``drift``
       bench (``vco_drift``, at least 56 mV from either end of the range).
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
       ``locked`` asserted and gives 130,074 model errors at tt.
   * - 3
     - PFD and trim time-outs looped back to step 1 forever and never reached the error state.
     - minor
     - Those time-outs count into the same retries as the data-lock time-out.
     - An Icarus run of the sequencer, by hand: a PFD that never locks ends in the error state at
       108 us after two retries, and so does a trim that never finishes.

Checked and found sound by the reviewer: the time from reset to lock at +-300 ppm (30 to 32 us,
96 us with one data-lock failure), the window counts at both signs of 300 ppm, the release of
``hold_mid`` and ``div_rst`` on one edge, the settling of ``vctrl`` after a band restart, the idle
far end, traffic that is not PRBS7, data lost for 1 us, 10 us and 1 ms, reset and a cleared
``start`` in the middle of each step, the hand-over on the falling edge, the counter widths and
the retry sequence.
