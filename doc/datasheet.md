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
| att | input, 1.8 V CMOS | high (at least 0.7 vdd) selects low gain (12 dB less), low (at most 0.3 vdd) high gain; must be driven, there is no pull resistor | one inverter's gates (2/0.15 um PMOS, 1/0.15 um NMOS) and the gates of the two gate lines' control (1/0.15 um each) inside lna_core |

The input match is set with the pad and ESD diodes in place, and the output tank is centred with
the mixer port as its load. At 2.4 GHz that port is 1108 ohm in parallel with 36 fF at tt, taken
from a mixer transient with the 2.39 GHz four-phase LO at 1.8 V.

## Operating conditions

The supply ranges from 1.62 to 1.98 V and the temperature from -40 to 85 C. Sign-off covers the
five corners below. Slow devices go with high resistance and capacitance, fast ones with low.

Every figure assumes vdd from an ideal source. In low gain three quarters of M1's signal current
returns through vdd, so a bond wire in vdd with only the IP's own 10 pF of decoupling shrinks the
gain step. vdd must stay low-impedance at 2.4 GHz.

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
| gain | >= 16 dB | 18.456 | 19.122 | 18.762 | 17.766 | 17.492 |  | 17.492 (ff_hot) | 1.49 dB |
| gain_highest (stretch) | <= 60 dB | 18.456 | 19.122 | 18.762 | 17.766 | 17.492 |  | 19.122 (ss_cold) | 40.9 dB |
| nf | <= 4.5 dB | 2.8 | 2.3801 | 3.4146 | 2.1054 | 3.0913 |  | 3.4146 (ss_hot) | 1.09 dB |
| s11 | <= -8 dB | -24.39 | -24.015 | -22.732 | -23.699 | -22.598 |  | -22.598 (ff_hot) | 14.6 dB |
| icp1db | >= -24 dBm | -14 | -14 | -14 | -14 | -14 |  | -14 (tt) | 10 dB |
| power | <= 10 mW | 4.6229 |  |  |  |  |  | 4.6229 (tt) | 5.38 mW |
| model_gain | <= 1 dB | 0.0792 | 0.1296 | 0.1294 | 0.0299 | 0.032 |  | 0.1296 (ss_cold) | 0.87 dB |
| nf_stretch (stretch) | <= 3.2 dB | 2.8 |  |  |  |  |  | 2.8 (tt) | 0.4 dB |
| s11_stretch (stretch) | <= -12 dB | -24.39 | -24.015 | -22.732 | -23.699 | -22.598 |  | -22.598 (ff_hot) | 10.6 dB |
| function_tt | >= 16 dB | 18.436 |  |  |  |  |  | 18.436 (tt) | 2.44 dB |
| function | >= 16 dB | 18.436 | 19.134 | 18.743 | 17.739 | 17.46 |  | 17.46 (ff_hot) | 1.46 dB |
| stability | >= 1 | 1.0006 | 1.0007 | 1.0007 | 1.0004 | 1.0004 |  | 1.0004 (ff_cold) | 0.00044 |
| startup | <= 10 us | 0.96134 | 1.4281 | 1.3019 | 0.74677 | 0.75684 |  | 1.4281 (ss_cold) | 8.57 us |
| gain_mismatch | >= 16 dB |  |  |  |  |  | 17.983 / 18.795 (20) | 17.983 (tt sample 13) | 1.98 dB |
| nf_mismatch | <= 4.5 dB |  |  |  |  |  | 2.7381 / 2.9069 (20) | 2.9069 (tt sample 13) | 1.59 dB |
| s11_mismatch | <= -8 dB |  |  |  |  |  | -24.591 / -23.346 (20) | -23.346 (tt sample 11) | 15.3 dB |
| gain_spread_db (goal) | <= 3 dB |  |  |  |  |  |  | 1.6294 (gain_highest - gain) | 1.37 dB |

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
reactive and mu tends to 1/|S22|. Over 0.5 to 6 GHz the lowest mu is 1.016 to 1.027, and at
2.4 GHz it is 1.6 to 3.9, over the corners, settings and gains (stability bench, same run).

## Curves

### Gain, noise figure and match against frequency

The three plots come from `make curves`, which runs `signoff sim signoff/curves/cuyvel.toml curves
--corner C` at each of the five corners on the extracted lna_top. The curves bench (bench/curves.tcl)
measures the mixer port's R and C from its own transient at that corner, exactly as the rf bench
does, then sweeps .ac and .noise from 2.0 to 2.9 GHz in 5 MHz steps. At 2.4 GHz it reproduces the
rf bench's gain, NF and S11 at every corner (the same figures as the results table, to the
printed digit). The band of the specification is shaded.

![Gain against frequency, five corners, extracted lna_top](plots/gain_frequency.png)

