* Small core for tests/supply_split.test: the devices and terminals that
* bench/supply_split.tcl rewrites, named as in ip/lna_core.sp, with unequal
* mirror ratios (feed 3, cascode line 2) and one continuation line. Sizes
* are the test's own; the stand-in models are in supply_split_models.sp.

.subckt lna_core g s d vdd vss en lp
* mirror: diode branch, I_b's branch, the feed and the cascode line
xmp2 p2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1
xmpc2 bias_p vss p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1
xmp1 p1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1
xmpc1 bias_n vss p1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1
xmpfeed pf bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1
+ nf=3
xmpcf gr vss pf vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3
xmpcas vcas bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2
* loads of the feed and the cascode line
rfeed gr vss 5k
rcas vcas vss 5k
* NMOS pair and the 4x side's cascode
xmb1 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
xmb2a nb bias_n nrs vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
xmb2b nb bias_n nrs vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
xmb2c nb bias_n nrs vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
xmb2d nb bias_n nrs vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
rrs nrs vss 2k
xmbc bias_p bias_n nb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1
* lp inverter and the RS switch it drives
xmlpp lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xmlpn lp_b lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xmrs nrs lp_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
.ends lna_core
