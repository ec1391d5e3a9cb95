.include vco_core.sp

.subckt vco vtune band iref outp outn vdd gnd
* CORE
xcore basep basen emitp emitn vtune vgate iref vdd gnd vco_core

* TANK INDUCTORS
* LB sets the band; it lies outside the drawn core and recentres the band after extraction
xlbp tap basep tank_inductor l=54.12p
xlbn tap basen tank_inductor l=54.12p

* COMMON-MODE RESISTOR
* no capacitor on the tap: the common mode sees 2 Rcm in series with each LB and cannot oscillate
xrcm tap vbias gnd rppd w=1u l=1.2u

* BIAS AND BUFFER
xbias vbias vdd gnd base_bias
xvgate vgate band vdd gnd varactor_bias
xbuffer basep basen outp outn vdd gnd buffer
.ends vco
