currents: rcosc_bias with rcosc_ramp, vc and cin held by sources, both steering states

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
vmicmp licmp icmp 0
xlicmp licmp licmp reg reg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmireg lireg ireg 0
xlireg lireg lireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* held output nodes
vvc vc 0 0.85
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
let ic_ua = 1e6 * i(vvc)
let ir_ua = 1e6 * i(vcin)
let icmp_ua = 1e6 * i(vmicmp)
let ireg_ua = 1e6 * i(vmireg)
print ic_ua ir_ua icmp_ua ireg_ua
alter vph dc = 0
alter vphb dc = 1.42
op
let id_ua = -1e6 * i(vvc)
print id_ua
.endc
.end
