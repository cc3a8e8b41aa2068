* sampler, behavioural: decision on the rising clock, held for a cycle
.subckt sampler inp inn ck ib trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
.include models.inc
rib ib vss 10k
bsign sign vss v='v(inp) > v(inn) ? 0.7 : 0'
asign [sign ck] [dsign dck] sc_adc
aff dsign dck null null dq dqb sc_ff
aout [dq dqb] [q qb] sc_dac
.ends sampler