The gain peaks at 2.425 GHz at tt (18.47 dB), and is within 3 dB of that peak from 2.010 to
2.835 GHz. The slow corners, with the kit's capacitors high, peak at 2.355 GHz and the fast ones at
2.475 to 2.485 GHz. Across the band the gain stays within 0.43 dB of each corner's peak (0.06 dB
at tt). The slow corners have the higher gain although they draw less current: the mixer
port that loads the tank is 2.6 kohm at ss_cold and 1.3 kohm at ss_hot, against 1.1 kohm at tt and
0.8 kohm at both fast corners. The curves are of high gain (att low) with lp low, from `make curves`
on the extracted lna_top with the gain step.

![Noise figure against frequency, five corners, extracted lna_top](plots/nf_frequency.png)

The noise figure is lowest at 2.315 to 2.355 GHz at every corner and rises slowly above the band.
ss_hot is the noisiest corner, with 3.45 dB at its highest in the band against 4.5 dB.

![S11 against frequency, five corners, extracted lna_top](plots/s11_frequency.png)

S11 stays below -8 dB from 2.15 to 2.79 GHz at every corner, and below -12 dB from 2.27 to
2.64 GHz. Its null lies between 2.435 and 2.455 GHz at all five corners.

### Gain against input level

![Gain against input level, five corners, extracted lna_top](plots/gain_level.png)

