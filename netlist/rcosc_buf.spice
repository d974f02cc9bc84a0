.subckt rcosc_buf VDD VSS PH CLK
XMP CLK PH VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wp 2.5 equalises rise and fall into the flip-flop and 20 fF (sizing.buf)
XMN CLK PH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum-length pull-down
.ends rcosc_buf
