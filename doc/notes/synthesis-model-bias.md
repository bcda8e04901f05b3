# Synthesis model read at the wrong bias

## Failure

With the four new terms in (Cgb, M2 and node c, the load's noise, the kit's excess noise), the
model at the built sizes first read NF 2.40 dB and Zin 38.8 - j27.6 ohm against 2.60 dB and
40.4 - j22.5 ohm from `ngspice -b bench/budget.sp` (schematic), and the gain to d 0.9 dB high. M2's
share of F - 1 was 0.086 against 0.119.

## Cause

Three inputs were taken at the wrong point. The sweep's finger sat at V_DS = vdd/2, where M1 has
less Cgs (250 against 261 fF), less output conductance (1.8 against 2.9 mS) and, through DIBL, 60%
more current at the same V_GS, so its drain noise at a given density was read low. The lone finger
carried full 0.29 um diffusions on both sides, which put 52 fF too much on node c when scaled to
M1's 80 fingers of shared 0.33 um stripes. And the tank was taken as resonant at 2.44 GHz, where
Ld with the kit's 1.05 pF Ct and the loads at d resonate higher, so the model's tank impedance and
gain at 2.40 GHz were high.

## Fix

synth/sweep.sp adds a finger at node c's voltage (vc = 0.32 V, rows m1c) and an M2 finger with its
source there, both with the junctions a finger has inside the drawn arrays. The M1 values other
than EKV's gm and n come from the m1c rows. The budget takes Ct from the kit's value in the same
ngspice run (ct_pf), and `-ct` sets it in the synthesis. The model then reads 2.46 dB and
38.3 - j25.5 ohm on the schematic and 2.50 dB and 42.9 - j6.2 ohm against 2.72 dB and 45.5 - j2.9 ohm
on the extracted core (`make budget`). M2's share is still 0.075 against 0.119 on the schematic;
that is the largest term left between the two.
