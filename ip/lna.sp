* Cuyvel LNA: the drawn block lna_top (ip/lna_top.sp) and its three coils

.subckt lna rfin rfout vdd vss en lp att

* Cin, lna_core, the tank's Ct and Rsh, Cc and the decoupling, as drawn
xtop rfin in g s d vdd vss rfout en lp att lna_top

* Input match, centred at 2.44 GHz with the pad and ESD diodes at rfin
* Lg 10.5 nH: synthesis at tt and 2.3 mA on the drawn lna_top gives 11.32 nH at W 265.5 um;
* centred on the extracted lna_top at the built 275 um (10.25 nH on the core alone with wire estimates)
xlg in gate coil l=10.5n
* estimate: M1 gate resistance, poly contacted at both ends of each finger,
* R_sh W_f / (12 L nf) = 48.2 x 4.3 / (12 x 0.15 x 64) = 1.80 ohm, R_sh the kit's rp1,
* plus a third of the drawn g strip (met3 and met4, 1.2 um wide, 0.75 ohm end to
* end) that feeds the fingers along M1; Magic extracts no resistance here
rgate gate g 2.05

* estimate: M1's drawn source strap (met2 to met4, 35 um wide, 2.6 um long) and
* the core's ground return to its vss label, about 1 pH each; Magic extracts
* no inductance, and Ls is centred with this in series
lstrap s s_coil 2p
* Ls 0.51 nH: synthesis gives 0.441 nH; brings Re(Zin) at the port to 50 ohm on
* the extracted lna_top (0.53 nH on the core alone with wire estimates)
xls s_coil vss coil l=0.51n

* Tank coil, Rp = 450 ohm at Q = 10
xld vdd d coil l=3n

.ends lna
