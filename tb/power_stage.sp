power stage bench: splitter, main and peaking cells, combiner, from a 50 ohm source into 50 ohm
.include $ROOT/spice/coil.sp
.include $ROOT/spice/splitter.sp
.include $ROOT/spice/main_cell.sp
.include $ROOT/spice/peak_cell.sp
.include $ROOT/spice/combiner.sp
.include $ROOT/spice/bias_core.sp

.param f0=915e6 drive_dbm=11 bias_current=160u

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
rload rf_out 0 50

* estimated wire loads
cw_out rf_out 0 80f

* fundamentals: output, input power, gates
bout_cos out_cos 0 v = v(rf_out)*cos(2*pi*f0*time)
bout_sin out_sin 0 v = v(rf_out)*sin(2*pi*f0*time)
bin_power in_power 0 v = v(rf_in)*(v(rf_source) - v(rf_in))/50
bgmain_cos gmain_cos 0 v = v(g_main)*cos(2*pi*f0*time)
bgmain_sin gmain_sin 0 v = v(g_main)*sin(2*pi*f0*time)
bgpeak_cos gpeak_cos 0 v = v(g_peak)*cos(2*pi*f0*time)
bgpeak_sin gpeak_sin 0 v = v(g_peak)*sin(2*pi*f0*time)

.control
set num_threads=1
foreach drive 0 5 8 11 13
alterparam drive_dbm = $drive
reset
* a reset clears the device currents from the save list, so it is given again on each pass
save i(vsupply) v(supply) v(rf_in) v(rf_out) v(g_main) v(g_peak) v(gb_main) v(vdd) v(d_main) v(d_peak)
+ v(main_middle) v(xmain.upper_gate) v(main_deep) v(peak_middle) v(xpeak.upper_gate) v(peak_deep) v(main_tank) v(peak_tank)
+ v(xsplitter.split) v(xcombiner.main_branch) v(xcombiner.common) v(vb_main) v(vb_peak)
+ v(gmain_cos) v(gmain_sin) v(gpeak_cos) v(gpeak_sin) v(out_cos) v(out_sin) v(in_power)
save @r.xcombiner.xmainfeed.r1[i] @r.xcombiner.xpeakfeed.r1[i] @r.xcombiner.xmainbranch.r1[i] @c.xcombiner.xpeakbranch.c1[i]
tran 5p 70n 0 10p

