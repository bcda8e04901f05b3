# NF under mismatch at ss_hot with lp high, once the gain step was in

## Failure

`signoff run signoff/cuyvel.toml --only spec`, on the extracted lna_top with the gain step's
devices typed in before they were drawn, failed one row: nf_mismatch_ss_hot_lp, 20 samples from
4.036 to 4.520 dB, sample 13 over the 4.5 dB limit. The nominal NF there was 4.259 dB, against
4.171 dB (mean of 200 samples, 4.17 dB nominal) before the step. Every other row held.

## Cause

One 24-finger group of M2 is off in either gain state, and its source junction and gate overlap
stay on node c (about 68 fF by the synthesis's sweep, doc/notes/budget-off-group-at-c.md); ngspice's
share of M2 in F - 1 at lp high rose from 0.273 to 0.309 in `make budget`. The plan put this cost
at 0.15 to 0.2 dB and stage 7 left 0.03 dB between the three-sigma bound and 4.5 dB.

## Attempts

On a scratch copy of the tree, the same edit in ip/lna_core.sp and in the stand-in extraction,
`signoff sim signoff/cuyvel.toml rf --corner C --at lp=1`:

| change | idd at tt, lp high | NF at ss_hot, lp high |
|---|---|---|
| none | 1.347 mA | 4.259 dB |
| low-power RS segment 3.7 um (was 3.95) | 1.380 mA | 4.206 dB |
| the same and M2 6 : 18 : 18 fingers (24 in all) | 1.356 mA | 4.196 dB |

The smaller M2 raised its current density, lowered node c and with it M1's current (M1's drain
against the replica's), for 0.01 dB: rejected, the drawn 56 fingers stay.

## Fix

The low-power RS segment is 3.7 um: 1.380 mA at tt against the row's 1.40 mA. The same 20 samples
at ss_hot with lp high then read 3.989 to 4.459 dB (sigma 0.127 dB). The 200-sample yield at the
final sizes is in doc/datasheet.md (make yield).
