* receiver lane, top level
.subckt rx_lane inp inn ref band0 band1 band2 band3 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 cal sel_bb hold_mid icp0 icp1 icp2
+ div_rst boost0 boost1 d0 d1 d2 d3 d4 d5 d6 d7 clk2g fb sig vlow vhigh vdd vss

* bias and termination
xbias ib_ctle ib_cp vmid vdd vss bias
xterm inp inn vcm vdd vss term

* equaliser
xctle inp inn vcm ib_ctle cal boost0 boost1 op on vdd vss ctle

* data samplers on the even phases, with trim
xdata0 op on ck0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 q0 qb0 vdd vss sampler
xdata1 op on ck2 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 q1 qb1 vdd vss sampler
xdata2 op on ck4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 q2 qb2 vdd vss sampler
xdata3 op on ck6 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 q3 qb3 vdd vss sampler

* edge samplers on the odd phases, trim off
xedge0 op on ck1 vss vss vss vss vss vss e0 eb0 vdd vss sampler
xedge1 op on ck3 vss vss vss vss vss vss e1 eb1 vdd vss sampler
xedge2 op on ck5 vss vss vss vss vss vss e2 eb2 vdd vss sampler
xedge3 op on ck7 vss vss vss vss vss vss e3 eb3 vdd vss sampler

* demultiplexers
xdemux0 q0 ck0 div2 d0 d1 vdd vss demux
xdemux1 q1 ck2 div2 d2 d3 vdd vss demux
xdemux2 q2 ck4 div2 d4 d5 vdd vss demux
xdemux3 q3 ck6 div2 d6 d7 vdd vss demux

* clock path
xvco vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss vco
xclkbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss clkbuf
xdiv32 ck0 div_rst div2 clk2g fb vdd vss div32

* loops: both detectors share one charge pump
xpfd ref fb hold_mid up dn vdd vss pfd
xbbpd q0 q1 q2 q3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 bup bdn vdd vss bbpd
xcp up dn bup bdn sel_bb hold_mid icp0 icp1 icp2 ib_cp vctrl vdd vss cp
xlf vctrl hold_mid sel_bb vmid vdd vss lf

* signal detect and vctrl window, read by the logic on ref
xsigdet op on sig vdd vss sigdet
xvwin vctrl vmid vlow vhigh vdd vss vwin

* wire loads
cw_ib_ctle ib_ctle vss {cwire}
cw_ib_cp ib_cp vss {cwire}
cw_vmid vmid vss {cwire}
cw_vcm vcm vss {cwire}
cw_op op vss {cwire}
cw_on on vss {cwire}
cw_q0 q0 vss {cwire}
cw_q1 q1 vss {cwire}
cw_q2 q2 vss {cwire}
cw_q3 q3 vss {cwire}
cw_qb0 qb0 vss {cwire}
cw_qb1 qb1 vss {cwire}
cw_qb2 qb2 vss {cwire}
cw_qb3 qb3 vss {cwire}
cw_e0 e0 vss {cwire}
cw_e1 e1 vss {cwire}
cw_e2 e2 vss {cwire}
cw_e3 e3 vss {cwire}
cw_eb0 eb0 vss {cwire}
cw_eb1 eb1 vss {cwire}
cw_eb2 eb2 vss {cwire}
cw_eb3 eb3 vss {cwire}
cw_ph0 ph0 vss {cwire}
cw_ph1 ph1 vss {cwire}
cw_ph2 ph2 vss {cwire}
cw_ph3 ph3 vss {cwire}
cw_ph4 ph4 vss {cwire}
cw_ph5 ph5 vss {cwire}
cw_ph6 ph6 vss {cwire}
cw_ph7 ph7 vss {cwire}
cw_ck0 ck0 vss {cwire}
cw_ck1 ck1 vss {cwire}
cw_ck2 ck2 vss {cwire}
cw_ck3 ck3 vss {cwire}
cw_ck4 ck4 vss {cwire}
cw_ck5 ck5 vss {cwire}
cw_ck6 ck6 vss {cwire}
cw_ck7 ck7 vss {cwire}
cw_div2 div2 vss {cwire}
cw_up up vss {cwire}
cw_dn dn vss {cwire}
cw_bup bup vss {cwire}
cw_bdn bdn vss {cwire}
cw_vctrl vctrl vss {cwire}
.ends rx_lane
