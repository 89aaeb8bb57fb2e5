* strongarm comparator with sr output latch
.subckt comparator clk inp inn out vdd vss

* local rail, 0.85 of vdd less the comparator's own average current through 23 kohm
* Every thin-oxide device of the comparator runs from it, so at a 2.0 V supply none sees
* more than about 1.8 V, the latch's kick above the rail included. The 20 pF holds each
* decision's charge to a few tens of mV.
xrailtop vdd rail vss sky130_fd_pr__res_high_po w=0.69 l=56.5
xrailbottom rail vss vss sky130_fd_pr__res_high_po w=0.69 l=320
xrailcap rail vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 m=2

* clock buffer
* thick oxide, its gate takes the clock at full supply
xclockbarn clockbar clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet for equal edges
xclockbarp clockbar clk rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives tail and four precharge gates
xclockn clock clockbar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* edge under 1 ns into about 20 ff
xclockp clock clockbar rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail and input pair
* nmos pair because the inputs sit 0.3 to 0.5 V under vdd
* long and narrow, caps the evaluation current and kickback
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 48 um2 for about 1 mv sigma of the pair
xinputp drainp inp tail vss sky130_fd_pr__nfet_01v8 w=32 l=1.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* matched twin of xinputp
xinputn drainn inn tail vss sky130_fd_pr__nfet_01v8 w=32 l=1.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* cross-coupled latch
* l=0.5 keeps its offset share small after the pair's gain
xlatchnp latchp latchn drainp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* matched twin of xlatchnp
xlatchnn latchn latchp drainn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* small, acts only after the nmos have split
xlatchpp latchp latchn rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched twin of xlatchpp
xlatchpn latchn latchp rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while clock is low
* resets a few ff within the low half cycle
xresetlp latchp clock rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched twin of xresetlp
xresetln latchn clock rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clears the pair drains so no decision carries over
xresetdp drainp clock rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched twin of xresetdp
xresetdn drainn clock rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* skewed inverters trip near 0.5 V, under the common-mode dip of both latch nodes
* they also keep the sr latch state off the latch nodes, which otherwise favours the opposite decision
* strong nfet against the weak pfet sets the low trip
xsetn set latchp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak pfet, trips only on a full latch swing
xsetp set latchp rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as xsetn
xresetn reset latchn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xsetp
xresetp reset latchn rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nor sr latch, q high after inp wins
* two pfets in series, twice the nfet
xqpa qtop reset rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two pfets in series, twice the nfet
xqpb q qbar qtop rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum logic nfet
xqna q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic nfet
xqnb q qbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror of the q side
xqbarpa qbartop set rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror of the q side
xqbarpb qbar q qbartop rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror of the q side
xqbarna qbar set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror of the q side
xqbarnb qbar q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer, with a twin on q to balance the latch
* drives the logic input bridge and wire
xoutn out qbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet for equal edges
xoutp out qbar rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same load as xoutn on q
xdummyn dummy q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same load as xoutp on q
xdummyp dummy q rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator
