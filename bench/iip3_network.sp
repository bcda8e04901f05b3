* Cuyvel iip3 network: operating point and .ac into the mixer port's R and C
* (deck body; model/volterra.tcl puts the header, the core's netlist and
* mixer_r, mixer_c in front of it); the core's inner nets by lna_top's
* extracted names (xcore_NET)

.include ../ip/lna.sp
.include ../ip/coil.sp
.include parts/pad_esd.sp

vdd vdd 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source in 50
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 en lp att lna
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}
rport rfout 0 {mixer_r} noisy=0
cport rfout 0 {mixer_c}
* test currents flow as each drain current does: M1 c to s, M2 d to c
itest1 xlna.xtop.xcore_c xlna.s dc 0 ac 0
itest2 xlna.d xlna.xtop.xcore_c dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set numdgt=12

* operating point; M1's current is the source coil's
op
let idd_ma = -1000 * i(vdd)
let id_m1_ma = 1000 * i(l.xlna.xls.lcoil)
let gate_v = v(xlna.g)
let source_v = v(xlna.s)
let cascode_source_v = v(xlna.xtop.xcore_c)
let cascode_gate_v = v(xlna.xtop.xcore_vcas)
let drain_v = v(xlna.d)
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"
echo "gate_v = $&gate_v"
echo "source_v = $&source_v"
echo "cascode_source_v = $&cascode_source_v"
echo "cascode_gate_v = $&cascode_gate_v"
echo "drain_v = $&drain_v"

* one row a frequency and drive: the tones, both products, the beat, the
* second harmonics and sum, and 1 kHz for DC; drive 0 is the source (1 V
* open circuit), 1 and 2 the test currents (1 A)
unset appendwrite
foreach drive 0 1 2
  alter @vsource[acmag] = 0
  alter @itest1[acmag] = 0
  alter @itest2[acmag] = 0
  if $drive eq 0
    alter @vsource[acmag] = 1
  end
  if $drive eq 1
    alter @itest1[acmag] = 1
  end
  if $drive eq 2
    alter @itest2[acmag] = 1
  end
  foreach point 2.410e9 2.415e9 2.405e9 2.420e9 5e6 4.820e9 4.830e9 4.825e9 1e3
    ac lin 1 $point $point
    let drive_index = real(frequency) * 0 + $drive
    let vgs1 = v(xlna.g) - v(xlna.s)
    let vds1 = v(xlna.xtop.xcore_c) - v(xlna.s)
    let vgs2 = v(xlna.xtop.xcore_vcas) - v(xlna.xtop.xcore_c)
    let vds2 = v(xlna.d) - v(xlna.xtop.xcore_c)
    wrdata network.txt drive_index vgs1 vds1 vgs2 vds2 v(rfout) v(xlna.g) v(xlna.s)
    set appendwrite
  end
end
.endc
