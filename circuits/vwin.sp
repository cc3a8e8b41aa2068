* vctrl window: vlow below 0.23 V, vhigh above 0.47 V
.subckt vwin vctrl vmid vlow vhigh vdd vss

* reference core
* The loop holds I (Rstring - Rcore_x) at VGS(sram) - VGS(slvt), the flavours' work-function
* step less nVt ln 3, so the string's taps move by about 3 mV over process, temperature and
* supply, where a vdd divider would move 24 mV.
* 256-fin mirror devices, since their offset reaches ref_high nearly one to one (vwin.py seeds)
Rcore_a vdd core_a {12.5k*rscale}
Npcore_a1 core_a2 core_gate core_a vdd pmos_slvt l=21n nfin=4 nf=16 m=4 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Npcore_a2 core_drain core_gate core_a2 vdd pmos_slvt l=21n nfin=4 nf=16 m=4 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
* keeps core_drain near core_gate, so the mirror's two sides see one drain voltage
Rcore_drain core_drain gate_sram {15k*rscale}
* three times the slvt fins: nVt ln 3 cancels the step's rise with temperature (vwin.py)
Ncore_sram gate_sram gate_sram core_x vss nmos_sram l=21n nfin=4 nf=16 m=48 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rcore_x core_x vss {9.325k*rscale}
Rcore_b vdd core_b {12.5k*rscale}
Npcore_b1 core_b2 core_gate core_b vdd pmos_slvt l=21n nfin=4 nf=16 m=4 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Npcore_b2 core_gate core_gate core_b2 vdd pmos_slvt l=21n nfin=4 nf=16 m=4 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
* 1024 fins, since the core sets most of the trips' seed spread (vwin.py)
Ncore_slvt core_gate gate_sram ref_high vss nmos_slvt l=21n nfin=4 nf=16 m=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06

* threshold string, about 8 uA
Rstring1 ref_high ref_low_release {2.375k*rscale}
Rstring2 ref_low_release ref_low {1.25k*rscale}
Rstring3 ref_low vss {28.75k*rscale}

* start-up
* Conducts only while gate_sram sits below vmid less an sram threshold, which the running core
* never allows. vmid sets nothing else in the block.
Nstart core_gate vmid gate_sram vss nmos_sram l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* tail bias, 2 uA
Rnbias vdd nbias_a {50k*rscale}
Npnbias1 nbias_b core_gate nbias_a vdd pmos_slvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Npnbias2 nbias core_gate nbias_b vdd pmos_slvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nnbias nbias nbias vss vss nmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06

* high comparator
Nhtail high_tail nbias vss vss nmos_lvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
* The sram input against an slvt reference device puts the trip one work-function step above
* ref_high. 512 fins a side for the seed spread (vwin.py).
* No hysteresis on this side: with a switched tap or a switched current here the lane's
* operating point failed at one of tt, slow and fast. The logic filters vhigh over 16 samples.
Nhin high_d1 vctrl high_tail vss nmos_sram l=21n nfin=4 nf=16 m=8 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nhref high_d2 ref_high high_tail vss nmos_slvt l=21n nfin=4 nf=16 m=8 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
* degenerated loads, so their offset reaches the input at about a third
Rhload1 vdd high_s1 {25k*rscale}
Nhload1 high_d1 high_d2 high_s1 vdd pmos_lvt l=21n nfin=4 nf=16 m=2 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rhload2 vdd high_s2 {25k*rscale}
Nhload2 high_d2 high_d2 high_s2 vdd pmos_lvt l=21n nfin=4 nf=16 m=2 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rhgain vdd high_s3 {25k*rscale}
Nhgain_p high_d3 high_d1 high_s3 vdd pmos_lvt l=21n nfin=4 nf=16 m=2 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nhgain_n high_d3 nbias vss vss nmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nhinv1_p high_b high_d3 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhinv1_n high_b high_d3 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhinv2_p vhigh high_b vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhinv2_n vhigh high_b vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* low comparator
* PMOS pair, since vctrl near 0.23 V leaves an NMOS pair no tail headroom
Rltail vdd low_tail_a {25k*rscale}
Npltail1 low_tail_b core_gate low_tail_a vdd pmos_slvt l=21n nfin=4 nf=16 m=2 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Npltail2 low_tail core_gate low_tail_b vdd pmos_slvt l=21n nfin=4 nf=16 m=2 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nlin low_d1 vctrl low_tail vdd pmos_lvt l=21n nfin=4 nf=16 m=8 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nlref low_d2 low_ref low_tail vdd pmos_lvt l=21n nfin=4 nf=16 m=8 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rlload1 low_s1 vss {25k*rscale}
Nlload1 low_d1 low_d2 low_s1 vss nmos_lvt l=21n nfin=4 nf=16 m=2 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rlload2 low_s2 vss {25k*rscale}
Nlload2 low_d2 low_d2 low_s2 vss nmos_lvt l=21n nfin=4 nf=16 m=2 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rlgain low_s3 vss {25k*rscale}
Nlgain_n low_d3 low_d1 low_s3 vss nmos_lvt l=21n nfin=4 nf=16 m=2 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Rlgain_src vdd low_gain_a {50k*rscale}
Nplgain1 low_gain_b core_gate low_gain_a vdd pmos_slvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nplgain2 low_d3 core_gate low_gain_b vdd pmos_slvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nlinv1_p vlow low_d3 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlinv1_n vlow low_d3 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlinv2_p low_b vlow vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlinv2_n low_b vlow vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* low hysteresis, the reference one string tap (10 mV) higher while vlow is high
Nltrip_n low_ref low_b ref_low vss nmos_slvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nltrip_p low_ref vlow ref_low vdd pmos_slvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlrelease_n low_ref vlow ref_low_release vss nmos_slvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlrelease_p low_ref low_b ref_low_release vdd pmos_slvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* wire loads
Cw_core_a core_a vss {cwire}
Cw_core_a2 core_a2 vss {cwire}
Cw_core_gate core_gate vss {cwire}
Cw_core_drain core_drain vss {cwire}
Cw_gate_sram gate_sram vss {cwire}
Cw_core_x core_x vss {cwire}
Cw_core_b core_b vss {cwire}
Cw_core_b2 core_b2 vss {cwire}
Cw_ref_high ref_high vss {cwire}
Cw_ref_low_release ref_low_release vss {cwire}
Cw_ref_low ref_low vss {cwire}
Cw_nbias_a nbias_a vss {cwire}
Cw_nbias_b nbias_b vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_high_tail high_tail vss {cwire}
Cw_high_d1 high_d1 vss {cwire}
Cw_high_d2 high_d2 vss {cwire}
Cw_high_s1 high_s1 vss {cwire}
Cw_high_s2 high_s2 vss {cwire}
Cw_high_s3 high_s3 vss {cwire}
Cw_high_d3 high_d3 vss {cwire}
Cw_high_b high_b vss {cwire}
Cw_low_tail_a low_tail_a vss {cwire}
Cw_low_tail_b low_tail_b vss {cwire}
Cw_low_tail low_tail vss {cwire}
Cw_low_d1 low_d1 vss {cwire}
Cw_low_d2 low_d2 vss {cwire}
Cw_low_ref low_ref vss {cwire}
Cw_low_s1 low_s1 vss {cwire}
Cw_low_s2 low_s2 vss {cwire}
Cw_low_s3 low_s3 vss {cwire}
Cw_low_d3 low_d3 vss {cwire}
Cw_low_gain_a low_gain_a vss {cwire}
Cw_low_gain_b low_gain_b vss {cwire}
Cw_low_b low_b vss {cwire}
.ends vwin
