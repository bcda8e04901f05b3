# Cuyvel

Cuyvel is a 2.4 GHz low-noise amplifier for the receive path of a SKY130 short-range radio. It is
an inductively degenerated cascode (nfet_01v8 M1 under M2, gate coil Lg, source coil Ls, and a
drain tank of Ld, a MIM capacitor and a poly shunt resistor), biased by a constant-gm beta
multiplier through a replica mirror, and sized by moderate-inversion (EKV) synthesis. It drives the
RF port of a 25% passive quadrature mixer through a MIM coupling capacitor. It draws about 2.6 mA
from 1.8 V (M1 2.3 mA through a 1/16 replica), about 1.38 mA in its low-power setting (pin lp,
1.8 V CMOS, high = low power), and under 0.2 uA with en low and en, lp and att at the rails (en, the
enable pin, 1.8 V CMOS, high = on).
Its gain steps down by 12 dB with pin att high (1.8 V CMOS, high = low gain), for strong signals:
M2, the cascode, is three groups of fingers, and with att high three quarters of M1's current
are steered past the tank to vdd at the same bias and match.
Beyond the inverters of en, lp and att the IP has no logic: its only SystemVerilog is
lna_top's black box (ip/lna_top.v), and there is no digital flow or logic fault in it.
Its datasheet is doc/datasheet.md, and its behavioural model model/lna.va.

```
 bench                 | lna (ip/lna.sp)                                             | bench
                       |                                                             |
 50 ohm port --+-- rfin --Cin*-Lg--Rg--+ g                vdd ---+----+---- Rsh*     |
 (290 K)       |       |               |  +===============+      Ld   Ct*   |        |
              pad      |               +--# lna_core      #      |    |     |        |
            150 fF     |                  # M1, M2        #-- d -+----+-----+--Cc*-rfout --> mixer25
           + ESD diodes|                  # replica, RB   #                          |    (4 x nfet 10/0.15,
                       |                  # const-gm bias #                          |     LO 2.39 GHz, 25%)
                       |                  +====== s ======+                          |
                       |                          Lstrap, Ls                         |
```

lna_top (ip/lna_top.sp) is lna drawn but for its three coils: lna_core (double border) and the
parts marked * (Cin, Ct, Rsh, Cc) with 10 pF of supply decoupling. layout/lna_top.tcl places
lna_core as a subcell, Cin west of it, Ct, Rsh and Cc over its RF half and the decoupling MIMs east,
with rfin on the west edge, rfout on the north edge and s, gate, lg_in, en, lp and att on the south edge.
The kit's MIM generator draws at most 30 x 30 um, so Cin, Cc and the decoupling are arrays of
units, written unit by unit in the schematic. ip/lna.sp is lna_top with Lg, Ls and Ld and the two
estimates that Magic cannot extract (Rg, 2.05 ohm of gate-strip resistance, and Lstrap, 2 pH of
source strap). layout/lna_core.tcl draws the core from the kit's device generators in Magic, with
the RF half (M1, M2 and the replica inside their arrays) west and the bias half east. Both cells
are clean in DRC (KLayout's deck and Magic's full rules) and match their schematics in LVS
(`signoff run signoff/lna_top.toml`, `signoff run signoff/lna_core.toml`). The coils stay lumped,
as the specification has it.

![lna_top as drawn](doc/plots/lna_top_layout.png)

lna_top measures 259.24 x 99.00 um (25,665 um2), lna_core inside it 160.62 x 94.00 um (15,098 um2), from
`signoff run` of each (256.24 x 99.00 and 157.62 x 94.00 um before the gain step). M2's 56 fingers
(8 on vcas, 24 on vh, 24 on vv) are interdigitated along M1's array in units of v v v h h h a a h
h h v v v, so that the three groups' centroids coincide (doc/notes/layout-gain-step-groups.md). The picture is made by `make layout-plot` from build/layout/lna_top.gds;
doc/plots/lna_core_layout.png shows the core alone.

## Results at tt

