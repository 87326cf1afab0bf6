# Source bias, unit cell and sub-cell sources

Every source of the DAC is built from one cascoded NMOS unit cell. The bias block turns the 5 uA reference into the gate voltage VG, which makes each cell carry one 215th of full scale, and the cascode gate voltage VC, which keeps the cell saturated. The reference inside the bias block is made of the cell's own devices, so the cell current follows process and temperature. Sources 0 to 4 are smaller than a cell and are stacks of the same source device.

The bias block is drawn (`layout/draw_bias.py`), and every bench of the whole circuit simulates its extraction. Unless a table says otherwise, the figures below come from the extracted bias, simulated with `signoff sim signoff/dabim.toml` at the corners of the project's limits file, while the unit cells and sub-cell sources that a bench adds around it are schematics.

## Unit cell

| Port | Function |
|---|---|
| D | drain, the common node under the source's switch pair |
| G | source device gate (VG) |
| C | cascode gate (VC) |
| S | VSS |

| Device | Size | Reason |
|---|---|---|
| XM1 source device | w=0.15u l=5u | The narrowest device gives the smallest gate area for the target spread, because a low W/L keeps it near moderate inversion, where gm/Id and so the spread per mV of threshold mismatch are lower. |
| XM2 cascode | w=0.3u l=1u | Its gate charge is small, which limits the kick on VC when sources turn on and off. The cell still reaches about 1.1 GOhm. |

The current spread was taken with 215 cells in one run, one mismatch draw per instance, under the schematic bias before it was drawn and resized. The filter does not enter these operating points beyond its leakage drop, so the runs were not repeated. At the cold corner and the 10 uA range it is 8.2 % to 8.7 % in the first three seeds and 7.7 % to 8.7 % in eight, 8.2 % on average over those 1720 cells. Use 8.2 % when you size the array.

The cell stays saturated with its drain at 0.45 V at ss_cold, 1.08 V, 40 uA range, with 66 mV on the source device and 94 mV on the cascode above their saturation voltages. At the 40 uA range, the output resistance per cell is 1.0 to 1.1 GOhm between 0.45 V and 0.8 V on D, which is 4.7 to 5.2 MOhm for the whole array of 215 cells.

## Sub-cell sources

`lsb_source` has the ports of the unit cell and one parameter, `k`, from 1 to 8 (8 if you leave it out). It stacks k copies of the cell's source device in series, with all gates at G, under one cascode of the cell's size. Each copy is a separate instance with its own mismatch draw.

The subcircuit selects its stack with `.if (k == N)` blocks. Signoff moves the dot cards of a schematic ahead of its devices, which breaks these blocks, so you must give the cell as a netlist that is included as it is:

```toml
[[cell]]
name = "lsb_source"
netlist = "cells/lsb_source.spice"
```

The ratios I(k)/I_cell below come from the bias testbench, with the sources' drains at 0.6 V and the mean of 108 cells at 0.6 V as I_cell. Take the nominal weights from the tt columns of the range in use.

| k | tt, 10 uA | ss_cold, 10 uA | ff_hot, 10 uA | tt, 40 uA | ss_cold, 40 uA | ff_hot, 40 uA |
|---|---|---|---|---|---|---|
| 1 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| 2 | 0.5015 | 0.5010 | 0.5022 | 0.5058 | 0.5067 | 0.5051 |
| 3 | 0.3343 | 0.3338 | 0.3350 | 0.3382 | 0.3390 | 0.3377 |
| 4 | 0.2506 | 0.2502 | 0.2512 | 0.2539 | 0.2546 | 0.2535 |
| 5 | 0.2004 | 0.2001 | 0.2009 | 0.2033 | 0.2038 | 0.2029 |
| 6 | 0.1670 | 0.1666 | 0.1674 | 0.1694 | 0.1699 | 0.1691 |
| 7 | 0.1431 | 0.1428 | 0.1435 | 0.1452 | 0.1456 | 0.1450 |
| 8 | 0.1252 | 0.1249 | 0.1255 | 0.1271 | 0.1274 | 0.1268 |

These ratios come from the bias testbench with the extracted bias. Within one range they move by less than 0.5 % between corners. Against the schematic bias with the 26-device stack they have moved by at most 0.0002 at tt, well below the resolution of the stored weights. Between the ranges they differ by up to 2 %, so each range needs its own nominal weights.

## Bias

| Port | Function |
|---|---|
| VDD, VSS | supply |
| IREF | 5 uA reference current into the pin |
| RANGE | 0 for 10 uA full scale, VDD for 40 uA |
| FAST | VDD closes the filter bypass |
| CALEN | VDD turns the comparator tail bias on |
| VG | source device gate, filtered |
| VC | cascode gate |
| VBN | comparator tail gate while CALEN is high, VSS otherwise |

