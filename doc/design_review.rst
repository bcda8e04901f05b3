Design review
=============

The plan was reviewed before design work began, and a second time later, by reading the
specification and the plan and working failing cases through them by hand. Each fault found is
one row below, with what the design does about it and the run that shows it. Figures are from the
schematic (ngspice 45, sky130A) unless a row says otherwise; ``sim B at C`` stands for
``signoff sim signoff/cuyvel.toml B --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 30 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Counted from 90% of a slow ramp, start-up measured supply sensitivity, and with short
       uncascoded mirrors (S = 0.5 to 1.4) it read 8.6 to 9.9 us against 10 us. At ss_cold a
       stack of two diode-connected replica devices needs more than 0.9 vdd = 1.46 V.
     - blocks start-up; gain spread
     - Settle time counts from the end of the ramp. Every PMOS mirror device sits under a cascode
       and the 4x NMOS side has a low-threshold cascode, so S is 0.056 to 0.072. The two-diode
       replica needed 1.58 V even with a low-threshold M2r, so M2's gate has its own branch and
       M1r is diode-connected across M2r (design note on replica stack headroom); the stack top
       is at M1's gate voltage, about 0.8 V at ss_cold.
     - sim startup at tt, ss_cold and ff_hot (DC sweep of vdd from 0.9 vdd to vdd): S = 0.056,
       0.072, 0.065; the feeding PMOS has 0.555, 0.334, 0.760 V across it at vdd and 0.407,
       0.202, 0.596 V at 0.9 vdd. settle_us 0.57 to 1.25 us at the five corners.
   * - R2
     - The ESD diodes' area and perimeter are easy to write in the wrong unit (the kit's xschem
       default simulates as about 1.8 mF), and the port's capacitance is then not the one the
       match was set with.
     - wrong S11, NF and gain
     - pad_esd writes each 10 x 10 um diode as ``area=100 perim=40`` (um2 and um under the kit's
       scale).
     - Unit test pad-esd (tests/measure.test): pad_esd alone in .ac gives Im(Y)/w = 336.1 fF at
       tt, against 336 fF within 5%.
   * - R3
     - The gain expands near -24 dBm, so five levels around -24 dBm bracket no 1 dB fall and the
       row fails a design that meets it; a reference at -30 dBm reads a cubic amplifier's
       -24.5 dBm as -23.7 dBm.
     - wrong icp1db
     - Reference at -40 dBm, then four higher levels; the first 1 dB fall below the reference is
       interpolated, and with none the top level is printed as a lower bound. The top level is
       -14 dBm, not -8 dBm: ngspice 45 jumps the diode sidewall charge once the pw2nd ESD junction
       passes 0.1 V forward, and the transient stops (design note on the ESD diode transient;
       listed in signoff/pending).
     - Unit tests p1db-cubic (true -24.5 dBm found within 0.1 dB), p1db-flat, p1db-missing. sim
       p1db at tt: 18.67, 18.91, 18.99, 18.94, 18.70 dB at -40, -24, -20, -17, -14 dBm; at
       ss_cold 19.28, 19.45, 19.41, 19.26, 18.82 dB. icp1db_dbm = -14 (lower bound) at both.
   * - R4
     - A bias stuck at zero current passes start-up (leakage settles at once), power (about 0)
       and stability (a passive two-port).
     - wrong figure on three rows
     - Every bench prints idd_ma and M1's drain current, and prints its other figures only while
       the supply current lies in 1.5 to 5.0 mA.
     - Planted fault dead_startup (tests/faults/dead_startup.patch, fails spec:startup), run by
       ``signoff run`` at every corner. In a patched copy, sim startup at tt, ss_cold and ff_hot
       printed no settle_us: run 3 ends at about 1e-6 mA.
   * - R5
     - With 50 uA branches at M1's density, the beta multiplier pair's offset (sigma about 6 mV
       against I RS of 40 to 47 mV) moves gm by 15% and the gain by about 1 dB (sigma).
     - risk to gain_mismatch
     - Pair units 20/1 um written device by device: sigma(dV_GS) about 0.84 mV by hand from the kit's
       3.356 mV um mismatch coefficient, against I RS of 49 to 75 mV.
     - sim rf at tt with 20 fixed-seed samples: idd_ma 2.684 to 3.200 mA, sigma 0.136 mA (4.7%);
       gain 18.22 to 19.06 dB; NF 2.54 to 2.70 dB; S11 -25.0 to -23.7 dB.
   * - R6
     - Extracted one device a finger, M1 and M2 in 2.5 um fingers would make p1db's transients run
       past CI's time.
     - risk: time-out
     - M1 has 80 fingers of 4.3 um and M2 48 of 4.5 um. Magic still extracts one MOSFET a finger
       (299), so ``make extract`` merges the fingers that share all four nets, model and length
       into one device, as netgen does for LVS, keeping every capacitor (layout/merge.tcl, tests
       in tests/merge.test, design note on transient time). signoff/cuyvel.toml names that
       netlist as lna_core's extracted view.
     - ``signoff sim signoff/cuyvel.toml downconvert --corner tt`` on the extracted core: 242 s
       finger by finger (299 MOSFETs), 20 s merged (20 MOSFETs, the dummies in two of them; make
       extract prints both counts). ``signoff run signoff/cuyvel.toml`` on the
       merged netlist, five corners, 20 samples and the fault: 2 min 13 s on 8 cores. With the
       model bench and a second fault added, ``.ci/run`` on a clean clone took 180 s, of which
       ``signoff run signoff/cuyvel.toml`` 154 s and ``signoff/lna_core.toml`` 14 s.
   * - R7
     - Extraction adds gate-node capacitance and detunes the match (+20% takes S11 from -24 to
       -9 dB); the kit's nfet has no gate resistance, so .noise never sees it.
     - risk to S11; NF optimistic
     - lna carries M1's gate resistance as a commented estimate: 1.44 ohm from the finger
       geometry (both ends contacted, as drawn) and 0.3 ohm for the drawn g strip. On the
       extracted core S11 fell to -12.8 dB at tt, so Lg and Ls were re-centred there (9.87 to
       8.8 nH, 0.53 to 0.58 nH) and Rsh lengthened (2 to 2.4 um) to bring the gain back to
       18.5 dB (design note on the extracted match).
     - ``signoff run signoff/cuyvel.toml``, extracted: S11 -21.6 to -25.0 dB, gain 17.41 to
       19.04 dB, NF 2.03 to 3.36 dB over the five corners. make budget: the gate resistance takes
       0.038 of F - 1 at tt.
   * - R8
     - Both supply ramps start the bias loop even with the start-up branch dead: the ramp's
       displacement current through the PMOS diode (1.6 nA on the slow ramp) is enough for a loop
       gain of 4 to 8 to grow, so settle_us passes although the circuit, with vdd already steady,
       would stay at zero current.
     - wrong startup figure
     - The startup bench has a third run: vdd steady at its full value, bias_p and bias_n
       initialised to the zero-current state, then released; settle_us is the largest of the
       three runs.
     - Confirmed with dead_startup: in the patched copy runs 1 and 2 still settled and only run 3
       stayed at zero current. The fault is caught at every corner through ``signoff run``.
   * - R9
     - Wire loads existed only in lna_core and go when the core is drawn, so the nets from Cin to
       Lg, Lg to the core and the tank to Cc never carry wire capacitance; 30 fF more at the gate
       takes a marginal S11 from -8 dB to about -5.8 dB.
     - wrong S11
     - lna carries its own estimates, which stay after extraction: 60 fF at the Cin-Lg node
       (Cin's bottom plate and wire), 20 fF at the coil end of the gate line, 60 fF at d (Cc's
       bottom plate and drain wire), 20 fF at rfout. The core's own estimates (g 20 fF, c 30 fF,
       s 20 fF, d 30 fF) went when it was drawn. Drawn, it carries 82.8, 85.4, 82.7 and 36.0 fF
       of wiring on those nets (make budget), and Lg and Ls were re-centred on it. With lna_top
       drawn, lna's estimates went too: its wiring enters the synthesis and the budget by role,
       d to rfout beside Cc (doc/notes/synthesis-port-wiring.md), and Lg, Ls, Ct and Rsh were
       re-centred on the extracted lna_top (Drawn lna_top, below).
     - sim rf at the five corners, schematic: worst S11 -23.3 to -25.5 dB; extracted (R7):
       -21.6 to -25.0 dB. ``signoff run`` on the extracted lna_top: -22.2 to -25.1 dB.
   * - R10
     - Once the core is drawn, every bench simulates the netlist extracted from the unchanged
       GDS, so a fault that edits only ip/lna_core.sp no longer reaches the simulation;
       model_gain cannot catch a circuit fault, since the model is refitted from the same
       transistors; and a via left out beside others changes nothing.
     - faults check fails from the first drawn landing
     - dead_startup patches layout/bias_half.tcl as well (the injector's drain strap is left
       out) and rebuilds with ``make extract``, so LVS still matches and the extracted core
       carries the slip. The layout fault gr_vcas_short draws gr's exit strap at vcas's height,
       which shorts the two lines (tests/faults/gr_vcas_short.patch).
     - ``signoff run signoff/cuyvel.toml``: dead_startup fails spec:startup (faults 1 of 1).
       ``signoff run signoff/lna_core.toml``: gr_vcas_short fails lvs with DRC still clean
       (faults 1 of 1).
   * - R11
     - rf simulated the whole idle LNA through its 200 ns mixer transient, which would cost
       about 125 core-minutes a CI run on a finger-by-finger extraction.
     - CI time-out
     - rf is a command bench (bench/rf.tcl, cell lna_core): the mixer port's transient in a deck
       of its own (bench/rf_port.sp), then .op, .ac and .noise of the amplifier with the
       extracted netlist into that R and C (bench/rf_lna.sp). It exits non-zero when a run or a
       measure fails (bench/lib/deck.tcl, tests in tests/deck.test). Benches probe no device by
       name: M1's current is the source coil's.
     - ``signoff sim signoff/cuyvel.toml rf --corner tt``: 6 s against 24 s, with the same
       figures on the schematic (18.684 dB, 2.620 dB, -24.38 dB).
   * - R12
     - Over 0.1 to 20 GHz the lowest mu is the asymptote 1/|S22| of the DC-blocked RF port at
       the ends of the sweep, so mu_min says nothing about the margin in the band.
     - misread stability margin
     - The stability bench also prints mu_2g4 (at 2.4 GHz) and mu_min_band (lowest over 0.5 to
       6 GHz). The row stays on mu_min over 0.1 to 20 GHz.
     - ``signoff run signoff/cuyvel.toml``, extracted: mu_min 1.0005 to 1.0008, mu_min_band
       1.016 to 1.025 (at 0.5 GHz), mu_2g4 2.12 to 3.70 over the five corners.
   * - R13
     - ``make plots`` failed on a machine without gnuplot with make's own error.
     - tooling
     - make plots installs gnuplot-nox through apt where it can, and otherwise stops with a
       message that names the missing tool.
     - ``make plots`` on this machine, which had no gnuplot: it installed gnuplot-nox
       (build/gnuplot-install.log) and drew doc/plots/startup_tt.png from the extracted core.
       The failing branch (no apt, no gnuplot) was not run.
   * - R14
     - The start-up's always-on pull-up (xmsu, pfet 0.42/8 um, gate on vss) drains into the
       power-down clamp that holds kick at vss, against 1 uA of power-down current.
     - idd_pd fails at the fast corners
     - xmsu's gate is on en_b: at vss while enabled, so normal operation is unchanged, and off
       in power-down; kick is still held at vss by its own clamp.
     - ``sim mode`` at the five corners and ``signoff run``, extracted: idd_pd_ua 0.00045 to
       0.096 uA, the highest at ff_hot (ESD pad and M1's leakage). A scratch copy of the schematic with xmsu's gate
       back on vss: idd_pd_ua 1.40 at tt, 2.40 at ff_cold and 2.27 at ff_hot, row missed.
   * - R15
     - A clamp left out moves the power-down current by nanoamps, so a planted fault checked
       only by the current row catches nothing.
     - fault check cannot fail
     - The mode bench also prints pd_float_mv, the largest distance of g, vcas and bias_n from
       vss and of bias_p from vdd over the last 5 us before en rises, with a project row of at
       most 50 mV at every corner. The planted fault clamp_left_out leaves gr's clamp out of the
       schematic and the layout script.
     - Scratch copies of the schematic, ``sim mode`` at the five corners, one clamp left out
       each: gr's, pd_float_mv 1003 to 1553 mV (g pulled up by the feed's leakage) with
       idd_pd_ua 0.00024 to 0.097 uA, no more than the clean design's; bias_p's, 378 to 506 mV;
       vcas's, 45 to 234 mV (met at ss_hot, so that clamp was not chosen). The clean design:
       pd_float_mv at most 0.0024 mV. The fault as planted on the extracted core (patched copy,
       ``make extract``, lna_core LVS still matching): 1272 mV at tt and 1593 mV at ss_hot.
       ``signoff run signoff/cuyvel.toml`` (extracted, lna_core drawn, the rest schematic):
       clamp_left_out caught by spec:pd_float at all five corners, 1215 to 1813 mV; the clean
       design 0.00020 to 0.0024 mV.
   * - R16
     - g1 matched to any terminal gain of lna (50 or 150 ohm source, or Y21) makes gain_error_db
       zero by construction: the cascode is one-way and the model reproduces Zin and Zout, so a
       wrong gain path in the model goes unseen.
     - model_gain cannot fail
     - g1 comes from the drawn core alone: lna_core with its gate driven by a current, s through
       Lstrap and Ls, d held at vdd, beta = i_d / i_g at 2.4 GHz (bench/model_core.sp), and
       g1 = abs(beta) w cin, the model's control being the voltage across cin (i_in / (j w cin),
       which stands for V_GS). The output is a pi from d to rfout fitted from lna's impedances
       with the port taken away. No parameter comes from a gain of lna. g3 maps the whole
       amplifier's Volterra intercept into the port's R and C, from M1's and M2's Taylor
       coefficients, onto the same control.
     - ``signoff run signoff/cuyvel.toml``, extracted: gain_error_db at every corner (README).
       A scratch copy with the control taken across rin (model/lna.va: ``v = V(na, nb)``), same
       fit, ``sim model at tt`` and ``at ff_hot`` on the extracted core at M1's 2.3 mA: model
       gain 8.25 dB against 18.38 dB at tt, gain_error_db 10.13 at tt and 10.43 at ff_hot, row
       model_gain missed at both. The same scratch run at the previous design point (M1 at
       2.62 mA) missed by 9.05 to 9.46 dB at all five corners.
   * - R17
     - A switch in series with the replica's feed has no headroom: at ss_cold and 0.9 vdd the
       feed PMOS has about 0.2 V across it, and a series PMOS drops 40 to 90 mV more.
     - headroom and supply sensitivity fail at ss_cold
     - No device in series with the feed: in power-down bias_p is clamped to vdd (xmcp), which
       turns the feed and every mirror device off, and gr is clamped to vss.
     - ``sim startup at ss_cold``, extracted, before the power-down devices (the commit
       before them, scratch worktree) and with them: supply_sensitivity 0.0695 and 0.0695,
       feed_vds_v 0.340 and 0.340, feed_vds_low_v 0.208 and 0.208, M1 1.708 mA in both, settle
       1.35 and 1.32 us. The deck's idd_ma, read at the first point of its DC sweep after the
       transients (where ngspice's gmin stepping fails), printed 1.870 and 1.907 mA. An .op of
       the same extracted netlist with the power-down devices, and a DC sweep started from it,
       give 1.841 mA, the sum of the transistors' currents; the sweep after the transients
       lands on another solution, which was not traced further. idd_ma of this deck gates no
       row.
   * - R18
     - The opened load segment still loads the tank: a switch sized to vanish with lp low (about
       8 ohm, 0.3 pF off) leaves the opened branch about 490 ohm across the tank at 2.4 GHz, so the
       load rises 0.6 dB instead of 3 dB and the low-power gain lands at 14.0 to 15.9 dB.
     - low-power gain row fails
     - A small switch (60/0.15 um PMOS, 48 ohm at tt) on the vdd side of its segment, gate on lp,
       its resistance part of the segment: Rsh is 340 ohm always and 255 ohm plus the switch
       opened in low power (160 ohm together). The rf bench prints Re Z at d in both settings and
       their ratio (load_rise_db, project row load_rise_lp of at least 2 dB), and the supply
       current's ratio (idd_half_lp, 0.40 to 0.60).
     - ``signoff run signoff/cuyvel.toml``, extracted: load_rise_db 3.02 to 3.59 dB, gain with lp
       high 17.12 to 18.75 dB, full-power gain 17.34 to 19.14 dB (17.35 to 19.08 before the
       split). ``make budget``: the opened segment still adds 9.1 kohm in parallel with 42 fF
       at d on the extracted block. The planted slip lp_wrong_phase fails idd_half_lp at every
       corner.
   * - R19
     - The startup bench's DC sweep of vdd after its transients can land on another DC solution
       (ss_cold, extracted: 1.870 and 1.907 mA against 1.841 mA), and S and the feed's V_DS came
       from it.
     - headroom figure misleads
     - The circuit is reset before the sweep, which starts from nodesets on bias_p and bias_n at
       run 1's last point. idd_ma and id_m1_ma come from run 1's end; idd_sweep_ma is printed
       beside them, and S, feed_vds_v and feed_vds_low_v only where the two agree within 1%.
       Each run is judged in the bias window of its setting, and prints kick at its end
       (design note on the startup sweep's DC solution).
     - ``sim startup`` at tt and ss_cold, lp 0 and 1, on the schematic (scratch copy probing the
       schematic names): the sweep starts within 0.1% of run 1's end in all four. With the reset
       taken out, 3.039 against 2.498 mA at tt and 2.093 against 1.845 mA at ss_cold, and the
       figures are dropped with a note. tests/startup.test. ``signoff run
       signoff/cuyvel.toml``, extracted: the sweep starts within 0.1% of run 1's end at all five
       corners in both settings (at ss_cold 1.8503 against 1.8488 mA with lp low). Its S at the
       ss corners with lp low was 0.106, over the 0.1 design target, until the 4x side's cascode
       grew to 160/1 um (section Worst-corner mismatch and the bias's supply rejection). At half
       current kick stayed at 1.47 V at ff_cold, the injector on: xmss is now 6/1 um (design
       note on the start-up injector at half current), and kick ends at 0.026 V or less.
   * - R20
     - A mode run that changes lp with en high ends in the other setting, so one bias window per
       run fails a correct circuit.
     - a correct circuit fails the wake row
     - Runs 3 and 4 wake at full supply and change lp 4 us later (0 to 1, then 1 to 0, 1 ns edge
       through 1 kohm). Each run is judged in the window of the setting it ends in (edges.txt and
       lp_edges.txt carry it); lp_settle_us, the longer of the two, is its own figure, and
       wake_us stays with the en runs. The en runs print kick at their end (kick_v).
     - ``sim mode`` at tt and ss_cold, lp 0 and 1, on the schematic (scratch copy):
       lp_settle_us 0.473 at tt and 0.570 at ss_cold. tests/mode.test. ``signoff run
       signoff/cuyvel.toml``, extracted: lp_settle_us 0.37 to 0.64 us (row lp_settle), wake_us
       0.78 to 1.63 us with lp low and 0.76 to 1.71 us with lp high, every run in the window of
       the setting it ends in.
   * - R21
     - The amplifier compresses at M1 through node c, which a step at the cascode leaves as it
       is: at tt, -14 dBm, node c (0.25 V at rest) fell to 0.09 V and M1's V_DS to 0.095 V at
       its current peak. Node c sits near I_b Rc, lowest at ss_cold; with the gain step's
       diodes (8 fingers at I_b / 2) and Rc 11.27 um it read 0.225 V at rest there and M1's
       lowest V_DS at -14 dBm in low gain 0.082 V, the gain 1.33 dB down (design note on M1's
       headroom in low gain).
     - low-gain compression row fails; the step buys no linearity
     - Node c raised in both gains by Rc (13.7 um, with its low-power segment 11.65 um): 0.377 V
       at rest at tt, 0.291 V at ss_cold, as far as the cascode gate line's feed keeps the 0.2 V
       rule of R1 at 0.9 vdd and ss_cold (new rows cas_feed_headroom, cas_feed_headroom_lp).
       The p1db bench prints node c's and M1's lowest voltage at -14 dBm and the gain's change
       there, and runs -40 and -14 dBm only in low gain.
     - ``signoff run signoff/cuyvel.toml``, extracted, low gain (rows m1_headroom_att,
       p1db_change_att, icp1db_att): M1's lowest V_DS 0.118 V (ss_cold) to 0.269 V (ff_hot), the
       gain at -14 dBm -0.25 dB (ss_cold) to +0.02 dB from its -40 dBm value, ICP1dB above
       -14 dBm at every corner (a lower bound, signoff/pending p1db-upper-levels). High gain
       gained too: no corner now falls 1 dB by -14 dBm (icp1db was -14.4 dBm at tt and -16.8 dBm
       at ss_cold), M1's lowest V_DS there 0.112 V at ss_cold. The feed's V_DS at 0.9 vdd and
       ss_cold 0.254 V (0.286 V with lp high). Not a row: node c is highest at the hot corners,
       where I_b Rc is largest, and at 0.9 vdd and ss_hot xmpcas has 0.165 V across it (scratch
       operating point, extracted); ``make supply-split`` shows its current following the supply
       there (S of the cascode line 0.30) while M1's S stays 0.074 (design note on the
       supply-sensitivity split).
   * - R22
     - No series switch from vcas passes vcas (about 1.1 V) at 1.62 V and ss_cold; and copies
       of the gate line for each switched group set the split by the difference of two lines.
       With a whole copy of xmpcas, xm2c and Rc per line the step's sigma on the 20 tt samples
       was 0.25 dB (vv less vcas from -18 to +12 mV, mostly I_b Rc's mismatch), the supply
       current 2.607 mA against the 2.60 mA row; with vcas's 1.8 pF beside the lines' 1.35 pF
       the step read 11.55 dB (design notes on the step's spread and on the gate capacitance).
     - step spread and idd_tt fail; the step sits at its 11.5 dB edge
     - Each of vcas, vh and vv is fed at I_b / 2 from half a mirror unit through a
       pfet_01v8_lvt switch (always on for vcas), into a diode of 8 of M2's fingers; the three
       diodes share one Rc, which carries I_b in either state, so a feed's mismatch reaches its
       line only through the diode's 1/g_m. The lines' MIMs are in proportion to their groups'
       fingers (15 x 15 um on vcas, 26 x 26 um on vh and vv). The line that is off is cut at
       its feed and clamped to vss; with en low every line is clamped to vss.
     - ``signoff run signoff/cuyvel.toml``, extracted: step 11.90 to 11.92 dB at the five
       corners (row step), 11.91 dB with lp high at tt (step_lp), sigma 0.070 dB over the 20 tt
       samples (step_spread); idd_tt 2.567 mA; steer_off (the off line's gate) at most
       1.16 mV (ff_hot). The planted slip att_wrong_phase reads 1194 to 1379 mV.
   * - R23
     - NF <= 7 dB in low gain ignores the steering pair's partition noise: the load's share
       rises 16 times and M2a/M2v add x (1 - x) of their channel noise.
     - a low-gain NF row fails at ss_hot
     - The row is NF <= 10 dB in low gain at every corner (nf_att). The synthesis has the
       low-gain state as a third point, with the partition term, the load's rise and the off
       group's capacitance at c, and ``make budget`` prints it beside ngspice by device.
     - ``signoff run signoff/cuyvel.toml``, extracted: NF in low gain 5.94 dB (ff_cold) to
       8.08 dB (ss_hot), 7.12 dB at tt. ``make budget`` at tt: model 6.851 dB against ngspice
       7.125 dB on the extracted lna_top (6.543 against 6.769 dB on the schematic), within
       0.5 dB; by device, M2's groups 1.870 of F - 1 (ngspice), Rsh and Ld 1.584, M1 0.214
       (doc/error_budget.md).
   * - R24
     - Charge drawn from vcas at a change reaches M1's gate through the replica (M2r's gate is
       vcas). With one feed steered between vh and vv on the shared Rc, Rc lost that feed's
       current while the new line's MIM charged: rcas, vcas and node c fell (node c to 0.089 V
       at tt, 0.060 V at ss_cold) and g moved 10 mV (design note on make-before-break).
     - a change of gain disturbs M1's bias
     - Each switched line has its own feed, switched on at once and cut slowly: its switch
       and clamp share a control node charged from a mirror copy at I_b / 16 into 0.3 pF, so
       the line going off keeps its current in Rc while the other charges, and both times
       scale with I_b. The mode bench changes att both ways with en high and prints the
       settling of vh, vv, vcas, node c, g and gr to 2 mV, and node c's lowest voltage.
     - ``signoff run signoff/cuyvel.toml``, extracted: att_settle 0.28 to 0.36 us with lp low
       (row, 0.5 us); node c's lowest during a change 0.29 V (ss_cold) to 0.41 V (ff_hot), 0.36 V
       at tt against 0.377 V at rest. With lp high (no row) the settling is 0.49 to 0.65 us, the
       lines charging at half the current. wake_att at most 1.09 us (ss_cold), idd_pd_att at
       most 0.19 uA (ff_hot).
   * - R25
     - Power-down figures named no pin levels, nor any figure its supply: a pin between the rails
       adds current, and a bond wire in vdd shrinks the gain step.
     - wrong budget
     - Datasheet and README state both conditions.
     - documents only

Drawn lna_top
-------------

lna but for its coils is drawn as lna_top (layout/lna_top.tcl, lna_core as a subcell), clean in
DRC and matching in LVS, 25,368 um2, with top_bias (M1's current on the block alone, ideal coils
outside) 1.71 to 3.27 mA over the corners (``signoff run signoff/lna_top.toml``, SIGNOFF PASS).
Drawing it removed the wire-load estimates (60 fF at Cin's plate, 20 fF at the gate, 60 fF at d,
20 fF at rfout) in favour of the drawn wiring and the units' perimeter: at the old Lg and Ls,
S11 went from -24.9 to -20.2 dB and the tank's peak rose to 2.48 GHz. Lg 10.5 nH and Ls 0.51 nH
were re-centred on the extracted lna_top (S11 -25.1 dB at tt), and Ct 23.45 um square with Rsh
162 ohm put the peak back at 2.44 GHz at 18.4 dB (doc/notes/lna-top-match-detune.md). The
signoff run on the extracted lna_top (``signoff run signoff/cuyvel.toml``, SIGNOFF PASS) gives a
gain spread of 1.73 dB and holds every row at every corner, the three power-down rows included.
small_coupling now patches Cc in ip/lna_top.sp and in the layout script (two units of 2.2 um), and
is caught by spec:gain (3.8 to 11.2 dB over the corners in that run).

The benches that probe the core's inner nets (startup, mode, the model's core deck and the IIP3
network deck) name them as the flat extraction of lna_top does, xtop.xcore_NET
(doc/notes/lna-top-inner-net-names.md). They run on the extracted view, which is the one signed
off; with ``--schematic`` those names are xtop.xcore.NET and the decks stop on them.

Crossed corners
---------------

Each block's shortest bench ran once at the corners that the specification's ranges allow but the
five signed-off corners do not hold: slow devices cold at the high supply, fast devices hot and
cold at the low supply, slow devices hot at the high supply, and the passives against the
transistors (slow devices with low resistance and capacitance, fast devices with high). They are
not in CI. ``make crossings`` runs lna_top's bias bench (bench/top.sp, M1's current on the block
alone), rf, startup and mode (lna) side by side through signoff/crossings/cuyvel.toml and writes
build/crossings/table.md.

The last run was on the extracted lna_top (Lg 10.5 nH, Ls 0.51 nH, Ct 23.45 um, Rsh 162 ohm),
``make crossings``:

.. list-table::
   :header-rows: 1

   * - corner
     - top id (mA)
     - gain (dB)
     - NF (dB)
     - S11 (dB)
     - idd (mA)
     - settle (us)
     - S
     - idd en low (uA)
     - wake (us)
   * - ss, 1.98 V, -40 C
     - 1.78
     - 19.17
     - 2.34
     - -23.9
     - 1.86
     - 1.19
     - 0.055
     - 0.0005
     - 1.11
   * - ff, 1.62 V, 85 C
     - 3.20
     - 17.26
     - 3.12
     - -22.4
     - 3.35
     - 0.78
     - 0.073
     - 0.048
     - 0.82
   * - ff, 1.62 V, -40 C
     - 2.42
     - 17.47
     - 2.13
     - -24.0
     - 2.53
     - 0.88
     - 0.084
     - 0.0005
     - 0.88
   * - ss, 1.98 V, 85 C
     - 2.31
     - 18.84
     - 3.36
     - -23.3
     - 2.43
     - 1.38
     - 0.056
     - 0.0025
     - 1.11
   * - ss, low res and cap, 1.8 V, 27 C
     - 2.99
     - 18.19
     - 2.70
     - -20.4
     - 3.11
     - 0.77
     - 0.063
     - 0.0005
     - 0.79
   * - ff, high res and cap, 1.8 V, 27 C
     - 1.99
     - 17.79
     - 2.91
     - -23.1
     - 2.09
     - 1.16
     - 0.065
     - 0.0057
     - 1.17

Every row holds at every crossing: gain 17.26 to 19.17 dB, NF at most 3.36 dB, S11 at most
-20.4 dB, M1's current on the block 1.78 to 3.20 mA, start-up within 1.38 us, and in power-down
at most 0.048 uA with pd_float_mv at most 0.0017 mV and a wake-up within 1.17 us. The feed PMOS
keeps 0.21 V at 0.9 vdd at the fast, cold, low-supply crossing, the least of all (0.344 V at vdd).
No block stopped or missed a row, so no case was added as a row. The schematic view of this run
(``make crossings CROSSINGS_VIEW=schematic``) was not repeated with lna_top drawn: startup and
mode probe the core's inner nets by their extracted names, so on the schematic they stop. The
last schematic run, with only the core drawn and the same currents, gave gain 17.59 to 19.85 dB,
NF 2.08 to 3.30 dB and S11 -9.7 to -10.6 dB: Lg and Ls are centred on the extracted block, whose
gate node carries the drawn wiring that the schematic lacks.

The same benches with lp high (``make crossings CROSSINGS_LP=1``, extracted,
build/crossings/lp/table.md) hold every low-power row at every crossing: gain 16.93 to 18.85 dB
(the lowest with fast passives), NF at most 4.23 dB (ss_hot_high_vdd), S11 at most -16.6 dB,
the current ratio 0.488 to 0.508 and the load's rise 3.03 to 3.50 dB. M1's current on the block
is 0.89 to 1.55 mA, start-up within 1.68 us with kick at most 0.030 V, wake-up within 1.30 us,
lp changes settle within 0.64 us, and power-down draws at most 0.094 uA. No block stopped or
missed a row, so no case was added as a row.

Worst-corner mismatch and the bias's supply rejection
-----------------------------------------------------

**Finding.** The locked mismatch rows run 20 samples at tt with lp low, where the margins are
widest. 200 fixed-seed samples of the rf bench at the worst corners on the extracted lna_top
(1/32 replica; ``signoff sim signoff/cuyvel.toml rf --corner C --samples 200 [--at lp=1]``) put
the noise figure at ss_hot with lp high at 3.81 to 4.70 dB (sigma 0.15 dB), 12 of 200 samples
over 4.5 dB, and left the gain at ff_hot with lp high 0.05 dB beyond three sigma of 16 dB. The
supply current's sigma was 5 to 7 %, and the spread of both figures followed it. Separately, M1's
supply sensitivity S was 0.106 at the ss corners with lp low, over the 0.1 target of R1.

**Where the spread comes from** (doc/notes/replica-mismatch.md). ``sim rf at ss_hot --at lp=1
--samples 40 --schematic`` on the same seeds: M1's current has a sigma of 6.84 % with the 1/32
replica, 4.95 % with the replica's area doubled and 6.96 % with the beta pair's area doubled, so
the replica holds about 45 of the 47 %2 of variance and everything else about 2 %2.

**Where S comes from** (doc/notes/bias-supply-sensitivity-split.md, ``make supply-split``, on
analysis copies of the schematic core, since the ammeters and ideal elements do not fit into the
extracted netlist). At ss_cold with lp low, S = 0.105: the tank's supply alone (M2's drain moving
M1's drain) 0.023, and I_b's own 0.084, of which the 4x side's cascode (an ideal cascode takes
I_b's part to 0.039) and the lp inverter (the RS switch's gate on vdd, 0.036) each take about
half; the feed's and the replica's ratios add under 0.003, and the PMOS mirror's output
conductance under 0.003.

