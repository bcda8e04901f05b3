# Two-tone IIP3

Every figure on this page is from before the gain step (M2 in one 32-finger device) and was not
rerun: the analysis still copies M2 as the one device on vcas, now 8 of its fingers (signoff/pending,
iip3-volterra-m2-groups).

All figures are on the extracted lna_top (build/extracted/lna_top.merged.spice, Magic's
capacitance extraction with fingers merged), lumped Q = 10 coils, the pad and ESD diodes at the input, ngspice
45 on one thread. They were made by

    make iip3

which runs `tclsh bench/iip3.tcl -35 -30 -25 -20` on signoff/iip3/cuyvel.toml and the `model`
bench of signoff/cuyvel.toml at tt and ss_cold, and writes build/iip3/results.md (every table
below, and more) and doc/plots/iip3_tt.png. It takes about 9 minutes on two cores. It is not part
of CI. `tclsh bench/iip3.tcl --report` rebuilds the tables from the runs already in build/iip3. The tests are `tclsh tests/volterra.test`.

Tones: 2.410 and 2.415 GHz, so the products fall at 2.405 and 2.420 GHz. Every LO-related line
(LO 2.39 GHz, f1 + f2 - LO, 2f - LO, LO +- (f2 - f1)) lies at least 10 MHz away. Levels are the
available power of each tone. The window is 300 to 500 ns, and it holds whole periods of both
tones (482 and 483), both products (481 and 484), the LO (478), the IFs (4 and 5) and the 5 MHz
beat (1). In tests/volterra.test, known tones are read back beside a 2.39 GHz square LO: 100 uV
at 2.405 GHz comes back within 0.1%. The spectrum of the -35 dBm run with the mixer at tt
(`signoff sim signoff/iip3/cuyvel.toml mixer --corner tt --at level=-35`, extracted, v(rfout)
over 300 to 500 ns) has lines at 2.405 GHz (181.6 uV) and 2.420 GHz (195.3 uV). Every other
5 MHz bin from 2.37 to 2.445 GHz reads 0.05 to 3.7 uV, the largest at 2.395, 2.400, 2.425 and
2.430 GHz (LO and fifth-order mixing lines; every m f1 + n f2 + k LO falls on a 5 MHz bin). Each
bin reads the same within 1% from the solver's points, from a uniform 2 ps grid (`linearize`),
and from an exact integral of the straight lines between the points (that run's deck rerun by
hand to 501 ns, so that the uniform grid covers the window), so these lines are in the waveform
and not a floor of the reduction.

The reduction (bench/lib/fundamental.ctl) used to take the step across the window's start as a
whole half step. That added x(from) (h - 2 (t1 - from)) / T to every bin, where h is that step
and t1 the first point inside. With the port's DC and LO on v(rfout) that was about 7.3 uV in
the run above: the bins at 2.370, 2.375 and 2.385 GHz, now under 0.1 uV, read 7.2 to 7.3 uV.
The products then read 174.6 and 201.4 uV instead of 181.6 and 195.3 uV, which put the
one-level IIP3 with the mixer at -35 dBm at -11.33 instead of -11.19 dBm (that run at the
previous design point, M1 at 2.62 mA). The reduction now cuts both end steps at the window, and
every table below was made with it. The cause and the runs are in
doc/notes/fundamental-leakage.md.

![IIP3 at tt](plots/iip3_tt.png)

The plot shows the tones and the larger product at tt, referred to the input through the gain
at -35 dBm, with the mixer switching and with the port as its R and C (extracted lna_top, `make
iip3`). It also draws the 1:1 line, Volterra's 3:1 line and a 3:1 line through the mixer run at
-20 dBm.

## Method

model/volterra.tcl is the command bench `volterra`, cell lna_top. At each corner it runs:

- bench/rf_port.sp, which gives the mixer's RF port as a parallel R and C, as bench/rf.tcl uses it.
- bench/iip3_network.sp: the operating point and an .ac of the whole amplifier (source,
  pad and ESD, Lg, Rg, the extracted lna_top, Lstrap, Ls, Ld, and the port as R and C). It is driven by the source and by a test current beside M1 (c to s) and beside M2 (d to c),
  at f1, f2, 2f1 - f2, 2f2 - f1, f2 - f1, 2f1, 2f2, f1 + f2 and 1 kHz for DC.
