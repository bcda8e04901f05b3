# The model's gain read 0.90 dB high on the extracted lna_top

## Failure

With lna drawn but for its coils, `make budget` printed the synthesis model's gain to rfout at
19.32 dB against ngspice's 18.42 dB on the extracted lna_top (bench/budget_extracted.tcl), 0.90 dB
high, where the same comparison with only the core drawn had been 0.40 dB high. NF and Zin still
passed (-0.205 dB, 8.1 %).

## Cause

The budget and the synthesis read the extracted wiring at M1's gate, c, s and d only, and took
every other net as ground. On lna_top, d has 87.8 fF to rfout beside the drawn Cc: that is in
parallel with Cc (rfout follows d through Cc's 34 ohm), but the model put it from d to ground,
88 fF too much on the tank, which moved the model's resonance down toward 2.40 GHz where the gain
is read. rfout's own 21.5 fF to ground was missing from the port's C, and the 175.5 fF beside Cin
and 38.9 fF to ground on Cin's coil side were missing from the input.

## Fix

synth/netlist.tcl reads the extracted wiring by role (rfin as the pad, lg_in as in, gate as g,
xcore_c as c, s, d, rfout), and design::with_wiring (synth/design.tcl) puts d to rfout beside Cc and
rfout to ground beside the port's C. The synthesis (synth/synth.mk) and the budget both use it.
The model then reads 19.08 dB against 18.42 dB (+0.66 dB), and its step from d to rfout agrees
with ngspice's (-0.25 dB in both).

The rest is not an input of the script: `make budget` now prints the gain to d in factors, and
on the extracted lna_top the model's V_GS reads 0.32 dB high (its input network, the same one whose
Zin it reads 8.8 % off), M1's EKV gm 0.08 dB, node c and M2 0.14 dB, and the tank 0.12 dB
(doc/error_budget.md).

## A second slip on the way

The factors' run into d first swept one frequency after `reset` (`ac lin 1`, then `ac lin 2`),
and ngspice kept one data row, which it refused to index (`Error: indexing a scalar (xlna.d)`),
failing the budget. The run
repeats the 81-point sweep of the first and reads its first point, 2.40 GHz.
