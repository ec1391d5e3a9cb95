.subckt band_step basep basen band vdd gnd
* SWITCHED CAPACITORS ON THE BASES
* An hv pMOS like the varactor's, with source and drain on the band pin: band at gnd leaves
* it depleted (about 2 fF through the coupling capacitor), band at vdd inverts it (about 6 fF).
* On the bases a few fF move the tank by 1.5 to 1.9 GHz, and the off state's loss at slow_hot
* is paid for by C1.
xccp basep gp cap_cmim w=4u l=4u        ; 25 fF, four times the inverted channel
xccn basen gn cap_cmim w=4u l=4u
xmp band gp band vdd sg13_hv_pmos w=6u l=0.4u ng=6 rfmode=1
+ as=1.5p ad=1.1p ps=10.9u pd=8.3u
xmn band gn band vdd sg13_hv_pmos w=6u l=0.4u ng=6 rfmode=1
+ as=1.5p ad=1.1p ps=10.9u pd=8.3u
* about 20 kohm of rhigh: with 1.6 kohm of rppd, as on the varactor gates, the branch is
* nearly resistive at 77 GHz and cost slow_hot's core 1.6 ohm of R_NEG
xrgp gp gnd gnd rhigh w=0.5u l=8u
xrgn gn gnd gnd rhigh w=0.5u l=8u
.ends band_step
