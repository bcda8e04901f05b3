Cuyvel S-parameters: pad, ESD and lna from the input port to the RF port

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
* gain: 0 high gain, 1 low gain (att high)
.param att = 0
.csparam setting = {lp}
.csparam gain_state = {att}

vdd vdd 0 {vdd}
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 en lp att lna
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale

* bias, with the setting run
op
let idd_ma = -1000 * i(vdd)
let id_m1_ma = 1000 * i(l.xlna.xls.lcoil)
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"
set idd_ma = "$&idd_ma"
set id_m1_ma = "$&id_m1_ma"
setplot new
let index = 0
let idd_ma = $idd_ma
let id_m1_ma = $id_m1_ma
wrdata bias.txt idd_ma id_m1_ma setting
* the gain the deck ran, for the file's name and header
wrdata gain.txt gain_state

* 0.1 to 20 GHz, 50 points a decade
sp dec 50 0.1G 20G
wrdata s2p.txt real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)
.endc

.end
