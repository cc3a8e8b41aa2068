grebe-retime receiver lane
==========================

The lane receives 16 Gb/s NRZ from a switch-board stripline and delivers a 32-bit word at
500 MHz. It samples at quarter rate with eight StrongARM samplers clocked from a four-stage ring
VCO at 4.0 GHz, and its logic trains it from reset. The logic searches the VCO band, the PFD
locks the VCO to the 125 MHz reference through the charge pump at 40 uA, the logic trims the four
data samplers with the input isolated, and then the bang-bang detector takes the same pump at
0.5 uA and tracks the data. The analog figures come from the schematic in ngspice with the PDK's
BSIM-CMG models, with junction areas and 0.15 fF of estimated wire load on every local net. The
training figures come from the RTL running on the Python model of the loop. No analog block is laid
out, and the logic is placed and routed by the PDK's stock OpenROAD flow.

Operation
---------

The logic (``logic/rx_logic.sv``) runs its sequencer on the reference clock. The table gives the
steps as built, with the time each takes at +-300 ppm in the model bench.

.. list-table::
   :header-rows: 1
   :widths: 6 54 14

   * - Step
     - Action
     - Time
   * - 1 reset
     - ``div_rst`` and ``hold_mid`` asserted (PFD in reset, pump off, ``vctrl`` on ``vmid``),
       ``sel_bb`` = 0, ``cal`` = 0, pump code 111, for 64 reference cycles
     - 0.5 us
   * - 2 band search
     - binary search of the 4 band bits at ``vmid``: each step settles 64 cycles and counts
       ``fb`` over 256, keeping a bit while the band runs no faster than 4.0 GHz. Then bands c and
       c+1 are counted again and the one nearer 256 is kept.
     - 15.5 us
   * - 3 PFD lock
     - ``hold_mid`` and ``div_rst`` released on one reference edge. Locked when ``fb`` counts
       256 +-1 in two windows of 256 cycles in a row. Time-out 20 us.
     - 4 to 6 us
   * - 4 offset trim
     - ``cal`` = 1. Per data sampler, the sign is decided at code +0 from the ones count over
       64 words, then five magnitude bits MSB first. A sampler that doesn't flip at magnitude 31
       sets its ``cal_fail`` bit and keeps that code.
     - 1.3 us
   * - 5 hand-over
     - waits for ``sig`` with the VCO held by the PFD, then pump code 000 and ``sel_bb`` = 1 on
       a falling reference edge
     - 0.1 us
   * - 6 data lock
     - locked when ``sig`` stays up and the word clock counts 4096 +-4 over 1024 reference
       cycles (+-1000 ppm) with no fast window failed. Time-out 40 us, then step 1 with a new
       trim, twice, then the error state
     - 8.2 us
   * - 7 tracking
     - ``locked`` = 1. ``sig`` low for 16 cycles, the word clock outside 512 +-5 over 128 cycles
       (+-1 %) or 4096 +-4 over 1024 returns to step 3 in PFD mode and then hands over again
       without a new trim. ``vlow`` or ``vhigh`` high for 16 cycles restarts at step 1 and keeps
       the trim. The window is ignored in step 3 and acted on from step 4 on.
     - 
   * - error
     - waits 100 us, then step 1. PFD, trim and data-lock time-outs and window restarts all count
       into the two retries. The count clears after 1 ms of unbroken tracking.
     - 

From reset to ``locked`` takes 32.05 us in the model bench at every corner and both signs of
300 ppm, against 100 us in the specification. Note that ``locked`` means a signal and a
recovered clock within +-1000 ppm of the reference. It cannot tell a tracking CDR from a frozen
one at 300 ppm, since the lane gives the logic no vote or edge sample, so phase tracking is judged
by the model's bit errors. The PRBS7 checker counts errors for the registers and the benches and
steers nothing, so live traffic locks as PRBS7 does.

.. image:: training.png

The plot follows one training run of the RTL around the loop model at tt with the far end at
+300 ppm (``make training``, ``benches/plot_training.py``, on the block parameters of
``tests/cases/blocks_tt.json``). The phase error is the feedback edge less the reference edge
while the PFD drives the pump, and the mean edge sample less the data crossing over each
reference cycle once the bang-bang detector drives it. The band search visits bands 8, 4, 6 and
7, counts 6 and 7 again and keeps 7. The PFD takes vctrl up to 431 mV and settles the phase
within 1 ps in 0.6 us, the trim leaves all four codes at -0, and the bang-bang loop pulls the VCO
from the reference's rate onto the far end's, 300 ppm away, before ``locked`` rises at 32.0 us.
While tracking, the edge sample stays within -1.0 and +1.2 ps of the crossing on a cycle mean.

The data samplers sample on ``ck0``, ``ck2``, ``ck4`` and ``ck6``, the edge samplers on the odd
phases. Each demultiplexer keeps two decisions of its lane, and all four are re-latched on one
edge of ``div2``, the single divide-by-2 state, so ``d0`` to ``d7`` change together. The bits in
time order are ``d0 d2 d4 d6 d1 d3 d5 d7``. ``clk2g`` rises 250 ps after that update, and the
logic takes the bits on ``clk2g`` into a 32-bit word on a word clock of ``clk2g``/4.

Ports of ``rx_lane``
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - pads, 50 ohm a side to ``vcm`` (0.7 x vdd)
   * - ``ref``
     - in
     - 125 MHz reference, CMOS
   * - ``band0`` to ``band3``
     - in
     - VCO band, binary, a higher code is faster
   * - ``trimN_0`` to ``trimN_5``
     - in
     - offset trim of data sampler N, sign and magnitude (see below)
   * - ``cal``
     - in
     - 1 isolates the CTLE from the pads and holds its input at ``vcm``
   * - ``sel_bb``
     - in
     - 0: the PFD drives the pump, 1: the bang-bang detector does
   * - ``hold_mid``
     - in
     - 1: pump off, PFD in reset, ``vctrl`` tied to ``vmid``
   * - ``icp0`` to ``icp2``
     - in
     - pump current (table below)
   * - ``div_rst``
     - in
     - 1 resets the divider (first stage cleared, the other four set), released through two
       flops on ``ck0``. ``fb`` falls 16 and first rises 32 ``ck0`` cycles after the first
       ``ck0`` rise that sees it low.
   * - ``boost0``, ``boost1``
     - in
     - CTLE boost, 11 is the most
   * - ``d0`` to ``d7``
     - out
     - recovered bits at 2 Gb/s each
   * - ``clk2g``
     - out
     - 2 GHz capture clock for ``d0`` to ``d7``
   * - ``fb``
     - out
     - VCO divided by 32, 125 MHz when locked
   * - ``sig``
     - out
     - signal detect, 1 while the CTLE output swings more than about 120 mV differential (105 to
       148 mV over the corners), continuous; the logic samples it on ``ref``
   * - ``vlow``, ``vhigh``
     - out
     - ``vlow`` rises when ``vctrl`` falls below 0.23 V and falls again above 0.24 V. ``vhigh``
       is 1 while ``vctrl`` is above 0.47 V, with no hysteresis. Continuous, the logic samples
       them on ``ref``.
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V +-5 %

Ports of ``rx_logic``
---------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref_clk_i``
     - in
     - 125 MHz reference, always running
   * - ``rst_ni``
     - in
     - asynchronous reset, active low
   * - ``clk2g_i``, ``d_i[7:0]``, ``fb_i``
     - in
     - from the lane (``clk2g``, ``d0`` to ``d7``, ``fb``)
   * - ``sig_i``, ``vlow_i``, ``vhigh_i``
     - in
     - signal detect and vctrl window, asynchronous, synchronised inside. A loss of ``sig``
       and a high ``vlow`` or ``vhigh`` count once they have held for 16 samples in a row.
   * - ``band_o[3:0]``, ``trim_o[23:0]``, ``cal_o``, ``sel_bb_o``, ``hold_mid_o``, ``icp_o[2:0]``,
       ``div_rst_o``, ``boost_o[1:0]``
     - out
     - to the lane. Sampler i takes ``trim_o[6i+5:6i]``, bit 6i+5 the sign. ``icp_o`` is
       ``{icp2, icp1, icp0}``.
   * - ``word_clk_o``, ``word_o[31:0]``
     - out
     - recovered word at 500 MHz, ``word_o[0]`` the earliest bit
   * - ``psel_i``, ``penable_i``, ``pwrite_i``, ``paddr_i[3:0]``, ``pwdata_i[31:0]``,
       ``prdata_o[31:0]``, ``pready_o``
     - in, out
     - APB-style register port on ``ref_clk_i``, word addresses, no wait states
   * - ``locked_o``, ``cal_fail_o[3:0]``
     - out
     - status

Registers
---------

Writes take effect in the access phase. ``pready`` is always 1.

.. list-table::
   :header-rows: 1
   :widths: 6 16 8 8 8 44

   * - Address
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0
     - start
     - 0
     - RW
     - 1
     - the sequencer runs. 0 holds it idle with step 1's outputs.
   * - 0
     - band_override
     - 1
     - RW
     - 0
     - ``band_o`` from register 1
   * - 0
     - icp_override
     - 2
     - RW
     - 0
     - ``icp_o`` from register 1
   * - 0
     - boost_override
     - 3
     - RW
     - 0
     - ``boost_o`` from register 1 (11 otherwise)
   * - 0
     - trim_override
     - 7:4
     - RW
     - 0
     - per sampler, its trim from register 2
   * - 1
     - band, icp, boost
     - 3:0, 6:4, 9:8
     - RW
     - 8, 111, 11
     - override values
   * - 2
     - trim
     - 23:0
     - RW
     - 0
     - override trim codes, laid out as ``trim_o``
   * - 3
     - clear_errors
     - 0
     - W
     - 0
     - writing 1 clears the PRBS7 error count
   * - 4
     - state
     - 3:0
     - R
     - 1
     - 0 idle, 1 to 7 the steps, 8 error
   * - 4
     - locked, trimmed
     - 4, 5
     - R
     - 0
     - step 7, and a trim done and kept
   * - 4
     - cal_fail
     - 11:8
     - R
     - 0
     - per sampler
   * - 4
     - band_found
     - 15:12
     - R
     - 8
     - band from the search (the trial band while searching)
   * - 4
     - sig, vlow, vhigh, prbs_in_sync
     - 16 to 19
     - R
     - 0
     - after the synchronisers, and the checker seeded with no error
   * - 5
     - trim_found
     - 23:0
     - R
     - 0
     - codes from the search
   * - 6
     - prbs_errors
     - 15:0
     - R
     - 0
     - saturating PRBS7 bit-error count. It fills while the lane is unlocked, so clear it
       after lock.
   * - 7
     - fb_count, word_count
     - 11:0, 31:16
     - R
     - 0
     - last ``fb`` count over 256 cycles and word-clock count over 1024