* last ten cycles
meas tran out_c integ v(out_cos) from=59.071n to=70n
meas tran out_s integ v(out_sin) from=59.071n to=70n
meas tran pin_w avg v(in_power) from=59.071n to=70n
meas tran supply_a avg i(vsupply) from=59.071n to=70n
meas tran supply_v avg v(supply) from=59.071n to=70n
* cell currents: dc from the feed coils, delivered current from the branch elements
let main_iout = @r.xcombiner.xmainbranch.r1[i]
let peak_iout = @c.xcombiner.xpeakbranch.c1[i]
let main_ic = main_iout*cos(2*pi*915e6*time)
let main_is = main_iout*sin(2*pi*915e6*time)
let peak_ic = peak_iout*cos(2*pi*915e6*time)
let peak_is = peak_iout*sin(2*pi*915e6*time)
let main_vc = v(d_main)*cos(2*pi*915e6*time)
let main_vs = v(d_main)*sin(2*pi*915e6*time)
let peak_vc = v(d_peak)*cos(2*pi*915e6*time)
let peak_vs = v(d_peak)*sin(2*pi*915e6*time)
let main_feed = @r.xcombiner.xmainfeed.r1[i]
let peak_feed = @r.xcombiner.xpeakfeed.r1[i]
settype current main_iout peak_iout main_ic main_is peak_ic peak_is main_feed peak_feed
meas tran main_c integ main_ic from=59.071n to=70n
meas tran main_s integ main_is from=59.071n to=70n
meas tran peak_c integ peak_ic from=59.071n to=70n
meas tran peak_s integ peak_is from=59.071n to=70n
meas tran main_vdc integ main_vc from=59.071n to=70n
meas tran main_vds integ main_vs from=59.071n to=70n
meas tran peak_vdc integ peak_vc from=59.071n to=70n
meas tran peak_vds integ peak_vs from=59.071n to=70n
meas tran main_idc avg main_feed from=59.071n to=70n
meas tran peak_idc avg peak_feed from=59.071n to=70n
meas tran gmain_c integ v(gmain_cos) from=59.071n to=70n
meas tran gmain_s integ v(gmain_sin) from=59.071n to=70n
meas tran gpeak_c integ v(gpeak_cos) from=59.071n to=70n
meas tran gpeak_s integ v(gpeak_sin) from=59.071n to=70n
let gmain_phasor = (gmain_s + j(1)*gmain_c)*2/10.929n
let gpeak_phasor = (gpeak_s + j(1)*gpeak_c)*2/10.929n
let gate_main_v = mag(gmain_phasor)
let gate_peak_v = mag(gpeak_phasor)
let gate_phase_deg = 180/pi*ph(gpeak_phasor/gmain_phasor)
let pout_w = ((2*out_c/10.929n)^2 + (2*out_s/10.929n)^2)/100
let pout_dbm = 10*log10(pout_w/1e-3)
let pin_dbm = 10*log10(pin_w/1e-3)
let idd_ma = -supply_a*1e3
let de_pct = 100*pout_w/(-supply_a*supply_v)
let pae_pct = 100*(pout_w - pin_w)/(-supply_a*supply_v)
* phasors with a cosine reference
let main_phasor = (main_c - j(1)*main_s)*2/10.929n
let peak_phasor = (peak_c - j(1)*peak_s)*2/10.929n
let main_drain = (main_vdc - j(1)*main_vds)*2/10.929n
let peak_drain = (peak_vdc - j(1)*peak_vds)*2/10.929n
let current_ratio = mag(peak_phasor)/mag(main_phasor)
let current_phase_deg = 180/pi*ph(peak_phasor/main_phasor)
let main_load = main_drain/main_phasor
let peak_load = peak_drain/peak_phasor
let main_load_re = real(main_load)
let main_load_im = imag(main_load)
let peak_load_re = real(peak_load)
let peak_load_im = imag(peak_load)
let main_de_pct = 100*0.5*real(main_drain*conj(main_phasor))/(main_idc*supply_v)
let peak_de_pct = 100*0.5*real(peak_drain*conj(peak_phasor))/(peak_idc*supply_v)
let main_idc_ma = main_idc*1e3
let peak_idc_ma = peak_idc*1e3

* device stress
let main_upper_vds = v(d_main) - v(main_middle)
let peak_upper_vds = v(d_peak) - v(peak_middle)
let main_on = v(d_main) lt 0.5
let peak_on = v(d_peak) lt 0.5
let main_upper_vgs = (v(xmain.upper_gate) - v(main_middle))*main_on + 9*(1 - main_on)
let peak_upper_vgs = (v(xpeak.upper_gate) - v(peak_middle))*peak_on + 9*(1 - peak_on)
let main_forward = v(main_middle) - v(main_deep)
let peak_forward = v(peak_middle) - v(peak_deep)
meas tran main_lower_vds_peak max v(main_middle) from=59.071n to=70n
meas tran main_upper_vds_peak max main_upper_vds from=59.071n to=70n
meas tran peak_lower_vds_peak max v(peak_middle) from=59.071n to=70n
meas tran peak_upper_vds_peak max peak_upper_vds from=59.071n to=70n
meas tran main_upper_vgs_on min main_upper_vgs from=59.071n to=70n
meas tran peak_upper_vgs_on min peak_upper_vgs from=59.071n to=70n
meas tran main_forward_v max main_forward from=59.071n to=70n
meas tran peak_forward_v max peak_forward from=59.071n to=70n
meas tran main_drain_dc avg v(d_main) from=59.071n to=70n
meas tran peak_drain_dc avg v(d_peak) from=59.071n to=70n