### Reference path

IREF feeds four input units (w=0.5u l=8u). Four equal output units mirror it, one always and three more while RANGE is high, so the next stage carries 1.25 uA or 5 uA. Wide cascodes (w=8u l=0.5u), whose gates are tied to IREF, hold the drains of the input and output units at the same voltage, about 0.3 V, so the ratio holds within 1.5 % at every corner. A PMOS mirror with the same kind of cascodes copies this current into the reference stack and into the cascode bias branch.

The reference stack is 27 unit cells, each a source device under a cascode with its own middle node, connected as a wide-swing diode, so a cell carries a 27th of the 1.25 uA or 5 uA. On the chip the reference source's own 10 MOhm runs from VDD to IREF and adds about 1.5 % to the reference. Together with the gate leakage through the filter resistor this leaves the full scale of the whole circuit without mismatch between -3.7 % and +4.0 % of its nominal value at every corner and at the crossing ff_wcs (section Limits). A stack of 26 put it up to 7.1 % high, at ff_hot and 10 uA.

### Cascode gate

VC is the gate of two cell cascodes in a diode connection, which carry the reference current, so they run at 13 times the cell's density. Their source sits on an rppd ladder of 17 kOhm, with 72 kOhm more that a switch shorts at the 40 uA range. The cell's cascode then puts the source device's drain at the ladder voltage plus the extra gate voltage of the denser cascodes. That extra voltage rises with temperature and at the fast corner, like the source device's saturation voltage, which keeps the source device saturated at every corner.

### Filter and bypass

VG comes from the reference stack through 10 rhigh segments of 0.5 um by 150 um and 3 MIM capacitors of 51.9 um by 90.8 um. The resistor is 4.88 MOhm at tt (3.19 MOhm at ff_hot, 6.76 MOhm at ss_cold, 5.31 MOhm at ff_wcs) and the capacitors make 21.2 pF, so the corner lies near 1.5 kHz and the time constant is about 0.10 ms at tt.

The two sizes follow from two limits. Above the corner VG noise is mostly the resistor's noise current into the capacitors, which goes as 1/(C sqrt(R)), and the capacitors fill the block's area (section Layout). The cells' gate leakage of about 1.5 nA at ff_wcs drops across the resistor and lowers every cell current by about 0.8 % a mV, which sets the full-scale error there. At 4.9 MOhm the drop is 8.0 mV at ff_wcs, 40 uA, and the output noise stays far below its limit, so no longer resistor is needed. The capacitors are MIM because a thin-oxide MOS capacitor of this size leaks about 1 nA at the gate voltage, which drops several mV across the resistor.

While FAST is high, a 4 um / 0.13 um NMOS switch bypasses the resistor, and a second switch releases the capacitors' bottom plate from VSS. VG then carries only the cell gates and recovers within about 0.36 us from the gate-charge kick of a source turning on or off. The bypass switch is wide because at ss_cold and 40 uA, where the reference stack's own resistance is only a few kOhm, a 1 um switch added about as much again: 4 um brought the recovery there from 426 ns to 260 ns (schematic). A 60 um rhigh of about 200 kOhm keeps the released plate at VSS on average, so nothing steps when FAST falls and the plate switch closes again. A shorter one, as with the larger capacitor before, leaves a slow tail on VG after each kick, and a longer one damps the kick less (design failures). The plate switch carries no current and has its full gate drive at 0 V, so its noise and gate leakage do not reach VG.

### Comparator tail bias

While CALEN is high, an output of 1.6 units of the input mirror sinks 2 uA from a PMOS mirror, which feeds a diode-connected w=2u l=1u NMOS. Its gate is VBN. While CALEN is low the branch is cut and VBN is pulled to VSS.

Nothing in the bias block is self-biased. Every current is a copy of IREF, so the block has no second operating point and needs no start-up circuit.

## Layout

`layout/draw_bias.py` draws the block from the kit's PCells, and `make layout` writes `build/layout/bias.gds`. The block is 160 um by 92 um, 14,720 um2, and its outline is the filter capacitors' bottom plate. The three capacitors stand side by side over everything else, each below the kit's largest MIM area of 5625 um2, and their top plates are joined on TopMetal1. The bottom plate on Metal5 covers the whole block, so it shields VG from every line below it. All wiring stays on Metal1 to Metal4.

Below the capacitors the devices stand in rows, bottom up:

