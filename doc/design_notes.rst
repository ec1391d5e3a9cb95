Design notes
============

These notes record how ANDOC was sized and what went wrong on the way. Every
figure names the run that made it and says whether it came from the schematic
(with estimated wire loads) or from the extracted core. Sections that describe
the first cut say so. Some figures come from hand-run decks of one block or of
single tuning points, which are not kept in the repository, and say so.

No transistor frequency in these notes is converged in the sense of half the
step and a tenth of the tolerance within 20 MHz, because ngspice's VBIC model
makes the frequency rise as the step shrinks (Simulator settings). The only
converged figures are those of the reference with qco = 0, which say so.
Figures before the Simulator settings section come from the old setting
(trapezoidal, 50 fs, reltol 1e-3, noise seed).

Bias of the pair
----------------

The fT of a single npn13G2 (Nx = 1, Vce = 1 V) was swept against collector
current with ``make ft`` (bench ``ft``, tt). It peaks at 345 GHz at 2.47 mA per
Nx, gives 340 GHz at 2 mA per Nx and 328 GHz at 1.5 mA per Nx.

The first cut ran the pair at 4 mA per side on Nx = 2, which is 2 mA per Nx
and 99% of the peak fT. The reference of the tail mirror is Nx = 1 at 2 mA, so
the bench fed iref = 2 mA. The pair is now split into two Nx = 1 halves per
side for the common-centroid layout and runs at 2.25 mA per half (iref
2.25 mA), which gave slow_hot 1 dB more output power at 1.6 V. At 3 mA per side, as planned, a small-signal sweep at tt
(C1 = 74 fF, 70 pH) gave R_NEG of -2.6 ohm at 1.6 V, against -3.2 ohm at 4 mA.
The higher current costs 3.6 mW.

With 2 mA into iref through the bench's 50 kohm source resistance and the
outputs held at 0.6 V, each mirror output gives 3.92 mA at tt, 3.90 mA at
slow_cold, 3.87 mA at slow_hot, 3.92 mA at fast_cold and 3.97 mA at fast_hot
(hand-run operating point of the lone mirror at each corner).

Tank partition at tt (first cut)
--------------------------------

The tank is far from the plan's 60 pH and 72 fF. The base sees C1 and Cpi in
series with the emitter load, so the emitter load only reaches the tank
through that divider. The figures below are per side, at 76.5 GHz, from
small-signal .ac runs at tt: the c1 bench, and hand-run decks of the lone
varactor and the lone buffer.

.. list-table::
   :header-rows: 1

   * - part
     - value
   * - C1 (cap_cmim 8 um)
     - 97 fF
   * - Cpi of the pair at 4 mA (fitted by the c1 bench)
     - about 38 fF
   * - fixed base load (buffer input 7.2 fF, wiring 5 fF, inductor 1 fF, Cmu)
     - about 16 fF
   * - fixed emitter load (2 C2 12.6 fF, tail 8 fF, wiring 5 fF)
     - about 26 fF
   * - varactor branch, 0.2 / 0.9 / 1.25 / 1.6 V
     - 30 / 34 / 57 / 77 fF, Q 2.2 / 2.2 / 1.9 / 2.1
   * - LB
     - 66 pH, Q = 15

Tuning curve at tt (first cut)
------------------------------

From the tune bench of ``signoff run signoff/vco.toml`` at tt, on the schematic:

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - f (GHz)
     - pout (dBm)
   * - 0.2
     - 79.82
     - 2.07
   * - 0.375
     - 79.80
     - 2.07
   * - 0.55
     - 79.75
     - 2.07
   * - 0.725
     - 79.29
     - 2.03
   * - 0.9
     - 78.27
     - 1.87
   * - 1.075
     - 76.60
     - 1.46
   * - 1.25
     - 74.77
     - 0.93
   * - 1.425
     - 73.17
     - 0.58
   * - 1.6
     - 72.11
     - 0.52

The span is 7.71 GHz against the plan's target of 11 GHz, so the target
is not met. The curve is flat from 0.2 to 0.55 V (0.07 GHz in all) and steepens from
0.725 V, where the varactor's channel starts to invert.

Corner shift (first cut)
------------------------

Each extreme corner was first run once with ``signoff sim signoff/vco.toml
tune`` and then again in ``signoff run signoff/vco.toml``. The table gives the
second run, on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - f at 0.2 V (GHz)
     - f at 1.6 V (GHz)
     - band margin (MHz)
     - lowest pout (dBm)
   * - tt
     - 79.82
     - 72.11
     - 2816
     - 0.5
   * - slow_cold
     - 78.91
     - 70.47
     - 1912
     - -1.3
   * - slow_hot
     - 76.41
     - 68.71
     - -590 (count unsettled)
     - -22.2
   * - fast_cold
     - 82.42
     - 75.13
     - 865
     - 2.9
   * - fast_hot
     - 80.59
     - 73.56
     - 2437
     - 1.6

The band moves by -3.4 GHz at slow_hot and +2.6 GHz at fast_cold at 0.2 V,
less than the review's -4.1 and +4.3 GHz. Covering 76 to 77 GHz at every
corner needs the top at slow_hot above 77 GHz and the bottom at fast_cold
below 76 GHz, which the present curves miss by 0.59 GHz at slow_hot and meet
with 0.87 GHz to spare at fast_cold. Moving the band up by about 0.7 GHz would
cover both, with almost nothing to spare. slow_hot also loses its output power
at high vtune (-22.2 dBm at 1.425 V, where the oscillation is still settling
at 2.2 ns), because the pair's gain is lowest there and the varactor's loss
highest. Both are left for the work on the corners.

Varactor loss
-------------

The first cut fed each varactor gate through 320 and 444 ohm of rppd, and
those resistors, not the channel, set the branch Q at low tuning voltage. We
raised them five times (1.6 kohm to ground for the early segment, 2.2 kohm
from vgate for the late one) and moved the late segments' divider into its
own decoupled cell, varactor_bias, outside the drawn core.

The lone varactor cell was driven on one emitter at 75 GHz, tt, with the
emitters at 0.75 V (hand-run .ac deck, schematic):

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - first cut: C, Q
     - gate resistors x5: C, Q
   * - 0.2
     - 30.0 fF, 2.14
     - 29.6 fF, 4.45
   * - 0.9
     - 34.5 fF, 2.21
     - 34.0 fF, 4.00
   * - 1.425
     - 68.8 fF, 1.97
     - 67.4 fF, 2.28
   * - 1.6
     - 77.1 fF, 2.10
     - 75.6 fF, 2.38

At high tuning voltage the channel of the 0.4 um device sets the Q, so
larger resistors gain little there. slow_hot now oscillates at every tuning
voltage on the schematic.

Band step
---------

The steep part of the varactor's curve cannot carry the band across the
corner spread alone, so the emitters carry a switched capacitor as well. We
compared two ways of switching it with hand-run .ac decks of the lone cell
(tt, 76.5 GHz, differential drive, per side):

.. list-table::
   :header-rows: 1

   * - switch
     - off: C, Q
     - on: C, Q
   * - 74 fF cap_cmim to an hv nMOS, W = 20 um
     - 9.5 fF, 10.9
     - 22.5 fF, 1.10
   * - the same, W = 80 um
     - 25.1 fF, 16.8
     - 55.3 fF, 2.78
   * - the same, W = 160 um
     - 37.1 fF, 23.0
     - 65.4 fF, 5.04
   * - 97 fF cap_cmim to two hv pMOS units, S/D on the band pin
     - 9.1 fF, 3.42
     - 27.7 fF, 2.53
   * - 183 fF cap_cmim to four hv pMOS units
     - 17.7 fF, 4.18
     - 54.1 fF, 2.63

The nMOS switch needs 160 um before its on-state Q matches the varactor's,
and its drain capacitance then loads the off state with 37 fF. A pMOS unit
like the varactor's, with source and drain on the band pin instead of vtune,
switches between depletion (band low) and inversion (band high) with no
series switch at all, and gives twice the step for the off-state load. Its Q
is the varactor's own, which the emitters already tolerate. The band step
uses it.

The band step was then designed with the corners (see Window), and finally
removed once the core was drawn, because on the extracted core its off-state
capacitance cost more span than its step bought (see Drawn core).

Window
------

Only the steep part of the curve, from the varactor's onset near 0.7 V to
1.6 V, can carry the band with a Kvco ratio under 3. The aim was a window of
2 GHz at every corner: 76 to 77 GHz plus 0.5 GHz on each side, inside the
part of that corner's curve where Kvco stays within a factor of 3 of its
peak. We judged each variant by the frequency at the knee (0.7 V, where Kvco
falls to a third of its peak at tt) and at 1.6 V, from hand-run copies of the
tune deck (3 ns from the operating point, 50 periods counted from 2.2 ns,
schematic with estimated wire loads unless marked extracted). A global shift
X from LB moves every curve alike, so the window is the largest margin s for
which one X puts 77.5 + s below every chosen knee and 75.5 - s above every
chosen 1.6 V point.

With the varactor alone the steep span at tt is 5.7 GHz against a corner
spread of 6.4 GHz, so a band step on the emitters was added and the corners
split between its codes: slow_hot, slow_cold and tt on the lower capacitance,
fast_hot and fast_cold on the higher one.

.. list-table::
   :header-rows: 1

   * - attempt
     - what changed
     - result
   * - 1 (schematic)
     - gate resistors x5, one-bit band step of two pMOS units and 97 fF
     - steep span 5.7 / 4.7 GHz (code 0 / 1) at tt, s = -0.06 GHz: the band
       just fits after LB, with no window
   * - 2 (schematic)
     - band step of three units and 152 fF
     - s = +0.05 GHz, a window of 1.1 GHz. slow_hot (code 0) and fast_cold
       (code 1) set it together, and fast_hot falls between the codes unless
       the step is exactly right. LB must fall to 59 pH, where slow_hot at
       1.6 V keeps -6.3 dBm at 2 mA per half and -5.3 dBm at 2.25 mA
   * - 3 (schematic)
     - varactor 1.17, 1.33 and 1.5 times larger, each with LB retuned
     - slow_hot at 1.6 V stops oscillating at 56 to 57.5 pH (still growing
       at 3 ns, -12 dBm, or dead); at 66 pH 1.33 times gives -6.3 dBm
   * - 4 (extracted)
     - attempt 2 drawn, then split into two binary bits of one and two units
     - span at tt 2.6 GHz, bit 0 moves the band by only 0.5 GHz, and the
       core's net R_NEG at slow_hot falls to 3.0 ohm against 4.26
   * - 5 (extracted)
     - no band step, no C2
     - span at tt 5.0 GHz (74.23 to 79.25 GHz), R_NEG at slow_hot 6.9 ohm

The schematic never reached the 2 GHz window. On the extracted core the band
step made it worse, so the final design keeps the varactor alone and meets
the band at every corner without a window (see Drawn core).

