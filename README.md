# ANDOC

ANDOC is a 77 GHz differential Colpitts VCO in IHP SG13G2, the local oscillator of an FMCW automotive radar. It tunes across 76.0 to 77.0 GHz at every corner of the specification from a 0.2 to 1.6 V tuning input, runs from 1.8 V and drives 50 ohm per side. Its distinguishing part is a cap_cmim C1 across each base-emitter junction of the pair, which shunts the base resistance. A Tcl measurement compares the core's small-signal impedance from ngspice with the design equations and finds the C1 where the negative resistance peaks.

The core (pair, C1, varactors with their gate resistors, tail mirror) is drawn in Magic by a short Tcl script, and every bench simulates its extracted netlist. The tank inductors, Rcm, the base bias, the varactor bias and the buffer stay schematic cells outside the core. The datasheet is doc/datasheet.rst, with its plots beside it. The Verilog-A tank model (model/tank.va, compiled by OpenVAF) is fitted at each corner from block simulations of the extracted core (model/fit.tcl). The model bench judges the Kvco ratio on it, the agreement bench compares it with the transistors, and `make chirp` drives it with the 1 us triangular chirp (doc/chirp.rst).

## Block diagram

```
                 vdd (collectors of Q1, Q2 and the followers)
                  |
  tap --- LB ---- basep ---+--------------------+---- buffer ---- outp (50 ohm)
   |                       Q1 (2 x npn13G2)     |
  Rcm                      |    C1 across B-E   |
   |                     emitp --+-- Cc -- varactor (S/D on vtune, well on vdd)
 vbias (base_bias)         |     |          gate DC: rppd to gnd (early) or to vgate (late)
   |                     tail_mirror <-- iref (bench)          vgate (varactor_bias)
  tap --- LB ---- basen ---  ... mirror image: Q2, emitn, outn
```

| block | file | ports | contents |
|---|---|---|---|
| colpitts_core | cells/colpitts_core.sp | basep basen emitp emitn vdd gnd | two npn13G2 Nx = 1 halves per side at 2.25 mA each, C1 = 123 fF (9 um) per side |
| varactor | cells/varactor.sp | emitp emitn vtune vgate vdd gnd | sg13_hv_pmos in two segments per side, cap_cmim coupling, 1.6 and 2.2 kohm rppd gate resistors |
| tail_mirror | cells/tail_mirror.sp | iref tailp tailn gnd | npn13G2 reference Nx = 1 and two Nx = 1 halves per output, rppd degeneration |
| vco_core | cells/vco_core.sp, layout/vco_core.tcl | basep basen emitp emitn vtune vgate iref vdd gnd | colpitts_core, varactor and tail_mirror: the drawn block |
| varactor_bias | cells/varactor_bias.sp | vgate vdd gnd | rppd divider at 0.2 V for the late varactor segments, cap_cmim decoupling |
| base_bias | cells/base_bias.sp | vbias vdd gnd | rppd divider at 0.99 vdd, cap_cmim decoupling |
| buffer | cells/buffer.sp | inp inn outp outn vdd gnd | two AC-coupled emitter followers per side |
| vco | cells/vco.sp | vtune iref outp outn vdd gnd | vco_core, two 54.21 pH tank inductors, Rcm, base_bias, varactor_bias, buffer |
| tank_inductor | cells/tank_inductor.sp | a b | lumped L with Q = 15 at 77 GHz; no kit device, given through spice.include |

The drawn core measures 6013 um2 and carries 213 fF of extracted wiring capacitance (`signoff run signoff/core.toml`). Its picture is doc/vco_core.png (`make picture`).

## Results

