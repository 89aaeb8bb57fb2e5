dpa915 missing reference bench: iref absent for the whole run, rf off
.include $ROOT/spice/dpa915.sp

* as long as two whole searches with their bracket checks, 18.35 us after the first clock edge
.param t_reset=0.5u t_end=18.75u

* supply through 0.2 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* iref pin held at zero current, clock and reset
iref 0 iref 0
vclock clock_source 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vdd})
rreset reset_source rst_n 50

* rf source off behind 50 ohm, 50 ohm load
rsource rf_in 0 50
xdut rf_in rf_out vdd 0 iref clk rst_n cal_done dpa915
rload rf_out 0 50

.csparam supply_volts={vdd}
.csparam t_end={t_end}

.control
set num_threads=1
save v(cal_done) v(xdut.xcore.c4) v(xdut.ref_ok)

* the held search reads no decision, so a looser tolerance than the loop's other
* benches serves and takes a third of the time
option reltol=1e-2
tran 1n $&t_end 0 10n
let half = supply_volts/2

* cal_done at the end and its largest level over the run
meas tran done_end find v(cal_done) at=$&t_end
meas tran cal_done_peak_v max v(cal_done) from=0 to=$&t_end
let no_reference_done = done_end gt half

* msb decisions: bit 4 rises once a search, when its trial is set after the msb.
* None over the run shows that the logic held the search at its start.
let bit4 = v(xdut.xcore.c4) gt half
let points = length(bit4)
let rises = bit4[1,points-1] - bit4[0,points-2]
let msb_decisions = mean(rises gt 0.5)*(points-1)
meas tran ref_ok_peak_v max v(xdut.ref_ok) from=0 to=$&t_end
print no_reference_done cal_done_peak_v msb_decisions ref_ok_peak_v
.endc
.end
