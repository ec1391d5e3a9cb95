* hierarchical core with a parameter passed down, as the schematic cells are written
.subckt vco_core basep basen emitp emitn vtune vgate band iref vdd gnd
xpair basep basen emitp emitn vdd gnd pair c1_side=6u
xtail iref emitp emitn gnd tail
.ends vco_core

.subckt pair basep basen emitp emitn vdd gnd c1_side=8u
xq1 vdd basep emitp gnd npn13G2 Nx=1
xq2 vdd basen emitn gnd npn13G2 Nx=1
xc1p basep emitp cap_cmim w={c1_side} l={c1_side}
xc1n basen emitn cap_cmim w={c1_side} l={c1_side}
cwbp basep gnd 5f
.ends pair

.subckt tail iref tailp tailn gnd
xqp tailp iref ep gnd npn13G2 Nx=1
xqn tailn iref en gnd npn13G2 Nx=1
xrp ep gnd gnd rppd w=8u l=0.5u   ; 25 ohm
xrn en gnd gnd rppd w=8u
+ l=0.5u
.ends tail
