# Fundamental reduction read a few uV in bins with no line

## Failure

bench/lib/fundamental.ctl, X = (2/T) integral of x exp(-j w t) dt by trapezoids on ngspice's
own time points, read about 3 uV at a 5 MHz bin 15 MHz away from a 0.3 V square LO, where a
window of whole periods should read nothing. In the two-tone run with the mixer at -35 dBm
(extracted core, tt) the bins next to the products read 7.2 to 7.3 uV, and the products
themselves read 174.6 and 201.4 uV.

## Cause

The window's ends, not the uneven steps. The reduction masked the samples outside the window
to zero and summed trapezoids over every step. The step that crosses the window's start then
counted its inside sample over half the whole step, whatever part of the step lay inside. Each
bin gained x(from) (h - 2 (t1 - from)) / T, where h is that step and t1 the first point inside.
That is the node's value there, DC and LO included, times a fraction of a step over the window.

tests/cases/fundamental_leakage.sp shows it: a 0.3 V square LO at 2.39 GHz with 20 ps edges,
through 25 ohm into 1 kohm, sitting at 0.293 V at both ends of the 300 to 500 ns window, with
100 uV at 2.405 GHz in series. It reads the bin at 2.375 GHz (15 MHz from the LO); the analytic
answer is 0. Run with the reduction as it was (`git show 88c591c:bench/lib/fundamental.ctl`):

| grid | 2.375 GHz bin | 100 uV tone |
|---|---|---|
| the benches' steps (tran 2p, at most 2 ps) | 1.764 uV | 101.52 uV, -150.5 deg |
| the same run on a uniform 2 ps grid (`linearize`) | 2.928 uV | |
| steps of at most 0.2 ps | 0.007 uV | |

The deck prints the term above from the run's own first step: 1.764 uV, equal to the
leakage. The uniform grid reads more, not less: there h = 2 ps exactly and t1 = from, so the
term is x h / T = 0.293 V x 2 ps / 200 ns = 2.93 uV. In a scratch run with the LO low (0 V) at
both ends, the old reduction read under 0.001 uV there.

A second, separate leak sat in a test case. tests/cases/iip3_tones.sp wrote its LO period as
418.41 ps, where 1 / 2.39 GHz is 418.41004 ps, so its window held 478 periods less 0.02 ps. In
scratch runs of its sources that leaked 1.0 uV per 0.1 V of LO at 2.375 and 2.405 GHz, the same
with steps of 2 and 0.5 ps and with either reduction. That case now writes the period as
1 / 2.39e9, and tests/volterra.test reads its 100 uV product within 0.1% instead of 2%.

## Fix

The reduction cuts the steps that cross either end at the window, with x interpolated linearly
to the cut, and keeps trapezoids on the steps inside. The same deck now reads:

| grid | 2.375 GHz bin | 100 uV tone |
|---|---|---|
| the benches' steps | 0.0005 uV | 99.998 uV, -150.00 deg |
| the window moved 0.5 ps, both ends inside steps | 0.0006 uV | |
| uniform 2 ps grid | 0.0002 uV | |
| steps of at most 0.2 ps | 0.000001 uV | |

An exact integral of the straight lines between points was tried too. It reads a smooth tone
low by (w h)^2 / 12, 7.6e-5 at 2.4 GHz and 2 ps, where trapezoids on the same points are within
3e-5. It was left out.

tests/fundamental.test checks the reduction on known sines (amplitude to 1e-4, phase to 0.01
deg, twice the mean at 0 Hz), on this deck (the tone to 0.01 uV, the off bin under 0.01 uV on
every grid), and that a window outside the run, empty or reversed gives fundamental_ok = 0.

Figures of the benches at tt (`signoff sim signoff/cuyvel.toml BENCH --corner tt --samples 0`,
extracted core), before and after:

| figure | before | after |
|---|---|---|
| power: idd, id_m1, power | 2.91278 mA, 2.61835 mA, 5.243 mW | 2.91278 mA, 2.61835 mA, 5.24301 mW |
| p1db: gain at -40, -24, -20, -17, -14 dBm | 18.3768, 18.6289, 18.7378, 18.7153, 18.5980 dB | 18.3724, 18.6280, 18.7372, 18.7148, 18.5976 dB |
| p1db: icp1db | -14 dBm (lower bound) | -14 dBm (lower bound) |
| downconvert: gain, IF I, IF Q, IF phase | 18.3768 dB, 9.32546, 9.32525 mV, 90.0003 deg | 18.3724 dB, 9.32531, 9.32525 mV, 90.0002 deg |

The small-signal gain moves by -0.0044 dB, the old end term on v(rfout)'s DC over a 100 ns
window. The two-tone figures in doc/iip3.md were made before the fix; that file gives the
change at -35 dBm.
