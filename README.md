# DABIM

DABIM is an 8-bit differential current-steering DAC for IHP SG13G2 that cancels photodiode dark current at a transimpedance amplifier input. It reaches its linearity with small, poorly matched unit cells. The sources are sized with sub-binary redundancy, measured against each other at start-up, and driven through a digital pre-correction map. A pin selects a full scale of 10 uA or 40 uA. The design follows the method of the thesis *Design of a digitally pre-corrected DAC with built-in self-measurement* (J.M. de Meulmeester, Eindhoven University of Technology, 2005), chapters 5 and 6.

```
  CODE[7:0]  RANGE  RST_N  CLK   WSEL[3:0]
      |        |      |     |       |
  +---v--------v------v-----v-------v--+           CMP
  |      dabim_ctrl (SystemVerilog)    |<-----------------------+
  +--+-------+------+---------+--------+--> READY, WEIGHT[12:0] |
     |RANGE_Q|FAST  |CALEN    | DP/DN[12:0]                     |
  +--v-------v--+   |     +---v-----+                     +-----+-----+
  |    bias     |   |     | drivers |                     |   latch   |
  | IREF x1/x4, |   |     +---+-----+                     +-----^-----+
  | RC on VG    |   |         | GP/GN                     +-----+-----+
  +--+---+---+--+   |     +---v---------------+           |  preamp   |
   VG|   |VC |VBN   |     |       array       |           +--^-----^--+
     +---+---|------|---->| 13 sources: cells,|  OP, ON      |     |
             |      |     | cascodes, switches+-----+--------+-----+
             |      |     +-------------------+     |
             |      +-------------------------> cal_load (R pair to VDD)
             |      +-------------------------> out_switch ----> IOUTP, IOUTN
             +----------------------------------> preamp tail
```

## Results

The figures below come from the sign-off run of `.ci/run` at commit 7b891c0 in a clean clone with an empty HOME on 8 cores, with no other work on the machine (the run of record). Every whole-circuit bench simulated the array, the bias, the calibration load, the preamplifier and the latch as extracted from their drawings (capacitance only), with the drivers and the isolation switches as schematics, and the model figures come from `model/dac.py` with parameters from the model bench's block runs at the same corner and seed. Each row gives the worst figure over the corners, ranges and mismatch samples that it names. That run ended in SIGNOFF PASS for the array, the bias and the calibration path, and SIGNOFF OPEN for the whole circuit, with only the listed miss of the planted fault `short_cascode` open. The datasheet (`doc/datasheet.md`) gives the least, typical and greatest figure of each row in both ranges.

| Row | Worst | Where | Limit | Margin |
|---|---|---|---|---|
| INL, no mismatch, typical (`function_typical`) | 0.162 LSB | tt, 40 uA | 1 | 0.838 |
| INL, no mismatch, every corner (`function_corners`) | 0.163 LSB | ff_hot, 40 uA | 1 | 0.837 |
| INL with mismatch (`inl`, 18 runs) | 0.169 LSB | ff_hot, 10 uA, sample 3 | 1 | 0.831 |
| DNL with mismatch (`dnl`, 18 runs) | 0.244 LSB | tt, 40 uA, sample 2 | 0.75 | 0.506 |
| Weight error (`weight_error`, 9 runs) | 0.043 LSB rms | ff_hot, 10 uA, sample 3 | 0.4 | 0.357 |
| Full-scale change, 0.6 V to 0.8 V (`compliance`) | 0.027 LSB | ss_cold, 40 uA | 0.5 | 0.473 |
| Output noise at 100 kHz (`noise`) | 3.27 pA/rtHz | ff_hot, 40 uA | 6 | 2.73 |
| Supply current (`supply`) | 74.1 uA with the controller at its Liberty estimate without clock tree (`supply` bench); 92.2 uA with the routed controller (`flow` bench) | tt, 40 uA | 120 | 45.9; 27.8 |
| Yield at 1 LSB, model (`yield`, 12 runs of 1000 instances) | 100.0 % | every run (12) | 99 | 1.0 |
| Model against transistors, largest INL (`model_agreement`, 4 runs) | 0.016 LSB | tt, 10 uA, sample 2 | 0.3 | 0.284 |
| Yield at 0.5 LSB, model (`yield_half_lsb`, stretch) | 100.0 % | every run (12) | 99 | 1.0 |
| Start-up (`calibration_cycles`, stretch) | 178 cycles | every corner, both ranges | 200 | 22 |
| Logic bench failures and unknown outputs after reset | 0 and 0 | Icarus | 0 | 0 |
| Setup and hold slack of the routed controller (`flow_setup_slack`, `flow_hold_slack`) | 32.8 ns and 0.107 ns | slow and fast corners, 5 % derate | 0 | 0.107 ns |
| Routing and antenna violations (`flow_violations`) | 0 | routed controller | 0 | 0 |
| Full-scale error of the all-OP word without mismatch (`full_scale`, own row) | 3.99 % | ff_hot, 10 uA | 5 | 1.01 |
| Full-scale change at ss, 1.32 V, -20 C (`compliance_high_supply`, own row) | 0.153 LSB | ss_cold, 40 uA, 1.32 V | 0.5 | 0.347 |
| Model against transistors without mismatch, 10 uA (`function_model_agreement`, own row) | 0.016 LSB | ff_hot, 10 uA | 0.1 | 0.084 |
| Full-scale change of the extracted array alone (`array_compliance`, `signoff/array.toml`) | 0.024 LSB | ss_cold, 40 uA | 0.5 | 0.476 |
| Output noise with the extracted bias (`bias_noise`, `signoff/bias.toml`) | 3.27 pA/rtHz | ff_hot, 40 uA | 6 | 2.73 |
| Full-scale error at fast MOS, worst-case passives, 1.32 V, 85 C, without mismatch (`full_scale`, `signoff/bias.toml`) | 3.74 % | ff_wcs, 40 uA | 5 | 1.26 |
| Decision threshold of the drawn calibration path (`calibration_threshold`, `signoff/calibration.toml`) | 0.078 LSB | ff_hot, 10 uA | 0.25 | 0.172 |