- bench/iip3_sweep.sp: for M1 and for M2, the drain current over a 21 x 21 grid of +-50 mV in
  V_GS and V_DS about the device's own operating point in that circuit. The device is copied from
  the extracted netlist, and its bulk stays at vss. A polynomial of degree 5 is fitted by least
  squares. The fit fails if it misses any point by more than 1e-4 of the current's spread. The
  Taylor coefficients up to order 3 come from that fit: g1, g2, g3 in V_GS, the same in V_DS,
  and the cross terms V_GS V_DS, V_GS^2 V_DS and V_GS V_DS^2.

The analysis uses the method of nonlinear currents. Each order is a spectrum over m f1 + n f2.
First-order voltages drive the order-2 currents. These return through the network's impedances
at f2 - f1, DC and 2f. Together with the cubic terms, they make the order-3 currents at 2f1 - f2
and 2f2 - f1. For one control this reduces to the standard form:

    product ~ (3/8) H(f1)^2 H(f2)* T(2f1 - f2) [g3 + (2/3) g2^2 (2 Z(f1 - f2) + Z(2 f1))]

Here Z is V_GS per ampere of the device's own current. The tests check this form and the
degenerated closed form a3 = (g3 (1 + g1 R) - 2 g2^2 R) / (1 + g1 R)^5. The IIP3 is the
available power per tone where the larger product's output equals the tone's.

Left out of the Volterra analysis: the mixer switches (the port is linear), the nonlinear
capacitances of M1 and M2, the body effect's nonlinearity (v_BS moves with Ls), and the ESD
diodes' nonlinearity.

## Results

All tables are from one `make iip3` at the design point of M1 at 2.3 mA (1/32 replica, M1
275 um, Lg 10.5 nH, Ls 0.51 nH), extracted lna_top. Volterra, with the mixer port as its R and C:

| corner | IIP3 (dBm) | M1 alone | M1's V_GS terms alone | gain (dB) | M1 g1, g2, g3 | port R, C |
|---|---|---|---|---|---|---|
| tt | **-3.53** | -4.72 | +5.69 | 18.43 | 33.5 mS, 0.176 A/V2, 0.175 A/V3 | 1108 ohm, 36.5 fF |
| ss_cold (worst) | **-6.22** | -7.06 | +6.17 | 19.06 | 30.3 mS, 0.193 A/V2, 0.237 A/V3 | 2636 ohm, 34.1 fF |

ss_cold is the worst corner: slow devices at 1.62 V and -40 C put M1 at its lowest current
(1.71 mA against 2.31 mA at tt), and the gain is highest there. The Volterra gain matches the rf
bench (18.43 against 18.42 dB at tt). The other three corners' figures are the model bench's
iip3_model_dbm in the sign-off run (the datasheet), since the model's g3 maps the same analysis.

At tt the lower product is made of three paths that cancel in part: the cubic terms (0.35 of the
whole product, at -82 deg), the order-2 interaction through f2 - f1 (0.70, at 145 deg) and through
2f (0.56, at -139 deg). M1's V_DS and cross terms cost 10.4 dB against its V_GS terms alone.

Two-tone transients into the port's R and C and with the mixer switching, tt (one-level IIP3 =
level + (tone - larger product) / 2):

| level (dBm) | into R and C: products (dBc), one-level IIP3 | mixer switching: products (dBc), one-level IIP3 | mixer over R and C |
|---|---|---|---|
| -35 | -62.3, -60.2; -4.90 dBm | -50.2, -49.4; -10.29 dBm | +10.8 dB |
| -30 | -49.5, -49.1; -5.43 dBm | -48.9, -47.7; -6.17 dBm | +1.6 dB |
| -25 | -37.3, -37.4; -6.33 dBm | -43.0, -43.4; -3.49 dBm | -5.4 dB |
| -20 | -25.3, -25.2; -7.39 dBm | -25.9, -26.0; -7.04 dBm | -0.3 dB |

