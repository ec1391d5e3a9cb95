Design review
=============

The plan was broken by reviewers who had no part in it, working from the
specification and the plan alone, by hand calculation from the kit's model
cards. A second review of the plan and the specification followed, also by
reading. Each finding is listed with the case that failed, its severity, what
was changed and the run or row that now covers it. Rows named here are rows of
``signoff/vco.toml`` or of the locked limits. A finding whose covering part is
not built yet has a line in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Supply step at any corner: both halves were complete single-ended
       Colpitts oscillators on a decoupled vbias, so the common mode had the
       same gain as the differential mode and a far larger seed.
     - high
     - Rcm (rppd) from the inductor tap to vbias with no capacitor on the
       tap, C2 floating between the emitters, one seeded noise source per base.
     - ``cm_ratio`` and ``startup_cm_ratio`` at every corner; the
       common-mode-only seed of the startup bench (``startup_cm_seed``).
   * - 2
     - Typical schematic: the fixed base load left an ideal 3:1 varactor only
       3.4 to 6.4 GHz of span.
     - high
     - Small first follower, fixed loads kept off the tank. The tank was
       re-partitioned from simulation (see the design notes), not from the
       plan's 60 pH and 72 fF.
     - ``span_tt`` and ``band_tt``; the tank partition in the design notes.
   * - 3
     - slow_hot at 0.2 V and fast_cold at 1.6 V: the band moves by about
       -4 and +4 GHz, more than planned.
     - high
     - The shift is measured at each extreme corner and recorded in the
       design notes; the span target follows it.
     - ``band`` at every corner (pending until the corners are closed).
   * - 4
     - slow_cold, every tuning voltage: the tail saturated at each trough.
     - high
     - vbias near 0.92 vdd, 0.05 V of tail degeneration, a collector drop in
       the mirror's reference so the outputs match it.
     - ``tail_vce`` above 0.2 V at every corner; ``pout`` and ``startup``
       at slow_cold.
   * - 5
     - Typical: 6 mA per side swung the base 0.7 to 0.9 V and forward-biased
       the collector junction.
     - high
     - Pair current set to 4 mA per side at 2 mA per Nx; the swing is
       recorded by the tune bench.
     - ``tail_vce``, ``vce_dc``, ``vce_peak`` and ``pout`` at every corner.
   * - 6
     - Typical, DC: a reference at a third of the outputs' density gave
       4.1 mA for 6 mA.
     - medium
     - Reference and outputs at equal density (2 mA per Nx), with a collector
       resistor in the reference to match their Vce.
     - ``band_tt`` and ``power_tt``; the mirror's output current at every
       corner is recorded in the design notes.
   * - 7
     - c1 at typical: the planned R_NEG equation without Cmu and re has its
       optimum at C1 = 0, and a doubled Cpi would still leave it there.
     - high
     - Z_in = Z_s / (1 + j omega Cmu Z_s) with rb, re, Cpi and gm from a fit
       of the lone transistor at the pair's bias; compared at every point of
       the sweep.
     - ``c1_rneg`` and ``c1_ceff``; the faults ``c1_gm_sign`` and
       ``c1_double_cpi``.
   * - 8
     - tune and agreement: a supply-step start left the HBTs 100 to 250 MHz
       away from their settled temperature in the counting window.
     - high
     - tune and pushing start from the operating point with the supply on;
       only startup steps the supply, and it takes its reference amplitude
       from an op-started run.
     - ``settle`` (the two 25-period halves within 10 MHz).
   * - 9
     - t90 near 2 ns: a 2.5 ns run could not hold start-up and 50 periods,
       and a slow varactor gate bias drifted after start-up.
     - medium
     - Runs from the operating point whose count starts five varactor gate
       time constants after the amplitude has settled: 0.7 ns, the slowest
       gate at slow_hot, after 2 ns, so the count starts at 5.5 ns in
       6.3 ns runs. Each point compares the amplitude at 2 ns with the
       amplitude in the count.
     - ``settle``; the tune bench prints no band figures and no pout unless
       the two amplitudes agree within 3%.
   * - 10
     - model_kvco at every corner: a C(V) of one variable cannot follow a
       varactor whose tuning voltage moves both gate drive and body bias.
     - high
     - The model's varactor is C(v_gs, v_sb) with a depletion term in v_gb.
     - ``model_kvco`` and the model bench's fit; the row stays open, out of
       reach on the flat intervals (design notes, Tank model).
   * - 11
     - agreement at every corner: the small-signal Cpi overstates the pair's
       capacitance in oscillation by 1 to 5 fF.
     - high
     - Two-node tank model with the pair's large-signal charge and a cubic
       transconductance, fitted from a driven run.
     - ``model_frequency`` and ``model_kvco``, both open and out of reach:
       the fitted model still runs 0.14 to 1.12 GHz from the transistors
       at the flat end (design notes, Tank model).
   * - 12
     - slow_cold: the output follower's pull-down cut off on the down-swing.
     - medium
     - Two AC-coupled followers per side; the output one is sized at
       slow_cold and the first one at Nx = 2.
     - ``pout`` at every corner.
   * - 13
     - fast_cold: the highest Vce is at the lowest emitter voltage and the
       highest supply, against the card's 1.6 V.
     - medium
     - Breakdown budget taken at fast_cold.
     - ``vce_dc`` and ``vce_peak`` at every corner.
   * - 14
     - Typical at 0.9 V: the well on vdd moves the varactor's onset with the
       supply, so pushing is 1365 MHz/V (pushing bench at tt, schematic).
     - low
     - None within the specification, which fixes the well.
     - ``pushing_tt`` (stretch, printed unmet).
   * - 15
     - noise at every corner: a Leeson estimate with the inductor's Q alone
       reads 10 to 20 dB too good.
     - low
     - Loaded Q from the phase slope of the tank's .ac.
     - ``phase_noise`` (stretch).
   * - 16
     - CI time: a layout fault caught by a band row would rerun 45 transients.
     - low
     - The layout fault aims at DRC or LVS; the CPU time of one tune point is
       recorded in the README.
     - The CI time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Model at high vtune: a tank model with lossless varactor capacitances
       misses the transistors by about 0.6 GHz, because the pair turns the
       emitter branch's loss into reactance, and the error moves with vtune.
     - high
     - The model's varactor gets an internal gate node with the coupling
       capacitor and a bias-dependent channel resistance, both fitted from
       the real and imaginary parts of the varactor's .ac.
     - ``model_frequency`` (pending with this rule).
   * - 2
     - After layout: the model fit and both circuit faults would use cells
       that are no longer simulated, and a missing 5 fF at the base moves
       77 GHz by about 2.7 GHz.
     - high
     - vco_core now brings out emitp and emitn. The model is fitted from the
       drawn core's extracted netlist, and circuit faults are planted in
       cells that stay schematic once the core is drawn.
     - Pending lines for the layout, the model and the faults.
   * - 3
     - model_kvco below 0.8 V: the gate ladder can only raise the onset, so
       it adds no slope from 0.2 to 0.725 V, where the curve is flat.
     - high
     - Confirmed on the schematic: the tune bench at tt moves only
       0.07 GHz from 0.2 to 0.55 V (about 0.2 GHz/V). The model must fit the
       overlap charge explicitly, and the low intervals must get a longer
       count and a tighter settling check.
     - ``model_kvco`` (pending with this rule).

