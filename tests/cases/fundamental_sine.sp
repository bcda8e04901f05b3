Known sines through the fundamental reduction (bench/lib/fundamental.ctl)

* 0.5 V DC, 0.2 V at 2.4 GHz with sin(w t + 120 deg) = cos(w t + 30 deg),
* 50 mV at 10 MHz with sin(w t) = cos(w t - 90 deg)
vrf rf 0 dc 0 sin(0.5 0.2 2.4G 0 0 120)
vif x rf dc 0 sin(0 50m 10Meg)
rx x 0 1k

.control
set num_threads=1
save v(x)
* the benches' steps and window (bench/downconvert.sp)
tran 2p 200n 0 2p
let fundamental_in = v(x)
let fundamental_from = 100n
let fundamental_to = 200n

let fundamental_freq = 2.4e9
.include ../../bench/lib/fundamental.ctl
let sine_deg = 180 / pi * cph(fundamental_re + j(fundamental_im))
echo "rf_ok = $&fundamental_ok"
echo "rf_mag = $&fundamental_mag"
echo "rf_deg = $&sine_deg"

let fundamental_freq = 10e6
.include ../../bench/lib/fundamental.ctl
let sine_deg = 180 / pi * cph(fundamental_re + j(fundamental_im))
echo "if_mag = $&fundamental_mag"
echo "if_deg = $&sine_deg"

* at 0 Hz: twice the mean
let fundamental_freq = 0
.include ../../bench/lib/fundamental.ctl
echo "dc_re = $&fundamental_re"
echo "dc_im = $&fundamental_im"

* windows not inside the run, or empty
let fundamental_freq = 2.4e9
let fundamental_from = 100n
let fundamental_to = 201n
.include ../../bench/lib/fundamental.ctl
echo "late_ok = $&fundamental_ok"
let fundamental_from = -1n
let fundamental_to = 99n
.include ../../bench/lib/fundamental.ctl
echo "early_ok = $&fundamental_ok"
let fundamental_from = 150n
let fundamental_to = 150n
.include ../../bench/lib/fundamental.ctl
echo "empty_ok = $&fundamental_ok"
let fundamental_from = 200n
let fundamental_to = 100n
.include ../../bench/lib/fundamental.ctl
echo "reversed_ok = $&fundamental_ok"
.endc

.end
