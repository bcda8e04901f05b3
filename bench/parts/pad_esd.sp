* Bond pad with junction-diode ESD

.subckt pad_esd pad vdd vss

* pad capacitance, ideal: a bench estimate, not a kit device
cpad pad vss 150f

* 10 x 10 um each; area and perim are um2 and um under the kit's scale=1u
xdown vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
xup pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40

.ends pad_esd
