# Crossed corners

The sign-off corners of DABIM pair slow MOS devices with the low supply, the cold end and worst-case passives (`ss_cold`), and fast MOS devices with the high supply, the hot end and best-case passives (`ff_hot`). The specification allows any supply from 1.08 V to 1.32 V and any temperature from -20 C to 85 C, so a slow or fast die can also meet the other end of either range, and its resistors and capacitors can lie on the other side of their spread. The crossed runs take the four short block testbenches (`bias`, `comparator`, `compliance` and `noise`) to six such crossings in both ranges, and the linearity testbench to the worst of them. They are not part of CI and no sign-off row reads them.

## Crossings

| Crossing | MOS | Supply | Temperature | Resistors, capacitors, HBT | Set as |
|---|---|---|---|---|---|
| `ss_high_cold` | ss | 1.32 V | -20 C | wcs | `ss_cold` with `--at vdd=1.32` |
| `ss_low_hot` | ss | 1.08 V | 85 C | wcs | `ss_cold` with `--at temp=85` |
| `ff_low_hot` | ff | 1.08 V | 85 C | bcs | `ff_hot` with `--at vdd=1.08` |
| `ff_high_cold` | ff | 1.32 V | -20 C | bcs | `ff_hot` with `--at temp=-20` |
| `ss_bcs` | ss | 1.08 V | -20 C | bcs | corner in `crossed/crossed.toml` |
| `ff_wcs` | ff | 1.32 V | 85 C | wcs | corner in `crossed/crossed.toml` |

The configuration `crossed/crossed.toml` includes the sign-off configuration, so it simulates the same cells with the same options and testbenches. It adds the two corners with crossed passives and the `comparator` testbench. It is kept outside `signoff/` because CI runs every configuration in that folder whole.

The logic supply is the corner parameter `vddd`, and `--at vdd` leaves it at the corner's value. The four block testbenches drive every logic input from `vdd` and never read `vddd`, and the sign-off command refuses a `vddd` setting for them. The linearity testbench does read it, so its crossed run sets `vddd` together with `vdd`.

## Running

```
make crossed
make crossed-linearity
```

The first command runs the four testbenches at each crossing in both ranges on two cores. A crossing takes 2.5 to 3.5 minutes, and all six took 16 minutes. Each one leaves its run folders in `build/work/crossed/CROSSING/` and its printed figures in `build/work/crossed/CROSSING.log`, and a missed row does not stop the crossings after it.

The second command runs one linearity testbench, by default at `ss_high_cold` in the 40 uA range. Set `CROSSED_LINEARITY_CORNER`, `CROSSED_LINEARITY_AT` and `CROSSED_LINEARITY_TAG` to move it. The run took 25 minutes on one core, because its start-up transient stopped with a time step too small at 77.5 us and ran again with the 20 ns step limit.

## Results

Every figure below comes from the schematic netlists without mismatch, from the runs of `make crossed` and `make crossed-linearity` at the crossing and range of its row. The cells are those behind the results of the DABIM overview. After a change to a block, run the targets again.

### Specification rows

The specification holds the full-scale change to 0.5 LSB as the output moves from 0.6 V to 0.8 V. It states that row at the slow corner, 1.08 V and -20 C, and the crossings are held to the same number here. It holds the output noise at 100 kHz to 6 pA/rtHz in the 40 uA range. The full-scale change and full scale come from `compliance` with IOUTP at 0.6 V and 0.8 V, and the noise from `noise`.

| Crossing | Range | Full-scale change (LSB) | Full scale (uA) | Full-scale error (%) | Noise at 100 kHz (pA/rtHz) | Status |
|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 0.188 | 10.19 | 1.9 | 1.52 | met |
| `ss_high_cold` | 40 uA | **30.3** | 36.26 | 9.4 | 2.71 | **compliance missed** |
| `ss_low_hot` | 10 uA | 0.048 | 10.26 | 2.6 | 1.55 | met |
| `ss_low_hot` | 40 uA | 0.039 | 40.39 | 1.0 | 2.76 | met |
| `ff_low_hot` | 10 uA | 0.125 | 10.62 | 6.2 | 1.62 | met |
| `ff_low_hot` | 40 uA | 0.079 | 40.02 | 0.1 | 2.90 | met |
| `ff_high_cold` | 10 uA | 0.224 | 10.28 | 2.8 | 1.57 | met |
| `ff_high_cold` | 40 uA | 0.175 | 39.81 | 0.5 | 2.84 | met |
| `ss_bcs` | 10 uA | 0.027 | 10.22 | 2.2 | 1.55 | met |
| `ss_bcs` | 40 uA | 0.048 | 40.61 | 1.5 | 2.85 | met |
| `ff_wcs` | 10 uA | 0.254 | 10.58 | 5.8 | 1.58 | met |
| `ff_wcs` | 40 uA | 0.211 | 39.10 | 2.2 | 2.72 | met |

