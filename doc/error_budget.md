# Error budget at tt

The synthesis model now carries M1's gate-bulk capacitance, M2 with the capacitance at node c,
the noise of Rsh and of Ld's loss, and the kit's excess channel noise. This section compares it with
ngspice at the built sizes, on the schematic and on the extracted lna_top. `make budget` runs
`tclsh bench/budget.tcl`, which reads the design point from ip/lna.sp, ip/lna_top.sp and
ip/lna_core.sp, runs both decks, takes M1's current (the coil current through Ls), Rsh, Cin, Ct,
Cc and the port from the operating point of the same run, and prints the model beside ngspice
with a pass or a miss against 0.3 dB of NF and 10% of Zin. The Zin figure is |Zin,script -
Zin,ngspice| / |Zin,ngspice|, the distance between the two over ngspice's magnitude.

`make budget` runs three points: the full-power point (lp low) first, then the low-power point
(lp high), then the low-gain point (att high, lp low), each on the schematic and on the extracted
lna_top, 12 gated figures in all: NF within 0.3 dB at high gain and 0.5 dB at low gain, Zin
within 10 % at all three.

## Three points, with the gain step

All figures in this section are from one `make budget` (`make synth-tt`, then `tclsh
bench/budget.tcl`; ngspice 45, sky130A at tt) on the drawn and extracted lna_top with the gain
step (`make extract`, the sizes of `signoff run signoff/cuyvel.toml` in README). The schematic
lines are `ngspice -b bench/budget.sp` and the same deck with `.param lp = 1`
(build/budget/schematic_lp1.sp) or `.param att = 1` (build/budget/schematic_att1.sp); the
extracted lines are `tclsh bench/budget_extracted.tcl LP ATT` with 0 0, 1 0 and 0 1. The script
checks each run's lp and att voltages against the point asked for.

M2 is three groups of 4.5/0.25 um fingers with their sources on c (ip/lna_core.sp): M2a 8 fingers
into d, always on; M2h 24 into d while att is low; M2v 24 into vdd while att is high.
synth/netlist.tcl reads the groups (`netlist::m2_groups`) and gives the model the width on in each
state (144 um in both), the width off (M2v's 108 um at high gain, M2h's at low gain) and the
steered fraction x = 8 / (8 + 24) = 0.25, the share of M1's signal current that reaches d at low
gain. The model (synth/noise.tcl) splits M2's transconductance and output conductance as x into
d and 1 - x into vdd. Its channel noise is two terms, which do not correlate:

- through c: the noise of the groups on, entering c with x of it leaving d. At x = 1 this is the
  one cascode of before. It reaches d only through node c's capacitance, and its share of F - 1
  does not move with x.
- partition: x (1 - x) of the groups' channel noise (with the kit's excess, as M2 has), leaving d
  as the load's noise does. It is zero at x = 1 (high gain), where both groups drain into d.
  Referred to the input it goes as (1 - x) / x, 3 at x = 1/4.

The load's share rises as 1 / x^2, 16 at x = 1/4. The gain falls by 20 log10(1/x) = 12.04 dB.
The group that is off stays on c through its overlap and source junction. The model takes that
from the sweep's M2 finger at V_GS 0, 2.82 fF a finger and 67.7 fF for 24. Without it the
first run (on a stand-in extraction with the new devices typed in) missed the extracted lp-high NF
(doc/notes/budget-off-group-at-c.md).

| figure | point | model | ngspice | difference | limit | |
|---|---|---|---|---|---|---|
| NF, schematic | lp low | 2.633 dB | 2.703 dB | -0.069 dB | 0.3 dB | pass |
| Zin, schematic | lp low | 40.00 - j32.08 ohm | 42.55 - j29.96 ohm | 6.4 % | 10 % | pass |
| NF, extracted | lp low | 2.656 dB | 2.800 dB | -0.144 dB | 0.3 dB | pass |
| Zin, extracted | lp low | 46.46 - j7.78 ohm | 49.36 - j5.85 ohm | 7.0 % | 10 % | pass |
| NF, schematic | lp high | 3.154 dB | 3.293 dB | -0.139 dB | 0.3 dB | pass |
| Zin, schematic | lp high | 33.93 - j31.78 ohm | 36.05 - j31.01 ohm | 4.8 % | 10 % | pass |
| NF, extracted | lp high | 3.179 dB | 3.411 dB | -0.232 dB | 0.3 dB | pass |
| Zin, extracted | lp high | 40.39 - j7.05 ohm | 42.94 - j6.52 ohm | 6.0 % | 10 % | pass |
| NF, schematic | low gain | 6.543 dB | 6.769 dB | -0.225 dB | 0.5 dB | pass |
| Zin, schematic | low gain | 39.75 - j32.77 ohm | 42.03 - j31.45 ohm | 5.0 % | 10 % | pass |
| NF, extracted | low gain | 6.851 dB | 7.125 dB | -0.274 dB | 0.5 dB | pass |
| Zin, extracted | low gain | 46.26 - j8.87 ohm | 48.68 - j7.84 ohm | 5.3 % | 10 % | pass |
| gain to rfout, schematic | lp low / low gain | 19.12 / 7.05 dB | 18.79 / 6.74 dB | | none | |
| gain to rfout, extracted | lp low / low gain | 18.91 / 6.89 dB | 18.46 / 6.54 dB | | none | |
| gain step, schematic | | 12.07 dB | 12.05 dB | +0.02 dB | none | |
| gain step, extracted | | 12.02 dB | 11.91 dB | +0.11 dB | none | |

