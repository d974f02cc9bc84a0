.subckt rcosc VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK
xbias VDD VSS irp irq icmp ireg vtg rcosc_bias
xreg VDD VSS ireg vddr rcosc_reg
xgm vddr VSS vc cin ph phb vtg TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rcosc_gm
xramp VDD VSS irp irq vc cin ph phb rcosc_ramp
xcomp vddr VSS cin icmp phr rcosc_comp
xblank vddr VSS phr ph phb rcosc_blank
xbuf VDD VSS ph phb CLK rcosc_buf

* integrating capacitor, top plate on vc
xcint vc VSS sky130_fd_pr__cap_mim_m3_1 w=36.76 l=36.76 $ 2.72 pF: sizing.trimchain gave 37.55 on the schematic, cut so that code 16 runs at 7.63 MHz at tt on the extracted core

* estimated wire loads
cwvc vc VSS 8f
cwcin cin VSS 2f
cwph ph VSS 5f
cwphb phb VSS 5f
cwphr phr VSS 2f
cwvtg vtg VSS 6f
cwirp irp VSS 4f
cwirq irq VSS 4f
cwireg ireg VSS 4f
cwicmp icmp VSS 4f
cwvddr vddr VSS 20f
.ends rcosc