Review of the first cut
-----------------------

The first cut was read again as a design review once it had run at every
corner in CI, with short hand-run copies of its own decks. Each finding
below names the run that now covers it. The figures of the fixes are in the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - slow_hot and fast_cold together: the varactor's steep part (6.2 GHz
       at tt) was narrower than the 6.4 GHz corner spread, so no LB met the
       band and a Kvco ratio of 3 at both.
     - high
     - A band step on the emitters was designed on the schematic (window of
       1.1 GHz at best, three attempts and two more on the extracted core,
       in the design notes). On the extracted core the step and C2 cost more
       span than they gave, and both were removed. C1 grew to 123 fF and the
       late varactor gates moved to 0.2 V. The band is met at every corner on
       the extracted core, with no 2 GHz window.
     - ``band`` at every corner on the extracted core; the window table of
       the design notes; ``kvco_ratio`` on the model, met at four corners
       and open at slow_hot, where the model's curve stops under 77 GHz.
   * - 18
     - Every corner at high tuning voltage: the 320 and 444 ohm gate
       resistors set the varactor's Q near 2 and slow_hot's output fell to
       -22 dBm at 1.425 V.
     - high
     - Gate resistors five times larger; the late segments' divider moved to
       varactor_bias outside the drawn core; the benches count five gate
       time constants after the amplitude has settled.
     - ``pout`` and ``settle`` at every corner; the varactor's Q before and
       after in the design notes (hand-run .ac).
   * - 19
     - slow_hot at 1.425 V: the startup reference amplitude was never checked
       for settling and the bench ran only at 0.9 V, so a still-growing
       oscillation passed.
     - high
     - The reference counts only when two windows of a long op-started run
       agree within 3%; the supply step runs at 0.9 V and at the weakest
       tuning voltage, which the bench finds itself; the tune bench prints
       no pout unless the amplitude has stopped moving.
     - ``startup`` and ``startup_mismatch`` at every corner; ``mismatch_cm``.
   * - 20
     - C1 at 97 fF, 7 to 10 times the R_NEG peak; the varactor on the bases
       does not oscillate.
     - high
     - Second attempt reproduced (varactor on the bases, no start at 0.2, 0.9
       or 1.6 V); third attempt with capacitance beside C1 gave at most
       1.3 GHz of steep span at the peak. C1 stays large.
     - ``c1_sizing``, pending as out of reach with its three attempts.
   * - 21
     - fast_cold crossed with mos_ss: the band's bottom rests on the
       varactor's threshold.
     - medium
     - Run among the crossings on the drawn core: mos_ss with hbt_bcs at
       fast_cold misses the band's bottom by 0.61 GHz, and mos_ff with
       hbt_wcs at slow_hot leaves the core 2.4 ohm of net R_NEG; both are
       listed with their figures.
     - The crossings table; ``crossings`` in the pending list.
   * - 22
     - Tool notes gave cap_cmim a 10% spread between bcs and wcs.
     - low
     - The kit holds 0.9 and 1.1 times nominal; nothing in the design
       depended on the note.
     - None needed.

