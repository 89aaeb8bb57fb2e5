* main class-e cell
.subckt main_cell g gb vb d vdd vss

* switch stack, 400 fingers of 5 um each
xlower middle g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=400 ad=290 as=291.45 pd=2116 ps=2126.58
xupper d upper_gate middle middle sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=400 ad=290 as=291.45 pd=2116 ps=2126.58

* isolated p-well of the upper switch
xwell middle deep_well sky130_fd_pr__model__parasitic__diode_pw2dn area=4800 perim=280
xdeep vss deep_well sky130_fd_pr__model__parasitic__diode_ps2dn area=6300 perim=320
xdeepres vdd deep_well vss sky130_fd_pr__res_high_po w=0.69 l=420

* upper gate at vdd, coupled to the drain
xupperres vdd upper_gate vss sky130_fd_pr__res_high_po w=0.69 l=42
xcoupling d upper_gate sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xgatecap upper_gate vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* class-e shunt, the rest of c1 after the stack
xshunt d vdd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* gate bias
xbiasres vb gb vss sky130_fd_pr__res_high_po w=2 l=12.3
xbiascap gb vss sky130_fd_pr__cap_mim_m3_1 w=58 l=58 m=4

* local supply bypass
xsupplycap vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2
.ends main_cell
