rcosc_gm source level at code 0 with the trip current through m1

* rail, trim gate supply and code 0, with ph high so that the well sits on vss
vsup vddr 0 {vdd}
vtrim vtg 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vph ph 0 {vdd}
vphb phb 0 0

* 12.5 uA into cin, with vc set by a high-gain loop that holds cin at 0.95 V
iin 0 cin 12.5u
vref ref 0 0.95
vmid mid 0 0.85
evc vc mid cin ref 100

xgm vddr 0 vc cin ph phb vtg trim4 trim3 trim2 trim1 trim0 rcosc_gm

.control
set num_threads=1
op
let vs = v(xgm.vs)
echo "vs_code0_v = $&vs"
.endc
.end
