Cuyvel error budget on the extracted lna_top: M1's bias, match, and each device's share of F - 1

* written out by bench/budget_extracted.tcl, which puts the merged extracted
* netlist's names for M1, M2's three groups, Rsh's two segments and the segment's
* switch in place of M1_NAME, M2_NAME (M2a), M2H_NAME, M2V_NAME, RSH_NAME, RSHLP_NAME
* and MSH_NAME, the net between
* the segment and its switch in place of SEG_NET, and the sums over the units
* of Cin, Cc and Ct in place of CIN_SUM, CC_SUM, CT_SUM
.include build/synth/tt/header.spice
.include ip/lna.sp
.include EXTRACTED
.include ip/coil.sp
.include bench/parts/pad_esd.sp
.option wnflag=1

* setting: 0 full power, 1 low power (bench/budget_extracted.tcl sets it)
.param lp = 0
* gain: 0 high gain, 1 low gain (att high)
.param att = 0

vdd vdd 0 {vdd}
* the source drives every run but the last, which puts 1 A into d instead
.param ac_source=2 ac_inject=0
vsource source 0 dc 0 ac {ac_source}
iinject 0 xlna.d dc 0 ac {ac_inject}
rsource source in 50 noisy=0
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 en lp att lna
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}
rport rfout 0 1107.7 noisy=0
cport rfout 0 36.45f

.control
set num_threads=1
op
let idd_ma = -1000 * i(vdd)
let m1_cgg_ff = 1e15 * @m.xlna.xtop.M1_NAME.msky130_fd_pr__nfet_01v8[cgg]
let m2_css_ff = 1e15 * @m.xlna.xtop.M2_NAME.msky130_fd_pr__nfet_01v8[css]
let m1_id_ma = 1000 * i(l.xlna.xls.lcoil)
let m1_gm_ms = 1000 * @m.xlna.xtop.M1_NAME.msky130_fd_pr__nfet_01v8[gm]
echo "m1_gm_ms = $&m1_gm_ms"
echo "idd_ma = $&idd_ma"
echo "m1_id_ma = $&m1_id_ma"
* Rsh in two segments, the second through its switch (open while lp is high)
let rsh_a_ohm = @r.xlna.xtop.RSH_NAME.x0.rbody[r] + @r.xlna.xtop.RSH_NAME.x0.rhead[r]
let rsh_b_ohm = @r.xlna.xtop.RSHLP_NAME.x0.rbody[r] + @r.xlna.xtop.RSHLP_NAME.x0.rhead[r]
let rsh_switch_ms = 1000 * @m.xlna.xtop.MSH_NAME.msky130_fd_pr__pfet_01v8[gds]
let lp_v = v(lp)
let att_v = v(att)
set rshb = "$&rsh_b_ohm"
let cin_pf = 1e12 * (CIN_SUM)
let cc_pf = 1e12 * (CC_SUM)
let ct_pf = 1e12 * (CT_SUM)
let rport_ohm = @rport[resistance]
let cport_ff = 1e15 * @cport[capacitance]
echo "rsh_a_ohm = $&rsh_a_ohm"
echo "rsh_b_ohm = $&rsh_b_ohm"
echo "rsh_switch_ms = $&rsh_switch_ms"
echo "lp_v = $&lp_v"
echo "att_v = $&att_v"
echo "cin_pf = $&cin_pf"
echo "cc_pf = $&cc_pf"
echo "ct_pf = $&ct_pf"
echo "rport_ohm = $&rport_ohm"
echo "cport_ff = $&cport_ff"
echo "m1_cgg_ff = $&m1_cgg_ff"
echo "m2_css_ff = $&m2_css_ff"

