known loop: gain -100 into an rc divider, broken at a 3 kohm resistor
* exact return ratio of e1: 100 * Za / (10k + Za) * Zb / (3k + Zb), with Za the load of node a
* (0.3 nF beside 3k + Zb) and Zb that of node b (1 kohm beside 1 nF)
e1 d 0 b 0 -100
ro d a 10k
ca a 0 0.3n
rbreak a b 3k
r2 b 0 1k
c2 b 0 1n

* probes as in the stability benches: b is the forward node, a the return node
iseries a b dc 0 ac 0
ishunt 0 b dc 0 ac 0
rreplica replica 0 3k
ireplica 0 replica dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
op
alter @iseries[acmag] = 1
ac dec 20 1k 100meg
wrdata known_loop_series.dat v(b) v(a) v(replica)
alter @iseries[acmag] = 0
alter @ishunt[acmag] = 1
ac dec 20 1k 100meg
wrdata known_loop_shunt.dat v(b) v(a)
.endc
.end
