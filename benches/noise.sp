DABIM output noise current, all sources on IOUTP
.include benches/all_op.spice

* the output current is sensed in series, so the TIA model's resistor adds no noise
.include benches/tia_sense.spice

.control
set num_threads=1
op
let fs_ua = -i(v.xsense.vs) * 1e6
echo "fs_current_ua = $&fs_ua"
noise v(sense) iref lin 1 100k 100k
setplot noise1
* one frequency point, so the mean is the density at 100 kHz
let noise_pa = mean(onoise_spectrum) * 1e12
echo "current_100k_pa_rthz = $&noise_pa"

* Output noise density against frequency, for the datasheet
noise v(sense) iref dec 10 100 100meg
setplot noise2
let noise_curve = onoise_spectrum * 1e12
wrdata noise_curve.txt noise_curve
.endc
.end
