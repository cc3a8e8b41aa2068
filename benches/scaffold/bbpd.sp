* bang-bang detector, behavioural: Alexander votes gated by ck(2i+3)
.subckt bbpd d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 bup bdn vdd vss
.include models.inc
ain [d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7] [xd0 xd1 xd2 xd3 xe0 xe1 xe2 xe3 xck0 xck1 xck2 xck3 xck4 xck5 xck6 xck7] sc_adc
aearly0 [xd0 xe0] early0 sc_xor
alate0 [xe0 xd1] late0 sc_xor
agearly0 [early0 xck3] gearly0 sc_and
aglate0 [late0 xck3] glate0 sc_and
aearly1 [xd1 xe1] early1 sc_xor
alate1 [xe1 xd2] late1 sc_xor
agearly1 [early1 xck5] gearly1 sc_and
aglate1 [late1 xck5] glate1 sc_and
aearly2 [xd2 xe2] early2 sc_xor
alate2 [xe2 xd3] late2 sc_xor
agearly2 [early2 xck7] gearly2 sc_and
aglate2 [late2 xck7] glate2 sc_and
aearly3 [xd3 xe3] early3 sc_xor
alate3 [xe3 xd0] late3 sc_xor
agearly3 [early3 xck1] gearly3 sc_and
aglate3 [late3 xck1] glate3 sc_and
aup [gearly0 gearly1 gearly2 gearly3] dup sc_or
adn [glate0 glate1 glate2 glate3] ddn sc_or
aout [dup ddn] [bup bdn] sc_dac
.ends bbpd
