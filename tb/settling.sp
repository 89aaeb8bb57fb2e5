dpa915 settling bench: vb_main at every compare of a 4 MHz search against a fully settled one, rf off
.include $ROOT/spice/dpa915.sp

* the loop runs twice: at the 4 MHz clock, then at a 500 kHz clock that lets every
* code settle fully, so each compare of the first pass has its settled value
.param t_first=3.225u t_window=14.5u t_window_end=15.25u t_second=19.1u t_end=90.5u

* supply through 0.2 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference current, clock and reset through 50 ohm
iref 0 iref 10u
vfast clock_fast 0 pulse(0 {vdd} 100n 2n 2n 123n 250n 62)
vslow clock_source clock_fast pulse(0 {vdd} 16.1u 2n 2n 998n 2u 38)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 3.225u 0 3.227u {vdd} 15.6u {vdd} 15.602u 0 19.1u 0 19.102u {vdd})
rreset reset_source rst_n 50

* rf source off behind 50 ohm, 50 ohm load; the whole ip keeps both gate bias networks on vb_main
rsource rf_in 0 50
xdut rf_in rf_out vdd 0 iref clk rst_n cal_done dpa915
rload rf_out 0 50

.csparam supply_volts={vdd}
.csparam t_first={t_first}
.csparam t_second={t_second}
.csparam t_window={t_window}
.csparam t_window_end={t_window_end}
.csparam t_end={t_end}

.control
set num_threads=1
save v(xdut.xcore.vb_main) v(clk) v(rst_n) v(cal_done) v(xdut.cmp) v(xdut.xcore.c5) v(xdut.xcore.c4) v(xdut.xcore.c3) v(xdut.xcore.c2) v(xdut.xcore.c1) v(xdut.xcore.c0)
save @r.xdut.xcore.xreplica.xsense.rbody[i]

* one tolerance for every deck that runs the loop, checked on sub-millivolt decisions in the comparator bench
option reltol=1e-3
tran 1n $&t_end 0 10n
let half = supply_volts/2

* replica current from the sense resistor's own body current, no source in the path
meas tran replica_reset avg @r.xdut.xcore.xreplica.xsense.rbody[i] from=2.7u to=3.2u
meas tran replica_trimmed avg @r.xdut.xcore.xreplica.xsense.rbody[i] from=$&t_window to=$&t_window_end
let untrimmed_error_pct = (replica_reset/40e-6 - 1)*100

* first pass: clock cycles to cal_done; the trimmed figure holds only if cal_done
* rose at least 1 us before the window, otherwise both figures read 999
meas tran edge_one when v(clk)=$&half rise=1 td=$&t_first
meas tran edge_two when v(clk)=$&half rise=2 td=$&t_first
let period = edge_two - edge_one
let window_lead = t_window - 1e-6
meas tran done_level max v(cal_done) from=$&t_first to=$&window_lead
let cal_cycles = 999
let replica_error_pct = 999
if done_level gt half
  meas tran done_first when v(cal_done)=$&half rise=1 td=$&t_first
  let cal_cycles = floor((done_first - edge_one)/period + 0.5) + 1
  let replica_error_pct = (replica_trimmed/40e-6 - 1)*100
else
  echo cal_done did not rise in the first pass
end

* final code at the buffer outputs
meas tran code5 find v(xdut.xcore.c5) at=$&t_window_end
meas tran code4 find v(xdut.xcore.c4) at=$&t_window_end
meas tran code3 find v(xdut.xcore.c3) at=$&t_window_end
meas tran code2 find v(xdut.xcore.c2) at=$&t_window_end
meas tran code1 find v(xdut.xcore.c1) at=$&t_window_end
meas tran code0 find v(xdut.xcore.c0) at=$&t_window_end
let final_code = 32*(code5 gt half) + 16*(code4 gt half) + 8*(code3 gt half) + 4*(code2 gt half) + 2*(code1 gt half) + (code0 gt half)

