core_inject: charge put on VC at each trip by rcosc_gm and rcosc_ramp, PH and PHB from kit inverters
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcin=1.28 vcstart=0.87 half=65n

* supply through its source resistance
vsup sup 0 {vdd}
rsup sup vdd 10
vlogic logic 0 {vdd}

* complementary trip clocks, each through two kit inverters as the comparator's output chains
vck cks 0 pulse(0 {vdd} {half} 0.3n 0.3n {half - 0.3n} {2 * half})
vckb ckbs 0 pulse({vdd} 0 {half} 0.3n 0.3n {half - 0.3n} {2 * half})
rck cks ck 1k
rckb ckbs ckb 1k
xa1 ck 0 0 logic logic cka sky130_fd_sc_hd__inv_1
xa2 cka 0 0 logic logic ph sky130_fd_sc_hd__inv_2
xb1 ckb 0 0 logic logic ckba sky130_fd_sc_hd__inv_1
xb2 ckba 0 0 logic logic phb sky130_fd_sc_hd__inv_2

* code 16 from kit inverters
xt4 0 0 0 logic logic t4 sky130_fd_sc_hd__inv_1
xt3 logic 0 0 logic logic t3 sky130_fd_sc_hd__inv_1
xt2 logic 0 0 logic logic t2 sky130_fd_sc_hd__inv_1
xt1 logic 0 0 logic logic t1 sky130_fd_sc_hd__inv_1
xt0 logic 0 0 logic logic t0 sky130_fd_sc_hd__inv_1

* core with its bias, the capacitor and the buffer that ph drives
xbias vdd 0 irc irr icmp vtg rcosc_bias
xlc icmp icmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgm vdd 0 vc cin ph phb vtg t4 t3 t2 t1 t0 rcosc_gm
vmc vc vcr 0
xramp vdd 0 irc irr vcr cin ph phb rcosc_ramp
xcint vc 0 sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5
xbuf vdd 0 ph clk rcosc_buf
cclk clk 0 20f

* the comparator input level, held through a source resistance
vcin cins 0 {vcin}
rcin cins cin 1k

* wire loads as in rcosc
cwvc vc 0 8f
cwcin cin 0 2f
cwph ph 0 5f
cwphb phb 0 5f
cwvtg vtg 0 6f

.ic v(vc)={vcstart}
.control
set num_threads=1
set wr_singlescale
option method=gear
* a femtocoulomb is 0.4 mV on VC, within the default tolerances, so they are tightened
option reltol=1e-5 abstol=1e-14 vntol=1e-8
save v(vc) v(ph) v(logic) i(vmc)
tran 0.05n 320n
wrdata inject.dat v(vc) v(ph) i(vmc)

* straight lines through 20 ns of each ramp, met at the edge
let level = 0.5 * v(logic)[0]
meas tran t_l when v(ph)=level rise=2
meas tran t_h when v(ph)=level fall=2
let lb1 = t_l - 23n
let lb2 = t_l - 3n
let la1 = t_l + 4n
let la2 = t_l + 24n
let hb1 = t_h - 23n
let hb2 = t_h - 3n
let ha1 = t_h + 4n
let ha2 = t_h + 24n
meas tran vlb1 find v(vc) at=$&lb1
meas tran vlb2 find v(vc) at=$&lb2
meas tran vla1 find v(vc) at=$&la1
meas tran vla2 find v(vc) at=$&la2
meas tran vhb1 find v(vc) at=$&hb1
meas tran vhb2 find v(vc) at=$&hb2
meas tran vha1 find v(vc) at=$&ha1
meas tran vha2 find v(vc) at=$&ha2
meas tran icharge avg i(vmc) from=$&la1 to=$&hb2
let charge_slope = (vhb2 - vla1) / (hb2 - la1)
let c_vc = -icharge / charge_slope
let jump_h = (vha1 - (vha2 - vha1) * 4 / 20) - (vhb2 + (vhb2 - vhb1) * 3 / 20)
let jump_l = (vlb2 + (vlb2 - vlb1) * 3 / 20) - (vla1 - (vla2 - vla1) * 4 / 20)
let q_h_fc = jump_h * c_vc * 1e15
let q_l_fc = jump_l * c_vc * 1e15
let c_vc_pf = c_vc * 1e12
let i_c_ua = -icharge * 1e6
echo "q_h_fc = $&q_h_fc"
echo "q_l_fc = $&q_l_fc"
echo "c_vc_pf = $&c_vc_pf"
echo "i_c_ua = $&i_c_ua"
.endc
.end
