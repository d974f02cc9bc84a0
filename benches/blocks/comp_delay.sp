rcosc_comp delay through the real CIN load

* supply, comparator fed through its own ammeter
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Vicmp vdd vddc 0

* transconductor fixture: M1 with degeneration, gate ramped at the VC slope
.param vtrip=0.8 span=0.06 slope=0.93e6 settle=30n
.param tramp={2*span/slope}
Vg gdrv 0 PWL(0 {vtrip-span} {settle} {vtrip-span} {settle+tramp} {vtrip+span} {2*settle+tramp} {vtrip+span} {2*settle+2*tramp} {vtrip-span})
Rg gdrv g 1k
Vm1 cin drain 0
XM1 drain g src 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR src 0 0 sky130_fd_pr__res_high_po w=0.35 l=23.2

* cascoded i_r source
Iref pref 0 12.5u
Icas pcas 0 2.5u
XPD topr pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCR pref pcas topr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCD pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPT top pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC ir pcas top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmr ir cin 0
.nodeset v(pref)={vdd-0.6} v(topr)={vdd-0.2} v(top)={vdd-0.2}

* icmp sink
Ibias vdd nbias 1.25u
XNS nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI icmp nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XC vddc 0 cin icmp ph phb rcosc_comp

* switch gates, wire and the output buffer
Cph ph 0 11f
Cphb phb 0 11f
XBP clk ph vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN clk ph 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cclk clk 0 20f

.control
set num_threads=1
save v(cin) v(ph) v(phb) v(vddc) i(vm1) i(vmr) i(vicmp) v(g) v(xc.x) v(xc.a) v(xc.b) v(xc.z)
dc Vg 0.4 1.2 2m
let excess = i(vmr) - i(vm1)
meas dc vg_trip when excess=0 cross=last
alterparam vtrip=$&vg_trip
reset
tran 10p 300n
let excess = i(vmr) - i(vm1)
let half = 0.5*v(vddc)
meas tran t_up when excess=0 fall=1
meas tran t_down when excess=0 rise=1
meas tran ph_fall when v(ph)=half fall=1
meas tran ph_rise when v(ph)=half rise=1
let tph_ns = (ph_fall - t_up)*1e9
let tpl_ns = (ph_rise - t_down)*1e9
meas tran idd avg i(vicmp) from=10n to=300n
let idd_ua = idd*1e6
meas tran cin_max max v(cin) from=10n to=300n
meas tran cin_min min v(cin) from=10n to=300n
let cin_swing_mv = (cin_max - cin_min)*1e3
echo "tph_ns = $&tph_ns"
echo "tpl_ns = $&tpl_ns"
echo "idd_ua = $&idd_ua"
echo "cin_swing_mv = $&cin_swing_mv"
.endc
.end
