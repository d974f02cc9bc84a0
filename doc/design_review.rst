Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who had only the specification,
the plan and the locked limits. Their findings R1 to R8 were folded into the plan. A second reading of the plan
gave cases S1 to S3, which were checked here by the shortest simulation that shows them. The table keeps each
finding with its severity, the fix or the reason for none, the run or test that covers it and the figure that
run gave. Faults met while the circuit was built, rather than in review, are in ``failures.md``.

Figures name their runs. "Hand run" is ``python3 -m sizing.deck BENCH --corner C`` or the named sizing script,
on commit 81b35a4; later commits changed the circuit only by dropping the comparator's unused PHB output.
Sign-off figures are in the README, with the run that made them. Every figure here comes from the schematic.
No layout exists yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 17 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure and status
   * - R1
     - The comparator cannot resolve the slow current ramp at CIN in 4 ns, so its delay takes 20 to 30% of the
       period.
     - high
     - m = 10 (I_R 12.5 uA from ten 1.25 uA units), I_C = I_D = 2.5 uA, C about 2.4 pF; a first stage with
       shunt feedback, then a snap stage.
     - ``benches/blocks/comp_delay.sp`` in the running loop; ``python3 -m sizing.comp`` (R1 table)
     - Open. In the loop at tt (comp_delay, hand run of 81b35a4), t_pH 6.3 ns and t_pL 6.1 ns, a share of 19.8% (10.1 and 10.6 ns, 30.1%, with
       the first snap stage). The ramp-law table gives shares of 16.0 to 16.8% at the three corners against
       12%. The input ramp at CIN is about 1.4 mV/ns, and hysteresis in the snap stage costs more delay
       than it saves.
   * - R2
     - The supply budget does not close, because delays and trim switch resistance follow VDD.
     - high
     - Trim switch gates driven from VTG. The delay's supply share was to stay under 0.8% of itself.
     - trim bench (``supply_shift_pct``); ``comp_delay.sp`` at 1.62 and 1.98 V at ss, -40 C
     - Open. At ss, -40 C the two delays fall by 1.84 ns in the loop from 1.62 to 1.98 V (hand runs of 81b35a4), almost all of it
       in t_pL (2.41 ns with the first snap stage). The reference currents, which rose 10.5 to 12% over
       the same range, now move by at most 0.09% after cascoding. See the supply row in the README.
   * - R3
     - Curvature breaks the drift row at tt: the resistor's tc2 and a delay that follows C V_GS / I.
     - high
     - The sizing script prints every term of the period with its linear and quadratic part, and predicts
       the drift at each corner's chosen code.
     - ``python3 -m sizing.core`` (R3 tables); trim bench (``drift_pct``)
     - Open. With the first comparator its term was -100 ppm/K and -5.8 ppm/K2 at tt and dominated. The
       present comparator's two delays sum to 8.4 to 8.9 ns from -40 to 85 C at tt (``sizing.comp``), so
       its curvature is gone. ``sizing.core`` then predicts -1.08% (tt), -1.03% (ss) and -1.32% (ff) at the
       chosen codes, with the core's own curvature at 1.0, 1.4 and 0.05 ppm/K2, and a bias mix of
       0.407 CTAT in I_C that nulls the tt slope and leaves -0.41, -0.58 and -0.61%. The mix is not set yet.
       The measured drift is in the README.
   * - R4
     - Code 16 at ff_hot lies above the function row when code 16 sits at 8.0 MHz at tt.
     - medium
     - Code 16 centred at 7.75 MHz at tt (C solved by ``sizing.core``, 34.38 um square).
     - osc bench (``function`` row) at ss_cold and ff_hot; ``sizing.core`` (R4)
     - Met. ``sizing.core`` predicts 6.21 MHz at ss_cold and 9.81 MHz at ff_hot with code 16 at 7.75 MHz
       at tt (C 2.685 pF, 36.49 um square). The osc bench at tt gives 7.746 MHz (hand run).
   * - R5
     - The trim range and the step at the chosen code cannot both hold with plain binary segments.
     - medium
     - Segments solved from a fit of the measured chain, so the bit weights are binary with the segment
       heads and switches counted; the search takes the nearer bracketing code.
     - trim bench (``trim_error_pct``, ``step_pct``); ``sizing.core`` (R5)
     - Step met: the largest step at a chosen code is 2.05% (ss, code 29) against 2.3%, and the frequency
       is monotonic at every corner. The range at tt is 0.808 to 1.295 of code 16, short of the plan's 0.75
       to 1.35; ff chooses code 1 and ss code 29, so one and two codes remain at the ends.
   * - R6
     - Headroom was checked at one corner and one code; M1 can leave saturation at ff, 85 C, 1.62 V.
     - high
     - CIN referred to VDD; V_SB capped at 0.5 V; headroom checked at code 0, code 31 and each chosen code.
     - ``sizing.core`` (R6 table)
     - Open at one point. The largest V_SB is 0.394 V. At ss, -40 C, 1.62 V the I_C source is 21 mV past its
       1% compliance edge at code 0 and 14 mV at code 1, a combination that no row reaches (ss chooses code
       29, where 180 mV remain). Every other point has margin; the tightest is the I_R source, 28 mV at
       ff, 85 C.
   * - R7
     - The settle budget left out the supply ramp.
     - medium
     - Budget counted from the start of the ramp: the reference within 2% 4 us after the supply reaches 90%,
       the first good period 1 us later.
     - startup bench (``settle_us``); bias bench (``start_us``)
     - Met. start_us is 0, 1.00 and 0 us at tt, ss_cold and ff_hot, and settle_us at most 10.5 us (see the
       README).
   * - R8
     - The charge put on VC at each trip is missing from the model.
     - medium
     - Antiphase dummy gate on VC (XMD, W 1.36 um), half-size dummy switches, replica-held dump node; the
       charge is measured with real drivers.
     - ``benches/blocks/core_inject.sp`` through ``sizing.core`` (R8); the model bench, not built yet
     - Measured: 0.13 and 0.58 fC per trip at tt (0.22% of the period), 0.83% at ss_cold, 0.09% at
       ff_hot. The model that must take it is pending.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 17 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure and status
   * - S1
     - CIN is not clamped, so the lower trip's delay changes with VDD by several nanoseconds.
     - high
     - Held. The shunt-feedback first stage leaves about 47 kOhm at CIN. A clamp that tracks the first
       stage's threshold is not built yet.
     - ``comp_delay.sp`` (``cin_swing_mv``) at tt, ss_cold at 1.62 and 1.98 V, ff_hot
     - Open and listed (``cin_clamp`` in ``signoff/pending``). CIN swings 252 mV at tt and the two delays
       change by 1.84 ns from 1.62 to 1.98 V at ss, -40 C (comp_delay hand runs of 81b35a4). A follower
       clamp was tried and does not fit the headroom (``failures.md``).
   * - S2
     - The CTAT share that nulls the slope makes I_R / I_C convex, adding about +0.95 ppm/K2.
     - medium
     - None needed: the case does not hold for this bias.
     - ``sizing.core`` (R3 bias mix)
     - Wrong for this design. I_R / I_C inside the ramp is -289 ppm/K and -0.19 ppm/K2, and the bias
       outputs alone give -224 ppm/K and +0.25 ppm/K2, under 0.1% of drift after the tilt.
   * - S3
     - A supply ramp that leaves the CTAT branch off passes every row, since each bench starts from a
       preset state or compares with its own run.
     - high
     - The CTAT branch is fed from the beta multiplier, ``start_us`` counts the sum of the three output
       currents, which carry the CTAT share, and the ``startup_state`` row compares the period settled after
       the ramp with a copy started from the preset state, within 0.2%.
     - startup bench (``state_error_pct``)
     - Fixed. +0.07, -0.00 and -0.09% at tt, ss_cold and ff_hot (sign-off, see the README).