On the final extracted core the sign-off run covers the band at every corner
with 0.31 GHz to spare at worst (slow_hot's top). A finer hand-run sweep
around the band (0.05 V steps, 4 ns runs from the operating point counted
from 3.2 ns, extracted core) gives these Kvco ratios across 76 to 77 GHz, each
interval's Kvco carrying about 0.5 GHz/V of count error:

.. list-table::
   :header-rows: 1

   * - corner
     - f (GHz) over the swept tuning voltages
     - Kvco across 76 to 77 GHz (GHz/V)
     - ratio
   * - tt
     - 77.78 at 0.95 V to 74.99 at 1.3 V
     - 8.15 to 8.65
     - 1.06
   * - slow_cold
     - 77.67 at 0.95 V to 74.82 at 1.25 V
     - 7.07 to 10.90
     - 1.54
   * - slow_hot
     - 77.16 at 0.65 V to 75.34 at 0.95 V
     - 3.68 to 8.76
     - 2.38
   * - fast_cold
     - 77.27 at 1.3 V to 75.64 at 1.6 V
     - 4.47 to 7.04
     - 1.57
   * - fast_hot
     - 77.73 at 1.0 V to 75.97 at 1.25 V
     - 6.07 to 7.52
     - 1.24

At slow_hot the band's top reaches the knee (Kvco 2.75 GHz/V from 0.65 to
0.7 V against a peak near 9.2), and at fast_cold its bottom lies 0.36 GHz
above 1.6 V, so the window with 0.5 GHz on each side is not there.

Drawn core
----------

layout/vco_core.tcl draws vco_core (pair, C1, varactors, gate resistors and
tail mirror) in Magic from the kit's cells: npn13G2 from sg13g2_pr.gds, and
cap_cmim, sg13_hv_pmos and rppd from Magic's generators. The pair's four
halves sit ABBA about the axis, every capacitor and varactor column is
mirrored, and the mirror's reference sits on the axis between its outputs.
The base and emitter tracks cross on the axis, so each net has one near and
one far route and p and n differ by 0.15 fF at the base. The benches simulate
Magic's extraction with each MOS's fingers joined back into the schematic's
ng = 10 units (layout/merge_fingers.tcl), because the raw finger-by-finger
netlist runs 16 times slower and adds the RF model's own one-finger fringe
on top of the extracted one.

Extraction moved the tank more than any corner. The first drawing, with the
schematic of the time (one-bit band step of three units, C2, LB 59 pH),
gave 73.0 to 70.4 GHz at tt instead of about 79.7 to 74.3 GHz on the
schematic with estimated wire loads (hand-run tune points). The extracted
varactor branch holds 63 to 101 fF per side between 0.2 and 1.6 V against
44 to 90 fF on the schematic, so its swing fell from 46 to 37 fF while its
fixed part grew, and the emitter wiring is 20 fF against the 5 fF estimate.
About 17 fF of the early gate node sits inside the kit's pMOS cell.

What recovered the span was capacitance taken off the emitters (hand-run tune
points at tt, extracted, LB 59 pH):

.. list-table::
   :header-rows: 1

   * - core
     - f at 0.2 V (GHz)
     - f at 1.6 V (GHz)
     - span (GHz)
   * - two-bit band step of one and two units, C2
     - 73.13
     - 70.54
     - 2.59
   * - no band step, C2
     - 76.40
     - 72.59
     - 3.81
   * - no band step, no C2
     - 79.25
     - 74.23
     - 5.02

C2 was floating between the emitters so that the common mode would see no
emitter feedback, but Rcm puts 2 Rcm (about 760 ohm) in series with each LB
for the common mode, far more than it can overcome, and the common-mode rows
of the sign-off run confirm it without C2. Without the band step and C2 the
core's net R_NEG at slow_hot rose from 3.0 to 6.9 ohm (core bench).

The band then had to fit slow_hot's top and fast_cold's bottom with one
curve: f(0.2 V) at slow_hot was 77.20 GHz and f(1.6 V) at fast_cold 76.71 GHz,
0.71 GHz short. A larger varactor (1.33 and 1.5 times) widened the span by
less than 0.3 GHz, because it brings its own fixed capacitance. Two changes
closed it, each checked with hand-run tune points on the extracted core:

- The late segments' gate DC moved from 0.4 to 0.2 V, so both segments are
  deeper in inversion at 1.6 V: f(1.6 V) fell by 0.26 GHz at fast_cold.
- C1 grew from 97 to 123 fF (9 um), which couples more of the varactor into
  the tank. The base and emitter tracks moved out by 0.5 um to make room.

With LB at 55.7 pH the hand-run points gave 77.42 GHz at slow_hot and 0.2 V
and 75.69 GHz at fast_cold and 1.6 V. After the base bias moved to 0.95 vdd
(see Design failures), LB at 55.2 pH gives 77.29 and 75.65 GHz there
(hand-run points, 3 ns). The core's net R_NEG at slow_hot is
4.39 ohm against the row's 4.26 in the final design (core bench, bases at
0.95 vdd, LB 55.2 pH), so C1 cannot grow further without more current. The drawn core measures 6013 um2 and holds 213 fF of wiring in all
(``signoff run signoff/core.toml``).

C1 at the R_NEG peak
--------------------

The specification sizes C1 where R_NEG peaks at 76.5 GHz. Three attempts were
made, all at tt with hand-run decks unless a bench is named.

- Attempt 1 (first cut) is under Design failures: C1 at the 10 fF peak spans
  0.8 to 1.8 GHz in transients.
- Attempt 2 moves each varactor branch's coupling capacitor from its emitter
  to its base, with C1 at the 9.8 fF peak and the five-times gate resistors
  (schematic). A core .ac deck, built as the c1 bench builds it, gives a net
  resistance at resonance of +3.8, +5.1 and +7.9 ohm at 0.2, 0.9 and 1.6 V with
  LB retuned, against -3.1 ohm for the design at 1.6 V. Whole-VCO transients
  do not start within 3 ns at any of the three voltages. On the base the
  varactor's loss lands on the high-impedance tank. This repeats the review's
  finding.
- Attempt 3 keeps the varactor on the emitters and moves the peak up toward a
  C1 that still tunes. A pair of 6 mA per side, a doubled varactor or a 4 um
  C2 leave the c1 bench's peak at 9.8 fF. A 6 um C2 moves it to 18.9 fF, and a
  floating capacitor C3 between the bases to 24.6 fF (10 fF) or 38.3 fF
  (20 fF), because base capacitance lowers the tank reactance at every C1.
  With C1 at those peaks the steep span from 0.9 to 1.6 V is -0.08, 0.64 and
  1.29 GHz, against 4.93 GHz for the design (tune point decks, schematic, LB
  set near the band).

The large-signal span follows C1 itself, which must be large against the
pair's Cpi of about 36 fF. So ``c1_sizing`` stands out of reach after three
attempts. Its best figure is the design's own ratio (C1 and its wiring against
the peak of the extracted core, from the c1 bench of the sign-off run).

Crossings
---------

Each block's shortest bench was run once, outside CI, at six crossings of the
specification's ranges, with the drawn core extracted: the core bench of
``crossings/core.toml`` (net R_NEG at 0.9 V), the bias and c1 benches of
``crossings/vco.toml``, and hand-run tune points at 0.2 and 1.6 V (3 ns from
the operating point, 50 periods from 2.2 ns) for the band edges. The tune
points ran before the base bias moved from 0.92 to 0.95 vdd; the benches ran
after.

.. list-table::
   :header-rows: 1

   * - crossing
     - f at 0.2 / 1.6 V (GHz)
     - net R_NEG (ohm)
     - tail DC Vce (V)
     - result
   * - slow_cold_hv: ss, wcs, -40 C, 1.89 V
     - 78.13 / 72.49
     - 10.9
     - 0.71
     - band covered, rows met
   * - fast_hot_lv: ff, bcs, 125 C, 1.71 V
     - 80.87 / 74.43
     - 14.7
     - 0.71
     - band covered, rows met
   * - passive_slow: res and cap wcs, mos_ff, hbt_bcs, 125 C, 1.71 V
     - 79.44 / 71.81
     - 10.8
     - 0.71
     - band covered, rows met
   * - passive_fast: res and cap bcs, mos_ss, hbt_wcs, -40 C, 1.89 V
     - 79.68 / 74.98
     - 14.3
     - 0.72
     - band covered, rows met
   * - mos_ss_hbt_bcs: fast_cold with mos_ss
     - 80.94 / 76.61
     - 28.1
     - 0.77
     - band missed by 0.61 GHz at the bottom
   * - mos_ff_hbt_wcs: slow_hot with mos_ff
     - 77.31 / 69.85
     - 2.4
     - 0.63
     - band covered; R_NEG under the core row's 4.26 ohm, though it
       oscillates (-2.6 dBm at 1.6 V)

c1_rneg, c1_ceff and c1_optimum were met at every crossing. Both misses are
MOS corners crossed with the opposite HBT corner, which the kit keeps in
separate libraries. The first rests the band's bottom on the varactor's
threshold, the second takes the pair's gain with the varactor's loss. Neither
is mended, because the band has no margin left at fast_cold and C1 none at
slow_hot, and both stand in the pending list with their figures.

With LB at 54.21 pH, the base at 0.99 vdd and the benches at gear and 0.1 ps,
the two missing crossings were run again (``signoff sim`` of the tune bench
of ``crossings/vco.toml`` and the core bench of ``crossings/core.toml``).
mos_ss_hbt_bcs now runs 81.07 to 76.92 GHz and misses the band's bottom by
0.92 GHz. mos_ff_hbt_wcs runs 76.90 to 70.25 GHz, 102 MHz short of the top,
with -2.97 dBm at worst and 2.41 ohm of net R_NEG. The core bench at the other
four crossings gave 10.9 to 14.8 ohm. The other crossings' tune points were
not run again.

Noise seed
----------

ngspice devices are silent in transient, so the benches inject a seeded
trrandom current into each base. A hand-run .noise deck at tt gave 66 pA/rtHz of
short-circuit current at a base, with every device's noise included.
Injected as a 150 uA source sampled every 0.1 ps, it made 25-period counts
wander by 30 to 90 MHz, about ten times what the tank's phase noise allows.
The seed is now the thermal noise of the tank loss alone, 232 ohm per side at
tt (from the noise bench's tank .ac), which is sqrt(4kT / 232 ohm) = 8.5 pA/rtHz, or 19 uA sampled every 0.1 ps.

trrandom keeps a breakpoint at every sample for the whole run, after the seed
has faded out, and each breakpoint restarts the integrator. That doubled the
CPU time of every transient and could hold the period on a multiple of
0.1 ps. The tune, pushing and agreement benches and the fit's driven runs now
start from a kick instead (1 mA for about 2 ps at 10 ps, differential on the
bases, the same at every corner). The startup bench keeps a seed for the
start-up it measures, at the same density at the carrier but sampled more
coarsely: 8.5 uA every 0.5 ps in the supply-step runs and 6 uA every 1 ps in
the common-mode run (sigma = sqrt(4kT/R / (2 ts)), with a sinc^2 loss of 2%
at 77 GHz for 1 ps). Its op-started probe and reference runs start from kicks
of 0.1 and 2 fC. A seed sampled every 1 or 2 ps stopped the supply-step run
at slow_cold with timestep too small in a tail HBT, 0.34 to 0.43 ns into the
run, so those runs keep 0.5 ps.

Varactor gate bias
------------------

The gate resistors are now 1.6 kohm (early segment) and 2.2 kohm (late
segment). A hand-run deck of the lone varactor with its varactor_bias steps
both emitters by 0.6 V in 5 ps and watches the gates recover. The table gives
the time to the first 1/e and, in parentheses, the time constant of the tail
(from 1/e to 1/e^3), in ns.

.. list-table::
   :header-rows: 1

   * - corner
     - early, 0.2 V
     - early, 1.6 V
     - late, 0.2 V
     - late, 1.6 V
   * - tt
     - 0.32 (0.36)
     - 0.40 (0.46)
     - 0.33 (0.51)
     - 0.37 (0.59)
   * - slow_hot
     - 0.39 (0.43)
     - 0.47 (0.53)
     - 0.40 (0.61)
     - 0.44 (0.69)
   * - slow_cold
     - 0.38 (0.42)
     - 0.46 (0.52)
     - 0.39 (0.59)
     - 0.42 (0.68)
   * - fast_cold
     - 0.27 (0.30)
     - 0.34 (0.39)
     - 0.27 (0.42)
     - 0.32 (0.50)

The late segment's tail is slow because both late gates share the decoupled
divider of varactor_bias (0.6 pF, then on 444 ohm, now on 222 ohm), which
takes up their charge. The table was measured with the 0.4 V divider.
The plan's 0.15 ns is no longer met, so the benches wait instead. The tune and
pushing benches take 0.7 ns, the slowest tail at slow_hot, for every corner:
the amplitude must have settled by 2 ns, and the count starts five time
constants later, at 5.5 ns, in 6.3 ns runs. Each point checks that the base
amplitude at 1.8 to 2 ns is within 3% of the amplitude in the count, and
prints no band figures and no pout if it is not.

Op-started hand runs of the tune deck at slow_hot (schematic, band step off) show the
margin. At 1.425 and 1.6 V the base amplitude reached 95% of its final value
near 1.3 ns and was within 0.1% of it from 1.5 ns, and the frequency moved by
17 MHz between 1.5 and 3.5 ns and by less than 1 MHz after that.

Common-mode case
----------------

The startup bench's common-mode case seeds both bases with one current and
keeps the seed on, so its common mode settles at the seed's level (about 2 mV
peak to peak) rather than dying out. The row ``startup_cm_seed`` asks that it
grow by no more than 6 dB between 0.15 to 0.3 ns and 0.45 to 0.6 ns; an
unstable common mode would grow by tens of dB in that time. The bases are tied
in this case only. Without the tie, numerical asymmetry alone started the
differential mode at fast_cold within 0.45 ns (2.7 V peak to peak), and its
second harmonic read as 37 dB of common-mode growth.

