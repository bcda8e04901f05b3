# Error budget at tt

The input stage is M1 at 344 um (80 fingers of 4.3 um, L 0.15 um) under cascode M2, with Lg 9.87 nH,
Ls 0.53 nH, a 1.44 ohm gate-resistance estimate, and Rsh 261 ohm across the tank (113.5 ohm in all at
the tank with Ld and the mixer's stand-in). M1's width comes from the synthesis at tt, and Lg and Ls
were re-centred on the schematic (see the design note on input match and gain). This page compares
what the synthesis model predicts at exactly this design point with what ngspice gives for the
schematic, for noise figure, input impedance and gain, and says where each difference comes from.

## Runs

| label | source | what was run |
|---|---|---|
| model | synthesis model | `noise::analyse` of synth/noise.tcl at W 344 um, Ls 0.53 nH, Lg 9.87 nH, rgate 1.44 ohm, cwire 40 fF, load 113.5 ohm, I_D 2.5 mA, kit Cgs, with n, Ispec and the ESD capacitance from build/synth/tt/sweep.dat (driver below) |
| model B to E | synthesis model | the same call with one more of the schematic's quantities put in at each step |
| schematic | ngspice, schematic | the .noise deck below at tt (27 C, 1.80 V, typical res and cap) |
| device | ngspice, schematic | M1 alone (W 344 um, nf 80) at the schematic's bias, V_GS 0.758 V and V_DS 0.327 V, gate current at 2.4 GHz with source, drain or body driven; M2 alone at its bias with its source driven |

The sizing itself was made by `tclsh synth/synth.tcl -cgs kit tt` (the `tt kit` row of
synth/results.txt). With the schematic's own inputs (`-rgate 1.26 -cwire 40e-15 -load 135 -cgs kit`)
the same script moves to W 738 um, which loses on the schematic. That case has a design note of its
own (synthesis at the real load).

The deck uses a noiseless 50 ohm source and computes the source's share for 290 K directly, since a
resistor's temp= in ngspice acts as an offset. NF = 10 log10(1 + N_out / N_source), with N_source =
4 k 290 K 50 ohm |V_rfout / V_open|^2. The per-device contributions are in the noise1 plot only when
.noise is given its points-per-summary argument. MOSFETs then appear as `onoise.m.<name>` with their
generators as suffixes (`.id`, `.1overf`, `.rbpb`, ...), and resistors and diodes as
`onoise_r.<name>` and `onoise_d.<name>` with `_thermal` and `_1overf` parts. The device totals add up
to onoise_spectrum.

## Noise figure

Shares of F - 1, each term's output noise over the source's share at 290 K:

| term | model | schematic | why they differ |
|---|---|---|---|
| Rs (50 ohm at 290 K) | 1 | 1 | reference of both |
| Lg loss (14.9 ohm) | 0.328 | 0.346 | same resistor. The schematic's transfer from the series branch also carries the 60 fF Cin-Lg wire estimate and the 74 fF gate-bulk capacitance |
| Ls loss (0.80 ohm) | 0.017 | 0.011 | the model drives the source node with n gm, n = 1.58. With the kit's 1 + gmbs/gm = 1.19 the model gives 0.009 |
| M1 | 0.141 (channel 0.118, induced gate 0.023) | 0.209 (drain thermal 0.180, flicker 0.011, substrate resistors 0.018) | the model's channel conductance is the long-channel EKV form, about 0.92 gm at i_F 0.93. The kit's card (tnoimod = 1) gives the 0.15 um device about 1.5 times that, plus flicker still visible at 2.4 GHz and the body-resistor network. M1 also runs 2.63 mA, not 2.5 mA |
| M2 | none | 0.131 | the model's cascode is noiseless. M2's channel noise reaches the output through the 0.44 pF at node c |
| Rsh | none | 0.042 | the model's load is noiseless |
| Ld loss | none | 0.024 | as Rsh |
| RB (30 kohm) | none | 0.014 | not in the model |
| gate resistance (1.44 ohm) | 0.032 | 0.031 | same resistor, same transfer as Lg |
| bias (mirror, beta multiplier, cascode line) | none | 0.001 | not in the model |
| pad and ESD diodes | none | 0.000 (2e-9) | the junctions carry no current, so only their capacitance matters. Both sides hold it |
| total F - 1 | 0.518 | 0.808 | |
| NF | 1.81 dB | 2.57 dB | |

Of the 0.29 of F - 1 between the two, M2 (0.13), M1's excess noise (0.07) and the load (0.07) make up
nearly all. The terms that both sides model (Lg, Ls, gate resistance) agree within 0.02. At ss 85 C
the schematic gives 3.16 dB, with Lg 0.42, M1 0.30 and M2 0.21 of F - 1.

## Input impedance at 2.40 GHz

The model's match at this point is poor because its input network differs from the schematic's. Each
step below puts one of the schematic's quantities into the model. The values come from the device
runs:

| step | change | Zin (ohm) | S11 (dB) |
|---|---|---|---|
| A | model at the schematic's sizes | 37.8 - j36.1 | -7.9 |
| B | + M1's gate-bulk capacitance, 74 fF, added to cwire (114 fF) | 38.3 - j15.0 | -13.5 |
| C | + gm 37.3 mS, Cgs 259 fF and Cgd 86 fF at V_DS 0.33 V (the sweep is at 0.9 V) | 39.0 - j11.6 | -15.0 |
| D | + body effect, n = 1 + gmbs/gm = 1.19 in place of 1.58 | 39.7 - j9.2 | -16.3 |
| E | + M2's real input, 38.8 mS and 0.44 pF at node c in place of n gm and Cgs | 44.8 - j4.6 | -22.7 |
| schematic | | 47.2 - j3.9 | -26.1 |
| schematic without the 60 fF Cin-Lg estimate | | 45.9 - j1.8 | |

The gate-bulk capacitance is the largest item: the model has no Cgb, and at moderate inversion the
kit's M1 puts 74 fF from gate to bulk beside its 259 fF of Cgs. It is why Lg had to fall from the
synthesis's 13.36 nH. The last 2.4 ohm between E and the schematic was not split further. M1's output
conductance (3.1 mS at V_DS 0.33 V) and the source-node capacitance are outside the model.

## Gain

| figure | model | schematic |
|---|---|---|
| gain to the tank node d, 113.5 ohm | 21.47 dB (A), 20.73 dB (E) | 19.87 dB |
| gain to rfout, 300 ohm in parallel with 0.3 pF | not modelled | 18.51 dB |

The model's gain is 2 gcascode R_load |Z_pad,d| / R_s to the tank. It leaves out the coupling
capacitor's divider into the mixer's input (-1.37 dB from d to rfout on the schematic), and its
cascode is n gm with Cgs at node c. The real M2 takes 38.8 mS against 0.44 pF, which costs 0.74 dB
(A to E, together with the other input steps). M1's output conductance takes about 0.7 dB more of
the current at node c (3.1 mS against 38.8 mS). In all, the model reads 3.0 dB high at the RF port
at this design point, so the script's gain floor is not a gain the schematic reaches at the same
load. That is why the gain is set by Rsh on the schematic, not by the script's load.

## Listings

The schematic deck, run from the project root (`ngspice -b`). The header is the corner's model
header that `make synth` writes.

```
Cuyvel input stage: gain, match and noise at tt
.include build/synth/tt/header.spice
.include ip/lna.sp
.include ip/lna_core.sp
.include ip/coil.sp
.include bench/parts/pad_esd.sp
vdd vdd 0 {vdd}
vsource source 0 dc 0 ac 2
rsource source in 50 noisy=0
xpad in vdd 0 pad_esd
xlna in rfout vdd 0 lna
rport rfout 0 300 noisy=0
cport rfout 0 0.3p
.control
set num_threads=1
op
ac lin 81 2.40G 2.48G
let gain_db = db(v(rfout)[0])
let s11 = db(v(in) - 1)
let zin = 50 * v(in) / (2 - v(in))
meas ac s11_worst max s11
print gain_db real(zin)[0] imag(zin)[0]
let hgain = mag(v(rfout)[0]) / 2
set hg = "$&hgain"
noise v(rfout) vsource lin 1 2.4G 2.4G 1
setplot noise1
let source_share = 4 * 1.380649e-23 * 290 * 50 * $hg^2
let nf_db = 10 * log10(1 + onoise_spectrum^2 / source_share)
print nf_db
set filetype=ascii
write noise.raw all
.endc
.end
```

The model driver, run from the project root, for step A. Steps B to E set the listed keys in
`design` before the call.

```
source synth/extract.tcl
source synth/noise.tcl
set data [extract::read build/synth/tt/sweep.dat]
set device [dict merge [extract::device $data] [dict filter $data key temp c_esd vdd]]
set width 344e-6
set current 2.5e-3
set n [dict get $device n]
set inversion [ekv::inversion $current [ekv::ispec_scaled [dict get $device ispec_square] $width 0.15e-6]]
set design [dict create width $width ls 0.53e-9 lg 9.87e-9 inversion $inversion \
    gm [ekv::gm $current $n [dict get $device ut] $inversion] n $n \
    cgs [dict get [extract::kit_point $device $width $current 1] cgs] \
    cgd [ekv::cgd $width [dict get $device cgdo]] celsius [dict get $device temp] \
    cesd [dict get $device c_esd] cpad 150e-15 cin 4e-12 rgate 1.44 cwire 40e-15 \
    load 113.5 correlation {0.0 -0.395}]
puts [noise::analyse $design]
```
