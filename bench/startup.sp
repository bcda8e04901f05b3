Cuyvel startup: bias start-up after supply ramps and from zero current

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
.csparam setting = {lp}

.param supply_start = 0
.param ramp_time = 1u
.param bias_p_start = 0

vdd vdd 0 pwl(0 {supply_start} {ramp_time} {vdd})
rsource in 0 50
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 en lp lna
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* the mixer's port at 2.4 GHz; rfout is AC coupled, so its DC does not matter
rport rfout 0 1k
cport rfout 0 40f

* zero-current state of the bias loop; run 3 releases it at full supply (the
* core's inner nets by lna_top's extracted names, xcore_NET)
.ic v(xlna.xtop.xcore_bias_p)={bias_p_start} v(xlna.xtop.xcore_bias_n)=0

.control
set num_threads=1
set wr_singlescale
save i(vdd) v(vdd)

* 1 us ramp
alterparam ramp_time = 1u
reset
tran 10n 31u 0 10n
let idd_ma = -1000 * i(vdd)
wrdata settle_1.txt idd_ma
let supply = v(vdd)[length(v(vdd)) - 1]
set supply = "$&supply"

* 100 us ramp
alterparam ramp_time = 100u
reset
tran 50n 130u 0 50n
let idd_ma = -1000 * i(vdd)
wrdata settle_2.txt idd_ma

* full supply from the zero-current state
alterparam supply_start = $supply
alterparam ramp_time = 1n
alterparam bias_p_start = $supply
reset
tran 10n 30u 0 10n
let idd_ma = -1000 * i(vdd)
wrdata settle_3.txt idd_ma

* when each ramp ends, s
setplot new
let run = vector(3) + 1
let ramp_end = vector(3)
let ramp_end[0] = 1u
let ramp_end[1] = 100u
let ramp_end[2] = 0
wrdata ramps.txt ramp_end

* M1's supply sensitivity and the feed PMOS's headroom, from vdd down to 0.9 vdd
save i(vdd) v(vdd) v(xlna.xtop.xcore_pf) l.xlna.xls.lcoil#branch
let supply_low = 0.9 * $supply
let supply_step = 0.01 * $supply
dc vdd $supply $&supply_low -$&supply_step
let last = length(v(vdd)) - 1
let id_m1 = i(l.xlna.xls.lcoil)
let idd_ma = -1000 * i(vdd)[0]
let id_m1_ma = 1000 * id_m1[0]
let supply_sensitivity = ((id_m1[0] - id_m1[last]) / id_m1[0]) / ((v(vdd)[0] - v(vdd)[last]) / v(vdd)[0])
* source to drain, positive when the PMOS conducts
let feed_vds_v = v(vdd)[0] - v(xlna.xtop.xcore_pf)[0]
let feed_vds_low_v = v(vdd)[last] - v(xlna.xtop.xcore_pf)[last]
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"
if (idd_ma ge 1.5) and (idd_ma le 5.0)
  echo "supply_sensitivity = $&supply_sensitivity"
  echo "feed_vds_v = $&feed_vds_v"
  echo "feed_vds_low_v = $&feed_vds_low_v"
end
.endc

.end
