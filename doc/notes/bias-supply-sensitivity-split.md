# M1's supply sensitivity over 0.1 at the ss corners with lp low

## Failure

M1's supply sensitivity S = (dI/I)/(dvdd/vdd) from vdd down to 0.9 vdd (startup bench, figure
startup.supply_sensitivity) was 0.106 at ss_cold and at ss_hot with lp low on the extracted lna_top
(`signoff run signoff/cuyvel.toml`, as the row startup-supply-sensitivity of signoff/pending
records it and doc/design_review.rst, R19, reports it), against the design target S <= 0.1 at
every corner in both settings. The layout of that run had xmbc, the 4x side's cascode, at
80/0.5 um, a 1/32 replica and a feed of two units. A scratch ngspice run on the schematic core at
ss_cold, not kept, gave 0.102.

## Cause

`make supply-split` takes S apart on analysis copies of the schematic core. bench/supply_split.tcl
writes them from ip/lna_core.sp: (a) the circuit with ammeters at the drains of xmpc1 (I_b's
branch), xmpcf (the feed), xmpcas (the cascode gate line) and xmpc2 (the mirror's diode branch);
(b) a with an ideal cascode on the 4x side (xmbc taken out, the drains of xmb2a to xmb2d held by a
source at the voltage they sit at in a, their current copied into bias_p by a current-controlled
source); (c) a with an ideal PMOS mirror (each output a current-controlled copy of the diode
branch's current by its width ratio); (d) b and c together. In every copy the lp inverter xmlpp
runs from a supply of its own, vdd in the circuit. bench/supply_split_bench.tcl runs each copy from
zero supply through the start-up, takes the transient's end as a nodeset on every node, and sweeps
four supplies down to 0.9 vdd in steps of 0.5% of vdd (1% in the runs of the tables below): the whole supply, the tank's alone (M2's drain fed
through Ld), all but the tank, and the lp inverter's alone. A run fails if M1's current leaves the
bias window at either end of a sweep, a sweep's first point is more than 1% off the transient's
end, or a step moves M1's current or I_b by more than 2%, so a sweep that lands on the beta
multiplier's zero-current state fails instead of printing a figure. The ammeters do not fit into
the extracted netlist, so every figure below is from the schematic core, through `signoff sim
signoff/supply_split/cuyvel.toml split --schematic`, with Ld and Ls as ip/lna.sp has them and en
and lp held at the corner's supply as in the startup bench.

The circuit before the fix is ip/lna_core.sp as committed with this note (1/16 replica, a feed of
four units, RS 5.85 um), with xmbc put back at `w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9`
and nothing else changed (`make supply-split` in a scratch worktree of the tree with that one
device line edited). Schematic, copy a but where named:

| corner | lp | M1 (mA) | S | S tank | S but the tank | S lp inverter | S I_b | S I_b, ideal cascode (b) | S I_b, ideal mirror (c) | S feed/I_b | S M1/feed | nb fall (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2.265 | 0.0824 | 0.0253 | 0.0572 | 0.0263 | 0.0587 | 0.0272 | 0.0579 | 0.0001 | -0.0016 | 2.589 |
| ss_cold | 0 | 1.654 | 0.1052 | 0.0229 | 0.0821 | 0.0362 | 0.0837 | 0.0386 | 0.0816 | 0.0003 | -0.0019 | 3.477 |
| ss_hot | 0 | 2.146 | 0.1050 | 0.0163 | 0.0883 | 0.0422 | 0.0906 | 0.0429 | 0.0895 | 0.0001 | -0.0025 | 2.707 |
| ff_cold | 0 | 2.375 | 0.0939 | 0.0516 | 0.0425 | 0.0206 | 0.0439 | 0.0217 | 0.0433 | 0.0000 | -0.0015 | 2.672 |
| ff_hot | 0 | 3.077 | 0.0855 | 0.0356 | 0.0500 | 0.0199 | 0.0511 | 0.0209 | 0.0499 | 0.0000 | -0.0012 | 2.522 |
| tt | 1 | 1.194 | 0.0503 | 0.0264 | 0.0235 | 0.0000 | 0.0241 | 0.0006 | 0.0235 | 0.0000 | -0.0006 | 2.457 |
| ss_cold | 1 | 0.882 | 0.0566 | 0.0235 | 0.0328 | 0.0000 | 0.0333 | 0.0010 | 0.0322 | 0.0001 | -0.0006 | 2.957 |
| ss_hot | 1 | 1.162 | 0.0496 | 0.0157 | 0.0336 | 0.0000 | 0.0343 | 0.0007 | 0.0335 | 0.0001 | -0.0008 | 2.441 |
| ff_cold | 1 | 1.228 | 0.0741 | 0.0561 | 0.0181 | 0.0000 | 0.0187 | 0.0006 | 0.0181 | 0.0000 | -0.0006 | 2.594 |
| ff_hot | 1 | 1.617 | 0.0597 | 0.0371 | 0.0227 | 0.0000 | 0.0232 | 0.0018 | 0.0214 | 0.0000 | -0.0005 | 2.437 |

S, S tank, S but the tank and S lp inverter are M1's, with the whole supply moved, the tank's
supply alone, all but the tank, and the lp inverter's supply alone. S I_b (in copies a, b and c),
S feed/I_b (the feed's current over I_b) and nb's fall are with the whole supply moved, S M1/feed
(M1's current over the feed's) with all but the tank. What the table shows:

- The feed's and the replica's ratios hold: S feed/I_b and S M1/feed stay within 0.003 of zero.
  The part of S that is not the tank's is I_b's.
- The tank's supply alone gives 0.016 to 0.056: M2's drain follows vdd and moves M1's drain
  through M2. It is the largest term at ff_cold.
- I_b's part at the ss corners with lp low, 0.084 and 0.091, is two terms of about the same size.
  The 4x side's cascode lets the drains of xmb2a to xmb2d (nb) fall by 3.5 mV at ss_cold as bias_p,
  its drain, falls from 0.42 to 0.26 V. nb sits at 0.137 V over RS's 0.047 V there (copy a's
  state.ic in the run folder), so the four devices see 0.09 V, about 4.5 thermal voltages at -40 C, where their
  current still follows their drain: an ideal cascode takes I_b's part from 0.084 to 0.039. The
  rest is the lp inverter: while lp is low its output lp_b, the gate of the RS switch xmrs, sits on
  vdd, so the switch's resistance, and RS with it, rises as vdd falls (0.036 and 0.042). The PMOS
  mirror's output conductance adds under 0.003 (ideal mirror, c).
- With lp high the switch is off and the lp inverter's term is zero; I_b's part (0.019 to 0.034) is
  the cascode's alone (0.002 or less with the ideal cascode).

## Fix

xmbc is 160/1 um (nf 16) in ip/lna_core.sp: L = 1 um raises its g_m r_o, and the wider device
runs at a lower V_GS, so nb sits higher (0.164 V at ss_cold, from 0.137 V: the four devices see
0.12 V) and falls by 3.0 mV.

Schematic, `make supply-split` on the tree as committed with this note (build/supply_split/table.md):

| corner | lp | M1 (mA) | S | S tank | S but the tank | S lp inverter | S I_b | S I_b, ideal cascode (b) | S I_b, ideal mirror (c) | S feed/I_b | S M1/feed | nb fall (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2.312 | 0.0648 | 0.0250 | 0.0398 | 0.0266 | 0.0409 | 0.0277 | 0.0401 | 0.0001 | -0.0011 | 2.005 |
| ss_cold | 0 | 1.693 | 0.0801 | 0.0225 | 0.0574 | 0.0364 | 0.0582 | 0.0392 | 0.0560 | 0.0003 | -0.0011 | 2.963 |
| ss_hot | 0 | 2.216 | 0.0762 | 0.0159 | 0.0599 | 0.0429 | 0.0614 | 0.0444 | 0.0603 | 0.0002 | -0.0017 | 2.011 |
| ff_cold | 0 | 2.407 | 0.0835 | 0.0512 | 0.0324 | 0.0207 | 0.0335 | 0.0219 | 0.0328 | 0.0000 | -0.0011 | 2.196 |
| ff_hot | 0 | 3.136 | 0.0698 | 0.0353 | 0.0346 | 0.0202 | 0.0354 | 0.0214 | 0.0341 | 0.0000 | -0.0008 | 1.965 |
| tt | 1 | 1.214 | 0.0376 | 0.0261 | 0.0110 | 0.0000 | 0.0113 | 0.0006 | 0.0107 | 0.0000 | -0.0003 | 1.963 |
| ss_cold | 1 | 0.899 | 0.0380 | 0.0232 | 0.0145 | 0.0000 | 0.0146 | 0.0011 | 0.0135 | 0.0001 | -0.0002 | 2.379 |
| ss_hot | 1 | 1.190 | 0.0288 | 0.0155 | 0.0130 | 0.0000 | 0.0133 | 0.0007 | 0.0125 | 0.0001 | -0.0004 | 1.854 |
| ff_cold | 1 | 1.242 | 0.0661 | 0.0556 | 0.0105 | 0.0000 | 0.0108 | 0.0006 | 0.0102 | 0.0000 | -0.0003 | 2.194 |
| ff_hot | 1 | 1.639 | 0.0489 | 0.0368 | 0.0122 | 0.0000 | 0.0125 | 0.0018 | 0.0106 | 0.0000 | -0.0003 | 1.958 |

On the schematic S is now 0.065 to 0.084 with lp low and 0.029 to 0.066 with lp high, the highest at
ff_cold in both settings, where the tank's term is largest. The cascode's share of I_b's part fell
from 0.045 to 0.019 at ss_cold. With lp low at the ss corners the lp inverter's term (0.036 and
0.043) is now the largest part of I_b's; with both ideal elements (copy d) S would be 0.059 at
ss_cold, the tank's and the lp inverter's terms alone.

These figures are the schematic's. The figure that the design target is judged on is the startup
bench's on the extracted lna_top: with the core drawn with the new xmbc, `signoff run
signoff/cuyvel.toml` gives 0.065 to 0.084 with lp low (0.080 at ss_cold, 0.084 at ff_cold) and
0.029 to 0.066 with lp high (rows supply_sensitivity and supply_sensitivity_lp).

## A rerun, and a miss of the ideal-cascode copy

`make supply-split` was run again on the tree after RB went to 20 um and the start-up injector to
4/1 um (doc/notes/wake-up-feed-doubled.md), which carry no DC current. Copy a agrees with the table
above within 0.0003 (0.0798 at ss_cold with lp low). Copy b (ideal cascode) at ss_cold with lp low
did not: at the last point of its whole-supply sweep bias_p went back to 0.4196 V, its value at
vdd and its nodeset, and the feed's current fell 9%, while M1's current turned up by only 0.3%
(1.6833 to 1.6883 mA). That run printed S = 0.025, S I_b = -0.027 and S feed/I_b = 0.96, against
its own tank and but-the-tank terms (0.023 and 0.039). ngspice's log shows gmin or source stepping
at most points of copy b's sweeps: the ideal elements (a source holding nb, a current-controlled
source into bias_p) leave the DC sweep without a clean Newton path, and where a point fails the
stepping lands on the nodesets.

Two mends followed. The step check, which watched M1's current and I_b only, now watches every
current the sweep writes (a 2% move in one step fails the run; tests/supply_split.test has a case
with the feed's current alone jumping), and the sweeps run in steps of 0.5% of vdd, with which the
whole-supply sweep of copy b stays on the live state to 0.9 vdd (M1 1.6821 mA, bias_p 0.257 V).
Copy b's all-but-the-tank sweep at ss_cold with lp low still leaves the live state at 1.466 V, so
`make supply-split` now stops there with an error instead of printing a wrong figure; it is listed
in signoff/pending (supply-split-ideal-cascode). The tables above are from the first run, in which
copy b's figures at that corner agreed with their parts (S I_b 0.0392); copy a, the circuit itself,
is unaffected.

## Rerun with the gain step

`make supply-split` was run again on the schematic with the gain step (three gate lines on one
Rc, xmpcas at half a unit, the two lines' feeds and their control; bench/supply_split.sp now ties
the copies' att port low). It first stopped at once: the deck's instance of the copies had no
att, and ngspice read an incomplete netlist. With att added, every copy ran at every corner in
both settings, copy b at ss_cold with lp low too, so the pending row on it is closed:

- copy a (the circuit): S 0.062 (tt), 0.076 (ss_cold), 0.074 (ss_hot), 0.076 (ff_cold), 0.068
  (ff_hot) with lp low and 0.035, 0.035, 0.028, 0.058, 0.045 with lp high, as the startup bench
  reads on the extracted lna_top (0.062 to 0.076 and 0.028 to 0.058);
- copy b (ideal cascode) at ss_cold with lp low: S 0.057, S I_b 0.039, the lp inverter 0.036.

The column "S cascode line" (xmpcas's current) reads 0.30 at ss_hot with lp low (0.12 with lp
high) against 0.03 to 0.08 elsewhere: node c, and with it vcas, is highest at the hot corners
(I_b Rc is largest there), so at 0.9 vdd xmpcas has 0.165 V across it at ss_hot (a scratch
operating point on the extracted lna_top), against 0.249 V at ss_cold, where the headroom row
cas_feed_headroom is stated. It moves vcas and node c, not M1's current, whose S stays 0.074
there. The ideal mirror copies (c, d) replace xmp1, xmpc1, xmpfeed, xmpcf and xmpcas only; the
gate lines' other feeds (xmpch, xmpcv) and the control's copies (xmshs, xmsvs) stay real in them.
