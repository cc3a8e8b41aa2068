* Beta-multiplier reference after the charge-pump current source of 'High-speed clock
* generation and data transmission blocks' (section 3.2.4, appendix A.2.4), carried over to 0.7 V
.subckt bias ib_ctle ib_cp ib_trim0 ib_trim1 ib_trim2 ib_trim3 vmid vdd vss

* core
* 8 fins each side keep 10 uA in weak inversion, so the 1:8 pair gives a PTAT drop on Rref
Nnref nb nb vss vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nnwide pb nb rs vss nmos_lvt l=21n nfin=8 m=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Rref rs vss {7.1k*rscale}
* PMOS mirrors are 2-stacks to raise their output resistance
Npdiode1 pb pb pd1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npdiode2 pd1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npcopy1 nb pb pc1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npcopy2 pc1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07

* start-up
* The weak rvt pull-up loses to the sense device once nb is up, which turns nstart off.
Npweak1 su vss pw1 vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npweak2 pw1 vss pw2 vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npweak3 pw2 vss pw3 vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npweak4 pw3 vss pw4 vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npweak5 pw4 vss pw5 vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npweak6 pw5 vss vdd vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnsense su nb vss vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nnstart pb su vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* outputs, 10 uA each
Npout01 ib_ctle pb po0_1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout02 po0_1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout11 ib_cp pb po1_1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout12 po1_1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout21 ib_trim0 pb po2_1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout22 po2_1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout31 ib_trim1 pb po3_1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout32 po3_1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout41 ib_trim2 pb po4_1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout42 po4_1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout51 ib_trim3 pb po5_1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout52 po5_1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07

* vmid
* Divider plus 20 uA of PTAT current: the vdd share falls at the slow corner as the
* PTAT share rises with temperature, so vmid holds within a few mV over the corners.
Npmid1 vmid pb pm1 vdd pmos_lvt l=21n nfin=8 m=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npmid2 pm1 pb vdd vdd pmos_lvt l=21n nfin=8 m=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Rtop vdd vmid {12.3k*rscale}
Rbot vmid vss {7.15k*rscale}
Cmid vmid vss {1p*cscale}

* wire loads
Cw_rs rs vss {cwire}
Cw_pd1 pd1 vss {cwire}
Cw_pc1 pc1 vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_pw1 pw1 vss {cwire}
Cw_pw2 pw2 vss {cwire}
Cw_pw3 pw3 vss {cwire}
Cw_pw4 pw4 vss {cwire}
Cw_pw5 pw5 vss {cwire}
Cw_su su vss {cwire}
Cw_po0_1 po0_1 vss {cwire}
Cw_po1_1 po1_1 vss {cwire}
Cw_po2_1 po2_1 vss {cwire}
Cw_po3_1 po3_1 vss {cwire}
Cw_po4_1 po4_1 vss {cwire}
Cw_po5_1 po5_1 vss {cwire}
Cw_pm1 pm1 vss {cwire}
.ends bias
