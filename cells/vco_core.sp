.subckt vco_core basep basen emitp emitn vtune vgate band0 band1 iref vdd gnd
* PAIR, C1 AND C2
xpair basep basen emitp emitn vdd gnd colpitts_core

* VARACTORS AND BAND STEP
xvaractor emitp emitn vtune vgate vdd gnd varactor
xband emitp emitn band0 band1 vdd gnd band_step

* TAIL
xtail iref emitp emitn gnd tail_mirror
.ends vco_core
