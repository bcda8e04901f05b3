# Cuyvel

Cuyvel is a 2.4 GHz low-noise amplifier for the receive path of a SKY130 short-range radio. It is
an inductively degenerated cascode (nfet_01v8 M1 under M2, gate coil Lg, source coil Ls, and a
drain tank of Ld, a MIM capacitor and a poly shunt resistor), biased by a constant-gm beta
multiplier through a replica mirror, and sized by moderate-inversion (EKV) synthesis. It drives the
RF port of a 25% passive quadrature mixer through a MIM coupling capacitor. It draws about 2.6 mA
from 1.8 V (M1 2.3 mA through a 1/16 replica), about 1.35 mA in its low-power setting (pin lp,
1.8 V CMOS, high = low power), and under 0.2 uA with its enable pin en low (1.8 V CMOS, high = on).
Beyond the inverters of en and lp the IP has no logic: its only SystemVerilog is
lna_top's black box (ip/lna_top.v), and there is no digital flow or logic fault in it.
Its datasheet is doc/datasheet.md, and its behavioural model model/lna.va.

```
 bench                 | lna (ip/lna.sp)                                             | bench
                       |                                                             |
 50 ohm port --+-- rfin --Cin*-Lg--Rg--+ g                vdd ---+----+---- Rsh*     |
 (290 K)       |       |               |  +===============+      Ld   Ct*   |        |
              pad      |               +--# lna_core      #      |    |     |        |
            150 fF     |                  # M1, M2        #-- d -+----+-----+--Cc*-rfout --> mixer25
           + ESD diodes|                  # replica, RB   #                          |    (4 x nfet 10/0.15,
                       |                  # const-gm bias #                          |     LO 2.39 GHz, 25%)
                       |                  +====== s ======+                          |
                       |                          Lstrap, Ls                         |
```

lna_top (ip/lna_top.sp) is lna drawn but for its three coils: lna_core (double border) and the
parts marked * (Cin, Ct, Rsh, Cc) with 10 pF of supply decoupling. layout/lna_top.tcl places
lna_core as a subcell, Cin west of it, Ct, Rsh and Cc over its RF half and the decoupling MIMs east,
with rfin on the west edge, rfout on the north edge and s, gate, lg_in and en on the south edge.
The kit's MIM generator draws at most 30 x 30 um, so Cin, Cc and the decoupling are arrays of
units, written unit by unit in the schematic. ip/lna.sp is lna_top with Lg, Ls and Ld and the two
estimates that Magic cannot extract (Rg, 2.05 ohm of gate-strip resistance, and Lstrap, 2 pH of
source strap). layout/lna_core.tcl draws the core from the kit's device generators in Magic, with
the RF half (M1, M2 and the replica inside their arrays) west and the bias half east. Both cells
are clean in DRC (KLayout's deck and Magic's full rules) and match their schematics in LVS
(`signoff run signoff/lna_top.toml`, `signoff run signoff/lna_core.toml`). The coils stay lumped,
as the specification has it.

![lna_top as drawn](doc/plots/lna_top_layout.png)

lna_top measures 256.24 x 99.00 um (25,368 um2), lna_core inside it 157.62 x 94.00 um (14,816 um2), from
`signoff run` of each. The picture is made by `make layout-plot` from build/layout/lna_top.gds;
doc/plots/lna_core_layout.png shows the core alone.

## Results at tt