`make budget` ends "budget: 12 of 12 figures within their limits (NF 0.3 dB, 0.5 dB at low gain;
Zin 10 %)". The closest to its limit is the extracted lp-high NF, 0.232 of 0.3 dB. M1 runs
2.3096 mA at high gain and 2.3099 mA at low gain, and 1.2426 mA with lp high (the low-power RS
segment at 3.7 um, doc/notes/gain-step-noise-low-power.md). Both gains have Rsh 160.4 ohm.

Each device's share of F - 1 (model/ngspice; the bench prints them at all three points).
ngspice gives M2 by group: "into d" is M2a at low gain, and M2a with M2h at high gain. The model
gives the same by group and by mechanism. rest is ngspice's F - 1 less every row above it: RB,
the bias network with the three gate lines, and the pad.

| term | schematic, low gain | extracted, low gain | schematic, lp low | extracted, lp low |
|---|---|---|---|---|
| M1 | 0.266/0.235 | 0.222/0.214 | 0.266/0.235 | 0.223/0.215 |
| M2 into d | 1.249/1.361 | 1.470/1.610 | 0.078/0.110 | 0.109/0.147 |
| M2 into vdd (M2v) | 0.264/0.282 | 0.244/0.259 | 0/0.000 | 0/0.000 |
| M2, the group that is off | -/0.001 | -/0.001 | -/0.000 | -/0.000 |
| model: M2 through c | 0.078 | 0.103 | 0.078 | 0.109 |
| model: partition | 1.435 | 1.611 | 0 | 0 |
| Rsh (both segments and the switch) | 0.981/1.030 | 1.102/1.165 | 0.061/0.065 | 0.069/0.074 |
| Ld loss | 0.345/0.371 | 0.387/0.419 | 0.022/0.023 | 0.024/0.027 |
| gate resistance | 0.045/0.045 | 0.047/0.047 | 0.045/0.045 | 0.047/0.047 |
| Lg loss | 0.349/0.348 | 0.362/0.361 | 0.349/0.348 | 0.362/0.362 |
| Ls loss | 0.012/0.013 | 0.010/0.010 | 0.012/0.013 | 0.010/0.010 |
| rest | -/0.066 | -/0.071 | -/0.023 | -/0.024 |
| F - 1 | 3.512/3.752 | 3.842/4.158 | 0.834/0.863 | 0.843/0.905 |