The supply row adds the controller's current estimated from the kit's Liberty energies (13.8 uA), since the co-simulated controller draws none. The routed controller with the logic bench's switching activity draws 31.8 uA (`flow` bench, 38.2 uW), the difference mostly in its clock tree, and with that figure the supply current is 92.2 uA, still inside the limit. The design failures record the difference.

With the drawn path and the extracted array on OP and ON, the model bench's node runs put the calibration node's time constant at 55 ns to 78 ns at every sign-off corner in both ranges (run of record; no row reads it; `doc/blocks/comparator.md`, section Node time constant).

Without mismatch the start-up agrees with the model on the run's own source currents and comparator offset to 0.016 LSB at 10 uA (`function_model_agreement`: 0.0158 LSB at ff_hot, 0.0007 at tt and 0.0001 at ss_cold), where the run of record before the dump devices found 0.26 and 0.30 LSB of INL at tt and ff_hot against 0.11 LSB from the model. The cause was the COM lines of idle sources, which drained during the start-up and coupled into the lines of their active neighbours (design failures, "Small sources weighed high with the extracted array"). Each source now has a dump device that keeps its COM line still, and the controller adds a residue correction to every measured weight (section Model).

The supply bench's output current, 40.0 uA at the 40 uA range in the run of record, is taken 5 us to 67 us after the bias filter bypass opens at READY (22 us to 84 us in the run before, which read 39.9 uA). The first cut read 41.6 uA there: while the bypass was closed the cells carried 4.6 % more than their settled current, and the gate leakage of the cells then pulled VG down through the 6 MOhm filter with a time constant of 0.22 ms, so the window still held part of that step. With the reference stack of 27 cells the same window reads 40.0 uA against 38.6 uA settled.

### Area

| Block | Drawn area | Budget | Run |
|---|---|---|---|
| Array with switches, dump devices, cascodes, dummies and ring | 8431 um2 (167.2 um x 50.4 um) | 10000 um2 (plan) | `array.area_um2`, `signoff/array.toml` |
| Bias with its 21.2 pF filter over its devices | 14720 um2 (160.0 um x 92.0 um) | 15000 um2 | `bias.area_um2`, `signoff/bias.toml` |
| Calibration load, preamplifier and latch | 7902 um2 (5291, 1835 and 776 um2) | 8000 um2 | `calibration_area_um2`, `signoff/calibration.toml` |
| Controller, routed | 67372 um2 of cells | | `flow` bench |

The drivers and the isolation switches are not drawn (66 um2 of devices from their schematics). Every drawn block passes DRC and LVS in its own sign-off.

## Quick start

```
make setup typical
make test
```

