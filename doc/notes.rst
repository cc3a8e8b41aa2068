Design notes
============

Each failure met while building the lane, its logic and its model, with its cause and the fix.
Figures are from the schematic at tt unless a corner is named, and each names the bench that
showed it.

Lane and benches
----------------

Behavioural scaffold first
   The lane was first closed on behavioural blocks (``benches/scaffold``). It carried PRBS7 with
   0 errors over 128 counted bits, which checked the deck writer, the band pick, the phase
   placement and the error counter before any transistor block existed. The aperture bench added
   later did not work on the behavioural sampler, since its XSPICE flip-flop never fired on the
   bench's single clock edge, so the bisection ran to its lower end (-56 ps) and the full scaffold
   gave 64 errors. Every block is a transistor circuit now and the lane starts from the model, so
   the scaffold was removed rather than mended.

Whole-lane operating point failed
   With all blocks as transistors, gmin and source stepping failed and the first clock run
   stopped ("Transient op failed"). The sampler's tail and trim rails float while ``ck`` is low
   and its output latch sits at its metastable point in a DC solution. The lane decks now set
   ``.options rshunt=1e9``.

Lane too slow on the default solver
   The lane holds about 2,000 BSIM-CMG devices. One nanosecond of it took more than 150 CPU s
   with the default sparse solver at a 1 ps step, 95 s with KLU and 62 s with KLU at a 2 ps
   maximum step (a 1 ns run of the idle lane, each option on its own). The lane decks use KLU
   and a 2 ps maximum step.

Oscillator table against the whole lane
   The first band table came from the VCO and clock buffers alone with guessed lumped clock
   loads, and the whole idle lane was then measured 0.55 % slower at the same band and control
   voltage. The first lane bench therefore closed the frequency on two idle-lane runs, which cost
   6.5 of the 24 minutes of its tt run. The model's ring now carries the clock-pin loads measured
   by a charge run on the real sampler, demux, bbpd and div32 cells (1.51, 0.59, 0.18 and 0.70 fF
   at tt, about half the old guesses), and its vctrl sits on the loop filter as in the lane. At
   tt, band 6 and 0.35 V over the same 3 ns the whole idle lane ran at 4.009278 GHz and the loaded
   ring at 4.009221 GHz, and its first 12 ck0 edges stayed within 0.7 ps of the lane's. The 0.55 %
   could not be reproduced with today's netlists. The lane bench now starts from the model and
   runs no idle lane.

Ring period against the time step
   The ring's period depends on the transient step (249.04, 249.32, 250.31 and 253.30 ps at 1, 2,
   4 and 8 ps at tt), and the ring needs about 3 ns to settle after its start-up kick, which also
   lifts vctrl on the loop filter by 0.6 mV. Every ring deck of the model uses the lane's 2 ps
   step, bands are read at a settled state, and the edge run starts exactly as the lane deck does.

Data placed on the peak-distortion phase
   The first closed lane at tt placed the data on the phase of the largest peak-distortion
   opening, and the bang-bang loop then pulled the clock 24 ps earlier during the run (0 errors,
   but the clock was still moving at the end). The loop settles with the edge samplers'
   sampling instants on the data crossings, and a StrongARM looks at its input 6 to 13 ps after
   its clock crosses mid supply. The bench now places the pattern's mean crossing, rebuilt from
   the pulse response, half a UI from the data samplers' measured sampling instants. The clock
   moves 2 to 8 ps during the run.

Operating point of the data run
   The first full lane run failed its operating point where the idle clock runs had converged,
   since the transmitter's first bit set another input state. The transmitter now rests at a
   zero until its first bit, so every lane deck starts from the same operating point.

Pump code read the wrong way round
   The lane bench first drove ``icp0`` high for the bang-bang code, taking the pump's table as
   ``icp0 icp1 icp2``. The table reads ``icp2 icp1 icp0``, so the lane ran at code 001, 1.0 uA,
   twice the bang-bang current of design-review finding 9. It now drives code 000 (0.5 uA).

Loop filter node name
   The first ``.ic`` named ``xlf.mid``, which does not exist, and ngspice only warned. The node
   is ``xlf.zero``.

Duplicate instance name
   A wire load named ``Cfoot`` collided with the rail capacitor ``Cfoot`` in the VCO. ngspice
   stopped with "device already exists" and exit code 0. The house-rule test now rejects a
   name used twice in one subcircuit.

Flow on one core under signoff
   With its core count taken from ``nproc``, the flow bench ran the whole OpenROAD flow on one
   thread under ``signoff run`` (1433 s of wall time in the release run of commit 12b9df2, about
   650 s on four), because signoff sets ``OMP_NUM_THREADS`` to 1 for every bench and ``nproc``
   follows it. ``logic/flow/run.sh`` now asks for 4 cores unless ``NUM_CORES`` is set, and 8 since
   the CI time work: a run by hand on 8 threads gave the same cells, violations and slacks as the
   CI run of 1cab4c3 on 4 (259 s of wall time against 790 s there, on a quieter machine).

Tables from different runs
   The datasheet's model and lane tables came from the CI run of commit 21303f3 and its results
   table from a later one, so the two disagreed, and the results table named its run only in an
   RST comment. ``signoff`` writes no commit into ``report.json`` and keeps only the worst value
   of each row. ``benches/results_table.py`` now reads the benches' own figures from each
   ``command.log`` of one run folder, checks every judged value against them, and takes the
   commit from ``build/ci/record.json`` when that record holds the hash of the same report
   (``.ci/run`` writes it), otherwise from HEAD, marked ``-dirty`` where an input differs.
   ``make docs`` writes every table and plot that a run can give, each under a visible line
   naming the run.

Flow bench blind to parasitics and unchecked endpoints
   The flow bench read the slacks and the route's violations, but neither the annotation report nor
   OpenSTA's unconstrained endpoints, so a net without parasitics or a data endpoint without a
   check passed unseen. ``sta.tcl`` now prints both between marks with their counts, and every path
   end between two clock domains. The bench fails on a loaded net without parasitics, an
   unconstrained data endpoint or a crossing timed as synchronous, at either corner. A driver with
   no load has no wire to annotate and is only counted, and so is the forwarded clock
   ``word_clk_o``. On the routed design the 115 such drivers are unused adder outputs,
   ``pwdata_i[31:24]`` and the clock tree's dummy loads. On the routed database of a flow run,
   OpenSTA with one synchroniser's bound taken out of the SDC gave one crossing timed as
   synchronous, and the old SDC with asynchronous groups gave three unconstrained endpoints. The
   bench failed on both.

Planted slip out of context
   ``tests/faults/flow_demux_delay.patch`` carried the ``d_i`` minimum input delay as context,
   so it stopped applying when that line moved to 238 ps (Divider and demultiplexer). It was made
   again against the new lines, and ``git apply --check`` takes every patch in
   ``tests/faults/`` on the working tree.

Model and logic
---------------

Linear pulse read high
   Superposing a linear pulse response over the lane's bits gave an eye 13 % (tt), 26 % (slow)
   and 9 % (fast) above a front-end transient over the same bits, because the CTLE limits. Each
   CTLE stage is now its measured small-signal response followed by its measured DC transfer
   (``model/frontend.py``), and the pattern eye is within 4 % of the lane's at every corner.

Boost at slow with the real bias
   ``benches/ctle_ac.sp`` feeds the CTLE an ideal 10 uA and gave 12.98 dB at slow. Fed from the
   bias block, as in the lane and the ``ctle`` bench, the boost is 12.03 dB, since the bias block
   gives 10.9 uA at slow. The row holds with 1.0 dB to spare, not 2.

Sampler decision memory
   The StrongARM remembers its last decision. After a one its threshold sits above the one after
   a zero, by 0.3 mV near code 0 at tt and 3 mV at slow, and by 3.5 mV at +-16 at tt and 18 mV at
   slow. With code -31 a large positive input read zero after a one, so that threshold could not
   be bracketed. The block runs give the mean of both thresholds, and where one is missing the
   other stands in (listed in ``sampler.unresolved``). Not fixed yet.

Signal detect with no filter
   A review of the sequencer found that one low sample of ``sig`` in tracking cost about 12 us of
   lost lock, and a ``sig`` that dropped once every 8 us kept the lane from locking, with no
   time-out ever firing. Lock is now dropped only after 16 low reference cycles in a row.

Window alarm taken from one sample
   ``vlow`` and ``vhigh`` restarted the band search on one sample, the restart counted no retry,
   and the alarm was read in step 3 as well, where a return to PFD mode can kick vctrl by 0.2 V
   for tens of nanoseconds. A stuck or chattering comparator cycled through steps 1 to 5 for
   ever without reaching the error state. ``vlow`` and ``vhigh`` now pass the same filter of 16
   samples in a row as ``sig`` (``logic/rx_level_filter.sv``), the alarm is ignored in step 3 and
   acted on from the trim on, and a window restart counts as a retry, as a time-out does. The
   logic-bench case ``stuck_vhigh_gives_up`` ends in the error state after three attempts.

Retries cleared at every lock
   The retry count cleared on entering tracking, so a window that trips right after each relock
   never reached the error state. It now clears after 125,000 reference cycles (1 ms) of
   unbroken tracking, so a few drift restarts over a die's life do not add up, while a
   comparator that trips after each relock does. The sequencer's timer grew from 15 to 18 bits
   to count the millisecond.

Logic bench blind to failure handling
   Four slips planted together in a copy of the RTL (lock window doubled, ``vlow`` dropped from
   the window alarm, data-lock time-out removed, hand-over on the rising reference edge) passed
   all 19 cases of the logic bench. No case reached a time-out, a retry, the error state or the
   back-off, and the bounds were several band steps and 100 us wide. The bench now has 30 cases:
   every time-out, retries and the error state with its back-off, the far end at +-800 and
   -1500 ppm, both sides of the fast window, a stuck ``vhigh``, the window filter and mask, the
   1 ms retry clear, and a check that ``sel_bb`` and ``icp`` change only on a falling reference
   edge. Every lock case holds 35 us, no retry, the picked band within half a step of 4.0 GHz at
   vmid and vctrl within half a band step of vmid. Each slip planted alone fails at least one
   case (the lock window doubled in length fails ten, ``vlow`` dropped fails ``band_end_low``).
   The 28 closed-loop cases run in two Icarus processes and the two sequencer cases as a third
   job, in 145 s of wall time and 285 CPU s (``python3 benches/logic.py`` on the working tree
   before commit e2a3585, on a shared machine).

``band_end_low`` was the bench's ramp
   The case was listed as a miss because vctrl never reached ``vlow``. At 0.3 %/us the ring had
   drifted 57.6 % after 192 us with vctrl at 0.252 V. At 0.6 %/us ``vlow`` trips, and the lane
   relocks on band 0. The ramp goes on after the first trip, since vctrl dithers across the trip
   at first and the filter needs 16 samples in a row. The case is off ``logic/bench/misses.txt``,
   which is empty, and its pending row is gone.

