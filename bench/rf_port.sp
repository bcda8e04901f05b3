* Cuyvel rf port: the mixer's RF port at 2.4 GHz as a parallel R and C
* (deck body; bench/rf.tcl puts the corner's header in front of it)

.include parts/mixer25.sp
.include parts/lo4.sp

* mixer alone, test tone; 165 ohm stands for the amplifier's tank
* (Rsh parallel Ld's loss), which drives the port
vtone tone 0 sin({0.9 + 0} 10m 2.4G)
rtone tone port 165
vsense port mixer_rf 0
xmixer mixer_rf lo0 lo1 lo2 lo3 bbip bbqp bbin bbqn vcm 0 mixer25
vcm vcm 0 {0.9 + 0}
xlo lo0 lo1 lo2 lo3 0 lo4

.control
set num_threads=1
save v(port) i(vsense)

* port R and C over one whole IF period after settling
tran 1p 200n 0 1p
let port_v = v(port)
let port_i = i(vsense)
let port_freq = 2.4e9
let port_from = 100n
let port_to = 200n
.include lib/port_rc.ctl
let mixer_c_ff = port_c * 1e15
if port_ok
  echo "mixer_r_ohm = $&port_r"
  echo "mixer_c_ff = $&mixer_c_ff"
end
.endc