The first command installs the Python packages, builds the controller for the co-simulation, draws the array, the bias and the calibration path, and runs the whole circuit, with those blocks extracted, at the typical corner in both ranges. The second runs the project's tests and the whole sign-off, and prints the open items. Both need the tools listed below on the PATH, the IHP SG13G2 kit under `PDK_ROOT` and KLayout's Python module in `PYTHON_EXE`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 V to 1.32 V) analog supply and ground |
| IREF | input | 5 uA reference current into the pin |
| CLK | input | 1 MHz clock |
| RST_N | input | asynchronous reset, active low; start-up begins at its release |
| RANGE | input | full scale, 0 for 10 uA and 1 for 40 uA; a change restarts the start-up |
| CODE[7:0] | input | code, sampled on the rising edge of CLK once READY is high |
| IOUTP, IOUTN | output | output currents, about CODE/255 and (255 - CODE)/255 of full scale, from 0.6 V to 0.8 V |
| READY | output | high once the start-up has ended |
| WSEL[3:0] | input | selects a stored weight for readout |
| WEIGHT[12:0] | output | stored weight of source WSEL, in units of u with 3 fraction bits, and 0 for WSEL 13 to 15 |

The controller runs from its own supply of the analog supply's voltage.

## Operation

After reset is released, or after RANGE changes, the controller isolates the outputs, connects the resistor pair and the comparator, closes the bias filter bypass and sends every source's current into VDD through its dump device. After 16 settling cycles it measures sources 5 to 12 in turn. For each it searches a sum of smaller sources that just stays below the source, once with the source on OP and once on ON, and stores the mean of the two sums as the source's weight, which cancels the comparator's offset, with 1.5 eighths of u added for the residue that the search leaves below each source. A source outside the trial keeps running into VDD, so its COM line never moves. Sources 0 to 4 keep nominal weights. The last search word is followed directly by the mid-scale word, and the start-up ends in three steps of 8 cycles: mid-scale with the filter bypass and the calibration path still on, then the outputs connected, then the filter in and READY high. From then on each code is mapped by the successive-approximation sign, add and subtract algorithm onto the 13 sources. The mid-scale word holds until the first code sampled with READY high reaches the switches on the following edge.

## Array

The unit cell's current spread was measured with 215 cell instances in one run, each with its own mismatch draw (`benches/unit_spread.sp`, ss_cold, 10 uA range, schematic): 8.15 % in seed 1, 8.23 % on average over eight seeds. `model/sizing.py` sizes the sources with the iterative procedure of the thesis, section 5.2.2, at 4 sigma, in a formula unit u of a quarter cell, and rounds each source of one cell or more down to whole cells (section 6.4). Sources below one cell are stacks of the cell's current device (`lsb_source`, k devices in series for 1/k of a cell), rounded down to one or two stacks, and their nominal weights are their simulated typical ratios. `python3 model/sizing.py 8.23` gives:

| Source | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Size (u) | 0.50 | 0.67 | 1.15 | 1.91 | 3.34 | 4 | 8 | 16 | 28 | 56 | 108 | 212 | 420 |
| Cells or stacks | 1/8 | 1/6 | 1/7+1/7 | 1/3+1/7 | 1/2+1/3 | 1 | 2 | 4 | 7 | 14 | 27 | 53 | 105 |
| Spare redundancy (LSB) | -0.15 | -0.05 | 0.01 | 0.12 | 0.26 | 1.06 | 1.06 | 1.06 | 2.25 | 2.25 | 3.43 | 4.62 | 5.81 |

The sum is 859.6 u (214.9 cells), so 1 LSB is 3.37 u. J0, the first measured source, is 5: the first source from which every source has at least 1 LSB of spare redundancy. The behavioural model confirms it (section Model).

### Layout

The level `array` is drawn by `layout/draw_array.py` from the kit's PCells (`make layout` writes `build/layout/array.gds`). The unit cells stand in columns of 15 rows, source device under its cascode, with a dummy row at top and bottom and a dummy column at each side. Sources 12, 11 and 10 take 8, 4 and 2 full columns, mirrored about the centre, and the rest of the cells and the stacks of sources 0 to 4 fill a common-centroid block of 6 columns at the centre. VG, VC and VSS run in every row, with a VSS line between VG and VC, and the 13 switch pairs, each with a dump device that takes an idle source's current to VDD, stand in one row above the columns under two equal OP and ON buses. `doc/blocks/array.md` gives the floorplan and its reasons, and `doc/array_layout.png` shows it.

