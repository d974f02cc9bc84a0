# Design failures

Each failure met while the design was built, with its cause and its fix. Figures name the run that showed them.

## Reference and benches

**Reference stays off at ss, -40 C.** The first start-up gated its pull-up stack from VTG. In the zero-current state VTG is not held low, because its diode stack carries only leakage, so it floated to about 0.9 V during the supply ramp and starved the pull-up (bias bench, ss_cold, by hand: no start_us, reference at 0.1 nA after 30 us). The pull-up gate was moved to VSS, the stack lengthened to six devices of L = 15 um, and the pull-down widened to four units so that it outweighs the pull-up twice at ff, 85 C. The start-up then draws 0.07 to 0.18 uA while the core runs. start_us became 0.51 us at ss_cold and 0 at tt and ff_hot, where the reference is up before the supply reaches 90%.

**Ammeter currents ring in a slow transient.** With trapezoidal integration and 50 ns steps, the current through the zero-volt ammeters of the bias bench settled 19% low at tt while every node voltage and every device current matched the operating point. The error changed with the step size, so it was integration ringing and not a circuit state. The bias bench and the sizing script's settle run use gear integration.

**Settle measure with the wrong sign.** The bias sizing script searched for the 90% point of a current it expected to be negative, so the measure never crossed and ngspice stopped. The sign follows the ammeter's direction now.

**Reference currents followed the supply.** From 1.62 to 1.98 V at ss, -40 C the three outputs rose 10.5 to 12%, which alone moved code 16 by about 8% (bias sizing report and comp_delay bench, by hand). The beta multiplier, the CTAT mirror and the output sinks had no cascodes, so their drains followed VDD through the load diodes. Every mirror and output sink is now cascoded, each diode taking its gate from its cascode's drain, with the cascode gates made inside the block. A first cut with L = 2 um cascodes left 0.26 to 0.36%, because the units sat near the edge of saturation; L = 4 um cascodes and PMOS units and a two-device gate diode, which leaves the NMOS units 0.25 V, bring every output within 0.09% at tt, ss and ff. Cascoding removed the part of the old temperature coefficients that came from channel-length modulation, so K went from 4 to 16 and the sense device to gm/ID 17.5 to restore the PTAT minus CTAT slope of 3584 ppm/K.

**Stacked unit diodes for the cascode gates.** Gates stacked from unit diodes left their feeds uncascoded, because no headroom remains for that at ss, -40 C, 1.62 V, and the shift was still 0.35 to 0.52%. That approach was dropped for the cascode described above.

## Core loop

**Period set by the time step.** The whole circuit at tt gave 109 ns periods with trapezoidal steps of 0.1 ns, bursts of 15 to 190 ns with 0.05 ns, and 48, 171 and 108.5 ns with gear steps of 0.1, 0.05 and 0.025 ns (osc bench at tt, by hand). Ammeters on every pin of the p-well showed the cause: the current of XDW, the kit's p-well to deep n-well diode, jumped between 0 and +-3.815 uA from one step to the next, which is 2^-18 A, a round-off residue and not a junction current. The kit's pw2nd diode does the same (+-7.6 uA on a slow ramp). XDW was removed and the junction, about 28 fF from an AC run, is left to extraction. The loop then gave 137.9 ns at 0.1 and 0.05 ns gear steps and with trapezoidal steps alike.

**Kick at the lower trip.** When PH rises at the lower trip, the p-well of M1 falls from V_S to VSS and the dummy plate is charged from V_S. Both draw charge from the source node, so I_1 jumps by several microamps, CIN falls about 0.4 V and the comparator can flip back. Without a cancel the periods alternated between 70 and 86 ns, the same in gear and trapezoidal runs. A gate on PH with its source and drain on V_S (XKC in rcosc_gm, nfet_01v8 W 0.84 um, L 0.5 um) returns that charge, and the periods are clean.

**Well switches conducting together.** PH and PHB cross near mid-supply, where both switches of a pair conduct for a moment and short V_S to VSS. V_S fell from 0.24 to 0.055 V and CIN from 1.2 to 0.5 V, so at -40 C the comparator flipped back at every lower trip (76 periods of about 8 ns) and at 85 C the loop broke into 70 and 64 ns periods after six periods (core_loop bench at tt, -40 and 85 C). Two NOR gates now make break-before-make gates PHN and PHBN for the well and dummy-plate switches, and both temperatures give clean periods of 136.9 and 134.3 ns.

