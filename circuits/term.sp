* Receiver termination and input common mode
.subckt term inp inn vcm vdd vss
Rinp inp vcm {50*rscale}
Rinn inn vcm {50*rscale}

* vcm = 0.7 x vdd
* 12 kohm across the supply: 41 uW at tt (ctle_ac.sp)
Rtop vdd vcm {3.6k*rscale}
Rbottom vcm vss {8.4k*rscale}
Cdecap vcm vss {10p*cscale}
.ends term
