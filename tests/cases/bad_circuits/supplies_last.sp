.subckt supplies_last vdd vss a y
R1 a y {1k*rscale}
.ends supplies_last
