# Calibration load, isolation switches, preamplifier and latch

During start-up the array's switch drains OP and ON are cut off from the outputs by the isolation switches (`out_switch`) and pulled up to VDD through a resistor pair in `cal_load`. A two-stage resistor-loaded NMOS preamplifier (`preamp`) amplifies the difference, and a StrongARM latch with a set and reset latch (`latch`) turns it into CMP once a clock cycle. CMP is high when V(OP) > V(ON), that is when OP carries the smaller current. After calibration CALEN and EN fall, the resistors are disconnected, the isolation switches close and the comparator draws no current apart from leakage.

All figures below come from the schematic netlists, simulated with `signoff sim` on the comparator testbench (`benches/comparator.sp`) at the corners of the project's limits file, unless another bench is named. ngspice devices are silent in transient, so the offsets are noise-free and the noise is an estimate from `.noise`.

## Calibration load

| Port | Function |
|---|---|
| VDD | supply, also the top of the resistors |
| VSS | ground of the switch logic, the resistor bodies and the capacitors |
| OP, ON | array switch drains |
| RANGE | 0 for the 10 uA range, VDD for 40 uA |
| CALEN | VDD connects the resistors |

Each side has four equal segments, each an rppd resistor (w=0.5u l=102u) from a PMOS switch (w=2u l=1u) at VDD. One segment, 59.4 kOhm at tt, is connected while CALEN is high. The other three join it when RANGE is high as well, which gives 14.8 kOhm. One LSB is then 2.33 mV at the comparator in both ranges at tt (2.21 mV at ff_hot, 2.52 mV at ss_cold).

The resistance was set by the drop rather than by the LSB voltage. A current of 0.49 of full scale plus 10 % must drop at most 0.35 V at ss_cold, with rppd at wcs and -20 C, switch included. The 63 kOhm that an LSB of 2.47 mV asks for drops 0.365 V there, and 59.4 kOhm drops 0.345 V.

The segment switches are long and narrow because their leakage, once they are open, flows into OP and ON in operation and adds to the output current of every code. At W/L of 2 each leaks about 0.3 nA at ff_hot and makes about 7 kOhm of its segment at ss_cold, and the resistor is shortened to keep the segment at 59.4 kOhm.

Each side carries a MIM capacitor of 0.38 pF (w=5.4u l=46u, as tall as the range capacitor so that the four plates stand in one row), which brings the node in calibration to about 1.03 pF together with the array, the isolation switch, the preamplifier and the drawn wiring (see Node time constant). In the 40 uA range a second MIM capacitor of 3.2 pF (w=l=46u), three times the node, is switched onto each side by a PMOS (w=12u l=0.3u, 1.7 kOhm at ss_cold), so that both ranges share one time constant. A thin-oxide MOS capacitor of that size would leak about 0.7 uA through its gate at ff_hot, so it is not used.

While the 3.2 pF capacitor is not in use, a small NMOS holds its plate at VSS. A floating plate stalled the operating point at ss_cold and would drift on silicon. With the plate at VSS, the capacitor switch has its gate at least 0.5 V above its source in operation and leaks nothing into the output.

With CALEN low every switch is open. The leakage of the open load then reaches 1.3 nA per side at ff_hot with OP at 0.6 V (0.03 LSB of the 10 uA range), and its differential part is 0.001 LSB with OP at 0.6 V and ON at 0.8 V. In the whole circuit the output current at code 0 is -0.40 nA (`linearity`, ff_hot, 10 uA, no mismatch).

## Output isolation switches

| Port | Function |
|---|---|
| OP, ON | array switch drains |
| IOUTP, IOUTN | outputs |
| CALEN | VDD opens both switches |
| VDD | body |

Each output has one PMOS (w=100u l=0.3u, 20 fingers) from OP to IOUTP and from ON to IOUTN, with its gate at CALEN. With the whole array on one output it drops 20 mV at ss_cold and 40 uA with the output at 0.6 V (`compliance`), within the 30 mV budget of the headroom. The first cut used the minimum length of 0.13 um with a W/L of 460 and dropped 102 mV there, because the shortest device has the highest threshold at the slow corner. At 0.2 um the same W/L drops 22 mV.

