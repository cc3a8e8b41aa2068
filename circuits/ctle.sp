.subckt ctle tp tn vcm ib cal boost0 boost1 op on vdd vss

* bias reference, 2.5 uA a fin as in every tail
Nref ib ib vss vss nmos_slvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07

* calibration switches
Ncalinvp cal_b cal vdd vdd pmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ncalinvn cal_b cal vss vss nmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 32 fins a gate: 0.08 dB of loss at 8 GHz at tt, 0.19 dB slow (ctle_ac.sp)
* In cal 0.3 mV of the far end still reaches op-on at slow, against 0.008 mV at tt (ctle_cal.sp).
Nseriesn_p tp cal_b gate_p vss nmos_slvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nseriesp_p tp cal gate_p vdd pmos_slvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nseriesn_n tn cal_b gate_n vss nmos_slvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nseriesp_n tn cal gate_n vdd pmos_slvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nshuntn_p vcm cal gate_p vss nmos_slvt l=21n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nshuntp_p vcm cal_b gate_p vdd pmos_slvt l=21n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nshuntn_n vcm cal gate_n vss nmos_slvt l=21n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nshuntp_n vcm cal_b gate_n vdd pmos_slvt l=21n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07

* stage 1, 0.5 mA a side
Ninput1_p mid_n gate_p source1_p vss nmos_slvt l=21n nfin=4 nf=25 asej=9.18e-14 adej=9.18e-14 psej=1.22e-05 pdej=1.22e-05
Ninput1_n mid_p gate_n source1_n vss nmos_slvt l=21n nfin=4 nf=25 asej=9.18e-14 adej=9.18e-14 psej=1.22e-05 pdej=1.22e-05
Ntail1_p source1_p ib vss vss nmos_slvt l=21n nfin=4 nf=50 asej=1.836e-13 adej=1.836e-13 psej=2.44e-05 pdej=2.44e-05
Ntail1_n source1_n ib vss vss nmos_slvt l=21n nfin=4 nf=50 asej=1.836e-13 adej=1.836e-13 psej=2.44e-05 pdej=2.44e-05
Rload1_p vdd mid_p {500*rscale}
Rload1_n vdd mid_n {500*rscale}
Rdegen1 source1_p source1_n {520*rscale}
Cdegen1 source1_p source1_n {180f*cscale}

* boost code
* A cleared bit switches its resistor across the stage-1 degeneration, so code 11 gives the most boost.
Nboost0inv_p boost0_b boost0 vdd vdd pmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nboost0inv_n boost0_b boost0 vss vss nmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nboost1inv_p boost1_b boost1 vdd vdd pmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nboost1inv_n boost1_b boost1 vss vss nmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Rboost0 source1_p branch0 {300*rscale}
Nboost0 branch0 boost0_b source1_n vss nmos_slvt l=21n nfin=4 nf=2 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Rboost1 source1_p branch1 {150*rscale}
Nboost1 branch1 boost1_b source1_n vss nmos_slvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06

* stage 2, 0.9 mA a side
* The wide input pair keeps the stage-2 tails out of triode, where they would shunt the degeneration
* (0.15 V at slow and 0.14 V hot with R -15 %, benches/ctle.py).
Ninput2_p on mid_p source2_p vss nmos_slvt l=21n nfin=4 nf=128 asej=4.7e-13 adej=4.7e-13 psej=6.246e-05 pdej=6.246e-05
Ninput2_n op mid_n source2_n vss nmos_slvt l=21n nfin=4 nf=128 asej=4.7e-13 adej=4.7e-13 psej=6.246e-05 pdej=6.246e-05
Ntail2_p source2_p ib vss vss nmos_slvt l=21n nfin=4 nf=90 asej=3.305e-13 adej=3.305e-13 psej=4.392e-05 pdej=4.392e-05
Ntail2_n source2_n ib vss vss nmos_slvt l=21n nfin=4 nf=90 asej=3.305e-13 adej=3.305e-13 psej=4.392e-05 pdej=4.392e-05
* 0.19 V drop puts the output common mode near 0.5 V
Rload2_p vdd op {212*rscale}
Rload2_n vdd on {212*rscale}
Rdegen2 source2_p source2_n {420*rscale}
* 360 fF holds 11.5 dB of boost hot with R -15 % and C -10 % (benches/ctle.py at slow_low_rc)
Cdegen2 source2_p source2_n {360f*cscale}

* wire loads
Cwire_cal_b cal_b vss {cwire}
Cwire_gate_p gate_p vss {cwire}
Cwire_gate_n gate_n vss {cwire}
Cwire_mid_p mid_p vss {cwire}
Cwire_mid_n mid_n vss {cwire}
Cwire_source1_p source1_p vss {cwire}
Cwire_source1_n source1_n vss {cwire}
Cwire_boost0_b boost0_b vss {cwire}
Cwire_boost1_b boost1_b vss {cwire}
Cwire_branch0 branch0 vss {cwire}
Cwire_branch1 branch1 vss {cwire}
Cwire_source2_p source2_p vss {cwire}
Cwire_source2_n source2_n vss {cwire}
.ends ctle
