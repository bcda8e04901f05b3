Cuyvel p1db: input compression with the mixer switching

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
.csparam gain_state = {att}

vdd vdd 0 {vdd}
vsource source 0 dc 0 sin(0 1m 2.4G)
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
set wr_singlescale
save v(rfout) i(vdd) l.xlna.xls.lcoil#branch v(xlna.xtop.xcore_c) v(xlna.s)

* reference first; the fundamental over one whole IF period after settling.
* gains.txt gets a row for each level whose fundamental was measured.
* The top level stops at -14 dBm. ngspice 45 jumps the diode sidewall charge
* where the pw2nd ESD junction passes 0.1 V forward, a few dB higher, and the
* transient then stops with 'timestep too small'.
unset appendwrite
* In low gain only the reference and the top level: the rows there ask for the
* gain's change at -14 dBm and ICP1dB >= -14 dBm, which the two settle; levels.txt
* holds the count of levels run, for the post script
if gain_state > 0.5
  set levels = ( -40 -14 )
  set level_count = 2
else
  set levels = ( -40 -24 -20 -17 -14 )
  set level_count = 5
end
foreach level $levels
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vsource[sin] = [ 0 $&amplitude 2.4G ]
  tran 2p 200n 0 2p
  let fundamental_in = v(rfout)
  let fundamental_freq = 2.4e9
  let fundamental_from = 100n
  let fundamental_to = 200n
  .include lib/fundamental.ctl
  set gain_ok = "$&fundamental_ok"
  let gain_db = 20 * log10(fundamental_mag / (amplitude / 2))
  set gain_db = "$&gain_db"

  if $level eq -40
    * the fundamental at 0 Hz is twice the mean
    let fundamental_in = i(vdd)
    let fundamental_freq = 0
    .include lib/fundamental.ctl
    let idd_ma = -1000 * fundamental_re / 2
    let fundamental_in = i(l.xlna.xls.lcoil)
    .include lib/fundamental.ctl
    let id_m1_ma = 1000 * fundamental_re / 2
    echo "idd_ma = $&idd_ma"
    echo "id_m1_ma = $&id_m1_ma"
    set idd_ma = "$&idd_ma"
    set id_m1_ma = "$&id_m1_ma"
  end

  * node c's and M1's drain-source lowest over the same window, at the top level
  if $level eq -14
    meas tran c_lowest min v(xlna.xtop.xcore_c) from=100n to=200n
    let m1_vds = v(xlna.xtop.xcore_c) - v(xlna.s)
    meas tran m1_vds_lowest min m1_vds from=100n to=200n
    echo "c_low_v = $&c_lowest"
    echo "m1_vds_low_v = $&m1_vds_lowest"
  end

  if $gain_ok
    setplot new
    let level = $level
    let gain = $gain_db
    wrdata gains.txt gain
    set appendwrite
  end
end

unset appendwrite
setplot new
let index = 0
let idd_ma = $idd_ma
let id_m1_ma = $id_m1_ma
wrdata bias.txt idd_ma id_m1_ma setting
setplot new
let count = $level_count
wrdata levels.txt count
.endc

.end