While CALEN is high the gate sits at VDD and the switch leaks from OP or ON into the output whenever that node is near VDD: 32 nA at ff_hot with the node 5 mV below VDD (0.83 LSB of the 10 uA range) and 0.3 nA with it 0.4 V below. Both nodes carry the same leakage at the same voltage, so it cancels where the comparator balances, and only its mismatch, a few percent of it, reaches a weight. Beyond 0.3 um the leakage for a given drop no longer falls, since it then scales with W/L alone.

## Preamplifier

| Port | Function |
|---|---|
| VDD, VSS | supply |
| INP, INN | inputs, from OP and ON |
| OUTP, OUTN | outputs to the latch, OUTP follows INP |
| VBN | tail bias, the gate of a 2u/1u NMOS diode carrying 2 uA |
| EN | VDD turns the tails on |

The inputs sit anywhere from VDD - 0.4 V to VDD - 5 mV. One stage with resistor loads to VDD cannot have much gain at the top of that range, because its input pair must stay saturated with its gates 5 mV below VDD, and at ff_hot the pair's gate-source voltage is only about 0.2 V. The first stage therefore has a moderate gain of about 2 to 4. At ff_hot with the inputs 5 mV below VDD the first pair sits at the edge of saturation: its drain-source voltage is 0.15 V against the model's saturation voltage of 0.17 V (one operating point of the schematic preamplifier alone, VBN at the bias's 0.228 V, made once and not a project bench). The preamplifier's gain at that end, 4.6 to 4.9, is still no lower than at VDD - 0.4 V, 4.4 to 4.7 (`model` bench, ff_hot, run of record). Its output level does not depend on the input level, so the second stage can use the whole headroom and adds a gain of about 3.

| Stage | Pair | Loads | Tail |
|---|---|---|---|
| 1 | w=16u l=8u | rppd w=0.5u l=95u, about 50 kOhm | 4u/1u, twice the VBN diode, about 4 uA |
| 2 | w=16u l=4u | rppd w=0.5u l=125u, about 65 kOhm | 4u/1u, twice the VBN diode, about 4 uA |

The first pair is sized for offset (128 um2 per device). It also adds about 0.3 pF to OP and ON, which counts against the total node capacitance. Each tail has an NMOS switch (w=2u l=0.13u) in its source, so with EN low no tail current flows. The loads are rppd because rhigh changes by about 13 % between 25 C and 85 C and would move the operating point at ff_hot.

The first drawing, with 2 uA tails and loads of 190 um and 250 um, came to 2,013 um2 for the preamplifier alone and put the calibration path over its area budget. The tails were doubled and the loads halved. The pairs work near weak inversion, where gm rises nearly with the current, so the output levels stay as they were and the gain falls only a little, to 7.6 and 8.2 at tt from 8.6 and 9.3 (`comparator`, tt, extracted, against the schematic before), as the pairs move towards moderate inversion. The latch's kickback meets half the impedance. The cost is more supply current while EN is high, that is during the start-up only: 13.0 uA at tt against 6.4 uA.

## Latch

| Port | Function |
|---|---|
| VDD, VSS | supply |
| INP, INN | from OUTP and OUTN of the preamplifier |
| CLK | 1 MHz clock |
| EN | VDD enables the clock |
| CMP | decision, to a logic input |

The latch resets while CLK is high and evaluates after CLK falls. CMP changes 22 ns to 31 ns after the falling edge for the smallest input seen in the testbench and holds until the next decision, so the controller can read it at the next rising edge. With EN low the internal clock is held in reset, no current flows and CMP is low.

Three details keep the latch offset at about 1 mV rms, small against the preamplifier gain of about 5 or more:

- The tail is a weak device (w=0.5u l=8u), so the input pair (w=24u l=1.5u) works near weak inversion and integrates with high gain before the cross-coupled pair takes over. With a strong tail the cross-coupled NMOS offset reached the input doubled.
- The tail clock is delayed by two inverters, so the reset devices are off before the pair draws current. The reset devices are w=1u l=0.5u, because their release still races the pair.
- Both regenerative outputs drive identical inverters, and the set and reset latch is built behind them. When the latch drove the set and reset gates directly, the gate that was switching carried more Miller load, which gave a hysteresis of about 1 mV at the comparator input.

## Layout

`layout/draw_calibration.py` draws the three blocks from the kit's PCells, and `make layout` writes `build/layout/cal_load.gds`, `build/layout/preamp.gds` and `build/layout/latch.gds`. The script reads every w, l and ng from the schematics in `cells/`, so a new size there needs no change in the script. A new or removed device needs its place in the floorplan of its block.

Each block is a stack of device rows. Every transistor brings its source and drain contacts down on Metal1 and Metal2 and its gate contact down beside it, into a channel under its row. In a channel each net has one Metal3 track (two for a twisted pair), and Metal4 spines join the tracks of a net in different channels. The nets that must match are routed first and symmetrically about the row's centre, and every other spine keeps clear of them.

| Block | Size | Area | Matching |
|---|---|---|---|
| `cal_load` | 112.10 um x 47.20 um | 5291 um2 | OP and ON segments in one block of stripes, ABBA; the four MIM plates over the whole circuit |
| `preamp` | 45.23 um x 40.58 um | 1835 um2 | both pairs in halves, ABBA between dummies; each stage's loads in stripes, ABBA |
| `latch` | 35.92 um x 21.60 um | 776 um2 | mirror-symmetric core with its supply tap on the axis; cross-coupled nets twisted at the centre |
| Total | | 7902 um2 | budget 8000 um2 (`calibration_area_um2`) |

The MIM plates stand in one row, node P, range P, range N and node N, each 46 um tall, over the switches, the logic and the resistor block. Their bottom plates are one VSS plane of Metal5 that shields the circuit below. Each top plate reaches its net through a TopMetal1 tab into the 3.5 um gap between a node plate and its range plate, where TopVia1 lands on a Metal5 island cut out of the plane. The kit's PCell insets the TopMetal1 of a large plate by 0.32 um, so the tabs overlap it by 1 um.

The preamplifier pairs stand in two rows of six devices: a dummy, the halves in ABBA order with the right two mirrored, and a dummy. Every row has a substrate tie at each end, and the first pair's row, 45 um long, has a third one at its centre between the halves of XM2, since latch-up rule LU.b allows no part of N+Activ more than 20 um from a tie; ties at the ends alone would leave its centre 22.1 um away. Measured on the drawings as the distance from each point of N+Activ outside NWell to the nearest substrate tie, the farthest point lies 13.0 um from one in `preamp`, 10.4 um in `latch` and 4.7 um in `cal_load` (a measurement on `build/layout` with KLayout's Python, made once and not part of CI; the sign-off's DRC runs the kit's form of LU.b, which flags only N+Activ that no tie reaches at all). Each load is a chain of stripes (8 stripes of 11.9 um for the first stage, 10 of 12.5 um for the second), both loads of a stage in ABBA order. Neighbouring stripes of a chain are joined on Metal1 at their ends and others on Metal2 over the stripes between them. Every contact pair between stripes adds its end resistance. With the first drawing's 14 and 18 stripes of 7 um the extracted loads came out 3 % above the schematic's at tt (first-stage drop 0.142 V against 0.138 V); the longer stripes have fewer contact pairs, and that drop was not measured again. The extracted calibration segments, four stripes each, come out 0.7 % above the schematic (59.10 kOhm against 58.67 kOhm). Each stripe is a resistor with nets and coupling capacitors of its own in the extraction, and the short stripes made the model bench's 30 comparators 2.6 times slower than the schematic path (design failures, "Model bench slowed by the preamplifier's resistor stripes"). Stripes of 16 um would take the path over its 8000 um2.

