* a netlist with neither lna_top's extracted names nor lna_core's (written for tests/volterra.test)
.subckt other a b
X1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
