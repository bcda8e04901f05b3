Cuyvel iip3_mixer: two tones at 2.410 and 2.415 GHz with the mixer switching

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp
.include parts/mixer25.sp
.include parts/lo4.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
* gain: 0 high gain, 1 low gain (att high)
.param att = 0

* level: available power of each tone, dBm (signoff sim --at level=...)
* The products fall at 2.405 and 2.420 GHz, clear of the LO's own products.
.param power_dbm = {level}
.param tone = {sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))}
vdd vdd 0 {vdd}
vtone1 source between dc 0 sin(0 {tone} 2.410G)
vtone2 between 0 dc 0 sin(0 {tone} 2.415G)
rsource source in 50
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 en lp att lna
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}
xmixer rfout lo0 lo1 lo2 lo3 bbip bbqp bbin bbqn vcm 0 mixer25
vcm vcm 0 {0.9 + 0}
xlo lo0 lo1 lo2 lo3 0 lo4

.control
set num_threads=1
save v(rfout) v(xlna.g) v(xlna.s) i(vdd) l.xlna.xls.lcoil#branch

* 100 ns to settle, then two windows of 200 ns; saving starts a little
* earlier, so that the first window lies inside the saved run
tran 2p 500n 90n 2p
.include iip3_tones.ctl

.endc

.end
