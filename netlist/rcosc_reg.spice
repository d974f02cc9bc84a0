.subckt rcosc_reg VDD VSS IREG VDDR

* bias input
* IREG pulls its current through a cascoded pmos diode; R_C holds each unit about 0.15 V from VDD so that every copy keeps its current from 1.62 to 1.98 V
xpi1 si bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit, gm/id 12 at 0.25 uA
xpi2 si bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit, gm/id 12 at 0.25 uA
xpi3 si bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit, gm/id 12 at 0.25 uA
xpi4 si bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit, gm/id 12 at 0.25 uA
xci1 bg IREG si VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode, gm/id 18
xci2 bg IREG si VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode, gm/id 18
xci3 bg IREG si VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode, gm/id 18
xci4 bg IREG si VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode, gm/id 18
xrc1 bg rc1 VSS sky130_fd_pr__res_high_po w=0.35 l=74.30 $ r_c, 0.15 V at the input current
xrc2 rc1 IREG VSS sky130_fd_pr__res_high_po w=0.35 l=74.30 $ r_c, 0.15 V at the input current

* reference
xpr1 sr bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit copy
xpr2 sr bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit copy
xpr3 sr bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit copy
xpr4 sr bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit copy
xcr1 vref IREG sr VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode copy
xcr2 vref IREG sr VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode copy
xcr3 vref IREG sr VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode copy
xcr4 vref IREG sr VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode copy
* the current comes from a beta multiplier with a res_high_po, so its product with r_ref is ptat and free of the resistor's corner
xrr1 vref rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=79.63 $ r_ref, sets VDDR with the shift diode
xrr2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=0.35 l=79.63 $ r_ref, sets VDDR with the shift diode
xrr3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=0.35 l=79.63 $ r_ref, sets VDDR with the shift diode
xrr4 rr3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=79.63 $ r_ref, sets VDDR with the shift diode

* level shift
xpn sn bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit copy
xcn vn IREG sn VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode copy
xnd vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ nmos diode, gm/id 15
xns fb vn VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ feed of the shift diode
xsh fb fb VDDR VDDR sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its v_sg falls as fast as i times r_ref rises
xrg1 fb sense VSS sky130_fd_pr__res_high_po w=0.35 l=9.07 $ series gate resistor, the loop's break point in the stability bench

* error amplifier
xpt1 st bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit copy
xpt2 st bg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ unit copy
xct1 tail IREG st VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode copy
xct2 tail IREG st VDD sky130_fd_pr__pfet_01v8_lvt w=30.8 l=4 ad=8.932 as=8.932 pd=62.18 ps=62.18 $ cascode copy
xia da sense tail tail sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input, gm/id 10
xib db vref tail tail sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input, gm/id 10
xna da da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ diode, gm/id 18
xno gate da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ output sink
xnb db db VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ diode, gm/id 18
xnm pd db VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ copy to the pmos diode
xpd pd pd VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ diode, gm/id 12
xpo gate pd VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output source
xcc VDDR gate sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9 $ miller capacitor, unity gain 2.5 times below the output pole at 3 uA

* pass device and rail capacitor
xpp VDDR gate VDD VDD sky130_fd_pr__pfet_01v8 w=26.25 l=1 ad=7.612 as=7.612 pd=53.08 ps=53.08 $ gm/id 15 at 15.25 uA, ss, -40 C
xcap1 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rail capacitor, 150 fC droops it at most 25 mV
xcap2 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rail capacitor, 150 fC droops it at most 25 mV
xcap3 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rail capacitor, 150 fC droops it at most 25 mV
xcap4 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rail capacitor, 150 fC droops it at most 25 mV
xcap5 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rail capacitor, 150 fC droops it at most 25 mV
xcap6 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rail capacitor, 150 fC droops it at most 25 mV
xcap7 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rail capacitor, 150 fC droops it at most 25 mV
xcap8 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rail capacitor, 150 fC droops it at most 25 mV

.ends rcosc_reg
