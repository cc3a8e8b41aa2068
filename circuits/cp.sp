* Current-steering charge pump for the PFD and the bang-bang loop
.subckt cp up dn bup bdn sel_bb hold_mid icp0 icp1 icp2 ib vctrl vdd vss

* mode decode
Niholdn run hold_mid vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Niholdp run hold_mid vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Niseln selb sel_bb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Niselp selb sel_bb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngpath_pfdn1 path_pfd sel_bb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngpath_pfdn2 path_pfd hold_mid vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngpath_pfdp1 xp1 sel_bb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngpath_pfdp2 path_pfd hold_mid xp1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngpath_bbn1 path_bb selb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngpath_bbn2 path_bb hold_mid vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngpath_bbp1 xp2 selb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngpath_bbp2 path_bb hold_mid xp2 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nicode2n icp2b icp2 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nicode2p icp2b icp2 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nicode1n icp1b icp1 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nicode1p icp1b icp1 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nicode0n icp0b icp0 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nicode0p icp0b icp0 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngrange_pfdn1 on_pfd icp2b vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngrange_pfdn2 on_pfd hold_mid vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngrange_pfdp1 xr1 icp2b vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngrange_pfdp2 on_pfd hold_mid xr1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngrange_bbn1 on_bb icp2 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngrange_bbn2 on_bb hold_mid vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngrange_bbp1 xr2 icp2 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngrange_bbp2 on_bb hold_mid xr2 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nion_pfdn off_pfd on_pfd vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nion_pfdp off_pfd on_pfd vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nion_bbn off_bb on_bb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nion_bbp off_bb on_bb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* leg enables, active high for the sinks and active low for the sources
Ngen_pfd1n1 en_pfd1 off_pfd vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_pfd1n2 en_pfd1 icp0b vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_pfd1p1 xe_pfd0 off_pfd vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_pfd1p2 en_pfd1 icp0b xe_pfd0 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nien_pfd1n enb_pfd1 en_pfd1 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nien_pfd1p enb_pfd1 en_pfd1 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_pfd2n1 en_pfd2 off_pfd vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_pfd2n2 en_pfd2 icp1b vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_pfd2p1 xe_pfd1 off_pfd vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_pfd2p2 en_pfd2 icp1b xe_pfd1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nien_pfd2n enb_pfd2 en_pfd2 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nien_pfd2p enb_pfd2 en_pfd2 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_bb1n1 en_bb1 off_bb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_bb1n2 en_bb1 icp0b vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_bb1p1 xe_bb0 off_bb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_bb1p2 en_bb1 icp0b xe_bb0 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nien_bb1n enb_bb1 en_bb1 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nien_bb1p enb_bb1 en_bb1 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_bb2n1 en_bb2 off_bb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_bb2n2 en_bb2 icp1b vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_bb2p1 xe_bb1 off_bb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngen_bb2p2 en_bb2 icp1b xe_bb1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nien_bb2n enb_bb2 en_bb2 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nien_bb2p enb_bb2 en_bb2 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* input select, then one steering drive per core
Ngupx_an1 upx_a up xupxa vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_an2 xupxa path_pfd vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_ap1 upx_a up vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngupx_ap2 upx_a path_pfd vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngupx_bn1 upx_b bup xupxb vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_bn2 xupxb path_bb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_bp1 upx_b bup vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngupx_bp2 upx_b path_bb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngupxn1 upx upx_a xupx vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupxn2 xupx upx_b vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupxp1 upx upx_a vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupxp2 upx upx_b vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_pfdn1 upxb_pfd upx xupxpfd vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Ngupx_pfdn2 xupxpfd on_pfd vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Ngupx_pfdp1 upxb_pfd upx vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_pfdp2 upxb_pfd on_pfd vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Niupx_pfdn upx_pfd upxb_pfd vss vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Niupx_pfdp upx_pfd upxb_pfd vdd vdd pmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Ngupx_bbn1 upxb_bb upx xupxbb vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_bbn2 xupxbb on_bb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_bbp1 upxb_bb upx vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_bbp2 upxb_bb on_bb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Niupx_bbn upx_bb upxb_bb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Niupx_bbp upx_bb upxb_bb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_an1 dnx_a dn xdnxa vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_an2 xdnxa path_pfd vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_ap1 dnx_a dn vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngdnx_ap2 dnx_a path_pfd vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngdnx_bn1 dnx_b bdn xdnxb vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_bn2 xdnxb path_bb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_bp1 dnx_b bdn vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngdnx_bp2 dnx_b path_bb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ngdnxn1 dnx dnx_a xdnx vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnxn2 xdnx dnx_b vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnxp1 dnx dnx_a vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnxp2 dnx dnx_b vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_pfdn1 dnxb_pfd dnx xdnxpfd vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Ngdnx_pfdn2 xdnxpfd on_pfd vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Ngdnx_pfdp1 dnxb_pfd dnx vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_pfdp2 dnxb_pfd on_pfd vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nidnx_pfdn dnx_pfd dnxb_pfd vss vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Nidnx_pfdp dnx_pfd dnxb_pfd vdd vdd pmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Ngdnx_bbn1 dnxb_bb dnx xdnxbb vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_bbn2 xdnxbb on_bb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_bbp1 dnxb_bb dnx vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_bbp2 dnxb_bb on_bb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nidnx_bbn dnx_bb dnxb_bb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nidnx_bbp dnx_bb dnxb_bb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* bias from ib
* Every current source is one sram device at about 0.43 nA a fin over a resistor that drops
* 0.1 V at slow: a fin's threshold offset then moves the current by 1/(1/(gm/I) + 0.1 V) of it
* instead of gm/I = 30 /V, and the bang-bang legs get 1280 fins (benches/cp.py).
* Devices are written as nfin=64: at nfin=4 and m=3200 the operating point stopped converging.
Nnbias ib ib ns_bias vss nmos_sram l=21n nfin=64 m=400 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rnbias ns_bias nr_bias {8k*rscale}
Nnbias_en nr_bias vdd vss vss nmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06

