.subckt base_bias vbias vdd gnd
* DIVIDER
* 0.99 vdd at 0.5 mA. The bases sit this close to vdd for the tail's headroom at slow_cold: the
* swing is held by the pair's collector junction, so every 10 mV of base bias lifts the emitter's
* trough by about 7 mV. At 0.95 vdd the tail's lowest Vce there was 0.15 V.
xrtop vdd vbias gnd rppd w=8u l=0.4u
xrbot vbias gnd gnd rppd w=4u l=50.7u

* DECOUPLING
* 0.8 pF on the divider's 28 ohm, about 20 ps
xcbias vbias gnd cap_cmim w=23u l=23u
xcvdd vdd gnd cap_cmim w=50u l=50u
.ends base_bias
