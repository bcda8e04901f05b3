* Cuyvel model fit: fundamental gain at -40 and -24 dBm with the mixer switching
* (deck body; bench/model.tcl puts the header and the core's netlist in front of it)

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp
.include parts/mixer25.sp
.include parts/lo4.sp

vdd vdd 0 {vdd}
vsource source 0 dc 0 sin(0 1m 2.4G)
rsource source in 50
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 lna
xmixer rfout lo0 lo1 lo2 lo3 bbip bbqp bbin bbqn vcm 0 mixer25
vcm vcm 0 {0.9 + 0}
xlo lo0 lo1 lo2 lo3 0 lo4

.control
set num_threads=1
save v(rfout)
let fundamental_freq = 2.4e9
let fundamental_from = 100n
let fundamental_to = 200n

* -40 dBm: 6.32 mV peak open circuit
alter @vsource[sin] = [ 0 6.3246m 2.4G ]
tran 2p 200n 0 2p
let fundamental_in = v(rfout)
.include lib/fundamental.ctl
let gain_small_db = 20 * log10(fundamental_mag / (6.3246m / 2))
if fundamental_ok
  echo "gain_small_db = $&gain_small_db"
end

* -24 dBm: 39.9 mV peak open circuit
alter @vsource[sin] = [ 0 39.905m 2.4G ]
tran 2p 200n 0 2p
let fundamental_in = v(rfout)
.include lib/fundamental.ctl
let gain_large_db = 20 * log10(fundamental_mag / (39.905m / 2))
if fundamental_ok
  echo "gain_large_db = $&gain_large_db"
end
.endc