On the schematic, the load's share (Rsh and Ld) rises from 0.088 to 1.401 with att high, 15.9
times (ngspice). The partition dominates: M2's groups together give 1.644 of F - 1 at low gain
against 0.110 at high gain. The model reads low by 0.240 of F - 1 at low gain on the schematic,
and by 0.316 on the extracted lna_top, mostly in the terms at d (M2's groups, Rsh and Ld): the
model's gain to d is 0.31 to 0.35 dB high at low gain (7.21 against 6.90 dB on the schematic),
mostly |V_GS|, as at high gain, and at low gain those terms are most of F - 1. rest, 0.066 to
0.071 at low gain against 0.023 at high gain, holds RB (about 0.02 at both gains) and the bias
network: a difference between the gate lines vcas and vv steers M1's current between M2a and M2v
as the partition does. The model leaves it out.

The synthesis at tt (`make synth-tt`, synth.mk's circuit with `-core ip/lna_core.sp`, which checks
-m2_width's 144 um against the groups and puts M2v's 108 um off on c) gives, with the kit's Cgs,
W 259.4 um, Ls 0.419 nH, Lg 11.42 nH, NF 2.65 dB and 19.47 dB to the port; its low-gain columns at
the same sizes read NF 6.53 dB, 7.46 dB to the port and a partition share of 1.432.
synth/results.txt (`make synth`, rerun on the drawn layout's extraction) has both gains at the
five corners.

## Both settings (before the gain step)

This section's figures are from the run before M2 was split into its three groups; the section
above has today's figures at all three points.

All figures in this section are from one `make budget` (ngspice 45, sky130A at tt). The schematic
lines are `ngspice -b bench/budget.sp` at lp 0 and the same deck with its `.param lp = 0` line set
to 1 (build/budget/schematic_lp1.sp); the extracted lines are `tclsh bench/budget_extracted.tcl 0`
and `1` on build/extracted/lna_top.merged.spice (`make extract`). Each run's own operating point
gives M1's current and the load, and the script checks that lp's voltage in the run matches the
setting asked for. The run is of the 1/16 replica, the 160/1 um cascode on the 4x side, RB at
20 um and the low-power RS segment at 3.95 um (M1 1.214 mA with lp high at tt, from 1.149 mA);
none of these moved the full-power point, whose figures differ from the run before them by RB's
noise (about 0.02 dB).

Rsh is two segments (ip/lna_top.sp): xrsh, 340.54 ohm, always across the tank, and xrshlp,
255.45 ohm, in series with the PMOS switch xmsh, which conducts 20.84 mS (48.0 ohm) while lp is
low and is open while lp is high. The model's load is xrsh in parallel with xrshlp and the
switch, 160.46 ohm, at lp 0, and xrsh alone, 340.54 ohm, at lp 1. The opened segment still hangs
from d through the switch's off capacitance: at 2.40 GHz it adds 19.5 kohm in parallel with
28.3 fF on the schematic and 9.1 kohm with 42.0 fF on the extracted block (its wiring to vdd
included). The model leaves that out; it is about 4 % of xrsh's conductance on the extracted block (2 % on
the schematic).
synth/synth.mk still gives `make synth` the single resistor of before the split, 162.41 ohm,
1.2 % over today's 160.46 ohm.

| figure | setting | model | ngspice | difference | limit | |
|---|---|---|---|---|---|---|
| NF, schematic | lp low, M1 2.312 mA | 2.603 dB | 2.704 dB | -0.102 dB | 0.3 dB | pass |
| Zin, schematic | lp low | 39.43 - j31.64 ohm | 41.96 - j28.24 ohm | 8.4 % of \|Zin\| | 10 % | pass |
| NF, extracted | lp low | 2.618 dB | 2.798 dB | -0.179 dB | 0.3 dB | pass |
| Zin, extracted | lp low | 45.54 - j8.44 ohm | 48.54 - j5.22 ohm | 9.0 % of \|Zin\| | 10 % | pass |
| NF, schematic | lp high, M1 1.214 mA | 3.119 dB | 3.290 dB | -0.171 dB | 0.3 dB | pass |
| Zin, schematic | lp high | 33.06 - j31.16 ohm | 35.34 - j29.53 ohm | 6.1 % of \|Zin\| | 10 % | pass |
| NF, extracted | lp high | 3.131 dB | 3.398 dB | -0.267 dB | 0.3 dB | pass |
| Zin, extracted | lp high | 39.18 - j7.47 ohm | 42.00 - j6.01 ohm | 7.5 % of \|Zin\| | 10 % | pass |
| gain to rfout, schematic | lp low | 19.23 dB | 18.77 dB | +0.46 dB | none | |
| gain to rfout, extracted | lp low | 19.03 dB | 18.42 dB | +0.61 dB | none | |
| gain to rfout, schematic | lp high | 19.06 dB | 18.61 dB | +0.45 dB | none | |
| gain to rfout, extracted | lp high | 19.30 dB | 18.58 dB | +0.72 dB | none | |

`make budget` ends "budget: 8 of 8 figures within 0.3 dB and 10 %". The extracted NF at lp high
is the closest to its limit, 0.267 of 0.3 dB.

Shares of F - 1 (model/ngspice; the extracted deck prints M1, M2 and Lg only):

| term | schematic, lp low | extracted, lp low | schematic, lp high | extracted, lp high |
|---|---|---|---|---|
| M2 | 0.068/0.103 | 0.095/0.138 | 0.139/0.210 | 0.189/0.273 |
| M1 | 0.266/0.243 | 0.223/0.223 | 0.400/0.371 | 0.331/0.331 |
| Lg loss | 0.349/0.348 | 0.362/0.362 | 0.349/0.348 | 0.362/0.361 |
| Rsh (both segments and the switch) | 0.060/0.066 | 0.067/- | 0.060/0.071 | 0.068/- |
| Ld loss | 0.021/0.024 | 0.023/- | 0.045/0.052 | 0.050/- |

M2's term is what the low-power setting moves most: at 0.52 of M1's current it rises from 0.138
to 0.273 of F - 1 on the extracted block (2.0 times), and the model's from 0.095 to 0.189. The
model reads M2 short by about a third in both settings (0.084 of F - 1 at lp high on the
extracted block), which is most of its -0.267 dB there. Switched off in the model, M2's term is
worth 0.419 dB of NF at lp high on the extracted block (0.232 dB at lp low). M1's share rises by
about 50 %. Ld's share goes as 1/Gm^2, like M2's, and more than doubles; Rsh's would too, but its
conductance halves with the opened segment, so it rises only a little. The gain to d reads 0.72 dB high in the model at lp high on the extracted
block: +0.34 dB in |V_GS|, +0.28 dB in M1's EKV gm (21.17 against the kit's 20.48 mS, where it is
+0.08 dB at full current), +0.05 dB at node c and M2, and +0.05 dB in |Z_dd|.

## With lna drawn but for its coils (full power, before the split of Rsh)

This section was written before Rsh was split into its two segments, with Rsh one resistor of
162.41 ohm; the section above has today's figures at full power.

lna_top is drawn around the core (Cin, Ct, Rsh, Cc and the decoupling as MIM and poly units,
ip/lna_top.sp), its wire-load estimates are gone, Lg and Ls were re-centred on the extracted
lna_top at 10.5 nH and 0.51 nH, and the tank at Ct 23.45 um and Rsh l = 1.58 um
(doc/notes/lna-top-match-detune.md).

