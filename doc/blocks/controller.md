# Controller through the stock flow

The controller `dabim_ctrl` runs the start-up self-measurement and maps each code onto the 13 sources. It has 229 flip-flops, the product of the code and the weight sum, and the add and subtract chain of the map. This note tells you how the controller goes through the stock OpenROAD flow for IHP SG13G2, what the flow's configuration holds, and what the routed block reaches.

## Running the flow

```
make flow                                               # flow/run_flow.py into build/flow
signoff sim signoff/dabim.toml flow --out build/flowrun -j 1   # the same script as the flow bench, with its rows
```

The script runs the flow stage by stage, from synthesis to the finished database, in its work folder (the argument, or `SIGNOFF_DIR` under `signoff`). It then opens the routed database in one OpenROAD session for each corner, with only that corner's Liberty loaded and the flow's parasitics, and reads the slack. It counts the detailed router's DRC violations and the antenna violations, runs the logic bench on the routed netlist for its switching activity, and reports power at the typical corner. The script stops with a non-zero exit when a stage fails or a report is missing or cannot be read. `python3 flow/run_flow.py DIR --reuse` reports again on a flow already in `DIR`.

It prints these figures:

| Figure | Meaning |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | worst setup and hold slack over the slow and fast corners, with the 5 % derate |
| `setup_slack_slow_ns` and the like | the same at each corner |
| `violations` | `drc_violations` from the detailed router plus `antenna_violations` from `check_antennas` |
| `area_um2` | cell area of the controller, fill cells left out |
| `power_uw`, `current_ua` | power at the typical corner with the logic bench's activity at 1 MHz, and that power over 1.2 V |
| `logic_estimate_ua` | the supply bench's estimate of the same current from the kit's Liberty energies |
| `gate_failures` | failures of the logic bench's typical case on the routed netlist, which must be 0 |

## Configuration

