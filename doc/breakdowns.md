# Supply and mismatch breakdowns

The supply shift and the mismatch spread of the whole circuit are broken down by block with two make targets, which run outside CI because each takes tens of whole-circuit transients. `make supply-split` gives every block with a VDD pin its own supply, holds the rest at 1.8 V and moves one group from 1.62 to 1.98 V, at code 16 and at each corner's process and temperature (`python3 -m sizing.split supply --corner C`). The trim pins' kit inverters form the group `pins`, and `all` moves everything together. `make mismatch-split` runs 30 seeds of the whole circuit at ss, -40 C, 1.62 V, code 16, reads I_R, I_C and I_D from ammeters in the ramp's CIN and VC pins, and fits ln T on the ln of the three currents (`python3 -m sizing.split mismatch`). The currents' share is the spread of the fitted part and the rest is the residual, which holds the comparator, the transconductor and the injected charge.

## Supply split

Period shift in percent when one group moves from 1.62 to 1.98 V. The first circuit was run on commit 56f6420, the revision on the commit named in each column.

| group | first circuit, tt 27 C | first circuit, ss -40 C | first circuit, ff 85 C | revision, tt 27 C (f8032c3) | revision, ff 85 C (8603cf8) |
|---|---|---|---|---|---|
| rcosc_bias | -0.007 | +0.020 | +0.273 | +0.028 | +0.235 |
| rcosc_reg | | | | +0.015 | -0.008 |
| rcosc_gm (switch logic) | -0.015 | -0.015 | -0.019 | on VDDR | on VDDR |
| rcosc_ramp | +0.351 | +0.074 | -11.039 | +0.265 | +0.436 |
| rcosc_comp | +1.940 | +3.368 | +13.549 | on VDDR | on VDDR |
| rcosc_blank | +0.808 | +1.195 | +0.548 | on VDDR | on VDDR |
| rcosc_buf | -0.003 | +0.002 | -0.017 | -0.004 | +0.004 |
| pins | -0.012 | +0.008 | -0.044 | +0.013 | -0.038 |
| all | +3.065 | +4.715 | +2.512 | +0.284 | +0.599 |

In the first circuit the decision path (comparator and blank cell) carried nearly all of the shift. At ff, 85 C the single-block moves are not valid for the ramp and the comparator, because a comparator held at 1.8 V lifts CIN above what the I_R source on 1.62 V can reach; only the `all` row is meaningful there. In the revision the decision path sits on the regulated rail and the remaining shift is the ramp's, whose current sources move 0.22 to 0.42% each with their nodes held (`python3 -m sizing.currents`, commit d91a1ce) but in the same direction, so most of it cancels in I_R^w / I_C. The revision's tt column was taken with the comparator of its first pass, the ff column on the netlists of 8603cf8; the revision was not split at ss. At ff the ramp's 0.44% is mostly the comparator's delay: with only the ramp's supply moved, in the delay fixture at 85 C and code 2, the comparator's part of the delay fell 0.49 ns while the currents held at their nodes moved together within 0.03% of each other (hand runs on the netlists of 8603cf8, see `doc/failures.md`). The splits were not repeated on 0fdb741.

## Mismatch split

First circuit, commit 56f6420, seeds 1 to 30 at ss, -40 C, 1.62 V, code 16:

| quantity | value |
|---|---|
| frequency mean | 5.833 MHz |
| sigma/mean of the period | 4.95% |
| I_R sigma/mean, exponent in T, share of T | 4.75%, +0.55, 2.60% |
| I_C sigma/mean, exponent in T, share of T | 6.16%, -0.36, 2.36% |
| I_D sigma/mean, exponent in T, share of T | 16.4%, -0.13, 1.96% |
| I_R/I_C sigma/mean | 5.97% |
| share of the three currents together | 2.60% |
| rest (comparator, transconductor, injection) | 4.15% |

The in-loop currents are medians of the pin currents over whole periods, so switching transients widen them against a DC run of the blocks alone (3.7, 4.2 and 5.5% for I_R, I_C and I_D in that run), and the fitted exponents are lower than the period equation's because the currents are correlated. The fit still shows that the residual, dominated by the comparator's snap stage, was the larger part.

For the revision the blocks were split on their own benches instead: the DC spread of the currents is 0.53% for I_R/I_C and 0.71% for I_C/I_D (`python3 -m sizing.currents`, commit d91a1ce, seeds 1 to 30 at ss, -40 C, 1.62 V), and the comparator's trip fixture, in which only the comparator carries mismatch, gives a trip-current sigma of 24.8 nA and a delay sigma of 0.56 ns, together 0.72% of the period (`python3 -m sizing.comp mismatch`, commit b7655a4). The whole circuit's spread is the mismatch row of the sign-off run given in the README.

## Crossings

Each block's shortest bench was run once at the crossings of the ranges that no sign-off corner reaches (`make crossings`, `python3 -m sizing.crossings`, on the netlists of commit ff68c22). Every bench ran and printed its figures; the comparator's in-loop bench and the whole oscillator ran clean at all four.

| crossing | bias loop gain, start (us) | rail (V), phase margin (deg), line (mV) | I_R, I_C, I_D (uA) | code 16 (MHz), duty (%), current (uA) |
|---|---|---|---|---|---|
| ss devices, high R and C, -40 C, 1.98 V | 0.276, 0 | 1.482, 76.7, 0.66 | 11.62, 2.27, 2.26 | 6.17, 49.5, 40.2 |
| ff devices, low R and C, 85 C, 1.62 V | 0.291, 1.2 | 1.384, 73.9, 0.63 | 14.25, 2.91, 2.90 | 8.45, 49.6, 51.9 |
| ss devices, low R and C, -40 C, 1.62 V | 0.288, 0.97 | 1.513, 77.1, 0.66 | 16.08, 3.14, 3.12 | 9.78, 49.4, 55.1 |
| ff devices, high R and C, 85 C, 1.98 V | 0.280, 0.20 | 1.348, 76.5, 0.68 | 10.34, 2.11, 2.11 | 5.39, 49.6, 38.1 |

At ff devices with high R and C, code 16 runs at 5.39 MHz, under the function row's 5.6 MHz; the case is listed in `signoff/pending` (`crossing_ff_high_rc`). The blank cell's times at 1.38 and 1.46 V stayed within 9.9 to 18.6 ns at every crossing.
