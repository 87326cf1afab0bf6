# Source array layout

The array level holds the 213 unit cells, the stacks of sources 0 to 4, the 13 switch pairs with a dump device each, the dummies and a substrate ring. Every transistor is a PCell of the kit (`nmos` of the SG13_dev library), evaluated once for each size and placed as a cell. One short KLayout script places and wires them, and the GDS is built from source:

```
make -f mk/layout.mk layout          # $PYTHON_EXE layout/draw_array.py, writes build/layout/array.gds
signoff run signoff/array.toml       # DRC, LVS, extraction, the array rows and the planted fault
```

The script prints each source's centroid offset and the load on each COM line as it draws. `python3 model/write_array.py 8.23` (or `make array`) writes the netlist that LVS compares and that the benches simulate. It lists every unit cell as its own instance and writes the stacks of sources 0 to 4 device by device, so the netlist has no `.if` blocks and each device keeps its own mismatch draw. The estimated wire loads of the schematic are gone, since the extraction now gives them.

![Array layout, drawing layers up to Metal3](../array_layout.png)

`layout/plot_array.py` draws this picture from the GDS.

## Ports

All ports are labelled on metal in the top cell `array`.

| Port | Layer | Function |
|---|---|---|
| OP, ON | Metal3 | output buses above the switch row |
| VG | Metal3 | source gate line, joined to the straps at both ends of every row |
| VC | Metal3 | cascode gate line, joined like VG |
| VSS | Metal1 | substrate ring, row ties and shields |
| GP0 to GP12, GN0 to GN12 | Metal2 | switch gates, at the top edge |
| GD0 to GD12 | Metal2 | dump gates, at the top edge |
| VDD | Metal1 | drains of the dump devices, a line under the switch row |

## Floorplan

The cells stand in 22 columns of 15 rows. Columns 0 and 21 and rows 0 and 14 are dummies: the same two devices as a cell, with every terminal and both gates at VSS, so that LVS drops them as shorted. The 13 active rows hold:

| Columns | Contents |
|---|---|
| 1 to 7 and 14 to 20 | full columns of sources 12, 11, 12, 10, 12, 11, 12, mirrored about the centre: 104, 52 and 26 cells |
| 8 to 13 | the centre block: the last cell of sources 10, 11 and 12, sources 5 to 9, the stacks of sources 0 to 4 and 4 dummies |

The centre block is written as a text map at the top of the script. Sources 6, 7 and 9 and six cells of source 8 sit in pairs that are point-symmetric about the block's centre. A stack of k devices takes k slots down one column, with VSS at its foot and its cascode on its top device. The two stacks of source 2 are point-symmetric too.

Each row, from the bottom, carries a p+ substrate tie under its VSS line, the devices (source device, then its cascode on the shared head), the VG line, a VSS shield and the VC line. VG and VC reach Metal2 straps at both ends of every row, and the straps of each side are joined along the bottom row on Metal3, so each gate line is fed from both ends. The shield keeps the cascode bias's noise off VG. In a version without it the two lines coupled 0.59 pF, and the whole circuit's output noise at 100 kHz was 3.02 pA/rtHz with the extracted array against 2.79 with the schematic one. With the shield it is 2.75 against 2.74 (`noise`, tt, 40 uA, no mismatch, each pair from the same netlists of the other blocks).

Each full column's drains sit on one vertical Metal2 COM line. In the centre block each source in a column has its own Metal2 track, reached by a Metal3 stub from each drain. All COM lines rise into a channel above the array, where each source has one horizontal Metal3 line. The lines of sources 10, 11 and 12 reach far out to their columns and keep 1 um from their neighbours. The lines of sources 0 to 9 stay over the centre block.

The switch pairs stand in one row above the channel, half a column apart, with their two devices on a shared COM head. GP and GN rise on Metal2 from the gate contacts to the top edge and cross no VG or VC line. Above the pairs run the OP and ON buses, of equal length. Both drain risers of every pair run up past both buses, so each bus is crossed by the same 39 gate lines and the 13 risers of the other bus.

