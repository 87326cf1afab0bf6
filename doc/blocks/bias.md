# Source bias, unit cell and sub-cell sources

Every source of the DAC is built from one cascoded NMOS unit cell. The bias block turns the 5 uA reference into the gate voltage VG, which makes each cell carry one 215th of full scale, and the cascode gate voltage VC, which keeps the cell saturated. The reference inside the bias block is made of the cell's own devices, so the cell current follows process and temperature. Sources 0 to 4 are smaller than a cell and are stacks of the same source device.

All figures below come from the schematic netlists, simulated with `signoff sim` at the corners of the project's limits file.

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

The current spread was taken with 215 cells in one run, one mismatch draw per instance. At the cold corner and the 10 uA range it is 8.2 % to 8.7 % in the first three seeds and 7.7 % to 8.7 % in eight, 8.2 % on average over those 1720 cells. Use 8.2 % when you size the array.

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
| 2 | 0.5014 | 0.5009 | 0.5021 | 0.5057 | 0.5067 | 0.5050 |
| 3 | 0.3342 | 0.3337 | 0.3349 | 0.3381 | 0.3389 | 0.3376 |
| 4 | 0.2506 | 0.2501 | 0.2512 | 0.2539 | 0.2545 | 0.2534 |
| 5 | 0.2004 | 0.2000 | 0.2009 | 0.2032 | 0.2037 | 0.2028 |
| 6 | 0.1670 | 0.1666 | 0.1674 | 0.1694 | 0.1698 | 0.1691 |
| 7 | 0.1431 | 0.1427 | 0.1434 | 0.1452 | 0.1456 | 0.1449 |
| 8 | 0.1252 | 0.1249 | 0.1255 | 0.1270 | 0.1274 | 0.1268 |

Within one range the ratios move by less than 0.5 % between corners. Since the reference stack went from 26 to 27 devices, the tt ratios have moved by at most 0.0002, well below the resolution of the stored weights. Between the ranges they differ by up to 2 %, so each range needs its own nominal weights.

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

The reference stack is 27 source devices and 27 cascodes of the unit cell, connected as a wide-swing diode, so a cell carries a 27th of the 1.25 uA or 5 uA. On the chip the reference source's own 10 MOhm runs from VDD to IREF and adds about 1.5 % to the reference. Together with the gate leakage through the filter resistor this leaves the full scale of the whole circuit between -3.7 % and +3.4 % of its nominal value at every corner (compliance bench). A stack of 26 put it up to 7.1 % high, at ff_hot and 10 uA.

### Cascode gate

VC is the gate of two cell cascodes in a diode connection, which carry the reference current, so they run at 13 times the cell's density. Their source sits on an rppd ladder of 17 kOhm, with 72 kOhm more that a switch shorts at the 40 uA range. The cell's cascode then puts the source device's drain at the ladder voltage plus the extra gate voltage of the denser cascodes. That extra voltage rises with temperature and at the fast corner, like the source device's saturation voltage, which keeps the source device saturated at every corner.

### Filter and bypass

VG comes from the reference stack through 6 MOhm of rhigh and 32 pF of MIM capacitors, a corner near 800 Hz. VG noise at 100 kHz is mostly the resistor's noise current into the capacitors, which falls as the resistor grows, so the resistor is long. The capacitors are MIM because a thin-oxide MOS capacitor of this size leaks about 1 nA at the gate voltage, which drops several mV across 6 MOhm.

While FAST is high, an NMOS switch bypasses the resistor, and a second switch releases the capacitors' bottom plate from VSS. VG then carries only the cell gates and recovers within about 0.4 us from the gate-charge kick of a source turning on or off. A 100 kOhm rhigh keeps the released plate at VSS on average, so nothing steps when FAST falls and the plate switch closes again. The plate switch carries no current and has its full gate drive at 0 V, so its noise and gate leakage do not reach VG.

### Comparator tail bias

While CALEN is high, an output of 1.6 units of the input mirror sinks 2 uA from a PMOS mirror, which feeds a diode-connected w=2u l=1u NMOS. Its gate is VBN. While CALEN is low the branch is cut and VBN is pulled to VSS.

Nothing in the bias block is self-biased. Every current is a copy of IREF, so the block has no second operating point and needs no start-up circuit.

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

## Results

Bias testbench, schematic, no mismatch:

