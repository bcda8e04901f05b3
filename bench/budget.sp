Cuyvel error budget: gain, match, noise and each device's share of F - 1 at tt

* run from the project root after make synth-tt: ngspice -b bench/budget.sp
.include build/synth/tt/header.spice
.include ip/lna.sp
.include ip/lna_top.sp
.include ip/lna_core.sp
.include ip/coil.sp
.include bench/parts/pad_esd.sp

* setting: 0 full power, 1 low power (signoff's at key sets it)
.param lp = 0
* gain: 0 high gain, 1 low gain (att high)
.param att = 0

* bin on W per finger, as the sign-off's runs do (ngspice's default bins
* M1 on its total 344 um)
.option wnflag=1

vdd vdd 0 {vdd}
* 2 V open circuit: 1 V available
* the source drives every run but the last, which puts 1 A into d instead
.param ac_source=2 ac_inject=0
vsource source 0 dc 0 ac {ac_source}
iinject 0 xlna.d dc 0 ac {ac_inject}
* noiseless; the source's share is computed for 290 K below
rsource source in 50 noisy=0
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 en lp att lna
* enabled: en at the core's logic supply
ven en 0 {vdd}
* low-power setting: lp at the core's logic supply while the parameter lp is 1
vlp lp 0 {lp * vdd}
* gain step: att at the core's logic supply while the parameter att is 1
vatt att 0 {att * vdd}
* mixer RF port: the rf bench's figures at tt (1107.7 ohm, 36.453 fF)
rport rfout 0 1107.7 noisy=0
cport rfout 0 36.45f

.control
set num_threads=1

* bias and M1's operating point
op
let idd_ma = -1000 * i(vdd)
let m1_id_ma = 1000 * i(l.xlna.xls.lcoil)
let m1_gm_ms = 1000 * @m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let m1_gds_ms = 1000 * @m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[gds]
let m1_n = 1 + @m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[gmbs] / @m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let m1_cgb_ff = -1e15 * @m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[cgb]
let m1_vgs = v(xlna.g) - v(xlna.s)
let m1_vds = v(xlna.xtop.xcore.c) - v(xlna.s)
echo "idd_ma = $&idd_ma"
echo "m1_id_ma = $&m1_id_ma"
echo "m1_gm_ms = $&m1_gm_ms"
echo "m1_gds_ms = $&m1_gds_ms"
echo "m1_n = $&m1_n"
echo "m1_cgb_ff = $&m1_cgb_ff"
echo "m1_vgs = $&m1_vgs"
echo "m1_vds = $&m1_vds"
* Rsh in two segments: xrsh always, xrshlp through the switch xmsh (open while
* lp is high); bench/budget.tcl takes the load each setting has
let rsh_a_ohm = @r.xlna.xtop.xrsh.rbody[r] + @r.xlna.xtop.xrsh.rhead[r]
let rsh_b_ohm = @r.xlna.xtop.xrshlp.rbody[r] + @r.xlna.xtop.xrshlp.rhead[r]
let rsh_switch_ms = 1000 * @m.xlna.xtop.xmsh.msky130_fd_pr__pfet_01v8[gds]
let lp_v = v(lp)
let att_v = v(att)
set rshb = "$&rsh_b_ohm"
* Cin and Cc are arrays of units
let cin_pf = 1e12 * (@c.xlna.xtop.xcin1.c1[capacitance] + @c.xlna.xtop.xcin2.c1[capacitance] + @c.xlna.xtop.xcin3.c1[capacitance] + @c.xlna.xtop.xcin4.c1[capacitance])
let cc_pf = 1e12 * (@c.xlna.xtop.xcc1.c1[capacitance] + @c.xlna.xtop.xcc2.c1[capacitance])
let ct_pf = 1e12 * @c.xlna.xtop.xct.c1[capacitance]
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

* gain, Zin and S11 over the band; the first point is 2.40 GHz
ac lin 81 2.40G 2.48G
let gain_db = db(v(rfout)[0])
let gain_d_db = db(v(xlna.d)[0])
let zin = 50 * v(in) / (2 - v(in))
let zin_re = real(zin[0])
let zin_im = imag(zin[0])
let s11 = db(v(in) - 1)
let s11_db = s11[0]
let s11_worst_db = vecmax(s11)
let hgain = mag(v(rfout)[0]) / 2
* the gain to d in its three factors: V_GS, the current into the tank per V_GS, Z_dd
let vgs_v = mag(v(xlna.g)[0] - v(xlna.s)[0])
let vc_v = mag(v(xlna.xtop.xcore.c)[0])
let vd_v = mag(v(xlna.d)[0])
* the second segment's branch at d (xrshlp into the switch), as a parallel R and C
let yseg = (v(xlna.d)[0] - v(xlna.xtop.rshlp)[0]) / ($rshb * v(xlna.d)[0])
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
echo "s11_db = $&s11_db"
echo "s11_worst_db = $&s11_worst_db"
set hgain = "$&hgain"

* noise; the points-per-summary 1 keeps each device's output noise
noise v(rfout) vsource lin 1 2.4G 2.4G 1
setplot noise1
* source at 290 K through V_rfout / V_open
let source = 4 * 1.380649e-23 * 290 * 50 * $hgain^2
let total = onoise_spectrum^2

