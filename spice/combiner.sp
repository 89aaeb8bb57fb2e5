* compact reactive-compensation current combiner, r_l = 40 ohm
.subckt combiner dm dp out vdd vss

* dc feeds
* main: 9 nh against the cell's 3.5 pf
* peaking: 10.2 nh resonates the off cell's drain at 915 mhz, so the off branch looks open
xmainfeed vdd dm coil l=9n
xpeakfeed vdd dp coil l=10.2n

* main branch, +j40 ohm and the cell's +j17 ohm
xmainbranch dm main_branch coil l=11n
xmainblock main_branch common sky130_fd_pr__cap_mim_m3_1 w=122.5 l=122.5

* peaking branch, -j40 ohm and the cell's +j19.5 ohm
xpeakbranch dp common sky130_fd_pr__cap_mim_m3_1 w=65 l=65

* l-match, 40 to 50 ohm
xoutputcoil common out coil l=3.48n
xoutputcap out vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8

* supply bypass, 20 pf
xsupplycap vdd vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 m=2
.ends combiner
