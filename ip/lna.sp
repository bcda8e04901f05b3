* Cuyvel LNA

.subckt lna rfin rfout vdd vss

* Input match, centred at 2.44 GHz with the pad and ESD diodes at rfin
* DC block, 4 pF
xcin rfin in sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* estimate: Cin bottom plate and wire
cin_est in vss 60f
* Lg 9.87 nH: synthesis at tt gives 13.36 nH; re-centred -26% for M1's 74 fF gate-bulk
* capacitance and the wire loads, which its model leaves out
xlg in gate coil l=9.87n
* estimate: Lg to core wire
cgate_est gate vss 20f
* estimate: M1 gate resistance, poly contacted at both ends of each finger,
* R_sh W_f / (12 L nf) = 48.2 x 4.3 / (12 x 0.15 x 80), R_sh the kit's rp1
rgate gate g 1.44

xcore g s d vdd vss lna_core
* Ls 0.53 nH: synthesis at tt gives 0.256 nH; re-centred +108% to bring Re(Zin) from
* 37 to 47 ohm once Lg is shorter and less lossy
xls s vss coil l=0.53n

* Tank and gain-setting shunt
* Rp = 450 ohm at Q = 10
xld vdd d coil l=3n
* about 1.05 pF, bottom plate on vdd; peak at 2.44 GHz with M2, Cc, Rsh's own
* capacitance and the mixer port as the rf bench measures it (1.1 kohm, 36 fF at tt)
xct d vdd sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8
* 153 ohm at tt, about 18.5 dB into the mixer port. Same poly as RS, so the load
* tracks 1/gm. Wide and short: its body capacitance sits on the tank.
xrsh d vdd vss sky130_fd_pr__res_high_po w=7 l=2
* estimate: Cc bottom plate and drain wire
cd_est d vss 60f

* Coupling to the mixer RF port, 2 pF
xcc d rfout sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* estimate: output wire
crfout_est rfout vss 20f

* Supply decoupling, 10 pF
xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends lna
