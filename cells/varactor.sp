.subckt varactor emitp emitn vtune vgate vdd gnd
* EARLY SEGMENT
* gate DC at ground, so the channel inverts once vtune passes |Vth| near 0.85 V
xccap emitp gap cap_cmim w=11u l=11u    ; 183 fF, near three times the inverted Cv
xccan emitn gan cap_cmim w=11u l=11u
xmap vtune gap vtune vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=4 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xman vtune gan vtune vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=4 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
* 1.6 kohm, five times the first cut's, so that the resistor no longer sets the branch Q
xrgap gap gnd gnd rppd w=1u l=5.9u
xrgan gan gnd gnd rppd w=1u l=5.9u

* LATE SEGMENT
* gate DC near 0.2 V from varactor_bias, so this segment inverts about 0.2 V later
xccbp emitp gbp cap_cmim w=8.5u l=8.5u  ; 110 fF
xccbn emitn gbn cap_cmim w=8.5u l=8.5u
xmbp vtune gbp vtune vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=2 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xmbn vtune gbn vtune vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=2 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xrgbp vgate gbp gnd rppd w=1u l=8.2u    ; 2.2 kohm
xrgbn vgate gbn gnd rppd w=1u l=8.2u
.ends varactor
