* Cuyvel LNA core: cascode, replica bias and constant-gm reference

.subckt lna_core g s d vdd vss en lp att

* Input pair of the cascode
* M1 275 um: 64 fingers of 4.3 um, the finger count nearest the synthesis's width at
* 2.3 mA that keeps the replica a whole number of fingers at 1/32 or 1/16; sources at both
* ends. Junctions as drawn: the generator's 0.48 um finger pitch makes 0.33 um stripes.
xm1 c g s vss sky130_fd_pr__nfet_01v8 w=275.2 l=0.15 nf=64
+ ad=45.41 as=47.90 pd=296.32 ps=314.68
* M2: 32 fingers of 4.5 um in three groups, sources on node c; L = 0.25 um cuts DIBL,
* since its drain follows vdd and moves M1's drain. Half of M1's width is enough at
* 2.3 mA and keeps node c small. The groups that are on always total 32 fingers, so
* M1's current, Zin and S11 do not move with att, and the step is a finger ratio,
* 20 log10(32/8) = 12.04 dB. One 24-finger group is off in either state, so node c
* carries the same capacitance in both.
* M2a: 8 fingers on vcas, drain on d, always on
xm2a d vcas c vss sky130_fd_pr__nfet_01v8 w=36 l=0.25 nf=8
+ ad=5.22 as=5.22 pd=38.32 ps=38.32
* M2h: 24 fingers, drain on d, on while att is low (high gain); gate line vh
xm2h d vh c vss sky130_fd_pr__nfet_01v8 w=108 l=0.25 nf=24
+ ad=15.66 as=15.66 pd=114.96 ps=114.96
* M2v: 24 fingers, drain on vdd, on while att is high (low gain): it takes 3/4 of
* M1's current past the tank; gate line vv
xm2v vdd vv c vss sky130_fd_pr__nfet_01v8 w=108 l=0.25 nf=24
+ ad=18.27 as=15.66 pd=134.12 ps=114.96

* Replica, M1 and M2 scaled 1/16 from the same finger. Its V_T spread sets M1's
* current spread: at 1/32 (M1r 1.3 um2) M1's current had a sigma of 6.9% at ss_hot
* with lp high, 5.0% at 1/16 (2.6 um2); doubling the beta pair moved nothing
* (doc/notes/replica-mismatch.md). 1/8 would not fit the 2.60 mA row.
* M1r is diode-connected across M2r, so the stack top sits at V_GS1 and M1r's drain
* at M1's drain voltage (the plain diode stack left 0.05 V for the feed at ss_cold)
xm1r rc gr vss vss sky130_fd_pr__nfet_01v8 w=17.2 l=0.15 nf=4
+ ad=2.84 as=4.09 pd=18.52 ps=27.7
xm2r gr vcas rc vss sky130_fd_pr__nfet_01v8 w=9 l=0.25 nf=2
+ ad=2.61 as=1.31 pd=19.16 ps=9.58
* about 21 kohm: RB (Cin + Cgs) about 0.1 us. g charges through it after every wake-up,
* and at 30 kohm (0.15 us) its settling took the wake-up with lp high to 2.05 us at
* ss_cold once the feed doubled; 0.02 dB of noise at ss_hot with lp high
* (doc/notes/wake-up-feed-doubled.md)
xrb gr g vss sky130_fd_pr__res_high_po w=0.35 l=20

