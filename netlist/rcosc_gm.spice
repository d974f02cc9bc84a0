* rcosc_gm: body-switched degenerated transconductor with five trim segments

.subckt rcosc_gm VDDR VSS VC CIN PH PHB VTG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* transconductor in its own p-well over deep n-well
XM1 CIN VC VS PW sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/id 16 at the 12.5 uA trip

* non-overlapping gates for the well and dummy switches
* ph and phb cross near mid-supply, where both switches of a pair conduct and short vs to vss for a moment;
* at -40 C that kick flipped the comparator back at every lower trip, so each gate waits for the other to fall
XNA1 NA PHB VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nor gate, drives two switch gates
XNA2 PHN PHBN NA VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nor gate
XNA3 PHN PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor gate
XNA4 PHN PHBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor gate
XNB1 NB PH VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nor gate, drives two switch gates
XNB2 PHBN PHN NB VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nor gate
XNB3 PHBN PH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor gate
XNB4 PHBN PHN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor gate

* body switches
XSB0 PW PHN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 settles the well within 1 ns
XSB1 PW PHBN VS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 settles the well within 1 ns

* charge cancel on the source: the well step at the rise of ph draws charge from vs through m1's source junction
* and the dummy plate, which kicks i_1 and flips the comparator back; this gate on ph returns that charge
XKC VS PH VS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 3.5 fF inverted, inside the 2 to 6 fF that gives clean periods

* antiphase dummy gate
* the plate steps from v_s to 0 when the well steps from 0 to v_s, so its charge on vc cancels that of m1's gate-to-body capacitance
XSD0 PWB PHN VS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the body switches, so the plate steps with the well
XSD1 PWB PHBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the body switches, so the plate steps with the well
XMD PWB VC PWB VSS sky130_fd_pr__nfet_01v8_lvt w=1.36 l=0.5 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 $ zero net charge per trip, measured on the first circuit

* degeneration, w=2; the base sits at the top so that the trim switches sit near vss
* bits 0 to 3 are binary in ohms with each switch's own on-resistance and the segment's head resistance counted,
* 473 ohm a step; bit 4 is 1.26 steps longer than sixteen, so that code 16 sits at the centre at tt (sizing.trimchain)
XR5 VS T4 VSS sky130_fd_pr__res_high_po w=2 l=97.41 $ base, R at code 31
XR4 T4 T3 VSS sky130_fd_pr__res_high_po w=2 l=49.54 $ bit 4
XR3 T3 T2 VSS sky130_fd_pr__res_high_po w=2 l=22.63 $ bit 3
XR2 T2 T1 VSS sky130_fd_pr__res_high_po w=2 l=11.01 $ bit 2
XR1 T1 T0 VSS sky130_fd_pr__res_high_po w=2 l=5.19 $ bit 1
XR0 T0 VSS VSS sky130_fd_pr__res_high_po w=2 l=2.29 $ bit 0

* trim switches, each shorts its segment when its bit is 1
XS4 T4 G4 T3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ w=20 keeps the on-resistance near 100 ohm, counted in the segment lengths
XS3 T3 G3 T2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ w=20 keeps the on-resistance near 100 ohm, counted in the segment lengths
XS2 T2 G2 T1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ w=20 keeps the on-resistance near 100 ohm, counted in the segment lengths
XS1 T1 G1 T0 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ w=20 keeps the on-resistance near 100 ohm, counted in the segment lengths
XS0 T0 G0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ w=20 keeps the on-resistance near 100 ohm, counted in the segment lengths

* switch gate drivers on vtg
* the first stage takes a 1.8 V input on a vtg supply, which leaves its pmos reverse biased when the pin is high
XP4A B4 TRIM4 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter on vtg; l=0.35 limits the crowbar current
XN4A B4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter on vtg
XP4B G4 B4 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter on vtg; l=0.35 limits the crowbar current
XN4B G4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter on vtg
XP3A B3 TRIM3 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter on vtg; l=0.35 limits the crowbar current
XN3A B3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter on vtg
XP3B G3 B3 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter on vtg; l=0.35 limits the crowbar current
XN3B G3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter on vtg
XP2A B2 TRIM2 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter on vtg; l=0.35 limits the crowbar current
XN2A B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter on vtg
XP2B G2 B2 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter on vtg; l=0.35 limits the crowbar current
XN2B G2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter on vtg
XP1A B1 TRIM1 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter on vtg; l=0.35 limits the crowbar current
XN1A B1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter on vtg
XP1B G1 B1 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter on vtg; l=0.35 limits the crowbar current
XN1B G1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter on vtg
XP0A B0 TRIM0 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter on vtg; l=0.35 limits the crowbar current
XN0A B0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter on vtg
XP0B G0 B0 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter on vtg; l=0.35 limits the crowbar current
XN0B G0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter on vtg

.ends rcosc_gm
