* test netlist: extracted lna_top's devices for the budget deck's names; lp's
* inverter in the core is an lp-gated PMOS on vdd too; M2h with its nets in
* another order, and vv's diode beside M2v
.subckt lna_top rfin lg_in gate s d vdd vss rfout en lp
X7 s gate xcore_c vss sky130_fd_pr__nfet_01v8 w=275.2 l=0.15 nf=64
X20 d xcore_vcas xcore_c vss sky130_fd_pr__nfet_01v8 w=36 l=0.25 nf=8
X21 xcore_vh xcore_c d vss sky130_fd_pr__nfet_01v8 w=108 l=0.25 nf=24
X23 vdd xcore_vv xcore_c vss sky130_fd_pr__nfet_01v8 w=108 l=0.25 nf=24
X24 xcore_vv xcore_vv xcore_rcas vss sky130_fd_pr__nfet_01v8 w=36 l=0.25 nf=8
X12 xcore_lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
X45 rshlp lp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12
X129 rshlp d vss sky130_fd_pr__res_high_po_5p73 l=3.22
X140 vdd d vss sky130_fd_pr__res_high_po_5p73 l=4.72
X6 rfin lg_in sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X171 rfin lg_in sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X47 d rfout sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X118 d vdd sky130_fd_pr__cap_mim_m3_1 l=23.45 w=23.45
Cw4 d rshlp 0.2f
.ends lna_top