* replica: the servo sets vbp so that its up and down currents agree at vctrl
* Replica switches stand for the steering switches' drop; the bang-bang legs' cascodes take their
* gates from rep, so those legs' drains keep a fixed distance from the replica's.
Nprep prep vbp ps_rep vdd pmos_sram l=21n nfin=64 m=400 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rprep pr_rep ps_rep {8k*rscale}
Nprep_en pr_rep hold_mid vdd vdd pmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nprep_sw rep vss prep vdd pmos_slvt l=21n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=9.76e-06 pdej=9.76e-06
Nnrep_sw rep vdd nrep vss nmos_slvt l=21n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=4.88e-06 pdej=4.88e-06
Nnrep nrep ib ns_rep vss nmos_sram l=21n nfin=64 m=400 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rnrep ns_rep nr_rep {8k*rscale}
Nnrep_en nr_rep run vss vss nmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
* servo amplifier, vbp rises with rep; 16-fin pair keeps the gate leakage on vctrl small
Nsv_in sv_m rep sv_t vss nmos_slvt l=21n nfin=8 m=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nsv_ref vbp vctrl sv_t vss nmos_slvt l=21n nfin=8 m=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nsv_ld1 sv_m sv_m vdd vdd pmos_lvt l=21n nfin=4 m=8 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nsv_ld2 vbp sv_m vdd vdd pmos_lvt l=21n nfin=4 m=8 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nnsv_tail sv_t ib ns_sv_tail vss nmos_sram l=21n nfin=64 m=200 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rnsv_tail ns_sv_tail nr_sv_tail {16k*rscale}
Nnsv_tail_en nr_sv_tail run vss vss nmos_rvt l=21n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=1.22e-06 pdej=1.22e-06
Nsv_off vbp run vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* dominant pole of the servo loop
Cvbp vbp vdd {2p*cscale}

