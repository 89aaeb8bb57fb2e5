driver bench
.include $ROOT/spice/coil.sp
.include $ROOT/spice/driver.sp

* emf peak of the 50 ohm source, 0.632 V is 0 dBm available
.param drive=0.632
.param enable_time=60n

* supply, bias and enable through the kit buffer that drives cal_done
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
ibias 0 ibias dc 10u
venable done 0 dc {vdd} pwl(0 0 {enable_time} 0 {enable_time+2n} {vdd})
xenable done 0 0 vdd vdd en sky130_fd_sc_hd__buf_4

* the ports are 50 ohm in every analysis, the rf source enters as its norton current
vinput rf_in 0 dc 0 portnum 1 z0 50
bsource 0 rf_in i = {drive/50}*min(time/10n, 1)*sin(2*pi*915e6*time)
voutput out 0 dc 0 portnum 2 z0 50

xdriver rf_in gate bias drain out en ibias vdd 0 driver
xinputcoil gate bias coil l=22.5n
xfeedcoil vdd drain coil l=13.4n

* fundamental of the output, stress on both devices
bcosine cosine 0 v = v(out)*cos(2*pi*915e6*time)
bsine sine 0 v = v(out)*sin(2*pi*915e6*time)
bcascode cascode_vds 0 v = v(drain) - v(xdriver.mid)

.control
set num_threads=1
save out cosine sine cascode_vds xdriver.mid xdriver.cascode_gate vsupply#branch

* windows of whole carrier cycles, off before the enable edge and on once the bias has settled
let period = 1/915e6
let off_start = 58n - 18*period
let off_stop = 58n
let on_start = 300n - 36*period
let on_stop = 300n

* full drive, enable rising at 60 ns
tran 5p 300n 0 10p
meas tran off_cosine integ v(cosine) from=$&off_start to=$&off_stop
meas tran off_sine integ v(sine) from=$&off_start to=$&off_stop
meas tran on_cosine integ v(cosine) from=$&on_start to=$&on_stop
meas tran on_sine integ v(sine) from=$&on_start to=$&on_stop
meas tran supply_on avg i(vsupply) from=$&on_start to=$&on_stop
meas tran supply_off avg i(vsupply) from=$&off_start to=$&off_stop
meas tran common_source_vds_peak max v(xdriver.mid) from=$&on_start to=$&on_stop
meas tran cascode_vds_peak max v(cascode_vds) from=$&on_start to=$&on_stop
meas tran cascode_gate_average avg v(xdriver.cascode_gate) from=$&on_start to=$&on_stop
let pout_off_dbm = 10*log10(((2*off_cosine/(18*period))^2 + (2*off_sine/(18*period))^2)/100/1e-3)
let pout_dbm = 10*log10(((2*on_cosine/(36*period))^2 + (2*on_sine/(36*period))^2)/100/1e-3)
let idd_ma = -supply_on*1e3
let idd_off_ua = -supply_off*1e6
print pout_dbm idd_ma pout_off_dbm idd_off_ua common_source_vds_peak cascode_vds_peak

* small signal, -20 dBm available, enabled from the start
alterparam drive=0.0632
alterparam enable_time=1n
reset
tran 5p 300n 0 10p
meas tran small_cosine integ v(cosine) from=$&on_start to=$&on_stop
meas tran small_sine integ v(sine) from=$&on_start to=$&on_stop
meas tran supply_small avg i(vsupply) from=$&on_start to=$&on_stop
let gain_db = 10*log10(((2*small_cosine/(36*period))^2 + (2*small_sine/(36*period))^2)/100/1e-3) + 20
let idd_small_ma = -supply_small*1e3
print gain_db idd_small_ma

* two-port at the quiescent bias, input impedance at the carrier
sp lin 496 50meg 5g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - abs(s_1_1)^2)/(abs(s_2_2 - delta*conj(s_1_1)) + abs(s_1_2*s_2_1))
let s11_all = db(s_1_1)
let s21_all = db(s_2_1)
let s12_all = db(s_1_2)
let zin = 50*(1 + s_1_1)/(1 - s_1_1)
let zin_real = real(zin)
let zin_imag = imag(zin)
meas sp s11_db find s11_all at=915meg
meas sp s21_db find s21_all at=915meg
meas sp s12_db find s12_all at=915meg
meas sp zin_real_ohm find zin_real at=915meg
meas sp zin_imag_ohm find zin_imag at=915meg
meas sp mu_min min mu

* device stress at full drive and 2.0 V
alterparam vdd=2.0
alterparam drive=0.632
alterparam enable_time=60n
reset
tran 5p 300n 0 10p
meas tran stress_cosine integ v(cosine) from=$&on_start to=$&on_stop
meas tran stress_sine integ v(sine) from=$&on_start to=$&on_stop
meas tran common_source_vds_peak_2v0 max v(xdriver.mid) from=$&on_start to=$&on_stop
meas tran cascode_vds_peak_2v0 max v(cascode_vds) from=$&on_start to=$&on_stop
let pout_2v0_dbm = 10*log10(((2*stress_cosine/(36*period))^2 + (2*stress_sine/(36*period))^2)/100/1e-3)
print pout_2v0_dbm common_source_vds_peak_2v0 cascode_vds_peak_2v0
.endc
.end