`make budget` reads the design point from ip/lna.sp (the coils, the gate-strip resistance and the
source strap), ip/lna_top.sp and ip/lna_core.sp with synth/netlist.tcl, which sums each MIM array
unit by unit (Cin 4 units, 1936 um2; Cc 2 units, 968 um2). The extracted view is
build/extracted/lna_top.merged.spice. Its wiring enters the model pair by pair by role: the pad
(rfin), Cin's coil side (lg_in), M1's gate (the port gate), c (xcore_c), s and d. The mixer port's
node rfout is not a node of the model, so d to rfout goes beside Cc and rfout to ground beside
the port's C (synth/design.tcl, design::with_wiring). One `make budget` (ngspice 45, sky130A at
tt) printed the wiring in fF: in-pad 175.5 beside Cin; g-s 22.8, c-s 32.9, c-g 13.0, c-d 10.4;
to the AC grounds 5.8 at the pad, 38.9 at in, 33.3 at g, 8.5 at c, 12.0 at s and 70.9 at d; and
d-rfout 87.8 beside Cc, rfout 21.5 beside the port's C. The model carries no wire estimate now.
M1 runs 2.309 mA in both views, with Rsh 162.41 ohm, Cin 3.925 pF, Ct 1.114 pF and Cc 1.962 pF, and
the port at 1107.7 ohm in parallel with 36.45 fF.

| figure | model | ngspice | difference | limit | |
|---|---|---|---|---|---|
| NF, schematic (`ngspice -b bench/budget.sp`) | 2.602 dB | 2.685 dB | -0.083 dB | 0.3 dB | pass |
| Zin, schematic | 39.42 - j31.63 ohm | 41.63 - j28.17 ohm | 8.2 % of \|Zin\| | 10 % | pass |
| NF, extracted (`tclsh bench/budget_extracted.tcl`) | 2.617 dB | 2.779 dB | -0.162 dB | 0.3 dB | pass |
| Zin, extracted | 45.48 - j8.38 ohm | 48.19 - j5.07 ohm | 8.8 % of \|Zin\| | 10 % | pass |
| gain to rfout, schematic | 19.29 dB | 18.77 dB | +0.52 dB | none | |
| gain to rfout, extracted | 19.08 dB | 18.42 dB | +0.66 dB | none | |

`make budget` ends "budget: 4 of 4 figures within 0.3 dB and 10 %".

### The extracted gain

The budget before this one (its design point read from a combined copy of lna and lna_top,
the wiring read at g, c, s and d only) printed 19.32 dB in the model against ngspice's 18.42 dB
on the extracted lna_top, 0.90 dB high. Two things in the model's input caused 0.24 dB of it:

- The 87.8 fF from d to rfout beside Cc counted as d to ground, where the drawn block has it in
  parallel with Cc (rfout moves with d through Cc's 34 ohm). That put 88 fF too much on the tank
  and moved the model's resonance down toward 2.40 GHz, where the gain is read.
- rfout's own 21.5 fF to ground was missing from the port's C, and the pad and Cin's coil side
  (in-pad 175.5 fF, in to ground 38.9 fF) were missing from the input.

With the wiring read by role and the rfout pairs folded in, the model reads 19.08 dB (19.33 dB to
d against ngspice's 18.67 dB), and the step from d to rfout agrees (-0.25 dB in both). The NF and
Zin figures moved little with it (NF -0.205 to -0.162 dB, Zin 8.1 to 8.8 %).

The 0.66 dB left is split by the same `make budget`, which prints the gain to d in three factors
beside ngspice's: |V_GS| per volt at the source, the current into the tank per |V_GS|, and the
tank's impedance |Z_dd| as M2's drain sees it (a 1 A run into d with the source at rest):

| factor | schematic, model/ngspice | | extracted, model/ngspice | |
|---|---|---|---|---|
| \|V_GS\| (2 V open behind 50 ohm) | 2.979/2.916 V | +0.18 dB | 2.807/2.705 V | +0.32 dB |
| M1's gm (EKV at the current against the kit at its bias) | 34.21/33.90 mS | +0.08 dB | 34.21/33.90 mS | +0.08 dB |
| node c and M2 (current into d over gm V_GS) | | +0.21 dB | | +0.14 dB |
| \|Z_dd\| | 101.2/100.7 ohm | +0.04 dB | 105.4/104.0 ohm | +0.12 dB |
| gain to d | 19.45/18.94 dB | +0.51 dB | 19.33/18.67 dB | +0.66 dB |

The tank is not the cause: with the drawn wiring the model's |Z_dd| is within 0.12 dB of the
extracted block's. The largest part is the input: the model's V_GS reads 0.32 dB high on the
extracted block, the same input network whose Zin it reads 8.8 % off (its Re(Zin) 2.7 ohm low and
its Im(Zin) 3.3 ohm more capacitive). The rest is M1's EKV gm, 1 % over the kit's, and the
share of M1's current lost at node c to M1's output conductance and the capacitance there, which
the model reads 0.14 to 0.21 dB smaller than ngspice. None of these is an input the script is
given wrong, so they stay: the gain is not one of the budget's gated figures, and the
amplifier's gain is the rf bench's (18.42 dB at tt on the extracted lna_top in the rf run of
`signoff sim signoff/cuyvel.toml model --corner tt --samples 0`, as in
`tclsh bench/budget_extracted.tcl`).

### Synthesis on the drawn block

`make synth` (`tclsh synth/synth.tcl -cgs "ekv kit"` with the circuit of synth/synth.mk: M1 at
2.3 mA, gate resistance 2.05 ohm, strap 2 pH, M2 144 um, Rsh 162.41 ohm, Ct 1.114 pF, Cc 1.962 pF,
Cin 3.925 pF, the port at 1107.7 ohm in parallel with 36.45 fF, and the wiring of the extracted
lna_top as above, every term in) gives at tt, with the kit's Cgs, W 265.5 um, Ls 0.441 nH and Lg
11.32 nH, with NF 2.62 dB and 19.42 dB to the port in the model (gain floor 18.5 dB, not binding).
With Cgs from (4) it gives W 300.2 um, Ls 0.430 nH and Lg 11.24 nH. synth/results.txt holds both
rows at the five corners, each corner with the tt circuit and wiring. Against the run on the
core's wiring and the estimates (W 254.6 um, Ls 0.464 nH, Lg 11.36 nH), the drawn block asks for
a 4 % wider M1. The built 64 fingers (275.2 um) are still the nearest count that keeps the 1/32
replica whole, and the built Lg and Ls (10.5 nH and 0.51 nH, centred on the extracted lna_top)
sit 7 % under and 16 % over the synthesis's answer.

## Model against ngspice at the built sizes (core drawn, lna around it a schematic)

Design point read from ip/: M1 275.2 um (64 fingers, L 0.15 um), M2 144 um (L 0.25 um), Lg
10.25 nH, Ls 0.53 nH, Lstrap 2 pH, gate resistance 2.05 ohm, Ld 3 nH, Rsh w 7 l 2.4 (171.25 ohm), Ct
1.053 pF, Cc 1.941 pF, Cin 3.898 pF, the Cin, gate and drain wire estimates, and the port at
1107.7 ohm in parallel with 36.45 fF plus the 20 fF output wire estimate. M1 runs 2.307 mA in both
views (1/32 replica), and the kit sweep holds M1's drain at node c's 0.25 V. All figures are
from one `make budget` (ngspice 45, sky130A at tt; extracted is
build/extracted/lna_core.merged.spice from `make extract`).

| figure | model | ngspice | difference | limit | |
|---|---|---|---|---|---|
| NF, schematic (`ngspice -b bench/budget.sp`) | 2.635 dB | 2.722 dB | -0.087 dB | 0.3 dB | pass |
| Zin, schematic | 37.52 - j29.66 ohm | 39.89 - j26.61 ohm | 8.1 % of \|Zin\| | 10 % | pass |
| NF, extracted (`tclsh bench/budget_extracted.tcl`) | 2.613 dB | 2.781 dB | -0.168 dB | 0.3 dB | pass |
| Zin, extracted | 44.36 - j7.89 ohm | 47.13 - j4.75 ohm | 8.9 % of \|Zin\| | 10 % | pass |
| gain to rfout, schematic | 19.08 dB | 18.87 dB | +0.27 dB | none | |
| gain to rfout, extracted | 18.73 dB | 18.38 dB | +0.40 dB | none | |

Both Zin figures pass on |Zin|, not on Re and Im apart: the model's Im(Zin) is 3.1 ohm more
capacitive than ngspice's in both views, which is 11% of the schematic's imaginary part and 66% of
the extracted core's small one. The extracted core's wiring enters the model pair by pair (g-s
22.7 fF, c-s 32.9, c-g 13.0, c-d 10.3, and 32.5, 8.5, 11.2 and 14.6 fF from g, c, s and d to the AC
grounds), read by synth/netlist.tcl from the extracted netlist.

Shares of F - 1 on the schematic:

| term | model | ngspice |
|---|---|---|
| Lg loss | 0.359 | 0.359 |
| gate resistance | 0.044 | 0.044 |
| Ls loss | 0.013 | 0.013 |
| M1 (channel with the kit's excess, induced gate noise) | 0.270 | 0.247 (drain, flicker, body resistors) |
| M2 | 0.068 | 0.103 |
| Rsh | 0.059 | 0.065 |
| Ld loss | 0.022 | 0.024 |

M2 is the term left between the two: the model's node c and M2 take 0.035 less of F - 1 than
ngspice (0.043 less on the extracted core, 0.093 against 0.136), and the model's gain to d reads
0.21 dB high, which lowers every share referred through it (M2, Rsh, Ld). The bias network and RB
(about 0.01 together) are still outside the model. The Lg loss's share grew from 0.308 to 0.359
with the smaller M1: its Cgs needs a larger Lg, whose loss grows with it.

### What each term moved

Each line is the model with every term in against the same model with that term alone switched
off, at the same design point (the `without` lines of the same `make budget`).

| term | NF, schematic | Zin, schematic | NF, extracted | Zin, extracted |
|---|---|---|---|---|
| M1's gate-bulk capacitance (kit sweep at node c's bias, 0.25 V) | -0.172 dB | +1.95 + j16.93 ohm | -0.066 dB | +2.21 + j15.95 ohm |
| M2's channel noise (kit excess 2.09 over EKV's G_nch) | +0.164 dB | none | +0.228 dB | none |
| Rsh and Ld's loss | +0.195 dB | none | +0.218 dB | none |
| kit excess channel noise (M1 1.82, M2 2.09) | +0.352 dB | none | +0.351 dB | none |

Cgb lowers NF at this Lg because it brings the gate node near resonance: without it the model's
input is far more capacitive. M2's capacitance at node c (its own capacitances, M1's drain
junctions, the extracted wiring) is always in and not switched. The excess factor is the kit's
drain noise density (every generator of the device, with its terminals held) over 4 k T G_nch of the
EKV form at the same current density, from the sweep's noise runs at 2.4 GHz.

