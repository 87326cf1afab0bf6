# Crossed corners

The sign-off corners of DABIM pair slow MOS devices with the low supply, the cold end and worst-case passives (`ss_cold`), and fast MOS devices with the high supply, the hot end and best-case passives (`ff_hot`). The specification allows any supply from 1.08 V to 1.32 V and any temperature from -20 C to 85 C, so a slow or fast die can also meet the other end of either range, and its resistors and capacitors can lie on the other side of their spread. The crossed runs take the block testbenches `bias`, `compliance` and `noise`, and the node part of `comparator`, to six such crossings in both ranges, and the linearity testbench to the one that is hardest on the self-measurement. They are not part of CI and no sign-off row reads them.

## Crossings

| Crossing | MOS | Supply | Temperature | Resistors, capacitors, HBT | Set as |
|---|---|---|---|---|---|
| `ss_high_cold` | ss | 1.32 V | -20 C | wcs | `ss_cold` with `--at vdd=1.32` |
| `ss_low_hot` | ss | 1.08 V | 85 C | wcs | `ss_cold` with `--at temp=85` |
| `ff_low_hot` | ff | 1.08 V | 85 C | bcs | `ff_hot` with `--at vdd=1.08` |
| `ff_high_cold` | ff | 1.32 V | -20 C | bcs | `ff_hot` with `--at temp=-20` |
| `ss_bcs` | ss | 1.08 V | -20 C | bcs | corner in `crossed/crossed.toml` |
| `ff_wcs` | ff | 1.32 V | 85 C | wcs | corner in `crossed/crossed.toml` |

The configuration `crossed/crossed.toml` includes the sign-off configuration, so it simulates the same cells with the same options and testbenches. It adds the two corners with crossed passives. It is kept outside `signoff/` because CI runs every configuration in that folder whole.

The logic supply is the corner parameter `vddd`, and `--at vdd` leaves it at the corner's value. The four block testbenches drive every logic input from `vdd` and never read `vddd`, and the sign-off command refuses a `vddd` setting for them. The linearity testbench does read it, so a crossed linearity run at another supply must set `vddd` together with `vdd`.

## Running

```
make crossed
make crossed-linearity
```

The first command runs `bias`, `compliance` and `noise` at each crossing in both ranges on two cores, and `compliance` also at 1.32 V where the row `compliance_high_supply` names that supply. It then runs `comparator` with `--at tau_only=1`, which gives the node, drop, leakage and noise figures without the offset and gain ramps. Each crossing leaves its run folders in `build/work/crossed/CROSSING/` and `build/work/crossed/CROSSING_node/` and its printed figures in `CROSSING.log` and `CROSSING_node.log` beside them, and a missed row does not stop the crossings after it. In the run given under Results a crossing took 3.4 to 4.9 minutes. The block testbenches took 2.7 to 4.1 minutes of it, with 80 s to 97 s for a `bias` run, 24 s to 74 s for `compliance` and 15 s to 32 s for `noise`, two at a time. The `comparator` node runs took 44 s to 52 s for both ranges. The six crossings took 25 minutes of wall time.

The second command runs one linearity testbench, by default at `ss_low_hot` in the 40 uA range. Set `CROSSED_LINEARITY_CORNER`, `CROSSED_LINEARITY_AT` and `CROSSED_LINEARITY_TAG` to move it. The run at `ss_low_hot` given under Results took 20.6 minutes on one core, with other simulations on the machine. Its start-up transient of 198 cycles took 17.4 minutes, and the replay and the 270 operating points 3.2 minutes.

## Results

Every figure below comes from the runs of `make crossed` and `make crossed-linearity` at the crossing and range of its row, without mismatch, on the cells and the drawings in `build/layout/` as they stood at the run. The `compliance`, `noise` and `linearity` testbenches simulate the array, the bias, `cal_load`, `preamp` and `latch` as extracted from their drawings (`build/layout/`, capacitance only), with the drivers, the output switches and any other cell that a testbench adds as schematics. The `comparator` testbench carries the extracted array, `cal_load`, `preamp` and `latch`, and feeds VBN from a diode of its own in place of the bias block. The `bias` testbench simulates the extracted bias with its own schematic load of unit cells and sub-cell sources. The sign-off command still labels every row "on the schematic", for the reason given in the DABIM overview, section Sign-off. After a change to a block, run the targets again. The preamplifier's load resistors were redrawn after these runs as 8 and 10 stripes of 12 um in place of 14 and 18 stripes of 7 um, with the same resistance, and the crossings were not run again on that drawing.

