Comparator testbench
.param full_scale_ua=10
.param lsb = {full_scale_ua*1e-6/255}
.param range_level = {full_scale_ua > 20 ? vdd : 0}
.param icm_low=1u icm_high=1u id_span=0
.param tau_only=0
.csparam skip_ramps = {tau_only}
.csparam supply = {vdd}
.csparam lsb_current = {lsb}
.csparam full_scale = {full_scale_ua*1e-6}
.options method=gear reltol=1e-4

* Supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}

* Bias diode as in the bias block
ibn vbias vbn 2u
xnb vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
cbn vbn 0 100f

* Control pins through 1 kOhm
vcal cals 0 {vdd}
rcal cals calen 1k
vrange ranges 0 {range_level}
rrange ranges range 1k
ven ens 0 pwl(0 {vdd} 212u {vdd} 212.001u 0)
ren ens en 1k
vclk clks 0 pulse({vdd} 0 0.5u 1n 1n 499n 1u)
rclk clks clk 1k

* Load, preamplifier and latch
xload vdd 0 op on range calen cal_load
xpre vdda 0 op on outp outn vbn en preamp
xlat vdda 0 outp outn clk en cmp latch
ccmp cmp 0 5f

* Array side of OP and ON: the array itself, every source and switch off, so that
* the node carries its buses and switch drains as drawn
xarray op on 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 array

* Open isolation switches into the TIA input models
xiso op on ioutp ioutn calen vdd out_switch
ctiap ioutp 0 5p
rtiap ioutp tiap 1k
vtiap tiap 0 0.7
ctian ioutn 0 5p
rtian ioutn tian 1k
vtian tian 0 0.7

* Array currents, a differential ramp of 100 cycles at each end of the input range
bop op 0 i = {icm_low} + ({icm_high}-{icm_low})*(time > 107u ? 1 : 0) - 0.5*{id_span}*(2*min(max(((time < 107u ? time-4u : time-110u))/100u, 0), 1) - 1)
bon on 0 i = {icm_low} + ({icm_high}-{icm_low})*(time > 107u ? 1 : 0) + 0.5*{id_span}*(2*min(max(((time < 107u ? time-4u : time-110u))/100u, 0), 1) - 1)
rop op 0 100meg
ron on 0 100meg
iac op 0 dc 0 ac 1

* Open load for leakage, outputs at both ends of their range
vleakp leakp 0 0.6
vleakn leakn 0 0.8
voff off 0 0
xleak vdd 0 leakp leakn range off cal_load

* Open isolation switch alone, its nodes at both ends of the input range, outputs at 0.7 V
vprobep probep 0 {vdd - 5m}
vproben proben 0 {vdd - 0.4}
vprobeo probeo 0 0.7
xprobe probep proben probeo probeo calen vdd out_switch

.control
set num_threads=1

* Measure the load resistance
op
let rcal = (v(vdd) - v(op))/1u
let ilow = 0.4/rcal
let ihigh = 0.005/rcal
let ispan = 5m/rcal
set ilow = "$&ilow"
set ihigh = "$&ihigh"
set ispan = "$&ispan"
let rk = rcal/1k
echo "load resistance $&rk kOhm"

* Ramp at both ends of the input range, unless only the node is asked for
* (--at tau_only=1): the 218 cycles with the extracted path take about 35 CPU minutes.
if skip_ramps eq 0
alterparam icm_low = $ilow
alterparam icm_high = $ihigh
alterparam id_span = $ispan
reset
save v(op) v(on) v(outp) v(outn) v(cmp) i(vdda)
echo "transient of 218 cycles"
tran 1n 218u 0 20n
let vin = v(op) - v(on)
let vout = v(outp) - v(outn)

* Read the decisions
let half = supply/2
meas tran cmp_start_low find v(cmp) at=4.9u > /dev/null
meas tran flip_low when v(cmp)=$&half rise=1 from=4.9u to=106u > /dev/null
meas tran cmp_start_high find v(cmp) at=110.9u > /dev/null
meas tran flip_high when v(cmp)=$&half rise=1 from=110.9u to=212u > /dev/null
let start_ok = (cmp_start_low lt half)*(cmp_start_high lt half)

* Input difference at the last two decisions
let tdec_low = floor((flip_low - 0.5u)/1u + 1e-6)*1u + 0.5u - 1n
let tprev_low = tdec_low - 1u
let tdec_high = floor((flip_high - 0.5u)/1u + 1e-6)*1u + 0.5u - 1n
let tprev_high = tdec_high - 1u
meas tran vd1_low find vin at=$&tdec_low > /dev/null
meas tran vd0_low find vin at=$&tprev_low > /dev/null
meas tran vd1_high find vin at=$&tdec_high > /dev/null
meas tran vd0_high find vin at=$&tprev_high > /dev/null
let offset_low = (vd1_low + vd0_low)/2/1m
let offset_high = (vd1_high + vd0_high)/2/1m

* Count CMP edges in each ramp, exactly one is expected
let above = v(cmp) gt half
let points = length(above)
let change = abs(above[1,points-1] - above[0,points-2])
let later = time[1,points-1]
let edges_low = mean(change*(later gt 4.9u)*(later lt 106u))*(points-1)
let edges_high = mean(change*(later gt 110.9u)*(later lt 212u))*(points-1)
let edges_ok = (abs(edges_low - 1) lt 0.5)*(abs(edges_high - 1) lt 0.5)
meas tran cmp_off find v(cmp) at=217.9u > /dev/null
let off_ok = cmp_off lt half

* Report the decision delay at the smallest input
let delay_low = (flip_low - tdec_low)/1n - 1
let delay_high = (flip_high - tdec_high)/1n - 1
echo "CMP follows the falling edge by $&delay_low ns and $&delay_high ns at the flips"