The same comparison at the previous design point (M1 344 um at 2.618 mA, 1/16 replica, Lg 8.8 nH,
Ls 0.58 nH, gate resistance 1.74 ohm) gave NF -0.138 dB and Zin 7.9% on the schematic, NF
-0.220 dB and Zin 9.0% on the extracted core, also within the limits.

### Synthesis at the new current

`make synth-tt` (`tclsh synth/synth.tcl -cgs "ekv kit"` with the circuit of synth/synth.mk: M1 at
2.3 mA, gate resistance 2.05 ohm, M2 144 um, the real load and the extracted wiring, every term
in) gives, with the kit's Cgs, W 254.6 um, Ls 0.464 nH and Lg 11.36 nH, with NF 2.62 dB and
19.16 dB to the port in the model (gain floor 18.5 dB, not binding). With Cgs from (4) it gives
W 286 um, Ls 0.453 nH and Lg 11.30 nH. synth/results.txt holds both rows at the five corners (`make
synth`), each corner with the tt load and wiring.

M1 is built at 275.2 um: 64 fingers of 4.3 um is the nearest count to the synthesis's 254.6 um
that keeps the replica a whole number of fingers (two) at 1/32. Lg and Ls were then centred on the
extracted core (10.25 nH and 0.53 nH), 10% under and 14% over the synthesis's answer, where the
synthesis before these terms had needed -34% and +127%.

## Older sections

The sections below are older. They were written before the new terms, with synth/budget.tcl (now
replaced by bench/budget.tcl), and describe the model as it was then. They are kept for the
comparison.

The core is now drawn, and the design point has moved with it (Lg 8.8 nH, Ls 0.58 nH, Rsh 171
ohm, no wire estimates inside the core). The first section compares the schematic and the
extracted core at that point. The sections after it were made at the schematic's design point
before the core was drawn, which they describe, and are kept for the comparison with the
synthesis model. `make budget` runs today's point, so its schematic lines now print the first
section's schematic column, not the older tables.

### Extracted core against the schematic (older)

Both columns use bench/budget.sp's source, pad, ESD and port at tt (1107.7 ohm, 36.45 fF). The
schematic column is `ngspice -b bench/budget.sp` on ip/lna_core.sp, whose wire estimates are gone.
The extracted column is `tclsh bench/budget_extracted.tcl` on build/extracted/lna_core.merged.spice
(`make extract`). Wiring is the sum of the extracted capacitances from the net to every other net.

| quantity | schematic | extracted |
|---|---|---|
| wiring at node c (M1's drain, M2's source) | 30 fF estimate, removed when drawn | 85.4 fF |
| wiring at g (the core's part of the gate node) | 20 fF estimate, removed when drawn | 82.8 fF |
| wiring at s and d | 20 and 30 fF estimates | 82.7 and 36.0 fF |
| gate node: M1's Cgg at its bias, plus the core's wiring | 249 fF + 0 | 249 fF + 83 fF = 332 fF |
| M2's share of F - 1 | 0.118 | 0.155 |
| M1's share of F - 1 | 0.239 | 0.245 |
| Lg loss's share of F - 1 | 0.308 | 0.308 |
| F - 1, NF | 0.818, 2.60 dB | 0.872, 2.72 dB |
| gain to rfout, worst S11 | 18.94 dB, -11.6 dB | 18.39 dB, -24.9 dB |

The schematic column has no wiring in the core, so its match is off: Lg and Ls are centred on the
extracted core, whose gate node carries 33% more capacitance than M1 alone. Node c's drawn 85 fF is
near the top of the 60 to 90 fF the plan expected, and raises M2's share by 0.037 of F - 1, about
0.09 dB of NF. M1's Cgg is 249.1 fF in both columns (the schematic's from a scratch copy of bench/budget.sp that
prints it), so the gate node's growth is all wiring: the g strip across M1 and the gate buses at
both ends of its fingers.