Lock time of live traffic read late
   ``traffic_from_start`` reported 41.8 us, read after 1,200 cycles of tracking and a register
   access. The lane locks on PRBS15 in 32.048 us like the lock cases, and the case now holds it
   to 35 us.

Divider started at the wrong phase in the model
   The loop model gave the first ``fb`` edge 32 VCO cycles after the reference edge that released
   ``div_rst``, with no ripple delay, and the logic harness cleared a five-bit counter whose top
   bit first rose after 16 VCO cycles, while the circuit's ripple stages kept any state (Divider
   and demultiplexer). The model now starts the divider at the next ``ck0`` rise after the release
   plus the ripple delay (180 ps at tt) and gives the first ``fb`` rise 32 VCO cycles later, and
   the harness passes ``div_rst`` through two synchroniser flops and holds its count at 17, as the
   circuit does. Every lock case still reads 32.048 us, since the sequencer judges the PFD over
   fixed windows of 256 reference cycles and the loop settles within them from either start.

Loop parked at the bang-bang detector's unstable point
   When the block files were regenerated with the pump's block run measured without the 1 Gohm
   shunt, its bang-bang up and down currents matched within 0.1 %. With them the model at fast
   and +300 ppm locked in 32.048 us and then made an error on every one of 20,358 bits
   (``python3 -m model.train tests/cases/blocks_fast.json 300 FOLDER --bits 20000``). The
   hand-over left the edge samplers 28 ps from the crossing, the loop first pulled in, then
   walked to the point where the edge samplers sit at the data centre and stayed there. -300 ppm,
   tt and slow were clean. Swapping one part of the file at a time showed the pump currents
   alone as the cause, scaling them by 0.3 to 2 % did not mend it, and the old currents (down
   1.4 % above up) did. Near that point the four ORed voting pairs fire both up and down in
   nearly every cycle, so the detector's gain collapses, and nothing in the noiseless model pushes
   the phase away. The circuit's ``bbpd`` ORs the same way, so the hazard may be real. The block
   run keeps the shunt, as every block run does, and with the files regenerated on it the same
   case tracks with 0 errors and 3.6 ps of dither. It stood open as ``bb_unstable_point`` until
   the model drew its decisions with noise and took the circuit's charge per vote: the pump's
   block run now goes without the shunt, and a loop started right on the unstable point leaves it
   within 100 cycles on every seed, even with all noise off, and the fast corner tracks at
   +300 ppm with 0 errors (model bench).

Clock crossings left unbounded
   The SDC declared ref, fb and the clk2g family as asynchronous groups, so the Gray counts, the
   ones count and the error snapshot crossing between them had no bound at all. Every path
   between the groups now carries a ``set_max_delay -ignore_clock_latency`` and a
   ``set_false_path -hold`` from one procedure, so the two can't drift apart. A bus is bounded by
   one period of its source clock, and the first stage of a synchroniser by one period of its
   own. Synthesis merges the top Gray bit with the binary count's, so the Gray bounds run from
   the source clock to the first synchroniser stage. ``sig_i``, ``vlow_i`` and ``vhigh_i``
   needed ``set_input_delay -clock ref 0`` as well, since with a bound alone OpenSTA still listed
   their first stages as unconstrained. A pattern that matches no register stops the SDC. In the
   flow bench's run on the working tree before commit 6910fcb (``python3 benches/flow.py``) the
   78 crossing endpoints kept at least 1.53 ns inside their bounds at slow.

Time-outs that never ended
   PFD and trim time-outs went back to step 1 without counting a retry, so a lane whose PFD could
   not lock looped forever. They now count into the same two retries as the data-lock time-out,
   and the error state follows.

Dither above its budget
   The timing budget took 3 ps for the bang-bang dither. The loop model gives 4.1 to 4.9 ps peak
   to peak at 0.5 uA over the corners and both signs of 300 ppm, so the timing margin now takes
   the model's figure. The margin stays above 0.5 UI.

Block runs over their time
   The plan gave the block runs about 2 CPU minutes a corner. They took 267 to 316 CPU s, of which
   the sampler threshold search at 14 codes took about 140 s and the ring about 110 s. The search
   now measures eight codes in short windows that read the threshold after a 0 and after a 1 in
   four cycles, and interpolates the other six, in 15 to 20 s. With five points on each VCO curve
   the block runs took 124 to 148 CPU s in the CI run of commit 21303f3. Nine points (see below)
   add 30 s of ring runs at tt and 46 to 48 s at slow and fast (the ring runs of the block runs
   timed alone, five against nine points, on the working tree before commit c23baef), about 370 CPU
   s over the model, lane and vco benches of a CI run.

Whole-lane operating point lost at tt
   Under signoff's header at tt, the lane deck's operating point failed: gmin stepping, source
   stepping and the transient start all gave up, with the bias core, the pump's disabled legs
   and a vwin node named in the log, while the same deck converged at slow and fast and by hand
   at tt. A ``.nodeset`` near the bias core's operating point (nb 0.27 V, pb 0.38 V), as the
   pump's block runs already had, brought it in at all three corners. Both ``.nodeset`` lines
   were later removed with the bias start-up that senses the core's own current (Bias, PFD,
   charge pump and loop filter). Without them the lane deck's operating point was found at tt,
   slow and fast by hand, with the start-up off. Under signoff at tt it came from source stepping
   after gmin stepping failed, and that failure came from the vctrl window of the working tree
   at the time (with the committed window, gmin stepping completed at tt and fast).

Straight segments on a bent VCO curve
   The reworked ring's curve bends strongly: on band 7 at tt its slope is 15.8 GHz/V from 0.26
   to 0.35 V and 8.4 GHz/V from 0.35 to 0.44 V. Straight segments between three points then read
   0.47 % low at 0.345 V, the lane started 3,900 ppm off the far end and lost 32 of 128 bits, and
   at -300 ppm the model's loop sat on the kink and slipped through every bit at tt. The curves
   now have five points (0.26 to 0.44 V in 45 mV steps), read through a monotone cubic, and the
   lane at tt starts 250 ppm off with 0 errors.

   Beyond 0.26 and 0.44 V the model extended each curve along its end slopes, and the vctrl
   window trips near 0.23 and 0.47 V, so both band-end cases of the logic bench ran on the
   extension. Below 0.26 V the ring's curve flattens rather than steepening. On band 6 at tt the
   extension read 7.2 % slow at 0.23 V and 22.1 % slow at 0.20 V, with a Kvco of 15.1 GHz/V,
   where the ring gives 6.5 GHz/V at 0.23 V and 2.5 GHz/V at 0.20 V. The block runs now measure
   nine points, 0.20, 0.23, 0.26, 0.305, 0.35, 0.395, 0.44, 0.47 and 0.50 V, so the straight ends
   serve only outside the control range. Kvco and the middle-60 % figures still come from 0.26
   to 0.44 V only. Each band's points are measured outward from vmid, upward first, since a ring
   run sizes its window from the slowest point of the same band so far. In rising order the
   0.20 V point was sized from vmid, found too few edges and ran again, and every later point
   then carried a long window. A cheaper order that starts each new vctrl from the nearest
   point's node voltages moved points by up to 440 ppm toward that point (against 135 ppm between
   two cold runs), so it was not used.

Start-up frequency of the reworked ring
   Started from its operating point, as the lane starts it, the reworked ring ran up to 0.2 %
   faster over its first cycles than its settled curve says, and the lane at fast lost 2 of 128
   bits in one run (start 2,065 ppm off the far end). The lane bench now runs the start-up ring
   at the model's vctrl and 2 mV above it and moves vctrl so that the start-up frequency meets
   the far end's rate (0.2 to 0.3 mV). The start error fell to 150 to 850 ppm, with 0 errors at
   every corner.

Bang-bang step with the higher Kvco
   With Kvco at 9 to 13 GHz/V a bang-bang vote through R1 = 8 kohm moved the clock about 2.4
   times as far as planned, the dither at +300 ppm reached 11 ps at tt, and the PFD loop's
   crossover rose toward a tenth of the reference. R1 is now 3.3 kohm, which puts both back near
   the plan's figures (dither 3 to 5 ps, PFD zero at 1.8 MHz, phase margin about 55 degrees by
   analysis).

Precision of printed figures
   Under signoff ngspice prints more digits than in a run by hand, so the block parameters of the
   two differ in the seventh digit and the loop model's dither moves by up to 0.6 ps between
   them. The files in ``tests/cases/`` come from runs by hand (``make blocks``), and the
   datasheet's figures from signoff runs.

Transient run twice
   A hand deck with ``.meas`` lines and ``run`` in its control block ran the transient twice in
   ``ngspice -b``. The ported ``benches/vco_bands.py`` ends its control block with ``quit``.

Boost adaptation from the data samplers' trim
   The logic was to pick the CTLE boost code by raising one data sampler's threshold with its trim
   while the bang-bang loop tracks, and counting the ones it loses, so that each code's inner eye
   would show where ones start to go missing. In the model (``python3 -m model.adapt --corner C``)
   the lowest PRBS7 one at the bang-bang sampling instant lies at 156 to 220 mV on the project
   channel at every code and corner, and at 108 to 154 mV on a 20 dB channel, against a trim
   reach of 119 to 129 mV. The CTLE limits near +-343 mV, so no code loses a one within reach and
   the count ties every code. A histogram of the samples with the VCO held off the data rate ranks
   edge slope rather than the eye (it would pick 10 on the project channel, where the pattern eye
   is best at 00). Not built. Adaptation needs about twice the trim reach on one sampler or the
   edge samples brought to the logic, both circuit changes. The attempt is listed in
   ``signoff/pending`` as ``boost_adaptation``.

