# Startup bench: the supply sweep on another DC solution

## Failure

The startup bench took the supply current, the supply sensitivity S and the feed PMOS's V_DS
from a DC sweep of vdd (vdd down to 0.9 vdd) run straight after its three transients. The sweep's
first point did not match the transients' end: on the extracted lna_top at ss_cold it read 1.870
and 1.907 mA where an operating point gives 1.841 mA (design review, R17 and R19). On the
schematic (scratch copy, `signoff sim ... startup --schematic`) it read 3.039 mA at tt and
2.093 mA at ss_cold, against 2.498 and 1.845 mA at run 1's end, with M1's current the same in
both. S and the feed's V_DS were therefore read on a state the circuit does not run in.

## Cause

The sweep was solved from the state left by run 3 (no reset before it), and its first point
converged onto another solution of the supply branch. Which branch carries the extra current was
not traced.

## Fix

- The circuit is reset before the sweep, and the sweep starts from nodesets on bias_p and
  bias_n taken at run 1's last point (`.nodeset` with parameters set by `alterparam`).
- idd_ma and id_m1_ma come from run 1's last point. The sweep's first supply current is printed
  beside them (idd_sweep_ma). S and the feed's V_DS are printed only where it agrees with run 1's
  end within 1%; otherwise a note says so.

On the schematic the sweep now starts within 0.1% of run 1's end at tt and ss_cold in both
settings. With the reset taken out again (scratch copy), the check drops S and the V_DS with a note.
