# Cuyvel 2.4 GHz LNA datasheet

Cuyvel is a low-noise amplifier for the 2.40 to 2.48 GHz receive path of a SKY130 short-range
radio. It is an inductively degenerated cascode on sky130A (nfet_01v8 M1 under M2) with a gate coil
Lg, a source coil Ls and a drain tank of Ld, a MIM capacitor and a poly shunt resistor. A
constant-gm beta multiplier with a start-up branch biases it through a replica mirror, so its
transconductance stays nearly flat over process and temperature. It drives the RF port of a 25%
passive quadrature mixer through a 2 pF MIM coupling capacitor, and draws about 2.6 mA from 1.8 V.

The gain is a voltage gain, from the available source voltage (half the open-circuit value of the
50 ohm source) to the mixer's RF port. Every figure on this page comes from ngspice 45 with
lna_top (the whole amplifier but its coils: lna_core, Cin, Ct, Rsh, Cc and the decoupling) extracted
from its drawn layout by Magic, capacitance only, with the lumped Q = 10 coils and the two estimates
of ip/lna.sp (gate-strip resistance and source-strap inductance) around it. No figure here comes from the
schematic or from the behavioural model, except in the model's own section.

## Block diagram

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

lna_top is drawn and extracted: the core (double border), the parts marked *, and 10 pF of supply
decoupling. The coils Lg, Ls and Ld stay lumped, as the specification has it, with the two
estimates Rg and Lstrap that Magic does not extract. The pad, the ESD
diodes, the mixer and its LO belong to the testbench.

## Pins

| pin | direction | DC level | connects to |
|---|---|---|---|
| rfin | input | 0 V, set outside; the 4 pF Cin keeps M1's gate bias off the pin | the 50 ohm port through the bond pad (150 fF) and two junction ESD diodes (pw2nd to vss, pd2nw to vdd, 10 x 10 um each) |
| rfout | output | 0.9 V, set by the mixer's channels; Cc blocks the tank's DC | the RF port of the 25% passive mixer (four nfet_01v8 switches of 10 / 0.15 um) |
| vdd | supply | 1.8 V nominal, 1.62 to 1.98 V; 2.49 mA at tt | the drain tank (Ld and Rsh), the bias core and 10 pF of on-IP decoupling |
| vss | ground | 0 V | Ls's return, the core's one substrate net, the decoupling |
| en | input, 1.8 V CMOS | high (at least 0.7 vdd) enables, low (at most 0.3 vdd) powers down; must be driven, there is no pull resistor | one inverter's gates (2/0.15 um PMOS, 1/0.15 um NMOS) inside lna_core |
| lp | input, 1.8 V CMOS | high (at least 0.7 vdd) selects the low-power setting, low (at most 0.3 vdd) full power; must be driven, there is no pull resistor | one inverter's gates (2/0.15 um PMOS, 1/0.15 um NMOS) inside lna_core, and the gate of Rsh's 60/0.15 um PMOS switch in lna_top |

The input match is set with the pad and ESD diodes in place, and the output tank is centred with
the mixer port as its load. At 2.4 GHz that port is 1108 ohm in parallel with 36 fF at tt, taken
from a mixer transient with the 2.39 GHz four-phase LO at 1.8 V.

## Operating conditions

The supply ranges from 1.62 to 1.98 V and the temperature from -40 to 85 C. Sign-off covers the
five corners below. Slow devices go with high resistance and capacitance, fast ones with low.

| corner | process | vdd (V) | temperature (C) | resistors and capacitors | chosen to bound |
|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical | typical figures, power |
| ss_cold | ss | 1.62 | -40 | high | headroom and start-up |
| ss_hot | ss | 1.62 | 85 | high | lowest gain, highest noise |
| ff_cold | ff | 1.98 | -40 | low | highest gain, stability, lowest compression point |
| ff_hot | ff | 1.98 | 85 | low | highest bias current and leakage |

The last column says what each corner was chosen for. Where a row's worst value actually falls
is in the results table: on the extracted lna_top the lowest gain is at ff_hot and the highest at
ss_cold.

The crossed corners that the ranges also allow (slow and cold at high supply, fast and hot at low
supply, passives against transistors) are run outside sign-off by `make crossings` and reported
in doc/design_review.rst.

## Results

The table holds every row of the specification at every corner, with its limit, its worst value
and the margin to the limit (positive when met). A stretch row is printed and gates nothing. The
mismatch rows take 20 fixed-seed samples at tt, and the table gives their lowest and highest value.
`make datasheet` writes it from the last `signoff run signoff/cuyvel.toml`
(build/signoff/cuyvel/spec/values.csv).

