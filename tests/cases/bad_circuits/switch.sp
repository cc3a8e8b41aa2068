.subckt switch a y ctl vdd vss
S1 a y ctl vss sw1
.ends switch
