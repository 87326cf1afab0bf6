* DABIM at the all-OP word, calibration off, filter in

* Include every block; the sign-off command replaces those that a configuration lists.
.include cells/array.spice
.include cells/dabim.spice
.include cells/driver.spice
.include cells/cal_load.spice
.include cells/out_switch.spice
.include cells/preamp.spice
.include cells/latch.spice

* supply, reference and pins
.param range_v = {full_scale_ua > 20 ? vdd : 0}
VDD vdd 0 {vdd}
IREF vdd iref dc 5u ac 1
RIREF vdd iref 10meg
CIREF vdd iref 1p
VCLK clk_s 0 0
RCLK clk_s clk 1k

* drivers held at the all-OP word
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
