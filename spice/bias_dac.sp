* bias dac
.subckt bias_dac iref c5 c4 c3 c2 c1 c0 idac idrv vbn ref_ok vdd vss

* input mirror, thick oxide on purpose: its 1.45 V diode drop sits near the
* target node's vds, so the replica's 4 x copy holds 0.15% over the corners.
* 128 um2 a device for 0.3% sigma
xin iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.6 x iref into the pmos reference
xcopy pref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12.8 l=16 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18

* pmos reference, 16 uA over ten 2 um fingers
* lvt because the standard pfet needs 1.2 V of gate drive at l=4
xref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* driver bias, 40 ua aim, less when slow process or 1.7 V leaves the mirror little headroom
xdrive idrv pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=4 nf=20 ad=7.25 as=7.975 pd=55.8 ps=61.38

* base current, 65 fingers of 1.6 ua = 104 ua at code 0, always steered out
xbase sbase pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=130 l=4 nf=65 ad=19.14 as=19.14 pd=151.1 ps=151.1
xbaseon idac vss sbase vdd sky130_fd_pr__pfet_g5v0d10v5 w=65 l=0.5 nf=26 ad=9.425 as=10.15 pd=72.54 ps=78.12

* binary sources, 2.4 ua a 3 um finger, one instance a bit
* The lsb is 1.5 of the base finger so that codes 2 to 61 span 0.68 to 1.56 of the
* nominal 160 ua, the corner spread and 4 sigma of replica mismatch.
xs5 s5 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9
xs4 s4 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
xs3 s3 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xs2 s2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xs1 s1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xs0 s0 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* steering pairs, thick oxide because their gates swing the whole supply
* half the source width so every source sees the same drop
xon5 idac n5 s5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
xoff5 vss c5 s5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
xon4 idac n4 s4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xoff4 vss c4 s4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xon3 idac n3 s3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xoff3 vss c3 s3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xon2 idac n2 s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xoff2 vss c2 s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xon1 idac n1 s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoff1 vss c1 s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xon0 idac n0 s0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoff0 vss c0 s0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bit inverters for the steering gates, thick oxide on the full supply
xip5 n5 c5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin5 n5 c5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip4 n4 c4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin4 n4 c4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip3 n3 c3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin3 n3 c3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2 n2 c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 n2 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1 n1 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 n1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip0 n0 c0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin0 n0 c0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference-present detector, a copy of iref against a fixed pull-up
* missing sits at vdd while iref is under the pull-up's 0.8 to 2.4 ua, and under
* 75 mv with iref at 10 ua, so the inverter after it draws no static current.
* same as xin, sinks up to 10 ua
xpresent missing iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate on vss, 1.3 ua at tt, a tenth of the copy
xpullup missing vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ref_ok to the search logic, high while iref is present, thick oxide on the full supply
* twice the nfet's width for a threshold near mid-supply
xrefokp ref_ok missing vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* smallest device: the pair puts about 2 ff of gate on the 1.3 ua node
xrefokn ref_ok missing vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate line to the target mirror, carries no dc current
xvbn iref vbn vss sky130_fd_pr__res_high_po w=0.69 l=20 m=1
.ends bias_dac