* current legs
* PFD core: 10 uA units, BB core: 0.5 uA units, all at the replica's density
* A disabled leg's hold switch ties its source node to the core's sum node, so the device sits at
* zero drain-source voltage and no node floats behind the off enable. Held at a rail instead, the
* disabled bang-bang sources drew 2 nA backwards out of pcore_bb at 0.44 V and the sinks let 2 nA
* into ncore_bb from vdd at 0.26 V (bench cp, tt). One fin carries only the enable's off leakage.
Nppfd0 psum_pfd vbp ps_pfd0 vdd pmos_sram l=21n nfin=64 m=400 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rppfd0 pr_pfd0 ps_pfd0 {8k*rscale}
Nppfd0_en pr_pfd0 off_pfd vdd vdd pmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nppfd0_hold psum_pfd on_pfd ps_pfd0 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnpfd0 nsum_pfd ib ns_pfd0 vss nmos_sram l=21n nfin=64 m=400 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rnpfd0 ns_pfd0 nr_pfd0 {8k*rscale}
Nnpfd0_en nr_pfd0 on_pfd vss vss nmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnpfd0_hold nsum_pfd off_pfd ns_pfd0 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nppfd1 psum_pfd vbp ps_pfd1 vdd pmos_sram l=21n nfin=64 m=400 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rppfd1 pr_pfd1 ps_pfd1 {8k*rscale}
Nppfd1_en pr_pfd1 enb_pfd1 vdd vdd pmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nppfd1_hold psum_pfd en_pfd1 ps_pfd1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnpfd1 nsum_pfd ib ns_pfd1 vss nmos_sram l=21n nfin=64 m=400 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rnpfd1 ns_pfd1 nr_pfd1 {8k*rscale}
Nnpfd1_en nr_pfd1 en_pfd1 vss vss nmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnpfd1_hold nsum_pfd enb_pfd1 ns_pfd1 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nppfd2 psum_pfd vbp ps_pfd2 vdd pmos_sram l=21n nfin=64 m=800 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rppfd2 pr_pfd2 ps_pfd2 {4k*rscale}
Nppfd2_en pr_pfd2 enb_pfd2 vdd vdd pmos_rvt l=21n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=4.88e-06 pdej=4.88e-06
Nppfd2_hold psum_pfd en_pfd2 ps_pfd2 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnpfd2 nsum_pfd ib ns_pfd2 vss nmos_sram l=21n nfin=64 m=800 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rnpfd2 ns_pfd2 nr_pfd2 {4k*rscale}
Nnpfd2_en nr_pfd2 en_pfd2 vss vss nmos_rvt l=21n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=4.88e-06 pdej=4.88e-06
Nnpfd2_hold nsum_pfd enb_pfd2 ns_pfd2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npbb0 pcore_bb vbp ps_bb0 vdd pmos_sram l=21n nfin=64 m=20 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rpbb0 pr_bb0 ps_bb0 {160k*rscale}
Npbb0_en pr_bb0 off_bb vdd vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npbb0_hold pcore_bb on_bb ps_bb0 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnbb0 ncore_bb ib ns_bb0 vss nmos_sram l=21n nfin=64 m=20 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rnbb0 ns_bb0 nr_bb0 {160k*rscale}
Nnbb0_en nr_bb0 on_bb vss vss nmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnbb0_hold ncore_bb off_bb ns_bb0 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* Coded bang-bang legs switch at the drain (2 fins, as the steering switches), their enables held
* on to match the replica. Open, a leg pulls its drain to its own rail and its junctions leak
* nothing into the sum node. With hold switches on ncore_bb instead, their junctions took 3.7 nA
* at 0.44 V, 0.7 % of the lane's bang-bang current (bench cp, tt).
* The drain switches are sram, since an open one holds a rail against the sum node at zero gate
* drive. As lvt the PMOS pair leaked 8 nA into pcore_bb on the clean die and 36 nA on seed 1165,
* about 6 % of the bang-bang current, and as sram 0.4 and 1.9 nA (bench cp, slow, 0.26 V).
Npbb1 pd_bb1 vbp ps_bb1 vdd pmos_sram l=21n nfin=64 m=20 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Npbb1_sw pcore_bb enb_bb1 pd_bb1 vdd pmos_sram l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Rpbb1 pr_bb1 ps_bb1 {160k*rscale}
Npbb1_en pr_bb1 vss vdd vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnbb1 nd_bb1 ib ns_bb1 vss nmos_sram l=21n nfin=64 m=20 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nnbb1_sw ncore_bb en_bb1 nd_bb1 vss nmos_sram l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Rnbb1 ns_bb1 nr_bb1 {160k*rscale}
Nnbb1_en nr_bb1 vdd vss vss nmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npbb2 pd_bb2 vbp ps_bb2 vdd pmos_sram l=21n nfin=64 m=40 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Npbb2_sw pcore_bb enb_bb2 pd_bb2 vdd pmos_sram l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Rpbb2 pr_bb2 ps_bb2 {80k*rscale}
Npbb2_en pr_bb2 vss vdd vdd pmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nnbb2 nd_bb2 ib ns_bb2 vss nmos_sram l=21n nfin=64 m=40 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nnbb2_sw ncore_bb en_bb2 nd_bb2 vss nmos_sram l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Rnbb2 ns_bb2 nr_bb2 {80k*rscale}
Nnbb2_en nr_bb2 vdd vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* bang-bang cascodes
* The cascodes keep each 1280-fin leg's drain, about 70 fF, off the switched sum node. Without them
* a vote moved that node between the dummy and vctrl, and each one put the offset between the two
* on the filter whichever way it voted: +154 aC up and +17 aC down against 63 aC nominal (block
* run bb_votes, tt). Their gates sit on rep, so the legs' drains move with the replica's and the
* servo's offset cancels. On the bang-bang dummy instead, its follower's offset moved one die's
* mismatch by 1.5 % across the whole control range (bench cp, slow, 0 C).
* 192 and 96 fins leave the legs their headroom at the ends of the range: at 64 and 48 fins a
* die at 0 C reached 11 % at 0.44 V (bench cp, slow)
Npcas_bb psum_bb rep pcore_bb vdd pmos_slvt l=21n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=2.342e-05 pdej=2.342e-05
Nncas_bb nsum_bb rep ncore_bb vss nmos_slvt l=21n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=1.171e-05 pdej=1.171e-05

