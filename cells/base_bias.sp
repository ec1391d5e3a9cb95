.subckt base_bias vbias vdd gnd
* DIVIDER
* 174 and 3310 ohm, 0.95 vdd at 0.5 mA; equal widths so that the ratio tracks across corners
xrtop vdd vbias gnd rppd w=4u l=2.42u
xrbot vbias gnd gnd rppd w=4u l=50.7u

* DECOUPLING
* 0.8 pF on the 165 ohm divider, 0.13 ns
xcbias vbias gnd cap_cmim w=23u l=23u
xcvdd vdd gnd cap_cmim w=50u l=50u
.ends base_bias
