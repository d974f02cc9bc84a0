rcosc_reg: line regulation, loop gain and start-up of the rail regulator

* supply: 10 us ramp from 0 V for the transient, the full value for op and ac
vsup vs 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vs vdd 10

xreg vdd 0 ireg vddr rcosc_reg

* bias sink
* A ptat voltage over a kit res_high_po gives the current of a beta multiplier built on the same
* resistor, so that the regulator's I times R_REF sees the same corner as it will in rcosc_bias.
bptat ptat 0 v = 0.1 * (temper + 273.15) / 300.15
vsense ptat rb 0
xrb rb 0 0 sky130_fd_pr__res_high_po w=0.35 l=99.14
fbias 0 bdt vsense 1
xbdc bdt bk bd 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd bd bdt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm bc bdt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc ireg_m bk bc 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbk bks 0 0.9
rbk bks bk 1k
vmireg ireg_m ireg 0

* load: nmos sink of 3 or 15 uA and the logic's wire and gate capacitance
iload 0 ld dc 3u
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmload vddr vl 0
xlm vl ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload vddr 0 100f

* loop probes
* iseries across the series resistor at the amplifier input equals a series voltage source of iseries times R_gate in the loop;
* ishunt is the shunt current at the same point. Both are zero at DC, so the operating point is the closed loop's.
iseries xreg.fb xreg.sense dc 0 ac 0
ishunt 0 xreg.sense dc 0 ac 0

.control
set num_threads=1
save vddr vdd xreg.fb xreg.sense vsup#branch vmload#branch

* rail and own current at the corner's supply, 3 uA of load
op
let vddr_v = v(vddr)
let reg_ua = 1e6 * (-i(vsup) - i(vmload))
print vddr_v
print reg_ua

* loop gain at 3 and 15 uA
set margin_worst = 1000
set unity_worst = 0
foreach load 3u 15u
  alter iload dc = $load
  alter @iseries[acmag] = 1
  ac dec 20 1m 1g
  let vgj = v(xreg.sense)
  let vdj = v(xreg.fb)
  set jplot = $curplot
  alter @iseries[acmag] = 0
  alter @ishunt[acmag] = 1
  ac dec 20 1m 1g
  alter @ishunt[acmag] = 0
  let rgate = real({$jplot}.vgj[0] - {$jplot}.vdj[0])
  let tv = -({$jplot}.vgj - rgate) / {$jplot}.vgj
  let iy = (v(xreg.sense) - v(xreg.fb)) / rgate
  let ti = -iy / (1 - iy)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let mag = abs(loop)
  let phase = 180 / pi * cph(loop)
  let phase = phase - 360 * floor(phase[0] / 360 + 0.5)
  let phase_dc = phase[0]
  let f = real(frequency)
  let unity = -1
  let margin = -1
  let index = 1
  while index < length(f)
    if unity < 0
      if mag[index] < 1
        let weight = ln(mag[index - 1]) / (ln(mag[index - 1]) - ln(mag[index]))
        let unity = exp(ln(f[index - 1]) + weight * (ln(f[index]) - ln(f[index - 1])))
        let margin = 180 + phase[index - 1] + weight * (phase[index] - phase[index - 1])
      end
    end
    let index = index + 1
  end
  let dc_gain_db = 20 * log10(mag[0])
  echo "load $load: r_gate $&rgate ohm, loop gain at 1 mHz $&dc_gain_db dB, phase $&phase_dc deg, unity $&unity Hz, margin $&margin deg"
  if unity > 0
    if margin < $margin_worst
      set margin_worst = "$&margin"
      set unity_worst = "$&unity"
    end
  else
    set margin_worst = -1
  end
end
let phase_margin_deg = $margin_worst
let unity_hz = $unity_worst
print phase_margin_deg
print unity_hz

* start-up from zero with the supply ramp, at 3 and 15 uA
set start_worst = 0
foreach load 3u 15u
  alter iload dc = $load
  tran 10n 16u 0 10n uic
  let final = v(vddr)[length(time) - 1]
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
    if abs(v(vddr)[index - 1] - final) > band
      let settle = time[index]
    end
    let index = index + 1
  end
  let start = 1e6 * (settle - vdd90)
  echo "load $load: vdd at 90% $&vdd90 s, within 1% from $&settle s, final $&final V"
  if start > $start_worst
    set start_worst = "$&start"
  end
end
let start_us = $start_worst
print start_us

* line regulation at 3 and 15 uA
set line_worst = 0
foreach load 3u 15u
  alter iload dc = $load
  alter vsup dc = 1.62
  op
  let low = v(vddr)
  set low = "$&low"
  alter vsup dc = 1.98
  op
  let shift = 1000 * abs(v(vddr) - $low)
  echo "load $load: vddr $low V at 1.62 V, moves $&shift mV to 1.98 V"
  if shift > $line_worst
    set line_worst = "$&shift"
  end
end
let line_mv = $line_worst
print line_mv
.endc
.end
