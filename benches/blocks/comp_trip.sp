rcosc_comp trip current and delays on a bench current ramp

* only the comparator holds kit devices, so a seeded run carries its own mismatch and nothing else
.param vddr=1.42 slope=26 jump=1.3 kick=1.5 iref=12.5u cother=6f

* rail and bias
vsup sup 0 {vddr}
rsup sup vddr 10
vicmp vddr vddc 0
iicmp icmp 0 1.25u
ricmp icmp 0 20meg

* cin: i_r in, i_1 out, and the rest of the node's capacitance
iref 0 cin {iref}
vlevel level 0 0.75
rout cin level 2meg
b1 cin 0 i={iref} + 1e-6*(v(ex)*v(en) + v(dcx))
cother cin 0 {cother}
xcomp vddc 0 cin icmp phr rcosc_comp
cphr phr 0 7f

* bench loop
* r ramps at the slope in the direction of the decision, s follows phr after the blank cell and well switch,
* and ex (in uA) jumps by the threshold step with a decaying kick in the same direction
ven en 0 0
vdcx dcx 0 0
bs s 0 v=tanh((v(phr) - 0.5*v(vddr))/0.05)
rsf s sf 1k
csf sf 0 0.5p
rss s ss 1k
css ss 0 2.5p
br 0 r i=v(en)*{slope}*1e-3*v(sf)
cr r 0 1n
rr r 0 1e12
bex ex 0 v=v(r) - {jump}/2*v(sf) + {kick}*(v(ss) - v(sf))/2
.ic v(r)=0 v(s)=1 v(sf)=1 v(ss)=1

.control
set num_threads=1
option method=gear

* static trip, up and down
save v(phr) v(cin) v(xcomp.x) v(vddr) v(dcx)
dc vdcx -1 1 0.002
let halfv = 0.5*mean(v(vddr))
set half = $&halfv
meas dc trip_up find v(dcx) when v(phr)=$half fall=1
meas dc cin_level find v(cin) when v(phr)=$half fall=1
meas dc x_level find v(xcomp.x) when v(phr)=$half fall=1
set trip_up = $&trip_up
echo "trip_up_ua = $trip_up"
dc vdcx 1 -1 -0.002
let halfv = 0.5*mean(v(vddr))
set half = $&halfv
meas dc trip_down find v(dcx) when v(phr)=$half rise=1
echo "trip_down_ua = $&trip_down"
set trip_down = $&trip_down
let hysteresis_na = ($trip_up - trip_down)*1e3
let offset_na = ($trip_up + trip_down)*500
echo "hysteresis_na = $&hysteresis_na"
echo "offset_na = $&offset_na"

* running ramp
* delays count from the static trip of this sample, and the run is long enough for the loop to settle
* around a trip offset of a few microamps
alter ven dc=1
save v(phr) v(cin) v(ex) v(vddr) i(vicmp)
tran 10p 1.2u
let halfv = 0.5*mean(v(vddr))
set half = $&halfv
let tph_sum = 0
let tpl_sum = 0
let k = 2
while k < 5
  meas tran ex_up when v(ex)=$trip_up rise=$&k
  meas tran phr_fall when v(phr)=$half fall=1 from=$&ex_up
  meas tran ex_down when v(ex)=$trip_down fall=$&k
  meas tran phr_rise when v(phr)=$half rise=1 from=$&ex_down
  let tph_sum = tph_sum + phr_fall - ex_up
  let tpl_sum = tpl_sum + phr_rise - ex_down
  let k = k + 1
end
let tph_ns = tph_sum/3*1e9
let tpl_ns = tpl_sum/3*1e9
meas tran t_first when v(phr)=$half rise=2
meas tran t_last when v(phr)=$half rise=4
let period_ns = (t_last - t_first)/2*1e9
meas tran idd avg i(vicmp) from=t_first to=t_last
meas tran cin_max max v(cin) from=t_first to=t_last
meas tran cin_min min v(cin) from=t_first to=t_last
let idd_ua = idd*1e6
echo "tph_ns = $&tph_ns"
echo "tpl_ns = $&tpl_ns"
echo "period_ns = $&period_ns"
echo "idd_ua = $&idd_ua"
echo "cin_max_v = $&cin_max"
echo "cin_min_v = $&cin_min"
.endc
.end
