* Cuyvel model fit: the drawn core alone, gate driven by a current, drain at AC ground
* (deck body; bench/model.tcl puts the header, lna_top's netlist and the source
* path it copies from ip/lna.sp (core_source: lstrap and Ls) in front of it).
* The core is reached through lna_top: Cin's plates, Ct, Rsh and Cc's far plate
* are held at AC ground with d, so only the core's own current reaches vdrain.
* Inner nets by lna_top's extracted names (xcore_NET).

.include ../ip/coil.sp

vdd vdd 0 {vdd}
* d held at vdd: the short-circuit drain current is the core's own
vdrain d 0 {vdd}
* gate current in; the replica still biases g through RB
igate 0 g dc 0 ac 1
xtop rfin lg_in g s d vdd 0 rfout en lp att lna_top
vrfin rfin 0 0
vlg lg_in 0 0
vrfout rfout 0 0
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}
xsource s 0 core_source
* test currents flow as each drain current does: M1 c to s, M2 d to c
itest1 xtop.xcore_c s dc 0 ac 0
itest2 d xtop.xcore_c dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set numdgt=12

op
let id_m1_ma = 1000 * i(l.xsource.xls.lcoil)
let gate_v = v(g)
let source_v = v(s)
let cascode_source_v = v(xtop.xcore_c)
let cascode_gate_v = v(xtop.xcore_vcas)
let drain_v = v(d)
echo "id_m1_ma = $&id_m1_ma"
echo "gate_v = $&gate_v"
echo "source_v = $&source_v"
echo "cascode_source_v = $&cascode_source_v"
echo "cascode_gate_v = $&cascode_gate_v"
echo "drain_v = $&drain_v"

* current gain into the drain and V_GS per ampere of gate current at 2.4 GHz
ac lin 1 2.4G 2.4G
let beta = -i(vdrain)
let zgs = v(g) - v(s)
let beta_re = real(beta)
let beta_im = imag(beta)
let zgs_re = real(zgs)
let zgs_im = imag(zgs)
echo "beta_re = $&beta_re"
echo "beta_im = $&beta_im"
echo "zgs_re = $&zgs_re"
echo "zgs_im = $&zgs_im"

* the Volterra network of the block, as bench/iip3_network.sp writes it for lna:
* drive 0 the gate current, 1 and 2 the test currents; out is the drain current
unset appendwrite
foreach drive 0 1 2
  alter @igate[acmag] = 0
  alter @itest1[acmag] = 0
  alter @itest2[acmag] = 0
  if $drive eq 0
    alter @igate[acmag] = 1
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
    let vgs1 = v(g) - v(s)
    let vds1 = v(xtop.xcore_c) - v(s)
    let vgs2 = v(xtop.xcore_vcas) - v(xtop.xcore_c)
    let vds2 = v(d) - v(xtop.xcore_c)
    let out = -i(vdrain)
    wrdata core_network.txt drive_index vgs1 vds1 vgs2 vds2 out v(g) v(s)
    set appendwrite
  end
end
.endc
