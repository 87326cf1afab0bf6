Lone resistor through the noise current sense
.include ../../benches/current_sense.spice
.param rtest=1k
* the resistor sits between a source and the sense, as the TIA model does
VIN a 0 dc 0 ac 1
R1 a b {rtest}
XSENSE b 0 sense current_sense
.temp 25
.control
set num_threads=1
noise v(sense) vin lin 1 100k 100k
setplot noise1
* one frequency point, so the mean is the density at 100 kHz
let noise_pa = mean(onoise_spectrum) * 1e12
echo "current_100k_pa_rthz = $&noise_pa"
.endc
.end
