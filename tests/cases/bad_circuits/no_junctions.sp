.subckt no_junctions a y vdd vss
Nn1 y a vss vss nmos_rvt l=21n nfin=2
.ends no_junctions
