* peaking class-c cell, the main cell's stack
.subckt peak_cell g vb d middle tank deep_well vdd vss

* switch stack, 640 fingers of 5 um each
* 3.2 mm a device: two in series near 8 ohm on, 15 dbm into 40 ohm at 1.8 v
xlower middle g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3200 l=0.5 nf=640 ad=464 as=465.45 pd=3385.6 ps=3396.18
xupper d upper_gate middle middle sky130_fd_pr__nfet_g5v0d10v5 w=3200 l=0.5 nf=640 ad=464 as=465.45 pd=3385.6 ps=3396.18

* middle-node resonator, dc block to the tank coil outside the cell
* 15 pf with the 44 nh coil, tuned well below the carrier like the main cell's: an 11 nh coil
* joined the main cell's loop through the common node, and 6 to 8 nh let the off cell's middle node
* load its drain, so that the off branch dropped below 10 r_l.
xblock middle tank sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6

* isolated p-well of the upper switch
* Its two well junctions sit beside the cell (cell_wells), because the layout's extraction
* has no device for them. middle and deep_well are ports for that reason.
* 200 kohm lets the deep n-well float up with the p-well
xdeepres vdd deep_well vss sky130_fd_pr__res_high_po w=0.69 l=420

* upper gate at vdd through 20 kohm, coupled to the drain
* 0.5 pf, with the drawn wiring's 0.2 pf from drain to upper gate, against 60 pf. Unlike the main
* cell, the class-c cell is more efficient with the stronger coupling, but more of it lowers the
* off cell's drain resonance and the off branch with it. At 2.0 v the upper device takes under 3.7 v.
xupperres vdd upper_gate vss sky130_fd_pr__res_high_po w=0.69 l=42
xcoupling d upper_gate sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* 60 pf holds the upper gate still while the middle node rings
xgatecap upper_gate vss sky130_fd_pr__cap_mim_m3_1 w=122.5 l=122.5 m=2

* class-e shunt to vdd, 0.59 pf of the 3.1 pf c1
* referenced to vdd so that it sees the drain swing less the supply
* The rest is the stack (1.4 pf), the coupling path (0.5 pf) and the drawn drain wiring (0.59 pf, drain_wiring).
* A larger shunt lowers the off cell's drain resonance below the carrier, and the off branch with it.
xshunt d vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* gate bias, 20 kohm from vb_peak bypassed by 10 pf
* vb_peak comes from an 84 kohm divider tap, which the gate's rf would otherwise swing by 0.8 v
xbiasres vb g vss sky130_fd_pr__res_high_po w=0.69 l=42
xbiascap vb vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2

* local supply bypass, 10 pf
xsupplycap vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2
.ends peak_cell
