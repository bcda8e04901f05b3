* Cuyvel model run: model/lna.va between the rf bench's source, pad and port
* (deck body; bench/model.tcl puts the header, the compiled model, the
* parameters and the port's mixer_r and mixer_c in front of it)

.include parts/pad_esd.sp

vdd vdd 0 {vdd}
vsource source 0 dc 0 ac 2
rsource source in 50
xpad in vdd 0 pad_esd
nlna in rfout 0 lna_model
rport rfout 0 {mixer_r} noisy=0
cport rfout 0 {mixer_c}
.model lna_model cuyvel_lna rin={model_rin} lin={model_lin} cin={model_cin}
+ g1={model_g1} g3={model_g3} rd={model_rd} ld={model_ld} cd={model_cd} cc={model_cc}
+ co={model_co} en={model_en} in={model_in}

.control
set num_threads=1
set wr_singlescale

* gain at 2.40 GHz, match over the band; the control voltage per volt open circuit
ac lin 81 2.40G 2.48G
let gain_db = db(v(rfout)[0])
echo "gain_db = $&gain_db"
let s11 = v(in) - 1
wrdata s11.txt real(s11) imag(s11)
let transfer = mag(v(nlna#nc)[0]) / 2
echo "transfer = $&transfer"

let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(rfout) vsource lin 1 2.4G 2.4G
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * boltz * 290 * 50))
echo "nf_db = $&nf_db"
.endc