Offset trim code
   Sign and magnitude. ``trimN_5`` is the sign (1 is negative) and ``trimN_4`` to ``trimN_0`` the
   magnitude. A positive code k makes a one more likely: it moves the threshold (the differential
   input at which q is one half the time) by about -k x 3.8 mV at tt. The code sets the
   differential voltage on a second input pair beside the main one (0.5 V common mode, 116 mV
   across at code 31, from a resistor divider of 2.8 Mohm), so each step is a ratio of resistors.
   Codes +0 and -0 sit about one step apart, because at code 0 the on-resistance of the magnitude
   switches still leaves a few millivolts across the trim pair, with the sign bit's polarity. The
   divider's upper PMOS switches measure 1.6 to 3.7 kohm and its magnitude gates 0.8 to 1.9 kohm
   over tt, slow and fast, while the lower NMOS switches sit 0.43 to 0.52 V above ground with vdd
   on their gates and measure 12 to 94 kohm, so they short their segments only in part (94 kohm
   across the 7.5 kohm segment of code +1 at tt). The resistances come from DC operating points of
   one sampler with the clock low at codes +0 to +31, by hand on the working tree before commit
   bc31f49. The measured transfer below includes them. The block runs (``model/blocks.py``,
   ``make blocks``) measure codes +-0, +-4, +-16 and +-31 of the clean netlist at each corner and
   interpolate the others (here -8, -1, +1 and +8), and the model and the logic's search use that
   transfer.

   .. list-table::
      :header-rows: 1

      * - code
        - -31
        - -16
        - -8
        - -1
        - -0
        - +0
        - +1
        - +8
        - +16
        - +31
      * - tt (mV)
        - 119.3
        - 62.4
        - 31.9
        - 5.3
        - 1.6
        - -1.6
        - -5.4
        - -32.0
        - -62.5
        - -119.3
      * - slow (mV)
        - 120.2
        - 62.0
        - 31.8
        - 5.7
        - 2.0
        - -2.0
        - -5.7
        - -31.9
        - -62.1
        - -120.2
      * - fast (mV)
        - 128.5
        - 66.8
        - 34.0
        - 5.4
        - 1.4
        - -1.4
        - -5.5
        - -34.1
        - -67.0
        - -128.5

   The sampler remembers its last decision by at most 1.1 mV at +-31 and 0.3 mV at the trimmed
   codes. The table gives the mean of the thresholds after a zero and after a one.

Pump current code (``icp2 icp1 icp0``)
   000 is 0.5 uA (bang-bang tracking, the lane's code), 001 1.0, 010 1.5, 011 2.0, 100 10,
   101 20, 110 30 and 111 40 uA (frequency lock). Only 000 and 111 are judged by a bench. At
   0.35 V the ``cp`` bench gives a mean of up and down of 40.80, 44.42 and 45.24 uA (code 111)
   and 0.507, 0.556 and 0.560 uA (code 000) on the clean die at tt, slow and fast. On the clean
   die at tt and 0.35 V the eight codes give 0.507, 1.010, 1.510, 2.011, 10.21, 20.41, 30.60 and
   40.77 uA of up current (a DC run by hand of the pump and its bias).

Results
-------

Every row of the specification and of the project's own, at each corner that the row holds, from
``signoff run signoff/rx.toml`` in the run named in the line above the table, with its verdict.
The source says whether a figure comes from the transistor schematic in ngspice, the Python
model, the RTL in Icarus or the routed logic. A row held at one corner leaves the other cells
empty, and ``open`` marks a row listed in ``signoff/pending`` with no figure in that run.

.. include:: results_table.rst

``signoff run signoff/rx.toml --release`` on commit 12b9df2, before the demux's lane-select chain
was reworked, ended SIGNOFF PASS (exit 0). A release run allows nothing open under the keys that
signoff reads. It judged every row of the locked table and every row of the project's own that
``signoff/rx.toml`` held then (vco_drift, ctle_boost_low_rc, ctle_boost_fast_hot,
sigdet_asserted, sigdet_idle, vwin_low and vwin_high), at the corners each row holds, and the five
planted slips. The rows of ``signoff/pending`` whose keys have no colon are the project's own open
items, and a release run does not read them. At 12b9df2 eight stood open (wire_study, trim_step,
ctle_offset, vmid_crossed, vwin_spread, cp_corners, logic_band_end_low and boost_adaptation), so
that release verdict says nothing about them. The rows added since (the bias start-up, divider,
supply-step, vwin seed and pump rows) were not part of that run.

Blocks at tt
------------

The figures come from the block runs of ``make blocks`` (``model/blocks.py``, written to
``tests/cases/blocks_tt.json``), from the named benches run by hand at tt on the netlists of commit
59cf976, and from the hand benches of the first lane for term, pfd and bbpd. The bias, clkbuf,
div32, demux window, cp and vwin figures come from the benches named in their rows, run on
the working trees that became commits 3e1aa8c to c51bfb2 and ef95ca4 (``doc/notes.rst`` gives each
command). The cp and lf rows come from the CI run of commit e08bd05 (cp bench and block runs at tt).

.. list-table::
   :header-rows: 1

   * - Block
     - Figures at tt
     - Power
     - Bench
   * - bias
     - 10.04 uA at each of its two outputs, vmid 0.3508 V (0.3496 V at slow, 0.3572 V at fast),
       starts from a 0 V supply ramp on the clean die and 30 seeds at 0 C and 100 C with the
       start-up device off afterwards (at most 1.8 nA)
     - 55 uW
     - ``benches/bias_startup.sp``, ``benches/bias_start.py``
   * - term
     - 50 ohm a side, vcm = 0.7 x vdd
     - 41 uW
     - ``benches/ctle_ac.sp``
   * - ctle
     - boost 15.9 dB at 8 GHz (13.3 dB at slow, 11.4 dB at SS hot with R -15 % and C -10 %),
       DC gain 0.28 dB, output CM 0.506 V, fed from the bias block and loaded by the eight
       samplers and the signal detect
     - 1.94 mW
     - ``benches/ctle.py``
   * - sampler
     - clock to q 40.9 ps at 10 mV, aperture 15.8 ps after the clock's mid-supply crossing, trim
       -119 to +119 mV at codes +-31, 3.8 mV a code, clock pin 2.4 fF; 19 mV sigma of raw offset
       with the CTLE, 4.8 mV after trim and 6.3 mV after a 5 % supply step at the trimmed code
       (worst of 30 seeds)
     - 50 uW each
     - ``model/blocks.py``, ``benches/sampler.py``
   * - demux
     - outputs valid 459.5 ps of 500, both start-up states in order; div2 changes 36.8 ps after
       lane 3's delayed clock and 24.8 ps before lane 0's (at least 21.6 ps inside at every
       corner with 0.15 and 0.3 fF of wire); ``d0`` to ``d7`` change 248.4 ps after the ``clk2g``
       rise at the earliest, 10.4 ps beyond the SDC's minimum of 238 ps
     - 48 uW each
     - ``benches/startup.py`` (netlist of commit bc3e312), ``benches/divider.py``
   * - vco
     - 3.09 to 6.01 GHz over the bands at 0.35 V with the lane's clock loads, steps 3.9 to
       5.5 %, Kvco 11.7 GHz/V on band 6
     - 0.71 mW
     - ``benches/vco.py``
   * - clkbuf
     - spacing error 0.015 ps and duty 49.3 % with the lane's own cells on the phases, 9 ps
       edges; gate pairs stand in for the pins that the odd phases and ``ck2`` to ``ck6`` lack
     - 0.19 mW (with the earlier dummy capacitors)
     - ``benches/clock_phases.py``, ``model/blocks.py``
   * - div32
     - ``ck0`` to ``div2`` 51.8 ps, ``ck0`` to ``clk2g`` 83.5 ps, ``fb`` period 8.000 ns; the
       first ``fb`` rise 32 ``ck0`` cycles after the release from every start state
     - 36 uW
     - ``benches/div32_timing.sp``, ``benches/divider.py``
   * - pfd
     - no dead zone seen down to +-2 ps, 105 ps reset pulses
     - 1.1 uW
     - ``benches/pfd_tran.sp``
   * - bbpd
     - 123 ps pulses on bup for a late clock, on bdn for an early one, none without transitions
     - 60 uW
     - ``benches/bbpd_votes.sp``
   * - cp
     - 40.80 uA (code 111) and 0.507 uA (code 000) at 0.35 V; up/down mismatch 3.36 % worst of
       30 seeds and 0.30 % (PFD) and 0.49 % (bang-bang) on the clean die, no seed lost at 0 C,
       and 3.20 % at the bang-bang code worst of 300 seeds at slow; a lone bang-bang vote puts
       64 aC on the filter (one voting pair)
     - about 19 uW in BB mode (estimate, with the bang-bang dummy's own 5 uA follower)
     - ``model/blocks.py``, ``benches/cp.py``
   * - lf
     - R1 3.3 kohm, C1 27 pF, C2 0.27 pF, and C2b 2.43 pF joined through a 40-fin switch in
       PFD mode only (0.285 and 2.62 pF on vctrl measured)
     - 0
     - 
   * - sigdet
     - threshold 118 mV differential (64 to 161 mV over 30 seeds), asserts with the far end
       sending, low when idle
     - 19 uW
     - ``benches/sigdet.py``
   * - vwin
     - ``vlow`` below 0.2285 V with 10 mV of hysteresis, ``vhigh`` above 0.4685 V with none;
       4.0 and 3.5 mV sigma over 30 seeds, every seed within 0.21 to 0.25 V and 0.45 to 0.49 V
     - 18.4 uW
     - ``benches/vwin.py``

Channel
-------

The channel is a switch-board stripline of 324.4 mm, 100 ohm differential, with 14 dB of loss at
8 GHz (``model/channel.py``). ``benches/channel.sp`` models it as a lossless delay line followed
by 16 RLGC ladder sections a side, fitted from 10 MHz to 20 GHz, and its ngspice .ac loss is
13.9 dB at 8 GHz. The plot compares the analytic line with the netlist (``make channel``, which
writes both). It names no run, since it comes from the model and an .ac of the committed netlist,
not from a sign-off run.

.. image:: channel_loss.png

Model at each corner
--------------------

The ``model`` bench (``benches/rx.py model``) measures the blocks at the corner, builds the
pulse response of the transmitter, channel, pads, term and CTLE, and runs the RTL on the loop
model from reset to lock at +300 and -300 ppm, then tracks at least 100,000 bits at each sign.
The CTLE is modelled as two Wiener stages, each its measured small-signal response followed by
its measured DC transfer, because the lane's eye is limited (long runs near +-180 mV and
transitions near +-320 mV at tt) and a linear pulse would read 9 to 26 % high.

.. include:: model_table.rst

The margins take measured budgets. The voltage budget per half eye is the residual offset after
trim, 7 sigma of the noise at the samplers and the sampler's sensitivity; the timing budget is
14.1 times the random jitter at the sampler, the phase spacing, the bang-bang dither with the
random sources off, the sampler's aperture width and the tracking error at the far end's rate.
Every term but one is measured at the corner (noise, sensitivity, aperture width and spacing in the
block runs, the random jitter, dither and tracking error by the loop model), and the table under
"Noise and jitter" gives each. The residual offset after trim stays the trim's allowance of 10 mV,
the locked ``sampler_offset`` row's limit, since the block runs draw no mismatch (the sampler bench
measures 4.8 to 5.2 mV over its 30 seeds). The peak-distortion width already takes the worst
pattern at every phase, so the crossings' data-dependent jitter has no term of its own. The block
runs measure each VCO curve at nine points from 0.20 to 0.50 V (0.20, 0.23, 0.26, 0.305, 0.35,
0.395, 0.44, 0.47 and 0.50 V), and the model reads them with a monotone cubic, since the reworked
ring's Kvco halves across the middle 60 % of the control range and flattens again below 0.26 V.
The window trips near 0.23 and 0.47 V therefore fall on measured points. Kvco and the span of the
middle 60 % come from the points at 0.26 to 0.44 V only.

