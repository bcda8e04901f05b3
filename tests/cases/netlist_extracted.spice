* test netlist: extracted capacitances
X4 c g s vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=70
C0 c g 10f
C1 g c 5e-15
C2 c vss 3f
C3 c vcas 2f
C4 s g 7f
C5 gr rc 9f
C6 d vdd 4f
