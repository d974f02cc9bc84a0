startup: settle time after a 10 us supply ramp, against a copy started from the preset state
.include netlist/rcosc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ramped copy: supply from 0 to vdd in 10 us
vramp rsup_in 0 pwl(0 0 10u {vdd})
rrsup rsup_in rvdd 10
* preset copy: supply on from the start, initial state set below
vfix fsup_in 0 {vdd}
rfsup fsup_in fvdd 10
vlogic logic 0 {vdd}

xt4 0 0 0 logic logic t4 sky130_fd_sc_hd__inv_1
xt3 logic 0 0 logic logic t3 sky130_fd_sc_hd__inv_1
xt2 logic 0 0 logic logic t2 sky130_fd_sc_hd__inv_1
xt1 logic 0 0 logic logic t1 sky130_fd_sc_hd__inv_1
xt0 logic 0 0 logic logic t0 sky130_fd_sc_hd__inv_1

xramp rvdd 0 t4 t3 t2 t1 t0 rclk rcosc
xffr rclk 0 0 0 logic logic rq sky130_fd_sc_hd__dfxtp_1
crwire rclk 0 20f

xfix fvdd 0 t4 t3 t2 t1 t0 fclk rcosc
xfff fclk 0 0 0 logic logic fq sky130_fd_sc_hd__dfxtp_1
cfwire fclk 0 20f

.ic v(xfix.vc)=0.85
.control
set num_threads=1
set wr_singlescale
save v(rclk) v(fclk)
tran 0.2n 35u
wrdata startup.dat v(rclk)
wrdata preset.dat v(fclk)
.endc
.end