Each pair has a dump device of the switches' size beside it, which carries the source's current into VDD while both switch gates are low. The dump devices of the left seven pairs stand to their left and those of the right six to their right, each in the gap between two pairs with its GD line midway between the risers of that gap, so OP and ON see the same neighbours and the gap at the centre stays empty. With every dump device on the right, the gate lines ran nearer the ON risers and the buses came out 7.8 % apart. A dump device's source head reaches its pair's COM riser over a Metal3 link 0.52 um above the topmost channel line, where no riser of the array reaches, and its drain sits on a VDD line of Metal1 under the switch row. GD rises to the top edge like GP and GN. The dump devices keep every COM line at its operating voltage through the start-up. Without them an idle source drained its COM line with its own current, at about 1 V/us, and the falling line coupled into the COM lines beside it (see the design failures, "Small sources weighed high with the extracted array").

## Centroid offsets

The script reports each source's current-weighted centroid against the centre of the active slots. A stack device carries 1/k of its stack's current, which is 1/k of a cell.

| Source | On its COM line | Offset x (um) | Offset y (um) |
|---|---|---|---|
| 12 | 105 cells | -0.18 | 0.00 |
| 11 | 53 cells | +0.35 | 0.00 |
| 10 | 27 cells | +0.41 | -0.34 |
| 9 | 14 cells | 0.00 | 0.00 |
| 8 | 7 cells | -1.59 | +1.30 |
| 7 | 4 cells | 0.00 | 0.00 |
| 6 | 2 cells | 0.00 | 0.00 |
| 5 | 1 cell | -11.10 | +13.68 |
| 4 | stacks 1/2 + 1/3 | +6.66 | +12.08 |
| 3 | stacks 1/3 + 1/7 | +1.48 | +6.84 |
| 2 | stacks 1/7 + 1/7 | 0.00 | 0.00 |
| 1 | stack 1/6 | -3.70 | -7.98 |
| 0 | stack 1/8 | +3.70 | -5.70 |

Sources 10 to 12 carry 86 % of full scale and lie within 0.5 um of the centre. The offsets of the smaller sources cost little: a gradient of 1 % over 100 um would move source 4 by 0.14 % of its weight, under 0.002 LSB, and source 5 by 0.18 % of one cell, which the start-up measurement takes up.

## Loads and area

The loads below come from the extracted array (`signoff extract signoff/array.toml` writes `build/extracted/array.spice`). The wiring column sums the extracted capacitors on the net. The node column is the `array_loads` bench: an AC current at 1 MHz into each bus with every switch off, and the change at OP when source 12 joins it, with its switch gate at 2.5 V so that the switch does not hide the line behind its own gain. That figure includes about 5 fF of the switch's channel.

| Item | Wiring (extraction) | Node (array_loads, tt / ss_cold / ff_hot, 40 uA) | Budget |
|---|---|---|---|
| COM line of source 12 | 59.2 fF | 101.0 to 101.6 fF | at most 200 fF |
| OP bus | 22.6 fF | 30.6 to 31.0 fF | at most 300 fF |
| ON bus | 23.2 fF | 31.2 to 31.5 fF | at most 300 fF |
| OP against ON | 2.6 % | 1.7 % | within 5 % |
| VG line | 1010 fF | | |
| VC line | 1238 fF | | |

The budgets are rows of the array's own configuration, so `signoff run signoff/array.toml` judges them at all three corners. The buses alone stay far below the 0.95 pF to 1.15 pF that the OP and ON nodes need in calibration, so the rest of that node has to come from the blocks outside the array.

The array measures 167.2 um by 50.4 um, 8431 um2 (`array.area_um2` of the sign-off run) with dummies, ring and switch row, against a budget of 10000 um2.

## Sign-off

`signoff run signoff/array.toml` ends in SIGNOFF PASS in about 21 s of wall time and one minute of CPU time. DRC finds no violation, LVS matches 516 devices and 45 ports, and the full-scale change from 0.6 V to 0.8 V on both outputs is 0.019 LSB (`array_compliance`, extracted array under the schematic bias block, ss_cold, 40 uA, no mismatch), against 0.5 LSB. The planted fault names source 9 in one slot of the centre block map where source 8 belongs, and LVS refuses it.

Mismatch was not simulated on the extracted array. The whole-circuit benches still simulate the schematic array until the whole circuit's configuration gives the array its layout.
