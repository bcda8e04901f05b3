# Layout: M2 in three groups for the gain step (att)

The schematic split M2 into M2a (8 fingers, vcas, drain d), M2h (24, vh, drain d)
and M2v (24, vv, drain vdd), and added the lines vh and vv with their feeds,
switches, diodes, clamps, MIMs and the att inverter. How it is drawn:

- M2's row is two halves of 28 fingers around M2r, each two units of
  `v v v h h h a a h h h v v v`: every unit's a, h and v centroids coincide, and
  the halves mirror about M2r, which stays centred over M1r. Sources (node c)
  are shared between groups; drains pair within d or vdd, and both ends of each
  half are M2v drains (vdd).
- Gates: each run of one group's fingers is joined by a poly bar that rises to
  its line's level north of the row (vcas, vh, vv), contacted there; three met1
  buses. No gate bus lies under node c's plates. vh and vv leave east on met2,
  vcas drops past the row's end and leaves on met3 at the one-line cascode's
  height; three met4 columns side by side in the channel (now 11 um) take
  them to their MIMs.
- MIMs west of the bias rings: xcvh (vh) nearest M2, xcvv, then xccas beside
  RB. The three diodes are side by side under the vcas, vv and vh trunks next
  to Rc. The switches, clamps, att inverter and the control's switches are in
  a block of their own above xcvv.
- Feeds: xmpcas (fc) takes the lower mirror row's former C unit and xmpch (fh)
  the upper row's. xmpcv (fv) is a unit added at the lower row's west end, so
  that row is now ten units from x 48.5 (bias half), its dummy moved 6 um west;
  every other unit keeps its place and the ratio centroids do not move. fv runs
  on a track over pf's (y + 9.6); fc and fv jog up to the line block at x 34.5
  and 35.3, fh down at 35.1.
- Line control (make-before-break): the mirror copies xmshs and xmsvs (5/1 um,
  gates on bias_p, the mirror's finger orientation) stand at the upper mirror
  row's west end under the trunks, where that row's west dummy plate now stops
  at the dummy. Their drains shs and svs run west on met2 to xmshp and xmsvp in
  the line block's n-well east of the vcas riser; xmshn and xmsvn take the NMOS
  row's places of the former series clamps, and xmkh, xmkv (single clamps on
  sh, sv) the others. The line block has a fifth band (S: shs, svs, sh, sv)
  under the control's PMOS; the switches' band is at 0.7 um pitch (seven
  tracks) and the PMOS gates' band at 0.65 um, under gr's track; xmfc's gate
  goes to vss by a met1 stub from the vss vertical.
- xcdh and xcdv (12 x 12 um) sit over the mirror rows east of the trunks, xcdh
  above xcdv; sh leaves the line block on met4 at y 85.65 onto xcdh's plate, sv
  on met4 at y 77.55 and down onto xcdv's plate west of xcdh. Their bottom
  plates are joined on met3 and reach the vss trunk by a met4 strap under xcdv.
- Rc at 13.7 um keeps its top contact where the 11.27 um one had it (under the
  p-tap ring's north side) and grows downward: the p-tap strip at y 18.9 is cut
  from x 56.9 to 58.5 round it, and a met1 strap takes its bottom contact up to
  the rcas band. xrclp at 11.65 um likewise keeps its top contact and starts
  2.05 um lower in the low-power ring.

Failures met on the way, with cause and fix:

1. DRC met1.6 (RF half): the generator's end contacts on M2's fingers were
   covered by the vcas bus before; as islands they are under the minimum met1
   area. Each one is lengthened outward by 0.07 um.
2. DRC met1.6 and licon.14/psdm (diodes): the south gate pads were islands, and
   their poly contacts sat 0.18 um from the p-tap strip. A met1 bar now joins the
   south pads, and the diodes moved up by 0.1 um.
3. DRC nwell.2a: the line block's n-well was 1.2 um from the rings' n-well.
   It now runs into that n-well (both are on vdd).
4. DRC met1.2: Rc at 11.27 um puts its top contact above the rclp track, and
   the strap was drawn to 22.0 + L, 25 nm short of the contact; it now overlaps
   the contact. In the line block the NMOS risers and the PMOS drops crossed one
   another in one shared track band. The band is now split into an NMOS band and
   a PMOS band, joined by the west verticals.
5. DRC capm.11: met3 that is not on the plates' net must keep 1.34 um from a
   MIM's capm. The channel's met3 runs now stop 0.6 um into the bias half (via3
   onto the met4 pins there), and g's line from RB moved 1.4 um from xccas.
6. DRC met2.2: a 0.1 um notch between the fs track and its jog. The jog is
   widened over it.
7. DRC met3.3d: wide met3 (the d straps over M2, over 3 um) keeps 0.4 um from
   other met3. The d band moved up 0.1 um, so the straps start 0.45 um above
   gr's exit.
8. Sign-off faults: tests/faults/gr_vcas_short.patch still applied, but with
   vcas leaving on met2 at the north end, its shifted gr exit shorted nothing,
   and the fault check failed. vcas now leaves on met3 at its former height
   (yc2 - 1.2 to - 0.72), so the patch shorts vcas to gr again. vdd's exit moved
   to met4, which takes the westernmost channel column.
9. Extraction: with the vdd band on met2 between node c's band and the d band,
   c to vdd was 12.2 fF. The vdd band now lies over the top of the vdd stripes,
   above the d band, with one met2-to-met4 stack at each half's outer end and a
   met4 strap out east. c to vdd is now 7.8 fF, about what the extra drain stripes
   next to c's stripes bring.
10. Extraction: the drawn junctions of M2a, M2h, M2v and the three diodes
    differ from the schematic's estimates: shared stripes are split between
    groups, and the diodes' end stripes are full width. ad/as/pd/ps of those six
    devices in ip/lna_core.sp are set to the drawn values.

Redrawn for two feeds and the make-before-break control (xmpch and xmpcv for the
steered xmpst; single clamps; xmshs/xmshp/xmshn, xmsvs/xmsvp/xmsvn; xcdh, xcdv;
Rc 13.7 um and xrclp 11.65 um):

11. No DRC or LVS failure was met: the first build of the redrawn scripts was DRC
    clean (KLayout deck and Magic's full rules) and LVS matched uniquely, 70
    devices and 36 nets on each side. The drawn ad/as/pd/ps of every new or
    changed device equal the schematic's, so ip/lna_core.sp is unchanged.
    signoff run signoff/lna_core.toml: SIGNOFF PASS (with the gr_vcas_short
    fault caught); signoff run signoff/lna_top.toml: SIGNOFF PASS.
12. Sizes (drawn): lna_core 160.62 x 94.00 um (15098 um2), lna_top 259.24 x
    99.00 um (25665 um2), both as before.
13. Wiring capacitance, extracted layout (build/extracted/lna_top.merged.spice,
    make extract after this redraw; all coupling capacitors to a net summed):
    node c 73.7 fF (s 32.8, g 13.5, d 10.6, vdd 7.8), vh 127.7 fF (vss 89.1, vv
    12.3), vv 126.4 fF (vss 80.4, vh 12.3), vcas 82.6 fF (vss 33.8, gr 12.5),
    sh 39.5 fF (vss 18.8, sv 6.9), sv 39.8 fF (vss 22.1, sh 6.9). sh and sv include
    their met4 runs to xcdh and xcdv.
