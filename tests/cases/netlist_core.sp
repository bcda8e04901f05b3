* test netlist: lna_core's input pair
.subckt lna_core g s d vdd vss
xm1 c g s vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=70
+ ad=49 as=52 pd=320 ps=340
xm2 d vcas c vss sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=44
.ends lna_core
