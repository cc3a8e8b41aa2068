* divider, behavioural: div2 re-latch edge 220 ps after ck0, clk2g its complement
.subckt div32 ck div_rst div2 clk2g fb vdd vss
.include models.inc
.model sc_ff_late d_dff(clk_delay=220p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
ain [ck div_rst] [dck drst] sc_adc
a1 n1 dck null drst q1 n1 sc_ff_late
a2 n2 q1 null drst q2 n2 sc_ff
a3 n3 q2 null drst q3 n3 sc_ff
a4 n4 q3 null drst q4 n4 sc_ff
a5 n5 q4 null drst q5 n5 sc_ff
aout [q1 n1 q5] [div2 clk2g fb] sc_dac
.ends div32
