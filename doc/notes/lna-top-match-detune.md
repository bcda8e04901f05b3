# Match moved with lna drawn around the core

## Failure

With lna_top drawn and extracted and the wire-load estimates gone, rf at tt (`signoff sim
signoff/cuyvel.toml rf --corner tt`) gave S11 -20.2 dB against -24.9 dB with the core alone
drawn, gain 18.42 dB and NF 2.77 dB, at the old Lg 10.25 nH and Ls 0.53 nH.

## Cause

The drawing replaced the estimates on lna's nets (60 fF at Cin's bottom plate, 20 fF on the gate
wire, 60 fF at d, 20 fF at rfout) with its own wiring, and the capacitors became arrays of units
with more perimeter. The extracted lna_top at tt (build/extracted/lna_top.merged.spice) holds
39 fF from lg_in to vss, 175 fF from rfin to lg_in beside Cin's units, 48 fF from d to vdd beside
Ct and 88 fF from d to rfout beside Cc's units. The input resonance and the real part of Zin moved.

## Fix

Lg and Ls were re-centred on the extracted lna_top at tt with the rf deck in a scratch folder
(Lg 9.8 to 11.0 nH, Ls 0.46 to 0.59 nH): Lg 10.5 nH and Ls 0.51 nH give S11 -25.1 dB.

The tank had moved too: the estimates it was centred with (60 fF at d, 20 fF at rfout) were
larger than the drawn wiring, and the gain peaked at 2.48 GHz (18.62 dB; 18.50 dB at 2.40 GHz,
.ac of the same deck from 2.2 to 2.7 GHz). An ideal 60 fF from d to vdd in that deck put the peak
at 2.44 GHz, and 2.95 kohm across Rsh brought the gain back to 18.40 dB at both band edges. Ct
went from 22.8 to 23.45 um (1.053 to 1.114 pF at 2.4 GHz in ngspice) and Rsh from l = 1.74 to
1.58 um (171.4 to 162.3 ohm). On the extracted lna_top rf at tt then gives gain 18.42 dB at
2.40 GHz and 18.41 dB at 2.48 GHz, NF 2.78 dB and S11 -25.1 dB (`signoff sim signoff/cuyvel.toml
rf --corner tt`).