Changes to the architecture
---------------------------

Four changes were made while the circuit was built, each for a fault recorded in ``failures.md``. Each was
checked for the cases that it could break in turn.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 17 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure and status
   * - A1
     - The blank cell (rcosc_blank) could hold a decision so long that the next trip comes inside it at
       ff_hot, or so briefly that the kick still undoes it at ss, -40 C; its C-element could keep a wrong
       state after power-up.
     - high
     - The blank time is set by one res_high_po and a MOS capacitor, sized by ``python3 -m sizing.blank``
       for 6 to 20 ns at every process corner, temperature end and supply end. The C-element follows its
       input once its delay line has settled, so no power-up state is kept.
     - ``sizing.blank``; startup bench; osc bench at ss, 27 C, code 0 and at ff_hot (hand runs)
     - Met. The blank is 6.15 ns (ff, 85 C, 1.98 V) to 14.95 ns (ss, -40 C, 1.62 V). The raw decision flips
       back about 3 ns after a trip, for under 1 ns. Periods are clean at ss code 0 (200.7 ns) and ff_hot.
   * - A2
     - The cascoded reference could lose headroom at ss, -40 C, 1.62 V, start into a second state through
       the cascode-gate generators, or grow a second loop that the loop-gain probe misses.
     - medium
     - The cascode gates come from diodes fed by the multiplier, so the existing start-up pulls them up
       with it. The headroom table of ``sizing.bias`` covers every cascode.
     - bias bench (``loop_gain``, ``start_us``), its planted start-up fault; ``python3 -m sizing.bias``
     - Met. The smallest margin at ss, -40 C, 1.62 V is 0.113 V; loop gain 0.30; start_us at most 1.0 us;
       the fault still leaves the reference off. Open: the probe breaks the loop at vn and vp only, not
       the weak path through the cascode-gate feed, and the diode-side PMOS cascodes run below their
       saturation voltage at ff, 85 C (the units below them stay saturated).
   * - A3
     - The p-well of M1 carries no junction to the deep n-well in the schematic, so its capacitance
       (about 28 fF) and the charge it draws at the upper trip are missing until extraction.
     - low
     - The kit's diode models put round-off current steps of microamps into ngspice transients, which
       made the period depend on the time step; the junction is left to the extracted layout.
     - the extracted layout (``signoff/rcosc_gm.toml``, pex)
     - The drawn well (second cut of ``layout/gm.py``) is as small as the spacing rules allow. Magic puts
       4.0 fF between PW and VDDR, an area capacitance of 0.12 fF/um2 with no junction device, against the
       28 fF estimate, which was taken for a larger well at a junction density of about 0.4 fF/um2. The
       extracted figure is what the benches simulate, and the real junction can be larger. With the
       estimate in the schematic the frequency at tt, code 16 was 0.86% higher.
   * - A4
     - The break-before-make gates and the charge-cancel gate XKC add delay between PH and the well, and
       XKC's charge follows VDD while the kick follows V_S.
     - medium
     - The blank cell covers what XKC leaves; the gate delay counts in the comparator term.
     - osc and trim benches at every corner
     - Clean periods at every corner and code tried (hand runs and sign-off).

