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
(Lg 9.8 to 11.0 nH, Ls 0.46 to 0.59 nH): Lg 10.5 nH and Ls 0.51 nH give S11 -25.1 dB, gain
18.50 dB and NF 2.77 dB. Rsh and Ct were left as they were: the gain is 0.1 dB above its old
value and the tank's peak did not move enough to matter (gain 18.50 dB at 2.40 GHz, 18.62 dB at
2.48 GHz).
