.subckt rcosc_bias vdd vss irc irr icmp vtg

* beta multiplier
xpd1 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, gm/id 16 at 2 nmos units
xpd2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, gm/id 16 at 2 nmos units
xpd3 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, gm/id 16 at 2 nmos units
xpd4 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, gm/id 16 at 2 nmos units
xpm1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, mirrors the k side
xpm2 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, mirrors the k side
xpm3 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, mirrors the k side
xpm4 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, mirrors the k side
xnd1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd2 vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd3 vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd4 vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd5 vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd6 vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd7 vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd8 vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnk1 vp vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 4, one diode's width each
xnk2 vp vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 4, one diode's width each
xnk3 vp vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 4, one diode's width each
xnk4 vp vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 4, one diode's width each
xrb1 nb rb1 vss sky130_fd_pr__res_high_po w=0.35 l=61.23 $ r_b sets the ptat current
xrb2 rb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=61.23 $ r_b sets the ptat current

* ctat generator, fed from the multiplier
xpf1 cb vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ ptat feed of the sense device
xpf2 cb vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ ptat feed of the sense device
xns cb ca vss vss sky130_fd_pr__nfet_01v8_lvt w=2.65 l=4 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 $ weak inversion for a steep ctat v_gs
xnf vq cb ca vss sky130_fd_pr__nfet_01v8_lvt w=2.65 l=2 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 $ follower, weak inversion keeps cb low
xrc1 ca rc1 vss sky130_fd_pr__res_high_po w=0.35 l=94.82 $ v_gs over r_c sets the ctat current
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po w=0.35 l=94.82 $ v_gs over r_c sets the ctat current
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po w=0.35 l=94.82 $ v_gs over r_c sets the ctat current
xrc4 rc3 rc4 vss sky130_fd_pr__res_high_po w=0.35 l=94.82 $ v_gs over r_c sets the ctat current
xrc5 rc4 rc5 vss sky130_fd_pr__res_high_po w=0.35 l=94.82 $ v_gs over r_c sets the ctat current
xrc6 rc5 rc6 vss sky130_fd_pr__res_high_po w=0.35 l=94.82 $ v_gs over r_c sets the ctat current
xrc7 rc6 rc7 vss sky130_fd_pr__res_high_po w=0.35 l=94.82 $ v_gs over r_c sets the ctat current
xrc8 rc7 rc8 vss sky130_fd_pr__res_high_po w=0.35 l=94.82 $ v_gs over r_c sets the ctat current
xrc9 rc8 vss vss sky130_fd_pr__res_high_po w=0.35 l=94.82 $ v_gs over r_c sets the ctat current
xcc vss cb vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=3 ad=1.798 as=1.798 pd=12.98 ps=12.98 $ gate cap, keeps the local loop a third below the follower pole
xqd1 vq vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, ctat diode
xqd2 vq vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, ctat diode
xqd3 vq vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, ctat diode
xqd4 vq vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, ctat diode
xqm1 vc vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, ctat mirror
xqm2 vc vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, ctat mirror
xqm3 vc vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, ctat mirror
xqm4 vc vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ pmos unit, ctat mirror
xcd1 vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd2 vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd3 vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd4 vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd5 vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd6 vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd7 vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd8 vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode

* irc sink, 10 ptat and 6 ctat units
xircp1 irc vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xircp2 irc vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xircp3 irc vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xircp4 irc vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xircp5 irc vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xircp6 irc vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xircp7 irc vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xircp8 irc vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xircp9 irc vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xircp10 irc vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xircc1 irc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xircc2 irc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xircc3 irc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xircc4 irc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xircc5 irc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xircc6 irc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit

* irr sink, 9 ptat and 7 ctat units
xirrp1 irr vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xirrp2 irr vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xirrp3 irr vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xirrp4 irr vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xirrp5 irr vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xirrp6 irr vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xirrp7 irr vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xirrp8 irr vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xirrp9 irr vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xirrc1 irr vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xirrc2 irr vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xirrc3 irr vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xirrc4 irr vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xirrc5 irr vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xirrc6 irr vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xirrc7 irr vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit

* icmp sink, 5 ptat and 11 ctat units
xicmpp1 icmp vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xicmpp2 icmp vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xicmpp3 icmp vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xicmpp4 icmp vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xicmpp5 icmp vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit
xicmpc1 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xicmpc2 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xicmpc3 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xicmpc4 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xicmpc5 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xicmpc6 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xicmpc7 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xicmpc8 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xicmpc9 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xicmpc10 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit
xicmpc11 icmp vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit

* gate drive level
xpt1 vtg vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ ptat feed of the stack
xpt2 vtg vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ ptat feed of the stack
xtu vtg vtg tm vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=2 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ lvt diode, gm/id 20
xtl tm tm vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ diode, gm/id 20

* start-up
* the pull-up gate sits on vss because vtg floats near 0.9 V in the zero-current state at ss, -40 C and starves it
xsu1 su1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6 longest bins in series, about 0.12 uA at tt
xsu2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up stack
xsu3 su3 vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up stack
xsu4 su4 vss su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up stack
xsu5 su5 vss su4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up stack
xsu6 su vss su5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up stack
xsd su vn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=4 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 4 units, twice the pull-up at ff, 85 C
xsi vp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls vp low while su is high

.ends rcosc_bias