Boost code 11 over-equalises the project channel
   The same model runs give the largest pattern eye at code 00 on the project channel (448 mV at
   tt against 327 mV at 11), and lanes run by hand at code 00 (the model and ``benches/rx.py``'s
   lane with the code set to 00, on the netlists of commit b663323) carried 128 bits with 0
   errors and opened the eye from 378 to 476 mV and from 0.64 to 0.81 UI at tt, from 375 to
   454 mV and 0.67 to 0.80 UI at slow, and from 358 to 476 mV and 0.72 to 0.81 UI at fast, at
   the same energy. The default stays 11, since code 00 gives 10.1 dB of boost at slow against
   the specification's 11 dB, and the crossed corners and mismatch runs were not made at 00.
   Register 1 sets 00 for a short channel (see the datasheet's CTLE boost code).

Channel
-------

Scaled L and C
   Scaling the line's own L and C down, with the rest of the delay in the T line, gave 0.6 to
   10 dB of error at 16 GHz with 16 to 32 sections. Fitting the delay-free line instead stays
   within 0.12 dB with 16 sections (``tests/test_channel.py``).

Skin sections only inside the band
   Corners only inside 10 MHz to 20 GHz missed the square-root law by 20 to 50 % at the band
   edges. The corners now come from a least-squares search, rounded to fixed log-spaced
   constants so the generated netlist is reproducible.

Termination and CTLE
--------------------

Calibration switch loss
   Series switches of 8 fins a gate cost 0.51 dB at 8 GHz at tt and 1.1 dB at slow, because
   with the gates at 0.49 V the NMOS half has only 0.21 V of drive. 32 fins a gate cost 0.075
   and 0.19 dB (``benches/ctle_ac.sp``, ``switch_loss_db``).

Boost short at slow
   The first sizes gave 10.2 dB of boost at slow. The stage-2 tails sat at 0.11 V and the switch
   loss took the high-frequency gain. A wider stage-2 pair (256 fins), a 4-fin reference diode
   and the larger switches gave 12.98 dB. More stage current did not help, since the switch
   pole was the limit.

Boost lost hot at low R
   With the slow process, 0.665 V and 100 C but R -15 % and C -10 % the CTLE gave 8.2 dB at
   8 GHz, and 10.6 dB with the fast process at the same supply and temperature, against 12.0 dB
   at slow (``benches/ctle.py`` on the crossed corners). The stage-2 tails sat at 0.10 V, in
   triode, and their output conductance shunted the degeneration. The bias current rises 1.4
   times there, and the input pairs are in moderate inversion, so gm times R fell. A stage-2
   pair of 512 fins a side lifts the tails to 0.14 V, and Cdegen2 of 360 fF moves the zero down.
   The boost is now 11.4 dB there and 13.4 dB at the fast process hot, and the ``ctle`` bench
   keeps both as rows. Capacitors alone, degeneration resistors 1.3 times larger, and wider
   stage-1 pairs or tails each fell short or over-equalised tt. The price is eye width: over the
   lane's bits the pattern eye is about 0.63 UI wide at slow, against 0.80 before.

Sampler operating point in the AC deck
   The AC deck's operating point failed with real samplers, since q and qb have no defined
   state in precharge. 1 Mohm from q to ground and from qb to vdd in the bench picks one.

Stage-1 offset
   Stage 1 has about 10 mV sigma of input offset (30 seeds at tt), against 2 mV in the plan.
   The split tails dominate: a tail mismatch dI appears as dI times Rs/2 at the input, and the
   tails sit near weak inversion. Doubling every tail only moved 12.6 to 11.7 mV at the output.
   Not fixed yet. At the samplers it is 11.2 to 13.5 mV sigma over tt, slow and fast in the
   ``sampler`` bench, and the trim covers it together with the sampler's own offset, so it stays
   in ``signoff/pending`` as ``ctle_offset`` against the plan's 2 mV.

Sampler and bang-bang detector
------------------------------

NAND latch too slow
   A NAND set-reset latch took 70 ps from clock to a falling q at 5 mV. It was replaced by a
   latch that drives q and qb from both StrongARM outputs at once, with weak keepers
   (48 to 50 ps, ``benches/sampler_ckq.sp``).

Trim cells on the main tail
   Trim cells sourced from the main tail gave only 0.25 mV a code, because the input pair's
   current lifts the tail and starves the cells. The DAC now has its own clocked switch between
   each integrating node and its cell rail, and both rails are cleared during precharge (an
   unselected floating rail first moved code +-1 the wrong way by 3 mV).

Raw offset
   The first sampler's raw offset was 38.8 mV sigma over 30 seeds, and three seeds lay outside
   its +-72 mV trim range. Mismatch on one group of devices at a time (seeds 1 to 8) gave 50 mV
   from the 3-fin latch NMOS, 19 mV from the 12-fin input pair and 12 mV from the trim switches.
   The latch NMOS is now 16 fins, the pair 32 and the tail 12, and the sampler alone is 13.6 to
   14.6 mV sigma over the corners (``benches/sampler.py``). With the CTLE's own 11 to 14 mV the
   offset the trim must cover is about 19 mV sigma.

Memory from the precharge
   A 24-fin latch with the old 1-fin and 2-fin precharge devices remembered 8 to 15 mV at code
   0, because the larger nodes did not reset within half a cycle. The output precharge is now
   4 fins. The trim pair's drains later nearly doubled the integrating nodes, and 3-fin
   precharge devices there left 3.7 mV of memory at code 0 and 19 mV at +-31 at slow; 6 fins
   bring it under 0.3 mV at the trimmed codes. 400 fF on the trim gates did not help, so the
   cause was the precharge.

Trim current against the pair
   The first DAC sank current from one integrating node, so its step was a race between the
   trim current and the pair and latch currents, and every device's mismatch moved it. Over 30
   seeds the step ran from 0.2 to 4.6 mV, three to eight seeds ended at code 31, and near the
   pair's steering limit a seed read one value for any input up to 400 mV. The row missed
   (19.6 mV at tt, 26.3 at fast). Larger tails compressed the reach to +-21 to 33 mV, stronger
   trims stuck on up to 5 of 6 seeds. The trim is now a copy of the input pair (32 fins, its own
   clocked 12-fin tail) on the integrating nodes, whose gates take a differential voltage from a
   resistor divider, so the step is a voltage ratio and no code can outsteer the pair. No seed
   ends at code 31 at any corner run, and the worst residual is about 5 mV.

Half-size trim pair compressed the upper codes
   A 16-fin trim pair with a 6-fin tail needed 220 mV of DAC swing and gave only 1.0 mV a code
   from 16 to 31, because it left its linear range long before the input pair. A full copy of
   the input pair with half the swing is linear within the measurement (3.3 and 3.4 mV a code
   below and above 16 at tt).

Switch resistance at code 0
   Every magnitude switch is on at code 0, so their sum sits between the two DAC taps and codes
   +0 and -0 differ. With 4-fin PMOS switches at 0.5 uA the split was 7.2 mV. The divider now
   runs at 0.25 uA with 8-fin transmission gates, and the split is about 3.5 mV, one step.

   The comment beside the divider said the lower switches are a tenth of a step. Measured from
   the segment drops at codes +0 to +31 with the clock low, the upper PMOS switches are 2.3 to
   2.4 kohm, the magnitude gates 1.1 to 1.3 kohm and the lower NMOS switches 18 to 94 kohm at
   tt (12 to 94 kohm over the three corners), since they sit 0.43 to 0.52 V above ground with
   vdd on their gates. At code +1 the lower switch is 94 kohm across a 7.5 kohm segment, so it
   shorts its segment only in part. The comment now says so. The DAC was left as it is, since
   its transfer is what the sampler bench measures and the logic trims against.

Kick onto the DAC nodes
   With 10 fF on the trim gates the integrating nodes kicked them through the pair's gate-drain
   capacitance, leaving up to 5 mV of memory at large codes and code 16 above code 15 at the
   fast process hot. 100 fF a side cured both.

Trim step over the seeds
   The step runs from 3.1 to 5.7 mV over the 30 seeds at each corner (mean 3.8 to 4.1 mV), so 6
   to 8 seeds exceed the plan's 4 mV. The nominal transfer is linear, so the spread comes from
   mismatch, which device was not found. A smaller full scale would take the weakest seed's
   reach under 4.5 sigma. Not fixed. Run again with the supply-step change of the sampler
   bench, the step exceeds 4 mV on 6 seeds at slow, 8 at tt and 18 at fast, so the count of 6 to
   8 held at slow and tt only. The row ``trim_step`` stays in ``signoff/pending``.

Trim moved by the supply
   The DAC's taps are a ratio of vdd, so a supply move after the trim moves every correction with
   it. The review estimated 2.9 mV for a code-15 correction at 5 % of supply. The ``sampler`` bench
   now holds each seed's code after the trim and measures the residual offset again at 0.95 and
   1.05 of vdd, with the bias, term and CTLE operating point and the CTLE offsets read at the moved
   supply (row ``sampler_offset_supply``, at most 10 mV). The worst seed moves from 4.83 to 6.29 mV
   at tt, 5.15 to 6.07 mV at slow and 5.03 to 6.52 mV at fast, and the largest move of any seed is
   2.0 to 2.6 mV (``signoff sim signoff/rx.toml sampler --corner C`` on the working tree before
   commit bc31f49). The 30 seeds need codes of at most 9, and the move grows with the DAC's share,
   so a die trimmed near code 31 would move about three times as far. The two supply steps add 72
   to 130 CPU s a corner. A capacitive trim, which the review suggested, was not tried.

Reference input that the trim never used
   Each sampler had an ``ib`` port with a diode on it, fed from one of four trim reference
   outputs of the bias block, and the trim DAC never used it. The four outputs drew 4 x 10 uA,
   28 uW. They are removed with the sampler's ``ib`` port, from every instance in
   ``rx_lane.sp``, the benches and the model's decks, and a test checks each instance against its
   cell's port count.

Aperture with the trim pair
   The trim pair's drains load the integrating nodes, and the aperture grew by 3 to 4 ps
   (15.8, 23.2 and 11.3 ps at tt, slow and fast), while clock to q fell (40.9, 58.3 and 30.5 ps
   at 10 mV).

Vote window
   With the bare phase as the window, a 5 mV decision on d(i+1) was valid only 12 ps before the
   window opened. The window clock is delayed by two inverters.

VCO and clock buffers
---------------------

Band drift from rails at the supply
   The first VCO starved its rails only lightly. A floor with its gate at vdd and a ceiling with
   its gate at vss carried most of the ring's current, so the ring ran on the supply. At tt, band
   8 and 0.35 V gave 4.56 GHz at 0 C and 0.735 V against 3.82 GHz at 100 C and 0.665 V (19.5 %),
   and at the hot extreme that band reached only 4.20 GHz at 0.50 V, so a band found cold could
   not hold 4.0 GHz hot (``benches/drift.py``). The ring now takes its current from vctrl through
   128-fin starving devices, with floor and ceiling cut to 16 fins. The same extremes now move the
   ring by 12.0 %, and a band that the drift bench's search at 0.35 V keeps needs 0.32 to
   0.44 V at the other extreme at every corner (entry below).

Drift margin against the wrong limits
   The drift row measured the held band's vctrl against the ends of the control range, 0.20 and
   0.50 V, while the lane restarts its band search where ``vwin`` trips. At tt the cold band held
   hot needs 0.444 V, and the old ``vhigh`` tripped at 0.4655 V clean with 24.8 mV sigma, so about
   one die in five would have restarted the band search in ordinary drift. ``benches/drift.py``
   now runs the vwin bench's 30 seeds at its own corner and takes the margin against the highest
   ``vlow`` trip and the lowest ``vhigh`` trip of any seed. The margin is 18.7, 26.9 and 56.9 mV at
   tt, slow and fast (``signoff sim signoff/rx.toml drift --corner C``, working tree before commit
   ef95ca4), and at tt 0.444 V lies about 7 sigma below the new window's mean ``vhigh`` trip. The
   seeds add about 38 CPU s at tt. They are read at the corner's own temperature and supply while
   the needed vctrl is at the far extreme, and the clean trips move by at most 4 mV between a
   locked corner and its crossed neighbour. The bench's band search holds vctrl at 0.35 V, where
   the chip holds vmid, so these margins describe the bench and not the chip, and the row is
   withdrawn (datasheet, VCO range and drift).

Ring stuck with a weak latch
   With the cross-coupled latch at 14 fins against 40 in the main inverters, the ring started in
   a static state at band 0 at tt, with each stage's two outputs equal. The four stages form a
   non-inverting loop for the common mode, which the latch must break. 19 fins oscillate at every
   band tried.

Band range too narrow with capacitors alone
   The band capacitors switch between about 2.5 and 1 times their off capacitance, and the
   inverters, latch and buffer inputs add fixed capacitance, so band 15 ran only 1.76 times band 0
   at tt. The corner spread at a fixed band and vctrl needs about 1.9 to keep bands 2 to 13.
   Binary weighted current legs beside the starving devices, switched by the band bits, give 1.98
   and even out the steps (4 to 5.5 % at tt).

Kvco doubled
   With the ring's current set by vctrl, Kvco rose from about 5 to 8.6 to 12.9 GHz/V over the
   corners. The row asks for at least 1.9 GHz/V, but the loops scale with it. On the loop model's
   test table a PFD step undershoots by 0.43 of the step at 12 GHz/V against 0.27 at 5 GHz/V, and
   the bang-bang dither grows from about 3.5 to 8 ps. Slvt starving devices at half the fins
   gave 7.8 GHz/V but 15.9 % of drift with only 13.4 % of fine range above 0.35 V, so every lower
   Kvco tried lost the drift row. The timing margin takes the larger dither.

Settling at low control voltage
   With the rails' 1 pF and less current, the ring settles more slowly at 0.20 to 0.26 V. Ring
   runs that log "period still moving" run on from their end, up to three times.

Varactor bands spanned too little
   (first VCO) A FinFET varactor keeps about 40 % of its capacitance when off, so bands switched
   between vctrl and vdd spanned only 1.12 times. Band capacitors are now switched between the
   rails.

Kvco too low on the low bands
   (first VCO) With varactor-only tuning Kvco goes as f squared over the bands, leaving the low bands far
   below 1.9 GHz/V. vctrl now also starves the ring through shared head and foot rails, which
   gives every band about the same fractional Kvco (4.3 to 6.9 GHz/V).

Duty with footer-only starving
   Starving the footer alone lifted the ring's low level and the buffers' duty fell to 44.7 % at
   0.20 V. A PMOS header mirrored from a vctrl sense device keeps the swing centred (49.8 %).

Phase skew from unequal loads
   One inverter per phase skewed the phases by 1.3 to 2.6 ps under unequal loads. Two-stage
   buffers and dummy capacitors that match each output to ck0 bring it to 0.07 ps.

   The dummies were ideal capacitors of 2 fF and 1 fF times cscale, while the pins they stand for
   are gates. At slow cscale grows while gate loads shrink, so the odd phases were overloaded by
   0.53 fF at tt and 0.9 fF at slow, and the spacing error with the lane's loads reached 1.27 ps
   at slow. Three gate dummies were tried. Inverter copies loaded by the pins' fanout matched the
   charge within 0.3 % and the timing exactly, but drew 54 uW at tt. Gate pairs matched on charge
   left the odd phases 0.22 to 0.31 ps late, since a pair with its drains on the rails takes
   49.5 % of its charge before mid supply and the demux, bbpd and div32 pins 38.5 to 43 %. Gate
   pairs sized on timing, 12 NMOS and 12 PMOS fins on each odd phase and 5 and 6 fins on ``ck2``
   to ``ck6``, were kept. They draw no supply current and leave the spacing within 0.02 ps and the
   duty within 50 +- 1 % at tt, slow and fast with the lane's own cells on the phases
   (``benches/clock_phases.py``, a hand bench, 126 CPU s at tt).

Divider and demultiplexer
-------------------------

Lane 0 a cycle behind
   The first demux retimed div2 with ck delayed by 6 gates. div2 then changed 11 ps after lane
   0's delayed clock, lane 0 took the divide state one cycle after lanes 1 to 3, and every word
   failed. 12 gates put the div2 change between lane 3's and lane 0's delayed edges
   (``benches/startup.py``).

Lane-select chain slowed by wire load
   With the twelve 1-fin gates, about a third of each gate's load was its wire capacitor. With
   cwire doubled to 0.3 fF (``make wires``) the chain got 41 ps slower at slow while div32's clock
   to div2 got 12 ps slower, so div2 changed 7 ps before lane 3's delayed edge. Demux 3 took the
   wrong divide state and the slow lane made 19 errors in 128 bits with a 374 mV eye. The chain is
   now the same 1-fin inverter on ck and seven 2-fin inverters, the inner six loaded by a 7-fin
   dummy NMOS and PMOS pair whose gate capacitance sets most of the delay. It now slows with the
   wire by 8 to 16 ps per 0.15 fF against 6 to 12 ps for div32, and div2 stays at least 21.6 ps
   inside the window at tt, slow and fast with 0.15 and 0.3 fF (``benches/startup.py``, both
   start states). Since the window is 62.5 ps wide at every corner while the chain's delay scales
   with the corner, both sides cannot stay at 31 ps. Eight variants were compared (1-fin stages
   with 2-fin dummies, 2-fin stages with 4- to 8-fin dummies, five to nine stages); 6-fin dummies
   left 16.6 ps and 8-fin ones 19.8 ps on the worst side. The dummies cost about 7 uW a demux.

Only the first divide stage was reset
   ``div_rst`` cleared the first divide-by-2 alone, and the four ripple stages kept whatever they
   held, so after a reset ``fb`` came up at any of 32 phases. The ripple stages are positive-edge
   flops clocked by the stage before, so the count runs down, and cleared to all zeros the first
   toggle wraps it to 31 and ``fb`` rises at once. The ripple stages are now a settable flop,
   ``div32_set_dff``, whose master inverter is a NOR with set and whose slave output inverter is a
   NAND with its complement. The synchronised ``div_rst`` clears the first stage and sets the other
   four. The count starts at 30, so ``fb`` falls 16 and first rises 32 ``ck0`` cycles after the
   first ``ck0`` rise that sees ``div_rst`` low, the two synchroniser cycles included. Set forces
   the state whatever the clock does, and nothing ratioed fights. The ``divider`` bench starts
   every flop at 0 and at 1 and counts 32 in both cases at tt, slow and fast (row
   ``divider_first_fb``). The demux window moved by 0.03 ps with the new stages.

Demux window without margin
   The demux outputs' window was measured only by hand (``benches/startup.py``, changes 248 to
   250 ps after the ``clk2g`` rise) against a minimum input delay of 250 ps on ``d_i`` in the SDC, so
   the logic's hold check had no margin. The ``divider`` bench now measures the window under
   signoff from both divider start states, reads the ``clk2g`` period and both ``d_i`` delays from
   ``logic/flow/constraint.sdc``, and checks three captured words against the PRBS7 stream. The
   earliest change is 248.4 to 248.5 ps at tt, slow and fast, and the SDC's minimum is now 238 ps,
   10 ps under it. The hold margin is 10.4 to 10.5 ps and the setup margin 99.6 to 100.0 ps
   (``signoff sim signoff/rx.toml divider --corner C``, working tree before commit 7b26bd7).
   Against the old 250 ps the hold margin was -1.5 to -1.6 ps. The window decks use a 2 ps step,
   since 3 ps moved the window by up to 0.35 ps, and the count decks 5 ps.

