# Crossed corners

The sign-off corners of DABIM pair slow MOS devices with the low supply, the cold end and worst-case passives (`ss_cold`), and fast MOS devices with the high supply, the hot end and best-case passives (`ff_hot`). The specification allows any supply from 1.08 V to 1.32 V and any temperature from -20 C to 85 C, so a slow or fast die can also meet the other end of either range, and its resistors and capacitors can lie on the other side of their spread. The crossed runs take the four short block testbenches (`bias`, `comparator`, `compliance` and `noise`) to six such crossings in both ranges, and the linearity testbench to the one that is hardest on the self-measurement. They are not part of CI and no sign-off row reads them.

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

The logic supply is the corner parameter `vddd`, and `--at vdd` leaves it at the corner's value. The four block testbenches drive every logic input from `vdd` and never read `vddd`, and the sign-off command refuses a `vddd` setting for them. The linearity testbench does read it, so a crossed linearity run at another supply must set `vddd` together with `vdd`.

## Running

```
make crossed
make crossed-linearity
```

The first command runs the four testbenches at each crossing in both ranges on two cores. Each crossing leaves its run folders in `build/work/crossed/CROSSING/` and its printed figures in `build/work/crossed/CROSSING.log`, and a missed row does not stop the crossings after it. A crossing takes 12 to 18 minutes. Nearly all of that is the `comparator` testbench, whose transient of 218 cycles carries the extracted array on OP and ON and takes 11 to 17 minutes a range, while `bias`, `compliance` and `noise` take well under a minute each. The six crossings took 93 minutes of wall time, with other jobs on the machine.

The second command runs one linearity testbench, by default at `ss_low_hot` in the 40 uA range. Set `CROSSED_LINEARITY_CORNER`, `CROSSED_LINEARITY_AT` and `CROSSED_LINEARITY_TAG` to move it. The run at `ss_low_hot` given under Results took 7.5 minutes on one core, of which the start-up transient of 198 cycles took 6.2 minutes and the 270 operating points 1.3 minutes. The transient ran through at the 40 ns step limit.

## Results

Every figure below comes from the runs of `make crossed` and `make crossed-linearity` at the crossing and range of its row, without mismatch, on the cells behind the results of the DABIM overview. The `compliance`, `noise`, `comparator` and `linearity` testbenches simulate the array extracted from its drawing (`build/layout/array.gds`, capacitance only) with the other blocks as schematics. The `bias` testbench simulates the schematic of the bias block with its own schematic load of unit cells and sub-cell sources. The sign-off command still labels every row "on the schematic", for the reason given in the DABIM overview, section Sign-off. After a change to a block, run the targets again.

### Specification rows

The specification holds the full-scale change to 0.5 LSB as the output moves from 0.6 V to 0.8 V. It states that row at the slow corner, 1.08 V and -20 C, and the crossings are held to the same number here. It holds the output noise at 100 kHz to 6 pA/rtHz in the 40 uA range, and the project's own row `full_scale` holds the full-scale error of the all-OP word to 5 % in both ranges. The full-scale change, full scale and full-scale error come from `compliance` with IOUTP at 0.6 V and 0.8 V, and the noise from `noise`.

| Crossing | Range | Full-scale change (LSB) | Full scale (uA) | Full-scale error (%) | Noise at 100 kHz (pA/rtHz) | Status |
|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 0.167 | 9.80 | 2.0 | 1.50 | met |
| `ss_high_cold` | 40 uA | 0.140 | 39.00 | 2.5 | 2.67 | met |
| `ss_low_hot` | 10 uA | 0.053 | 9.88 | 1.2 | 1.53 | met |
| `ss_low_hot` | 40 uA | 0.039 | 38.88 | 2.8 | 2.72 | met |
| `ff_low_hot` | 10 uA | 0.156 | 10.24 | 2.4 | 1.60 | met |
| `ff_low_hot` | 40 uA | 0.090 | 38.54 | 3.6 | 2.85 | met |
| `ff_high_cold` | 10 uA | 0.241 | 9.89 | 1.1 | 1.55 | met |
| `ff_high_cold` | 40 uA | 0.193 | 38.31 | 4.2 | 2.79 | met |
| `ss_bcs` | 10 uA | 0.028 | 9.83 | 1.7 | 1.53 | met |
| `ss_bcs` | 40 uA | 0.025 | 39.09 | 2.3 | 2.80 | met |
| `ff_wcs` | 10 uA | 0.281 | 10.20 | 2.0 | 1.56 | met |
| `ff_wcs` | 40 uA | 0.226 | 37.64 | **5.90** | 2.68 | **full_scale missed** |