### Specification rows

The specification holds the full-scale change to 0.5 LSB as the output moves from 0.6 V to 0.8 V. It states that row at the slow corner, 1.08 V and -20 C, and the crossings are held to the same number here. It holds the output noise at 100 kHz to 6 pA/rtHz in the 40 uA range, and the project's own row `full_scale` holds the full-scale error of the all-OP word to 5 % in both ranges. The full-scale change, full scale and full-scale error come from `compliance` with IOUTP at 0.6 V and 0.8 V, and the noise from `noise`.

| Crossing | Range | Full-scale change (LSB) | Full scale (uA) | Full-scale error (%) | Noise at 100 kHz (pA/rtHz) | Status |
|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 0.167 | 9.91 | 0.9 | 1.57 | met |
| `ss_high_cold` | 40 uA | 0.152 | 39.43 | 1.4 | 2.85 | met |
| `ss_low_hot` | 10 uA | 0.053 | 9.92 | 0.8 | 1.59 | met |
| `ss_low_hot` | 40 uA | 0.043 | 39.15 | 2.1 | 2.90 | met |
| `ff_low_hot` | 10 uA | 0.155 | 10.31 | 3.1 | 1.74 | met |
| `ff_low_hot` | 40 uA | 0.090 | 39.08 | 2.3 | 3.26 | met |
| `ff_high_cold` | 10 uA | 0.239 | 9.99 | 0.1 | 1.69 | met |
| `ff_high_cold` | 40 uA | 0.192 | 38.99 | 2.5 | 3.20 | met |
| `ss_bcs` | 10 uA | 0.029 | 9.88 | 1.2 | 1.66 | met |
| `ss_bcs` | 40 uA | 0.026 | 39.29 | 1.8 | 3.16 | met |
| `ff_wcs` | 10 uA | 0.283 | 10.31 | 3.1 | 1.63 | met |
| `ff_wcs` | 40 uA | 0.227 | 38.51 | 3.7 | 2.90 | met |

The table is from the drawn bias, whose filter is ten rhigh segments of 150 um (4.88 MOhm at tt and 5.31 MOhm at ff_wcs in the kit model) with 21.2 pF of MIM over the block's devices. Every row of the sign-off configuration is met at every crossing. The largest full-scale error is 3.74 %, at `ff_wcs` in the 40 uA range, and the highest noise 3.26 pA/rtHz, at `ff_low_hot`.

The run also takes `compliance` to 1.32 V at `ss_low_hot` and `ss_bcs`, because the row `compliance_high_supply` names that supply. At ss, 1.32 V, 85 C with wcs passives the full-scale change is 0.232 LSB and 0.184 LSB in the 10 uA and 40 uA ranges, and at ss, 1.32 V, -20 C with bcs passives it is 0.168 LSB and 0.155 LSB. The full-scale error stays at 0.83 % or less at both.

With the first-cut isolation switch (60 um / 0.13 um), `ss_high_cold` in the 40 uA range lost 30.3 LSB of full scale between 0.6 V and 0.8 V (first crossed run, schematic). The repaired switch gives 0.152 LSB there, and that point is now the sign-off row `compliance_high_supply`.

### Headroom in the whole circuit

The `compliance` testbench, with the all-OP word and IOUTP at 0.6 V, prints the drop across the isolation switch, the lowest COM voltage, the margins (vds minus vdsat) of a cell of source 12 and the least cascode margin of sources 5 to 12.

| Crossing | Range | iso_drop_mv | com_lowest_v | margin_cascode_mv | margin_source_mv | margin_cascode_least_mv |
|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 7.5 | 0.584 | 269 | 98 | 265 |
| `ss_high_cold` | 40 uA | 40.7 | 0.535 | 185 | 69 | 176 |
| `ss_low_hot` | 10 uA | 3.6 | 0.515 | 158 | 89 | 129 |
| `ss_low_hot` | 40 uA | 14.8 | 0.449 | 44 | 59 | 6 |
| `ff_low_hot` | 10 uA | 2.0 | 0.577 | 215 | 72 | 208 |
| `ff_low_hot` | 40 uA | 7.7 | 0.534 | 122 | 51 | 105 |
| `ff_high_cold` | 10 uA | 2.6 | 0.593 | 295 | 81 | 294 |
| `ff_high_cold` | 40 uA | 10.7 | 0.575 | 236 | 59 | 232 |
| `ss_bcs` | 10 uA | 4.6 | 0.469 | 211 | 73 | 176 |
| `ss_bcs` | 40 uA | 20.5 | 0.408 | 110 | 47 | 70 |
| `ff_wcs` | 10 uA | 2.5 | 0.594 | 201 | 96 | 200 |
| `ff_wcs` | 40 uA | 9.4 | 0.578 | 132 | 73 | 128 |

