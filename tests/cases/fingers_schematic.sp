.subckt cell g d s other vss
xswitch d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=3.625 as=2.9 pd=26.45 ps=21.16
.ends cell