* every mim, largest magnitude
let mim_block = abs(v(rf_in) - v(xsplitter.split))
let mim_main_gate = abs(v(xsplitter.split) - v(g_main))
let mim_peak_gate = abs(v(g_peak))
let mim_main_coupling = abs(v(d_main) - v(xmain.upper_gate))
let mim_main_upper_gate = abs(v(xmain.upper_gate))
let mim_main_shunt = abs(v(d_main) - v(vdd))
let mim_main_bias = abs(v(gb_main))
let mim_main_tank = abs(v(main_middle) - v(main_tank))
let mim_peak_coupling = abs(v(d_peak) - v(xpeak.upper_gate))
let mim_peak_upper_gate = abs(v(xpeak.upper_gate))
let mim_peak_shunt = abs(v(d_peak) - v(vdd))
let mim_peak_tank = abs(v(peak_middle) - v(peak_tank))
let mim_main_branch = abs(v(xcombiner.main_branch) - v(xcombiner.common))
let mim_peak_branch = abs(v(d_peak) - v(xcombiner.common))
let mim_output = abs(v(rf_out))
let mim_supply = abs(v(vdd))
foreach mim mim_block mim_main_gate mim_peak_gate mim_main_coupling mim_main_upper_gate mim_main_shunt mim_main_bias mim_main_tank mim_peak_coupling mim_peak_upper_gate mim_peak_shunt mim_peak_tank mim_main_branch mim_peak_branch mim_output mim_supply
meas tran {$mim}_peak max $mim from=59.071n to=70n
end
let mim_peak_v = max(mim_block_peak, mim_main_gate_peak)
foreach mim mim_peak_gate mim_main_coupling mim_main_upper_gate mim_main_shunt mim_main_bias mim_main_tank mim_peak_coupling mim_peak_upper_gate mim_peak_shunt mim_peak_tank mim_main_branch mim_peak_branch mim_output mim_supply
let mim_peak_v = max(mim_peak_v, {$mim}_peak)
end
let vds_peak_v = max(max(main_lower_vds_peak, main_upper_vds_peak), max(peak_lower_vds_peak, peak_upper_vds_peak))
let pwell_forward_v = max(main_forward_v, peak_forward_v)
let upper_vgs_on_v = min(main_upper_vgs_on, peak_upper_vgs_on)

echo "drive $drive dBm available"
echo "pout_dbm_at_$drive = $&pout_dbm"
echo "pin_dbm_at_$drive = $&pin_dbm"
echo "de_pct_at_$drive = $&de_pct"
echo "pae_pct_at_$drive = $&pae_pct"
echo "idd_ma_at_$drive = $&idd_ma"
echo "current_ratio_at_$drive = $&current_ratio"
echo "current_phase_deg_at_$drive = $&current_phase_deg"
echo "vds_peak_v_at_$drive = $&vds_peak_v"
echo "cells $drive: main load $&main_load_re $&main_load_im de $&main_de_pct idc $&main_idc_ma peak load $&peak_load_re $&peak_load_im de $&peak_de_pct idc $&peak_idc_ma"
echo "stress $drive: main lower $&main_lower_vds_peak upper $&main_upper_vds_peak peak lower $&peak_lower_vds_peak upper $&peak_upper_vds_peak"
echo "upper vgs on $drive: main $&main_upper_vgs_on peak $&peak_upper_vgs_on forward main $&main_forward_v peak $&peak_forward_v"
echo "gates $drive: main $&gate_main_v peak $&gate_peak_v phase $&gate_phase_deg"
echo "drain dc $drive: main $&main_drain_dc peak $&peak_drain_dc"
echo "mim $drive: block $&mim_block_peak maingate $&mim_main_gate_peak peakgate $&mim_peak_gate_peak maincoup $&mim_main_coupling_peak mainug $&mim_main_upper_gate_peak mainshunt $&mim_main_shunt_peak mainbias $&mim_main_bias_peak maintank $&mim_main_tank_peak peakcoup $&mim_peak_coupling_peak peakug $&mim_peak_upper_gate_peak peakshunt $&mim_peak_shunt_peak peaktank $&mim_peak_tank_peak mainbranch $&mim_main_branch_peak peakbranch $&mim_peak_branch_peak output $&mim_output_peak supply $&mim_supply_peak"
if $drive = 11
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "pae_pct = $&pae_pct"
echo "idd_ma = $&idd_ma"
echo "main_lower_vds_v = $&main_lower_vds_peak"
echo "main_upper_vds_v = $&main_upper_vds_peak"
echo "peak_lower_vds_v = $&peak_lower_vds_peak"
echo "peak_upper_vds_v = $&peak_upper_vds_peak"
echo "upper_vgs_on_v = $&upper_vgs_on_v"
echo "mim_peak_v = $&mim_peak_v"
echo "pwell_forward_v = $&pwell_forward_v"
echo "current_ratio = $&current_ratio"
echo "current_phase_deg = $&current_phase_deg"
end
destroy all
end

.endc
.end
