Cuyvel core: M1's bias current on the core alone, from the supply ramp

.include ../ip/lna_core.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
* gain: 0 high gain, 1 low gain (att high)
.param att = 0

* d held at vdd and s at vss through sources of their own, which read the current;
* g is driven only by the replica through RB
vdd vdd 0 pwl(0 0 1u {vdd})
vdrain d 0 pwl(0 0 1u {vdd})
vsource s 0 0
xcore g s d vdd 0 en lp att lna_core
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}

.control
set num_threads=1
save i(vdrain) i(vsource) i(vdd) v(g)

* from zero supply through the start-up, so the state read is the live one
tran 10n 20u 0 10n
* the source current is M1's drain current; the drain source reads the same through M2
meas tran source_a avg i(vsource) from=18u to=20u
meas tran drain_a avg i(vdrain) from=18u to=20u
meas tran supply_a avg i(vdd) from=18u to=20u
meas tran gate_avg avg v(g) from=18u to=20u
if (source_a > 0) and (drain_a < 0) and (supply_a < 0)
  let id_ma = 1000 * source_a
  let drain_ma = -1000 * drain_a
  let bias_ma = -1000 * supply_a
  echo "id_ma = $&id_ma"
  echo "drain_ma = $&drain_ma"
  echo "bias_ma = $&bias_ma"
  echo "gate_v = $&gate_avg"
end
.endc

.end