**Fix.** The replica is 1/16 (M1r 4 fingers, M2r 2, a feed of four mirror units), 70 uA more at
tt; RS is 5.85 um (M1 stays at 2.31 mA) and the low-power segment 3.95 um (1.35 mA at tt with lp
high, from 1.24 mA); the 4x side's cascode is 160/1 um (from 80/0.5 um), so nb sits at 0.164 V
instead of 0.137 V at ss_cold and S falls to 0.080 there. The doubled feed loads bias_p and took
the wake-up with lp high to 2.05 us at ss_cold (doc/notes/wake-up-feed-doubled.md): RB is 20 um
(about 21 kohm) and the start-up injector 4/1 um, for 0.02 dB of noise figure. Lg, Ls, Ct and Rsh
did not move: M1's full-power current and the match are where they were (S11 -24.8 dB at tt), so
they were not re-centred. Node c's capacitance was left as drawn; on a scratch copy of the
extracted lna_top (1/32 replica) at ss_hot with lp high, removing node c's wiring to s, g and d
(56 fF) took NF from 4.26 to 4.08 dB while S11 moved from -17.9 to -13.5 dB. Most of it, 32.9 fF,
lies between c and s, whose stripes alternate along M1's fingers; the drawing of node c was not
reworked in this change.

**Rows and runs.** ``signoff run signoff/cuyvel.toml``, extracted lna_top, every row met:

- nf_mismatch_ss_hot and nf_mismatch_ss_hot_lp (20 samples at ss_hot): 3.34 to 3.50 dB and 4.04
  to 4.37 dB against 4.5 dB;
- gain_mismatch_ff_hot and gain_mismatch_ff_hot_lp (20 samples at ff_hot): 16.97 to 17.49 dB and
  16.97 to 17.76 dB against 16 dB;
- s11_mismatch_ff_hot and s11_mismatch_ff_hot_lp: -22.6 to -21.8 dB and -17.5 to -16.6 dB
  against -8 dB;
- supply_sensitivity and supply_sensitivity_lp (startup bench, every corner): 0.065 to 0.084
  (ff_cold) and 0.029 to 0.066 against 0.1; feed_headroom and feed_headroom_lp at ss_cold:
  0.207 and 0.235 V against the 0.2 V rule;
- wake and wake_lp: at most 1.42 and 1.68 us (ss_cold) against 2 us; idd_tt 2.57 mA against
  2.40 to 2.60 mA, idd_lp_tt 1.35 mA against 1.10 to 1.40 mA.

``make yield`` (200 fixed-seed samples of the rf bench at ss_hot and ff_hot in both settings,
extracted lna_top; table in doc/datasheet.md): every three-sigma bound lies inside its limit and
no sample lies outside it. The tightest is NF at ss_hot with lp high, mean 4.171 dB and sigma
0.099 dB (0.15 dB before), so mean + 3 sigma is 4.468 dB against 4.5 dB and the highest sample
4.473 dB; the gain at ff_hot with lp high has mean - 3 sigma 16.74 dB (16.05 dB before).

