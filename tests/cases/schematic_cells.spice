.subckt main_cell g gb vb d vdd vss
xshunt d vdd sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6
.ends main_cell
.subckt peak_cell g vb d vdd vss
xshunt d vdd sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
.ends peak_cell
