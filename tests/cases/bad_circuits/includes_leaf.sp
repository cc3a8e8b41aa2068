.include other.sp
.subckt includes_leaf a y vdd vss
R1 a y {1k*rscale}
.ends includes_leaf