* Cascode gate lines: vcas (M2a and the replica's M2r), vh (M2h) and vv (M2v)
* Each line is a diode-connected copy of an M2 finger group fed from the mirror at
* I_b / 2; the diodes of all three share one Rc, which carries I_b in either state
* (vcas's feed and the feed of the line that is on), so node c sits near I_b Rc less
* the diodes' V_GS at 1/32 of M2's density against M2's (0.16 V at tt). Sharing Rc
* keeps the feeds' current mismatch out of the lines' voltages: with a copy of
* xmpcas and Rc for each line, I_b Rc's mismatch alone moved vv against vcas by up
* to 13 mV and the step's sigma was 0.25 dB on the tt samples
* (doc/notes/gain-step-line-mismatch.md).
* vcas's feed: half a mirror unit
xmpcas fc bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
* the lines' feed switch copied, always on, so that xmpcas sees the V_SD of the
* other feeds
xmfc fc vss vcas vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 fingers of M2's 4.5/0.25 um: the diode's V_T mismatch, the line's largest
* term once Rc is shared, at half that of 2 fingers
xm2c vcas vcas rcas vss sky130_fd_pr__nfet_01v8 w=36 l=0.25 nf=8
+ ad=6.53 as=5.22 pd=47.9 ps=38.32
* about 0.46 pF: the MIMs of the three lines in proportion to their groups' fingers
* (8 : 24 : 24), since node c's swing reaches each gate through its group's C_gs
* and only equal shares leave the split at the finger ratio (1.8 pF here took the
* step from 11.93 to 11.56 dB at tt)
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Feeds of vh and vv: half a mirror unit each, like xmpcas, each cut by its own
* switch while its line is off, so that Rc carries I_b in either state. No series
* switch from vcas: at 1.62 V and ss_cold vcas (about 1.1 V) passes neither an
* nfet_01v8 nor a pfet_01v8, and nothing is drawn from vcas at a change.
xmpch fh bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmpcv fv bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
* low-V_T switches: with the gate on vss each passes I_b / 2 about 20 mV below its
* feed, so the feed keeps its V_SD at 0.9 vdd and ss_cold
xmfh fh sh vh vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfv fv sv vv vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* the lines' diodes, copies of xm2c on the same Rc
xm2ch vh vh rcas vss sky130_fd_pr__nfet_01v8 w=36 l=0.25 nf=8
+ ad=6.53 as=5.22 pd=47.9 ps=38.32
xm2cv vv vv rcas vss sky130_fd_pr__nfet_01v8 w=36 l=0.25 nf=8
+ ad=6.53 as=5.22 pd=47.9 ps=38.32
* local AC grounds of M2h's and M2v's gates: about 1.35 pF each
xcvh vh vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcvv vv vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* clamps of the line that is off, on the same control as its switch; 1/0.15 um:
* they carry no DC current once the feed is cut, and take a line's 1.5 pF to vss
* in a few ns
xmkh vh sh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkv vv sv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down: both lines to vss whatever att is; 1/0.15 um as vcas's clamp xmcv
xmcvh vh en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcvv vv en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Make-before-break: a line is switched on at once and cut slowly. sh (line h's
* switch and clamp) rises while att is high, sv while att is low, each charged from
* a mirror copy at I_b / 16 and pulled down at once: the line that goes off keeps its
* feed, and its current in Rc, while the other charges its MIM from its own feed,
* and both times scale with I_b. With one feed steered between the lines, Rc lost
* half its current during the charge and node c fell to 0.09 V at tt; a pull-up of
* fixed strength let it fall to 0.05 V with lp high (doc/notes/gain-step-make-before-break.md).
* 5/1 um: I_b / 16, the mirror's unit density and length, so it tracks the feeds
xmshs shs bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1/0.15 um switches: they pass I_b / 16 or discharge 0.3 pF, no more
xmshp sh att_b shs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmshn sh att_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsvs svs bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsvp sv att svs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsvn sv att vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 0.3 pF each on sh and sv
xcdh sh vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcdv sv vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Rc, shared by the three lines
* about 15.3 kohm, with its switch's 0.19 kohm 15.5 kohm: node c at 0.38 V at tt and
* 0.29 V at ss_cold (I_b is lowest there), so that M1 keeps V_DS >= 0.1 V at its
* current peak at -14 dBm in low gain at every corner (its drain fell to 0.095 V in
* high gain at tt with node c at 0.25 V), while xmpcas keeps 0.25 V of V_SD at
* 0.9 vdd and ss_cold (doc/notes/node-c-raised-low-gain.md)
xrc rcas rclp vss sky130_fd_pr__res_high_po w=0.35 l=13.7
* low power: a second Rc in series, shorted while lp is low, so that node c keeps
* its voltage at half I_b
xrclp rclp vss vss sky130_fd_pr__res_high_po w=0.35 l=11.65
* shorts xrclp: 4/0.15 um, 0.19 kohm at tt
xmrc rclp lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS mirror, unit 80/1 um at I_b
* Wide and weakly inverted: pfet_01v8 V_th is near 1.1 V at ss_cold. Every mirror
* device sits under a cascode with its gate on vss, so all of them see the same
* V_SD (vdd minus one cascode V_SG) and the ratios hold as vdd moves; a cascode
* gate line tracking vdd has no headroom at 1.46 V.
xmp1 p1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xmpc1 bias_n vss p1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
* bias_p taken below the cascode
xmp2 p2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xmpc2 bias_p vss p2 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
* four units: I_b x 4 = M1's current / 16; same density as the mirror, so the
* feed keeps its V_SD (0.2 V rule at 0.9 vdd and ss_cold)
xmpfeed pf bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32
+ ad=46.4 as=69.6 pd=329.28 ps=493.92
xmpcf gr vss pf vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32
+ ad=46.4 as=69.6 pd=329.28 ps=493.92

* Constant-gm pair 1:4, unit 20/1 um
* unit area 20 um2: sigma(dV_GS) about 0.9 mV for the pair
xmb1 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xmb2a nb bias_n nrs vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xmb2b nb bias_n nrs vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xmb2c nb bias_n nrs vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xmb2d nb bias_n nrs vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
* RS 1.67 kohm at tt: I_b about 36 uA, which sets M1 at 2.3 mA through the 1/16 replica;
* same poly as Rsh, so gm and the load move together
* 1.63 kohm; with its switch's 38 ohm in series, the 1.67 kohm of the full-power setting
xrs nrs rslp vss sky130_fd_pr__res_high_po w=1.41 l=5.85
* low power: a second RS segment in series, shorted while lp is low; the pair
* is in moderate inversion, so about 0.63 RS sets I_b at 0.54 of full power: the
* low-power current near the top of its 1.10 to 1.40 mA row (1.38 mA at tt), for
* noise margin. 3.7 um (was 3.95): the gain step's off group at node c cost
* 0.09 dB of NF at ss_hot with lp high; 0.05 dB came back
* (doc/notes/gain-step-noise-low-power.md)
xrslp rslp vss vss sky130_fd_pr__res_high_po w=1.41 l=3.7
* shorts xrslp: 20/0.15 um, 38 ohm at tt (2% of RS), so that its spread over the
* corners moves I_b by about 1%; source on vss, so its gate sees the whole supply
xmrs rslp lp_b vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=3.3 as=4.75 pd=21.32 ps=31.9
* Cascode of the 4x side, gate on bias_n: low V_th holds nb near 0.2 V.
* 160/1 um: at 0.9 vdd bias_p falls to 0.26 V at ss_cold and the 80/0.5 um cascode
* let nb follow by 3.5 mV, 0.05 of M1's supply sensitivity; L = 1 um doubles its
* gm ro and the wider W keeps nb higher: S 0.105 to 0.080 at ss_cold (make supply-split)
* (doc/notes/bias-supply-sensitivity-split.md)
xmbc bias_p bias_n nb vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22

* Start-up
* weak pull-up, well under 1 uA; gate on en_b, so it is off in power-down
xmsu kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* running bias pulls kick to vss. 6/1 um, I_b / 3.3 when saturated: at half
* I_b (lp high) and ff_cold, 2/1 um sank less than xmsu sources, kick stayed
* at 1.47 V and the injector kept feeding bias_n
xmss kick bias_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* Injects from vdd into bias_n only at zero current. Not from bias_p: with
* bias_p near bias_n (ss_cold) that path shorted the two lines into a dead state.
* 4/1 um: the feed's four units load bias_p, and a stronger kick into bias_n
* starts the 4x side's pull on bias_p sooner (wake-up at ss_cold 1.40 to 1.12 us
* with lp low, 2.05 to 2.00 us with lp high; doc/notes/wake-up-feed-doubled.md)
xmsi vdd kick bias_n vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Low-power setting (lp high)
* lp_b: drives only the two shorting switches, so minimum length; the PMOS 2x
* for an even edge, as en's inverter
xmlpp lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlpn lp_b lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gain step (att high): att_b for the control of line h; minimum length, the PMOS
* 2x for an even edge, as lp's inverter
xmatp att_b att vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmatn att_b att vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down (en low)
* en_b: drives only small gates, so minimum length; the PMOS 2x for an even edge
xminvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xminvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* en_d: rail-to-rail copy of en for the PMOS clamp's gate, isolated from the 1 kohm feed
xmbufp en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbufn en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias_p to vdd: 2/0.15 um pulls the mirror gates (about 5 pF) up in well under 1 us
xmcp bias_p en_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias_n to vss: 1/0.15 um, bias_n carries only the constant-gm pair's gates
xmcn bias_n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcas to vss: 1/0.15 um discharges Ccas (0.46 pF) in a few ns; off leakage sub-nA
xmcv vcas en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* gr to vss: 1/0.15 um; g then falls through RB (about 21 kohm, about 0.1 us)
xmcg gr en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick held at vss so that the injector stays off
xmck kick en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_core
