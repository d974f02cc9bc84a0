rcosc_comp input level at its trip

* rail, bias, and an excess current at cin ramped slowly through the trip and back
vsup vddr 0 {vdd}
iicmp icmp 0 1.25u
ricmp icmp 0 20meg
iin 0 cin pwl(0 -0.5u 100n -0.5u 600n 0.5u 700n 0.5u 1200n -0.5u)
xcomp vddr 0 cin icmp phr rcosc_comp
cphr phr 0 7f

.control
set num_threads=1
option method=gear
save v(cin) v(phr) v(vddr)
tran 1n 1.2u
meas tran rail avg v(vddr)
let halfv = 0.5*rail
set half = $&halfv
meas tran cin_up find v(cin) when v(phr)=$half rise=1
meas tran cin_down find v(cin) when v(phr)=$half fall=1
echo "cin_trip_v = $&cin_up"
echo "cin_trip_v = $&cin_down"
.endc
.end
