DABIM output compliance, all sources on IOUTP
.include cells/array.spice
.include cells/dabim.spice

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

* IOUTP forced to each end of the output range; IOUTN on its TIA model
VOUTP ioutp 0 0.6
CTIAN ioutn 0 5p
RTIAN ioutn tian 1k
VTIAN tian 0 0.7

* the range as a node, for the control block
VFS fs 0 {full_scale_ua}

.control
set num_threads=1
dc voutp 0.6 0.8 0.2
let i_low = -i(voutp)[0]
let i_high = -i(voutp)[1]
let lsb = i_low / 255
let change = abs(i_high - i_low) / lsb
let fs_error = 100 * abs(i_low / (v(fs)[0] * 1e-6) - 1)
let fs_ua = i_low * 1e6
echo "fs_change_lsb = $&change"
echo "fs_current_ua = $&fs_ua"
echo "fs_error_pct = $&fs_error"
.endc
.end
