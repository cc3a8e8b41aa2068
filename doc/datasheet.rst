grebe-retime receiver lane
==========================

The lane receives 16 Gb/s NRZ from a switch-board stripline and delivers a 32-bit word at
500 MHz. It samples at quarter rate with eight StrongARM samplers clocked from a four-stage ring
VCO at 4.0 GHz, and its logic trains it from reset. The logic searches the VCO band, the PFD
locks the VCO to the 125 MHz reference through the charge pump at 40 uA, the logic trims the four
data samplers with the input isolated, and then the bang-bang detector takes the same pump at
0.5 uA and tracks the data. The analog figures come from the schematic in ngspice with the PDK's
BSIM-CMG models, with junction areas and 0.15 fF of estimated wire load on every local net. The
training figures come from the RTL running on the Python model of the loop. Nothing has been laid
out.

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
       without a new trim. ``vlow`` or ``vhigh`` restarts at step 1 and keeps the trim.
     - 
   * - error
     - waits 100 us, then step 1. PFD, trim and data-lock time-outs all count into the two
       retries.
     - 

From reset to ``locked`` takes 32.05 us in the model bench at every corner and both signs of
300 ppm, against 100 us in the specification. Note that ``locked`` means a signal and a
recovered clock within +-1000 ppm of the reference. It cannot tell a tracking CDR from a frozen
one at 300 ppm, since the lane gives the logic no vote or edge sample, so phase tracking is judged
by the model's bit errors. The PRBS7 checker counts errors for the registers and the benches and
steers nothing, so live traffic locks as PRBS7 does.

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
     - 1 resets the divide-by-2 state, released on a ``ck0`` edge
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
     - signal detect and vctrl window, asynchronous, synchronised inside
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
   input at which q is one half the time) by about -k x 3.6 mV at tt for small codes. Codes +0
   and -0 add nothing. The block runs (``model/blocks.py``, ``make blocks``) measure the transfer
   of the clean netlist at each corner, and the model and the logic's search use it.

   .. list-table::
      :header-rows: 1

      * - code
        - -31
        - -16
        - -8
        - -1
        - +0
        - +1
        - +8
        - +16
        - +31
      * - tt (mV)
        - 79.8
        - 57.5
        - 31.3
        - 3.7
        - 0.0
        - -3.6
        - -31.5
        - -57.2
        - -92.6
      * - slow (mV)
        - 86.6
        - 72.4
        - 40.9
        - 5.0
        - 0.0
        - -5.0
        - -41.0
        - -72.9
        - -85.5
      * - fast (mV)
        - 91.3
        - 55.0
        - 28.8
        - 3.3
        - 0.0
        - -3.3
        - -28.9
        - -55.3
        - -91.3

   The sampler remembers its last decision. After a one its threshold sits above the one after
   a zero, by 0.3 mV near code 0 at tt (3 mV at slow) and by about 3.5 mV at +-16 (18 mV at slow).
   The table gives the mean of the two. At -31 after a one, and at +31 after a zero at slow and
   fast, the threshold could not be bracketed, so the other one stands for it.