| Row | Contents |
|---|---|
| resistors | the 10 filter segments as a serpentine along the block, the plate resistor and the two ladder resistors at its right end |
| reference stack | 27 unit cells in 3 rows of 9 with a ring of dummies, the cascode-gate diodes and the range switch of the ladder at the right |
| NMOS mirror | the 4 input units, the 4 output units and the tail feed interdigitated (in, out 1, out 2, in, tail, in, out 3, out 4, in), a dummy at each end |
| NMOS cascodes | the input and output cascodes with the range switches beside their outputs, the tail cascode and its enable switch, then the switches to VSS |
| PMOS units | the diode, reference-feed and cascode-feed units interdigitated (D R C D R C C R D C R D), the tail mirror beside them, dummies at both ends and between the groups, then the FAST and CALEN inverters |
| PMOS cascodes | the three wide cascodes |

The reference stack uses the array's slots from `layout/unit_grid.py`, which `layout/draw_array.py` also uses: the same source device and cascode, the same orientation, the same VG (here reference), VSS and VC lines in every row, and dummies around it, so each cell sees the neighbours that a cell of the array sees. Between the rows, every net has its own Metal3 track, reached from the pins on Metal2.

VG runs 6 um on Metal1 from the last filter segment, at the bottom-left corner, to a via stack that rises through an island in the bottom plate to the top plates. The bypass switch stands beside it. No switching line runs beside VG: its largest coupling to FAST, RANGE, CALEN or their inverses is 0.05 fF, to the bypass switch's own gate, in the extraction.

| Figure | Value | Run |
|---|---|---|
| Area | 14,720 um2 (160 um x 92 um) | `bias.area_um2`, `signoff run signoff/bias.toml` |
| Filter capacitors | 3 x 7.08 pF, 21.2 pF at tt | kit model for the drawn size |
| Filter resistor | 4.88 MOhm at tt | kit model for the drawn size |
| VG wiring | 36.6 fF, of it 18.6 fF to VSS and 17.0 fF to the bottom plate | extraction, capacitance only |

The block passes DRC and LVS against `cells/bias.spice` in `signoff/bias.toml`.

## Testbenches

Add the benches to your configuration and run them with two cores. Both decks set RANGE from `full_scale_ua`.

```toml
[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "unit_spread"
deck = "benches/unit_spread.sp"
```

```sh
signoff sim CONFIG bias -j 2 --corner tt,ss_cold,ff_hot --at full_scale_ua=10,40
signoff sim CONFIG unit_spread -j 2 --corner tt,ss_cold --at full_scale_ua=10,40 --samples 3
```

`benches/bias.sp` loads VG with 215 unit cells and the eight sub-cell sources. IREF comes from 5 uA with 10 MOhm and 1 pF, fed from a supply of its own at VDD as on the chip, and the logic inputs come through 1 kOhm. Operating points give the figures in operation (FAST and CALEN low) and in calibration (both high). A .noise analysis gives VG noise at 100 kHz in operation. A transient with FAST high turns 105 cells (source 12) off at 1 us and on at 4 us through an NMOS switch with 1 ns edges. A run takes about 30 s of CPU time.

| Figure | Meaning |
|---|---|
| cell_045_na, cell_080_na | cell current with D at 0.45 V and 0.8 V |
| cell_rout_gohm | cell output resistance between those two points |
| margin_source_mv, margin_cascode_mv, margin_mv | vds minus vdsat of the source device, of the cascode, and the smaller, with D at 0.45 V |
| drain_min_v | lowest D with 50 mV on the cascode |
| full_scale_ua | 215 cells at 0.8 V |
| vg_v, vc_v | gate voltages in operation |
| vg_offset_mv | VG less the reference stack's gate, the leakage drop across the filter |
| supply_ua, supply_calibration_ua | VDD current in operation and in calibration |
| vbn_v, vbn_off_mv | VBN with CALEN high and low |
| gain_step_pct | change of the cell current from calibration to operation, after the filter has settled |
| lsb_ratio_1 to lsb_ratio_8 | I(k)/I_cell |
| vg_noise_nv | VG noise at 100 kHz in nV/rtHz, filter in |
| vg_kick_mv, vg_settle_ns | largest VG step after either edge, and the time until VG stays within 0.1 mV of its settled value |

`benches/unit_spread.sp` loads the bias with 215 unit cells, each with its drain at 0.7 V through its own 0 V source, and prints the mean cell current (`cell_current_na`) and the relative spread (`spread_pct`). A run with mismatch takes about 3 s of CPU time.

### Sign-off of the drawn bias

`signoff/bias.toml` checks the drawn bias and the drawn array with DRC, LVS and extraction, and judges three figures with the extracted bias and array in the whole circuit, every other block as its schematic:

| Row | Bench | Corners | Limit |
|---|---|---|---|
| `bias_noise` (locked) | `benches/bias_noise.sp`: one .noise point at 100 kHz of the noise bench's circuit, no sweep | tt, ss_cold, ff_hot, ff_wcs, 40 uA | 6 pA/rtHz |
| `full_scale` | `benches/compliance.sp`: full-scale error of the all-OP word | ff_wcs, 40 uA | 5 % |
| area goal | `bias.area_um2` | | 15,000 um2 |

The corner `ff_wcs` is fast MOS with worst-case passives at 1.32 V and 85 C, where the cells' gate leakage drops most across the filter resistor. The compliance and noise decks include every block's schematic through `benches/all_op.spice`, and the sign-off command replaces those that a configuration lists with their extraction or its own netlists. A `bias_noise` run takes about 15 s of CPU time, and the whole `signoff run signoff/bias.toml -j 2` 72 s of wall time and 1.9 CPU minutes.

## Results

Bias testbench, extracted bias (`signoff sim signoff/dabim.toml bias`), no mismatch:

| Figure | tt, 10 uA | ss_cold, 10 uA | ff_hot, 10 uA | tt, 40 uA | ss_cold, 40 uA | ff_hot, 40 uA |
|---|---|---|---|---|---|---|
| cell_045_na | 46.28 | 45.57 | 48.40 | 181.9 | 181.1 | 183.9 |
| cell_080_na | 46.36 | 45.65 | 48.49 | 182.3 | 181.4 | 184.3 |
| cell_rout_gohm | 4.09 | 4.12 | 3.95 | 1.09 | 1.13 | 1.00 |
| margin_source_mv | 83 | 94 | 69 | 57 | 65 | 48 |
| margin_cascode_mv | 114 | 136 | 83 | 66 | 94 | 22 |
| drain_min_v | 0.386 | 0.364 | 0.417 | 0.434 | 0.406 | 0.478 |
| full_scale_ua | 9.97 | 9.81 | 10.43 | 39.19 | 39.00 | 39.61 |
| vg_v | 0.267 | 0.368 | 0.157 | 0.379 | 0.470 | 0.285 |
| vc_v | 0.477 | 0.571 | 0.375 | 0.575 | 0.655 | 0.496 |
| vg_offset_mv | -1.4 | -1.4 | -1.3 | -3.6 | -2.6 | -4.9 |
| supply_ua | 3.8 | 3.8 | 3.9 | 15.2 | 15.0 | 15.3 |
| supply_calibration_ua | 7.8 | 7.9 | 7.8 | 19.2 | 19.2 | 19.3 |
| vbn_v | 0.306 | 0.377 | 0.226 | 0.306 | 0.377 | 0.226 |
| gain_step_pct | -2.1 | -2.4 | -1.7 | -3.3 | -2.6 | -3.8 |
| vg_noise_nv | 4.32 | 3.17 | 6.40 | 4.33 | 3.16 | 6.44 |
| vg_kick_mv | 30 | 26 | 34 | 44 | 36 | 52 |
| vg_settle_ns | 286 | 290 | 356 | 270 | 269 | 321 |

Against the schematic bias with 32 pF and 6.6 MOhm (both at tt from the kit models), VG noise has risen by about 1.7 times and the leakage drop and the gain step have fallen by about a quarter. The slowest recovery from a kick is now 356 ns, against 399 ns before, although at ff_hot in the 10 uA range it has grown from 293 ns.

The linearity testbench runs the start-up and every code on the whole circuit, with the extracted array. Without mismatch in the 10 uA range it gives:

| Corner | Bias | INL (LSB) | DNL (LSB) | Weight error (LSB rms) | Stored weight of source 12 |
|---|---|---|---|---|---|
| tt | before the resize, schematic | 0.259 | 0.194 | 0.046 | 3171 |
| tt | drawn, extracted | 0.317 | 0.194 | 0.055 | 3051 |
| ss_cold | drawn, extracted | 0.116 | 0.157 | 0.013 | 3255 |
| ff_hot | drawn, extracted | 0.309 | 0.234 | 0.100 | 2839 |

The CI run of record gave 0.297 LSB at ff_hot with the bias before the resize. At tt the whole difference comes from two marginal trials of the start-up, which the resize flipped (design failures). The 40 uA range was not run.

Unit spread testbench, schematic bias before the resize, one mismatch draw per cell:

| Corner, range | Seed 1 | Seed 2 | Seed 3 | Mean current, seed 1 |
|---|---|---|---|---|
| tt, 10 uA | 6.92 % | 7.54 % | 7.43 % | 46.4 nA |
| ss_cold, 10 uA | 8.15 % | 8.70 % | 8.74 % | 45.9 nA |
| tt, 40 uA | 4.52 % | 4.84 % | 4.84 % | 182.5 nA |
| ss_cold, 40 uA | 5.40 % | 5.65 % | 5.78 % | 182.7 nA |

## Output noise

The noise bench (`noise`, and `bias_noise` in `signoff/bias.toml`) gives the output noise at 100 kHz with the all-OP word in the 40 uA range. The bias share is the root sum of squares of the contributions of the bias block's devices in the same .noise run, and nearly all of it is the filter resistor, the plate switch and the cascode-gate diodes. Extracted bias and array:

| Corner | Output noise (pA/rtHz) | Bias share (pA/rtHz) | Array share (pA/rtHz) |
|---|---|---|---|
| tt | 3.01 | 1.66 | 2.51 |
| ss_cold | 2.84 | 1.43 | 2.46 |
| ff_hot | 3.27 | 2.05 | 2.55 |
| ff_wcs | 2.90 | 1.44 | 2.52 |

The limit is 6 pA/rtHz for the output and 3.6 pA/rtHz for the bias line.

## Headroom in the whole circuit

The bias testbench puts the cell's drain at 0.45 V. In the whole circuit the drain is the source's common node COM, which sits below the output by the drop of the isolation switch and of the source's own switch. The compliance bench prints it with the all-OP word and IOUTP at 0.6 V, together with the margins, vds minus vdsat, of a cell of source 12 and the least cascode margin of sources 5 to 12:

| Corner | Range | iso_drop_mv | com_lowest_v | margin_cascode_mv | margin_source_mv | margin_cascode_least_mv |
|---|---|---|---|---|---|---|
| tt | 10 uA | 3.2 | 0.582 | 249 | 86 | 244 |
| ss_cold | 10 uA | 4.6 | 0.469 | 189 | 95 | 155 |
| ff_hot | 10 uA | 2.5 | 0.594 | 224 | 73 | 223 |
| tt | 40 uA | 13.2 | 0.543 | 172 | 61 | 157 |
| ss_cold | 40 uA | 20.3 | 0.409 | 94 | 65 | 54 |
| ff_hot | 40 uA | 9.6 | 0.577 | 150 | 53 | 146 |

These come from the compliance bench with the extracted bias and array.

At ff_hot the switches have 1.32 V of gate drive and low thresholds, so COM sits near 0.58 V and the cascode keeps 146 mV or more, although the bias testbench finds only 22 mV with the drain at 0.45 V. The tight corner is ss_cold at 40 uA. There the array switches run out of gate drive, and COM sits 0.63 V to 0.67 V below their gate whatever the output does, so a lower isolation drop hardly raises it. Source 9 has the narrowest switch for its current, 14 cells on 0.5 um, and the lowest COM.

The ladder resistor that sets VC at the 40 uA range is about 17 kOhm. With the earlier 19 kOhm, source 9's cascode kept 45 mV at ss_cold while the source devices kept 62 mV at ff_hot. The shorter ladder lowers VC by about 9 mV and gives 54 mV to both. A wider switch for source 9 would free that margin again.

## Limits

The cells' gate leakage flows through the filter resistor and lowers VG by 1.3 mV to 4.9 mV in operation at the three corners (vg_offset_mv), and by 8.0 mV at ff_wcs in the 40 uA range. In calibration the bypass removes this drop, so after FAST falls every cell current falls by 1.7 % to 3.8 % (gain_step_pct), with the filter's time constant of about 0.10 ms at tt. In a transient of the bias testbench's circuit at tt, 40 uA, the drop has reached 22 % of its final value 22 us after FAST falls, 56 % after 84 us and 98 % after 400 us. The drop moves every cell together and changes gain, not linearity.

Without mismatch the whole circuit keeps its full scale within -3.7 % and +4.0 % of its nominal value (compliance bench, `fs_error_pct`, extracted bias and array):

| Corner | 10 uA | 40 uA |
|---|---|---|
| tt | -0.6 % | -2.4 % |
| ss_cold | -2.2 % | -2.8 % |
| ff_hot | +4.0 % | -1.3 % |
| ff_wcs (fast MOS, wcs passives, 1.32 V, 85 C) | +3.1 % | -3.7 % |

The highest is at ff_hot and the 10 uA range, where VG is only 0.16 V and the reference stack's cascode runs in triode, and the lowest at ff_wcs and 40 uA, where the leakage drop is largest. A shorter filter resistor would shrink the error at ff_wcs and raise it at ff_hot, 10 uA.
