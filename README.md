# Cuyvel

Cuyvel is a 2.4 GHz low-noise amplifier for the receive path of a SKY130 short-range radio. It is
an inductively degenerated cascode (nfet_01v8 M1 under M2, gate coil Lg, source coil Ls, and a
drain tank of Ld, a MIM capacitor and a poly shunt resistor), biased by a constant-gm beta
multiplier through a replica mirror, and sized by moderate-inversion (EKV) synthesis. It drives the
RF port of a 25% passive quadrature mixer through a MIM coupling capacitor. It draws about 2.9 mA
from 1.8 V. The IP has no logic: there is no SystemVerilog, digital flow or logic fault in it.
Its datasheet is doc/datasheet.md, and its behavioural model model/lna.va.

```
 bench                 | lna (ip/lna.sp)                                             | bench
                       |                                                             |
 50 ohm port --+-- rfin --Cin--Lg--Rg--+ g                vdd ---+----+---- Rsh      |
 (290 K)       |       |               |  +===============+      Ld   Ct    |        |
              pad      |               +--# lna_core      #      |    |     |        |
            150 fF     |                  # M1, M2        #-- d -+----+-----+--Cc--rfout --> mixer25
           + ESD diodes|                  # replica, RB   #                          |    (4 x nfet 10/0.15,
                       |                  # const-gm bias #                          |     LO 2.39 GHz, 25%)
                       |                  +====== s ======+                          |
                       |                          Lstrap, Ls                         |
```

lna_core (double border) is drawn: layout/lna_core.tcl places the kit's device generators in Magic,
with the RF half (M1, M2 and the replica inside their arrays) west and the bias half east. It is
clean in DRC (KLayout's deck and Magic's full rules) and matches its schematic in LVS. Everything
else in lna stays schematic with lumped coils, as the specification has it.

![lna_core as drawn](doc/plots/lna_core_layout.png)

The picture is made by `make layout-plot` from build/layout/lna_core.gds (166 x 94 um, 15,583 um2).

## Results at tt

