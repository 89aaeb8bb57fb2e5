comparator bench
.include $ROOT/spice/comparator.sp

* supply and clock
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vclock clocksource 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclock clocksource clk 50

* sense nodes as in the replica, 10 kohm and 2 pF to vdd each
* decision k is taken at the clock edge at 100 ns + k x 250 ns, its inputs change 10 ns after the edge before
* first 21 decisions: +-1 mV alternating, after +-50 mV, +-0.5 mV, then +-1 mV at vdd-0.5 V and vdd-0.3 V
* then a ramp from -6 mV to +6 mV in 0.25 mV steps at vdd-0.4 V for the trip point
vdropp vdd sourcep pwl
+ 0n 0.3995 110n 0.3995 111n 0.4005 360n 0.4005 361n 0.3995 610n 0.3995 611n 0.4005 860n 0.4005
+ 861n 0.4005 1110n 0.4005 1111n 0.3995 1360n 0.3995 1361n 0.3995 1610n 0.3995 1611n 0.375
+ 1860n 0.375 1861n 0.4005 2110n 0.4005 2111n 0.425 2360n 0.425 2361n 0.3995 2610n 0.3995
+ 2611n 0.39975 2860n 0.39975 2861n 0.40025 3110n 0.40025 3111n 0.4995 3360n 0.4995 3361n 0.5005
+ 3610n 0.5005 3611n 0.5005 3860n 0.5005 3861n 0.4995 4110n 0.4995 4111n 0.2995 4360n 0.2995
+ 4361n 0.3005 4610n 0.3005 4611n 0.3005 4860n 0.3005 4861n 0.2995 5110n 0.2995 5111n 0.403
+ 5360n 0.403 5361n 0.402875 5610n 0.402875 5611n 0.40275 5860n 0.40275 5861n 0.402625
+ 6110n 0.402625 6111n 0.4025 6360n 0.4025 6361n 0.402375 6610n 0.402375 6611n 0.40225 6860n 0.40225
+ 6861n 0.402125 7110n 0.402125 7111n 0.402 7360n 0.402 7361n 0.401875 7610n 0.401875 7611n 0.40175
+ 7860n 0.40175 7861n 0.401625 8110n 0.401625 8111n 0.4015 8360n 0.4015 8361n 0.401375
+ 8610n 0.401375 8611n 0.40125 8860n 0.40125 8861n 0.401125 9110n 0.401125 9111n 0.401 9360n 0.401
+ 9361n 0.400875 9610n 0.400875 9611n 0.40075 9860n 0.40075 9861n 0.400625 10110n 0.400625
+ 10111n 0.4005 10360n 0.4005 10361n 0.400375 10610n 0.400375 10611n 0.40025 10860n 0.40025
+ 10861n 0.400125 11110n 0.400125 11111n 0.4 11360n 0.4 11361n 0.399875 11610n 0.399875
+ 11611n 0.39975 11860n 0.39975 11861n 0.399625 12110n 0.399625 12111n 0.3995 12360n 0.3995
+ 12361n 0.399375 12610n 0.399375 12611n 0.39925 12860n 0.39925 12861n 0.399125 13110n 0.399125
+ 13111n 0.399 13360n 0.399 13361n 0.398875 13610n 0.398875 13611n 0.39875 13860n 0.39875
+ 13861n 0.398625 14110n 0.398625 14111n 0.3985 14360n 0.3985 14361n 0.398375 14610n 0.398375
+ 14611n 0.39825 14860n 0.39825 14861n 0.398125 15110n 0.398125 15111n 0.398 15360n 0.398
+ 15361n 0.397875 15610n 0.397875 15611n 0.39775 15860n 0.39775 15861n 0.397625 16110n 0.397625
+ 16111n 0.3975 16360n 0.3975 16361n 0.397375 16610n 0.397375 16611n 0.39725 16860n 0.39725
+ 16861n 0.397125 17110n 0.397125 17111n 0.397
vdropn vdd sourcen pwl
+ 0n 0.4005 110n 0.4005 111n 0.3995 360n 0.3995 361n 0.4005 610n 0.4005 611n 0.3995 860n 0.3995
+ 861n 0.3995 1110n 0.3995 1111n 0.4005 1360n 0.4005 1361n 0.4005 1610n 0.4005 1611n 0.425
+ 1860n 0.425 1861n 0.3995 2110n 0.3995 2111n 0.375 2360n 0.375 2361n 0.4005 2610n 0.4005
+ 2611n 0.40025 2860n 0.40025 2861n 0.39975 3110n 0.39975 3111n 0.5005 3360n 0.5005 3361n 0.4995
+ 3610n 0.4995 3611n 0.4995 3860n 0.4995 3861n 0.5005 4110n 0.5005 4111n 0.3005 4360n 0.3005
+ 4361n 0.2995 4610n 0.2995 4611n 0.2995 4860n 0.2995 4861n 0.3005 5110n 0.3005 5111n 0.397
+ 5360n 0.397 5361n 0.397125 5610n 0.397125 5611n 0.39725 5860n 0.39725 5861n 0.397375
+ 6110n 0.397375 6111n 0.3975 6360n 0.3975 6361n 0.397625 6610n 0.397625 6611n 0.39775 6860n 0.39775
+ 6861n 0.397875 7110n 0.397875 7111n 0.398 7360n 0.398 7361n 0.398125 7610n 0.398125 7611n 0.39825
+ 7860n 0.39825 7861n 0.398375 8110n 0.398375 8111n 0.3985 8360n 0.3985 8361n 0.398625
+ 8610n 0.398625 8611n 0.39875 8860n 0.39875 8861n 0.398875 9110n 0.398875 9111n 0.399 9360n 0.399
+ 9361n 0.399125 9610n 0.399125 9611n 0.39925 9860n 0.39925 9861n 0.399375 10110n 0.399375
+ 10111n 0.3995 10360n 0.3995 10361n 0.399625 10610n 0.399625 10611n 0.39975 10860n 0.39975
+ 10861n 0.399875 11110n 0.399875 11111n 0.4 11360n 0.4 11361n 0.400125 11610n 0.400125
+ 11611n 0.40025 11860n 0.40025 11861n 0.400375 12110n 0.400375 12111n 0.4005 12360n 0.4005
+ 12361n 0.400625 12610n 0.400625 12611n 0.40075 12860n 0.40075 12861n 0.400875 13110n 0.400875
+ 13111n 0.401 13360n 0.401 13361n 0.401125 13610n 0.401125 13611n 0.40125 13860n 0.40125
+ 13861n 0.401375 14110n 0.401375 14111n 0.4015 14360n 0.4015 14361n 0.401625 14610n 0.401625
+ 14611n 0.40175 14860n 0.40175 14861n 0.401875 15110n 0.401875 15111n 0.402 15360n 0.402
+ 15361n 0.402125 15610n 0.402125 15611n 0.40225 15860n 0.40225 15861n 0.402375 16110n 0.402375
+ 16111n 0.4025 16360n 0.4025 16361n 0.402625 16610n 0.402625 16611n 0.40275 16860n 0.40275
+ 16861n 0.402875 17110n 0.402875 17111n 0.403
rsensep sourcep inp 10k
rsensen sourcen inn 10k
xcapp inp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcapn inn vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

