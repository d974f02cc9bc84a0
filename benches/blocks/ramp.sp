rcosc_ramp charge and discharge currents into vc held at 0.9 V, fed by rcosc_bias

* supply through its source resistance, and the rail of the decision path
vsup sup 0 {vdd}
rsup sup vdd 10
vreg reg 0 1.42

xbias vdd 0 irp irq icmp ireg vtg rcosc_bias
xramp vdd 0 irp irq vc cin ph phb rcosc_ramp
cwirp irp 0 4f
cwirq irq 0 4f
cwvtg vtg 0 6f

* comparator bias diode on the regulated rail, regulator bias diode on vdd
xlicmp icmp icmp reg reg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlireg ireg ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* held output nodes
vvc vc 0 0.9
vcin cin 0 0.95

* steering levels from the regulated rail, through a driver's resistance
vph phs 0 1.42
rph phs ph 2k
vphb phbs 0 0
rphb phbs phb 2k

.nodeset v(xbias.vp)={vdd-0.45} v(xbias.vn)=0.59 v(xbias.vq)={vdd-0.45} v(xbias.vc)=0.59
+ v(xbias.vnc)=0.8 v(xbias.vpc)={vdd-0.8}
.control
set num_threads=1
op
let charge = i(vvc)
set charge = $&charge
alter vph dc = 0
alter vphb dc = 1.42
op
let ic_ua = 1e6 * $charge
let id_ua = -1e6 * i(vvc)
let ic_id = ic_ua / id_ua
print ic_ua id_ua ic_id
.endc
.end