Start-up bench
--------------

The startup bench steps the supply at 0.9 V and at the tuning voltage with
the least gain margin, and t90_ns is the worse of the two. The bench finds
that voltage itself: it runs each grid point above 0.9 V for 0.5 ns from the
operating point and takes the one with the lowest base amplitude at the end.
A weak point is still growing there and a strong one has settled lower, so
both read low. Below 0.9 V the varactor is depleted and its Q is highest.
Four such runs cost about as much as one reference run. From ``signoff sim
signoff/vco.toml startup`` at tt and slow_hot, on the schematic with the band step of that time at code 0:

.. list-table::
   :header-rows: 1

   * - corner
     - base amplitude at 0.5 ns, 1.075 / 1.25 / 1.425 / 1.6 V (V pp)
     - chosen
     - t90 at 0.9 V and at the chosen voltage (ns)
   * - tt
     - 2.46 / 2.11 / 1.90 / 1.83
     - 1.6 V
     - 0.62 and 0.79
   * - slow_hot
     - 0.30 / 0.046 / 0.026 / 0.036
     - 1.425 V
     - 0.99 and 1.57

Each reference amplitude comes from a 1.5 ns op-started run and counts only if
the output peak over its last 0.3 ns is within 3% of the peak over the 0.3 ns
before. A supply-step run stops at the first time point after 1.5 ns, the span
of the datasheet's plot, where the output exceeds 90% of that amplitude, and
lasts at most 2.5 ns. If it never gets there, or the reference did not settle,
t90_ns prints no value. In the runs above the two windows agreed within
0.06%. The same reference runs give the base common mode against the
differential mode, peak to peak (cm_pp_ratio_db) and at the fundamental
(cm_fund_ratio_db), the worse of the two voltages. The mismatch_cm row holds
the fundamental ratio to the cm_ratio bound of -20 dB under the eight
mismatch samples of startup_mismatch, because mismatch converts the
differential mode into common mode at the fundamental, where the peak-to-peak
ratio would hide it under the second harmonic.

The probes and references now start from a kick, and the references run
1.5 ns instead of 2 ns; the worst change over a reference's last window was
0.40% (slow_cold). With the seeds of the Noise seed section a run costs 240
to 259 CPU seconds at each corner instead of about 780, of which about 100 s
went to a control loop that wrote the waveform file and now goes to
``interpolate``. On a start-up from noise t90 is one random draw: at slow_hot
and 1.25 V it reads 1.19 ns with the seed sampled every 0.1 ps, 1.17 ns at
2 ps and 1.36 ns at 0.5 ps (``signoff sim``, trapezoidal, 50 fs). The bench
keeps trapezoidal integration at 50 fs and the default tolerance, because it
judges amplitudes and at gear and 0.1 ps the supply-step run stopped at
slow_hot with timestep too small in a varactor at its first step.

Tank model
----------

model/tank.va holds one side of the tank twice, base and emitter, with the
equations of the design: LB with its series loss, a fixed base load, C1 with the
pair's charge, the pair's current as a held cubic (i = g1 v - g3 v^3, followed
up to its flat points and held there, because past them its slope turns
negative and the follower runs away), a first-order lag of the collector
current (taud), the tail, and two varactor segments per side. Each segment has
its coupling capacitor, a gate node with its wiring capacitance and gate
resistor, a channel charge Q(v_sg, v_bs) with a threshold that follows the body
bias, a bias-dependent channel conductance and a depletion term in v_gb. The
charge is three smoothed steps on a flat part, integrated in closed form, so
the model stays charge-conserving. The well is on the vdd port, so the model
sees pushing.

The fit (model/fit.tcl) takes, at the corner:

- a two-dimensional .ac sweep of one varactor unit (v_sg from -0.6 to 2.2 V,
  v_bs from 0 to 2 V) at 76.5 GHz, whose real and imaginary parts give the
  capacitance and the channel conductance;
- the coupling capacitors and gate resistors alone;
- the core's operating point with the real inductors, and its two-port
  admittance per side at 15 tuning voltages, with the bases and emitters held
  at their operating voltages;
- a driven large-signal run: the bases driven in antiphase at 76.5 GHz with
  nine amplitudes from 0.2 to 1.0 V at 0.2, 0.9 and 1.6 V tuning, with the
  emitters, varactors, tail and buffer free.

The two-port gives the base load, the base-emitter branch, gm and its phase
directly. The emitter network is fitted to it with the varactor equations in
place (0.19 mS rms at tt). The driven run fixes g3 and four terms that grow
with the squared base and emitter amplitudes, read through a low-pass, so
that they act on the fundamental and make no harmonics. They are fitted to the
point where the driven input conductance cancels the inductor's, in amplitude
and susceptance, at each of the three tuning voltages (0.15 fF rms at tt).
Last, the fixed base capacitance and its amplitude term are moved until the
model's own oscillation sits at the frequency where the transistors' driven
run balances the inductor, at the same three voltages (within 30 MHz at tt
and slow_hot), because the model's harmonics pull it 0.3 to 0.5 GHz below
its own balance.

The large-signal capacitance at the bases grows by 9 to 11 fF from 0.2 to
0.8 V of drive at 0.2, 1.0 and 1.6 V tuning (tt, hand-run driven decks of the
extracted core), and the growth does
not follow the varactor, so it belongs to the base side: the pair's
base-collector junction, which is forward biased by up to 0.5 V at the top of
the swing, and the buffer's input. With the emitters held at RF the
base-emitter capacitance stays at 137 fF within 1 fF from 0.05 to 0.54 V of
v_be (hand-run driven deck, tt, 0.9 V), so the pair's diffusion charge (tau)
is left at zero.

Band of the fit
~~~~~~~~~~~~~~~

The model and agreement benches fit and judge the tank in the band that a PLL
calibration would choose at the corner. Each bench first counts the
transistors at 0.2 and 1.6 V in band 0, with the tune deck's step and timing,
and takes band 1 when the mean of the two counts lies above the tune deck's
``bandsplit`` (77.7 GHz). The fit's core decks then drive the varactor bias's
band pin from gnd or vdd through 1 kohm, as the other benches do.

The band switch only moves the late varactor gates' DC, so the model needs no
term of its own for it. The fit reads the gates' DC from the operating point
of its own band (0.2 V in band 0, gnd in band 1), and the model's decks and
the chirp take the same band, which the fit writes beside its card
(band.txt). In band 0 the agreement bench takes the two counts as the ends of
its curve, and in band 1 it runs all nine points.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows ask for 150 MHz and 20% at every tuning voltage and interval. We
made these attempts, each compared at tt with the tune curve of the sign-off
run (LB 55.2 pH, model bench or hand-run fits):

1. The pair from a driven run with the emitters held, g3 from the describing
   function of the cubic, no large-signal base terms: 79.1 GHz at 1.0 V against
   77.4 GHz on the transistors (hand-run tune point), 1.7 GHz high.
2. Bases driven with the emitters free at 1.0 V, cubic base terms fitted over
   the driven amplitudes: +22 to +611 MHz over the nine voltages. The Kvco of
   the steep intervals agreed within 18%.
3. Cubic base and emitter terms over three tuning voltages: -248 to +403 MHz,
   and Kvco 37% low between 0.725 and 0.9 V.
4. The same terms fitted to the oscillation point instead of the whole driven
   curve: -923 to -144 MHz.
5. Amplitude terms through a low-pass in place of the cubic terms: -680 to
   -54 MHz.
6. With the tune bench's tuning ramp and gate holds in the driven run:
   -517 to +47 MHz at tt, -560 to +470 MHz at slow_cold, +60 to +170 MHz at
   slow_hot, -140 to +470 MHz at fast_cold and -1220 to -290 MHz at fast_hot
   (model bench, ``signoff sim``, against the sign-off run's tune curves).
7. Attempts 2 to 6 took their driven fundamentals from ngspice's ``meas
   integ``, which proved wrong for the model (see Design failures). With the
   fundamentals integrated by the fit, LB at 55.45 pH and the model at tight
   tolerance, the model reads 78.47 GHz at tt and 0.2 V, about 0.76 GHz under
   the transistors, and 76.67 GHz at slow_hot, 0.47 GHz under (hand-run fits,
   against hand-run tune points and the sign-off curves moved by the LB
   change).
8. The final fit adds the calibration to the transistors' balance: 78.78 GHz
   at tt and 0.2 V and 76.56 GHz at slow_hot, because the transistors
   themselves oscillate 0.4 to 0.6 GHz above the balance of their driven
   fundamental at the flat end.

The transistors' offset from their own balance comes from their harmonics,
which the driven run, with its bases forced to a sine, cannot show. Driving
the core at the oscillation frequency instead of 76.5 GHz (tt, 0.2 V, hand-run)
still left 0.26 to 0.28 GHz of it, with the balance taken without the
inductor's series loss. No fit of the fundamental can carry that, so
model_frequency stays out of reach. The agreement bench's sign-off figures are
in the README.

Those offsets were measured at the old setting (trapezoidal, 50 fs, reltol
1e-3, noise seed). At the benches' new setting (gear, 0.1 ps, reltol 1e-4,
kick, count from 2 ns) the agreement bench prints the free-running
transistors against the balance of their own driven run at the fit's three
drive voltages (CI run, extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - free-running minus driven balance at 0.2 / 0.9 / 1.6 V (MHz)
   * - tt
     - -7 / -136 / +77
   * - slow_cold
     - +9 / -184 / +21
   * - slow_hot
     - +268 / +318 / -71
   * - fast_cold
     - -497 / -484 / -7
   * - fast_hot
     - -53 / -159 / +233

The systematic 0.4 to 0.6 GHz at the flat end is gone. What is left changes
sign from corner to corner and is of the size of the setting's own error
against the converged reference (up to 0.4 GHz at 0.2 V), so it cannot be
told apart from the VBIC fault until the transistor points converge.

On the flat intervals below about 0.7 V the transistors' frequency changes by
0 to 50 MHz. The agreement bench counts those ends over 250 periods, but the
count's own error (the change counted in the first halves against the
second, and the spread of 25-period groups) stays above 5% of the change on
the first interval at tt and on the first three at slow_cold, so the bench
prints no Kvco error there. Longer counts did not help, because the frequency
wanders by about 1 MHz between groups (hand-run 12 ns points at tt).

