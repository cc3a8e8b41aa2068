div32 divide chain, reset release and output timing
* Run from a folder made by `python3 -m model.spice CORNER FOLDER` (header.spice, .spiceinit) three levels below the project root (build/dev/NAME).
.include header.spice
.include ../../../circuits/div32.sp

* supplies
Vdiv vdd_div 0 {vdd}
Vbench vdd 0 {vdd}

* ck0, 4 GHz with real edges
Vph0 ph0 0 PULSE(0 {vdd} 191.5p 17p 17p 108p 250p)
Xckb ph0 ph0_b vdd 0 bench_inv4
Xck ph0_b ck0 vdd 0 bench_inv4

* div_rst from the logic, released off the ck0 grid
Vrst rst_in 0 PWL(0 {vdd} 1537p {vdd} 1557p 0)
Xrstb rst_in rst_b vdd 0 bench_inv2
Xrst rst_b div_rst vdd 0 bench_inv2

Xdiv ck0 div_rst div2 clk2g fb vdd_div 0 div32

* four demux inputs on div2: the lane select flop and two output flop clocks each
Xsel0 div2 ck0 sel0 vdd 0 bench_dff
Xsel1 div2 ck0 sel1 vdd 0 bench_dff
Xsel2 div2 ck0 sel2 vdd 0 bench_dff
Xsel3 div2 ck0 sel3 vdd 0 bench_dff
Xout0 div2 out0 vdd 0 bench_inv2
Xout1 div2 out1 vdd 0 bench_inv2
Xout2 div2 out2 vdd 0 bench_inv2
Xout3 div2 out3 vdd 0 bench_inv2
Xout4 div2 out4 vdd 0 bench_inv2
Xout5 div2 out5 vdd 0 bench_inv2
Xout6 div2 out6 vdd 0 bench_inv2
Xout7 div2 out7 vdd 0 bench_inv2

* logic clock inputs on clk2g, PFD input on fb
Xlog0 clk2g log0 vdd 0 bench_inv2
Xlog1 clk2g log1 vdd 0 bench_inv2
Xlog2 clk2g log2 vdd 0 bench_inv2
Xlog3 clk2g log3 vdd 0 bench_inv2
Cfb fb 0 2f

* wire loads
Cw_ck0 ck0 0 {4*cwire}
Cw_rst div_rst 0 {4*cwire}
Cw_div2 div2 0 {4*cwire}
Cw_clk2g clk2g 0 {4*cwire}
Cw_fb fb 0 {4*cwire}

.subckt bench_inv2 a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Np y a vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
.ends bench_inv2

.subckt bench_inv4 a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Np y a vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
.ends bench_inv4

* the project's master-slave flop, copied for the select stand-ins
.subckt bench_dff d ck q vdd vss
Xi ck ckb vdd vss bench_inv2
Xj ckb ckp vdd vss bench_inv2
Nmtn d ckb m vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmtp d ckp m vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Xm m mb vdd vss bench_inv2
Nstn mb ckp s vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nstp mb ckb s vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Xs s q vdd vss bench_inv2
.ends bench_dff

.csparam half={vdd/2}
.csparam supply={vdd}

.control
tran 1p 20n 0 1p

* release: first div2 rise after div_rst falls
meas tran t_release when v(div_rst)=$&half fall=1
meas tran t_first when v(div2)=$&half rise=1 td=1.5n
let release_to_div2_ps = (t_first - t_release) * 1e12
echo "release_to_div2_ps = $&release_to_div2_ps"

* ck0 to outputs, each from the ck0 rise just before it
meas tran t_div2 when v(div2)=$&half rise=1 td=3.9n
meas tran t_div2f when v(div2)=$&half fall=1 td=3.9n
meas tran t_clk when v(clk2g)=$&half rise=1 td=3.9n
let t_look = t_div2 - 200e-12
meas tran t_ck0a when v(ck0)=$&half rise=1 td=$&t_look
let t_look = t_div2f - 200e-12
meas tran t_ck0b when v(ck0)=$&half rise=1 td=$&t_look
let t_look = t_clk - 200e-12
meas tran t_ck0c when v(ck0)=$&half rise=1 td=$&t_look
let ck0_to_div2_ps = (t_div2 - t_ck0a) * 1e12
let ck0_to_div2_fall_ps = (t_div2f - t_ck0b) * 1e12
let ck0_to_clk2g_ps = (t_clk - t_ck0c) * 1e12
echo "ck0_to_div2_ps = $&ck0_to_div2_ps"
echo "ck0_to_div2_fall_ps = $&ck0_to_div2_fall_ps"
echo "ck0_to_clk2g_ps = $&ck0_to_clk2g_ps"

* periods and fb duty
meas tran div2_period trig v(div2) val=$&half rise=4 targ v(div2) val=$&half rise=5
meas tran clk2g_period trig v(clk2g) val=$&half rise=4 targ v(clk2g) val=$&half rise=5
meas tran t_fb_rise when v(fb)=$&half rise=1 td=2n
meas tran t_fb_next when v(fb)=$&half rise=2 td=2n
meas tran t_fb_fall when v(fb)=$&half fall=1 td=$&t_fb_rise
let div2_period_ps = div2_period * 1e12
let clk2g_period_ps = clk2g_period * 1e12
let fb_period_ns = (t_fb_next - t_fb_rise) * 1e9
let fb_duty = (t_fb_fall - t_fb_rise) / (t_fb_next - t_fb_rise)
echo "div2_period_ps = $&div2_period_ps"
echo "clk2g_period_ps = $&clk2g_period_ps"
echo "fb_period_ns = $&fb_period_ns"
echo "fb_duty = $&fb_duty"

* supply
meas tran i_div avg i(Vdiv) from=2n to=18n
let div32_power_uw = -i_div * supply * 1e6
echo "div32_power_uw = $&div32_power_uw"
.endc
.end