Noise and jitter
----------------

Every impairment behind the margins and the loop is measured at each corner in the block runs of
the model bench, and the loop model carries it. The lane bench leaves the noise runs out: its
start point comes from a quiet model, without noise sources and with edge samplers without
offsets, as the lane deck has neither noise nor mismatch. The vote charge, the PFD's reset and the
filter's figures also run alone in the ``votes`` bench. The table gives the figures of the
sign-off run named above it, and the methods follow.

.. include:: noise_table.rst

Ring phase noise
   A transient of the loaded ring (the lane's clock loads, the picked band, vctrl at vmid from a
   source, started from the band table's settled run there) with ten seeded PWL current sources, one on each ring node and one on each starved
   rail, each sized from ``.noise`` of the devices it stands for at their operating point: a
   stage held at its switching point for the nodes, the rails' devices at the running voltages of
   the band table's settled run.
   Stationary sources sized at the switching point overstate the nodes' cyclostationary noise, so
   the figure is on the safe side. The same deck with the sources at zero is the reference, and
   every crossing of ck0 to ck7 is taken against it, which removes the simulator's step error.
   The period jitter comes from one period, the diffusion c from the slope of the accumulated
   jitter against delay up to two periods, and L(1 MHz) = 10 log10(f0^2 c / (1 MHz)^2). The run
   holds about 30 cycles, so the period jitter is good to about 13 % and c to about 25 % (seven noise
   seeds at tt spread 1.5 dB in L(1 MHz)). A known-answer deck drives the same generator's 4kT/R
   into R parallel 50 fF in every block run and fails it beyond 10 % in variance (kT/C) or 25 % in
   density. Flicker noise is not injected: the kit's model cards carry no noise parameters, the
   default flicker corner lies near 110 kHz on a ring node and 0.8 to 1.3 MHz on the rails, and
   the bang-bang loop's bandwidth of tens of MHz removes it; it would add about 4 % to the tracked
   jitter's variance. The rails carry about 70 % of c.

Supply pushing and ripple
   The ring's frequency with vdd moved 10 mV either way gives the pushing, and a run with 1 mV of
   ripple at 125 and at 500 MHz on the supply of the ring and its buffers gives the clock's
   peak-to-peak deviation, open loop. At 125 MHz it follows the pushing within 4 %; at 500 MHz it
   reads 18 to 38 % above it, since the header's capacitor and the buffers' delay follow the
   supply there. Holding the floor and ceiling devices' gates off the rails in a bench copy lowered
   the pushing by only 14 % at tt: most of it comes through the header's mirror, so the VCO is
   unchanged.

CTLE and sampler noise
   The CTLE's output noise is ``.noise`` of the front end as the lane has it (pads, termination,
   the bench transmitter's 50 ohm sources, the CTLE on boost code 11 loaded by its eight
   samplers), differential at the sampler inputs and integrated from 1 MHz to 100 GHz. The
   sampler's noise comes from decision S-curves: a copy of the sampler (its trim DAC replaced by
   sources at its code +0 outputs) takes a swept differential input and a step swept in time,
   with seeded noise currents on its integrating nodes sized from ``.noise`` of the input and trim
   pairs during integration. A Gaussian fit of P(one) against the level gives the offset and the
   input-referred sigma; the joint fit with the time steps gives the aperture width, the 10 to
   90 % width of the sampling window. The sensitivity is half the decision memory plus the input
   that just resolves in the 220 ps before the read, without the noise, which the budget counts
   once in its own term. The four edge samplers' offsets are the S-curve means of mismatch seeds
   1 to 4 at code +0; the CTLE's own offset is not in them and is listed apart.

Return loss
   The CTLE bench's .ac run gives the input's differential S11 against 100 ohm with the 200 fF
   pads, the termination and the CTLE's input. In the CI run of commit ad637b9 the worst point up to
   4 GHz is -17.4, -15.9 and -16.6 dB at tt, slow and fast (row ``return_loss``, at most -10 dB),
   and S11 at 8 GHz is -11.6, -10.9 and -11.8 dB.

Vote charge, PFD reset and hold
   bbpd and cp run together with vctrl held at vmid by a source whose current is integrated, the
   clocks from the eight phases with real edges, data and edge samples set so that one to four
   voting pairs vote up or down in a cycle among quiet ones. The table gives the loop's charge per
   vote, half the difference of up and down. The PFD's reset width is the time that up and dn are
   both high with ref and fb together, and the hold and switch resistances come from small
   operating-point runs of the filter. The capacitance on vctrl in each mode is read from the
   filter's admittance at 100 MHz, and the loop model takes it in place of the netlist's C2 and
   C2b.

The loop model
~~~~~~~~~~~~~~

The loop model (``model/loop.py``) steps the lane's loops 32 times a reference cycle. Every data
and edge sampler reads the level of the far end's pattern through the front end at its own
instant, with the ring's phase walking at the measured diffusion, R1's thermal noise in the
filter's state equations, the phase spacing and aperture position of the block runs, and the far
end's sinusoidal and random jitter; it adds its trimmed threshold (data samplers) or measured
offset (edge samplers) and seeded noise of the measured total, and decides. The crossings'
data-dependent jitter and the edge offsets come from the levels themselves, and the model's error
count is the count of its decisions that differ from the bits sent. A vote puts on the filter the
measured charge of its number of voting pairs. What remains assumed is listed by the model bench
(``assumed_*`` figures): the far end's random jitter of 0.3 ps rms, the bench transmitter's figure
that the specification does not give; the CTLE's own offset left out of the levels, since the
trim takes it out of the data samplers; flicker noise; and the switches taken as noiseless.

Jitter tolerance, transfer and bathtub
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``model/jitter.py`` tracks from the +300 ppm training run's locked state without the RTL. The
random jitter at the sampler is the rms of the sampling instants against the far end's bits that
the random sources add, from runs with them on and off (a variance difference), with a Gaussian fit
of the position tails printed beside it. The error rate is an estimate: each counted decision's
Q(margin / sqrt(sigma_v^2 + (slope x sigma_t)^2)) averaged, with sigma_v the measured noise and
sigma_t the larger of the two random-jitter figures, so the random jitter the run itself carries
is counted about twice. The tolerance is the largest sinusoidal jitter of the far end whose
estimate stays at most 1e-12, bisected in six steps up to four times the mask (3.84 UIpp at 1 MHz,
1.28 at 3 MHz, 0.4 at and above 9.6 MHz), so a figure at that cap is a lower bound. The transfer
is the recovered clock's phase against the far end's sinusoidal jitter at 11 frequencies from 1
to 400 MHz, at 0.02 and 0.1 UI peak, each less a run of the same seed without jitter. The bathtub
moves every recorded position by -0.5 to 0.5 UI and reads the level again. ``make jtol`` gives the
whole tolerance curve from 100 kHz at one corner from the last ``make model`` there.

.. include:: jitter_table.rst

.. image:: jitter_tolerance.png

.. image:: jitter_transfer.png

.. image:: bathtub.png