if start_ok*edges_ok*off_ok
  echo "offset_low_mv = $&offset_low"
  echo "offset_high_mv = $&offset_high"
else
  echo "error: CMP was high before a ramp, changed more than once in it, or stayed high with EN low"
  echo "edges $&edges_low $&edges_high, CMP with EN low $&cmp_off V"
end

* Preamplifier gain between 30 % and 70 % of each ramp
meas tran vi1_low find vin at=34.49u > /dev/null
meas tran vi2_low find vin at=74.49u > /dev/null
meas tran vo1_low find vout at=34.49u > /dev/null
meas tran vo2_low find vout at=74.49u > /dev/null
meas tran vi1_high find vin at=140.49u > /dev/null
meas tran vi2_high find vin at=180.49u > /dev/null
meas tran vo1_high find vout at=140.49u > /dev/null
meas tran vo2_high find vout at=180.49u > /dev/null
let gain_low = (vo2_low - vo1_low)/(vi2_low - vi1_low)
let gain_high = (vo2_high - vo1_high)/(vi2_high - vi1_high)
echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"

* Supply current while on and with EN low
meas tran iavg_low avg i(vdda) from=10u to=100u > /dev/null
meas tran iavg_high avg i(vdda) from=116u to=206u > /dev/null
meas tran iavg_off avg i(vdda) from=214u to=218u > /dev/null
let supply_on = -iavg_high/1u
if iavg_low lt iavg_high
  let supply_on = -iavg_low/1u
end
let supply_off = -iavg_off/1n
echo "supply_on_ua = $&supply_on"
echo "supply_off_na = $&supply_off"
end

* Leakage of the open load, outputs at 0.6 V and 0.8 V
save all
op
let leak_p = i(vleakp)
let leak_n = i(vleakn)
let leak_diff = abs(leak_p - leak_n)/lsb_current
let leak_worst = abs(leak_p)/1n
if abs(leak_n) gt abs(leak_p)
  let leak_worst = abs(leak_n)/1n
end
echo "leak_diff_lsb = $&leak_diff"
echo "leak_na = $&leak_worst"

* Leakage of the open isolation switch in calibration
let iso_high = -i(vprobep)/1n
let iso_low = -i(vproben)/1n
let iso_high_lsb = iso_high*1n/lsb_current
echo "iso_leak_high_na = $&iso_high"
echo "iso_leak_low_na = $&iso_low"
echo "iso_leak_high_lsb = $&iso_high_lsb"

* Drop for 0.49 FS plus 10 %
let idrop = 0.539*full_scale
set idrop = "$&idrop"
alterparam icm_low = $idrop
alterparam icm_high = $idrop
alterparam id_span = 0
reset
op
let drop = v(vdd) - v(op)
if v(vdd) - v(on) gt drop
  let drop = v(vdd) - v(on)
end
echo "drop_v = $&drop"

* Node time constant and input noise, low end
* The output noise is integrated over the whole band and divided by the DC gain. It holds the
* resistor pair, band-limited by the node, and the preamplifier, band-limited by its own poles.
* Array shot noise and latch noise are not in it.
alterparam icm_low = $ilow
reset
ac dec 20 1k 1g
let zin = vm(op)
let z3 = zin[0]/sqrt(2)
let g0 = vm(outp,outn)[0]/vm(op,on)[0]
set g0 = "$&g0"
meas ac f3 when zin=$&z3 fall=1 > /dev/null
let tau = 1/(2*pi*f3)/1n
echo "rc_low_ns = $&tau"
let cnode = -imag(1/v(op))/(2*pi*frequency)/1p
meas ac cap_low find cnode at=1meg > /dev/null
set range_cap_low = "$&cap_low"
echo "range_cap_low_pf = $range_cap_low"
noise v(outp,outn) iac dec 20 1k 10g
let vn = onoise_total/$g0/1u
echo "noise_low_uv = $&vn"

* Same at the high end
alterparam icm_low = $ihigh
reset
ac dec 20 1k 1g
let zin = vm(op)
let z3 = zin[0]/sqrt(2)
let g0 = vm(outp,outn)[0]/vm(op,on)[0]
set g0 = "$&g0"
meas ac f3 when zin=$&z3 fall=1 > /dev/null
let tau = 1/(2*pi*f3)/1n
echo "rc_high_ns = $&tau"
let cnode = -imag(1/v(op))/(2*pi*frequency)/1p
meas ac cap_high find cnode at=1meg > /dev/null
set range_cap_high = "$&cap_high"
echo "range_cap_high_pf = $range_cap_high"
noise v(outp,outn) iac dec 20 1k 10g
let vn = onoise_total/$g0/1u
echo "noise_high_uv = $&vn"

* Node capacitance without the range capacitor: the same node with RANGE low
if full_scale gt 20e-6
  alterparam range_level = 0
  alterparam icm_low = 1u
  reset
  op
  let ilow10 = 0.4*1u/(v(vdd) - v(op))
  let ihigh10 = 0.005*1u/(v(vdd) - v(op))
  set ilow10 = "$&ilow10"
  set ihigh10 = "$&ihigh10"
  alterparam icm_low = $ilow10
  reset
  ac lin 1 1meg 1meg
  let cap_low = -imag(1/v(op))/(2*pi*1meg)/1p
  set node_cap_low = "$&cap_low"
  alterparam icm_low = $ihigh10
  reset
  ac lin 1 1meg 1meg
  let cap_high = -imag(1/v(op))/(2*pi*1meg)/1p
  set node_cap_high = "$&cap_high"
else
  set node_cap_low = "$range_cap_low"
  set node_cap_high = "$range_cap_high"
end
echo "node_cap_low_pf = $node_cap_low"
echo "node_cap_high_pf = $node_cap_high"
.endc
.end
