Cuyvel startup: bias start-up after supply ramps and from zero current

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
* gain: 0 high gain, 1 low gain (att high)
.param att = 0
.csparam setting = {lp}

.param supply_start = 0
.param ramp_time = 1u
.param bias_p_start = 0

vdd vdd 0 pwl(0 {supply_start} {ramp_time} {vdd})
rsource in 0 50
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 en lp att lna
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}
* the mixer's port at 2.4 GHz; rfout is AC coupled, so its DC does not matter
rport rfout 0 1k
cport rfout 0 40f

* zero-current state of the bias loop; run 3 releases it at full supply (the
* core's inner nets by lna_top's extracted names, xcore_NET)
.ic v(xlna.xtop.xcore_bias_p)={bias_p_start} v(xlna.xtop.xcore_bias_n)=0

* the supply sweep's start: run 1's last point. In the transients the nodesets
* sit at the .ic values above (zero at zero supply in runs 1 and 2).
.param ns_bias_p = {bias_p_start}
.param ns_bias_n = 0
.nodeset v(xlna.xtop.xcore_bias_p)={ns_bias_p} v(xlna.xtop.xcore_bias_n)={ns_bias_n}

.control
set num_threads=1
set wr_singlescale
* supply current, M1's current (its source coil) and the start-up's kick
save i(vdd) v(vdd) l.xlna.xls.lcoil#branch v(xlna.xtop.xcore_kick)
save v(xlna.xtop.xcore_bias_p) v(xlna.xtop.xcore_bias_n)

* 1 us ramp
alterparam ramp_time = 1u
reset
tran 10n 31u 0 10n
* time, supply current (mA), kick (V)
let idd_ma = -1000 * i(vdd)
wrdata settle_1.txt idd_ma v(xlna.xtop.xcore_kick)
* run 1's last point: supply and M1's current, and the loop's state
let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
set supply = "$&supply"
let end_idd = idd_ma[last]
set end_idd = "$&end_idd"
let end_id_m1 = 1000 * i(l.xlna.xls.lcoil)[last]
set end_id_m1 = "$&end_id_m1"
let end_bias_p = v(xlna.xtop.xcore_bias_p)[last]
set end_bias_p = "$&end_bias_p"
let end_bias_n = v(xlna.xtop.xcore_bias_n)[last]
set end_bias_n = "$&end_bias_n"

* 100 us ramp
alterparam ramp_time = 100u
reset
tran 50n 130u 0 50n
let idd_ma = -1000 * i(vdd)
wrdata settle_2.txt idd_ma v(xlna.xtop.xcore_kick)

* full supply from the zero-current state
alterparam supply_start = $supply
alterparam ramp_time = 1n
alterparam bias_p_start = $supply
reset
tran 10n 30u 0 10n
let idd_ma = -1000 * i(vdd)
wrdata settle_3.txt idd_ma v(xlna.xtop.xcore_kick)

* M1's supply sensitivity and the feed PMOS's headroom, from vdd down to
* 0.9 vdd, starting from nodesets at run 1's last point
alterparam ns_bias_p = $end_bias_p
alterparam ns_bias_n = $end_bias_n
reset
save i(vdd) v(vdd) v(xlna.xtop.xcore_pf) v(xlna.xtop.xcore_fc) l.xlna.xls.lcoil#branch
let supply_low = 0.9 * $supply
let supply_step = 0.01 * $supply
dc vdd $supply $&supply_low -$&supply_step
let last = length(v(vdd)) - 1
let id_m1 = i(l.xlna.xls.lcoil)
let sweep_idd = -1000 * i(vdd)[0]
set sweep_idd = "$&sweep_idd"
let sensitivity = ((id_m1[0] - id_m1[last]) / id_m1[0]) / ((v(vdd)[0] - v(vdd)[last]) / v(vdd)[0])
set sensitivity = "$&sensitivity"
* source to drain, positive when the PMOS conducts
let vds = v(vdd)[0] - v(xlna.xtop.xcore_pf)[0]
set vds = "$&vds"
let vds_low = v(vdd)[last] - v(xlna.xtop.xcore_pf)[last]
set vds_low = "$&vds_low"
* the cascode gate line's feed (xmpcas, at fc above its switch) at 0.9 vdd
let cas_vds_low = v(vdd)[last] - v(xlna.xtop.xcore_fc)[last]
set cas_vds_low = "$&cas_vds_low"

* when each ramp ends (s), and the setting each run ends in
setplot new
let run = vector(3) + 1
let ramp_end = vector(3)
let ramp_end[0] = 1u
let ramp_end[1] = 100u
let ramp_end[2] = 0
let ends_in = vector(3) * 0 + setting
wrdata ramps.txt ramp_end ends_in

* run 1's end beside the sweep's first point: supply current (mA), M1's current
* (mA), the sweep's supply current (mA), supply sensitivity, the feed's V_DS at
* vdd and at 0.9 vdd (V), the cascode gate line feed's V_DS at 0.9 vdd (V)
setplot new
let point = vector(1)
let idd_end = $end_idd
let id_m1_end = $end_id_m1
let idd_sweep = $sweep_idd
let supply_sensitivity = $sensitivity
let feed_vds = $vds
let feed_vds_low = $vds_low
let cas_feed_vds_low = $cas_vds_low
wrdata sweep.txt idd_end id_m1_end idd_sweep supply_sensitivity feed_vds feed_vds_low cas_feed_vds_low
.endc

.end
