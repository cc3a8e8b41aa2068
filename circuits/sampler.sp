.subckt sampler inp inn ck ib trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* input pair and tail
* a 4-fin tail keeps the pair integrating long enough for the trim cells to act
Ntail tail ck vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 12 fins a side for about 12 mV of pair offset sigma
Ninp int_p inp tail vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Ninn int_n inn tail vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06

* regenerative latch
Nlatp out_p out_n int_p vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
Nlatn out_n out_p int_n vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
Nplatp out_p out_n vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nplatn out_n out_p vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* precharge
Nprep int_p ck vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npren int_n ck vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nprop out_p ck vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Npron out_n ck vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* set-reset latch
* q and qb are driven from both latch outputs at once, so neither edge waits on the other
Nsenpn sense_p out_p vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsenpp sense_p out_p vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsennn sense_n out_n vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsennp sense_n out_n vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nqup q out_p vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nqdn q sense_n vss vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
Nqbup qb out_n vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nqbdn qb sense_p vss vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
* keeper
Nkqn q qb vss vss nmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nkqp q qb vdd vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nkbn qb q vss vss nmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nkbp qb q vdd vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* trim reference and sign
* the sign only picks which side's cells get the mirror gate, so both sides load the
* integrating nodes alike and codes +0 and -0 match
* 6 fins against 2-fin unit cells, 3.3 uA a unit
Ndiode ib ib vss vss nmos_lvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
Nsignp positive trim5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsignn positive trim5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npassp gate_p positive ib vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Noffp gate_p trim5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npassn gate_n trim5 ib vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Noffn gate_n positive vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* decoupling against drain feedthrough onto the mirror gates
Cdecp gate_p vss {20f*cscale}
Cdecn gate_n vss {20f*cscale}

* trim current cells
* binary cells of 2 fins x m, with switches scaled alike
* the clocked switch sits above the cells, so its drop leaves the cells' gate drive alone
Nclkp int_p ck dac_p vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nclkn int_n ck dac_n vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* both cell rails are cleared in precharge, because a floating rail keeps the ck
* feedthrough on one side only and costs several mV of offset
Nckbn ck_b ck vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nckbp ck_b ck vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclrp dac_p ck_b vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclrn dac_n ck_b vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmagp0 dac_p trim0 cell_p0 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncelp0 cell_p0 gate_p vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmagn0 dac_n trim0 cell_n0 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nceln0 cell_n0 gate_n vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmagp1 dac_p trim1 cell_p1 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ncelp1 cell_p1 gate_p vss vss nmos_lvt l=21n nfin=2 m=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmagn1 dac_n trim1 cell_n1 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nceln1 cell_n1 gate_n vss vss nmos_lvt l=21n nfin=2 m=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmagp2 dac_p trim2 cell_p2 vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Ncelp2 cell_p2 gate_p vss vss nmos_lvt l=21n nfin=2 m=4 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmagn2 dac_n trim2 cell_n2 vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nceln2 cell_n2 gate_n vss vss nmos_lvt l=21n nfin=2 m=4 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmagp3 dac_p trim3 cell_p3 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Ncelp3 cell_p3 gate_p vss vss nmos_lvt l=21n nfin=2 m=8 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmagn3 dac_n trim3 cell_n3 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nceln3 cell_n3 gate_n vss vss nmos_lvt l=21n nfin=2 m=8 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmagp4 dac_p trim4 cell_p4 vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Ncelp4 cell_p4 gate_p vss vss nmos_lvt l=21n nfin=2 m=16 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmagn4 dac_n trim4 cell_n4 vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nceln4 cell_n4 gate_n vss vss nmos_lvt l=21n nfin=2 m=16 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* wire loads
Cw_tail tail vss {cwire}
Cw_int_p int_p vss {cwire}
Cw_int_n int_n vss {cwire}
Cw_out_p out_p vss {cwire}
Cw_out_n out_n vss {cwire}
Cw_sense_p sense_p vss {cwire}
Cw_sense_n sense_n vss {cwire}
Cw_positive positive vss {cwire}
Cw_gate_p gate_p vss {cwire}
Cw_gate_n gate_n vss {cwire}
Cw_dac_p dac_p vss {cwire}
Cw_dac_n dac_n vss {cwire}
Cw_ck_b ck_b vss {cwire}
Cw_cell_p0 cell_p0 vss {cwire}
Cw_cell_n0 cell_n0 vss {cwire}
Cw_cell_p1 cell_p1 vss {cwire}
Cw_cell_n1 cell_n1 vss {cwire}
Cw_cell_p2 cell_p2 vss {cwire}
Cw_cell_n2 cell_n2 vss {cwire}
Cw_cell_p3 cell_p3 vss {cwire}
Cw_cell_n3 cell_n3 vss {cwire}
Cw_cell_p4 cell_p4 vss {cwire}
Cw_cell_n4 cell_n4 vss {cwire}
.ends sampler