The plots come from the model bench's ``jitter.json`` at each corner of the sign-off run named in
their titles (``make docs``). The loop's filter in tracking is R1 with C2 of 0.27 pF on vctrl; C2b
(2.43 pF) joins it only in PFD mode, so the PFD loop keeps its 2.7 pF. With the whole 2.7 pF in
tracking the transfer peaked 4.6 dB at tt, since the R1 C2 pole sat below the bang-bang loop's
crossover.

Lane at each corner
-------------------

The ``lane`` bench (``benches/rx.py lane``) repeats the model and then runs the whole transistor
lane for 168 PRBS7 bits, counting the last 128, with the bang-bang loop closed. It starts from the
band and vctrl of the model's tracking run at +300 ppm and the trim codes that the logic found.
The data are placed from the model: the crossing phase of the model's pattern, half a UI from the
data samplers' measured sampling instant, on ck0's edges from a start-up run of the ring with the
lane's clock loads. The error count covers 128 bits at each corner and says nothing of a low
error rate.

.. include:: lane_table.rst

The start frequency is read over ck0's cycles 4 to 12. The lane starts the ring at the vctrl whose
start-up frequency, from two start-up runs of the loaded ring, meets the far end's rate, since the
reworked ring starts up to 0.2 % faster than its settled curve. The bang-bang loop is still
pulling in while the bits are counted, most at slow (the drift row of the lane table).

.. image:: eye_tt.png

.. image:: eye_slow.png

.. image:: eye_fast.png

The eye plots show the CTLE output over the 128 counted bits of the lane bench at each corner in
the run named in each title (``make docs``, which runs ``benches/plot_eye.py`` on the sign-off
run; ``make eye`` plots a lane run by hand). Transitions overshoot long runs by about 170 mV,
since the CTLE was widened to hold its boost at the crossed corners, and the eye is narrower than
before (0.81 UI).

Pull-in on transistors
~~~~~~~~~~~~~~~~~~~~~~