### Linearity

The linearity testbench ran once, at `ss_low_hot` in the 40 uA range. The first cut ran it at `ss_high_cold`, chosen for the compliance failure of the first-cut isolation switch, and with the repaired cells `ss_high_cold` keeps wide margins in every table here. At `ss_low_hot` in the 40 uA range the calibration node is slowest (82.0 ns), the drop across the calibration load is the largest of the crossings (0.364 V), and the cascodes of the whole circuit have the least margin (6.5 mV), so it is the crossing that is hardest on the self-measurement. The logic supply stays at the corner's 1.08 V, the same as VDD. The transient, the replay of the recorded comparator decisions and the operating points all ran through, the replayed weights equal the co-simulation's readout, and none of the 270 operating points fell back to gmin stepping. Every row that the run reads is met: `function_typical`, `function_corners`, `calibration_cycles` and `function_model_agreement`.

| Crossing | Range | INL | DNL | Weight error | Start-up | Lowest OP or ON at a decision | Full scale | Model INL difference |
|---|---|---|---|---|---|---|---|---|
| `ss_low_hot` | 40 uA | 0.131 LSB (limit 1.0) | 0.179 LSB (limit 0.75) | 0.023 LSB rms | 178 cycles (stretch 200) | 0.741 V | 39.18 uA | 0.016 LSB (limit 0.1) |

The specification's weight-error row (0.4 LSB rms) applies to the 10 uA range, so the 40 uA figure is given for reference. The row `function_model_agreement` is stated for the 10 uA range, and the run applies its limit here as well. No other crossing has a linearity run.

### Bias

From `bias`, with the cell's drain at 0.45 V for the margins.

| Crossing | Range | full_scale_ua | cell_045_na | cell_080_na | cell_rout_gohm | margin_source_mv | margin_cascode_mv | drain_min_v |
|---|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 9.93 | 46.1 | 46.2 | 4.08 | 95 | 134 | 0.366 |
| `ss_high_cold` | 40 uA | 39.54 | 183.6 | 183.9 | 1.12 | 66 | 92 | 0.408 |
| `ss_low_hot` | 10 uA | 9.95 | 46.2 | 46.3 | 3.80 | 86 | 65 | 0.435 |
| `ss_low_hot` | 40 uA | 39.28 | 182.3 | 182.7 | 0.98 | 57 | 7 | 0.493 |
| `ff_low_hot` | 10 uA | 10.33 | 48.0 | 48.1 | 3.98 | 68 | 84 | 0.416 |
| `ff_low_hot` | 40 uA | 39.23 | 182.1 | 182.5 | 1.00 | 47 | 24 | 0.476 |
| `ff_high_cold` | 10 uA | 10.02 | 46.5 | 46.6 | 4.35 | 77 | 153 | 0.347 |
| `ff_high_cold` | 40 uA | 39.13 | 181.7 | 182.0 | 1.16 | 55 | 109 | 0.391 |
| `ss_bcs` | 10 uA | 9.91 | 46.0 | 46.1 | 4.05 | 71 | 158 | 0.342 |
| `ss_bcs` | 40 uA | 39.41 | 183.0 | 183.3 | 1.06 | 47 | 111 | 0.389 |
| `ff_wcs` | 10 uA | 10.34 | 48.0 | 48.1 | 4.05 | 92 | 60 | 0.440 |
| `ff_wcs` | 40 uA | 38.69 | 179.6 | 180.0 | 1.10 | 68 | 4 | 0.496 |

