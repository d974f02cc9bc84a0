jitter: period jitter estimated from the comparator's input noise at both trips
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* This figure is an estimate. ngspice has no periodic noise analysis, so the loop is opened, the
* comparator is biased at each trip in turn with the real cin network, and the rms noise current
* at cin from .noise is divided by the slope of i_1 at that trip.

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

* phase held from kit inverters: phase high is the charge half, which ends at the high trip
vphase phase 0 1.4
xph1 phase 0 0 vddr vddr phn sky130_fd_sc_hd__inv_1
xph2 phn 0 0 vddr vddr ph sky130_fd_sc_hd__inv_1
xph3 ph 0 0 vddr vddr phb sky130_fd_sc_hd__inv_1

* core with the comparator outputs on their own loads
xbias vdd 0 irp irq icmp ireg vtg rcosc_bias
xreg vdd 0 ireg vddr rcosc_reg
xgm vddr 0 vc cinm ph phb vtg t4 t3 t2 t1 t0 rcosc_gm
xramp vdd 0 irp irq vc cin ph phb rcosc_ramp
vm1 cin cinm 0
xcomp vddr 0 cin icmp cph rcosc_comp
xblank vddr 0 cph bph bphb rcosc_blank
cbph bph 0 11f
cbphb bphb 0 11f
cwcin cin 0 2f
cwph cph 0 2f
cwvtg vtg 0 6f
cwirp irp 0 4f
cwirq irq 0 4f
cwireg ireg 0 4f
cwvddr vddr 0 20f
cwicmp icmp 0 4f

* vc held at the trip; the ramp current it sinks gives the slope on the integrating capacitor
vhold vc 0 0.8
iin 0 cin dc 0 ac 1

* The comparator follows its input only over about its own delay (about 10 ns at tt in the running
* loop), so the noise at the snap stage's input is taken through a noiseless first-order filter of that
* time constant. The observer loads nothing.
.param tdecide=10n
eobs obs 0 xcomp.x cin 1
robs obs fobs 1k noisy=0
cobs fobs 0 {tdecide/1k}

* a copy of rcosc's integrating capacitor, alone, for its value at this corner
vcap ctop 0 dc 0 ac 1
xcint ctop 0 sky130_fd_pr__cap_mim_m3_1 w=36.76 l=36.76

.control
set num_threads=1

* each trip by bisection on the sign of x - cin over 0.4 to 1.4 V, to 0.06 mV; a dc sweep is not used,
* because under the sign-off's ngspice settings each of its points needs gmin stepping

ac lin 1 1meg 1meg
let c_int = mag(i(vcap))/(2*pi*1e6)
set c_int = $&c_int
* noise slower than 100 kHz is frequency wander over a 10 us record, not period jitter
let flow = 100k
let fhigh = 10g
set flow = $&flow
set fhigh = $&fhigh
let vdd_run = @vsup[dc]
set vdd_run = $&vdd_run

* high trip: charge half, well on vss
alter vphase dc = 1.4
set lo = 0.4
set hi = 1.4
alter vhold dc = $lo
op
let above_lo = v(xcomp.x) gt v(cin)
set above_lo = $&above_lo
set step = 0
while $step lt 14
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alter vhold dc = $mid
  op
  let above = v(xcomp.x) gt v(cin)
  if above eq $above_lo
    set lo = $mid
  else
    set hi = $mid
  end
  let step = $step + 1
  set step = $&step
end
let vtrip = ($lo + $hi) / 2
set vtrip = $&vtrip
alter vhold dc = $vtrip
op
let slope = abs(i(vhold))/$c_int
set vc_slope_h = $&slope
let vstep = $vtrip + 1m
alter vhold dc = $&vstep
op
let iu = i(vm1)
set i_up = $&iu
let vstep = $vtrip - 1m
alter vhold dc = $&vstep
op
let gm = abs($i_up - i(vm1))/2m
set gm_h = $&gm
alter vhold dc = $vtrip
set vtrip_h = $vtrip
ac lin 1 $flow $flow
let gain = mag(v(fobs))
set gain = $&gain
noise v(fobs) iin dec 20 $flow $fhigh
let sigma = onoise_total/$gain
set sigma_i_h = $&sigma

* low trip: discharge half, well on v_s
alter vphase dc = 0
set lo = 0.4
set hi = 1.4
alter vhold dc = $lo
op
let above_lo = v(xcomp.x) gt v(cin)
set above_lo = $&above_lo
set step = 0
while $step lt 14
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alter vhold dc = $mid
  op
  let above = v(xcomp.x) gt v(cin)
  if above eq $above_lo
    set lo = $mid
  else
    set hi = $mid
  end
  let step = $step + 1
  set step = $&step
end
let vtrip = ($lo + $hi) / 2
set vtrip = $&vtrip
alter vhold dc = $vtrip
op
let slope = abs(i(vhold))/$c_int
set vc_slope_l = $&slope
let vstep = $vtrip + 1m
alter vhold dc = $&vstep
op
let iu = i(vm1)
set i_up = $&iu
let vstep = $vtrip - 1m
alter vhold dc = $&vstep
op
let gm = abs($i_up - i(vm1))/2m
set gm_l = $&gm
alter vhold dc = $vtrip
set vtrip_l = $vtrip
ac lin 1 $flow $flow
let gain = mag(v(fobs))
set gain = $&gain
noise v(fobs) iin dec 20 $flow $fhigh
let sigma = onoise_total/$gain
set sigma_i_l = $&sigma

* a period runs from one low trip to the next, so the high trip's error counts on both slopes
* and each low trip's error on one slope of each period that it bounds
let sigma_vh = $sigma_i_h/$gm_h
let sigma_vl = $sigma_i_l/$gm_l
let from_high = sigma_vh*(1/$vc_slope_h + 1/$vc_slope_l)
let from_low = sigma_vl*sqrt(1/$vc_slope_h^2 + 1/$vc_slope_l^2)
let period_jitter_ps = sqrt(from_high^2 + from_low^2)*1e12
let c_pf = $c_int*1e12
let sigma_ih_na = $sigma_i_h*1e9
let sigma_il_na = $sigma_i_l*1e9
let slope_h = $gm_h*$vc_slope_h
let slope_l = $gm_l*$vc_slope_l
echo "c_pf = $&c_pf"
echo "vrh_v = $vtrip_h"
echo "vrl_v = $vtrip_l"
echo "sigma_ih_na = $&sigma_ih_na"
echo "sigma_il_na = $&sigma_il_na"
echo "slope_h_na_per_ns = $&slope_h"
echo "slope_l_na_per_ns = $&slope_l"
echo "period_jitter_ps = $&period_jitter_ps"
.endc
.end
