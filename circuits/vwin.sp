* vctrl window: vlow below 0.23 V, vhigh above 0.47 V
.subckt vwin vctrl vmid vlow vhigh vdd vss

* supply taps at 0.23, 0.35 and 0.47 of 0.7 V
Rtap1 vdd tap_high {230k*rscale}
Rtap2 tap_high tap_mid {120k*rscale}
Rtap3 tap_mid tap_low {120k*rscale}
Rtap4 tap_low vss {230k*rscale}

* tail bias, about 0.45 uA at tt
Rbias vdd nbias {1meg*rscale}
Nbias nbias nbias vss vss nmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Npmirror pbias nbias vss vss nmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Npbias pbias pbias vdd vdd pmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06

* high comparator
* Pair b weighs (tap_mid - vmid) by 4/3 against pair a, so the trip point is
* tap_high + 4/3 (vmid - tap_mid) = 4/3 vmid and the supply share cancels. Both pairs
* run at one current density, so the weight is the size ratio at every corner (vwin.py).
Nhtail_a hsrc_a nbias vss vss nmos_lvt l=21n nfin=4 nf=6 asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06
Nhtail_b hsrc_b nbias vss vss nmos_lvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nhin_a hd1 vctrl hsrc_a vss nmos_slvt l=21n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06
Nhref_a hd2 tap_high hsrc_a vss nmos_slvt l=21n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06
Nhin_b hd1 tap_mid hsrc_b vss nmos_slvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nhref_b hd2 vmid hsrc_b vss nmos_slvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
* the mirror sets most of the spread, so it is as wide as pair b (vwin.py seeds)
Nhload_1 hd1 hd2 vdd vdd pmos_lvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nhload_2 hd2 hd2 vdd vdd pmos_lvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
* second stage at the load's current density, for no systematic offset
Nhgain_p hd3 hd1 vdd vdd pmos_lvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nhgain_n hd3 nbias vss vss nmos_lvt l=21n nfin=4 nf=7 asej=2.57e-14 adej=2.57e-14 psej=3.416e-06 pdej=3.416e-06
Nhinv1_p hd4 hd3 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhinv1_n hd4 hd3 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhinv2_p vhigh hd4 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhinv2_n vhigh hd4 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* low comparator
* PMOS pairs, since vctrl near 0.23 V leaves an NMOS pair no tail headroom. Pair b
* weighs (vmid - tap_mid) by 2/3, for a trip point of 2/3 vmid.
Nltail_a lsrc_a pbias vdd vdd pmos_lvt l=21n nfin=4 nf=6 asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06
Nltail_b lsrc_b pbias vdd vdd pmos_lvt l=21n nfin=4 nf=4 asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
Nlin_a ld1 vctrl lsrc_a vdd pmos_slvt l=21n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06
Nlref_a ld2 tap_low lsrc_a vdd pmos_slvt l=21n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06
Nlin_b ld1 tap_mid lsrc_b vdd pmos_slvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nlref_b ld2 vmid lsrc_b vdd pmos_slvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nlload_1 ld1 ld2 vss vss nmos_lvt l=21n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06
Nlload_2 ld2 ld2 vss vss nmos_lvt l=21n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06
Nlgain_n ld3 ld1 vss vss nmos_lvt l=21n nfin=4 nf=12 asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06
Nlgain_p ld3 pbias vdd vdd pmos_lvt l=21n nfin=4 nf=5 asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06
Nlinv_p vlow ld3 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlinv_n vlow ld3 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* wire loads
Cw_tap_high tap_high vss {cwire}
Cw_tap_mid tap_mid vss {cwire}
Cw_tap_low tap_low vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_hsrc_a hsrc_a vss {cwire}
Cw_hsrc_b hsrc_b vss {cwire}
Cw_hd1 hd1 vss {cwire}
Cw_hd2 hd2 vss {cwire}
Cw_hd3 hd3 vss {cwire}
Cw_hd4 hd4 vss {cwire}
Cw_lsrc_a lsrc_a vss {cwire}
Cw_lsrc_b lsrc_b vss {cwire}
Cw_ld1 ld1 vss {cwire}
Cw_ld2 ld2 vss {cwire}
Cw_ld3 ld3 vss {cwire}
.ends vwin
