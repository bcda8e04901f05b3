* Cuyvel curves: gain, match and noise of the amplifier into the mixer port
* from 2.0 to 2.9 GHz (deck body; bench/curves.tcl puts the header, the core's
* netlist and the port's mixer_r and mixer_c in front of it)

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp

vdd vdd 0 {vdd}
vsource source 0 dc 0 ac 2
rsource source in 50
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 en lp att lna
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}
* noisy=0: the switching mixer's noise is not this R's thermal noise
rport rfout 0 {mixer_r} noisy=0
cport rfout 0 {mixer_c}

.control
set num_threads=1
set wr_singlescale

* bias
op
let idd_ma = -1000 * i(vdd)
let id_m1_ma = 1000 * i(l.xlna.xls.lcoil)
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"

* gain and match, 5 MHz steps; 2 V open circuit makes the available voltage 1 V
ac lin 181 2.0G 2.9G
let s11 = v(in) - 1
wrdata ac.txt real(v(rfout)) imag(v(rfout)) real(s11) imag(s11)

* noise with the source resistor at 290 K, as in the rf bench
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(rfout) vsource lin 181 2.0G 2.9G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
