* Second-order passive loop filter with the band-search hold
.subckt lf vctrl hold_mid sel_bb vmid vdd vss

* filter
* R1 went from 8k to 3.3k when the ring's Kvco rose from about 5 to 9-13 GHz/V, so the
* proportional step of a bang-bang vote and the PFD loop's crossover stay where they were
R1 vctrl zero {3.3k*rscale}
C1 zero vss {27p*cscale}
C2 vctrl vss {0.27p*cscale}
C2b c2b vss {2.43p*cscale}

* C2b switch, closed in PFD mode
* 40 fins keep the switch under 280 ohm at slow and 0.5 V, a tenth of R1, so C2 and C2b act as
* one 2.7 pF in the PFD loop (lf.switch_ohm in model/pumpcharge.py)
Niseln sel_b sel_bb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Niselp sel_b sel_bb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nc2b_n vctrl sel_b c2b vss nmos_slvt l=21n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=4.88e-06 pdej=4.88e-06
Nc2b_p vctrl sel_bb c2b vdd pmos_slvt l=21n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=4.88e-06 pdej=4.88e-06

* hold switch to vmid
* With both ends near mid-rail the off devices see about -0.35 V on the gate, so slvt
* leaks little and keeps the on resistance well under the vmid source resistance.
Niholdn hold_b hold_mid vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Niholdp hold_b hold_mid vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhold_n vctrl hold_mid vmid vss nmos_slvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nhold_p vctrl hold_b vmid vdd pmos_slvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07

* wire loads
Cw_zero zero vss {cwire}
Cw_hold_b hold_b vss {cwire}
Cw_sel_b sel_b vss {cwire}
Cw_c2b c2b vss {cwire}
.ends lf
