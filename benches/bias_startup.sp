bias: output currents, vmid and supply power after a 0 V power-up
.include header.spice
.include ../../../circuits/bias.sp

* supply ramp from 0 V
Vsupply vdd 0 pwl(0 0 1u {vdd})
Vground vss 0 0

Xbias ib_ctle ib_cp vmid vdd vss bias

* receiving diodes, one per output
Vsense0 ib_ctle d0 0
Vsense1 ib_cp d1 0
Nload0 d0 d0 vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nload1 d1 d1 vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* loop-filter load on vmid
Cfilter vmid vss 2p

.options method=gear
.tran 1n 4u uic
.control
save all @n.xbias.nnstart[ids]
run
meas tran ib_ctle find i(Vsense0) at=3.9u
meas tran ib_cp find i(Vsense1) at=3.9u
meas tran vmid find v(vmid) at=3.9u
meas tran supply_current avg i(Vsupply) from=3.5u to=3.9u
* the start-up device once settled, against 0.1 uA (1 % of a core branch)
meas tran startup_current max @n.xbias.nnstart[ids] from=3.5u to=3.9u
* start-up read at 90 % of the settled current, which is PTAT and falls to 7.8 uA when cold
let ib_cp_90 = 0.9 * ib_cp
meas tran startup_time when i(Vsense1)=$&ib_cp_90 rise=1
meas tran vdd_level find v(vdd) at=3.9u
let supply_power_uw = -supply_current * vdd_level * 1e6
print supply_power_uw
.endc
.end
