* Cuyvel LNA

.subckt lna rfin rfout vdd vss en

* Input match, centred at 2.44 GHz with the pad and ESD diodes at rfin
* DC block, 4 pF
xcin rfin in sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* estimate: Cin bottom plate and wire
cin_est in vss 60f
* Lg 10.25 nH: synthesis at tt and 2.3 mA gives 11.36 nH at W 255 um; centred on the
* extracted core at the built 275 um (doc/error_budget.md)
xlg in gate coil l=10.25n
* estimate: Lg to core wire
cgate_est gate vss 20f
* estimate: M1 gate resistance, poly contacted at both ends of each finger,
* R_sh W_f / (12 L nf) = 48.2 x 4.3 / (12 x 0.15 x 64) = 1.80 ohm, R_sh the kit's rp1,
* plus a third of the drawn g strip (met3 and met4, 1.2 um wide, 0.75 ohm end to
* end) that feeds the fingers along M1; Magic extracts no resistance here
rgate gate g 2.05

xcore g s d vdd vss en lna_core
* estimate: M1's drawn source strap (met2 to met4, 35 um wide, 2.6 um long) and
* the core's ground return to its vss label, about 1 pH each; Magic extracts
* no inductance, and Ls is centred with this in series
lstrap s s_coil 2p
* Ls 0.53 nH: synthesis gives 0.464 nH; brings Re(Zin) at the port to 50 ohm on
* the extracted core
xls s_coil vss coil l=0.53n

* Tank and gain-setting shunt
* Rp = 450 ohm at Q = 10
xld vdd d coil l=3n
* about 1.05 pF, bottom plate on vdd; peak at 2.44 GHz with M2, Cc, Rsh's own
* capacitance and the mixer port as the rf bench measures it (1.1 kohm, 36 fF at tt)
xct d vdd sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8
* 171 ohm at tt, about 18.4 dB into the mixer port on the extracted core at
* M1's 2.3 mA. Same poly as RS, so
* the load tracks 1/gm. Wide and short: its body capacitance sits on the tank.
xrsh d vdd vss sky130_fd_pr__res_high_po w=7 l=2.4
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
