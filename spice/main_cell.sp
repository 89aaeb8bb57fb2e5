* main class-e cell
.subckt main_cell g gb vb d middle deep_well vdd vss

* switch stack, 640 fingers of 5 um each
* 3.2 mm a device: two in series near 8 ohm on, 15 dbm into 40 ohm at 1.8 v
xlower middle g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3200 l=0.5 nf=640 ad=464 as=465.45 pd=3385.6 ps=3396.18
xupper d upper_gate middle middle sky130_fd_pr__nfet_g5v0d10v5 w=3200 l=0.5 nf=640 ad=464 as=465.45 pd=3385.6 ps=3396.18

* isolated p-well of the upper switch
* Its two well junctions sit beside the cell (cell_wells), because the layout's extraction
* has no device for them. middle and deep_well are ports for that reason.
* 200 kohm lets the deep n-well float up with the p-well
xdeepres vdd deep_well vss sky130_fd_pr__res_high_po w=0.69 l=420

* upper gate at vdd through 20 kohm, coupled to the drain
* 0.5 pf against 30 pf holds the coupling near 0.05. The drain peaks below 4.5 v at 2.0 v,
* so the upper device can take most of it, and its overdrive while conducting stays near 1.3 v.
xupperres vdd upper_gate vss sky130_fd_pr__res_high_po w=0.69 l=42
xcoupling d upper_gate sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xgatecap upper_gate vss sky130_fd_pr__cap_mim_m3_1 w=122.5 l=122.5

* class-e shunt to vdd, 1.9 pf of the 4.4 pf c1
* referenced to vdd so that it sees the drain swing less the supply
* The rest is the stack (1.4 pf), the coupling path (0.5 pf) and the drawn drain wiring (0.6 pf, drain_wiring).
xshunt d vdd sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6

* gate bias, 2.2 kohm into 27 pf
xbiasres vb gb vss sky130_fd_pr__res_high_po w=2 l=12.3
xbiascap gb vss sky130_fd_pr__cap_mim_m3_1 w=58 l=58 m=4

* local supply bypass, 10 pf
xsupplycap vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2
.ends main_cell
