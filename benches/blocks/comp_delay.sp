rcosc_comp delay in the running core loop
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply through its source resistance; the decision path sits on the regulated rail, the comparator on its own ammeter
vsup sup 0 {vdd}
rsup sup vdd 10
vicmp vddr vddc 0
vlogic logic 0 {vdd}

* code 16 from kit inverters
xt4 0 0 0 logic logic t4 sky130_fd_sc_hd__inv_1
xt3 logic 0 0 logic logic t3 sky130_fd_sc_hd__inv_1
xt2 logic 0 0 logic logic t2 sky130_fd_sc_hd__inv_1
xt1 logic 0 0 logic logic t1 sky130_fd_sc_hd__inv_1
xt0 logic 0 0 logic logic t0 sky130_fd_sc_hd__inv_1

* core with cin split into the transconductor and reference sides
xbias vdd 0 irp irq icmp ireg vtg rcosc_bias
xreg vdd 0 ireg vddr rcosc_reg
xgm vddr 0 vc cinm ph phb vtg t4 t3 t2 t1 t0 rcosc_gm
xramp vdd 0 irp irq vc cinr ph phb rcosc_ramp
vm1 cin cinm 0
vmr cinr cin 0
xcomp vddc 0 cin icmp phr rcosc_comp
xblank vddr 0 phr ph phb rcosc_blank
xcint vc 0 sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5

* clock buffer, counter pin and wire loads
xbuf vdd 0 ph phb clk rcosc_buf
xff clk 0 0 0 logic logic q sky130_fd_sc_hd__dfxtp_1
cwire clk 0 20f
cwvc vc 0 8f
cwcin cin 0 2f
cwph ph 0 5f
cwphb phb 0 5f
cwphr phr 0 2f
cwvtg vtg 0 6f
cwirp irp 0 4f
cwirq irq 0 4f
cwireg ireg 0 4f
cwicmp icmp 0 4f

* vc is held for the threshold sweeps and let go for the transient
.param rhold=1 vstart=0.85
vhold hold 0 {vstart}
rhold hold vc {rhold}

* preset state for the transient, as in the osc bench
.nodeset v(xbias.vp)={vdd-0.45} v(xbias.vn)=0.59 v(xbias.vq)={vdd-0.45} v(xbias.vc)=0.59
+ v(xbias.vnc)=0.8 v(xbias.vpc)={vdd-0.8}
.ic v(vc)={vstart}

.control
set num_threads=1
option method=gear
save v(vc) v(ph) v(phr) v(cin) v(vddc) i(vm1) i(vmr) i(vicmp)

* static thresholds from the first zero of the excess current in each direction
* the point after the zero has already flipped the well and stepped the excess, so a coarse sweep puts the
* interpolated zero up to a step early; each threshold is found again on a 20 uV sweep that starts outside
* the hysteresis window, where the loop has one state only
dc vhold 0.5 1.3 2m
let excess = i(vmr) - i(vm1)
meas dc vrh when excess=0 fall=1
set vrh = $&vrh
dc vhold 1.3 0.5 -2m
let excess = i(vmr) - i(vm1)
meas dc vrl when excess=0 rise=1
set vrl = $&vrl
let from = $vrl - 10m
let upto = $vrh + 4m
dc vhold $&from $&upto 20u
let excess = i(vmr) - i(vm1)
meas dc vrh when excess=0 fall=1
meas dc cin_trip find v(cin) when excess=0 fall=1
set vrh = $&vrh
set cin_trip = $&cin_trip
let from = $vrh + 10m
let upto = $vrl - 4m
dc vhold $&from $&upto -20u
let excess = i(vmr) - i(vm1)
meas dc vrl when excess=0 rise=1
set vrl = $&vrl
let mid = ($vrh + $vrl)/2
alterparam rhold=1e13
alterparam vstart=$&mid
reset

tran 20p 1.2u
let halfv = 0.5*mean(v(vddc))
set half = $&halfv

* every whole period after the first two, so that chatter or a drifting period shows in the spread
meas tran t_first when v(ph)=$half rise=3
meas tran t_last when v(ph)=$half rise=7
let period = (t_last - t_first)/4
let freq_mhz = 1e-6/period
let shortest = period
let longest = period
let k = 3
while k < 7
  let next = k + 1
  meas tran edge_a when v(ph)=$half rise=$&k
  meas tran edge_b when v(ph)=$half rise=$&next
  let span = edge_b - edge_a
  if span < shortest
    let shortest = span
  end
  if span > longest
    let longest = span
  end
  let k = k + 1
end
let period_spread_ns = (longest - shortest)*1e9

* delays from the threshold crossing of vc to the next edge of ph, over the same periods
* phr splits each delay into the comparator's part and the blank cell's part
let tph_sum = 0
let tpl_sum = 0
let phr_sum = 0
let k = 3
while k < 7
  meas tran vc_up when v(vc)=$vrh rise=$&k
  set vc_up = $&vc_up
  meas tran ph_fall when v(ph)=$half fall=1 from=$vc_up
  meas tran phr_fall when v(phr)=$half fall=1 from=$vc_up
  meas tran vc_down when v(vc)=$vrl fall=$&k
  set vc_down = $&vc_down
  meas tran ph_rise when v(ph)=$half rise=1 from=$vc_down
  meas tran phr_rise when v(phr)=$half rise=1 from=$vc_down
  let tph_sum = tph_sum + ph_fall - vc_up
  let tpl_sum = tpl_sum + ph_rise - vc_down
  let phr_sum = phr_sum + phr_fall - vc_up + phr_rise - vc_down
  let k = k + 1
end
let tph_ns = tph_sum/4*1e9
let tpl_ns = tpl_sum/4*1e9
let comp_ns = phr_sum/4*1e9
let share_pct = 200*(tph_ns + tpl_ns)*1e-9/period

* slope of the excess current before the last threshold crossing of vc in each direction
let excess = i(vm1) - i(vmr)
let up_early = $vc_up - 6e-9
let up_late = $vc_up - 1e-9
meas tran up_a find excess at=$&up_early
meas tran up_b find excess at=$&up_late
let down_early = $vc_down - 6e-9
let down_late = $vc_down - 1e-9
meas tran down_a find excess at=$&down_early
meas tran down_b find excess at=$&down_late
let slope_up_na_ns = (up_b - up_a)*1e9/5
let slope_down_na_ns = (down_a - down_b)*1e9/5

* cin against its level at the static trip
meas tran idd avg i(vicmp) from=$&t_first to=$&t_last
let idd_ua = idd*1e6
meas tran cin_max max v(cin) from=$&t_first to=$&t_last
meas tran cin_min min v(cin) from=$&t_first to=$&t_last
let cin_swing_mv = (cin_max - cin_min)*1e3
let cin_below_mv = ($cin_trip - cin_min)*1e3
let cin_above_mv = (cin_max - $cin_trip)*1e3
let swing_mv = ($vrh - $vrl)*1e3
echo "tph_ns = $&tph_ns"
echo "comp_ns = $&comp_ns"
echo "tpl_ns = $&tpl_ns"
echo "idd_ua = $&idd_ua"
echo "cin_swing_mv = $&cin_swing_mv"
echo "cin_below_mv = $&cin_below_mv"
echo "cin_above_mv = $&cin_above_mv"
echo "freq_mhz = $&freq_mhz"
echo "period_spread_ns = $&period_spread_ns"
echo "share_pct = $&share_pct"
echo "vc_swing_mv = $&swing_mv"
echo "slope_up_na_ns = $&slope_up_na_ns"
echo "slope_down_na_ns = $&slope_down_na_ns"
.endc
.end
