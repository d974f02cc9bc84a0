# thistle-clock

thistle-clock is an 8 MHz on-die RC frequency reference for SKY130. It replaces the crystal that clocks a
sensor front end and its timestamp counter. The oscillator is trimmed once at 27 C through five static pins and
must then hold its frequency within 1% from -40 to 85 C on a 1.62 to 1.98 V supply. It is transistor-level
analog IP, written as hand-made ngspice subcircuits on the kit's devices. This is revision 2 of the circuit:
the comparator, the blank cell and the switch logic run from a regulated rail, the currents come from one
matched, cascoded array, and the comparator has a transimpedance input. It works at every corner,
but the drift, supply and mismatch rows are not met yet, and the comparator loop's phase margin is under the
project's own 45 degrees at tt and ss_cold (see the results below and `signoff/pending`). The
transconductor, the comparator and the ramp are drawn, and every bench simulates them from their extraction.

The circuit is a current-controlled relaxation oscillator. A capacitor is charged and discharged by equal
currents, and its voltage drives a source-degenerated NMOS transconductor whose drain current is compared with
a reference current. The comparator switches the transconductor's p-well between VSS and its source, so one
device sets both thresholds through its body effect, and its own threshold mismatch cancels in the swing. A
blank cell holds each decision for a few nanoseconds, so the charge that the well switching kicks into the
transconductor cannot undo it.

```
                    IRP, IRQ, ICMP, VTG
   +------------+ --------------------------------------------------+
   | rcosc_bias |                                                   |
   +------------+         VC               CIN                      v
         |        +-------------+  I_1  +-----------+   +------------+ PHR +-------------+ PH  +-----------+
         +------> | rcosc_ramp  | <---- | rcosc_gm  |-->| rcosc_comp | --> | rcosc_blank | --> | rcosc_buf | --> CLK
                  | I_C, I_D,   | ----> | M1, R,    |   +------------+     +-------------+     +-----------+
                  | I_R, switch |   C   | trim      |                            |
                  +-------------+       +-----------+                            | PH, PHB
                         ^                    ^                                  | (steering, body switch)
                         +--------------------+----------------------------------+
                                              TRIM[4:0]
```

`rcosc_reg` makes the rail VDDR from the reference's IREG current; the comparator, the blank cell and the
transconductor's switch logic run from it, and the buffer shifts PH and PHB back up to VDD.

## Results

Every figure below comes from the CI run (`.ci/run` on a clean clone with an empty HOME) of commit f05d291,
2026-12-24, whose sign-off took 17 minutes on 8 cores. The transconductor, the comparator and the ramp were
simulated from their extracted layout, and the other blocks from the schematic; no model exists yet.
`signoff/rcosc.toml` ended SIGNOFF OPEN, with every failure on the pending list, and the three block
configurations ended SIGNOFF PASS. Corners are tt (1.8 V, 27 C), ss_cold (ss, high R and C, 1.62 V, -40 C) and
ff_hot (ff, low R and C, 1.98 V, 85 C); the drift, supply and trim rows run at each process corner from 27 C and
1.8 V. The table gives the worst corner's figure, as the sign-off prints it. The regulator and comparator
loop rows come instead from `signoff sim` of commit 7d3237f at the three corners, on the same extracted core.

| row | limit | worst figure | status |
|---|---|---|---|
| drift after trim, -40 to 85 C | within +-1.0% | -2.52% at tt (values -2.52 to +0.66%) | unmet, pending |
| supply shift, 1.62 to 1.98 V | at most 0.5% | 0.89% at ss (values 0.20 to 0.89%) | unmet, pending |
| trim error at the chosen code | within +-2% | -0.74% | met |
| trim reach, 3 sigma of 1% each way | at least 3% | 4.36% fast, 3.55% slow | met |
| mismatch, sigma/mean of 30 samples | at most 1.5% | 1.97% at ss_cold | unmet, pending |
| start-up settle time | at most 20 us | 13.02 us | met |
| settled period against a preset start | within +-0.2% | 0.059% | met |
| duty cycle | 45 to 55% | 49.59% | met |
| supply current | at most 60 uA | 44.76 uA at tt | met |
| frequency at code 16 | 7.6 to 8.4 MHz at tt, 5.6 to 10.4 MHz | 7.632 MHz at tt, 6.033 MHz worst | met |
| reference loop gain | at most 0.8 | 0.292 | met |
| reference start from zero current | at most 5 us | 1.26 us | met |
| regulator phase margin | at least 45 deg | 72.4 deg at ff_hot | met |
| regulator line shift | at most 1 mV | 0.66 mV | met |
| comparator loop phase margin | at least 45 deg | 38.5 deg at ss_cold (values 38.5 to 46.5 deg) | unmet, pending |
| model against transistors | within 1% | 0.78% at tt, 0.94% at ss_cold, ff_hot not run (hand runs of the bench, not in the sign-off) | pending |
| stretch: drift at the worst corner | within +-0.5% | -2.52% | unmet |
| stretch: period jitter, an estimate from .noise | at most 150 ps | 1082 ps | unmet |

The datasheet, with every row at each corner and the main curves, is `doc/datasheet.md`. The unmet rows and
every part not built yet are listed in `signoff/pending`. The design review, with each
finding and the run that covers it, is in `doc/design_review.rst`, and the faults met while the circuit was
built are in `doc/failures.md`. The oscillator needs no logic: TRIM4 to TRIM0 are static pins, so the project
has no logic bench or flow.

