grebe-retime receiver lane
==========================

The lane receives 16 Gb/s NRZ from a switch-board stripline and delivers eight bits every
500 ps on ``d0`` to ``d7`` with their capture clock ``clk2g``. It samples at quarter rate with
eight StrongARM samplers clocked from a four-stage ring VCO at 4.0 GHz. The PFD locks the VCO to
the 125 MHz reference through the charge pump at 40 uA, then the bang-bang detector takes the
same pump at 0.5 uA and tracks the data. Every figure here is from the schematic in ngspice with
the PDK's BSIM-CMG models, with junction areas and 0.15 fF of estimated wire load on every local
net. Nothing has been laid out.

Operation
---------

The logic resets the divider (``div_rst``), holds ``vctrl`` at ``vmid`` while it searches the 16
bands (``hold_mid``), locks the frequency loop, trims the data samplers with the input isolated
(``cal``) and then hands the pump over to the bang-bang detector (``sel_bb``). The logic is not
written yet. In the lane bench its codes come from a band table measured at the corner, and the
sampling phase from the pulse response of the channel and CTLE.

The data samplers sample on ``ck0``, ``ck2``, ``ck4`` and ``ck6``, the edge samplers on the odd
phases. Each demultiplexer keeps two decisions of its lane, and all four are re-latched on one
edge of ``div2``, the single divide-by-2 state, so ``d0`` to ``d7`` change together. The bits in
time order are ``d0 d2 d4 d6 d1 d3 d5 d7``. ``clk2g`` rises 250 ps after that update.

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

Offset trim code
   Sign and magnitude. ``trimN_5`` is the sign (1 is negative) and ``trimN_4`` to ``trimN_0`` the
   magnitude. A positive code k makes a one more likely: it moves the threshold (the differential
   input at which q is one half the time) by about -k x 2.5 mV. Codes +0 and -0 add nothing. The
   measured transfer of the clean netlist at tt (``benches/sampler_trim.py``) is below. The step
   is about 3.3 mV up to code 16 and 1.3 mV above it.

   .. list-table::
      :header-rows: 1

      * - code
        - -31
        - -16
        - -1
        - -0
        - +0
        - +1
        - +16
        - +31
      * - threshold (mV)
        - 72.2
        - 53.0
        - 3.4
        - 0.15
        - 0.15
        - -3.4
        - -52.9
        - -72.2

Pump current code (``icp2 icp1 icp0``)
   000 is 0.5 uA (bang-bang tracking, the lane's code), 001 1.0, 010 1.5, 011 2.0, 100 10,
   101 20, 110 30 and 111 40 uA (frequency lock). Only 000 and 111 have been simulated.

Blocks at tt
------------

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
     - boost 14.97 dB at 8 GHz (12.98 dB at slow), DC gain -0.28 dB, output CM 0.513 V
     - 1.92 mW
     - ``benches/ctle_ac.sp``
   * - sampler
     - clock to q 49.8 ps at 5 mV, trim range +-72 mV
     - 20 uW each
     - ``benches/sampler_ckq.sp``
   * - demux
     - outputs valid 459 ps of 500, both start-up states in order
     - 40 uW each
     - ``benches/startup.py``
   * - vco
     - 3.42 to 5.31 GHz over the bands at 0.35 V, step 2.4 to 3.7 %, Kvco 4.3 to 6.9 GHz/V
     - 0.40 mW
     - ``benches/vco_bands.py``
   * - clkbuf
     - spacing error 0.07 ps, duty 49.8 %, 9 ps edges
     - 0.19 mW
     - ``benches/vco_bands.py``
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
     - 40.6/40.3 uA (code 111) and 0.51/0.51 uA (code 000) at 0.35 V, mismatch 3.0 and 3.2 %
       over 0.26 to 0.44 V without random mismatch
     - about 15 uW in BB mode (estimate)
     - ``benches/cp_iv.sp``
   * - lf
     - R1 8 kohm, C1 27 pF, C2 2.7 pF
     - 0
     - 

Lane at tt
----------

The lane bench (``benches/lane.py``) measures the band table on the VCO and clock buffers,
closes the frequency on the whole idle lane, takes the sampling phase from the pulse response of
the transmitter, channel, pads, termination and CTLE, and then runs the whole transistor lane
with the bang-bang loop closed for 168 PRBS7 bits, counting the last 128. The figures below come
from ``signoff run signoff/rx.toml`` (bench ``lane``) on the schematic, in the CI run of commit
8a38c36. The data are placed so that
the pattern's zero crossings fall on the edge samplers' sampling instants, which is where a
bang-bang loop settles, and the loop then moves the clock by a few picoseconds during the run.
The error count covers 128 bits at each corner and says nothing of a low error rate.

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
     - 376
     - 316
   * - eye width at 0 V (UI)
     - 0.81
     - 0.83
     - 0.80
   * - energy (pJ/bit), whole lane with bias
     - 0.189
     - 0.166
     - 0.233
   * - band, vctrl position in 0.20 to 0.50 V
     - 6, 48 %
     - 15, 47 %
     - 0, 45 %
   * - clock movement during the run (ps)
     - 9.9
     - 2.8
     - 6.0
   * - sampler aperture after mid-supply clock (ps)
     - 9.0
     - 13.4
     - 5.8

.. image:: eye_tt.png

The eye plot comes from ``make lane`` and ``make eye`` at tt.

At the typical corner 0.189 pJ/bit is 3.0 mW, of which the CTLE takes 1.9 mW. The VCO and clock
buffers take 0.6 mW, far below the plan's 7 mW, because the ring is a small current-starved
CMOS ring whose phases are buffered only once.

Doubled wire loads (``make wires``) have not been run yet, so how each margin moves with them is
not reported yet.

Not met yet
-----------

Each of these is in ``signoff/pending``. With random threshold offsets the charge pump misses the
5 % mismatch row (10 to 24 % in three seeds at slow) and the sampler's raw offset is 38.8 mV sigma
against 15 mV, with three of 30 seeds beyond the trim range. The CTLE's stage-1 offset is about
10 mV sigma. A band found at 0 C and 0.735 V no longer reaches 4.0 GHz at 100 C and 0.665 V
(``benches/vco_bands.py drift``), so the band must be searched again when ``vctrl`` nears a range
end, or the ring made less sensitive to temperature. At slow and fast 4.0 GHz lies on the end bands (15 and 0), so
the bands must be recentred before the ``vco_band`` row can hold.
