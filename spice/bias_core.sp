* bias core
.subckt bias_core vb_main vb_peak vss

* diode, 40 main-cell fingers: four replicas wide for the dac's 160 ua
xdiode vb_main vb_main vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* rf bypass, 5 pF
xbypass vb_main vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1

* divider, 300 kohm over 100 kohm: vb_peak = 0.25 x vb_main
* The peaking cell stays off until the main saturates, and at 0.1 it fell short of the
* main's current at full drive.
* 2 ua is 1.3% of the diode current
xtop vb_main vb_peak vss sky130_fd_pr__res_high_po w=0.69 l=627.75 m=1
xbottom vb_peak vss vss sky130_fd_pr__res_high_po w=0.69 l=209.25 m=1
.ends bias_core
