.subckt vco_stage ia ib oa ob foot head c0 c1 c2 c3 vdd vss
* inverting pair, on the starved rails
NmainAn oa ia foot vss nmos_lvt l=21n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=4.88e-06 pdej=4.88e-06
NmainAp oa ia head vdd pmos_lvt l=21n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=4.88e-06 pdej=4.88e-06
NmainBn ob ib foot vss nmos_lvt l=21n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=4.88e-06 pdej=4.88e-06
NmainBp ob ib head vdd pmos_lvt l=21n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=4.88e-06 pdej=4.88e-06

* latch keeps oa and ob complementary
* At 14 fins against 40 the ring fell into a static state with oa equal to ob at band 0 (tt).
NholdAn ob oa foot vss nmos_lvt l=21n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=2.318e-06 pdej=2.318e-06
NholdAp ob oa head vdd pmos_lvt l=21n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=2.318e-06 pdej=2.318e-06
NholdBn oa ob foot vss nmos_lvt l=21n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=2.318e-06 pdej=2.318e-06
NholdBp oa ob head vdd pmos_lvt l=21n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=2.318e-06 pdej=2.318e-06

* band capacitors on oa, weights 1 2 4 8
* A band bit at 1 takes c low, which keeps the channel off: band code up, ring faster.
Nband0a c0 oa c0 vdd pmos_slvt l=21n nfin=3 nf=15 asej=4.131e-14 adej=4.131e-14 psej=5.49e-06 pdej=5.49e-06
Nband1a c1 oa c1 vdd pmos_slvt l=21n nfin=3 nf=30 asej=8.262e-14 adej=8.262e-14 psej=1.098e-05 pdej=1.098e-05
Nband2a c2 oa c2 vdd pmos_slvt l=21n nfin=3 nf=60 asej=1.652e-13 adej=1.652e-13 psej=2.196e-05 pdej=2.196e-05
Nband3a c3 oa c3 vdd pmos_slvt l=21n nfin=3 nf=120 asej=3.305e-13 adej=3.305e-13 psej=4.392e-05 pdej=4.392e-05

* band capacitors on ob
Nband0b c0 ob c0 vdd pmos_slvt l=21n nfin=3 nf=15 asej=4.131e-14 adej=4.131e-14 psej=5.49e-06 pdej=5.49e-06
Nband1b c1 ob c1 vdd pmos_slvt l=21n nfin=3 nf=30 asej=8.262e-14 adej=8.262e-14 psej=1.098e-05 pdej=1.098e-05
Nband2b c2 ob c2 vdd pmos_slvt l=21n nfin=3 nf=60 asej=1.652e-13 adej=1.652e-13 psej=2.196e-05 pdej=2.196e-05
Nband3b c3 ob c3 vdd pmos_slvt l=21n nfin=3 nf=120 asej=3.305e-13 adej=3.305e-13 psej=4.392e-05 pdej=4.392e-05
.ends

.subckt vco vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
* band bit drivers
Nband0n cap0 band0 vss vss nmos_lvt l=21n nfin=2 nf=2 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nband0p cap0 band0 vdd vdd pmos_lvt l=21n nfin=2 nf=2 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nband1n cap1 band1 vss vss nmos_lvt l=21n nfin=2 nf=4 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nband1p cap1 band1 vdd vdd pmos_lvt l=21n nfin=2 nf=4 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nband2n cap2 band2 vss vss nmos_lvt l=21n nfin=2 nf=8 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nband2p cap2 band2 vdd vdd pmos_lvt l=21n nfin=2 nf=8 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nband3n cap3 band3 vss vss nmos_lvt l=21n nfin=2 nf=16 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nband3p cap3 band3 vdd vdd pmos_lvt l=21n nfin=2 nf=16 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06

* ring, crossed once at the closing stage
Xstage1 ph3 ph7 ph0 ph4 foot head cap0 cap1 cap2 cap3 vdd vss vco_stage
Xstage2 ph0 ph4 ph5 ph1 foot head cap0 cap1 cap2 cap3 vdd vss vco_stage
Xstage3 ph5 ph1 ph2 ph6 foot head cap0 cap1 cap2 cap3 vdd vss vco_stage
Xstage4 ph2 ph6 ph7 ph3 foot head cap0 cap1 cap2 cap3 vdd vss vco_stage

* footer: vctrl starving device and a small fixed floor
* The ring's current comes from vctrl, not from vdd, so its supply share is small. The floor
* keeps the ring running below 0.2 V, and its negative temperature coefficient offsets the
* starving device's positive one (benches/drift.py).
Nstarve foot vctrl vss vss nmos_lvt l=21n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05
Nfloor foot vdd vss vss nmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06

* header: mirror of a vctrl sense device and a small fixed ceiling
* The header carries the footer's current, so the ring swings about mid-supply and the buffers see even duty.
Nsense pbias vctrl vss vss nmos_lvt l=21n nfin=4 nf=5 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nmirror pbias pbias vdd vdd pmos_lvt l=21n nfin=4 nf=5 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nsource head pbias vdd vdd pmos_lvt l=21n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05
Nceiling head vss vdd vdd pmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06

* band current legs beside the starving devices, weights 1 2 4 8
* Band capacitors alone gave 1.76 from band 0 to 15 at tt. The legs add current with the code,
* which widens the range to 1.98 and evens out the steps.
Nlegn0 foot vctrl legn0 vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nswn0 legn0 band0 vss vss nmos_lvt l=21n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nlegp0 head pbias legp0 vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nswp0 legp0 cap0 vdd vdd pmos_lvt l=21n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nlegn1 foot vctrl legn1 vss nmos_lvt l=21n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nswn1 legn1 band1 vss vss nmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlegp1 head pbias legp1 vdd pmos_lvt l=21n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nswp1 legp1 cap1 vdd vdd pmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlegn2 foot vctrl legn2 vss nmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nswn2 legn2 band2 vss vss nmos_lvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nlegp2 head pbias legp2 vdd pmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nswp2 legp2 cap2 vdd vdd pmos_lvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nlegn3 foot vctrl legn3 vss nmos_lvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nswn3 legn3 band3 vss vss nmos_lvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nlegp3 head pbias legp3 vdd pmos_lvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nswp3 legp3 cap3 vdd vdd pmos_lvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06

* rail decoupling
Cfootrail foot vss {1p*cscale}
Cheadrail head vdd {1p*cscale}

* wire loads
Cwirefoot foot vss {cwire}
Cwirehead head vss {cwire}
Cwirepbias pbias vss {cwire}
Cwirecap0 cap0 vss {cwire}
Cwirecap1 cap1 vss {cwire}
Cwirecap2 cap2 vss {cwire}
Cwirecap3 cap3 vss {cwire}
Cwirelegn0 legn0 vss {cwire}
Cwirelegp0 legp0 vss {cwire}
Cwirelegn1 legn1 vss {cwire}
Cwirelegp1 legp1 vss {cwire}
Cwirelegn2 legn2 vss {cwire}
Cwirelegp2 legp2 vss {cwire}
Cwirelegn3 legn3 vss {cwire}
Cwirelegp3 legp3 vss {cwire}
.ends