**Left open.** The gain step planned next adds 60 to 80 fF at node c, about 0.15 to 0.2 dB of NF
with lp high at ss_hot by the plan's estimate; this change leaves 0.03 dB between the three-sigma
bound and 4.5 dB there, so that margin is not in hand. The levers left are node c's drawn wiring
(above) and the low-power current, 1.35 of at most 1.40 mA at tt.

**Measured since, with the gain step drawn** (R21 to R24). The off group costs less than the plan's
estimate but more than the margin: ``signoff run --only spec`` on a stand-in extraction read NF at
ss_hot with lp high 4.259 dB nominal (4.17 dB before) and one of the 20 samples of
nf_mismatch_ss_hot_lp at 4.520 dB. The low-power RS segment went from 3.95 to 3.7 um (1.380 mA at
tt against the 1.40 mA row), 0.05 dB back; M2 at 6 : 18 : 18 fingers gave 0.01 dB more and was
rejected (doc/notes/gain-step-noise-low-power.md). On the drawn and extracted lna_top, ``signoff run
signoff/cuyvel.toml`` reads 4.221 dB nominal and 4.08 to 4.47 dB over the row's 20 samples, and
``make yield`` (high gain, 200 samples) a mean of 4.226 dB and a sigma of 0.108 dB: every sample
inside 4.5 dB (the highest 4.492 dB), the three-sigma bound at 4.551 dB, 0.051 dB beyond
(signoff/pending, yield-nf-ss-hot-lp). Node c's drawn wiring is 73.7 fF (64.9 fF before), c to s
still the largest part at 32.8 fF.