* steering switches
* PFD switches: 48 and 32 fins keep the drop small at 40 uA; larger ones leaked 2 nA off vctrl in BB mode
Nsup_out_pfd vctrl upxb_pfd psum_pfd vdd pmos_slvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06
Nsup_dum_pfd dummy upx_pfd psum_pfd vdd pmos_slvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06
Nsdn_out_pfd vctrl dnx_pfd nsum_pfd vss nmos_slvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nsdn_dum_pfd dummy dnxb_pfd nsum_pfd vss nmos_slvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
* bang-bang up switches of 2 fins, as the sinks: at 4 fins an up vote put 8 aC more on the
* filter than a down vote took (block run bb_votes, tt)
Nsup_out_bb vctrl upxb_bb psum_bb vdd pmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsup_dum_bb dummy_bb upx_bb psum_bb vdd pmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsdn_out_bb vctrl dnx_bb nsum_bb vss nmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsdn_dum_bb dummy_bb dnxb_bb nsum_bb vss nmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* replica amplifier holding the dummy branch at vctrl
* slvt input pair so that the follower still works with vctrl down at 0.26 V
Namp_in amp_m vctrl amp_t vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Namp_fb dummy dummy amp_t vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Namp_ld1 amp_m amp_m vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Namp_ld2 dummy amp_m vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nnamp_tail amp_t ib ns_amp_tail vss nmos_sram l=21n nfin=64 m=200 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rnamp_tail ns_amp_tail nr_amp_tail {16k*rscale}
Nnamp_tail_en nr_amp_tail run vss vss nmos_rvt l=21n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=1.22e-06 pdej=1.22e-06
* PFD boost, 40 uA at the PFD legs' density
* A lone PFD up or down steers the other side's 40 uA into the dummy, which the follower must
* carry. On its 5 uA tail the dummy fell to 12 mV or rose to 0.69 V, and dies at 0 C lost their
* operating point there (bench cp). The bang-bang path steers into dummy_bb, which has a follower
* of its own, so this follower serves the PFD path alone.
Nnamp_boost amp_t ib ns_amp_boost vss nmos_sram l=21n nfin=64 m=1600 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rnamp_boost ns_amp_boost nr_amp_boost {2k*rscale}
Nnamp_boost_en nr_amp_boost on_pfd vss vss nmos_rvt l=21n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=9.76e-06 pdej=9.76e-06
Cdummy dummy vss {1p*cscale}

