* Four fingers of one device, one of them written source first, a finger of
* another length, a resistor and a capacitor
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=4 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.25
X4 a vss sky130_fd_pr__res_high_po_0p35 l=29
X5 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1.5k ps=4 w=4 l=0.15
Cw0 a b 1.5e-15
.ends pair
