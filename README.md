# ANDOC

ANDOC is a 77 GHz differential Colpitts VCO in IHP SG13G2, the local oscillator of an FMCW automotive radar. It tunes across 76.0 to 77.0 GHz at every corner of the specification from a 0.2 to 1.6 V tuning input in one of two bands, which a static band pin selects, except at the slow process and 125 C from just above 1.8 V of supply upward, where the top misses 77.0 GHz (by 68 MHz at 1.89 V on the converged reference, Results), a crossing listed as unmet. It runs from 1.8 V and drives 50 ohm per side. On the converged reference (`make reference`, extracted core) the nearer band edge lies 62 MHz beyond the band at slow_hot's top and 103 MHz at fast_cold's bottom, short of the 0.3 GHz window aimed for (Results). Its distinguishing part is a cap_cmim C1 across each base-emitter junction of the pair, which shunts the base resistance. A Tcl measurement compares the core's small-signal impedance from ngspice with the design equations and finds the C1 where the negative resistance peaks.

The core (pair, C1, varactors with their gate resistors, tail mirror) is drawn in Magic by a short Tcl script, and every bench simulates its extracted netlist. The tank inductors, Rcm, the base bias, the varactor bias with its band switch and the buffer stay schematic cells outside the core. The datasheet is doc/datasheet.rst, with its plots beside it. The Verilog-A tank model (model/tank.va, compiled by OpenVAF) is fitted at each corner from block simulations of the extracted core (model/fit.tcl). The model bench judges the Kvco ratio on it, the agreement bench compares it with the transistors, and `make chirp` drives it with the 1 us triangular chirp (doc/chirp.rst).

## Block diagram

```
                 vdd (collectors of Q1, Q2 and the followers)
                  |
  tap --- LB ---- basep ---+--------------------+---- buffer ---- outp (50 ohm)
   |                       Q1 (2 x npn13G2)     |
  Rcm                      |    C1 across B-E   |
   |                     emitp --+-- Cc -- varactor (S/D on vtune, well on vdd)
 vbias (base_bias)         |     |          gate DC: rppd to gnd (early) or to vgate (late)
   |                     tail_mirror <-- iref (bench)          vgate (varactor_bias) <-- band
  tap --- LB ---- basen ---  ... mirror image: Q2, emitn, outn
```

| block | file | ports | contents |
|---|---|---|---|
| colpitts_core | cells/colpitts_core.sp | basep basen emitp emitn vdd gnd | two npn13G2 Nx = 1 halves per side at 2.25 mA each, C1 = 123 fF (9 um) per side |
| varactor | cells/varactor.sp | emitp emitn vtune vgate vdd gnd | sg13_hv_pmos in two segments per side, cap_cmim coupling, 1.6 and 2.2 kohm rppd gate resistors |
| tail_mirror | cells/tail_mirror.sp | iref tailp tailn gnd | npn13G2 reference Nx = 1 and two Nx = 1 halves per output, rppd degeneration |
| vco_core | cells/vco_core.sp, layout/vco_core.tcl | basep basen emitp emitn vtune vgate iref vdd gnd | colpitts_core, varactor and tail_mirror: the drawn block |
| varactor_bias | cells/varactor_bias.sp | vgate band vdd gnd | rppd divider at 0.2 V for the late varactor segments, cap_cmim decoupling; an hv pMOS at its top opens it when band is high, which puts the late gates at gnd |
| base_bias | cells/base_bias.sp | vbias vdd gnd | rppd divider at 0.99 vdd, cap_cmim decoupling |
| buffer | cells/buffer.sp | inp inn outp outn vdd gnd | two AC-coupled emitter followers per side, the output followers' bases at 0.9 vdd |
| vco | cells/vco.sp | vtune band iref outp outn vdd gnd | vco_core, two 54.12 pH tank inductors, Rcm, base_bias, varactor_bias, buffer |
| tank_inductor | cells/tank_inductor.sp | a b | lumped L with Q = 15 at 77 GHz; no kit device, given through spice.include |

The drawn core measures 6013 um2 and carries 213 fF of extracted wiring capacitance (`signoff run signoff/core.toml`). Its picture is doc/vco_core.png (`make picture`).

## Band

