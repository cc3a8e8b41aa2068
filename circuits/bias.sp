* Beta-multiplier reference after the charge-pump current source of 'High-speed clock
* generation and data transmission blocks' (section 3.2.4, appendix A.2.4), carried over to 0.7 V
.subckt bias ib_ctle ib_cp vmid vdd vss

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
* A copy of the core current lifts sense against Rsense, and the inverter then holds nstart off.
* It trips at about 2 % of the core current, so no offset of the copy can leave nstart on.
Npsense1 sense pb ps1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npsense2 ps1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* 1.5 Mohm keeps the static current under 0.6 uA and the start-up off over the seeds (bias_start)
Rsense sense vss {1.5meg*rscale}
Npinv su sense vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nninv su sense vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnstart pb su vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* outputs, 10 uA each
Npout01 ib_ctle pb po0_1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout02 po0_1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout11 ib_cp pb po1_1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npout12 po1_1 pb vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07

* vmid
* Supply share, 20 uA of PTAT current and a diode branch. The diode's Vgs falls with temperature
* as the PTAT share rises and does not follow the supply, so vmid stays within 0.35 V +-8 mV at
* the locked and the crossed corners.
Npmid1 vmid pb pm1 vdd pmos_lvt l=21n nfin=8 m=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Npmid2 pm1 pb vdd vdd pmos_lvt l=21n nfin=8 m=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Rtop vdd vmid {18.8k*rscale}
Rbot vmid vss {13.6k*rscale}
Rdiode vmid vd {9.1k*rscale}
* 256 fins keep the diode deep in weak inversion, where its Vgs falls fastest (bias_startup.sp, crossed corners)
Nndiode vd vd vss vss nmos_rvt l=21n nfin=8 m=32 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Cmid vmid vss {1p*cscale}

* wire loads
Cw_rs rs vss {cwire}
Cw_pd1 pd1 vss {cwire}
Cw_pc1 pc1 vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_ps1 ps1 vss {cwire}
Cw_sense sense vss {cwire}
Cw_su su vss {cwire}
Cw_po0_1 po0_1 vss {cwire}
Cw_po1_1 po1_1 vss {cwire}
Cw_pm1 pm1 vss {cwire}
Cw_vd vd vss {cwire}
.ends bias
