.subckt sampler inp inn ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* input pair and tail
* 12 fins, matched by the trim pair's tail
Ntail tail ck vss vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
* 32 fins a side; at 12 fins the pair gave about 19 mV of offset sigma
Ninp int_p inp tail vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Ninn int_n inn tail vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06

* regenerative latch
* 16-fin NMOS: at 3 fins the latch gave most of a 39 mV offset sigma
Nlatp out_p out_n int_p vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlatn out_n out_p int_n vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nplatp out_p out_n vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nplatn out_n out_p vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07

* precharge
* int 6 fins: at 3 fins the trim pair's drains left 4 mV of memory at code 0 and 19 mV at
* code 31 at slow; out 4 fins, scaled with the latch
Nprep int_p ck vdd vdd pmos_lvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
Npren int_n ck vdd vdd pmos_lvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07
Nprop out_p ck vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Npron out_n ck vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07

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

* trim pair
* a copy of the input pair and tail on the integrating nodes, so the trim is the DAC voltage
* itself and bends with the input pair at large codes (benches/sampler.py)
Ntrimtail trim_tail ck vss vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06
Ntrimp int_p trim_p trim_tail vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Ntrimn int_n trim_n trim_tail vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06

* trim DAC
* A divider from vdd, so the step is a resistor ratio times vdd. The magnitude segments lie
* between high and low; the half-weight segments above and below are shorted where a bit is
* set, which holds the divider's total within 2.5 % and its middle (0.5 V at 0.7 V) within 3 mV.
* 0.25 uA. The upper and magnitude switches measure 0.8 to 3.7 kohm, about a tenth of the 15 kohm
* step. The lower switches get only 0.2 to 0.3 V of gate drive above the divider's 0.45 V bottom
* and measure 12 to 94 kohm, so they short their segments only in part (operating point at nine
* codes from 0 to 31, tt, slow and fast).
Rtop vdd top {568k*rscale}
Rbot bottom vss {1768k*rscale}
* bit inverters
Ninvn0 trim_b0 trim0 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvp0 trim_b0 trim0 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvn1 trim_b1 trim1 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvp1 trim_b1 trim1 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvn2 trim_b2 trim2 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvp2 trim_b2 trim2 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvn3 trim_b3 trim3 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvp3 trim_b3 trim3 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvn4 trim_b4 trim4 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ninvp4 trim_b4 trim4 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* upper half-weight segments, shorted for a set bit
Rhigh0 top h1 {7.484k*rscale}
Nshigh0 top trim_b0 h1 vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Rhigh1 h1 h2 {14.97k*rscale}
Nshigh1 h1 trim_b1 h2 vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Rhigh2 h2 h3 {29.94k*rscale}
Nshigh2 h2 trim_b2 h3 vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Rhigh3 h3 h4 {59.87k*rscale}
Nshigh3 h3 trim_b3 h4 vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Rhigh4 h4 high {119.7k*rscale}
Nshigh4 h4 trim_b4 high vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* magnitude segments, shorted for a clear bit
Rmag0 high m1 {14.97k*rscale}
Nsmag0 high trim0 m1 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nsmagn0 high trim_b0 m1 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Rmag1 m1 m2 {29.94k*rscale}
Nsmag1 m1 trim1 m2 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nsmagn1 m1 trim_b1 m2 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Rmag2 m2 m3 {59.87k*rscale}
Nsmag2 m2 trim2 m3 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nsmagn2 m2 trim_b2 m3 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Rmag3 m3 m4 {119.7k*rscale}
Nsmag3 m3 trim3 m4 vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nsmagn3 m3 trim_b3 m4 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Rmag4 m4 low {239.5k*rscale}
Nsmag4 m4 trim4 low vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nsmagn4 m4 trim_b4 low vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
* lower half-weight segments, shorted for a set bit
Rlow0 low l1 {7.484k*rscale}
Nslow0 low trim0 l1 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Rlow1 l1 l2 {14.97k*rscale}
Nslow1 l1 trim1 l2 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Rlow2 l2 l3 {29.94k*rscale}
Nslow2 l2 trim2 l3 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Rlow3 l3 l4 {59.87k*rscale}
Nslow3 l3 trim3 l4 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Rlow4 l4 bottom {119.7k*rscale}
Nslow4 l4 trim4 bottom vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* sign
* a positive code puts high on the p side, which makes a one more likely
Nsignp positive trim5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsignn positive trim5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnphp high positive trim_p vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npphp high trim5 trim_p vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnpln low positive trim_n vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nppln low trim5 trim_n vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnplp low trim5 trim_p vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npplp low positive trim_p vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnphn high trim5 trim_n vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npphn high positive trim_n vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 100 fF: at 10 fF the kick of the integrating nodes through the trim pair left up to
* 5 mV of decision memory and a dip between codes 15 and 16 (benches/sampler.py)
Cdecp trim_p vss {100f*cscale}
Cdecn trim_n vss {100f*cscale}

* wire loads
Cw_tail tail vss {cwire}
Cw_int_p int_p vss {cwire}
Cw_int_n int_n vss {cwire}
Cw_out_p out_p vss {cwire}
Cw_out_n out_n vss {cwire}
Cw_sense_p sense_p vss {cwire}
Cw_sense_n sense_n vss {cwire}
Cw_trim_p trim_p vss {cwire}
Cw_trim_n trim_n vss {cwire}
Cw_top top vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_h4 h4 vss {cwire}
Cw_high high vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_m4 m4 vss {cwire}
Cw_low low vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l2 l2 vss {cwire}
Cw_l3 l3 vss {cwire}
Cw_l4 l4 vss {cwire}
Cw_bottom bottom vss {cwire}
Cw_positive positive vss {cwire}
Cw_trim_b0 trim_b0 vss {cwire}
Cw_trim_b1 trim_b1 vss {cwire}
Cw_trim_b2 trim_b2 vss {cwire}
Cw_trim_b3 trim_b3 vss {cwire}
Cw_trim_b4 trim_b4 vss {cwire}
Cw_trim_tail trim_tail vss {cwire}
.ends sampler
