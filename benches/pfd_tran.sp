pfd: up and dn widths for ref leading and lagging fb, minimum pulse, dead zone and hold
.include header.spice
.include ../../../circuits/bias.sp
.include ../../../circuits/cp.sp
.include ../../../circuits/pfd.sp

* 125 MHz ref and fb with fb offset by 1000, -1000, 0, 5, -5, 10, -10, 20, -20, 2, -2 ps
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vref refs 0 pwl(
+ 0 0 20000p 0 20020p {vdd} 24000p {vdd} 24020p 0 28000p 0 28020p {vdd} 32000p {vdd}
+ 32020p 0 36000p 0 36020p {vdd} 40000p {vdd} 40020p 0 44000p 0 44020p {vdd} 48000p {vdd}
+ 48020p 0 52000p 0 52020p {vdd} 56000p {vdd} 56020p 0 60000p 0 60020p {vdd} 64000p {vdd}
+ 64020p 0 68000p 0 68020p {vdd} 72000p {vdd} 72020p 0 76000p 0 76020p {vdd} 80000p {vdd}
+ 80020p 0 84000p 0 84020p {vdd} 88000p {vdd} 88020p 0 92000p 0 92020p {vdd} 96000p {vdd}
+ 96020p 0 100000p 0 100020p {vdd} 104000p {vdd} 104020p 0 108000p 0 108020p {vdd}
+ 112000p {vdd} 112020p 0 116000p 0 116020p {vdd} 120000p {vdd} 120020p 0)
Vfb fbs 0 pwl(
+ 0 0 21000p 0 21020p {vdd} 25000p {vdd} 25020p 0 27000p 0 27020p {vdd} 31000p {vdd}
+ 31020p 0 36000p 0 36020p {vdd} 40000p {vdd} 40020p 0 44005p 0 44025p {vdd} 48005p {vdd}
+ 48025p 0 51995p 0 52015p {vdd} 55995p {vdd} 56015p 0 60010p 0 60030p {vdd} 64010p {vdd}
+ 64030p 0 67990p 0 68010p {vdd} 71990p {vdd} 72010p 0 76020p 0 76040p {vdd} 80020p {vdd}
+ 80040p 0 83980p 0 84000p {vdd} 87980p {vdd} 88000p 0 92002p 0 92022p {vdd} 96002p {vdd}
+ 96022p 0 99998p 0 100018p {vdd} 103998p {vdd} 104018p 0 109000p 0 109020p {vdd}
+ 113000p {vdd} 113020p 0 117000p 0 117020p {vdd} 121000p {vdd} 121020p 0)
Rref refs ref 50
Rfb fbs fb 50
Vhold hold_mid 0 pwl(0 0 106000p 0 106020p {vdd})

Xbias ib0 ib1 vmid vdd vss bias
Nl0 ib0 ib0 vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Cmid vmid vss 30p

Xpfd ref fb hold_mid up dn vddpfd vss pfd
Vpfd vddpfd 0 {vdd}
Cup up vss {cwire*10}
Cdn dn vss {cwire*10}

* pump in PFD mode at code 111, output held at 0.35 V to read its charge
Xcp up dn vss vss vss hold_mid vdd vdd vdd ib1 vctrl vdd vss cp
Vout vc 0 0.35
Vmeter vc vctrl 0

* Without a shunt on every node the operating point fails at SS, 0.665 V and 0 C (gmin and
* source stepping both give up), so the deck sets one as the lane decks do.
.options rshunt=1e9
.tran 2p 124000p
.control
run
let icp = -i(Vmeter)
meas tran up_width_lead1000 trig v(up) val=0.35 rise=1 targ v(up) val=0.35 fall=1
meas tran dn_width_lead1000 trig v(dn) val=0.35 rise=1 targ v(dn) val=0.35 fall=1
meas tran charge_lead1000 integ icp from=18500p to=26500p
meas tran up_width_lag1000 trig v(up) val=0.35 rise=2 targ v(up) val=0.35 fall=2
meas tran dn_width_lag1000 trig v(dn) val=0.35 rise=2 targ v(dn) val=0.35 fall=2
meas tran charge_lag1000 integ icp from=26500p to=34500p
meas tran up_width_lead0 trig v(up) val=0.35 rise=3 targ v(up) val=0.35 fall=3
meas tran dn_width_lead0 trig v(dn) val=0.35 rise=3 targ v(dn) val=0.35 fall=3
meas tran charge_lead0 integ icp from=34500p to=42500p
meas tran up_width_lead5 trig v(up) val=0.35 rise=4 targ v(up) val=0.35 fall=4
meas tran dn_width_lead5 trig v(dn) val=0.35 rise=4 targ v(dn) val=0.35 fall=4
meas tran charge_lead5 integ icp from=42500p to=50500p
meas tran up_width_lag5 trig v(up) val=0.35 rise=5 targ v(up) val=0.35 fall=5
meas tran dn_width_lag5 trig v(dn) val=0.35 rise=5 targ v(dn) val=0.35 fall=5
meas tran charge_lag5 integ icp from=50500p to=58500p
meas tran up_width_lead10 trig v(up) val=0.35 rise=6 targ v(up) val=0.35 fall=6
meas tran dn_width_lead10 trig v(dn) val=0.35 rise=6 targ v(dn) val=0.35 fall=6
meas tran charge_lead10 integ icp from=58500p to=66500p
meas tran up_width_lag10 trig v(up) val=0.35 rise=7 targ v(up) val=0.35 fall=7
meas tran dn_width_lag10 trig v(dn) val=0.35 rise=7 targ v(dn) val=0.35 fall=7
meas tran charge_lag10 integ icp from=66500p to=74500p
meas tran up_width_lead20 trig v(up) val=0.35 rise=8 targ v(up) val=0.35 fall=8
meas tran dn_width_lead20 trig v(dn) val=0.35 rise=8 targ v(dn) val=0.35 fall=8
meas tran charge_lead20 integ icp from=74500p to=82500p
meas tran up_width_lag20 trig v(up) val=0.35 rise=9 targ v(up) val=0.35 fall=9
meas tran dn_width_lag20 trig v(dn) val=0.35 rise=9 targ v(dn) val=0.35 fall=9
meas tran charge_lag20 integ icp from=82500p to=90500p
meas tran up_width_lead2 trig v(up) val=0.35 rise=10 targ v(up) val=0.35 fall=10
meas tran dn_width_lead2 trig v(dn) val=0.35 rise=10 targ v(dn) val=0.35 fall=10
meas tran charge_lead2 integ icp from=90500p to=98500p
meas tran up_width_lag2 trig v(up) val=0.35 rise=11 targ v(up) val=0.35 fall=11
meas tran dn_width_lag2 trig v(dn) val=0.35 rise=11 targ v(dn) val=0.35 fall=11
meas tran charge_lag2 integ icp from=98500p to=106500p
meas tran hold_up_max max v(up) from=106500p to=124000p
meas tran hold_dn_max max v(dn) from=106500p to=124000p
meas tran pfd_supply_current avg i(Vpfd) from=20000p to=52000p
.endc
.end