Since this run the bias has been drawn and its filter resized to 4.9 MOhm and 21.2 pF. With the extracted bias and array, `compliance` at `ff_wcs` gives a full-scale error of 3.1 % and 3.7 % in the 10 uA and 40 uA ranges, and at `ss_bcs` 1.2 % and 1.8 % (`signoff sim crossed/crossed.toml compliance --corner ff_wcs,ss_bcs --at full_scale_ua=10,40`). The other rows of the table were not run again.

The run also takes `compliance` to 1.32 V at `ss_low_hot` and `ss_bcs`, because the row `compliance_high_supply` names that supply. At ss, 1.32 V, 85 C with wcs passives the full-scale change is 0.223 LSB and 0.180 LSB in the 10 uA and 40 uA ranges, and at ss, 1.32 V, -20 C with bcs passives it is 0.167 LSB and 0.154 LSB. The full-scale error stays at 1.6 % or less at both.

With the first-cut isolation switch (60 um / 0.13 um), `ss_high_cold` in the 40 uA range lost 30.3 LSB of full scale between 0.6 V and 0.8 V. The repaired switch gives 0.140 LSB there, and that point is now the sign-off row `compliance_high_supply`.

### Headroom in the whole circuit

The `compliance` testbench, with the all-OP word and IOUTP at 0.6 V, prints the drop across the isolation switch, the lowest COM voltage, the margins (vds minus vdsat) of a cell of source 12 and the least cascode margin of sources 5 to 12.

| Crossing | Range | iso_drop_mv | com_lowest_v | margin_cascode_mv | margin_source_mv | margin_cascode_least_mv |
|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 7.4 | 0.584 | 269 | 99 | 265 |
| `ss_high_cold` | 40 uA | 40.0 | 0.536 | 186 | 70 | 177 |
| `ss_low_hot` | 10 uA | 3.6 | 0.515 | 158 | 90 | 128 |
| `ss_low_hot` | 40 uA | 14.7 | 0.450 | 44 | 60 | 7 |
| `ff_low_hot` | 10 uA | 2.0 | 0.577 | 215 | 72 | 208 |
| `ff_low_hot` | 40 uA | 7.5 | 0.534 | 122 | 53 | 105 |
| `ff_high_cold` | 10 uA | 2.6 | 0.593 | 295 | 81 | 294 |
| `ff_high_cold` | 40 uA | 10.5 | 0.575 | 236 | 60 | 232 |
| `ss_bcs` | 10 uA | 4.6 | 0.469 | 211 | 73 | 176 |
| `ss_bcs` | 40 uA | 20.4 | 0.408 | 110 | 48 | 70 |
| `ff_wcs` | 10 uA | 2.4 | 0.594 | 201 | 97 | 200 |
| `ff_wcs` | 40 uA | 9.2 | 0.578 | 132 | 76 | 128 |

### Linearity

The linearity testbench ran once, at `ss_low_hot` in the 40 uA range. The first cut ran it at `ss_high_cold`, chosen for the compliance failure of the first-cut isolation switch, and with the repaired cells `ss_high_cold` keeps wide margins in every table here. At `ss_low_hot` in the 40 uA range the calibration node is slowest (81.6 ns), the drop across the calibration load is largest at the low supply (0.362 V), and the cascodes of the whole circuit have the least margin (6.5 mV), so it is the crossing that is hardest on the self-measurement. The logic supply stays at the corner's 1.08 V, the same as VDD. The transient, the replay of the recorded comparator decisions and the operating points all ran through, the replayed weights equal the co-simulation's readout, and none of the 270 operating points fell back to gmin stepping.

