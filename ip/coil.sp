* Lumped on-chip coil, Q = 10 at 2.4 GHz
.subckt coil a b l=1n
lcoil a m {l}
rloss m b {2*3.14159265*2.4e9*l/10}
.ends coil
