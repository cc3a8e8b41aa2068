CTLE in calibration, far end sending, leak to the sampler inputs
.include header.spice
.include ../../../circuits/term.sp
.include ../../../circuits/ctle.sp
.include ../../../circuits/sampler.sp

* supplies
Vsupply vdd 0 {vdd}
Vctle vdd_ctle 0 {vdd}
Vsampler vdd_sampler 0 {vdd}
Ibias vdd ib 10u
Vcal cal 0 {vdd}

* far end sine, 300 mV a side open circuit gives 300 mV of differential amplitude at the pads at low frequency
Vtxp txp 0 dc {0.7*vdd} sin({0.7*vdd} 0.3 8e9)
Vtxn txn 0 dc {0.7*vdd} sin({0.7*vdd} -0.3 8e9)
Rtxp txp tp 50
Rtxn txn tn 50
Cpadp tp 0 200f
Cpadn tn 0 200f

Xterm tp tn vcm vdd 0 term
Xctle tp tn vcm ib cal vdd vdd op on vdd_ctle 0 ctle

* eight samplers held in precharge, plus routing to them
X0 op on 0 0 0 0 0 0 0 q0 qb0 vdd_sampler 0 sampler
X1 op on 0 0 0 0 0 0 0 q1 qb1 vdd_sampler 0 sampler
X2 op on 0 0 0 0 0 0 0 q2 qb2 vdd_sampler 0 sampler
X3 op on 0 0 0 0 0 0 0 q3 qb3 vdd_sampler 0 sampler
X4 op on 0 0 0 0 0 0 0 q4 qb4 vdd_sampler 0 sampler
X5 op on 0 0 0 0 0 0 0 q5 qb5 vdd_sampler 0 sampler
X6 op on 0 0 0 0 0 0 0 q6 qb6 vdd_sampler 0 sampler
X7 op on 0 0 0 0 0 0 0 q7 qb7 vdd_sampler 0 sampler
* the output latches hold no state in precharge, so resistors pick one for the operating point
Rq0 q0 0 1meg
Rqb0 qb0 vdd_sampler 1meg
Rq1 q1 0 1meg
Rqb1 qb1 vdd_sampler 1meg
Rq2 q2 0 1meg
Rqb2 qb2 vdd_sampler 1meg
Rq3 q3 0 1meg
Rqb3 qb3 vdd_sampler 1meg
Rq4 q4 0 1meg
Rqb4 qb4 vdd_sampler 1meg
Rq5 q5 0 1meg
Rqb5 qb5 vdd_sampler 1meg
Rq6 q6 0 1meg
Rqb6 qb6 vdd_sampler 1meg
Rq7 q7 0 1meg
Rqb7 qb7 vdd_sampler 1meg
Croutep op 0 4f
Crouten on 0 4f

.control
* 8 GHz, the last 2 ns of 3
* leak figures are the output amplitude for 300 mV of differential amplitude at the pads
tran 1p 3n 0 1p
let pad = v(tp) - v(tn)
let out = v(op) - v(on)
meas tran pad_8g pp pad from=1n to=3n
meas tran out_8g pp out from=1n to=3n
let cal_leak_8g_mv = out_8g / pad_8g * 300
let pad_8g_mv = pad_8g / 2 * 1e3
echo "cal_pad_8g_mv = $&pad_8g_mv"
echo "cal_leak_8g_mv = $&cal_leak_8g_mv"

* 100 MHz, the last full period of 15 ns
alter @vtxp[sin] = [ 0.49 0.3 100e6 ]
alter @vtxn[sin] = [ 0.49 -0.3 100e6 ]
tran 5p 15n 0 5p
let pad = v(tp) - v(tn)
let out = v(op) - v(on)
meas tran pad_100m pp pad from=5n to=15n
meas tran out_100m pp out from=5n to=15n
let cal_leak_100m_mv = out_100m / pad_100m * 300
echo "cal_leak_100m_mv = $&cal_leak_100m_mv"
.endc
.end
