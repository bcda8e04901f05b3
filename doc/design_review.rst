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
     - M1 has 80 fingers of 4.3 um and M2 48 of 4.5 um.
     - Not yet run: a timed downconvert transient on the first extraction, with the netlist's
       device count (drawn core, listed in signoff/pending).
   * - R7
     - Extraction adds gate-node capacitance and detunes the match (+20% takes S11 from -24 to
       -9 dB); the kit's nfet has no gate resistance, so .noise never sees it.
     - risk to S11; NF optimistic
     - lna carries M1's gate resistance, 1.44 ohm from the finger geometry, as a commented
       estimate. Lg and Ls are re-centred on the extracted core once it exists.
     - make budget: the gate resistance takes 0.031 of F - 1 in .noise at tt. Re-centring on the
       extracted core not yet run (drawn core, listed in signoff/pending).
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
       s 20 fF, d 30 fF) go when it is drawn. Lg and Ls were re-centred with all of them present.
     - sim rf at the five corners: worst S11 -23.3 to -25.5 dB.
