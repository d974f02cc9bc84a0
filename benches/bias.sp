rcosc_bias loop gain and start-up from zero current

* supply: 10 us ramp from 0 V for the transient, the full value for op and ac
vsup vs 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vs vdd 10

xbias vdd 0 irp irq icmp ireg vtg rcosc_bias

* next-stage diodes, with ammeters
vmirp lirp irp 0
xlirp lirp lirp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmirq lirq irq 0
xlirq lirq lirq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmicmp licmp icmp 0
xlicmp licmp licmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmireg lireg ireg 0
xlireg lireg lireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvtg vtg 0 10f

* loop gain probes
* The beta multiplier loop runs through two nodes only: vn (nmos diode, gate of the k side)
* and vp (pmos diode, gate of the mirror). A test current into vn gives t_np = v(vp)/v(vn),
* one into vp gives t_pn = v(vn)/v(vp), and each ratio is the forward gain of one stage
* loaded by the next node's own impedance, so their product is the loop gain with the loop
* left closed. ngspice joins top-level elements to xbias.vn and xbias.vp after flattening.
iproben 0 xbias.vn dc 0 ac 0
iprobep 0 xbias.vp dc 0 ac 0

.control
set num_threads=1
* trapezoidal steps ring in the ammeter currents of this slow transient, so gear is used
option method=gear
save vdd xbias.vn xbias.vp vmirp#branch vmirq#branch vmicmp#branch vmireg#branch

op
let vdd_final = v(vdd)
let iref_final = i(vmirp) + i(vmirq) + i(vmicmp) + i(vmireg)
let vdd_level = 0.9 * vdd_final
let iref_level = 0.9 * iref_final
set vdd_level = $&vdd_level
set iref_level = $&iref_level
set iref_final = $&iref_final

alter @iproben[acmag] = 1
ac lin 1 10 10
let forward_np = v(xbias.vp) / v(xbias.vn)
alter @iproben[acmag] = 0
alter @iprobep[acmag] = 1
ac lin 1 10 10
let forward_pn = v(xbias.vn) / v(xbias.vp)
let loop_gain = real(ac1.forward_np * forward_pn)
if $iref_final > 1e-6
  print loop_gain
end

* zero-current start: uic with every node at 0 V and the supply ramp from 0 V
tran 20n 30u 0 50n uic
let iref = i(vmirp) + i(vmirq) + i(vmicmp) + i(vmireg)
* crossing times by hand, since meas would print its own lines
let vdd90 = -1
let ref90 = -1
let last = length(time) - 1
let index = 1
while index <= last
  if vdd90 < 0
    if v(vdd)[index] >= $vdd_level
      let vdd90 = time[index - 1] + (time[index] - time[index - 1]) * ($vdd_level - v(vdd)[index - 1]) / (v(vdd)[index] - v(vdd)[index - 1])
    end
  end
  if iref[index - 1] < $iref_level
    if iref[index] >= $iref_level
      let ref90 = time[index - 1] + (time[index] - time[index - 1]) * ($iref_level - iref[index - 1]) / (iref[index] - iref[index - 1])
    end
  end
  let index = index + 1
end

* counted from the supply's 90% point; 0 when the reference is there first
if vdd90 > 0
  if ref90 > $iref_final * 0 + 0
    if iref[last] >= $iref_level
      let start_us = 1e6 * (ref90 - vdd90)
      if start_us < 0
        let start_us = 0
      end
      print start_us
    end
  end
end
.endc
.end