| Crossing | Range | INL | DNL | Weight error | Start-up | Lowest OP or ON at a decision | Full scale |
|---|---|---|---|---|---|---|---|
| `ss_low_hot` | 40 uA | 0.118 LSB (limit 1.0) | 0.151 LSB (limit 0.75) | 0.015 LSB rms | 178 cycles (stretch 200) | 0.742 V | 38.91 uA |

The specification's weight-error row (0.4 LSB rms) applies to the 10 uA range, so the 40 uA figure is given for reference. No other crossing has a linearity run.

### Bias

From `bias`, with the cell's drain at 0.45 V for the margins.

| Crossing | Range | full_scale_ua | cell_045_na | cell_080_na | cell_rout_gohm | margin_source_mv | margin_cascode_mv | drain_min_v |
|---|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 9.84 | 45.7 | 45.7 | 4.11 | 96 | 134 | 0.366 |
| `ss_high_cold` | 40 uA | 39.13 | 181.7 | 182.0 | 1.13 | 67 | 92 | 0.408 |
| `ss_low_hot` | 10 uA | 9.91 | 46.0 | 46.1 | 3.82 | 87 | 65 | 0.435 |
| `ss_low_hot` | 40 uA | 39.02 | 181.1 | 181.5 | 0.99 | 58 | 7 | 0.493 |
| `ff_low_hot` | 10 uA | 10.27 | 47.7 | 47.8 | 4.00 | 68 | 84 | 0.416 |
| `ff_low_hot` | 40 uA | 38.71 | 179.7 | 180.1 | 1.03 | 49 | 23 | 0.477 |
| `ff_high_cold` | 10 uA | 9.92 | 46.1 | 46.2 | 4.40 | 78 | 153 | 0.347 |
| `ff_high_cold` | 40 uA | 38.48 | 178.7 | 179.0 | 1.18 | 57 | 109 | 0.391 |
| `ss_bcs` | 10 uA | 9.86 | 45.8 | 45.9 | 4.07 | 72 | 158 | 0.342 |
| `ss_bcs` | 40 uA | 39.22 | 182.1 | 182.4 | 1.06 | 48 | 111 | 0.389 |
| `ff_wcs` | 10 uA | 10.24 | 47.5 | 47.6 | 4.09 | 92 | 60 | 0.440 |
| `ff_wcs` | 40 uA | 37.86 | 175.8 | 176.1 | 1.13 | 71 | 3 | 0.497 |

| Crossing | Range | vg_v | vc_v | vg_offset_mv | gain_step_pct | vg_noise_nv | vg_kick_mv | vg_settle_ns |
|---|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | 0.368 | 0.574 | -2.0 | -3.4 | 1.92 | 31 | 344 |
| `ss_high_cold` | 40 uA | 0.470 | 0.658 | -3.6 | -3.6 | 1.93 | 41 | 232 |
| `ss_low_hot` | 10 uA | 0.305 | 0.524 | -1.4 | -1.8 | 2.64 | 36 | 449 |
| `ss_low_hot` | 40 uA | 0.438 | 0.643 | -3.5 | -2.6 | 2.64 | 48 | 360 |
| `ff_low_hot` | 10 uA | 0.156 | 0.373 | -1.7 | -2.2 | 3.82 | 40 | 302 |
| `ff_low_hot` | 40 uA | 0.282 | 0.493 | -6.5 | -5.1 | 3.89 | 53 | 370 |
| `ff_high_cold` | 10 uA | 0.219 | 0.423 | -2.0 | -3.6 | 2.83 | 34 | 332 |
| `ff_high_cold` | 40 uA | 0.315 | 0.509 | -5.8 | -6.0 | 2.89 | 46 | 226 |
| `ss_bcs` | 10 uA | 0.369 | 0.547 | -1.2 | -2.1 | 2.85 | 25 | 372 |
| `ss_bcs` | 40 uA | 0.471 | 0.637 | -2.2 | -2.2 | 2.84 | 39 | 432 |
| `ff_wcs` | 10 uA | 0.155 | 0.401 | -2.8 | -3.7 | 2.59 | 44 | 273 |
| `ff_wcs` | 40 uA | 0.279 | 0.515 | -10.5 | -8.1 | 2.67 | 57 | 299 |

