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

A third attempt, later, on a scratch copy of the drawn layout's extraction (where 3.7 um gives
4.221 dB): the low-power RS segment at 3.55 um gave 1.401 mA at tt, over the 1.40 mA row, and
4.189 dB at ss_hot.

## Fix

The low-power RS segment is 3.7 um: 1.380 mA at tt against the row's 1.40 mA. The same 20 samples
at ss_hot with lp high then read 3.989 to 4.459 dB (sigma 0.127 dB) on the stand-in, and 4.08 to
4.47 dB on the drawn layout (`signoff run signoff/cuyvel.toml`).

## Left open

`make yield` (200 samples, drawn layout, high gain): mean 4.226 dB, sigma 0.108 dB, every sample
inside 4.5 dB (highest 4.492 dB), the three-sigma bound at 4.551 dB. The third attempt shows
that the current cannot close it: the whole room left under the 1.40 mA row (3.55 um reaches
1.401 mA) is worth 0.03 dB, against the 0.051 dB needed. What is left is the noise itself: node c's
capacitance (73.7 fF of wiring, 32.8 fF of it between c and s along M1's stripes, and the off
group's 68 fF) or M1's current spread (the replica's mismatch). Listed in signoff/pending
(yield-nf-ss-hot-lp).
