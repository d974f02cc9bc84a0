startup: settle time after a 10 us supply ramp, against a copy started from the preset state
.include netlist/rcosc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ramped copy: supply from 0 to vdd in 10 us
vramp rsup_in 0 pwl(0 0 10u {vdd})
rrsup rsup_in rvdd 10
* preset copy: supply on from the start, initial state set below
vfix fsup_in 0 {vdd}
rfsup fsup_in fvdd 10

* code 16 from kit inverters on each copy's own supply, so the pins ramp with the chip
xrt4 0 0 0 rvdd rvdd rt4 sky130_fd_sc_hd__inv_1
xrt3 rvdd 0 0 rvdd rvdd rt3 sky130_fd_sc_hd__inv_1
xrt2 rvdd 0 0 rvdd rvdd rt2 sky130_fd_sc_hd__inv_1
xrt1 rvdd 0 0 rvdd rvdd rt1 sky130_fd_sc_hd__inv_1
xrt0 rvdd 0 0 rvdd rvdd rt0 sky130_fd_sc_hd__inv_1
xft4 0 0 0 fvdd fvdd ft4 sky130_fd_sc_hd__inv_1
xft3 fvdd 0 0 fvdd fvdd ft3 sky130_fd_sc_hd__inv_1
xft2 fvdd 0 0 fvdd fvdd ft2 sky130_fd_sc_hd__inv_1
xft1 fvdd 0 0 fvdd fvdd ft1 sky130_fd_sc_hd__inv_1
xft0 fvdd 0 0 fvdd fvdd ft0 sky130_fd_sc_hd__inv_1

xramp rvdd 0 rt4 rt3 rt2 rt1 rt0 rclk rcosc
xffr rclk 0 0 0 rvdd rvdd rq sky130_fd_sc_hd__dfxtp_1
crwire rclk 0 20f

xfix fvdd 0 ft4 ft3 ft2 ft1 ft0 fclk rcosc
xfff fclk 0 0 0 fvdd fvdd fq sky130_fd_sc_hd__dfxtp_1
cfwire fclk 0 20f

* preset state of the fixed copy: bias nodes near their settled values, then vc
.nodeset v(xfix.xbias.vp)={vdd-0.45} v(xfix.xbias.vn)=0.59 v(xfix.xbias.vq)={vdd-0.45} v(xfix.xbias.vc)=0.59
+ v(xfix.xbias.vnc)=0.8 v(xfix.xbias.vpc)={vdd-0.8}
.ic v(xfix.vc)=0.85
.control
set num_threads=1
set wr_singlescale
save v(rclk) v(fclk)
* truncation-error factor 1 instead of ngspice's 7, with a 0.5 ns step: within 0.01% of a 0.05 ns run
option trtol=1
tran 0.5n 22u
wrdata startup.dat v(rclk)
wrdata preset.dat v(fclk)
.endc
.end