The supply current stays at 3.78 uA to 3.86 uA in operation and 7.74 uA to 8.05 uA in calibration in the 10 uA range, and at 15.06 uA to 15.35 uA and 19.10 uA to 19.47 uA in the 40 uA range. VBN is 0.378 V, 0.317 V, 0.225 V, 0.286 V, 0.377 V and 0.226 V at the six crossings in the order of the table, and stays below 3 uV with CALEN low.

The sub-cell ratios I(k)/I_cell spread over the crossings by at most 0.53 % in the 10 uA range and 1.12 % in the 40 uA range, both for k = 8. On the 7.6 u that sources 0 to 4 carry together, 1.12 % is 0.025 LSB.

| k | 10 uA, lowest | 10 uA, highest | 40 uA, lowest | 40 uA, highest |
|---|---|---|---|---|
| 2 | 0.5009 | 0.5022 | 0.5041 | 0.5075 |
| 3 | 0.3337 | 0.3350 | 0.3368 | 0.3397 |
| 4 | 0.2501 | 0.2512 | 0.2528 | 0.2552 |
| 5 | 0.2000 | 0.2009 | 0.2023 | 0.2043 |
| 6 | 0.1666 | 0.1674 | 0.1686 | 0.1703 |
| 7 | 0.1427 | 0.1435 | 0.1445 | 0.1460 |
| 8 | 0.1249 | 0.1255 | 0.1264 | 0.1278 |

In the 10 uA range the lowest ratios are at `ss_high_cold` and the highest at `ss_bcs` or `ff_low_hot`. In the 40 uA range they are at `ff_wcs` and `ss_bcs`.

### Comparator

From `comparator`, with the extracted array on OP and ON. The offsets are those of the circuit without mismatch and resolve to 0.05 mV. The node capacitance and the leakage do not depend on the range.

| Crossing | Range | offset_low_mv | offset_high_mv | gain_low | gain_high | drop_v | rc_low_ns | rc_high_ns | noise_low_uv | noise_high_uv |
|---|---|---|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 10 uA | -0.008 | -0.008 | 13.31 | 14.34 | 0.336 | 65.2 | 67.5 | 108 | 102 |
| `ss_high_cold` | 40 uA | -0.007 | -0.008 | 13.31 | 14.34 | 0.336 | 73.1 | 72.6 | 95 | 89 |
| `ss_low_hot` | 10 uA | -0.008 | -0.009 | 6.48 | 6.73 | 0.363 | 70.8 | 74.0 | 172 | 161 |
| `ss_low_hot` | 40 uA | -0.008 | -0.008 | 6.48 | 6.72 | 0.362 | 81.6 | 78.9 | 160 | 151 |
| `ff_low_hot` | 10 uA | -0.006 | -0.007 | 5.01 | 4.51 | 0.300 | 53.7 | 59.2 | 188 | 194 |
| `ff_low_hot` | 40 uA | -0.006 | -0.006 | 5.03 | 4.44 | 0.300 | 56.0 | 55.9 | 177 | 190 |
| `ff_high_cold` | 10 uA | -0.006 | -0.007 | 10.76 | 11.51 | 0.280 | 50.0 | 51.9 | 115 | 108 |
| `ff_high_cold` | 40 uA | -0.005 | -0.005 | 10.76 | 11.51 | 0.280 | 51.2 | 51.1 | 102 | 96 |
| `ss_bcs` | 10 uA | -0.006 | -0.006 | 7.85 | 8.78 | 0.289 | 50.5 | 51.9 | 135 | 123 |
| `ss_bcs` | 40 uA | -0.006 | -0.006 | 7.85 | 8.78 | 0.289 | 55.1 | 52.5 | 123 | 112 |
| `ff_wcs` | 10 uA | -0.008 | -0.009 | 8.18 | 5.98 | 0.350 | 69.2 | 80.5 | 148 | 168 |
| `ff_wcs` | 40 uA | -0.007 | -0.008 | 8.21 | 5.81 | 0.349 | 76.0 | 78.2 | 135 | 165 |

