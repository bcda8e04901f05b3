* Cuyvel LNA

.subckt lna rfin rfout vdd vss

* Input match, centred at 2.44 GHz with the pad and ESD diodes at rfin
* DC block, 4 pF
xcin rfin in sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* estimate: Cin bottom plate and wire
cin_est in vss 60f
* tunes out Cgs with Cin and the port's 336 fF
xlg in gate coil l=8.3n
* estimate: Lg to core wire
cgate_est gate vss 20f
* estimate: M1 gate resistance, poly contacted at both ends of each finger,
* R_sh W_f / (12 L nf) = 48.2 x 4.5 / (12 x 0.15 x 96), R_sh the kit's rp1
rgate gate g 1.26
* estimate: gate wire inside the core's input
cg_est g vss 20f

xcore g s d vdd vss lna_core
* Re(Zin) = wT Ls plus Lg's loss, brought to 50 ohm by the port capacitance
xls s vss coil l=0.65n

* Tank and gain-setting shunt
* Rp = 450 ohm at Q = 10
xld vdd d coil l=3n
* 0.9 pF, bottom plate on vdd; resonance near 2.44 GHz with M2, Cc and the mixer
xct d vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* 410 ohm, sets about 18.5 dB; same poly as RS, so the load tracks 1/gm
xrsh d vdd vss sky130_fd_pr__res_high_po w=5.73 l=6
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
