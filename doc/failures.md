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

## Revision 2: regulated rail, matched currents, comparator

**Blank cell out of its window on the rail.** Moved from VDD to the regulated rail (1.38 to 1.46 V), the blank cell's delay inverter (PMOS three times the NMOS) switched well below mid-rail, so the blank after a rising decision grew to 15.6 ns and the one after a falling decision fell to 5.1 ns at ff, 85 C (`python3 -m sizing.blank`, first table). The delay inverter's PMOS is now seven times the NMOS (W 3 um), which gives 7.4 to 18.6 ns at every corner and rail end with the 300 um delay resistor.

**Plain output inverter on a lower rail.** PH and PHB now swing to the rail, not to VDD, so the output inverter's PMOS would see 0.2 to 0.6 V of gate drive while off. The buffer is a cross-coupled level shifter, and each CLK edge starts from the latch node that is pulled down, so both edges see the same fight. A bench with PH at 1.4 V gives CLK edges 0.39 and 0.25 ns after PH at tt and 0.63 and 0.28 ns at ss, -40 C, a duty error under 0.3%.

**Regulator's input pair in triode.** The first regulator had NMOS diode loads at 0.64 V against a 0.65 V tail, because the reference is low; the line shift was 2.2 mV, the offset 27 mV and the start-up stuck at 0.84 V. LVT NMOS mirrors in weak inversion fixed it.

**Regulator offset moved with VDD.** An LVT PMOS mirror in the amplifier against a pfet_01v8 pass device put the amplifier's two NMOS outputs at different V_DS, which moved the offset with VDD (0.77 mV of line shift). The mirror is now of the pass device's kind.

**Regulator bias copies followed VDD.** LVT cascodes at L 1 um moved the copies of IREG by 0.2% from 1.62 to 1.98 V. Cascodes at L 4 um with a 150 kOhm drop resistor between the two gates hold each unit about 0.15 V from VDD.

**Regulator start-up slew-limited.** VDDR rising through the Miller capacitor held the pass gate back, so the rail took 2.7 us. A two-unit tail, inputs at gm/ID 8 and a smaller rail capacitor brought it to 1.5 us.

**Regulator input cascode in triode at ff, 85 C.** I times R_C is PTAT while the cascode's V_SG falls when hot, so the cascode lost 58 mV. The drop (0.15 V) and the unit and cascode densities (gm/ID 12 and 18) were chosen from a scan of 18 sizings.

**Model card refused at ff.** BSIM4 stops with "Pclm is not positive" for pfet_01v8_lvt at W 0.55 um, L 4 um at ff. The regulator's inputs run at gm/ID 8, which gives W 0.8 um.

**A dead regulator passed its bench.** With the rail never started, the first regulator bench printed a phase margin of 1000 degrees and a line shift of 0.0006 mV. The bench now fails a loop with no gain and a rail outside 1.3 to 1.55 V.

**Loop break at the pass gate.** A break at the pass device's gate also cut the Miller loop and gave a phase that rose with frequency. The break is a 10 kOhm resistor at the amplifier input, measured by double injection.

**pfet_01v8 too slow for the ramp array.** At gm/ID 8 at ss, -40 C, pfet_01v8 needs a V_SG of 1.38 V, which leaves nothing for the diode's sink. The array is pfet_01v8_lvt, with more area for its larger threshold mismatch (10.5 mV um per device from a 30-seed pair run, against 3.8 mV um for nfet_01v8).

**Gates longer than the kit's bins.** nfet_01v8 at L 40 um stops ngspice with "could not find a valid modelname", because the bins end at L 20 um. Long units are series stacks of two or three devices.

**Longer ramp cascodes made the supply shift worse.** Cascodes at L 1 um (1.1%) and at L 0.5 um with a 0.26 V gate drop (0.27 to 0.60%) moved the currents more than L 0.35 um, because the higher V_SG pushed the units toward triode. L 0.35 um was kept; the currents move 0.22 to 0.42% from 1.62 to 1.98 V with their nodes held, in the same direction for I_R, I_C and I_D.

**Comparator's first transimpedance cut was slow.** The output node of the snap stage sat at megaohms and lagged the input ramp by 5 to 7 ns (t_pH 6.9, t_pL 9.2 ns in the trip fixture at tt). Short output devices (L 0.35 um PMOS, 0.15 um NMOS) brought the delays to 4.0 and 3.5 ns.

**Comparator's cross-coupled pair near its diodes.** At 0.75 of the diode width the gain rose, but the stage's own nodes slowed by as much (7.4 and 9.3 ns). The pair stayed at half the diode width.

**Comparator trip offset.** With a snap pair of W 1 um, L 0.5 um and loads of the same size, the trip current spread 263 nA (sigma, seeds 1 to 12 at ss, -40 C, 1.38 V rail in the trip fixture), about 1.9% of the period.

