* splitter
.subckt splitter in g_main g_peak gb_main vss

* input match and dc block
* the two branches load the input near 8 - j20 ohm; the shunt coil and the block lift it to 50 ohm
xinputcoil in vss coil l=3.96n
xblock in split sky130_fd_pr__cap_mim_m3_1 w=101.7 l=101.7

* high-pass branch to the main gate
* 1.36 pf and 5.78 nh, returned through gb's 27 pf, put 1 v on the 460 ohm || 5.3 pf gate,
* leading the peaking gate by 88 degrees
xmaincap split g_main sky130_fd_pr__cap_mim_m3_1 w=26.1 l=26.1
xmaincoil g_main gb_main coil l=5.78n

* low-pass branch to the peaking gate
* 3.33 nh and 0.33 pf with the 300 ohm || 4.7 pf gate put 1.7 v on it, 4.8 db over the main gate
xpeakcoil split g_peak coil l=3.33n
xpeakcap g_peak vss sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
.ends splitter