For comparison, the same `compliance` deck at the sign-off corners (`signoff sim crossed/crossed.toml compliance --corner tt,ss_cold,ff_hot --at full_scale_ua=10,40`, in `build/work/crossed/locked_compliance/`) gives a full-scale change of 0.150 and 0.075 LSB at `tt`, 0.027 and 0.040 LSB at `ss_cold`, and 0.256 and 0.227 LSB at `ff_hot`, in the 10 uA and 40 uA ranges. Its full-scale error there reaches 7.1 % at `ff_hot` in the 10 uA range, so the 6.2 % of `ff_low_hot` is not the highest. No specification row holds the full scale itself.

The linearity testbench ran once, at the crossing with the largest full-scale change. Its transient, the replay of the recorded comparator decisions and the operating points all ran through, and the replayed weights equal the co-simulation's readout.

| Crossing | Range | INL | DNL | Weight error | Start-up | Lowest OP or ON at a decision | Full scale |
|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 40 uA | 0.112 LSB (limit 1.0) | 0.152 LSB (limit 0.75) | 0.009 LSB rms | 178 cycles (stretch 200) | 0.983 V | 40.55 uA |

The specification's weight-error row (0.4 LSB rms) applies to the 10 uA range, so the 40 uA figure is given for reference. No other crossing has a linearity run.

### Bias

From `bias`, with the cell's drain at 0.45 V for the margins.

| Crossing | Range | full_scale_ua | cell_045_na | cell_080_na | cell_rout_gohm | margin_source_mv | margin_cascode_mv | drain_min_v |
|---|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 9.95 | 46.2 | 46.3 | 4.07 | 93 | 136 | 0.364 |
| `ss_high_cold` | 40 uA | 39.59 | 183.8 | 184.1 | 1.13 | 71 | 88 | 0.412 |
| `ss_low_hot` | 10 uA | 10.07 | 46.7 | 46.8 | 3.75 | 84 | 67 | 0.433 |
| `ss_low_hot` | 40 uA | 39.66 | 184.1 | 184.5 | 0.98 | 61 | 2.4 | 0.498 |
| `ff_low_hot` | 10 uA | 10.43 | 48.4 | 48.5 | 3.93 | 66 | 86 | 0.414 |
| `ff_low_hot` | 40 uA | 39.33 | 182.6 | 182.9 | 1.02 | 51 | 20 | 0.480 |
| `ff_high_cold` | 10 uA | 10.04 | 46.6 | 46.7 | 4.34 | 75 | 155 | 0.345 |
| `ff_high_cold` | 40 uA | 38.92 | 180.7 | 181.0 | 1.17 | 59 | 106 | 0.394 |
| `ss_bcs` | 10 uA | 10.03 | 46.5 | 46.6 | 4.00 | 70 | 159 | 0.341 |
| `ss_bcs` | 40 uA | 39.87 | 185.1 | 185.4 | 1.06 | 50 | 107 | 0.393 |
| `ff_wcs` | 10 uA | 10.35 | 48.0 | 48.1 | 4.04 | 89 | 63 | 0.437 |
| `ff_wcs` | 40 uA | 38.28 | 177.7 | 178.1 | 1.13 | 73 | -0.2 | 0.500 |

| Crossing | Range | vg_v | vc_v | vg_offset_mv | gain_step_pct | vg_noise_nv | vg_kick_mv | vg_settle_ns |
|---|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 0.369 | 0.571 | -2.0 | -3.4 | 1.92 | 31 | 352 |
| `ss_high_cold` | 40 uA | 0.471 | 0.663 | -3.6 | -3.6 | 1.93 | 41 | 238 |
| `ss_low_hot` | 10 uA | 0.306 | 0.523 | -1.4 | -1.8 | 2.64 | 36 | 457 |
| `ss_low_hot` | 40 uA | 0.440 | 0.649 | -3.5 | -2.7 | 2.64 | 48 | 370 |
| `ff_low_hot` | 10 uA | 0.157 | 0.371 | -1.7 | -2.3 | 3.82 | 40 | 324 |
| `ff_low_hot` | 40 uA | 0.284 | 0.498 | -6.6 | -5.1 | 3.89 | 53 | 385 |
| `ff_high_cold` | 10 uA | 0.219 | 0.421 | -2.0 | -3.6 | 2.83 | 34 | 342 |
| `ff_high_cold` | 40 uA | 0.316 | 0.513 | -5.9 | -6.0 | 2.90 | 46 | 233 |
| `ss_bcs` | 10 uA | 0.370 | 0.545 | -1.2 | -2.1 | 2.85 | 25 | 378 |
| `ss_bcs` | 40 uA | 0.472 | 0.641 | -2.2 | -2.2 | 2.84 | 39 | 448 |
| `ff_wcs` | 10 uA | 0.156 | 0.398 | -2.8 | -3.7 | 2.59 | 43 | 287 |
| `ff_wcs` | 40 uA | 0.280 | 0.520 | -10.6 | -8.2 | 2.68 | 57 | 307 |

