cp: hold state with the PFD, pump and loop filter from a discharged filter, then release
.include header.spice
.include ../../../circuits/bias.sp
.include ../../../circuits/cp.sp
.include ../../../circuits/pfd.sp
.include ../../../circuits/lf.sp

* filter starts discharged, hold_mid asserted until 1.506 us, ref running and fb stopped
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vref refs 0 pulse(0 {vdd} 100n 20p 20p 3.98n 8n)
Rref refs ref 50
Cref ref vss 5f
Vfb fbs 0 0
Rfb fbs fb 50
Cfb fb vss 5f
Vhold holds 0 pwl(0 0 0.1n {vdd} 1.506u {vdd} 1.50602u 0)
Rhold holds hold_mid 200
Chold hold_mid vss 5f

Xbias ib0 ib1 vmid vdd vss bias
Nl0 ib0 ib0 vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07

Xpfd ref fb hold_mid up dn vdd vss pfd
Cup up vss {cwire*10}
Cdn dn vss {cwire*10}
* PFD mode, code 111
Xcp up dn vss vss vss hold_mid vdd vdd vdd ib1 vctrl vdd vss cp
Xlf vctrl hold_mid vss vmid vdd vss lf
* VCO control input
Cvco vctrl vss 20f

.ic v(vctrl)=0 v(xlf.zero)=0 v(xlf.c2b)=0
.tran 0.5n 1.8u
.control
run
let error = (v(vctrl) - v(vmid)) * 1000
meas tran vmid_hold find v(vmid) at=1.45u
meas tran vctrl_hold find v(vctrl) at=1.45u
meas tran hold_error_mv find error at=1.45u
meas tran hold_settle_time when error=-5 rise=1
meas tran hold_up_max max v(up) from=0.1u to=1.45u
meas tran vctrl_release find v(vctrl) at=1.8u
.endc
.end
