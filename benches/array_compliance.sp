DABIM array output compliance, all sources on OP
.include cells/bias.spice

* supply and reference
.param range_v = {full_scale_ua > 20 ? vdd : 0}
VDD vdd 0 {vdd}
IREF vdd iref dc 5u
RIREF vdd iref 10meg
CIREF vdd iref 1p

* bias at the range of the row, calibration off, filter in
VRQ rq_s 0 {range_v}
RRQ rq_s rq 1k
VFAST fast_s 0 0
RFAST fast_s fast 1k
VCAL cal_s 0 0
RCAL cal_s calen 1k
XBIAS vdd 0 iref rq fast calen vg vc vbn bias

* switch gates at the all-OP word through 1 kOhm
VHI hi_s 0 {vdd}
RHI hi_s hi 1k
VLO lo_s 0 0
RLO lo_s lo 1k
XARRAY op on vg vc 0 vdd hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo array

* both outputs forced to each end of the output range
VOP op 0 0.6
EON on 0 op 0 1

* the range as a node, for the control block
VFS fs 0 {full_scale_ua}

.control
set num_threads=1
dc vop 0.6 0.8 0.2
let i_low = -i(vop)[0]
let i_high = -i(vop)[1]
let lsb = i_low / 255
let change = abs(i_high - i_low) / lsb
let fs_ua = i_low * 1e6
echo "fs_change_lsb = $&change"
echo "fs_current_ua = $&fs_ua"
.endc
.end
