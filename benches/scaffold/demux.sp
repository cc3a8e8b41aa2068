* demultiplexer, behavioural: previous and present decision re-latched on div2
.subckt demux q ck div2 d_even d_odd vdd vss
.include models.inc
ain [q ck div2] [dq dck ddiv] sc_adc
aprev dq dck null null dprev null sc_ff
aeven dprev ddiv null null deven null sc_ff
aodd dq ddiv null null dodd null sc_ff
aout [deven dodd] [d_even d_odd] sc_dac
.ends demux