The supply current stays at 3.7 uA to 3.8 uA in operation and 7.6 uA to 7.8 uA in calibration in the 10 uA range, and at 14.7 uA to 15.0 uA and 18.7 uA to 19.0 uA in the 40 uA range. VBN is 0.377 V, 0.316 V, 0.224 V, 0.284 V, 0.376 V and 0.224 V at the six crossings in the order of the table, and stays below 3 uV with CALEN low.

The sub-cell ratios I(k)/I_cell stay within 0.31 % of the typical ratios in the 10 uA range and within 0.61 % in the 40 uA range, both at `ss_bcs` with k = 8. Sources 0 to 4 together carry 7.5 u, so their nominal weights stay within 0.02 LSB.

| k | 10 uA, lowest | 10 uA, highest | 40 uA, lowest | 40 uA, highest |
|---|---|---|---|---|
| 2 | 0.5010 | 0.5024 | 0.5041 | 0.5075 |
| 3 | 0.3339 | 0.3351 | 0.3367 | 0.3396 |
| 4 | 0.2503 | 0.2513 | 0.2527 | 0.2551 |
| 5 | 0.2001 | 0.2010 | 0.2022 | 0.2043 |
| 6 | 0.1667 | 0.1675 | 0.1685 | 0.1703 |
| 7 | 0.1428 | 0.1436 | 0.1444 | 0.1460 |
| 8 | 0.1249 | 0.1256 | 0.1263 | 0.1278 |

### Comparator

From `comparator`. The offsets are those of the circuit without mismatch and resolve to 0.05 mV.

| Crossing | Range | offset_low_mv | offset_high_mv | gain_low | gain_high | drop_v | rc_low_ns | rc_high_ns |
|---|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | -0.008 | -0.009 | 13.31 | 14.34 | 0.344 | 70.2 | 72.3 |
| `ss_high_cold` | 40 uA | -0.006 | -0.007 | 13.31 | 14.34 | 0.344 | 72.2 | 68.3 |
| `ss_low_hot` | 10 uA | -0.008 | -0.009 | 6.48 | 6.73 | 0.356 | 72.4 | 76.4 |
| `ss_low_hot` | 40 uA | -0.007 | -0.007 | 6.48 | 6.72 | 0.355 | 79.2 | 73.5 |
| `ff_low_hot` | 10 uA | -0.007 | -0.008 | 5.00 | 4.44 | 0.291 | 60.4 | 69.3 |
| `ff_low_hot` | 40 uA | -0.005 | -0.005 | 5.00 | 4.43 | 0.291 | 55.4 | 53.5 |
| `ff_high_cold` | 10 uA | -0.007 | -0.007 | 10.76 | 11.51 | 0.283 | 58.7 | 60.5 |
| `ff_high_cold` | 40 uA | -0.005 | -0.005 | 10.76 | 11.51 | 0.283 | 50.8 | 48.8 |
| `ss_bcs` | 10 uA | -0.007 | -0.007 | 7.86 | 8.78 | 0.286 | 57.7 | 59.5 |
| `ss_bcs` | 40 uA | -0.005 | -0.005 | 7.86 | 8.78 | 0.285 | 53.4 | 50.5 |
| `ff_wcs` | 10 uA | -0.009 | -0.011 | 8.16 | 5.81 | 0.352 | 73.2 | 90.2 |
| `ff_wcs` | 40 uA | -0.007 | -0.007 | 8.17 | 5.77 | 0.351 | 73.3 | 74.0 |

