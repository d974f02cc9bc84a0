.subckt rcosc_bias vdd vss irp irq icmp ireg vtg

* beta multiplier
* every mirror is cascoded and each diode takes its gate from its cascode's drain, so no unit's drain follows vdd
xpd1 dp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, gm/id 16 at 2 nmos units
xpd2 dp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, gm/id 16 at 2 nmos units
xpd3 dp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, gm/id 16 at 2 nmos units
xpd4 dp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, gm/id 16 at 2 nmos units
xpcd vp vpc dp vdd sky130_fd_pr__pfet_01v8_lvt w=12.75 l=4 ad=3.697 as=3.697 pd=26.08 ps=26.08 $ pmos cascode, gm/id 14
xpm1 dm vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, mirrors the k side
xpm2 dm vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, mirrors the k side
xpm3 dm vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, mirrors the k side
xpm4 dm vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, mirrors the k side
xpcm vn vpc dm vdd sky130_fd_pr__pfet_01v8_lvt w=12.75 l=4 ad=3.697 as=3.697 pd=26.08 ps=26.08 $ pmos cascode, as the diode's
xnd1 dn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd2 dn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd3 dn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd4 dn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd5 dn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd6 dn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd7 dn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xnd8 dn vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, gm/id 20, long for matching
xncd vn vnc dn vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, gm/id 20
xnk1 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk2 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk3 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk4 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk5 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk6 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk7 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk8 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk9 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk10 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk11 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk12 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk13 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk14 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk15 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnk16 dk vn nb vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ k = 16, one diode's width each
xnck vp vnc dk vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, as the diode's
xrb1 nb rb1 vss sky130_fd_pr__res_high_po w=0.35 l=86.18 $ r_b sets the ptat current
xrb2 rb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=86.18 $ r_b sets the ptat current
* every copy of vp takes its gate through this resistor, so the bias bench breaks every path of the
* positive loop there, the feed of the cascode gates included
xrl vp vpg vss sky130_fd_pr__res_high_po w=0.35 l=9.07 $ series gate resistor, about 10 kohm

* cascode gates
* the feed of vnc stays uncascoded, so that pulling vp low starts the gates with the core
xba1 vnc vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ ptat feed of the gate diodes
xba2 vnc vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ ptat feed of the gate diodes
xbn1 vnc vnc bn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/id 12 at l = 4, leaves each nmos unit about 0.25 V
xbn2 bn1 vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series for a longer gate
xbs1 vpc vnc bs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the gate diode current
xbs2 bs1 vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series for a longer gate
xbp vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ gm/id 6, leaves each pmos unit about 0.2 V

* ctat generator, fed from the multiplier
xpf1 df vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ ptat feed of the sense device
xpf2 df vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ ptat feed of the sense device
xpfc cb vpc df vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ feed cascode, same density
xns cb ca vss vss sky130_fd_pr__nfet_01v8_lvt w=1.45 l=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ weak inversion for a steep ctat v_gs
xnf vq cb ca vss sky130_fd_pr__nfet_01v8_lvt w=2.65 l=2 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 $ follower, weak inversion keeps cb low
xrc1 ca rc1 vss sky130_fd_pr__res_high_po w=0.35 l=89.38 $ v_gs over r_c sets the ctat current
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po w=0.35 l=89.38 $ v_gs over r_c sets the ctat current
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po w=0.35 l=89.38 $ v_gs over r_c sets the ctat current
xrc4 rc3 rc4 vss sky130_fd_pr__res_high_po w=0.35 l=89.38 $ v_gs over r_c sets the ctat current
xrc5 rc4 rc5 vss sky130_fd_pr__res_high_po w=0.35 l=89.38 $ v_gs over r_c sets the ctat current
xrc6 rc5 rc6 vss sky130_fd_pr__res_high_po w=0.35 l=89.38 $ v_gs over r_c sets the ctat current
xrc7 rc6 rc7 vss sky130_fd_pr__res_high_po w=0.35 l=89.38 $ v_gs over r_c sets the ctat current
xrc8 rc7 rc8 vss sky130_fd_pr__res_high_po w=0.35 l=89.38 $ v_gs over r_c sets the ctat current
xrc9 rc8 vss vss sky130_fd_pr__res_high_po w=0.35 l=89.38 $ v_gs over r_c sets the ctat current
xcc vss cb vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=3 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ gate cap, keeps the local loop a third below the follower pole
xqd1 dq vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, ctat diode
xqd2 dq vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, ctat diode
xqd3 dq vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, ctat diode
xqd4 dq vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, ctat diode
xqcd vq vpc dq vdd sky130_fd_pr__pfet_01v8_lvt w=12.75 l=4 ad=3.697 as=3.697 pd=26.08 ps=26.08 $ pmos cascode
xqm1 dv vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, ctat mirror
xqm2 dv vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, ctat mirror
xqm3 dv vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, ctat mirror
xqm4 dv vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ pmos unit, ctat mirror
xqcm vc vpc dv vdd sky130_fd_pr__pfet_01v8_lvt w=12.75 l=4 ad=3.697 as=3.697 pd=26.08 ps=26.08 $ pmos cascode
xcd1 dc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd2 dc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd3 dc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd4 dc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd5 dc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd6 dc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd7 dc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xcd8 dc vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nmos unit, ctat diode
xccd vc vnc dc vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode

* ptat sink of the ramp's ptat diode, 32 ptat and 0 ctat units
xirpp1 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp2 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp3 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp4 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp5 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp6 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp7 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp8 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp9 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp10 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp11 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp12 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp13 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp14 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp15 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp16 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp17 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp18 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp19 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp20 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp21 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp22 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp23 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp24 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp25 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp26 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp27 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp28 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp29 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp30 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp31 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpp32 irpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xirpk1 irp vnc irpd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 8 units each
xirpk2 irp vnc irpd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 8 units each
xirpk3 irp vnc irpd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 8 units each
xirpk4 irp vnc irpd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 8 units each

* ctat sink of the ramp's ctat diode, 0 ptat and 32 ctat units
xirqc1 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc2 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc3 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc4 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc5 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc6 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc7 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc8 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc9 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc10 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc11 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc12 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc13 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc14 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc15 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc16 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc17 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc18 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc19 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc20 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc21 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc22 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc23 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc24 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc25 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc26 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc27 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc28 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc29 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc30 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc31 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqc32 irqd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xirqk1 irq vnc irqd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 8 units each
xirqk2 irq vnc irqd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 8 units each
xirqk3 irq vnc irqd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 8 units each
xirqk4 irq vnc irqd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 8 units each

* comparator bias, 5 ptat and 11 ctat units
xicmpp1 icmpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xicmpp2 icmpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xicmpp3 icmpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xicmpp4 icmpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xicmpp5 icmpd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xicmpc1 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpc2 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpc3 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpc4 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpc5 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpc6 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpc7 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpc8 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpc9 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpc10 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpc11 icmpd vc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ctat unit, the ctat diode's unit copied one to one
xicmpk1 icmp vnc icmpd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 8 units each
xicmpk2 icmp vnc icmpd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 8 units each

* regulator bias, 13 ptat and 0 ctat units
xiregp1 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp2 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp3 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp4 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp5 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp6 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp7 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp8 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp9 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp10 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp11 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp12 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregp13 iregd vn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ ptat unit, the reference's nmos unit copied one to one, so each output is a count of units
xiregk1 ireg vnc iregd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 6.5 units each
xiregk2 ireg vnc iregd vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=4 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ nmos cascode, 6.5 units each

* gate drive level
xpt1 vtg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ ptat feed of the stack
xpt2 vtg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ ptat feed of the stack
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
