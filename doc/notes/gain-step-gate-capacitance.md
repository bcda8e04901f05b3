# The gain step short by 0.5 dB with one MIM size for every gate line

## Failure

In the first cut of the gain step, vcas kept its 30 x 30 um MIM (about 1.8 pF) and the two new
gate lines vh and vv got 26 x 26 um (about 1.35 pF) each. `signoff sim signoff/cuyvel.toml rf
--corner tt --at att=1` on the extracted lna_top, with the new devices typed into it before they
were drawn, read a step of 11.55 dB against the finger ratio's 12.04 dB, 0.05 dB inside the
row's 11.5 dB.

## Cause

Two parts, each shown by a scratch run of the same deck:

- With the gates of M2a and M2v tied together (both on vcas), the step read 11.92 dB. With
  their own lines it read 11.56 dB. Node c's swing reaches each gate through its group's C_gs
  (8 fingers on vcas, 24 on vv), and the gate follows by C_gs over the line's whole capacitance:
  about 4% on vcas's 1.8 pF, 14% on vv's 1.35 pF. The group whose gate follows less takes more of
  the signal current, so M2a, which drains into the tank, took more than a quarter.
- The feed switch of each line, 4/0.35 um, dropped 75 mV, so the copies of xmpcas ran at a lower
  V_SD than xmpcas itself and the line that was on sat 1.4 mV below vcas.

## Fix

- The MIMs are in proportion to the groups' fingers, 8 : 24 : 24: vcas's is 15 x 15 um (about
  0.46 pF), each line's 26 x 26 um. The step read 11.85 dB with 15 x 15 um and 11.93 dB with
  13 x 13 um in the same scratch deck; 15 x 15 um is kept, a quarter of the lines' area.
- The switches are wider (now 8/0.35 um at I_b / 2, about 20 mV), and vcas's feed has the same
  switch, always on (xmfc), so that the three feeds see one V_SD.

With the later changes (doc/notes/gain-step-line-mismatch.md) the rf bench reads 11.88 dB at tt
on the same stand-in extraction, and 11.86 to 11.89 dB at the other four corners.
