* Cuyvel iip3 sweep: one core transistor's drain current, +-50 mV about its bias
* (deck body; model/volterra.tcl puts the header, the device as subcircuit
* swept, and vg0, vd0, vs0 in front of it)

vgate_base gate_base 0 {vg0}
vgate_step gate gate_base 0
vdrain_base drain_base 0 {vd0}
vdrain_step drain drain_base 0
vsource_bias source 0 {vs0}
xdevice drain gate source 0 swept

.control
set num_threads=1
set wr_singlescale
set numdgt=12
dc vgate_step -0.05 0.05 0.005 vdrain_step -0.05 0.05 0.005
let drain_current = -i(vdrain_base)
wrdata sweep.txt v(gate) v(drain) v(source) drain_current
.endc