In the latch the core stands between the clock gating on the left and the set and reset latch on the right. x1 and x2, and INP and INN, share one track each, one net on each side of the axis. outa and outb share two tracks, each net on the upper track on its own side and on the lower one on the other, crossing at the centre on Metal4 and Metal2, so both see the same neighbours and each crosses the other's track as often. Both input gates sit at the outer ends of their row, away from the tail clock's gate at the centre.

The extraction (Magic, capacitance only, `signoff run signoff/calibration.toml --only pex`) gives these totals of every capacitor on each of the matched nets:

| Nets | Capacitance |
|---|---|
| outa, outb | 18.45 fF, 18.58 fF |
| x1, x2 | 8.69 fF, 8.81 fF |
| latch INP, INN | 7.90 fF, 7.93 fF |
| OUTP, OUTN | 24.0 fF, 23.6 fF |
| o1n, o1p | 37.8 fF, 35.1 fF |
| preamplifier INP, INN | 27.0 fF, 26.7 fF |
| OP, ON, wiring in `cal_load` | 44.5 fF, 35.0 fF |

o1n and o1p settle long before the latch decides, and OP and ON differ by 1 % of the node, which changes the settling of a trial by about 0.006 LSB, so neither was balanced further.

## Testbench

The testbench connects `cal_load`, `preamp`, `latch` and `out_switch` as in the DAC, with the outputs on the TIA input model (0.7 V behind 1 kOhm, with 5 pF). The array's side of OP and ON is the drawn array, extracted, with every source and switch off. CLK, EN, CALEN and RANGE come through 1 kOhm with 1 ns edges, VBN comes from 2 uA into a 2u/1u diode, and CMP is loaded with 5 fF. The array currents are two current sources with 100 MOhm in parallel.

