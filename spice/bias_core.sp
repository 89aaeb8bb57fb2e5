* bias core
.subckt bias_core vb_main vb_peak vss

* diode, 40 main-cell fingers: four replicas wide for the dac's 160 ua
xdiode vb_main vb_main vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* rf bypass, 5 pF
xbypass vb_main vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1

* divider, five 40 kohm units, tap one unit up: vb_peak = 0.2 x vb_main
* 4 uA is 2.5% of the diode current
xtop1 vb_main top1 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 m=1
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 m=1
xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 m=1
xtop4 top3 vb_peak vss sky130_fd_pr__res_high_po w=0.69 l=83.7 m=1
xbottom vb_peak vss vss sky130_fd_pr__res_high_po w=0.69 l=83.7 m=1
.ends bias_core