Findings of the review of revision 2
------------------------------------

Revision 2 puts the comparator, the blank cell and the switch logic on a regulated rail, rebuilds the
currents as one matched array on a PTAT and a CTAT diode, and gives the comparator a transimpedance input.
Its plan was reviewed before it was built (V1 to V5). Runs named "sign-off" are the ``signoff run`` of
commit 6e8e273 on a clean clone; the others are hand runs of the named script on the commit given.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 17 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure and status
   * - V1
     - Once CIN no longer follows VDD, the I_R source sees the whole supply step, and the I_D feed likewise.
     - high
     - A cascode on I_R, I_C and the I_D feed, all on one gate made from the PTAT diode's gate through a
       320 kOhm res_high_po, so no bias crosses the block edge as a voltage.
     - ``make supply-split``; trim bench (``supply_shift_pct``)
     - Partly met. With their nodes held the currents move 0.13 to 0.25% (``sizing.currents``, 0fdb741)
       against 0.05%. The larger part of the supply shift is not the currents' own: CIN's swing after each
       trip reaches the I_R array's drain through its cascode and moves the comparator's delay with VDD
       (delay fixture with only the ramp's supply moved, ff, 85 C, code 2: 0.49 ns, 0.61% of the period).
       A wider I_R cascode and L 1 um cascodes elsewhere cut it to 0.38% there; the supply row is still
       missed at tt (0.56%, hand trim run of 0fdb741) and is listed, with the boosters tried, in
       ``doc/failures.md`` and ``signoff/pending``.
   * - V2
     - The matched I_R array loads CIN with three to four times its budget, which doubles the delay.
     - high
     - The I_R cascode keeps the array's drain off CIN, and CIN is held at a low impedance by the
       comparator's transimpedance input, so its capacitance costs little delay (10 fF more adds 0.84 ns
       at tt in the trip fixture).
     - ``sizing.currents`` (CIN load); ``benches/blocks/comp_delay.sp``
     - Open. The ramp puts 11.1 fF on CIN at 1 MHz (0fdb741; 10.7 fF at d91a1ce) against 3 fF, and the 600 kOhm feedback resistor adds
       its own plate capacitance. The delay share 2(t_pH + t_pL)/T is 12.9% at tt, 10.9% at ss_cold and
       9.6% at ff_hot (comp_delay, b7655a4), against 8%.
   * - V3
     - VDDR takes the pass device's drop out of M1's drain headroom when CIN is referred to the rail.
     - high
     - CIN is held one NMOS V_GS above VSS, so its level does not follow VDDR: 0.72 to 0.84 V at the trip
       over the corners.
     - ``python3 -m sizing.headroom``; ``sizing.comp level``
     - Met at the trip, open just after it. After each upper trip the transimpedance stage saturates and
       CIN dips to 0.33 to 0.41 V for a few nanoseconds, below V_S plus V_DSAT of M1 at every corner tried
       (headroom runs at 1.8 V, 2edb33e). The dip ends well before the next trip; a clamp across the
       feedback resistor is not built (``cin_clamp`` in ``signoff/pending``). VDDR spreads 17 mV (sigma)
       over 20 seeds at tt (``benches/reg.sp`` DC runs, 9619262); the cases at the lowest sample were not
       run.
   * - V4
     - Diodes of several full units add about 18 uA and break the current row.
     - medium
     - Units are fractions of I_C (0.3125 uA), so a two-unit diode costs 0.625 uA.
     - osc bench (``idd_ua``)
     - Met. 42.1 uA at tt (sign-off), against 42.0 uA from the block figures: ramp with its diodes 21.5,
       comparator 9.55, regulator with its reference 3.52 and the reference with its output sinks 7.43 uA.
   * - V5
     - The CI time was not redone for the revision.
     - medium
     - The trim search starts from codes 0, 16 and 31 and the predicted code; the start-up bench runs the
       ramped copy (22 us) and the preset copy (3 us) as two runs side by side; the jitter bench finds its
       trips by bisection; the breakdowns are make targets.
     - the whole ``.ci/run``
     - See the note with the README's results.