| Crossing | Range | vg_v | vc_v | vg_offset_mv | gain_step_pct | vg_noise_nv | vg_kick_mv | vg_settle_ns |
|---|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 0.369 | 0.574 | -1.4 | -2.4 | 3.12 | 27 | 304 |
| `ss_high_cold` | 40 uA | 0.471 | 0.658 | -2.6 | -2.6 | 3.11 | 40 | 235 |
| `ss_low_hot` | 10 uA | 0.305 | 0.524 | -1.0 | -1.3 | 4.24 | 33 | 329 |
| `ss_low_hot` | 40 uA | 0.439 | 0.643 | -2.5 | -1.9 | 4.22 | 45 | 332 |
| `ff_low_hot` | 10 uA | 0.157 | 0.373 | -1.2 | -1.7 | 6.43 | 34 | 354 |
| `ff_low_hot` | 40 uA | 0.283 | 0.493 | -4.8 | -3.8 | 6.46 | 50 | 325 |
| `ff_high_cold` | 10 uA | 0.219 | 0.423 | -1.5 | -2.6 | 4.76 | 28 | 276 |
| `ff_high_cold` | 40 uA | 0.317 | 0.509 | -4.3 | -4.5 | 4.81 | 41 | 234 |
| `ss_bcs` | 10 uA | 0.369 | 0.547 | -0.9 | -1.5 | 4.76 | 25 | 260 |
| `ss_bcs` | 40 uA | 0.471 | 0.636 | -1.5 | -1.6 | 4.72 | 35 | 271 |
| `ff_wcs` | 10 uA | 0.156 | 0.401 | -2.1 | -2.7 | 4.22 | 37 | 567 |
| `ff_wcs` | 40 uA | 0.281 | 0.516 | -7.9 | -6.1 | 4.31 | 53 | 311 |

The supply current stays at 3.78 uA to 3.86 uA in operation and 7.73 uA to 8.01 uA in calibration in the 10 uA range, and at 15.05 uA to 15.37 uA and 19.07 uA to 19.44 uA in the 40 uA range. VBN is 0.378 V, 0.317 V, 0.225 V, 0.285 V, 0.377 V and 0.226 V at the six crossings in the order of the table, and stays below 3 uV with CALEN low.

The sub-cell ratios I(k)/I_cell spread over the crossings by at most 0.51 % of their nominal value in the 10 uA range and 1.10 % in the 40 uA range, both for k = 8.

| k | 10 uA, lowest | 10 uA, highest | 40 uA, lowest | 40 uA, highest |
|---|---|---|---|---|
| 2 | 0.5009 | 0.5023 | 0.5043 | 0.5076 |
| 3 | 0.3338 | 0.3350 | 0.3369 | 0.3397 |
| 4 | 0.2502 | 0.2512 | 0.2529 | 0.2552 |
| 5 | 0.2000 | 0.2010 | 0.2023 | 0.2043 |
| 6 | 0.1666 | 0.1674 | 0.1686 | 0.1704 |
| 7 | 0.1428 | 0.1435 | 0.1445 | 0.1461 |
| 8 | 0.1249 | 0.1255 | 0.1265 | 0.1278 |

In the 10 uA range the lowest ratios are at `ss_high_cold` and the highest at `ss_bcs` or `ff_low_hot`. In the 40 uA range they are at `ff_wcs` and `ss_bcs`.

### Comparator

From `comparator` with `--at tau_only=1`, with the extracted array, `cal_load`, `preamp` and `latch`. The offset and gain ramps were not run again with the drawn path, because their 218 cycles take about 35 CPU minutes a range with it, so the tables have no offsets, gains or supply currents. With the schematic calibration path the earlier crossed run gave offsets of -0.009 mV to -0.005 mV and preamplifier gains of 4.44 to 14.34. The block notes give both with the drawn path at tt, ss_cold and ff_hot (*Calibration load, isolation switches, preamplifier and latch*, section Results). The node capacitance and the leakage do not depend on the range.

| Crossing | Range | drop_v | rc_low_ns | rc_high_ns | noise_low_uv | noise_high_uv |
|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 0.339 | 68.2 | 70.0 | 100 | 95 |
| `ss_high_cold` | 40 uA | 0.338 | 73.6 | 73.0 | 85 | 80 |
| `ss_low_hot` | 10 uA | 0.365 | 73.5 | 75.0 | 160 | 148 |
| `ss_low_hot` | 40 uA | 0.364 | **82.0** | 78.8 | 147 | 136 |
| `ff_low_hot` | 10 uA | 0.303 | 57.6 | 59.1 | 178 | 170 |
| `ff_low_hot` | 40 uA | 0.302 | 56.7 | 55.6 | 167 | 162 |
| `ff_high_cold` | 10 uA | 0.282 | 53.9 | 55.5 | 109 | 103 |
| `ff_high_cold` | 40 uA | 0.282 | 52.0 | 51.7 | 95 | 90 |
| `ss_bcs` | 10 uA | 0.292 | 54.6 | 55.8 | 121 | 112 |
| `ss_bcs` | 40 uA | 0.291 | 55.9 | 53.2 | 109 | 99 |
| `ff_wcs` | 10 uA | 0.352 | 71.8 | 78.2 | 143 | 143 |
| `ff_wcs` | 40 uA | 0.351 | 76.3 | 77.4 | 129 | 136 |