ac lin 81 2.40G 2.48G
let gain_db = db(v(rfout)[0])
let gain_d_db = db(v(xlna.d)[0])
let zin = 50 * v(in) / (2 - v(in))
let zin_re = real(zin[0])
let zin_im = imag(zin[0])
let s11_worst_db = vecmax(db(v(in) - 1))
let hgain = mag(v(rfout)[0]) / 2
* the gain to d in its three factors: V_GS, the current into the tank per V_GS, Z_dd
let vgs_v = mag(v(xlna.g)[0] - v(xlna.s)[0])
let vc_v = mag(v(xlna.xtop.xcore_c)[0])
let vd_v = mag(v(xlna.d)[0])
* the second segment's branch at d (the segment into its switch), as a parallel R and C
let yseg = (v(xlna.d)[0] - v(xlna.xtop.SEG_NET)[0]) / ($rshb * v(xlna.d)[0])
let seg_r_ohm = 1 / real(yseg)
let seg_c_ff = 1e15 * imag(yseg) / (2 * pi * 2.40e9)
echo "seg_r_ohm = $&seg_r_ohm"
echo "seg_c_ff = $&seg_c_ff"
echo "vgs_v = $&vgs_v"
echo "vc_v = $&vc_v"
echo "vd_v = $&vd_v"
echo "gain_db = $&gain_db"
echo "gain_d_db = $&gain_d_db"
echo "zin_re = $&zin_re"
echo "zin_im = $&zin_im"
echo "s11_worst_db = $&s11_worst_db"
set hgain = "$&hgain"

noise v(rfout) vsource lin 1 2.4G 2.4G 1
setplot noise1
let source = 4 * 1.380649e-23 * 290 * 50 * $hgain^2
let f_minus_1 = onoise_spectrum^2 / source
* the coils' losses and the gate resistance (ip/lna.sp, outside the block)
let lg_loss = onoise_r.xlna.xlg.rloss^2 / source
let ls_loss = onoise_r.xlna.xls.rloss^2 / source
let ld_loss = onoise_r.xlna.xld.rloss^2 / source
let gate_resistance = onoise_r.xlna.rgate^2 / source
let m1 = onoise.m.xlna.xtop.M1_NAME.msky130_fd_pr__nfet_01v8^2 / source
* M2's three groups: M2a always on into d, M2h into d while att is low, M2v into
* vdd while att is high; m2 is their sum
let m2a = onoise.m.xlna.xtop.M2_NAME.msky130_fd_pr__nfet_01v8^2 / source
let m2h = onoise.m.xlna.xtop.M2H_NAME.msky130_fd_pr__nfet_01v8^2 / source
let m2v = onoise.m.xlna.xtop.M2V_NAME.msky130_fd_pr__nfet_01v8^2 / source
let m2 = m2a + m2h + m2v
* tank shunt: both segments and the segment's switch
let rsh = onoise_r.xlna.xtop.RSH_NAME.x0.rbody^2 + onoise_r.xlna.xtop.RSH_NAME.x0.rhead^2
let rsh = rsh + onoise_r.xlna.xtop.RSHLP_NAME.x0.rbody^2 + onoise_r.xlna.xtop.RSHLP_NAME.x0.rhead^2
let rsh = (rsh + onoise.m.xlna.xtop.MSH_NAME.msky130_fd_pr__pfet_01v8^2) / source
* rest: what no line above holds (RB, the bias network and its lines, pad and ESD)
let rest = f_minus_1 - lg_loss - ls_loss - ld_loss - gate_resistance - m1 - m2 - rsh
let nf_db = 10 * log10(1 + f_minus_1)
echo "nf_db = $&nf_db"
echo "f_minus_1 = $&f_minus_1"
echo "lg_loss = $&lg_loss"
echo "ls_loss = $&ls_loss"
echo "ld_loss = $&ld_loss"
echo "gate_resistance = $&gate_resistance"
echo "m1 = $&m1"
echo "m2 = $&m2"
echo "m2a = $&m2a"
echo "m2h = $&m2h"
echo "m2v = $&m2v"
echo "rsh = $&rsh"
echo "rest = $&rest"

* the tank as M2's drain sees it: 1 A into d, the source at rest
alterparam ac_source=0
alterparam ac_inject=1
reset
ac lin 81 2.40G 2.48G
let zdd_ohm = mag(v(xlna.d)[0])
echo "zdd_ohm = $&zdd_ohm"
.endc

.end
