load mismatch bench: power stage at full drive into a 3:1 mismatch at eight phases and into 50 ohm
.include $ROOT/spice/coil.sp
.include $ROOT/spice/splitter.sp
.include $ROOT/spice/main_cell.sp
.include $ROOT/spice/peak_cell.sp
.include $ROOT/spice/combiner.sp
.include $ROOT/spice/bias_core.sp

* full drive that the driver gives the splitter, available from 50 ohm
.param f0=915e6 drive_dbm=11 bias_current=160u
.param reflection=0.5 load_phase=0

* load admittance (1 - gamma)/(1 + gamma)/50 at the carrier, as r, l and c in parallel
* An absent element is left at 1e-9 siemens, which moves gamma by under 1e-7. The parallel form
* also sets the harmonics' load, which moves the output mim's peak: the resistor alone at 0 and
* 180 degrees, nearly so beside the coil from 0 to 180, shorted by the capacitor from 180 to 360.
.param load_re={reflection*cos(load_phase*3.14159265359/180)}
.param load_im={reflection*sin(load_phase*3.14159265359/180)}
.param load_den={(1 + load_re)*(1 + load_re) + load_im*load_im}
.param load_r={50*load_den/(1 - reflection*reflection)}
.param load_b={-2*load_im/(50*load_den)}
.param load_l={1/(2*3.14159265359*f0*max(-load_b, 1e-9))}
.param load_c={max(load_b, 1e-9)/(2*3.14159265359*f0)}

* supply through 0.2 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* bias core fed as the dac would feed it, 0.78 ua/um of the diode for about 2.5 ma in the main cell
ibias vdd vb_main {bias_current}
xcore vb_main vb_peak 0 bias_core

* rf from 50 ohm, 10 ns ramp
brf rf_source 0 v = 0.632456*pow(10, drive_dbm/20)*min(time/10n, 1)*sin(2*pi*f0*time)
rsource rf_source rf_in 50

xsplitter rf_in g_main g_peak gb_main 0 splitter
xmain g_main gb_main vb_main d_main main_middle main_tank main_deep vdd 0 main_cell
xpeak g_peak vb_peak d_peak peak_middle peak_tank peak_deep vdd 0 peak_cell
xmainwells main_middle main_deep 0 cell_wells
xpeakwells peak_middle peak_deep 0 cell_wells

* middle-node resonator coils, as in the top level
xmaintank main_tank 0 coil l=34n
xpeaktank peak_tank 0 coil l=44n
xcombiner d_main d_peak rf_out vdd 0 combiner

* mismatched antenna
rload rf_out 0 {load_r}
lload rf_out 0 {load_l}
cload rf_out 0 {load_c}

* estimated wire loads
cw_out rf_out 0 80f

.control
set num_threads=1
* figures whose worst is the largest, then the least
set largest = ( main_upper_vds main_lower_vds main_lower_gd main_upper_gd main_forward main_block_mim peak_upper_vds peak_lower_vds peak_lower_gd peak_upper_gd peak_forward peak_block_mim combiner_mim )
set least = ( main_middle_min peak_middle_min pout_dbm )

foreach reflection 0 0.5
if $reflection = 0
set phases = ( 0 )
else
set phases = ( 0 45 90 135 180 225 270 315 )
end

* worst over the phases, kept in the constant plot across resets
setplot const
foreach figure $largest
let worst_{$figure} = -1e9
let worst_{$figure}_at = -1
end
foreach figure $least
let worst_{$figure} = 1e9
let worst_{$figure}_at = -1
end

foreach phase $phases
alterparam reflection = $reflection
alterparam load_phase = $phase
reset
save v(rf_out) v(vdd) v(d_main) v(d_peak) v(g_main) v(g_peak) v(xmain.upper_gate) v(xpeak.upper_gate)
+ v(main_middle) v(peak_middle) v(main_deep) v(peak_deep) v(main_tank) v(peak_tank)
+ v(xcombiner.main_branch) v(xcombiner.common)
* last ten cycles kept
tran 5p 70n 59n 10p

* fundamental into the load's resistance
let out_cos = v(rf_out)*cos(2*pi*915e6*time)
let out_sin = v(rf_out)*sin(2*pi*915e6*time)
meas tran out_c integ out_cos from=59.071n to=70n
meas tran out_s integ out_sin from=59.071n to=70n
let load_re = $reflection*cos($phase*pi/180)
let load_im = $reflection*sin($phase*pi/180)
let load_r = 50*((1 + load_re)^2 + load_im^2)/(1 - $reflection^2)
let pout_w = ((2*out_c/10.929n)^2 + (2*out_s/10.929n)^2)/(2*load_r)
let pout_dbm = 10*log10(pout_w/1e-3)
if $reflection = 0
set load = "50 ohm"
else
set load = "gamma 0.5 at $phase deg"
end