<!-- results: begin -->
<!-- generated by doc/datasheet/table.tcl from signoff run signoff/cuyvel.toml (SIGNOFF PASS); do not edit -->

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch samples (min / max) | worst | margin |
|---|---|---|---|---|---|---|---|---|---|
| gain | >= 16 dB | 18.419 | 19.08 | 18.778 | 17.534 | 17.33 |  | 17.33 (ff_hot) | 1.33 dB |
| gain_highest (stretch) | <= 60 dB | 18.419 | 19.08 | 18.778 | 17.534 | 17.33 |  | 19.08 (ss_cold) | 40.9 dB |
| nf | <= 4.5 dB | 2.798 | 2.3727 | 3.3941 | 2.1354 | 3.1277 |  | 3.3941 (ss_hot) | 1.11 dB |
| s11 | <= -8 dB | -24.813 | -23.731 | -23.342 | -23.986 | -22.307 |  | -22.307 (ff_hot) | 14.3 dB |
| icp1db | >= -24 dBm | -14.433 | -16.808 | -14.502 | -14 | -14 |  | -16.808 (ss_cold) | 7.19 dB |
| power | <= 10 mW | 4.6279 |  |  |  |  |  | 4.6279 (tt) | 5.37 mW |
| model_gain | <= 1 dB | 0.0662 | 0.1194 | 0.1132 | 0.0194 | 0.0193 |  | 0.1194 (ss_cold) | 0.881 dB |
| nf_stretch (stretch) | <= 3.2 dB | 2.798 |  |  |  |  |  | 2.798 (tt) | 0.402 dB |
| s11_stretch (stretch) | <= -12 dB | -24.813 | -23.731 | -23.342 | -23.986 | -22.307 |  | -22.307 (ff_hot) | 10.3 dB |
| function_tt | >= 16 dB | 18.397 |  |  |  |  |  | 18.397 (tt) | 2.4 dB |
| function | >= 16 dB | 18.397 | 19.088 | 18.757 | 17.506 | 17.297 |  | 17.297 (ff_hot) | 1.3 dB |
| stability | >= 1 | 1.0006 | 1.0007 | 1.0007 | 1.0004 | 1.0004 |  | 1.0004 (ff_cold) | 0.00044 |
| startup | <= 10 us | 0.92471 | 1.391 | 1.318 | 0.71743 | 0.73948 |  | 1.391 (ss_cold) | 8.61 us |
| gain_mismatch | >= 16 dB |  |  |  |  |  | 17.948 / 18.624 (20) | 17.948 (tt sample 9) | 1.95 dB |
| nf_mismatch | <= 4.5 dB |  |  |  |  |  | 2.7561 / 2.8877 (20) | 2.8877 (tt sample 9) | 1.61 dB |
| s11_mismatch | <= -8 dB |  |  |  |  |  | -25.184 / -24.111 (20) | -24.111 (tt sample 4) | 16.1 dB |
| gain_spread_db (goal) | <= 3 dB |  |  |  |  |  |  | 1.7501 (gain_highest - gain) | 1.25 dB |

Every value was simulated on the extracted layout (values.csv: netlist configured).
<!-- results: end -->

| row | what is measured |
|---|---|
| gain | .ac at 2.4 GHz into the mixer port's R and C at the same corner |
| nf | .noise at 2.4 GHz, source resistance at 290 K, mixer port noiseless |
| s11 | highest reflection over 2.40 to 2.48 GHz at the 50 ohm port |
| icp1db | input 1 dB compression, from 200 ns transients with the mixer switching, at -40 dBm and four levels from -24 to -14 dBm |
| power | supply power from a transient at tt, bench LO excluded |
| model_gain | the Verilog-A model's gain at 2.4 GHz against the transistors' |
| function, function_tt | the whole receive front end in one transient with the mixer switching, gain from the fundamental |
| stability | lowest Edwards-Sinsky mu of the two-port, 0.1 to 20 GHz |
| startup | settling of the supply current after a 1 us ramp, a 100 us ramp and a release from zero current, worst of the three |
| gain_spread_db | highest gain over the corners less the lowest |

No corner compresses by 1 dB at the top level of -14 dBm, so icp1db is printed as -14 dBm, a
lower bound. Levels above -14 dBm cannot be run yet, because ngspice 45 stops with 'timestep too
small' once the pw2nd ESD diode passes 0.1 V forward (signoff/pending, item p1db-upper-levels).
The lowest mu lies at the ends of the 0.1 to 20 GHz range, where the DC-blocked RF port is nearly
reactive and mu tends to 1/|S22|. Over 0.5 to 6 GHz the lowest mu is 1.017 to 1.027, and at
2.4 GHz it is 2.2 to 3.8 (stability bench, same run).

## Curves

### Gain, noise figure and match against frequency