* bang-bang dummy follower
* The bang-bang dummy has a follower of its own, since a vote carries the dummy's offset from vctrl
* through the sum nodes. Pair and loads are each stacked under a wider device on the same gate,
* which raises the gain about five times, and the dummy stays within 1.3 mV of vctrl from 0.26
* to 0.44 V at tt (3.7 mV at vmid on the shared follower, block run bb_votes).
Namp_bb_in amp_bb_in_mid vctrl amp_bb_t vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Namp_bb_in_top amp_bb_m vctrl amp_bb_in_mid vss nmos_slvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Namp_bb_fb amp_bb_fb_mid dummy_bb amp_bb_t vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Namp_bb_fb_top dummy_bb dummy_bb amp_bb_fb_mid vss nmos_slvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
* 2-fin loads centre the remaining offset on the control range
Namp_bb_ld1 amp_bb_ld1_mid amp_bb_m vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Namp_bb_ld1_top amp_bb_m amp_bb_m amp_bb_ld1_mid vdd pmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Namp_bb_ld2 amp_bb_ld2_mid amp_bb_m vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Namp_bb_ld2_top dummy_bb amp_bb_m amp_bb_ld2_mid vdd pmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nnamp_bb_tail amp_bb_t ib ns_amp_bb_tail vss nmos_sram l=21n nfin=64 m=200 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rnamp_bb_tail ns_amp_bb_tail nr_amp_bb_tail {16k*rscale}
Nnamp_bb_tail_en nr_amp_bb_tail run vss vss nmos_rvt l=21n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=1.22e-06 pdej=1.22e-06
* A lone vote leaves the follower 0.5 uA to carry. With 1 pF here the dummy sagged after a run of
* four like votes and moved the next vote's charge by up to 22 %, with 4 pF by up to 11 % (block
* run bb_votes with runs of votes added, tt and fast)
Cdummy_bb dummy_bb vss {4p*cscale}

