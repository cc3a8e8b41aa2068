* sampler pin capacitance: charge drawn by ck on its edges and by inp on small steps
.include header.spice
.include ../../../circuits/sampler.sp
.param vcm=0.5 step=10m

Vdd vdd 0 {vdd}
Vss vss 0 0

* ideal sources on the pins under test, so their current is the pin's charge
Vck ck vss pulse(0 {vdd} 0 17p 17p 108p 250p)
* inp steps once while the latch holds (ck high) and once in precharge; inq repeats it
* without the steps, so the difference of the two charges leaves only the step's share
Vp inp vss pwl(0 {vcm+5m} 580p {vcm+5m} 585p {vcm+5m+step} 690p {vcm+5m+step} 695p {vcm+5m+2*step})
Vq inq vss {vcm+5m}
Vn inn vss {vcm-5m}

Xs inp inn ck vss vss vss vss vss vss q qb vdd vss sampler
Xr inq inn ck vss vss vss vss vss vss qr qbr vdd vss sampler
Cq q vss 1f
Cqb qb vss 1f
Cqr qr vss 1f
Cqbr qbr vss 1f

.option rshunt=1e9
.tran 0.2p 800p
.control
run
* two samplers hang on Vck, so each edge's charge is halved
meas tran qck_rise integ i(Vck) from=500p to=545p
meas tran qck_fall integ i(Vck) from=625p to=670p
meas tran qin_eval integ i(Vp) from=578p to=620p
meas tran qre_eval integ i(Vq) from=578p to=620p
meas tran qin_pre integ i(Vp) from=688p to=740p
meas tran qre_pre integ i(Vq) from=688p to=740p
let cap_ck_rise = -qck_rise / 0.7 / 2
let cap_ck_fall = qck_fall / 0.7 / 2
let cap_in_evaluate = -(qin_eval - qre_eval) / 10m
let cap_in_precharge = -(qin_pre - qre_pre) / 10m
print cap_ck_rise cap_ck_fall cap_in_evaluate cap_in_precharge
.endc
.end