The input stage is M1 at 344 um (80 fingers of 4.3 um, L 0.15 um) under cascode M2, with Lg 9.87 nH,
Ls 0.53 nH and a 1.44 ohm gate-resistance estimate. The tank is Ld 3 nH, Ct 22.8 x 22.8 um and Rsh
153 ohm (res_high_po w 7, l 2), into the mixer's RF port as the rf bench measures it at tt, 1107.7 ohm
in parallel with 36.45 fF. That is 104.3 ohm in all at the tank. M1's width comes from the synthesis
at tt, and Lg and Ls were re-centred on the schematic (see the design note on input match and gain).
This page compares what the synthesis model predicts at exactly this design point with what ngspice
gives for the schematic, for noise figure, input impedance and gain, and says where each difference
comes from.

### Runs

Both main runs are `make budget`: `make synth-tt`, then `ngspice -b bench/budget.sp` and
`tclsh synth/budget.tcl` from the project root. Each prints `name = number` lines.

| label | source | what was run |
|---|---|---|
| model | synthesis model | synth/budget.tcl: `noise::analyse` of synth/noise.tcl at W 344 um, Ls 0.53 nH, Lg 9.87 nH, rgate 1.44 ohm, cwire 40 fF, I_D 2.5 mA, kit Cgs, with n, Ispec and the ESD capacitance from build/synth/tt/sweep.dat. Load 104.3 ohm: Rsh 152.7 ohm, Ld's 457 ohm at Q 10 and the port's 1172 ohm as seen through Cc, in parallel |
| model B to E | synthesis model | the same script, lines `b_` to `e_`: one more of the schematic's quantities put in at each step |
| schematic | ngspice, schematic | bench/budget.sp at tt (27 C, 1.80 V, typical res and cap), port 1107.7 ohm in parallel with 36.45 fF, noiseless |
| device | ngspice, schematic | scratch runs, not kept: M1 alone (W 344 um, nf 80) at the schematic's bias, V_GS 0.769 V and V_DS 0.324 V, gate current at 2.4 GHz with source, drain or body driven; M2 alone at its bias with its source driven; a 1 A current into the tank node d of the full circuit |

