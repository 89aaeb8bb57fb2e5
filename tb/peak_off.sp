peaking branch impedance from the common node, rf off, peaking cell at vb_peak
.include $ROOT/spice/coil.sp
.include $ROOT/spice/splitter.sp
.include $ROOT/spice/main_cell.sp
.include $ROOT/spice/peak_cell.sp
.include $ROOT/spice/combiner.sp
.include $ROOT/spice/bias_core.sp

.param bias_current=160u

* supply through 0.2 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* bias core fed as the dac would feed it
ibias vdd vb_main {bias_current}
xcore vb_main vb_peak 0 bias_core

* rf input idle behind 50 ohm
rsource rf_in 0 50

xsplitter rf_in g_main g_peak gb_main 0 splitter
xmain g_main gb_main vb_main d_main main_middle main_tank main_deep vdd 0 main_cell
xpeak g_peak vb_peak d_peak peak_middle peak_tank peak_deep vdd 0 peak_cell
xmainwells main_middle main_deep 0 cell_wells
xpeakwells peak_middle peak_deep 0 cell_wells

* middle-node resonator coils, as in the top level
xmaintank main_tank 0 coil l=34n
xpeaktank peak_tank 0 coil l=44n
xcombiner d_main d_peak rf_out vdd 0 combiner

* the 50 ohm load carries the test signal
vtest test 0 dc 0 ac 1
rload test rf_out 50

* estimated wire loads
cw_out rf_out 0 80f

* the combiner's 65 um peaking branch mim as the kit sizes it at this corner
.csparam branch_cap={sw_cap_mim_ca*(65 + sw_cap_mim_dw*1e6)*(65 + sw_cap_mim_dw*1e6)}

.control
set num_threads=1
op
print v(vb_main) v(vb_peak) v(d_peak) v(peak_middle)

* branch current from the drop on the peaking branch mim, its value taken from the corner's mim parameters
ac lin 41 815meg 1015meg
let branch_current = (v(xcombiner.common) - v(d_peak))*j(1)*2*pi*frequency*branch_cap
let branch_impedance = v(xcombiner.common)/branch_current
let branch_ohm = mag(branch_impedance)
meas ac peak_branch_ohm find branch_ohm at=915meg
meas ac peak_branch_max_ohm max branch_ohm
let branch_real = real(branch_impedance)
let branch_imag = imag(branch_impedance)
meas ac peak_branch_real_ohm find branch_real at=915meg
meas ac peak_branch_imag_ohm find branch_imag at=915meg
let peak_branch_over_rl = peak_branch_ohm/40
print peak_branch_over_rl
.endc
.end