Findings of the review of the changes made while building
---------------------------------------------------------

Five changes were made while revision 2 was built and were reviewed afterwards by one reviewer who had only
the specification, the plan and a description of the changes, working by hand calculation. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 17 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure and status
   * - B1
     - A two-unit diode fed with 1.25 uA would double every mirror output (I_R 24 uA, 67 uA in all).
     - none
     - None needed: the description given to the review had the diode current wrong. The PTAT and CTAT
       sinks carry 0.625 uA each, two units of 0.3125 uA.
     - ``sizing.currents``; osc bench (``idd_ua``)
     - I_R 12.46, I_C 2.49, I_D 2.48 uA at tt (d91a1ce); 42.1 uA in all (sign-off).
   * - B2
     - Bit 4 of the trim chain is 1.26 steps longer than sixteen, so the step from code 15 to 16 is about
       2.3 steps; a part whose frequency falls there is left up to 1.75 to 2.0% from 8 MHz.
     - medium
     - Held. With a chain linear in R, the uneven spread of the corners about tt puts code 16 below the
       function row's 7.6 MHz when both ends cover 3 sigma; the longer bit 4 lifts code 16 to 7.64 MHz
       (``sizing.trimchain``). No corner chooses a code next to 16.
     - trim bench (``trim_error_pct``, ``step_pct``)
     - Open for parts between codes 15 and 16; the three corners choose codes 19, 30 and 2.
   * - B3
     - The comparator's transimpedance loop (600 kOhm feedback, about 19 fF at CIN and 13 fF at X) may have
       about 24 degrees of phase margin, so a ring left at the trip would move the delay by corner; the
       feedback resistor's plate capacitance alone exceeds the CIN budget.
     - medium
     - A stability bench: a 3 kOhm break resistor between the feedback resistor and CIN, double injection
       across it, VC held 3 mV below the upper trip in the charging state, the whole oscillator as the load.
     - ``benches/comp_loop.sp``; project row ``comp_loop_stability`` (at least 45 degrees)
     - Open. 41.3 degrees at tt, 38.5 at ss_cold and 46.5 at ff_hot, unity gain 28 to 36 MHz, 27 dB at
       1 kHz (``signoff sim`` of 7d3237f, extracted core). The row stands in ``signoff/pending``; the loop is unchanged.
   * - B4
     - The CLK output devices overlapped on both edges (pull-up from one latch node, pull-down from the
       other), so the output crowbarred near mid-rail for 0.3 to 0.6 ns an edge.
     - low
     - Each output device now turns off from the latch node that falls fast and on from the slow one.
     - osc bench (``duty_pct``, ``idd_ua``)
     - Fixed after the sign-off run named above; the next run carries it.
   * - B5
     - The regulator: no fault shown. The reviewer worked the pass device's headroom at ss, -40 C, 1.62 V
       (saturated, with a thin margin), its stability (second pole about 4.8 MHz), its line regulation and
       the rail's temperature drift (15 to 55 mV from -40 to 85 C, which the temperature plan lacks).
     - low
     - The rail's drift enters the comparator delay term of the drift.
     - reg bench (``phase_margin_deg``, ``line_mv``)
     - Phase margin 72.4 to 77.0 degrees (``signoff sim`` of 7d3237f, extracted core), line shift 0.55 to 0.66 mV (hand
       runs, working tree after 6e8e273).

