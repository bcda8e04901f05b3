* Cuyvel rf: gain, match and noise of the amplifier into the mixer port
* (deck body; bench/rf.tcl puts the header, the core's netlist and the
* port's mixer_r and mixer_c in front of it)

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
.csparam gain_state = {att}
* noisy=0: the switching mixer's noise is not this R's thermal noise
rport rfout 0 {mixer_r} noisy=0
cport rfout 0 {mixer_c}
* test current into the tank node d, off but for the load's own run
iload 0 xlna.d dc 0 ac 0
* test current into node c (the cascode's source), off but for its own run
icnode 0 xlna.xtop.xcore_c dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* bias; M1's current is the source coil's, since extracted devices are renumbered
op
let idd_ma = -1000 * i(vdd)
let id_m1_ma = 1000 * i(l.xlna.xls.lcoil)
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"
* the steering gate line that is on against vcas (mV; the one that is off sits at
* vss), and node c's DC
let line_offset_mv = 1000 * (v(xlna.xtop.xcore_vh) + v(xlna.xtop.xcore_vv) - v(xlna.xtop.xcore_vcas))
echo "line_offset_mv = $&line_offset_mv"
let c_v = v(xlna.xtop.xcore_c)
echo "c_v = $&c_v"

* gain at 2.40 and 2.48 GHz, and match; 2 V open circuit makes the available
* voltage 1 V
ac lin 81 2.40G 2.48G
let gain_db = db(v(rfout)[0])
let gain_top_db = db(v(rfout)[80])
echo "gain_db = $&gain_db"
set gain_state_db = "$&gain_db"
echo "gain_top_db = $&gain_top_db"
let s11 = v(in) - 1
wrdata s11.txt real(s11) imag(s11)

* noise with the source resistor at 290 K at every corner: its instance
* temp does not give 290 K in ngspice's noise, dtemp does
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(rfout) vsource lin 1 2.4G 2.4G
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * boltz * 290 * 50))
echo "nf_db = $&nf_db"

* the load at d at 2.4 GHz, the source at rest: tank, Rsh's segments, M2 and the port
alter @vsource[acmag] = 0
alter @iload[acmag] = 1
ac lin 1 2.4G 2.4G
let load_re_ohm = real(v(xlna.d))
echo "load_re_ohm = $&load_re_ohm"

* node c's capacitance at 2.4 GHz, Im(Y)/omega of the admittance there, the
* source at rest
alter @iload[acmag] = 0
alter @icnode[acmag] = 1
ac lin 1 2.4G 2.4G
let c_node_ff = 1e15 * imag(1 / v(xlna.xtop.xcore_c)) / (2 * pi * 2.4e9)
echo "c_node_ff = $&c_node_ff"

* low gain: the same gain, node c's capacitance with att low, from the same deck
* and operating point but for att; the step is high gain minus low gain
if gain_state > 0.5
  alter vatt dc = 0
  ac lin 1 2.4G 2.4G
  let c_node_high_ff = 1e15 * imag(1 / v(xlna.xtop.xcore_c)) / (2 * pi * 2.4e9)
  echo "c_node_high_ff = $&c_node_high_ff"
  alter @icnode[acmag] = 0
  alter @vsource[acmag] = 2
  ac lin 1 2.4G 2.4G
  let gain_high_db = db(v(rfout))
  echo "gain_high_db = $&gain_high_db"
  let step_db = gain_high_db - $gain_state_db
  echo "step_db = $&step_db"
end
.endc
