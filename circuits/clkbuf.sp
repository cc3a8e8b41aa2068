.subckt clkbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss
* first stage
* The 7n/5p ratio puts the threshold at the middle of the ring swing, which sets the duty.
Nfirst0n mid0 ph0 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nfirst0p mid0 ph0 vdd vdd pmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Nfirst1n mid1 ph1 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nfirst1p mid1 ph1 vdd vdd pmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Nfirst2n mid2 ph2 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nfirst2p mid2 ph2 vdd vdd pmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Nfirst3n mid3 ph3 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nfirst3p mid3 ph3 vdd vdd pmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Nfirst4n mid4 ph4 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nfirst4p mid4 ph4 vdd vdd pmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Nfirst5n mid5 ph5 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nfirst5p mid5 ph5 vdd vdd pmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Nfirst6n mid6 ph6 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nfirst6p mid6 ph6 vdd vdd pmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Nfirst7n mid7 ph7 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nfirst7p mid7 ph7 vdd vdd pmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07

* output stage, 16 fins: about 0.7 ps per fF of load difference in benches/vco_tran.sp
Nlast0n ck0 mid0 vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast0p ck0 mid0 vdd vdd pmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast1n ck1 mid1 vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast1p ck1 mid1 vdd vdd pmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast2n ck2 mid2 vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast2p ck2 mid2 vdd vdd pmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast3n ck3 mid3 vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast3p ck3 mid3 vdd vdd pmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast4n ck4 mid4 vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast4p ck4 mid4 vdd vdd pmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast5n ck5 mid5 vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast5p ck5 mid5 vdd vdd pmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast6n ck6 mid6 vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast6p ck6 mid6 vdd vdd pmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast7n ck7 mid7 vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlast7p ck7 mid7 vdd vdd pmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06

* dummy loads
* Odd phases carry no demux pin and ck1 to ck7 no divider pin. Matching them to ck0
* keeps the phase spacing independent of which block hangs on which phase.
Cdummy1 ck1 vss {2f*cscale}
Cdummy2 ck2 vss {1f*cscale}
Cdummy3 ck3 vss {2f*cscale}
Cdummy4 ck4 vss {1f*cscale}
Cdummy5 ck5 vss {2f*cscale}
Cdummy6 ck6 vss {1f*cscale}
Cdummy7 ck7 vss {2f*cscale}

* wire loads
Cmid0 mid0 vss {cwire}
Cmid1 mid1 vss {cwire}
Cmid2 mid2 vss {cwire}
Cmid3 mid3 vss {cwire}
Cmid4 mid4 vss {cwire}
Cmid5 mid5 vss {cwire}
Cmid6 mid6 vss {cwire}
Cmid7 mid7 vss {cwire}
.ends
