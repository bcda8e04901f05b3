* supply_split, first run: from zero supply through the start-up, so that the
* state read is the live one; every node's voltage at the end goes to
* state.ic, which bench/supply_split_bench.tcl turns into the sweeps'
* nodesets. start.txt: supply (V), setting, M1's current (A), bias_p and
* bias_n (V) at the end.
.control
set num_threads=1
set wr_singlescale
tran 10n 20u 0 10n
wrnodev state.ic
let last = length(v(sweep)) - 1
let end_supply = v(sweep)[last]
let end_id_m1 = i(vm1)[last]
let end_bias_p = v(bias_p)[last]
let end_bias_n = v(bias_n)[last]
set end_supply = "$&end_supply"
set end_id_m1 = "$&end_id_m1"
set end_bias_p = "$&end_bias_p"
set end_bias_n = "$&end_bias_n"
setplot new
let point = vector(1)
let supply = $end_supply
let lp_setting = setting
let id_m1 = $end_id_m1
let p = $end_bias_p
let n = $end_bias_n
wrdata start.txt supply lp_setting id_m1 p n
.endc