| Figure | tt, 10 uA | ss_cold, 10 uA | ff_hot, 10 uA | tt, 40 uA | ss_cold, 40 uA | ff_hot, 40 uA |
|---|---|---|---|---|---|---|
| cell_045_na | 45.91 | 45.17 | 48.10 | 179.7 | 179.5 | 181.4 |
| cell_080_na | 46.00 | 45.25 | 48.19 | 180.0 | 179.8 | 181.7 |
| cell_rout_gohm | 4.12 | 4.15 | 3.97 | 1.11 | 1.14 | 1.02 |
| margin_source_mv | 83 | 94 | 69 | 59 | 66 | 50 |
| margin_cascode_mv | 114 | 136 | 83 | 65 | 94 | 22 |
| drain_min_v | 0.386 | 0.364 | 0.417 | 0.435 | 0.406 | 0.478 |
| full_scale_ua | 9.89 | 9.73 | 10.36 | 38.71 | 38.66 | 39.07 |
| vg_v | 0.267 | 0.368 | 0.157 | 0.378 | 0.469 | 0.283 |
| vc_v | 0.477 | 0.571 | 0.375 | 0.575 | 0.656 | 0.496 |
| vg_offset_mv | -1.9 | -2.0 | -1.7 | -5.0 | -3.5 | -6.6 |
| supply_ua | 3.8 | 3.8 | 3.9 | 15.2 | 15.1 | 15.3 |
| supply_calibration_ua | 7.9 | 8.0 | 7.8 | 19.3 | 19.2 | 19.3 |
| vbn_v | 0.306 | 0.377 | 0.226 | 0.306 | 0.377 | 0.226 |
| gain_step_pct | -2.9 | -3.4 | -2.3 | -4.5 | -3.6 | -5.1 |
| vg_noise_nv | 2.61 | 1.99 | 3.79 | 2.64 | 1.99 | 3.86 |
| vg_kick_mv | 36 | 26 | 41 | 46 | 39 | 56 |
| vg_settle_ns | 380 | 369 | 293 | 263 | 399 | 358 |

Unit spread testbench, schematic, one mismatch draw per cell:

| Corner, range | Seed 1 | Seed 2 | Seed 3 | Mean current, seed 1 |
|---|---|---|---|---|
| tt, 10 uA | 6.92 % | 7.54 % | 7.43 % | 46.4 nA |
| ss_cold, 10 uA | 8.15 % | 8.70 % | 8.74 % | 45.9 nA |
| tt, 40 uA | 4.52 % | 4.84 % | 4.84 % | 182.5 nA |
| ss_cold, 40 uA | 5.40 % | 5.65 % | 5.78 % | 182.7 nA |

## Headroom in the whole circuit

The bias testbench puts the cell's drain at 0.45 V. In the whole circuit the drain is the source's common node COM, which sits below the output by the drop of the isolation switch and of the source's own switch. The compliance bench prints it with the all-OP word and IOUTP at 0.6 V, together with the margins, vds minus vdsat, of a cell of source 12 and the least cascode margin of sources 5 to 12:

| Corner | Range | iso_drop_mv | com_lowest_v | margin_cascode_mv | margin_source_mv | margin_cascode_least_mv |
|---|---|---|---|---|---|---|
| tt | 10 uA | 3.2 | 0.582 | 249 | 87 | 243 |
| ss_cold | 10 uA | 4.5 | 0.469 | 189 | 96 | 155 |
| ff_hot | 10 uA | 2.5 | 0.594 | 224 | 73 | 223 |
| tt | 40 uA | 13.1 | 0.544 | 173 | 62 | 157 |
| ss_cold | 40 uA | 20.1 | 0.409 | 94 | 66 | 54 |
| ff_hot | 40 uA | 9.5 | 0.577 | 150 | 54 | 146 |

At ff_hot the switches have 1.32 V of gate drive and low thresholds, so COM sits near 0.58 V and the cascode keeps 146 mV or more, although the bias testbench finds only 22 mV with the drain at 0.45 V. The tight corner is ss_cold at 40 uA. There the array switches run out of gate drive, and COM sits 0.63 V to 0.67 V below their gate whatever the output does, so a lower isolation drop hardly raises it. Source 9 has the narrowest switch for its current, 14 cells on 0.5 um, and the lowest COM.

The ladder resistor that sets VC at the 40 uA range is about 17 kOhm. With the earlier 19 kOhm, source 9's cascode kept 45 mV at ss_cold while the source devices kept 62 mV at ff_hot. The shorter ladder lowers VC by about 9 mV and gives 54 mV to both. A wider switch for source 9 would free that margin again.

## Limits

The cells' gate leakage flows through the filter resistor and lowers VG by 1 to 6 mV in operation (vg_offset_mv). In calibration the bypass removes this drop, so after FAST falls every cell current falls by 2.3 % to 5.1 % (gain_step_pct), with the filter's time constant of about 0.2 ms. The drop moves every cell together and changes gain, not linearity.

In this testbench full scale stays within -3.4 % and +3.6 % of its nominal value at every corner, and in the whole circuit within -3.7 % and +3.4 % (compliance bench, `fs_error_pct`). The highest is at ff_hot and the 10 uA range, where VG is only 0.16 V and the reference stack's cascode runs in triode.

The filter capacitors take 8 MIM capacitors of 52 um by 52 um, about 0.022 mm2. They can sit over the array and the bias devices.