## Model

`model/rcosc.sv` is a real-number SystemVerilog model of the period equation: each half period is the swing
between the two thresholds (the reference current over the transconductance at each trip) times the capacitor,
plus the charge injected per trip, over the current of that half, plus the comparator's delays. TRIM4 to TRIM0
select the per-code parameters, which the model bench (`thistle/model.py`) measures from block runs at its
corner and writes as `rcosc_params.svh` in its run folder; `model/tt/` holds the set of the bench's run at tt. `make model` runs the committed tt set in Icarus and in
Verilator, which must print the same frequency for every code, and `make test` runs it. Run by hand under
`signoff sim` with its entry in a scratch copy of the configuration, the bench agreed with the transistors
within 0.78% over all 32 codes at tt and 0.94% at ss_cold, in both simulators; ff_hot was not run. One corner
takes about 29 CPU-minutes and 15 minutes on two workers, which the sign-off's 30 minutes cannot hold beside the
other benches, so its entry is not yet in `signoff/rcosc.toml`; see `signoff/pending`.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TRIM4 to TRIM0 | input | static trim code, 16 untrimmed; the frequency rises with the code at 27 C, where the part is trimmed. At ff and 85 C it fails to for the lowest bits (code 1 runs slower than code 0), because the trim switches' gate rail VTG sags when hot |
| CLK | output | 8 MHz clock, rail to rail, into the counter's clock input |

## Running it

The project needs ngspice, the sky130A kit under `PDK_ROOT` (default /opt/pdk) and the sign-off command
`signoff`, which is installed on the design machine. Only SIGNOFF PASS, the last line that `signoff run`
prints, counts as signed off; SIGNOFF OPEN means that every failure is on the pending list.

Set up and run the main job, the whole oscillator at tt with code 16, which prints the frequency, duty cycle
and supply current:

    python3 -m pip install -r requirements.txt && make osc

Pass the tests (the unit tests, the pending list, then `signoff run` on each configuration in `signoff/`):

    make test

`make gds` draws the layout of the drawn blocks into build/gds/, `make layout-plot` redraws `doc/layout.png`
from it, and `make plots` redraws the datasheet's curves from the last sign-off's folders. `.ci/run` installs
what the project uses and runs `make test`. `make sizing` prints the sizing tables of every
block, made with ngspice into `build/`. `make trim-tt` and `make startup-tt` run those benches by hand.

## Layout

The transconductor (`rcosc_gm`), the comparator (`rcosc_comp`) and the ramp with its mirrors and switches
(`rcosc_ramp`) are drawn by `layout/` (`make gds`, which writes build/gds/). Each device is the kit's own cell,
drawn by Magic's sky130 generators with its guard ring, and gdstk places and wires the devices in rows. The
reference, the regulator, the blank cell, the buffer and the integrating capacitor stay schematic, and the wires
between blocks keep their estimated loads in `netlist/rcosc.spice`. Each drawn block has a configuration of kind
analog (`signoff/rcosc_gm.toml`, `signoff/rcosc_comp.toml`, `signoff/rcosc_ramp.toml`) in which the sign-off
runs the KLayout deck and Magic's full DRC rules, netgen LVS and a row on that block alone, and
`signoff/rcosc.toml` simulates the three from their capacitance-only extraction.

| block | area | devices | wiring | its own row | limit | worst figure |
|---|---|---|---|---|---|---|
| `rcosc_gm` | 4116 um2 | 46 | 172 fF | source level at code 0 with 12.5 uA | at most 0.5 V | 0.437 V |
| `rcosc_comp` | 845 um2 | 25 | 25 fF | CIN level at the trip | 0.65 to 1.10 V | 0.717 V |
| `rcosc_ramp` | 36522 um2 | 197 | 2158 fF | I_C/I_D into VC held at 0.9 V | 0.923 to 1.083 | 1.005 |

Every figure in this table comes from the extracted layout, in the CI run of f05d291 (2026-12-24), where all
three configurations ended SIGNOFF PASS with zero DRC violations and an LVS match.

M1 sits in its own p-well over deep n-well, ringed by an n-well on VDDR. The six degeneration segments lie
side by side above their trim switches. The comparator's stages sit next to the devices they drive and are
wired in local interconnect, because its slow inner nodes (a, b, z, d1) lengthened the period by 0.5 to 0.65 ns
a femtofarad in the first drawing. The ramp's PMOS array is one row in the common-centroid order of its netlist,
each unit one two-finger cell whose fingers are in series, with a dummy at each end. The steering switches get
PH and PHB on short tracks shielded from the bias nets. The drawing below is made by `layout/plot.py` (`make
layout-plot`) from the GDS of the same commit: gm on the left, then the comparator, then the ramp.

![drawn core](doc/layout.png)

## Layout of the repository

| path | contents |
|---|---|
| `netlist/` | the seven leaf blocks and the top `rcosc` |
| `benches/` | ngspice testbenches run by `signoff`; `benches/blocks/` holds the block benches |
| `sizing/` | the sizing scripts, the kit tables they are built on, and a hand runner for decks |
| `thistle/` | waveform measures, the trim search and the start-up bench, used by the benches |
| `layout/` | the layout script of the drawn blocks and its plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their generated inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table and the design failures |
