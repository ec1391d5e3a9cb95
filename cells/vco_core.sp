.subckt vco_core basep basen emitp emitn vtune vgate iref vdd gnd
* PAIR AND C1
xpair basep basen emitp emitn vdd gnd colpitts_core

* VARACTORS
xvaractor emitp emitn vtune vgate vdd gnd varactor

* TAIL
xtail iref emitp emitn gnd tail_mirror
.ends vco_core
