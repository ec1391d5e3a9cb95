* flat core in the form of Magic's extraction, with wiring capacitors of known groups
.subckt vco_core basep basen emitp emitn vtune vgate band iref vdd gnd
X1 vdd basep emitp gnd npn13g2 nx=1
X2 vdd basep emitp gnd npn13g2 nx=1
X3 vdd basen emitn gnd npn13g2 nx=1
X4 vdd basen emitn gnd npn13g2 nx=1
X5 emitp iref xtail_ep gnd npn13g2 nx=1
X6 emitn iref xtail_en gnd npn13g2 nx=1
X7 emitp basep cap_cmim l=8u w=8u
X8 basen emitn cap_cmim l=8u w=8u
X9 emitp emitn cap_cmim l=2u w=2u
X10 xtail_ep gnd gnd rppd l=0.5u w=8u
X11 xtail_en gnd gnd rppd l=0.5u w=8u
Cw0 basep emitp 1.5e-15
Cw1 basen emitn 0.5e-15
Cw2 basep gnd 5e-15
Cw3 basen vdd 1e-16
Cw4 basep basen 1e-15
Cw5 basen emitp 4e-17
Cw6 emitp gnd 1.2e-14
Cw7 emitn xtail_en 3e-16
Rfloat0 net_1 0 1e15
.ends vco_core
