dpa915 sweep bench: start-up calibration, then a drive staircase to full drive
.include $ROOT/spice/dpa915.sp

.param f0=915e6 step_cycles=20 first_dbm=-20 steps=21
.param t_reset=0.5u t_rf=10.6u t_step={step_cycles/f0} t_end={t_rf + steps*t_step}

* supply through 0.2 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference, clock and reset
iref 0 iref 10u
vclock clock_source 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vdd})
rreset reset_source rst_n 50

* rf staircase in 1 db steps, each a whole number of cycles, 10 ns ramp at the start
bamplitude amplitude 0 v = time < t_rf ? 0 : 0.632456 * pow(10, (first_dbm + min(floor((time - t_rf) / t_step), steps - 1)) / 20) * min((time - t_rf) / 10n, 1)
brf rf_source 0 v = v(amplitude) * sin(2 * 3.14159265359 * f0 * (time - t_rf))
rsource rf_source rf_in 50

xdut rf_in rf_out vdd 0 iref clk rst_n cal_done dpa915
rload rf_out 0 50

.csparam t_end={t_end}

.control
set num_threads=1
save v(rf_out) v(rf_in) v(rf_source) v(amplitude) i(vsupply) v(vdd) v(xdut.xcore.drv_out)
save v(xdut.xcore.d_main) v(xdut.xcore.d_peak) v(xdut.xcore.g_main) v(xdut.xcore.g_peak) v(xdut.xcore.gb_main)
save v(xdut.xcore.vb_main) v(xdut.xcore.vb_peak) v(xdut.xcore.xdriver.reference)
save v(xdut.xcore.main_middle) v(xdut.xcore.xmain.upper_gate) v(xdut.xcore.main_deep) v(xdut.xcore.main_tank)
save v(xdut.xcore.peak_middle) v(xdut.xcore.xpeak.upper_gate) v(xdut.xcore.peak_deep) v(xdut.xcore.peak_tank)
save v(xdut.xcore.xsplitter.split) v(xdut.xcore.xcombiner.main_branch) v(xdut.xcore.xcombiner.common)
save v(xdut.xcore.drv_gate) v(xdut.xcore.drv_drain) v(xdut.xcore.xdriver.cascode_gate) v(xdut.xcore.drv_bias)
save @r.xdut.xcore.xcombiner.xmainfeed.r1[i] @r.xdut.xcore.xcombiner.xpeakfeed.r1[i]
save @r.xdut.xcore.xcombiner.xmainbranch.r1[i] @c.xdut.xcore.xcombiner.xpeakbranch.c1[i]
save @r.xdut.xcore.xsplitter.xinputcoil.r1[i] @c.xdut.xcore.xsplitter.xblock.c1[i] @r.xdut.xcore.xdriverfeed.r1[i]

* one tolerance for every deck that runs the loop, checked on sub-millivolt decisions in the comparator bench
option reltol=1e-3
tran 20p $&t_end 0 1n

* cell currents: dc from the feed coils, delivered current from the branch elements
let main_idc = @r.xdut.xcore.xcombiner.xmainfeed.r1[i]
let peak_idc = @r.xdut.xcore.xcombiner.xpeakfeed.r1[i]
let main_iout = @r.xdut.xcore.xcombiner.xmainbranch.r1[i]
let peak_iout = @c.xdut.xcore.xcombiner.xpeakbranch.c1[i]

* driver: current into the splitter, dc from its feed coil
let driver_vout = v(xdut.xcore.drv_out)
let driver_iout = @r.xdut.xcore.xsplitter.xinputcoil.r1[i] + @c.xdut.xcore.xsplitter.xblock.c1[i]
let driver_idc = @r.xdut.xcore.xdriverfeed.r1[i]

* device voltages
let main_vdrain = v(xdut.xcore.d_main)
let main_vds_lower = v(xdut.xcore.main_middle)
let main_vds_upper = v(xdut.xcore.d_main) - v(xdut.xcore.main_middle)
let main_vgs_upper = v(xdut.xcore.xmain.upper_gate) - v(xdut.xcore.main_middle)
let main_pwell = v(xdut.xcore.main_middle) - v(xdut.xcore.main_deep)
let peak_vdrain = v(xdut.xcore.d_peak)
let peak_vds_lower = v(xdut.xcore.peak_middle)
let peak_vds_upper = v(xdut.xcore.d_peak) - v(xdut.xcore.peak_middle)
let peak_vgs_upper = v(xdut.xcore.xpeak.upper_gate) - v(xdut.xcore.peak_middle)
let peak_pwell = v(xdut.xcore.peak_middle) - v(xdut.xcore.peak_deep)

* every mim of the rf path and the bias, across its plates
let mim_driver_input = v(rf_in) - v(xdut.xcore.drv_gate)
let mim_driver_output = v(xdut.xcore.drv_drain) - v(xdut.xcore.drv_out)
let mim_driver_shunt = v(xdut.xcore.drv_out)
let mim_driver_cascode = v(xdut.xcore.xdriver.cascode_gate)
let mim_driver_bias = v(xdut.xcore.drv_bias)
let mim_driver_reference = v(xdut.xcore.xdriver.reference)
let mim_split_block = v(xdut.xcore.drv_out) - v(xdut.xcore.xsplitter.split)
let mim_split_main = v(xdut.xcore.xsplitter.split) - v(xdut.xcore.g_main)
let mim_split_peak = v(xdut.xcore.g_peak)
let mim_main_coupling = v(xdut.xcore.d_main) - v(xdut.xcore.xmain.upper_gate)
let mim_main_gate = v(xdut.xcore.xmain.upper_gate)
let mim_main_shunt = v(xdut.xcore.d_main) - v(vdd)
let mim_main_bias = v(xdut.xcore.gb_main)
let mim_main_block = v(xdut.xcore.main_middle) - v(xdut.xcore.main_tank)
let mim_peak_coupling = v(xdut.xcore.d_peak) - v(xdut.xcore.xpeak.upper_gate)
let mim_peak_gate = v(xdut.xcore.xpeak.upper_gate)
let mim_peak_shunt = v(xdut.xcore.d_peak) - v(vdd)
let mim_peak_bias = v(xdut.xcore.vb_peak)
let mim_peak_block = v(xdut.xcore.peak_middle) - v(xdut.xcore.peak_tank)
let mim_core_bypass = v(xdut.xcore.vb_main)
let mim_combiner_main = v(xdut.xcore.xcombiner.main_branch) - v(xdut.xcore.xcombiner.common)
let mim_combiner_peak = v(xdut.xcore.d_peak) - v(xdut.xcore.xcombiner.common)
let mim_combiner_output = v(rf_out)
let mim_supply = v(vdd)

set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(rf_out) v(rf_in) v(rf_source) v(amplitude) i(vsupply) v(vdd)
+ main_idc main_iout main_vdrain main_vds_lower main_vds_upper main_vgs_upper main_pwell
+ peak_idc peak_iout peak_vdrain peak_vds_lower peak_vds_upper peak_vgs_upper peak_pwell
+ driver_vout driver_iout driver_idc
+ mim_driver_input mim_driver_output mim_driver_shunt mim_driver_cascode mim_driver_bias mim_driver_reference
+ mim_split_block mim_split_main mim_split_peak mim_main_coupling mim_main_gate mim_main_shunt mim_main_bias
+ mim_main_block mim_peak_coupling mim_peak_gate mim_peak_shunt mim_peak_bias mim_peak_block mim_core_bypass
+ mim_combiner_main mim_combiner_peak mim_combiner_output mim_supply
.endc
.end