Into R and C the products grow 3.20, 3.31 and 3.25:1 pair by pair, and the 3:1 line through
-20 dBm gives -7.39 dBm. At ss_cold into R and C the one-level figures are -7.91, -8.15, -8.85
and -8.86 dBm (3:1 line -8.86 dBm), and with the mixer switching -8.52, -6.58, -8.49 and
-8.76 dBm.

**Volterra against the transients into R and C** is still a miss. Volterra lies 1.4 to 3.9 dB
above the one-level figures at tt (3.9 dB above the 3:1 line) and 1.7 to 2.6 dB above them at
ss_cold (2.6 dB above the 3:1 line). With only the core drawn (same currents, the rest of lna a
schematic) it lay 2.0 to 4.1 dB above at tt, and at the design point before that (M1 at 2.62 mA)
within 0.0 to 2.2 dB. The second order agrees at the source (the 5 MHz beat there is 22, 71, 225
and 711 uV by Volterra against 24, 69, 195 and 442 uV), and M1's DC rise agrees within a factor
of 1.7 (30, 94, 296 and 936 uA against 49, 119, 282 and 697 uA). What Volterra leaves out is the
likely remainder: the nonlinear capacitances of M1 and M2, the body effect's nonlinearity and the
ESD diodes. No run separates them yet. The -35 dBm run had not settled at the gate (165 uV read
at 5 MHz on the gate, against 7 uV by Volterra, and the two products 2.1 dB apart), so that
figure carries about 1 dB.

**With the mixer switching** the products at -35 dBm stand 10.8 dB above those into R and C, and
no pair of levels grows 3:1 at tt (1.37, 1.91 and 4.26:1), so no intercept is extrapolated there.
The switches set the low-level products: the Volterra analysis holds the port as a linear R and C
and leaves that mechanism out. This is a figure of the whole receive chain, kept apart from the
amplifier's.

## Behavioural model

The model's g3 comes from the transistors' own Taylor coefficients. The model bench runs the same
Volterra analysis as above, on lna into the port's R and C with M1 and M2 swept about lna's own
operating point, and maps its intercept onto g3. The mapping goes through g1 and the model's
control per volt of source, which its own linear run gives (model/fit.tcl, fit::cubic). No gain of
lna and nothing with the mixer switching goes into it, so the model's IIP3 is Volterra's. Beside
the two-tone transients into the port's R and C (extracted lna_top, `make iip3`, which runs the
model bench at the same corners):

| corner | model IIP3 (dBm) | model g1 (S), g3 (A/V3) | core alone (dBm) | one-level IIP3 into R and C at -35, -30, -25, -20 dBm | model minus transient (dB) |
|---|---|---|---|---|---|
| tt | -3.53 | 0.02591, -0.07751 | -2.72 | -4.90, -5.43, -6.33, -7.39 | +1.37, +1.90, +2.80, +3.86 |
| ss_cold | -6.22 | 0.0243, -0.1391 | -4.82 | -7.91, -8.15, -8.85, -8.86 | +1.70, +1.94, +2.64, +2.64 |

The model is therefore 1.4 to 3.9 dB optimistic in IIP3 against the transistors' transients, as
Volterra is. The column "core alone" is the IIP3 that g3 would give from the drawn core by itself
(gate driven by a current, source through Lstrap and Ls, drain at AC ground, the bench's
iip3_core_dbm). It is not used: the product is a partial cancellation of the cubic terms and the
order-2 paths, which return through the gate's termination at 5 MHz and 4.8 GHz and through the
drain's swing, both of which the block replaces (design note on the core's third order).

## Bench notes

- The transients hold each tone at or below -20 dBm. At about -14 dBm the ESD diode's model stops
  a transient with 'timestep too small', so bench/iip3.tcl refuses levels above -17 dBm.
- The windows start at exactly 100 and 300 ns, so the transient saves from 90 ns. A run saving
  from 100 ns can start a rounding error after it, and its first window then fails.
- With the mixer, a 1 ps step or reltol = 1e-5 stops at 477 ns with 'timestep too small' at a
  switch. The benches keep the project's 2 ps step and the default tolerances.
- Each transient is 500 ns and takes about 50 s at tt. The make target runs 16 of them, two at a
  time, plus the Volterra bench at two corners (about 15 s each).
