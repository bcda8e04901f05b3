* test netlist: lna_core whose M2v fingers are 4.5 um against the others' 5 um
.subckt lna_core g s d vdd vss
xm1 c g s vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=70
xm2a d vcas c vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8
xm2h d vh c vss sky130_fd_pr__nfet_01v8 w=180 l=0.25 nf=36
xm2v vdd vv c vss sky130_fd_pr__nfet_01v8 w=108 l=0.25 nf=24
.ends lna_core
