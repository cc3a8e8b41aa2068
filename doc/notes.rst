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
   follows it. ``logic/flow/run.sh`` now asks for 4 cores unless ``NUM_CORES`` is set.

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

Time-outs that never ended
   PFD and trim time-outs went back to step 1 without counting a retry, so a lane whose PFD could
   not lock looped forever. They now count into the same two retries as the data-lock time-out,
   and the error state follows.

Dither above its budget
   The timing budget took 3 ps for the bang-bang dither. The loop model gives 4.1 to 4.9 ps peak
   to peak at 0.5 uA over the corners and both signs of 300 ppm, so the timing margin now takes
   the model's figure. The margin stays above 0.5 UI.

Block runs over their time
   The plan gave the block runs about 2 CPU minutes a corner. They took 267 to 316 CPU s, of
   which the sampler threshold search at 14 codes took about 140 s and the ring about 110 s. The
   search now measures eight codes in short windows that read the threshold after a 0 and after
   a 1 in four cycles, and interpolates the other six, in 15 to 20 s. With five points on each
   VCO curve the block runs take 124 to 148 CPU s in the CI run of commit 21303f3.

Whole-lane operating point lost at tt
   Under signoff's header at tt, the lane deck's operating point failed: gmin stepping, source
   stepping and the transient start all gave up, with the bias core, the pump's disabled legs
   and a vwin node named in the log, while the same deck converged at slow and fast and by hand
   at tt. A ``.nodeset`` near the bias core's operating point (nb 0.27 V, pb 0.38 V), as the
   pump's block runs already had, brings it in at all three corners.

Straight segments on a bent VCO curve
   The reworked ring's curve bends strongly: on band 7 at tt its slope is 15.8 GHz/V from 0.26
   to 0.35 V and 8.4 GHz/V from 0.35 to 0.44 V. Straight segments between three points then read
   0.47 % low at 0.345 V, the lane started 3,900 ppm off the far end and lost 32 of 128 bits, and
   at -300 ppm the model's loop sat on the kink and slipped through every bit at tt. The curves
   now have five points (0.26 to 0.44 V in 45 mV steps), read through a monotone cubic, and the
   lane at tt starts 250 ppm off with 0 errors.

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
   Not fixed yet.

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

Kick onto the DAC nodes
   With 10 fF on the trim gates the integrating nodes kicked them through the pair's gate-drain
   capacitance, leaving up to 5 mV of memory at large codes and code 16 above code 15 at the
   fast process hot. 100 fF a side cured both.

Trim step over the seeds
   The step runs from 3.1 to 5.7 mV over the 30 seeds at each corner (mean 3.8 to 4.1 mV), so 6
   to 8 seeds exceed the plan's 4 mV. The nominal transfer is linear, so the spread comes from
   mismatch, which device was not found. A smaller full scale would take the weakest seed's
   reach under 4.5 sigma. Not fixed.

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
   ring by 12.0 %, and the held band needs 0.32 to 0.44 V at every corner.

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
   6     try 5 at half the density (the netlist now)                 30     4.91      1.49
   ====  ==========================================================  =====  ========  ========

Disabled legs must not float
   The first runs of ``benches/cp.py`` lost the DC sweep near 0.32 V at tt, fast and 0 C
   ("timestep too small"), because the source nodes of the disabled legs floated behind their off
   enables. 100 Mohm (x rscale) from each enable's node to vdd holds them and cuts a disabled sink
   off. Tied to vss instead, a disabled sink drew 5 nA from the bang-bang sum.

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

PFD bench operating point when cold
   ``benches/pfd_tran.sp`` failed its operating point at SS, 0.665 V and 0 C, since gmin and
   source stepping gave up at the bias block. The deck now sets rshunt=1e9, as the lane decks do.

Bias start-up threshold
   The bias current is proportional to T/R and falls to 7.8 uA at SS, 0.665 V and 0 C, below the
   fixed 9 uA at which ``benches/bias_startup.sp`` read the start-up time. It now reads 90 % of
   the settled current. Over the crossed corners the current spans 7.8 to 15.1 uA, while the
   locked corners, which pair hot with high R and cold with low R, see only 10.0 to 11.2 uA.

vmid over the supply and temperature box
   vmid is 0.325 V at SS, 0.665 V and 0 C, 25 mV below 0.35 V (``benches/bias_startup.sp``). A
   supply divider with a PTAT share can be balanced only along one line of the box, and it spans
   about 0.325 to 0.384 V over the whole of it. Not fixed, since holding +-10 mV needs a
   bandgap-style sum. The band search still places 4.0 GHz near vmid, well inside the middle
   60 %, but vwin's thresholds follow vmid (below).

Signal detect and vctrl window
------------------------------

Clocked window comparator
   A four-input StrongARM on ref met both vwin thresholds at tt, but decks of 33 mismatch copies
   stopped with "timestep too small" near the ref edges. An output flip-flop on ref, static or
   TSPC, made the operating point fail. vlow and vhigh are now continuous, and the logic's
   two-flop synchronisers sample them on ref, as they do sig.

Window spread under mismatch
   With 7-fin mirror loads the low threshold spread 27 mV sigma. Pairs and mirrors of 48 and 64
   fins give 12 to 15 mV for vlow and 16 to 26 mV for vhigh (``benches/vwin.py``, 30 seeds), and
   2 to 4 seeds never raise vhigh below 0.66 V, since the mirror and the weak-inversion tails
   together move the trip beyond what the vctrl pair can steer. A resistor-loaded first stage and
   a degenerated mirror spread wider. Not fixed; the high side needs its mirror and tails out of
   weak inversion, or a trim.

Window following vmid
   The thresholds are 2/3 and 4/3 of vmid, which cancels the supply share, so at SS, 0.665 V and
   0 C, where vmid is 0.325 V, they fall 15.5 and 33.5 mV low. Not fixed with vmid.

Signal detect spread
   A 16-fin comparator pair and mirror gave 41 mV sigma of the trip amplitude, and one or two of
   30 seeds were high with the far end idle. A 128-fin pair, 64-fin mirror and 32-fin rectifier
   followers give 21 mV sigma and no seed high when idle (``benches/sigdet.py``).

Signal detect too slow near its threshold
   At SS hot with low R only 5 to 21 of 30 seeds asserted over 3 ns of replayed data, because
   near its threshold the detector takes several ns. The replica ratio went from 8 to 6 (about
   10 mV lower threshold), the comparator tail from 2.5 to 10 uA, and the bench replays the data
   three times and judges sig over the last 2 ns: 30 of 30.
