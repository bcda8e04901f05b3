Source resistor at 290 K through dtemp, and a noiseless load, at 85 C

vsource source 0 dc 0 ac 1
rsource source out 50
rload out 0 1meg noisy=0

* two 50 ohm in series, one noiseless: half the noise of 25 ohm
vquiet quiet 0 dc 0 ac 1
rquiet quiet split 50 noisy=0
rnoisy split 0 50
.temp 85

.control
set num_threads=1
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(out) vsource lin 1 2.4G 2.4G
let source_kelvin = inoise_spectrum^2 / (4 * boltz * 50)
echo "source_kelvin = $&source_kelvin"
noise v(split) vquiet lin 1 2.4G 2.4G
let quiet_share = onoise_spectrum^2 / (4 * boltz * (85 + 273.15) * 25)
echo "quiet_share = $&quiet_share"
.endc

.end
