ANDOC datasheet
===============

ANDOC is a 77 GHz differential Colpitts VCO in IHP SG13G2, the local
oscillator of an FMCW automotive radar. A tuning input of 0.2 to 1.6 V covers
76.0 to 77.0 GHz at every corner of the specification in one of two bands,
which a static band pin selects, except at the slow process and 125 C from
just above 1.8 V of supply upward, where the top misses 77.0 GHz (by 68 MHz at
1.89 V on the converged reference, counted from 8 ns in hand-run copies of
the reference bench's deck, extracted core), a crossing listed as unmet. On the
converged reference (``make reference``, extracted core) the nearer edge lies
62 MHz beyond the band at slow_hot's top and 103 MHz at fast_cold's bottom
(Results). The VCO runs from 1.8 V and drives 50 ohm on each output.

The core is a common-collector Colpitts pair of npn13G2 with a cap_cmim C1
across each base-emitter junction, which shunts the base resistance. Thick
oxide pMOS varactors load the emitters through coupling capacitors, and an
npn13G2 mirror sets the tail current from the reference input. The tank
inductors, the base bias, the varactor bias and two emitter followers per side
complete the VCO. The kit has no inductor model, so each tank inductor is a
lumped 54.12 pH with Q = 15 at 77 GHz. The pair, C1, the varactors with
their gate resistors and the tail mirror form the drawn core.

.. figure:: vco_core.png

   The drawn core, 6013 um2 (``make picture``).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vtune
     - input
     - Tuning voltage, 0.2 to 1.6 V, on the varactors' source and drain.
       The frequency falls as vtune rises. The testbenches drive it through
       1 kohm.
   * - band
     - input
     - Band select, static CMOS level. Low selects band 0, high selects band
       1, which lowers the bottom of the band by about 0.2 GHz (Band). It
       drives the gate of the varactor bias's switch, so it draws no DC
       current. The testbenches drive it through 1 kohm.
   * - iref
     - input
     - Reference current of the tail mirror, 2.25 mA. Each side of the pair
       runs at twice iref. The testbenches feed it from a 2.25 mA source with
       50 kohm from iref to gnd, and the band's margins hold at that current.
       A higher current lowers the band. On the converged reference 2% more
       current lowers slow_hot's top by 80 MHz, to 8 MHz under 77.0 GHz, and
       2% less raises fast_cold's bottom by 115 MHz, to within about 10 MHz
       of 76.0 GHz (hand-run copies of the reference bench's decks at those
       two edges run to 12.5 ns, extracted core). The shifts agree within
       1 MHz between counts from 2 and 11 ns. No tolerance on iref has been
       characterised.
   * - outp, outn
     - output
     - Differential output from the emitter followers, AC-coupled through
       cap_cmim, for 50 ohm to gnd on each side.
   * - vdd
     - supply
     - Collectors of the pair and of the followers, and the varactors' well.
   * - gnd
     - ground
     - Return of the tail mirror, the follower pull-downs and the bias
       dividers, and the substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - temperature
     - -40
     - 27
     - 125
     - C
   * - tuning voltage vtune
     - 0.2
     -
     - 1.6
     - V
   * - reference current iref (2.25 mA source, 50 kohm to gnd)
     -
     - 2.25
     -
     - mA
   * - load on each output, to gnd
     -
     - 50
     -
     - ohm

The corners are those of the specification: tt (1.8 V, 27 C), slow_cold and
slow_hot (ss with res, cap and hbt at wcs, 1.71 V, -40 and 125 C), fast_cold
and fast_hot (ff with res, cap and hbt at bcs, 1.89 V, -40 and 125 C).

Band
----

The late varactor segments normally take a gate DC of 0.2 V from the varactor
bias, so they invert about 0.2 V after the early ones. With band high a pMOS
opens the top of that divider and the late gates fall to gnd. Both segments
then invert together, which adds capacitance at the high end of vtune and
lowers the bottom of the band by about 0.2 GHz while its top moves by less
than 10 MHz (hand-run on the converged reference, extracted core). A switched capacitor on the bases or a third segment on the
emitters would have given more step, but each loads slow_hot's core in band 0
and costs it more negative resistance than its start-up margin allows (design
notes, Band switch).

The band is counted by the PLL's calibration at the temperature where the VCO
runs, and counted again when that temperature has moved, because at the fast
process band 0, counted at 125 C, misses the bottom of the band at -40 C:

- With band low, count the VCO at vtune 0.2 V and at 1.6 V.
- If the mean of the two counts lies above 77.7 GHz, set band high, else keep
  it low.

Of the corners only fast_cold chooses band 1 (band-0 mean 78.50 GHz, against
77.08 GHz at fast_hot, the next highest, tune bench of the CI run). Held in
band 0 at fast_cold, the VCO's bottom at 1.6 V is 76.079 GHz on the converged
reference, 79 MHz above the band, counted from 11 ns in a hand-run copy of the
reference bench's band-0 deck run to 12.5 ns (extracted core). That count
still falls by about 2 MHz per ns (76.098 GHz from 2 ns), so it has not
settled. The band pin rests low at power-up, so start-up is shown
in band 0.

Results
-------

Every figure in the table comes from the extracted core, that is the
transistors of Magic's extraction of the drawn core with each MOS's fingers
joined, together with the base bias, the varactor bias, Rcm, the tank
inductors and the buffer as schematic cells. The run is the ``.ci/run`` of
this design on a clean clone, that is ``signoff run signoff/vco.toml`` (tune,
startup and noise benches), in the band that each bench's calibration count
chose. The reference margins come from ``make reference``. signoff's own
table labels these figures "schematic", because the configuration is of kind
models. The tank model's figures follow in their own table.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - band chosen by the calibration count
     -
     - 0
     - 0
     - 0
     - 1
     - 0
   * - f at vtune 0.2 V (GHz)
     -
     - 79.23
     - 78.86
     - 77.13
     - 81.00
     - 79.74
   * - f at vtune 1.6 V (GHz)
     -
     - 73.70
     - 72.73
     - 71.17
     - 75.83
     - 74.42
   * - band margin, 76.0 to 77.0 GHz (MHz)
     - at least 0
     - 2233
     - 1858
     - 129
     - 169
     - 1580
   * - band margin on the converged reference (MHz)
     -
     - 2162
     - 1769
     - 62
     - 103
     - 1592
   * - span (GHz)
     - at least 4 at tt
     - 5.53
     - 6.13
     - 5.96
     - 5.17
     - 5.32
   * - lowest output power over tuning, into 100 ohm differential (dBm)
     - at least -6
     - 1.43
     - 0.04
     - -2.96
     - 3.19
     - 2.13
   * - start-up to 90% after a supply step, band 0 (ns)
     - at most 2
     - 0.92
     - 1.47
     - 1.19
     - 0.87
     - 0.46
   * - supply power, highest over tuning (mW)
     - at most 70 at tt
     - 61.0
     - 49.7
     - 50.5
     - 71.0
     - 73.9
   * - DC collector-emitter voltage of the pair (V)
     - at most 1.5
     - 0.94
     - 1.00
     - 0.94
     - 0.91
     - 0.86
   * - peak collector-emitter voltage of the pair (V)
     - at most 1.6
     - 1.42
     - 1.45
     - 1.29
     - 1.43
     - 1.35
   * - peak base-collector voltage of the pair (V)
     - at most 0.4 (project row, open)
     - 0.613
     - 0.580
     - 0.405
     - 0.700
     - 0.591
   * - peak base-collector voltage of the tail outputs (V)
     - at most 0.4 (project row, open)
     - 0.603
     - 0.787
     - 0.518
     - 0.554
     - 0.350
   * - peak base-collector voltage of the output followers (V)
     - at most 0.4 (project row)
     - 0.236
     - 0.253
     - 0.097
     - 0.305
     - 0.162
   * - lowest tail Vce in oscillation (V)
     - at least 0.2
     - 0.327
     - 0.216
     - 0.368
     - 0.399
     - 0.482
   * - base common mode against differential mode, fundamental (dB)
     - at most -20
     - -62.5
     - -63.4
     - -62.0
     - -63.0
     - -62.4
   * - move of the band-setting points at half the step (MHz)
     - at most 20 (project row, open)
     - 180
     - 148
     - 157
     - 68
     - 424
   * - phase noise at 1 MHz, Leeson estimate (dBc/Hz)
     - at most -85 (stretch)
     - -85.2
     - -85.6
     - -81.8
     - -86.4
     - -84.2

Note the following about these figures:

- The transistor benches run gear at a 0.1 ps step and reltol 1e-4. ngspice's
  VBIC model makes the frequency rise as the step shrinks wherever a
  base-collector junction conducts, so no setting converges (design notes,
  Simulator settings). Against the converged reference this setting reads the
  band's top 60 to 84 MHz high at tt and the slow corners and its bottom 41 to
  61 MHz low, so the reference's margins are the smaller ones. The move at
  half the step is a row of the table.
- The window of 0.3 GHz on each edge that was aimed for is missed at slow_hot
  and fast_cold (Band).
- The supply power at the fast corners is above 70 mW. The specification
  limits it at typical only.
- With eight fixed-seed mismatch samples at tt, start-up takes 0.91 to
  0.98 ns, and the base common mode stays at -42.1 dB or below.
- Supply pushing at tt is 425 MHz/V at 0.9 V, against the stretch row's
  300 MHz/V. The well on vdd moves the varactor's onset with the supply.
- The phase noise misses the stretch row of -85 dBc/Hz at slow_hot and
  fast_hot.
- The peak collector-emitter and base-collector voltages, the tail Vce, the
  base common mode and the move at half the step are rows of the project, not
  of the specification.

The schematic core without wire loads ran far above the band (81.44 to
98.04 GHz at tt, hand-run copies of the tune deck at 0.2, 0.9 and 1.6 V with
an earlier LB and setting), because LB is set for the extracted core. No
schematic figure is given per corner for that reason.

Phase noise
~~~~~~~~~~~

The phase noise is an estimate by Leeson's formula, because ngspice has no
periodic noise analysis and its devices are silent in transient. The noise
bench takes the loaded Q from the phase slope of the tank's .ac, the noise
factor from .noise at the tank, and the carrier from a transient, at 0.2, 0.9
and 1.6 V. Each figure in the table is the worst of the three. At tt and
0.9 V the loaded Q is 12.6, the noise factor 34.5 and the carrier 0.94 dBm,
which gives -85.8 dBc/Hz. Flicker noise upconversion is not included.

Tank model and chirp
~~~~~~~~~~~~~~~~~~~~

These rows are judged on the Verilog-A tank model, which the model and
agreement benches fit at each corner from block simulations of the extracted
core. The transistor side of the agreement is the whole VCO with the extracted
core, counted over 50 periods from 2 ns at the tune bench's setting, in the band that the
calibration count chose. All figures come from the CI run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - kvco_ratio (Kvco maximum over minimum across 76.0 to 77.0 GHz, model)
     - at most 3
     - 1.11
     - 1.36
     - no value
     - 1.83
     - 1.14
   * - model_frequency (largest frequency error of the model against the
       transistors, MHz)
     - at most 150
     - 161
     - 151
     - 311
     - 629
     - 183
   * - model_kvco (largest Kvco error of the model against the transistors, %)
     - at most 20
     - no value
     - no value
     - no value
     - no value
     - 121

At slow_hot the model's curve stops at 76.83 GHz, under the band's top, so its
Kvco ratio has no value there. fast_cold is fitted and judged in band 1, the
others in band 0. On the first flat intervals the transistors' own change is
too small against the count's own error, so the Kvco error there is undecided.
All three rows stay open (design notes, Tank model).

``make chirp`` drives the tank model with a 1 us triangular chirp across 76 to
77 GHz and records the tuning linearity in doc/chirp.rst. That record comes
from the earlier design and fit (LB 55.45 pH, base bias 0.95 vdd) and has not
been run again since. It had results at every corner but slow_hot, where the
model did not reach 77 GHz.

Plots
-----

Each plot is drawn by gnuplot from the benches' own output. ``make plots``
makes all four, one rule for each file, from the run folders of
``signoff run signoff/vco.toml``; these were made from the CI run's folders
with ``SPEC_RUN`` set to them.

.. figure:: tuning.png

   Tuning curves at the five corners, extracted core, with the band shaded
   (``make doc/tuning.png``, tune bench of the CI run).

.. figure:: pout.png

   Differential output power into 100 ohm against the tuning voltage,
   extracted core (``make doc/pout.png``, tune bench of the CI run).

.. figure:: kvco.png

   Kvco of each tuning interval against the interval's mean frequency,
   extracted core (``make doc/kvco.png``, tune bench of the CI run).
   The steps are 0.175 V wide, so the ratio across the band itself is the
   kvco_ratio row's to judge.

.. figure:: startup.png

   Differential base voltage after the supply step at tt, at 0.9 V and at
   the tuning voltage of the least gain margin, extracted core. The dashed
   line is the supply's 50% point and the red line is t90 at the output
   (``make doc/startup.png``, startup bench of the CI run).

Design choices
--------------

Pair geometry and bias
~~~~~~~~~~~~~~~~~~~~~~

We use npn13G2, the fastest HBT of the kit, with 350 GHz fT and 450 GHz fMAX
as targets in the SG13G2 Process Specification (section 3.1). npn13G2V would
give 2.2 V of BVceo, but its fT target is 120 GHz, far too slow for the
pair's Cpi at 77 GHz.

Each side of the pair is two Nx = 1 halves with an emitter of 0.07 x 0.90 um
each, drawn ABBA about the axis of the core. The kit's fixed npn13G2 cell is
one Nx = 1 device, and a common centroid needs at least two per side. Each
half runs at 2.25 mA, which is 36 mA/um2 of drawn emitter and well below the
3.5 mA maximum collector current of the process specification.

The ft bench (``make ft``, tt, Vce = 1 V, run on this design) puts the peak
fT of one Nx = 1 device at 345 GHz at 2.47 mA. At 2.20 mA, the sweep point
nearest the pair's bias, it gives 343 GHz, within 0.5% of the peak. We run
slightly below the peak for these reasons:

- The first cut ran at 2 mA per Nx. 2.25 mA gave slow_hot 1 dB more output
  power at 1.6 V.
- At 2.5 mA per half the extra Cpi cost more than the extra gm, and slow_hot's
  output power at 1.6 V fell from -5.3 to -5.5 dBm (schematic, design notes).
- A higher current also costs supply power, which is 64.7 mW at tt (CI run,
  extracted core) against the limit of 70 mW.

Collector-emitter voltage
~~~~~~~~~~~~~~~~~~~~~~~~~

The collectors sit on vdd, so each transistor's Vce is vdd less its emitter
voltage, and it peaks at the emitter's trough. The DC Vce is 1.00 V at worst
(slow_cold), against the specification's 1.5 V. The peak Vce is 1.45 V at
slow_cold, at low tuning voltage, where the varactor is depleted and the
emitter swing is largest (tune bench of the CI run, extracted core).

.. list-table::
   :header-rows: 1

   * - bound
     - value
     - source
   * - vce_max of the npn13G2 model card
     - 1.6 V
     - the kit's ngspice HBT model library
   * - BVceo of npn13G2, min and target
     - 1.4 V and 1.6 V
     - SG13G2 Process Specification, section 3.1
   * - BVcbo of npn13G2, min
     - 3.8 V
     - SG13G2 Process Specification, section 3.1
   * - peak Vce of the pair, worst corner
     - 1.45 V
     - tune bench at slow_cold, CI run, extracted

The peak stays 0.15 V under the model card's vce_max, which the project row
holds it to. It lies 0.05 V above the minimum BVceo, and it exceeds 1.4 V at
tt, slow_cold and fast_cold. We accept that for
these reasons:

- BVceo is defined with the base open, where the avalanche current of the
  collector junction is amplified by the full beta. Here each base is held
  by LB and Rcm (about 380 ohm) from a decoupled bias, so much of that current
  leaves through the base and the usable Vce lies between BVceo and BVcbo.
- The peak lasts a small part of each period, at the emitter's trough, while
  the DC Vce stays at 1.00 V or below.
- The model card carries the weak avalanche of the collector junction (VBIC
  avc1 and avc2), so the sign-off waveforms include its base current.

The kit gives no breakdown figure for a resistively held base, so the margin
beyond BVceo is argued from the bias network, not taken from a kit figure.

Varactor oxide
~~~~~~~~~~~~~~

The varactors are sg13_hv_pmos, the thick-oxide device (7.3 to 7.5 nm
target against 2.45 to 2.65 nm for the 1.2 V devices, SG13G2 Process
Specification, section 2.16). Their source and drain sit on vtune and their
well on vdd, while the gates sit at 0 V (early segment) or 0.2 V (late
segment) with the emitter swing coupled on. In inversion the oxide sees the gate against the
channel at vtune, and in depletion at most the gate against the well at vdd.
The tune bench prints the largest of both over the four gates, the count
window and the tuning voltages as ``varactor_vox_max_v``, a figure with no
row.

.. list-table::
   :header-rows: 1

   * - corner
     - varactor_vox_max_v (V), tune bench of the CI run, extracted core
   * - tt
     - 2.21
   * - slow_cold
     - 2.10
   * - slow_hot
     - 2.00
   * - fast_cold
     - 2.33
   * - fast_hot
     - 2.30

The largest figure belongs to the early gates, whose DC is 0 V, against the
well at the top of the supply, at 0.2 V of tuning. It falls as vtune rises and
the varactor inverts. Against the channel, the gates see at most about 1.8 V,
at 1.6 V of tuning (hand-run tune points at both fast corners, LB 55.2 pH).

The rating of the hv pMOS is VGS of 3.3 V at most, at 27 C, for gate lengths
of 0.5 um and more (SG13G2 Process Specification, section 2.5). The largest
oxide voltage, 2.33 V at fast_cold, is 0.97 V under it. Note that
the varactor's gate length is 0.4 um, the shortest allowed for a 3.3 V pMOS
(rule Gat.a4, SG13G2 Layout Rules, section 5.8). That is below the 0.5 um for
which the rating is stated, and the rating is given at 27 C only. The gate
against the well overstates the oxide voltage in depletion, where the
depletion layer takes part of it. The thin-oxide pMOS is rated for 1.65 V at
125 C (section 2.2), far below what the gates see, so it is not used.

No cascode and no Miller cancellation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Colpitts of "Design and Scaling of SiGe BiCMOS VCOs Above 100GHz"
(Section II) drops its cascode for a single transistor and cancels C_BC with
negative Miller capacitors. ANDOC keeps the single transistor and leaves out
the Miller capacitors, for these reasons:

- The collectors sit on vdd, which is an AC ground. With no swing at the
  collector there is no Miller multiplication of C_BC. It is a fixed
  capacitance from base to ground that becomes part of the tank, and LB tunes
  it out with the rest of the fixed base load.
- Negative Miller capacitors need a collector swing in antiphase to the base
  they load, which a grounded collector does not have. Cross-coupled to the
  other side's base, they would add a fixed capacitance and its wiring to a
  tank that already has little span to spare at slow_hot.
- The output is taken from the bases through the emitter followers, so a
  cascode has no output to isolate.
- The base bias is 0.99 vdd and each base rises up to 0.62 V above vdd at tt
  (peak base-collector voltage, tune bench of the CI run), so the base
  already rises above the collector at its peaks. A cascode that lowered the collectors by the 0.5 V or more
  that it needs would drive the pair into saturation.
- The tail cannot give up that voltage either. Its Vce is down to 0.216 V at
  the emitter's trough at slow_cold, against the tail_vce row's 0.2 V.
- The paper replaced its cascode to lower the phase noise and to simplify the
  layout, and both count at 77 GHz as well. A cascode device adds its own
  noise and the capacitance of one more node.
- The pair's peak Vce stays under the model card's vce_max without a
  cascode to split it.