* wire loads
Cw_run run vss {cwire}
Cw_selb selb vss {cwire}
Cw_path_pfd path_pfd vss {cwire}
Cw_xp1 xp1 vss {cwire}
Cw_path_bb path_bb vss {cwire}
Cw_xp2 xp2 vss {cwire}
Cw_icp2b icp2b vss {cwire}
Cw_icp1b icp1b vss {cwire}
Cw_icp0b icp0b vss {cwire}
Cw_on_pfd on_pfd vss {cwire}
Cw_xr1 xr1 vss {cwire}
Cw_on_bb on_bb vss {cwire}
Cw_xr2 xr2 vss {cwire}
Cw_off_pfd off_pfd vss {cwire}
Cw_off_bb off_bb vss {cwire}
Cw_en_pfd1 en_pfd1 vss {cwire}
Cw_xe_pfd0 xe_pfd0 vss {cwire}
Cw_enb_pfd1 enb_pfd1 vss {cwire}
Cw_en_pfd2 en_pfd2 vss {cwire}
Cw_xe_pfd1 xe_pfd1 vss {cwire}
Cw_enb_pfd2 enb_pfd2 vss {cwire}
Cw_en_bb1 en_bb1 vss {cwire}
Cw_xe_bb0 xe_bb0 vss {cwire}
Cw_enb_bb1 enb_bb1 vss {cwire}
Cw_en_bb2 en_bb2 vss {cwire}
Cw_xe_bb1 xe_bb1 vss {cwire}
Cw_enb_bb2 enb_bb2 vss {cwire}
Cw_upx_a upx_a vss {cwire}
Cw_xupxa xupxa vss {cwire}
Cw_upx_b upx_b vss {cwire}
Cw_xupxb xupxb vss {cwire}
Cw_upx upx vss {cwire}
Cw_xupx xupx vss {cwire}
Cw_upxb_pfd upxb_pfd vss {cwire}
Cw_xupxpfd xupxpfd vss {cwire}
Cw_upx_pfd upx_pfd vss {cwire}
Cw_upxb_bb upxb_bb vss {cwire}
Cw_xupxbb xupxbb vss {cwire}
Cw_upx_bb upx_bb vss {cwire}
Cw_dnx_a dnx_a vss {cwire}
Cw_xdnxa xdnxa vss {cwire}
Cw_dnx_b dnx_b vss {cwire}
Cw_xdnxb xdnxb vss {cwire}
Cw_dnx dnx vss {cwire}
Cw_xdnx xdnx vss {cwire}
Cw_dnxb_pfd dnxb_pfd vss {cwire}
Cw_xdnxpfd xdnxpfd vss {cwire}
Cw_dnx_pfd dnx_pfd vss {cwire}
Cw_dnxb_bb dnxb_bb vss {cwire}
Cw_xdnxbb xdnxbb vss {cwire}
Cw_dnx_bb dnx_bb vss {cwire}
Cw_ns_bias ns_bias vss {cwire}
Cw_nr_bias nr_bias vss {cwire}
Cw_prep prep vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_ps_rep ps_rep vss {cwire}
Cw_pr_rep pr_rep vss {cwire}
Cw_rep rep vss {cwire}
Cw_nrep nrep vss {cwire}
Cw_ns_rep ns_rep vss {cwire}
Cw_nr_rep nr_rep vss {cwire}
Cw_sv_m sv_m vss {cwire}
Cw_sv_t sv_t vss {cwire}
Cw_ns_sv_tail ns_sv_tail vss {cwire}
Cw_nr_sv_tail nr_sv_tail vss {cwire}
Cw_psum_pfd psum_pfd vss {cwire}
Cw_ps_pfd0 ps_pfd0 vss {cwire}
Cw_pr_pfd0 pr_pfd0 vss {cwire}
Cw_nsum_pfd nsum_pfd vss {cwire}
Cw_ns_pfd0 ns_pfd0 vss {cwire}
Cw_nr_pfd0 nr_pfd0 vss {cwire}
Cw_ps_pfd1 ps_pfd1 vss {cwire}
Cw_pr_pfd1 pr_pfd1 vss {cwire}
Cw_ns_pfd1 ns_pfd1 vss {cwire}
Cw_nr_pfd1 nr_pfd1 vss {cwire}
Cw_ps_pfd2 ps_pfd2 vss {cwire}
Cw_pr_pfd2 pr_pfd2 vss {cwire}
Cw_ns_pfd2 ns_pfd2 vss {cwire}
Cw_nr_pfd2 nr_pfd2 vss {cwire}
Cw_psum_bb psum_bb vss {cwire}
Cw_pcore_bb pcore_bb vss {cwire}
Cw_ncore_bb ncore_bb vss {cwire}
Cw_ps_bb0 ps_bb0 vss {cwire}
Cw_pr_bb0 pr_bb0 vss {cwire}
Cw_nsum_bb nsum_bb vss {cwire}
Cw_ns_bb0 ns_bb0 vss {cwire}
Cw_nr_bb0 nr_bb0 vss {cwire}
Cw_ps_bb1 ps_bb1 vss {cwire}
Cw_pr_bb1 pr_bb1 vss {cwire}
Cw_ns_bb1 ns_bb1 vss {cwire}
Cw_nr_bb1 nr_bb1 vss {cwire}
Cw_pd_bb1 pd_bb1 vss {cwire}
Cw_nd_bb1 nd_bb1 vss {cwire}
Cw_ps_bb2 ps_bb2 vss {cwire}
Cw_pr_bb2 pr_bb2 vss {cwire}
Cw_ns_bb2 ns_bb2 vss {cwire}
Cw_nr_bb2 nr_bb2 vss {cwire}
Cw_pd_bb2 pd_bb2 vss {cwire}
Cw_nd_bb2 nd_bb2 vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_amp_m amp_m vss {cwire}
Cw_amp_t amp_t vss {cwire}
Cw_ns_amp_tail ns_amp_tail vss {cwire}
Cw_nr_amp_tail nr_amp_tail vss {cwire}
Cw_ns_amp_boost ns_amp_boost vss {cwire}
Cw_nr_amp_boost nr_amp_boost vss {cwire}
Cw_dummy_bb dummy_bb vss {cwire}
Cw_amp_bb_in_mid amp_bb_in_mid vss {cwire}
Cw_amp_bb_fb_mid amp_bb_fb_mid vss {cwire}
Cw_amp_bb_m amp_bb_m vss {cwire}
Cw_amp_bb_ld1_mid amp_bb_ld1_mid vss {cwire}
Cw_amp_bb_ld2_mid amp_bb_ld2_mid vss {cwire}
Cw_amp_bb_t amp_bb_t vss {cwire}
Cw_ns_amp_bb_tail ns_amp_bb_tail vss {cwire}
Cw_nr_amp_bb_tail nr_amp_bb_tail vss {cwire}
.ends cp
