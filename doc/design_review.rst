Design review
=============

The plan was reviewed before any block was designed, by reviewers who read only the
specification and the plan and worked concrete cases through it. A second reading of the plan
added three cases later. Each finding below is stated as its failing case, with the fix now in
the design and the test or run that covers it. "Not covered yet" means the part that would show
it is not built, and the part stands in ``signoff/pending``.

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
     - Not covered yet (the model is not built).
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
     - Not covered yet (the band search logic is not built). The lane bench prints the position
       of the band that it uses (``lane.band_pos_pct``).
   * - 5
     - Trimming with CTLE stage 1 switched off left its offset untrimmed, and shorting the
       input instead let the far end's data through, which blinds the ones count.
     - serious
     - In calibration both CTLE stages stay biased, series switches isolate the stage-1 gates
       from the pads and shunt switches hold them at ``vcm``.
     - ``benches/ctle_cal.sp``, run by hand: at most 0.30 mV of the far end's signal reaches the
       CTLE output at tt, slow and fast. The trim of CTLE and sampler offsets together is not
       covered yet (the offset trim logic and the sampler bench are not built).
   * - 6
     - After lock, loss of data froze the samplers on their offsets and a one-sided vote walked
       ``vctrl`` away, with no way out of the locked or error state.
     - serious
     - A loss-of-lock monitor returns to PFD mode and hands over again when data returns.
     - Not covered yet (the sequencer is not built).
   * - 7
     - With Kvco at 1.0 GHz/V and 5 % band steps, 4.0 GHz can fall at 18 % on one band and 83 %
       on the next.
     - serious
     - Band step at most 4 % and Kvco at least 1.9 GHz/V over 0.26 to 0.44 V.
     - ``benches/vco_bands.py`` at tt, run by hand: band step at most 3.68 %, Kvco at least
       4.34 GHz/V, the middle 60 % spans 6.2 band steps. The other corners are not covered yet
       (the ``vco_band`` row is pending).
   * - 8
     - CI could not finish in 30 minutes: full band tables in two benches, a lane too short to
       count 127 bits, and faults rerunning the lane at every corner.
     - serious
     - Block runs cut to what the loop uses, the lane sized as channel delay + 16 UI + 128
       counted bits, circuit faults aimed at block rows.
     - The lane's size and CI's wall time in ``README.md``.
   * - 9
     - At 2 µA the bang-bang loop dithers 5 to 13 ps peak to peak against 1 ps budgeted.
     - minor
     - Bang-bang current about 0.5 µA.
     - The lane bench runs the pump at code 000, 0.51 uA (``benches/cp_iv.sp``). The dither
       budget from the loop model is not covered yet.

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
     - Not covered yet (the sequencer is not written). The rule and a non-PRBS7 case stand in
       ``signoff/pending`` as ``lock_detect``.
   * - 2
     - The band is fixed at start-up with no budget for drift. The case holds: a band found at
       0 C and 0.735 V no longer reaches 4.0 GHz at 100 C and 0.665 V, and one found hot needs
       0.21 V when cold (``benches/vco_bands.py drift``).
     - serious
     - Open. Either the band is searched again when ``vctrl`` nears a range end, or the ring's
       speed is made less sensitive to temperature and supply.
     - ``vco_drift`` in ``signoff/pending``.
   * - 3
     - The trim code's encoding and polarity were open, and nothing joined the logic to the real
       DAC, so a two's complement search against a sign and magnitude DAC could pass every row.
     - serious
     - The encoding is sign and magnitude with ``trim5`` the sign, and a positive code makes a
       one more likely (``doc/datasheet.rst``). The threshold was measured at raw codes of both
       signs (``benches/sampler_trim.py``).
     - The measured transfer is in the datasheet. The model that runs the trim search against it
       is not built yet (``trim_transfer`` in ``signoff/pending``).
