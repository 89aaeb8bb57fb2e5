* strongarm comparator with sr output latch
* Every device is thick oxide, because the latch and its logic swing the whole supply,
* up to 2.0 V, above the 1.95 V to which the kit characterises its 1.8 V devices.
.subckt comparator clk inp inn out vdd vss

* clock buffer
* minimum stage, sees only the next inverter
xclockbarn clockbar clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet for equal edges
xclockbarp clockbar clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives tail and four precharge gates
xclockn clock clockbar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the nfet for equal edges
xclockp clock clockbar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail and input pair
* nmos pair because the inputs sit 0.3 to 0.5 V under vdd
* long and narrow, caps the evaluation current and kickback
xtail tail clock vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 192 um2, thick oxide matches worse than thin: about 1.5 mv sigma at ff_cold
xinputp drainp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* matched twin of xinputp
xinputn drainn inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* cross-coupled latch
* l=0.5 keeps its offset share small after the pair's gain
xlatchnp latchp latchn drainp vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* matched twin of xlatchnp
xlatchnn latchn latchp drainn vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* small, acts only after the nmos have split
xlatchpp latchp latchn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched twin of xlatchpp
xlatchpn latchn latchp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while clock is low
* resets a few ff within the low half cycle
xresetlp latchp clock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched twin of xresetlp
xresetln latchn clock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clears the pair drains so no decision carries over
xresetdp drainp clock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched twin of xresetdp
xresetdn drainn clock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* skewed inverters trip low, under the common-mode dip of both latch nodes
* they also keep the sr latch state off the latch nodes, which otherwise favours the opposite decision
* strong nfet against the weak pfet sets the low trip
xsetn set latchp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak pfet, trips only on a full latch swing
xsetp set latchp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as xsetn
xresetn reset latchn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xsetp
xresetp reset latchn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nor sr latch, q high after inp wins
* two pfets in series, twice the nfet
xqpa qtop reset vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two pfets in series, twice the nfet
xqpb q qbar qtop vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum logic nfet
xqna q reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic nfet
xqnb q qbar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror of the q side
xqbarpa qbartop set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror of the q side
xqbarpb qbar q qbartop vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror of the q side
xqbarna qbar set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror of the q side
xqbarnb qbar q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer, with a twin on q to balance the latch
* drives the logic input bridge and wire
xoutn out qbar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet for equal edges
xoutp out qbar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same load as xoutn on q
xdummyn dummy q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same load as xoutp on q
xdummyp dummy q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator
