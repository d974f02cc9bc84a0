* rcosc_blank: holds each comparator decision for a blank time, so the kick of the well switching cannot undo it

.subckt rcosc_blank VDDR VSS PHR PH PHB

* muller c-element on the raw decision and the inverted, delayed state
* ph follows phr only once its last change has held for the blank time
XCP1 CU PHR VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, for even edges
XCP2 QN NQD CU VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, for even edges
XCN2 QN NQD CD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCN1 CD PHR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* keeper
XKP QN Q VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=4 so that the slow pmos stack overpowers it at ss, -40 C, 1.62 V
XKN QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=4 so that the slow pmos stack overpowers it at ss, -40 C, 1.62 V
XQP Q QN VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XQN Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* blank delay
XDP DA Q VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter driving the delay resistor
XDN DA Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter driving the delay resistor
XDR DA DB VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ length from sizing.blank: 6 to 20 ns of blank on the rail at every corner
XDC DB DB DB VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mos cap, about 34 fF
XEP QD DB VDDR VDDR sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ seven times the nmos: at 1.4 V the threshold of a 3:1 pair sits low and the two blank times part (sizing.blank)
XEN QD DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, the slow ramp on db draws little crowbar current
XFP NQD QD VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XFN NQD QD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* outputs, sized as the comparator's old output inverters
XO1P PH QN VDDR VDDR sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the well switches, the steering switches and the buffer
XO1N PH QN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the well switches, the steering switches and the buffer
XO2P PHB Q VDDR VDDR sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the well and steering switches
XO2N PHB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the well and steering switches

.ends rcosc_blank
