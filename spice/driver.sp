* class-ab cascode driver
.subckt driver in gate bias drain out en ibias vdd vss

* enable
* thick oxide, the input swings the whole supply
xenablebarn enable_bar en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet for equal edges
xenablebarp enable_bar en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Both gates are held at vss until en rises, so the stage neither conducts nor passes rf
* before calibration ends. ibias then recharges them, about 16 pF.
xcascodeoff cascode_gate enable_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreferenceoff reference enable_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* class-ab mirror, 13 to 1 from ibias, 0.52 ma quiescent at its 40 ua aim, less when ibias falls short
* The reference sits under a replica of the cascode, and the cascode's gate is taken from
* the top of that stack, so the common source rests at the reference's drain voltage.
* four unit fingers of the common source
xreference reference reference vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* cascode replica, its 2 fingers a common-source finger
xcascodereplica ibias ibias reference vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* 1 pF, keeps rf off the diode node
xreferencecap reference vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* about 9 kohm, isolates the gate from the diode at rf
xbiasres reference bias vss sky130_fd_pr__res_high_po w=0.69 l=20.1
* 5 pF, rf ground at the cold end of the input coil
xbiascap bias vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=3

* cascode gate
* about 2 kohm, keeps the gate's rf ripple out of the stack
xcascodegateres ibias cascode_gate vss sky130_fd_pr__res_high_po w=0.69 l=4.4
* 10 pF, holds the gate against the drain swing
xcascodegatecap cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=6

* input match, series mim here, shunt coil from gate to bias outside the core
* The gate is loaded with about 1.5 kohm to take gain out of the line-up, which
* saturated 6 to 9 dB before full drive with a bare gate.
xgateres gate bias vss sky130_fd_pr__res_high_po w=2.85 l=12
* 1.3 pF series arm, matches the loaded gate to 50 ohm
xinputcap in gate sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* common source under common gate
* 52 fingers of 10 um, narrower ones compress early for no better efficiency
xcommonsource mid gate vss vss sky130_fd_pr__nfet_01v8 w=520 l=0.15 nf=52 ad=75.4 as=78.3 pd=535.1 ps=555.7
* two thick-oxide fingers for each common-source finger, shortest length for the lowest knee
xcascode drain cascode_gate mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1040 l=0.5 nf=104 ad=150.8 as=153.7 pd=1070 ps=1091

* output match, series mim into about 50 ohm, feed coil from vdd to drain outside the core
* 3.2 pF series arm, about 100 ohm at the drain for 11 dbm, blocks the dc
xoutputcap drain out sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=2
* 0.5 pF, trims the match and rolls off the harmonics
xoutputshunt out vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
* 20 pF local decoupling for the rf supply current
xsupplycap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
.ends driver
