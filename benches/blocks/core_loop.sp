core loop with a stand-in comparator of two kit inverters
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply through its source resistance
VSUP vsup 0 {vdd}
RSUP vsup vdd 10
VGND vss 0 0

* reference currents from nmos sinks
IBC vdd nbc 1.25u
XNBC nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNIC irc nbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBR vdd nbr 1.25u
XNBR nbr nbr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNIR irr nbr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate-drive level for the trim switches
VTGS vtgs 0 1.2
RTG vtgs vtg 10k
CTG vtg 0 1p

* trim code 16 through kit inverters
VT1 tlo 0 0
VT0 thi 0 {vdd}
XI4 tlo vss vss vdd vdd trim4 sky130_fd_sc_hd__inv_2
XI3 thi vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_2
XI2 thi vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_2
XI1 thi vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_2
XI0 thi vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_2

* core
XGM vdd vss vc cin ph phb vtg trim4 trim3 trim2 trim1 trim0 rcosc_gm
XRAMP vdd vss irc irr vc cin ph phb rcosc_ramp
XC vc vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* stand-in comparator
* a schmitt trigger on cin rides out the kick that the well step couples into cin through m1's drain junction
XSP1 sp1 cin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 sy cin sp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 sy cin sn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN1 sn1 cin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP3 sp1 sy vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 sn1 sy vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCA sy vss vss vdd vdd ca sky130_fd_sc_hd__inv_2
XCB ca vss vss vdd vdd phb sky130_fd_sc_hd__inv_2
XCD phb vss vss vdd vdd ph sky130_fd_sc_hd__inv_2

* wire loads
CWC vc 0 5f
CWI cin 0 3f
CWH ph 0 5f
CWB phb 0 5f

.ic v(vc)=0.8
.control
set num_threads=1
save v(vc) v(ph) i(VSUP)
tran 0.2n 3u uic
meas tran t1 when v(ph)=0.9 rise=4
meas tran t2 when v(ph)=0.9 rise=14
let freq_mhz = 10 / (t2 - t1) / 1e6
meas tran vc_max max v(vc) from=t1 to=t2
meas tran vc_min min v(vc) from=t1 to=t2
let swing_mv = (vc_max - vc_min) * 1e3
meas tran isup avg i(VSUP) from=t1 to=t2
let idd_ua = -isup * 1e6
print freq_mhz swing_mv idd_ua
.endc
.end
