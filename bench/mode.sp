Cuyvel mode: power-down current and state, wake-up after en rises

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
* gain: 0 high gain, 1 low gain (att high)
.param att = 0
.csparam setting = {lp}

* run 1 raises en at full supply; run 2 ramps the supply with en low, then
* releases en; both stay in the setting lp and the gain att. Runs 3 and 4 wake at
* full supply, then change lp with en high: 0 to 1, then 1 to 0. Runs 5 and 6
* wake at full supply in the setting lp, then change att with en high: 0 to 1
* (high to low gain), then 1 to 0.
.param supply_start = {vdd}
.param ramp_time = 1n
.param t_en = 10u
* lp goes from lp_from to lp_to at t_lp; both are the setting lp but in runs 3 and 4
.param lp_from = {lp}
.param lp_to = {lp}
.param t_lp = 1u
* att goes from att_from to att_to at t_att; both are the gain att but in runs 5 and 6
.param att_from = {att}
.param att_to = {att}
.param t_att = 1u

vdd vdd 0 pwl(0 {supply_start} {ramp_time} {vdd})
* en and lp through 1 kohm with a 1 ns edge, from logic gates on the core's supply
vensrc ensrc 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
ren ensrc en 1k
vlpsrc lpsrc 0 pwl(0 {lp_from * vdd} {t_lp} {lp_from * vdd} {t_lp + 1n} {lp_to * vdd})
rlp lpsrc lp 1k
vattsrc attsrc 0 pwl(0 {att_from * vdd} {t_att} {att_from * vdd} {t_att + 1n} {att_to * vdd})
ratt attsrc att 1k
rsource in 0 50
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 en lp att lna
* the mixer's port at 2.4 GHz; rfout is AC coupled, so its DC does not matter
rport rfout 0 1k
cport rfout 0 40f

.control
set num_threads=1
set wr_singlescale
save i(vdd) v(vdd) v(xlna.g) v(xlna.xtop.xcore_vcas) v(xlna.xtop.xcore_bias_n) v(xlna.xtop.xcore_bias_p)
save v(xlna.xtop.xcore_kick) v(xlna.xtop.xcore_vh) v(xlna.xtop.xcore_vv)
save v(xlna.xtop.xcore_c) v(xlna.xtop.xcore_gr)

* en rises at full supply, after 10 us in power-down
tran 10n 20u 0 10n
* time, supply current (A), each node's distance from its rail in power-down
* (V), kick (V)
let idd = -i(vdd)
let far_p = v(vdd) - v(xlna.xtop.xcore_bias_p)
wrdata mode_1.txt idd v(xlna.g) v(xlna.xtop.xcore_vcas) v(xlna.xtop.xcore_bias_n) far_p v(xlna.xtop.xcore_kick) v(xlna.xtop.xcore_vh) v(xlna.xtop.xcore_vv)
let supply = v(vdd)[length(v(vdd)) - 1]
set supply = "$&supply"

* 1 us supply ramp with en low, en released 19 us after it ends
alterparam supply_start = 0
alterparam ramp_time = 1u
alterparam t_en = 20u
reset
tran 10n 30u 0 10n
let idd = -i(vdd)
let far_p = v(vdd) - v(xlna.xtop.xcore_bias_p)
wrdata mode_2.txt idd v(xlna.g) v(xlna.xtop.xcore_vcas) v(xlna.xtop.xcore_bias_n) far_p v(xlna.xtop.xcore_kick) v(xlna.xtop.xcore_vh) v(xlna.xtop.xcore_vv)

* lp rises 4 us after en, at full supply
alterparam supply_start = $supply
alterparam ramp_time = 1n
alterparam t_en = 0.1u
alterparam lp_from = 0
alterparam lp_to = 1
alterparam t_lp = 4.1u
reset
tran 10n 9u 0 10n
let idd = -i(vdd)
let far_p = v(vdd) - v(xlna.xtop.xcore_bias_p)
wrdata mode_3.txt idd v(xlna.g) v(xlna.xtop.xcore_vcas) v(xlna.xtop.xcore_bias_n) far_p v(xlna.xtop.xcore_kick) v(xlna.xtop.xcore_vh) v(xlna.xtop.xcore_vv)

* lp falls 4 us after en
alterparam lp_from = 1
alterparam lp_to = 0
reset
tran 10n 9u 0 10n
let idd = -i(vdd)
let far_p = v(vdd) - v(xlna.xtop.xcore_bias_p)
wrdata mode_4.txt idd v(xlna.g) v(xlna.xtop.xcore_vcas) v(xlna.xtop.xcore_bias_n) far_p v(xlna.xtop.xcore_kick) v(xlna.xtop.xcore_vh) v(xlna.xtop.xcore_vv)

* att rises 4 us after en, at full supply and in the setting lp
alterparam lp_from = $&setting
alterparam lp_to = $&setting
alterparam att_from = 0
alterparam att_to = 1
alterparam t_att = 4.1u
reset
tran 2n 7u 0 2n
let idd = -i(vdd)
wrdata mode_5.txt idd v(xlna.xtop.xcore_vh) v(xlna.xtop.xcore_vv) v(xlna.xtop.xcore_vcas) v(xlna.xtop.xcore_c) v(xlna.g) v(xlna.xtop.xcore_gr)

* att falls 4 us after en
alterparam att_from = 1
alterparam att_to = 0
reset
tran 2n 7u 0 2n
let idd = -i(vdd)
wrdata mode_6.txt idd v(xlna.xtop.xcore_vh) v(xlna.xtop.xcore_vv) v(xlna.xtop.xcore_vcas) v(xlna.xtop.xcore_c) v(xlna.g) v(xlna.xtop.xcore_gr)

* en runs: when en rises (s), and the setting each run ends in
setplot new
let run = vector(2) + 1
let en_rise = vector(2)
let en_rise[0] = 10u
let en_rise[1] = 20u
let ends_in = vector(2) * 0 + setting
wrdata edges.txt en_rise ends_in

* lp runs: when lp changes (s), and the setting each run ends in
setplot new
let run = vector(2) + 3
let lp_edge = vector(2) * 0 + 4.1u
let ends_in = vector(2)
let ends_in[0] = 1
let ends_in[1] = 0
wrdata lp_edges.txt lp_edge ends_in

* att runs: when att changes (s), and the gain state each ends in (1 low gain)
setplot new
let run = vector(2) + 5
let att_edge = vector(2) * 0 + 4.1u
let ends_in = vector(2)
let ends_in[0] = 1
let ends_in[1] = 0
wrdata att_edges.txt att_edge ends_in
.endc

.end
