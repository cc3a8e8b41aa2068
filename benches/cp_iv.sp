cp: up and down currents against vctrl at the PFD and BB codes, idle leakage and the hold state
.include header.spice
.include ../../../circuits/bias.sp
.include ../../../circuits/cp.sp

* supply ramp from 0 V, so no operating point is needed
Vsupply vdd 0 pwl(0 0 0.5u {vdd})
Vground vss 0 0
Vlow lo 0 0

Xbias ib0 ib1 vmid vdd vss bias
Xbias2 ib2 ib3 vmid2 vdd vss bias
Xbias4 ib4 ib5 vmid4 vdd vss bias
Cmid vmid vss 30p

* one pump per case, each on its own bias output, all held at the swept vctrl
* vctrl held at 0.2 V while the bias starts, then ramped to 0.5 V over 3 us
Vctrl vc 0 pwl(0 0.2 2u 0.2 5u 0.5)
Vm0 vc o0 0
Vm1 vc o1 0
Vm2 vc o2 0
Vm3 vc o3 0
Vm4 vc o4 0
Vm5 vc o5 0

* up dn bup bdn sel_bb hold_mid icp0 icp1 icp2
Xpfd_up vdd lo lo lo lo lo vdd vdd vdd ib0 o0 vdd vss cp
Xpfd_dn lo vdd lo lo lo lo vdd vdd vdd ib1 o1 vdd vss cp
Xbb_up lo lo vdd lo vdd lo lo lo lo ib2 o2 vdd vss cp
Xbb_dn lo lo lo vdd vdd lo lo lo lo ib3 o3 vdd vss cp
Xbb_idle lo lo lo lo vdd lo lo lo lo ib4 o4 vdd vss cp
Xhold vdd lo vdd lo vdd vdd vdd vdd vdd ib5 o5 vdd vss cp

.tran 2n 5u uic
.control
run
let iup_pfd = -i(Vm0)
let idn_pfd = i(Vm1)
let iup_bb = -i(Vm2)
let idn_bb = i(Vm3)
let mis_pfd = 200 * abs(iup_pfd - idn_pfd) / (iup_pfd + idn_pfd)
let leak_idle = -i(Vm4)
let leak_hold = -i(Vm5)
let mis_bb = 200 * abs(iup_bb - idn_bb) / (iup_bb + idn_bb)
meas tran mismatch_pfd_pct max mis_pfd from=2.6u to=4.4u
meas tran mismatch_bb_pct max mis_bb from=2.6u to=4.4u
meas tran iup_pfd_026 find iup_pfd at=2.6u
meas tran idn_pfd_026 find idn_pfd at=2.6u
meas tran iup_pfd_035 find iup_pfd at=3.5u
meas tran idn_pfd_035 find idn_pfd at=3.5u
meas tran iup_pfd_044 find iup_pfd at=4.4u
meas tran idn_pfd_044 find idn_pfd at=4.4u
meas tran iup_pfd_020 find iup_pfd at=2u
meas tran idn_pfd_020 find idn_pfd at=2u
meas tran iup_pfd_050 find iup_pfd at=4.99u
meas tran idn_pfd_050 find idn_pfd at=4.99u
meas tran iup_bb_026 find iup_bb at=2.6u
meas tran idn_bb_026 find idn_bb at=2.6u
meas tran iup_bb_035 find iup_bb at=3.5u
meas tran idn_bb_035 find idn_bb at=3.5u
meas tran iup_bb_044 find iup_bb at=4.4u
meas tran idn_bb_044 find idn_bb at=4.4u
meas tran iup_bb_020 find iup_bb at=2u
meas tran idn_bb_020 find idn_bb at=2u
meas tran iup_bb_050 find iup_bb at=4.99u
meas tran idn_bb_050 find idn_bb at=4.99u
meas tran leak_idle_max max leak_idle from=2.6u to=4.4u
meas tran leak_idle_min min leak_idle from=2.6u to=4.4u
meas tran leak_hold_max max leak_hold from=2.6u to=4.4u
meas tran leak_hold_min min leak_hold from=2.6u to=4.4u
let dummy_error = v(xbb_idle.dummy) - v(vc)
let dummy_error_pfd = v(xpfd_up.dummy) - v(vc)
meas tran dummy_error_026 find dummy_error at=2.6u
meas tran dummy_error_035 find dummy_error at=3.5u
meas tran dummy_error_044 find dummy_error at=4.4u
meas tran vmid find v(vmid) at=3.5u
meas tran supply_current find i(Vsupply) at=3.5u
wrdata cp_iv.dat iup_pfd idn_pfd iup_bb idn_bb
.endc
.end
