cp: net charge per bang-bang pulse at the BB code, vctrl held at 0.26, 0.35 and 0.44 V
.include header.spice
.include ../../../circuits/bias.sp
.include ../../../circuits/cp.sp

* single and paired bup and bdn pulses (50 % widths, 20 ps edges)
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vbup bups 0 pwl(
+ 0 0 20000p 0 20020p {vdd} 20062.5p {vdd} 20082.5p 0 23000p 0 23020p {vdd} 23125p {vdd}
+ 23145p 0 26000p 0 26020p {vdd} 26062.5p {vdd} 26082.5p 0 26125p 0 26145p {vdd}
+ 26187.5p {vdd} 26207.5p 0)
Vbdn bdns 0 pwl(
+ 0 0 21500p 0 21520p {vdd} 21562.5p {vdd} 21582.5p 0 24500p 0 24520p {vdd} 24625p {vdd}
+ 24645p 0 27500p 0 27520p {vdd} 27562.5p {vdd} 27582.5p 0 27625p 0 27645p {vdd}
+ 27687.5p {vdd} 27707.5p 0)
Rbup bups bup 200
Rbdn bdns bdn 200
Cbup bup vss {cwire*10}
Cbdn bdn vss {cwire*10}

Xbias ib0 ib1 vmid vdd vss bias
Xbias2 ib2 ib3 vmid2 vdd vss bias
Nl0 ib0 ib0 vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Cmid vmid vss 30p

* BB mode, code 000, one pump per held vctrl level
Xcp026 vss vss bup bdn vdd vss vss vss vss ib1 o026 vdd vss cp
Xcp035 vss vss bup bdn vdd vss vss vss vss ib2 o035 vdd vss cp
Xcp044 vss vss bup bdn vdd vss vss vss vss ib3 o044 vdd vss cp
V026 o026 0 0.26
V035 o035 0 0.35
V044 o044 0 0.44

.tran 2p 29000p
.control
run
* charge into vctrl in aC, idle leakage included
let i026 = i(V026) * 1e18
let i035 = i(V035) * 1e18
let i044 = i(V044) * 1e18
meas tran q_bup_62p5ps_026 integ i026 from=19700p to=21200p
meas tran q_bup_62p5ps_035 integ i035 from=19700p to=21200p
meas tran q_bup_62p5ps_044 integ i044 from=19700p to=21200p
meas tran q_bdn_62p5ps_026 integ i026 from=21200p to=22700p
meas tran q_bdn_62p5ps_035 integ i035 from=21200p to=22700p
meas tran q_bdn_62p5ps_044 integ i044 from=21200p to=22700p
meas tran q_bup_125ps_026 integ i026 from=22700p to=24200p
meas tran q_bup_125ps_035 integ i035 from=22700p to=24200p
meas tran q_bup_125ps_044 integ i044 from=22700p to=24200p
meas tran q_bdn_125ps_026 integ i026 from=24200p to=25700p
meas tran q_bdn_125ps_035 integ i035 from=24200p to=25700p
meas tran q_bdn_125ps_044 integ i044 from=24200p to=25700p
meas tran q_bup_2x62p5ps_026 integ i026 from=25700p to=27200p
meas tran q_bup_2x62p5ps_035 integ i035 from=25700p to=27200p
meas tran q_bup_2x62p5ps_044 integ i044 from=25700p to=27200p
meas tran q_bdn_2x62p5ps_026 integ i026 from=27200p to=28700p
meas tran q_bdn_2x62p5ps_035 integ i035 from=27200p to=28700p
meas tran q_bdn_2x62p5ps_044 integ i044 from=27200p to=28700p
meas tran idle_035_aC_per_ns integ i035 from=18700p to=19700p
.endc
.end
