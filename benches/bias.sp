* Bias testbench

.param range_level = {full_scale_ua > 20 ? vdd : 0}
.param calibration = 0

* fifteen unit cells on one drain node
.subckt row15 D G C S
X1 D G C S unit_cell
X2 D G C S unit_cell
X3 D G C S unit_cell
X4 D G C S unit_cell
X5 D G C S unit_cell
X6 D G C S unit_cell
X7 D G C S unit_cell
X8 D G C S unit_cell
X9 D G C S unit_cell
X10 D G C S unit_cell
X11 D G C S unit_cell
X12 D G C S unit_cell
X13 D G C S unit_cell
X14 D G C S unit_cell
X15 D G C S unit_cell
.ends row15

* supply and reference
* Feed IREF from a supply of its own at VDD, as on the chip: its 10 MOhm then adds to the
* reference instead of taking from it, and VDD still carries the block's current alone.
VDD vdd 0 {vdd}
VREF ref_supply 0 {vdd}
IREF ref_supply iref dc 5u ac 1
* start the input mirror near its bias to avoid a singular first step
.nodeset v(iref)=0.5 v(vg)=0.3 v(vc)=0.5
RREF ref_supply iref 10meg
CREF ref_supply iref 1p

* logic inputs through 1 kOhm
VRANGE range_drive 0 {range_level}
RRANGE range_drive range 1k
VFAST fast_drive 0 {calibration*vdd}
RFAST fast_drive fast 1k
VCALEN calen_drive 0 {calibration*vdd}
RCALEN calen_drive calen 1k

XBIAS vdd 0 iref range fast calen vg vc vbn bias

* probe cells at the lowest and a high drain voltage
VLOW drain_low 0 0.45
XLOW drain_low vg vc 0 unit_cell
VHIGH drain_high 0 0.8
XHIGH drain_high vg vc 0 unit_cell

* source 12: 105 cells under one switch, turned off at 1 us and on at 4 us
VKICK kick_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd})
RKICK kick_drive kick_gate 1k
XSWITCH switch_out kick_gate kick_drain 0 sg13_lv_nmos w=4u l=0.13u
VOUT switch_out 0 0.6
XK1 kick_drain vg vc 0 row15
XK2 kick_drain vg vc 0 row15
XK3 kick_drain vg vc 0 row15
XK4 kick_drain vg vc 0 row15
XK5 kick_drain vg vc 0 row15
XK6 kick_drain vg vc 0 row15
XK7 kick_drain vg vc 0 row15

* remaining 108 cells
VREST rest_drain 0 0.6
XR1 rest_drain vg vc 0 row15
XR2 rest_drain vg vc 0 row15
XR3 rest_drain vg vc 0 row15
XR4 rest_drain vg vc 0 row15
XR5 rest_drain vg vc 0 row15
XR6 rest_drain vg vc 0 row15
XR7 rest_drain vg vc 0 row15
XR8 rest_drain vg vc 0 unit_cell
XR9 rest_drain vg vc 0 unit_cell
XR10 rest_drain vg vc 0 unit_cell

* sub-cell sources, k = 1 to 8, drains at 0.6 V
VLSB1 rest_drain lsb_drain1 0
XLSB1 lsb_drain1 vg vc 0 lsb_source k=1
VLSB2 rest_drain lsb_drain2 0
XLSB2 lsb_drain2 vg vc 0 lsb_source k=2
VLSB3 rest_drain lsb_drain3 0
XLSB3 lsb_drain3 vg vc 0 lsb_source k=3
VLSB4 rest_drain lsb_drain4 0
XLSB4 lsb_drain4 vg vc 0 lsb_source k=4
VLSB5 rest_drain lsb_drain5 0
XLSB5 lsb_drain5 vg vc 0 lsb_source k=5
VLSB6 rest_drain lsb_drain6 0
XLSB6 lsb_drain6 vg vc 0 lsb_source k=6
VLSB7 rest_drain lsb_drain7 0
XLSB7 lsb_drain7 vg vc 0 lsb_source k=7
VLSB8 rest_drain lsb_drain8 0
XLSB8 lsb_drain8 vg vc 0 lsb_source k=8

* comparator tail load
XTAIL tail_drain vbn 0 0 sg13_lv_nmos w=2u l=1u
VTAIL tail_drain 0 0.3

.options method=gear reltol=1e-4

.control
set num_threads=1