* Lg, Ls, Ld: coil losses
let lg_loss = onoise_r.xlna.xlg.rloss^2 / source
let ls_loss = onoise_r.xlna.xls.rloss^2 / source
let ld_loss = onoise_r.xlna.xld.rloss^2 / source
let gate_resistance = onoise_r.xlna.rgate^2 / source

* M1 and its parts
let m1 = onoise.m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8^2 / source
let m1_channel = onoise.m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8.id^2 / source
let m1_flicker = onoise.m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf^2 / source
let m1_body = onoise.m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8.rbpb^2
let m1_body = m1_body + onoise.m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8.rbps^2
let m1_body = m1_body + onoise.m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8.rbpd^2
let m1_body = m1_body + onoise.m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8.rbsb^2
let m1_body = m1_body + onoise.m.xlna.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8.rbdb^2
let m1_body = m1_body / source
* M2's three groups: M2a always on into d, M2h into d while att is low, M2v into
* vdd while att is high; m2 is their sum
let m2a = onoise.m.xlna.xtop.xcore.xm2a.msky130_fd_pr__nfet_01v8^2 / source
let m2h = onoise.m.xlna.xtop.xcore.xm2h.msky130_fd_pr__nfet_01v8^2 / source
let m2v = onoise.m.xlna.xtop.xcore.xm2v.msky130_fd_pr__nfet_01v8^2 / source
let m2 = m2a + m2h + m2v

* tank shunt (both segments and the segment's switch) and bias feed
let rsh = onoise_r.xlna.xtop.xrsh.rbody^2 + onoise_r.xlna.xtop.xrsh.rhead^2
let rsh = rsh + onoise_r.xlna.xtop.xrshlp.rbody^2 + onoise_r.xlna.xtop.xrshlp.rhead^2
let rsh = (rsh + onoise.m.xlna.xtop.xmsh.msky130_fd_pr__pfet_01v8^2) / source
let rb = (onoise_r.xlna.xtop.xcore.xrb.rbody^2 + onoise_r.xlna.xtop.xcore.xrb.rhead^2) / source

* bias: replica, cascode lines, mirror, constant-gm pair, start-up
let bias = onoise.m.xlna.xtop.xcore.xm1r.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xm2r.msky130_fd_pr__nfet_01v8^2
* the gate lines vcas, vh and vv: feeds, switches, diodes, clamps, shared Rc
let bias = bias + onoise.m.xlna.xtop.xcore.xmpcas.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmfc.msky130_fd_pr__pfet_01v8_lvt^2
let bias = bias + onoise.m.xlna.xtop.xcore.xm2c.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmpch.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmpcv.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmfh.msky130_fd_pr__pfet_01v8_lvt^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmfv.msky130_fd_pr__pfet_01v8_lvt^2
let bias = bias + onoise.m.xlna.xtop.xcore.xm2ch.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xm2cv.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmkh.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmkv.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmshs.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmshp.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmshn.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmsvs.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmsvp.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmsvn.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmcvh.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmcvv.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise_r.xlna.xtop.xcore.xrc.rbody^2 + onoise_r.xlna.xtop.xcore.xrc.rhead^2
let bias = bias + onoise_r.xlna.xtop.xcore.xrclp.rbody^2 + onoise_r.xlna.xtop.xcore.xrclp.rhead^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmrc.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmp1.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmpc1.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmp2.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmpc2.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmpfeed.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmpcf.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmb1.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmb2a.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmb2b.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmb2c.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmb2d.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise_r.xlna.xtop.xcore.xrs.rbody^2 + onoise_r.xlna.xtop.xcore.xrs.rhead^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmbc.msky130_fd_pr__nfet_01v8_lvt^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmsu.msky130_fd_pr__pfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmss.msky130_fd_pr__nfet_01v8^2
let bias = bias + onoise.m.xlna.xtop.xcore.xmsi.msky130_fd_pr__nfet_01v8^2
let bias = bias / source

* pad and ESD junctions; Cpad is ideal
let pad_esd = onoise_d.xpad.xdown.dsky130_fd_pr__diode_pw2nd_05v5^2
let pad_esd = (pad_esd + onoise_d.xpad.xup.dsky130_fd_pr__diode_pd2nw_05v5^2) / source

* Cin, Ct, Cc and the decoupling are MIM: no noise generator in the kit.
* rest is what no group above holds, zero when the list is complete.
let f_minus_1 = total / source
let rest = f_minus_1 - lg_loss - ls_loss - ld_loss - gate_resistance - m1 - m2
let rest = rest - rsh - rb - bias - pad_esd
let nf_db = 10 * log10(1 + f_minus_1)
echo "nf_db = $&nf_db"
echo "f_minus_1 = $&f_minus_1"
echo "lg_loss = $&lg_loss"
echo "ls_loss = $&ls_loss"
echo "ld_loss = $&ld_loss"
echo "gate_resistance = $&gate_resistance"
echo "m1 = $&m1"
echo "m1_channel = $&m1_channel"
echo "m1_flicker = $&m1_flicker"
echo "m1_body = $&m1_body"
echo "m2 = $&m2"
echo "m2a = $&m2a"
echo "m2h = $&m2h"
echo "m2v = $&m2v"
echo "rsh = $&rsh"
echo "rb = $&rb"
echo "bias = $&bias"
echo "pad_esd = $&pad_esd"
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
