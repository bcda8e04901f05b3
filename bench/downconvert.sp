Cuyvel downconvert: the whole receive path in one transient

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp
.include parts/mixer25.sp
.include parts/lo4.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
* gain: 0 high gain, 1 low gain (att high)
.param att = 0
.csparam setting = {lp}

* -40 dBm available at 2.4 GHz: 6.32 mV peak open circuit
vdd vdd 0 {vdd}
vsource source 0 dc 0 sin(0 6.3246m 2.4G)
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
save v(rfout) v(bbip) v(bbqp) v(bbin) v(bbqn) i(vdd) l.xlna.xls.lcoil#branch

* one whole IF period after settling
tran 2p 200n 0 2p
* the fundamental at 0 Hz is twice the mean
let fundamental_in = i(vdd)
let fundamental_freq = 0
let fundamental_from = 100n
let fundamental_to = 200n
.include lib/fundamental.ctl
let idd_ma = -1000 * fundamental_re / 2
let fundamental_in = i(l.xlna.xls.lcoil)
.include lib/fundamental.ctl
let id_m1_ma = 1000 * fundamental_re / 2
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"
* bias window of the setting: 1.5 to 5.0 mA, or 0.6 to 2.5 mA in low power
let idd_low = 1.5 - 0.9 * setting
let idd_high = 5.0 - 2.5 * setting
let in_window = fundamental_ok and (idd_ma ge idd_low) and (idd_ma le idd_high)

* RF port against the available source voltage
let fundamental_in = v(rfout)
let fundamental_freq = 2.4e9
.include lib/fundamental.ctl
let gain_ok = fundamental_ok
let gain_db = 20 * log10(fundamental_mag / (6.3246m / 2))

* 10 MHz tones, differential I and Q
let fundamental_freq = 10e6
let fundamental_in = v(bbip) - v(bbin)
.include lib/fundamental.ctl
let if_ok = fundamental_ok
let if_i_mv = 1000 * fundamental_mag
let phase_i = cph(fundamental_re + j(fundamental_im))
let fundamental_in = v(bbqp) - v(bbqn)
.include lib/fundamental.ctl

let if_ok = if_ok * fundamental_ok
let if_q_mv = 1000 * fundamental_mag
let if_phase_deg = 180 / pi * (cph(fundamental_re + j(fundamental_im)) - phase_i)

if in_window and gain_ok
  echo "gain_db = $&gain_db"
end
if in_window and if_ok
  echo "if_i_mv = $&if_i_mv"
  echo "if_q_mv = $&if_q_mv"
  echo "if_phase_deg = $&if_phase_deg"
end
.endc

.end