Bias, PFD, charge pump and loop filter
--------------------------------------

Leg enables without replicas
   PFD-code currents were 5 to 10 % low with 7.7 % mismatch, because the enable switch in each
   leg had no copy in the mirror inputs. Always-on copies brought tt mismatch to 3.0 %.

PMOS switch drop at slow
   At 0.665 V with vctrl at 0.44 V a 6-fin PMOS switch dropped too much at 40 uA (9.2 %
   mismatch). Switches of 12 fins (P) and 8 fins (N) gave 4.3 %.

Stalled edges on bare nets
   The first PFD or BB edge stopped with "timestep too small" where the nets between blocks had
   no capacitance. Every net between blocks carries its wire load in the parent.

Mismatch of the pump
   The first pump's sources ran near weak inversion, and with random threshold offsets it gave
   100.7 % (BB) and 29.6 % (PFD) at slow over 30 seeds (``benches/cp.py``). Every current source
   is now one large sram device at about 0.43 nA a fin over an ideal resistor (x rscale) that
   drops 0.1 V at slow. A threshold offset then moves a current by dVt / (1/(gm/I) + V_R) instead
   of dVt times gm/I, and at slow a millivolt moves a source by 0.75 % instead of 3 %. A bang-bang
   leg has 1280 fins (0.63 % of its current at one sigma), a 10 uA PFD unit 25,600. A replica
   source and sink at 10 uA meet at one node, and a five-transistor amplifier (2 pF on vbp) drives
   the PMOS gate until that node equals vctrl, so the sources follow the sinks. Its offset (about
   13 mV sigma) moves the balance by 0.034 %/mV. Per point that is about 1.0 % sigma for the
   bang-bang current on top of the clean die's 2.0 %, of which 0.6 % is the source and sink of
   the leg, 0.4 % the disabled legs and the rest the off PFD switches. The slow corner gives
   4.91 % with BB the worst (seed 1017 at 0.44 V), tt 5.82 % and fast 5.15 %; the row holds at
   slow only, as the specification sets it. Attempts, worst over 0.26 to 0.44 V:

   ====  ==========================================================  =====  ========  ========
   try   pump                                                        seeds  BB %      PFD %
   ====  ==========================================================  =====  ========  ========
   1     degenerated nfin=4 sources, replica servo, 128-fin inputs   3      4.9-5.7   1.1-1.9
   2     degenerated 2-stacks, diode reference, no servo             4      4.1       8.6-10.3
   3     try 1 at nfin=32, 16-fin servo inputs                       30     7.36      3.15
   4     try 3 with the enables on the drain side                    4      13.4      3.1
   5     try 3 with 100 Mohm on disabled legs, smaller PFD switches  30     5.72      1.55
   6     try 5 at half the density                                   30     4.91      1.49
   ====  ==========================================================  =====  ========  ========

   Those figures came from a bench that started every seed from the clean die's node voltages,
   with a ``.nodeset`` on the bias and 1 Gohm from every node to ground (``rshunt``). The shunt
   alone moved the clean die's bang-bang mismatch at tt from +0.53 % to -2.12 % at 0.44 V, and
   10 Gohm still moved it by 0.4 %. The bench now runs with none of the three, and each case finds
   its operating point from nothing. With the ties replaced by switches (below), the clean die's
   bang-bang mismatch at tt is -0.04, -0.06 and -0.10 % at 0.26, 0.35 and 0.44 V. The worst of
   the 30 seeds, over both currents and 0.26 to 0.44 V, is 3.39 % at tt, 3.18 % at slow and
   3.76 % at fast, always at the bang-bang current, and 3.92 % at fast_high_rc
   (``signoff sim signoff/rx.toml cp --corner C`` on the working tree before commit c51bfb2, and
   ``python3 benches/cp.py --corner fast_high_rc`` by hand). The committed pump and bench had
   given 4.91, 5.82 and 5.15 % at slow, tt and fast. The worst die at tt, seed 1018, carries 59 %
   of the nominal bang-bang current, since the bias block's reference spreads widely over the
   seeds, and the resistor drop that damps the threshold offsets shrinks with the current.
   Attempts on the new bench, worst of 30 seeds at tt over 0.26 to 0.44 V:

   ===  ================================================  =======  ===========  ==========
   try  pump and bench                                    worst %  lost at 0 C  clean BB %
   ===  ================================================  =======  ===========  ==========
   0    as committed, old bench                           5.82     not run      2.12
   1    every leg held at its rails (2 seeds)             4.55     not run      2.92
   2    every leg held to its sum node, new bench         2.97     7            0.82
   3    try 2 on the bias with the new vmid section       4.92     7            0.82
   4    try 3 with a 25 uA follower tail in PFD mode      4.92     0            0.83
   5    try 3 with 10 Gohm of rshunt in the bench         5.63     1            1.26
   6    try 3, 45 uA tail, wider follower pair and loads  4.92     0            0.83
   7    try 6 with drain switches on bb1 and bb2          3.38     0            0.10
   8    try 7, follower pair and loads as before (now)    3.39     0            0.10
   ===  ================================================  =======  ===========  ==========

   Tries 2 and 3 differ only in the bias block, whose vmid section moves every later random draw
   of a die. The clean figures of tries 0 and 1 carry the old bench's 1 Gohm shunt. Try 4
   converged but left the replica's dummy at 0.04 to 0.08 V for a lone up, so the tail went to
   45 uA (40 uA of boost on the 5 uA tail). The wider follower pair and loads of try 6 held the
   dummy somewhat closer but slowed the follower in bang-bang mode, and the charge of a single
   62.5 ps vote at 0.35 V grew from 80 to 129 aC up and from 19 to 61 aC down
   (``benches/cp_bb_charge.sp`` at tt), so try 8 keeps their old size (78 and 16 aC, against 86
   and 24 aC on the committed pump).

