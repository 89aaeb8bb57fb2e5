* bias dac
.subckt bias_dac iref c5 c4 c3 c2 c1 c0 idac idrv vbn vdd vss

* input mirror, thick oxide on purpose: its 1.45 V diode drop sits near the
* target node's vds, so the replica's 4 x copy holds 0.15% over the corners.
* 128 um2 a device for 0.3% sigma
xin iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.6 x iref into the pmos reference
xcopy pref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12.8 l=16 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18

* pmos reference, 16 uA over ten 2 um fingers
* lvt because the standard pfet needs 1.2 V of gate drive at l=4
xref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* driver bias, 10 uA
xdrive idrv pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=4 nf=5 ad=2.175 as=2.175 pd=16.74 ps=16.74

* base current, 68 lsb = 0.68 of nominal, always steered out
xbase sbase pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=136 l=4 nf=68 ad=19.72 as=20.3 pd=155.72 ps=160.3
xbaseon idac vss sbase vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=0.5 nf=34 ad=9.86 as=10.44 pd=77.86 ps=82.44

* binary sources, 1.6 uA a 2 um finger, one instance a bit
xs5 s5 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xs4 s4 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xs3 s3 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xs2 s2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xs1 s1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs0 s0 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering pairs, half the source width so every source sees the same drop
xon5 idac n5 s5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xoff5 vss c5 s5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xon4 idac n4 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xoff4 vss c4 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xon3 idac n3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xoff3 vss c3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xon2 idac n2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xoff2 vss c2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xon1 idac n1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff1 vss c1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon0 idac n0 s0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff0 vss c0 s0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit inverters for the steering gates
xip5 n5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin5 n5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip4 n4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 n4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip3 n3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 n3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip2 n2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 n2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip1 n1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 n1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip0 n0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 n0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* gate line to the target mirror, carries no dc current
xvbn iref vbn vss sky130_fd_pr__res_high_po w=0.69 l=20 m=1
.ends bias_dac