Planted faults
--------------

Each fault is a patch on a copy of the project (tests/faults/), whose first lines say it is a
deliberate test bug. ``signoff run`` plants it, rebuilds what it touches and reruns the row it
names at every corner.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - dead_startup
     - the start-up injector's drain left on a net of its own, in ip/lna_core.sp and in the
       layout script (its strap to the n-tap ring left out)
     - spec:startup in signoff/cuyvel.toml (run 3 stays at zero current)
   * - gr_vcas_short
     - gr's exit strap in the RF half drawn at the height of vcas's, shorting M2's cascode gate
       line to the replica's gate
     - lvs in signoff/lna_core.toml (DRC stays clean)
   * - small_coupling
     - the coupling capacitor Cc drawn as two units of 2.2 x 2.2 um instead of 22 x 22 um, in
       ip/lna_top.sp and in the layout script
     - spec:gain in signoff/cuyvel.toml
   * - clamp_left_out
     - gr's power-down clamp left out, in ip/lna_core.sp and in the layout script (R15)
     - spec:pd_float in signoff/cuyvel.toml (g floats up by a volt with en low)
   * - lp_wrong_phase
     - the reference's low-power switch xmrs gated by lp instead of lp_b, in ip/lna_core.sp and
       in the layout script, so the setting runs the wrong way round
     - spec:idd_half_lp in signoff/cuyvel.toml (the current ratio near 2; 1.94 at ss_cold in a
       patched copy, ``sim rf at ss_cold --at lp=1``)
   * - att_wrong_phase
     - the steering gate lines' control (the pull-ups and pull-downs of sh and sv) gated by the
       wrong phase of att, in ip/lna_core.sp and in the layout script, so the group that should
       be off is on in each gain state
     - spec:steer_off in signoff/cuyvel.toml (the off group's gate at 1194 to 1379 mV over the
       corners)