The sizing itself was made by `tclsh synth/synth.tcl -cgs kit tt` (the `tt kit` row of
synth/results.txt). With the schematic's own inputs of the time (`-rgate 1.26 -cwire 40e-15 -load 135
-cgs kit`) the same script moves to W 738 um, which loses on the schematic. That case has a design
note of its own (synthesis at the real load).

The deck uses a noiseless 50 ohm source and computes the source's share for 290 K directly, since a
resistor's temp= in ngspice acts as an offset. NF = 10 log10(1 + N_out / N_source), with N_source =
4 k 290 K 50 ohm |V_rfout / V_open|^2. The per-device contributions are in the noise1 plot only when
.noise is given its points-per-summary argument. MOSFETs then appear as `onoise.m.<name>` with their
generators as suffixes (`.id`, `.1overf`, `.rbpb`, ...), and resistors and diodes as
`onoise_r.<name>` and `onoise_d.<name>` with `_thermal` and `_1overf` parts. The deck sums the device
totals into groups and prints `rest`, what no group holds; it is zero (1e-17).

The deck sets `.option wnflag=1`, so that a multi-finger device takes its model bin by the width of
one finger. In its default mode ngspice bins M1 on its total 344 um. The rf bench's runs bin per
finger, as does the synthesis sweep (one 4.5 um finger). The earlier version of this page ran in the
default mode; there M1 had gm 37.3 mS, Cgb 74 fF and n 1.19, and the same deck gives 18.44 dB, NF
2.64 dB and Zin 46.8 - j4.1 ohm (see the note on finger-width binning).

### Against the rf bench

| figure | schematic, bench/budget.sp | schematic, rf bench at tt |
|---|---|---|
| idd | 2.9217 mA | 2.9217 mA |
| gain to rfout at 2.40 GHz | 18.6845 dB | 18.684 dB |
| worst S11, 2.40 to 2.48 GHz | -24.38 dB | -24.38 dB |
| NF at 2.4 GHz | 2.61995 dB | 2.6199 dB |

The two agree to the digits printed. The rf bench keeps its source resistor noisy, sets it to 290 K
with dtemp and reads inoise_spectrum; bench/budget.sp keeps the source noiseless and divides by the
source's share at 290 K. Both give the same quantity.

### Noise figure

Shares of F - 1, each term's output noise over the source's share at 290 K:

| term | model | schematic | why they differ |
|---|---|---|---|
| Rs (50 ohm at 290 K) | 1 | 1 | reference of both |
| Lg loss (14.9 ohm) | 0.328 | 0.346 | same resistor. The schematic's transfer from the series branch also carries the 60 fF Cin-Lg wire estimate and the 71 fF gate-bulk capacitance |
| Ls loss (0.80 ohm) | 0.017 | 0.010 | the model drives the source node with n gm, n = 1.58. With the kit's 1 + gmbs/gm = 1.17 the model gives 0.009 (step D) |
| M1 | 0.141 (channel 0.118, induced gate 0.023) | 0.207 (drain thermal 0.182, flicker 0.009, substrate resistors 0.015) | the model's channel conductance is the long-channel EKV form, about 0.92 gm at i_F 0.93. The kit's card (tnoimod = 1) gives the 0.15 um device more, plus flicker still visible at 2.4 GHz and the body-resistor network. M1 also runs 2.63 mA, not 2.5 mA |
| M2 | none | 0.129 | the model's cascode is noiseless. M2's channel noise reaches the output through the 0.44 pF at node c |
| Rsh | none | 0.068 | the model's load is noiseless |
| Ld loss | none | 0.023 | as Rsh |
| RB (30 kohm) | none | 0.014 | not in the model |
| gate resistance (1.44 ohm) | 0.032 | 0.031 | same resistor, same transfer as Lg |
| bias (replica, cascode line, mirror, beta multiplier, start-up) | none | 0.001 | not in the model |
| pad and ESD diodes | none | 0.000 (2e-9) | the junctions carry no current, so only their capacitance matters. Both sides hold it |
| Cin, Ct, Cc (MIM) | none | none | the kit's MIM capacitor has no noise generator |
| total F - 1 | 0.518 | 0.828 | |
| NF | 1.81 dB | 2.62 dB | |

Of the 0.31 of F - 1 between the two, M2 (0.13), the load (Rsh and Ld, 0.09), M1's excess noise
(0.07) and RB (0.01) make up nearly all. The terms that both sides model (Lg, Ls, gate resistance)
agree within 0.02. Against the earlier tank (Rsh 261 ohm), Rsh's share rose from 0.04 to 0.07: the
lower shunt holds the same gain into the lighter mixer port. Only tt is budgeted here; the rf bench
covers the other corners.

### Input impedance at 2.40 GHz

The model's match at this point is poor because its input network differs from the schematic's. Each
step below puts one of the schematic's quantities into the model (synth/budget.tcl, lines `b_` to
`e_`). The values come from the schematic's operating point (bench/budget.sp prints gm, n and Cgb)
and from the device runs:

| step | change | Zin (ohm) | S11 (dB) |
|---|---|---|---|
| A | model at the schematic's sizes | 37.8 - j36.1 | -7.9 |
| B | + M1's gate-bulk capacitance, 71 fF, added to cwire (111 fF) | 38.3 - j15.8 | -13.2 |
| C | + gm 39.6 mS, Cgs 261 fF and Cgd 86 fF at V_DS 0.32 V (the sweep is at 0.9 V) | 39.8 - j12.8 | -14.8 |
| D | + body effect, n = 1 + gmbs/gm = 1.17 in place of 1.58 | 43.5 - j6.4 | -20.2 |
| E | + M2's real input, 38.4 mS and 0.44 pF at node c in place of n gm and Cgs | 46.7 - j4.5 | -24.8 |
| schematic | | 48.7 - j4.2 | -27.1 |
| schematic without the 60 fF Cin-Lg estimate (scratch run) | | 47.4 - j1.9 | -29.7 |

The gate-bulk capacitance is the largest item: the model has no Cgb, and at moderate inversion the
kit's M1 puts 71 fF from gate to bulk beside its 261 fF of Cgs. It is why Lg had to fall from the
synthesis's 13.36 nH. The 0.44 pF at node c is M2's 277 fF, M1's drain capacitance to source and body (133 fF) and the
30 fF strap estimate. The last 2.0 ohm between E and the schematic was not split further. M1's output
conductance (2.9 mS at V_DS 0.32 V) and the source-node capacitance are outside the model. The tank
moves Zin only through M2 and Cgd: the schematic read 47.2 - j3.9 ohm with the earlier tank and the
default bins.

### Gain

| figure | model | schematic |
|---|---|---|
| gain to the tank node d, 104.3 ohm | 20.74 dB (A), 20.25 dB (E) | 18.94 dB |
| gain to rfout, 1107.7 ohm in parallel with 36.45 fF | not modelled | 18.68 dB |

The model's gain is 2 gcascode R_load |Z_pad,d| / R_s to the tank. Its cascode is n gm with Cgs at
node c; the real M2 takes 38.4 mS against 0.44 pF, which costs 0.49 dB (A to E, together with the
other input steps). M1's output conductance takes about 0.6 dB more of the current at node c
(2.9 mS against 38.4 mS). The tank itself, with M2's output and the wire and body capacitances, is
97 + j19 ohm at 2.40 GHz on the schematic (device run, current into d), 0.46 dB under the 104.3 ohm
the model takes. That leaves about 0.2 dB at d unexplained. From d to rfout the coupling capacitor
loses only 0.25 dB into the real port, against 1.37 dB into the earlier 300 ohm and 0.3 pF stand-in.
In all, the model reads 2.1 dB high at the RF port at this design point, so the script's gain floor
is not a gain the schematic reaches at the same load. That is why the gain is set by Rsh on the
schematic, not by the script's load.

### Decks

bench/budget.sp is the schematic deck and synth/budget.tcl the model driver; both take the design
point as it stands in ip/. synth/budget.tcl reads its design point from the top of the file, and any
of its options (`-width`, `-ls`, `-lg`, `-rgate`, `-cwire`, `-rsh`, `-rport`, `-cport`, `-load`,
...) can be given as arguments. The quantities for steps B to E sit at the top as well.
