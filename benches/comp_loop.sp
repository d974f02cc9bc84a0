rcosc_comp: loop gain of the comparator's transimpedance stage at its upper trip
.include netlist/rcosc.spice

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply through its source resistance, pins on the same supply
vsup vs 0 {vdd}
rsup vs vdd 10
vlogic logic 0 {vdd}

* code 16 from kit inverters
xt4 0 0 0 logic logic t4 sky130_fd_sc_hd__inv_1
xt3 logic 0 0 logic logic t3 sky130_fd_sc_hd__inv_1
xt2 logic 0 0 logic logic t2 sky130_fd_sc_hd__inv_1
xt1 logic 0 0 logic logic t1 sky130_fd_sc_hd__inv_1
xt0 logic 0 0 logic logic t0 sky130_fd_sc_hd__inv_1

* the whole oscillator: the ramp's I_R source and M1 load cin as they do in the running loop
xdut vdd 0 t4 t3 t2 t1 t0 clk rcosc
xff clk 0 0 0 logic logic q sky130_fd_sc_hd__dfxtp_1
cwire clk 0 20f

* vc held through a source resistance; ngspice joins top-level elements to inner nets after flattening
vhold hold 0 0.3
rhold hold xdut.vc 1k

* operating point in the charging state (ph high, phb low), the state in which vc reaches the upper trip;
* inside the hysteresis window both states solve, and these nodesets choose the charging one
.nodeset v(xdut.xbias.vp)={vdd-0.45} v(xdut.xbias.vn)=0.59 v(xdut.xbias.vq)={vdd-0.45} v(xdut.xbias.vc)=0.59
+ v(xdut.xbias.vnc)=0.8 v(xdut.xbias.vpc)={vdd-0.8} v(xdut.vddr)=1.42
+ v(xdut.ph)=1.42 v(xdut.phb)=0 v(xdut.phr)=1.42

* loop probes
* Every path around the transimpedance loop (cin, xn1, x, the feedback resistor, cin) passes the series
* resistor xrfc between the feedback resistor's end fb and cin. iseries across it equals a series source
* of iseries times its resistance in the loop; ishunt is a shunt current at cin. Both are zero at DC, so
* the operating point is the closed loop's (Middlebrook's double injection).
iseries xdut.xcomp.fb xdut.cin dc 0 ac 0
ishunt 0 xdut.cin dc 0 ac 0

* replica of xrfc (w and l as in rcosc_comp) fed 1 A, for the series voltage: the kit's res_high_po has no voltage coefficient, so
* at the same corner and temperature it reads the segment's own resistance
xreplica replica 0 0 sky130_fd_pr__res_high_po w=0.35 l=2.7
ireplica 0 replica dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
save xdut.cin xdut.xcomp.fb xdut.xcomp.x xdut.ph xdut.vddr replica

* upper trip by bisection on the state that the operating point lands in: below the trip the nodesets give
* the charging state (ph high), above it only the discharging state solves; a dc sweep is not used, because
* under the sign-off's ngspice settings each of its points needs gmin stepping
* the charging state holds ph at the rail, 1.34 V or more at every corner
let half = 1.1
let lo = 0.3
let hi = 1.4
let step = 0
while step < 12
  let mid = (lo + hi) / 2
  alter vhold dc = mid
  op
  if v(xdut.ph) > half
    let lo = mid
  else
    let hi = mid
  end
  let step = step + 1
end
let vrh = hi
print vrh
set vrh = $&vrh
let hold = lo - 3m
set hold = $&hold
alter vhold dc = $hold

* the operating point 3 mV below the trip must be in the charging state, with x near cin
op
let ph_op = v(xdut.ph)
let x_minus_cin_mv = 1e3 * (v(xdut.xcomp.x) - v(xdut.cin))
let cin_op = v(xdut.cin)
print ph_op x_minus_cin_mv cin_op
* kept as a variable: the op plot's vectors are out of reach once the ac runs
let state_low = ph_op lt half
set state_low = "$&state_low"

echo "vc held at $hold V, upper trip $vrh V"

* a loop in the wrong state has no margin to give, so its runs are not written
if $state_low > 0
  echo "operating point 3 mV below the trip is not in the charging state: no loop runs written"
else
  alter @iseries[acmag] = 1
  ac dec 20 1k 10g
  wrdata comp_loop_series.dat v(xdut.cin) v(xdut.xcomp.fb) v(replica)
  alter @iseries[acmag] = 0
  alter @ishunt[acmag] = 1
  ac dec 20 1k 10g
  wrdata comp_loop_shunt.dat v(xdut.cin) v(xdut.xcomp.fb)
end
.endc
.end
