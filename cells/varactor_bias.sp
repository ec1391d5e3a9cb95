.subckt varactor_bias vgate band vdd gnd
* DIVIDER
* 0.2 V at 1.8 V; it carries no RF, only the late segments' gate DC
xrtop vtop vgate gnd rppd w=1u l=6.5u   ; 1.75 kohm, the switch takes the rest
xrbot vgate gnd gnd rppd w=1u l=0.7u    ; 250 ohm

* BAND SWITCH
* band high opens the divider's top, so the late gates fall to gnd and the late segments invert
* with the early ones. That lowers the bottom of the band by about 0.2 GHz at fast_cold and
* leaves the top where it was, which the corners' spread needs. A switch on the base or the
* emitters costs slow_hot's core more R_NEG than its row allows (design notes, Band step).
xsw vtop band vdd vdd sg13_hv_pmos w=40u l=0.45u ng=8  ; about 0.2 V at 0.75 mA
+ as=9.2p ad=7.3p ps=54u pd=43u

* DECOUPLING
xcgate vgate gnd cap_cmim w=20u l=20u
.ends varactor_bias