``make pullin`` runs the tt lane once started a quarter UI (15.8 ps) away from the model's sampling
phase, over 400 bits, with the bang-bang loop closed on transistors, and records the data samplers'
sampling offset against time and the errors over the last 128 bits. On commit 7c6403a, whose circuits ad637b9 keeps (run by hand
from the CI run's tt start point) the offset reached its final value within 2 ps after 131 bits
(8.2 ns) and stayed there, ending 7.2 ps late of the eye's middle, 14.6 ps from the eye's nearer
edge, with 0 errors in 128 counted bits and a drift of +0.10 ps/ns over them. A vote moves the
phase by roughly 0.5 ps at tt, and PRBS7 gives a vote in about half the cycles. The lane bench
itself prints the same drift and distance over its counted bits (the lane table above).

Supply network
~~~~~~~~~~~~~~

``make supply`` runs the tt lane once on a supply network, one vdd and one vss bump lumped at
50 mohm and 100 pH with 200 pF of on-die decap (0.1 ohm in series, about 0.02 mm2 at an assumed
10 fF/um2, resonant near 1.1 GHz), beside the same lane on the ideal source. On commit 7c6403a, whose circuits ad637b9 keeps
(run by hand from the CI run's tt start point) both made 0 errors in 128 bits; the eye was
380.4 mV against 380.3 mV and 0.65 UI about the sampling instant in both; ck0's period jitter over
the counted bits was 0.28 ps rms and 0.97 ps peak to peak against 0.26 and 0.98 ps; the die's
supply rippled 0.30 mV peak to peak around 0.6997 V; and the sampling instant ended 11.1 ps from
the eye's edge against 13.3 ps. The lane draws about 5.2 mA. With the pushing of the noise table,
a millivolt of ripple at 125 MHz would move the clock about 3 ps peak to peak, so the decap and a
quiet supply matter more than the ring's own noise.

Energy by block
~~~~~~~~~~~~~~~

The lane's energy row reads the whole supply. To split it, ``benches/energy.py`` runs the lane
deck of ``benches/rx.py`` with each instance of ``rx_lane`` fed through its own 0 V source (only
the bench's copy of the netlist changes). It counts 48 bits after 16 warm-up bits (88 simulated)
from the model's start point at the same corner, and it fails unless the blocks add up to the
whole supply within 1 %. In the runs below they agreed within 0.00002 %, the lane made no errors
in the 48 bits at any corner, and the whole supply (0.226, 0.202 and 0.284 pJ/bit) lies within
1 % of the lane bench's 128-bit figures. The CTLE takes 55 % of the energy at tt and the VCO
18 %, so the clock path is far below the plan's 7 mW, because the ring is a current-starved CMOS
ring whose phases are buffered only once.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - tt (uW)
     - tt (fJ/bit)
     - slow (fJ/bit)
     - fast (fJ/bit)
   * - ctle
     - 1
     - 1977.8
     - 123.6
     - 117.2
     - 148.8
   * - vco
     - 1
     - 647.7
     - 40.5
     - 30.5
     - 60.3
   * - sampler
     - 8
     - 387.1
     - 24.2
     - 21.0
     - 28.2
   * - demux
     - 4
     - 189.6
     - 11.8
     - 10.3
     - 14.5
   * - clkbuf
     - 1
     - 163.6
     - 10.2
     - 8.9
     - 12.5
   * - bias
     - 1
     - 93.8
     - 5.9
     - 5.5
     - 7.1
   * - term
     - 1
     - 40.8
     - 2.6
     - 2.0
     - 3.3
   * - bbpd
     - 1
     - 38.9
     - 2.4
     - 2.0
     - 2.9
   * - div32
     - 1
     - 37.5
     - 2.3
     - 2.0
     - 2.8
   * - cp
     - 1
     - 18.8
     - 1.2
     - 1.2
     - 1.3
   * - sigdet
     - 1
     - 18.6
     - 1.2
     - 1.0
     - 1.5
   * - vwin
     - 1
     - 4.6
     - 0.3
     - 0.3
     - 0.4
   * - pfd
     - 1
     - 2.0
     - 0.1
     - 0.1
     - 0.1
   * - lf
     - 1
     - 0.003
     - 0.0
     - 0.0
     - 0.0
   * - whole supply
     -
     - 3620.9
     - 226.2
     - 201.9
     - 283.6

The runs are ``python3 benches/energy.py --corner C`` for C in tt, slow and fast (``make energy``)
on the netlists of commit bc3e312, at 0.15 fF of wire. The sampler row is the four data and four
edge samplers together. The table was not run again after the later changes to the blocks. The
bias block now draws 55 uW at tt (it lost its four trim reference outputs and the old start-up's
chain), the vctrl window 18.4 uW, the clock buffers drive gate pairs in place of dummy
capacitors, and the pump's follower draws about 40 uA more in PFD mode only. The lane's energy
row in the results table reads the whole supply of the current netlists.

Mismatch runs
-------------

The kit has no mismatch models, so the benches that judge matching draw their own. Each seed
adds a threshold offset of ``vt_sigma_fin`` / sqrt(fins) (30 mV for one fin) to every device of
the bench's copy of the netlist (``model/mismatch.py``), and the product netlists stay clean.
Every bench runs a fixed list of 30 seeds at every locked corner in CI, and the pump's
bang-bang code 300 seeds at slow, and each row takes the worst seed. The tables of the data sampler, the signal detect and the vctrl window come from the
run named above each. The charge pump's table gives the runs named below it, since the results
generator has no table of the pump. The bias start-up bench (``benches/bias_start.py``, seeds
1001 to 1030 at 0 C and at 100 C) is described under Bias start-up and vmid.

**Data sampler** (``benches/sampler.py``, seeds 1 to 30, every device of the CTLE and of one
data sampler). Per seed the bench measures the CTLE's offset in cal mode and the sampler's
threshold at codes +-0, 16 and 31 on the sign the logic keeps, runs the logic's own trim search
(``rx_trim_search`` in Icarus under cocotb) on that measured transfer, then measures the residual
offset on the transistors at the code it found.

.. include:: sampler_table.rst

The trim is a second input pair on the integrating nodes, a copy of the main one with its own
clocked tail, whose gates take a differential voltage from a resistor divider (116 mV at code
31). A step is therefore a voltage ratio, and no code can outsteer the main pair. The mean step
is 3.8 to 4.1 mV, but 6 seeds at slow, 8 at tt and 18 at fast step by more than the plan's 4 mV
(up to 5.7 mV), and ``trim_step`` stays open. The reach covers 4.98 sigma or more of the raw
offset on every seed.

The divider's taps are a ratio of vdd, so a supply move after the trim moves the correction with
it. After the search, the bench holds each seed's code and measures the residual offset again
at 0.95 and 1.05 of vdd, with the bias, term and CTLE operating point and the CTLE's offset read
at the moved supply (``supply_offset_mv``, row ``sampler_offset_supply``, at most 10 mV). In
``signoff sim signoff/rx.toml sampler --corner C`` on the working tree before commit bc31f49 the
worst seed read 6.29, 6.07 and 6.52 mV at tt, slow and fast, against 4.83, 5.15 and 5.03 mV at
the trim's own supply, and no seed moved by more than 2.63 mV. The seeds need codes of at most
9, and the move grows with the code, so a die trimmed near code 31 would move about three times
as far.

**Charge pump** (``benches/cp.py``, seeds 1001 to 1030, every device of the pump and its bias
block). Each of the four cases (up and down at the PFD code 111 and at the bang-bang code 000)
runs on its own copy of the seed's die in a DC sweep of vctrl from 0.26 to 0.44 V in 30 mV
steps, and finds its operating point from nothing, with no start point, no ``.nodeset`` and no
shunt resistance on the nodes. A case that loses its sweep from 0.26 V is swept again from
0.44 V. The mismatch at a point is abs(Iup - Idn) / mean(Iup, Idn). After the corner itself the
bench runs the 30 seeds again at 0 C with the corner's process, supply and R/C, except at fast,
which is at 0 C already. At slow it also runs the two bang-bang cases of seeds 1031 to 1300, so
the bang-bang code is judged over 300 dies there (row ``cp_mismatch_bb_tail``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of 30 (%)
     - PFD code (%)
     - BB code (%)
     - Clean die, PFD and BB (%)
     - Currents at 0.35 V (uA)
     - Lost at 0 C, worst at 0 C (%)
     - BB code, worst of 300 (%)
   * - slow (the locked row)
     - 2.57
     - 1.96
     - 2.57
     - 0.25, 0.53
     - 44.42, 0.556
     - 0, 5.22
     - 3.20 (seed 1261)
   * - tt
     - 3.36
     - 1.77
     - 3.36
     - 0.30, 0.49
     - 40.80, 0.507
     - 0, 4.12
     - 4.04 (seed 1261, by hand)
   * - fast
     - 4.16
     - 1.96
     - 4.16
     - 0.36, 0.42
     - 45.24, 0.560
     - 0, 4.16 (the corner is at 0 C)
     - 4.16 (seed 1018, by hand)
   * - fast_high_rc
     - 4.20
     - 1.95
     - 4.20
     - 0.30, 0.34
     - 32.83, 0.406
     - 0, 4.20 (at 0 C)
     -

The rows come from ``signoff sim signoff/rx.toml cp --corner C`` on commit f45a19f (1768, 717
and 360 CPU s at slow, tt and fast, on a loaded machine), and the fast_high_rc row from
``python3 benches/cp.py --corner fast_high_rc`` by hand on the same tree. The 300-seed figures at tt and fast come from the
bench's dies and decks run by hand from a script outside the project. On the pump before it the
slow corner's 300 seeds read 6.51 % on seed 1261, with four dies over 5 % (``doc/notes.rst``,
Leakage of the open bang-bang legs). The results table gives the rows' figures in the run that
it names. The locked row ``cp_mismatch`` holds the pump at slow, the row of the project's own
``cp_mismatch_tt_fast`` holds it to the same 5 % at tt and fast, and ``cp_mismatch_bb_tail``
holds the bang-bang code's 300 seeds at slow. ``cp_cold_operating_point`` allows no seed without
an operating point at 0 C. At slow's process, supply and R/C but 0 C, seed 1003 reads 5.22 % at
0.44 V, since the bias block's spread gives it 1.8 times the clean die's current and its up
source runs out of headroom at the top of the range. No row holds the pump cold, and the item
stands open as ``cp_cold_top`` in ``signoff/pending``.

Each source is one large sram device over an ideal resistor dropping 0.1 V at slow, and an
amplifier drives the PMOS gate until a replica source and sink balance at vctrl. A disabled PFD
leg or ``bb0`` is held by a 1-fin switch from its source node to its core's sum node, and the
coded bang-bang legs ``bb1`` and ``bb2`` switch at the drain through sram devices, whose
leakage stays far below that of lvt ones when an open switch holds its leg's rail against the
sum node. So no node floats and no tie is needed (``doc/notes.rst``). The worst die at tt
carries 59 % of the nominal bang-bang current, from the bias block's spread over the seeds.

**Signal detect** (``benches/sigdet.py``, seeds 1 to 30, every sigdet device). The threshold is
the differential DC input at which ``sig`` rises, at the CTLE's output common mode. With the far
end sending, each seed sees the clean CTLE output of a run through the channel, replayed behind
212 ohm; with the far end idle, its own operating point.

.. include:: sigdet_table.rst

**vctrl window** (``benches/vwin.py``, the clean cell and seeds 1 to 30, every vwin device).
Each comparator is one input pair against a threshold made as a voltage. A self-biased core
holds its current at the difference in Vgs between an sram and an slvt NMOS at a 3:1 fin ratio,
about 0.207 V, which moves by under 2 mV over process, temperature and supply, since the two
flavours differ only in gate work function. The 8 uA runs through a resistor string whose taps
are ratios of that step. The high comparator's pair puts vctrl on an sram device against a tap
on an slvt device, so it trips one work-function step above the tap. The low comparator is a
PMOS pair against its tap. The low comparator moves its reference to the tap 10 mV above while
``vlow`` is high, which gives 10 mV of hysteresis (9 mV on the worst seed), above the 1.6 to
2.0 mV that a run of bang-bang votes moves vctrl at the lane's code and the 6.4 to 8.0 mV at code
011. ``vhigh`` has no hysteresis, since every way of switching its reference tried (a switched tap
driven from the output or from the second stage, a switched current on the input side) left the
lane's operating point unfound at one of tt, slow and fast. The logic's filter of 16 samples keeps
a ``vhigh`` that chatters with the bang-bang dither from restarting the band search on its own, and
``vwin_hysteresis`` stands open. vmid only starts the core, which needs it above about 0.25 V, and
sets no threshold. The block draws 18.4, 16.0 and 22.8 uW at tt, slow and fast. The bench opens the
hysteresis loop and reads both trips and ``vlow``'s release of each die by DC sweeps of vctrl in
1 mV steps, with vmid from the bias block for the clean cell and at its clean value for the seeds. A
sweep that stops at a point beside a trip runs once more moved by half a step, and a second stop
fails the bench. Rows ``vwin_low`` and ``vwin_high`` hold the clean trips to 0.23 and 0.47 V
within +-10 mV, and ``vwin_low_seeds`` and ``vwin_high_seeds`` allow no seed outside 0.21 to 0.25 V and
0.45 to 0.49 V, where a seed that never trips counts as outside.

.. include:: vwin_table.rst

Bias start-up and vmid
----------------------

The bias block is a PTAT reference whose core current sets the CTLE's tail (``ib_ctle``) and the
pump's reference (``ib_cp``), about 10 uA each, and which makes ``vmid``. A 2-stack PMOS copy of
the core current drives 1.5 Mohm, and an inverter on that node drives the start-up device. With
the core off, the copy carries only leakage and the start-up pulls the core's PMOS gate down.
Once the core conducts, the inverter holds the start-up's gate at 0 V. The decision lies at 1.7
to 2.5 % of the clean core current over the corners, so no offset of the copy short of about
12 sigma can leave the start-up on, and its only static cost is the 0.38 to 0.57 uA in the
resistor. No deck sets a ``.nodeset`` on the bias.

``benches/bias_start.py`` ramps the supply from 0 V to vdd in 1 us from an operating point at 0 V,
with no ``.nodeset`` and no ``.ic``, and reads the clean die and seeds 1001 to 1030 at 0 C and at
100 C (the corner's process, supply and R/C) from 1.8 to 2 us. A die has failed to start when its
core carries under 1 uA, and its start-up is on when that device carries more than 0.1 uA, 1 % of a
core branch. Rows ``bias_start_failed`` and ``bias_start_startup_on`` allow no such die. The
figures come from ``python3 benches/bias_start.py --corner C`` on the working tree before commit
3e1aa8c, and ``signoff sim signoff/rx.toml bias_start --corner C`` gave the same in 12 to 13 CPU s
a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - seeds that failed to start, seeds with the start-up on
     - 0, 0
     - 0, 0
     - 0, 0
   * - core current over the seeds and both temperatures (uA)
     - 2.76 to 20.1
     - 2.27 to 16.9
     - 3.50 to 24.5
   * - clean core current at 0 C and 100 C (uA)
     - 9.25, 12.8
     - 7.82, 10.8
     - 11.3, 15.6
   * - largest start-up current once settled (nA)
     - 1.79
     - 1.07
     - 2.73
   * - slowest start to 90 % of the settled current (us)
     - 0.907
     - 0.898
     - 0.915
   * - clean vmid at 0 C and 100 C (V)
     - 0.3491, 0.3563
     - 0.3426, 0.3496
     - 0.3572, 0.3649
   * - vmid over the seeds (V)
     - 0.298 to 0.407
     - 0.291 to 0.398
     - 0.306 to 0.417

The same bench at the crossed corners fast_hot, slow_low_rc and fast_high_rc found no die that
failed and none with the start-up on, with core currents of 2.33 to 23.6 uA over the seeds.

vmid is the sum of a supply divider (18.8 and 13.6 kohm), a 20 uA PTAT copy of the core current,
and a branch of 9.1 kohm into a diode-connected rvt NMOS of 256 fins, whose Vgs in weak inversion
falls with temperature as the PTAT share rises. Its source resistance is 4.5 kohm. It reads
0.3508, 0.3496 and 0.3572 V at tt, slow and fast and 0.3426 to 0.3581 V at the crossed corners
(``benches/bias_startup.sp`` by hand in a folder from ``python3 -m model.spice CORNER FOLDER``,
on commit d42d25a at the locked corners and on the working tree before commit 3e1aa8c at the
crossed ones),
so each holds 0.35 V +-10 mV. Over the whole box of supply, temperature and RC it spans 0.331 to
0.381 V, and no sum of a supply share, a PTAT current and a diode's Vgs holds +-10 mV there (the
best is +-17.5 mV). Over the seeds it spans 0.28 to 0.42 V, since the core current spreads 2.3 to
25 uA, so ``vmid_spread`` stands open. The vctrl window no longer takes its thresholds from
vmid.

VCO range and drift
-------------------

The ring takes its current from vctrl through a 128-fin starving device on each rail, and each
band bit switches both a binary-weighted capacitor on every ring node and a binary-weighted
current leg beside the starving devices. Band 15 runs 1.98 times band 0 at tt, and steps are 4 to
6.6 %.

The band is searched with vctrl held at vmid, which rises with the supply, so a band kept at 0 C
and 0.735 V need not reach 4.0 GHz inside the vctrl window at 100 C and 0.665 V. A die that
drifts that far after training sees ``vhigh`` and trains again from step 1. Since ``vhigh`` has
no hysteresis, a die at its trip sees ``vhigh`` chatter with the bang-bang dither until the
logic's filter acts.

.. include:: vco_table.rst

At tt, band 6 and 0.35 V the ring runs 12.0 % faster at 0 C and 0.735 V than at 100 C and
0.665 V (19.5 % for the first ring). Kvco rose from about 5 GHz/V to 9 to 13 GHz/V with the
starved rails, so the loop filter's R1 went from 8 to 3.3 kohm to keep the bang-bang step and the
PFD loop's crossover where they were. The VCO draws 0.71 mW at tt (0.49 at slow, 0.91 at fast).

The clock loop at 0.7 V
-----------------------

The clock loop follows the charge-pump synthesizer of 'High-speed clock generation and data
transmission blocks' (chapter 3): a three-state PFD, a charge pump, a passive filter, a ring VCO
and a divider, designed from a reference model of the loop and then adjusted at the corners
(section 3.2.3). That design runs from 1.8 V +-10 % and synthesizes 1.024 GHz from a 16 MHz
crystal. Carried over to 0.7 V +-5 % on ASAP7 and to 4.0 GHz from 125 MHz, most of its numbers had
to change. The table compares them, and the reasons follow.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 1.8 V synthesizer (section 3.2.4)
     - This lane at 0.7 V
   * - supply, temperature
     - 1.62 to 1.98 V, -40 to 125 C
     - 0.665 to 0.735 V, 0 to 100 C
   * - reference, output, division
     - 16 MHz, 1.024 GHz, N = 128 with M = 2
     - 125 MHz, 4.0 GHz, fixed divide by 32
   * - control range
     - 0.3 to 1.3 V, 62 % of the lowest supply
     - 0.20 to 0.50 V, 45 % of the lowest supply
   * - VCO
     - four differential stages with a voltage-to-current bias generator, one curve of
       0.126 to 1.25 GHz
     - four pseudo-differential CMOS stages on current-starved rails, 16 coarse bands searched by
       the logic at ``vmid``
   * - VCO gain
     - 7.06 Grad/s/V (1.12 GHz/V) by design, 6.28 to 10.78 over the corners
     - 9 to 13 GHz/V on the picked band (57 to 82 Grad/s/V)
   * - pump current
     - about 12 nA, the value that gave the smallest filter
     - 40 uA for frequency lock, 0.5 uA for bang-bang tracking
   * - filter
     - R 1.74 Mohm, C1 6.1 pF
     - R1 3.3 kohm, C1 27 pF, C2 0.27 pF, and 2.43 pF more on vctrl in PFD mode
   * - divider
     - programmable N and M counters
     - five divide-by-2 stages, all reset together, the first one also the demultiplexers'
       divide state

The PFD loop was sized with the same second-order relations (equations 3.16 to 3.18). With
40 uA, 11.9 GHz/V and N = 32 they give a natural frequency of 3.7 MHz and a damping factor of 1.05
at tt (0.91 to 1.09 over the Kvco range of the corners), about a thirtieth of the reference
frequency, and a 1 % settling time of about 0.2 us. C2 and C2b together add a pole at 20 MHz. The PFD lock step
of the sequencer takes 4 to 6 us in the model, most of it the two count windows of 256 reference
cycles that confirm the lock.

The changes and their reasons:

* Control range. A pump source on ASAP7 needs about 0.1 V across its degeneration resistor and
  its device in saturation, on each side, so vctrl stays 0.20 V from ground and 0.165 V below the
  slow supply. That leaves 0.3 V, a third of the 1 V that the 1.8 V design used.
* Coarse bands. Over 0.3 V no single curve can follow the ring's speed over the corners, which
  moves by about 1.6 times on this kit, so the VCO has 16 overlapping bands and the logic picks one
  at ``vmid`` before the PFD closes. The 1.8 V design covered its corners with one curve, since its
  gain spread by 1.7 times over a range that was wide enough.
* VCO stages. A differential pair with a tail and a resistive load needs more headroom than
  0.7 V gives at 4 GHz, so each stage is a pair of inverters held complementary by a weaker
  cross-coupled pair, and vctrl starves the rails of the whole ring through 128-fin devices. Eight
  phases come from the four stages, which the quarter-rate samplers need.
* Pump current. The 1.8 V design chose its current for the smallest filter area, since its
  settling time was loose. Here the lock time counts against 100 us and the bang-bang loop needs a
  small and well-matched step, so the pump has two currents, and each source is a large device
  under a replica servo to keep up and down within 5 % across the control range.
* Filter. With a Kvco near 12 GHz/V, R1 sets the bang-bang loop's proportional step (about 0.5 %
  of frequency per vote at 0.5 uA) as well as the PFD loop's damping, so R1 is small and C1
  large. In PFD mode C2 and C2b make a tenth of C1; in tracking only C2, a tenth of that, stays
  on vctrl, so the R1 C2 pole sits above the bang-bang loop's crossover and the jitter transfer
  does not peak.
* Divider. The division is fixed, and the first divide-by-2 is the lane's only divide state,
  which also clocks the demultiplexers and launches ``clk2g``. ``div_rst`` clears the first stage
  and sets the other four, so ``fb`` first rises 32 VCO cycles after the release and the PFD
  starts from a known phase.

CTLE boost code
---------------

The logic drives ``boost_o`` = 11, the most boost, unless register 0 bit 3 selects the value of
register 1. The code is not adapted. The one statistic that the logic can see for it, with the lane
as built, is the ones count of a data sampler whose trim raises its threshold while the bang-bang
loop tracks. Ones sampled below the threshold read as zeros, so the count would show where each
code's inner eye ends. In the model, the lowest PRBS7 one at the loop's sampling instant lies at
156 mV or more at every code and corner on the project channel, above the trim's reach of 119 to
129 mV, so no code loses a one and the count cannot rank them. Adapting the boost needs about
twice the trim reach on one sampler, or the edge samples brought to the logic.

The table gives the model's figures at tt (``python3 -m model.adapt --corner tt``, ``model/adapt.py``)
on the project's stripline cut to 8, 14 and 20 dB of loss at 8 GHz. The CTLE's boost at 8 GHz
is 11.7, 12.6, 13.8 and 15.8 dB for codes 00 to 11 at tt, and 10.1 to 13.3 dB at slow.

.. list-table::
   :header-rows: 1

   * - Channel
     - lowest one, codes 00 / 01 / 10 / 11 (mV)
     - pattern inner eye (mV)
   * - 185 mm, 8 dB
     - 247 / 236 / 218 / 183
     - 498 / 477 / 443 / 370
   * - 324 mm, 14 dB (project)
     - 220 / 208 / 189 / 156
     - 448 / 427 / 390 / 327
   * - 463 mm, 20 dB
     - 149 / 154 / 152 / 123
     - 325 / 332 / 326 / 269

Code 11 over-equalises the project channel. Lanes run by hand at code 00 on the netlists of
commit b663323 (the lane bench's model and lane with the code set to 00) carried 128 bits with 0
errors, with eyes of 476, 454 and 476 mV and 0.81, 0.80 and 0.81 UI at tt, slow and fast, against
378, 375 and 358 mV and 0.64, 0.67 and 0.72 UI at code 11, at the same energy. The default stays
11 because code 00 gives 10.1 dB of boost at slow, below the 11 dB that the specification asks
of the CTLE, and because the crossed corners and the mismatch runs were made at 11 only. On a
short channel, register 1 can set 00.

Crossed corners
---------------

Beside the three locked corners, every block's shortest bench was run once by hand at four
crossings of the specification's ranges (``model/spice.py``, ``CROSSED``). Two of them failed a
row and were mended, and the mended cases are now rows of the project's own. vmid and the vctrl
window failed at SS cold and were mended later by new designs.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Block, figure (limit)
     - slow_cold (SS, 0.665 V, 0 C)
     - fast_hot (FF, 0.665 V, 100 C)
     - slow_low_rc (SS hot, R -15 %, C -10 %)
     - fast_high_rc (FF cold, R +15 %, C +10 %)
     - Bench
   * - bias current (10 uA nominal), start-up
     - 7.8 uA, starts, every seed starts
     - 14.7 uA, starts, every seed starts
     - 15.1 uA, starts, every seed starts
     - 8.1 uA, starts, every seed starts
     - ``bias_startup.sp``, ``bias_start.py``
   * - vmid (0.35 V +-10 mV)
     - 0.3426 V (0.325 V before)
     - 0.3427 V
     - 0.3581 V
     - 0.3521 V
     - ``bias_startup.sp``
   * - CTLE boost (at least 11 dB)
     - 15.5 dB
     - 13.4 dB (10.6 before the mend)
     - 11.4 dB (8.2 before the mend)
     - 17.1 dB
     - ``ctle.py``
   * - CTLE leak in cal (at most 1 mV)
     - 0.004 mV
     - 0.20 mV
     - 0.15 mV
     - 0.002 mV
     - ``ctle_cal.sp``
   * - model eye, PDA height and width
     - 392 mV, 0.82 UI
     - 244 mV, 0.73 UI
     - 272 mV, 0.74 UI
     - 391 mV, 0.82 UI
     - eye functions of ``rx.py model``
   * - sampler offset after trim (at most 10 mV)
     - 4.03 mV
     - 5.10 mV
     - 5.81 mV
     - 4.59 mV
     - ``sampler.py``
   * - pump mismatch (at most 5 %)
     - 5.22 % on seed 1003 at 0.44 V (the ``cp`` bench's seeds at slow and 0 C, open as
       ``cp_cold_top``), no seed lost; seed 1006 had no operating point before
     - 4.27 % before the ties were replaced
     - 4.00 % before the ties were replaced
     - 4.20 %, no seed lost; seed 1029 had no operating point before
     - ``cp.py``
   * - VCO: band, position, steps to the end
     - 11, 52.8 %, 4
     - 5, 51.2 %, 5
     - 12, 49.8 %, 3
     - 3, 48.6 %, 3
     - ``vco.py``
   * - sigdet: threshold, asserted, high when idle
     - 111 mV, 30, 0
     - 143 mV, 30, 0
     - 150 mV, 30, 0
     - 104 mV, 30, 0
     - ``sigdet.py``
   * - vwin error, low and high (+-10 mV), seeds outside 0.21 to 0.25 V and 0.45 to 0.49 V
     - -2.5, -2.5 mV, 0 (-15.5 and -33.5 mV before)
     - +1.4, +1.5 mV, 0
     - -2.5, -0.5 mV, 0
     - +0.5, +0.5 mV, 0
     - ``vwin.py``
   * - PFD reset pulse, dead zone
     - 132 ps, none at +-2 ps
     - 96 ps, none
     - 142 ps, none
     - 80 ps, none
     - ``pfd_tran.sp``
   * - demux outputs valid (at least 400 of 500 ps)
     - 450.5 ps
     - 461.5 ps
     - 445.3 ps
     - 467.7 ps
     - ``startup.py``
   * - bbpd vote pulse for a 15 ps late clock
     - 120.5 ps
     - 122.9 ps
     - 118.4 ps
     - 125.1 ps
     - ``bbpd_votes.sp``

The bias current goes with T/R, and the locked corners pair hot with high R and cold with low R, so
they see only 10.0 to 11.2 uA, while the crossings spread it from 7.8 to 15.1 uA. At SS hot with
low R the stage-2 tails of the CTLE fell into triode and the boost dropped to 8.2 dB; a wider
stage-2 pair and a larger Cdegen2 mended it, at the cost of eye width (0.63 UI over the lane's bits
at slow, 0.80 before). The ``ctle`` bench now prints both crossings as rows (``ctle_boost_low_rc``
at slow and ``ctle_boost_fast_hot`` at fast). vmid missed its +-10 mV at SS cold, since a supply
divider with a PTAT share balances along one line of the box only. Its new section with a diode
branch holds every crossing (Bias start-up and vmid), and the start-up bench starts every seed at
each crossing. The vctrl window was rebuilt on a reference of its own, and its row above comes from
``python3 benches/vwin.py --corner C`` on the new cell (working tree before commit ef95ca4). The
pump's fast_hot and slow_low_rc figures come from the pump with 100 Mohm ties and a bench with
start points. Its slow_cold figure is the ``cp`` bench's second run of the seeds at slow and 0 C,
and its fast_high_rc figure a run by hand of the bench, both on the pump with sram drain
switches on its coded bang-bang legs (Mismatch runs). At SS
cold the sampler's reach is 4.47 sigma of its raw offset, just short of the plan's 4.5. The CTLE,
eye, sampler, VCO, sigdet, PFD, demux and bbpd rows were run by hand on the blocks as
committed in 59cf976, and the VCO, sigdet, PFD, demux, bbpd and eye rows before the
sampler's trim pair was added, which lowered its clock pin from 3.8 to 2.4 fF and left its input
pin unchanged. The demux row also predates the lane-select chain of commit bc3e312, which left the
valid window at the locked corners within 1 ps (459.5, 444.3 and 467.7 ps at tt, slow and fast).

Doubled wire loads
------------------

Every local net carries an estimated 0.15 fF of wire. To see how much of each margin depends on
that estimate, the block benches, the model and the lane were run again with cwire = 0.3 fF at
each locked corner (``make wires``, which runs
``signoff sim signoff/rx.toml lane ctle vco sampler cp sigdet vwin bias_start divider --corner C --at cwire=0.3e-15``
for C in tt, slow and fast, then ``benches/wires_table.py``). The table compares these runs with
the clean-clone sign-off run of the same circuits. The lane bench runs the model first, so the
model's figures in both columns come from the lane bench.

Every row still holds at 0.3 fF, and most margins hardly move. The eye loses under 1 mV, the
sampler offset after trim and after the supply step grows by under 0.13 mV, energy rises by about
2 %. At tt the VCO bench picks
band 7 instead of 6, which moves 4.0 GHz from 52 to 48 % of the control range. The pump, the
signal-detect and vctrl-window thresholds and the bias start-up counts are DC or start-up figures
and do not change. The bias start-up and divider benches run in the study since this work, and
their rows hold too. The demux outputs change earlier with the heavier wire, so the window's
margin over the SDC's ``d_i`` hold delay falls from about 10.4 ps to 4.2, 1.7 and 5.9 ps at tt,
slow and fast. It is the smallest margin left at 0.3 fF. The first run of the study, on commit b663323, found one failure: the lane at
slow made 19 errors in 128 bits with a 374 mV eye, all on demux 3, whose lane-select chain slowed
with the wire until div2 changed 7 ps outside its window. The chain now takes most of its delay
from dummy gates (commit bc3e312, ``doc/notes.rst``), and the runs below make no errors.

.. include:: wires_table.rst

Routed logic
------------

The logic goes through the kit's stock OpenROAD-flow-scripts on the asap7 platform
(``logic/flow/run.sh``, ``make flow`` or the ``flow`` bench). Synthesis maps to the slow (SS)
library, and placement, clock tree and routing repair timing at both the slow and the fast (FF)
corners. The routed design is then timed again with OpenSTA from the final database and the
flow's own RCX parasitics, one corner loaded at a time, with the constraints of
``logic/flow/constraint.sdc`` read after the tree and a 5 % early and late derate.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Source
   * - ``ref``
     - 8 ns
     - ``ref_clk_i``
   * - ``clk2g``
     - 500 ps
     - ``clk2g_i``
   * - ``word``
     - 2 ns
     - clk2g / 4, on the AND gate after the divider flop
   * - ``word_out``
     - 2 ns
     - forwarded on ``word_clk_o``
   * - ``fb``
     - 4 ns
     - ``fb_i``, declared as an 8 GHz ring over 32

The three groups (ref, clk2g with its word clocks, fb) are unrelated, and every path between them
is bounded as a data path without clock latency and without a hold check. A Gray count, the ones
count and the error snapshot are bounded by one period of their source clock, and the first stage
of each synchroniser by one period of its own clock, so a sample never mixes codes more than one
step apart and a bus read after its handshake has long settled.

.. list-table::
   :header-rows: 1

   * - Crossing
     - From, to
     - Bound
     - Endpoints
   * - ``fb`` Gray count
     - fb, first synchroniser stage on ref
     - 4000 ps, source period
     - 12
   * - word Gray count
     - word, first synchroniser stage on ref
     - 2000 ps, source period
     - 16
   * - ones count bus
     - word, trim search registers on ref
     - 2000 ps, source period
     - 28
   * - error snapshot
     - word, register read data on ref
     - 2000 ps, source period
     - 16
   * - done toggle, acknowledge, PRBS in-sync
     - word, first stage on ref
     - 8000 ps, destination period
     - 3
   * - start toggle, clear toggle, request
     - ref, first stage on word
     - 2000 ps, destination period
     - 3
   * - ``sig_i``, ``vlow_i``, ``vhigh_i``
     - ports, first stage on ref
     - 8000 ps, destination period
     - 3

``d_i`` changes 250 ps after each clk2g rise and settles within 100 ps, so its maximum input delay
is 350 ps. Its minimum is 238 ps, the earliest change that the ``divider`` bench measures (248.4
to 248.5 ps at tt, slow and fast) less 10 ps, and that bench's row ``demux_window`` fails when the
measured window no longer covers the SDC's delays. ``word_o`` has 1 ns of setup and 1 ns of hold
into the word clock (a multicycle of 2 for setup and 3 for hold from clk2g), and at the pins it
must be valid 250 ps either side of the ``word_clk_o`` rise. Register and lane-control ports have
half the ref period outside, except ``sel_bb_o`` and ``icp_o``, which change on the falling ref
edge and get 2 ns before the next rising edge. ``sig_i``, ``vlow_i`` and ``vhigh_i`` enter on ref
with no input delay and are bounded as above. ``rst_ni`` keeps a false path, since it only
asserts resets asynchronously and each domain releases through its own reset synchroniser.

Both corners use the kit's one typical RC set. The flow extracts a single SPEF with its RCX rules
for asap7, and the slow and fast timing read that same SPEF under the SDC's 5 % early and late
derate.

.. include:: routed_table.rst

The router ends with 0 violations. The slacks come from the flow bench of the run named above the
table. The bench also fails when a loaded net has no parasitics, when a data endpoint has no
check, or when a path between two domains is timed as synchronous, at either corner. In the flow
bench's run on the working tree before commit 6910fcb (``python3 benches/flow.py``) the 78
crossing endpoints kept 1.53 ns or more inside their bounds at slow, with 0 unannotated nets, 0
unconstrained data endpoints and 0 crossings timed as synchronous. The 115 drivers without
parasitics drive nothing (unused adder outputs, ``pwdata_i[31:24]`` and the clock tree's dummy
loads), and the one unconstrained output is the forwarded clock ``word_clk_o``. That run placed
4478 cells. An earlier run, before the sequencer's window filters and longer timer, had 4358
cells (674 flip-flops, 680 tie cells for the flip-flops' unused set inputs, 63 clock buffers),
without 5489 fill and 298 tap cells, on a die of 36.3 x 36.3 um at 56 % utilisation. Three
runs of the flow on the working tree before commit 6910fcb, on 4 cores of a shared machine, took
7 to 13 minutes of wall time and 1050 to 1300 s of CPU time.

.. image:: routed_logic.png

The picture shows the routing layers above M2 of the flow bench's run named in its title, with a
key of the layers drawn (``make docs``; ``make layout`` draws a flow run by hand). M1 and M2 are
left out, since they fill the rows at this scale.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 18 40 22 20

   * - Bench
     - Measures
     - By hand
     - Prints
   * - ``model`` (``benches/rx.py``)
     - block runs (the noise, vote-charge and ring-noise runs among them), eye and margins, RTL
       trained on the loop model at +-300 ppm, then jitter tolerance, transfer, random jitter and
       bathtub from the locked loop
     - ``make model CORNER=tt``
     - ``lock_time_us``, ``track_errors``, ``track_bits``, margins and each budget term, codes,
       ``rj_ps``, ``jtol_*_uipp``, ``peaking_db``, the block figures of the noise table
   * - ``lane`` (``benches/rx.py``)
     - the block runs without the noise runs, the RTL trained on a quiet loop model (no noise
       sources and no mismatch, as in the lane deck) for the start point, then the transistor lane
       from it
     - ``make lane CORNER=tt``
     - ``errors``, ``bits``, eye, ``energy_pj``, ``model_error_pct``, ``start_error_ppm``,
       ``sampling_drift_ps_per_ns``, ``sampling_edge_ps``, ``lane_eye_width_ui``
   * - ``ctle`` (``benches/ctle.py``)
     - CTLE .ac with the bias block, term, eight samplers and sigdet, and the input's
       differential return loss from the same run
     - ``python3 benches/ctle.py --corner slow``
     - ``boost_db``, ``dc_gain_db``, ``output_cm_v``, ``return_loss_db``, and at slow and fast the
       crossed ``boost_low_rc_db`` and ``boost_fast_hot_db``
   * - ``votes`` (``benches/votes.py``)
     - the charge of one to four voting pairs through bbpd and cp, the PFD's reset, the filter's
       hold and switch resistance and its capacitance in each mode
     - ``python3 benches/votes.py --corner tt``
     - ``bb_charge_1_fc`` to ``bb_charge_4_fc``, ``bb_offset_*_fc``, ``pfd_reset_ps``,
       ``track_c_pf``, ``pfd_c_pf``
   * - ``vco`` (``benches/vco.py``)
     - band table on the loaded ring, the logic's band pick
     - ``python3 benches/vco.py --corner fast``
     - ``band_pos_pct``, ``band``, ``kvco_ghz_per_v``, ``span_to_step``
   * - ``drift.py`` (by hand)
     - the band picked at one extreme of temperature and supply, held at the other, against
       the worst trips of vwin's 30 seeds; its search holds vctrl at 0.35 V, where the chip
       holds vmid, so its figures bind nothing
     - ``python3 benches/drift.py --corner tt``
     - ``margin_mv``, ``vctrl_high_v``, ``vctrl_low_v``, ``window_low_v``, ``window_high_v``,
       ``band_cold``, ``band_hot``
   * - ``sampler`` (``benches/sampler.py``)
     - 30 seeds of CTLE and data sampler, the logic's trim search, residual offset at the
       corner's supply and at 0.95 and 1.05 of it with the code held
     - ``python3 benches/sampler.py --corner tt``
     - ``offset_mv``, ``supply_offset_mv``, ``supply_shift_mv``, ``raw_sigma_mv``,
       ``raw_worst_mv``, ``lsb_mv``, ``range_mv``, ``cal_fail``
   * - ``cp`` (``benches/cp.py``)
     - 30 seeds of the pump and its bias, up and down currents over 0.26 to 0.44 V, then the
       seeds again at 0 C, and at slow the bang-bang code of seeds 1031 to 1300
     - ``python3 benches/cp.py --corner slow``
     - ``mismatch_pct``, ``mismatch_pfd_pct``, ``mismatch_bb_pct``, ``pfd_ua``, ``bb_ua``,
       ``cold_lost_seeds``, ``cold_mismatch_pct``, ``reversed_sweeps``, and at slow
       ``bb_tail_pct``, ``bb_tail_seed``
   * - ``sigdet`` (``benches/sigdet.py``)
     - the far end sending and idle through the channel and CTLE, 30 seeds of sigdet
     - ``python3 benches/sigdet.py --corner tt``
     - ``threshold_mv``, ``asserted``, ``idle_high``, spread
   * - ``vwin`` (``benches/vwin.py``)
     - trips of ``vlow`` and ``vhigh`` and the release of ``vlow`` by DC sweeps with the
       hysteresis loop opened, clean and 30 seeds
     - ``python3 benches/vwin.py --corner tt``
     - ``low_error_mv``, ``high_error_mv``, ``low_outside``, ``high_outside``, hysteresis,
       spread
   * - ``logic`` (``benches/logic.py``)
     - 31 cases from ``tests/cases/blocks_*.json``: 29 of the RTL closed around the loop model
       and 2 of the sequencer alone
     - ``make logic``
     - ``cases``, ``failures``, ``listed_misses``
   * - ``reset`` (``benches/reset.py``)
     - output bits unknown after reset in Icarus
     - ``make reset``
     - ``unknown_outputs``
   * - ``flow`` (``benches/flow.py``)
     - the logic through the stock OpenROAD flow, then OpenSTA on the routed design at slow and
       fast
     - ``make flow``
     - ``route_violations``, ``setup_slack_ns``, ``hold_slack_ns``, ``cells``,
       ``crossing_endpoints``, ``crossing_slack_ns``, ``unannotated_nets``,
       ``unconstrained_endpoints``, ``synchronous_crossings``
   * - ``bias_start`` (``benches/bias_start.py``)
     - the bias from a 0 V supply ramp, clean and 30 seeds, at 0 C and 100 C
     - ``python3 benches/bias_start.py --corner tt``
     - ``failed_seeds``, ``startup_on_seeds``, core current, start-up current, start time, vmid
   * - ``divider`` (``benches/divider.py``)
     - div32's first ``fb`` rise after ``div_rst`` from every flop at 0 and at 1; div32 and four
       demuxes on PRBS7, the ``d0`` to ``d7`` window around ``clk2g`` against the SDC and the
       word order
     - ``python3 benches/divider.py --corner tt``
     - ``first_fb_cycles``, ``window_margin_ps``, ``setup_ps``, ``hold_ps``, ``order_errors``
   * - ``clock_phases.py`` (by hand)
     - phase spacing and duty of the loaded ring with the lane's own cells on every phase
     - ``python3 benches/clock_phases.py --corner tt``
     - ``spacing_error_ps``, ``duty_error_pct``
   * - ``energy.py`` (by hand)
     - the lane with an ammeter in each block's supply, 48 counted bits
     - ``make energy``
     - ``BLOCK_uw``, ``BLOCK_pj``, ``supply_pj``, ``disagreement_pct``
   * - ``pullin.py``, ``supply.py`` (by hand)
     - the tt lane started a quarter UI from the model's sampling phase over 400 bits; the tt
       lane on bumps and an on-die decap beside the same lane on an ideal supply
     - ``make pullin``, ``make supply``
     - sampling phase against time, errors after pull-in; eye, ck0's period jitter, errors
   * - ``make jtol`` (by hand)
     - the loop model's tolerance from 100 kHz to 100 MHz at one corner
     - ``make jtol CORNER=tt``
     - the tolerance curve
   * - ``make wires`` (by hand)
     - the block benches, model and lane at 0.3 fF, then ``doc/wires_table.rst``
     - ``make wires``
     - the benches' own figures
   * - hand benches
     - ``benches/*.sp`` decks and ``vco_bands.py`` and ``startup.py``, run from a folder made
       by ``python3 -m model.spice CORNER FOLDER`` (a locked or a crossed corner)
     - see each file's first lines
     - as each prints

Each sign-off bench runs under ``signoff run signoff/rx.toml`` at the locked corners its rows
need, except ``logic``, ``reset`` and ``flow``, which set their own clocks and corners. Six planted
slips in ``tests/faults/`` are caught in the CI run named in the results table: the band search
keeping the farther neighbour (``logic``), the boost switches driven from the wrong polarity
(``ctle``), the ring taking the band code before its drivers (``vco``), the bang-bang votes crossed
at the pump, so that a lone early vote takes charge out of the filter (``votes``, row
``bb_vote_charge``; the model's tracking run also gives bit errors while ``locked`` stays
asserted), and the demux outputs' latest arrival typed as 3500 ps instead of
350 ps in the flow's constraints (``flow``, row ``setup_slack``, -3.0 ns), and the loop filter's
C2b switch tied on, so that the whole 2.7 pF stays on vctrl in tracking (``model``, row
``jitter_peaking``). The logic bench prints its listed misses (``logic/bench/misses.txt``) apart
from its failures. One case is listed: ``vco_walk_inside_fast_window``, whose 0.8 % step of the
VCO the bang-bang loop now pulls back within about 100 reference cycles, so no walk is left for
the lock window; ``far_end_walk_inside_fast_window`` moves the far end instead.

Not met yet
-----------

Every row of the specification and of the project's own is met in the CI run named in the
results table. ``sampler_rj`` holds by little: the random jitter at the sampler is 0.933 ps rms at
tt against 1.0 ps (0.836 and 0.786 ps at slow and fast), after six attempts recorded in
``doc/notes.rst`` had left it at 1.006 ps. R1's thermal noise and the ring's walk set it. The
loop's figure scatters by about 5 % between runs whose inputs differ a little, and the 0.067 ps
of margin at tt is about 1.4 times that, so a change elsewhere can lose the row again. The items
below are in ``signoff/pending`` under keys without a colon, which signoff does not read. CI
took 2940 s in that run and 2798 s in the CI run of commit 8c9c449, against its 30 minutes
(``ci_time``). The pump's bang-bang code reads 5.22 % on one
of the 30 seeds at slow's process, supply and R/C but 0 C, where no row holds it
(``cp_cold_top``). The logic does not adapt the CTLE boost, since the one statistic it can see
ties every code. Against the
plan's budgets, the trim step exceeds 4 mV on 6 (slow), 8 (tt) and 18 (fast) of 30 seeds, up to
5.7 mV, and the CTLE's stage-1 offset is 11.2 to 13.5 mV sigma at the samplers against 2 mV,
which the trim covers. vmid holds 0.35 V +-8 mV at the locked and crossed corners, but spans 0.331
to 0.381 V over the whole box of supply, temperature and RC and 0.28 to 0.42 V over the 30 seeds of
the bias, whose core current spreads 2.3 to 25 uA. ``vhigh`` has no hysteresis, since each way of
switching its reference that was tried left the lane's operating point unfound at one corner, and
the logic's filter of 16 samples stands in for it. The loop model no longer parks at the bang-bang
detector's unstable point: with decision noise, real edge decisions and the mended pump measured
without a shunt, the fast corner tracks at +300 ppm with 0 errors.
