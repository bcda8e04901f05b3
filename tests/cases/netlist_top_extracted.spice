* test netlist: extracted lna_top's capacitances by name
.subckt lna_top rfin lg_in gate s d vdd vss rfout en
X7 s gate xcore_c vss sky130_fd_pr__nfet_01v8 w=275.2 l=0.15 nf=64
X6 rfin lg_in sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw0 lg_in rfin 100f
Cw1 lg_in vss 30f
Cw2 gate s 20f
Cw3 s gate 5f
Cw4 gate vss 7f
Cw5 xcore_c d 10f
Cw6 d rfout 80f
Cw7 rfout vss 15f
Cw8 rfout vdd 2f
Cw9 xcore_gr xcore_rc 9f
Cw10 d vdd 50f
.ends lna_top
