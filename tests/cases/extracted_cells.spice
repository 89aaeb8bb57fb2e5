* peak_cell, extracted by Magic
.subckt peak_cell g vb d vdd vss
X0 d upper_gate middle middle sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 d vdd sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
Cw0 d middle 200f
Cw1 upper_gate d 0.05p
Cw2 vdd vss 1e-12
.ends peak_cell

* main_cell, extracted by Magic
.subckt main_cell g gb vb d vdd
+ vss
X0 d upper_gate middle middle sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 d vdd sky130_fd_pr__cap_mim_m3_1 l=34.6 w=34.6
Cw0 d middle 5.3359e-13
Cw1 d vss
+ 3.4775e-14
Cw2 vdd d 1.0571e-13
Cw3 middle vss 2e-12
Cw4 d d 1e-12
.ends main_cell
