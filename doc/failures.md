# Design failures

Each failure met while the design was built, with its cause and its fix. Figures name the run that showed them.

## Reference and benches

**Reference stays off at ss, -40 C.** The first start-up gated its pull-up stack from VTG. In the zero-current state VTG is not held low, because its diode stack carries only leakage, so it floated to about 0.9 V during the supply ramp and starved the pull-up (bias bench, ss_cold, by hand: no start_us, reference at 0.1 nA after 30 us). The pull-up gate was moved to VSS, the stack lengthened to six devices of L = 15 um, and the pull-down widened to four units so that it outweighs the pull-up twice at ff, 85 C. The start-up then draws 0.07 to 0.18 uA while the core runs. start_us became 0.51 us at ss_cold and 0 at tt and ff_hot, where the reference is up before the supply reaches 90%.

**Ammeter currents ring in a slow transient.** With trapezoidal integration and 50 ns steps, the current through the zero-volt ammeters of the bias bench settled 19% low at tt while every node voltage and every device current matched the operating point. The error changed with the step size, so it was integration ringing and not a circuit state. The bias bench and the sizing script's settle run use gear integration.

**Settle measure with the wrong sign.** The bias sizing script searched for the 90% point of a current it expected to be negative, so the measure never crossed and ngspice stopped. The sign follows the ammeter's direction now.