Disabled legs must not float
   The first runs of ``benches/cp.py`` lost the DC sweep near 0.32 V at tt, fast and 0 C
   ("timestep too small"), because the source nodes of the disabled legs floated behind their off
   enables. 100 Mohm (x rscale) from each enable's node to vdd holds them and cuts a disabled sink
   off. Tied to vss instead, a disabled sink drew 5 nA from the bang-bang sum.

   The twelve ties were a simulator aid written into the circuit, and not a harmless one. At tt
   each let 2.5 to 3.7 nA into its leg, and the bang-bang ones reached the sum nodes through the
   disabled devices. They are gone. On the PFD legs and ``bb0`` a 1-fin lvt hold switch ties a
   disabled leg's source node to its core's sum node. It is driven by the enable of the other
   polarity, which every leg already had, so the disabled device sits at zero drain-source
   voltage and nothing floats. ``bb1`` and ``bb2``, off in the lane's code 000 beside ``bb0``,
   still leaked through their junctions on the sum nodes with hold switches, 24 to 38 pA per
   64-fin unit at 0.44 V and 3.7 nA on the sink side. The replica has no such devices, so the
   servo could not see it, and it gave the clean die's bang-bang mismatch a slope of -0.07 % at
   0.26 V to -0.83 % at 0.44 V. These two legs now switch at the drain (2 fins, as the
   bang-bang steering switches, lvt until the entry below) and keep their source enables on, so the leg's series drop still
   matches the replica's, and an open leg pulls its drain to its own rail. Held at the rails
   instead, the disabled legs drew about 2 nA backwards out of the sum nodes, since a device whose
   source sits at the far rail conducts from the sum-node side once its gate is near that node.
   None of the switches draws static current.

Leakage of the open bang-bang legs
   The ``cp`` bench's 30 seeds stopped at 3.89 % at slow, but over seeds 1001 to 1300 the
   bang-bang code read 6.51 % on seed 1261, 5.72 % on 1165, 5.59 % on 1285 and 5.06 % on 1037
   (row ``cp_mismatch_bb_tail``, added for it, ``signoff sim signoff/rx.toml cp --corner slow``
   on commit 9326559), and 1.37 % on the clean die. By hand at slow, with the offsets kept on one
   group of devices at a time and vctrl at 0.26 V, seeds 1165 and 1285 read 6.03 and 5.70 % with
   offsets on ``bb1`` and ``bb2`` alone, the two coded legs that code 000 leaves open, and within
   0.3 % of the clean die with offsets on the servo, the replica, the cascodes, the steering
   switches or the follower alone. Seed 1261 read 3.14 % with offsets on ``bb0``'s source and
   sink alone and 2.01 % with the bias block's alone, which lowers its current to 57 % of nominal.

   An open coded leg stays biased and pulls its drain to its own rail, so its drain switch holds
   the rail against the sum node with no gate drive. As 2-fin lvt devices the two PMOS switches
   leaked 4.0 and 4.1 nA into ``pcore_bb`` on the clean die and the two NMOS ones 1.5 nA each out
   of ``ncore_bb`` (DC by hand at slow, 0.26 V). The leakage grows tenfold for about 80 mV of
   threshold offset, and on seed 1165, whose PMOS switches drew offsets of 63 and 39 mV, they
   leaked 23.5 and 12.8 nA, 6 % of the up current. The replica has no such switches, so the servo could not see it. The four drain
   switches are now sram devices, the kit's highest threshold, and leak 0.19 nA each (PMOS) and
   0.02 nA (NMOS) on the clean die, and the PMOS pair 1.3 and 0.6 nA on seed 1165. Closed, they carry the coded
   currents as before: at tt and 0.35 V the eight codes give 0.507, 1.010, 1.510, 2.011, 10.21,
   20.41, 30.60 and 40.77 uA of up current (0.508, 1.011, 1.512 and 2.013 uA for the first four
   with lvt switches, DC by hand). It was the first attempt.

   ``signoff sim signoff/rx.toml cp --corner slow`` on commit f45a19f: the worst of seeds 1001 to
   1300 is 3.20 % (seed 1261 at 0.26 V), the worst of the 30 seeds 2.57 % at the bang-bang code
   and 1.96 % at the PFD code, the clean die 0.53 % and 0.25 %, 1768 CPU s on a loaded machine.
   By hand over the same 300 seeds, with the bench's dies and decks run from a script outside the
   project, the worst die reads 4.04 % at tt (seed 1261, median 1.07 %) and 4.16 % at fast (seed
   1018, median 1.12 %), though the row holds slow alone. Seed 1261 keeps the 3.2 % of its
   ``bb0`` legs and its bias. The vote charge is unchanged at tt (0.0645 fC, ``signoff sim`` of
   the ``votes`` bench).

   The bench's second run of the 30 seeds at slow's process, supply and R/C but 0 C reads 5.22 %
   at the bang-bang code on seed 1003 at 0.44 V, before the mend as after it (5.21 %). From the
   bias block's spread that die carries 0.69 uA at 0.35 V, 1.8 times the clean die's 0.39 uA
   there (by hand), so its resistors drop about 0.13 V and its up source runs out of headroom at
   the top of the range. No row holds the pump cold beyond the seeds it loses, and the item
   stands open as ``cp_cold_top`` in ``signoff/pending``.

Operating point with very large multipliers
   With nfin=4 and m of 3200 or more, ngspice found no operating point. The same fins written as
   nfin=32 or 64 with m up to 800 converge in about a second.

Gate leakage on vctrl
   A servo amplifier with a 128-fin input pair and a 128-fin follower leaked 8.5 nA from vctrl at
   slow, 1.5 % of the bang-bang current. Both now have 16 and 8 fins.

Displacement current in a ramped vctrl
   ``benches/cp_iv.sp`` ramps vctrl at 0.1 V/us, so about 15 nA of displacement current adds to
   the down reading and subtracts from the up reading, 5 % at 0.5 uA. ``benches/cp.py`` holds
   vctrl in a DC sweep.

No operating point for two seeds when cold
   At SS and 0 C (seed 1006) and at FF, 0 C with R +15 % (seed 1029) the bang-bang down case of
   ``benches/cp.py`` finds no operating point, with smaller sweep steps, without gmin stepping or
   from a transient start. The trouble sits in the bias core, which converges on its own. Not
   fixed; the locked corners are not affected.

   The bias was not the cause. On the bench without start points, 7 of 30 dies at tt and 0 C
   found no operating point in the PFD up case, and so did the same deck with an ideal current
   in place of the bias. A lone PFD up steers the sink core's 40 uA into the replica's dummy, and
   the follower could carry only its 5 uA tail, so the dummy fell to 12 mV and the idle core went
   deep into triode. A 40 uA boost tail, enabled in PFD mode and built at the PFD legs' density so
   that it follows the PFD current, lets every die at 0 C converge. It costs 40 to 60 uA of supply
   current in PFD mode at tt (207 uA against 146 uA with up alone at 0.35 V, bias included) and
   nothing in bang-bang mode. Newton now gets 200 iterations a sweep point, since at 50 dies at
   0 C fell back to gmin stepping between two points and lost the sweep, and a case that loses
   its sweep from 0.26 V is swept again from 0.44 V (seed 1025 at slow and 0 C needed it in an
   earlier try, none of the final runs did). The ``cp`` bench runs the 30 seeds again at 0 C with
   the corner's process, supply and R/C (row ``cp_cold_operating_point``). No die was lost at
   tt, slow or fast, and the worst at 0 C was 3.89 % at tt and 4.03 % at slow (fast is at 0 C
   already).

   Still open, the follower does not hold the dummy at vctrl for a lone PFD pulse. On the clean
   die at tt the dummy sits at 0.05, 0.13 and 0.29 V with up alone and at 0.40, 0.47 and 0.56 V
   with down alone, for vctrl at 0.26, 0.35 and 0.44 V. The DC mismatch is not affected, but the
   idle core leaves saturation during a lone pulse and must recover at the next. A follower able
   to carry the PFD current would mend it.