Review of the ramp's cascode change and its booster
---------------------------------------------------

The I_R cascode was widened, the other ramp cascodes lengthened, and a booster (regulated cascode) was built
on the I_R cascode before it was reviewed. One reviewer who had no part in it, given the specification, the
plan and a description of the change, worked by hand calculation. The booster was dropped afterwards (see
``doc/failures.md``); the widened and lengthened cascodes stayed.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 24 17 20

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - figure and status
   * - C1
     - The booster's output-side input device has a margin over V_DSAT of about the NMOS threshold less the
       cascode's V_SG, which no sizing of the pair changes: about 10 mV at ss, -40 C, 1.62 V, less at the
       fast-NMOS, slow-PMOS skew, cold.
     - high
     - The booster was dropped. A low-threshold follower that gave the device 0.8 V did not mend ss
       (1.23%), so the headroom was not the whole cause.
     - trim bench (``supply_shift_pct``)
     - Confirmed by the runs: 1.48 to 1.68% at ss with the booster. Skew corners are not run.
   * - C2
     - Only tt and ff at 85 C were shown for the supply row.
     - high
     - The trim bench was run at all three corners for each version.
     - trim bench
     - Done; the version kept misses at tt (0.56%, hand run of 0fdb741), listed in ``signoff/pending``.
   * - C3
     - A booster offset that moves with VDD would move I_R through the array's output conductance near
       saturation (up to about 0.15%); its random offset adds to I_R/I_C.
     - medium
     - Not measured, since the booster was dropped.
     - none
     - Open only for a future booster.
   * - C4
     - The booster's loop had no stability row, and an NMOS gate capacitor at 0.65 V may be depleted at ss,
       -40 C.
     - medium
     - Not built, since the booster was dropped.
     - none
     - Open only for a future booster.
   * - C5
     - W 8.4 um roughly doubles the I_R cascode's drain and gate-drain capacitance on CIN.
     - medium
     - Kept: the ramp's capacitance on CIN at 1 MHz measured 11.1 fF with W 8.4 um against 11.3 fF with
       W 4.2 um, since most of it is the array's drain seen through the cascode.
     - ``sizing.currents`` (CIN load)
     - Over budget either way, listed (``cin_capacitance``); to be read again from the extraction.
   * - C6
     - No row combines mismatch with supply, and the skew corners are not run.
     - medium
     - Not built in this issue.
     - none
     - Open.
   * - C7
     - Start-up latch, the booster's current and the L 1 um cascodes.
     - low
     - None needed: no latch found; the booster's 0.6 uA would count against the ramp's 22 uA; the long
       cascodes add about 230 fF to the cascode gate line.
     - start-up row
     - The kept version's start-up is in the README's sign-off figures.
