# Cuyvel

Cuyvel is a 2.4 GHz low-noise amplifier for the receive path of a SKY130 short-range radio. It is
an inductively degenerated cascode (nfet_01v8 M1 under M2, gate coil Lg, source coil Ls, and a
drain tank of Ld, a MIM capacitor and a poly shunt resistor), biased by a constant-gm beta
multiplier through a replica mirror, and sized by moderate-inversion (EKV) synthesis. It drives the
RF port of a 25% passive quadrature mixer through a MIM coupling capacitor. It draws about 2.9 mA
from 1.8 V. The IP has no logic: there is no SystemVerilog, digital flow or logic fault in it.

```
 bench                 | lna (ip/lna.sp)                                             | bench
                       |                                                             |
 50 ohm port --+-- rfin --Cin--Lg--Rg--+ g                vdd ---+----+---- Rsh      |
 (290 K)       |       |               |  +---------------+      Ld   Ct    |        |
              pad      |               +--| lna_core      |      |    |     |        |
            150 fF     |                  | M1, M2        |-- d -+----+-----+--Cc--rfout --> mixer25
           + ESD diodes|                  | replica, RB   |                          |    (4 x nfet 10/0.15,
                       |                  | const-gm bias |                          |     LO 2.39 GHz, 25%)
                       |                  +------ s ------+                          |
                       |                          Ls                                 |
```

## Results at tt

All figures are from the schematic (ngspice 45, sky130A, estimated wire loads; the core is not drawn
yet), each made by the run named beside it. `signoff sim signoff/cuyvel.toml BENCH --corner tt`
is written `sim BENCH` below.

| figure | value | specification | run |
|---|---|---|---|
| voltage gain at 2.4 GHz, available source voltage to the mixer RF port | 18.68 dB | >= 16 dB | sim rf |
| noise figure at 2.4 GHz | 2.62 dB | <= 4.5 dB (stretch 3.2 dB) | sim rf |
| S11, worst over 2.40 to 2.48 GHz | -24.4 dB | <= -8 dB (stretch -12 dB) | sim rf |
| input 1 dB compression | > -14 dBm (lower bound) | >= -24 dBm | sim p1db |
| supply power | 5.26 mW | <= 10 mW | sim power |
| supply current | 2.92 mA | 1.5 to 5.0 mA | sim rf |
| gain of the whole chain with the mixer switching | 18.67 dB | >= 16 dB | sim downconvert |
| lowest mu, 0.1 to 20 GHz | 1.0007 | >= 1 | sim stability |
| start-up after the ramp, worst of three runs | 0.57 us | <= 10 us | sim startup |
| supply sensitivity of M1's current | 0.056 | <= 0.1 (design target) | sim startup |
| gain over 20 mismatch samples | 18.22 to 19.06 dB | >= 16 dB | sim rf (20 samples) |

The same benches at the other corners (schematic, one `signoff sim` run per bench and corner):

| corner | gain (dB) | NF (dB) | S11 (dB) | idd (mA) | mu min | settle (us) | downconvert gain (dB) |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 18.68 | 2.62 | -24.4 | 2.92 | 1.0007 | 0.57 | 18.67 |
| ss, 1.62 V, -40 C | 19.27 | 2.23 | -23.3 | 2.11 | 1.0008 | 1.25 | 19.28 |
| ss, 1.62 V, 85 C | 19.03 | 3.21 | -24.8 | 2.76 | 1.0008 | 1.02 | 19.01 |
| ff, 1.98 V, -40 C | 17.91 | 1.98 | -25.5 | 3.05 | 1.0005 | 0.59 | 17.89 |
| ff, 1.98 V, 85 C | 17.76 | 2.90 | -23.8 | 4.03 | 1.0005 | 0.62 | 17.74 |

The lowest mu sits at the ends of the 0.1 to 20 GHz range, where the DC-blocked RF port is nearly
reactive and S12 S21 is tiny, so mu tends to 1/|S22| (|S22| = 0.9993 at 0.1 GHz). The plan's budget of
mu >= 1.1 at tt therefore holds only from 0.91 to 6.6 GHz; at 2.4 GHz mu is 2.87 (the
stability bench's S-parameters at tt, from its sparameters.txt by a one-off script that is not
part of the project).

The supply ramp at tt is in doc/plots/startup_tt.png (`make plots`). The noise, match and gain
budget against the synthesis is in doc/error_budget.md, and the design review in
doc/design_review.rst.

## Commands

    make          # synthesis at tt, then every bench at tt through signoff sim, then the figures
    make test     # the project's tests: make unit, then signoff run on each configuration, then signoff/pending

`make unit` runs the project's own tests (synthesis, measurement code), `make synth` the synthesis at
all five corners (writes synth/results.txt), `make budget` the error budget's two runs, `make plots`
the start-up plot and `make lock` copies the locked rows from the shared lock folder.

## Tools

The project needs ngspice (45), tclsh 8.6 with tcllib, GNU make, the sky130A kit under `PDK_ROOT`,
and `signoff`, the project's sign-off command (`signoff help`). `make test` runs `signoff run
signoff/cuyvel.toml`, which simulates every bench at the five corners of the specification and the
mismatch samples and judges each figure against the locked rows. Its last line is the verdict, and
only SIGNOFF PASS is signed off. Until the items in signoff/pending are done the run ends SIGNOFF
OPEN. gnuplot is needed for `make plots` only.

## Folders

| folder | contents |
|---|---|
| ip/ | the IP: lna (top), lna_core (the core to be drawn), coil (lumped Q = 10 coil) |
| synth/ | moderate-inversion synthesis in Tcl, its kit sweeps and results |
| bench/ | ngspice benches, bench/parts (pad and ESD, mixer, LO), bench/lib (reductions) |
| signoff/ | sign-off configuration, locked rows, pending list |
| tests/ | unit tests, tests/cases (inputs written here), tests/faults (planted faults) |
| doc/ | design review, error budget, design notes, plots |
