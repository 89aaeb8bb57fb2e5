comparator bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/comparator.sp
.param vdd=1.8

* supply and clock
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vclock clocksource 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclock clocksource clk 50

* inputs through the sense resistors' impedance
* cycle k's difference is applied at k x 250 ns and decided at the rising edge 100 ns later
vcommonp commonp 0 {vdd-0.4}
vdifference differencep commonp pwl
+ 0 -50m 250n -50m 251n 1m 500n 1m 501n -1m 750n -1m 751n 50m 1000n 50m 1001n -1m
+ 1250n -1m 1251n -50m 1500n -50m 1501n 1m 1750n 1m 1751n -0.5m 2000n -0.5m 2001n 0.5m
+ 2250n 0.5m 2251n -1m 2500n -1m 2501n -6m 2750n -6m 2751n -5.75m 3000n -5.75m 3001n -5.5m
+ 3250n -5.5m 3251n -5.25m 3500n -5.25m 3501n -5m 3750n -5m 3751n -4.75m 4000n -4.75m 4001n -4.5m
+ 4250n -4.5m 4251n -4.25m 4500n -4.25m 4501n -4m 4750n -4m 4751n -3.75m 5000n -3.75m 5001n -3.5m
+ 5250n -3.5m 5251n -3.25m 5500n -3.25m 5501n -3m 5750n -3m 5751n -2.75m 6000n -2.75m 6001n -2.5m
+ 6250n -2.5m 6251n -2.25m 6500n -2.25m 6501n -2m 6750n -2m 6751n -1.75m 7000n -1.75m 7001n -1.5m
+ 7250n -1.5m 7251n -1.25m 7500n -1.25m 7501n -1m 7750n -1m 7751n -0.75m 8000n -0.75m 8001n -0.5m
+ 8250n -0.5m 8251n -0.25m 8500n -0.25m 8501n 0m 8750n 0m 8751n 0.25m 9000n 0.25m 9001n 0.5m
+ 9250n 0.5m 9251n 0.75m 9500n 0.75m 9501n 1m 9750n 1m 9751n 1.25m 10000n 1.25m 10001n 1.5m
+ 10250n 1.5m 10251n 1.75m 10500n 1.75m 10501n 2m 10750n 2m 10751n 2.25m 11000n 2.25m 11001n 2.5m
+ 11250n 2.5m 11251n 2.75m 11500n 2.75m 11501n 3m 11750n 3m 11751n 3.25m 12000n 3.25m 12001n 3.5m
+ 12250n 3.5m 12251n 3.75m 12500n 3.75m 12501n 4m 12750n 4m 12751n 4.25m 13000n 4.25m 13001n 4.5m
+ 13250n 4.5m 13251n 4.75m 13500n 4.75m 13501n 5m 13750n 5m 13751n 5.25m 14000n 5.25m 14001n 5.5m
+ 14250n 5.5m 14251n 5.75m 14500n 5.75m 14501n 6m 14750n 6m 14751n 6m 15000n 6m 15001n 5.75m
+ 15250n 5.75m 15251n 5.5m 15500n 5.5m 15501n 5.25m 15750n 5.25m 15751n 5m 16000n 5m 16001n 4.75m
+ 16250n 4.75m 16251n 4.5m 16500n 4.5m 16501n 4.25m 16750n 4.25m 16751n 4m 17000n 4m 17001n 3.75m
+ 17250n 3.75m 17251n 3.5m 17500n 3.5m 17501n 3.25m 17750n 3.25m 17751n 3m 18000n 3m 18001n 2.75m
+ 18250n 2.75m 18251n 2.5m 18500n 2.5m 18501n 2.25m 18750n 2.25m 18751n 2m 19000n 2m 19001n 1.75m
+ 19250n 1.75m 19251n 1.5m 19500n 1.5m 19501n 1.25m 19750n 1.25m 19751n 1m 20000n 1m 20001n 0.75m
+ 20250n 0.75m 20251n 0.5m 20500n 0.5m 20501n 0.25m 20750n 0.25m 20751n 0m 21000n 0m 21001n -0.25m
+ 21250n -0.25m 21251n -0.5m 21500n -0.5m 21501n -0.75m 21750n -0.75m 21751n -1m
+ 22000n -1m 22001n -1.25m 22250n -1.25m 22251n -1.5m 22500n -1.5m 22501n -1.75m
+ 22750n -1.75m 22751n -2m 23000n -2m 23001n -2.25m 23250n -2.25m 23251n -2.5m
+ 23500n -2.5m 23501n -2.75m 23750n -2.75m 23751n -3m 24000n -3m 24001n -3.25m
+ 24250n -3.25m 24251n -3.5m 24500n -3.5m 24501n -3.75m 24750n -3.75m 24751n -4m
+ 25000n -4m 25001n -4.25m 25250n -4.25m 25251n -4.5m 25500n -4.5m 25501n -4.75m
+ 25750n -4.75m 25751n -5m 26000n -5m 26001n -5.25m 26250n -5.25m 26251n -5.5m
+ 26500n -5.5m 26501n -5.75m 26750n -5.75m 26751n -6m
rinp differencep inp 10k
vcommonn commonn 0 {vdd-0.4}
rinn commonn inn 10k

