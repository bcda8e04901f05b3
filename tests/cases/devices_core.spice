* lna_core's own nets, M1 and M2 and a wire (written for tests/volterra.test)
.subckt lna_core g s d vdd vss en
xm1 c g s vss sky130_fd_pr__nfet_01v8 w=275.2 l=0.15 nf=64
+ ad=45 as=48 pd=296 ps=315
xm2 d vcas c vss sky130_fd_pr__nfet_01v8 w=144 l=0.25 nf=32
cw1 c vss 8f
.ends lna_core
