# thistle-clock datasheet

thistle-clock is an 8 MHz RC frequency reference for SKY130, built as a current-controlled relaxation
oscillator. An integrating capacitor is charged and discharged by matched currents, and an NMOS transconductor
with a trimmed source resistor turns its voltage into a current that a comparator holds against a reference
current. The comparator switches the transconductor's isolated p-well between VSS and its source, so one device
sets both thresholds through its body effect. The part is trimmed once at 27 C and 1.8 V through five static
pins.

Every figure below names its source. "Extracted core" means that the transconductor, the comparator and the ramp
were simulated from their capacitance-only extraction, and the reference, the regulator, the blank cell, the
buffer and the integrating capacitor from the schematic, with estimated loads on the wires between blocks. The
sign-off prints these rows as "on the schematic", because not every block is drawn; the netlists it simulated
hold the three extractions. No figure on this page comes from the real-number model.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, the only substrate tie |
| TRIM4 to TRIM0 | input | static trim code, CMOS levels on VDD; code 16 is untrimmed. The frequency rises with the code at 27 C, where the part is trimmed. At ff and 85 C it fails to for the lowest bits (code 1 runs slower than code 0), because the trim switches' gate rail VTG sags when hot |
| CLK | output | rail-to-rail clock, 50% duty, sized for one sky130_fd_sc_hd flip-flop clock input and 20 fF of wire |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| trim | once, at 27 C and 1.8 V |
| supply current | 44.8 uA at 1.8 V, 27 C, tt |

## Characteristics

Extracted core, CI run of 28dcad2 (2026-12-24). Corners are tt (1.8 V, 27 C), ss_cold (slow devices, high R
and C, 1.62 V, -40 C) and ff_hot (fast devices, low R and C, 1.98 V, 85 C). The drift, supply and trim figures
are taken at each process corner from its trim at 27 C and 1.8 V. The regulator and comparator loop rows come
from `signoff sim` of 7d3237f on the same extracted core.

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| chosen trim code | | 19 | 29 | 4 | |
| trim error from 8 MHz | within +-2% | 0.66% | -0.74% | 0.34% | met |
| drift, -40 to 85 C after trim | within +-1% | -2.52% | +0.66% | -2.36% | unmet |
| supply shift, 1.62 to 1.98 V | at most 0.5% | 0.20% | 0.89% | 0.69% | unmet |
| trim reach, fast part | at least 3% | 32.8% | 64.0% | 4.36% | met |
| trim reach, slow part | at least 3% | 21.4% | 3.55% | 37.7% | met |
| frequency at code 16 | 7.6 to 8.4 MHz at tt, 5.6 to 10.4 MHz | 7.632 MHz | 6.033 MHz | 8.292 MHz | met |
| duty cycle | 45 to 55% | 49.78% | 49.59% | 49.74% | met |
| start-up settle time after a 10 us ramp | at most 20 us | 11.57 us | 13.02 us | 9.39 us | met |
| settled period against a preset start | within +-0.2% | -0.017% | 0.059% | 0.018% | met |
| supply current | at most 60 uA | 44.76 uA | | | met |
| mismatch, sigma/mean of 30 samples | at most 1.5% | | 1.97% | | unmet |
| reference loop gain | at most 0.8 | 0.280 | 0.275 | 0.292 | met |
| reference start from zero current | at most 5 us | 0.24 us | 1.26 us | 0 us | met |
| regulator phase margin | at least 45 deg | 74.1 deg | 77.0 deg | 72.4 deg | met |
| regulated rail shift, 1.62 to 1.98 V | at most 1 mV | 0.55 mV | 0.66 mV | 0.63 mV | met |
| comparator loop phase margin | at least 45 deg | 41.3 deg | 38.5 deg | 46.5 deg | unmet |
| period jitter, an estimate from .noise | at most 150 ps (stretch) | 1082 ps | | | unmet |

Both loops are measured by double injection across a resistor in the loop, the regulator's 10 kOhm gate
resistor and the comparator's 3 kOhm segment between its feedback resistor and CIN. The comparator loop
reaches unity gain at 31.3, 28.1 and 36.4 MHz with 27 dB at 1 kHz, and the regulator at 448, 400 and 509 kHz.
The comparator loop's 45 degree limit is the project's own, since the specification sets none.

The jitter figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the comparator's input noise from `.noise` at each trip is divided by the slope of its input.
The integrating capacitor (cap_mim_m3_1) has no temperature coefficient in the kit's model, so the drift holds
no term from it.

## Trim

The frequency at 27 C and 1.8 V against the code, at the codes that the trim search ran (extracted core, CI run
of 28dcad2). Codes 0 and 31 bound the range, and the chosen code is the one nearest 8 MHz.

| code | tt (MHz) | ss_cold (MHz) | ff_hot (MHz) |
|---|---|---|---|
| 0 | 6.022 | 4.879 | 7.666 |
| 2 | | | 7.843 |
| 3 | | | 7.945 |
| 4 | | | 8.028 |
| 5 | | | 8.133 |
| 16 | 7.632 | 6.224 | 9.663 |
| 18 | 7.908 | | |
| 19 | 8.053 | | |
| 20 | 8.184 | | |
| 28 | | 7.771 | |
| 29 | | 7.941 | |
| 30 | | 8.103 | |
| 31 | 10.18 | 8.294 | 12.839 |

![frequency against trim code](codes.png)

## Temperature and supply

After the trim, the frequency rises with temperature at tt and ff_hot, by 2.9% and 2.2% from -40 to 55 C,
and at ff_hot it falls by 2.6% between 55 and 85 C. That fall comes from the trim switches' gate rail VTG,
which the drivers of the cleared bits pull down when hot. At ss_cold the frequency stays within 0.7%.

![drift](drift.png)

The supply shift is largest at ss_cold, where the frequency rises 0.9% from 1.62 to 1.98 V at 27 C.

![supply](supply.png)

## Start-up

From a 10 us supply ramp the oscillator runs within 2% of its settled period 9.4 to 13.0 us after the ramp
starts. The reference starts from its own start-up branch and the regulated rail follows it.

![start-up](startup.png)

## Layout

The drawn core is shown below (gm, comparator, ramp, from left to right); the README gives the blocks' areas
and wiring. The plots on this page are made by `python3 -m thistle.plots` (`make plots`) from the sign-off
folders of the CI run named above, and the layout plot by `layout/plot.py`.

![drawn core](layout.png)

## Not yet shown

A real-number model (`model/rcosc.sv`) exists. Its bench, run by hand, agreed with the transistors within
0.78% over all 32 codes at tt and 0.94% at ss_cold, but it is not yet in the sign-off because of its run time,
and ff_hot was not run, so no figure on this page comes from it. The term-by-term temperature table, the
Allan-deviation record and the second trim point are not built yet. All of these are listed in `signoff/pending`.
