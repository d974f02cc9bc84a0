.subckt rcosc_ramp VDD VSS IRP IRQ VC CIN PH PHB
* written by python3 -m sizing.currents --write: change the generator, not this file

* pmos array, one row, common centroid between end dummies
* D R R C F P Q R R R R R C F P Q R R R R R C F P Q R R R R R C F P Q R R R' R' R R R Q P F C R R R R R Q P F C R R R R R Q P F C R R R R R Q P F C R R D
* P ptat diode, Q ctat diode, R i_r, C i_c, F i_d feed, ' odd width, D dummy
* i_r 20 ptat and 19 ctat units and one odd pair 2.76/0.42 um, i_c 5 ptat and 3 ctat units, i_d feed 5 ptat and 3 ctat units
XPD0A PD0S1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ dummy
XPD0B VDD VDD PD0S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA1A PA1S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA1B XR GP PA1S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA2A PA2S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA2B XR IRQ PA2S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA3A PA3S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_c ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA3B XC GP PA3S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA4A PA4S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_d feed ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA4B XF GP PA4S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA5A PA5S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ptat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA5B XP GP PA5S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA6A PA6S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ctat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA6B XQ IRQ PA6S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA7A PA7S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA7B XR GP PA7S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA8A PA8S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA8B XR IRQ PA8S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA9A PA9S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA9B XR GP PA9S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA10A PA10S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA10B XR IRQ PA10S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA11A PA11S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA11B XR GP PA11S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA12A PA12S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_c ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA12B XC IRQ PA12S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA13A PA13S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_d feed ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA13B XF IRQ PA13S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA14A PA14S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ptat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA14B XP GP PA14S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA15A PA15S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ctat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA15B XQ IRQ PA15S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA16A PA16S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA16B XR IRQ PA16S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA17A PA17S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA17B XR GP PA17S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA18A PA18S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA18B XR IRQ PA18S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA19A PA19S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA19B XR GP PA19S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA20A PA20S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA20B XR IRQ PA20S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA21A PA21S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_c ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA21B XC GP PA21S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA22A PA22S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_d feed ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA22B XF GP PA22S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA23A PA23S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ptat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA23B XP GP PA23S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA24A PA24S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ctat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA24B XQ IRQ PA24S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA25A PA25S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA25B XR GP PA25S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA26A PA26S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA26B XR IRQ PA26S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA27A PA27S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA27B XR GP PA27S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA28A PA28S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA28B XR IRQ PA28S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA29A PA29S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA29B XR GP PA29S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA30A PA30S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_c ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA30B XC IRQ PA30S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA31A PA31S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_d feed ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA31B XF IRQ PA31S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA32A PA32S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ptat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA32B XP GP PA32S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA33A PA33S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ctat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA33B XQ IRQ PA33S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA34A PA34S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA34B XR IRQ PA34S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA35A PA35S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA35B XR GP PA35S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA36A PA36S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ i_r, odd width sets the ctat share
XPA36B XR IRQ PA36S1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked for a longer gate
XPA37A PA37S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.76 l=10.75 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ i_r, odd width sets the ctat share
XPA37B XR GP PA37S1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.76 l=10.75 ad=0.8004 as=0.8004 pd=6.1 ps=6.1 $ stacked for a longer gate
XPA38A PA38S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA38B XR IRQ PA38S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA39A PA39S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA39B XR GP PA39S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA40A PA40S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA40B XR IRQ PA40S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA41A PA41S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ctat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA41B XQ IRQ PA41S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA42A PA42S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ptat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA42B XP GP PA42S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA43A PA43S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_d feed ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA43B XF GP PA43S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA44A PA44S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_c ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA44B XC GP PA44S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA45A PA45S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA45B XR GP PA45S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA46A PA46S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA46B XR IRQ PA46S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA47A PA47S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA47B XR GP PA47S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA48A PA48S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA48B XR IRQ PA48S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA49A PA49S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA49B XR GP PA49S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA50A PA50S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ctat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA50B XQ IRQ PA50S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA51A PA51S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ptat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA51B XP GP PA51S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA52A PA52S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_d feed ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA52B XF GP PA52S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA53A PA53S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_c ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA53B XC GP PA53S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA54A PA54S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA54B XR IRQ PA54S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA55A PA55S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA55B XR GP PA55S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA56A PA56S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA56B XR IRQ PA56S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA57A PA57S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA57B XR GP PA57S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA58A PA58S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA58B XR IRQ PA58S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA59A PA59S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ctat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA59B XQ IRQ PA59S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA60A PA60S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ptat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA60B XP GP PA60S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA61A PA61S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_d feed ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA61B XF IRQ PA61S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA62A PA62S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_c ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA62B XC IRQ PA62S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA63A PA63S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA63B XR GP PA63S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA64A PA64S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA64B XR IRQ PA64S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA65A PA65S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA65B XR GP PA65S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA66A PA66S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA66B XR IRQ PA66S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA67A PA67S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA67B XR GP PA67S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA68A PA68S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ctat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA68B XQ IRQ PA68S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA69A PA69S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ ptat diode unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA69B XP GP PA69S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA70A PA70S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_d feed ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA70B XF GP PA70S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA71A PA71S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_c ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA71B XC GP PA71S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA72A PA72S1 IRQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ctat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA72B XR IRQ PA72S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPA73A PA73S1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ i_r ptat unit, gm/id 8 at ss, -40 C, area from the pair mismatch
XPA73B XR GP PA73S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate
XPD1A PD1S1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ dummy
XPD1B VDD VDD PD1S1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=10.75 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ stacked for a longer gate