The extracted figures come from the `.ci/run` of this tree on a clean clone (`signoff run signoff/vco.toml`: benches tune, startup, pushing, bias, c1, noise, model and agreement at the five corners of the specification, startup also with 8 fixed-seed mismatch samples at tt). In them vco_core is the extracted netlist (Magic's extraction with each MOS's fingers joined into the schematic's units), and the base bias, varactor bias, Rcm, LB and buffer are schematic cells; signoff's own table calls every row of this configuration "schematic", because it is of kind models. The model figures come from the tank model that the model and agreement benches fit at each corner from block simulations of that extracted core. The schematic figures come from hand-run copies of the tune deck at tt (0.2, 0.9 and 1.6 V) with the schematic core and no wire loads, before LB moved from 55.2 to 55.45 pH.

Rows of the specification:

| row | limit | schematic, tt (hand-run points) | extracted or model (CI run) | status |
|---|---|---|---|---|
| band_tt: band margin at tt | at least 0 MHz | -5444 MHz (81.44 to 98.04 GHz; LB is set for the extracted core) | 2239 MHz (73.21 to 79.24 GHz) | met |
| band: band margin at every corner | at least 0 MHz | not run | 140 MHz at slow_hot (top 77.14 GHz), 566 MHz at fast_cold (bottom 75.43 GHz), 1560 MHz or more elsewhere | met |
| span_tt | at least 4 GHz | 16.6 GHz | 6.03 GHz | met |
| pout: lowest over tuning | at least -6 dBm | -0.24 dBm (lowest of the three points) | -2.58 dBm (slow_hot, 1.425 V); 2.07 dBm at tt | met |
| startup: t90 after a supply step | at most 2 ns | not run | 1.19 ns (slow_hot, weakest tuning voltage 1.25 V); 0.60 ns at tt | met |
| startup_mismatch | at most 2 ns | not run | 0.57 to 0.69 ns over 8 samples | met |
| power_tt | at most 70 mW | 59.2 mW (highest of the three points) | 63.4 mW | met |
| vce_dc | at most 1.5 V | not run | 1.06 V (slow_cold) | met |
| kvco_ratio (model) | at most 3 | | 1.22 at tt, 1.38 at slow_cold, 1.58 at fast_cold, 1.13 at fast_hot; no value at slow_hot, where the model's curve stops at 76.56 GHz | unmet at slow_hot, pending |
| model_frequency (model against transistors) | at most 150 MHz | | 475 MHz at tt (0.375 V), 138 at slow_cold, 593 at slow_hot, 756 at fast_cold, 1116 at fast_hot; met at slow_cold alone | unmet, pending |
| model_kvco (model against transistors) | at most 20% | | 909% at tt (0.2 to 0.375 V, where the transistors move by +1.8 MHz and the model by -14.7 MHz) and 45% at fast_hot; no value at slow_cold, slow_hot and fast_cold, where flat intervals stay undecided after 250 periods | unmet, pending |
| pushing_tt (stretch) | at most 300 MHz/V | not run | 823 MHz/V | unmet, printed |
| phase_noise (stretch, an estimate) | at most -85 dBc/Hz | not run | -85.8 at tt, -82.5 at slow_hot, -85.0 at fast_hot | unmet, printed |

The project's own rows, from the same run, and the drawn core's rows from `signoff run signoff/core.toml`:

| row | limit | extracted | status |
|---|---|---|---|
| cm_ratio: base common mode against differential mode | at most -20 dB | -62.3 dB | met |
| tail_vce: lowest tail Vce in oscillation | at least 0.2 V | 0.201 V (slow_cold) | met |
| tail_vce_dc: lowest tail DC Vce (bias bench) | at least 0.2 V | 0.54 V (slow_cold) | met |
| settle: difference of the two 25-period halves | at most 10 MHz | 7.8 MHz (fast_cold) | met |
| vce_peak: peak Vce of the pair | at most 1.6 V | 1.53 V (fast_hot) | met |
| startup_cm_ratio: peak-to-peak common mode, op-started | at most -20 dB | -29.1 dB | met |
| startup_cm_seed: growth under a common-mode seed alone | at most 6 dB | 4.5 dB | met |
| mismatch_cm: fundamental common mode under 8 mismatch samples | at most -20 dB | -44.7 dB | met |
| c1_rneg: R_NEG, equations against .ac | at most 0.5 ohm | 0.20 ohm | met |
| c1_ceff: C_EFF, equations against .ac | at most 1 fF | 0.041 fF | met |
| c1_optimum: the C1 of the R_NEG peak | at most 1 fF apart | 0 fF | met |
| c1_sizing: the core's C1 over the peak's | 0.8 to 1.25 | 8.0 to 11.1 | out of reach, pending |
| core rneg: net R_NEG of the drawn core at 76.5 GHz with both inductors' loss | at least 4.26 ohm | 4.37 ohm (slow_hot), 26.2 ohm (fast_cold) | met |
| core drc, lvs | zero errors, a match | zero errors, match | met |

Tuning curves of the CI run (extracted core) and of the model that the model bench fitted in it, f in GHz at 0.2, 0.375 ... 1.6 V:

| corner | source | 0.2 | 0.375 | 0.55 | 0.725 | 0.9 | 1.075 | 1.25 | 1.425 | 1.6 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | transistors | 79.24 | 79.24 | 79.18 | 78.90 | 77.96 | 76.61 | 75.16 | 74.01 | 73.21 |
| | model | 78.78 | 78.77 | 78.73 | 78.52 | 77.88 | 76.65 | 75.09 | 73.92 | 73.15 |
| slow_cold | transistors | 78.56 | 78.56 | 78.56 | 78.53 | 77.86 | 76.50 | 74.64 | 73.07 | 72.12 |
| | model | 78.69 | 78.68 | 78.66 | 78.56 | 77.98 | 76.63 | 74.56 | 73.02 | 72.11 |
| slow_hot | transistors | 77.14 | 77.14 | 77.11 | 76.77 | 75.63 | 73.90 | 72.39 | 71.30 | 70.61 |
| | model | 76.56 | 76.55 | 76.52 | 76.28 | 75.35 | 73.70 | 72.30 | 71.28 | 70.61 |
| fast_cold | transistors | 80.65 | 80.65 | 80.58 | 80.26 | 79.74 | 78.87 | 77.46 | 76.27 | 75.43 |
| | model | 81.34 | 81.31 | 81.27 | 81.03 | 80.41 | 79.27 | 77.69 | 76.44 | 75.66 |
| fast_hot | transistors | 80.32 | 80.29 | 80.09 | 79.37 | 78.32 | 76.97 | 75.79 | 74.91 | 74.27 |
| | model | 79.20 | 79.18 | 79.07 | 78.65 | 77.82 | 76.57 | 75.42 | 74.52 | 73.86 |

The schematic without wire loads runs 18 GHz above the extracted core at 0.2 V, which is why LB is set on the extracted core. The band is met at every corner with 0.14 GHz to spare at worst, not with the 2 GHz window that the design aimed for. LB is 55.45 pH rather than 55.2 pH because ngspice's default tolerance reads the oscillator 0.2 to 0.6 GHz low (design notes, Simulator settings); at reltol 1e-4 the band's edges would sit near 77.32 GHz at slow_hot and 75.87 GHz at fast_cold, still covered (an estimate from hand-run tune points of the extracted core at both settings, not a run at 55.45 pH and 1e-4). The planted faults (a dropped digit in the base-bias divider, C1's plate on the collector in the layout, a swapped gm sign and a doubled Cpi in the C1 measurement's tests) are each caught. The varactor-bias slip on the model bench is not caught, because the kvco_ratio row already fails at slow_hot without it; it stays listed in `signoff/pending`.

C1 is 123 fF, not the 11 to 15 fF where the small-signal negative resistance of the extracted core peaks. At the peak the pair's large-signal charge sets the frequency and the span falls to about 1 GHz; the design notes give the three attempts, and `signoff/pending` keeps the row open.

## Use

`signoff` is a tool that the project needs: it is installed on the machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. While the rows listed in `signoff/pending` stay open, `signoff run` ends with SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make` | draws and extracts the core, simulates the tuning curve at tt and prints it, one line per tuning voltage with the frequency, the output power and the Kvco of the interval to the next voltage |
| `make test` | what CI runs: the Tcl tests (last line `N passed, N failed`), `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make layout` | draws vco_core in Magic, runs the match and writes the extracted netlist under build/layout |
| `make model` | compiles the tank model with OpenVAF into build/model/tank.osdi |
| `make picture` | renders doc/vco_core.png from the drawn core |
| `make plots` | draws the datasheet's plots (doc/tuning.png, doc/pout.png, doc/kvco.png, doc/startup.png) with gnuplot from the output of `signoff run signoff/vco.toml` |
| `make corners` | the tuning curve at each extreme corner, one at a time |
| `make ft` | the fT sweep of npn13G2 |
| `make c1` | the C1 sweep at tt |
| `make chirp` | fits the tank model at each corner, drives it with the 1 us triangular chirp across 76 to 77 GHz and prints each corner's deviation and Kvco (doc/chirp.rst); `make -j2 chirp` runs two corners at once |
| `make chirp-plot` | draws doc/chirp.png from the chirp runs under build/chirp |

CI runs `.ci/run`, which installs the Debian packages it uses (tcl8.6, tcllib, make, patch), checks that ngspice, OpenVAF, signoff, Magic, KLayout, Netgen and the IHP kit are present, and calls `make test`. `make plots` also needs gnuplot, from Debian's gnuplot-nox package (`apt-get install -y gnuplot-nox`). CI makes no plots and does not install it.

The crossings of the specification's ranges are configurations outside `signoff/`, run by hand with `signoff sim crossings/vco.toml BENCH --corner NAME` and `signoff sim crossings/core.toml rneg --corner NAME`; the design notes give their results.

The IP has no logic and no band code: it needs no digital control to run. The sign-off's logic checks (a self-checking logic bench, the Icarus reset test, the OpenROAD flow and a logic fault) therefore have nothing to judge here.

## CPU time

The last `.ci/run` on a clean clone, with an empty HOME, took 84.7 minutes of wall time and 427 minutes of CPU time (411 user, 16 system) on this 8-core machine, against CI's 30-minute aim. For part of it `make -j3 chirp` ran beside it on three cores, so the wall time is somewhat long. Nearly all of it is `signoff run signoff/vco.toml`; the Tcl tests, the layout and `signoff run signoff/core.toml` take about a minute together. The aim is missed because of the tank model's benches:

- the agreement bench fits the model again and runs nine tune points and up to four 250-period points at each corner, one after another, 20.6 to 32.3 minutes of CPU a corner, and a corner's bench sets the critical path;
- the model bench takes 7.7 to 9.1 minutes of CPU a corner, and the planted varactor-bias slip runs it again at every corner;
- the tune bench at one corner still takes about 20 minutes.

Benches share no results, so the agreement bench cannot reuse the tune bench's transient points. On a 2-core machine CI would take about 3.5 hours, which is an estimate from the CPU time, not a run. `make` at tt, with the layout already built and LB still at 55.2 pH, took 18.1 minutes of wall time and 17.1 minutes of CPU time on this machine while other simulations ran beside it.
