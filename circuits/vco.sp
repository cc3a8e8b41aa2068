.subckt vco_stage ia ib oa ob vctrl foot head c0 c1 c2 c3 vdd vss
* inverting pair, on the starved rails
NmainAn oa ia foot vss nmos_lvt l=21n nfin=17 asej=1.561e-14 adej=1.561e-14 psej=2.074e-06 pdej=2.074e-06
NmainAp oa ia head vdd pmos_lvt l=21n nfin=17 asej=1.561e-14 adej=1.561e-14 psej=2.074e-06 pdej=2.074e-06
NmainBn ob ib foot vss nmos_lvt l=21n nfin=17 asej=1.561e-14 adej=1.561e-14 psej=2.074e-06 pdej=2.074e-06
NmainBp ob ib head vdd pmos_lvt l=21n nfin=17 asej=1.561e-14 adej=1.561e-14 psej=2.074e-06 pdej=2.074e-06

* half-strength latch keeps oa and ob complementary
NholdAn ob oa foot vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
NholdAp ob oa head vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
NholdBn oa ob foot vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
NholdBp oa ob head vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07

* fine tuning varactor on oa
* Inverts while the node is more than a threshold above vctrl, so a higher vctrl
* means less charge per cycle and a faster ring. Gate on the node, no DC path to vctrl.
Ntunea vctrl oa vctrl vss nmos_slvt l=21n nfin=4 nf=29 asej=1.065e-13 adej=1.065e-13 psej=1.415e-05 pdej=1.415e-05
* band capacitors on oa, weights 1 2 4 8
* A band bit at 1 takes c low, which keeps the channel off: band code up, ring faster.
Nband0a c0 oa c0 vdd pmos_slvt l=21n nfin=3 nf=6 asej=1.652e-14 adej=1.652e-14 psej=2.196e-06 pdej=2.196e-06
Nband1a c1 oa c1 vdd pmos_slvt l=21n nfin=3 nf=12 asej=3.305e-14 adej=3.305e-14 psej=4.392e-06 pdej=4.392e-06
Nband2a c2 oa c2 vdd pmos_slvt l=21n nfin=3 nf=24 asej=6.61e-14 adej=6.61e-14 psej=8.784e-06 pdej=8.784e-06
Nband3a c3 oa c3 vdd pmos_slvt l=21n nfin=3 nf=48 asej=1.322e-13 adej=1.322e-13 psej=1.757e-05 pdej=1.757e-05

* fine tuning varactor on ob
Ntuneb vctrl ob vctrl vss nmos_slvt l=21n nfin=4 nf=29 asej=1.065e-13 adej=1.065e-13 psej=1.415e-05 pdej=1.415e-05
* band capacitors on ob, weights 1 2 4 8
Nband0b c0 ob c0 vdd pmos_slvt l=21n nfin=3 nf=6 asej=1.652e-14 adej=1.652e-14 psej=2.196e-06 pdej=2.196e-06
Nband1b c1 ob c1 vdd pmos_slvt l=21n nfin=3 nf=12 asej=3.305e-14 adej=3.305e-14 psej=4.392e-06 pdej=4.392e-06
Nband2b c2 ob c2 vdd pmos_slvt l=21n nfin=3 nf=24 asej=6.61e-14 adej=6.61e-14 psej=8.784e-06 pdej=8.784e-06
Nband3b c3 ob c3 vdd pmos_slvt l=21n nfin=3 nf=48 asej=1.322e-13 adej=1.322e-13 psej=1.757e-05 pdej=1.757e-05
.ends

.subckt vco vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
* band bit drivers
Nband0n cap0 band0 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nband0p cap0 band0 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nband1n cap1 band1 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nband1p cap1 band1 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nband2n cap2 band2 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nband2p cap2 band2 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nband3n cap3 band3 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nband3p cap3 band3 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* ring, crossed once at the closing stage
Xstage1 ph3 ph7 ph0 ph4 vctrl foot head cap0 cap1 cap2 cap3 vdd vss vco_stage
Xstage2 ph0 ph4 ph5 ph1 vctrl foot head cap0 cap1 cap2 cap3 vdd vss vco_stage
Xstage3 ph5 ph1 ph2 ph6 vctrl foot head cap0 cap1 cap2 cap3 vdd vss vco_stage
Xstage4 ph2 ph6 ph7 ph3 vctrl foot head cap0 cap1 cap2 cap3 vdd vss vco_stage

* footer, fixed floor and vctrl starving device
Nfloor foot vdd vss vss nmos_lvt l=21n nfin=4 nf=6 asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06
Nstarve foot vctrl vss vss nmos_lvt l=21n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06

* header, fixed ceiling and mirror of the vctrl sense device
* The header tracks the footer, so the ring swings about mid-supply and the buffers see even duty.
Nsense pbias vctrl vss vss nmos_lvt l=21n nfin=4 nf=5 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nmirror pbias pbias vdd vdd pmos_lvt l=21n nfin=4 nf=5 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nsource head pbias vdd vdd pmos_lvt l=21n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06
Nceiling head vss vdd vdd pmos_lvt l=21n nfin=4 nf=6 asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06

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
.ends
