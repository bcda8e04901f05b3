* Body for tests/supply_split.test: one copy of supply_split_core.sp (as
* lna_core_split) with I_b's node driven, so that the 4x side draws a current
* out of the diode node; prints each ammeter's current and nb. The test puts
* the models, the copy and nb_hold in front of it.
vdd vdd 0 1.8
vlp_supply vdd_lp 0 1.8
* I_b's node held: the pair conducts, and so does the 4x side's cascode
vbias bias_n 0 0.9
vlp lp 0 0
ven en 0 1.8
rg g 0 1meg
rs s 0 1meg
rd d 0 1meg
xcut g s d vdd 0 en lp bias_p bias_n nb vdd_lp lna_core_split

.control
op
let diode = i(v.xcut.vam_diode)
let ib = i(v.xcut.vam_ib)
let feed = i(v.xcut.vam_feed)
let cas = i(v.xcut.vam_cas)
let nb_v = v(nb)
echo "diode_a = $&diode"
echo "ib_a = $&ib"
echo "feed_a = $&feed"
echo "cas_a = $&cas"
echo "nb_v = $&nb_v"
.endc
.end
