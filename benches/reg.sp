rcosc_reg: line regulation, loop gain and start-up of the rail regulator
.include netlist/rcosc.spice

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply: 10 us ramp from 0 V for the transient, the full value for op and ac
vsup vs 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vs vdd 10
* the pins' supply follows the chip's, so one sweep of vsup moves both
rlogic vs logic 1

* code 16 from kit inverters
xt4 0 0 0 logic logic t4 sky130_fd_sc_hd__inv_1
xt3 logic 0 0 logic logic t3 sky130_fd_sc_hd__inv_1
xt2 logic 0 0 logic logic t2 sky130_fd_sc_hd__inv_1
xt1 logic 0 0 logic logic t1 sky130_fd_sc_hd__inv_1
xt0 logic 0 0 logic logic t0 sky130_fd_sc_hd__inv_1

* the whole oscillator is the load: bias, comparator, blank cell and switch logic as built
xdut vdd 0 t4 t3 t2 t1 t0 clk rcosc
xff clk 0 0 0 logic logic q sky130_fd_sc_hd__dfxtp_1
cwire clk 0 20f

* vc held through a source resistance, below the lower trip or above the upper one, so the loop
* rests in one comparator state; ngspice joins top-level elements to inner nets after flattening
vhold hold 0 0.5
rhold hold xdut.vc 1k

* operating point near the running state: the bias nodes as in the osc bench and the rail at its level,
* since a plain operating point at ss, -40 C with vc held high lands on a dead rail
.nodeset v(xdut.xbias.vp)={vdd-0.45} v(xdut.xbias.vn)=0.59 v(xdut.xbias.vq)={vdd-0.45} v(xdut.xbias.vc)=0.59
+ v(xdut.xbias.vnc)=0.8 v(xdut.xbias.vpc)={vdd-0.8} v(xdut.vddr)=1.42

* loop probes
* iseries across the series resistor at the amplifier input equals a series voltage source of iseries times R_gate in the loop;
* ishunt is the shunt current at the same point. Both are zero at DC, so the operating point is the closed loop's.
iseries xdut.xreg.fb xdut.xreg.sense dc 0 ac 0
ishunt 0 xdut.xreg.sense dc 0 ac 0

* replica of xrg1 (w and l as in rcosc_reg) fed 1 A, which reads the gate resistor's own value at the corner and temperature
xreplica replica 0 0 sky130_fd_pr__res_high_po w=0.35 l=9.07
ireplica 0 replica dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
save xdut.vddr vdd xdut.xreg.fb xdut.xreg.sense vsup#branch replica

* rail at the corner's supply
op
let vddr_v = v(xdut.vddr)
print vddr_v
set vddr_op = "$&vddr_v"

* loop gain with vc held low; with vc held high the operating point can land on a dead rail at
* ss, -40 C (a false solution: the start-up transient below reaches the regulated rail in that state)
alter @iseries[acmag] = 1
ac dec 20 1m 1g
wrdata reg_series.dat v(xdut.xreg.sense) v(xdut.xreg.fb) v(replica)
alter @iseries[acmag] = 0
alter @ishunt[acmag] = 1
ac dec 20 1m 1g
wrdata reg_shunt.dat v(xdut.xreg.sense) v(xdut.xreg.fb)
alter @ishunt[acmag] = 0

* start-up from zero with the supply ramp, in both comparator states
set start_worst = 0
foreach hold 0.5 1.4
  alter vhold dc = $hold
  tran 10n 16u 0 10n uic
  let final = v(xdut.vddr)[length(time) - 1]
  let band = 0.01 * final
  let vdd90 = -1
  let settle = 0
  let level = 0.9 * v(vdd)[length(time) - 1]
  let index = 1
  while index < length(time)
    if vdd90 < 0
      if v(vdd)[index] >= level
        let vdd90 = time[index - 1] + (time[index] - time[index - 1]) * (level - v(vdd)[index - 1]) / (v(vdd)[index] - v(vdd)[index - 1])
      end
    end
    if abs(v(xdut.vddr)[index - 1] - final) > band
      let settle = time[index]
    end
    let index = index + 1
  end
  let start = 1e6 * (settle - vdd90)
  * a rail that ends away from the operating point has not started, whatever its settling
  if abs(final - $vddr_op) > 0.02 | final < 1.3
    let start = 1000
  end
  echo "vc held at $hold V: vdd at 90% $&vdd90 s, within 1% from $&settle s, final $&final V"
  if start > $start_worst
    set start_worst = "$&start"
  end
end
let start_us = $start_worst
print start_us

* line regulation with vc held low, for the same reason
* a dc sweep carries each point's solution to the next, where a fresh operating point at 1.62 V can fail
set line_worst = 0
foreach hold 0.5
  alter vhold dc = $hold
  dc vsup 1.62 1.98 0.02
  let last = length(v(xdut.vddr)) - 1
  let low = v(xdut.vddr)[0]
  set low = "$&low"
  let shift = 1000 * abs(v(xdut.vddr)[last] - v(xdut.vddr)[0])
  * a rail far from its level is not regulating, however still it sits
  if $low < 1.3 | $low > 1.55
    let shift = 1000
  end
  echo "vc held at $hold V: vddr $low V at 1.62 V, moves $&shift mV to 1.98 V"
  if shift > $line_worst
    set line_worst = "$&shift"
  end
end
let line_mv = $line_worst
print line_mv
.endc
.end