**Ramp diodes too slow to settle.** With two-unit diodes the array's gates (about 20 pF a diode) settled in several microseconds, and the ramped start-up at ss, -40 C took 19.6 us against 20. Diodes of eight units, fed 2.5 uA each from the reference, settle in about 1 us, and the same start-up took 13.0 us (hand runs of ff68c22).

**Supply row missed through the I_R cascode.** The CI sign-off of 8603cf8 gave a supply shift of 0.53% at ff (limit 0.5%). The period's shift did not come from the currents: held at their nodes they move together, so their own share of the period is under 0.05%. With only the ramp on a moving supply, in the delay fixture at ff, 85 C, code 2, the comparator's delay fell 0.49 ns from 1.62 to 1.98 V and the frequency rose 0.61%. After each trip CIN swings about 300 mV, and through a plain cascode of little gain at 1.62 V that swing reaches the I_R array's drain, about 100 fF, which then loads CIN on the next approach; an ideal regulated cascode in the same fixture cut the shift to 0.05%. A narrower I_R cascode (1.16%) and a smaller gate drop (0.86%) made it worse; a cascode twice as wide cut it to 0.41%, and with the other cascodes lengthened to 0.38%; four times as wide gave 0.37%. The I_R cascode was kept at twice the width, with the other cascodes lengthened (next note): the trim bench then gives a supply shift of 0.56% at tt (85 C, code 19), 0.36% at ff and 0.18% at ss (hand runs of 0fdb741), so the row is still missed at tt. A booster was tried and dropped: a five-device amplifier holding the array's drain at the PTAT diode's drain, compensated with 50 fF to about 15 MHz, gave -0.05% at tt, 85 C and -0.16% at ff, 85 C in the delay fixture and 0.37% and 0.22% in the trim bench at tt and ff, but 1.48% at ss, where the period rose with VDD and the drift grew to -3.75%; its input device had V_DS 0.12 V against V_DSAT 0.07 V at ss, 27 C, 1.62 V, and longer inputs (W 0.42, L 4 um) gave 1.68% at ss. A lower-threshold follower between the amplifier and the cascode's gate, which gives that device 0.8 V, still left 1.23% at ss and raised tt to 0.52% (hand trim runs of each netlist), so the cause at ss is not the headroom and was not found. A booster compensated to about 4 MHz left 0.39% in the delay fixture at ff, and an ideal one with a 160 ns time constant 0.29% at tt, so any booster must settle within a few tens of nanoseconds after each trip.

**I_C cascode out of saturation at the top of the ramp.** At ff, 85 C, 1.62 V the I_C cascode (L 0.35 um, 3 uA/um) had V_SD 0.26 V against a V_DSAT of 0.28 V with VC at 0.85 V, and VC reaches 0.98 V at the upper trip; I_C moved 0.54% from 1.62 to 1.98 V there. Cascodes of L 1 um, W 10 um in weak inversion hold it within 0.15 to 0.19% at VC 0.98 V (DC sweeps of the currents fixture).

**The default time step read the frequency wrong by up to 1.5%.** With ngspice's truncation-error factor trtol at its default 7, the trim deck at ff, 27 C, code 2 read 7.9542 MHz at a 0.1 ns step, 7.9232 at 0.3 ns and 8.0727 at 1 ns, against 7.9564 at 0.05 ns. With trtol 1 the 0.3, 0.5 and 1 ns steps read 7.9569, 7.9567 and 7.9597 MHz. The whole-circuit benches run at trtol 1 with a 0.5 ns step, which takes 35 s where the 0.1 ns step took 85 s, and count periods after 1 us, when the regulated rail is back from its 19 mV sag at the start.

**A dc sweep that took most of an hour under the sign-off.** The comparator loop bench first found the upper trip with a 1 mV dc sweep of the held VC. By hand it ran in 25 s; under the sign-off, whose ngspice start-up file sets HSPICE compatibility (`ngbehavior=hsa`), every point of the sweep needed gmin stepping and the three corners were still running after 29 minutes. The trip is now found by bisection on the state the operating point lands in (twelve operating points, about 1 min under the same settings). Hand runs that do not load that file can differ from the sign-off's figures (the ff reach row read 3.02% by hand and 2.85% in the CI sign-off of 8603cf8).

**A check read a vector out of its plot.** The comparator loop bench compared the operating point's PH level after its ac runs, when the op plot's vectors are no longer current; ngspice warned, and the sign-off counted the bench as giving no value (CI run of c53b5da). The state is now kept in a variable before the ac runs.

**Trim switches lose their gate drive when hot.** Each trim switch's gate is driven by an inverter pair on VTG, a PTAT current into two stacked diodes. At ff and 85 C the second-stage lvt PMOS of every cleared bit leaks, and together they draw more than the rail's feed gives, so VTG sags and the set switches lose gate drive. The frequency then no longer rises with the code for the lowest bits (code 1 runs slower than code 0), and the drift's fall at ff from 55 to 85 C comes from the same sag. The trim bench checks the code's sense only in its search at 27 C, where every corner is monotonic, so it did not show this. Not fixed; the drift row stays pending.

