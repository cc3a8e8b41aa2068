* bbpd votes from eight samplers on a 16 Gb/s stream with a known clock phase error
.include header.spice
.include ../../../circuits/sampler.sp
.include ../../../circuits/bbpd.sp

* late: how far the clocks lag the data's ideal phase (positive: clock late, expect bup)
* toggle: 1 sends 11110000 repeated, 0 holds the data at one level
.param late=15p toggle=1 vcm=0.5 eye=50m tdrv=15p start=100p

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0

* eight clock phases, each a 4 GHz pulse through two kit inverters
.subckt bench_ckdrv src ck vdd vss
Nd1n mid src vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nd1p mid src vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nd2n ck mid vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nd2p ck mid vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Cw mid vss 0.15f
.ends bench_ckdrv
Vc0 cs0 vss pulse(0 {vdd} {start+0*31.25p} 15p 15p 110p 250p)
Vc1 cs1 vss pulse(0 {vdd} {start+1*31.25p} 15p 15p 110p 250p)
Vc2 cs2 vss pulse(0 {vdd} {start+2*31.25p} 15p 15p 110p 250p)
Vc3 cs3 vss pulse(0 {vdd} {start+3*31.25p} 15p 15p 110p 250p)
Vc4 cs4 vss pulse(0 {vdd} {start+4*31.25p} 15p 15p 110p 250p)
Vc5 cs5 vss pulse(0 {vdd} {start+5*31.25p} 15p 15p 110p 250p)
Vc6 cs6 vss pulse(0 {vdd} {start+6*31.25p} 15p 15p 110p 250p)
Vc7 cs7 vss pulse(0 {vdd} {start+7*31.25p} 15p 15p 110p 250p)
Xc0 cs0 ck0 vdd vss bench_ckdrv
Xc1 cs1 ck1 vdd vss bench_ckdrv
Xc2 cs2 ck2 vdd vss bench_ckdrv
Xc3 cs3 ck3 vdd vss bench_ckdrv
Xc4 cs4 ck4 vdd vss bench_ckdrv
Xc5 cs5 ck5 vdd vss bench_ckdrv
Xc6 cs6 ck6 vdd vss bench_ckdrv
Xc7 cs7 ck7 vdd vss bench_ckdrv

* data: bit j is centred on the rising edge of ck(2j mod 8) when late = 0
Vdp dp vss pulse({vcm-eye/2} {vcm-eye/2+eye*toggle} {start+tdrv-31.25p-7.5p-late+500p} 15p 15p 235p 500p)
Vdn dn vss pulse({vcm+eye/2} {vcm+eye/2-eye*toggle} {start+tdrv-31.25p-7.5p-late+500p} 15p 15p 235p 500p)
Rdp dp inp 500
Rdn dn inn 500
Cinp inp vss 2f
Cinn inn vss 2f

* data samplers at +0, edge samplers with trim tied low
Xd0 inp inn ck0 vss vss vss vss vss vss d0 d0b vdd vss sampler
Xd1 inp inn ck2 vss vss vss vss vss vss d1 d1b vdd vss sampler
Xd2 inp inn ck4 vss vss vss vss vss vss d2 d2b vdd vss sampler
Xd3 inp inn ck6 vss vss vss vss vss vss d3 d3b vdd vss sampler
Xe0 inp inn ck1 vss vss vss vss vss vss e0 e0b vdd vss sampler
Xe1 inp inn ck3 vss vss vss vss vss vss e1 e1b vdd vss sampler
Xe2 inp inn ck5 vss vss vss vss vss vss e2 e2b vdd vss sampler
Xe3 inp inn ck7 vss vss vss vss vss vss e3 e3b vdd vss sampler
Cd0 d0 vss 1f
Cd1 d1 vss 1f
Cd2 d2 vss 1f
Cd3 d3 vss 1f
Ce0 e0 vss 0.3f
Ce1 e1 vss 0.3f
Ce2 e2 vss 0.3f
Ce3 e3 vss 0.3f

Xpd d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 bup bdn vddb vss bbpd

* charge-pump inputs
Nlun bupl bup vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nlup bupl bup vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nldn bdnl bdn vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nldp bdnl bdn vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Cbup bup vss 1f
Cbdn bdn vss 1f

.option rshunt=1e9
.tran 0.5p 2600p
.control
run
meas tran bup_duty avg v(bup) from=600p to=2600p
meas tran bdn_duty avg v(bdn) from=600p to=2600p
meas tran bup_peak max v(bup) from=600p to=2600p
meas tran bdn_peak max v(bdn) from=600p to=2600p
meas tran bup_width trig v(bup) val=0.35 rise=2 targ v(bup) val=0.35 fall=2
meas tran bdn_width trig v(bdn) val=0.35 rise=2 targ v(bdn) val=0.35 fall=2
meas tran ibbpd avg i(Vddb) from=600p to=2600p
let bup_fraction = bup_duty / 0.7
let bdn_fraction = bdn_duty / 0.7
let power_bbpd = -ibbpd * 0.7
print bup_fraction
print bdn_fraction
print bup_peak
print bdn_peak
print power_bbpd
print bup_width
print bdn_width
wrdata bbpd_wave.txt v(ck2) v(d3) v(e3) v(d0) v(bup) v(bdn)
.endc
.end
