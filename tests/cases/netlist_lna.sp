* test netlist: lna with known sizes
.subckt lna rfin rfout vdd vss
xcin rfin in sky130_fd_pr__cap_mim_m3_1 w=40 l=41
cin_est in vss 55f
xlg in gate coil l=9.1n
rgate gate g 1.5
xcore g s d vdd vss lna_core
lstrap s s_coil 3p
xls s_coil vss coil l=0.61n ; inline comment
xld vdd d coil
+ l=2.9n
xct d vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=22
xrsh d vdd vss sky130_fd_pr__res_high_po w=6.5 l = 2.2
xcc d rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=32
crfout_est rfout vss 0.02p
.ends lna