Review of the built design
--------------------------

The design as it stood with every block built, drawn, extracted and modelled
was read again as a design review, with hand-run copies of the CI's own decks
changed one setting at a time. The figures of the fixes are in the design
notes (Simulator settings, Pair saturation, Band on converged figures).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - tt at 0.55 V and every frequency of every bench: the same point moved
       by 0.1 to 0.6 GHz with the noise seed, the tolerance and the maximum
       step, more than the band margin.
     - high
     - Traced to ngspice's VBIC, which loads the extrinsic epi charge
       without its geq term, so that an extra base-collector current grows
       as the step shrinks wherever that junction conducts. No ngspice
       setting converges with the kit's card. The benches run gear at a
       0.1 ps step and reltol 1e-4, the setting closest to a converged
       reference (a scratch copy of the card with qco = 0), and start from
       a kick. LB is set on the reference.
     - ``step_convergence`` at every corner (pending with its figure);
       the ``numerics`` row of the pending list with the reference's
       figures.
   * - 24
     - CI on a two-core machine: 427 CPU minutes.
     - high
     - No breakpoints after start-up, counts from 2 ns, no 250-period
       counts, the startup seed sampled every 1 ps, the varactor-bias slip
       on the bias bench, gear at 0.1 ps.
     - The CPU time of ``.ci/run`` in the README: 218 CPU minutes on a
       clean clone, still over the 180 aimed for, mostly in the two tank
       model fits per corner and the startup bench's 13 runs.
   * - 25
     - slow_hot and fast_cold together, band with kvco_ratio.
     - high
     - Not fixed here. On the converged reference the band's edges miss by
       43 MHz at slow_hot's top and 56 MHz at fast_cold's bottom with LB at
       54.21 pH. A band step is the next design step.
     - ``band`` and ``kvco_ratio``, pending.
   * - 26
     - The varactor-bias slip reran the model bench at five corners and was
       not caught.
     - medium
     - A bias bench row on the late gates' DC, 0.1 to 0.3 V, which the slip
       moves to 1.5 V and more.
     - ``late_gate_dc`` and the caught fault.
   * - 27
     - model_frequency and model_kvco were judged against unconverged
       transistor points.
     - high
     - The model and agreement benches run on the new setting. The
       transistor points still carry the setting's error of up to 0.4 GHz
       at the flat end, which is of the size of the gap the fit cannot
       close.
     - ``model_frequency``, ``model_kvco`` and ``kvco_ratio``, pending.
   * - 28
     - The pair's collector junction conducts at every peak of the base
       swing.
     - high
     - Three attempts (less tail current, a loaded tank, a limiter) met the
       row nowhere with the other rows kept. The base bias then moved up to
       0.99 vdd for the tail's headroom at slow_cold, which the converged
       setting showed at 0.15 V, and that raises the peak further.
     - ``vbc_peak`` at every corner, pending; ``tail_vce`` and
       ``base_bias``.

