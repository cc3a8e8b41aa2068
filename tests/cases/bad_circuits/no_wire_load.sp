.subckt no_wire_load a y vdd vss
Nn1 mid a vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
Nn2 y mid vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-7 pdej=2.44e-7
.ends no_wire_load
