.subckt demux q ck div2 d_even d_odd vdd vss
* bit history on the lane clock
Xlate q ck bit_late vdd vss demux_dff
Xearly bit_late ck bit_early vdd vss demux_dff

* lane copy of the divide state
* ck is delayed by 8 gates, so div2 changes after lane 3 samples it and before lane 0 does
* (37 and 25 ps at tt, benches/startup.py). Every lane then holds the same state for one
* ck0 cycle, and lane 0 leads the group.
* 1-fin first gate keeps the load on ck light
Ndly1n ck_d1 ck vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndly1p ck_d1 ck vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* Most of the delay is gate load of dummy pairs, not wire, so the chain tracks div32's clock
* to q when the wire load changes. Twelve 1-fin gates loaded by wire alone put div2 7 ps before
* lane 3's late ck at slow with 0.3 fF of wire (benches/startup.py).
* 2-fin stages with 7-fin dummy pairs centre the window at tt, slow and fast
Ndly2n ck_d2 ck_d1 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ndly2p ck_d2 ck_d1 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nload2n vss ck_d2 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nload2p vdd ck_d2 vdd vdd pmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Ndly3n ck_d3 ck_d2 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ndly3p ck_d3 ck_d2 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nload3n vss ck_d3 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nload3p vdd ck_d3 vdd vdd pmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Ndly4n ck_d4 ck_d3 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ndly4p ck_d4 ck_d3 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nload4n vss ck_d4 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nload4p vdd ck_d4 vdd vdd pmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Ndly5n ck_d5 ck_d4 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ndly5p ck_d5 ck_d4 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nload5n vss ck_d5 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nload5p vdd ck_d5 vdd vdd pmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Ndly6n ck_d6 ck_d5 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ndly6p ck_d6 ck_d5 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nload6n vss ck_d6 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nload6p vdd ck_d6 vdd vdd pmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Ndly7n ck_d7 ck_d6 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ndly7p ck_d7 ck_d6 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nload7n vss ck_d7 vss vss nmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Nload7p vdd ck_d7 vdd vdd pmos_lvt l=21n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
Ndly8n ck_late ck_d7 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ndly8p ck_late ck_d7 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Xsel div2 ck_late lane_sel vdd vss demux_dff

* pair held for 500 ps
Xpeven bit_early lane_sel pair_even vdd vss demux_dff
Xpodd bit_late lane_sel pair_odd vdd vss demux_dff

* common re-latch on div2
Xdeven pair_even div2 d_even vdd vss demux_dff
Xdodd pair_odd div2 d_odd vdd vss demux_dff

Cbit_late bit_late vss {cwire}
Cbit_early bit_early vss {cwire}
Cck_d1 ck_d1 vss {cwire}
Cck_d2 ck_d2 vss {cwire}
Cck_d3 ck_d3 vss {cwire}
Cck_d4 ck_d4 vss {cwire}
Cck_d5 ck_d5 vss {cwire}
Cck_d6 ck_d6 vss {cwire}
Cck_d7 ck_d7 vss {cwire}
Cck_late ck_late vss {cwire}
Clane_sel lane_sel vss {cwire}
Cpair_even pair_even vss {cwire}
Cpair_odd pair_odd vss {cwire}
.ends demux

.subckt demux_dff d ck q vdd vss
* local clock
Nckbn ckb ck vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nckbp ckb ck vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nckpn ckp ckb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nckpp ckp ckb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* master, open while ck is low
Nmtn d ckb m vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmtp d ckp m vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmin mb m vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmip mb m vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 1-fin keeper
Nmfp1 mf1 mb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmfp2 m ckb mf1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmfn2 m ckp mf2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmfn1 mf2 mb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* slave, open while ck is high
Nstn mb ckp s vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nstp mb ckb s vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nson q s vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsop q s vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsfp1 sf1 q vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsfp2 s ckp sf1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsfn2 s ckb sf2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsfn1 sf2 q vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

Cwckb ckb vss {cwire}
Cwckp ckp vss {cwire}
Cwm m vss {cwire}
Cwmb mb vss {cwire}
Cwmf1 mf1 vss {cwire}
Cwmf2 mf2 vss {cwire}
Cws s vss {cwire}
Cwsf1 sf1 vss {cwire}
Cwsf2 sf2 vss {cwire}
.ends demux_dff