The three plots come from `make curves`, which runs `signoff sim signoff/curves/cuyvel.toml curves
--corner C` at each of the five corners on the extracted lna_top. The curves bench (bench/curves.tcl)
measures the mixer port's R and C from its own transient at that corner, exactly as the rf bench
does, then sweeps .ac and .noise from 2.0 to 2.9 GHz in 5 MHz steps. At 2.4 GHz it reproduces the
rf bench's gain, NF and S11 at every corner (the same figures as the results table, to the
printed digit). The band of the specification is shaded.

![Gain against frequency, five corners, extracted lna_top](plots/gain_frequency.png)

The gain peaks at 2.430 GHz at tt (18.44 dB), and is within 3 dB of that peak from 2.015 to
2.84 GHz. The slow corners, with the kit's capacitors high, peak at 2.36 GHz and the fast ones at
2.48 to 2.49 GHz. Across the band the gain stays within 0.40 dB of each corner's peak (0.05 dB
at tt). The slow corners have the higher gain although they draw less current: the mixer
port that loads the tank is 2.6 kohm at ss_cold and 1.3 kohm at ss_hot, against 1.1 kohm at tt and
0.8 kohm at both fast corners.

![Noise figure against frequency, five corners, extracted lna_top](plots/nf_frequency.png)

The noise figure is lowest at 2.325 to 2.365 GHz at every corner and rises slowly above the band.
ss_hot is the noisiest corner, with 3.42 dB at the top of the band against 4.5 dB.

![S11 against frequency, five corners, extracted lna_top](plots/s11_frequency.png)

S11 stays below -8 dB from 2.16 to 2.78 GHz at every corner, and below -12 dB from 2.275 to
2.635 GHz. Its null lies between 2.430 and 2.455 GHz at all five corners.

### Gain against input level

![Gain against input level, five corners, extracted lna_top](plots/gain_level.png)