Kvco ratio and the varactor-bias slip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench sweeps its curve in 0.02 V steps across the band. Before the
fit's fundamentals were corrected its Kvco ratio across 76 to 77 GHz was 1.23
at tt, 1.36 at slow_cold, 2.11 at slow_hot, 1.42 at fast_cold and 1.10 at
fast_hot (``signoff sim``, LB 55.2 pH). slow_hot is highest because the top
of its band sits at the knee of the curve. With the final fit the model's
curve at slow_hot stops at 76.56 GHz, under the band's top, so the ratio has
no value there and the row stays open; the transistors' own hand sweep gave
2.38 there.

The band is carried by the early segment, whose gate returns to gnd inside
the core, so the late segment's gate voltage moves the ratio little. With
vgate held at 0, 0.2, 0.4, 0.6, 0.8, 1.0 and 1.6 V the model's ratio stayed
between 1.08 and 1.31 at tt and between 1.76 and 2.05 at slow_hot (hand-run
model sweeps with the earlier tt and slow_hot fits), so no slip in
varactor_bias can move it past 3 at those corners. The planted slip exchanges
the divider's taps. The late segment then never inverts, and at fast_cold the
model's curve stops at 77.0 GHz at 1.6 V, so the ratio across the band has no
value there. Because the row already fails at slow_hot, the slip turned no
passing row into a failing one and was not caught.

The slip is now aimed at the bias bench, which prints the late gates' DC at
the operating point (row ``late_gate_dc``, 0.1 to 0.3 V). The late segment
must invert about 0.2 V after the early one, whose gate sits at gnd. Below
0.1 V the two onsets merge, and above 0.3 V the late segment is too shallow
in inversion at 1.6 V to hold the band's bottom at fast_cold. The bias bench
(``signoff sim``, extracted core) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - late gate DC (V)
     - with the taps exchanged (V)
   * - tt
     - 0.200
     - 1.594
   * - slow_cold
     - 0.189
     - 1.516
   * - slow_hot
     - 0.182
     - 1.522
   * - fast_cold
     - 0.219
     - 1.664
   * - fast_hot
     - 0.209
     - 1.673

The bias bench is an operating point, so the fault costs seconds instead of
the five model fits it cost on kvco_ratio, which keeps no fault until it is
met.

Pair saturation
---------------

At the peak of the base swing the pair's collector junction is forward
biased. The bases sit near 0.95 vdd and the collectors at vdd, so a swing of
1.49 V pp per side at tt lifts the base 0.57 V above the collector. The card
linearises its collector depletion charge above 0.45 V and turns on its epi
charge there, so the amplitude is limited by saturation. The row
``vbc_peak`` holds the pair's peak base-to-collector voltage to at most 0.4 V
at every corner.

We measured with hand-run copies of the tune deck (extracted core, LB
55.45 pH, base bias 0.95 vdd, before the benches moved to gear). The noise seed is replaced by a kick (a 2 ps, 1 mA differential
current pulse at 10 ps on the bases), reltol is 1e-4 with a 50 fs maximum step,
and one 50-period count starts at the first crossing after 2 ns. The design
gives:

.. list-table::
   :header-rows: 1

   * - corner
     - vtune (V)
     - f (GHz)
     - Vbc peak (V)
     - lowest tail Vce (V)
     - pout (dBm)
     - lowest pair Vce (V)
     - base swing (V pp)
   * - tt
     - 0.2
     - 79.31
     - 0.573
     - 0.233
     - 2.83
     - 0.547
     - 1.494
   * - tt
     - 1.6
     - 73.41
     - 0.417
     - 0.440
     - 2.13
     - 0.698
     - 1.107
   * - fast_cold
     - 0.2
     - 80.96
     - 0.684
     - 0.288
     - 4.75
     - 0.467
     - 1.685
   * - fast_cold
     - 1.6
     - 75.87
     - 0.503
     - 0.532
     - 4.15
     - 0.634
     - 1.262
   * - slow_cold
     - 0.2
     - 79.13
     - 0.523
     - 0.161
     - 1.18
     - 0.634
     - 1.313
   * - slow_cold
     - 1.6
     - 72.17
     - 0.380
     - 0.302
     - 0.39
     - 0.794
     - 0.994
   * - slow_hot
     - 0.2
     - 77.05
     - 0.333
     - 0.294
     - -0.68
     - 0.691
     - 1.027
   * - slow_hot
     - 1.6
     - 70.61
     - 0.187
     - 0.437
     - -2.19
     - 0.829
     - 0.691

Note that in these settings the design misses ``tail_vce`` at slow_cold
(0.161 V at 0.2 V), where the CI run at reltol 1e-3 gives 0.201 V.

Two rows bound the swing from both sides. With the base at Vb and a swing of
Ab per side, the vbc_peak row needs Vb + Ab <= vdd + 0.4 V. The tail needs
Vb - Vbe - Vdeg - n Ab >= 0.2 V, where n is the emitter's share of the base
swing (0.67 at slow_cold). At slow_cold, with Vbe at 0.94 V and 62 mV across
the tail's degeneration, the two meet at Ab = 0.55 V, 1.1 V pp per side
against the design's 1.31 V pp, with the base at 1.56 V (0.91 vdd). Any design
that meets both rows therefore swings less at slow_cold, whatever sets the
amplitude.

The current-limited amplitude is about n I1 Rp. With I1 at 1.5 to 2 times the
4.5 mA per side, n = 0.65 and the 232 ohm of tank loss at one base at tt, it
comes to 1.0 to 1.4 V, well above the 0.74 V at which the collector junction
holds the swing at tt. The junction, not the current, sets the amplitude, and
the current-limited amplitude has to fall to about 0.55 V before the row can
be met. A probe at fast_cold and 0.2 V with the base bias near 0.90 vdd
agreed. The base fell by 79 mV, the swing grew by 0.10 V pp, Vbc fell only
from 0.684 to 0.656 V and the lowest tail Vce fell from 0.288 to 0.206 V.

Attempt 1 lowers the tail current by a third (iref 1.5 mA). The swing at
fast_cold falls by 5% and Vbc stays at 0.655 V. At slow_hot the output at
1.6 V falls to -6.06 dBm, and the core's net R_NEG falls to 3.29 ohm
(rneg bench of the drawn core, ``signoff sim`` at slow_hot with iref 1.5 mA)
against 4.37 ohm for the design and the row's 4.26 ohm.

.. list-table::
   :header-rows: 1

   * - corner
     - vtune (V)
     - f (GHz)
     - Vbc peak (V)
     - lowest tail Vce (V)
     - pout (dBm)
     - lowest pair Vce (V)
     - base swing (V pp)
   * - tt
     - 0.2
     - 80.92
     - 0.553
     - 0.328
     - 2.61
     - 0.505
     - 1.412
   * - fast_cold
     - 0.2
     - 83.13
     - 0.655
     - 0.393
     - 4.55
     - 0.431
     - 1.594
   * - slow_cold
     - 0.2
     - 80.22
     - 0.534
     - 0.203
     - 1.17
     - 0.583
     - 1.316
   * - slow_hot
     - 0.2
     - 78.11
     - 0.329
     - 0.378
     - -0.87
     - 0.646
     - 0.972
   * - slow_hot
     - 1.6
     - 71.55
     - 0.073
     - 0.591
     - -6.06
     - 0.851
     - 0.402

Attempt 2 loads the tank with an ideal resistor between the bases, outside
the core, which lowers the current-limited amplitude without touching the
core's R_NEG. At fast_cold and 0.2 V, 1 kohm, 500 ohm and 300 ohm give Vbc
of 0.576, 0.472 and 0.325 V, base swings of 1.426, 1.181 and 0.855 V pp and
pout of 4.35, 3.73 and 2.07 dBm, so the row needs about 400 ohm there. At
slow_hot and 1.6 V the oscillation dies with 1 kohm. A resistor must
therefore be at least 2.5 times larger at slow_hot than at fast_cold. rsil,
with its +3100 ppm/K and its res corners, changes by only 2.2 times between
the two, so the attempt was not carried to the other corners.

Attempt 3 limits the swing outside the pair. A diode-connected npn13G2
(Nx = 1) from each base to an rppd divider near 0.6 vdd held Vbc to
0.380 V at fast_cold and 0.2 V. Its rectified current pulled the base down
by 0.32 V through Rcm, while the swing stayed at 1.656 V pp, and the lowest
tail Vce fell to 0.076 V. Two anti-parallel diode-connected npn13G2 (Nx = 1)
between the bases carry no DC and leave the bias alone. With LB unchanged
they give:

.. list-table::
   :header-rows: 1

   * - corner
     - vtune (V)
     - f (GHz)
     - Vbc peak (V)
     - lowest tail Vce (V)
     - pout (dBm)
     - lowest pair Vce (V)
     - base swing (V pp)
   * - tt
     - 0.2
     - 76.55
     - 0.385
     - 0.377
     - 1.69
     - 0.688
     - 1.025
   * - tt
     - 1.6
     - 69.89
     - 0.332
     - 0.480
     - 1.32
     - 0.756
     - 0.914
   * - fast_cold
     - 0.2
     - 80.63
     - 0.431
     - 0.462
     - 3.41
     - 0.658
     - 1.086
   * - fast_cold
     - 1.6
     - 73.15
     - 0.384
     - 0.578
     - 3.05
     - 0.718
     - 0.991
   * - slow_cold
     - 0.2
     - 74.49
     - 0.393
     - 0.234
     - 0.40
     - 0.743
     - 1.017
   * - slow_cold
     - 1.6
     - 68.01
     - 0.330
     - 0.325
     - 0.03
     - 0.827
     - 0.883
   * - slow_hot
     - 0.2
     - 72.06
     - 0.239
     - 0.366
     - -1.45
     - 0.759
     - 0.799
   * - slow_hot
     - 1.6
     - 66.60
     - 0.115
     - 0.482
     - -3.85
     - 0.872
     - 0.527

vbc_peak is met except at fast_cold and 0.2 V (0.431 V), and tail_vce
recovers at slow_cold. The band is lost, because the limiter moves the
corners apart. slow_hot's top falls by 5.0 GHz and fast_cold's bottom by
2.7 GHz, so 77 GHz at slow_hot needs the curve raised by 6.9% while 76 GHz at
fast_cold allows 3.9%, and no LB covers both, by about 2.2 GHz. The
phase-noise estimate would also be worse, because its carrier power follows
the swing (3.3 dB less carrier at tt and 0.2 V, an estimate, since the noise
bench was not run).

The row stays open after these three attempts. The collector junction holds
the swing, slow_hot has no gain to spare for less current or a loaded tank,
and the pair's frequency follows its amplitude (fast_cold at 0.2 V rose from
80.96 to 87.70 GHz as the swing fell from 1.69 to 0.85 V pp), so any
amplitude control moves the band edges by GHz and LB must be set again on the
new design.