The gains are the p1db bench's, at its five levels: `make curves` runs `signoff sim
signoff/curves/cuyvel.toml p1db --corner C` on the extracted lna_top, the same deck as the sign-off
run's p1db bench, with the mixer switching, and its gains equal the sign-off run's. At every
corner the gain first rises, by 0.18 to 0.36 dB up to -24 to -17 dBm, then falls back: at -14 dBm it
lies 0.15 to 0.20 dB over the -40 dBm gain at tt, ss_hot and the fast corners and 0.28 dB under it
at ss_cold, so no corner compresses by 1 dB and -14 dBm stands as a lower bound. Before node c was
raised for the gain step, tt and the ss corners fell 1.2 to 2.1 dB by -14 dBm (-14.4 to -16.8 dBm).
Every corner is at least 10 dB above the row's -24 dBm.

### Start-up

![Supply current during a 100 us ramp at tt, extracted lna_top](plots/startup_tt.png)

The supply current while vdd ramps from 0 to 1.8 V in 100 us, from `make plots` (`signoff sim
signoff/cuyvel.toml startup --corner tt`, extracted lna_top, second of the start-up bench's three
runs). The current settles within 2% of its final value within 1 us of the ramp's end (0.96 us
for the worst of the three runs at tt).

## Power-down

en low turns the amplifier off without a switch in its signal or bias path. An inverter makes
en_b, and a second one a clean copy of en for the PMOS clamp. In power-down:

- bias_p is clamped to vdd, which turns off every PMOS of the mirror and the replica's feed;
- bias_n, vcas, gr and the steering gate lines vh and vv are clamped to vss, so M1's gate falls
  through RB and every group of M2 is cut off;
- the start-up's pull-up is off (its gate is on en_b) and kick is held at vss, so the injector
  stays off and draws nothing from the clamps.

When en rises, the clamps let go and the start-up branch releases the bias loop from the same
zero-current state that the start-up row covers. Nothing sits in series with the replica's feed, so the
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
| idd_tt | >= 2.4 and <= 2.6 mA | 2.5669 |  |  |  |  |  | 2.5669 (tt) | 0.0331 mA |
| idd_pd | <= 1 uA | 0.0013191 | 0.00080387 | 0.0023764 | 0.0008468 | 0.097039 |  | 0.097039 (ff_hot) | 0.903 uA |
| wake | <= 2 us | 0.7868 | 1.0914 | 1.0482 | 0.65134 | 0.64473 |  | 1.0914 (ss_cold) | 0.909 us |
| pd_float | <= 50 mV | 0.0006136 | 0.00060914 | 0.00092999 | 0.00035074 | 0.0019831 |  | 0.0019831 (ff_hot) | 50 mV |
| lp_settle | <= 2 us | 0.31154 | 0.37968 | 0.40781 | 0.21316 | 0.2396 |  | 0.40781 (ss_hot) | 1.59 us |
| nf_mismatch_ss_hot | <= 4.5 dB |  |  |  |  |  | 3.3363 / 3.5413 (20) | 3.5413 (ss_hot sample 13) | 0.959 dB |
| gain_mismatch_ff_hot | >= 16 dB |  |  |  |  |  | 17.118 / 17.768 (20) | 17.118 (ff_hot sample 13) | 1.12 dB |
| s11_mismatch_ff_hot | <= -8 dB |  |  |  |  |  | -22.848 / -22.084 (20) | -22.084 (ff_hot sample 13) | 14.1 dB |
| supply_sensitivity | <= 0.1 | 0.061862 | 0.075795 | 0.073868 | 0.076158 | 0.067635 |  | 0.076158 (ff_cold) | 0.0238 |
| feed_headroom | >= 0.2 V |  | 0.2073 |  |  |  |  | 0.2073 (ss_cold) | 0.0073 V |
| att_settle | <= 0.5 us | 0.32116 | 0.31228 | 0.35605 | 0.28212 | 0.27982 |  | 0.35605 (ss_hot) | 0.144 us |
| steer_off | <= 10 mV | 0.0066539 | 5.564e-06 | 0.023105 | 0.00053666 | 1.1591 |  | 1.1591 (ff_hot) | 8.84 mV |
| cas_feed_headroom | >= 0.2 V |  | 0.25352 |  |  |  |  | 0.25352 (ss_cold) | 0.0535 V |

Every value was simulated on the extracted layout (values.csv: netlist configured).
<!-- project: end -->

These are the project's own rows (signoff/cuyvel.toml); the specification names no power-down
figure. Among them are the worst-corner mismatch rows (20 fixed-seed samples at ss_hot or ff_hot,
the 200-sample yield below) and M1's supply sensitivity and the replica feed's headroom
(startup bench; doc/notes/bias-supply-sensitivity-split.md). The same rows with lp high are in the low-power table below. The highest power-down current, at ff_hot, is the leakage of the pad's ESD diodes and of
M1. en's switching point (the inverter alone, schematic, DC sweep, kit corners with typical
passives) lies between 0.70 V (ss, 1.62 V, -40 C) and 1.10 V (ff, 1.98 V, 85 C) for en_b at 90%
and 10% of vdd, inside the 0.3 vdd and 0.7 vdd levels above at every corner.

The power-down figures hold with en, lp and att driven to the rails. A pin held between the rails,
even within its valid levels, turns on both devices of its inverter, whose through current then
adds to them.

![Wake-up at tt](plots/wakeup_tt.png)

The supply current and the bias nets after en rises at 1.8 V, from the mode bench's first run at
tt (`make plots`, extracted lna_top). The clamps release bias_p first; vcas and g follow once the loop conducts, and
the current settles within 2% 0.79 us after the edge.

## Low-power setting

With lp high the amplifier runs at about half its current and still meets the specification's
levels. Three parts of it change with the setting:

- the constant-gm reference's RS gets a second segment in series (0.63 RS), shorted by a 20/0.15 um
  NMOS while lp is low, so the unit current I_b, and M1's current through the unchanged 1/16
  replica, fall to about 0.54 of full power;
- the cascode gate lines' shared Rc gets a second segment in the same way, so node c stays near
  its full-power voltage at half I_b;
- the load Rsh is two parallel segments, 340 ohm and 255 ohm, the second opened from vdd by a
  60/0.15 um PMOS whose gate is lp itself, so the load rises from 160 to 340 ohm (`make budget`,
  the segments' resistance at tt) and Re Z at d by 3.0 to 3.6 dB (load_rise_lp below), which makes
  up most of the transconductance lost.

The coils, the match and the output network are shared, so the worst S11 over the band moves
from -22.6 to -24.4 dB to -17.9 to -20.7 dB (`signoff run signoff/cuyvel.toml`, extracted). A change of lp with en high settles like a small wake-up (lp_settle in the table above).
The rows below are the project's own (signoff/cuyvel.toml), on the same benches with
`at = {lp = 1}`; the bias window of this setting is 0.6 to 2.5 mA, and the rf bench also prints the
current and the real part of the load at d against the full-power setting's at the same corner.

<!-- lowpower: begin -->
<!-- generated by doc/datasheet/table.tcl from signoff run signoff/cuyvel.toml (SIGNOFF PASS); do not edit -->

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch samples (min / max) | worst | margin |
|---|---|---|---|---|---|---|---|---|---|
| idd_lp_tt | >= 1.1 and <= 1.4 mA | 1.3799 |  |  |  |  |  | 1.3799 (tt) | 0.0201 mA |
| idd_half_lp | >= 0.4 and <= 0.6 | 0.53758 | 0.54415 | 0.55017 | 0.5279 | 0.53521 |  | 0.55017 (ss_hot) | 0.0498 |
| gain_lp | >= 16 dB | 18.625 | 19.003 | 18.379 | 18.037 | 17.736 |  | 17.736 (ff_hot) | 1.74 dB |
| gain_lp_highest (stretch) | <= 60 dB | 18.625 | 19.003 | 18.379 | 18.037 | 17.736 |  | 19.003 (ss_cold) | 41 dB |
| nf_lp | <= 4.5 dB | 3.4108 | 2.9638 | 4.2212 | 2.4874 | 3.6536 |  | 4.2212 (ss_hot) | 0.279 dB |
| s11_lp | <= -8 dB | -19.727 | -20.725 | -18.396 | -19.817 | -17.913 |  | -17.913 (ff_hot) | 9.91 dB |
| load_rise_lp | >= 2 dB | 3.5953 | 3.2706 | 2.9621 | 3.171 | 3.1404 |  | 2.9621 (ss_hot) | 0.962 dB |
| stability_lp | >= 1 | 1.0006 | 1.0008 | 1.0008 | 1.0005 | 1.0005 |  | 1.0005 (ff_cold) | 0.00049 |
| icp1db_lp | >= -24 dBm | -14 | -14 | -14 | -14 | -14 |  | -14 (tt) | 10 dB |
| function_lp | >= 16 dB | 18.602 | 19.026 | 18.374 | 18.008 | 17.692 |  | 17.692 (ff_hot) | 1.69 dB |
| model_gain_lp | <= 1 dB | 0.0864 | 0.1615 | 0.1478 | 0.0293 | 0.0213 |  | 0.1615 (ss_cold) | 0.839 dB |
| startup_lp | <= 10 us | 1.0991 | 1.5952 | 1.4463 | 0.86565 | 0.84944 |  | 1.5952 (ss_cold) | 8.4 us |
| wake_lp | <= 2 us | 1.0369 | 1.5803 | 1.3038 | 0.85323 | 0.79906 |  | 1.5803 (ss_cold) | 0.42 us |
| idd_pd_lp | <= 1 uA | 0.0017416 | 0.00080413 | 0.003283 | 0.00095755 | 0.19231 |  | 0.19231 (ff_hot) | 0.808 uA |
| pd_float_lp | <= 50 mV | 0.00061737 | 0.00060981 | 0.00092937 | 0.00035157 | 0.0019838 |  | 0.0019838 (ff_hot) | 50 mV |
| nf_mismatch_ss_hot_lp | <= 4.5 dB |  |  |  |  |  | 4.0799 / 4.4744 (20) | 4.4744 (ss_hot sample 13) | 0.0256 dB |
| gain_mismatch_ff_hot_lp | >= 16 dB |  |  |  |  |  | 17.106 / 18.124 (20) | 17.106 (ff_hot sample 13) | 1.11 dB |
| s11_mismatch_ff_hot_lp | <= -8 dB |  |  |  |  |  | -18.426 / -17.121 (20) | -17.121 (ff_hot sample 13) | 9.12 dB |
| supply_sensitivity_lp | <= 0.1 | 0.034982 | 0.035328 | 0.027683 | 0.057716 | 0.04531 |  | 0.057716 (ff_cold) | 0.0423 |
| feed_headroom_lp | >= 0.2 V |  | 0.23387 |  |  |  |  | 0.23387 (ss_cold) | 0.0339 V |
| cas_feed_headroom_lp | >= 0.2 V |  | 0.28587 |  |  |  |  | 0.28587 (ss_cold) | 0.0859 V |
| gain_spread_lp_db (goal) | <= 3 dB |  |  |  |  |  |  | 1.2665 (gain_lp_highest - gain_lp) | 1.73 dB |

Every value was simulated on the extracted layout (values.csv: netlist configured).
<!-- lowpower: end -->

No level up to -14 dBm compresses the low-power setting by 1 dB at any corner, so icp1db_lp is
printed as -14 dBm, a lower bound, for the reason given under Results.

## Gain step

The figures in this section are from `signoff run signoff/cuyvel.toml` on the extracted lna_top
(the same run as the results table), unless another run is named beside them.

With att high the gain falls by 12 dB at the same bias, match and current, for strong signals.
M2, the cascode, is three groups of 4.5/0.25 um fingers with their sources on node c: M2a (8
fingers, gate vcas, drain d) is always on; M2h (24 fingers, drain d) is on while att is low; M2v
(24 fingers, drain vdd) is on while att is high. The groups that are on always total 32 fingers,
so M1's current, Zin and node c stay as they are, and with att high a quarter of M1's signal
current reaches the tank: the step is the finger ratio, 20 log10(32/8) = 12.04 dB, and reads 11.90
to 11.92 dB over the corners on the extracted lna_top (the drain-load term and node c's
capacitance take the rest). One 24-finger group is off in either state, so node c carries the
same capacitance in both (1042 fF at 2.4 GHz with att low, 1088 fF with att high, at tt, the rf
bench's Im(Y)/w at node c).

Each switched group's gate line (vh, vv) is fed from half a mirror unit through a low-V_T PMOS
switch into a diode of 8 of M2's fingers, with its own MIM (26 x 26 um, and 15 x 15 um on vcas, in
proportion to the groups' fingers). The three lines' diodes share one Rc, which carries I_b in
either state, so the feeds' mismatch stays out of the split (sigma of the step 0.070 dB over the
20 tt samples). The line that is off is cut at its feed and clamped to vss (steer_off, at most
1.2 mV); with en low every line sits at vss, whatever att is. A line is switched on at once and
cut slowly (a control node charged from a mirror copy at I_b / 16 into 0.3 pF), so that Rc's
current holds while the other line charges: after att changes with en high, vh, vv, vcas, node c,
g and gr settle within 2 mV in 0.28 to 0.36 us with lp low (att_settle), and node c stays above
0.29 V during the change (0.377 V at rest at tt). With lp high, which the rows leave out, the same
settling takes 0.49 to 0.65 us, since the lines charge at half the current.

Node c was raised for the gain step (Rc 13.7 um, from 0.253 to 0.377 V at rest at tt), so that M1
keeps at least 0.1 V across it at its current peak at -14 dBm in low gain at every corner
(m1_headroom_att, lowest 0.118 V at ss_cold), as far as the cascode gate line's feed keeps 0.2 V at
0.9 vdd and ss_cold (cas_feed_headroom, 0.254 V). In low gain the p1db bench runs -40 and -14 dBm
only: the gain at -14 dBm lies within 0.25 dB of its -40 dBm value at every corner, so ICP1dB is
above -14 dBm, printed as a lower bound (signoff/pending, p1db-upper-levels). The noise figure in
low gain is 5.9 to 8.1 dB against the project's 10 dB: the load's share of F - 1 rises 16 times
and M2a and M2v add partition noise (doc/error_budget.md, low-gain point, model within 0.3 dB of
ngspice). att's switching point is that of an inverter like en's and lp's (2/0.15 um PMOS,
1/0.15 um NMOS).

The rows below are the project's own (signoff/cuyvel.toml), on the same benches with
`at = {att = 1}`, from the same `signoff run signoff/cuyvel.toml` as the results table (`make
datasheet`), then the model's parameters in low gain, fitted from the core alone with att high.

<!-- lowgain: begin -->
<!-- generated by doc/datasheet/table.tcl from signoff run signoff/cuyvel.toml (SIGNOFF PASS); do not edit -->

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch samples (min / max) | worst | margin |
|---|---|---|---|---|---|---|---|---|---|
| step | >= 11.5 and <= 12.5 dB | 11.915 | 11.907 | 11.898 | 11.909 | 11.914 |  | 11.898 (ss_hot) | 0.398 dB |
| step_lp (lp high) | >= 11.5 and <= 12.5 dB | 11.914 |  |  |  |  |  | 11.914 (tt) | 0.414 dB |
| step_spread | <= 0.15 dB | 0.070263 |  |  |  |  | sigma of 20 samples | 0.070263 (tt, sigma of 20 samples) | 0.0797 dB |
| nf_att | <= 10 dB | 7.1249 | 6.3974 | 8.0799 | 5.9392 | 7.7507 |  | 8.0799 (ss_hot) | 1.92 dB |
| s11_att | <= -8 dB | -21.903 | -22.751 | -20.775 | -21.261 | -20.476 |  | -20.476 (ff_hot) | 12.5 dB |
| stability_att | >= 1 | 1.0007 | 1.0009 | 1.0009 | 1.0005 | 1.0005 |  | 1.0005 (ff_cold) | 0.00054 |
| p1db_change_att | >= -1 and <= 1 dB | -0.05537 | -0.24986 | -0.10337 | 0.01853 | -0.17227 |  | -0.24986 (ss_cold) | 0.75 dB |
| icp1db_att | >= -14 dBm | -14 | -14 | -14 | -14 | -14 |  | -14 (tt) | 0 dB |
| m1_headroom_att | >= 0.1 V | 0.18148 | 0.11806 | 0.19356 | 0.15729 | 0.26858 |  | 0.11806 (ss_cold) | 0.0181 V |
| wake_att | <= 2 us | 0.8002 | 1.0913 | 1.0516 | 0.63595 | 0.64104 |  | 1.0913 (ss_cold) | 0.909 us |
| idd_pd_att | <= 1 uA | 0.0017383 | 0.00080146 | 0.0032794 | 0.00095491 | 0.19231 |  | 0.19231 (ff_hot) | 0.808 uA |
| pd_float_att | <= 50 mV | 0.00061359 | 0.00060985 | 0.00092891 | 0.00035071 | 0.001983 |  | 0.001983 (ff_hot) | 50 mV |
| model_gain_att | <= 1 dB | 0.1109 | 0.11467 | 0.10941 | 0.10676 | 0.10447 |  | 0.11467 (ss_cold) | 0.885 dB |

Every value was simulated on the extracted layout (values.csv: netlist configured).

Each row runs with att high (low gain); rows marked (lp high) run with lp high too, the rest with lp low.

<!-- generated by doc/datasheet/table.tcl from build/signoff/cuyvel/spec/model, signoff run signoff/cuyvel.toml (SIGNOFF PASS); do not edit -->

With att high (low gain, lp low):

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rin | 49.506 | 48.53 | 49.45 | 50.084 | 49.203 |
| lin | 1.0567e-8 | 1.0558e-8 | 1.0523e-8 | 1.0547e-8 | 1.0569e-8 |
| cin | 4.2854e-13 | 4.3187e-13 | 4.3065e-13 | 4.2435e-13 | 4.222e-13 |
| g1 | 0.0066206 | 0.006122 | 0.0060316 | 0.0074086 | 0.0068862 |
| g3 | 0.051843 | 0.099575 | 0.04794 | 0.051182 | 0.016889 |
| rd | 117.44 | 127.72 | 131.91 | 102.45 | 106.49 |
| ld | 3.0641e-9 | 3.0639e-9 | 3.0637e-9 | 3.0644e-9 | 3.0642e-9 |
| cd | 1.2655e-12 | 1.4096e-12 | 1.4102e-12 | 1.1289e-12 | 1.1294e-12 |
| cc | 2.0504e-12 | 2.2949e-12 | 2.2949e-12 | 1.8195e-12 | 1.8195e-12 |
| co | 2.2808e-14 | 2.2816e-14 | 2.2818e-14 | 2.2795e-14 | 2.2802e-14 |
| en | 1.4703e-9 | 1.3165e-9 | 1.672e-9 | 1.2396e-9 | 1.6029e-9 |
| in | 2.1178e-11 | 1.9244e-11 | 2.4265e-11 | 1.7604e-11 | 2.3137e-11 |
<!-- lowgain: end -->

## Mismatch

Device mismatch is the kit's, drawn with fixed seeds at tt, 20 samples, on the extracted lna_top.
The replica mirror and the constant-gm pairs set M1's current, so their mismatch reaches the gain
and the noise figure through that current. The spread below comes from the same `signoff run` as
the results table.

<!-- mismatch: begin -->
<!-- generated by doc/datasheet/table.tcl from signoff run signoff/cuyvel.toml (SIGNOFF PASS); do not edit -->

| row | samples | lowest | mean | highest | standard deviation | limit |
|---|---|---|---|---|---|---|
| gain_mismatch | 20 | 17.983 | 18.486 | 18.795 | 0.229 dB | >= 16 dB |
| nf_mismatch | 20 | 2.7381 | 2.795 | 2.9069 | 0.0445 dB | <= 4.5 dB |
| s11_mismatch | 20 | -24.591 | -24.086 | -23.346 | 0.411 dB | <= -8 dB |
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
extracted lna_top with the gain step (high gain: `--at att=0`), 200 samples at each corner and
setting. The tightest figure is the noise figure at ss_hot with lp high: mean 4.226 dB, sigma
0.108 dB, every sample inside 4.5 dB (the highest 4.492 dB), but three sigma above the mean lies
at 4.551 dB, 0.051 dB beyond the limit. Before the gain step the same run gave a mean of 4.171 dB
and a sigma of 0.099 dB (three sigma at 4.468 dB): the group of M2 that is off stays on node c and
cost about 0.09 dB there, of which a shorter low-power RS segment took back 0.05 dB
(doc/notes/gain-step-noise-low-power.md; signoff/pending, yield-nf-ss-hot-lp).

<!-- yield: begin -->
<!-- generated by tclsh bench/lib/yield.tcl signoff/cuyvel.limits.toml 200 build/yield/table.md ss_hot:0:build/yield/ss_hot_lp0 ss_hot:1:build/yield/ss_hot_lp1 ff_hot:0:build/yield/ff_hot_lp0 ff_hot:1:build/yield/ff_hot_lp1 from run folders build/yield/ss_hot_lp0 (ss_hot, lp 0), build/yield/ss_hot_lp1 (ss_hot, lp 1), build/yield/ff_hot_lp0 (ff_hot, lp 0), build/yield/ff_hot_lp1 (ff_hot, lp 1), 200 samples each; figures from the extracted lna_top; do not edit -->

| corner | lp | figure | judged | samples | mean | sigma | least | greatest | 3-sigma bound | limit | bound inside | samples outside the limit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | gain | information | 200 | 18.758 | 0.2323 | 18.197 | 19.229 | 18.061 (mean - 3 sigma) | >= 16 dB | yes | none |
| ss_hot | 0 | NF | worst corner | 200 | 3.417 | 0.0555 | 3.301 | 3.553 | 3.583 (mean + 3 sigma) | <= 4.5 dB | yes | none |
| ss_hot | 0 | S11 | information | 200 | -22.695 | 0.1210 | -22.876 | -22.235 | -22.332 (mean + 3 sigma) | <= -8 dB | yes | none |
| ss_hot | 1 | gain | information | 200 | 18.373 | 0.3497 | 17.545 | 19.112 | 17.324 (mean - 3 sigma) | >= 16 dB | yes | none |
| ss_hot | 1 | NF | worst corner | 200 | 4.226 | 0.1084 | 4.008 | 4.492 | 4.551 (mean + 3 sigma) | <= 4.5 dB | no | none |
| ss_hot | 1 | S11 | information | 200 | -18.403 | 0.4978 | -19.467 | -17.241 | -16.909 (mean + 3 sigma) | <= -8 dB | yes | none |
| ff_hot | 0 | gain | worst corner | 200 | 17.489 | 0.1799 | 17.030 | 17.868 | 16.949 (mean - 3 sigma) | >= 16 dB | yes | none |
| ff_hot | 0 | NF | information | 200 | 3.093 | 0.0373 | 3.011 | 3.194 | 3.205 (mean + 3 sigma) | <= 4.5 dB | yes | none |
| ff_hot | 0 | S11 | worst corner | 200 | -22.575 | 0.1960 | -22.896 | -22.038 | -21.987 (mean + 3 sigma) | <= -8 dB | yes | none |
| ff_hot | 1 | gain | worst corner | 200 | 17.731 | 0.2743 | 17.101 | 18.307 | 16.908 (mean - 3 sigma) | >= 16 dB | yes | none |
| ff_hot | 1 | NF | information | 200 | 3.657 | 0.0711 | 3.503 | 3.834 | 3.870 (mean + 3 sigma) | <= 4.5 dB | yes | none |
| ff_hot | 1 | S11 | worst corner | 200 | -17.918 | 0.3622 | -18.759 | -17.121 | -16.831 (mean + 3 sigma) | <= -8 dB | yes | none |

Each run folder holds 200 mismatch samples of the rf bench on the extracted lna_top (values.csv: netlist configured): build/yield/ss_hot_lp0 (ss_hot, lp 0), build/yield/ss_hot_lp1 (ss_hot, lp 1), build/yield/ff_hot_lp0 (ff_hot, lp 0), build/yield/ff_hot_lp1 (ff_hot, lp 1). Sigma is the sample standard deviation (divided by n - 1). The worst-corner judgment is NF at ss_hot and gain and S11 at ff_hot, in both settings; the other rows are information. The limits are those of the rows gain_mismatch, nf_mismatch and s11_mismatch.

Misses at the worst corners:

- NF at ss_hot, lp 1: 3-sigma bound 4.551 dB outside <= 4.5 dB
<!-- yield: end -->

## Layout

![lna_top as drawn](plots/lna_top_layout.png)

lna_top, the amplifier but its coils, measures 259.24 x 99.00 um (25,665 um2, `signoff run
signoff/lna_top.toml`). layout/lna_top.tcl places lna_core as a subcell and draws around it Cin
(four MIM units, west), Ct, Rsh and Cc (over the core's RF half) and the decoupling (six units,
east); rfin is on the west edge, rfout on the north edge, and s, gate, lg_in, en, lp and att on
the south edge, where the coils and the source strap connect. The kit's MIM generator draws at most 30 x
30 um, so the larger capacitors are arrays of units, written unit by unit in ip/lna_top.sp.

The core measures 160.62 x 94.00 um (15,098 um2). Its RF half (M1, M2 and the replica inside their
arrays) is on the west side and the bias half, with the power-down devices and the gain step's
gate lines, on the east. M2's three groups (56 fingers) are interdigitated along M1's array in
units of v v v h h h a a h h h v v v, mirrored about the replica, so that their centroids
coincide; the gate lines' MIMs stand in a column beside the RF half
(doc/notes/layout-gain-step-groups.md). It is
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

| corner | gain, transistors / model (dB) | NF, transistors / model (dB) | S11, transistors / model (dB) | low gain (att high): gain, transistors / model (dB) | low gain: NF, transistors / model (dB) |
|---|---|---|---|---|---|
| tt | 18.46 / 18.38 | 2.80 / 2.80 | -24.4 / -24.6 | 6.54 / 6.43 | 7.12 / 7.22 |
| ss_cold | 19.12 / 18.99 | 2.38 / 2.38 | -24.0 / -24.7 | 7.21 / 7.10 | 6.40 / 6.50 |
| ss_hot | 18.76 / 18.63 | 3.41 / 3.41 | -22.7 / -22.7 | 6.86 / 6.75 | 8.08 / 8.19 |
| ff_cold | 17.77 / 17.74 | 2.11 / 2.11 | -23.7 / -23.7 | 5.86 / 5.75 | 5.94 / 6.00 |
| ff_hot | 17.49 / 17.46 | 3.09 / 3.09 | -22.6 / -22.6 | 5.58 / 5.47 | 7.75 / 7.82 |

The gain, NF and S11 are the model's predictions; the gain lies 0.03 to 0.13 dB below the
transistors' with att low and 0.10 to 0.11 dB below with att high (rows model_gain and
model_gain_att, at most 1 dB). In low gain the model has no pin or parameter of its own: its
parameters are fitted with att high, from the core alone in low gain (where only M2a's 8 of 32
fingers deliver M1's current into the tank, so beta and g1 fall to a quarter) and the output
network in that state. g3 and the model's IIP3 come from a Volterra analysis that still copies M2
as the one device on vcas, now M2a alone, so they are left out here and not to be used until that
analysis takes the three groups (signoff/pending, iip3-volterra-m2-groups; doc/iip3.md).
To use the model, compile it (`openvaf model/lna.va`), load it in
ngspice with `pre_osdi lna.osdi` in a control block, and instance it as `N1 rfin rfout 0
lna_model` with a `.model lna_model cuyvel_lna` card that takes the parameters of the corner from
the table. rfout has no DC path of its own, as lna's behind Cc.

<!-- model: begin -->
<!-- generated by doc/datasheet/table.tcl from build/signoff/cuyvel/spec/model, signoff run signoff/cuyvel.toml (SIGNOFF PASS); do not edit -->

With lp low (full power):

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rin | 49.147 | 48.689 | 49.695 | 49.24 | 48.429 |
| lin | 1.0678e-8 | 1.0528e-8 | 1.0477e-8 | 1.0711e-8 | 1.073e-8 |
| cin | 4.2961e-13 | 4.3887e-13 | 4.3837e-13 | 4.23e-13 | 4.2089e-13 |
| g1 | 0.026338 | 0.024741 | 0.024412 | 0.029232 | 0.027183 |
| g3 | -0.043929 | -0.073748 | -0.04282 | -0.06698 | -0.037347 |
| rd | 116.04 | 126.36 | 130.33 | 101.14 | 105.11 |
| ld | 3.1027e-9 | 3.0993e-9 | 3.0999e-9 | 3.103e-9 | 3.1025e-9 |
| cd | 1.2571e-12 | 1.401e-12 | 1.4018e-12 | 1.1218e-12 | 1.1223e-12 |
| cc | 2.0507e-12 | 2.2952e-12 | 2.2951e-12 | 1.8199e-12 | 1.8199e-12 |
| co | 2.2482e-14 | 2.2513e-14 | 2.2522e-14 | 2.2431e-14 | 2.2459e-14 |
| en | 7.3765e-10 | 6.5648e-10 | 8.3511e-10 | 6.2416e-10 | 7.9605e-10 |
| in | 7.6336e-12 | 7.0419e-12 | 9.0123e-12 | 6.0228e-12 | 8.0264e-12 |

With lp high (low power):

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rin | 43.715 | 44.422 | 45.094 | 42.972 | 42.476 |
| lin | 1.0685e-8 | 1.0298e-8 | 1.023e-8 | 1.0885e-8 | 1.0851e-8 |
| cin | 4.1961e-13 | 4.3893e-13 | 4.3518e-13 | 4.1097e-13 | 4.0743e-13 |
| g1 | 0.016415 | 0.015708 | 0.015435 | 0.018421 | 0.017257 |
| g3 | 0.088209 | 0.17299 | 0.10488 | 0.061134 | 0.029641 |
| rd | 184.61 | 195.25 | 199.49 | 166.47 | 171.1 |
| ld | 3.0943e-9 | 3.0923e-9 | 3.093e-9 | 3.0961e-9 | 3.0949e-9 |
| cd | 1.2964e-12 | 1.4396e-12 | 1.4434e-12 | 1.1582e-12 | 1.1641e-12 |
| cc | 2.0506e-12 | 2.295e-12 | 2.295e-12 | 1.8198e-12 | 1.8198e-12 |
| co | 2.261e-14 | 2.2629e-14 | 2.2638e-14 | 2.2569e-14 | 2.2591e-14 |
| en | 8.2285e-10 | 7.3774e-10 | 9.5042e-10 | 6.7759e-10 | 8.7507e-10 |
| in | 9.5586e-12 | 8.8909e-12 | 1.1469e-11 | 7.3294e-12 | 9.8064e-12 |
<!-- model: end -->

## Two-tone IIP3

The IIP3 page and its plot are from before the gain step and were not rerun (signoff/pending,
iip3-volterra-m2-groups).

<!-- iip3: begin -->
<!-- generated by doc/datasheet/table.tcl; do not edit -->

The two-tone IIP3, by Volterra series and checked against two-tone transients of the extracted circuit, is described with its runs and results in doc/iip3.md.

![Two-tone IIP3 at tt](plots/iip3_tt.png)
<!-- iip3: end -->

## Views

S-parameters are written by `make s2p` into build/s2p/lna_CORNER.s2p with lp low,
build/s2p/lna_CORNER_lp.s2p with lp high, and lna_CORNER_att.s2p and lna_CORNER_lp_att.s2p the
same in low gain (Touchstone, `# GHz S RI R 50`, headed by the setting and the gain), from
the extracted lna_top, with the pad and ESD diodes inside port 1 and 50 ohm at both ports,
0.1 to 20 GHz. At 2.40 GHz and tt (`make s2p`, extracted lna_top with the gain step; the nearest
point, 2.399 GHz) S21 is 9.3 dB into 50 ohm, S11 -22.3 dB, S12 -47.9 dB and S22 -8.7 dB with lp
low, and 7.0, -18.5, -46.5 and -5.3 dB with lp high; in low gain S21 is -2.6 dB, S11 -21.6 dB,
S12 -53.7 dB and S22 -8.7 dB with lp low, and -4.9, -18.0, -51.6 and -5.3 dB with lp high.
S21 into 50 ohm is well under the 18.5 dB voltage gain into the mixer port. The xschem symbol is ip/lna.sym
(pins rfin, rfout, vdd, vss, en, lp, att), lna_top's Verilog black box ip/lna_top.v (eleven
ports, att last), and its LEF abstract build/lef/lna_top.lef (`make lef`, eleven pins).

## Refreshing this page

The results, project (Power-down), low-power, low-gain (Gain step), mismatch, model and IIP3
tables are written between their marker comments by doc/datasheet/table.tcl. The yield section is copied from `make yield`'s table by `make
datasheet-yield`. Run `signoff run signoff/cuyvel.toml` (several minutes), then `make
datasheet`. `make curves` runs the curve benches at the five corners, two at a time, and redraws
the curve plots from build/datasheet/. `make plots` redraws the start-up and wake-up plots. The
power-down table is copied from the runs named under it. The prose around the tables quotes the
runs named in it.
