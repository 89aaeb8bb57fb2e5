dpa915 calibration bench: bias loop from reset with both gate bias networks, rf off
.include $ROOT/spice/dpa915.sp

* reset held 1.2 us so that the bias and sense nodes start settled; the search then runs
* at the 4 MHz clock, and the trimmed current is read over 0.75 us from 1.3 us after cal_done
.param t_first=1.225u t_window=11.5u t_code=12.2u t_end=12.25u

* supply through 0.2 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference current, clock and reset through 50 ohm
iref 0 iref 10u
vclock clock_source 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {t_first} 0 {t_first+2n} {vdd})
rreset reset_source rst_n 50

* rf source off behind 50 ohm, 50 ohm load; the whole ip keeps both gate bias networks on vb_main
rsource rf_in 0 50
xdut rf_in rf_out vdd 0 iref clk rst_n cal_done dpa915
rload rf_out 0 50

.csparam supply_volts={vdd}
.csparam t_first={t_first}
.csparam t_window={t_window}
.csparam t_code={t_code}
.csparam t_end={t_end}

.control
set num_threads=1
save v(clk) v(rst_n) v(cal_done) v(xdut.cmp) v(xdut.xcore.c5) v(xdut.xcore.c4) v(xdut.xcore.c3) v(xdut.xcore.c2) v(xdut.xcore.c1) v(xdut.xcore.c0)
save @r.xdut.xcore.xreplica.xsense.rbody[i] @r.xdut.xcore.xcombiner.xmainfeed.r1[i]

* 2e-3, looser than the loop's other decks but inside the 3e-3 up to which the comparator
* bench's sub-millivolt decisions agree with 1e-6; it takes a quarter off each of the many runs
option reltol=2e-3
tran 1n $&t_end 0 10n
let half = supply_volts/2

* replica current from the sense resistor's own body current, no source in the path
meas tran replica_reset avg @r.xdut.xcore.xreplica.xsense.rbody[i] from=0.7u to=1.2u
meas tran replica_trimmed avg @r.xdut.xcore.xreplica.xsense.rbody[i] from=$&t_window to=$&t_end
meas tran main_trimmed avg @r.xdut.xcore.xcombiner.xmainfeed.r1[i] from=$&t_window to=$&t_end
let untrimmed_error_pct = (replica_reset/40e-6 - 1)*100

* clock cycles to cal_done; the trimmed figures hold only if cal_done rose at least
* 1 us before the window, otherwise they read 999
meas tran edge_one when v(clk)=$&half rise=1 td=$&t_first
meas tran edge_two when v(clk)=$&half rise=2 td=$&t_first
let period = edge_two - edge_one
let window_lead = t_window - 1e-6
meas tran done_level max v(cal_done) from=$&t_first to=$&window_lead
let cal_cycles = 999
let replica_error_pct = 999
let main_iq_ma = 999
let main_iq_error_pct = 999
if done_level gt half
  meas tran done_first when v(cal_done)=$&half rise=1 td=$&t_first
  let cal_cycles = floor((done_first - edge_one)/period + 0.5) + 1
  let replica_error_pct = (replica_trimmed/40e-6 - 1)*100

* main cell's quiescent current after trim, against 64 replicas at target
  let main_iq_ma = main_trimmed*1e3
  let main_iq_error_pct = (main_trimmed/(64*40e-6) - 1)*100
else
  echo cal_done did not rise in the first pass
end

* final code at the buffer outputs
meas tran code5 find v(xdut.xcore.c5) at=$&t_code
meas tran code4 find v(xdut.xcore.c4) at=$&t_code
meas tran code3 find v(xdut.xcore.c3) at=$&t_code
meas tran code2 find v(xdut.xcore.c2) at=$&t_code
meas tran code1 find v(xdut.xcore.c1) at=$&t_code
meas tran code0 find v(xdut.xcore.c0) at=$&t_code
let final_code = 32*(code5 gt half) + 16*(code4 gt half) + 8*(code3 gt half) + 4*(code2 gt half) + 2*(code1 gt half) + (code0 gt half)

* distance of the final code from the nearer end of the dac, -1 if the search never ended
let rail_margin_codes = -1
if done_level gt half
  let rail_margin_codes = min(final_code, 63 - final_code)
end

print untrimmed_error_pct replica_error_pct cal_cycles final_code rail_margin_codes main_iq_ma main_iq_error_pct
.endc
.end
