# Two-tone IIP3

All figures are on the extracted core (build/extracted/lna_core.merged.spice, Magic's capacitance
extraction with fingers merged), lumped Q = 10 coils, the pad and ESD diodes at the input, ngspice
45 on one thread. They were made by

    make -f Makefile -f model/iip3.mk iip3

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
The products then read 174.6 and 201.4 uV instead of 181.6 and 195.3 uV, which puts the
one-level IIP3 with the mixer at -35 dBm at -11.33 instead of -11.19 dBm. The reduction now cuts
both end steps at the window. The tables below were made before that change and have not been
rerun; the same few uV weigh less at the higher levels. The cause and the runs are in
doc/notes/fundamental-leakage.md.

![IIP3 at tt](plots/iip3_tt.png)

The plot shows the tones and the larger product at tt, referred to the input through the gain
at -35 dBm, with the mixer switching and with the port as its R and C (extracted core, `make
iip3`). It also draws the 1:1 line, Volterra's 3:1 line and a 3:1 line through the mixer run at
-20 dBm.

## Method

model/volterra.tcl is the command bench `volterra`, cell lna_core. At each corner it runs:

- bench/rf_port.sp, which gives the mixer's RF port as a parallel R and C, as bench/rf.tcl uses it.
- bench/iip3_network.sp: the operating point and an .ac of the whole amplifier (source,
  pad and ESD, Cin, Lg, Rg, the extracted core, Lstrap, Ls, tank, Rsh, Cc, and the port as R and
  C). It is driven by the source and by a test current beside M1 (c to s) and beside M2 (d to c),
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

Volterra, extracted core (the worst corner was picked from all five corners of the
specification, run once with the same bench: tt +0.40, ss_cold -3.36, ss_hot -0.82, ff_cold
+3.31, ff_hot +4.40 dBm):

| corner | IIP3 (dBm) | M1 alone | M1's V_GS terms alone | gain (dB) | M1 g1, g2, g3 | port R, C |
|---|---|---|---|---|---|---|
| tt | **+0.40** | +0.23 | +5.79 | 18.41 | 39.1 mS, 0.219 A/V2, 0.325 A/V3 | 1108 ohm, 36.5 fF |
| ss_cold (worst) | **-3.36** | -1.33 | +2.02 | 19.03 | 34.9 mS, 0.241 A/V2, 0.447 A/V3 | 2636 ohm, 34.1 fF |

ss_cold is the worst corner. Slow devices at 1.62 V and -40 C put M1 at its lowest current (1.90
mA against 2.62 mA at tt), so its g3/g1 is highest, and the gain is highest too. The Volterra
gain matches the rf bench (18.41 against 18.39 dB at tt). g3 is positive, which means expansion,
as it should be for M1 in moderate inversion.

At tt the lower product is made of three paths: the cubic terms (0.97 of the whole product, at
31 deg), the order-2 interaction through f2 - f1 (1.28, at 140 deg) and through 2f (1.05, at
-132 deg). They cancel in part. M1's V_DS and cross terms cost 5.6 dB against its V_GS terms
alone. M1 sits at V_DS = 0.33 V, near the edge of saturation (gds = 2.9 mS). M2 moves the figure
by less than 0.2 dB at tt (2.0 dB at ss_cold).

The interaction at the beat goes through Z(f2 - f1) = -1.21 ohm, which is mostly Ls's series
loss. The gate moves a quarter as much as the source there (0.047 against 0.180 V per V^2 of
tone amplitude). So the gate bias moving through RB at the beat is a small part of it.

Two-tone transients at tt (one-level IIP3 = level + (tone - larger product) / 2):

| level (dBm) | into R and C: products (dBc), one-level IIP3 | mixer switching: products (dBc), one-level IIP3 | mixer over R and C |
|---|---|---|---|
| -35 | -66.3, -1.83 dBm | -47.3, -11.33 dBm | +19.0 dB |
| -30 | -58.8, -0.62 dBm | -43.3, -8.34 dBm | +15.5 dB |
| -25 | -50.8, +0.38 dBm | -46.2, -1.90 dBm | +4.8 dB |
| -20 | -38.6, -0.70 dBm | -42.1, +1.06 dBm | -3.2 dB |

How the products grow, pair by pair:

| levels (dBm) | into R and C | mixer, tt | mixer, ss_cold |
|---|---|---|---|
| -35 to -30 | 2.52:1 | 1.83:1 | 1.00:1 |
| -30 to -25 | 2.60:1 | 0.45:1 | 1.67:1 |
| -25 to -20 | 3.40:1 | 1.80:1 | 3.51:1 |

At ss_cold with the mixer the one-level IIP3 is -10.02, -5.00, -1.66 and -3.06 dBm at -35, -30,
-25 and -20 dBm.

**Into the port's R and C**, the transient agrees with Volterra. The one-level figures are
-1.83, -0.62, +0.38 and -0.70 dBm against +0.40 dBm, 0.0 to 2.2 dB apart. The products grow
2.5 to 3.4:1. The 3:1 line through -20 dBm (the pair from -25 to -20 dBm grows 3.40:1) gives
-0.70 dBm, 1.1 dB under Volterra.

The second order agrees too. At -35, -30, -25 and -20 dBm, Volterra gives M1's DC rise as 26,
83, 264 and 834 uA, and the transient gives 43, 125, 320 and 800 uA. Volterra gives the 5 MHz
beat on the source as 23, 72, 227 and 719 uV, and the transient gives 24, 74, 217 and 598 uV.

The misses:

- The runs at -35 and -30 dBm had not settled. The product differs by 20% and 11% between the
  early and late windows, so those two figures carry about 1 dB. M1's gate settles through RB
  (RB (Cin + Cgs) about 0.15 us) after the tones start at t = 0.
- The 5 MHz line read on the gate (128 to 376 uV) is not quadratic and is far above Volterra's
  6 to 187 uV. It is most likely that slow settling read in the 5 MHz bin, and not a beat. Not
  shown.
- Nonlinear capacitances and the ESD diodes are left out of Volterra. They may account for the
  remaining 1 to 2 dB. Not separated.

**With the mixer switching**, no pair of levels grows 3:1 at tt, so no intercept is extrapolated.
The one-level figure reads from -11.3 dBm at -35 dBm up to +1.1 dBm at -20 dBm. The products do
not follow a power law: they even fall from -30 to -25 dBm. At ss_cold the only pair near 3:1 is
-25 to -20 dBm (3.51:1, just outside the 2.5 to 3.5 band), where the one-level figure is -3.06
dBm, against Volterra's -3.36 dBm.

**Mechanism.** The mixer switches set the low-level products. At -35 dBm the products with the
mixer switching stand 19 dB above those of the same amplifier into the port's R and C. At -30
dBm they stand 15.5 dB above. They are real lines, not a floor:

- The product barely moves with reltol = 1e-4 (176.5 against 174.6 uV at -35 dBm) or with Gear
  integration (163 uV). These scratch runs are not part of the make target.
- The fifth-order lines at 2.400 and 2.425 GHz are also there, at about -83 dBc.

The Volterra analysis holds the port as a linear R and C and leaves this mechanism out.

The products grow slower than 3:1 and have a strong fifth order at 47 mV per tone on the port.
That points to a nonlinearity whose voltage scale is tens of mV, such as the switches passing
through weak inversion on each 20 ps LO edge. That is an explanation, not a result: no run
separates it.

The gain expansion seen in p1db belongs to the same port. With the mixer the gain rises 0.26 dB
from -35 to -25 dBm (18.43 to 18.69 dB). Into R and C it rises 0.03 dB, and Volterra predicts
+0.013 dB (+4.6 dB per mW of each tone at tt).

The gate bias moving through RB at the beat is in the Volterra analysis, through Z(f2 - f1). It is
not what sets the low-level products.

## Behavioural model

The model's g3 comes from the transistors' own Taylor coefficients. The model bench runs the same
Volterra analysis as above, on lna into the port's R and C with M1 and M2 swept about lna's own
operating point, and maps its intercept onto g3. The mapping goes through g1 and the model's
control per volt of source, which its own linear run gives (model/fit.tcl, fit::cubic). No gain of
lna and nothing with the mixer switching goes into it, so the model's IIP3 is Volterra's. The
table puts it beside the two-tone transients into the port's R and C (extracted core, `make
iip3`, model from `signoff sim signoff/cuyvel.toml model` at the same corners):

| corner | model IIP3 (dBm) | g1 (mS), g3 (A/V3) | core alone (dBm) | one-level IIP3 into R and C at -35, -30, -25, -20 dBm | 3:1 line from the transients (dBm) |
|---|---|---|---|---|---|
| tt | +0.40 | 29.9, +0.048 | +0.04 | -1.83, -0.62, +0.38, -0.70 | -0.70 (3.40:1, -25 to -20 dBm) |
| ss_cold | -3.36 | 28.1, +0.114 | -0.77 | -3.98, -2.55, -1.99, -3.48 | -1.99 (2.78:1, -30 to -25 dBm) |

At tt the model lies 0.0 to 2.2 dB above the one-level figures and 1.1 dB above the 3:1 line.
At ss_cold it lies -1.4 to +0.6 dB from them and 1.4 dB under the 3:1 line.

The column "core alone" is the IIP3 that g3 would give from the drawn core by itself: lna_core
with its gate driven by a current, its source through Lstrap and Ls and its drain at AC ground,
analysed by the same series about that block's operating point (the bench prints it as
iip3_core_dbm). It is not used. Over the five corners it reads +0.04, -0.77, +1.47, -1.56 and
+1.13 dBm (tt, ss_cold, ss_hot, ff_cold, ff_hot) against Volterra's +0.40, -3.36, -0.82, +3.31
and +4.40 dBm for the whole amplifier, so it is up to 4.9 dB off. The product of this amplifier
is a partial cancellation of the cubic terms and the order-2 paths through f2 - f1 and 2f (see
above). Those paths return through the gate's termination at 5 MHz and 4.8 GHz, which the
block's current drive replaces, and through the drain's swing, which the block holds at zero.

The figure with the mixer switching (-11.3 to +1.1 dBm one-level at tt) is a figure of the whole
receive chain. The model leaves it out, as Volterra does.

## Bench notes

- The transients hold each tone at or below -20 dBm. At about -14 dBm the ESD diode's model stops
  a transient with 'timestep too small', so bench/iip3.tcl refuses levels above -17 dBm.
- The windows start at exactly 100 and 300 ns, so the transient saves from 90 ns. A run saving
  from 100 ns can start a rounding error after it, and its first window then fails.
- With the mixer, a 1 ps step or reltol = 1e-5 stops at 477 ns with 'timestep too small' at a
  switch. The benches keep the project's 2 ps step and the default tolerances.
- Each transient is 500 ns and takes about 50 s at tt. The make target runs 16 of them, two at a
  time, plus the Volterra bench at two corners (about 15 s each).
