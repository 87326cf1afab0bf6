DABIM array loads: OP and ON buses and the COM line of source 12
.include cells/bias.spice

* supply and reference
.param range_v = {full_scale_ua > 20 ? vdd : 0}
VDD vdd 0 {vdd}
IREF vdd iref dc 5u
RIREF vdd iref 10meg
CIREF vdd iref 1p

* bias at the range of the run, calibration off, filter in
VRQ rq_s 0 {range_v}
RRQ rq_s rq 1k
VFAST fast_s 0 0
RFAST fast_s fast 1k
VCAL cal_s 0 0
RCAL cal_s calen 1k
XBIAS vdd 0 iref rq fast calen vg vc vbn bias

* switch gates through 1 kOhm: source 12 apart from the rest
VGP12 gp12_s 0 0
RGP12 gp12_s gp12 1k
VGN12 gn12_s 0 0
RGN12 gn12_s gn12 1k
VGP gp_s 0 0
RGP gp_s gp 1k
VGN gn_s 0 0
RGN gn_s gn 1k
VGD gd_s 0 0
RGD gd_s gd 1k
XARRAY op on vg vc 0 vdd gp gp gp gp gp gp gp gp gp gp gp gp gp12 gn gn gn gn gn gn gn gn gn gn gn gn gn12 gd gd gd gd gd gd gd gd gd gd gd gd gd array

* both outputs at the TIA level, one at a time with a 1 V test signal
VOP op 0 dc 0.7 ac 1
VON on 0 dc 0.7 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
* every switch off: each bus with its wire and its switch drains, the other bus held
ac lin 1 1meg 1meg
let op_ff = abs(imag(i(vop))) / (2 * pi * 1e6) * 1e15
alter vop ac = 0
alter von ac = 1
ac lin 1 1meg 1meg
let on_ff = abs(imag(i(von))) / (2 * pi * 1e6) * 1e15
let bus_mismatch_pct = 100 * abs(ac1.op_ff - on_ff) / on_ff
echo "op_bus_ff = $&ac1.op_ff"
echo "on_bus_ff = $&on_ff"
echo "bus_mismatch_pct = $&bus_mismatch_pct"
* Sources 0 to 11 on ON, then source 12 on OP as well: the difference is its COM line.
* Drive that switch's gate to 2.5 V so that it is a plain resistor: saturated, it would
* hide the line behind its own gain. Its channel adds about 5 fF.
alter von ac = 0
alter vop ac = 1
alter vgn dc = $&op1.supply
ac lin 1 1meg 1meg
let op_base = abs(imag(i(vop))) / (2 * pi * 1e6) * 1e15
alter vgp12 dc = 2.5
ac lin 1 1meg 1meg
let com12_ff = abs(imag(i(vop))) / (2 * pi * 1e6) * 1e15 - ac3.op_base
echo "com12_ff = $&com12_ff"
.endc
.end
