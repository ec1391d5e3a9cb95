Chirp record
============

ANDOC is the LO of an FMCW radar, which sweeps the tuning voltage in linear
ramps. Any bend in the tuning curve then appears as a frequency error against
the ideal linear chirp. We drive the Verilog-A tank model, fitted at each
corner from block simulations of the extracted core, with a 1 us triangular
chirp across 76.0 to 77.0 GHz and record that error and the Kvco along the
way. Every figure in this record comes from the tank model, none from the
transistors.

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

With ngspice's default reltol of 1e-3, the Newton iteration stops with a
residual of about 18 uA in the model's varactor channels, whose conductance
is tens of mS. The vtune pin carries it as a DC current. From a stiff source
it reads the frequency 51 MHz low at 0.05 ps, and through 1 kohm it moves the
pin by 0 to 17 mV, depending on the step. reltol = 1e-4 removes it at 0.05 ps,
and 1e-5 also at 0.02 ps. Note that the model fit and the model bench run at
the default tolerance.

The model's vtune pin has no capacitance, so the 1 kohm carries a ripple of
1.139 to 1.182 V at twice the carrier. It raises the frequency by 0.13 GHz
against a stiff source (76.158 against 76.031 GHz at 0.05 ps). In the
transistor circuit the varactors' source and drain junctions to the well
decouple the pin. The band voltages here include the shift, so they sit
about 13 mV above those of a stiff source at tt.

Results
-------

``make -j2 chirp`` ran the model fit and then the chirp at each corner of
the specification. The fit failed at slow_hot and fast_hot (see Failures), so
those corners have no chirp.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_cold
   * - vtune at 76.0 GHz (V)
     - 1.1773
     - 1.1647
     - 1.5380
   * - vtune at 77.0 GHz (V)
     - 1.0722
     - 1.0676
     - 1.3615
   * - vtune span (mV)
     - 105.1
     - 97.1
     - 176.5
   * - largest deviation from the ideal ramp (MHz)
     - +17.4
     - +66.4
     - -58.1
   * - largest deviation, share of the 1 GHz band (%)
     - 1.74
     - 6.64
     - 5.81
   * - deviation over the triangle (MHz)
     - -12.1 to +17.4
     - 0.0 to +66.4
     - -58.1 to +0.3
   * - Kvco along the chirp (GHz/V)
     - 8.36 to 10.35
     - 8.09 to 13.26
     - 4.45 to 6.86
   * - Kvco, largest over smallest
     - 1.24
     - 1.64
     - 1.54
   * - step check, 0.07 against 0.05 ps (MHz)
     - -3.5
     - -3.7
     - -3.3

The shape of the deviation follows the Kvco along the chirp:

- At tt, Kvco peaks at 10.35 GHz/V near 76.48 GHz (1.127 V) and falls
  towards both band edges, so the frequency first lags the ideal ramp by up
  to 12 MHz and then leads it by up to 17 MHz.
- At slow_cold, Kvco falls from 13.26 GHz/V at 76.0 GHz to 8.09 GHz/V at
  77.0 GHz. The frequency runs ahead of the ramp over the whole sweep, by
  66 MHz near its middle.
- At fast_cold, Kvco rises from 4.45 GHz/V at 76.0 GHz to 6.86 GHz/V at
  77.0 GHz, and the frequency trails the ramp by up to 58 MHz.

The rising and falling ramps agree within 0.7 MHz at tt and slow_cold and
within 2.1 MHz at fast_cold, so the model shows no hysteresis worth noting at
this sweep rate.

.. figure:: chirp.png

   Deviation of the counted frequency from the ideal 76 to 77 GHz ramp over
   the triangle, tank model, ``make chirp`` (``make chirp-plot`` draws it
   again from build/chirp).

Failures
--------

The model fit stops at slow_hot and fast_hot, so neither has a card or a
chirp. In both, the fit's driven large-signal run of the extracted core ends
at vtune = 1.6 V, where ngspice reports "Timestep too small" at 0.5 fs on the
tail mirror's reference HBT (xtail_xqref). The tune bench meets the same
stall at the hot corners and avoids it by ramping vtune in and holding the
varactor gates for the first 150 ps. The fit's drive run has no such hold.
The failure repeated in three separate runs of the slow_hot fit and in one of
the fast_hot fit.

Run
---

The record comes from ``make -j2 chirp`` on this tree, started on
Mon Dec 21 03:28 UTC 2026. It took 31.1 minutes of wall time and 52.5
minutes of CPU time (46.8 user, 5.8 system) while other simulations ran on
the machine. Each model fit took 5 to 6 minutes of one core, and each
corner's chirp, with its static curve and step check, 10.3 to 11.1 minutes.
``make chirp`` ended with an error, because two corners have no result.
