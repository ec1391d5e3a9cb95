.subckt colpitts_core basep basen emitp emitn vdd gnd c1_side=9u
* PAIR
* 4.5 mA per side in two Nx = 1 halves at 2.25 mA each, near the peak fT of 345 GHz at 2.47 mA.
* The halves are drawn common-centroid, so the schematic holds them as separate devices.
xq1a vdd basep emitp gnd npn13G2 Nx=1
xq1b vdd basep emitp gnd npn13G2 Nx=1
xq2a vdd basen emitn gnd npn13G2 Nx=1
xq2b vdd basen emitn gnd npn13G2 Nx=1

* C1 ACROSS EACH BASE-EMITTER JUNCTION
* 123 fF shunts rb of about 56 ohm. The c1 bench puts the small-signal R_NEG peak near 15 fF on
* the extracted core, but there the transistor's large-signal charge sets the frequency and the
* span falls to about 1 GHz, so C1 is made large and linear against Cpi. It is as large as the
* slow_hot gain allows, because the varactor on the emitters reaches the tank through it.
xc1p basep emitp cap_cmim w={c1_side} l={c1_side}
xc1n basen emitn cap_cmim w={c1_side} l={c1_side}

* EMITTER FEEDBACK
* The varactor branches are the emitter capacitors. The floating C2 of the first cut is gone,
* because with its wiring it cost 1.2 GHz of span on the extracted core, and Rcm alone keeps the
* common mode from oscillating.
.ends colpitts_core
