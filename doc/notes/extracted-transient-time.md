# Transients ten times slower on the extracted core

## Failure

Magic extracts one MOSFET a finger, 299 in lna_core against 25 in the schematic. The downconvert
bench at tt took 242 s on that netlist (`signoff sim signoff/cuyvel.toml downconvert --corner tt`
with `parasitics = "c"`), against about 20 s on the schematic. p1db runs five such 200 ns
transients, so one p1db run would take about 20 minutes, and the five corners with the start-up
fault's reruns would not fit CI's 30 minutes.

## Cause

The simulation time grows with the number of BSIM4 instances. The 79 coupling capacitors that the
extraction adds cost little. The fingers of one device share all four nets, so the extra instances
add no information to a capacitance-only extraction.

## Fix

layout/merge.tcl (`make extract`) takes Magic's netlist from `signoff extract` and writes one
MOSFET for each set of drain, gate, source, body, model and length, with the widths, junction
areas and perimeters summed and nf the finger count. This is the merge that netgen makes for LVS.
Every capacitor stays. signoff/cuyvel.toml names the result as lna_core's `extracted` netlist, which
the sign-off command checks against the schematic. The same downconvert run takes 20 s on it.

The merged netlist is not identical in figures to the finger-by-finger one. At tt, rf gave
18.39 dB gain, 2.72 dB NF and -24.9 dB S11 on the merged netlist, against 18.47 dB, 2.66 dB and
-24.9 dB finger by finger. The difference comes from BSIM4's per-finger geometry terms (a
finger alone has two diffusion edges). The schematic writes each device the same way as the
merged netlist, w total and nf fingers.
