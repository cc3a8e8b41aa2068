VCO with clock buffers: free-running transient at one band code and control voltage

.include header.spice
.include ../../../circuits/vco.sp
.include ../../../circuits/clkbuf.sp

.param vtune=0.35
.param bit0=0 bit1=0 bit2=0 bit3=1
.param tstop=10n
.param tstart=2.5n

* supplies ramped from zero, so every run also shows start-up
Vvco vddvco 0 PWL(0 0 200p {vdd})
Vbuf vddbuf 0 PWL(0 0 200p {vdd})

* control voltage behind the loop filter (R1 with C1, and C2)
Vtune tunesrc 0 {vtune}
Rtune tunesrc vctrl {1k*rscale}
Cpole vctrl 0 {2.7p*cscale}
Rzero vctrl zero {8k*rscale}
Czero zero 0 {27p*cscale}

* band code at CMOS levels
Vband0 band0 0 {bit0*vdd}
Vband1 band1 0 {bit1*vdd}
Vband2 band2 0 {bit2*vdd}
Vband3 band3 0 {bit3*vdd}

Xvco vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddvco 0 vco
Xbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vddbuf 0 clkbuf

* phase wires
Cph0 ph0 0 {2*cwire}
Cph1 ph1 0 {2*cwire}
Cph2 ph2 0 {2*cwire}
Cph3 ph3 0 {2*cwire}
Cph4 ph4 0 {2*cwire}
Cph5 ph5 0 {2*cwire}
Cph6 ph6 0 {2*cwire}
Cph7 ph7 0 {2*cwire}

* clock loads: sampler ck pin on every phase, demux and bbpd on even phases, divider on ck0
.param csampler=2f cdemux=1f cbbpd=1f cdivider=1f cclock=1f
Cck0 ck0 0 {csampler+cdemux+cbbpd+cdivider+cclock}
Cck1 ck1 0 {csampler+cclock}
Cck2 ck2 0 {csampler+cdemux+cbbpd+cclock}
Cck3 ck3 0 {csampler+cclock}
Cck4 ck4 0 {csampler+cdemux+cbbpd+cclock}
Cck5 ck5 0 {csampler+cclock}
Cck6 ck6 0 {csampler+cdemux+cbbpd+cclock}
Cck7 ck7 0 {csampler+cclock}

.tran 2p {tstop}
.meas tran ivco AVG i(Vvco) FROM={tstart} TO={tstop}
.meas tran ibuf AVG i(Vbuf) FROM={tstart} TO={tstop}
.meas tran vctrl_mean AVG v(vctrl) FROM={tstart} TO={tstop}
.meas tran period TRIG v(ck0) VAL={vdd/2} RISE=10 TARG v(ck0) VAL={vdd/2} RISE=30

.control
run
wrdata phases.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ph0) v(ph4) v(vctrl)
.endc

.end
