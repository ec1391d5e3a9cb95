Chirp record
============

ANDOC is the LO of an FMCW radar, which sweeps the tuning voltage in linear
ramps. Any bend in the tuning curve then appears as a frequency error against
the ideal linear chirp. We drive the Verilog-A tank model, fitted at each
corner from block simulations of the extracted core, with a 1 us triangular
chirp across 76.0 to 77.0 GHz and record that error and the Kvco along the
way. Every figure in this record comes from the tank model, none from the
transistors.

The record below was made with the earlier design and fit (LB 55.45 pH, base
bias 0.95 vdd, trapezoidal transistor runs at 50 fs with the noise seed), on
transistor figures that were not converged (design notes, Simulator
settings). It has not been run again since the base bias, LB and the
simulator settings changed.

Testbench
---------

``model/chirp.tcl`` builds the testbench from the corner's fitted card, its
kit header and its cells, as the model fit left them:

- The tank model runs at the corner's vdd, with the varactor_bias cell on
  its vgate pin. vtune is driven through 1 kohm, as in the transistor
  benches.
- The two band voltages come from the model's own static curve at the
  corner. A sweep in 0.1 V steps from 0.2 to 1.6 V finds the interval that
  holds each band edge, a 0.01 V sweep across that interval follows, and the
  voltage is interpolated linearly between the two points on either side.
  Each static point starts from the operating point with a small kick and
  counts 50 periods from 2.5 ns.
- The chirp holds the 76.0 GHz voltage for 5 ns while the model starts, then
  ramps vtune linearly to the 77.0 GHz voltage in 500 ns and back in 500 ns.
- The frequency is counted from the rising zero crossings of
  v(basep) - v(basen), each interpolated between its two samples, in windows
  of 10 periods (about 130 ps). Each window is compared with the mean of the
  ideal ramp over the same window, so an exactly linear chirp reads zero,
  the turn included.
- Kvco along the chirp is the least-squares slope of the window frequency
  against vtune over each of 40 segments of 25 ns. vtune is the pin's mean
  over each period.

The static points and the chirp share the source, the time step and the
tolerance, so the band voltages hold for the chirp. At every corner that ran,
the chirp starts and turns within 0.9 MHz of the band edges.

``tests/chirp.test`` checks the deviation and Kvco procedures on synthetic
crossing lists (an exactly linear triangle, parabolas of known peak on either
ramp, garbled and incomplete lists) and the reader of ngspice's binary raw
file. It runs with the other Tcl tests in CI. The chirp itself is a recorded
make target and not part of CI.

Simulation settings
-------------------

The integration is trapezoidal, as in every bench, with a maximum step of
0.07 ps and reltol = 1e-5. The three choices below were settled by hand-run
trials on the tt card, with vtune held at 1.16 V through 1 kohm and 50
periods counted from 2 ns.

The trapezoidal rule reads an LC oscillator slow by about (ωh)²/12 of its
frequency, which is 60 MHz at 77 GHz for h = 0.2 ps. The trials agree:

.. list-table::
   :header-rows: 1

   * - maximum step (ps)
     - 0.2
     - 0.1
     - 0.07
     - 0.05
     - 0.02
   * - f (GHz)
     - 76.1056
     - 76.1471
     - 76.1546
     - 76.1582
     - 76.1612
   * - against 0.05 ps (MHz)
     - -52.6
     - -11.1
     - -3.6
     - 0
     - +3.0

A 0.2 ps step would put a 50 MHz offset into a record of a few tens of MHz,
so we use 0.07 ps. The 1 us run then takes 8.7 to 9.3 minutes of one core. At
each corner ``make chirp`` repeats the check on the first 20 ns of the rising
ramp against a 0.05 ps run, and it fails the corner above 5 MHz.