**A loop gain of the wrong sign read as a wide margin.** The comparator loop bench gave 167.6, 158.6 and 171.9 degrees of phase margin at tt, ss_cold and ff_hot (CI run of 28dcad2), because it took the double injection's current ratio as -iy / (1 - iy), where iy is the share of the shunt current that enters the break resistor toward FB; the ratio is iy / (1 - iy). It also took the break's resistance from the voltage across it at 1 kHz, which carries the current that the rest of the loop draws. The formula had never been run on a loop with a known answer. On a gain of -100 into an RC divider broken at 3 kOhm, whose return ratio is 7.14 with unity gain at 476 kHz and 48.4 degrees of margin, it read -10.9 at 1 kHz (`tests/test_loop.py` on 6061c5f). The calculation is now `thistle.loop`, tested on that loop, with the sign turned, the series voltage taken from a replica of the break resistor, and any loop gain that is not positive at low frequency refused. The comparator loop then reads 41.3, 38.5 and 46.5 degrees (`signoff sim` of 7d3237f), under the project's 45 degrees at tt and ss_cold. The regulator bench carried the same formula, but its amplifier input is a gate that takes almost none of the shunt current below unity gain, so its margins moved by under a degree (74.9, 77.7 and 73.3 degrees in the CI run of 28dcad2, 74.1, 77.0 and 72.4 now).

**Sign-off over 30 minutes.** The CI run of c53b5da took 33 minutes. Its start-up bench held the ramped and the preset copies in one 22 us transient (22 to 28 minutes a corner while the other benches ran), and the jitter bench found both trips with 2 mV dc sweeps, which under the sign-off's settings need gmin stepping at every point (21 minutes). The start-up bench is now a command bench that runs the ramped copy for 22 us and the preset copy for 3 us side by side (3.4 minutes at ss_cold alone under `signoff sim`: 12.79 us and 0.003%), and the jitter bench bisects each trip to 0.06 mV (44 s at tt). The trips moved by under 0.02 mV, but the noise at the lower trip, which is read at the trip itself, went from 15.2 to 13.0 nA, so the stretch jitter figure went from 1126 to 1073 ps. The CI run of 64854fa then took 18 minutes in all. Its figures were those of c53b5da for every row but the start-up rows (12.79 us and -0.024% against 12.97 us and 0.038%, as the preset copy now runs alone) and the stretch jitter.

**Comparator slowed by its own wiring.** The first drawn comparator, with one guard ring a device and metal-2 tracks along each row, put 3 to 8 fF of wire on the snap stage's outputs (a, b), the output stage (z, d1) and the inverters (zn, PHR). Those nodes run at a few microamps, so the whole oscillator at tt, code 16 fell from 7.628 MHz on the schematic to 6.973 MHz with only the comparator drawn (`signoff sim ... osc` on 1fdf6b2, hand runs). Removing the extracted capacitors of one group of nets at a time gave a period of 132.3 ns without those on z, zn, d1 and PHR and 135.4 ns without those on a and b, against 143.2 ns with all of them and 129.4 ns with none; those on x, t and nb moved nothing. The schematic had no wire load on these nodes. The drawn ramp (7.473 MHz alone) coupled PH and PHB to each other (20 fF) and into the bias nets IRP and nr (8 fF each), and the drawn transconductor (7.526 MHz alone) coupled VC to the switched well PW (2.1 fF) and loaded the NOR outputs PHN and PHBN with 8 fF each. The three blocks were redrawn with local wiring on those nets. The comparator went from 82.7 to 25.0 fF of wiring in all (a, b, z, zn, d1 and PHR each 0.6 to 1.6 fF), the ramp's PH and PHB from 51 and 38 fF to 6.3 and 5.4 fF with at most 0.13 fF to a bias net, and VC to PW in the transconductor from 2.06 to 0.12 fF. With all three drawn the oscillator ran at 7.339 MHz at tt, code 16, against 7.563 MHz on the schematic without the estimated well junction (hand runs on 5f594fb), so the integrating capacitor was cut from 37.55 to 36.76 um a side, which gave 7.632 MHz.

**Drift and supply moved by the drawn core.** In the CI run of f05d291 the extracted core drifts -2.52% at tt (code 19), +0.66% at ss (code 29) and -2.36% at ff (code 4), against -0.81, -2.80 and -1.99% on the schematic, and its supply shift is 0.20, 0.89 and 0.69% against 0.56, 0.18 and 0.36%. At ss, 27 C, code 29 the shift of 0.90% fell to 0.37% with the comparator's extracted wiring removed and to 0.32% with the ramp's removed, and stayed at 0.84% without the transconductor's (hand runs of the trim bench's decks). Where in those two blocks the shift arises was not split further. Both rows stay pending.
