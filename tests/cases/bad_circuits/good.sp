* a rule-abiding inverter pair
.subckt good a y vdd vss
Nn1 mid a vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
Np1 mid a vdd vdd pmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
R1 mid y {1k*rscale}
C1 y vss {1f*cscale}
Cw1 mid vss {cwire}
.ends good
