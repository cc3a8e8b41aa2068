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
   The plan gave the block runs about 2 CPU minutes a corner. They take 267 to 316 CPU s, of
   which the sampler threshold search at 14 codes takes about 140 s and the ring about 110 s. CI
   still ends within 26 minutes on 8 cores, because the three lane benches set its pace.

Precision of printed figures
   Under signoff ngspice prints more digits than in a run by hand, so the block parameters of the
   two differ in the seventh digit and the loop model's dither moves by up to 0.6 ps between
   them. The files in ``tests/cases/`` come from runs by hand (``make blocks``), and the
   datasheet's figures from signoff runs.

Transient run twice
   A hand deck with ``.meas`` lines and ``run`` in its control block ran the transient twice in
   ``ngspice -b``. The ported ``benches/vco_bands.py`` ends its control block with ``quit``.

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
   The raw offset is 38.8 mV sigma over 30 seeds against 15 mV, and three seeds lie outside the
   +-72 mV trim range (``benches/sampler_trim.py tt FOLDER --seeds 30``). The 3-fin latch NMOS dominates.
   Not fixed yet; a latch of 12 fins or more is the first step.

Vote window
   With the bare phase as the window, a 5 mV decision on d(i+1) was valid only 12 ps before the
   window opened. The window clock is delayed by two inverters.

VCO and clock buffers
---------------------

Varactor bands spanned too little
   A FinFET varactor keeps about 40 % of its capacitance when off, so bands switched between
   vctrl and vdd spanned only 1.12 times. Band capacitors are now switched between the rails.

Kvco too low on the low bands
   With varactor-only tuning Kvco goes as f squared over the bands, leaving the low bands far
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
   With random threshold offsets the pump misses the 5 % row (3 seeds at slow: 10 to 14 % in PFD
   mode, 12 to 24 % in BB mode, with the first seed generator; two seeds of the shared generator
   of ``model/mismatch.py`` gave 6.7 and 2.9 % in PFD mode and 29.8 and 7.3 % in BB mode at tt). The sources run near weak inversion, where no practical size
   matches to 5 %. A self-calibrating pump, whose replica loop forces the up and down currents
   equal at the present vctrl, is the proposed fix. Not built yet.