| Crossing | Range | noise_low_uv | noise_high_uv | supply_on_ua | supply_off_na | leak_na | leak_diff_lsb |
|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 106 | 101 | 6.34 | 0.58 | 0.009 | 0.0001 |
| `ss_high_cold` | 40 uA | 97 | 90 | 6.34 | 0.58 | 0.009 | 0.0000 |
| `ss_low_hot` | 10 uA | 169 | 160 | 5.79 | 0.67 | 0.352 | 0.0006 |
| `ss_low_hot` | 40 uA | 162 | 153 | 5.79 | 0.67 | 0.352 | 0.0001 |
| `ff_low_hot` | 10 uA | 184 | 194 | 6.55 | 14.44 | 4.447 | 0.0020 |
| `ff_low_hot` | 40 uA | 178 | 191 | 6.55 | 14.44 | 4.447 | 0.0005 |
| `ff_high_cold` | 10 uA | 112 | 106 | 7.07 | 1.40 | 0.024 | 0.0002 |
| `ff_high_cold` | 40 uA | 103 | 97 | 7.07 | 1.40 | 0.024 | 0.0001 |
| `ss_bcs` | 10 uA | 131 | 121 | 5.60 | 0.53 | 0.010 | 0.0001 |
| `ss_bcs` | 40 uA | 125 | 113 | 5.60 | 0.53 | 0.010 | 0.0000 |
| `ff_wcs` | 10 uA | 145 | 170 | 7.43 | 16.50 | 4.529 | 0.0018 |
| `ff_wcs` | 40 uA | 136 | 167 | 7.43 | 16.50 | 4.529 | 0.0004 |

## Where the crossings fall short

**Isolation switch at the high supply and the cold end.** At `ss_high_cold` in the 40 uA range the full scale changes by 30.3 LSB between 0.6 V and 0.8 V, against the specification's 0.5 LSB. With IOUTP at 0.6 V the isolation PMOS of `out_switch` has its gate at 0 V and its n-well at VDD. At 1.32 V its source sits 0.72 V below the well, which raises its threshold to 0.602 V against a gate drive of 0.600 V, so it drops 0.46 V at 36 uA and leaves OP at 0.14 V. The cells behind it then leave saturation and lose 9 % of full scale. At 1.08 V the same switch has a threshold of 0.589 V and drops 0.10 V. These voltages come from an operating point of a copy of the `compliance` deck that prints the switch's threshold, which is not kept in the project. In the 10 uA range the drop is smaller and the change is 0.19 LSB. The linearity run at the same crossing meets every row, because its TIA model holds the outputs near 0.7 V, where the switch has about 0.1 V more gate drive.

**Cascode margin in the 40 uA range.** With the cell's drain at 0.45 V the cascode keeps -0.2 mV above its saturation voltage at `ff_wcs`, 2.4 mV at `ss_low_hot` and 20 mV at `ff_low_hot` (19 mV at `ff_hot`). The worst-case rppd ladder lifts the source device's drain, which helps the source device (73 mV) at the cascode's expense, and the hot end raises both saturation voltages. The full-scale change of the whole circuit stays at 0.21 LSB or less at these crossings, so the thin margin costs no row.

**Gain step after calibration.** At `ff_wcs` in the 40 uA range the cells' gate leakage drops 10.6 mV across the filter resistor, and every cell current falls by 8.2 % when FAST falls. This moves the gain and not the linearity.

**Comparator.** The node time constant with the inputs near VDD reaches 90.2 ns at `ff_wcs` in the 10 uA range and falls to 48.8 ns at `ff_high_cold` in the 40 uA range, outside the window of 50 ns to 80 ns given in *Calibration load, preamplifier and latch*, section Node time constant. The drop for 0.539 of full scale reaches 0.356 V at `ss_low_hot`, 6 mV more than the 0.35 V that the calibration load was sized for. The preamplifier gain near VDD falls to 4.4 at `ff_low_hot` (5.3 at `ff_hot`), and the noise estimate rises to 194 uV there.

## After the repairs

The figures above come from the first-cut cells, before the repairs of the isolation switch, the calibration load and the bias ladder, and the crossings were not run again with the repaired cells and the extracted array. The failing crossing is now a row of the sign-off configuration, `compliance_high_supply` (ss_cold at 1.32 V, 40 uA), which the repaired isolation switch (100 um / 0.3 um) meets at 0.140 LSB with the extracted array in CI, with a drop of 40 mV. The comparator's time constants with the extracted array on the node were run at the locked corners only (`comparator`): 52 ns to 56 ns at ff_hot, 59 ns to 64 ns at tt and 67 ns to 78 ns at ss_cold over both ranges, with the node at 0.96 pF to 1.07 pF. Run `make crossed` again to bring the tables above up to date.
