* Tones and products of a two-tone run, 100 to 300 ns and 300 to 500 ns
* Each window holds whole periods of the tones, products, LO and 5 MHz beat;
* the tran must save from before 100 ns to 500 ns.

let tones_amplitude = @vtone1[sin][1]
let tones_level_dbm = 10 * log10(tones_amplitude^2 / (8 * 50) / 1e-3)

* bias: the fundamental at 0 Hz is twice the mean
let fundamental_from = 300n
let fundamental_to = 500n
let fundamental_freq = 0
let fundamental_in = i(vdd)
.include lib/fundamental.ctl
let tones_ok = fundamental_ok
let idd_ma = -1000 * fundamental_re / 2
let fundamental_in = i(l.xlna.xls.lcoil)
.include lib/fundamental.ctl
let id_m1_ma = 1000 * fundamental_re / 2

* the RF port: tones and both third-order products
let fundamental_in = v(rfout)
let fundamental_freq = 2.410e9
.include lib/fundamental.ctl
let tones_ok = tones_ok * fundamental_ok
let out_f1_mv = 1000 * fundamental_mag
let fundamental_freq = 2.415e9
.include lib/fundamental.ctl
let out_f2_mv = 1000 * fundamental_mag
let fundamental_freq = 2.405e9
.include lib/fundamental.ctl
let out_low_uv = 1e6 * fundamental_mag
let fundamental_freq = 2.420e9
.include lib/fundamental.ctl
let out_high_uv = 1e6 * fundamental_mag

* the same products over the early window
let fundamental_from = 100n
let fundamental_to = 300n
let fundamental_freq = 2.405e9
.include lib/fundamental.ctl
let tones_ok = tones_ok * fundamental_ok
let early_low_uv = 1e6 * fundamental_mag
let fundamental_freq = 2.420e9
.include lib/fundamental.ctl
let early_high_uv = 1e6 * fundamental_mag

* the beat on M1's gate and source
let fundamental_from = 300n
let fundamental_to = 500n
let fundamental_freq = 5e6
let fundamental_in = v(xlna.g)
.include lib/fundamental.ctl
let beat_gate_uv = 1e6 * fundamental_mag
let fundamental_in = v(xlna.s)
.include lib/fundamental.ctl
let beat_source_uv = 1e6 * fundamental_mag

let gain_db = 20 * log10(out_f1_mv / 1000 / (tones_amplitude / 2))
echo "idd_ma = $&idd_ma"
echo "id_m1_ma = $&id_m1_ma"
if tones_ok and (idd_ma ge 1.5) and (idd_ma le 5.0)
  echo "level_dbm = $&tones_level_dbm"
  echo "gain_db = $&gain_db"
  echo "out_f1_mv = $&out_f1_mv"
  echo "out_f2_mv = $&out_f2_mv"
  echo "out_low_uv = $&out_low_uv"
  echo "out_high_uv = $&out_high_uv"
  echo "early_low_uv = $&early_low_uv"
  echo "early_high_uv = $&early_high_uv"
  echo "beat_gate_uv = $&beat_gate_uv"
  echo "beat_source_uv = $&beat_source_uv"
end
