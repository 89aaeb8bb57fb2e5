* main class-e cell
.subckt main_cell g gb vb d middle tank deep_well vdd vss

* switch stack, 640 fingers of 5 um each
* 3.2 mm a device: two in series near 8 ohm on, 15 dbm into 40 ohm at 1.8 v
xlower middle g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3200 l=0.5 nf=640 ad=464 as=465.45 pd=3385.6 ps=3396.18
xupper d upper_gate middle middle sky130_fd_pr__nfet_g5v0d10v5 w=3200 l=0.5 nf=640 ad=464 as=465.45 pd=3385.6 ps=3396.18

* middle-node resonator, dc block to the tank coil outside the cell
* 15 pf with the 34 nh coil returns part of the middle node's charge (mostly the upper device's
* cgs) that the lower switch would otherwise dump at turn-on. The node stays capacitive up to the
* main gate's tank, because a coil near 8 nh tuned it near the carrier and oscillated with that tank.
xblock middle tank sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6

* isolated p-well of the upper switch
* Its two well junctions sit beside the cell (cell_wells), because the layout's extraction
* has no device for them. middle and deep_well are ports for that reason.
* 200 kohm lets the deep n-well float up with the p-well
xdeepres vdd deep_well vss sky130_fd_pr__res_high_po w=0.69 l=420

* upper gate at vdd through 20 kohm, coupled to the drain
* 0.3 pf, with the drawn wiring's 0.21 pf from drain to upper gate, against 60 pf. The coupling
* is charged and dumped every cycle, so it is kept small: at 2.0 v the upper device takes under
* 3.7 v and the lower under 1.8 v, and the upper overdrive while conducting stays near 1.4 v.
xupperres vdd upper_gate vss sky130_fd_pr__res_high_po w=0.69 l=42
xcoupling d upper_gate sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 60 pf holds the upper gate still while the middle node rings
xgatecap upper_gate vss sky130_fd_pr__cap_mim_m3_1 w=122.5 l=122.5 m=2

* class-e shunt to vdd, 1.17 pf of the 3.5 pf c1
* referenced to vdd so that it sees the drain swing less the supply
* The rest is the stack (1.4 pf), the coupling path (0.3 pf) and the drawn drain wiring (0.6 pf, drain_wiring).
xshunt d vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* gate bias, 2.2 kohm into 27 pf
xbiasres vb gb vss sky130_fd_pr__res_high_po w=2 l=12.3
xbiascap gb vss sky130_fd_pr__cap_mim_m3_1 w=58 l=58 m=4

* local supply bypass, 10 pf
xsupplycap vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2
.ends main_cell