* pmos cascodes on one gate, the ptat diode's drain less its current times the gate resistor
* the i_r cascode keeps the array's drain off cin; cin's swing after each trip reaches the array's
* drain divided by the cascode's gain, so its width is a trade of that against its own drain on cin
XPKR CIN IRP XR VDD sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=1.218 as=2.436 pd=8.98 ps=17.38 $ i_r cascode, w 8.4 cut the supply shift at ff, 85 C, code 2 from 0.61 to 0.41% (delay fixture)
XPKC PC IRP XC VDD sky130_fd_pr__pfet_01v8_lvt w=10.08 l=1 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ i_c cascode, weak inversion and l 1 for gain at the top of the ramp
XPKF NR IRP XF VDD sky130_fd_pr__pfet_01v8_lvt w=10.08 l=1 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ i_d feed cascode, as the i_c one
XPKP GP IRP XP VDD sky130_fd_pr__pfet_01v8_lvt w=10.08 l=1 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ ptat diode cascode, as the i_c one
XPKQ IRQ IRP XQ VDD sky130_fd_pr__pfet_01v8_lvt w=10.08 l=1 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ ctat diode cascode, as the i_c one
XRG1 GP IRP VSS sky130_fd_pr__res_high_po w=0.35 l=79.32 $ 0.2 V at the ptat diode current sets the units' v_sd

* discharge mirror, nfet_01v8 units under nfet_01v8_lvt cascodes on the same gate
* order: dummy, out, diode, out, diode, diode, out, diode, out, dummy
XND0A ND0S1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ dummy
XND0B ND0S2 VSS ND0S1 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XND0C VSS VSS ND0S2 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA1A NA1S1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ i_d, gm/id 8 at ss, -40 C, area from the pair mismatch
XNA1B NA1S2 NR NA1S1 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA1C YD NR NA1S2 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA2A NA2S1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ i_d diode, gm/id 8 at ss, -40 C, area from the pair mismatch
XNA2B NA2S2 NR NA2S1 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA2C YR NR NA2S2 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA3A NA3S1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ i_d, gm/id 8 at ss, -40 C, area from the pair mismatch
XNA3B NA3S2 NR NA3S1 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA3C YD NR NA3S2 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA4A NA4S1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ i_d diode, gm/id 8 at ss, -40 C, area from the pair mismatch
XNA4B NA4S2 NR NA4S1 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA4C YR NR NA4S2 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA5A NA5S1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ i_d diode, gm/id 8 at ss, -40 C, area from the pair mismatch
XNA5B NA5S2 NR NA5S1 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA5C YR NR NA5S2 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA6A NA6S1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ i_d, gm/id 8 at ss, -40 C, area from the pair mismatch
XNA6B NA6S2 NR NA6S1 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA6C YD NR NA6S2 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA7A NA7S1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ i_d diode, gm/id 8 at ss, -40 C, area from the pair mismatch
XNA7B NA7S2 NR NA7S1 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA7C YR NR NA7S2 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA8A NA8S1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ i_d, gm/id 8 at ss, -40 C, area from the pair mismatch
XNA8B NA8S2 NR NA8S1 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNA8C YD NR NA8S2 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XND1A ND1S1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ dummy
XND1B ND1S2 VSS ND1S1 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XND1C VSS VSS ND1S2 VSS sky130_fd_pr__nfet_01v8 w=2.54 l=13.5 ad=0.7366 as=0.7366 pd=5.66 ps=5.66 $ stacked for a longer gate
XNKR NR NR YR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode cascode, its lower threshold leaves the units their v_ds
XNKV VC NR YV VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ i_d cascode to vc
XNKM DUMP NR YM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ i_d cascode to the dump node

* steering
* the i_d switches sit under their cascodes, where a gate at vddr still turns them fully on
XSC0 VC PHB PC VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.35 halves the charge it injects
XSC1 DUMP PH PC VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers i_c into the dump node
XSCD VC PH VC VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy, cancels xsc0's charge
XSD0 YV PHB YD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, carries i_d at a low v_ds
XSD1 YM PH YD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ steers i_d from the dump node
XSDD YV PH YV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy, cancels xsd0's charge

* dump replica
* the bias is one unit above i_d so the diode never starves while i_d is drawn from it
XPB DUMP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.99 l=6 ad=2.317 as=2.317 pd=16.56 ps=16.56 $ 9 units' w/l on a short gate, unmatched
XNMR DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the dump node near mid-swing

.ends rcosc_ramp