* measure in operation: FAST and CALEN low
op
let low_na = -i(vlow)*1e9
let high_na = -i(vhigh)*1e9
let rout_gohm = 0.35/(high_na - low_na)
let margin_source = (@n.xlow.xm1.nsg13_lv_nmos[vds] - @n.xlow.xm1.nsg13_lv_nmos[vdss])*1e3
let margin_cascode = (@n.xlow.xm2.nsg13_lv_nmos[vds] - @n.xlow.xm2.nsg13_lv_nmos[vdss])*1e3
let margin_least = min(margin_source, margin_cascode)

* The cascode margin grows with D one for one, so 50 mV needs D at 0.5 V less it.
let drain_least = 0.5 - margin_cascode/1e3
let full_scale = high_na*215e-3
let supply_run = -i(vdd)*1e6
let vg_run = v(vg)
let vc_run = v(vc)
let vg_offset = (v(vg) - v(xbias.reference))*1e3
let vbn_off = v(vbn)*1e3
set run_current = "$&high_na"
echo cell_045_na = $&low_na
echo cell_080_na = $&high_na
echo cell_rout_gohm = $&rout_gohm
echo margin_source_mv = $&margin_source
echo margin_cascode_mv = $&margin_cascode
echo margin_mv = $&margin_least
echo drain_min_v = $&drain_least
echo full_scale_ua = $&full_scale
echo vg_v = $&vg_run
echo vc_v = $&vc_run
echo vg_offset_mv = $&vg_offset
echo supply_ua = $&supply_run
echo vbn_off_mv = $&vbn_off

* compare the sub-cell sources with the mean of the 108 cells at 0.6 V
let cell_rest = -(i(vrest) + i(vlsb1) + i(vlsb2) + i(vlsb3) + i(vlsb4) + i(vlsb5) + i(vlsb6) + i(vlsb7) + i(vlsb8))/108
let ratio = i(vlsb1)/cell_rest
echo lsb_ratio_1 = $&ratio
let ratio = i(vlsb2)/cell_rest
echo lsb_ratio_2 = $&ratio
let ratio = i(vlsb3)/cell_rest
echo lsb_ratio_3 = $&ratio
let ratio = i(vlsb4)/cell_rest
echo lsb_ratio_4 = $&ratio
let ratio = i(vlsb5)/cell_rest
echo lsb_ratio_5 = $&ratio
let ratio = i(vlsb6)/cell_rest
echo lsb_ratio_6 = $&ratio
let ratio = i(vlsb7)/cell_rest
echo lsb_ratio_7 = $&ratio
let ratio = i(vlsb8)/cell_rest
echo lsb_ratio_8 = $&ratio

* take VG noise with the filter in
noise v(vg) iref lin 1 100k 100k
let vg_noise = onoise_spectrum*1e9
echo vg_noise_nv = $&vg_noise

* measure in calibration: FAST and CALEN high
alterparam calibration = 1
reset
op
let supply_calibration = -i(vdd)*1e6
let vbn_on = v(vbn)
let gain_step = 100*($run_current/(-i(vhigh)*1e9) - 1)
echo supply_calibration_ua = $&supply_calibration
echo vbn_v = $&vbn_on
echo gain_step_pct = $&gain_step

* kick VG by switching source 12 off at 1 us and on at 4 us
save v(vg)
tran 2n 7u
let points = length(time)

* take the settled values just before each next edge
let final_off = 0
let final_on = 0
let index = 0
while index < points
  if time[index] < 3.99u
    let final_off = v(vg)[index]
  end
  if time[index] < 6.99u
    let final_on = v(vg)[index]
  end
  let index = index + 1
end

* find the largest step and the last time outside 0.1 mV
let kick = 0
let settle = 0
let index = 0
while index < points
  let now = time[index]
  if now > 1u
    if now < 3.99u
      let error = abs(v(vg)[index] - final_off)
      if error > kick
        let kick = error
      end
      if error > 1e-4
        let settle = max(settle, now - 1u)
      end
    end
  end
  if now > 4u
    if now < 6.99u
      let error = abs(v(vg)[index] - final_on)
      if error > kick
        let kick = error
      end
      if error > 1e-4
        let settle = max(settle, now - 4u)
      end
    end
  end
  let index = index + 1
end
let kick_mv = kick*1e3
let settle_ns = settle*1e9
echo vg_kick_mv = $&kick_mv
echo vg_settle_ns = $&settle_ns
.endc

.end
