.subckt rcosc_comp VDD VSS CIN ICMP PH
* bias
XPB ICMP ICMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ icmp diode, long for matching
XPBM NB ICMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one icmp into the nmos diode
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos unit diode
* transimpedance input
XP1 X CIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ short for a small cin load
XN1A X NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit, two from the fixture sweep
XN1B X NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XRF X CIN VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ transimpedance, sets the cin swing
* snap stage
XNA A X T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair
XNBB B CIN T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair
XNTA T NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, three units slew a and b
XNTB T NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XNTC T NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
XPDA A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow loads keep a and b light
XPCA A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal to the diode
XPDB B B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow loads keep a and b light
XPCB B A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal to the diode
* a cross-coupled pair wider than the diodes adds hysteresis that the slow input ramp must overcome,
* and at 1.2 and 1.5 times the diode width both edges lengthened by 1.7 to 4.5 ns at tt
* rail-to-rail output
XP3 Z B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up, one load width
XP4 D1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xp3, so the edges match
XN4 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror diode
XN5 Z D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one to one pull-down
* inverters
* one output only: with a second output zb from the snap stage, z and zb both hung near mid-supply at the
* low trip at ff, 85 C and the loop stalled there for up to 250 ns; the blank cell makes phb
XI1P ZN Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum load on z
XI1N ZN Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on z
XI2P PH ZN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the blank cell's input
XI2N PH ZN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the blank cell's input
.ends rcosc_comp
