CTLE small-signal response from the pads, loaded by eight samplers a side
.include header.spice
.include ../../../circuits/term.sp
.include ../../../circuits/ctle.sp
.include ../../../circuits/sampler.sp

* supplies
Vsupply vdd 0 {vdd}
Vctle vdd_ctle 0 {vdd}
Ibias vdd ib 10u

* far end, 50 ohm a side, common mode at the term's own vcm (0.7 x vdd)
Vtxp txp 0 dc {0.7*vdd} ac 0.5
Vtxn txn 0 dc {0.7*vdd} ac 0.5 180
Rtxp txp tp 50
Rtxn txn tn 50
Cpadp tp 0 200f
Cpadn tn 0 200f

Xterm tp tn vcm vdd 0 term
* cal off, boost code 11
Xctle tp tn vcm ib 0 vdd vdd op on vdd_ctle 0 ctle

* eight samplers held in precharge, plus routing to them
Vsampler vdd_sampler 0 {vdd}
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
op
let vcm_out = (v(op) + v(on)) / 2
let power_mw = -i(vctle) * v(vdd_ctle) * 1e3
let term_uw = (-i(vsupply) - 10e-6) * v(vdd) * 1e6
let vcm_in = v(vcm)
echo "vcm_in = $&vcm_in"
echo "vcm_out = $&vcm_out"
echo "power_mw = $&power_mw"
echo "term_uw = $&term_uw"
let stage1_ma = @r.xctle.rload1_p[i] * 1e3
let stage2_ma = @r.xctle.rload2_p[i] * 1e3
let mid_cm = v(xctle.mid_p)
let tail1_vds = v(xctle.source1_p)
let tail2_vds = v(xctle.source2_p)
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "mid_cm = $&mid_cm"
echo "tail1_vds = $&tail1_vds"
echo "tail2_vds = $&tail2_vds"
ac dec 40 1e6 40e9
let gain = vdb(op, on) - vdb(tp, tn)
let switch_gain = vdb(xctle.gate_p, xctle.gate_n) - vdb(tp, tn)
meas ac switch_8g find switch_gain at=8e9
let switch_loss_db = -switch_8g
meas ac gain_dc find gain at=1e6
meas ac gain_8g find gain at=8e9
meas ac gain_peak max gain
meas ac frequency_peak max_at gain
let boost_db = gain_8g - gain_dc
let dc_gain_db = gain_dc
let peak_db = gain_peak
let peak_ghz = frequency_peak / 1e9
echo "boost_db = $&boost_db"
echo "dc_gain_db = $&dc_gain_db"
echo "peak_db = $&peak_db"
echo "peak_ghz = $&peak_ghz"
echo "switch_loss_db = $&switch_loss_db"
.endc
.end
