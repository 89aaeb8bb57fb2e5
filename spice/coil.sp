* lumped coil, q of 12 at the carrier, same series resistance at dc
.subckt coil a b l=10n
l1 a m {l}
r1 m b {2*3.14159265*915e6*l/12}
.ends coil