Pump current code (``icp2 icp1 icp0``)
   000 is 0.5 uA (bang-bang tracking, the lane's code), 001 1.0, 010 1.5, 011 2.0, 100 10,
   101 20, 110 30 and 111 40 uA (frequency lock). Only 000 and 111 have been simulated. At
   0.35 V the block runs give 40.6/40.3, 42.9/42.9 and 45.8/45.0 uA (up/down, code 111) and
   0.50/0.51, 0.53/0.55 and 0.57/0.57 uA (code 000) at tt, slow and fast.

Blocks at tt
------------

The figures come from the block runs of ``make blocks`` (``model/blocks.py``, written to
``tests/cases/blocks_tt.json``) and from the named benches run by hand at tt on the netlists of
commit COMMIT_A, and from the hand benches of the first lane for bias, term, demux, clkbuf,
div32, pfd and bbpd.

.. list-table::
   :header-rows: 1

   * - Block
     - Figures at tt
     - Power
     - Bench
   * - bias
     - 10.04 uA at each output, vmid 0.3469 V (0.3546 V at slow and fast), starts from 0 V
     - 94 uW
     - ``benches/bias_startup.sp``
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
       with the CTLE, 4.8 mV after trim (worst of 30 seeds)
     - 50 uW each
     - ``model/blocks.py``, ``benches/sampler.py``
   * - demux
     - outputs valid 459 ps of 500, both start-up states in order
     - 40 uW each
     - ``benches/startup.py``
   * - vco
     - 3.09 to 6.01 GHz over the bands at 0.35 V with the lane's clock loads, steps 3.9 to
       5.5 %, Kvco 11.7 GHz/V on band 6; drift margin 56 mV
     - 0.71 mW
     - ``benches/vco.py``, ``benches/drift.py``
   * - clkbuf
     - spacing error 0.40 ps, duty 49.8 %, 9 ps edges
     - 0.19 mW
     - ``model/blocks.py``
   * - div32
     - ``ck0`` to ``div2`` 52 ps, ``fb`` period 8.000 ns
     - 38 uW
     - ``benches/div32_timing.sp``
   * - pfd
     - no dead zone seen down to +-2 ps, 105 ps reset pulses
     - 1.1 uW
     - ``benches/pfd_tran.sp``
   * - bbpd
     - 123 ps pulses on bup for a late clock, on bdn for an early one, none without transitions
     - 60 uW
     - ``benches/bbpd_votes.sp``
   * - cp
     - 40.8 uA (code 111) and 0.51 uA (code 000) at 0.35 V; up/down mismatch 5.8 % worst of
       30 seeds (4.9 % at slow, the row's corner)
     - about 15 uW in BB mode (estimate)
     - ``model/blocks.py``, ``benches/cp.py``
   * - lf
     - R1 3.3 kohm, C1 27 pF, C2 2.7 pF
     - 0
     - 
   * - sigdet
     - threshold 118 mV differential (64 to 161 mV over 30 seeds), asserts with the far end
       sending, low when idle
     - 19 uW
     - ``benches/sigdet.py``
   * - vwin
     - vlow below 0.2285 V, vhigh above 0.4655 V (12.7 and 24.8 mV sigma over 30 seeds)
     - 4.6 uW
     - ``benches/vwin.py``

Model at each corner
--------------------

The ``model`` bench (``benches/rx.py model``) measures the blocks at the corner, builds the
pulse response of the transmitter, channel, pads, term and CTLE, and runs the RTL on the loop
model from reset to lock at +300 and -300 ppm, then tracks at least 100,000 bits at each sign.
The CTLE is modelled as two Wiener stages, each its measured small-signal response followed by
its measured DC transfer, because the lane's eye is limited (long runs near +-180 mV and
transitions near +-320 mV at tt) and a linear pulse would read 9 to 26 % high. The figures come
from ``signoff run signoff/rx.toml`` in the CI run of commit 8a688c6 on a clean clone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - reset to lock at +-300 ppm (us)
     - 32.05
     - 32.05
     - 32.05
   * - bits tracked, model errors (each sign)
     - 100,322, 0
     - 100,322, 0
     - 100,322, 0
   * - band picked by the logic, vctrl after tracking
     - 6, 0.348 V
     - 15, 0.347 V
     - 0, 0.337 V
   * - trim codes found on the clean netlist
     - -0 -0 -0 -0
     - -0 -0 -0 -0
     - -0 -0 -0 -0
   * - peak-distortion eye height (mV) and width (UI)
     - 318, 0.83
     - 343, 0.80
     - 300, 0.85
   * - voltage margin above 2 x 20 mV (mV)
     - 278
     - 303
     - 260
   * - timing margin (UI)
     - 0.55
     - 0.51
     - 0.58
   * - bang-bang dither, peak to peak (ps)
     - 4.5
     - 4.9
     - 4.1
   * - pattern eye over the lane's bits (mV)
     - 340
     - 390
     - 313
   * - CPU seconds of the block runs
     - 289
     - 316
     - 267

The margins follow the voltage budget of 20 mV per half eye (10 mV residual offset after trim,
7 sigma of 1 mV noise, 3 mV sensitivity) and a timing budget of 7 ps of random jitter at 1e-12,
2 ps of phase spacing, 3 ps of aperture, 1 ps of tracking error and the loop model's own dither in
place of the 3 ps first assumed. The model's error counts are estimates that assume 1 mV rms of
noise at the sampler, 0.5 ps rms of random jitter and a 10 mV residual offset. At 4.1 to 4.9 ps
the dither is larger than the 3 ps first budgeted, and the timing margin takes that in.

Lane at each corner
-------------------

The ``lane`` bench (``benches/rx.py lane``) repeats the model and then runs the whole transistor
lane for 168 PRBS7 bits, counting the last 128, with the bang-bang loop closed. It starts from the
band and vctrl of the model's tracking run at +300 ppm and the trim codes that the logic found.
The data are placed from the model: the crossing phase of the model's pattern, half a UI from the
data samplers' measured sampling instant, on ck0's edges from a start-up run of the ring with the
lane's clock loads. The lane no longer builds its own band table or runs the idle lane. The error
count covers 128 bits at each corner and says nothing of a low error rate. The figures come from
the same CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - errors in 128 counted bits
     - 0
     - 0
     - 0
   * - eye height at the sampler input (mV)
     - 345
     - 375
     - 315
   * - eye width at 0 V (UI)
     - 0.81
     - 0.83
     - 0.80
   * - model's pattern eye against the lane's (%)
     - 1.5
     - 4.0
     - 0.7
   * - energy (pJ/bit), whole lane with bias
     - 0.189
     - 0.166
     - 0.233
   * - start frequency against the far end (ppm)
     - -282
     - +917
     - +696
   * - ck0 during the counted bits (GHz)
     - 4.0021
     - 4.0029
     - 4.0023
   * - first 12 ck0 edges against the model's start-up run (ps)
     - 1.1
     - 1.3
     - 1.1
   * - CPU seconds a bit of the lane transient
     - 3.3
     - 3.2
     - 3.5

The start frequency is read over ck0's cycles 4 to 12, while the ring still settles from its
start-up kick, which the proportional path of the bang-bang loop (about 0.5 % at 0.5 uA through
8 kohm) takes up within the warm-up bits. A second clean-clone run, on commit 90a96e1, gave the same
figures, with the lane transient at 4.0 to 4.3 CPU seconds a bit on a busier machine.

.. image:: eye_tt.png

The eye plot comes from ``make lane`` and ``make eye`` at tt, run by hand on commit 8984669 with
the lane started from the model (345 mV, 0.81 UI, 0 errors, as in the CI run).

At the typical corner 0.189 pJ/bit is 3.0 mW, of which the CTLE takes 1.9 mW. The VCO and clock
buffers take 0.6 mW, far below the plan's 7 mW, because the ring is a small current-starved
CMOS ring whose phases are buffered only once.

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
     - block runs, eye and margins, RTL trained on the loop model at +-300 ppm
     - ``make model CORNER=tt``
     - ``lock_time_us``, ``track_errors``, ``track_bits``, margins, codes
   * - ``lane`` (``benches/rx.py``)
     - all of ``model``, then the transistor lane from its start point
     - ``make lane CORNER=tt``
     - ``errors``, ``bits``, eye, ``energy_pj``, ``model_error_pct``, ``start_error_ppm``
   * - ``ctle`` (``benches/ctle.py``)
     - CTLE .ac with the bias block, term, eight samplers and sigdet
     - ``python3 benches/ctle.py --corner slow``
     - ``boost_db``, ``dc_gain_db``, ``output_cm_v``, and at slow and fast the crossed
       ``boost_low_rc_db`` and ``boost_fast_hot_db``
   * - ``vco`` (``benches/vco.py``)
     - band table on the loaded ring, the logic's band pick
     - ``python3 benches/vco.py --corner fast``
     - ``band_pos_pct``, ``band``, ``kvco_ghz_per_v``, ``span_to_step``
   * - ``drift`` (``benches/drift.py``)
     - the band picked at one extreme of temperature and supply, held at the other
     - ``python3 benches/drift.py --corner tt``
     - ``margin_mv``, ``vctrl_high_v``, ``vctrl_low_v``, ``band_cold``, ``band_hot``
   * - ``sampler`` (``benches/sampler.py``)
     - 30 seeds of CTLE and data sampler, the logic's trim search, residual offset
     - ``python3 benches/sampler.py --corner tt``
     - ``offset_mv``, ``raw_sigma_mv``, ``raw_worst_mv``, ``lsb_mv``, ``range_mv``, ``cal_fail``
   * - ``cp`` (``benches/cp.py``)
     - 30 seeds of the pump and its bias, up and down currents over 0.26 to 0.44 V
     - ``python3 benches/cp.py --corner slow``
     - ``mismatch_pct``, ``mismatch_pfd_pct``, ``mismatch_bb_pct``, ``pfd_ua``, ``bb_ua``
   * - ``sigdet`` (``benches/sigdet.py``)
     - the far end sending and idle through the channel and CTLE, 30 seeds of sigdet
     - ``python3 benches/sigdet.py --corner tt``
     - ``threshold_mv``, ``asserted``, ``idle_high``, spread
   * - ``vwin`` (``benches/vwin.py``)
     - vlow and vhigh thresholds by a DC sweep, 30 seeds as information
     - ``python3 benches/vwin.py --corner tt``
     - ``low_error_mv``, ``high_error_mv``, spread
   * - ``logic`` (``benches/logic.py``)
     - 19 closed-loop cases of the RTL on the model, from ``tests/cases/blocks_*.json``
     - ``make logic``
     - ``cases``, ``failures``
   * - ``reset`` (``benches/reset.py``)
     - output bits unknown after reset in Icarus
     - ``make reset``
     - ``unknown_outputs``
   * - hand benches
     - ``benches/*.sp`` decks and ``vco_bands.py`` and ``startup.py``, run from a folder made
       by ``python3 -m model.spice CORNER FOLDER`` (a locked or a crossed corner)
     - see each file's first lines
     - as each prints

Each sign-off bench runs under ``signoff run signoff/rx.toml`` at every locked corner, except
``logic`` and ``reset``, which set their own clocks. Four planted slips in ``tests/faults/`` are
caught: the band search keeping the farther neighbour (``logic``), the boost switches driven from
the wrong polarity (``ctle``), the ring taking the band code before its drivers (``vco``), and the
bang-bang votes crossed at the pump, which leaves ``locked`` asserted and gives 130,074 model bit
errors at tt (``model``, row ``track_errors``).

Not met yet
-----------

Each of these is in ``signoff/pending``. The logic has not been through the flow, so the route
and slack rows and the layout fault stand open, and doubled wire loads (``make wires``) have not
been run. Against the plan's budgets, not the specification's rows: the trim step exceeds 4 mV
on 6 to 8 of 30 seeds (up to 5.7 mV), the CTLE's stage-1 offset is 11 to 14 mV sigma at the
samplers against 2 mV, vmid falls to 0.325 V at SS cold against 0.35 V +-10 mV, vwin's thresholds
follow it there (15.5 and 33.5 mV low) and spread 12 to 26 mV sigma under mismatch with two seeds
whose vhigh never trips, and the pump's mismatch is 5.8 % at tt and 5.2 % at fast, where the
specification does not hold it. Two pump seeds find no operating point at 0 C in the bench's DC
sweep.
