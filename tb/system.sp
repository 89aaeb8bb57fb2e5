dpa915 system bench: start-up calibration with rf off, then full drive
.include $ROOT/spice/dpa915.sp

.param f0=915e6 pav_dbm=0 emf={0.632456*pow(10, pav_dbm/20)}
.param t_reset=0.5u t_hold=10.1u t_rf=10.6u t_end=10.75u t_max=1n

* supply through 0.2 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference, clock and reset
iref 0 iref 10u
vclock clock_source 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vdd})
rreset reset_source rst_n 50

* rf source, 50 ohm, 10 ns ramp
vamplitude amplitude 0 pwl(0 0 {t_rf} 0 {t_rf+10n} {emf})
brf rf_source 0 v = v(amplitude) * sin(2 * 3.14159265359 * f0 * (time - t_rf))
rsource rf_source rf_in 50

xdut rf_in rf_out vdd 0 iref clk rst_n cal_done dpa915
rload rf_out 0 50

.csparam t_hold={t_hold}
.csparam t_rf={t_rf}
.csparam t_end={t_end}
.csparam t_max={t_max}

.control
set num_threads=1
save v(rf_out) v(rf_in) v(rf_source) v(vdd) i(vsupply) v(clk) v(rst_n) v(cal_done) v(amplitude)
save @r.xdut.xcore.xreplica.xsense.rbody[i]

* one tolerance for every deck that runs the loop, checked on sub-millivolt decisions in the comparator bench
option reltol=1e-3
tran 20p $&t_end 0 $&t_max

* replica current from the sense resistor's body current, after cal_done and before rf
meas tran replica_trimmed avg @r.xdut.xcore.xreplica.xsense.rbody[i] from=$&t_hold to=$&t_rf
let replica_error_pct = (replica_trimmed/40e-6 - 1)*100
print replica_error_pct

set wr_singlescale
set wr_vecnames
wrdata system.txt v(rf_out) v(rf_in) v(rf_source) v(vdd) i(vsupply) v(clk) v(rst_n) v(cal_done) v(amplitude)
.endc
.end
