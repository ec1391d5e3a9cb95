# ANDOC

ANDOC is a 77 GHz differential Colpitts VCO in IHP SG13G2, the local oscillator of an FMCW automotive radar. It tunes across 76.0 to 77.0 GHz at every corner of the specification from a 0.2 to 1.6 V tuning input, runs from 1.8 V and drives 50 ohm per side. Its distinguishing part is a cap_cmim C1 across each base-emitter junction of the pair, which shunts the base resistance. A Tcl measurement compares the core's small-signal impedance from ngspice with the design equations and finds the C1 where the negative resistance peaks.

The core (pair, C1, varactors with their gate resistors, tail mirror) is drawn in Magic by a short Tcl script, and every bench simulates its extracted netlist. The tank inductors, Rcm, the base bias, the varactor bias and the buffer stay schematic cells outside the core. The Verilog-A tank model, its agreement with the transistors, the chirp record and the datasheet are not built yet; `signoff/pending` lists them.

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
| base_bias | cells/base_bias.sp | vbias vdd gnd | rppd divider at 0.95 vdd, cap_cmim decoupling |
| buffer | cells/buffer.sp | inp inn outp outn vdd gnd | two AC-coupled emitter followers per side |
| vco | cells/vco.sp | vtune iref outp outn vdd gnd | vco_core, two 55.2 pH tank inductors, Rcm, base_bias, varactor_bias, buffer |
| tank_inductor | cells/tank_inductor.sp | a b | lumped L with Q = 15 at 77 GHz; no kit device, given through spice.include |

The drawn core measures 6013 um2 and carries 213 fF of extracted wiring capacitance (`signoff run signoff/core.toml`). Its picture is doc/vco_core.png (`make picture`).

RESULTS_PLACEHOLDER

## Use

`signoff` is a tool that the project needs: it is installed on the machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. While the rows listed in `signoff/pending` stay open, `signoff run` ends with SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make` | draws and extracts the core, simulates the tuning curve at tt and prints its table |
| `make test` | what CI runs: the Tcl tests (last line `N passed, N failed`), `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make layout` | draws vco_core in Magic, runs the match and writes the extracted netlist under build/layout |
| `make picture` | renders doc/vco_core.png from the drawn core |
| `make corners` | the tuning curve at each extreme corner, one at a time |
| `make ft` | the fT sweep of npn13G2 |
| `make c1` | the C1 sweep at tt |

CI runs `.ci/run`, which installs the Debian packages it uses (tcl8.6, tcllib, make, patch), checks that ngspice, signoff, Magic, KLayout, Netgen and the IHP kit are present, and calls `make test`.

The crossings of the specification's ranges are configurations outside `signoff/`, run by hand with `signoff sim crossings/vco.toml BENCH --corner NAME` and `signoff sim crossings/core.toml rneg --corner NAME`; the design notes give their results.

The IP has no logic and no band code: it needs no digital control to run. The sign-off's logic checks (a self-checking logic bench, the Icarus reset test, the OpenROAD flow and a logic fault) therefore have nothing to judge here.

CPU_PLACEHOLDER