Band 0 (band low) is the design as it was. Band 1 (band high) puts the late varactor gates at gnd, so both segments invert together, which lowers the bottom of the band by about 0.2 GHz and leaves its top (hand-run on the converged reference, extracted core: 0.20 GHz at fast_cold's bottom, 0.14 GHz at fast_hot's, less than 10 MHz at slow_hot's top). The PLL's calibration counts the VCO at 0.2 and 1.6 V in band 0 and sets band 1 when the mean of the two counts lies above 77.7 GHz. Of the corners only fast_cold does (band-0 mean 78.50 GHz, against 77.08 GHz at fast_hot, tune bench of the CI run). It counts at the temperature where the VCO runs and again when that temperature has moved (datasheet, Band). The tune, pushing, model, agreement and noise benches make the same choice from their own counts. The startup bench runs in band 0, where the pin rests at power-up. A switched capacitor on the bases and a third varactor segment were tried first and would have given the 0.3 GHz window, but each loads slow_hot's core in band 0 and costs it more negative resistance than the core's start-up row allows (design notes, Band switch).

## Results

The figures come from the `.ci/run` of this tree on a clean clone (`signoff run signoff/vco.toml`: benches tune, startup, pushing, bias, c1, noise, model and agreement at the five corners of the specification, startup also with 8 fixed-seed mismatch samples at tt). In them vco_core is the extracted netlist (Magic's extraction with each MOS's fingers joined into the schematic's units), and the base bias, varactor bias, Rcm, LB and buffer are schematic cells; signoff's own table calls every row of this configuration "schematic", because it is of kind models. The model figures come from the tank model that the model and agreement benches fit at each corner from block simulations of that extracted core, in the band that the count chose.

The transistors' frequency is not converged in ngspice 45. Its VBIC model loads the extrinsic epi charge without its geq term, so an extra base-collector current that grows as the time step shrinks flows wherever that junction conducts, and the pair's, the tail's and the output followers' do at the peaks of the swing (design notes, Simulator settings, Saturation at both ends of the swing). No ngspice setting converges with the kit's card. The transistor benches run second-order gear at a 0.1 ps maximum step and reltol 1e-4. Their frequencies read 9 to 84 MHz off the converged reference at the band edges, and 505 MHz high at fast_hot's top (table below), and the band is also judged on the converged reference, a copy of the card with qco = 0 at trapezoidal, 50 fs and reltol 1e-5, which `make reference` writes and runs (below). The startup bench, which judges amplitudes, runs trapezoidal at 50 fs and the default tolerance.

Rows of the specification:

| row | limit | extracted or model (CI run) | status |
|---|---|---|---|
| band_tt: band margin at tt | at least 0 MHz | 2233 MHz (73.70 to 79.23 GHz) | met |
| band: band margin at every corner | at least 0 MHz | 129 MHz at slow_hot (top 77.129 GHz), 169 MHz at fast_cold (bottom 75.831 GHz, band 1); on the converged reference 62 and 103 MHz | met |
| span_tt | at least 4 GHz | 5.53 GHz | met |
| pout: lowest over tuning | at least -6 dBm | -2.96 dBm (slow_hot); 1.43 dBm at tt | met |
| startup: t90 after a supply step | at most 2 ns | 1.47 ns (slow_cold); 0.92 ns at tt | met |
| startup_mismatch | at most 2 ns | 0.91 to 0.98 ns over 8 samples | met |
| power_tt | at most 70 mW | 61.0 mW | met |
| vce_dc | at most 1.5 V | 1.00 V (slow_cold) | met |
| kvco_ratio (model) | at most 3 | 1.11 at tt, 1.36 at slow_cold, 1.83 at fast_cold, 1.14 at fast_hot; no value at slow_hot, where the model's curve tops at 76.83 GHz against the transistors' 77.13 | unmet, pending |
| model_frequency (model against transistors) | at most 150 MHz | 161 MHz at tt, 151 at slow_cold, 311 at slow_hot, 629 at fast_cold, 183 at fast_hot | unmet, pending |
| model_kvco (model against transistors) | at most 20% | 121% at fast_hot; no value at the other corners, where the first flat interval changes by less than twenty times the count's own error | unmet, pending |
| pushing_tt (stretch) | at most 300 MHz/V | 425 MHz/V | unmet, printed |
| phase_noise (stretch, an estimate) | at most -85 dBc/Hz | -85.2 at tt, -85.6 at slow_cold, -81.8 at slow_hot, -86.4 at fast_cold, -84.2 at fast_hot | unmet, printed |

Both band edges at every corner in the band that the count chose, from the tune bench of the CI run (top margin fmax - 77 GHz, bottom margin 76 GHz - fmin), and from `make reference` on the converged reference, with the CI setting's error at the same points:

| corner | band | fmin (GHz) | fmax (GHz) | top margin, CI (MHz) | bottom margin, CI (MHz) | top margin, reference (MHz) | bottom margin, reference (MHz) | CI setting's error, top and bottom (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 73.701 | 79.233 | 2233 | 2299 | 2162 | 2247 | +71, -50 |
| slow_cold | 0 | 72.732 | 78.858 | 1858 | 3268 | 1769 | 3218 | +84, -47 |
| slow_hot | 0 | 71.167 | 77.129 | 129 | 4833 | 62 | 4792 | +60, -41 |
| fast_cold | 1 | 75.831 | 81.002 | 4002 | 169 | 4050 | 103 | -48, -61 |
| fast_hot | 0 | 74.420 | 79.737 | 2737 | 1580 | 2229 | 1592 | +505, +9 |

The reference run (`make -j5 reference`, about 25 CPU minutes) counts the band-setting points from 2 ns after the kick. Its reruns at 25 fs move them by 0.2 to 7.8 MHz. Its counts from 5.5 ns differ from those by 1.2 to 8.2 MHz, more than 2 MHz, because the HBTs still warm up, and in the direction that widens both margins (69 MHz at slow_hot's top and 111 MHz at fast_cold's bottom from 5.5 ns), so the table gives the 2 ns counts. The tune bench's own band-setting counts start at 4.8 ns and agree with a count from 5.5 ns within 1.84 MHz (creep). No count was compared with one more than 3.5 ns later, and at fast_cold the count still falls by about 2 MHz per ns at 5.5 ns (design notes, Counts from late in the run). The window of 0.3 GHz on each edge is missed at slow_hot and fast_cold and stays open in `signoff/pending`.

The tune bench across the specification's ranges at the slow and the fast process (`make -j3 grid`, one run of the tune bench a point, CI setting, band margin in MHz):

| process | temp (C) | vdd (V) | ran | band margin (MHz) |
|---|---|---|---|---|
| slow | -40 | 1.71 | yes | 1858.259 |
| slow | -40 | 1.8 | yes | 1583.486 |
| slow | -40 | 1.89 | yes | 1392.514 |
| slow | 27 | 1.71 | yes | 1303.508 |
| slow | 27 | 1.8 | yes | 1095.592 |
| slow | 27 | 1.89 | yes | 950.0995 |
| slow | 125 | 1.71 | yes | 128.9519 |
| slow | 125 | 1.8 | yes | 58.70024 |
| slow | 125 | 1.89 | yes | 8.497118 |
| fast | -40 | 1.71 | yes | 88.30049 |
| fast | -40 | 1.8 | yes | 122.63 |
| fast | -40 | 1.89 | yes | 169.4661 |
| fast | 27 | 1.71 | yes | 641.3683 |
| fast | 27 | 1.8 | yes | 688.5873 |
| fast | 27 | 1.89 | yes | 739.4857 |
| fast | 125 | 1.71 | yes | 1505.335 |
| fast | 125 | 1.8 | yes | 1536.953 |
| fast | 125 | 1.89 | yes | 1580.288 |

Every point ran without a simulator stop, each in the band that its count chose (band 1 at the fast process at -40 and 27 C). The half-step reruns keep the full runs' first step of 1 fs, because at 0.5 fs they stopped at their first point in trials at the slow process and 125 C with band 1 forced, and the long runs end 50 ps past the check's window, because one that ended on it stopped at its last point at the slow process, 27 C and 1.8 V. At the slow process, 125 C and 1.89 V the top keeps only 8 MHz at the CI setting, and on the converged reference it misses by 68 MHz, a crossing that `signoff/pending` lists. At 1.8 V the reference keeps 4 MHz, so the miss starts just above nominal supply. Both reference figures are counted from 8 ns and agree within 1.3 MHz with counts from 11 ns. They come from the decks of `signoff sim reference/vco.toml reference --corner slow_hot --at vdd=1.8` (and `vdd=1.89`), extracted core, run by hand to 12.5 ns. That bench's own counts from 2 ns read about 9 MHz lower. At the fast process, -40 C and 1.71 V the reference keeps 25 MHz at the bottom.

The project's own rows, from the same CI run, and the drawn core's rows from `signoff run signoff/core.toml`:

| row | limit | extracted | status |
|---|---|---|---|
| window: band margin at every corner | at least 300 MHz | 129 MHz (slow_hot), 169 MHz (fast_cold) | out of reach, pending |
| creep: band-setting counts from 4.8 ns against 5.5 ns | at most 2 MHz | 1.84 MHz (fast_cold) | met |
| cm_ratio: base common mode against differential mode | at most -20 dB | -62.0 dB | met |
| tail_vce: lowest tail Vce in oscillation | at least 0.2 V | 0.216 V (slow_cold) | met |
| tail_vce_dc: lowest tail DC Vce (bias bench) | at least 0.2 V | 0.62 V (slow_cold) | met |
| base_bias: base bias over vdd (bias bench) | at least 0.98 | 0.9927 (slow_hot) | met |
| late_gate_dc: late varactor gates' DC in band 0 (bias bench) | 0.1 to 0.3 V | 0.175 to 0.224 V | met |
| late_gate_band1: late varactor gates' DC in band 1 (bias bench) | at most 0.05 V | 0.7 uV | met |
| settle: difference of the two 25-period halves | at most 10 MHz | 4.3 MHz (slow_cold) | met |
| vce_peak: peak Vce of the pair | at most 1.6 V | 1.45 V (slow_cold) | met |
| vbc_peak: peak base-collector voltage of the pair | at most 0.4 V | 0.700 V (fast_cold), 0.405 V at slow_hot | out of reach, pending |
| tail_vbc_peak: the same of the tail outputs | at most 0.4 V | 0.787 V (slow_cold), 0.350 V at fast_hot | unmet, pending |
| follower_vbc_peak: the same of the output followers | at most 0.4 V | 0.305 V (fast_cold) | met |
| step_convergence: move of the band-setting points at half the step | at most 20 MHz | 424 MHz (fast_hot), 68 MHz at best (fast_cold) | out of reach, pending |
| startup_cm_ratio: peak-to-peak common mode, op-started | at most -20 dB | -28.3 dB | met |
| startup_cm_seed: growth under a common-mode seed alone | at most 6 dB | 0.63 dB | met |
| mismatch_cm: fundamental common mode under 8 mismatch samples | at most -20 dB | -42.1 dB | met |
| c1_rneg: R_NEG, equations against .ac | at most 0.5 ohm | 0.20 ohm | met |
| c1_ceff: C_EFF, equations against .ac | at most 1 fF | 0.041 fF | met |
| c1_optimum: the C1 of the R_NEG peak | at most 1 fF apart | 0 fF | met |
| c1_sizing: the core's C1 over the peak's | 0.8 to 1.25 | 8.0 to 11.1 | out of reach, pending |
| core rneg: net R_NEG of the drawn core at 76.5 GHz with both inductors' loss, in the corner's band | at least 4.26 ohm | 4.37 ohm (slow_hot), 25.5 ohm (fast_cold) | met |
| core drc, lvs | zero errors, a match | zero errors, match | met |

The planted faults (a dropped digit in the base-bias divider, caught by base_bias; exchanged taps in the varactor-bias divider, caught by late_gate_dc; the band switch's gate on gnd, caught by late_gate_band1; C1's plate on the collector in the layout; a swapped gm sign and a doubled Cpi in the C1 measurement's tests) are each caught. The schematic without wire loads ran 18 GHz above the extracted core at 0.2 V in hand-run points with an earlier LB, which is why LB is set on the extracted core.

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

The IP has no logic. Its band pin is a static level on the gate of one pMOS, set by the PLL's calibration, so the sign-off's logic checks (a self-checking logic bench, the Icarus reset test, the OpenROAD flow and a logic fault) have nothing to judge here.

## CPU time

The `.ci/run` of this tree on a clean clone, with an empty HOME, a copy of shared/ beside it and CI's stock build of ngspice (FARM_NGSPICE=0), took 17.7 minutes of wall time and 110.6 minutes of CPU time (106.4 user, 4.2 system) on an 8-core machine with nothing else running, measured with /usr/bin/time, against the project's bound of 180 CPU minutes. The same benches took 88.4 CPU minutes in an earlier quiet clean-clone run on another machine of the same kind, and an earlier clean-clone run of the same code and figures, with `make grid` and hand-run decks sharing the machine for about half of it, took 121.7 CPU minutes, so the CPU time of a run grows with the machine's load. The sessions' faster ngspice build gives exactly the same figures. Nearly all of the time is `signoff run signoff/vco.toml`; the Tcl tests, the layout and `signoff run signoff/core.toml` take about a minute together. The two fits of the tank model that benches sharing no results need (the model and the agreement bench at every corner) are more than half of it. On a 2-core machine CI would take about 55 minutes if the benches kept both cores busy, an estimate from this run's CPU time, not a run, against CI's 120 minutes.

The cuts since the run of 220.9 CPU minutes that the design review measured:

- The fit's varactor least squares sums whole columns in row order, its simplex stops at 700 and 350 evaluations, the g3 search drives the model eight times and keeps each run so that the best one is not driven again, and the calibration updates its Jacobian from each step (Broyden) instead of taking it again, which leaves six model tuning runs of ten. Each change left the fitted figures within 2 MHz at tt and slow_hot (`signoff sim`, one run each).
- Each supply-step run of the startup bench stops at the first point after 1.5 ns where the output exceeds 90% of its reference.
- The model and agreement benches count the transistors twice in band 0 to choose the band (about 0.5 CPU minutes a corner), and the agreement bench reuses those counts in band 0.
- The tune bench's two band-setting points run to 6.35 ns for the late count, and fast_cold reruns them in band 1.
