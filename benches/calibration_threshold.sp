Calibration path threshold
* Run by benches/calibration_threshold.py, which adds the models, the extracted cells,
* the subcircuit array_node, vdd and full_scale_ua ahead of this text.
.param lsb = {full_scale_ua*1e-6/255}
.param range_level = {full_scale_ua > 20 ? vdd : 0}
.param icm_high=1u icm_low=1u

* Search schedule in clock cycles: four searches of two cycles a trial, the first two
* at the top of the input range, the other two 0.4 V down, with two spare cycles between
.param trials=8 span=1 pretrial=2
.param first1=2
.param first2={first1 + 2*trials}
.param first3={first2 + 2*trials + 2}
.param first4={first3 + 2*trials}
.param stop={first4 + 2*trials + 1}
.csparam stop_time = {stop*1u}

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
ven ens 0 {vdd}
ren ens en 1k
vclk clks 0 pulse({vdd} 0 0.5u 1n 1n 499n 1u)
rclk clks clk 1k

* Load, preamplifier and latch
xload vdd 0 op on range calen cal_load
xpre vdda 0 op on outp outn vbn en preamp
xlat vdda 0 outp outn clk en cmp latch
ccmp cmp 0 5f

* The node side of the drawn array, every switch off
xarray op on 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 array_node

* Open isolation switches into the TIA input models
xiso op on ioutp ioutn calen vdd out_switch
ctiap ioutp 0 5p
rtiap ioutp tiap 1k
vtiap tiap 0 0.7
ctian ioutn 0 5p
rtian ioutn tian 1k
vtian tian 0 0.7

* Trial and pre-trial cycles alternate; every word changes 5 ns after the rising clock
* edge. A pre-trial drives the path hard to one side so that the trial after it
* approaches the switching point from that side.
vmask mask 0 pulse(1 0 1.005u 2n 2n 0.998u 2u)
vlabel label 0 pwl(0 0 {first1*1u - 0.2u} 0 {first1*1u - 0.199u} 1 {first2*1u - 0.2u} 1 {first2*1u - 0.199u} 2
+ {(first2 + 2*trials)*1u - 0.2u} 2 {(first2 + 2*trials)*1u - 0.199u} 0 {first3*1u - 0.2u} 0 {first3*1u - 0.199u} 3
+ {first4*1u - 0.2u} 3 {first4*1u - 0.199u} 4 {(stop - 1)*1u - 0.2u} 4 {(stop - 1)*1u - 0.199u} 0)
bpre pre 0 v = (abs(v(label) - 2) < 0.5 || v(label) > 3.5) ? {pretrial} : {-pretrial}

* Successive approximation of the trial value in LSB: after each trial, the window of the
* next pre-trial moves it by span/2^m towards the switching point, where m counts the
* trials of the search; the first pre-trial of a search clears it.
vwin win 0 pulse(0 1 0.1u 10n 10n 280n 2u)
.func search_start(c) {c >= first4 ? first4 : (c >= first3 ? first3 : (c >= first2 ? first2 : first1))}
.func trial_count(c) {(c - search_start(c))/2}
cacc acc 0 1p
bacc 0 acc i = 1p*v(win)*(trial_count(floor(time/1u)) < 0.5 ? -v(acc)/20n :
+ {span}*pow(0.5, trial_count(floor(time/1u)))/0.29u*tanh(20*({vdd}/2 - v(cmp))))
bd dsig 0 v = v(mask)*v(pre) + (1 - v(mask))*v(acc)

* Array currents: common mode at one end of the input range, the difference in LSB
vend endsel 0 pulse(0 1 {(first2 + 2*trials)*1u + 50n} 20n 20n 1 2)
bop op 0 i = {icm_high} + ({icm_low} - {icm_high})*v(endsel) - 0.5*{lsb}*v(dsig)
bon on 0 i = {icm_high} + ({icm_low} - {icm_high})*v(endsel) + 0.5*{lsb}*v(dsig)
rop op 0 100meg
ron on 0 100meg

.control
set num_threads=1

* Measure the load resistance
op
let rcal = (v(vdd) - v(op))/1u
let ilow = 0.4/rcal
let ihigh = 0.005/rcal
set ilow = "$&ilow"
set ihigh = "$&ihigh"
let rk = rcal/1k
echo "load resistance $&rk kOhm"

* Four searches at both ends of the input range
alterparam icm_low = $ilow
alterparam icm_high = $ihigh
reset
save v(clk) v(cmp) v(dsig) v(mask) v(label)
tran 20n $&stop_time 0 100n
set wr_singlescale
set wr_vecnames
wrdata threshold.dat v(clk) v(cmp) v(dsig) v(mask) v(label)
echo "trials written to threshold.dat"
.endc
.end
