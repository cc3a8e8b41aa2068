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
* Odd phases lack the demux, bbpd and div32 clock pins that ck0 carries, and ck2 to ck6 lack
* the div32 pin. A dummy gate pair stands in for them and follows the corner, where fixed
* capacitors moved against it. A gate pair with its drains on the rails takes half its charge
* before mid-supply, an inverter's input 39 to 43 %, so the pairs are sized on timing, not on
* charge: they draw 0.74 to 0.80 of the pins' charge and hold every phase within 0.02 ps of
* k/8 at tt, slow and fast (benches/clock_phases.py). Inverter copies with the pins' fanout did
* as well but drew 54 uW.
* 12n/12p: demux, bbpd and div32 pins
Ndummy1n vss ck1 vss vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Ndummy1p vdd ck1 vdd vdd pmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
* 5n/6p: div32 pin
Ndummy2n vss ck2 vss vss nmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Ndummy2p vdd ck2 vdd vdd pmos_lvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
Ndummy3n vss ck3 vss vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Ndummy3p vdd ck3 vdd vdd pmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Ndummy4n vss ck4 vss vss nmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Ndummy4p vdd ck4 vdd vdd pmos_lvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
Ndummy5n vss ck5 vss vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Ndummy5p vdd ck5 vdd vdd pmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Ndummy6n vss ck6 vss vss nmos_lvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=6.1e-07 pdej=6.1e-07
Ndummy6p vdd ck6 vdd vdd pmos_lvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
Ndummy7n vss ck7 vss vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Ndummy7p vdd ck7 vdd vdd pmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06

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
