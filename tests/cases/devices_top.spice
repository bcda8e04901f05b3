* lna_top as extracted, two devices and a wire (written for tests/volterra.test)
.subckt lna_top rfin lg_in gate s d vdd vss rfout en
X3 xcore_c gate s vss sky130_fd_pr__nfet_01v8 w=275.2 ad=45 as=48 pd=296 ps=315 l=0.15 nf=64
X9 d xcore_vcas xcore_c vss sky130_fd_pr__nfet_01v8 w=144 ad=23 as=21 pd=172 ps=153 l=0.25 nf=32
X12 d rfout sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw5 d xcore_c 1.03764e-14
.ends
