core_loop: whole oscillator at code 16, VC and PH saved for the in-loop comparator delays
.include netlist/rcosc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply through its source resistance
vsup sup 0 {vdd}
rsup sup vdd 10
vlogic logic 0 {vdd}

* code 16 from kit inverters
xt4 0 0 0 logic logic t4 sky130_fd_sc_hd__inv_1
xt3 logic 0 0 logic logic t3 sky130_fd_sc_hd__inv_1
xt2 logic 0 0 logic logic t2 sky130_fd_sc_hd__inv_1
xt1 logic 0 0 logic logic t1 sky130_fd_sc_hd__inv_1
xt0 logic 0 0 logic logic t0 sky130_fd_sc_hd__inv_1

xdut vdd 0 t4 t3 t2 t1 t0 clk rcosc

* counter clock pin and its wire
xff clk 0 0 0 logic logic q sky130_fd_sc_hd__dfxtp_1
cwire clk 0 20f

* preset state as in the osc bench
.nodeset v(xdut.xbias.vp)={vdd-0.45} v(xdut.xbias.vn)=0.59 v(xdut.xbias.vq)={vdd-0.45} v(xdut.xbias.vc)=0.59
+ v(xdut.xbias.vnc)=0.8 v(xdut.xbias.vpc)={vdd-0.8}
.ic v(xdut.vc)=0.85
.control
set num_threads=1
set wr_singlescale
save v(xdut.vc) v(xdut.ph) v(clk)
tran 0.1n 1.4u
wrdata loop.dat v(xdut.vc) v(xdut.ph) v(clk)
.endc
.end