xcomparator clk inp inn out vdd 0 comparator
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.control
set num_threads=1

* a sub-mV decision needs a tight tolerance, the default reltol reverses it
option reltol=1e-6
tran 0.1n 27.1u 0 0.5n

* decisions at 1 mV and 0.5 mV, read 100 ns after each rising edge
meas tran plus_after_low find v(out) at=450n
meas tran minus_after_high find v(out) at=700n
meas tran minus_after_large_plus find v(out) at=1200n
meas tran plus_after_large_minus find v(out) at=1700n
meas tran minus_half find v(out) at=1950n
meas tran plus_half find v(out) at=2200n
let vhalf = v(supply)[0]/2
let plus_1mv_after_low = plus_after_low gt vhalf
let minus_1mv_after_high = minus_after_high gt vhalf
let minus_1mv_after_plus_50mv = minus_after_large_plus gt vhalf
let plus_1mv_after_minus_50mv = plus_after_large_minus gt vhalf
let minus_half_mv = minus_half gt vhalf
let plus_half_mv = plus_half gt vhalf
print plus_1mv_after_low minus_1mv_after_high minus_1mv_after_plus_50mv plus_1mv_after_minus_50mv
print minus_half_mv plus_half_mv

* decision time from the clock pin to the output, both directions at 0.5 mV
meas tran clock_fall_edge when v(clk)=$&vhalf rise=8
meas tran out_fall when v(out)=$&vhalf fall=1 from=1850n
meas tran clock_rise_edge when v(clk)=$&vhalf rise=9
meas tran out_rise when v(out)=$&vhalf rise=1 from=2100n
let decision_fall_ns = (out_fall - clock_fall_edge)*1e9
let decision_rise_ns = (out_rise - clock_rise_edge)*1e9
print decision_fall_ns decision_rise_ns

* trip points of the slow ramps up and down, 0.25 mV a cycle
meas tran ramp_up_time when v(out)=$&vhalf rise=1 from=2600n
meas tran ramp_down_time when v(out)=$&vhalf fall=1 from=14850n
let up_cycle = floor((ramp_up_time - 100n)/250n)
let down_cycle = floor((ramp_down_time - 100n)/250n)
let trip_up_mv = -6 + 0.25*(up_cycle - 10) - 0.125
let trip_down_mv = 6 - 0.25*(down_cycle - 59) + 0.125
let offset_mv = (trip_up_mv + trip_down_mv)/2
let hysteresis_mv = trip_up_mv - trip_down_mv
print trip_up_mv trip_down_mv offset_mv hysteresis_mv

* supply current over the first ten cycles
meas tran supply_average avg i(vsupply) from=100n to=2600n
let idd_ua = -supply_average*1e6
print idd_ua
.endc
.end
