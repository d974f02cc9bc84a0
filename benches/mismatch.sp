mismatch: untrimmed frequency of one mismatch sample from a set initial state
.include netlist/rcosc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsup sup 0 {vdd}
rsup sup vdd 10
vlogic logic 0 {vdd}

xt4 0 0 0 logic logic t4 sky130_fd_sc_hd__inv_1
xt3 logic 0 0 logic logic t3 sky130_fd_sc_hd__inv_1
xt2 logic 0 0 logic logic t2 sky130_fd_sc_hd__inv_1
xt1 logic 0 0 logic logic t1 sky130_fd_sc_hd__inv_1
xt0 logic 0 0 logic logic t0 sky130_fd_sc_hd__inv_1

xdut vdd 0 t4 t3 t2 t1 t0 clk rcosc

xff clk 0 0 0 logic logic q sky130_fd_sc_hd__dfxtp_1
cwire clk 0 20f

* preset state: bias nodes near their settled values, then vc
.nodeset v(xdut.xbias.vp)={vdd-0.45} v(xdut.xbias.vn)=0.59 v(xdut.xbias.vq)={vdd-0.45} v(xdut.xbias.vc)=0.59
+ v(xdut.xbias.vnc)=0.8 v(xdut.xbias.vpc)={vdd-0.8}
.ic v(xdut.vc)=0.85
.control
set num_threads=1
set wr_singlescale
save v(clk)
* truncation-error factor 1 instead of ngspice's 7, with a 0.5 ns step: within 0.01% of a 0.05 ns run
option trtol=1
tran 0.5n 2.5u
wrdata mismatch.dat v(clk)
.endc
.end
