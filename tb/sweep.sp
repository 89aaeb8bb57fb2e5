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
