Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who had only the specification,
the plan and the locked limits. Their findings R1 to R8 were folded into the plan. A second reading of the plan
gave cases S1 to S3, which were checked here by the shortest simulation that shows them. The table keeps each
finding with its severity, the fix or the reason for none, the run or test that covers it and the figure that
run gave. Faults met while the circuit was built, rather than in review, are in ``failures.md``.

Figures name their runs. "Hand run" is ``python3 -m sizing.deck BENCH --corner C`` or the named sizing script
on the netlists of this revision. "Sign-off" is ``signoff run signoff/rcosc.toml`` on this revision, whose
figures are in the README. Every figure here comes from the schematic. No layout exists yet.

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
     - Open. In the loop at tt, t_pH 6.3 ns and t_pL 6.1 ns, a share of 19.8% (10.1 and 10.6 ns, 30.1%, with
       the first snap stage). The ramp-law table gives shares of 16.0 to 16.8% at the three corners against
       12%. The input ramp at CIN is about 1.4 mV/ns, and hysteresis in the snap stage costs more delay
       than it saves.
   * - R2
     - The supply budget does not close, because delays and trim switch resistance follow VDD.
     - high
     - Trim switch gates driven from VTG. The delay's supply share was to stay under 0.8% of itself.
     - trim bench (``supply_shift_pct``); ``comp_delay.sp`` at 1.62 and 1.98 V at ss, -40 C
     - Open. At ss, -40 C the two delays fall by 1.84 ns in the loop from 1.62 to 1.98 V, almost all of it
       in t_pL (2.41 ns with the first snap stage). The reference currents, which rose 10.5 to 12% over
       the same range, now move by at most 0.09% after cascoding. See the supply row in the README.
   * - R3
     - Curvature breaks the drift row at tt: the resistor's tc2 and a delay that follows C V_GS / I.
     - high
     - The sizing script prints every term of the period with its linear and quadratic part, and predicts
       the drift at each corner's chosen code.
     - ``python3 -m sizing.core`` (R3 tables); trim bench (``drift_pct``)
     - Open. The comparator term is -100 ppm/K and -5.8 ppm/K2 at tt and dominates; the predicted drift is
       2.9% (tt), 2.6% (ss) and 3.8% (ff). Without the comparator term the core's own curvature is
       +0.85 ppm/K2, which leaves 0.33% after the best tilt.
   * - R4
     - Code 16 at ff_hot lies above the function row when code 16 sits at 8.0 MHz at tt.
     - medium
     - Code 16 centred at 7.75 MHz at tt (C solved by ``sizing.core``, 34.38 um square).
     - osc bench (``function`` row) at ss_cold and ff_hot; ``sizing.core`` (R4)
     - Met. ``sizing.core`` predicts 6.07 MHz at ss_cold and 9.23 MHz at ff_hot. The osc bench at tt gives
       7.78 MHz (hand run).
   * - R5
     - The trim range and the step at the chosen code cannot both hold with plain binary segments.
     - medium
     - Segments solved from a fit of the measured chain, so the bit weights are binary with the segment
       heads and switches counted; the search takes the nearer bracketing code.
     - trim bench (``trim_error_pct``, ``step_pct``); ``sizing.core`` (R5)
     - Step met: the largest step at a chosen code is 1.82% (ss, code 29) against 2.3%, and the frequency
       is monotonic at every corner. The range at tt is 0.825 to 1.255 of code 16, short of the plan's 0.75
       to 1.35; the corners' codes are 2 (ff) and 29 (ss), so two codes remain at each end.
   * - R6
     - Headroom was checked at one corner and one code; M1 can leave saturation at ff, 85 C, 1.62 V.
     - high
     - CIN referred to VDD; V_SB capped at 0.5 V; headroom checked at code 0, code 31 and each chosen code.
     - ``sizing.core`` (R6 table)
     - Met. The largest V_SB is 0.405 V (ff, 85 C, 1.98 V, code 0) and M1's smallest margin is 0.486 V. The
       tightest points are the I_C source, 13 mV from its 1% compliance edge at ss_cold, code 0, and the I_R
       source, 26 mV at ff, 85 C, 1.62 V.
   * - R7
     - The settle budget left out the supply ramp.
     - medium
     - Budget counted from the start of the ramp: the reference within 2% 4 us after the supply reaches 90%,
       the first good period 1 us later.
     - startup bench (``settle_us``); bias bench (``start_us``)
     - Met at tt. start_us is 0, 0.51 and 0 us at tt, ss_cold and ff_hot (hand runs); settle_us is 9.37 us
       at tt (hand run).
   * - R8
     - The charge put on VC at each trip is missing from the model.
     - medium
     - Antiphase dummy gate on VC (XMD, W 1.36 um), half-size dummy switches, replica-held dump node; the
       charge is measured with real drivers.
     - ``benches/blocks/core_inject.sp`` through ``sizing.core`` (R8); the model bench, not built yet
     - Measured: 0.14 and 0.54 fC per trip at tt (0.21% of the period), 0.79% at ss_cold, 0.09% at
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
     - Open and listed. CIN swings 257 mV at tt and the two delays change by 2.48 ns from 1.62 to 1.98 V
       at ss, -40 C (hand runs).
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
     - Fixed. -0.003% at tt (hand run).