| Figure | Value | Budget | Run |
|---|---|---|---|
| Area, dummies and ring included | 8431 um2 (167.2 um x 50.4 um) | 10000 um2 | `array.area_um2`, `signoff run signoff/array.toml` |
| COM line of source 12 | 101 fF to 102 fF | 200 fF | `array_loads`, extracted, three corners |
| OP and ON buses, switches off | 30.6 fF to 31.5 fF, 1.7 % apart | 300 fF, 5 % | `array_loads`, extracted |
| Largest centroid offset, sources 6 to 12 | 2.1 um (source 8) | | printed by `layout/draw_array.py` |

Sources 0 to 5 sit off the centroid by up to 18 um, which a gradient of 1 % per 100 um turns into less than 0.002 LSB. The array passes DRC and LVS (516 devices, the 148 dummies with every terminal at VSS dropped), and the whole-circuit benches simulate its Magic extraction (capacitance only). The benches leave the shorted dummies out of the simulated netlist as well, since they carry no current and join no two nets.

## Model

`model/dac.py` is the behavioural model that the yield rows judge. An instance draws every unit cell and every stack of sources 0 to 4 on its own, from the mean current, spread and stack ratios that the block runs measured at the same corner and seed. Each source's current then follows its node's voltage through the array's output conductance. In calibration the two nodes are the resistor pair's drops, each settles from the last word for 495 ns with the node's time constant, and the comparator decides on their difference against its offset and noise, taken between the two ends of its input range. One offset is drawn for an instance and a new noise sample for every decision. The search, the average of both polarities with 3 fraction bits and the residue correction, the nominal weights below J0 and the sign, add and subtract map are those of `model/algorithm.py`, which the logic bench holds the RTL to. INL and DNL come from `benches/measure.py`, as in the linearity bench. A run of 1000 instances takes about 2 s.

The `model` bench prints the yield at 1 LSB and 0.5 LSB, the 99th percentiles of INL and DNL, and the share of instances with a saturated search (one that kept every trial or none), for J0 at 3 to 7 on the same instances. Over the 12 runs of the CI run of record (three corners, two ranges, two samples, with the residue correction below) it gives:

| J0 | Least yield at 1 LSB | Greatest 99th percentile of INL | Greatest share with a saturated search |
|---|---|---|---|
| 3 | 100 % | 0.43 LSB | 80.8 % |
| 4 | 100 % | 0.40 LSB | 56.5 % |
| 5 | 100 % | 0.30 LSB | 5.2 % |
| 6 | 100 % | 0.32 LSB | 4.6 % |
| 7 | 100 % | 0.46 LSB | 3.5 % |

Every choice meets the yield row. Below 5 the searches of sources 3 and 4 saturate in a large share of the instances, since their spare redundancy is smaller than the comparator's offset spread, and their clipped weights raise the INL. Above 5 more sources keep a nominal weight whose error the redundancy no longer covers. J0 = 5 gives the lowest of these worst-case percentiles, so J0 stays at 5.

The search keeps the largest sum that stays below each source, so each result is low by what its last trial leaves, 1.7 eighths of u on average with these sources. The controller adds 1.5 eighths to every measured weight, which the model chose over 1 and 2 eighths and over none: over 12 runs of block figures (`model` bench with the dump devices, three corners, two ranges, samples 1 and 2) the greatest 99th percentile of INL was 0.287 LSB against 0.310 LSB without it, and 0.352 LSB of DNL against 0.381. The design failures give the whole comparison.

The linearity bench compares model and transistors on one seed. It takes the source currents from its own single-source operating points, less the all-ON point, and finds the comparator offset that best repeats the recorded decisions of the start-up with those currents. The model then runs the start-up and the map with these currents and this offset, and `model_inl_difference_lsb` is the difference between its largest INL and the transistors'. The offset fit leaves up to 16 of the 136 decisions unexplained in the CI run of record, because the sources run at the calibration node's voltage there and at the TIA's in the operating points.

## Sign-off