Hand pump decks stop early
   ``benches/cp_hold.sp`` stops with "timestep too small" at the release of ``hold_mid`` (1.506 us)
   and ``benches/cp_bb_charge.sp`` at 24.5 ns, by hand at tt on the working tree before commit
   c51bfb2 and on the committed pump and bias before it alike, with Gear as well. Up to the stop
   ``cp_hold.sp`` reads a hold error of -0.22 mV and ``cp_bb_charge.sp`` 78 aC and 16 aC for a
   single 62.5 ps up and down vote at 0.35 V. Not mended. ``benches/cp_iv.sp`` was not run again.

PFD bench operating point when cold
   ``benches/pfd_tran.sp`` failed its operating point at SS, 0.665 V and 0 C, since gmin and
   source stepping gave up at the bias block. The deck now sets rshunt=1e9, as the lane decks do.

Bias start-up threshold
   The bias current is proportional to T/R and falls to 7.8 uA at SS, 0.665 V and 0 C, below the
   fixed 9 uA at which ``benches/bias_startup.sp`` read the start-up time. It now reads 90 % of
   the settled current. Over the crossed corners the current spans 7.8 to 15.1 uA, while the
   locked corners, which pair hot with high R and cold with low R, see only 10.0 to 11.2 uA.
   Under mismatch the core current spreads much further (below), so ``benches/bias_start.py``
   takes a die as started when its core carries more than 1 uA, a tenth of nominal, at the end of
   a supply ramp. A die that started reads 2.3 uA or more and one that never started reads
   leakage.

Start-up left on by an offset
   The start-up gate was pulled up by a chain of six 1-fin PMOS with their gates at vss and
   pulled down by an 8-fin copy of the core's reference device. The chain sank 4.9 uA at tt and
   7.4 uA at fast against the 10 uA that the copy carries, so an offset of about 2 sigma of the
   copy (10.6 mV sigma, in weak inversion) took the margin away, and the start-up device pushed
   current into the core while it ran. Over 30 seeds at 0 C and 100 C it stayed on in 8 dies at
   tt, 4 at slow and 10 at fast, with up to 4.9 uA at fast (the start-up bench below, run on the
   old block with the trim outputs cut out). Now a 2-stack PMOS copy of the core current drives
   1.5 Mohm into an inverter that drives the start-up device. With the core off the copy carries
   only leakage and the start-up pulls the PMOS gate down. Once the core conducts, the copy lifts
   its node to within a few mV of vdd and the inverter holds the start-up's gate at 0 V. The trip
   lies at 0.19 to 0.28 uA of copy current, 1.7 to 2.5 % of the clean core current over the five
   corners, so the start-up would stay on only if the copy fell about 40 times below the core, an
   offset of about 12 sigma of the mirror pair. The copy mirrors the diode branch, which carries
   the start-up current too, so the loop also senses the start-up's own kick. The static cost is
   the 0.38 to 0.57 uA in the resistor, against 4.9 to 7.4 uA before.

   ``benches/bias_start.py`` ramps the supply from 0 V to vdd in 1 us from an operating point at 0
   V, with no .nodeset or .ic, and reads the clean die and seeds 1001 to 1030 at 0 C and 100 C
   after 1.8 us. No die fails to start and none keeps its start-up on at tt, slow and fast (rows
   ``bias_start_failed`` and ``bias_start_startup_on``), nor at the crossed corners fast_hot,
   slow_low_rc and fast_high_rc. The largest start-up current is 1.1 to 2.8 nA and the slowest
   start takes 0.92 us to 90 % of the settled current
   (``python3 benches/bias_start.py --corner C``, working tree before commit 3e1aa8c). The bench
   takes 12 to 13 CPU s a corner under signoff.
   With the start-up device removed, the core still starts from a dead state at all five corners,
   from leakage and its loop gain of 8 at low current, so the start-up is kept for slow supply
   ramps and for the operating point of large decks.

Start points on the bias in the decks
   The lane deck and the pump's block runs carried a ``.nodeset`` on the bias core, since their
   operating points failed without it (Model and logic). With the new start-up both are gone.
   The pump's block runs find their operating point at tt, slow and fast, at tt and slow at 0 C
   and at fast at 100 C, and so does the lane deck at tt, slow and fast with the start-up off.

Unused outputs of the bias
   Four of the bias block's six outputs fed the samplers' ``ib`` ports, which nothing used
   (Sampler and bang-bang detector). With them and the old start-up's chain gone, the block draws
   55 uW at tt, 53 uW at slow and 67 uW at fast with a diode on each of its two outputs, against
   94 uW at tt before.

vmid over the supply and temperature box
   vmid is 0.325 V at SS, 0.665 V and 0 C, 25 mV below 0.35 V (``benches/bias_startup.sp``). A
   supply divider with a PTAT share can be balanced only along one line of the box, and it spans
   about 0.325 to 0.384 V over the whole of it. Not fixed, since holding +-10 mV needs a
   bandgap-style sum. The band search still places 4.0 GHz near vmid, well inside the middle
   60 %, but vwin's thresholds follow vmid (below).

   vmid now keeps the 20 uA PTAT copy and a divider to vdd and vss (18.8 and 13.6 kohm), and adds
   9.1 kohm into a diode-connected rvt NMOS of 256 fins. The diode's Vgs, deep in weak inversion,
   falls with temperature as the PTAT share rises, and the supply share drops from 0.37 to about
   0.25. Its source resistance stays at 4.5 kohm. vmid reads 0.3508, 0.3496 and 0.3572 V at tt,
   slow and fast, and 0.3426 to 0.3581 V at the four crossed corners, so every one holds
   +-10 mV (``benches/bias_startup.sp`` by hand with each corner's header, on commit d42d25a at
   the locked corners and on the working tree before commit 3e1aa8c at the crossed ones). Three
   attempts led there:

   1. The core's own nb as the falling term. The Vgs of the 8-fin lvt at its PTAT current falls
      only 0.17 to 0.2 mV/K and differs by 19 mV between SS and FF at 100 C. slow and fast_hot
      share supply and temperature, so any weight on nb turns that 19 mV into error.
   2. A separate diode branch, searched over flavour, 4 to 1024 fins, a PTAT copy of one to four
      times and the three resistors (Nelder-Mead on the circuit at the seven corners). rvt at 256
      to 512 fins with a double copy gave +-7.7 mV, and the rounded values +-8.1 mV. The limit is
      the pair fast_hot and slow_low_rc, which differ only by process and R, so the diode's
      process spread is what is left. Adopted.
   3. A linear programme over the whole box (tt, SS, FF and the two RC crossings, each at 0.665,
      0.7 and 0.735 V and 0, 25 and 100 C) with the supply share, the PTAT current and the
      diode's Vgs as terms. No weighting does better than +-17.5 mV, and vdd/2 alone reaches that.
      The adopted design spans 0.331 to 0.381 V over the box (the old one 0.323 to 0.390 V), worst
      at SS, R -15 %, 0.735 V and 100 C.

   Over the 30 seeds vmid spreads 0.28 to 0.42 V, from the core current below. The row
   ``vmid_crossed`` is gone from ``signoff/pending`` and ``vmid_spread`` stands in its place,
   since neither the box nor the seeds hold +-10 mV.

Reference current spread over the seeds
   Over seeds 1001 to 1030 at 0 C and 100 C the core current runs from 2.3 to 25 uA at every
   corner, about 30 % sigma. The 1:8 pair gives only about 64 mV of Vgs difference at 0 C against
   11 mV sigma of offset between its two devices, and the weak-inversion PMOS mirrors turn their
   offsets straight into current ratio errors. Every block biased from the core sees the spread,
   among them the CTLE's tails, the pump's currents and vmid. A trial with every core and mirror
   device four times wider and Rref unchanged gave 4.7 to 17.0 uA and vmid 0.313 to 0.382 V over
   the seeds at tt. It was not adopted, since it changes the core's sizes. Open, under
   ``vmid_spread``.

Signal detect and vctrl window
------------------------------

Clocked window comparator
   A four-input StrongARM on ref met both vwin thresholds at tt, but decks of 33 mismatch copies
   stopped with "timestep too small" near the ref edges. An output flip-flop on ref, static or
   TSPC, made the operating point fail. vlow and vhigh are now continuous, and the logic's
   two-flop synchronisers sample them on ref, as they do sig. The rebuilt window below is
   continuous too, and the logic now also takes either alarm only after 16 samples in a row
   (Model and logic).

Window spread under mismatch
   With 7-fin mirror loads the low threshold spread 27 mV sigma. Pairs and mirrors of 48 and 64
   fins give 12 to 15 mV for vlow and 16 to 26 mV for vhigh (``benches/vwin.py``, 30 seeds), and
   2 to 4 seeds never raise vhigh below 0.66 V, since the mirror and the weak-inversion tails
   together move the trip beyond what the vctrl pair can steer. A resistor-loaded first stage and
   a degenerated mirror spread wider. Not fixed; the high side needs its mirror and tails out of
   weak inversion, or a trim.

   The cause was the high comparator's two input pairs summed into one mirror. Pair b weighed
   (tap - vmid) by 4/3 against pair a, so the trip was 4/3 of vmid, but the mirror carried both
   pairs' currents and its offset reached the input multiplied by the summed transconductance
   over pair a's, about 2.5. The window was rebuilt (next entry).

