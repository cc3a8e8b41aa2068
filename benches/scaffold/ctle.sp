* equaliser, linear: 12 dB shelf from 1.6 to 6.4 GHz, pole at 16 GHz
.subckt ctle tp tn vcm ib cal boost0 boost1 op on vdd vss
rib ib vss 10k
ein x vss tp tn 4
r1 x y 3k
c1 x y 33f
r2 y vss 1k
ebuf z vss y vss 1
r3 z w 1k
c3 w vss 10f
eop op vss vol='0.5+0.5*v(w)'
eon on vss vol='0.5-0.5*v(w)'
.ends ctle