The configuration is `flow/config.mk`, with the constraints in `flow/constraint.sdc`.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | Yosys reads the SystemVerilog with its built-in `read_slang` |
| `ABC_AREA`, `SYNTH_OPERATIONS_ARGS` | area mapping, ripple-carry adders (`flow/lcu_ripple.v`) | at 1 MHz the smallest adders serve. With the platform's Liberty the flow's default Kogge-Stone trees gave 69000 um2 after synthesis, and the ripple carry 63600 um2 |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES`, `TYP_LIB_FILES` | `slow fast`, the kit's Liberty files | repair sees both corners. The kit's files are a later revision than the platform's copies, and the supply bench's estimate reads the same typical file |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold repair leaves a margin at both corners |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.5 | room for the detailed router, whose time dominates the flow |
| `MAKE_TRACKS` | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y | the platform's tracks miss the cells' pin grid |
| `FASTROUTE_TCL` | layer adjustment 0.3 on Metal2 to Metal5 | shorter detailed routing on this kit |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 holds on the clock nets too |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | timing repair waits until the tree is built and the constraints are read again |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | the flow fills after detailed routing, where decap cells break the routing rules |

The port delays count from the clock tree's mean arrival at the registers, through `at_mean_arrival` of the sign-off's port budget helper (`signoff help timing`). Before the tree they count from the clock itself. `flow/post_cts.tcl` therefore sets `::clock_tree_built`, reads the constraints again, repairs setup and hold and legalises the placement. The flow drops `SDC_FILE` before that step, so the path travels as `DABIM_SDC`.

## Constraints

| Ports | Constraint | Reason |
|---|---|---|
| CLK | 1000 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold | 1 MHz clock |
| CODE, RANGE, WSEL | input delay 200 ns at most and 0.1 ns at least | registers of the chip on the same clock |
| CMP | input delay 400 ns at most and 0 at least, after the falling edge | the latch fires on the falling edge and settles within about half a period (22 ns to 31 ns in the comparator bench). The rest leaves 100 ns for the search decision and the mid-scale map |
| RST_N | 100 ns at most, no hold check | asynchronous, and it clears only the reset and range synchronisers |
| DP, DN, RANGE_Q, FAST, CALEN | output delay 950 ns at most and 0 at least | they must settle within 50 ns of the rising edge, so that the sources and the calibration node have the rest of the half period before the latch fires |
| READY, WEIGHT | output delay 200 ns at most and 0 at least | read by the chip on the same clock |

Every input is driven by `sg13g2_buf_4` and every output carries 10 fF.

## Corners and derate

| Corner | Liberty | Used for |
|---|---|---|
| slow | `sg13g2_stdcell_slow_1p08V_125C` | repair in the flow, and the setup and hold slack |
| fast | `sg13g2_stdcell_fast_1p32V_m40C` | repair in the flow, and the setup and hold slack |
| typical | `sg13g2_stdcell_typ_1p20V_25C` | synthesis and power |

The constraints derate every cell and net by 5 %, early by 0.95 and late by 1.05, so the flow's repair and the script's timing both carry it. The script times each corner in its own session with only that corner's Liberty loaded, as sign-off does. Both corners read the parasitics that the flow extracts once with the platform's extraction rules, so the slack carries no separate minimum and maximum RC.

## Power

The script renames the routed netlist's module, puts it under a shell (`flow/gate_wrapper.sv`) that takes the bench's `J0` and `NOMINAL` parameters and dumps the netlist's activity, and runs the logic bench's `typical` case on it in Icarus with the kit's cell models. The case holds three start-ups and three sweeps of all 256 codes, 1385 us at 1 MHz, and every check of the bench must pass on the routed netlist. OpenROAD annotates every pin but the three antenna cells from this VCD and reports power at the typical corner.

Use the VCD and not the default activity. With the default activity, OpenSTA propagates toggle rates that grow along the add and subtract chains, and on the placed database of an earlier configuration it reported 48 mW.

The flow's figure is about twice the supply bench's estimate. The estimate counts the cells of its own synthesis, charges each clock pin every cycle and gives every output 0.25 toggles a cycle, but it has no clock tree. The tree alone takes 11.0 uW of the 34.3 uW, or 9.1 uA. With the flow's figure in place of the estimate, the supply current of the run of record (74.1 uA at tt, 40 uA) would rise by 14.9 uA to 89.0 uA, against the limit of 120 uA.

| Group | Power |
|---|---|
| registers | 13.6 uW |
| clock tree | 11.0 uW |
| logic | 9.8 uW |
| leakage, in the groups above | 0.9 uW |
| total | 34.3 uW |

## Results

All figures come from the `flow` bench in the sign-off run of record (`.ci/run` on a clean clone), which met the rows `flow_setup_slack`, `flow_hold_slack` and `flow_violations`.

| Figure | Value | Where |
|---|---|---|
| Setup slack, slow | 33.75 ns | CMP to the DP and DN registers, through the search decision and the mid-scale map |
| Setup slack, fast | 49.58 ns | DP to its port, against the 50 ns budget |
| Hold slack, slow | 0.320 ns | DP to its port |
| Hold slack, fast | 0.109 ns | DP to its port |
| Routing DRC violations | 0 | detailed router's report |
| Antenna violations | 0 | `check_antennas` |
| Cell area | 65193 um2 | die of 441.3 um x 441.3 um at 40 % utilisation |
| Power at typical, 1 MHz | 34.3 uW (28.6 uA at 1.2 V) | logic bench's typical case on the routed netlist |
| Liberty estimate of the supply bench | 13.7 uA | `logic_estimate_ua` of the same run |

In that run the flow took 5.4 minutes of wall time and 14.6 CPU minutes on 4 threads, at the end of the sign-off with few other runs on the machine. With two other runs on the machine and 2 threads it took 12.4 minutes of wall time and 22.6 CPU minutes, 16.9 of them in the detailed router, whose first pass leaves about 1500 violations, most of them on Metal2, which later passes clear. The machine's load moves the router's time about as much as the floorplan does.