| Crossing | node_cap_low_pf | node_cap_high_pf | leak_na | leak_diff_lsb, 10 uA | iso_leak_high_na | iso_leak_high_lsb, 10 uA |
|---|---|---|---|---|---|---|
| `ss_high_cold` | 1.071 | 1.099 | 0.039 | 0.0003 | 0.004 | 0.000 |
| `ss_low_hot` | 1.065 | 1.101 | 0.110 | 0.0008 | 2.05 | 0.052 |
| `ff_low_hot` | 1.010 | 1.094 | 1.257 | 0.0011 | 31.6 | 0.805 |
| `ff_high_cold` | 1.016 | 1.046 | 0.029 | 0.0004 | 0.137 | 0.003 |
| `ss_bcs` | 0.993 | 1.023 | 0.040 | 0.0003 | 0.003 | 0.000 |
| `ff_wcs` | 1.085 | 1.236 | 1.298 | 0.0011 | 32.4 | 0.826 |

## Where the crossings fall short

**Full scale at `ff_wcs` in the 40 uA range (met since the bias resize).** The first crossed run, with the schematic bias and its filter of 20 rhigh segments of 102 um (about 6 MOhm), put the full scale of the all-OP word 5.90 % below the range here, against the 5 % of the row `full_scale`. The cells' gate leakage, at its highest with fast devices at 85 C, flows through the filter resistor, which the wcs passives put at its highest value. With the drawn bias and its resized filter the full scale is 38.51 uA, 3.74 % below the range, and the row is met. In the bias testbench the leakage lowers VG by 7.9 mV in operation, so every cell current falls by 6.1 % when FAST falls, and the full scale there is 38.69 uA. At `ff_low_hot`, with the same devices and temperature and bcs passives, the drop is 4.8 mV and the error 2.3 %. The error moves the gain and not the linearity, and only the project's own row holds it.

**Node time constant (missed window).** The node time constant must stay between 50 ns and 80 ns at every corner in both ranges (*Calibration load, isolation switches, preamplifier and latch*, section Node time constant). It reaches 82.0 ns at `ss_low_hot` in the 40 uA range with the node near VDD - 0.4 V, which is outside the window. The next longest are 78.8 ns at the other end of the same range and 78.2 ns at `ff_wcs` in the 10 uA range with the node near VDD - 5 mV, all with wcs capacitors and resistors. At `ff_wcs` the node without the 3.2 pF capacitor grows from 1.085 pF at the low end of the input range to 1.236 pF at the high end. The shortest time constant is 51.7 ns, at `ff_high_cold` in the 40 uA range, and the smallest node 0.993 pF, at `ss_bcs`. The linearity run at `ss_low_hot` in the 40 uA range meets every row it reads with the slow node, and `ff_wcs` in the 10 uA range has no linearity run.

**Drop across the calibration load.** The load was sized for a drop of at most 0.35 V at ss_cold for 0.539 of full scale. At `ss_low_hot` the drop is 0.365 V and at `ff_wcs` 0.352 V, both above that. In the linearity run at `ss_low_hot` the lowest OP or ON at a decision is 0.741 V, and the self-measurement still meets every row it reads.

**Cascode margin in the 40 uA range.** With the cell's drain at 0.45 V the cascode keeps 4.1 mV above its saturation voltage at `ff_wcs`, 7.1 mV at `ss_low_hot` and 24 mV at `ff_low_hot`. In the whole circuit the fast switches hold COM at 0.53 V or more, and the cascodes of `ff_wcs` and `ff_low_hot` keep 128 mV and 105 mV. At `ss_low_hot` the slow switches leave COM at 0.449 V, and the least cascode margin of sources 5 to 12 is 6.5 mV. The full-scale change there is 0.043 LSB, so the thin margin costs no row.

**Preamplifier gain and noise.** The noise estimate is highest at `ff_low_hot`, 178 uV rms at the low end of the input in the 10 uA range. The gain was not measured with the drawn path at the crossings, since the ramps were not run. With the schematic path the earlier crossed run found it falling to 4.44 near VDD at `ff_low_hot`. No row reads either figure.
