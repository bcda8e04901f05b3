Cuyvel lna_top: M1's current on the drawn block alone, ideal coils outside it, from the supply ramp

.include ../ip/lna_top.sp
.include ../ip/lna_core.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
* gain: 0 high gain, 1 low gain (att high)
.param att = 0

vdd vdd 0 pwl(0 0 1u {vdd})
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}
* 50 ohm source, no signal
rsource rfin 0 50
* ideal coils at lna's values; M1's current is read in Ls's branch, since
* extracted devices are renumbered
lg lg_in gate 10.5n
vsource s s_coil 0
ls s_coil 0 0.51n
ld vdd d 3n
* the mixer port's resistance at tt
rport rfout 0 1.1k
xtop rfin lg_in gate s d vdd 0 rfout en lp att lna_top

.control
set num_threads=1
save i(vsource) i(vdd) v(gate)

* from zero supply through the start-up, so the state read is the live one
tran 10n 20u 0 10n
meas tran source_a avg i(vsource) from=18u to=20u
meas tran supply_a avg i(vdd) from=18u to=20u
meas tran gate_avg avg v(gate) from=18u to=20u
if (source_a > 0) and (supply_a < 0)
  let id_ma = 1000 * source_a
  let idd_ma = -1000 * supply_a
  echo "id_ma = $&id_ma"
  echo "idd_ma = $&idd_ma"
  echo "gate_v = $&gate_avg"
end
.endc

.end