The base bias has since moved up to 0.99 vdd for the tail's headroom at
slow_cold (Design failures), which raises the peak base-collector voltage by
about 60 mV at slow_cold (0.520 to 0.582 V at 0.2 V, hand-run at the benches'
setting), so the row moves further from its limit.

Simulator settings
------------------

The transistors' frequency in ngspice 45 depends on the maximum time step
because of a fault in ngspice's VBIC model. The model's quasi-saturation
part holds an epi charge on the extrinsic side, qco times Kbcx, between the
internal base and the extrinsic collector node. Every other charge of the
model is loaded as its companion current minus geq times its branch voltage,
but this one is loaded with the companion current alone. At a converged time
point an extra current of ag0 times Cbcx times Vbcx then flows from the base
to the collector, where ag0 is the integration coefficient (2/h for the
trapezoidal rule and 1.5/h for second-order gear at a step h) and Cbcx is the
charge's capacitance. The extra current grows as the step shrinks, and it is
only large where Kbcx is large, that is where the extrinsic base-collector
junction is forward biased. The pair's base rises above vdd at every peak of
its swing, so the pair runs into it on every cycle. We found the missing term
by reading the VBIC load routine of ngspice's source, where it is the same in
a 2015 snapshot and in the current development version, so ngspice 45 has it
too, and confirmed it with the runs below. We did not change ngspice. The
same routine leaves the cross terms of Qbe and Qbep against Vbci, and of
every charge against the thermal node, out of the transient Jacobian, which
slows Newton but does not move its solution. No current is computed from a
value of the previous time point.

The figures in this section come from hand-run decks that are not kept in the
repository. The full circuit is a copy of the tune deck (extracted core) with
one tuning point and the noise seed replaced by a 2 ps current kick of 1 mA
into the bases at 10 ps. The frequency is counted over 50 periods from 5.5 ns,
as in the tune bench. CPU times are user plus system seconds of one core.

Symptoms
~~~~~~~~

- At tt and 0.55 V the full circuit reads 79.075 GHz at reltol 1e-3 and
  79.279 GHz at 1e-5 (trapezoidal, 50 fs), and 79.556 GHz at 1e-5 and 25 fs.
  A tighter tolerance raises the frequency as a smaller step does, because the
  step control then takes smaller steps near the peaks of the swing.
- A lone npn13G2 (Nx = 1, self-heating off) held by constant sources at
  Vbe = 0.95 V and Vce = 0.2 V cannot start a transient. ngspice stops with
  timestep too small at the first time point, trapezoidal or gear, at reltol
  1e-3 or 1e-6, although the operating point solves. At Vce = 0.4 V and above
  it runs. A copy of the card with qco = 0 or gamm = 0 starts at
  Vce = 0.2 V. This fits the stop that a trapezoidal maximum step of 0.1 ps
  met at slow_cold (Design failures).

Narrowing it down
~~~~~~~~~~~~~~~~~

The smallest oscillator that shows it is the pair alone: two npn13G2 halves
per side with self-heating off, C1 as a plain 123 fF capacitor, 80 fF from
each emitter to ground, ideal 4.5 mA tail sources, LB with its series loss,
300 ohm to an ideal 1.71 V base bias and 10 fF on each base. It oscillates near
80.7 GHz with the base 0.73 V above vdd. It is counted over 50 periods from
1.5 ns at tt and reltol 1e-5. Copies of the model card with one term switched
off (scratch copies, never used by a bench) gave:

.. list-table::
   :header-rows: 1

   * - pair alone
     - f at 100 / 50 / 25 / 12.5 / 6.25 / 3.125 fs (GHz)
     - what it showed
   * - kit card, trapezoidal
     - 80.640 / 80.724 / 80.841 / 80.972 / 81.088 / 81.225
     - rises by 0.12 to 0.14 GHz per halving, the differential base swing from
       3.42 to 3.60 V pp
   * - kit card, gear
     - \- / 80.679 / 80.789 / 80.908 / - / -
     - the same rise
   * - kit card, reltol 1e-6
     - \- / - / 80.848 / 80.993 / - / -
     - not a tolerance effect
   * - qco = 0
     - 80.525 / 80.545 / 80.517 / 80.536 / 80.571 / 80.677
     - flat within 30 MHz from 100 to 12.5 fs
   * - gamm = 0
     - \- / 80.397 / 80.376 / 80.392 / 80.438 / 80.550
     - flat within 25 MHz from 50 to 12.5 fs
   * - qco = 1e-19 C
     - 80.541 / 80.568 / 80.563 / 80.588 / - / -
     - the rise scales with qco
   * - qco = 1e-20 C
     - 80.526 / 80.547 / 80.542 / 80.559 / - / -
     - the rise scales with qco
   * - isp = 0, cjcp = 0, ikr = 1 A, xtf = 0 or tr = 0
     - each rises by 0.09 to 0.17 GHz per halving from 50 to 12.5 fs
     - the substrate transistor, high injection and transit-time modulation
       are not the cause
   * - kit card, emitter load 110 fF (base 0.64 V above vdd)
     - \- / 75.328 / 75.378 / 75.416 / - / -
     - a smaller swing rises less
   * - kit card, emitter load 150 fF (base 0.54 V above vdd)
     - \- / 70.996 / 71.006 / 70.998 / - / -
     - converged within 10 MHz

Both qco and gamm are needed because Cbcx is qco times the slope of Kbcx, and
Kbcx only varies when gamm is not zero. Below 12.5 fs both copies also start
to rise, by 35 to 110 MHz per halving at 6.25 and 3.125 fs, which we have not
explained and which lies far below the steps any bench can afford.

A lone pair half (two npn13G2, self-heating off, collectors on an ideal
1.8 V) was then driven with the pair's own base and emitter voltages,
recorded at 12.5 fs and rebuilt from their first twelve harmonics at
80.97 GHz as smooth sources, so that the drive is exactly the same at every
step. The table gives the quadrature part of the collector current's
fundamental and the base's mean current over 20 periods.

.. list-table::
   :header-rows: 1

   * - card
     - Ic fundamental at 100 / 50 / 25 / 12.5 / 6.25 fs (mA)
     - mean Ib at 100 / 50 / 6.25 fs (uA)
   * - kit (qco = 1e-18 C)
     - -6.554 / -6.525 / -6.472 / -6.388 / -6.268
     - 35 / 48 / 163
   * - qco = 0
     - -6.590 / -6.592 / -6.592 / -6.590 / -6.587
     - 19 / 18 / 20
   * - qco = 1e-19 C
     - -6.586 / -6.585 / -6.577 / -6.562 / -6.533
     - 20 / 21 / 45
   * - qco = 1e-17 C
     - -6.357 / -6.226 / -6.058 / -5.852 / stops
     - 125 / 182 / -

With the kit's card the driven device loses 4% of its fundamental collector
current and gains a base current nine times larger between 100 and 6.25 fs,
while the copy without the epi charge holds its current within 0.1%. The
deviation depends on qco over h alone (1e-19 C at 12.5 fs matches 1e-18 C at
100 fs, and 1e-18 C at 12.5 fs matches 1e-17 C at 100 fs), which is what the
missing term predicts. The epi charge's own physical effect at the kit's
1e-18 C is therefore below what these runs resolve, about 0.1% of the
fundamental, and a copy of the card with qco = 0 is a converged reference for
what a correct VBIC would give. In the same driven test, avalanche off
(avc1 = 0) leaves the currents unchanged, and with tr, tf, xtf, cjc, cje or
cjcp at zero the step dependence stays.

Attempts
~~~~~~~~

We made three attempts at a setting that converges with the kit's card.

.. list-table::
   :header-rows: 1

   * - attempt
     - circuit and setting
     - f (GHz)
     - result
   * - 1, integration method against a stiff epi node
     - pair alone, gear; gear with maxord = 1; trapezoidal with xmu = 0.3;
       at 50 / 25 / 12.5 fs
     - 80.679 / 80.789 / 80.908; 80.820 / 80.782 / 80.832; 80.737 / 80.792 /
       80.893
     - the rise stays, and backward Euler damps the swing
   * - 2, step control and tolerances
     - pair alone, trtol = 1; bypass = 0 with chgtol = 1e-18, abstol = 1e-15,
       vntol = 1e-8; reltol 1e-6; at 50 / 25 fs
     - 80.724 / 80.841; 80.728 / 80.843; 80.848 at 25 fs
     - no change
   * - 3, a smaller ag0: gear (1.5/h) at 100 fs
     - full circuit, tt, 0.55 V, reltol 1e-5
     - 79.035 (kit card), 78.858 (qco = 0)
     - the error against the reference falls from +383 MHz (trapezoidal,
       50 fs) to +139 MHz but does not vanish

Full circuit at tt and 0.55 V, self-heating on:

.. list-table::
   :header-rows: 1

   * - card
     - method
     - reltol
     - max step
     - f (GHz)
     - CPU (s)
   * - kit
     - trapezoidal
     - 1e-3
     - 50 fs
     - 79.075
     - 115
   * - kit
     - trapezoidal
     - 1e-5
     - 50 / 25 fs
     - 79.279 / 79.556
     - 153 / 282
   * - kit
     - trapezoidal
     - 1e-5
     - 100 fs
     - 79.113
     - 87
   * - kit
     - gear
     - 1e-5
     - 100 fs
     - 79.035
     - 121
   * - qco = 0
     - trapezoidal
     - 1e-5
     - 50 / 25 fs
     - 78.896 / 78.909
     - 164 / 289
   * - qco = 0
     - trapezoidal
     - 1e-4
     - 50 fs
     - 78.904
     - 134
   * - qco = 0
     - gear
     - 1e-5
     - 100 fs
     - 78.858
     - 105
   * - qco = 0, self-heating off
     - trapezoidal
     - 1e-5
     - 50 fs
     - 79.051
     - 138

The reference converges. Half the step moves it by 13 MHz and a tenth of the
tolerance by 8 MHz. Gear at 100 fs reads it 38 MHz low, which is the
truncation error of the tank at that step.

Setting and band-setting points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No setting converges with the kit's card while the pair's base-collector
junction conducts, because the error grows as the step shrinks. We take the
setting with the smallest ag0 that we found to run at every corner, which is
also the cheapest. It is gear (maxord 2), a maximum step of 0.1 ps and
reltol 1e-4, with no other options and with self-heating on. Switching
self-heating off (selft = 0) moves the reference by +155 MHz at tt and
0.55 V, far more than 20 MHz, so the benches keep it. A tune point of 6.3 ns
costs 68 to 85 CPU seconds at this setting against about 150 s at
trapezoidal, 50 fs and 1e-5.

The two band-setting points of every corner at that setting, at half the step
(gear, 50 fs, 1e-4) and at a tenth of the tolerance (gear, 0.1 ps, 1e-5),
with the qco = 0 reference (trapezoidal, 50 fs, 1e-5) and the setting's error
against it:

