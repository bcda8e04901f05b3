Cuyvel rf: gain, match and noise into the mixer's RF port

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp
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

* amplifier into the port's R and C, which are set from the mixer run
vdd vdd 0 {vdd}
vsource source 0 dc 0 ac 2
rsource source in 50
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 lna
* noisy=0: the switching mixer's noise is not this R's thermal noise
rport rfout 0 300 noisy=0
cport rfout 0 100f

.control
set num_threads=1
set wr_singlescale
save v(port) i(vsense) v(in) v(rfout)

* port R and C over one whole IF period after settling
tran 1p 200n 0 1p
let port_v = v(port)
let port_i = i(vsense)
let port_freq = 2.4e9
let port_from = 100n
let port_to = 200n
.include lib/port_rc.ctl
let mixer_c_ff = port_c * 1e15
set port_ok = "$&port_ok"
set mixer_r_ohm = "$&port_r"
set mixer_c_ff = "$&mixer_c_ff"
if $port_ok
  alter rport = $&port_r
  alter cport = $&port_c
end
delete all

* bias
op
let idd_ma = -1000 * i(vdd)
let id_m1_ma = 1000 * @m.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let in_window = (idd_ma ge 1.5) and (idd_ma le 5.0)
set in_window = "$&in_window"
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"
set idd_ma = "$&idd_ma"
set id_m1_ma = "$&id_m1_ma"
setplot new
let index = 0
let idd_ma = $idd_ma
let id_m1_ma = $id_m1_ma
wrdata bias.txt idd_ma id_m1_ma

* gain and match; 2 V open circuit makes the available voltage 1 V
ac lin 81 2.40G 2.48G
let gain_db = db(v(rfout)[0])
set gain_db = "$&gain_db"
let s11 = v(in) - 1
wrdata s11.txt real(s11) imag(s11)

* noise with the source resistor at 290 K at every corner: its instance
* temp does not give 290 K in ngspice's noise, dtemp does
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(rfout) vsource lin 1 2.4G 2.4G
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * boltz * 290 * 50))
set nf_db = "$&nf_db"

if $port_ok and $in_window
  echo "gain_db = $gain_db"
  echo "nf_db = $nf_db"
  echo "mixer_r_ohm = $mixer_r_ohm"
  echo "mixer_c_ff = $mixer_c_ff"
end
.endc

.end
