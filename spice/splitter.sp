* splitter
.subckt splitter in g_main g_peak gb_main vss

* input match and dc block
* the branches load the split node near 6 - j13 ohm; the block and the shunt coil lift it to 40 ohm
* 40 ohm rather than 50: the saturated driver delivers 8% more power into it
xinputcoil in vss coil l=3.24n
* 50 pf, -j3.5 ohm, so that the block's own spread moves the match little
xblock in split sky130_fd_pr__cap_mim_m3_1 w=157.9 l=157.9

* high-pass branch to the main gate
* The drawn gate is 450 ohm || 5.7 pf at full drive, 0.56 pf of it extracted wiring.
* 5.45 nh less gb's 27 pf (+j25 ohm) tunes it close to resonance, 72 + j78 ohm, and 1.58 pf
* (-j110 ohm) in series leaves the branch at 72 - j32 ohm, further from series resonance, so the
* mim corners move the main gate by about 1 db rather than 4 db. Its phase still moves about
* 35 degrees over them, and the split is set between them: near -70 degrees at high mims and -105 at low.
xmaincap split g_main sky130_fd_pr__cap_mim_m3_1 w=27.94 l=27.94
xmaincoil g_main gb_main coil l=5.45n

* low-pass branch to the peaking gate
* The drawn gate is 300 ohm || 5.0 pf at full drive, 0.56 pf of it extracted wiring.
* 2.87 nh against it gives 1.9 times the split node's swing at 11 degrees of lag, 1.6 v at
* full drive, about 4 db over the main gate.
xpeakcoil split g_peak coil l=2.87n
* 0.24 pf
xpeakcap g_peak vss sky130_fd_pr__cap_mim_m3_1 w=10.86 l=10.86
.ends splitter