All figures are from the extracted core (ngspice 45, sky130A, Magic's capacitance extraction with
each device's fingers merged, `make extract`), with lumped Q = 10 coils and estimated wire loads on
lna's own nets. Each was made by the run named beside it. `signoff run` is `signoff run
signoff/cuyvel.toml` on a clean clone, and `sim BENCH` is `signoff sim signoff/cuyvel.toml BENCH
--corner tt`.

| figure | value | specification | run |
|---|---|---|---|
| voltage gain at 2.4 GHz, available source voltage to the mixer RF port | 18.39 dB | >= 16 dB | signoff run (rf), extracted |
| noise figure at 2.4 GHz | 2.72 dB | <= 4.5 dB (stretch 3.2 dB) | signoff run (rf), extracted |
| S11, worst over 2.40 to 2.48 GHz | -24.9 dB | <= -8 dB (stretch -12 dB) | signoff run (rf), extracted |
| input 1 dB compression | > -14 dBm (lower bound) | >= -24 dBm | signoff run (p1db), extracted |
| supply power | 5.24 mW | <= 10 mW | signoff run (power), extracted |
| supply current | 2.91 mA | 1.5 to 5.0 mA | signoff run (rf), extracted |
| gain of the whole chain with the mixer switching | 18.38 dB | >= 16 dB | signoff run (downconvert), extracted |
| lowest mu, 0.1 to 20 GHz | 1.0007 | >= 1 | signoff run (stability), extracted |
| lowest mu, 0.5 to 6 GHz, and mu at 2.4 GHz | 1.020, 2.63 | (design figures) | signoff run (stability), extracted |
| start-up after the ramp, worst of three runs | 0.78 us | <= 10 us | signoff run (startup), extracted |
| supply sensitivity of M1's current | 0.056 | <= 0.1 (design target) | signoff run (startup), extracted |
| gain over 20 mismatch samples | 18.18 to 18.83 dB | >= 16 dB | signoff run (rf, 20 samples), extracted |
| M1's current on the core alone | 2.72 mA | 1.5 to 5.0 mA | `signoff run signoff/lna_core.toml` (core), extracted |

The same benches at the other corners (extracted, from the same `signoff run`):

| corner | gain (dB) | NF (dB) | S11 (dB) | idd (mA) | mu min | settle (us) | downconvert gain (dB) |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 18.39 | 2.72 | -24.9 | 2.91 | 1.0007 | 0.78 | 18.38 |
| ss, 1.62 V, -40 C | 19.04 | 2.33 | -25.0 | 2.11 | 1.0008 | 1.32 | 19.05 |
| ss, 1.62 V, 85 C | 18.75 | 3.36 | -24.7 | 2.76 | 1.0008 | 1.46 | 18.73 |
| ff, 1.98 V, -40 C | 17.56 | 2.03 | -23.0 | 3.03 | 1.0005 | 0.64 | 17.54 |
| ff, 1.98 V, 85 C | 17.41 | 2.99 | -21.6 | 4.01 | 1.0005 | 0.79 | 17.39 |

The gain spread over the corners is 1.63 dB against 3 dB. The lowest mu sits at the ends of the
0.1 to 20 GHz range, where the DC-blocked RF port is nearly reactive and S12 S21 is tiny, so mu
tends to 1/|S22|. The stability bench therefore also prints the lowest mu over 0.5 to 6 GHz (1.016
to 1.025 over the corners, at 0.5 GHz) and mu at 2.4 GHz (2.12 to 3.70).

The extracted core lost 0.8 dB of gain and 23 dB of S11 margin against the schematic before Lg, Ls
and Rsh were re-centred on it (doc/notes/extracted-match-detune.md). The crossed corners (slow and
cold at high supply, fast and hot at low supply, passives against transistors) are in
doc/design_review.rst, run by `make crossings`. The supply ramp at tt is in doc/plots/startup_tt.png
(`make plots`). The noise, match and gain budget against the synthesis is in doc/error_budget.md,
with the extracted core's wiring and M2's share, and the design review in doc/design_review.rst.

## Behavioural model

model/lna.va is a Verilog-A model of lna for OpenVAF, continuous-time only. It holds a series R, L,
C input branch that reproduces Zin near 2.4 GHz, a transconductance g1 v + g3 v^3 driven by the
voltage across that C, the output tank as the port sees it (R, L and C in parallel), and the
equivalent input noise as a series voltage and a parallel current source. The `model` bench fits
every parameter at the corner from transistor runs of the extracted core, compiles the model in its
run folder and runs it with the rf bench's source, pad and port:

| figure at tt | transistors (extracted) | model |
|---|---|---|
| gain at 2.4 GHz | 18.39 dB | 18.39 dB |
| NF at 2.4 GHz | 2.72 dB | 2.73 dB |
| S11, worst over 2.40 to 2.48 GHz | -24.9 dB | -25.0 dB |

Both columns are from `sim model` at tt. g1 is fitted to the transistors' gain, so gain_error_db is
0 at every corner and model_gain shows that the fitting chain runs, not that the model predicts; a
circuit slip moves both (doc/design_review.rst, planted faults). g3 comes from the gain at -24 dBm
against -40 dBm with the mixer switching. It is positive (the gain expands there), and the IIP3 it
implies (-9.1 to -6.3 dBm over the corners) is compared with the two-tone runs in doc/iip3.md. The
fitted parameters at each corner are in doc/datasheet.md.

## Commands

    make          # synthesis at tt, the drawn core, then every bench at tt through signoff sim, then the figures
    make test     # the project's tests: make unit, the drawn core, then signoff run on each configuration, then signoff/pending

`make unit` runs the project's own tests (synthesis, measurement code, deck runner, finger merge),
`make layout` draws the core into build/layout/lna_core.gds, `make extract` extracts it with
`signoff extract` and merges its fingers (build/extracted/), `make synth` runs the synthesis at all
five corners (writes synth/results.txt), `make budget` the error budget's runs, `make crossings` the
crossed corners (build/crossings/table.md), `make iip3` the two-tone IIP3 by Volterra series against
transients (doc/iip3.md), `make curves` the datasheet's curves, `make datasheet` refreshes the
datasheet's tables from the last `signoff run signoff/cuyvel.toml`, `make plots` draws the start-up
plot, `make layout-plot` the layout picture and `make lock` copies the locked rows from the shared
lock folder. The crossings, IIP3, curves and datasheet targets are not part of CI.

## Tools

The project needs ngspice (45), tclsh 8.6 with tcllib, GNU make, Magic (8.3), netgen, KLayout, OpenVAF,
the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`).
`make test` runs `signoff run signoff/lna_core.toml` (the drawn core: DRC, LVS, extraction, its own
bias row and the layout fault) and `signoff run signoff/cuyvel.toml`, which simulates every bench
on the extracted core at the five corners of the specification and the mismatch samples and judges
each figure against the locked rows. The last line of each run is its verdict, and only SIGNOFF
PASS is signed off. signoff/pending lists what is still open, which CI prints after the runs: today
only the p1db bench's top level, a limit of ngspice's diode model, with the compression point
printed as a lower bound that meets its row. gnuplot is needed for `make plots`, `make curves` and `make iip3` only, and they install it
where they can; the layout picture needs KLayout's Python module (`PYTHON_EXE`). The model bench
compiles model/lna.va with OpenVAF.

## Folders

| folder | contents |
|---|---|
| ip/ | the IP: lna (top), lna_core (the drawn core's schematic), coil (lumped Q = 10 coil) |
| model/ | the Verilog-A model and its fitting procedures |
| layout/ | Magic script of lna_core (top, RF half, bias half), the finger merge, the layout picture |
| synth/ | moderate-inversion synthesis in Tcl, its kit sweeps and results |
| bench/ | ngspice benches and the rf command bench, bench/parts (pad and ESD, mixer, LO), bench/lib (reductions, deck runner) |
| signoff/ | sign-off configurations (cuyvel, lna_core), locked rows, pending list; crossings, curves and iip3 hold the configurations of runs outside CI |
| tests/ | unit tests, tests/cases (inputs written here), tests/faults (planted faults) |
| doc/ | datasheet, design review, error budget, IIP3, design notes, plots |
