* corner factors of the kit's pw2dn junction
* The corner libraries leave these undefined. They follow the corner's own p-well
* capacitance factor and match the kit's older corner files (area 0.982, 1.189 and 0.774 at tt, ss and ff).
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {0.982*sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {0.963 + 0.213*(sw_func_pw_dnw_cj - 1)}

* wells of a drawn class-e cell
* p-well and deep n-well as drawn by layout/core.tcl. The extraction gives the same
* junctions as linear capacitance too, so their depletion capacitance is counted twice.
.subckt cell_wells middle deep_well vss
xjunction middle deep_well sky130_fd_pr__model__parasitic__rf_diode_pw2dn area=5134 perim=287
xdeep vss deep_well sky130_fd_pr__model__parasitic__diode_ps2dn area=5434 perim=295
.ends cell_wells
