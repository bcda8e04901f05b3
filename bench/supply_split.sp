* Cuyvel supply_split: the circuit of M1's supply-sensitivity split (deck
* body; bench/supply_split_bench.tcl puts the corner's header and one analysis
* copy of lna_core from bench/supply_split.tcl in front of it, then the
* parameters lp, ld, ls and nb_hold, and one of bench/supply_split_start.ctl
* and bench/supply_split_sweep.ctl after it). Schematic core only: the copies
* carry ammeters.

.include ../ip/coil.sp

* which supplies the sweep moves: kc the core's vdd, kt the tank's, kl the lp
* inverter's (1 follows the sweep, 0 stays at vdd)
.param kc = 1
.param kt = 1
.param kl = 1
.csparam setting = {lp}
.csparam vdd_start = {vdd}

* the swept supply: a 1 us ramp from zero in the transient (its operating
* point at zero, the dc value), vdd to 0.9 vdd in the DC sweeps. Each supply
* is k times the sweep over a fixed (1 - k) vdd, all linear.
vsweep sweep 0 dc 0 pwl(0 0 1u {vdd})
vcore_fixed core_fixed 0 {(1 - kc) * vdd}
ecore vdd core_fixed sweep 0 {kc}
vtank_fixed tank_fixed 0 {(1 - kt) * vdd}
etank tank tank_fixed sweep 0 {kt}
* the lp inverter's supply: vdd in the circuit; while lp is low its output
* lp_b, the gate of the RS and Rc switches, sits on it
vlp_fixed lp_fixed 0 {(1 - kl) * vdd}
elp vdd_lp lp_fixed sweep 0 {kl}

* the tank's DC path: Ld (ip/lna.sp, its Q = 10 series loss, a few ohm) from
* the tank's own supply. Rsh (lna_top, about 160 ohm) lies across Ld and Ct
* carries no DC, so both are left out.
xld tank d coil l={ld}
* M1's current, then Ls (Lstrap is a short at DC)
vm1 s s_coil 0
xls s_coil 0 coil l={ls}
* g: RB from the replica only; Lg and Cin (lna) carry no DC
xcore g s d vdd 0 en lp att bias_p bias_n nb vdd_lp lna_core_split
* en and lp stay at the corner's supply while vdd moves, as in bench/startup.sp
ven en 0 {vdd}
vlp lp 0 {lp * vdd}
* high gain (the split is of M1's bias, which att does not move)
vatt att 0 {att * vdd}
