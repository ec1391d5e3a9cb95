.subckt varactor_bias vgate vdd gnd
* DIVIDER
* 0.2 V at 1.8 V; it carries no RF, only the late segments' gate DC
xrtop vdd vgate gnd rppd w=1u l=7.48u   ; 2 kohm
xrbot vgate gnd gnd rppd w=1u l=0.7u    ; 250 ohm

* DECOUPLING
xcgate vgate gnd cap_cmim w=20u l=20u
.ends varactor_bias
