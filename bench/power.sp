Cuyvel power: supply power with the LO running

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp
.include parts/mixer25.sp
.include parts/lo4.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
* gain: 0 high gain, 1 low gain (att high)
.param att = 0

vdd vdd 0 {vdd}
vsource source 0 dc 0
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
save i(vdd) v(vdd) l.xlna.xls.lcoil#branch

* average over whole LO periods after the first 20 ns
tran 2p 120n 0 2p
* the fundamental at 0 Hz is twice the mean
let fundamental_in = i(vdd)
let fundamental_freq = 0
let fundamental_from = 20n
let fundamental_to = 20n + 239 / 2.39e9
.include lib/fundamental.ctl
let idd_ma = -1000 * fundamental_re / 2
let vdd_value = v(vdd)[0]
let fundamental_in = i(l.xlna.xls.lcoil)
.include lib/fundamental.ctl

let id_m1_ma = 1000 * fundamental_re / 2
let power_mw = vdd_value * idd_ma
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"
if fundamental_ok and (idd_ma ge 1.5) and (idd_ma le 5.0)
  echo "power_mw = $&power_mw"
end
.endc

.end