.. list-table::
   :header-rows: 1

   * - corner
     - vtune (V)
     - setting (GHz)
     - half step (GHz)
     - tenth reltol (GHz)
     - reference (GHz)
     - error of the setting (MHz)
     - CPU setting / half / tenth / reference (s)
   * - tt
     - 0.2
     - 79.022
     - 79.238
     - 79.107
     - 78.951
     - +71
     - 78 / 144 / 121 / 157
   * - tt
     - 1.6
     - 73.317
     - 73.394
     - 73.333
     - 73.373
     - -56
     - 68 / 123 / 87 / 143
   * - slow_cold
     - 0.2
     - 78.793
     - 79.049
     - 78.859
     - 78.405
     - +389
     - 82 / 174 / 117 / 155
   * - slow_cold
     - 1.6
     - 72.075
     - 72.145
     - 72.079
     - 72.097
     - -22
     - 69 / 137 / 76 / 146
   * - slow_hot
     - 0.2
     - 76.799
     - 76.992
     - 76.820
     - 76.647
     - +152
     - 70 / 155 / 104 / 170
   * - slow_hot
     - 1.6
     - 70.551
     - 70.600
     - 70.551
     - 70.581
     - -30
     - 75 / 161 / 89 / 155
   * - fast_cold
     - 0.2
     - 80.826
     - 80.911
     - 80.864
     - 80.873
     - -47
     - 85 / 174 / 149 / 174
   * - fast_cold
     - 1.6
     - 75.750
     - 75.838
     - 75.762
     - 75.809
     - -60
     - 83 / 149 / 105 / 158
   * - fast_hot
     - 0.2
     - 79.443
     - 79.818
     - 79.502
     - 79.060
     - +383
     - 78 / 168 / 103 / 183
   * - fast_hot
     - 1.6
     - 74.158
     - 74.284
     - 74.185
     - 74.192
     - -35
     - 78 / 157 / 90 / 164

Half the step moves the setting's figures by +49 to +375 MHz and a tenth of
the tolerance by 0 to +85 MHz, so the setting does not meet the 20 MHz
criterion, and its error has to be taken from the reference. Against the
reference it reads 22 to 60 MHz low at 1.6 V, which is mostly gear's
truncation error at 0.1 ps, and between 47 MHz low (fast_cold) and 389 MHz
high (slow_cold) at 0.2 V. The error at 0.2 V is largest at slow_cold and
fast_hot rather than at fast_cold, where the pair's base rises highest above
vdd. We have not traced this further. The tail mirror's HBTs also run near
Vce = 0.2 V in oscillation, where the lone device shows the fault. At half the
step the error at 0.2 V grows to between +38 and +757 MHz.

The reference converges at the band's edges as well. At half its step
(trapezoidal, 25 fs) it moves by +5 MHz at slow_cold, +6 MHz at slow_hot,
+12 MHz at fast_cold and +12 MHz at fast_hot (all at 0.2 V) and by +7 MHz at
fast_cold and 1.6 V, and a tenth of its tolerance (1e-6) moves slow_hot at
0.2 V by +10 MHz. The half-step runs cost 242 to 281 CPU seconds each and
the tenth-tolerance run 166 s.

On the reference, with LB at 55.45 pH, the top of the band at slow_hot is
76.647 GHz, 353 MHz under 77 GHz, and the bottom at fast_cold is 75.809 GHz,
191 MHz under 76 GHz. A change of LB moves both edges the same way, so no LB
covers the band at both corners on these figures. Raising slow_hot's top to
77 GHz would lift fast_cold's bottom to about 76.16 GHz (an estimate by
scaling, not a run).

The figures that the benches gave so far carry the same fault at their own
setting (trapezoidal, 50 fs, reltol 1e-3, with the noise seed). The seed's
breakpoints every 0.1 ps restart the integrator with small steps, which
raises ag0 and so the error, and they can hold the period on a multiple of
0.1 ps (slow_cold read 12.700 ps from 0.2 to 0.55 V and tt 12.800 ps at
0.9 V). Earlier hand-run points at reltol 1e-4 read 0.2 to 0.6 GHz above
1e-3, most likely for the same reason, since on the reference a tenth of
the tolerance moves the frequency by 8 MHz only. LB moved from 55.2 to
55.45 pH on those figures.

Conclusion:

- The step dependence is a fault of ngspice's VBIC, the missing geq times
  Vbcx term of the extrinsic epi charge, and not a property of the circuit.
  No setting of ngspice removes it with the kit's card.
- The benches should run gear, a maximum step of 0.1 ps and reltol 1e-4 with
  self-heating on, which costs 68 to 85 CPU seconds per tune point. Its
  figures are 60 MHz low to 389 MHz high at the band-setting points against
  the reference, as tabled above, and half the step would move them by up to
  375 MHz.
- LB and the band margin should be set on the reference column, not on the
  benches' figures.
- The fault acts only where an HBT's extrinsic base-collector junction is
  forward biased. The pair alone converged within 10 MHz with its base 0.54 V
  above vdd, so a design whose pair and tail stay out of that region would
  give converged figures with the kit's card.

Settings of the benches
~~~~~~~~~~~~~~~~~~~~~~~

The tune, pushing and agreement benches and the fit's driven runs use gear,
a 0.1 ps maximum step and reltol 1e-4 (``[spice]`` options and the decks'
maxstep), start from the kick and count 50 periods from 2 ns. The counts
from 1.5 ns that the halves allowed at tt and slow_hot left slow_cold's two
halves 10.9 MHz apart, and from 2 ns they agree within 3.1 MHz (tune bench,
``signoff sim``). A count from 2 ns still reads about 16 MHz low at slow_hot
and 0.2 V against one from 4.2 ns, because the top points creep upwards for
several nanoseconds. A tune point then costs 35 to 45 CPU seconds, and the
tune bench with its two half-step reruns about 7.5 CPU minutes a corner
(449 s at slow_cold).

The tank model's own decks set trapezoidal integration again, at a 0.1 ps
step. The model has no VBIC, and at that step the tank's trapezoidal error
is about 15 MHz low, the same at every tuning voltage. The startup bench
keeps trapezoidal integration at 50 fs (Start-up bench).

Band on converged figures
-------------------------

LB is set on the converged reference (the kit's card with qco = 0 in a scratch
copy, trapezoidal, 50 fs, reltol 1e-5, kick, 50 periods from 5.5 ns), at the
two points that bound the band: slow_hot at 0.2 V, the top, and fast_cold at
1.6 V, the bottom. These are hand-run copies of the tune deck with the
extracted core, not kept in the repository.

.. list-table::
   :header-rows: 1

   * - design
     - LB (pH)
     - slow_hot, 0.2 V (GHz)
     - fast_cold, 1.6 V (GHz)
     - margins, top and bottom (MHz)
   * - base bias 0.95 vdd
     - 55.45
     - 76.647
     - 75.809
     - -353, +191
   * - base bias 0.95 vdd
     - 55.06
     - 76.925
     - 76.090
     - -75, -90
   * - base bias 0.99 vdd
     - 55.06
     - 76.340
     - 75.437
     - -660, +563
   * - base bias 0.99 vdd
     - 54.66
     - 76.628
     - 75.727
     - -372, +273
   * - base bias 0.99 vdd
     - 54.21
     - 76.957
     - 76.056
     - -43, -56

LB moves both edges together by about 0.72 GHz per pH, so the spread between
slow_hot's top and fast_cold's bottom decides the band. It is 0.90 GHz with
the base at 0.99 vdd and 0.84 GHz at 0.95 vdd, short of the 1 GHz the band
needs. LB was 54.21 pH, where the two edges missed by about the same amount
(43 MHz at the top and 56 MHz at the bottom). The band switch widened the
spread (Band switch).


Band switch
-----------

On the converged reference the spread between slow_hot's top and fast_cold's
bottom was 0.88 GHz, so no LB covered the band (Band on converged figures). A
band step that gives the fast corners more capacitance than the slow ones
widens it. We tried three places for the step and kept the fourth. All
figures below are hand-run copies of the tune deck that signoff wrote at the
corner, on the reference (the kit's card with qco = 0, trapezoidal, 50 fs,
reltol 1e-5), one point each, the kick and 50 periods from 2 ns, with LB at
54.21 pH unless marked. These counts from 2 ns still creep by up to about
11 MHz (Counts from late in the run), far less than the differences the tables
compare. "Spread" is slow_hot's count at 0.2 V in band 0 less
fast_cold's at 1.6 V in band 1. The band needs 1.0 GHz of it, and a window of
0.3 GHz on each edge needs 1.6 GHz. R_NEG is the core rneg bench at slow_hot
in band 0 (row at least 4.26 ohm).

Switched capacitor on the bases, schematic devices added to the extracted core
(an hv pMOS with source and drain on the band pin, coupled to each base by a
cap_cmim, its gate to gnd through a resistor):

.. list-table::
   :header-rows: 1

   * - C1 (um)
     - step: pMOS width (um), coupling side (um), gate resistor
     - slow_hot, 0.2 V (GHz)
     - fast_cold, 1.6 V (GHz)
     - spread (GHz)
     - R_NEG (ohm)
   * - 9
     - none (the design)
     - 76.946
     - 76.063
     - 0.88
     - 4.37
   * - 8
     - none
     - 78.687
     - 79.021
     - -0.33
     - 7.07
   * - 8.75
     - 3, 3.2, 1.6 kohm rppd
     - 76.625
     - 74.985
     - 1.64
     - 3.26
   * - 8.5
     - 5, 4, 50 kohm ideal
     - 76.724
     - 74.644
     - 2.08
     - 4.46
   * - 8.4
     - 6, 4, 50 kohm ideal
     - 76.731
     - 74.572
     - 2.16
     - 4.60

- With 1.6 kohm of rppd on the gate, as on the varactor gates, the branch is
  nearly resistive at 77 GHz (25 fF of coupling against 1 fF of depleted
  channel) and costs 1.6 ohm of R_NEG. A 20 kohm rhigh (0.5 by 8 um) costs
  0.1 ohm more than an ideal 50 kohm, and a long rppd of the same value 0.3
  ohm more, through its body's capacitance.
- A differential hv nMOS switch between two coupling capacitors was worse in
  both states: 3.64 ohm off with 4 um, and 1.09 ohm on.
- Smaller C1 raises R_NEG by about 2.7 ohm per um of side but costs the spread
  2.4 GHz per um, because the varactor reaches the base through C1.

The step was then drawn beside C1 in layout/vco_core.tcl and judged on the
extracted core. Every size below matched in LVS and was DRC clean, except the
0.8 um channel, which had metal2 spacing errors beside its gate straps:

.. list-table::
   :header-rows: 1

   * - C1 (um)
     - pMOS fingers x rows, L (um), coupling side (um)
     - gate-node wiring per side (fF)
     - R_NEG (ohm)
     - slow_hot, 0.2 V (GHz)
     - fast_cold, 1.6 V (GHz)
     - spread (GHz)
   * - 8.4
     - 3 x 2, 0.4, 4
     - 6.9
     - 3.92
     - 74.875
     - 73.639
     - 1.24
   * - 8.8
     - 3 x 2, 0.4, 4
     -
     - 3.08
     - 74.256
     - 72.606
     - 1.65
   * - 7.8
     - 6 x 2, 0.4, 5
     - 11.1
     - 4.36
     - 74.375
     - 72.968
     - 1.41
   * - 7.8
     - 3 x 2, 0.8, 5
     - 9.4
     - 4.71
     - 75.088
     - 74.709
     - 0.38
   * - 7.4
     - 6 x 3, 0.4, 6
     -
     - 4.41
     - 73.750
     - 71.954
     - 1.80

- The drawn cell's gate node carries 7 to 11 fF of wiring to band, vdd and
  gnd, so the smallest cell loads each base with 6.6 fF in band 0 against
  3.0 fF in the schematic (.ac of the step alone at 76.5 GHz). Capacitance on a
  base lowers the core's series R_NEG by about 0.23 ohm per fF even when it is
  lossless, because the tank's impedance falls with it.
- A longer channel (0.8 um) halves the wiring per unit of gate but its channel
  no longer follows at 77 GHz, and the step shrinks to 1.1 GHz.
