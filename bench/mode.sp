Cuyvel mode: power-down current and state, wake-up after en rises

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
.csparam setting = {lp}

* run 1 raises en at full supply; run 2 ramps the supply with en low, then releases en
.param supply_start = {vdd}
.param ramp_time = 1n
.param t_en = 10u

vdd vdd 0 pwl(0 {supply_start} {ramp_time} {vdd})
* en through 1 kohm with a 1 ns edge, from a logic gate on the core's supply
vensrc ensrc 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
ren ensrc en 1k
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
rsource in 0 50
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 en lp lna
* the mixer's port at 2.4 GHz; rfout is AC coupled, so its DC does not matter
rport rfout 0 1k
cport rfout 0 40f

.control
set num_threads=1
set wr_singlescale
save i(vdd) v(vdd) v(xlna.g) v(xlna.xtop.xcore_vcas) v(xlna.xtop.xcore_bias_n) v(xlna.xtop.xcore_bias_p)

* en rises at full supply, after 10 us in power-down
tran 10n 20u 0 10n
* time, supply current (A), then each node's distance from its rail in power-down (V)
let idd = -i(vdd)
let far_p = v(vdd) - v(xlna.xtop.xcore_bias_p)
wrdata mode_1.txt idd v(xlna.g) v(xlna.xtop.xcore_vcas) v(xlna.xtop.xcore_bias_n) far_p

* 1 us supply ramp with en low, en released 19 us after it ends
alterparam supply_start = 0
alterparam ramp_time = 1u
alterparam t_en = 20u
reset
tran 10n 30u 0 10n
let idd = -i(vdd)
let far_p = v(vdd) - v(xlna.xtop.xcore_bias_p)
wrdata mode_2.txt idd v(xlna.g) v(xlna.xtop.xcore_vcas) v(xlna.xtop.xcore_bias_n) far_p

* when en rises in each run, s
setplot new
let run = vector(2) + 1
let en_rise = vector(2)
let en_rise[0] = 10u
let en_rise[1] = 20u
wrdata edges.txt en_rise
.endc

.end