The testbench first measures the load resistance, then sets the common current so that OP and ON sit 0.4 V below VDD. A differential ramp of 10 mV over 100 cycles is then applied (0.1 mV a decision), the common current is moved to put the nodes 5 mV below VDD, and the ramp is repeated. The offset is the mean of V(OP) - V(ON) at the two decisions around the point where CMP changes. The testbench fails if CMP was high before a ramp, changed more than once in a ramp, or stayed high with EN low.

A separate `out_switch` instance, with CALEN high, holds one node at VDD - 5 mV and the other at VDD - 0.4 V, its outputs at 0.7 V, and gives the leakage of the open isolation switch. The node capacitance is the imaginary part of the node's admittance at 1 MHz. In the 40 uA range the testbench takes it once more with RANGE low, so that it prints the node without the 3.2 pF capacitor in both ranges.

| Figure | Meaning |
|---|---|
| offset_low_mv, offset_high_mv | input offset at VDD - 0.4 V and VDD - 5 mV, mV |
| gain_low, gain_high | preamplifier gain between 30 % and 70 % of each ramp |
| supply_on_ua | comparator supply current, larger of the two ramps, uA |
| supply_off_na | comparator supply current with EN low, nA |
| leak_na, leak_diff_lsb | leakage of the open load into each side, and its difference in LSB, with OP at 0.6 V and ON at 0.8 V |
| iso_leak_high_na, iso_leak_low_na | leakage of an open isolation switch out of a node at VDD - 5 mV and VDD - 0.4 V, nA |
| iso_leak_high_lsb | the first of them in LSB of the range |
| drop_v | largest drop across a side for 0.539 of full scale, switch included, V |
| rc_low_ns, rc_high_ns | node time constant from the -3 dB frequency of V(OP), ns |
| range_cap_low_pf, range_cap_high_pf | node capacitance in the range at hand, pF |
| node_cap_low_pf, node_cap_high_pf | node capacitance without the 3.2 pF capacitor, pF |
| noise_low_uv, noise_high_uv | input-referred noise estimate, uV rms |

The testbench reads `full_scale_ua` (10 if you leave it out) and sets RANGE from it. Its bench entry is

```toml
[[bench]]
name = "comparator"
deck = "benches/comparator.sp"
```

and you run it as follows:

```
signoff sim signoff/dabim.toml comparator --corner ss_cold --at full_scale_ua=40
signoff sim signoff/dabim.toml comparator --corner ff_hot --samples 10
```

With the drawn path and array extracted, a run takes 29 to 34 CPU minutes, nearly all of it in the 218 cycles with every array transistor. `--at tau_only=1` leaves out the ramps and prints the leakage, drop, node and noise figures in about 36 s.

## Threshold testbench

The row `calibration_threshold` of `signoff/calibration.toml` holds the drawn path to a quarter of the spare redundancy of source 5 (at most 0.25 LSB, every corner, both ranges, no mismatch). Its bench, `benches/calibration_threshold.py`, runs the deck `benches/calibration_threshold.sp` on the extracted `cal_load`, `preamp` and `latch`, with the isolation switches (schematic) and the TIA input models on OP and ON as in the comparator testbench. CLK, EN, CALEN and RANGE come through 1 kOhm with 1 ns edges, VBN from 2 uA into a 2u/1u diode. The array currents are two sources with 100 MOhm in parallel, whose difference changes 5 ns after each rising clock edge with 2 ns edges, as the switch words do.

