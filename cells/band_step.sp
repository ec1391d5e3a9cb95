.subckt band_step emitp emitn band vdd gnd
* BAND CAPACITORS
* hv pMOS capacitors with source and drain on band: inverted with band at vdd, depleted at ground.
* They are varactors used as a switch, so no series switch adds its loss or its off capacitance.
xccp emitp gsp cap_cmim w=10u l=10u     ; 152 fF
xccn emitn gsn cap_cmim w=10u l=10u
xmsp band gsp band vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=3 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xmsn band gsn band vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=3 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xrgsp gsp gnd gnd rppd w=1u l=5.9u      ; 1.6 kohm
xrgsn gsn gnd gnd rppd w=1u l=5.9u

* ESTIMATED WIRE LOADS
cwgsp gsp gnd 1.5f
cwgsn gsn gnd 1.5f
.ends band_step
