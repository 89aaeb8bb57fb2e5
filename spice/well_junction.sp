* corner factors of the kit's pw2dn junction
* The corner libraries leave these undefined. They follow the corner's own p-well
* capacitance factor and match the kit's older corner files (area 0.982, 1.189 and 0.774 at tt, ss and ff).
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {0.982*sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {0.963 + 0.213*(sw_func_pw_dnw_cj - 1)}