small_coupling moves the model with the transistors, so model_gain cannot catch it (R10): the
model now predicts the faulted gain from the faulted output network, as it should. In a patched
copy at tt before lna_top was drawn (Cc 3.1 x 3.1 um in the schematic around the extracted core;
``sim rf at tt`` and ``sim model at tt``, M1 at 2.3 mA) the transistors'
gain fell from 18.38 to 5.85 dB and the model's from 18.58 to 6.07 dB (gain_error_db 0.20 and
0.22), with the fitted cc at 21.1 fF instead of 1.94 pF and g1 unchanged (26.2 and 26.1 mS), since
g1 comes from the core alone. Zin and NF hardly moved (S11 -24.87 to -24.97 dB, NF 2.78 dB in
both), since the port is noiseless and the cascode isolates the input from the load.

Release run
-----------

The release runs below were made before the low-power setting and were not repeated with it.
``signoff run signoff/cuyvel.toml --release`` ended SIGNOFF PASS on the extracted lna_top (lock,
spec 17 of 17 with the three power-down rows, goals, faults 3 of 3; about 3 min on 8 cores).
``signoff run signoff/lna_top.toml --release`` (lock, drc, lvs, pex, spec) and ``signoff run
signoff/lna_core.toml --release`` (lock, drc, lvs, pex, spec, faults) ended SIGNOFF PASS. The one
row left in signoff/pending is the
project's own 'tool:' row on the p1db bench's top level: icp1db is interpolated at tt and the
ss corners (-14.5 to -17.0 dBm) and printed as the lower bound -14 dBm at the ff corners, all
above the row's -24 dBm, and the levels above -14 dBm stop in ngspice's diode model at the pad,
not in the circuit.
