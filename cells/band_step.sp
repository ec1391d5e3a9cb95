.subckt band_step emitp emitn band vdd gnd
* BAND CAPACITORS
* hv pMOS capacitors with source and drain on band: inverted with band at vdd, depleted at ground
xccp emitp gsp cap_cmim w=8u l=8u
xccn emitn gsn cap_cmim w=8u l=8u
xmsp band gsp band vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=2 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xmsn band gsn band vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=2 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xrgsp gsp gnd gnd rppd w=1u l=5.9u
xrgsn gsn gnd gnd rppd w=1u l=5.9u
.ends band_step