* device voltages
let main_upper = v(d_main) - v(main_middle)
let peak_upper = v(d_peak) - v(peak_middle)
let main_lower_gate_drain = abs(v(main_middle) - v(g_main))
let peak_lower_gate_drain = abs(v(peak_middle) - v(g_peak))
let main_upper_gate_drain = abs(v(d_main) - v(xmain.upper_gate))
let peak_upper_gate_drain = abs(v(d_peak) - v(xpeak.upper_gate))
let main_well = v(main_middle) - v(main_deep)
let peak_well = v(peak_middle) - v(peak_deep)
let main_block = abs(v(main_middle) - v(main_tank))
let peak_block = abs(v(peak_middle) - v(peak_tank))
meas tran main_upper_vds max main_upper from=59.071n to=70n
meas tran peak_upper_vds max peak_upper from=59.071n to=70n
meas tran main_lower_vds max v(main_middle) from=59.071n to=70n
meas tran peak_lower_vds max v(peak_middle) from=59.071n to=70n
meas tran main_lower_gd max main_lower_gate_drain from=59.071n to=70n
meas tran peak_lower_gd max peak_lower_gate_drain from=59.071n to=70n
meas tran main_upper_gd max main_upper_gate_drain from=59.071n to=70n
meas tran peak_upper_gd max peak_upper_gate_drain from=59.071n to=70n
meas tran main_middle_min min v(main_middle) from=59.071n to=70n
meas tran peak_middle_min min v(peak_middle) from=59.071n to=70n
meas tran main_forward max main_well from=59.071n to=70n
meas tran peak_forward max peak_well from=59.071n to=70n
meas tran main_block_mim max main_block from=59.071n to=70n
meas tran peak_block_mim max peak_block from=59.071n to=70n

* combiner mims: main branch block, peaking branch, output shunt, supply bypass
let combiner_main = abs(v(xcombiner.main_branch) - v(xcombiner.common))
let combiner_peak = abs(v(d_peak) - v(xcombiner.common))
let combiner_output = abs(v(rf_out))
let combiner_supply = abs(v(vdd))
meas tran combiner_main_mim max combiner_main from=59.071n to=70n
meas tran combiner_peak_mim max combiner_peak from=59.071n to=70n
meas tran combiner_output_mim max combiner_output from=59.071n to=70n
meas tran combiner_supply_mim max combiner_supply from=59.071n to=70n
let combiner_mim = max(max(combiner_main_mim, combiner_peak_mim), max(combiner_output_mim, combiner_supply_mim))

echo "$load: r $&load_r pout $&pout_dbm dBm"
echo "$load main: vds upper $&main_upper_vds lower $&main_lower_vds gate-drain lower $&main_lower_gd upper $&main_upper_gd middle min $&main_middle_min forward $&main_forward block mim $&main_block_mim"
echo "$load peak: vds upper $&peak_upper_vds lower $&peak_lower_vds gate-drain lower $&peak_lower_gd upper $&peak_upper_gd middle min $&peak_middle_min forward $&peak_forward block mim $&peak_block_mim"
echo "$load combiner mim: main branch $&combiner_main_mim peaking branch $&combiner_peak_mim output $&combiner_output_mim supply $&combiner_supply_mim"

foreach figure $largest
let worse = {$figure} gt const.worst_{$figure}
let const.worst_{$figure}_at = worse*$phase + (1 - worse)*const.worst_{$figure}_at
let const.worst_{$figure} = max({$figure}, const.worst_{$figure})
end
foreach figure $least
let worse = {$figure} lt const.worst_{$figure}
let const.worst_{$figure}_at = worse*$phase + (1 - worse)*const.worst_{$figure}_at
let const.worst_{$figure} = min({$figure}, const.worst_{$figure})
end
destroy all
end
end

* worst over the eight phases, with the phase in degrees
setplot const
foreach figure $largest $least
let shown = worst_{$figure}
let shown_at = worst_{$figure}_at
echo "worst_$figure = $&shown"
echo "worst_deg_$figure = $&shown_at"
end
.endc
.end