All figures are from the extracted lna_top (ngspice 45, sky130A, Magic's capacitance extraction
with each device's fingers merged, `make extract`), with lumped Q = 10 coils and the two estimates
of ip/lna.sp. Each was made by the run named beside it. `signoff run` is `signoff run
signoff/cuyvel.toml`, and `sim BENCH` is `signoff sim signoff/cuyvel.toml BENCH --corner tt`.

Both settings are in the table: lp low (full power) and lp high (low power), the second from the
same benches with `at = {lp = 1}`.

| figure | lp low | lp high | specification | run |
|---|---|---|---|---|
| voltage gain at 2.4 GHz, available source voltage to the mixer RF port | 18.42 dB | 18.58 dB | >= 16 dB | signoff run (rf), extracted |
| noise figure at 2.4 GHz | 2.80 dB | 3.40 dB | <= 4.5 dB (stretch 3.2 dB, lp low) | signoff run (rf), extracted |
| S11, worst over 2.40 to 2.48 GHz | -24.8 dB | -19.3 dB | <= -8 dB (stretch -12 dB) | signoff run (rf), extracted |
| input 1 dB compression | -14.4 dBm | > -14 dBm | >= -24 dBm | signoff run (p1db), extracted |
| supply power | 4.63 mW | | <= 10 mW | signoff run (power), extracted |
| supply current (M1 2.31 and 1.21 mA) | 2.57 mA | 1.35 mA | 2.40 to 2.60 mA and 1.10 to 1.40 mA (project rows idd_tt, idd_lp_tt); bias windows 1.5 to 5.0 and 0.6 to 2.5 mA | signoff run (rf), extracted |
| supply current with lp high over lp low | | 0.524 (0.516 to 0.537 over the corners) | 0.40 to 0.60 (project row idd_half_lp) | signoff run (rf), extracted |
| rise of Re Z at d with lp high | | 3.58 dB (3.01 to 3.58) | >= 2 dB (project row load_rise_lp) | signoff run (rf), extracted |
| gain of the whole chain with the mixer switching | 18.40 dB | 18.55 dB | >= 16 dB | signoff run (downconvert), extracted |
| lowest mu, 0.1 to 20 GHz | 1.0006 | 1.0006 | >= 1 | signoff run (stability), extracted |
| start-up after the ramp, worst of three runs | 0.92 us | 1.10 us | <= 10 us | signoff run (startup), extracted |
| supply sensitivity of M1's current, worst corner (ff_cold) | 0.065 (0.084) | 0.038 (0.066) | <= 0.1 at every corner (project rows supply_sensitivity, supply_sensitivity_lp) | signoff run (startup), extracted |
| replica feed PMOS's V_DS at 0.9 vdd, ss_cold | 0.207 V | 0.235 V | >= 0.2 V (project rows feed_headroom, feed_headroom_lp) | signoff run (startup), extracted |
| gain over 20 mismatch samples | 17.95 to 18.62 dB | | >= 16 dB | signoff run (rf, 20 samples), extracted |
| NF over 20 mismatch samples at ss_hot | 3.34 to 3.50 dB | 4.04 to 4.37 dB | <= 4.5 dB (project rows nf_mismatch_ss_hot, nf_mismatch_ss_hot_lp) | signoff run (rf, 20 samples), extracted |
| gain over 20 mismatch samples at ff_hot | 16.97 to 17.49 dB | 16.97 to 17.76 dB | >= 16 dB (project rows gain_mismatch_ff_hot, gain_mismatch_ff_hot_lp) | signoff run (rf, 20 samples), extracted |
| S11 over 20 mismatch samples at ff_hot | -22.6 to -21.8 dB | -17.5 to -16.6 dB | <= -8 dB (project rows s11_mismatch_ff_hot, s11_mismatch_ff_hot_lp) | signoff run (rf, 20 samples), extracted |
| model's gain against the transistors' | 0.07 dB | 0.07 dB | <= 1 dB | signoff run (model), model against extracted |
| supply current with en low, worst corner (ff_hot) | 0.097 uA | 0.19 uA | <= 1 uA (project rows idd_pd, idd_pd_lp) | signoff run (mode), extracted |
| wake-up after en rises, worst corner (ss_cold) | 1.42 us | 1.68 us | <= 2 us (project rows wake, wake_lp) | signoff run (mode), extracted |
| settling after lp changes with en high, worst corner (ss_hot) | 0.43 us | | <= 2 us (project row lp_settle) | signoff run (mode), extracted |
| farthest bias net from its rail with en low, worst corner (ff_hot) | 0.0012 mV | 0.0012 mV | <= 50 mV (project rows pd_float, pd_float_lp) | signoff run (mode), extracted |
| area of lna_top (all but the coils), and of lna_core inside it | 25,368 um2 (256.24 x 99.00 um); 14,816 um2 | | (design figure) | `signoff run signoff/lna_top.toml`, `signoff run signoff/lna_core.toml` |
| M1's current on lna_top alone, ideal coils outside | 2.38 mA (1.72 to 3.26 mA over the corners) | | 1.5 to 5.0 mA (project row top_bias) | `signoff run signoff/lna_top.toml`, extracted |
| M1's current on the core alone | 2.38 mA (1.72 mA at ss_cold, 0.22 mA over the 1.5 mA floor) | | 1.5 to 5.0 mA | `signoff run signoff/lna_core.toml` (core), extracted |

The same benches at the other corners (extracted, from the same `signoff run`), lp low:

| corner | gain (dB) | NF (dB) | S11 (dB) | idd (mA) | mu min | settle (us) | S | downconvert gain (dB) | icp1db (dBm) | model gain error (dB) | idd with en low (uA) | wake (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 18.42 | 2.80 | -24.8 | 2.57 | 1.0006 | 0.92 | 0.065 | 18.40 | -14.4 | 0.07 | 0.0011 | 0.91 |
| ss, 1.62 V, -40 C | 19.08 | 2.37 | -23.7 | 1.89 | 1.0007 | 1.39 | 0.080 | 19.09 | -16.8 | 0.12 | 0.0007 | 1.42 |
| ss, 1.62 V, 85 C | 18.78 | 3.39 | -23.3 | 2.47 | 1.0007 | 1.32 | 0.076 | 18.76 | -14.5 | 0.11 | 0.0022 | 1.13 |
| ff, 1.98 V, -40 C | 17.53 | 2.14 | -24.0 | 2.67 | 1.0004 | 0.72 | 0.084 | 17.51 | > -14 | 0.02 | 0.0007 | 0.76 |
| ff, 1.98 V, 85 C | 17.33 | 3.13 | -22.3 | 3.48 | 1.0004 | 0.74 | 0.070 | 17.30 | > -14 | 0.02 | 0.097 | 0.67 |

and lp high:

| corner | gain (dB) | NF (dB) | S11 (dB) | idd ratio to lp low | load rise (dB) | mu min | settle (us) | S | downconvert gain (dB) | icp1db (dBm) | model gain error (dB) | idd with en low (uA) | wake (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 18.58 | 3.40 | -19.3 | 0.524 | 3.58 | 1.0006 | 1.10 | 0.038 | 18.55 | > -14 | 0.07 | 0.0016 | 1.09 |
| ss, 1.62 V, -40 C | 19.03 | 2.94 | -20.6 | 0.531 | 3.33 | 1.0008 | 1.60 | 0.038 | 19.05 | > -14 | 0.15 | 0.0007 | 1.68 |
| ss, 1.62 V, 85 C | 18.45 | 4.17 | -18.2 | 0.537 | 3.01 | 1.0008 | 1.42 | 0.029 | 18.44 | > -14 | 0.13 | 0.0031 | 1.40 |
| ff, 1.98 V, -40 C | 17.72 | 2.53 | -18.7 | 0.516 | 3.12 | 1.0005 | 0.84 | 0.066 | 17.69 | > -14 | 0.02 | 0.0008 | 0.88 |
| ff, 1.98 V, 85 C | 17.48 | 3.70 | -17.1 | 0.522 | 3.09 | 1.0005 | 0.83 | 0.049 | 17.44 | > -14 | 0.01 | 0.19 | 0.81 |

The gain spread over the corners is 1.75 dB with lp low and 1.55 dB with lp high, against 3 dB.
The tightest low-power row is the noise figure at ss_hot, 4.17 dB against 4.5 dB (4.04 to
4.37 dB over its 20 mismatch samples): M2's share roughly doubles at half current
(doc/error_budget.md). The lowest mu sits at the ends of the
0.1 to 20 GHz range, where the DC-blocked RF port is nearly reactive and S12 S21 is tiny, so mu
tends to 1/|S22|. The stability bench therefore also prints the lowest mu over 0.5 to 6 GHz (1.016
to 1.027 over the corners and settings, at 0.5 GHz) and mu at 2.4 GHz (1.61 to 3.80). Where the
gain does not fall 1 dB below its -40 dBm value by -14 dBm, the highest level the p1db bench can
run, -14 dBm is printed as a lower bound (signoff/pending, p1db-upper-levels).

Under mismatch at the worst corner of each figure, 200 fixed-seed samples each (`make yield`,
extracted lna_top; the table is in doc/datasheet.md, section Yield under mismatch at the worst
corners):

| setting, corner, figure | mean | sigma | mean -/+ 3 sigma | limit | samples outside |
|---|---|---|---|---|---|
| lp low, ss_hot, NF | 3.394 dB | 0.051 dB | 3.546 dB | <= 4.5 dB | none |
| lp high, ss_hot, NF | 4.171 dB | 0.099 dB | 4.468 dB | <= 4.5 dB | none |
| lp low, ff_hot, gain | 17.331 dB | 0.168 dB | 16.828 dB | >= 16 dB | none |
| lp high, ff_hot, gain | 17.489 dB | 0.251 dB | 16.737 dB | >= 16 dB | none |
| lp low, ff_hot, S11 | -22.32 dB | 0.27 dB | -21.51 dB | <= -8 dB | none |
| lp high, ff_hot, S11 | -17.09 dB | 0.30 dB | -16.20 dB | <= -8 dB | none |

The noise figure with lp high at ss_hot keeps 0.03 dB between its three-sigma bound and 4.5 dB.

The low-power setting cuts the constant-gm reference's unit current to about 0.52 with a second
RS segment (shorted by a 20/0.15 um NMOS while lp is low), keeps node c in place with a second Rc segment, and
lifts the load from 160 to 340 ohm (`make budget`) by opening Rsh's second segment from vdd with a 60/0.15 um PMOS
(doc/datasheet.md, section Low-power setting; doc/design_review.rst, R18 to R20). One pair of coils
serves both settings.

M1's current was cut from 2.62 to 2.31 mA by a 1/32 replica and a longer RS; the replica is now
1/16 (M1 64 fingers, M1r 4, M2 32, M2r 2) with a feed of four PMOS units, which halved the
replica's share of the current's variance (doc/notes/replica-mismatch.md), and the 4x side's
cascode is 160/1 um, which brought M1's supply sensitivity under 0.1 at every corner
(doc/notes/bias-supply-sensitivity-split.md, `make supply-split`). The synthesis at 2.3 mA on the drawn lna_top gives W 265.5 um, Ls 0.44 nH
and Lg 11.3 nH, and Lg and Ls were centred on the extracted lna_top at 10.5 and 0.51 nH, the tank on
it with Ct 23.45 um square and Rsh 162 ohm, now 160 ohm as two segments (doc/error_budget.md, doc/notes/lna-top-match-detune.md). The crossed corners (slow and
cold at high supply, fast and hot at low supply, passives against transistors) are in
doc/design_review.rst, run by `make crossings`. The supply ramp at tt is in doc/plots/startup_tt.png
(`make plots`). With en low every bias net is clamped to its rail, and a wake-up from en rising
settles like a start-up (doc/datasheet.md, section Power-down, with the wake-up at tt). The noise,
match and gain budget against the synthesis is in doc/error_budget.md,
with the extracted block's wiring and M2's share, and the design review in doc/design_review.rst.

## Behavioural model

model/lna.va is a Verilog-A model of lna for OpenVAF, continuous-time only. It holds a series R, L,
C input branch that reproduces Zin near 2.4 GHz, a drain current g1 v + g3 v^3 driven by the voltage
across that C (v = i_in / (j w cin), which stands for M1's V_GS) into an internal drain node, an
output pi network (the tank rd, ld, cd at the drain, cc in series to rfout, co at rfout), and the
equivalent input noise as a series voltage and a parallel current source. g1 comes from the drawn
core alone: lna_core (reached through the extracted lna_top, whose other parts are held at AC
ground) with its gate driven by a current, its source through Lstrap and Ls and its
drain held at vdd, g1 = abs(beta) w cin from its current gain beta = i_d / i_g at 2.4 GHz. The
output network comes from lna's impedances between d and rfout, so no parameter comes from a gain
of lna, and gain_error_db is a prediction. g3 maps the whole amplifier's Volterra intercept into
the port's R and C (Taylor coefficients of M1 and M2) onto the model's control. The `model` bench
fits every parameter at the corner from transistor runs of the extracted lna_top, compiles the model
in its run folder and runs it with the rf bench's source, pad and port:

| figure at tt | transistors, lp low (extracted) | model, lp low | transistors, lp high (extracted) | model, lp high |
|---|---|---|---|---|
| gain at 2.4 GHz | 18.42 dB | 18.35 dB | 18.58 dB | 18.51 dB |
| NF at 2.4 GHz | 2.80 dB | 2.80 dB | 3.40 dB | 3.38 dB |
| S11, worst over 2.40 to 2.48 GHz | -24.8 dB | -25.2 dB | -19.3 dB | -19.3 dB |

Every column is from `signoff run` (model bench) at tt; the model is fitted anew in each setting.
Over the five corners the model's gain lies 0.02 to 0.12 dB below the transistors' with lp low
and 0.01 to 0.15 dB with lp high. A copy of the model with its control taken across the
wrong element misses the row by 10 dB (doc/design_review.rst, R16). The model's IIP3 is Volterra's
(-3.5 dBm at tt, -6.2 dBm at ss_cold), 1.4 to 3.9 dB above the two-tone transients into the port's R
and C (doc/iip3.md). The figure with the mixer switching is a system figure and is left out. The
fitted parameters at each corner are in doc/datasheet.md.

## Commands

    make          # synthesis at tt, the drawn core, then every bench at tt through signoff sim (four side by side), then the figures
    make test     # the project's tests: make unit, the drawn core, then signoff run on each configuration, then signoff/pending

`make` runs the tt benches side by side (TT_JOBS, 4 by default), each in its run folder build/sim/BENCH with its
log beside it, prints the time taken and fails if any bench fails. `make unit` runs the project's own tests (synthesis, measurement code, deck runner, finger merge),
`make layout` draws the core and lna_top into build/layout/, `make lef` writes lna_top's LEF abstract
(build/lef/lna_top.lef, Magic's `lef write -hide`, judged by the lef check of `signoff run
signoff/lna_top.toml`), `make extract` extracts both with
`signoff extract` and merges their fingers (build/extracted/), `make synth` runs the synthesis at all
five corners (writes synth/results.txt; it reads the extracted lna_top's wiring, so it needs `make
extract`), `make budget` the synthesis model against ngspice at the built sizes in both settings, `make crossings` the
crossed corners (build/crossings/table.md), `make iip3` the two-tone IIP3 by Volterra series against
transients (doc/iip3.md), `make curves` the datasheet's curves, `make datasheet` refreshes the
datasheet's tables from the last `signoff run signoff/cuyvel.toml`, `make plots` draws the start-up
and wake-up plots, `make layout-plot` the layout picture and `make lock` copies the locked rows from the shared
lock folder. `make s2p` writes
Touchstone files of lna at the five corners in both settings from the extracted lna_top into
build/s2p/, lna_CORNER.s2p with lp low and lna_CORNER_lp.s2p with lp high, each headed by its
setting (port 1 the 50 ohm input port with the pad and ESD inside, port 2 the mixer RF port, 50 ohm,
0.1 to 20 GHz). ip/lna_top.v is lna_top's Verilog black box for a chip's top-level netlist, checked
against ip/lna_top.sp's ports by tests/blackbox.test. `make yield` runs the rf bench with
YIELD_SAMPLES (200) mismatch samples at ss_hot and ff_hot in both settings on the extracted lna_top,
one `signoff sim` after another, and bench/lib/yield.tcl (tested by tests/yield.test) reduces them
into build/yield/table.md, which `make datasheet-yield` copies into the datasheet.
`make supply-split` takes M1's supply sensitivity apart into its terms (the tank's supply, I_b, the
lp inverter, the feed and the replica) on analysis copies of the schematic core with ammeters and
ideal elements, at the five corners in both settings, into build/supply_split/table.md
(doc/notes/bias-supply-sensitivity-split.md).
The crossings, IIP3, curves, datasheet, s2p, yield, datasheet-yield and supply-split targets are not part of CI.

## Tools

The project needs ngspice (45), tclsh 8.6 with tcllib, GNU make, Magic (8.3), netgen, KLayout, OpenVAF,
the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`).
`make test` runs `signoff run signoff/lna_core.toml` (the drawn core: DRC, LVS, extraction, its own
bias row and the layout fault), `signoff run signoff/lna_top.toml` (the drawn block: DRC, LVS,
LEF, extraction and its bias row) and `signoff run signoff/cuyvel.toml`, which simulates every bench
on the extracted lna_top at the five corners of the specification and the mismatch samples and judges
each figure against the locked rows. The last line of each run is its verdict, and only SIGNOFF
PASS is signed off. signoff/pending lists what is still open, which CI prints after the runs: today
the p1db bench's top level, a limit of ngspice's diode model, with the compression point
printed as a lower bound where it meets its row. gnuplot is needed for `make plots`, `make curves` and `make iip3` only, and they install it
where they can; the layout picture needs KLayout's Python module (`PYTHON_EXE`). The model bench
compiles model/lna.va with OpenVAF, the symbol test netlists ip/lna.sym with xschem (3.4), and the black box test reads ip/lna_top.v with Yosys.

## Folders

| folder | contents |
|---|---|
| ip/ | the IP: lna (top: lna_top and the coils), lna_top (the drawn block's schematic), lna_core (the drawn core's schematic), coil (lumped Q = 10 coil), lna.sym, lna's xschem symbol (checked against the .subckt line by tests/symbol.test), and lna_top.v, lna_top's Verilog black box (checked by tests/blackbox.test) |
| model/ | the Verilog-A model and its fitting procedures |
| layout/ | Magic scripts of lna_top and lna_core (top, RF half, bias half), lna_top's LEF, the finger merge, the layout picture |
| synth/ | moderate-inversion synthesis in Tcl, its kit sweeps and results |
| bench/ | ngspice benches and the rf command bench, bench/parts (pad and ESD, mixer, LO), bench/lib (reductions, deck runner) |
| signoff/ | sign-off configurations (cuyvel, lna_top, lna_core), locked rows, pending list; crossings, curves and iip3 hold the configurations of runs outside CI |
| tests/ | unit tests, tests/cases (inputs written here), tests/faults (planted faults) |
| doc/ | datasheet, design review, error budget, IIP3, design notes, plots |
