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
Ngupx_pfdn1 upxb_pfd upx xupxpfd vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_pfdn2 xupxpfd on_pfd vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_pfdp1 upxb_pfd upx vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngupx_pfdp2 upxb_pfd on_pfd vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Niupx_pfdn upx_pfd upxb_pfd vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Niupx_pfdp upx_pfd upxb_pfd vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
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
Ngdnx_pfdn1 dnxb_pfd dnx xdnxpfd vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_pfdn2 xdnxpfd on_pfd vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_pfdp1 dnxb_pfd dnx vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_pfdp2 dnxb_pfd on_pfd vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nidnx_pfdn dnx_pfd dnxb_pfd vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nidnx_pfdp dnx_pfd dnxb_pfd vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_bbn1 dnxb_bb dnx xdnxbb vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_bbn2 xdnxbb on_bb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_bbp1 dnxb_bb dnx vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ngdnx_bbp2 dnxb_bb on_bb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nidnx_bbn dnx_bb dnxb_bb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nidnx_bbp dnx_bb dnxb_bb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* bias from ib
* 4-stacks act as long devices: output resistance for matching over vctrl and a low Vdsat
* always-on rvt devices under the mirror inputs copy the enable switch of every leg
Nnbias1 ib ib nbi1 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnbias2 nbi1 ib nbi2 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnbias3 nbi2 ib nbi3 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnbias4 nbi3 ib nbf vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnbias_on nbf vdd vss vss nmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnref1 vbp ib nr1 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnref2 nr1 ib nr2 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnref3 nr2 ib nr3 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnref4 nr3 ib nrf vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnref_en nrf run vss vss nmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Npbias1 vbp vbp pbi1 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Npbias2 pbi1 vbp pbi2 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Npbias3 pbi2 vbp pbi3 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Npbias4 pbi3 vbp pbf vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Npbias_on pbf vss vdd vdd pmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06

