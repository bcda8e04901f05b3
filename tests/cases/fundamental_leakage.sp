Square LO beside a small tone through the fundamental reduction (bench/lib/fundamental.ctl)

* 0.3 V square at 2.39 GHz, 20 ps edges, high at whole periods, so the LO sits
* at 0.293 V on both ends of the 300 to 500 ns window (478 whole periods).
* Analytic answer: 100 uV at -150 deg at 2.405 GHz, nothing at 2.375 GHz.
.param period = {1 / 2.39e9}
vlo src 0 pulse(0.3 0 {period / 4} 20p 20p {period / 2 - 20p} {period})
rsource src out 25
rload out 0 1k
* 100 uV at 2.405 GHz in series: sin(w t - 60 deg) = cos(w t - 150 deg)
vtone sig out dc 0 sin(0 100u 2.405G 0 0 -60)
rsig sig 0 1meg

.control
set num_threads=1
save v(sig)

* the benches' step settings
tran 2p 500n 290n 2p
let fundamental_in = v(sig)
let fundamental_from = 300n
let fundamental_to = 500n
let fundamental_freq = 2.375e9
.include ../../bench/lib/fundamental.ctl
let leakage_ok = fundamental_ok
let leakage_uv = 1e6 * fundamental_mag
echo "off_bench_uv = $&leakage_uv"
let fundamental_freq = 2.405e9
.include ../../bench/lib/fundamental.ctl
let leakage_ok = leakage_ok * fundamental_ok
let leakage_uv = 1e6 * fundamental_mag
let leakage_deg = 180 / pi * cph(fundamental_re + j(fundamental_im))
echo "tone_bench_uv = $&leakage_uv"
echo "tone_bench_deg = $&leakage_deg"
* a step across the window's start taken as a whole half step adds
* x (h - 2 (t1 - from)) / T to every bin (t1: the first point inside)
let leakage_first = mean(time lt fundamental_from) * length(time)
let leakage_step = time[leakage_first] - time[leakage_first - 1]
let leakage_inside = time[leakage_first] - fundamental_from
let leakage_edge_uv = 1e6 * fundamental_in[leakage_first] * (leakage_step - 2 * leakage_inside) / (fundamental_to - fundamental_from)
echo "half_step_term_uv = $&leakage_edge_uv"

* the same window shifted by 0.5 ps, so that both ends fall inside steps
tran 2p 501n 290n 2p
let fundamental_in = v(sig)
let fundamental_from = 300.0005n
let fundamental_to = 500.0005n
let fundamental_freq = 2.375e9
.include ../../bench/lib/fundamental.ctl
let leakage_ok = fundamental_ok
let leakage_uv = 1e6 * fundamental_mag
echo "off_shifted_uv = $&leakage_uv"
echo "shifted_ok = $&leakage_ok"

* the benches' run on a uniform 2 ps grid, run on past the window's end
tran 2p 501n 290n 2p
linearize v(sig)
let fundamental_in = v(sig)
let fundamental_from = 300n
let fundamental_to = 500n
let fundamental_freq = 2.375e9
.include ../../bench/lib/fundamental.ctl
let leakage_ok = fundamental_ok
let leakage_uv = 1e6 * fundamental_mag
echo "off_uniform_uv = $&leakage_uv"
echo "uniform_ok = $&leakage_ok"

* steps of at most 0.2 ps
tran 0.2p 500n 290n 0.2p
let fundamental_in = v(sig)
let fundamental_from = 300n
let fundamental_to = 500n
let fundamental_freq = 2.375e9
.include ../../bench/lib/fundamental.ctl
let leakage_ok = fundamental_ok
let leakage_uv = 1e6 * fundamental_mag
echo "off_fine_uv = $&leakage_uv"
echo "fine_ok = $&leakage_ok"
.endc

.end
