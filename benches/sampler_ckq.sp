* sampler clock-to-q against input amplitude
.include header.spice
.include ../../../circuits/sampler.sp
.param vin=5m vcm=0.5
* trim code bits, trim5 the sign
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0

Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vss vss 0 0
Vt0 trim0 vss {vdd*t0}
Vt1 trim1 vss {vdd*t1}
Vt2 trim2 vss {vdd*t2}
Vt3 trim3 vss {vdd*t3}
Vt4 trim4 vss {vdd*t4}
Vt5 trim5 vss {vdd*t5}

* clock driver: 4 GHz pulse through two kit inverters
Vclk clk_src vss pulse(0 {vdd} 0 15p 15p 110p 250p)
Nd1n ck_mid clk_src vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nd1p ck_mid clk_src vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nd2n ck ck_mid vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nd2p ck ck_mid vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Cck ck vss 1f

* data alternates every cycle, changing while ck is low; the sampler has its own supply
Vp src_p vss pwl(0 {vcm+vin/2} 200p {vcm+vin/2} 215p {vcm-vin/2} 450p {vcm-vin/2} 465p {vcm+vin/2} 700p {vcm+vin/2} 715p {vcm-vin/2} 950p {vcm-vin/2} 965p {vcm+vin/2})
Vn src_n vss pwl(0 {vcm-vin/2} 200p {vcm-vin/2} 215p {vcm+vin/2} 450p {vcm+vin/2} 465p {vcm-vin/2} 700p {vcm-vin/2} 715p {vcm+vin/2} 950p {vcm+vin/2} 965p {vcm-vin/2})
Rp src_p inp 500
Rn src_n inn 500
Cinp inp vss 2f
Cinn inn vss 2f

Xs inp inn ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdds vss sampler

* next stage: one inverter on each output
Nlqn ql q vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nlqp ql q vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nlbn qbl qb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nlbp qbl qb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Cq q vss 1f
Cqb qb vss 1f

.option rshunt=1e9
.tran 0.5p 1100p
.control
run
meas tran ck_rise trig v(ck) val=0.07 rise=2 targ v(ck) val=0.63 rise=2
meas tran t_ck2 when v(ck)=0.35 rise=2
meas tran t_ck3 when v(ck)=0.35 rise=3
meas tran t_qf when v(q)=0.35 fall=1
meas tran t_qr when v(q)=0.35 rise=2
meas tran idd avg i(Vdds) from=250p to=1000p
let ckq_fall = t_qf - t_ck2
let ckq_rise = t_qr - t_ck3
let power = -idd * 0.7
print ck_rise ckq_fall ckq_rise power
.endc
.end