The gains are the p1db bench's, at its five levels: `make curves` runs `signoff sim
signoff/curves/cuyvel.toml p1db --corner C` on the extracted lna_top, the same deck as the sign-off
run's p1db bench, with the mixer switching, and its gains equal the sign-off run's. At every
corner the gain first rises, by 0.03 to 0.25 dB at -24 dBm, then falls. At -14 dBm it lies 1.18,
2.09 and 1.20 dB under the -40 dBm gain at tt, ss_cold and ss_hot, so the compression point is
interpolated there (-14.4, -16.8 and -14.5 dBm), and 0.79 and 0.49 dB under it at ff_cold and
ff_hot, where -14 dBm stands as a lower bound. Every corner is at least 7 dB above the row's
-24 dBm.

### Start-up

![Supply current during a 100 us ramp at tt, extracted lna_top](plots/startup_tt.png)

The supply current while vdd ramps from 0 to 1.8 V in 100 us, from `make plots` (`signoff sim
signoff/cuyvel.toml startup --corner tt`, extracted lna_top, second of the start-up bench's three
runs). The current settles within 2% of its final value within 1 us of the ramp's end (0.92 us
for the worst of the three runs at tt).

## Power-down

en low turns the amplifier off without a switch in its signal or bias path. An inverter makes
en_b, and a second one a clean copy of en for the PMOS clamp. In power-down:

- bias_p is clamped to vdd, which turns off every PMOS of the mirror and the replica's feed;
- bias_n, vcas and gr are clamped to vss, so M1's gate falls through RB and M2 is cut off;
- the start-up's pull-up is off (its gate is on en_b) and kick is held at vss, so the injector
  stays off and draws nothing from the clamps.

When en rises, the clamps let go and the start-up branch releases the bias loop from the same
zero-current state that the start-up row covers. Nothing sits in series with the feed, so the
headroom and supply sensitivity with en high are those of the design without the power-down.

The mode bench (bench/mode.sp, reduced by bench/lib/mode.tcl) drives en through 1 kohm with a 1 ns
edge in two runs: en rising at full supply after 10 us in power-down, and a 1 us supply ramp with
en low, then en released 19 us later. Each figure is the worst of the two runs.

The project's own rows at the default setting (lp low), with the stated current at tt and the
settling after a change of lp, from the same run as the results table:

<!-- project: begin -->
<!-- generated by doc/datasheet/table.tcl from signoff run signoff/cuyvel.toml (SIGNOFF PASS); do not edit -->

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch samples (min / max) | worst | margin |
|---|---|---|---|---|---|---|---|---|---|
| idd_tt | >= 2.4 and <= 2.6 mA | 2.5697 |  |  |  |  |  | 2.5697 (tt) | 0.0303 mA |
| idd_pd | <= 1 uA | 0.0011495 | 0.00065499 | 0.0021567 | 0.00070417 | 0.096868 |  | 0.096868 (ff_hot) | 0.903 uA |
| wake | <= 2 us | 0.91103 | 1.4169 | 1.126 | 0.75541 | 0.6729 |  | 1.4169 (ss_cold) | 0.583 us |
| pd_float | <= 50 mV | 0.0006187 | 0.00060819 | 0.00080616 | 0.00035241 | 0.0012363 |  | 0.0012363 (ff_hot) | 50 mV |
| lp_settle | <= 2 us | 0.33612 | 0.40325 | 0.42847 | 0.24587 | 0.26401 |  | 0.42847 (ss_hot) | 1.57 us |
| nf_mismatch_ss_hot | <= 4.5 dB |  |  |  |  |  | 3.3422 / 3.4997 (20) | 3.4997 (ss_hot sample 9) | 1 dB |
| gain_mismatch_ff_hot | >= 16 dB |  |  |  |  |  | 16.97 / 17.492 (20) | 16.97 (ff_hot sample 9) | 0.97 dB |
| s11_mismatch_ff_hot | <= -8 dB |  |  |  |  |  | -22.619 / -21.831 (20) | -21.831 (ff_hot sample 11) | 13.8 dB |
| supply_sensitivity | <= 0.1 | 0.064893 | 0.080221 | 0.076254 | 0.083596 | 0.069858 |  | 0.083596 (ff_cold) | 0.0164 |
| feed_headroom | >= 0.2 V |  | 0.20728 |  |  |  |  | 0.20728 (ss_cold) | 0.00728 V |

Every value was simulated on the extracted layout (values.csv: netlist configured).
<!-- project: end -->

These are the project's own rows (signoff/cuyvel.toml); the specification names no power-down
figure. Among them are the worst-corner mismatch rows (20 fixed-seed samples at ss_hot or ff_hot,
the 200-sample yield below) and M1's supply sensitivity and the replica feed's headroom
(startup bench; doc/notes/bias-supply-sensitivity-split.md). The same rows with lp high are in the low-power table below. The highest power-down current, at ff_hot, is the leakage of the pad's ESD diodes and of
M1. en's switching point (the inverter alone, schematic, DC sweep, kit corners with typical
passives) lies between 0.70 V (ss, 1.62 V, -40 C) and 1.10 V (ff, 1.98 V, 85 C) for en_b at 90%
and 10% of vdd, inside the 0.3 vdd and 0.7 vdd levels above at every corner.

![Wake-up at tt](plots/wakeup_tt.png)

The supply current and the bias nets after en rises at 1.8 V, from the mode bench's first run at
tt (`make plots`, extracted lna_top). The clamps release bias_p first; vcas and g follow once the loop conducts, and
the current settles within 2% 0.91 us after the edge.

## Low-power setting

With lp high the amplifier runs at about half its current and still meets the specification's
levels. Three parts of it change with the setting:

- the constant-gm reference's RS gets a second segment in series (0.7 RS), shorted by a 20/0.15 um
  NMOS while lp is low, so the unit current I_b, and M1's current through the unchanged 1/16
  replica, fall to about 0.52 of full power;
- the cascode-gate line's Rc gets a second segment in the same way, so node c stays near its
  full-power voltage at half I_b;
- the load Rsh is two parallel segments, 340 ohm and 255 ohm, the second opened from vdd by a
  60/0.15 um PMOS whose gate is lp itself, so the load rises from 160 to 340 ohm (`make budget`,
  the segments' resistance at tt) and Re Z at d by 3.0 to 3.6 dB (load_rise_lp below), which makes
  up most of the transconductance lost.

The coils, the match and the output network are shared, so the worst S11 over the band moves
from -22 to -25 dB to -17 to -20 dB (`signoff run signoff/cuyvel.toml`, extracted). A change of lp with en high settles like a small wake-up (lp_settle in the table above).
The rows below are the project's own (signoff/cuyvel.toml), on the same benches with
`at = {lp = 1}`; the bias window of this setting is 0.6 to 2.5 mA, and the rf bench also prints the
current and the real part of the load at d against the full-power setting's at the same corner.

<!-- lowpower: begin -->
<!-- generated by doc/datasheet/table.tcl from signoff run signoff/cuyvel.toml (SIGNOFF PASS); do not edit -->

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch samples (min / max) | worst | margin |
|---|---|---|---|---|---|---|---|---|---|
| idd_lp_tt | >= 1.1 and <= 1.4 mA | 1.3478 |  |  |  |  |  | 1.3478 (tt) | 0.0522 mA |
| idd_half_lp | >= 0.4 and <= 0.6 | 0.52448 | 0.53092 | 0.53675 | 0.51556 | 0.52241 |  | 0.53675 (ss_hot) | 0.0632 |
| gain_lp | >= 16 dB | 18.576 | 19.029 | 18.446 | 17.721 | 17.481 |  | 17.481 (ff_hot) | 1.48 dB |
| gain_lp_highest (stretch) | <= 60 dB | 18.576 | 19.029 | 18.446 | 17.721 | 17.481 |  | 19.029 (ss_cold) | 41 dB |
| nf_lp | <= 4.5 dB | 3.3976 | 2.9351 | 4.1732 | 2.5251 | 3.6981 |  | 4.1732 (ss_hot) | 0.327 dB |
| s11_lp | <= -8 dB | -19.289 | -20.635 | -18.239 | -18.689 | -17.069 |  | -17.069 (ff_hot) | 9.07 dB |
| load_rise_lp | >= 2 dB | 3.5819 | 3.3274 | 3.0148 | 3.1223 | 3.0929 |  | 3.0148 (ss_hot) | 1.01 dB |
| stability_lp | >= 1 | 1.0006 | 1.0008 | 1.0008 | 1.0005 | 1.0005 |  | 1.0005 (ff_cold) | 0.00049 |
| icp1db_lp | >= -24 dBm | -14 | -14 | -14 | -14 | -14 |  | -14 (tt) | 10 dB |
| function_lp | >= 16 dB | 18.553 | 19.05 | 18.44 | 17.692 | 17.437 |  | 17.437 (ff_hot) | 1.44 dB |
| model_gain_lp | <= 1 dB | 0.0707 | 0.1485 | 0.1328 | 0.0165 | 0.0076 |  | 0.1485 (ss_cold) | 0.852 dB |
| startup_lp | <= 10 us | 1.096 | 1.6023 | 1.4224 | 0.84343 | 0.82901 |  | 1.6023 (ss_cold) | 8.4 us |
| wake_lp | <= 2 us | 1.091 | 1.6771 | 1.3965 | 0.87867 | 0.8084 |  | 1.6771 (ss_cold) | 0.323 us |
| idd_pd_lp | <= 1 uA | 0.001572 | 0.00065522 | 0.0030634 | 0.00081493 | 0.19214 |  | 0.19214 (ff_hot) | 0.808 uA |
| pd_float_lp | <= 50 mV | 0.00062025 | 0.00060972 | 0.00080565 | 0.00035229 | 0.0012359 |  | 0.0012359 (ff_hot) | 50 mV |
| nf_mismatch_ss_hot_lp | <= 4.5 dB |  |  |  |  |  | 4.0432 / 4.3664 (20) | 4.3664 (ss_hot sample 9) | 0.134 dB |
| gain_mismatch_ff_hot_lp | >= 16 dB |  |  |  |  |  | 16.974 / 17.761 (20) | 16.974 (ff_hot sample 9) | 0.974 dB |
| s11_mismatch_ff_hot_lp | <= -8 dB |  |  |  |  |  | -17.481 / -16.561 (20) | -16.561 (ff_hot sample 9) | 8.56 dB |
| supply_sensitivity_lp | <= 0.1 | 0.037555 | 0.03796 | 0.028808 | 0.066218 | 0.04899 |  | 0.066218 (ff_cold) | 0.0338 |
| feed_headroom_lp | >= 0.2 V |  | 0.23485 |  |  |  |  | 0.23485 (ss_cold) | 0.0348 V |
| gain_spread_lp_db (goal) | <= 3 dB |  |  |  |  |  |  | 1.5475 (gain_lp_highest - gain_lp) | 1.45 dB |

Every value was simulated on the extracted layout (values.csv: netlist configured).
<!-- lowpower: end -->

No level up to -14 dBm compresses the low-power setting by 1 dB at any corner, so icp1db_lp is
printed as -14 dBm, a lower bound, for the reason given under Results.

## Mismatch

Device mismatch is the kit's, drawn with fixed seeds at tt, 20 samples, on the extracted lna_top.
The replica mirror and the constant-gm pairs set M1's current, so their mismatch reaches the gain
and the noise figure through that current. The spread below comes from the same `signoff run` as
the results table.

<!-- mismatch: begin -->
<!-- generated by doc/datasheet/table.tcl from signoff run signoff/cuyvel.toml (SIGNOFF PASS); do not edit -->

| row | samples | lowest | mean | highest | standard deviation | limit |
|---|---|---|---|---|---|---|
| gain_mismatch | 20 | 17.948 | 18.335 | 18.624 | 0.196 dB | >= 16 dB |
| nf_mismatch | 20 | 2.7561 | 2.8128 | 2.8877 | 0.0381 dB | <= 4.5 dB |
| s11_mismatch | 20 | -25.184 | -24.639 | -24.111 | 0.308 dB | <= -8 dB |
<!-- mismatch: end -->

## Yield under mismatch at the worst corners

The mismatch rows above hold their samples at tt. `make yield` (not part of CI) runs the rf bench
with 200 mismatch samples at the worst corner of each figure, in both settings: NF at ss_hot, gain
and S11 at ff_hot (`signoff sim signoff/cuyvel.toml rf --corner C --samples 200 --at lp=L`, L 0 for
lp low and 1 for lp high, on the extracted lna_top). bench/lib/yield.tcl reduces each figure to its mean, sigma
(the sample standard deviation), least and greatest sample, its 3-sigma bound against the limit of
gain_mismatch, nf_mismatch or s11_mismatch and the numbers of the samples outside that limit, and
prints the other figures at those corners as information. `make datasheet-yield` copies its table
(build/yield/table.md) between the markers below. The table is from `make yield` on the
extracted lna_top of this release (1/16 replica), 200 samples at each corner and setting. The
tightest bound is the noise figure at ss_hot with lp high: mean 4.17 dB, sigma 0.099 dB, three
sigma above the mean 4.47 dB against 4.5 dB, and the highest of the 200 samples 4.47 dB. Before
the 1/16 replica the same run gave a sigma of 0.15 dB there and 12 of 200 samples over 4.5 dB.

<!-- yield: begin -->
<!-- generated by tclsh bench/lib/yield.tcl signoff/cuyvel.limits.toml 200 build/yield/table.md ss_hot:0:build/yield/ss_hot_lp0 ss_hot:1:build/yield/ss_hot_lp1 ff_hot:0:build/yield/ff_hot_lp0 ff_hot:1:build/yield/ff_hot_lp1 from run folders build/yield/ss_hot_lp0 (ss_hot, lp 0), build/yield/ss_hot_lp1 (ss_hot, lp 1), build/yield/ff_hot_lp0 (ff_hot, lp 0), build/yield/ff_hot_lp1 (ff_hot, lp 1), 200 samples each; figures from the extracted lna_top; do not edit -->

| corner | lp | figure | judged | samples | mean | sigma | least | greatest | 3-sigma bound | limit | bound inside | samples outside the limit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | gain | information | 200 | 18.781 | 0.2168 | 18.174 | 19.356 | 18.131 (mean - 3 sigma) | >= 16 dB | yes | none |
| ss_hot | 0 | NF | worst corner | 200 | 3.394 | 0.0508 | 3.263 | 3.538 | 3.546 (mean + 3 sigma) | <= 4.5 dB | yes | none |
| ss_hot | 0 | S11 | information | 200 | -23.350 | 0.2762 | -24.006 | -22.546 | -22.521 (mean + 3 sigma) | <= -8 dB | yes | none |
| ss_hot | 1 | gain | information | 200 | 18.460 | 0.3283 | 17.499 | 19.398 | 17.475 (mean - 3 sigma) | >= 16 dB | yes | none |
| ss_hot | 1 | NF | worst corner | 200 | 4.171 | 0.0992 | 3.906 | 4.473 | 4.468 (mean + 3 sigma) | <= 4.5 dB | yes | none |
| ss_hot | 1 | S11 | information | 200 | -18.282 | 0.4630 | -19.672 | -17.031 | -16.893 (mean + 3 sigma) | <= -8 dB | yes | none |
| ff_hot | 0 | gain | worst corner | 200 | 17.331 | 0.1678 | 16.874 | 17.751 | 16.828 (mean - 3 sigma) | >= 16 dB | yes | none |
| ff_hot | 0 | NF | information | 200 | 3.128 | 0.0348 | 3.044 | 3.223 | 3.232 (mean + 3 sigma) | <= 4.5 dB | yes | none |
| ff_hot | 0 | S11 | worst corner | 200 | -22.324 | 0.2717 | -22.924 | -21.547 | -21.509 (mean + 3 sigma) | <= -8 dB | yes | none |
| ff_hot | 1 | gain | worst corner | 200 | 17.489 | 0.2505 | 16.757 | 18.181 | 16.737 (mean - 3 sigma) | >= 16 dB | yes | none |
| ff_hot | 1 | NF | information | 200 | 3.697 | 0.0647 | 3.529 | 3.892 | 3.892 (mean + 3 sigma) | <= 4.5 dB | yes | none |
| ff_hot | 1 | S11 | worst corner | 200 | -17.094 | 0.2989 | -17.969 | -16.285 | -16.197 (mean + 3 sigma) | <= -8 dB | yes | none |

Each run folder holds 200 mismatch samples of the rf bench on the extracted lna_top (values.csv: netlist configured): build/yield/ss_hot_lp0 (ss_hot, lp 0), build/yield/ss_hot_lp1 (ss_hot, lp 1), build/yield/ff_hot_lp0 (ff_hot, lp 0), build/yield/ff_hot_lp1 (ff_hot, lp 1). Sigma is the sample standard deviation (divided by n - 1). The worst-corner judgment is NF at ss_hot and gain and S11 at ff_hot, in both settings; the other rows are information. The limits are those of the rows gain_mismatch, nf_mismatch and s11_mismatch.

At the worst corners every 3-sigma bound lies inside its limit and no sample lies outside it.
<!-- yield: end -->

## Layout

![lna_top as drawn](plots/lna_top_layout.png)

lna_top, the amplifier but its coils, measures 256.24 x 99.00 um (25,368 um2, `signoff run
signoff/lna_top.toml`). layout/lna_top.tcl places lna_core as a subcell and draws around it Cin
(four MIM units, west), Ct, Rsh and Cc (over the core's RF half) and the decoupling (six units,
east); rfin is on the west edge, rfout on the north edge, and s, gate, lg_in and en on the south
edge, where the coils and the source strap connect. The kit's MIM generator draws at most 30 x
30 um, so the larger capacitors are arrays of units, written unit by unit in ip/lna_top.sp.

The core measures 157.62 x 94.00 um (14,816 um2). Its RF half (M1, M2 and the replica inside their
arrays) is on the west side and the bias half, with the power-down devices, on the east. It is
drawn by layout/lna_core.tcl from the kit's device generators in Magic. The bias half's PMOS
mirror rows are cross-coupled, so each ratio's centroid sits at the centre. Both cells are clean
in DRC (KLayout's deck and Magic's full rules) and match their schematics in LVS with netgen. The
pictures are made by `make layout-plot` from build/layout/; doc/plots/lna_core_layout.png shows
the core alone.

## Behavioural model

The behavioural model is model/lna.va, a continuous-time Verilog-A description of lna for OpenVAF
(module cuyvel_lna, terminals rfin, rfout and gnd). It holds an input branch that reproduces the
input impedance near 2.4 GHz (series rin, lin, cin), a drain current g1 v + g3 v^3 driven by the
voltage across cin (v = i_in / (j w cin), which stands for M1's V_GS) into an internal drain node,
an output pi network (the tank rd, ld, cd at the drain, cc in series to rfout and co at rfout), and
equivalent input noise as a white series voltage en and a white parallel current in. The `model`
command bench takes every parameter from simulations of the extracted lna_top at the same corner:
Zin over 2.3 to 2.5 GHz, the impedance matrix between d and rfout with the port taken away, the
amplifier's own noise with a 50 and a 150 ohm source, g1 = abs(beta) w cin from the current gain
beta = i_d / i_g of lna_core alone (gate driven by a current, source through Lstrap and Ls, drain
held at vdd, 2.4 GHz), and g3 from the whole amplifier's Volterra series into the port's R and C
(Taylor coefficients of M1 and M2, no mixer switching). No parameter comes from a gain of lna. The
table below is written by `make datasheet` from that bench's parameter files
(build/signoff/cuyvel/spec/model/CORNER/parameters.txt) in the last sign-off run. Units are SI:
ohm, H, F, S, A/V3, V and A per root Hz.

The model against the transistors, from the same run (`signoff run signoff/cuyvel.toml`, model
bench, extracted lna_top, the rf bench's source, pad, ESD diodes and port):

| corner | gain, transistors / model (dB) | NF, transistors / model (dB) | S11, transistors / model (dB) | model's IIP3 (dBm) |
|---|---|---|---|---|
| tt | 18.42 / 18.36 | 2.78 / 2.77 | -25.1 / -25.3 | -3.5 |
| ss_cold | 19.08 / 18.97 | 2.35 / 2.36 | -23.7 / -23.9 | -6.2 |
| ss_hot | 18.73 / 18.62 | 3.38 / 3.37 | -23.5 / -23.5 | -4.5 |
| ff_cold | 17.55 / 17.54 | 2.12 / 2.12 | -23.8 / -23.8 | -0.1 |
| ff_hot | 17.35 / 17.34 | 3.10 / 3.09 | -22.2 / -22.2 | -0.1 |

The gain, NF and S11 are the model's predictions; the gain lies 0.02 to 0.12 dB below the
transistors' (row model_gain, at most 1 dB). The model's IIP3 is Volterra's, which lies 1.4 to 3.9 dB
above the two-tone transients into the port's R and C at tt and ss_cold (doc/iip3.md), so it is
optimistic by that much. To use the model, compile it (`openvaf model/lna.va`), load it in
ngspice with `pre_osdi lna.osdi` in a control block, and instance it as `N1 rfin rfout 0
lna_model` with a `.model lna_model cuyvel_lna` card that takes the parameters of the corner from
the table. rfout has no DC path of its own, as lna's behind Cc.

<!-- model: begin -->
<!-- generated by doc/datasheet/table.tcl from build/signoff/cuyvel/spec/model, signoff run signoff/cuyvel.toml (SIGNOFF PASS); do not edit -->

With lp low (full power):

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rin | 48.139 | 47.544 | 48.42 | 47.804 | 47.157 |
| lin | 1.073e-8 | 1.0608e-8 | 1.0554e-8 | 1.0752e-8 | 1.0764e-8 |
| cin | 4.2788e-13 | 4.3727e-13 | 4.3519e-13 | 4.2152e-13 | 4.1892e-13 |
| g1 | 0.025961 | 0.024267 | 0.023994 | 0.028124 | 0.026376 |
| g3 | -0.077922 | -0.13647 | -0.090212 | -0.037895 | -0.034493 |
| rd | 115.92 | 126.23 | 130.27 | 100.93 | 104.96 |
| ld | 3.1008e-9 | 3.0977e-9 | 3.0974e-9 | 3.0998e-9 | 3.0992e-9 |
| cd | 1.25e-12 | 1.3944e-12 | 1.3955e-12 | 1.1144e-12 | 1.115e-12 |
| cc | 2.0507e-12 | 2.2952e-12 | 2.2951e-12 | 1.8199e-12 | 1.8199e-12 |
| co | 2.2725e-14 | 2.2758e-14 | 2.2767e-14 | 2.2682e-14 | 2.2708e-14 |
| en | 7.3553e-10 | 6.546e-10 | 8.3032e-10 | 6.2608e-10 | 7.9754e-10 |
| in | 7.7063e-12 | 7.0694e-12 | 9.0228e-12 | 6.247e-12 | 8.3003e-12 |

With lp high (low power):

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rin | 42.639 | 43.353 | 43.985 | 41.413 | 41.095 |
| lin | 1.0767e-8 | 1.0403e-8 | 1.0329e-8 | 1.0928e-8 | 1.0893e-8 |
| cin | 4.1654e-13 | 4.3551e-13 | 4.3127e-13 | 4.0853e-13 | 4.0488e-13 |
| g1 | 0.016097 | 0.015418 | 0.015203 | 0.017522 | 0.016557 |
| g3 | 0.12559 | 0.24514 | 0.14173 | 0.093329 | 0.047017 |
| rd | 184.52 | 195.18 | 199.47 | 166.26 | 170.92 |
| ld | 3.0927e-9 | 3.0909e-9 | 3.0913e-9 | 3.0933e-9 | 3.0923e-9 |
| cd | 1.2892e-12 | 1.4328e-12 | 1.4369e-12 | 1.1506e-12 | 1.1567e-12 |
| cc | 2.0506e-12 | 2.295e-12 | 2.295e-12 | 1.8198e-12 | 1.8198e-12 |
| co | 2.2856e-14 | 2.2875e-14 | 2.2884e-14 | 2.2824e-14 | 2.2844e-14 |
| en | 8.1828e-10 | 7.3206e-10 | 9.4079e-10 | 6.7959e-10 | 8.7663e-10 |
| in | 9.6053e-12 | 8.8568e-12 | 1.1392e-11 | 7.5847e-12 | 1.0115e-11 |
<!-- model: end -->

## Two-tone IIP3

<!-- iip3: begin -->
<!-- generated by doc/datasheet/table.tcl; do not edit -->

The two-tone IIP3, by Volterra series and checked against two-tone transients of the extracted circuit, is described with its runs and results in doc/iip3.md.

![Two-tone IIP3 at tt](plots/iip3_tt.png)
<!-- iip3: end -->

## Views

S-parameters are written by `make s2p` into build/s2p/lna_CORNER.s2p with lp low and
build/s2p/lna_CORNER_lp.s2p with lp high (Touchstone, `# GHz S RI R 50`, headed by the setting), from
the extracted lna_top, with the pad and ESD diodes inside port 1 and 50 ohm at both ports,
0.1 to 20 GHz. At 2.40 GHz and tt (`make s2p`, extracted lna_top, run with the low-power setting
in place; the nearest point, 2.399 GHz) S21 is 9.3 dB into 50 ohm, S11 -22.9 dB, S12 -47.6 dB and
S22 -8.8 dB with lp low, and 7.0, -18.2, -46.2 and -5.3 dB with lp high. S21 into 50 ohm is well
under the 18.4 dB voltage gain into the mixer port. The xschem symbol is ip/lna.sym (pins
rfin, rfout, vdd, vss, en, lp), lna_top's Verilog black box ip/lna_top.v, and its LEF abstract
build/lef/lna_top.lef (`make lef`).

## Refreshing this page

The results, mismatch, model and IIP3 sections are written between their marker comments by
doc/datasheet/table.tcl. The yield section is copied from `make yield`'s table by `make
datasheet-yield`. Run `signoff run signoff/cuyvel.toml` (several minutes), then `make
datasheet`. `make curves` runs the curve benches at the five corners, two at a time, and redraws
the curve plots from build/datasheet/. `make plots` redraws the start-up and wake-up plots. The
power-down table is copied from the runs named under it. The prose around the tables quotes the
runs named in it.