Window comparator rebuilt
   Each comparator is now one input pair against a threshold made as a voltage. A self-biased
   core holds its current at VGS(sram) - VGS(slvt) of two NMOS devices at a 3:1 fin ratio. The
   kit's flavours differ only in gate work function, so the step is about 0.207 V at equal
   density and moves by under 2 mV over process, 0 to 100 C and supply, and three times the sram
   fins take nVt ln 3 off it, which cancels its remaining rise with temperature. The core runs
   8 uA through 1024 slvt and 3072 sram fins, with 256-fin PMOS mirror devices in 2-stacks over
   0.1 V of degeneration, and the current runs through a 32.4 kohm string whose taps (0.257,
   0.238 and 0.228 V at tt) are ratios of the step, so rscale drops out. The high comparator's
   pair puts vctrl on an sram device against the top tap on an slvt device, 512 fins a side, so
   it trips one work-function step above the tap. The low comparator is an lvt PMOS pair against
   the bottom tap. Both have lvt mirrors with degeneration and lvt second stages. A 1-fin sram
   device from vmid starts the core, and vmid sets nothing else.

   Over seeds 1 to 30 the trips spread 3.9 to 4.0 mV sigma for ``vlow`` and 3.5 to 3.6 mV for
   ``vhigh`` at tt, slow and fast, against 12 to 26 mV before, and every seed trips inside 0.21
   to 0.25 V and 0.45 to 0.49 V at the three locked and the four crossed corners. The clean trips
   lie within 2.5 mV of 0.23 and 0.47 V (``signoff sim signoff/rx.toml vwin --corner C`` and
   ``python3 benches/vwin.py --corner C`` for the crossed corners, working tree before commit
   ef95ca4). New rows ``vwin_low_seeds`` and ``vwin_high_seeds`` allow no seed outside. The block
   draws 18.4 uW at tt against 4.6 uW before. Attempts:

   1. Core at equal sram and slvt density with single PMOS mirror devices. The taps moved
      12.5 mV over five corners, 9 mV high when hot, since the mirror's drains sat up to 0.17 V
      apart and the step itself rose with temperature at that density. A resistor now sets the
      copy's drain near the diode's, and the 3:1 ratio cancels the rise (3 mV over five corners).
   2. Start-up by a 4 Mohm pull-up and a sense device, hysteresis by full transmission gates on
      both sides. The block's operating point failed at some corners and vctrl values in the
      transient fallback. The start-up now comes from vmid through one sram device, and the bench
      opens the hysteresis loop.
   3. 256-fin pairs, 64-fin core mirror devices and a 2 uA core gave 6.2 and 6.4 mV sigma at tt.
      Mismatch on one group of devices at a time showed the core's PMOS mirror giving 4.7 mV of
      the top tap's 6.2 mV. Doubling the pairs and loads alone changed nothing, and the core at
      four times the fins and the current (the same densities, so the same temperature
      behaviour) took the tap's sigma to 3.1 mV.
   4. slvt loads and second stages. At slow 4 of 30 seeds tripped ``vhigh`` below 0.45 V
      (0.4236 V worst), since an slvt PMOS at SS and 100 C conducts with VSG near zero and the
      second stage switched while the mirror load was still in triode. lvt loads and second
      stages on both sides mended it (that seed now trips at 0.4655 V).
   5. Hysteresis on ``vhigh`` (next entry).

No hysteresis on ``vhigh``
   The low comparator switches its reference to the tap 10 mV above while ``vlow`` is high, which
   gives 10 mV at every corner (9 mV on the worst seed). The same on ``vhigh`` broke the lane's
   operating point (a transient start of the lane deck at vctrl 0.35 V, "timestep too small"),
   at one locked corner or another:

   ==========================================================  =========  =========  =========
   vhigh hysteresis                                            tt         slow       fast
   ==========================================================  =========  =========  =========
   reference tap switched by vhigh and its complement          converged  failed     converged
   the same, pass gates driven from the second stage           converged  converged  failed
   mirror swapped so that one inverter drives vhigh            failed     failed     failed
   vhigh's loop alone, vlow's loop opened                      failed     converged  failed
   none, vlow's loop only (the netlist now)                    converged  converged  converged
   ==========================================================  =========  =========  =========

   A switched 0.7 uA on the input side gave 9 to 17 mV, rising with absolute temperature and 3 to
   10 mV over the seeds, and left the block's own operating point unfound at tt with vctrl at 0.25
   and 0.30 V. ``vhigh`` is left without hysteresis. The logic takes it only after 16 samples in a
   row, so chatter within one bang-bang step does not restart the band search on its own, and
   ``vwin_hysteresis`` stands open in ``signoff/pending``. The bench's DC sweeps can stop at a
   point beside a trip and fall through to a transient operating point, which fails on this kit,
   so such a deck runs once more moved by half a step (seed 28 at slow_cold needed it once).

Window following vmid
   The thresholds are 2/3 and 4/3 of vmid, which cancels the supply share, so at SS, 0.665 V and
   0 C, where vmid is 0.325 V, they fall 15.5 and 33.5 mV low. Not fixed with vmid. The rebuilt
   window takes its thresholds from its own reference, and at slow_cold they lie 2.5 mV low on
   both sides. vmid still starts its core, which needs vmid above about 0.25 V, and the bias
   block's seeds give 0.28 V or more.

Signal detect spread
   A 16-fin comparator pair and mirror gave 41 mV sigma of the trip amplitude, and one or two of
   30 seeds were high with the far end idle. A 128-fin pair, 64-fin mirror and 32-fin rectifier
   followers give 21 mV sigma and no seed high when idle (``benches/sigdet.py``).

Signal detect too slow near its threshold
   At SS hot with low R only 5 to 21 of 30 seeds asserted over 3 ns of replayed data, because
   near its threshold the detector takes several ns. The replica ratio went from 8 to 6 (about
   10 mV lower threshold), the comparator tail from 2.5 to 10 uA, and the bench replays the data
   three times and judges sig over the last 2 ns: 30 of 30.

Noise, jitter and the tracking loop
-----------------------------------

Figures here come from the block runs of ``model/blocks.py`` and the model bench run by hand on
the working tree between commits 4484e32 and the commit that carries this section, at the corner
named. The sign-off run named in the datasheet gives the figures that stand.

Vote charge of the pump
   The first block run of the vote charge (``model/pumpcharge.py``, bbpd and cp together, vctrl
   held at vmid) found that a lone bang-bang vote put positive charge on the filter whichever way
   it voted: +154 aC up and +17 aC down at tt for one voting pair, +66 to +88 aC for every down
   vote at fast, against about 63 aC nominal. A loop model fed these charges ran vctrl to vhigh,
   and 21 of the 30 closed-loop cases failed. The cause was the shared replica follower, which held
   the dummy 3.7 mV above vctrl at vmid (7.8 mV at 0.26 V). Each bang-bang sum node carries about
   70 fF, mostly the drain of its 1280-fin leg, so every vote moved that node from the dummy's
   level to vctrl's and put the difference on the filter, and the node took about 1.4 cycles to
   recover, so a vote's charge also depended on the votes before it. Slvt cascodes between each
   bang-bang leg and its switches (gates on the replica node, so the legs' drains follow the
   replica's), a follower of its own for the bang-bang dummy with about five times the gain, 4 pF
   on that dummy and up switches of 2 fins give 63 / -66 aC at tt, 70 / -70 at slow and 73 / -71
   at fast for one pair, a vote after a run of four within 8 % (tt) to 11 % (fast) of a lone one.
   The cascodes cost headroom at the ends of the control range: the pump's worst-seed mismatch
   went from 3.18 to 3.89 % at slow and from 3.76 to 4.17 % at fast (``benches/cp.py``). The two-pair
   vote at fast stays 10.9 % asymmetric. The follower's own random offset was not simulated.

C2 in tracking
   With the shared filter's 2.7 pF on vctrl the bang-bang loop's jitter transfer peaked 4.6 dB at
   tt in the model, as finding 33 of the review expected. C2 is now 0.27 pF on vctrl in both modes,
   and C2b (2.43 pF) joins it through a 40-fin transmission gate in PFD mode only, so the PFD loop
   keeps 2.7 pF. The peaking fell to 0.44 dB at tt. The model takes the capacitance on vctrl in
   each mode from the block run (0.285 and 2.62 pF at tt), so a switch that never opens shows in
   the peaking row (fault ``lf_track_switch``).

Random jitter at the sampler
   R1's thermal noise dominates the tracked jitter: at tt, C2 0.27 pF and code 000 it leaves
   0.81 ps rms at the sampler alone, against 0.34 ps from the ring's walk and 0.23 ps from the far
   end. Its tracked variance goes as Kvco over the bang-bang current, so only more vote current
   lowers it, and R1 must fall with it to keep the proportional step, the dither and the peaking.
   Attempts, each on the measured block files of the time (model bench or ``model/jitter.py``,
   seed 1):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - rj at tt / slow / fast (ps)
        - Peaking (dB)
        - Result
      * - 1. C2 2.7 pF in tracking, code 000 (as first built)
        - about 1.1 at tt
        - 4.6 at tt
        - peaking row missed
      * - 2. C2 0.27 pF, code 000 (kept)
        - 1.16 / 0.85 / 1.01 on the first pump, 1.03 / 0.82 / 0.87 on the mended one
        - 0.44 / 0.33 / 0.40, then 0.39 / 0.40 / 0.38
        - rj missed at tt (``signoff sim`` of the model bench on the tree of this commit)
      * - 3. code 001 alone
        - under 1.0
        - 2.34 at slow
        - peaking missed at slow
      * - 4. code 001, C2 0.135 pF
        - under 1.0
        - under 1
        - dither doubled at slow (10.8 ps), 100 MHz tolerance 0.094 UIpp, bathtub 0.125 UI
      * - 5. R1 halved in tracking (R1b switched), code 001
        - 0.79 / 0.70 / 0.74
        - 0.55 / 0.44 / 0.77
        - every model row met and the tt lane clean, but the pump's mismatch at code 001 reached
          4.72 % at tt and 5.01 % at fast (``benches/cp.py``), over ``cp_mismatch_tt_fast``
      * - 6. attempt 5 on a pump whose shared bang-bang cascodes have twice the fins (384 and
          192), on the loop model that draws real decisions
        - 1.036 / 0.767 / 0.832 (seeds 1 to 6 at tt: mean 1.01)
        - 0.90 / 0.45 / 0.82
        - pump at code 001 3.12 / 1.85 / 3.34 %, tt lane clean, but rj missed at tt, and the
          logic bench's ``vco_walk_outside_fast_window`` failed, since the stronger loop pulls a
          1.5 % kick back inside the fast window

   Attempt 5 was built (``R1b`` and its switch in ``circuits/lf.sp``, the logic's tracking code
   001) and taken out again, since a row once met may not be lost: at twice the current the
   cascoded bang-bang legs run short of headroom at the ends of the control range. Its 0.79 ps
   came from the loop model before decisions were drawn from the pattern's levels.

   Attempt 6 mended that headroom: code 001 already runs two 0.5 uA legs at the replica's density,
   but one shared cascode pair carries both, and its gate-source drop left the worst seed's sink
   legs 40 mV from drain to source at 0.26 V. With the cascodes doubled the pump holds 3.1 to
   3.3 % at code 001. On the current loop model the same filter then gives 1.036 ps at tt (worktree
   of 53547fa with the pump, filter, sequencer and model changes, ``signoff sim`` of the model
   bench, seed 1), and the figure sits at the limit over seeds 1 to 6. With one random source on
   at a time the tracked jitter at tt is 0.67 ps from R1 with R1b, 0.51 ps from the ring's walk and
   0.31 ps from the far end, so the ring now counts as much as the filter. The loop model alone on
   the same block runs tried R1b of 2.2k, 4.7k, 6.8k and 10k, codes 010 and 011 with R1b scaled,
   and a tracking C2 of 0.2 and 0.4 pF: each misses rj at tt or at fast, or the peaking row. R1b
   6.8k through the model bench read 1.021 ps at tt. The design stays as built, with code 000 and
   no R1b. The levers left are the ring's own phase noise (its power, finding 36) and a far-end
   jitter figure measured rather than assumed.

   Once the coded legs' drain switches became sram devices (Leakage of the open bang-bang legs),
   with nothing else changed, the model bench read 0.933, 0.836 and 0.786 ps at tt, slow and fast
   (``signoff sim signoff/rx.toml model --corner C`` on commit f45a19f),
   so the row is met and leaves ``signoff/pending``. The block runs' bang-bang currents moved by
   0.1 % at tt and fast and 1.4 % at slow, and the vote charges by at most 1.7 %, well inside
   the 5 % by which the loop's figures scatter when any input moves (Scatter of the loop's
   figures). The 0.067 ps of margin at tt is about 1.4 times that scatter, so the row can be
   lost again by a change elsewhere that moves no jitter source.

