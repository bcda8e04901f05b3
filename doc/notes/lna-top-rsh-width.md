# Rsh at a width the kit draws

## Failure

layout/lna_top.tcl could not draw Rsh as the schematic had it (sky130_fd_pr__res_high_po,
w = 7 um, l = 2.4 um): Magic stopped with "No import routine for sky130 library cell
sky130_fd_pr__res_high_po".

## Cause

The kit's Magic library has generators for the high-resistance poly only at its fixed widths
(0.35, 0.69, 1.41, 2.85 and 5.73 um); 7 um is none of them.

## Fix

Rsh is drawn with the 5.73 um generator, and its length set for the resistance: at first
l = 1.74 um, 171.4 ohm at tt in ngspice against 171.1 ohm for 7 x 2.4 um (operating points of
both, scratch deck); after the tank was re-centred on the extracted lna_top, l = 1.58 um,
162.3 ohm (lna-top-match-detune.md). The schematic names the generic model at w = 5.73 um, which
netgen takes as the drawn res_high_po_5p73, and Magic extracts the length as drawn.
