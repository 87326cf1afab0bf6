DABIM output noise current at 100 kHz, all sources on IOUTP
.include benches/all_op.spice

* the output current is sensed in series, so the TIA model's resistor adds no noise
.include benches/tia_sense.spice

.control
set num_threads=1
noise v(sense) iref lin 1 100k 100k
setplot noise1
let noise_pa = mean(onoise_spectrum) * 1e12
echo "current_100k_pa_rthz = $&noise_pa"
.endc
.end
