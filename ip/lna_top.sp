* Cuyvel lna_top: lna as drawn, all but its three coils (layout/lna_top.tcl)
* The coils and the two estimates that stay off the block (M1's gate strip
* resistance, the source strap's inductance) are in ip/lna.sp.
* The kit's MIM generator draws at most 30 x 30 um, so each capacitor is an
* array of units, written here unit by unit as drawn.

.subckt lna_top rfin lg_in gate s d vdd vss rfout en lp att

* Input match
* DC block, 4 pF: 4 units of 22 x 22 um, 44 x 44 um together; bottom plates on
* lg_in, so the plates' substrate capacitance sits on the coil side
xcin1 rfin lg_in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcin2 rfin lg_in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcin3 rfin lg_in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcin4 rfin lg_in sky130_fd_pr__cap_mim_m3_1 w=22 l=22

xcore gate s d vdd vss en lp att lna_core

* Tank and gain-setting shunt
* about 1.11 pF, bottom plate on vdd; peak at 2.44 GHz with M2, Cc, Rsh's own
* capacitance, the drawn wiring at d and the mixer port as the rf bench measures
* it (1.1 kohm, 36 fF at tt)
xct d vdd sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45
* Rsh: 160 ohm at tt, about 18.4 dB into the mixer port at M1's 2.3 mA. Same poly
* as RS, so the load tracks 1/gm. Wide and short: its body capacitance sits on the
* tank. 5.73 um is the kit's widest drawn high-po width.
* In two segments: 340 ohm always (the low-power load, about 3 dB up), and
* 255 ohm with its switch's 48 ohm, opened in low power
xrsh d vdd vss sky130_fd_pr__res_high_po w=5.73 l=4.72
xrshlp d rshlp vss sky130_fd_pr__res_high_po w=5.73 l=3.22
* Opens the second segment while lp is high: gate on lp itself. 60/0.15 um,
* 48 ohm at tt, small enough that the opened segment's R in series with its
* 40 fF or so of off capacitance hardly loads the tank (9 kohm across it)
xmsh rshlp lp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12
+ ad=9.9 as=11.35 pd=63.96 ps=74.54

* Coupling to the mixer RF port, 2 pF: 2 units of 22 x 22 um (31 x 31 um together)
xcc1 d rfout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 d rfout sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Supply decoupling, 10 pF: two capacitors of 3 units of 29 x 29 um each
* (50 x 50 um each before)
xcdec1a vdd vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdec1b vdd vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdec1c vdd vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdec2a vdd vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdec2b vdd vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcdec2c vdd vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends lna_top