The bench cuts the extracted array down to the part that loads OP and ON: the 26 switches on the buses and every capacitor to either bus, with the nets behind the switches held at VSS. In calibration those nets carry only static bias, and the whole array, 651 transistors with its dummies, took 80 % of the simulation time.

The deck first measures the load resistance and sets the common-mode current so that OP and ON sit 5 mV below VDD, and 0.4 V below VDD after 34 cycles. At each end it runs two searches of the switching point, one approaching from below and one from above. Trials alternate with pre-trials of -2 LSB or +2 LSB, which drive the path firmly to one side before every trial, so a memory of the previous input or decision in the preamplifier or the latch moves the switching point that the search finds. After each trial the next pre-trial moves the trial value by 1/2^m LSB towards the switching point, m counting the trials of the search, and 8 trials make a search, 69 cycles in all.

The measurement reads the input 5 ns before each falling clock edge and CMP 400 ns after it. It fails the run if a pre-trial was judged on the wrong side, if a search never changed its decision, or if CMP lies between logic levels. For each search the switching point lies between the highest trial judged low and the lowest judged high, and the figure is its largest possible magnitude over the four searches.

| Figure | Meaning |
|---|---|
| switch_high_up_lsb, switch_high_down_lsb | switching point at VDD - 5 mV, approached from below and from above, LSB |
| switch_low_up_lsb, switch_low_down_lsb | the same at VDD - 0.4 V |
| resolution_lsb | half the interval in which a switching point is known |
| threshold_lsb | largest magnitude at which the decision may change, over the four searches |

Without mismatch, from the extracted path (`signoff run signoff/calibration.toml`, SIGNOFF PASS):

| Corner | Range | switch_high_up | switch_high_down | switch_low_up | switch_low_down | threshold_lsb |
|---|---|---|---|---|---|---|
| tt | 10 uA | -0.066 | -0.012 | -0.051 | -0.012 | 0.070 |
| tt | 40 uA | -0.027 | 0.020 | -0.043 | 0.004 | 0.047 |
| ss_cold | 10 uA | -0.035 | 0.012 | -0.043 | 0.004 | 0.047 |
| ss_cold | 40 uA | -0.035 | 0.012 | -0.035 | 0.004 | 0.039 |
| ff_hot | 10 uA | -0.074 | -0.066 | -0.066 | -0.051 | 0.078 |
| ff_hot | 40 uA | -0.066 | 0.020 | -0.059 | -0.051 | 0.070 |

The table is from the path with the preamplifier's loads in 12 um stripes. The resolution is 0.004 LSB in every run. Approached from below, the path changes its decision up to 0.09 LSB earlier than from above, so after a low decision it leans slightly towards a high one. At ff_hot in the 10 uA range the switching points sit 0.05 LSB to 0.07 LSB below zero from both sides, an offset of about 0.15 mV. A run takes 62 s to 66 s of ngspice CPU time with three sign-offs on the machine, plus about 8 s for the extraction. The three block sign-offs side by side (`make signoff`) took 108 s and 11.5 CPU minutes.

## Results

