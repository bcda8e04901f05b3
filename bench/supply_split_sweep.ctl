* supply_split, second run: four DC sweeps from vdd down to 0.9 vdd in steps
* of 0.5% (in steps of 1% the ideal-cascode copy's last point at ss_cold left
* the live state; doc/notes/bias-supply-sensitivity-split.md), each starting from the nodesets of the first run's end (every node):
* the whole supply (all), the tank's alone (tank), all but the tank (core),
* and the lp inverter's alone (lp). Each sweep_CASE.txt: the sweep (V), M1's
* current, I_b, the feed's, the cascode line's and the diode branch's
* currents (A), bias_p and nb (V).
.control
set num_threads=1
set wr_singlescale
let supply = vdd_start
let supply_low = 0.9 * supply
let supply_step = 0.005 * supply
set supply = "$&supply"
set supply_low = "$&supply_low"
set supply_step = "$&supply_step"

alterparam kc = 1
alterparam kt = 1
alterparam kl = 1
reset
dc vsweep $supply $supply_low -$supply_step
wrdata sweep_all.txt i(vm1) i(v.xcore.vam_ib) i(v.xcore.vam_feed) i(v.xcore.vam_cas) i(v.xcore.vam_diode) v(bias_p) v(nb)

alterparam kc = 0
alterparam kt = 1
alterparam kl = 0
reset
dc vsweep $supply $supply_low -$supply_step
wrdata sweep_tank.txt i(vm1) i(v.xcore.vam_ib) i(v.xcore.vam_feed) i(v.xcore.vam_cas) i(v.xcore.vam_diode) v(bias_p) v(nb)

alterparam kc = 1
alterparam kt = 0
alterparam kl = 1
reset
dc vsweep $supply $supply_low -$supply_step
wrdata sweep_core.txt i(vm1) i(v.xcore.vam_ib) i(v.xcore.vam_feed) i(v.xcore.vam_cas) i(v.xcore.vam_diode) v(bias_p) v(nb)

alterparam kc = 0
alterparam kt = 0
alterparam kl = 1
reset
dc vsweep $supply $supply_low -$supply_step
wrdata sweep_lp.txt i(vm1) i(v.xcore.vam_ib) i(v.xcore.vam_feed) i(v.xcore.vam_cas) i(v.xcore.vam_diode) v(bias_p) v(nb)
.endc