- The last row has the spread and the R_NEG, but tt's span in band 0 falls to
  3.3 GHz against the 4 GHz of span_tt. Its step of 2.2 to 3 GHz is also larger
  than the span less 1.6 GHz, so a corner whose band-0 bottom lies just above
  75.7 GHz has no band with a window in it.
- More pair current does not help: R_NEG at C1 7.8 um is 4.36, 4.41 and 4.31
  ohm with iref at 2.25, 2.5 and 2.75 mA, since the pair already runs at its
  peak fT.

A third varactor segment on the emitters, switched in by its gate DC (schematic
devices, C1 9 um), lowers the fast corners' bottom well but loads the emitter
in band 0, where R_NEG falls with the emitter capacitance:

.. list-table::
   :header-rows: 1

   * - segment
     - slow_hot, 0.2 V, gate at vdd (GHz)
     - fast_cold, 1.6 V, gate at gnd (GHz)
     - spread (GHz)
     - R_NEG (ohm)
   * - 2 units, 91 fF coupling
     - 75.079
     - 73.636
     - 1.44
     - 3.30
   * - 3 units, 140 fF coupling
     - 74.370
     - 72.628
     - 1.74
     - 2.85

So every switched capacitance that the slow corners carry in band 0 costs them
more R_NEG than the spread it buys, and the 0.3 GHz window is out of reach
with the core rneg row and span_tt kept. The step that costs nothing in band 0
is the existing late segment's gate bias. The late gates normally sit at
0.2 V. Moving them moves fast_cold's bottom and leaves the top:

.. list-table::
   :header-rows: 1

   * - late gate DC (V)
     - slow_hot, 0.2 V (GHz)
     - fast_cold, 1.6 V (GHz)
   * - 0
     - 76.952
     - 75.873
   * - 0.2 (the design)
     - 76.954
     - 76.054
   * - 1.2
     - 76.965
     - 77.318
   * - 1.8
     - 76.974
     - 77.379

The output followers' bases moved from vdd to 0.89 vdd in the same round
(Saturation at both ends of the swing), which raised slow_hot's top by 60 MHz
and fast_cold's bottom by 12 MHz.

The design therefore keeps the core as it was and puts the band switch in
varactor_bias. A pMOS at the divider's top opens it when band is high, and the
late gates fall to gnd, so both segments invert together. Band 0 (band low) is
the old design. Band 1 (band high) lowers the bottom by 0.20 GHz at fast_cold
and 0.14 GHz at fast_hot and moves the top by less than 10 MHz. The tune bench
chooses band 1 when the mean of its band-0 counts at 0.2 and 1.6 V lies above
77.7 GHz, which only fast_cold does (78.50 GHz, against 77.08 GHz at
fast_hot, tune bench of the CI run). LB then went to 54.12 pH, where the reference gave slow_hot's top at
77.074 GHz (+74 MHz) and fast_cold's bottom in band 1 at 75.924 GHz (+76 MHz),
hand-run as above with the output followers biased from a shared divider.
With the final buffer ``make reference`` gives +62 and +103 MHz (README). The
window stays open in ``signoff/pending``.

Saturation at both ends of the swing
------------------------------------

The pair is not the only HBT whose collector junction conducts. The tune bench
prints two more peaks of forward base-collector voltage over the count and the
tuning, each held by a row to the pair's 0.4 V (``vbc_peak``):

- ``tail_vbc_peak``: the tail outputs, whose bases sit at iref (about 0.95 V)
  and whose collectors are the emitters. The emitter's trough comes within
  0.2 to 0.3 V of gnd, so the junction is 0.79 V forward at slow_cold and
  0.2 V (tune bench, CI run). The one recorded trial is the design review's: a
  300 pH choke between each emitter and its tail output took it to 0.43 V at
  slow_cold and 0.2 V but raised the pair's peak Vce by as much (hand-run, kit
  card, trapezoidal at 50 fs, reltol 1e-5). No attempt of this design's own was
  made, because the smaller swing that it needs is the pair-saturation problem
  of ``vbc_peak``, and the row stays open in ``signoff/pending``.
- ``follower_vbc_peak``: the output followers. Their bases sat at vdd through
  1.5 kohm, so their collector junctions conducted at every peak (0.37 V at
  slow_cold and 0.2 V). About 13 kohm of rhigh to gnd at each base now sets
  0.9 vdd, and the peak is 0.10 to 0.31 V over the corners (tune bench, CI
  run), 0.305 V at fast_cold. A divider shared by both sides at 0.89 vdd put
  its own 0.7 kohm into the path through which the supply step charges the
  interstage, and t90 at tt grew from 0.93 to 2.38 ns (startup bench,
  ``signoff sim``). A 12 kohm rppd at each base loaded the interstage with its
  body and moved both band edges down by 0.13 to 0.36 GHz (hand-run at the CI
  setting), so the resistor is a short rhigh.

Which saturation carries the CI setting's error was found by substitution at
slow_cold and 0.2 V, the point where that error was largest, on the design
with the band switch (hand-run copies of the tune deck, LB 54.12 pH):

.. list-table::
   :header-rows: 1

   * - circuit
     - CI setting: kit card, gear, 0.1 ps, 1e-4 (GHz)
     - reference (GHz)
     - CI setting's error (MHz)
   * - the design
     - 78.863
     - 78.782
     - +82
   * - tail mirror replaced by ideal 4.5 mA sources
     - 80.688
     - 80.731
     - -44
   * - buffer replaced by 10 fF on each base
     - 79.329
     - 79.302
     - +27

The counts run from 2 ns on both settings, so their creep (up to about 11 MHz)
largely cancels in the error. Without the tail's saturation the CI setting reads 44 MHz low, about gear's
truncation error at 0.1 ps, so the tail's saturation carries about 126 MHz of
the error there and the followers' about 55 MHz. The pair's own junction, 0.58 V
forward at this point, leaves the rest within the truncation error.

Counts from late in the run
---------------------------

After the kick the HBTs warm up for several nanoseconds, and a count from 2 ns
crept against one from 5.5 ns by 11 MHz at slow_hot's top and 8 MHz at
fast_cold's bottom (hand-run at the CI setting on the band-step designs):

.. list-table::
   :header-rows: 1

   * - count from (ns)
     - 2
     - 3
     - 4
     - 4.7
     - 5.5
   * - slow_hot, 0.2 V (GHz)
     - 76.6098
     - 76.6152
     - 76.6181
     - 76.6194
     - 76.6208
   * - fast_cold, 1.6 V, band 1 (GHz)
     - 74.4271
     - 74.4247
     - 74.4225
     - 74.4212
     - 74.4193

The tune bench therefore runs its two band-setting points (0.2 and 1.6 V in
the chosen band) to 6.3 ns, takes their count from 4.8 ns and compares it with
a count from 5.5 ns in the ``creep`` row (at most 2 MHz). The other seven
points keep their count from 2 ns, where the two halves agree within 5 MHz,
because they set no band edge. The half-step reruns compare counts from 2 ns,
so that the creep does not enter the step figure. Both moves favour the band:
the top rises and the bottom falls with time.

Design failures
---------------

- The band step on the bases met its R_NEG budget in the schematic (4.50 ohm
  at slow_hot) but not once drawn (3.92 ohm against 4.26), because the
  extracted gate node of the step carried 7 to 11 fF of wiring. Recovering it
  with a smaller C1 cost span_tt. The band switch moved to the varactor bias
  (Band switch).
- In the tune deck's control loop a vector first made after an analysis
  belongs to that analysis's plot and is gone once the next one runs, so the
  band-0 counts were missing at the end of the bench. Every vector that the
  loop sets is now made before it.
- Biasing the output followers below vdd slowed the supply step from 0.93 to
  2.38 ns at tt with a shared divider, and moved the band edges down by 0.13
  to 0.36 GHz with a long rppd at each base. A short rhigh at each base does
  neither (Saturation at both ends of the swing).
- The tune deck's first line for its band-setting counts began with "vtune",
  so the curve reader of ``make`` and ``make plots`` refused it as a garbled
  tuning line. The line now begins "band-setting point".
- ``make grid`` first read the band margin from signoff's one-line summary,
  which names only the first figures, and called all 18 points failed. It now
  reads the band row's own line.
- A long run that ended exactly on the check's window stopped with timestep
  too small at its last point at the slow process, 27 C and 1.8 V (make
  grid). The long runs end 50 ps later.
- The first CPU figure of this design, 93.0 minutes, came from the sessions'
  faster ngspice build, which FARM_NGSPICE selects. CI's stock build was then
  measured on its own: 88.4 minutes on a quiet machine, 121.7 beside other runs.

- Hand-run copies of a bench deck made from the first lines of signoff's
  run.sp ran slow_hot at 1.8 V, because signoff sets the corner's vdd with a
  .param at the end of run.sp, and a deck spliced from a corner header kept
  its own vdd = 1.8 in the same way. Hand-run decks now keep run.sp whole.
- The counts from 1.5 ns that held at tt and slow_hot left slow_cold's two
  25-period halves 10.9 MHz apart at gear and 0.1 ps, so the band figures had
  no value there. The counts start at 2 ns.
- At gear and 0.1 ps the startup bench's supply-step run stopped at slow_hot
  with timestep too small in a varactor at its first step. The startup bench
  keeps trapezoidal integration at 50 fs.
- With the base at 0.99 vdd start-up became slower: t90 went from 0.60 to
  0.93 ns at tt and to 1.42 ns at slow_cold (startup bench, CI run), against
  the 2 ns limit.

- The tail's lowest Vce at slow_cold and 0.2 V was 0.154 V at the benches'
  new setting (gear, 0.1 ps, reltol 1e-4) and 0.148 V on the converged
  reference, against 0.2 V. The old CI figure of 0.201 V came from the
  unconverged setting. The pair's collector junction holds the top of the
  swing, so a lower base only deepens the trough. The base bias moved from
  0.95 to 0.99 vdd (hand-run, slow_cold, 0.2 V: 0.98 vdd gave 0.189 V,
  0.99 vdd 0.215 V and 0.222 V at 0.725 V), and a bias bench row holds it
  above 0.98 vdd. Halving Rcm gained the same 10 mV and was not kept, because
  Rcm damps the common mode.

- The first tank (60 pH, C1 14 fF, C2 37 fF, in a hand-run deck) did not oscillate. Its C_EFF was
  only about 43 fF, so 60 pH put it near 100 GHz, where R_NEG is positive. The
  tank was re-partitioned from .ac sweeps of the core instead of the plan's
  budget.
- With C2 at 37 fF the span was 1.2 GHz. Every fixed femtofarad on the emitter
  dilutes the varactor, so C2 was cut to 6 fF and the varactor made the larger
  part of the emitter load.
- C1 at the R_NEG peak does not tune. The c1 bench puts the small-signal peak
  at 9 to 15 fF at every corner. Hand-run copies of the tune deck at 0.2, 0.9 and
  1.6 V (2 ns each, tt, several varactor sizes and tail currents) with C1 from
  6 to 14 fF spanned only 0.8 to 1.8 GHz, although small-signal sweeps of the
  same circuits promised 5 to 8%. The pair's large-signal charge, not the
  tank, then sets the frequency. The same transients gave 4.2 GHz at 55 fF and
  6 GHz at 97 fF. C1 = 97 fF gives 7.7 GHz in the tune bench, with R_NEG at 26%
  of the peak (-6.7 against -25.9 ohm at tt). The specification asks for C1 at
  the peak, so the project row ``c1_sizing`` is missed and listed as pending.
