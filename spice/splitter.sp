* splitter
.subckt splitter in g_main g_peak gb_main vss

* input match and dc block
* the branches load the split node near 6 - j11 ohm; the block and the shunt coil lift it to 40 ohm
* 40 ohm rather than 50: the saturated driver delivers 8% more power into it
xinputcoil in vss coil l=3.18n
* 28.9 pf, -j6 ohm
xblock in split sky130_fd_pr__cap_mim_m3_1 w=120 l=120

* high-pass branch to the main gate
* The drawn gate is 450 ohm || 5.7 pf at full drive, 0.56 pf of it extracted wiring.
* 4.97 nh less gb's 27 pf (+j22 ohm) over-tunes it, and 1.65 pf in series
* puts 1.0 v on it at full drive, 100 degrees ahead of the peaking gate.
xmaincap split g_main sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xmaincoil g_main gb_main coil l=4.97n

* low-pass branch to the peaking gate
* The drawn gate is 300 ohm || 5.0 pf at full drive, 0.56 pf of it extracted wiring, so little
* shunt mim is left. 3.32 nh against it puts 1.45 v on the gate at ss_hot (1.6 v at tt),
* 3 to 4 db over the main gate.
xpeakcoil split g_peak coil l=3.32n
* 0.2 pf
xpeakcap g_peak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends splitter
