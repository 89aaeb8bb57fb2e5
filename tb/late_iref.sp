dpa915 late reference bench: iref arrives 2 us after reset, rf off
.include $ROOT/spice/dpa915.sp

.param t_reset=0.5u t_iref=2.5u t_end=20.5u

* supply through 0.2 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference switched on late, clock and reset
iref 0 iref pwl(0 0 {t_iref} 0 {t_iref+100n} 10u)
vclock clock_source 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vdd})
rreset reset_source rst_n 50

* rf source off behind 50 ohm, 50 ohm load
rsource rf_in 0 50
xdut rf_in rf_out vdd 0 iref clk rst_n cal_done dpa915
rload rf_out 0 50

.csparam supply_volts={vdd}
.csparam t_iref={t_iref}
.csparam t_end={t_end}

.control
set num_threads=1
save v(clk) v(rst_n) v(cal_done) @r.xdut.xcore.xreplica.xsense.rbody[i]

* one tolerance for every deck that runs the loop, checked on sub-millivolt decisions in the comparator bench
option reltol=1e-3
tran 1n $&t_end 0 1n
let half = supply_volts/2

* cal_done must stay low until a whole search has run with iref present
let settled_search = t_iref + 36*250n
meas tran early_done_v max v(cal_done) from=0 to=$&settled_search
let early_done = early_done_v gt half

* cycles from reset release to cal_done, and the trimmed replica current
meas tran release when v(rst_n)=$&half rise=1
meas tran done_level max v(cal_done) from=$&settled_search to=$&t_end
let cal_cycles = 999
let replica_error_pct = 999
if done_level gt half
  meas tran edge_one when v(clk)=$&half rise=1 td=$&release
  meas tran edge_two when v(clk)=$&half rise=2 td=$&release
  meas tran done_time when v(cal_done)=$&half rise=1 td=$&release
  let cal_cycles = floor((done_time - edge_one)/(edge_two - edge_one) + 0.5) + 1
  let hold = t_end - 0.5u
  meas tran replica_trimmed avg @r.xdut.xcore.xreplica.xsense.rbody[i] from=$&hold to=$&t_end
  let replica_error_pct = (replica_trimmed/40e-6 - 1)*100
else
  echo cal_done never rose after iref arrived
end
print early_done cal_cycles replica_error_pct
.endc
.end