Review of the converged-frequency work
--------------------------------------

The design with the benches on gear at 0.1 ps, the base at 0.99 vdd and LB at
54.21 pH was read again, with points of the CI's own tune deck rerun on a copy
of the kit's card with qco = 0. The figures of the fixes are in the design
notes (Band switch, Saturation at both ends of the swing, Counts from late in
the run) and in the README (``make reference``, ``make grid``).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The converged reference existed only as hand-run decks, and a copied
       corner library with a relative include silently loaded the kit's card
       again.
     - high
     - ``make reference`` writes the qco = 0 copy under build/ from the kit
       on every run, with absolute includes and a check that every VBIC model
       got qco = 0, and runs the band-setting points of every corner in the
       band that the count chooses, with 25 fs reruns and the CI setting
       beside them.
     - The target's recorded table in the README.
   * - 30
     - slow_cold at 0.2 V: the tail outputs and the output followers
       saturate too, and the pending reasons named only the pair.
     - high
     - The output followers' bases sit at 0.89 vdd. The tune bench prints
       the tail outputs' and the followers' peak forward base-collector
       voltage. A substitution at slow_cold and 0.2 V shows the tail's
       saturation carrying most of the CI setting's error there.
     - ``tail_vbc_peak`` (pending) and ``follower_vbc_peak``; the
       ``step_convergence`` and ``numerics`` reasons.
   * - 31
     - The band-setting counts from 2 ns still crept by 8 to 11 MHz against
       counts from 5.5 ns.
     - medium
     - The band-setting points run to 6.3 ns and are counted from 4.7 ns,
       checked against a count from 5.5 ns.
     - ``creep``, at most 2 MHz.
   * - 32
     - The CI setting overstated both band edges by about 60 MHz against
       the reference.
     - medium
     - The README gives the CI setting's error at the band-setting points
       from ``make reference``, and the band is judged on the reference too.
     - The reference table in the README.
   * - 33
     - tail_vce_dc claimed to bound the oscillation's trough.
     - low
     - Its text now calls it a DC guard and names tail_vce as the trough's
       bound.
     - ``tail_vce_dc``.
   * - 34
     - late_gate_dc allowed a gate error that cost more than the band's
       margin at fast_cold.
     - low
     - fast_cold now runs in band 1 with the late gates at gnd, so the band-0
       gate moves neither band edge. The row stays the divider slip's
       detector, and a new row holds the gates at gnd in band 1.
     - ``late_gate_dc``, ``late_gate_band1`` and the planted band-switch
       slip.
   * - 35
     - CI on a two-core machine: 220.9 CPU minutes.
     - medium
     - Shorter tank-model fits and startup runs, with the band choice's extra
       runs counted in: 88.4 CPU minutes on a clean clone with CI's stock
       ngspice build on a quiet machine.
     - The README's CPU figure.
   * - 36
     - The tune bench's half-step reruns stopped at their first step at a
       condition inside the ranges that CI does not run.
     - medium
     - The reruns keep the full runs' first step (1 fs instead of 0.5 fs).
     - ``make grid``, recorded in the README.
   * - 37
     - The opening claims, the one-time band count and the iref pin hid
       slow_hot's miss from 1.8 V, band 0's miss at fast_cold when counted
       hot, and iref's 2% sensitivity.
     - medium
     - README and datasheet state each.
     - ``crossing_slow_hot_high_supply``, hand-run reference points.
