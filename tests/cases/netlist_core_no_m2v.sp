* test netlist: lna_core with M2's groups into d but not the one into vdd
.subckt lna_core g s d vdd vss
xm1 c g s vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=70
xm2a d vcas c vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8
xm2h d vh c vss sky130_fd_pr__nfet_01v8 w=180 l=0.25 nf=36
.ends lna_core
