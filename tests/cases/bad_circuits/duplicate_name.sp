.subckt duplicate_name a y vdd vss
C1 a vss {1f*cscale}
C1 y vss {1f*cscale}
.ends duplicate_name