All figures are from the extracted lna_top (ngspice 45, sky130A, Magic's capacitance extraction
with each device's fingers merged, `make extract`), with lumped Q = 10 coils and the two estimates
of ip/lna.sp. Each was made by the run named beside it. `signoff run` is `signoff run
signoff/cuyvel.toml`, and `sim BENCH` is `signoff sim signoff/cuyvel.toml BENCH --corner tt`.

Both settings and both gains are in the table: lp low (full power), lp high (low power), and
att high (low gain, lp low), the last two from the same benches with `at = {lp = 1}` and
`at = {att = 1}`.

| figure | lp low | lp high | att high (low gain) | specification | run |
|---|---|---|---|---|---|
| voltage gain at 2.4 GHz, available source voltage to the mixer RF port | 18.46 dB | 18.62 dB | 6.54 dB | >= 16 dB (low gain: no limit of its own) | signoff run (rf), extracted |
| gain step, high gain less low gain from one rf run | | 11.91 dB (project row step_lp) | 11.91 dB | 11.5 to 12.5 dB at every corner (project row step) | signoff run (rf), extracted |
| spread of the step over 20 mismatch samples | | | sigma 0.070 dB | <= 0.15 dB (project row step_spread) | signoff run (rf, 20 samples), extracted |
| noise figure at 2.4 GHz | 2.80 dB | 3.41 dB | 7.12 dB | <= 4.5 dB (stretch 3.2 dB, lp low); <= 10 dB in low gain (project row nf_att) | signoff run (rf), extracted |
| S11, worst over 2.40 to 2.48 GHz | -24.4 dB | -19.7 dB | -21.9 dB | <= -8 dB (stretch -12 dB) | signoff run (rf), extracted |
| input 1 dB compression | > -14 dBm | > -14 dBm | > -14 dBm | >= -24 dBm; >= -14 dBm in low gain (project row icp1db_att) | signoff run (p1db), extracted |
| gain at -14 dBm less gain at -40 dBm | +0.17 dB | +1.60 dB | -0.06 dB | within +-1 dB in low gain (project row p1db_change_att) | signoff run (p1db), extracted |
| M1's lowest V_DS at -14 dBm | 0.172 V | 0.174 V | 0.181 V | >= 0.1 V in low gain at every corner (project row m1_headroom_att) | signoff run (p1db), extracted |
| node c at rest | 0.377 V | 0.385 V | 0.377 V | (design figure) | signoff run (rf), extracted |
| supply power | 4.62 mW | | | <= 10 mW | signoff run (power), extracted |
| supply current (M1 2.31 and 1.24 mA) | 2.57 mA | 1.38 mA | 2.57 mA | 2.40 to 2.60 mA and 1.10 to 1.40 mA (project rows idd_tt, idd_lp_tt); bias windows 1.5 to 5.0 and 0.6 to 2.5 mA | signoff run (rf), extracted |
| supply current with lp high over lp low | | 0.538 (0.528 to 0.550 over the corners) | | 0.40 to 0.60 (project row idd_half_lp) | signoff run (rf), extracted |
| rise of Re Z at d with lp high | | 3.60 dB (2.96 to 3.60) | | >= 2 dB (project row load_rise_lp) | signoff run (rf), extracted |
| gain of the whole chain with the mixer switching | 18.44 dB | 18.60 dB | | >= 16 dB | signoff run (downconvert), extracted |
| lowest mu, 0.1 to 20 GHz | 1.0006 | 1.0006 | 1.0007 | >= 1 | signoff run (stability), extracted |
| start-up after the ramp, worst of three runs | 0.96 us | 1.10 us | | <= 10 us | signoff run (startup), extracted |
| supply sensitivity of M1's current, worst corner (ff_cold) | 0.062 (0.076) | 0.035 (0.058) | | <= 0.1 at every corner (project rows supply_sensitivity, supply_sensitivity_lp) | signoff run (startup), extracted |
| replica feed PMOS's V_DS at 0.9 vdd, ss_cold | 0.207 V | 0.234 V | | >= 0.2 V (project rows feed_headroom, feed_headroom_lp) | signoff run (startup), extracted |
| cascode gate line feed PMOS's V_DS at 0.9 vdd, ss_cold | 0.254 V | 0.286 V | | >= 0.2 V (project rows cas_feed_headroom, cas_feed_headroom_lp) | signoff run (startup), extracted |
| gain over 20 mismatch samples | 17.98 to 18.79 dB | | | >= 16 dB | signoff run (rf, 20 samples), extracted |
| NF over 20 mismatch samples at ss_hot | 3.34 to 3.54 dB | 4.08 to 4.47 dB | | <= 4.5 dB (project rows nf_mismatch_ss_hot, nf_mismatch_ss_hot_lp) | signoff run (rf, 20 samples), extracted |
| gain over 20 mismatch samples at ff_hot | 17.12 to 17.77 dB | 17.11 to 18.12 dB | | >= 16 dB (project rows gain_mismatch_ff_hot, gain_mismatch_ff_hot_lp) | signoff run (rf, 20 samples), extracted |
| S11 over 20 mismatch samples at ff_hot | -22.8 to -22.1 dB | -18.4 to -17.1 dB | | <= -8 dB (project rows s11_mismatch_ff_hot, s11_mismatch_ff_hot_lp) | signoff run (rf, 20 samples), extracted |
| model's gain against the transistors' | 0.08 dB | 0.09 dB | 0.11 dB | <= 1 dB | signoff run (model), model against extracted |
| supply current with en low, worst corner (ff_hot) | 0.097 uA | 0.19 uA | 0.19 uA | <= 1 uA (project rows idd_pd, idd_pd_lp, idd_pd_att) | signoff run (mode), extracted |
| wake-up after en rises, worst corner (ss_cold) | 1.09 us | 1.58 us | 1.09 us | <= 2 us (project rows wake, wake_lp, wake_att) | signoff run (mode), extracted |
| settling after lp changes with en high, worst corner (ss_hot) | 0.41 us | | | <= 2 us (project row lp_settle) | signoff run (mode), extracted |
| settling after att changes with en high, to 2 mV, worst corner (ss_hot) | 0.36 us | 0.65 us (no row) | | <= 0.5 us with lp low (project row att_settle) | signoff run (mode), extracted |
| node c's lowest during a change of att, worst corner (ss_cold) | 0.29 V | 0.29 V | | (printed) | signoff run (mode), extracted |
| the off group's gate line, worst corner (ff_hot) | 1.16 mV | | | <= 10 mV (project row steer_off) | signoff run (mode), extracted |
| farthest bias net from its rail with en low, worst corner (ff_hot) | 0.0020 mV | 0.0020 mV | 0.0020 mV | <= 50 mV (project rows pd_float, pd_float_lp, pd_float_att) | signoff run (mode), extracted |
| area of lna_top (all but the coils), and of lna_core inside it | 25,665 um2 (259.24 x 99.00 um); 15,098 um2 | | | (design figure) | `signoff run signoff/lna_top.toml`, `signoff run signoff/lna_core.toml` |
| M1's current on lna_top alone, ideal coils outside | 2.38 mA (1.71 to 3.27 mA over the corners) | | | 1.5 to 5.0 mA (project row top_bias) | `signoff run signoff/lna_top.toml`, extracted |
| M1's current on the core alone | 2.38 mA (1.71 mA at ss_cold, 0.21 mA over the 1.5 mA floor) | | | 1.5 to 5.0 mA | `signoff run signoff/lna_core.toml` (core), extracted |

The same benches at the other corners (extracted, from the same `signoff run`), lp low:

| corner | gain (dB) | NF (dB) | S11 (dB) | idd (mA) | mu min | settle (us) | S | downconvert gain (dB) | icp1db (dBm) | model gain error (dB) | idd with en low (uA) | wake (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 18.46 | 2.80 | -24.4 | 2.57 | 1.0006 | 0.96 | 0.062 | 18.44 | > -14 | 0.08 | 0.0013 | 0.79 |
| ss, 1.62 V, -40 C | 19.12 | 2.38 | -24.0 | 1.88 | 1.0007 | 1.43 | 0.076 | 19.13 | > -14 | 0.13 | 0.0008 | 1.09 |
| ss, 1.62 V, 85 C | 18.76 | 3.41 | -22.7 | 2.46 | 1.0007 | 1.30 | 0.074 | 18.74 | > -14 | 0.13 | 0.0024 | 1.05 |
| ff, 1.98 V, -40 C | 17.77 | 2.11 | -23.7 | 2.66 | 1.0004 | 0.75 | 0.076 | 17.74 | > -14 | 0.03 | 0.0008 | 0.65 |
| ff, 1.98 V, 85 C | 17.49 | 3.09 | -22.6 | 3.48 | 1.0004 | 0.76 | 0.068 | 17.46 | > -14 | 0.03 | 0.0970 | 0.64 |

and lp high:

| corner | gain (dB) | NF (dB) | S11 (dB) | idd ratio to lp low | load rise (dB) | mu min | settle (us) | S | downconvert gain (dB) | icp1db (dBm) | model gain error (dB) | idd with en low (uA) | wake (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 18.62 | 3.41 | -19.7 | 0.538 | 3.60 | 1.0006 | 1.10 | 0.035 | 18.60 | > -14 | 0.09 | 0.0017 | 1.04 |
| ss, 1.62 V, -40 C | 19.00 | 2.96 | -20.7 | 0.544 | 3.27 | 1.0008 | 1.60 | 0.035 | 19.03 | > -14 | 0.16 | 0.0008 | 1.58 |
| ss, 1.62 V, 85 C | 18.38 | 4.22 | -18.4 | 0.550 | 2.96 | 1.0008 | 1.45 | 0.028 | 18.37 | > -14 | 0.15 | 0.0033 | 1.30 |
| ff, 1.98 V, -40 C | 18.04 | 2.49 | -19.8 | 0.528 | 3.17 | 1.0005 | 0.87 | 0.058 | 18.01 | > -14 | 0.03 | 0.0010 | 0.85 |
| ff, 1.98 V, 85 C | 17.74 | 3.65 | -17.9 | 0.535 | 3.14 | 1.0005 | 0.85 | 0.045 | 17.69 | > -14 | 0.02 | 0.1923 | 0.80 |

and in low gain (att high, lp low):

| corner | gain step (dB) | gain (dB) | NF (dB) | S11 (dB) | mu min | gain at -14 less -40 dBm (dB) | icp1db (dBm) | M1 lowest V_DS at -14 dBm (V) | model gain error (dB) | settling after att changes (us) | idd with en low (uA) | wake (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 11.91 | 6.54 | 7.12 | -21.9 | 1.0007 | -0.06 | > -14 | 0.181 | 0.11 | 0.32 | 0.0017 | 0.80 |
| ss, 1.62 V, -40 C | 11.91 | 7.21 | 6.40 | -22.8 | 1.0009 | -0.25 | > -14 | 0.118 | 0.11 | 0.31 | 0.0008 | 1.09 |
| ss, 1.62 V, 85 C | 11.90 | 6.86 | 8.08 | -20.8 | 1.0009 | -0.10 | > -14 | 0.194 | 0.11 | 0.36 | 0.0033 | 1.05 |
| ff, 1.98 V, -40 C | 11.91 | 5.86 | 5.94 | -21.3 | 1.0005 | 0.02 | > -14 | 0.157 | 0.11 | 0.28 | 0.0010 | 0.64 |
| ff, 1.98 V, 85 C | 11.91 | 5.58 | 7.75 | -20.5 | 1.0005 | -0.17 | > -14 | 0.269 | 0.10 | 0.28 | 0.1923 | 0.64 |
spread 1.6294000000000004 1.2665000000000006
nf_mismatch_ss_hot 3.34 3.54
nf_mismatch_ss_hot_lp 4.08 4.47
gain_mismatch_ff_hot 17.12 17.77
gain_mismatch_ff_hot_lp 17.11 18.12
s11_mismatch_ff_hot -22.85 -22.08
s11_mismatch_ff_hot_lp -18.43 -17.12
gain_mismatch 17.98 18.79
nf_mismatch 2.74 2.91
s11_mismatch -24.59 -23.35
lp_settle {'tt': 0.31154, 'ss_cold': 0.37968, 'ss_hot': 0.407813, 'ff_cold': 0.213161, 'ff_hot': 0.239597}
pd_float 0.00198315 0.00198384
feed {'ss_cold': 0.2073} {'ss_cold lp=1': 0.233872} {'ss_cold': 0.253521} {'ss_cold lp=1': 0.285874}
power {'tt': 4.62287}


The gain spread over the corners is 1.63 dB with lp low and 1.27 dB with lp high, against 3 dB.
The tightest low-power row is the noise figure at ss_hot, 4.22 dB against 4.5 dB (4.08 to
4.47 dB over its 20 mismatch samples): M2's share roughly doubles at half current, and the
gain step's off group (24 fingers on node c in either state) added about 0.09 dB there, of which
a shorter low-power RS segment (3.7 um, 1.38 mA at tt) took back 0.05 dB
(doc/notes/gain-step-noise-low-power.md). The lowest mu sits at the ends of the
0.1 to 20 GHz range, where the DC-blocked RF port is nearly reactive and S12 S21 is tiny, so mu
tends to 1/|S22|. The stability bench therefore also prints the lowest mu over 0.5 to 6 GHz (1.016
to 1.027 over the corners, settings and gains, at 0.5 GHz) and mu at 2.4 GHz (1.61 to 3.93). Where the
gain does not fall 1 dB below its -40 dBm value by -14 dBm, the highest level the p1db bench can
run, -14 dBm is printed as a lower bound (signoff/pending, p1db-upper-levels): since node c was
raised for the gain step (0.377 V at rest at tt, from 0.253 V), no corner falls 1 dB by -14 dBm in
either gain, where tt and the ss corners with lp low did before (-14.4 to -16.8 dBm).

The gain step (doc/design_review.rst, R21 to R24; doc/datasheet.md, section Gain step): with att
high, M2h (24 fingers into d) is off and M2v (24 fingers into vdd) on, so 8 of the 32 fingers on
node c drain into the tank and the gain falls by the finger ratio, 20 log10(32/8) = 12.04 dB
(11.90 to 11.92 dB over the corners, signoff run, extracted). M1's current, node c and the match do not move.
Each switched group's gate line is fed from half a mirror unit through a low-V_T switch into a
diode of 8 of M2's fingers; the three lines (vcas, vh, vv) share one Rc, so that the feeds'
mismatch stays out of the split, and their MIMs are in proportion to their groups' fingers. A line
is switched on at once and cut slowly, from a mirror copy at I_b / 16 into 0.3 pF, so that Rc's
current holds while the other line charges (make-before-break). The noise figure in low gain is
5.9 to 8.1 dB (signoff run, extracted): the load's share rises 16 times and the steering pair adds
partition noise.

Under mismatch at the worst corner of each figure, 200 fixed-seed samples each in high gain (`make yield`,
extracted lna_top; the table is in doc/datasheet.md, section Yield under mismatch at the worst
corners):

| setting, corner, figure | mean | sigma | mean -/+ 3 sigma | limit | samples outside |
|---|---|---|---|---|---|
| lp low, ss_hot, NF | 3.417 dB | 0.056 dB | 3.583 dB | <= 4.5 dB | none |
| lp high, ss_hot, NF | 4.226 dB | 0.108 dB | 4.551 dB | <= 4.5 dB | none (highest 4.492 dB) |
| lp low, ff_hot, gain | 17.489 dB | 0.180 dB | 16.949 dB | >= 16 dB | none |
| lp high, ff_hot, gain | 17.731 dB | 0.274 dB | 16.908 dB | >= 16 dB | none |
| lp low, ff_hot, S11 | -22.58 dB | 0.20 dB | -21.99 dB | <= -8 dB | none |
| lp high, ff_hot, S11 | -17.92 dB | 0.36 dB | -16.83 dB | <= -8 dB | none |

Every sample lies inside its limit, but the noise figure with lp high at ss_hot has its
three-sigma bound 0.051 dB beyond 4.5 dB (4.468 dB before the gain step): the step's off group on
node c cost about 0.09 dB there and a shorter low-power RS segment took back 0.05 dB
(doc/notes/gain-step-noise-low-power.md; signoff/pending, yield-nf-ss-hot-lp).

The low-power setting cuts the constant-gm reference's unit current to about 0.54 with a second
RS segment (shorted by a 20/0.15 um NMOS while lp is low), keeps node c in place with a second segment of the gate lines' Rc, and
lifts the load from 160 to 340 ohm (`make budget`) by opening Rsh's second segment from vdd with a 60/0.15 um PMOS
(doc/datasheet.md, section Low-power setting; doc/design_review.rst, R18 to R20). One pair of coils
serves both settings.

M1's current was cut from 2.62 to 2.31 mA by a 1/32 replica and a longer RS; the replica is now
1/16 (M1 64 fingers, M1r 4, M2 32 on in either gain state, M2r 2) with a feed of four PMOS units, which halved the
replica's share of the current's variance (doc/notes/replica-mismatch.md), and the 4x side's
cascode is 160/1 um, which brought M1's supply sensitivity under 0.1 at every corner
(doc/notes/bias-supply-sensitivity-split.md, `make supply-split`). The synthesis at 2.3 mA on the drawn lna_top gives W 259.4 um, Ls 0.42 nH
and Lg 11.4 nH (`make synth-tt`, with the gain step's off group on node c), and Lg and Ls were centred on the extracted lna_top at 10.5 and 0.51 nH, the tank on
it with Ct 23.45 um square and Rsh 162 ohm, now 160 ohm as two segments (doc/error_budget.md, doc/notes/lna-top-match-detune.md). The crossed corners (slow and
cold at high supply, fast and hot at low supply, passives against transistors) are in
doc/design_review.rst, run by `make crossings`. The supply ramp at tt is in doc/plots/startup_tt.png
(`make plots`). With en low every bias net is clamped to its rail, and a wake-up from en rising
settles like a start-up (doc/datasheet.md, section Power-down, with the wake-up at tt). The noise,
match and gain budget against the synthesis is in doc/error_budget.md,
with the extracted block's wiring and M2's share, and the design review in doc/design_review.rst.

## Behavioural model

model/lna.va is a Verilog-A model of lna for OpenVAF, continuous-time only. It holds a series R, L,
C input branch that reproduces Zin near 2.4 GHz, a drain current g1 v + g3 v^3 driven by the voltage
across that C (v = i_in / (j w cin), which stands for M1's V_GS) into an internal drain node, an
output pi network (the tank rd, ld, cd at the drain, cc in series to rfout, co at rfout), and the
equivalent input noise as a series voltage and a parallel current source. g1 comes from the drawn
core alone: lna_core (reached through the extracted lna_top, whose other parts are held at AC
ground) with its gate driven by a current, its source through Lstrap and Ls and its
drain held at vdd, g1 = abs(beta) w cin from its current gain beta = i_d / i_g at 2.4 GHz. The
output network comes from lna's impedances between d and rfout, so no parameter comes from a gain
of lna, and gain_error_db is a prediction. g3 maps the whole amplifier's Volterra intercept into
the port's R and C (Taylor coefficients of M1 and M2) onto the model's control. The `model` bench
fits every parameter at the corner from transistor runs of the extracted lna_top, compiles the model
in its run folder and runs it with the rf bench's source, pad and port:

| figure at tt | transistors, lp low (extracted) | model, lp low | transistors, lp high (extracted) | model, lp high | transistors, low gain (extracted) | model, low gain |
|---|---|---|---|---|---|---|
| gain at 2.4 GHz | 18.46 dB | 18.38 dB | 18.62 dB | 18.54 dB | 6.54 dB | 6.43 dB |
| NF at 2.4 GHz | 2.80 dB | 2.80 dB | 3.41 dB | 3.39 dB | 7.12 dB | 7.22 dB |
| S11, worst over 2.40 to 2.48 GHz | -24.4 dB | -24.6 dB | -19.7 dB | -19.7 dB | -21.9 dB | -21.9 dB |

Every column is from `signoff run` (model bench) at tt; the model is fitted anew in each setting
and gain state (in low gain from the core alone with att high, where only M2a's 8 of 32 fingers
deliver M1's current into the tank, so g1 falls to a quarter; the model has no pin for it).
Over the five corners the model's gain lies 0.03 to 0.13 dB below the transistors' with lp low,
0.02 to 0.16 dB with lp high and 0.10 to 0.11 dB in low gain. A copy of the model with its control
taken across the wrong element misses the row by 10 dB (doc/design_review.rst, R16). g3 and the
model's IIP3 come from a Volterra analysis that still copies M2 as the one device on vcas, now M2a
alone, and are not rerun since the gain step (signoff/pending, iip3-volterra-m2-groups;
doc/iip3.md). The figure with the mixer switching is a system figure and is left out. The
fitted parameters at each corner are in doc/datasheet.md.

## Commands

    make          # synthesis at tt, the drawn core, then every bench at tt through signoff sim (four side by side), then the figures
    make test     # the project's tests: make unit, the drawn core, then signoff run on each configuration, then signoff/pending

`make` runs the tt benches side by side (TT_JOBS, 4 by default), each in its run folder build/sim/BENCH with its
log beside it, prints the time taken and fails if any bench fails. `make unit` runs the project's own tests (synthesis, measurement code, deck runner, finger merge),
`make layout` draws the core and lna_top into build/layout/, `make lef` writes lna_top's LEF abstract
(build/lef/lna_top.lef, Magic's `lef write -hide`, judged by the lef check of `signoff run
signoff/lna_top.toml`), `make extract` extracts both with
`signoff extract` and merges their fingers (build/extracted/), `make synth` runs the synthesis at all
five corners (writes synth/results.txt; it reads the extracted lna_top's wiring, so it needs `make
extract`), `make budget` the synthesis model against ngspice at the built sizes at three points (both settings in high gain, and low gain), `make crossings` the
crossed corners (build/crossings/table.md), `make iip3` the two-tone IIP3 by Volterra series against
transients (doc/iip3.md), `make curves` the datasheet's curves, `make datasheet` refreshes the
datasheet's tables from the last `signoff run signoff/cuyvel.toml`, `make plots` draws the start-up
and wake-up plots, `make layout-plot` the layout picture and `make lock` copies the locked rows from the shared
lock folder. `make s2p` writes
Touchstone files of lna at the five corners in both settings and both gains from the extracted
lna_top into build/s2p/, lna_CORNER.s2p with lp low, lna_CORNER_lp.s2p with lp high, and
lna_CORNER_att.s2p and lna_CORNER_lp_att.s2p in low gain, each headed by its setting and gain (port 1 the 50 ohm input port with the pad and ESD inside, port 2 the mixer RF port, 50 ohm,
0.1 to 20 GHz). ip/lna_top.v is lna_top's Verilog black box for a chip's top-level netlist, checked
against ip/lna_top.sp's ports by tests/blackbox.test. `make yield` runs the rf bench with
YIELD_SAMPLES (200) mismatch samples at ss_hot and ff_hot in both settings on the extracted lna_top,
one `signoff sim` after another, and bench/lib/yield.tcl (tested by tests/yield.test) reduces them
into build/yield/table.md, which `make datasheet-yield` copies into the datasheet.
`make supply-split` takes M1's supply sensitivity apart into its terms (the tank's supply, I_b, the
lp inverter, the feed and the replica) on analysis copies of the schematic core with ammeters and
ideal elements, at the five corners in both settings, into build/supply_split/table.md
(doc/notes/bias-supply-sensitivity-split.md).
The crossings, IIP3, curves, datasheet, s2p, yield, datasheet-yield and supply-split targets are not part of CI.

## Tools

The project needs ngspice (45), tclsh 8.6 with tcllib, GNU make, Magic (8.3), netgen, KLayout, OpenVAF,
the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`).
`make test` runs `signoff run signoff/lna_core.toml` (the drawn core: DRC, LVS, extraction, its own
bias row and the layout fault), `signoff run signoff/lna_top.toml` (the drawn block: DRC, LVS,
LEF, extraction and its bias row) and `signoff run signoff/cuyvel.toml`, which simulates every bench
on the extracted lna_top at the five corners of the specification and the mismatch samples and judges
each figure against the locked rows. The last line of each run is its verdict, and only SIGNOFF
PASS is signed off. signoff/pending lists what is still open, which CI prints after the runs: today
the p1db bench's top level, a limit of ngspice's diode model, with the compression point
printed as a lower bound where it meets its row (in both gains), and two items outside CI: the
IIP3 analysis, not rerun since the gain step, and the noise figure's three-sigma bound at ss_hot
with lp high in `make yield`. gnuplot is needed for `make plots`, `make curves` and `make iip3` only, and they install it
where they can; the layout picture needs KLayout's Python module (`PYTHON_EXE`). The model bench
compiles model/lna.va with OpenVAF, the symbol test netlists ip/lna.sym with xschem (3.4), and the black box test reads ip/lna_top.v with Yosys.

## Folders

| folder | contents |
|---|---|
| ip/ | the IP: lna (top: lna_top and the coils), lna_top (the drawn block's schematic), lna_core (the drawn core's schematic), coil (lumped Q = 10 coil), lna.sym, lna's xschem symbol (checked against the .subckt line by tests/symbol.test), and lna_top.v, lna_top's Verilog black box (checked by tests/blackbox.test) |
| model/ | the Verilog-A model and its fitting procedures |
| layout/ | Magic scripts of lna_top and lna_core (top, RF half, bias half), lna_top's LEF, the finger merge, the layout picture |
| synth/ | moderate-inversion synthesis in Tcl, its kit sweeps and results |
| bench/ | ngspice benches and the rf command bench, bench/parts (pad and ESD, mixer, LO), bench/lib (reductions, deck runner) |
| signoff/ | sign-off configurations (cuyvel, lna_top, lna_core), locked rows, pending list; crossings, curves and iip3 hold the configurations of runs outside CI |
| tests/ | unit tests, tests/cases (inputs written here), tests/faults (planted faults) |
| doc/ | datasheet, design review, error budget, IIP3, design notes, plots |