xcomparator clk inp inn out vdd 0 comparator

* logic input bridge and wire
cload out 0 5f

* kickback, input error against the source
bkickp kickp 0 v = v(inp) - v(sourcep)
bkickd kickd 0 v = (v(inp) - v(inn)) - (v(sourcep) - v(sourcen))

.control
set num_threads=1
save vdd clk out inp inn sourcep sourcen kickp kickd vsupply#branch

* the decks that run the loop use this tolerance or, for the calibration bench, 2e-3; up to
* 3e-3 the decisions and the trip point agree with reltol=1e-6 at all four corners
option reltol=1e-3
tran 0.1n 17650n 0 0.5n

* decisions read 100 ns after each edge, out high when inp is above inn
let vhalf = v(vdd)[0]/2
compose expected values 1 0 1 0 0 1 1 1 0 0 1 1 0 1 0 0 1 1 0 0 1
let decisions = expected*0
let k = 0
while k < 21
  let sample_time = 200n + k*250n
  meas tran decision find v(out) at=$&sample_time
  let decisions[k] = decision gt vhalf
  let k = k + 1
end
let decision_errors = length(expected)*mean(abs(decisions - expected))
echo decisions $&decisions
print decision_errors

* decision time from the clock pin at +-1 mV, out falling then rising
meas tran clock_fall_edge when v(clk)=$&vhalf rise=2
meas tran out_fall when v(out)=$&vhalf fall=1 from=340n
meas tran clock_rise_edge when v(clk)=$&vhalf rise=3
meas tran out_rise when v(out)=$&vhalf rise=1 from=590n
let decision_fall_ns = (out_fall - clock_fall_edge)*1e9
let decision_rise_ns = (out_rise - clock_rise_edge)*1e9
print decision_fall_ns decision_rise_ns

* kickback over cycles with no input change, at vdd-0.4, vdd-0.5 and vdd-0.3 V
meas tran kick_high_04 max v(kickp) from=850n to=1100n
meas tran kick_low_04 min v(kickp) from=850n to=1100n
meas tran residual_04 find v(kickd) at=1099n
meas tran kick_high_05 max v(kickp) from=3600n to=3850n
meas tran kick_low_05 min v(kickp) from=3600n to=3850n
meas tran residual_05 find v(kickd) at=3849n
meas tran kick_high_03 max v(kickp) from=4600n to=4850n
meas tran kick_low_03 min v(kickp) from=4600n to=4850n
meas tran residual_03 find v(kickd) at=4849n
let kick_peak_mv = 1e3*max(max(max(kick_high_04, -kick_low_04), max(kick_high_05, -kick_low_05)), max(kick_high_03, -kick_low_03))
let kick_residual_uv = 1e6*max(max(abs(residual_04), abs(residual_05)), abs(residual_03))
print kick_peak_mv kick_residual_uv

* supply current over the first 13 cycles
meas tran supply_average avg i(vsupply) from=100n to=3350n
let idd_ua = -supply_average*1e6
print idd_ua

* trip point of the ramp, 0.25 mV a cycle from -6 mV at decision 21
meas tran trip_time when v(out)=$&vhalf rise=1 from=5400n
let trip_decision = floor((trip_time - 100n)/250n)
let offset_mv = -6 + 0.25*(trip_decision - 21) - 0.125
print offset_mv
.endc
.end
