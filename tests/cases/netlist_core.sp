* test netlist: lna_core's input pair, M2 in three groups of 5 um fingers: m2a 8
* (into d), m2h 36 (into d), m2v 24 (into vdd); high gain 44 fingers on, low gain 32
.subckt lna_core g s d vdd vss
xm1 c g s vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=70
+ ad=49 as=52 pd=320 ps=340
xm2a d vcas c vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8
xm2h d vh c vss sky130_fd_pr__nfet_01v8 w=180 l=0.25
+ nf=36
xm2v vdd vv c vss sky130_fd_pr__nfet_01v8 w=120 l=0.25 nf=24
.ends lna_core
