.subckt div32 ck div_rst div2 clk2g fb vdd vss
* reset retimed to ck
Xsync1 div_rst ck rst_meta vdd vss div32_dff
Xsync2 rst_meta ck rst_sync vdd vss div32_dff

* first divide by 2, the only divide state of the data path
* 4-fin PMOS for the stacked pair
Nnextna next state vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nnextnb next rst_sync vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nnextpa next_mid state vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nnextpb next rst_sync next_mid vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Xstate next ck state vdd vss div32_dff

* div2 clocks four demuxes
Ndiv2an div2_b state vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Ndiv2ap div2_b state vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 4 fins: four demuxes and their wire
Ndiv2bn div2 div2_b vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Ndiv2bp div2 div2_b vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07

* clk2g, inverted div2
* Five extra gates stand in for the demux output flop, so clk2g rises 250 ps after d0..d7 change
* (249.6 to 250.0 ps at tt, slow and fast, benches/divider.py).
Nclk1n clk_d1 state vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk1p clk_d1 state vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk2n clk_d2 clk_d1 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk2p clk_d2 clk_d1 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk3n clk_d3 clk_d2 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk3p clk_d3 clk_d2 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk4n clk_d4 clk_d3 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk4p clk_d4 clk_d3 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk5n clk_d5 clk_d4 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk5p clk_d5 clk_d4 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk6n clk_d6 clk_d5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk6p clk_d6 clk_d5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nclk7n clk2g clk_d6 vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nclk7p clk2g clk_d6 vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* ripple divider to fb
* The stages count down, each clocked by the rise of the one before. div_rst clears the first
* stage and sets div4 .. div32, so the count starts at 30 and fb first rises on the 32nd ck rise
* after the one that first sees div_rst low, the two synchroniser cycles included. From all
* zeros fb would rise on the first toggle.
* set buffers: 2 fins for 20 fins of gate release the chain 225 ps before its first clock at
* slow (count deck of benches/divider.py)
Nsetbn set_b rst_sync vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsetbp set_b rst_sync vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsetn set set_b vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsetp set set_b vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Xdiv4 div4_n state set set_b div4 vdd vss div32_set_dff
Ndiv4in div4_n div4 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndiv4ip div4_n div4 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Xdiv8 div8_n div4 set set_b div8 vdd vss div32_set_dff
Ndiv8in div8_n div8 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndiv8ip div8_n div8 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Xdiv16 div16_n div8 set set_b div16 vdd vss div32_set_dff
Ndiv16in div16_n div16 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndiv16ip div16_n div16 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Xdiv32 div32_n div16 set set_b div32 vdd vss div32_set_dff
Ndiv32in div32_n div32 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndiv32ip div32_n div32 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nfbon fb div32_n vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nfbop fb div32_n vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

Cw_rst_meta rst_meta vss {cwire}
Cw_rst_sync rst_sync vss {cwire}
Cw_next next vss {cwire}
Cw_next_mid next_mid vss {cwire}
Cw_state state vss {cwire}
Cw_div2_b div2_b vss {cwire}
Cw_clk_d1 clk_d1 vss {cwire}
Cw_clk_d2 clk_d2 vss {cwire}
Cw_clk_d3 clk_d3 vss {cwire}
Cw_clk_d4 clk_d4 vss {cwire}
Cw_clk_d5 clk_d5 vss {cwire}
Cw_clk_d6 clk_d6 vss {cwire}
Cw_set_b set_b vss {cwire}
Cw_set set vss {cwire}
Cw_div4 div4 vss {cwire}
Cw_div4_n div4_n vss {cwire}
Cw_div8 div8 vss {cwire}
Cw_div8_n div8_n vss {cwire}
Cw_div16 div16 vss {cwire}
Cw_div16_n div16_n vss {cwire}
Cw_div32 div32 vss {cwire}
Cw_div32_n div32_n vss {cwire}
.ends div32

.subckt div32_dff d ck q vdd vss
* local clock
Nckbn ckb ck vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nckbp ckb ck vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nckpn ckp ckb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nckpp ckp ckb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* master, open while ck is low
Nmtn d ckb m vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmtp d ckp m vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmin mb m vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmip mb m vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
* 1-fin keeper
Nmfp1 mf1 mb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmfp2 m ckb mf1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmfn2 m ckp mf2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmfn1 mf2 mb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* slave, open while ck is high
Nstn mb ckp s vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nstp mb ckb s vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nson q s vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsop q s vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nsfp1 sf1 q vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsfp2 s ckp sf1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsfn2 s ckb sf2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsfn1 sf2 q vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

Cwckb ckb vss {cwire}
Cwckp ckp vss {cwire}
Cwm m vss {cwire}
Cwmb mb vss {cwire}
Cwmf1 mf1 vss {cwire}
Cwmf2 mf2 vss {cwire}
Cws s vss {cwire}
Cwsf1 sf1 vss {cwire}
Cwsf2 sf2 vss {cwire}
.ends div32_dff

.subckt div32_set_dff d ck set set_b q vdd vss
* local clock
* 2 fins as in div32_dff, so state keeps the load that set the first stage's timing
Nckbn ckb ck vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nckbp ckb ck vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nckpn ckp ckb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nckpp ckp ckb vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* master, open while ck is low
Nmtn d ckb m vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmtp d ckp m vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* mb = NOR(m, set)
* 4-fin stacked PMOS match the 2-fin inverter of div32_dff; 1-fin set pull-down, static
Nmin mb m vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nmsn mb set vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmsp mset set vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nmip mb m mset vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 1-fin keeper
Nmfp1 mf1 mb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmfp2 m ckb mf1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmfn2 m ckp mf2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nmfn1 mf2 mb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* slave, open while ck is high
Nstn mb ckp s vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nstp mb ckb s vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* q = NAND(s, set_b)
* 4-fin stacked NMOS match the 2-fin inverter of div32_dff; 1-fin set pull-up, static
Nsop q s vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nssp q set_b vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nson q s sset vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nssn sset set_b vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
* 1-fin keeper
Nsfp1 sf1 q vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsfp2 s ckp sf1 vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsfn2 s ckb sf2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsfn1 sf2 q vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

Cwckb ckb vss {cwire}
Cwckp ckp vss {cwire}
Cwm m vss {cwire}
Cwmb mb vss {cwire}
Cwmset mset vss {cwire}
Cwmf1 mf1 vss {cwire}
Cwmf2 mf2 vss {cwire}
Cws s vss {cwire}
Cwsset sset vss {cwire}
Cwsf1 sf1 vss {cwire}
Cwsf2 sf2 vss {cwire}
.ends div32_set_dff
