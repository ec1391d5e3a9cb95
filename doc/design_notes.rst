Design notes
============

These notes record how the first cut of ANDOC was sized and what went wrong
on the way. Every figure names the run that made it. All figures here come
from the schematic with estimated wire loads; nothing has been drawn or
extracted yet. Some come from hand-run decks of one block, which are not kept
in the repository, and say so.

Bias of the pair
----------------

The fT of a single npn13G2 (Nx = 1, Vce = 1 V) was swept against collector
current with ``make ft`` (bench ``ft``, tt). It peaks at 345 GHz at 2.47 mA per
Nx, gives 340 GHz at 2 mA per Nx and 328 GHz at 1.5 mA per Nx.

We run the pair at 4 mA per side on Nx = 2, which is 2 mA per Nx and 99% of
the peak fT. The reference of the tail mirror is Nx = 1 at 2 mA, so the bench
feeds iref = 2 mA. At 3 mA per side, as planned, a small-signal sweep at tt
(C1 = 74 fF, 70 pH) gave R_NEG of -2.6 ohm at 1.6 V, against -3.2 ohm at 4 mA.
The higher current costs 3.6 mW.

With 2 mA into iref through the bench's 50 kohm source resistance and the
outputs held at 0.6 V, each mirror output gives 3.92 mA at tt, 3.90 mA at
slow_cold, 3.87 mA at slow_hot, 3.92 mA at fast_cold and 3.97 mA at fast_hot
(hand-run operating point of the lone mirror at each corner).

Tank partition at tt
--------------------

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

Tuning curve at tt
------------------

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

Corner shift
------------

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

Noise seed
----------

ngspice devices are silent in transient, so the benches inject a seeded
trrandom current into each base. A hand-run .noise deck at tt gave 66 pA/rtHz of
short-circuit current at a base, with every device's noise included.
Injected as a 150 uA source sampled every 0.1 ps, it made 25-period counts
wander by 30 to 90 MHz, about ten times what the tank's phase noise allows.
The seed is now the thermal noise of the tank loss alone, 232 ohm per side at
tt (from the noise bench's tank .ac), which is sqrt(4kT / 232 ohm) = 8.5 pA/rtHz, or 19 uA sampled every 0.1 ps.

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
divider of varactor_bias (0.6 pF on 444 ohm), which takes up their charge.
The plan's 0.15 ns is no longer met, so the benches wait instead. The tune and
pushing benches take 0.7 ns, the slowest tail at slow_hot, for every corner:
the amplitude must have settled by 1.4 ns, and the count starts five time
constants later, at 4.9 ns, in 5.7 ns runs. Each point checks that the base
amplitude at 1.2 to 1.4 ns is within 3% of the amplitude in the count, and
prints no band figures and no pout if it is not.

Op-started hand runs of the tune deck at slow_hot with band 0 show the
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

Band code
---------

The tune, startup and pushing benches choose the band code as a PLL's
calibration would, and each does it on its own because benches share no
results. From the operating point at vcal = 1.1 V with band 0, a 1.4 ns run
counts 10 periods from 1.2 ns, and band 1 is chosen if that count reads above
fcal = 77.5 GHz. Both are parameters at the top of each deck and must be kept
equal in all three. The band driver's high level follows the supply. In the
startup runs below the count read 74.82 GHz at tt and 71.25 GHz at slow_hot,
so both chose band 0.

Start-up bench
--------------

The startup bench steps the supply at 0.9 V and at the tuning voltage with
the least gain margin, and t90_ns is the worse of the two. The bench finds
that voltage itself: it runs each grid point above 0.9 V for 0.5 ns from the
operating point and takes the one with the lowest base amplitude at the end.
A weak point is still growing there and a strong one has settled lower, so
both read low. Below 0.9 V the varactor is depleted and its Q is highest.
Four such runs cost about as much as one reference run. From ``signoff sim
signoff/vco.toml startup`` at tt and slow_hot, on the schematic:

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

Each reference amplitude comes from a 2 ns op-started run and counts only if
the output peak over its last 0.3 ns is within 3% of the peak over the 0.3 ns
before. Otherwise, or if a 2.5 ns supply-step run never reaches 90% of it,
t90_ns prints no value. In the runs above the two windows agreed within
0.06%. The same reference runs give the base common mode against the
differential mode, peak to peak (cm_pp_ratio_db) and at the fundamental
(cm_fund_ratio_db), the worse of the two voltages. The mismatch_cm row holds
the fundamental ratio to the cm_ratio bound of -20 dB under the eight
mismatch samples of startup_mismatch, because mismatch converts the
differential mode into common mode at the fundamental, where the peak-to-peak
ratio would hide it under the second harmonic.

Design failures
---------------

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

CPU time
--------

One tune point took 51 s of CPU time at tt in a hand-run copy of the tune
deck. ``signoff run signoff/vco.toml`` took 11.3 minutes on 8 cores (74
minutes of CPU time) in the working tree, and ``.ci/run`` on a fresh clone
9.7 minutes (70 minutes of CPU time). The plan's estimate of 10,000 time points a second was optimistic:
a tune point has about 60,000 points at 0.05 ps and runs near 1,200 a second.

The wait for the varactor gate makes every tune and pushing run 5.7 ns long,
and the startup bench now runs ten transients. Measured with ``signoff sim``
on the schematic, one thread a run, on a machine shared with other runs
(load near 5 of 8 cores):

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - runs
     - CPU time
   * - tune
     - tt
     - calibration 1.4 ns, nine points of 5.7 ns
     - 20.9 min
   * - tune
     - slow_hot
     - calibration 1.4 ns, nine points of 5.7 ns
     - 25.4 min
   * - startup
     - tt
     - calibration, four 0.5 ns probes, two 2 ns references, two 2.5 ns supply steps, the common-mode case
     - 6.4 min
   * - startup
     - slow_hot
     - as at tt
     - 6.6 min
   * - pushing
     - tt
     - calibration, two points of 5.7 ns
     - 4.9 to 5.7 min
   * - bias
     - every corner
     - one operating point
     - under 2 s

Over five corners and the eight mismatch samples this comes to roughly 240
CPU minutes, or 30 minutes on 8 cores if the runs pack perfectly. The tune
bench at slow_hot alone takes 25 minutes, so CI is at its 30-minute aim with
no margin.