* current legs
* PFD core: 10 uA units, BB core: 0.5 uA units (1 fin against the 20-fin mirror input)
* rvt enables keep the idle PFD legs from leaking into the BB current
Nplegpfd0_1 psum_pfd vbp plpfd0_1 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd0_2 plpfd0_1 vbp plpfd0_2 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd0_3 plpfd0_2 vbp plpfd0_3 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd0_4 plpfd0_3 vbp ptpfd0 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Npenpfd0 ptpfd0 off_pfd vdd vdd pmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd0_1 nsum_pfd ib nlpfd0_1 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd0_2 nlpfd0_1 ib nlpfd0_2 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd0_3 nlpfd0_2 ib nlpfd0_3 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd0_4 nlpfd0_3 ib ntpfd0 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnenpfd0 ntpfd0 on_pfd vss vss nmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd1_1 psum_pfd vbp plpfd1_1 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd1_2 plpfd1_1 vbp plpfd1_2 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd1_3 plpfd1_2 vbp plpfd1_3 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd1_4 plpfd1_3 vbp ptpfd1 vdd pmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Npenpfd1 ptpfd1 enb_pfd1 vdd vdd pmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd1_1 nsum_pfd ib nlpfd1_1 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd1_2 nlpfd1_1 ib nlpfd1_2 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd1_3 nlpfd1_2 ib nlpfd1_3 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd1_4 nlpfd1_3 ib ntpfd1 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnenpfd1 ntpfd1 en_pfd1 vss vss nmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd2_1 psum_pfd vbp plpfd2_1 vdd pmos_lvt l=21n nfin=20 m=2 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd2_2 plpfd2_1 vbp plpfd2_2 vdd pmos_lvt l=21n nfin=20 m=2 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd2_3 plpfd2_2 vbp plpfd2_3 vdd pmos_lvt l=21n nfin=20 m=2 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegpfd2_4 plpfd2_3 vbp ptpfd2 vdd pmos_lvt l=21n nfin=20 m=2 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Npenpfd2 ptpfd2 enb_pfd2 vdd vdd pmos_rvt l=21n nfin=20 m=2 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd2_1 nsum_pfd ib nlpfd2_1 vss nmos_lvt l=21n nfin=20 m=2 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd2_2 nlpfd2_1 ib nlpfd2_2 vss nmos_lvt l=21n nfin=20 m=2 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd2_3 nlpfd2_2 ib nlpfd2_3 vss nmos_lvt l=21n nfin=20 m=2 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnlegpfd2_4 nlpfd2_3 ib ntpfd2 vss nmos_lvt l=21n nfin=20 m=2 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nnenpfd2 ntpfd2 en_pfd2 vss vss nmos_rvt l=21n nfin=20 m=2 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nplegbb0_1 psum_bb vbp plbb0_1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb0_2 plbb0_1 vbp plbb0_2 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb0_3 plbb0_2 vbp plbb0_3 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb0_4 plbb0_3 vbp ptbb0 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npenbb0 ptbb0 off_bb vdd vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb0_1 nsum_bb ib nlbb0_1 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb0_2 nlbb0_1 ib nlbb0_2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb0_3 nlbb0_2 ib nlbb0_3 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb0_4 nlbb0_3 ib ntbb0 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnenbb0 ntbb0 on_bb vss vss nmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb1_1 psum_bb vbp plbb1_1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb1_2 plbb1_1 vbp plbb1_2 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb1_3 plbb1_2 vbp plbb1_3 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb1_4 plbb1_3 vbp ptbb1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npenbb1 ptbb1 enb_bb1 vdd vdd pmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb1_1 nsum_bb ib nlbb1_1 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb1_2 nlbb1_1 ib nlbb1_2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb1_3 nlbb1_2 ib nlbb1_3 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb1_4 nlbb1_3 ib ntbb1 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnenbb1 ntbb1 en_bb1 vss vss nmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb2_1 psum_bb vbp plbb2_1 vdd pmos_lvt l=21n nfin=1 m=2 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb2_2 plbb2_1 vbp plbb2_2 vdd pmos_lvt l=21n nfin=1 m=2 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb2_3 plbb2_2 vbp plbb2_3 vdd pmos_lvt l=21n nfin=1 m=2 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nplegbb2_4 plbb2_3 vbp ptbb2 vdd pmos_lvt l=21n nfin=1 m=2 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npenbb2 ptbb2 enb_bb2 vdd vdd pmos_rvt l=21n nfin=1 m=2 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb2_1 nsum_bb ib nlbb2_1 vss nmos_lvt l=21n nfin=1 m=2 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb2_2 nlbb2_1 ib nlbb2_2 vss nmos_lvt l=21n nfin=1 m=2 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb2_3 nlbb2_2 ib nlbb2_3 vss nmos_lvt l=21n nfin=1 m=2 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnlegbb2_4 nlbb2_3 ib ntbb2 vss nmos_lvt l=21n nfin=1 m=2 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnenbb2 ntbb2 en_bb2 vss vss nmos_rvt l=21n nfin=1 m=2 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* steering switches
Nsup_out_pfd vctrl upxb_pfd psum_pfd vdd pmos_slvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Nsup_dum_pfd dummy upx_pfd psum_pfd vdd pmos_slvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Nsdn_out_pfd vctrl dnx_pfd nsum_pfd vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nsdn_dum_pfd dummy dnxb_pfd nsum_pfd vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nsup_out_bb vctrl upxb_bb psum_bb vdd pmos_slvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsup_dum_bb dummy upx_bb psum_bb vdd pmos_slvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsdn_out_bb vctrl dnx_bb nsum_bb vss nmos_slvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsdn_dum_bb dummy dnxb_bb nsum_bb vss nmos_slvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* replica amplifier holding the dummy branch at vctrl
* slvt input pair so that the follower still works with vctrl down at 0.26 V
Namp_in amp_m vctrl amp_t vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Namp_fb dummy dummy amp_t vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Namp_ld1 amp_m amp_m vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Namp_ld2 dummy amp_m vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Namp_tail1 amp_t ib at1 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Namp_tail2 at1 ib at2 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Namp_tail3 at2 ib at3 vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Namp_tail4 at3 ib amp_e vss nmos_lvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Namp_en amp_e run vss vss nmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Cdummy dummy vss {1p*cscale}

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
Cw_nbi1 nbi1 vss {cwire}
Cw_nbi2 nbi2 vss {cwire}
Cw_nbi3 nbi3 vss {cwire}
Cw_nbf nbf vss {cwire}
Cw_nr1 nr1 vss {cwire}
Cw_nr2 nr2 vss {cwire}
Cw_nr3 nr3 vss {cwire}
Cw_nrf nrf vss {cwire}
Cw_pbi1 pbi1 vss {cwire}
Cw_pbi2 pbi2 vss {cwire}
Cw_pbi3 pbi3 vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_pbf pbf vss {cwire}
Cw_plpfd0_1 plpfd0_1 vss {cwire}
Cw_plpfd0_2 plpfd0_2 vss {cwire}
Cw_plpfd0_3 plpfd0_3 vss {cwire}
Cw_ptpfd0 ptpfd0 vss {cwire}
Cw_nlpfd0_1 nlpfd0_1 vss {cwire}
Cw_nlpfd0_2 nlpfd0_2 vss {cwire}
Cw_nlpfd0_3 nlpfd0_3 vss {cwire}
Cw_ntpfd0 ntpfd0 vss {cwire}
Cw_plpfd1_1 plpfd1_1 vss {cwire}
Cw_plpfd1_2 plpfd1_2 vss {cwire}
Cw_plpfd1_3 plpfd1_3 vss {cwire}
Cw_ptpfd1 ptpfd1 vss {cwire}
Cw_nlpfd1_1 nlpfd1_1 vss {cwire}
Cw_nlpfd1_2 nlpfd1_2 vss {cwire}
Cw_nlpfd1_3 nlpfd1_3 vss {cwire}
Cw_ntpfd1 ntpfd1 vss {cwire}
Cw_plpfd2_1 plpfd2_1 vss {cwire}
Cw_plpfd2_2 plpfd2_2 vss {cwire}
Cw_plpfd2_3 plpfd2_3 vss {cwire}
Cw_ptpfd2 ptpfd2 vss {cwire}
Cw_nlpfd2_1 nlpfd2_1 vss {cwire}
Cw_nlpfd2_2 nlpfd2_2 vss {cwire}
Cw_nlpfd2_3 nlpfd2_3 vss {cwire}
Cw_ntpfd2 ntpfd2 vss {cwire}
Cw_psum_pfd psum_pfd vss {cwire}
Cw_nsum_pfd nsum_pfd vss {cwire}
Cw_plbb0_1 plbb0_1 vss {cwire}
Cw_plbb0_2 plbb0_2 vss {cwire}
Cw_plbb0_3 plbb0_3 vss {cwire}
Cw_ptbb0 ptbb0 vss {cwire}
Cw_nlbb0_1 nlbb0_1 vss {cwire}
Cw_nlbb0_2 nlbb0_2 vss {cwire}
Cw_nlbb0_3 nlbb0_3 vss {cwire}
Cw_ntbb0 ntbb0 vss {cwire}
Cw_plbb1_1 plbb1_1 vss {cwire}
Cw_plbb1_2 plbb1_2 vss {cwire}
Cw_plbb1_3 plbb1_3 vss {cwire}
Cw_ptbb1 ptbb1 vss {cwire}
Cw_nlbb1_1 nlbb1_1 vss {cwire}
Cw_nlbb1_2 nlbb1_2 vss {cwire}
Cw_nlbb1_3 nlbb1_3 vss {cwire}
Cw_ntbb1 ntbb1 vss {cwire}
Cw_plbb2_1 plbb2_1 vss {cwire}
Cw_plbb2_2 plbb2_2 vss {cwire}
Cw_plbb2_3 plbb2_3 vss {cwire}
Cw_ptbb2 ptbb2 vss {cwire}
Cw_nlbb2_1 nlbb2_1 vss {cwire}
Cw_nlbb2_2 nlbb2_2 vss {cwire}
Cw_nlbb2_3 nlbb2_3 vss {cwire}
Cw_ntbb2 ntbb2 vss {cwire}
Cw_psum_bb psum_bb vss {cwire}
Cw_nsum_bb nsum_bb vss {cwire}
Cw_amp_m amp_m vss {cwire}
Cw_amp_t amp_t vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_at1 at1 vss {cwire}
Cw_at2 at2 vss {cwire}
Cw_at3 at3 vss {cwire}
Cw_amp_e amp_e vss {cwire}
.ends cp
