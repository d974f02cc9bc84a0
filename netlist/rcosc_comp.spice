.subckt rcosc_comp VDDR VSS CIN ICMP PHR

* bias from icmp
XPB ICMP ICMP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ icmp diode, long for matching
XPBN NB ICMP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one icmp unit into the nmos diode
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos unit diode

* transimpedance input
* cin sits one nmos v_gs above vss, so its level does not follow vddr; the snap pair senses the drop
* across the feedback resistor, so the offset of xn1 does not reach the trip current
XPLA X ICMP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ load unit
XPLB X ICMP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ load unit
XN1 X CIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6 ua/um keeps cin above 0.65 v at ff, 85 c with 1 ff of gate
* two segments keep the cin end of the poly at the 300 um share of its substrate capacitance
XRFA X XM VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm a segment; the trip offset is the snap stage's offset over 600 kohm
XRFB XM FB VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ second 300 kohm; twice the transimpedance cut the delay at the same current
XRFC FB CIN VSS sky130_fd_pr__res_high_po w=0.35 l=2.7 $ about 3 kohm, 0.5% of the feedback: the loop's break point in the stability bench

* snap stage
XNA A X T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair, 0.5 um2 within the cin budget
XNBB B CIN T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair, 0.5 um2 within the cin budget
XNTA T NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XNTB T NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XPDA A A VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load
XPCA A B VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the diode, no hysteresis
XPDB B B VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load
XPCB B A VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the diode, no hysteresis
* a cross-coupled pair near the diode width raises the gain but slows a and b by as much, and at
* 0.75 of the diode both delays grew at tt in the trip fixture

* rail-to-rail output
* short pmos keep a and b fast; the nmos mirror is long because a minimum nfet_01v8 draws about 55 mV of
* threshold sigma in the kit and set most of the trip offset
XP3 Z B VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pull-up
XP4 D1 A VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ same as xp3, so the edges match
XN4 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror diode, long for matching
XN5 Z D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one to one pull-down, long for matching

* inverters
XI1P ZN Z VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on z
XI1N ZN Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on z
XI2P PHR ZN VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the blank cell's input
XI2N PHR ZN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the blank cell's input
.ends rcosc_comp
