* loop filter
.subckt lf vctrl hold_mid vmid vdd vss
r1 vctrl mid 8k
c1 mid vss 27p
c2 vctrl vss 2.7p
.ends lf
