driver bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coil.sp
.include ../spice/driver.sp
.param vdd=1.8

* emf peak of the 50 ohm source, 0.632 V is 0 dBm available
.param drive=0.632
.param enable_time=60n

* supply, enable and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
venable enable_source 0 dc {vdd} pwl(0 0 {enable_time} 0 {enable_time+2n} {vdd})
renable enable_source en 1k
ibias 0 ibias dc 10u

* the ports are 50 ohm in every analysis, the rf source enters as its norton current
vinput rf_in 0 dc 0 portnum 1 z0 50
bsource 0 rf_in i = {drive/50}*min(time/10n, 1)*sin(2*pi*915e6*time)
voutput out 0 dc 0 portnum 2 z0 50

xdriver rf_in out en ibias vdd 0 driver

* fundamental of the output, and its power per cycle
bcosine cosine 0 v = v(out)*cos(2*pi*915e6*time)
bsine sine 0 v = v(out)*sin(2*pi*915e6*time)

.control
set num_threads=1

* full drive, enable rising at 60 ns
tran 5p 200n 0 10p
meas tran off_cosine integ v(cosine) from=40n to=60n
meas tran off_sine integ v(sine) from=40n to=60n
meas tran on_cosine integ v(cosine) from=160n to=200n
meas tran on_sine integ v(sine) from=160n to=200n
meas tran supply_on avg i(vsupply) from=160n to=200n
meas tran supply_off avg i(vsupply) from=40n to=60n
meas tran drain_peak max v(xdriver.drain) from=160n to=200n
meas tran mid_peak max v(xdriver.mid) from=160n to=200n
let pout_off_dbm = 10*log10(((2*off_cosine/20n)^2 + (2*off_sine/20n)^2)/100/1e-3)
let pout_dbm = 10*log10(((2*on_cosine/40n)^2 + (2*on_sine/40n)^2)/100/1e-3)
let idd_ma = -supply_on*1e3
let idd_off_ua = -supply_off*1e6
let vds_cascode_peak = drain_peak - mid_peak
meas tran cascode_gate_low min v(xdriver.cascode_gate) from=160n to=200n
meas tran cascode_gate_average avg v(xdriver.cascode_gate) from=160n to=200n
meas tran cascode_gate_early avg v(xdriver.cascode_gate) from=120n to=160n
meas tran bias_node avg v(xdriver.bias) from=160n to=200n
print pout_dbm idd_ma pout_off_dbm idd_off_ua drain_peak mid_peak

* small signal, -20 dBm available, enabled from the start
alterparam drive=0.0632
alterparam enable_time=1n
reset
tran 5p 100n 0 10p
meas tran small_cosine integ v(cosine) from=60n to=100n
meas tran small_sine integ v(sine) from=60n to=100n
meas tran supply_small avg i(vsupply) from=60n to=100n
let gain_db = 10*log10(((2*small_cosine/40n)^2 + (2*small_sine/40n)^2)/100/1e-3) + 20
let idd_small_ma = -supply_small*1e3
print gain_db idd_small_ma

* two-port at the quiescent bias
sp lin 496 50meg 5g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - abs(s_1_1)^2)/(abs(s_2_2 - delta*conj(s_1_1)) + abs(s_1_2*s_2_1))
let s11_all = db(s_1_1)
let s21_all = db(s_2_1)
let s12_all = db(s_1_2)
meas sp s11_db find s11_all at=915meg
meas sp s21_db find s21_all at=915meg
meas sp s12_db find s12_all at=915meg
meas sp mu_min min mu
.endc
.end