Decisions drawn from levels
   The loop model once counted an error only where a fixed peak-distortion mask called the eye
   closed. Each data and edge sampler now reads the level of the far end's pattern through the
   front end at its own instant, adds its threshold or offset and seeded noise, and decides. Three
   faults showed on the way. The ring's walk carried the phase back over a sample, which was taken
   twice (five votes in a cycle), and over an fb edge, which was given twice or never, so the PFD
   slipped a cycle every 80 cycles; samples and fb edges are now counted on from the last one
   taken. The noise covariance of a whole hold cycle overflowed Van Loan's exponential through the
   C2b switch's pole, so every band search picked a band 17 % off; the covariance is now built over
   a short step and doubled up. At slow the harness read the far end's bit count at data sampler
   0's clock edge, which sat on a bit boundary, and turned the flicker into 293 false slips; it
   reads at the decision instant now.

Closed-loop cases with the stronger loop
   With C2 switched down the bang-bang loop pulls a 0.8 % step of the VCO back within about 100
   reference cycles, so ``vco_walk_inside_fast_window`` no longer makes a walk for the lock window
   to catch. It stays in, listed in ``logic/bench/misses.txt`` with that reason, and
   ``far_end_walk_inside_fast_window`` moves the far end by 0.8 % instead, which the loop follows
   and the lock window drops. The idle cases read the VCO's rate as its mean over 64 reference
   cycles, since with R1's noise and the ring's walk one reading moves about 100 ppm.

Ring noise injection
   PWL noise sources at a 2 ps sample took 2.3 times the CPU of 8 ps samples, since every
   breakpoint cuts the step, so they sample every 8 ps and the roll-off is stated. A noisy run came
   out 0.1 % faster than a clean run without sources, 22 ps apart after 20 ns, because the
   breakpoints change the step pattern and the ring's period moves with the step; the clean run
   carries the same sources at zero. The known-answer check (4kT/R into R parallel 50 fF) reads
   its density up to three RC corners with the roll-off divided out.

Sampler noise decks
   PWL sources cut the time step at every breakpoint (355 steps a cycle against 145), so the
   S-curve decks use B-source tables, which set none; ngspice searches such a table from its start
   at every step, so a deck holds 14 counted cycles, and every table ends level, since a B-source
   pwl goes on along its last segment. The S-curve copies of the sampler drop the trim DAC for ideal
   sources at its code +0 outputs, which made the decks 2.5 times faster and gave the same decision
   as the whole sampler in all 324 noisy cycles at tt.

Lane pull-in
   A 400-bit pull-in run first counted its window from bit 134, since PRBS7 repeats every 127 bits
   and the alignment search took the earliest of two equal fits; the pull-in bits now go into the
   warm-up. Decisions before the first bit made two samplers' phases jump a whole UI in the unwrap,
   and are dropped.

Faults caught by a refusal
   In the CI run of commit 7c6403a two planted faults were not caught. With the bang-bang votes
   crossed at the pump, the block run measured up votes that take charge off the filter, and the
   loop model refused the file; with the C2b switch tied on, the model refused a filter whose PFD
   mode holds no more capacitance than tracking. ``signoff`` counts a fault as caught only when a
   row's figure goes from pass to fail, and a bench that exits with an error gives no figure. The
   loop now simulates whatever the block runs measured (a C2b that never leaves is kept at a
   thousandth of C2 for a regular state equation), and the model bench prints its tracking figures
   when the loop does not lock. Run by hand at tt under each patch, the crossed votes give 47,118
   errors in the tracking run and the tied switch 4.06 dB of peaking.

CI time
   The clean-clone CI run of commit 7c6403a took 2621 s against the 30 minutes CI aims at: the
   benches 1364 s (1088 s before this work) and the planted faults 1227 s (672 s); the run of
   e08bd05 took 2590 s (1445 s and 1116 s). The block runs grew from about 190 to 340 to 450 CPU s
   a corner with the ring-noise, sampler-noise and vote-charge runs, and they ran in the model and
   lane benches at three corners and again in the two planted faults aimed at the model bench,
   whose corners run one after another (1224 s each). The benches stage ran 9,700 CPU s on 8 cores
   at 89 % of the machine, so it was bound by CPU time, and the faults stage by those two chains.
   The mend, in one commit (ca0e24e):

   * Decks that do not wait on each other run side by side on threads, at most four ngspice
     processes a bench and four more for the ring's chains, each on one thread. The runner reads
     each child's CPU time when it reaps it, since the children's total of the process would count
     decks run side by side twice.
   * The band table runs as two chains of eight bands, the first band's curve outward both ways
     from vmid (each point from its inner neighbour after 1 ns, where a first run waits 4 ns), and
     the other bands' points each from the first band's at the same vctrl. The ring's noise runs
     take the picked band at vmid, from the band table's settled run and its rails, so all six go
     side by side with the curves.
   * The sampler's noise decks are drawn in order first, so the seeded noise does not depend on
     which deck ends first, and then run together. The two trainings and the tracked runs of the
     jitter analysis run in forked processes, each counting its own CPU time.
   * The lane's start point comes from a quiet model: its block runs leave out the ring's and
     the sampler's noise runs, and the loop runs without noise sources and with edge samplers
     without offsets, as the lane deck has neither noise nor mismatch. The model bench keeps them.
   * The crossed-votes fault is caught by a new ``votes`` bench (bbpd, cp and the filter's block
     runs alone, 31 CPU s a corner), whose row ``bb_vote_charge`` asks that a lone early vote puts
     at least half of 0.5 uA times a 125 ps window into the filter; the model bench's
     ``track_errors`` still catches it as before.
   * The pump bench runs its dies side by side.

   By hand at tt on a machine with one other ngspice running: the model bench in 130 s (was about
   450 s in the CI run), its block runs in 89 s and 373 CPU s, the lane bench in 12 minutes with
   0 errors, the pump bench in 87 s with the same worst seed (3.3608 %).

   The clean-clone CI run of 1cab4c3 took 2152 s: the benches 1476 s and the faults 647 s. The
   faults stage came down as planned (the model bench's three corners in 478 s under the tied C2b
   switch, the crossed votes in 174 s), but the benches stage went up, and its benches read 10 to
   25 % more CPU time than before for the same decks (the pump bench 607 CPU s at tt against 515).
   The same block runs read 183 CPU s on a quiet machine and 373 to 480 on a loaded one, so this
   machine's cores give about half their speed each when all are busy, and more processes than
   cores only add to that. The second round:

   * Only the model bench runs decks side by side (four ngspice and four for the ring); every
     other bench, the lane's block runs among them, runs one deck at a time.
   * A ring run reads two periods after its settle, in a window of three at the slowest guess,
     where it read four in four and a half: the band table within 2e-4 and the curves within 4e-4
     of the four-period figures at tt, for 12 % less CPU time in the band table and curves.
   * The lane's start point trains at +tx_ppm only, the one it uses.
   * The flow runs on 8 threads.

   The clean-clone CI run of ad637b9 took 2048 s: the benches 1361 s and the faults 654 s, with
   every row as in the run of 1cab4c3 and the block runs' figures moved a little by the
   two-period ring runs (random jitter at tt 1.089, then 1.006 ps). The benches stage read about
   10,000 CPU s, 7.4 of the 8 cores busy on average to its end, where the pump bench's tt corner
   (595 s alone) and the divider were last; in the faults stage
   the flow (641 s), the vco bench's three corners (651 s) and the model bench's (508 s) ran
   side by side. So both stages are bound by the machine's CPU time, and no order or count of
   processes brings the run under 30 minutes. The work itself is what is left: the three lane
   transients (1,600 CPU s), the flow's detailed routing (about 860 CPU s a run, twice), the pump's
   and the sampler's 30 seeds at three corners (1,300 and 1,100 CPU s) and the model bench's block
   runs at three corners, twice. The pump's seeds at the corner could start from the clean die's
   operating point (30 times less CPU a deck at tt, the same currents within 5e-5), but the bench
   finds every die's operating point from nothing on purpose, and that stays. ``ci_time`` stays
   open in ``signoff/pending`` with these three runs.

   The clean-clone CI run of b63c5bd took 2940 s: pytest 42 s, the benches 2020 s and the
   faults 873 s, with every row met (SIGNOFF PASS). The pump bench's bang-bang code now runs seeds
   1001 to 1300 at slow (row ``cp_mismatch_bb_tail``), four decks at a time, and the bench read
   1985 CPU s at slow and about 25 minutes of wall time there, against the 30-minute time-out it
   ran under; the time-out is now 45 minutes, as the lane's. Its tt corner (859 CPU s) started
   about 790 s into the stage and was again among the last to end. The faults stage took 873 s
   against 654 s in the run of ad637b9, though the circuits changed only by the pump's four drain
   switches; the cause was not looked into. The tail's seeds could start from the clean die's
   operating point, as above, but they stay on the bench's rule. The clean-clone CI run of
   8c9c449, whose pump bench runs its corner, cold and tail seeds through one loop, took 2798 s
   (benches 1906 s, faults 841 s) with every figure of the report the same as in the run of
   b63c5bd.

Ring runs from a neighbour's state
   With the band table in two chains, band 12's run from band 11's final node voltages found no
   initial solution at tt: under the snapshot's ``.ic`` one band switch's internal node ran to
   1.6e15 V and the transient stopped. The same deck fails every time, so it is the snapshot, not
   the order. A ring run whose start from another run's state fails now starts again from its
   operating point.

Scatter of the loop's figures
   Two model-bench runs at tt whose block tables differ by 1e-4 at most (the noise sources'
   operating point taken from the picked run's rails instead of the clean run's) gave 1.044 and
   1.089 ps of random jitter, 0.42 and 0.54 dB of peaking and 0.194 and 0.184 UI of timing margin.
   The loop's runs are seeded, but a small change of any input moves the votes and from then on
   the whole path of the run, so each figure carries a scatter of about 5 % (random jitter) and
   0.1 dB (peaking), which a row's margin has to cover. The ring's measured diffusion at tt was 72 as
   in the CI run of e08bd05, and 56 and 93 as in runs whose noise runs started from other states
   (another window of the band table's run, then vmid instead of the picked vctrl), which the
   measurement's stated 25 % about covers.