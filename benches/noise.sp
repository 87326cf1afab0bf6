DABIM output noise current, all sources on IOUTP
.include cells/array.spice
.include cells/dabim.spice
.include benches/current_sense.spice

* supply, reference and pins
.param range_v = {full_scale_ua > 20 ? vdd : 0}
VDD vdd 0 {vdd}
IREF vdd iref dc 5u ac 1
RIREF vdd iref 10meg
CIREF vdd iref 1p
VCLK clk_s 0 0
RCLK clk_s clk 1k

* drivers held at the all-OP word, calibration off, filter in
VHI hi_s 0 {vdd}
RHI hi_s hi 1k
VLO lo_s 0 0
RLO lo_s lo 1k
VRQ rq_s 0 {range_v}
RRQ rq_s rq 1k
VFAST fast_s 0 0
RFAST fast_s fast 1k
VCAL cal_s 0 0
RCAL cal_s calen 1k

XDUT vdd 0 iref clk ioutp ioutn cmp rq fast calen hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo dabim
CCMP cmp 0 5f

* TIA input models; the output current is sensed in series, so the model's resistor adds no noise
CTIAP ioutp 0 5p
RTIAP ioutp tiap 1k
XSENSE tiap tiaq sense current_sense
VTIAP tiaq 0 0.7
CTIAN ioutn 0 5p
RTIAN ioutn tian 1k
VTIAN tian 0 0.7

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
