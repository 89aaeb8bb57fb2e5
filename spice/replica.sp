* replica
.subckt replica vb_main vbn sense target vdd vss

* 1:64 copy of the main stack, ten of its 640 fingers of 5 um
xlower middle vb_main vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xupper sense upper_gate middle middle sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* upper gate to vdd through 10 kohm, no dc current
xgate vdd upper_gate vss sky130_fd_pr__res_high_po w=0.69 l=20 m=1

* upper device in its own p-well, body on its source, as in the main cell
* Its well diodes are left out as in the cells. Their leakage is picoamperes against 40 uA.

* matched sense pair, 10 kohm, 1000 um2 each for 0.1% sigma of the pair
xsense vdd sense vss sky130_fd_pr__res_high_po w=5.73 l=175 m=1
xtarget vdd target vss sky130_fd_pr__res_high_po w=5.73 l=175 m=1

* matched 2 pF on each sense node. The strongarm kicks a bare 10 kohm node by 0.4 V,
* the two nodes unevenly, 12 mV apart at the decision; 20 ns recovers well within a cycle
xsensecap sense vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1
xtargetcap target vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1

* target, 4 x iref from four separate copies of the input device in bias_dac
xt1 target vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2 target vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt3 target vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt4 target vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends replica
