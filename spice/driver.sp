* class-ab cascode driver
.subckt driver in gate bias drain out en ibias vdd vss

* enable buffer for the cascode gate
* minimum inverter, drives one gate
xenablebarn enable_bar en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet for equal edges
xenablebarp enable_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* only discharges the bypass when en falls, speed not needed
xcascodedriven cascode_drive enable_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* charges the 10 pF bypass within about 20 ns of en rising
xcascodedrivep cascode_drive enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate at vdd while enabled, at vss while off
* the gate follows en so that the stage neither conducts nor passes rf before calibration ends
* about 350 ohm, keeps the buffer's pfet out of the rf ground
xcascodegateres cascode_drive cascode_gate vss sky130_fd_pr__res_high_po w=2.85 l=3.13
* 10 pF, holds the gate within 0.1 V of vdd against the drain swing
xcascodegatecap cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=6

* class-ab mirror, 52 to 1 from the 10 uA of ibias
* 1/52 of the common source, 0.52 mA quiescent
xreference ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 pF, keeps rf off the diode node
xreferencecap ibias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* about 9 kohm, isolates the gate from the diode at rf
xbiasres ibias bias vss sky130_fd_pr__res_high_po w=0.69 l=20.1
* 5 pF, rf ground at the cold end of the input coil
xbiascap bias vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=3

* input match, series mim here, shunt coil from gate to bias outside the core
* 1.1 pF series arm of the high-pass match to 50 ohm
xinputcap in gate sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9

* common source under common gate
* about 35 mA peak at full drive, 52 fingers of 10 um
xcommonsource mid gate vss vss sky130_fd_pr__nfet_01v8 w=520 l=0.15 nf=52 ad=75.4 as=78.3 pd=535.1 ps=555.7
* twice the common source width for the same peak in thick oxide, shortest length for the lowest knee
xcascode drain cascode_gate mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1060 l=0.5 nf=106 ad=153.7 as=156.6 pd=1091 ps=1111

* output match, series mim into about 50 ohm, feed coil from vdd to drain outside the core
* 2.7 pF series arm, about 115 ohm at the drain for 11 dbm, blocks the dc
xoutputcap drain out sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=2
* 0.5 pF, trims the match and rolls off the harmonics
xoutputshunt out vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
* 20 pF local decoupling for the rf supply current
xsupplycap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
.ends driver
