* bias, behavioural
.subckt bias ib_ctle ib_cp ib_trim0 ib_trim1 ib_trim2 ib_trim3 vmid vdd vss
ictle vdd ib_ctle 10u
icp vdd ib_cp 10u
itrim0 vdd ib_trim0 10u
itrim1 vdd ib_trim1 10u
itrim2 vdd ib_trim2 10u
itrim3 vdd ib_trim3 10u
vmid vmidsrc vss 0.35
rmid vmidsrc vmid 1k
.ends bias
