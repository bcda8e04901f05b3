* test netlist: lna_core without its cascode
.subckt lna_core g s d vdd vss
xm1 c g s vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=70
.ends lna_core
