# Error budget: M2's group that is off loads node c, and the model left it out

## Failure

With the gain step, M2 is three finger groups on node c (M2a 8, M2h 24, M2v 24 fingers of
4.5/0.25 um), and one 24-finger group is off in either state. The first `make budget` with the
low-gain point (`tclsh bench/budget.tcl`, sky130A at tt, extracted figures on the stand-in
extraction build/extracted/lna_top.merged.spice) ran the model with M2 as the 144 um of the groups
that are on, and nothing else at c. It missed one of the existing gates:

| point | model | ngspice | difference | limit |
|---|---|---|---|---|
| NF, extracted, lp high | 3.131 dB | 3.475 dB | -0.344 dB | 0.3 dB, miss |
| NF, extracted, lp low | 2.619 dB | 2.819 dB | -0.200 dB | 0.3 dB |
| NF, schematic, low gain | 6.473 dB | 6.834 dB | -0.361 dB | 0.5 dB |
| NF, extracted, low gain | 6.754 dB | 7.121 dB | -0.366 dB | 0.5 dB |

Before the split the same gate read -0.267 dB (3.131 against 3.398 dB).

## Cause

The group that is off (M2v in high gain, M2h in low gain) has its gate at an AC ground and its
source on c: its overlap and source junction stay on node c. ngspice's M2 share of F - 1 at lp
high on the extracted block rose from 0.273 to 0.309 with the split, and M1's current and the
rest of the circuit did not move; the model's stayed at 0.189, since its node c held only the
groups that are on. The sweep's M2 finger at V_GS 0 (build/synth/tt/sweep.dat, first m2 row)
has 2.82 fF at its source, so the 24 fingers put 67.7 fF on c.

## Fix

The model carries the off group's source capacitance at c (`css_off` in synth/noise.tcl, from
`-m2_off_width` in synth/design.tcl, the sweep's finger at V_GS 0 scaled by width). bench/budget.tcl
takes the off group's width from the netlist's groups (M2v in high gain, M2h in low gain), and
synth/synth.tcl does the same with `-core`. The next `make budget` put all 12 figures within their
limits: extracted lp high -0.273 dB, low gain -0.291 dB (schematic) and -0.294 dB (extracted);
doc/error_budget.md has the table. The circuit did not change.