Without mismatch, from the drawn path and the drawn array, extracted (`comparator`, full runs, with the preamplifier's first drawing of 7 um stripes; the 218 cycles take about 35 CPU minutes a range and were not run again on the 12 um stripes):

| Corner | Range | offset_low_mv | offset_high_mv | gain_low | gain_high | supply_on_ua | supply_off_na | drop_v |
|---|---|---|---|---|---|---|---|---|
| tt | 10 uA | -0.107 | -0.107 | 7.62 | 8.21 | 12.98 | 1.41 | 0.320 |
| tt | 40 uA | -0.106 | -0.105 | 7.63 | 8.21 | 12.98 | 1.41 | 0.319 |
| ss_cold | 10 uA | -0.009 | -0.009 | 10.68 | 11.72 | 12.06 | 0.84 | 0.347 |
| ss_cold | 40 uA | -0.008 | -0.008 | 10.68 | 11.72 | 12.06 | 0.84 | 0.347 |
| ff_hot | 10 uA | -0.104 | -0.098 | 4.92 | 5.01 | 14.15 | 17.1 | 0.295 |
| ff_hot | 40 uA | -0.100 | -0.098 | 4.93 | 4.98 | 14.16 | 17.1 | 0.295 |

The offsets, up to -0.11 mV or 0.05 LSB, agree with the threshold runs (section Threshold testbench). The node figures of these runs equal those of the `tau_only` runs in section Node time constant. Before the drawing, without mismatch, from the schematic with the 2 uA tails and the array side of the node from the schematic estimate:

| Corner | Range | offset_low_mv | offset_high_mv | gain_low | gain_high | supply_on_ua | supply_off_na | drop_v |
|---|---|---|---|---|---|---|---|---|
| tt | 10 uA | -0.007 | -0.008 | 8.61 | 9.31 | 6.36 | 0.86 | 0.317 |
| tt | 40 uA | -0.007 | -0.007 | 8.61 | 9.31 | 6.36 | 0.86 | 0.317 |
| ss_cold | 10 uA | -0.008 | -0.009 | 11.27 | 12.51 | 5.55 | 0.53 | 0.345 |
| ss_cold | 40 uA | -0.008 | -0.008 | 11.27 | 12.51 | 5.55 | 0.53 | 0.344 |
| ff_hot | 10 uA | -0.006 | -0.007 | 5.86 | 5.41 | 7.54 | 16.5 | 0.294 |
| ff_hot | 40 uA | -0.005 | -0.005 | 5.87 | 5.33 | 7.54 | 16.5 | 0.292 |

The offset resolution is 0.05 mV, so the nominal offsets are zero within it.

Leakage, same runs:

| Corner | leak_na | leak_diff_lsb, 10 uA | iso_leak_high_na | iso_leak_low_na | iso_leak_high_lsb, 10 uA |
|---|---|---|---|---|---|
| tt | 0.011 | 0.0001 | 0.38 | 0.013 | 0.010 |
| ss_cold | 0.011 | 0.0001 | 0.0035 | 0.0017 | 0.0001 |
| ff_hot | 1.33 | 0.0011 | 32.4 | 0.32 | 0.83 |

Before the repairs of the load and the isolation switches, the same bench gave 4.5 nA for leak_na and 101 nA for iso_leak_high_na at ff_hot.

With mismatch, samples 1 to 10, rms over the samples (mean in brackets), from the schematic. These runs were made before the calibration load and the isolation switches took their present sizes and before the preamplifier's tails were doubled, and have not been repeated.

| Corner | Range | offset_low_mv | offset_high_mv | Budget, mV rms |
|---|---|---|---|---|
| tt | 10 uA | 0.58 (0.14) | 0.57 (0.13) | 1.4 |
| tt | 40 uA | 0.60 (0.15) | 0.59 (0.13) | 1.4 |
| ss_cold | 10 uA | 0.53 (0.11) | 0.53 (0.12) | 1.4 |
| ss_cold | 40 uA | 0.52 (0.12) | 0.54 (0.10) | 1.4 |
| ff_hot | 10 uA | 0.79 (0.23) | 0.78 (0.25) | 1.3 |
| ff_hot | 40 uA | 0.80 (0.24) | 0.80 (0.26) | 1.3 |

The same seeds draw the same mismatch at every corner, so the rows are not independent. Ten samples give the rms within about 25 %. With mismatch the gain stays between 4.95 (ff_hot, high end) and 13.7 (ss_cold, high end), and the supply current between 5.1 uA and 7.8 uA.

Sample 6 has the largest offset, 2.19 mV at ff_hot, 1.54 mV at tt and 1.31 mV at ss_cold. At ff_hot about 1.1 mV of it comes from the first stage and the rest from the latch, which sees 6.4 mV at its inputs at the flip. With ideal buffers between the preamplifier and the latch, the latch offset in that sample falls to 4.3 mV, so about 2 mV is kickback from the latch input pair into the 130 kOhm preamplifier outputs. If you need more margin at ff_hot, reduce that kickback first.

## Noise

The noise figures come from `.noise` with the comparator inputs quiet. The output noise of the preamplifier is integrated from 1 kHz to 10 GHz and divided by its DC gain. This holds the resistor pair and its switches, band-limited by the node time constant, and the preamplifier, band-limited by its own poles, which are faster than the node. It is therefore larger than the preamplifier noise in the node bandwidth alone.

Without mismatch, from the drawn path and array, extracted (`comparator --at tau_only=1`, the same analyses as a full run), with the schematic figures from before the drawing in brackets:

| Corner | Range | noise_low_uv | noise_high_uv |
|---|---|---|---|
| tt | 10 uA | 128 (137) | 120 (128) |
| tt | 40 uA | 115 (125) | 107 (116) |
| ss_cold | 10 uA | 106 (116) | 99 (107) |
| ss_cold | 40 uA | 92 (103) | 85 (94) |
| ff_hot | 10 uA | 167 (175) | 160 (177) |
| ff_hot | 40 uA | 156 (164) | 151 (171) |

The figures are 5 % to 12 % lower than before the drawing, which changed the preamplifier's tails and loads and the node together.

The shot noise of the array sources is not in these figures, because the testbench currents are ideal. If the sources are in weak inversion, it adds q I R / (2 C) per side, about 240 uV rms differential with 0.4 V across the resistors and 1.05 pF in the 10 uA range, and about 120 uV in the 40 uA range with its 3.2 pF capacitors. Added in quadrature to the figures above, this gives 280 uV at tt and 300 uV at ff_hot in the 10 uA range. With mismatch the figures rise by up to 7 %. The latch adds its own noise, divided by the preamplifier gain, which is not estimated here.

## Node time constant

The node time constant sets how far each trial settles before the latch decides and how much noise the node passes. It must stay between 50 ns and 80 ns at every corner in both ranges. With the resistance fixed by the drop, this holds the node, everything on OP or ON except the 3.2 pF capacitor, between 0.95 pF and 1.15 pF, and the capacitor at about three times the node.

With the drawn path and the drawn array, extracted, the node without the load's capacitors comes to about 0.66 pF at tt, and the 0.38 pF MIM capacitor of the load brings it to the window (`comparator --at tau_only=1`, extracted, every corner and range):

| Corner | Range | node_cap_low_pf | node_cap_high_pf | range_cap_low_pf | range_cap_high_pf | rc_low_ns | rc_high_ns |
|---|---|---|---|---|---|---|---|
| tt | 10 uA | 1.033 | 1.062 | 1.033 | 1.062 | 62.2 | 63.8 |
| tt | 40 uA | 1.033 | 1.062 | 4.21 | 4.25 | 64.7 | 63.7 |
| ss_cold | 10 uA | 1.061 | 1.091 | 1.061 | 1.091 | 69.5 | 71.1 |
| ss_cold | 40 uA | 1.061 | 1.091 | 4.55 | 4.59 | 78.0 | 74.7 |
| ff_hot | 10 uA | 1.009 | 1.070 | 1.009 | 1.070 | 56.0 | 56.4 |
| ff_hot | 40 uA | 1.009 | 1.070 | 3.87 | 3.94 | 54.3 | 53.8 |

The first drawn path, still with the 0.52 pF capacitor, gave 70.6 ns and 72.0 ns at tt in the 10 uA range (`comparator`, full run). Its wiring adds about 45 fF to OP in `cal_load` and 26 fF at the preamplifier's input, the extracted array's bus is about 40 fF smaller than the schematic estimate that the capacitor was sized on, and the first pair, now at twice its current and nearer moderate inversion, presents more gate capacitance. Together that was 0.14 pF, which the capacitor now gives back. The corners pull both ways at once: at ff_hot rppd and MIM are both at bcs, at ss_cold both at wcs, so the window is used from 54 ns to 78 ns.

The time constant from the -3 dB frequency stays within 6 % of the product of the load resistance and the node capacitance. In the 40 uA range the capacitor switch, 0.9 kOhm at tt and 1.7 kOhm at ss_cold in series with the 3.2 pF, makes most of the difference. When a source is on, its COM line also joins the node through its switch, about 0.2 pF for source 12, which these runs leave out.