With ngspice's default reltol of 1e-3, the Newton iteration stopped with a
residual of about 18 uA in the model's varactor channels, whose conductance
is tens of mS. The vtune pin carried it as a DC current. From a stiff source
it read the frequency 51 MHz low at 0.05 ps, and through 1 kohm it moved the
pin by 0 to 17 mV, depending on the step. reltol = 1e-4 removes it at 0.05 ps,
and 1e-5 also at 0.02 ps. The chirp runs at 1e-5, and the model fit and the
model bench now run the model at 1e-4 and 1e-5 as well.

The first model had no capacitance on its vtune pin, so the 1 kohm carried a
ripple at twice the carrier that raised the frequency by 0.13 GHz. The model
now carries the varactors' source and drain junctions to the well, as the
transistor circuit does, and the record below was made with it.

Results
-------

``make -j3 chirp`` ran the model fit and then the chirp at each corner of
the specification. At slow_hot the fitted model's static curve stops at
76.56 GHz and never reaches 77.0 GHz, so that corner has no chirp (see
Failures).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_cold
     - fast_hot
   * - vtune at 76.0 GHz (V)
     - 1.1558
     - 1.1465
     - 1.5159
     - 1.1646
   * - vtune at 77.0 GHz (V)
     - 1.0522
     - 1.0525
     - 1.3450
     - 1.0276
   * - vtune span (mV)
     - 103.6
     - 94.0
     - 170.9
     - 137.0
   * - largest deviation from the ideal ramp (MHz)
     - +35.7
     - +44.5
     - -56.6
     - -20.7
   * - largest deviation, share of the 1 GHz band (%)
     - 3.57
     - 4.45
     - 5.66
     - 2.07
   * - deviation, rising half (MHz)
     - -0.9 to +35.1
     - -0.1 to +44.0
     - -56.6 to -0.5
     - -20.7 to -0.3
   * - deviation, falling half (MHz)
     - -0.2 to +35.7
     - 0.0 to +44.5
     - -55.2 to +0.4
     - -20.0 to +0.2
   * - Kvco along the chirp (GHz/V)
     - 8.11 to 10.56
     - 9.02 to 12.68
     - 4.61 to 7.12
     - 6.88 to 8.01
   * - Kvco, largest over smallest
     - 1.30
     - 1.41
     - 1.54
     - 1.17
   * - step check, 0.07 against 0.05 ps (MHz)
     - -3.6
     - -3.7
     - -2.8
     - -3.5

At tt and slow_cold the frequency runs ahead of the ideal ramp over the
middle of each half, by up to 36 and 45 MHz, and at fast_cold and fast_hot it
trails the ramp by up to 57 and 21 MHz, as the curvature of each corner's
curve across the band has it. The rising and falling halves agree within 1.4 MHz at
every corner, so the model shows no hysteresis worth noting at this sweep
rate.

These are the model's figures. The model runs 0.14 to 1.12 GHz away from the
transistors at the flat end of the curve and up to 0.47 GHz at tt (README,
agreement rows), so the record shows the shape of the model's curve across
the band, not a figure of the transistors.

.. figure:: chirp.png

   Deviation of the counted frequency from the ideal 76 to 77 GHz ramp over
   the triangle, tank model, ``make chirp`` (``make chirp-plot`` draws it
   again from build/chirp).

Failures
--------

At slow_hot the model fit ran, but the fitted model's curve tops at
76.56 GHz at 0.2 V, 0.58 GHz under the transistors' 77.14 GHz. The chirp's
band search found no crossing of 77.0 GHz and stopped, so slow_hot has no
chirp, and ``make chirp`` ends with an error. The model bench's kvco_ratio has
no value there for the same reason.

Run
---

The record comes from ``make -j3 chirp`` on this tree, started on
Mon Dec 21 05:22 UTC 2026, beside the CI run on a clean clone. The fits at
tt, slow_cold and fast_cold were made by an earlier start of the same target
on Mon Dec 21 04:41 UTC 2026 from the same sources, and were reused. The
second start took 28.3 minutes of wall time and 58.6 minutes of CPU time
(51.4 user, 7.2 system). Each model fit took about 7 minutes of one core and
each corner's chirp, with its static curve and step check, 10.2 to 10.7
minutes.