**Trim bits not binary.** The head resistance of each res_high_po segment (about 160 Ohm) and the resistance of its switch were left out of the segment lengths, so the bit weights came out 1 : 2.11 : 4.34 : 8.81. The lengths are now solved from a fit of the measured chain (1 : 2 : 4 : 7.99), with R at codes 0, 16 and 31 kept.

**Charge per trip hidden by the tolerances.** One femtocoulomb is 0.4 mV on VC, inside ngspice's default tolerances, so the charge per trip scattered by +-1 fC between runs of core_inject. The bench now runs with tighter tolerances and takes VC before and after each trip from least-squares line fits over 20 ns.

**Chatter left at the edges of the trim range.** With the cancel gate and the break-before-make switches, the loop was clean at code 16, but at ss, 27 C, code 0 (V_S 0.39 V) the periods ran from 96 to 191 ns, and at ff_hot the start-up bench showed a pair of 54 and 69 ns periods every ten periods or so (sign-off run on the netlists before the blank cell: the trim search at ss stopped on a code table that was not monotonic, and the start-up row at ff_hot gave no value). The raw decision flipped back about 3 ns after each trip, for under 1 ns, when V_S was highest. A blank cell (rcosc_blank) now holds each decision for 6 to 15 ns over the corners, so the periods are clean at ss code 0 (195.6 ns) and at ff_hot (hand runs of the osc bench).

**Keeper of the blank cell won at ss, -40 C, 1.62 V.** The C-element's keeper (L 1 um) held the state against the two slow series PMOS, so the output never fell (blank sizing run at ss, -40 C, 1.62 V). The keeper is now L 4 um.

## Comparator

**Delay share and curvature of the first comparator.** The first comparator took 21 to 30% of the period against a budget of 12%, with -100 ppm/K and -5.8 ppm/K2 of the period at tt, which alone broke the drift row (comp_delay bench in the loop and the sizing.core R3 table). Its snap stage had loads of w = 1 um and a tail of 1.5 units, so it behaved as a linear stage and its output followed the slow input ramp. Narrow loads (w = 0.5 um), a tail of three units and a single output translator brought t_pH and t_pL at tt from 10.1 and 10.6 ns to 6.3 and 6.1 ns in the loop, and the sum of both delays now varies only from 8.4 to 8.9 ns from -40 to 85 C (sizing.comp fixture).

**Loop hung at ff_hot with two output paths.** With the cross-coupled loads equal to the diodes and 1:1 translators on both sides, Z and ZB both sat near mid-supply at the lower trip and the loop stalled for up to 250 ns (comp_delay at ff_hot). One output path, with PHB derived from ZN, removed the hang.

**Hysteresis in the snap stage costs delay.** The current ramp at CIN is slow, so a cross-coupled pair wider than the diodes adds hysteresis that the input must overcome. At 1.2 times the diode width both edges lengthened by 1.7 to 2.9 ns at tt and the loop still hung at ff_hot; at 1.5 times the loop was clean at ff_hot but the delays were 10.9 ns at tt. A cross-coupled NMOS latch on Z and ZB stopped the loop at ff_hot. The pair stays equal to the diodes.

**A follower clamp on CIN does not fit the headroom.** An NMOS follower cannot source into CIN about 0.46 V below VDD: its gate pinned at 1.73 to 1.76 V and CIN fell about 160 mV after each upper trip. Shifting CIN down with a PMOS follower left CIN at 0.77 V at tt and pushed the I_R sink into triode. CIN is still held only by the shunt-feedback first stage.

**nfet_03v3_nvt is no device for a bias diode.** Its w = 4 um bin carried about 1 pA at V_GS = 0 at tt, its w = 0.42 um bin 16 uA, and at w = 0.42 um, l = 0.8 um the current at V_GS = 0 spans about 1 uA (ss, -40 C) to 50 uA (ff, 85 C). It was dropped.
