# Replica gate drop too close to a wide metal2 plate

## Failure

The first drawing of the 1/32 replica (M1r two fingers, M2r one) failed DRC in both decks:
KLayout's m2.3ab and Magic's met2.3b, metal2 at 0.195 um from the node c plate west of the
replica, where a plate wider than 3 um needs 0.28 um.

## Cause

With five fingers, M1r's gate drop (net gr, metal2 onto the gate bus) sat over M1r itself. Two
fingers leave no room there beside the rc strap, so the drop moved into the 0.8 um gap west of
M1r, 0.6 um wide. The node c plate of M2's west half ends 0.2 um from that gap, and being wider
than 3 um it needs the wide-metal spacing, not the 0.14 um of ordinary metal2.

## Fix

The drop is 0.4 um wide and 0.25 um west of M1r (layout/rf_half.tcl, net gr), 0.35 um from the
plate; via1 and via2 keep their enclosures. Both decks are clean, and LVS matches
(`signoff run signoff/lna_core.toml`).