| Crossing | node_cap_low_pf | node_cap_high_pf | supply_on_ua | supply_off_na | leak_na | leak_diff_lsb, 10 uA | iso_leak_high_na | iso_leak_high_lsb, 10 uA |
|---|---|---|---|---|---|---|---|---|
| `ss_high_cold` | 1.037 | 1.073 | 6.34 | 0.58 | 0.010 | 0.0001 | 0.004 | 0.000 |
| `ss_low_hot` | 1.037 | 1.095 | 5.79 | 0.67 | 0.133 | 0.0006 | 2.05 | 0.052 |
| `ff_low_hot` | 0.953 | 1.094 | 6.55 | 14.44 | 1.285 | 0.0010 | 31.6 | 0.805 |
| `ff_high_cold` | 0.955 | 0.993 | 7.07 | 1.40 | 0.012 | 0.0002 | 0.137 | 0.003 |
| `ss_bcs` | 0.928 | 0.965 | 5.60 | 0.53 | 0.011 | 0.0001 | 0.003 | 0.000 |
| `ff_wcs` | 1.059 | 1.266 | 7.43 | 16.50 | 1.332 | 0.0011 | 32.4 | 0.826 |

## Where the crossings fall short

**Full scale at `ff_wcs` in the 40 uA range (missed).** The full scale of the all-OP word is 37.64 uA, 5.90 % below the range, against the 5 % of the row `full_scale`. The cells' gate leakage, at its highest with fast devices at 85 C, flows through the filter resistor, which the wcs passives put at its highest value. It lowers VG by 10.5 mV in operation, so every cell current falls by 8.1 % when FAST falls, and the bias testbench alone gives 37.86 uA. At `ff_low_hot`, with the same devices and temperature and bcs passives, the drop is 6.5 mV and the error 3.6 %. The error moves the gain and not the linearity, and no specification row holds it. It is the only row of the sign-off configuration that a crossing misses.

**Node time constant (missed window).** The node time constant must stay between 50 ns and 80 ns at every corner in both ranges (*Calibration load, isolation switches, preamplifier and latch*, section Node time constant). It reaches 81.6 ns at `ss_low_hot` in the 40 uA range with the node near VDD - 0.4 V, and 80.5 ns at `ff_wcs` in the 10 uA range with the node near VDD - 5 mV, both with wcs capacitors and resistors. At `ff_wcs` the node without the 3.2 pF capacitor grows from 1.059 pF at the low end of the input range to 1.266 pF at the high end. The shortest time constant is 50.0 ns, at `ff_high_cold` in the 10 uA range, and the smallest node 0.928 pF, at `ss_bcs`. The linearity run at `ss_low_hot` in the 40 uA range meets every row with the slow node, and `ff_wcs` in the 10 uA range has no linearity run.

**Drop across the calibration load.** The load was sized for a drop of at most 0.35 V at ss_cold for 0.539 of full scale. At `ss_low_hot` the drop is 0.363 V, and at `ff_wcs` 0.350 V. In the linearity run at `ss_low_hot` the lowest OP or ON at a decision is 0.742 V, and the self-measurement still meets every row.

**Cascode margin in the 40 uA range.** With the cell's drain at 0.45 V the cascode keeps 3.5 mV above its saturation voltage at `ff_wcs`, 6.8 mV at `ss_low_hot` and 23 mV at `ff_low_hot`. In the whole circuit the fast switches hold COM at 0.53 V or more, so the cascodes of `ff_wcs` and `ff_low_hot` keep 128 mV and 105 mV. At `ss_low_hot` the slow switches leave COM at 0.450 V, and the least cascode margin of sources 5 to 12 is 6.5 mV. The full-scale change there is 0.039 LSB, so the thin margin costs no row.

**Preamplifier gain and noise.** The preamplifier gain near VDD falls to 4.44 at `ff_low_hot`, and the noise estimate there rises to 194 uV rms. No row reads either figure.