`signoff` is a required tool. It is the project's sign-off command and judges every row from the project's benches at the corners of the locked limits files. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/array.toml` | analog | the drawn array: DRC, LVS, extraction, `array_compliance` (locked in `signoff/array.limits.toml`), the layout budgets of the COM line and the buses, the area goal and the planted layout fault |
| `signoff/bias.toml` | analog | the drawn bias and array: DRC, LVS, extraction, `bias_noise` (locked in `signoff/bias.limits.toml`), the full-scale error at the crossing `ff_wcs` (fast MOS, worst-case passives, 1.32 V, 85 C), the area goal |
| `signoff/calibration.toml` | analog | the drawn calibration path (`cal_load`, `preamp`, `latch`) and the drawn array: DRC, LVS, extraction, `calibration_threshold` (locked in `signoff/calibration.limits.toml`) and the area goal of the three blocks |
| `signoff/dabim.toml` | models | every row of the specification (locked in `signoff/dabim.limits.toml`), the project's own rows `full_scale`, `compliance_high_supply` and `function_model_agreement`, and the planted circuit and logic faults |

`signoff/dabim.toml` gives the array, the bias and the calibration path their layouts, so every whole-circuit bench simulates them as extracted from `build/layout/` (capacitance only), with the other blocks as schematics. The sign-off's tables still label those rows "on the schematic", because the configuration is of kind models and the drivers and output switches are schematics. Each run's `cells.spice` holds the extracted blocks.

Run one bench at one corner while you work, for example:

```
signoff sim signoff/dabim.toml compliance --corner ss_cold --at full_scale_ua=40
```

| Bench | Kind | What it runs |
|---|---|---|
| `linearity` | command, `benches/linearity.py` | d_cosim transient of the start-up at 1 MHz with the RTL in Icarus, CMP recorded and replayed into the same RTL (the replayed weights must equal the co-simulation's readout), then all 256 codes and the 13 single sources as operating points of the same circuit, and the model's largest INL for this run's source currents and comparator offset (section Model) |
| `compliance` | deck | drivers at the all-OP word, IOUTP held at 0.6 V and 0.8 V; prints the full-scale change and error, the isolation switch drop, the lowest COM voltage and the saturation margins of replica cells on the COM lines of sources 5 to 12 |
| `noise` | deck | drivers at the all-OP word, .noise of the current through a 0 V sense source in series with the TIA model |
| `supply` | command, `benches/supply.py` | d_cosim transient, start-up then 64 random codes at 1 MHz; adds the controller's current estimated from the kit's Liberty energies, printed apart |
| `logic` | command, `tests/logic/logic_bench.py` | Icarus self-checking bench of the controller against `model/algorithm.py`, which compares every cycle of the start-ups from reset, after a reset in the middle of a search and after RANGE changes in the search and in operation, also with CODE and WSEL changing on every edge, reads WSEL 13 to 15 as 0 and maps all 256 codes after each start-up, with weights up to the 13-bit limit. The reset test fails on any unknown output after reset. |
| `flow` | command, `flow/run_flow.py` | the controller through the stock OpenROAD flow, timed at the kit's slow and fast Liberty corners one at a time, with routing and antenna violations and the power at typical from a gate-level run of the logic bench |
| `bias`, `comparator`, `unit_spread` | deck | block benches, run with `signoff sim` while designing; no row reads them |
| `model` | command, `benches/model.py` | block runs at the run's corner and seed through `benches/model_blocks.py` (200 unit cells and 24 stacks of each height as separate instances under the bias block, the extracted array's output conductance, the calibration load and node with source 12 on, and 30 whole comparators, each in a deck of its own with its own mismatch seed, for offset, gain and .noise at both ends of the input range), then 1000 instances of `model/dac.py` with a fixed seed, for the first measured source at 3 to 7 and for the same cells as a plain binary array |
| `nominal` | command, `benches/linearity.py --nominal` | every code as an operating point with the nominal weights and no self-measurement, for the datasheet; run with `make nominal`, no row reads it |
| `bias_noise` | deck, `signoff/bias.toml` | the noise bench's circuit with the extracted bias and array, one .noise point at 100 kHz |
| `array_compliance`, `array_loads` | deck, `signoff/array.toml` | the extracted array under the bias block's schematic with its outputs at 0.6 V and 0.8 V, and the loads of its COM line of source 12 and its buses |
| `calibration_threshold` | command, `benches/calibration_threshold.py`, `signoff/calibration.toml` | searches of the extracted calibration path's switching point at both ends of its input range, approached from both sides (`doc/blocks/comparator.md`) |

Benches load each output with a TIA input model (0.7 V behind 1 kOhm, with 5 pF), feed IREF from a 5 uA source with 10 MOhm and 1 pF, and drive CLK and the pins with 1 ns edges through 1 kOhm. ngspice has no periodic noise analysis, so the output noise is the .noise figure of the circuit held at the all-OP word.

The linearity bench starts every operating point from the solved all-OP point of the transient deck, with nodesets on the named nodes of the circuit but the switch drivers and the switch gates. The nets that the extraction names by position and the thermal nodes of the kit's resistors are left free, since they follow their neighbours in a step or two and each pinned node makes every iteration of a point dearer (design failures, "Operating points slowed by the drawn blocks' nets"). The kit's MOS models have no voltage limiting, and from the default start every point fell back to gmin stepping. The drivers' inner nodes and the switch gates get keepers instead: each pulls its node toward the rail that the word gives it through 100 Ohm, and carries no current within 10 mV of that rail. The bench fails any point whose kept nodes end outside that band, so every point is an operating point of the circuit alone. The operating-point deck uses KLU, and the bench checks that its all-OP current equals the transient deck's within 2e-4, which another mismatch draw misses by about 5e-3.

Runs of the crossed corners (slow or fast devices at the other end of the supply and temperature ranges, and with the passives of the other side) are made outside CI with `make crossed` and `make crossed-linearity`, and recorded in `doc/crossed.md`. With the drawn bias and calibration path every specification row and the project's own rows are met at the six crossings, and the linearity run at the hardest of them (ss, 1.08 V, 85 C, 40 uA) gives INL 0.131 LSB. The first crossed runs, with the schematic bias, found the row `full_scale` missed at fast devices with worst-case passives, 1.32 V and 85 C, in the 40 uA range (5.90 % against 5 %). With the drawn bias and its filter resistor of 4.9 MOhm the compliance bench gives 3.74 % there, and `signoff/bias.toml` holds that crossing. The calibration node's time constant reaches 82.0 ns at ss, 1.08 V, 85 C in the 40 uA range, outside the plan's 50 ns to 80 ns, while that crossing's linearity run meets every row it reads.

## Run times

The run of record at commit 7b891c0 ran on an AMD EPYC at 2.25 GHz with 8 cores and one thread a core; the runs before it were recorded on a 2.0 GHz Xeon with 8 cores. The first two rows come from the Xeon.

| Run | Time |
|---|---|
| `linearity`, ss_cold, 10 uA, no mismatch, with one other run on the machine | 20.1 CPU minutes: 16.9 for the transient of 183 cycles and 2.9 for the replay and the 270 operating points |
| `linearity`, tt, 10 uA, no mismatch, with five other simulations on the machine | 20.1 CPU minutes: 16.9 for the transient and 3.1 for the replay and the operating points |
| `linearity` in the CI run of record (commit 7b891c0), eight runs sharing 8 cores | 10.5 to 19.0 min wall for the 19 runs that ran through at once; 22.3 min for ss_cold, 40 uA, sample 1, whose operating points fell back to gmin stepping at 136 of 270 words; four stopped with a time step too small: ff_hot 40 uA (at 28.0 us), ss_cold 10 uA sample 2 (27.0 us) and ff_hot 10 uA sample 2 (121.0 us) ran through at their second attempt, a 39 ns step limit (12.9, 15.2 and 22.8 min), and tt 10 uA sample 3 stopped again at 158.0 us and ran through at its third, reltol 1e-4 (38.5 min) (design failures, "Time step too small at a rising clock edge") |
| `model` in the CI run of record | 1.6 to 2.2 min wall: block runs, of which the 30 comparator decks take most, and the model's 1000 instances, six times over |
| `supply` in the CI run of record | 13.7 min wall |
| `flow` in the CI run of record, 4 threads | 7.8 min wall |
| the three block sign-offs side by side (`make signoff`, first step), run of record | ended 57 s after CI began, with the install, the build and pytest before them; a `calibration_threshold` run takes 25.7 s to 28.5 s of ngspice CPU time |
| whole CI run of record (commit 7b891c0), clean clone, empty HOME, AMD EPYC | 68.9 min wall on 8 cores and 456 CPU minutes: 56.8 min for the rows and 11.1 min for the planted faults, which ran side by side on two cores each; exit 0 |
| the same circuit at commit 2b3b697 (a comment and documentation changed), clean clone, empty HOME, AMD EPYC | 70.5 min wall on 8 cores and 460 CPU minutes: 57.1 min for the rows and 12.0 min for the planted faults; exit 0, every figure of `values.csv` and of the three block sign-offs equal to the 7b891c0 run, with the same four stopped start-ups and the same gmin stepping; `calibration_threshold` runs 36.1 s to 40.2 s of ngspice CPU time |
| CI run at commit 6951aec, Xeon | 96.1 min wall on 8 cores and 625 CPU minutes: 79.0 min for the rows and 15.2 min for the planted faults, which ran side by side on two cores each; exit 0 |
| the same circuit at commit 66d6791 (documentation changes only), clean clone, empty HOME | 85.1 min wall on 8 cores and 539 CPU minutes: 67.5 min for the rows and 16.3 min for the planted faults; exit 0, every figure of `values.csv` equal to the cfa56db run, with the same two stopped start-ups and the same gmin stepping, `flow` 11.3 min wall |
| the same circuit at commit cfa56db (documentation changes only), clean clone, empty HOME | 77.2 min wall on 8 cores: 62.5 min for the rows and 13.1 min for the planted faults; exit 0, with the same two stopped start-ups and the same gmin stepping at ss_cold, 40 uA, sample 1 (25.4 min for that run), `flow` 8.4 min wall; CPU time not measured |
| the same code at commit 224bc59 (every figure of `values.csv` equal to the 6951aec run) | 99.8 min wall and 636 CPU minutes: 80.0 min for the rows and 17.8 min for the planted faults; exit 0 |
| the run before it (commit cbc2f00) | 122.4 min wall and 724 CPU minutes: 98.8 min for the rows and 21.7 min for the planted faults; exit 0, but over CI's 120-minute limit |

The plan allows 4 CPU minutes for one linearity run at ss_cold and 30 minutes for CI, and neither is met. A landing may take at most 80 minutes on 8 cores and CI fails at 120. The run of record took 68.9 minutes on the EPYC, and the next run of the same circuit there 70.5 minutes, within both. On the Xeon the circuit before the preamplifier's centre tie took 77.2 to 99.8 minutes in four runs of the same work, so the time swings by about 20 minutes between runs there and the 80 minutes were not held. The run of record used 456 CPU minutes against 539 to 636 in the three of those runs that measured it, although its work was no less: it still had the gmin stepping at ss_cold, 40 uA, sample 1 and four stopped start-ups against two, and its `calibration_threshold` runs took 25.7 s to 28.5 s of ngspice CPU time against 62 s to 66 s. The shorter run of record therefore comes from the machine, not from the circuit (design failures, "CI above its 30 minutes (missed)"). The start-up transient is nearly all of a linearity run. With the bias and the calibration path drawn and extracted it takes about 20 % more a cycle than with their schematics, about a third of that for the dump devices and their gates and the rest for the extracted blocks. The sign-off runs the 24 linearity runs first, in the order of the rows, eight at a time, and the other rows' runs as cores come free; in the run of record the last linearity run ended 54.2 minutes after CI began and the flow ended the rows at 57.8 minutes. The planted faults then ran side by side in 11.1 minutes. On a machine with 2 cores the same work would take well over CI's 120-minute limit; that was not run.

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13 (`ivlng`), Yosys with `read_slang`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, matplotlib (for the datasheet plots) and pytest, KLayout's Python module in the interpreter named by `PYTHON_EXE`, Magic and Netgen (for the sign-off's extraction and LVS), OpenROAD with its flow scripts under `FLOW_HOME` (for the controller's flow), and `signoff`. `.ci/run` installs the Python packages and the Debian packages it uses, and stops if any of the others is missing.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `array.spice` is written by `model/write_array.py` |
| `layout/` | the drawing scripts of the array, the bias and the calibration path, their shared helpers, and the script of the array's picture |
| `rtl/` | controller and its co-simulation wrapper |
| `flow/` | the controller's configuration and constraints for the stock flow, and the flow bench |
| `benches/` | testbenches and their measurement code |
| `model/` | array sizing, the algorithm and the behavioural model |
| `signoff/` | sign-off configurations, locked limits and the open list |
| `crossed/` | configuration of the crossed corners, kept out of CI |
| `mk/` | make rules of the controller, the layout, the crossed corners and the flow |
| `tests/` | project tests, cases, planted faults |
| `doc/` | datasheet and its plots with their generator, design review, failure notes, block notes, crossed corners |
