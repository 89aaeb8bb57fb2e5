driver bench: the driver into the splitter and both cells with their bias, as in the product
.include $ROOT/spice/coil.sp
.include $ROOT/spice/driver.sp
.include $ROOT/spice/splitter.sp
.include $ROOT/spice/main_cell.sp
.include $ROOT/spice/peak_cell.sp
.include $ROOT/spice/combiner.sp
.include $ROOT/spice/bias_core.sp

* emf peak of the 50 ohm source, 0.632 V is 0 dBm available
.param drive=0.632 enable=1

* supply through 0.2 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* driver bias as the dac's mirror gives it, the cells' bias core at its nominal 160 ua
idriverbias vdd ibias 40u
icorebias vdd vb_main 160u
xcore vb_main vb_peak 0 bias_core

* enable through the kit buffer that drives cal_done
venable done 0 {enable*vdd}
xenable done 0 0 vdd vdd en sky130_fd_sc_hd__buf_4

* rf from 50 ohm, 10 ns ramp
brf rf_source 0 v = drive*min(time/10n, 1)*sin(2*pi*915e6*time)
rsource rf_source rf_in 50

xdriver rf_in gate bias drain out en ibias vdd 0 driver
xinputcoil gate bias coil l=22.5n
xfeedcoil vdd drain coil l=11n

xsplitter out g_main g_peak gb_main 0 splitter
xmain g_main gb_main vb_main d_main main_middle main_tank main_deep vdd 0 main_cell
xpeak g_peak vb_peak d_peak peak_middle peak_tank peak_deep vdd 0 peak_cell
xmainwells main_middle main_deep 0 cell_wells
xpeakwells peak_middle peak_deep 0 cell_wells

* middle-node resonator coils, as in the top level
xmaintank main_tank 0 coil l=34n
xpeaktank peak_tank 0 coil l=44n

xcombiner d_main d_peak rf_out vdd 0 combiner
rload rf_out 0 50

* estimated wire loads of the top level
cw_out rf_out 0 80f

.csparam supply_volts={vdd}

.control
set num_threads=1

* 36 whole carrier cycles ending 200 ns in, the bias settled from the operating point
let period = 1/915e6
let stop = 200n
let start = stop - 36*period

* held off at full drive
alterparam enable=0
reset
save out rf_in rf_source drain xdriver.mid @r.xfeedcoil.r1[i] @r.xsplitter.xinputcoil.r1[i] @c.xsplitter.xblock.c1[i]
tran 5p 60n 0 10p
let splitter_coil = @r.xsplitter.xinputcoil.r1[i]
let splitter_block = @c.xsplitter.xblock.c1[i]
let splitter_power = v(out)*(splitter_coil + splitter_block)
let off_start = 60n - 36*period
meas tran off_power avg splitter_power from=$&off_start to=60n
let feed = @r.xfeedcoil.r1[i]
meas tran feed_off avg feed from=$&off_start to=60n
let pout_off_dbm = 10*log10(abs(off_power)/1e-3)
let idd_off_ua = feed_off*1e6
print pout_off_dbm idd_off_ua

* full drive
alterparam enable=1
reset
save out rf_in rf_source drain xdriver.mid @r.xfeedcoil.r1[i] @r.xsplitter.xinputcoil.r1[i] @c.xsplitter.xblock.c1[i]
tran 5p $&stop 0 10p
let splitter_coil = @r.xsplitter.xinputcoil.r1[i]
let splitter_block = @c.xsplitter.xblock.c1[i]
let splitter_current = splitter_coil + splitter_block
let input_power = v(rf_in)*(v(rf_source) - v(rf_in))/50
let cascode_vds = v(drain) - v(xdriver.mid)

* fundamental into the splitter; the total would count the drain's harmonics as output
let out_cos = v(out)*cos(2*pi*915e6*time)
let out_sin = v(out)*sin(2*pi*915e6*time)
let current_cos = splitter_current*cos(2*pi*915e6*time)
let current_sin = splitter_current*sin(2*pi*915e6*time)
meas tran out_c integ out_cos from=$&start to=$&stop
meas tran out_s integ out_sin from=$&start to=$&stop
meas tran current_c integ current_cos from=$&start to=$&stop
meas tran current_s integ current_sin from=$&start to=$&stop
let window = stop - start
let pout_w = 2*(out_c*current_c + out_s*current_s)/(window*window)
meas tran pin_w avg input_power from=$&start to=$&stop
let feed = @r.xfeedcoil.r1[i]
meas tran feed_on avg feed from=$&start to=$&stop
meas tran common_source_vds_peak max v(xdriver.mid) from=$&start to=$&stop
meas tran cascode_vds_peak max cascode_vds from=$&start to=$&stop
let pout_dbm = 10*log10(pout_w/1e-3)
let pin_dbm = 10*log10(pin_w/1e-3)
let idd_ma = feed_on*1e3
let efficiency_pct = 100*pout_w/(feed_on*supply_volts)
print pout_dbm pin_dbm idd_ma efficiency_pct common_source_vds_peak cascode_vds_peak

* quiescent, no drive
alterparam drive=0
reset
save @r.xfeedcoil.r1[i]
tran 5p 20n 0 10p
let feed = @r.xfeedcoil.r1[i]
meas tran feed_quiescent avg feed from=10n to=20n
let idd_quiescent_ma = feed_quiescent*1e3
print idd_quiescent_ma

* small signal, -20 dBm available
alterparam drive=0.0632
reset
save out rf_in rf_source drain xdriver.mid @r.xfeedcoil.r1[i] @r.xsplitter.xinputcoil.r1[i] @c.xsplitter.xblock.c1[i]
tran 5p $&stop 0 10p
let splitter_coil = @r.xsplitter.xinputcoil.r1[i]
let splitter_block = @c.xsplitter.xblock.c1[i]
let splitter_power = v(out)*(splitter_coil + splitter_block)
meas tran small_power avg splitter_power from=$&start to=$&stop
let feed = @r.xfeedcoil.r1[i]
meas tran feed_small avg feed from=$&start to=$&stop
let gain_db = 10*log10(small_power/1e-3) + 20
let idd_small_ma = feed_small*1e3
print gain_db idd_small_ma
.endc
.end