- The supply step stalled ngspice (timestep too small) at the PWL corners of
  the reference current, in the cold mirror devices. The startup bench uses
  exponential edges (50 ps from 10 to 90%) instead.
- A maximum step of 0.1 ps stalled the pair at slow_cold and during the supply
  step. Every transient now uses 0.05 ps, which also cuts the trapezoidal
  error at 77 GHz from about 15 MHz to about 4 MHz (low), so frequencies read
  about 11 MHz higher than at 0.1 ps.
- A VCCS copy of a trrandom voltage stalled ngspice at the stop time. The
  common-mode seed copies the p-side current with an F source instead.
- The tail outputs gave 2.79 mA for 3 mA, because the reference sat at 0.95 V
  Vce against the outputs' 0.6 V and the Early voltage is about 9 V. A 175 ohm
  rppd in the reference's collector brings it to the outputs' Vce.
- One sg13_hv_pmos instance with ng = 120 in the RF model gave a capacitance
  that fell in inversion. The varactor uses ng = 10 units repeated with m.
- The buffer's first follower at Nx = 1 and 1.5 mA gave -4.9 dBm at tt, because
  the 20 to 25 fF at its emitter needs 3 to 4 mA of peak current. It is Nx = 2
  at 3.3 mA, which costs 2 fF of base load.
- The buffer's input conductance is negative (-1.06 mS per side at tt), as for
  any follower with a capacitive load. It adds to the pair's gain in both modes;
  the common mode stays under -60 dB in the tune bench.
- The c1 equations first took rb, Cpi and gm from the VBIC instance's
  operating point and missed R_NEG by 27%, because the card's collector
  resistance loads the base. They now take a two-port fit of a lone copy of
  the pair's transistor at the same bias.
- A count from 1.5 ns in 2.3 ns runs left the two 25-period halves up to
  60 MHz apart at tt even with the seed faded out, so the oscillator was still
  drifting. The count now starts at 2.2 ns in 3 ns runs, where the halves
  agree within 10 MHz except at slow_hot's weak high-vtune points.
- The startup deck first lost its reference amplitude when ``reset`` started
  the supply-step run, because measures live in the plot of their own run. The
  deck now keeps such values in control variables.
- An exponential supply edge without its second delay falls back at once,
  which left the supply at zero. The edges now give a second delay of 10 ns.
- The recorder of the c1 test case stopped because ``signoff sim`` exits
  non-zero whenever a row is missed, as ``c1_sizing`` is. It now checks the
  sweep file it reads instead of the exit code.
- The c1 bench treated ngspice's singular-matrix warning during gmin stepping
  at slow_hot as a failure, and the noise bench did the same at fast_hot. Both now fail only when no completed stepping
  follows the warning.
- The c1 bench copied only the first half of each side's split pair into its
  lone-transistor fit, so c1_rneg and c1_ceff missed by 14.7 ohm and 3.8 fF at
  tt. It now copies every half and sums their gm.
- The tail at 2.5 mA per half stopped ngspice at slow_hot (timestep too small
  in the reference, which the 175 ohm collector resistor held near
  saturation). With the resistor cut to 140 ohm it ran, but slow_hot's output
  power at 1.6 V fell from -5.3 to -5.5 dBm against 2.25 mA, because the extra
  Cpi costs more than the extra gm. The pair runs at 2.25 mA per half with a
  156 ohm reference collector resistor.
- The buffer lost 6 to 8 dB from base to output at slow_hot (0.95 V against
  0.48 V peak to peak, differential, at 1.6 V). Its 700 ohm interstage bias
  shunted the output follower's input. At 1.5 kohm with 0.6 pF of coupling the
  output power at slow_hot and 1.6 V rose from -5.2 to -4.5 dBm (hand-run tune
  points, schematic). 3 kohm gained another 0.2 dB but charges in 2.6 ns after
  a supply step.
- Lowering LB to recentre a larger varactor took the gain that slow_hot needs.
  With 1.17 and 1.33 times the varactor and LB at 57.5 and 56 pH, slow_hot at
  1.6 V was still growing at 3 ns (-12 dBm) or did not start (hand-run tune
  points, schematic).
- The first drawing of the core spread the emitter net across the whole width
  of the block. Extracted per side: bases 7.7 fF, emitters 21.7 fF, varactor
  gates 26 fF (early) and 16 fF (late), and the span at tt fell from about
  6 GHz to 2.75 GHz. A tighter drawing gained little (emitters 20.1 fF), because
  most of the gate capacitance, about 17 fF on the early gate, sits inside the
  kit's pMOS cell. What recovered the span was removing C2 and the band step
  (see Drawn core).
- C1 at 9 um shorted the base and emitter tracks in the core script. The tracks
  moved out by 0.5 um.
- Op-started transients at the hot corners stopped at 1e-16 s with "timestep
  too small" in a tail HBT, on the extracted and on the schematic core. The
  RF model's charge states of the inverted hv pMOS do not start from the
  operating point and jump at the first step (64 mA into vtune at slow_hot and
  1.6 V), and the tiny steps that follow do not converge in the tail HBTs,
  which sit in quasi-saturation at slow_hot. The benches now solve the
  operating point at vtune = 0, ramp the tuning voltage in over 50 ps and hold
  vtune and the varactor gates through 1 ohm paths that fade out by 341 ps. At
  tt and 1.6 V this moved the frequency by 1.3 MHz and at slow_hot and 0.2 V by
  1.1 MHz (hand-run tune points, extracted core).
- The first sign-off run on the extracted core missed three rows that the
  first cut had met. The tail's lowest Vce at slow_cold was 0.162 V against
  0.2 V, because the larger C1 swings the emitters further; the base bias
  moved from 0.92 to 0.95 vdd, which raised it (row ``tail_vce``) and lowered
  the band by 0.35 to 0.46 GHz, so LB moved from 55.7 to 55.2 pH. The two
  25-period halves at tt and 0.2 V differed by 11.1 MHz (row ``settle``), and
  slow_hot at 1.425 V still grew by 17.8% between 1.4 ns and the count, so
  pout and the band figures printed no value. Hand-run tune points showed the
  halves agreeing within 0.5 MHz without the tuning ramp and within 5.5 MHz
  with it when counted from 5.5 ns, and slow_hot at 1.425 V within 0.25% of
  its amplitude at 2 ns. The tune and pushing benches now check the amplitude
  at 2 ns and count from 5.5 ns in 6.3 ns runs.
- The holds of the tuning ramp name the extracted core's varactor gates
  (xvaractor_gap and so on). A ``--schematic`` run of the benches leaves them
  on nodes of their own and stopped at 0.34 ns at tt, so the schematic figures
  of the README come from hand-run tune points that name the schematic's
  gates instead.
- The first tank model held the pair as a plain cubic. Past the cubic's flat
  points its slope turned negative, the follower ran away and the transient
  reached 1.6e12 V (hand-run model deck, tt). The cubic is now followed up to
  its flat points and held there.
- The fit's driven run of the core stopped with timestep too small at
  slow_hot and fast_hot (tail reference HBT, first femtoseconds), as the tune
  bench once did. The driven run now solves its operating point at vtune = 0,
  ramps vtune in and holds the varactor gates until 150 ps, as the tune bench
  does, and drives only after 0.4 ns.
- Trial values of g3 in the fit's search, and once the fitted emitter
  amplitude term (ce2 of -0.17 pF/V^2, which left the emitter with a negative
  capacitance at full swing), stalled the model's driven run at slow_hot.
  A trial whose run stalls is now refused, the base and emitter capacitances
  must keep a quarter of their small-signal values over the driven range, and
  a step whose model no longer runs is taken back.
- The model bench swept its fine curve up to the last step short of the
  band's edge, so at slow_hot the sweep stopped at 76.08 GHz and the ratio
  had no value. The fine sweep now ends exactly on the coarse point past the
  band.
- The model bench refused the tt fit because the two 25-period halves at
  0.2 V differed by 1.2 MHz against its first bound of 1 MHz. Longer runs
  showed a ring-down that alternates between the halves while the 50-period
  count holds within 0.1 MHz (3.5 and 5 ns hand-run counts), so the bench's
  own bound on the halves is 2 MHz. It is the bench's settling check, not a
  row.
- The fit first took the driven runs' fundamentals from ngspice's ``meas
  integ`` inside the control loop. For the model they jumped from step to
  step (-5.0, -6.7, -4.5 and -4.7 mS at 0.2 to 0.5 V of drive, tt, where an
  integration of the same waveform gives -5.8, -5.4, -4.9 and -4.4 mS), and
  at reltol 1e-4 they were meaningless. Each driven run now writes its
  waveform and the fit integrates the last twelve periods of each step
  itself. The attempts of the Tank model section before the final fit used
  the old fundamentals.
- At reltol 1e-3 the model's vtune pin carried a spurious DC current of
  about 18 uA, which read the model 51 MHz low at tt and 1.16 V. The model's
  own runs now use reltol 1e-4 for the driven fit and 1e-5 for the tuning
  curve. The model had no capacitance on vtune either, so through 1 kohm the
  pin rippled at twice the carrier; the source and drain junctions to the
  well (0.7 fF per unit at tt, from the unit's .ac) now hold it.
- The noise bench ran its carrier transient in the same deck as .noise, from
  the operating point at the real tuning voltage, and stopped at 1.6 V at
  slow_cold, slow_hot and fast_hot with the same timestep failure. The
  transient now has a deck of its own with the tuning ramp and the holds,
  and its kick comes at 0.4 ns, after the holds; the .noise and .ac decks
  keep a plain DC tuning source.

CPU time
--------

One tune point of the first cut (3 ns at 0.05 ps) took 51 s of CPU time at tt;
a tune point has about 60,000 time points and runs near 1,200 a second, well
short of the plan's 10,000. The wait for the varactor gate makes every tune
and pushing run 6.3 ns long, the startup bench runs ten transients, and the
extracted core runs about 40% slower than the schematic. ``signoff run
signoff/vco.toml`` on this tree took 30.0 minutes on 8 cores and 179 minutes
of CPU time, with two or three hand-run decks beside it. The tune bench at one
corner takes 20 to 25 minutes and sets the critical path. ``.ci/run`` on a
clean clone took 23.5 minutes and 164 minutes of CPU time.

The tank model adds two command benches. The model bench takes 7.7 to 9.1
minutes of one core a corner in the CI run, 6.5 to 7.8 of them in the fit, most
of that in the driven run of the core and the model runs of the g3 search.
The agreement bench fits again and then runs nine tune points from the
operating point, 4 ns each, plus up to four 250-period runs at the flat end:
20.6 minutes of CPU at tt, 25.6 at fast_cold, 27.7 at fast_hot, 31.1 at
slow_hot and 32.3 at slow_cold. It runs as one job a corner and sets the
critical path of CI now. The planted varactor-bias slip reruns the model
bench at every corner.

After the cuts that the README lists, the fit's time at tt goes to the driven
run of the core (about a third), the model drives of the g3 search and the
Gauss-Newton steps (another third), and the model tuning runs and the Tcl
arithmetic. Two trials for a further cut, hand-run in the model bench's run
folders: a g3 search of six drives moved the model's nine frequencies at
slow_hot by at most 2 MHz against eight, and a model drive at reltol 1e-3 was
not faster than at 1e-4.

The sessions' machines run a faster build of ngspice 45 than CI's stock one
(FARM_NGSPICE selects it). ``.ci/run`` on a clean clone of this design took
15.5 minutes and 93.0 CPU minutes with the faster build, and 88.4 CPU minutes
with the stock one on a quiet machine (121.7 beside other runs), with exactly
the same figures (README, CPU time).
