peaking cell alone: design load at peak, gate from 50 ohm through the splitter's low-pass branch
.include $ROOT/spice/coil.sp
.include $ROOT/spice/peak_cell.sp
.include $ROOT/spice/bias_core.sp

.param f0=915e6 drive_dbm=15 bias_current=160u

* supply through 0.2 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* bias core fed as the dac would feed it
ibias vdd vb_main {bias_current}
xcore vb_main vb_peak 0 bias_core

* rf from 50 ohm, 10 ns ramp, through a dc block and the splitter's low-pass branch
* 15 dbm puts 1.87 v of fundamental on the drawn gate (2.0 v on the schematic), the swing the peaking cell needs at full drive
brf rf_source 0 v = 0.632456*pow(10, drive_dbm/20)*min(time/10n, 1)*sin(2*pi*f0*time)
rsource rf_source rf_in 50
xdcblock rf_in split sky130_fd_pr__cap_mim_m3_1 w=101.7 l=101.7
xgatecoil split g coil l=3.33n
xgatecap g 0 sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
xpeak g vb_peak d middle tank deep_well vdd 0 peak_cell
xwells middle deep_well 0 cell_wells

* middle-node resonator coil, as in the top level
xtank tank 0 coil l=44n

* feed and design load
* the combiner's peaking branch, then r_l plus j r_l, as the combiner presents it at peak
xfeed vdd d coil l=10.2n
xbranch d branch sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcommon branch load coil l=6.96n
rload load 0 40

.control
set num_threads=1
save i(vsupply) v(supply) v(d) v(load) v(g) v(middle) v(xpeak.upper_gate) v(tank) v(vdd)
tran 5p 40n 0 10p

* last ten cycles, phasors with a cosine reference
let d_cos = v(d)*cos(2*pi*915e6*time)
let d_sin = v(d)*sin(2*pi*915e6*time)
let i_cos = v(load)/40*cos(2*pi*915e6*time)
let i_sin = v(load)/40*sin(2*pi*915e6*time)
meas tran dc_int integ d_cos from=29.071n to=40n
meas tran ds_int integ d_sin from=29.071n to=40n
meas tran ic_int integ i_cos from=29.071n to=40n
meas tran is_int integ i_sin from=29.071n to=40n
let g_cos = v(g)*cos(2*pi*915e6*time)
let g_sin = v(g)*sin(2*pi*915e6*time)
meas tran gc_int integ g_cos from=29.071n to=40n
meas tran gs_int integ g_sin from=29.071n to=40n
meas tran supply_a avg i(vsupply) from=29.071n to=40n
meas tran supply_v avg v(supply) from=29.071n to=40n
let drain = (dc_int - j(1)*ds_int)*2/10.929n
let branch = (ic_int - j(1)*is_int)*2/10.929n
let pout_w = 0.5*real(drain*conj(branch))
let pout_dbm = 10*log10(pout_w/1e-3)
let de_pct = 100*pout_w/(-supply_a*supply_v)
let load_re_ohm = real(drain/branch)
let load_im_ohm = imag(drain/branch)
let idd_ma = -supply_a*1e3
let gate_v = mag(gc_int - j(1)*gs_int)*2/10.929n

* device stress
let upper_vds = v(d) - v(middle)
let on = v(d) lt 0.5
let upper_vgs = (v(xpeak.upper_gate) - v(middle))*on + 9*(1 - on)
meas tran drain_peak_v max v(d) from=29.071n to=40n
meas tran lower_vds_v max v(middle) from=29.071n to=40n
meas tran upper_vds_v max upper_vds from=29.071n to=40n
meas tran upper_vgs_on_v min upper_vgs from=29.071n to=40n
meas tran gate_peak_v max v(g) from=29.071n to=40n

* the cell's mims, largest magnitude
let mim_coupling = abs(v(d) - v(xpeak.upper_gate))
let mim_upper_gate = abs(v(xpeak.upper_gate))
let mim_shunt = abs(v(d) - v(vdd))
let mim_block = abs(v(middle) - v(tank))
meas tran mim_coupling_v max mim_coupling from=29.071n to=40n
meas tran mim_upper_gate_v max mim_upper_gate from=29.071n to=40n
meas tran mim_shunt_v max mim_shunt from=29.071n to=40n
meas tran mim_block_v max mim_block from=29.071n to=40n

echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "idd_ma = $&idd_ma"
echo "load_re_ohm = $&load_re_ohm"
echo "load_im_ohm = $&load_im_ohm"
echo "gate_v = $&gate_v"
.endc
.end
