# ANDOC

ANDOC is a 77 GHz differential Colpitts VCO in IHP SG13G2, the local oscillator of an FMCW automotive radar. It is to tune across 76.0 to 77.0 GHz at every corner of the specification from a 0.2 to 1.6 V tuning input, runs from 1.8 V and drives 50 ohm per side. The band is not yet covered at every corner: on converged figures slow_hot's top and fast_cold's bottom miss by 43 and 56 MHz (Results). Its distinguishing part is a cap_cmim C1 across each base-emitter junction of the pair, which shunts the base resistance. A Tcl measurement compares the core's small-signal impedance from ngspice with the design equations and finds the C1 where the negative resistance peaks.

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

The figures come from the `.ci/run` of this tree on a clean clone (`signoff run signoff/vco.toml`: benches tune, startup, pushing, bias, c1, noise, model and agreement at the five corners of the specification, startup also with 8 fixed-seed mismatch samples at tt). In them vco_core is the extracted netlist (Magic's extraction with each MOS's fingers joined into the schematic's units), and the base bias, varactor bias, Rcm, LB and buffer are schematic cells; signoff's own table calls every row of this configuration "schematic", because it is of kind models. The model figures come from the tank model that the model and agreement benches fit at each corner from block simulations of that extracted core.

The transistors' frequency is not converged in ngspice 45. Its VBIC model loads the extrinsic epi charge without its geq term, so an extra base-collector current that grows as the time step shrinks flows wherever that junction conducts, and the pair's does at every peak of the swing (design notes, Simulator settings). No ngspice setting converges with the kit's card. The transistor benches run second-order gear at a 0.1 ps maximum step and reltol 1e-4, the setting closest to a converged reference (a copy of the card with qco = 0, trapezoidal, 50 fs, reltol 1e-5, which `make reference` writes and runs). Against that reference the setting read 22 to 60 MHz low at 1.6 V and between 47 MHz low and 389 MHz high at 0.2 V (hand-run band-setting points of the design before the base bias and LB moved). Every transistor frequency below carries that error. The startup bench, which judges amplitudes, runs trapezoidal at 50 fs and the default tolerance.

Rows of the specification:

| row | limit | extracted or model (CI run) | status |
|---|---|---|---|
| band_tt: band margin at tt | at least 0 MHz | 2161 MHz (73.64 to 79.16 GHz) | met |
| band: band margin at every corner | at least 0 MHz | -0.5 MHz at fast_cold (bottom 76.0005 GHz), 7.4 MHz at slow_hot (top 77.007 GHz); on the converged reference -56 and -43 MHz | unmet, pending |
| span_tt | at least 4 GHz | 5.52 GHz | met |
| pout: lowest over tuning | at least -6 dBm | -2.60 dBm (slow_hot, 1.425 V); 1.93 dBm at tt | met |
| startup: t90 after a supply step | at most 2 ns | 1.42 ns (slow_cold); 0.93 ns at tt | met |
| startup_mismatch | at most 2 ns | 0.90 to 0.96 ns over 8 samples | met |
| power_tt | at most 70 mW | 64.7 mW | met |
| vce_dc | at most 1.5 V | 1.00 V (slow_cold) | met |
| kvco_ratio (model) | at most 3 | 1.12 at tt, 1.28 at slow_cold, 1.14 at fast_hot; no value at slow_hot, where the model's curve tops at 76.63 GHz, and at fast_cold, where it stays above 76.0 GHz | unmet, pending |
| model_frequency (model against transistors) | at most 150 MHz | 152 MHz at tt (0.9 V), 157 at slow_cold, 395 at slow_hot, 525 at fast_cold, 214 at fast_hot | unmet, pending |
| model_kvco (model against transistors) | at most 20% | 127% at fast_hot; no value at the other corners, where the first flat interval (0.2 to 0.375 V, and to 0.55 V at slow_cold) changes by less than twenty times the count's own error | unmet, pending |
| pushing_tt (stretch) | at most 300 MHz/V | 489 MHz/V | unmet, printed |
| phase_noise (stretch, an estimate) | at most -85 dBc/Hz | -85.2 at tt, -81.9 at slow_hot, -84.2 at fast_hot | unmet, printed |

Both band edges at every corner, from the tune bench (top margin fmax - 77 GHz, bottom margin 76 GHz - fmin):

| corner | fmin (GHz) | fmax (GHz) | top margin (MHz) | bottom margin (MHz) |
|---|---|---|---|---|
| tt | 73.641 | 79.161 | 2161 | 2359 |
| slow_cold | 72.689 | 78.804 | 1804 | 3311 |
| slow_hot | 71.080 | 77.007 | 7 | 4920 |
| fast_cold | 76.001 | 80.955 | 3955 | -0.5 |
| fast_hot | 74.245 | 79.506 | 2506 | 1755 |

LB is set on the converged reference instead, at the two points that bound the band. With LB at 54.21 pH slow_hot's top is 76.957 GHz there and fast_cold's bottom 76.056 GHz, 43 and 56 MHz short (hand-run, design notes, Band on converged figures). LB moves both edges together, so no LB covers both, and the band stays open in `signoff/pending` until a band step widens the spread between the corners.

The project's own rows, from the same run, and the drawn core's rows from `signoff run signoff/core.toml`:

| row | limit | extracted | status |
|---|---|---|---|
| cm_ratio: base common mode against differential mode | at most -20 dB | -62.0 dB | met |
| tail_vce: lowest tail Vce in oscillation | at least 0.2 V | 0.216 V (slow_cold) | met |
| tail_vce_dc: lowest tail DC Vce (bias bench) | at least 0.2 V | 0.62 V (slow_cold) | met |
| base_bias: base bias over vdd (bias bench) | at least 0.98 | 0.9927 (slow_hot) | met |
| late_gate_dc: late varactor gates' DC (bias bench) | 0.1 to 0.3 V | 0.182 to 0.219 V | met |
| settle: difference of the two 25-period halves | at most 10 MHz | 4.2 MHz (fast_cold) | met |
| vce_peak: peak Vce of the pair | at most 1.6 V | 1.45 V (slow_cold) | met |
| vbc_peak: peak base-collector voltage of the pair | at most 0.4 V | 0.702 V (fast_cold), 0.405 V at slow_hot | out of reach, pending |
| step_convergence: move of the band-setting points at half the step | at most 20 MHz | 448 MHz (fast_hot), 102 MHz at best (fast_cold) | out of reach, pending |
| startup_cm_ratio: peak-to-peak common mode, op-started | at most -20 dB | -28.4 dB | met |
| startup_cm_seed: growth under a common-mode seed alone | at most 6 dB | 0.63 dB | met |
| mismatch_cm: fundamental common mode under 8 mismatch samples | at most -20 dB | -43.8 dB | met |
| c1_rneg: R_NEG, equations against .ac | at most 0.5 ohm | 0.20 ohm | met |
| c1_ceff: C_EFF, equations against .ac | at most 1 fF | 0.041 fF | met |
| c1_optimum: the C1 of the R_NEG peak | at most 1 fF apart | 0 fF | met |
| c1_sizing: the core's C1 over the peak's | 0.8 to 1.25 | 8.0 to 11.1 | out of reach, pending |
| core rneg: net R_NEG of the drawn core at 76.5 GHz with both inductors' loss | at least 4.26 ohm | 4.37 ohm (slow_hot), 26.3 ohm (fast_cold) | met |
| core drc, lvs | zero errors, a match | zero errors, match | met |

Tuning curves of the CI run (extracted core) and of the model that the model bench fitted in it, f in GHz at 0.2, 0.375 ... 1.6 V:

| corner | source | 0.2 | 0.375 | 0.55 | 0.725 | 0.9 | 1.075 | 1.25 | 1.425 | 1.6 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | transistors | 79.16 | 79.16 | 79.12 | 78.81 | 78.12 | 77.00 | 75.62 | 74.45 | 73.64 |
| | model | 79.16 | 79.14 | 79.11 | 78.91 | 78.27 | 77.04 | 75.53 | 74.35 | 73.56 |

The base bias moved from 0.95 to 0.99 vdd because the converged setting put the tail's lowest Vce at slow_cold at 0.15 V, under the tail_vce row; the old 0.201 V came from the unconverged setting. The pair's collector junction holds the top of the swing, so a higher base lifts the emitter's trough. It also raises the peak base-collector voltage, whose row stays open after three attempts to cut the swing (design notes, Pair saturation). The planted faults (a dropped digit in the base-bias divider, now caught by base_bias; exchanged taps in the varactor-bias divider, caught by late_gate_dc; C1's plate on the collector in the layout; a swapped gm sign and a doubled Cpi in the C1 measurement's tests) are each caught. The schematic without wire loads ran 18 GHz above the extracted core at 0.2 V in hand-run points with an earlier LB, which is why LB is set on the extracted core.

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
| `make reference` | writes a copy of the kit's HBT corner library with qco = 0 under build/reference/models, then at each corner chooses the band on that copy and runs the two band-setting points at 50 and 25 fs, 5.5 ns counts and the CI setting, and prints the margins and the CI setting's error (build/reference/table.md); `make -j5 reference` runs the corners at once |
| `make grid` | the tune bench at -40, 27 and 125 C and 1.71, 1.8 and 1.89 V at the slow and the fast process, one job per point, printing whether each ran and its band margin (build/grid/table.md) |

CI runs `.ci/run`, which installs the Debian packages it uses (tcl8.6, tcllib, make, patch), checks that ngspice, OpenVAF, signoff, Magic, KLayout, Netgen and the IHP kit are present, and calls `make test`. `make plots` also needs gnuplot, from Debian's gnuplot-nox package (`apt-get install -y gnuplot-nox`). CI makes no plots and does not install it.

The crossings of the specification's ranges are configurations outside `signoff/`, run by hand with `signoff sim crossings/vco.toml BENCH --corner NAME` and `signoff sim crossings/core.toml rneg --corner NAME`; the design notes give their results.

The IP has no logic. Its band pin is a static level on the gate of one pMOS, set once by the PLL's calibration, so the sign-off's logic checks (a self-checking logic bench, the Icarus reset test, the OpenROAD flow and a logic fault) have nothing to judge here.

## CPU time

The `.ci/run` of this tree on a clean clone, with an empty HOME and a copy of shared/ beside it, took 35.9 minutes of wall time and 218.3 minutes of CPU time (210.9 user, 7.4 system) on this 8-core machine, measured with /usr/bin/time. Nearly all of it is `signoff run signoff/vco.toml`; the Tcl tests, the layout and `signoff run signoff/core.toml` take about a minute together. The CPU minutes of one run of each bench, from the same run:

| bench | runs | CPU minutes a run | from |
|---|---|---|---|
| agreement | 5 | 12.9 to 14.2 | the bench's own count in the CI run |
| model | 5 | 7.9 to 8.7 | the bench's own count in the CI run, at the three corners where its curve reaches the band |
| startup | 13 | 4.0 to 4.3 | `signoff sim` at each corner, before the base bias moved |
| tune | 5 | 7.5 | `signoff sim` at slow_cold |
| noise | 5 | 1.2 | `signoff sim` at tt, before the benches moved to gear |
| pushing | 1 | 1.7 | `signoff sim` at tt, counting from 1.5 ns |

The specification's aim of 30 minutes and the project's own bound of 180 CPU minutes are both missed. The two fits of the tank model at every corner (one in the model bench, one in the agreement bench, about 7 CPU minutes each) and the startup bench's 13 runs make up most of it. A tank-model drive at 0.2 ps instead of 0.1 ps would have saved about 35 minutes, but at slow_hot the driven model's input conductance then no longer crossed the inductor's, so the fit failed there, and the step stays at 0.1 ps.

The transistor transients start from a kick instead of the noise seed, whose breakpoints every 0.1 ps restarted the integrator for the whole run, and count 50 periods from 2 ns instead of 5.5 ns. Gear at 0.1 ps costs about half as much as trapezoidal at 50 fs. The agreement bench no longer extends flat intervals to 250 periods, the startup bench's seed samples every 0.5 ps and its op-started runs start from kicks, and the varactor-bias slip runs the bias bench instead of the model bench. Benches share no results, so the model and agreement benches each fit the tank model, which is now the largest part. On a 2-core machine CI would take about 110 minutes if the benches kept both cores busy, an estimate from the CPU time, not a run, against CI's 120 minutes.

For the band step the fit and the startup bench were cut without moving their figures. The varactor least squares sums whole columns in row order, its simplex stops at 700 and 350 evaluations, the g3 search drives the model eight times and keeps each run so that the best one is not driven again, and the calibration updates its Jacobian from each step (Broyden) instead of taking it again, which leaves six model tuning runs of ten. Each supply-step run of the startup bench stops at the first point after 1.5 ns where the output exceeds 90% of its reference. The model and agreement benches now also count the transistors twice in band 0 to choose the band. CPU seconds (user and system, /usr/bin/time around `signoff sim`, one run, beside other workers' decks) on the schematic devices with the wiring capacitance of the layout before the band step, which stands in for the extraction until the step is drawn:

| bench | corner | before | after | figures, before and after |
|---|---|---|---|---|
| model | tt | 302 | 206 | band 0; the nine model frequencies agree within 1 MHz; kvco_ratio has no value, because the model's curve tops at 76.55 GHz |
| model | slow_hot | 234 | 197 | band 0; within 2 MHz; no value, the curve tops at 73.87 GHz |
| agreement | tt | 355 | 280 | frequency_error_mhz 310.52 and 310.62, kvco_error_pct 52.81 and 52.81 |
| agreement | slow_hot | 331 | 284 | frequency_error_mhz 380.79 and 381.39; kvco_error_pct has no value, the interval from 0.2 to 0.375 V is not decided |
| startup, no samples | tt | 62.5 | 48.9 | t90_ns 0.880, cm_pp_ratio_db -30.6, cm_fund_ratio_db -63.3, cm_seed_growth_db -0.22 in both |
| startup, no samples | slow_hot | 65.1 | 48.2 | t90_ns 1.130, cm_pp_ratio_db -34.4, cm_fund_ratio_db -62.9, cm_seed_growth_db -4.81 in both |

The "before" runs of the model and agreement benches already count for the band choice (about 30 s). The fit itself went from about 220 to 140 s at tt: the driven run of the core (about 50 s) is unchanged, the model drives went from 89 to 53 s, the model tuning runs of the calibration from about 29 to 15 s and the Tcl arithmetic from about 50 to 20 s. Scaled by these ratios, the CI run's 220.9 CPU minutes would become about 185 before the band choice's runs, and about 190 with the model bench's two counts at each corner, so the bound of 180 is still missed. This is an estimate from single runs, not a CI run.
