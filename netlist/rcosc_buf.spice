.subckt rcosc_buf VDD VSS PH PHB CLK

* level shifter from vddr to vdd
* ph and phb swing only to vddr, which leaves a plain inverter on vdd half on
XLA1 A PH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down, overpowers xla2 at ss, -40 C with its gate at 1.38 V
XLA2 A B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled load
XLB1 B PHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down, as xla1
XLB2 B A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled load

* output driver
* each output device turns off from the latch node that falls fast and on from the slow one, so the edges break before they make
XIA1 AN A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XIA2 AN A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMP CLK AN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wp 2.5 from sizing.buf for even edges into the flip-flop and 20 fF, sized before the output gates were split; the duty row covers it
XMN CLK B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum-length pull-down
.ends rcosc_buf
