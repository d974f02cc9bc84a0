* rcosc_gm: body-switched degenerated transconductor with five trim segments

.subckt rcosc_gm VDD VSS VC CIN PH PHB VTG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* transconductor, in its own p-well over deep n-well
* w=10 l=1 puts the 12.5 uA trip at gm/id about 16, where the body-effect step is 50 mV at v_sb 0.3 V
XM1 CIN VC VS PW sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* p-well to deep n-well junction, 14 um x 5 um well
XDW PW VDD sky130_fd_pr__diode_pw2nd_05v5 area=7e-11 perim=3.8e-05

* body switches
XSB0 PW PH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB1 PW PHB VS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* antiphase dummy gate
* the plate steps from v_s to 0 when the well steps from 0 to v_s, which cancels the charge that m1's gate-to-body capacitance puts on vc
XSD0 PWB PH VS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD1 PWB PHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD PWB VC PWB VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* degeneration, all segments w=2, base at the top so that trim switches sit near vss
XR5 VS T4 VSS sky130_fd_pr__res_high_po w=2 l=101.75
XR4 T4 T3 VSS sky130_fd_pr__res_high_po w=2 l=46.52
XR3 T3 T2 VSS sky130_fd_pr__res_high_po w=2 l=22.64
XR2 T2 T1 VSS sky130_fd_pr__res_high_po w=2 l=10.70
XR1 T1 T0 VSS sky130_fd_pr__res_high_po w=2 l=4.73
XR0 T0 VSS VSS sky130_fd_pr__res_high_po w=2 l=1.75

* trim switches, each shorts its segment when its bit is 1
XS4 T4 G4 T3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS3 T3 G3 T2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS2 T2 G2 T1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS1 T1 G1 T0 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS0 T0 G0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* switch gate drivers on vtg
* the first stage takes a 1.8 V input on a vtg supply, which leaves its pmos reverse biased when the pin is high
XP4A B4 TRIM4 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN4A B4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4B G4 B4 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN4B G4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3A B3 TRIM3 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3A B3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3B G3 B3 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3B G3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2A B2 TRIM2 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2A B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2B G2 B2 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2B G2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1A B1 TRIM1 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1A B1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1B G1 B1 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1B G1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP0A B0 TRIM0 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN0A B0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP0B G0 B0 VTG VTG sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN0B G0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends rcosc_gm
