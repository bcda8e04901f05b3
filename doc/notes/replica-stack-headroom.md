# Replica stack headroom at ss_cold

## Failure

The replica was first drawn as two stacked diodes, M1r under M2r, each with its gate on its own
drain, fed from vdd by one PMOS. At ss_cold (ss, 1.62 V, -40 C) with 156 uA in the stack, M1r
needs 0.79 V and M2r, with 0.79 V of body bias, another 0.89 V, so the stack top sits at
1.68 V with plain devices. M2r as nfet_01v8_lvt at L = 0.35 um and M1r's width brought it only to
1.58 V, and a 4x wider M2r gains about 30 mV more. Against the 1.40 V limit with at least 0.2 V
across the feeding PMOS this cannot fit: the feed would sit in triode and M1's current would
follow vdd.

## Cause

The nfet_01v8 threshold at L = 0.15 um is about 0.7 V at ss_cold, and M2r carries M1r's full
V_GS as body bias. Two such V_GS do not fit under 1.42 V.

## Fix

M2's gate now has a branch of its own: xmpcas feeds the diode M2c over Rc, so the cascode line
vcas sits at I_b Rc + V_GS2 (about 1.05 to 1.15 V). M2r keeps its gate on vcas, and M1r takes its
gate from M2r's drain (a wide-swing replica). The stack top is then M1r's V_GS, 0.80 V at
ss_cold, and M1r's drain equals M1's drain because M2 and M2r run at the same current density
under the same gate. The feed PMOS sees 0.33 V at ss_cold and 0.20 V at 0.9 vdd.
