* test netlist: lna_top with a Cin unit missing (xcin2)
.subckt lna_top rfin lg_in gate s d vdd vss rfout en lp
xcin4 rfin lg_in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcin1 rfin lg_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin3 rfin lg_in sky130_fd_pr__cap_mim_m3_1
+ w=10 l=30
xcore gate s d vdd vss en lp lna_core
xct d vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=22
xrsh d vdd vss sky130_fd_pr__res_high_po w=6.5 l = 2.2
xrshlp d rshlp vss sky130_fd_pr__res_high_po w=6.5 l=1.7
xmsh rshlp lp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8
+ ad=8 as=9 pd=50 ps=60
xcc1 d rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=32
xcc2 d rfout sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends lna_top
