.subckt wrong_junctions a y vdd vss
Nn1 y a vss vss nmos_rvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
.ends wrong_junctions
