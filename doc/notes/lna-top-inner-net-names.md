# Inner nets of the core on the extracted lna_top

## Failure

On the extracted lna_top, the startup bench stopped with ".ic syntax error" on
v(xlna.xcore.bias_p), and the mode and model benches and the Volterra network deck could not find
xcore.c, xcore.vcas, bias_n and pf either.

## Cause

With lna_core listed, its extracted netlist was flat with the core's own names (bias_p, c, vcas),
so xlna.xcore.bias_p named the same node on the schematic and on the extraction. lna_top is now
the listed cell: its extracted netlist is flat, and the core's inner nets are xcore_NET (Magic's
xcore/NET). signoff does not rewrite a deck's hierarchical names (v(xlna.xtop.xcore.bias_p) fails
the same way).

## Fix

The benches name the core's inner nets as the extraction does: xlna.xtop.xcore_bias_p and so on
(bench/startup.sp, bench/mode.sp, bench/iip3_network.sp, bench/model_core.sp). The model bench
searches M1 and M2 in a copy of the netlist with gate, xcore_c and xcore_vcas renamed g, c and
vcas, the names model/volterra.tcl looks for. These decks now run on the extracted view only;
with --schematic the names are xcore.NET again.
