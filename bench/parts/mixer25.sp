* 25% passive quadrature mixer, voltage-mode baseband

.subckt mixer25 rf lo0 lo1 lo2 lo3 bbip bbqp bbin bbqn vcm vss

* switches 10 / 0.15, one finger
xswitch0 rf lo0 bbip vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswitch1 rf lo1 bbqp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswitch2 rf lo2 bbin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswitch3 rf lo3 bbqn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 1 kohm to common mode: res_high_po 1.41 / 3.13
xload0 bbip vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xload1 bbqp vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xload2 bbin vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xload3 bbqn vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* 10 pF hold: cap_mim_m3_1 70.56 x 70.56
xhold0 bbip vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xhold1 bbqp vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xhold2 bbin vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xhold3 bbqn vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

.ends mixer25
