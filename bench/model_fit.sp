* Cuyvel model fit: the amplifier alone between a resistive source and the mixer port
* (deck body; bench/model.tcl puts the header, the core's netlist, rs and the
* port's mixer_r and mixer_c in front of it)

.include ../ip/lna.sp
.include ../ip/coil.sp

vdd vdd 0 {vdd}
* 1 V open circuit behind rs, noiseless: inoise is the amplifier's own
vsource source 0 dc 0 ac 1
rsource source rfin {rs} noisy=0
xlna rfin rfout vdd 0 en lp att lna
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}
rport rfout 0 {mixer_r} noisy=0
cport rfout 0 {mixer_c}
* test currents into d and rfout for the output network, off until then
idrain 0 xlna.d dc 0 ac 0
iport 0 rfout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

op
let idd_ma = -1000 * i(vdd)
echo "idd_ma = $&idd_ma"

* Zin = rs v(rfin) / (1 - v(rfin)) over the fitting band
ac lin 21 2.3G 2.5G
let rs_ohm = @rsource[r]
let zin = rs_ohm * v(rfin) / (1 - v(rfin))
wrdata zin.txt real(zin) imag(zin)

* equivalent input noise at 2.4 GHz, referred to the open-circuit source
noise v(rfout) vsource lin 1 2.4G 2.4G
let noise_v = inoise_spectrum
echo "noise_v = $&noise_v"

* output network between d and rfout as impedances, the port taken away and
* the source at rs: 1 A into d, then into rfout
alter vsource ac = 0
alter rport = 1e12
alter cport = 1e-21
alter idrain ac = 1
ac lin 21 2.3G 2.5G
let z11 = v(xlna.d)
let z21 = v(rfout)
alter idrain ac = 0
alter iport ac = 1
ac lin 21 2.3G 2.5G
let z12 = v(xlna.d)
let z22 = v(rfout)
wrdata zout.txt real(ac2.z11) imag(ac2.z11) real(ac2.z21) imag(ac2.z21) real(z12) imag(z12) real(z22) imag(z22)
.endc
