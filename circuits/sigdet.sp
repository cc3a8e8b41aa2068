* Signal detect on the CTLE output: peak rectifier against a replica, then a comparator
.subckt sigdet op on sig vdd vss

* bias, about 2.5 uA a branch at tt
Rbias vdd nbias {200k*rscale}
Nbias nbias nbias vss vss nmos_lvt l=21n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05
Npmirror pbias nbias vss vss nmos_lvt l=21n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05
Npbias pbias pbias vdd vdd pmos_lvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06

* input common mode
* 400 kohm across op-on costs the CTLE nothing against its 212 ohm loads
Rcm_p op cm {200k*rscale}
Rcm_n on cm {200k*rscale}
Ccm cm vss {100f*cscale}

* rectifier
* Two followers on one sink: peak follows the higher input and droops 12 mV/ns
* between peaks, so a run of seven equal bits holds it. 32 fins a side take 0.03 dB
* of CTLE boost at slow (ctle.py with sigdet loading op on).
Nrect_p vdd op peak vss nmos_lvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nrect_n vdd on peak vss nmos_lvt l=21n nfin=4 nf=8 asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06
Nsink_peak peak nbias vss vss nmos_lvt l=21n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05
Cpeak peak vss {200f*cscale}

* reference
* The replica's followers are six times wider at the same current, so level sits
* nVt ln 6 above the idle peak. That sets the threshold (sigdet.py).
Nref_p vdd cm level vss nmos_lvt l=21n nfin=4 nf=48 asej=1.763e-13 adej=1.763e-13 psej=2.342e-05 pdej=2.342e-05
Nref_n vdd cm level vss nmos_lvt l=21n nfin=4 nf=48 asej=1.763e-13 adej=1.763e-13 psej=2.342e-05 pdej=2.342e-05
Nsink_level level nbias vss vss nmos_lvt l=21n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05
Clevel level vss {200f*cscale}

* comparator
* The pair and the mirror set most of the 21 mV threshold sigma, hence their width (sigdet.py).
* 10 uA, so the output settles within 1.5 ns of the data's start near the threshold (sigdet.py)
Ntail tail pbias vdd vdd pmos_lvt l=21n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05
Ncomp_p drain_p peak tail vdd pmos_lvt l=21n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05
Ncomp_n drain_n level tail vdd pmos_lvt l=21n nfin=4 nf=32 asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05
Nload_n drain_n drain_n vss vss nmos_lvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Nload_p drain_p drain_n vss vss nmos_lvt l=21n nfin=4 nf=16 asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06
Ninv_p sig drain_p vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ninv_n sig drain_p vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* wire loads
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_cm cm vss {cwire}
Cw_peak peak vss {cwire}
Cw_level level vss {cwire}
Cw_tail tail vss {cwire}
Cw_drain_p drain_p vss {cwire}
Cw_drain_n drain_n vss {cwire}
.ends sigdet
