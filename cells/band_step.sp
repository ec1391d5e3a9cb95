.subckt band_step emitp emitn band0 band1 vdd gnd
* BAND CAPACITORS
* hv pMOS units like the varactor's, with source and drain on a band pin instead of vtune:
* inverted with the pin at vdd, depleted at ground. No series switch adds its loss or its
* off capacitance. Two binary-weighted bits give four curves about 1.2 GHz apart.

* BIT 0
xc0p emitp g0p cap_cmim w=5.8u l=5.8u   ; 51 fF
xc0n emitn g0n cap_cmim w=5.8u l=5.8u
xm0p band0 g0p band0 vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=1 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xm0n band0 g0n band0 vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=1 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xr0p g0p gnd gnd rppd w=1u l=5.9u       ; 1.6 kohm
xr0n g0n gnd gnd rppd w=1u l=5.9u

* BIT 1
xc1p emitp g1p cap_cmim w=8.2u l=8.2u   ; 102 fF
xc1n emitn g1n cap_cmim w=8.2u l=8.2u
xm1p band1 g1p band1 vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=2 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xm1n band1 g1n band1 vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=2 rfmode=1
+ as=2.2p ad=1.9p ps=16.4u pd=13.8u
xr1p g1p gnd gnd rppd w=1u l=5.9u
xr1n g1n gnd gnd rppd w=1u l=5.9u
.ends band_step