* compare edges: 7, 11 .. 27 for the bits, 31 and 35 for the bracket check
let compare_edges = vector(8)*4 + 7
let vb_fast = vector(8)
let vb_slow = vector(8)
let code_fast = vector(8)
let code_slow = vector(8)
let index = 0
while index lt 8
  let edge = compare_edges[index]
  let fast_edge = 0
  let slow_edge = 0
  meas tran fast_edge when v(clk)=$&half rise=$&edge td=$&t_first
  meas tran slow_edge when v(clk)=$&half rise=$&edge td=$&t_second
  meas tran fast_vb find v(xdut.xcore.vb_main) at=$&fast_edge
  meas tran slow_vb find v(xdut.xcore.vb_main) at=$&slow_edge
  meas tran fast_c5 find v(xdut.xcore.c5) at=$&fast_edge
  meas tran fast_c4 find v(xdut.xcore.c4) at=$&fast_edge
  meas tran fast_c3 find v(xdut.xcore.c3) at=$&fast_edge
  meas tran fast_c2 find v(xdut.xcore.c2) at=$&fast_edge
  meas tran fast_c1 find v(xdut.xcore.c1) at=$&fast_edge
  meas tran fast_c0 find v(xdut.xcore.c0) at=$&fast_edge
  meas tran slow_c5 find v(xdut.xcore.c5) at=$&slow_edge
  meas tran slow_c4 find v(xdut.xcore.c4) at=$&slow_edge
  meas tran slow_c3 find v(xdut.xcore.c3) at=$&slow_edge
  meas tran slow_c2 find v(xdut.xcore.c2) at=$&slow_edge
  meas tran slow_c1 find v(xdut.xcore.c1) at=$&slow_edge
  meas tran slow_c0 find v(xdut.xcore.c0) at=$&slow_edge
  let vb_fast[index] = fast_vb
  let vb_slow[index] = slow_vb
  let code_fast[index] = 32*(fast_c5 gt half) + 16*(fast_c4 gt half) + 8*(fast_c3 gt half) + 4*(fast_c2 gt half) + 2*(fast_c1 gt half) + (fast_c0 gt half)
  let code_slow[index] = 32*(slow_c5 gt half) + 16*(slow_c4 gt half) + 8*(slow_c3 gt half) + 4*(slow_c2 gt half) + 2*(slow_c1 gt half) + (slow_c0 gt half)
  if fast_edge eq 0 or slow_edge eq 0
    echo compare edge missing, residual not valid
    let code_fast[index] = -1
  end
  let code_now = code_fast[index]
  let code_settled = code_slow[index]
  echo compare at edge $&edge: code $&code_now, settled pass code $&code_settled, vb_main $&fast_vb V, settled $&slow_vb V
  let index = index + 1
end

* residual in microvolts; a compare whose two passes met different codes, or that
* is missing, gets 999999
let residual = (vb_fast - vb_slow)*1e6
let index = 0
while index lt 8
  if code_fast[index] ne code_slow[index]
    let residual[index] = 999999
  end
  let index = index + 1
end
let vb_residual_bit5_uv = residual[0]
let vb_residual_bit4_uv = residual[1]
let vb_residual_bit3_uv = residual[2]
let vb_residual_bit2_uv = residual[3]
let vb_residual_bit1_uv = residual[4]
let vb_residual_bit0_uv = residual[5]
let vb_residual_below_uv = residual[6]
let vb_residual_above_uv = residual[7]
let vb_residual_max_uv = vecmax(abs(residual))

* the same residual against the step that came before it
let step = vb_slow - vb_slow
let index = 1
while index lt 8
  let step[index] = vb_slow[index] - vb_slow[index - 1]
  let index = index + 1
end
let settle_error = abs(residual[1,7])*1e-4/abs(step[1,7])
let vb_settle_max_pct = vecmax(settle_error)

* vb_main's lsb from the bracket compares, three codes apart
let vb_lsb = abs(vb_slow[7] - vb_slow[6])/abs(code_slow[7] - code_slow[6])
let vb_residual_max_lsb = vb_residual_max_uv*1e-6/vb_lsb

print final_code
print vb_residual_bit5_uv vb_residual_bit4_uv vb_residual_bit3_uv vb_residual_bit2_uv vb_residual_bit1_uv vb_residual_bit0_uv
print vb_residual_below_uv vb_residual_above_uv vb_residual_max_uv vb_residual_max_lsb vb_settle_max_pct
.endc
.end
