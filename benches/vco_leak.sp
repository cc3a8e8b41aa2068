VCO control input: DC current drawn from vctrl at the ends of the control range

.include header.spice
.include ../../../circuits/vco.sp

Vsupply vdd 0 {vdd}
Vtune vctrl 0 0.35
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 {vdd}

Xvco vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vco

.control
op
let ictrl_na_0v35 = -i(Vtune)*1e9
let isupply_ua_0v35 = -i(Vsupply)*1e6
print ictrl_na_0v35 isupply_ua_0v35
alter Vtune dc = 0.20
op
let ictrl_na_0v20 = -i(Vtune)*1e9
print ictrl_na_0v20
alter Vtune dc = 0.50
op
let ictrl_na_0v50 = -i(Vtune)*1e9
print ictrl_na_0v50
.endc

.end
