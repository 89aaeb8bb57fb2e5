* dpa915 top level

.subckt dpa915_core rf_in rf_out vdd vss iref clk rst_n cal_done cmp ref_ok d5 d4 d3 d2 d1 d0 ddone

* rf chain
xdriver rf_in drv_gate drv_bias drv_drain drv_out cal_done idrv vdd vss driver
* driver coils, outside the drawn core
* 22.5 nh shunt arm of the input match, tunes out the gate capacitance
xdriverinput drv_gate drv_bias coil l=22.5n
* 11 nh feed, resonates the drain and match capacitance
xdriverfeed vdd drv_drain coil l=11n
* middle-node resonator coils, tuned below the carrier so that no stack oscillates with its gate tank
xmaintank main_tank vss coil l=34n
xpeaktank peak_tank vss coil l=44n
xsplitter drv_out g_main g_peak gb_main vss splitter
xmain g_main gb_main vb_main d_main main_middle main_tank main_deep vdd vss main_cell
xpeak g_peak vb_peak d_peak peak_middle peak_tank peak_deep vdd vss peak_cell
xmainwells main_middle main_deep vss cell_wells
xpeakwells peak_middle peak_deep vss cell_wells
xcombiner d_main d_peak rf_out vdd vss combiner

* bias loop
xdac iref c5 c4 c3 c2 c1 c0 vb_main idrv vbn ref_ok vdd vss bias_dac
xcore vb_main vb_peak vss bias_core
xreplica vb_main vbn sense target vdd vss replica
xcomparator clk target sense cmp vdd vss comparator

* code buffers
xbuf5 d5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf4 d4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf3 d3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf2 d2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf1 d1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf0 d0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xbufdone ddone vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_4

* estimated wire loads
cw_out rf_out vss 80f
cw_vbm vb_main vss 30f
cw_sense sense vss 10f
cw_target target vss 10f
.ends dpa915_core

.subckt dpa915 rf_in rf_out vdd vss iref clk rst_n cal_done
xcore rf_in rf_out vdd vss iref clk rst_n cal_done cmp ref_ok d5 d4 d3 d2 d1 d0 ddone dpa915_core

* calibration logic
ain [ref_ok rst_n clk cmp] [ref_ok_d rst_n_d clk_d cmp_d] logic_in
acal [ref_ok_d rst_n_d clk_d cmp_d] [d5_d d4_d d3_d d2_d d1_d d0_d done_d] cal_sar
aout [d5_d d4_d d3_d d2_d d1_d d0_d done_d] [d5 d4 d3 d2 d1 d0 ddone] logic_out
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model cal_sar d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=400p
.ends dpa915
