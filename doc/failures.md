# Design failures

Each entry gives what failed, the cause and the fix. Figures come from schematic runs at the named corner.

## Isolation switch drop at the slow corner
The output isolation PMOS at W = 40 um, L = 0.13 um dropped 37.9 mV at 40 uA, ss_cold, against a 30 mV budget, and the width was raised to 60 um (12 fingers). The 27.8 mV first recorded for 60 um does not reproduce. Once the compliance deck printed the drop, it found 101.6 mV at ss_cold, 40 uA, output 0.6 V: the minimum-length device has a much higher threshold at the slow corner, where 0.2 um at the same W/L drops 22 mV. The compliance row still passed (0.042 LSB) because the cascodes kept some margin. The switch is now 100 um / 0.3 um and drops 20.1 mV (`compliance`, ss_cold, 40 uA).

## Sub-cell source stacks broken in the sign-off netlist
`lsb_source` selects its stack height with `.if (k == N)` blocks. The sign-off command rewrites a schematic netlist with its dot cards ahead of the devices, so every branch's devices landed outside the conditions and ngspice stopped with "device already exists". The cell is now given to the sign-off command as a netlist that is included as written (`[[cell]] netlist`). A version with one fixed stack of eight was tried first: it coarsened sources 0 to 4 to steps of 0.5 u, cut the spare redundancy of sources 5 and 6 to 0.70 LSB and moved J0 to 7, so it was dropped.

## Controller outputs wider than 32 bits in d_cosim
With one 43-bit output vector, ngspice hung as soon as any of bits 11 to 31 changed. The Icarus bridge of d_cosim keeps one 32-bit word a port. The co-simulation wrapper now has two output vectors, 26 and 17 bits wide, in the same order.

## Controller counting twice as many clock edges
In the first whole-circuit transient the controller reached READY at edge 105 instead of 179 and its weights were nonsense against the replay. The adc_bridge in front of the logic had a band between `in_low` and `in_high` that reads as x, and Verilog counts both 0 to x and x to 1 as rising edges, so slow or disturbed clock edges counted more than once. The bridge now has a single threshold at half the logic supply.

## Operating points without their sensed currents
The operating points after the transient printed empty currents, because the `save` list of the transient, which holds only node voltages, also applies to later analyses. The operating-point script saves the two sense-source branches itself.

## Slow whole-circuit transient
A 20 us piece of the start-up took 52 s, 175 time points a microsecond. XSPICE lowers `trtol` to 1 when event-driven devices are present, and the 20 ns maximum step forced points through every quiet part of the cycle. With `xtrtol=7` and a 100 ns maximum step it took 33 s.

## Noise density not found by measure
`meas noise ... find onoise_spectrum at=100e3` failed, and indexing a noise vector with `[0]` returned nothing. The noise analysis now runs at the single frequency of 100 kHz and takes the mean of the one-point vector.

## Controller synthesis not finishing
With the code multiplier and the thirteen add and subtract stages in one logic cone, Yosys and ABC did not finish in 15 minutes. The starting residue (2X - 255) W is now registered when the code is sampled, which separates the multiplier from the chain without adding latency.

## Bias filter capacitor leakage
A thin-oxide MOS capacitor of 32 pF leaks about 1 nA, which shifts VG by several mV across the 6 MOhm filter resistor. The filter uses MIM capacitors instead, at a cost of about 0.022 mm2 against 0.003 mm2.

## Operating points that need gmin stepping
At ss_cold the all-OP operating point of the whole circuit failed gmin and source stepping and fell back to a transient operating point. The bias block alone needs gmin stepping too. A shunt of 1 TOhm on every node (`rshunt`, in the sign-off configuration's spice options) lets every operating point converge; it adds about 1 pA at 1 V, far below one LSB.

## Operating points run in the co-simulation deck
After about 60 operating points in the deck of the start-up transient, ngspice stopped with "Too many module paths specified": every analysis restarts the d_cosim instance, which loads the compiled RTL again. The operating points now run in a second deck with the same device netlist and the controller left out, and the bench checks that both decks give the same full-scale current on the all-OP word, which they only do with the same mismatch draws.

A DC sweep of all 270 switch words in one analysis was tried to reuse each point's solution for the next. Each point still needed gmin stepping, at about 2.5 s a point against 1.1 s for separate operating points, so separate operating points stayed.

## Time step too small in the start-up transient
The 40 uA transient at tt stopped at 100.014 us, just after a latch decision, with the time step too small and the cause unrecorded, and a later ss_cold run at 10 uA stopped the same way. The same deck ran through with a 20 ns step limit (398 s for 102 us), with the default trtol (549 s) and with reltol = 1e-4 (603 s); trapezoidal integration stopped earlier on the reference input, and itl4 = 50 did not help. The bench now runs the transient once more with a 20 ns step limit whenever it stops this way.

## Interleaved operating-point results
Results echoed to the terminal after each operating point were cut by ngspice's convergence notes ("OPRES 114 4.54Note: Starting dynamic gmin stepping"), and the bench failed on the garbled line as it should. The results now go to a file of their own.

## Lowest calibration voltage taken from switching glitches
The first version of `cal_lowest_v` took the lowest OP or ON voltage anywhere in calibration and found 0.51 V at tt, a glitch at a switching edge, and then 0.69 V after the outputs had already connected. It now samples OP and ON just before each falling clock edge, where the latch decides, up to the last decision with CALEN high: 0.888 V at tt, 10 uA.

## Weight error at ff_hot from an output offset
`weight_error_rms_lsb` was 0.175 LSB at ff_hot, 10 uA, against 0.009 LSB at tt, and was first blamed on the isolation PMOS, which leaked about 101 nA out of OP or ON at ff_hot with the node 5 mV below VDD. That leakage is nearly the same on both nodes and cancels at the comparator's balance. The cause was 4.2 nA leaking from the open `cal_load` switches into OP and ON in operation. The bench counts it in every single-source current, and across 13 sources scaled to full scale it made 0.17 LSB rms, while subtracting the code-0 current gives 0.006 LSB. Narrower, longer segment switches (2 um / 1 um) and the idle capacitor plate held at VSS cut the offset to 0.40 nA, and the weight error to 0.014 LSB (`linearity`, ff_hot, 10 uA, no mismatch, schematic). The longer isolation switch also leaks less, 32 nA against 101 nA at ff_hot (`comparator`).

## Node time constant below 50 ns
With the array side taken from the schematic estimate and the real isolation switch in the bench, the comparator bench found 0.50 pF to 0.54 pF on OP, so 30 ns to 32 ns at tt. The bench's earlier 0.7 pF stand-in had hidden it. A 0.52 pF MIM per side in `cal_load` and a 3.2 pF capacitor for the 40 uA range give 54 ns to 78 ns at every corner in both ranges (`comparator`, schematic array estimate). The bench now carries the array itself, extracted.

## Capacitor switch too weak at the cold corner
A 2 um / 0.3 um PMOS in series with the 40 uA capacitor measured 10 kOhm at ss_cold with the node 0.4 V down, and the time constant reached 90 ns. At 12 um / 0.3 um (1.7 kOhm) it is 78.2 ns (`comparator`, ss_cold, 40 uA).

## Full scale 7 % high at ff_hot
With the full-scale row in place, `compliance` at ff_hot, 10 uA gave 7.13 % against 5 %. The reference stack of 26 cells had been centred on the bias bench, whose IREF resistor went to ground, while the chip and the whole-circuit benches feed IREF from VDD. A stack of 27 gives -3.7 % to +3.4 % at every corner in both ranges (`compliance`, schematic).

## Cascode margin of source 9 at ss_cold
Source 9's cascode kept 34 mV at ss_cold, 40 uA, and still 44.6 mV after the isolation fix, against a 50 mV budget. Its switch (0.5 um for 14 cells) runs out of gate drive, and COM stays 0.67 V below the switch gate whatever the output does. The 40 uA ladder resistor went from about 19 kOhm to about 17 kOhm, which leaves 54 mV on source 9's cascode at ss_cold and 54 mV on the source devices at ff_hot (`compliance`, schematic).

## Full-scale goal that the sign-off could not read
The compliance deck prints `fs_error_pct`, and a goal in the sign-off configuration was meant to hold it to 5 %. The whole CI run in a clean clone ended in SIGNOFF FAIL on that goal alone: a goal reads only row figures, and this one was not measured. The goal was removed and the check is on the open list until it has a gate of its own. Every specification row in that run was met or on the open list, and both planted faults were caught.

## Metal1 minimum area at the shared heads of the array
The first DRC of the drawn array (`signoff run signoff/array.toml`) gave 546 M1.d violations. Where the source device's drain and the cascode's source share a 0.3 um head, the kit PCell's pad is 0.16 um by 0.26 um (0.042 um2), and the via landings were 0.063 um2. Every head pad and Via1 landing now reaches 0.15 um further down, to about 0.095 um2.

## Dummy gate contacts close to the row below
DRC of the array gave 20 Gat.b violations. The dummies tie their gates to VSS through a poly contact under the tie's metal, and centred on the tie that poly came 0.135 um from the VC contact of the row below. The contact moved up by 45 nm.

## Switch gate via against the COM via
DRC of the array gave 32 M2.b violations, because the Metal2 of each switch gate via came within 0.185 um of the pair's COM via. The gate via moved up by 0.15 um.

## OP and ON buses unequal
The first extraction of the array gave 25.5 fF of wiring on OP and 28.6 fF on ON, 12 % apart against a 5 % budget. The ON riser was longer, the risers were not symmetric about the COM head, and the ring lay 0.6 um above the ON bus. Both risers now run past both buses, symmetric about the COM head, and the ring is 1.5 um away. The wiring differs by 2.7 % and the node capacitance by 1.9 % (`array_loads`, extracted).

## COM lines coupled in the channel
COM12 coupled 27.7 fF to COM11, whose channel line ran beside it across the whole array at minimum spacing, and COM12 carried 75.5 fF of wiring. The switch pairs moved over the middle of the array, and the long lines of sources 10 to 12 now keep 1 um from their neighbours. COM12 carries 58.0 fF of wiring.

## VG and VC coupling raised the output noise
In every row of the first drawing VG and VC ran side by side 0.18 um apart and coupled 0.59 pF. The whole-circuit `noise` bench (tt, 40 uA) gave 3.02 pA/rtHz with the extracted array against 2.79 pA/rtHz with the schematic, and removing only the VG to VC capacitors from the extracted netlist brought back 2.79. A VSS line now runs between them. The coupling is 46 fF and the noise 2.75 pA/rtHz against 2.74. The row pitch grew from 1.89 um to 2.28 um and the array from 7227 um2 to 8431 um2.

## Every source off for one cycle after the search
In the start-up record of the linearity bench (ss_cold, 10 uA, schematic), OP and ON rose to VDD between 156.5 us and 157.5 us, and every COM node collapsed before the mid-scale step. The controller mapped mid-scale from the stored weights, and the weight of source 12 is stored on the edge of the last decision, so it held both switch gates of every source low for one cycle while it waited. This served no purpose. The map now takes that weight straight from the search, so the mid-scale word follows the last search word on the next edge, and the start-up length is unchanged at 176 cycles. The logic bench checks every start-up cycle against the model. In the linearity run at ss, 1.32 V, -20 C, 40 uA, OP and ON now go from 0.992 V straight to 0.983 V.

## Isolation switch at the high supply and the cold end
At ss, 1.32 V, -20 C and 40 uA (`make crossed`, schematic), the compliance deck gave a full-scale change of 30.3 LSB against 0.5 LSB. With IOUTP at 0.6 V, the isolation PMOS (60 um / 0.13 um, gate at 0 V, n-well at VDD) sees 0.72 V between source and well. Its threshold rises to 0.602 V against 0.600 V of gate drive, so it dropped 0.46 V and left OP at 0.14 V, where the cells leave saturation. At 1.08 V it drops 0.10 V. The repaired switch of the isolation-leakage fix gives 0.140 LSB with a 40 mV drop at the same crossing, and the crossing is now a row of the project's own configuration.

## Operating points that each needed gmin stepping
Every operating point of the linearity bench needed gmin stepping, 260 to 700 Newton iterations, so the 270 points took about 10 CPU minutes at ss_cold. The kit's MOS models have no voltage limiting. From the default start, with every node at 0 V, the 5 uA reference drives its node far out in the first step and Newton ends in NaN at `iref`, while from the solved all-OP point the same circuit converges in 4 iterations. Nodesets on every node except the switch drivers, the switch gates and the COM lines, taken from the all-OP operating point at the end of the transient deck, now let each word converge in 20 to 30 iterations with no gmin stepping (30 of 30 words at ss_cold, 10 uA, and at tt, 40 uA).

A DC sweep of a word index was tried next, because each `op` command sets the circuit up again and a point still cost about 0.7 s. Between two words each changed driver input stepped through fractions of the supply. At ss_cold steps of a tenth of the supply passed, with one point of 2160 falling back to gmin stepping and the currents within 7e-6 of full scale of the separate operating points. At tt and ff_hot, where the drivers switch at another input level, 47 to 81 points of a run fell back, each for about 700 iterations: Newton fails wherever an input crosses the drivers' switching region in one step, even a step of 60 mV, and that region moves with the corner. The sweep was dropped for the separate operating points.

## Time step too small at a rising clock edge
About one start-up transient in three at a 100 ns step limit stopped at a rising clock edge, at 36.5 us to 77.5 us, with Newton failing at every step size from the edge down to 1e-19 s and the cause unrecorded or the first node, `iref`, at NaN. Changing the d_cosim output delay to 10 ns, the bridge edges to 2 ns, the bridge delay to 0.1 ns or reltol to 5e-4 each moved or removed the stop in a 42 us piece, so no one element was found to cause it. Separately, ngspice calls the co-simulated controller before it checks the truncation error of a step, so a step rejected afterwards leaves Icarus ahead of the analog time ("time reversal" in the Icarus shim, "XSPICE time is behind vtime" in d_cosim); the replay check of the linearity bench guards the decisions against this. At a 40 ns step limit the transient took 79 000 Newton iterations for 214 cycles against about 90 000 at 100 ns, because fewer steps are rejected for truncation error, and it ran through in three runs at ss_cold, 10 uA. In the CI run of record one of the 24 start-up transients (ss_cold, 10 uA, sample 2) still stopped this way and ran through again at 20 ns, so the cause is not removed and the bench keeps its second run. After the bias block's reference stack became separate instances, the start-up at ss_cold, 10 uA, without mismatch stopped at 78.0 us with a 40 ns limit and at 76.0 us with 20 ns, each a few ns after a falling clock edge with the cause unrecorded, and that sign-off run failed the row `function_corners` for it. The same deck ran through with reltol 1e-4 at both step limits, in about twice the CPU time, so the bench now makes a third attempt at 40 ns with reltol 1e-4. The cause is still not found. In the CI run of record with the drawn bias and calibration path three of the 24 start-ups stopped this way (tt, 40 uA, sample 3 at 33 us; ff_hot, 40 uA, sample 2 at 35 us; ff_hot, 10 uA, sample 2 at 48 us). The 20 ns attempt ran one of them through and stopped the other two at 110 us and 55 us, and reltol 1e-4 then ran both through in about 32 minutes each. The two runs that needed all three attempts took 52 and 46 minutes, and the later of them ended the rows' part of the sign-off. The bench then made its second attempt at reltol 1e-4 and its third at 20 ns. The three stops of that run came 15.7 ns to 25.8 ns after a falling clock edge, while the latch regenerated (ff_hot, 40 uA, sample 2 at 35.0157 us, with outa falling at 50 V/us and no digital event in the last 15 ns), and each comes back at the same time when its deck is run again alone (about 4 CPU minutes to 35 us). A comparator deck of the model bench that stopped the same way (tt, 10 uA, sample 1, at 5.516 us) named the latch's node enb, a static node at VSS that the regeneration kicks across 0 V, where its holding device has no drain voltage and Newton missed the 1 uV absolute tolerance at every step size. With vntol 10 uV that deck ran through with the same six decisions and the same final input as at reltol 1e-4, and every co-simulated transient and comparator deck was given vntol 10 uV, which bears only on nodes below 10 mV. It did not remove the stops. The whole-circuit stops name no node, and the ff_hot deck with vntol 10 uV stopped at 37.0 us instead of 35.0 us. In the CI run of record at commit 224bc59, two of the 24 start-ups stopped (ff_hot, 10 uA, no mismatch, at 6.0 us, and ff_hot, 40 uA, sample 2, at 37.0 us), and 4 of the model bench's 360 comparator decks stopped about 15 ns after a falling edge, each naming the latch's output node (cmp6 twice, cmp14, cmp22), against 1 of 120 decks of three in the run before; those decks ran through at reltol 1e-4. A step limit of 39 ns ran both reproduced stops (ff_hot and tt, 40 uA) past their times to 40 us at the same CPU time as 40 ns, so the bench now makes its second attempt at 39 ns and its third at reltol 1e-4; the 20 ns attempt, which stopped two of three runs again, is dropped. In the run of record both stopped start-ups ran through at 39 ns, and the stopped ff_hot, 40 uA run took 20.9 minutes in all, against 46 minutes for a run with three attempts in the run before. The cause of the stops is still not found, and whether vntol 10 uV changes their rate was not measured. In the CI run at commit 7b891c0 four of the 24 start-ups stopped (ff_hot, 40 uA, at 28.0 us; ss_cold, 10 uA, sample 2, at 27.0 us; ff_hot, 10 uA, sample 2, at 121.0 us; tt, 10 uA, sample 3, at 12.0 us). The first three ran through at 39 ns; the fourth stopped again at 158.0 us and ran through at reltol 1e-4, 38.5 minutes in all. None of the model bench's 360 comparator decks stopped in that run.

## Linearity run above 4 CPU minutes
The plan allows one linearity run 4 CPU minutes alone at ss_cold with the extracted array. It took about 10 minutes at tt before this work. These attempts were made, each measured at ss_cold, 10 uA:
1. The operating points started from the solved all-OP point (see above): about 3 CPU minutes for the 270 words against about 10.
2. The transient at a 40 ns step limit and with the readout moved up from cycle 200 to 184 after READY at 181: 198 cycles in 7.3 CPU minutes on a loaded machine, with a second transient in one run of 24.
3. The extracted array's 148 shorted dummies left out of the simulated netlist, which keeps the transistor count at the schematic's.
4. The operating points made cheap (see "Operating points of the typical corner with mismatch"): 65 s for the 270 words against 3 to 4 minutes, and the whole run 7.1 CPU minutes (`linearity`, ss_cold, 10 uA, extracted array, no mismatch, with three other runs on the machine). INL, DNL and the weight error came out as before to the fourth decimal (0.1165, 0.1577 and 0.0131 LSB).

What is left is the transient, about 6 CPU minutes. A profile (`perf` on a running transient) puts 57 % of the time in the PSP model's evaluation and 15 % more in its maths library calls, and none measurable in the co-simulated controller. A 40 us piece of the start-up (ss_cold, 10 uA) takes 3538 accepted and 617 rejected time points and 16 000 Newton iterations. About 35 time points follow each clock edge. At the falling edge they cover the latch's regeneration over 1 ns to 50 ns, and at the rising edge the drivers and switches over 1 ns to 5 ns and the settling of COM and OP over 20 ns to 100 ns. Between the edges the step sits at its 40 ns limit with 2.1 iterations a point. Every rejected step is rejected for truncation error, because itl4 = 20 left the counts unchanged. None of these changed the time by more than 5 % on that piece: a 100 ns step limit, clock edges and bridge edges of 0.2 ns or 5 ns, `newtrunc`, trapezoidal integration, and the ground node for VSS. A looser truncation tolerance cut the transient by 18 % (xtrtol 20 against 7), but INL rose from 0.117 to 0.193 LSB and the weight error from 0.013 to 0.034 LSB (`linearity`, ss_cold, 10 uA), so the decisions of the search depend on the integration and the tolerance stays. Shorter still would take fewer clock cycles in the start-up or fewer transistors in the array, both changes of the design.

## Small sources weighed high with the extracted array
With the extracted array the start-up measured sources 5 to 12 lower than a search on the same run's operating-point currents. At tt, 10 uA, without mismatch, it stored 31, 62, 120, 213, 422, 817, 1599 and 3171 eighths of u where that search stores 31, 62, 124, 217, 434, 837, 1643 and 3255, and at ff_hot it stored 27 for source 5 in both polarities against 31. INL was 0.259 LSB at tt and 0.297 LSB at ff_hot, against 0.112 and 0.109 LSB from the model on the same currents, while the schematic array gave 0.114 LSB at tt with exactly the ideal search's weights (`linearity`, 10 uA, no mismatch).

The cause was the COM lines of idle sources. A source with both switch gates low drains its COM line with its own current. In the schematic the line holds a few fF and is nearly empty by the next decision. In the drawing each COM line of sources 0 to 9 holds 7 fF to 54 fF of wiring, 60 % to 90 % of it to the COM lines beside it in the centre block's risers and in the channel (COM5: 11.0 fF of 12.0 fF). A source rejected by a trial goes idle at the next edge, and its line then falls at about 1 V/us through the whole of the following trial. The rejected source sat on the sum side, as did most of the sources beside it, so the falling line pulled extra current from the sum side through its coupling and later trials were rejected that should have been kept.

The start-up was probed by rerunning its first 60 cycles from the same decks with the inner nodes saved (tt, 10 uA, no mismatch, both arrays). At the trial of sources 4 and 2 against source 5, V(OP) - V(ON) read +0.785 mV at the decision against +0.343 mV with the schematic array, and was still falling by 0.09 mV in the last 50 ns. COM3, idle from that trial's edge, stood at 0.104 V and fell at 1.01 V/us at the decision, and it couples 3.39 fF to COM4 and 2.17 fF to COM2, both on ON. In the schematic COM3 had already reached 2 mV. The stack and cascode nodes of a source that joins a trial recharged alike in both arrays (source 0 at the trial of sources 4 and 0: its cascode source at 291.8 mV against 292.3 mV), so the stacks were not the cause. Moving only the 78 capacitors between two COM lines of the extracted netlist to VSS gave back INL 0.1135 LSB, the ideal search's weights and a model difference of 0.001 LSB (tt, 10 uA), which also rules out the isolation switches' leakage at the top of the input range.

The comparator has no memory. At ff_hot the trial of sources 4 and 0 against source 5 read -0.005 mV at the decision, falling by 0.017 mV in the last 50 ns, while the preamplifier's output stood at +0.076 mV: its gain of 5.3 times the input of 50 ns earlier. The latch decided on that, so the decision repeated the previous one in both polarities. The preamplifier and latch alone (ideal inputs 3 mV below VDD, ff_hot, no mismatch) decided every input of 1 uV or more by its sign, after a decision on +2 mV as well as on -2 mV. The preamplifier and the latch are unchanged.

Each source now has a dump device from its COM line to VDD, as wide as its switches and driven by a NOR of DP and DN in its driver. An idle source keeps running into VDD at the COM voltage that its switches give it, so no COM line moves between trials, and a source joins OP or ON without recharging anything. In operation every source is on OP or ON and the dump devices are off. In the same probe with the dump devices drawn, every COM line of sources 0 to 6 held its voltage within 1 mV through the searches of sources 5 and 6 (COM3 at 0.779 V at the trial of sources 4 and 2), and every V(OP) - V(ON) of source 5's and source 6's searches lay within 3 uV of the value that the operating-point currents give.

The figures below are in LSB (`linearity`, extracted array, no mismatch). The second column comes from the code of the CI run of record, the third from the first drawing of the dump devices, all to the right of their pairs, and the last from the committed array with the residue correction of the next note.

| Run | Figure | Run of record | Dump devices | Committed |
|---|---|---|---|---|
| tt, 10 uA | INL, DNL | 0.259, 0.194 | 0.114, 0.157 | 0.154, 0.191 |
| | weight error, model difference | 0.046, 0.146 | 0.013, 0.001 | 0.041, 0.040 |
| ss_cold, 10 uA | INL, DNL | 0.117, 0.158 | 0.117, 0.158 | 0.151, 0.191 |
| | weight error, model difference | 0.013, 0.000 | 0.013, 0.000 | 0.029, 0.025 |
| ff_hot, 10 uA | INL, DNL | 0.297, 0.383 | 0.111, 0.156 | 0.137, 0.190 |
| | weight error, model difference | 0.096, 0.188 | 0.029, 0.003 | 0.016, 0.023 |
| tt, 40 uA | INL, DNL | 0.111, 0.154 | 0.111, 0.154 | 0.125, 0.168 |
| | weight error, model difference | 0.009, 0.008 | 0.009, 0.008 | 0.023, 0.001 |

With the dump devices the stored weights at all three corners at 10 uA were those of the ideal search on the run's own currents. The row `function_model_agreement` of the project's configuration now holds the model difference to 0.1 LSB at 10 uA and every corner, so a later drawing that brings the coupling back fails it.

## Dump devices across the array's risers and beside the ON risers
The first drawing of the dump devices fed each one from its source's channel line with a Metal2 riser. In the centre block the array's COM risers stand 0.42 um apart right up to the channel, and DRC found four Metal2 spacing errors and one merged Via2 there. Each dump device now takes COM from its pair's riser over a Metal3 link 0.52 um above the topmost channel line, where no riser of the array reaches, and the array passes DRC and LVS with 516 devices and 45 ports. With every dump device to the right of its pair, the GD lines ran 0.53 um from the ON risers and 0.64 um from the next pair's OP risers, and the row `bus_balance` failed with the buses 7.8 % apart (`signoff run signoff/array.toml`). The dump devices of the left half now stand to the left of their pairs, each GD line lies midway between the risers of its gap, and the buses are 1.7 % apart.

## Measured weights low by the search's residue
The search keeps the largest sum of smaller sources that stays below the source, so each result is low by what is left after its last trial, and the measured weights come out a few per cent low against the nominal weights of sources 0 to 4 (3.1 % at source 12 in the ideal search on the tt, 10 uA operating points above). With the sources as drawn the residue is 1.7 eighths of u on average, less than half of source 0's 4 eighths, because the sums of sources 0 and 1 leave small residues more often. The model (`model/dac.py`, 1000 instances, the block figures of the `model` bench at three corners, both ranges and samples 1 and 2, with the dump devices) gave these 99th percentiles of INL over the 12 runs for a correction added to each weight:

| Correction (eighths of u) | Greatest INL, 99th percentile | Mean | Greatest DNL, 99th percentile |
|---|---|---|---|
| none | 0.310 | 0.286 | 0.381 |
| 1 | 0.287 | 0.253 | 0.369 |
| 1.5 | 0.287 | 0.254 | 0.352 |
| 2 (half of the last step) | 0.308 | 0.266 | 0.352 |

The correction of 1.5 eighths is adopted in `model/algorithm.py` and the RTL together: 3 is added to the sum of both polarities' results before it is halved. It adds no cycle, so the start-up stays at 178 cycles, and J0 = 5 still gives the lowest of the worst percentiles (0.287 LSB, against 0.336 LSB for J0 = 6). A final rounding trial would need a source of half the last step, which the array does not have.

Without mismatch the correction costs the transistors some INL. Every cell is then equal, so the searches of sources 8 to 12 meet exact ties, for example the seven cells of source 8 against the four, two and one of sources 7, 6 and 5 (0.01 eighths apart in the operating points, 1.1 uV at the comparator). A tie of 1 uV goes either way. The runs with the dump devices alone rejected these ties, as the model does, while the committed runs kept them in both polarities, so the search landed exactly and the correction stored 226 for source 8 at tt, 10 uA, where its current is 224.0. INL without mismatch went from 0.11 LSB to between 0.14 and 0.15 LSB at 10 uA and to 0.125 LSB at tt, 40 uA (table above), still within 0.04 LSB of the model, which predicts the rise at 40 uA as well (0.124 LSB against 0.103 LSB). With mismatch no two sums are equal, and the model's percentiles above are the ones that count.

## Planted circuit fault no longer reaching the benches
The planted fault `short_cascode` shortens the cascode of the schematic unit cell. Once the array was drawn, every bench simulated the array extracted from its drawing, so the patch changed nothing that the compliance deck simulates (0.023 LSB with it, against 0.022 LSB without), and the CI run of record failed on the uncaught fault. It stays in as a listed miss. A replacement written first, the isolation switches at a tenth of their width, was not caught either (87 mV drop, 0.064 LSB, ss_cold, 40 uA), nor was the switch length written as 3 um (0.063 LSB). The planted circuit fault that the compliance row now catches is a decimal-point slip in the cascode gate ladder of the bias block, 335 um for 33.5 um: it pushes the cascodes out of saturation and changes full scale by 0.52 LSB at ss_cold, 40 uA, and by 3.3 LSB at 1.32 V (`compliance`, patched copy), so the fault is aimed at the row `compliance_high_supply`.

## Operating points of the typical corner with mismatch
In the CI run of record every linearity run at tt with mismatch (both ranges, three samples) sent 195 to 258 of its 270 operating points to gmin stepping, and one of them (10 uA, sample 3) hit the bench's 45-minute limit. The disabled comparator and its bias leave a few nodes to leakage alone (`xlatch.r2`, `xbias.vbn_gate`, `xpre.t1`), and a shunt of 100 pS on every node (rshunt 10 GOhm against 1 TOhm) let every word converge, but it moved DNL at tt, 10 uA, sample 1 from 0.301 to 0.511 LSB and was not kept. Pull-ups and pull-downs on those nodes while the comparator is off were tried next and dropped: they did not spare the gmin stepping, and the comparator then drew 6 uA while off (`comparator`, tt).

The cause is in the start of Newton. With gmin and source stepping off, the word after the all-OP word failed for 300 iterations, and the same word converged in 12 once the drivers' inner nodes and the switch gates had nodesets at the rails that the word gives them (tt, 10 uA, sample 1). Nodesets are fixed for a deck, so those nodes started at 0 V for every word, and the kit's MOS models, which have no voltage limiting, sent Newton astray while the drivers flipped. The operating-point deck now carries a keeper on each driver's inner node and each switch gate: a 100 Ohm pull toward the rail that the word gives the node, with no current inside 10 mV of it. Every solved node lies within microvolts of its rail, so no keeper carries current at the solution, and the bench fails any point whose kept nodes end outside the band. Two further changes made each point cheaper: the COM lines have nodesets too, because OP and ON both sit at the TIA input whatever the word, and the deck uses KLU, because ngspice searches the matrix for every nodeset row in each iteration with the nodesets held, which took about half of the time with the default solver. At tt, 10 uA, no mismatch and samples 1 and 2, and at ss_cold, 10 uA, all 270 points converged without gmin stepping in about 65 s, with the kept nodes at most 3 uV from their rails in sum and the figures within 0.005 LSB of those with gmin stepping. In the CI run of record 22 of the 24 runs needed no gmin stepping. At ss_cold, sample 1, 140 of the 270 points of each range still fell back to it, and their points took 7 minutes against 1 to 2. The first of them, the all-ON word, ran to NaN on every node of the circuit even with nodesets on its drivers and gates at the right rails, so a second cause remains there and was not found.

A DC sweep of a word index with the same keepers was tried as well, a point with the keepers on and then one with them off for each word. Nearly every word fell back to gmin stepping at its first point, also with the COM lines held, so separate operating points stayed.

## Full scale at fast devices with worst-case passives
The crossed-corner runs (`make crossed`, on the committed cells) found the full-scale error of the all-OP word at 5.90 % in the 40 uA range at fast MOS, 1.32 V and 85 C with worst-case passives (`ff_wcs`), against the 5 % of the row `full_scale`. The cells' gate leakage, about 1.5 nA there, flows through the bias filter resistor, which the worst-case passives put at its highest value, and lowered VG by 10.7 mV in operation. With best-case passives at the same devices and temperature the error was 3.6 %. The filter resistor went from 20 segments of 102 um (6.64 MOhm at tt in the kit model) to 10 segments of 150 um (4.88 MOhm), which the smaller capacitor of the drawn bias allowed for noise. The drop is now 8.0 mV and the error 3.7 % (`compliance`, `ff_wcs`, 40 uA, extracted bias), and `signoff/bias.toml` holds that crossing in a row of its own. The error at ff_hot, 10 uA, rose from 3.4 % to 4.0 % with the same change.

## A code from before READY on the switches
With CODE changing on every falling edge from reset on, the logic bench found the map of a code applied before READY on DP and DN in the cycle after READY. The residue register sampled CODE on every edge, so it also took the code on the pins at the edge that raises READY, while the pin table has CODE sampled only once READY is high. The register now loads the mid-scale residue W until READY is high, and the mid-scale word holds until the first code sampled with READY high reaches the switches. The co-simulation benches hold CODE at 128 through the start-up, where both versions give the same word.

## Reference stack sharing one mismatch draw
The model bench's block runs found the mean cell current moving between mismatch samples by about one cell's spread (43.7 nA against 47.2 nA at ss_cold, 10 uA). The bias block wrote its reference stack of 27 cell devices and 27 cascodes, and its pair of cascode-bias devices, as single instances with `m`, and copies made with `m` share one mismatch draw, so the simulated reference had the mismatch of one cell instead of 27. Each device is now its own instance. The model bench at ss_cold, 10 uA, samples 1 and 2, then gave 44.8 nA and 46.0 nA. The electrical circuit without mismatch is unchanged.

## Controller current from Liberty energies against the routed flow (open)
The supply bench adds the controller's current estimated from the kit's Liberty energies at an assumed activity of 0.25 with 3 fF a net, 13.8 uA at typical. The `flow` bench of the CI run of record reports 31.8 uA (38.2 uW) for the routed controller with the switching activity of the logic bench's typical case on the routed netlist, and 14.3 uW of that is the clock tree, which the estimate leaves out. The two do not agree. The supply row still holds with the flow's figure in place of the estimate (92.0 uA against 120 uA), and the README and the datasheet give both. The supply bench cannot read the flow's result, since the sign-off runs each bench on its own.

## CI above its 30 minutes (missed)
The plan asks for CI within 30 minutes on 8 cores, and a landing may take at most 80. Seven attempts were recorded, each a clean-clone run of `.ci/run` after a change aimed at the run time:
1. Operating points started from the solved all-OP point and the transient at a 40 ns step limit: 66 minutes, with one linearity run at its time limit.
2. The shorted dummies of the extracted array left out of the simulated netlist, and the operating points given keepers, KLU and nodesets on the COM lines: 34.3 minutes and 238 CPU minutes.
3. The same with the model bench, its planted fault and the controller's flow added: 49.2 minutes and 302 CPU minutes, the rows 37.4 minutes and the planted faults 11.4.
4. The same code on a 2.0 GHz machine of the same kind: 76.5 minutes, 58 for the rows and 18 for the planted faults.
5. The bias and the calibration path drawn and extracted into every bench, with the dump devices, the residue correction and the two block sign-offs: CI did not finish within its 120 minutes. The operating points of a linearity run took 3.4 times as long as before and a model run 2.4 times (see "Operating points slowed by the drawn blocks' nets" and "Model bench slowed by the preamplifier's resistor stripes"), and a linearity transient with the drawn blocks took about 20 % more per cycle, of which the extraction of the calibration path is about 9 % and of the bias about 3 % (40 us of the start-up, tt, 10 uA).
6. Fewer pinned nodes in the operating points, the preamplifier's loads in longer stripes, the model bench's comparators in ten decks of three, the weights read out before READY so that the transient ends at cycle 183 instead of 198, and the three block sign-offs side by side: 122.4 minutes and 724 CPU minutes on 8 cores (commit cbc2f00), the rows 98.8 minutes and the planted faults 21.7, so CI exceeded its 120 minutes. Every run of a row that ran through took 18 to 25 minutes of wall time, about 20 % more a cycle than with the schematic blocks, and three of the 24 start-ups stopped with a time step too small and ran again, the last of them ending the rows 16 minutes after the supply bench (see "Time step too small at a rising clock edge"). The planted faults ran side by side on two cores each, so the 12 model runs under the faulted unit cell took 20 minutes.
7. The retries reordered (a 39 ns step limit second, reltol 1e-4 third, no 20 ns attempt), vntol 10 uV in the transients, the model bench's comparators in a deck each and the supply bench's codes from cycle 184 in place of 200: 99.8 minutes and 636 CPU minutes on 8 cores (commit 224bc59), the rows 80.0 minutes and the planted faults 17.8, exit 0. CI is inside its 120 minutes, and 19.8 minutes over the 80 minutes of a landing. The same code with documentation changes only (commit 6951aec) took 96.1 minutes and 625 CPU minutes, the rows 79.0 and the planted faults 15.2, with every figure the same and the same two stops and the same gmin stepping. Two of the 24 start-ups stopped and ran through at 39 ns, at 21.4 and 20.9 minutes each. The operating points of ss_cold, 40 uA, sample 1 fell back to gmin stepping again (137 of 270 words, 30.0 minutes for that run), which delayed the last linearity run to 55 minutes and the end of the linearity runs to 75 minutes. The supply bench (19.7 minutes) and the flow (13.9 minutes, started at 68) then ended the rows at 82 minutes. The same circuit with documentation changes only (commit cfa56db) took 77.2 minutes on 8 cores, the rows 62.5 and the planted faults 13.1, exit 0, with the same two stops at 39 ns and the same gmin stepping (137 of 270 words, 25.4 minutes for that run); its CPU time was not measured. The next such run (commit 66d6791) took 85.1 minutes and 539 CPU minutes, the rows 67.5 and the planted faults 16.3, exit 0, with every figure equal. No circuit or bench differs from 6951aec, so the gap of up to 19 minutes is the spread between runs of the same work, and one run inside 80 minutes does not hold a landing's limit. The run at commit 7b891c0, with a substrate tie added at the centre of the preamplifier's first pair row, took 68.9 minutes and 456 CPU minutes on 8 cores of an AMD EPYC at 2.25 GHz, where the runs above ran on a 2.0 GHz Xeon: the rows 56.8 minutes and the planted faults 11.1, exit 0. It had the same gmin stepping (136 of 270 words, 22.3 minutes for that run) and four stopped start-ups against two, so its work was no less, and the shorter time comes from the machine. That run is inside a landing's 80 minutes; on the Xeon the circuit before the tie took 77.2 to 99.8 minutes. The same circuit at commit 2b3b697 (a comment and documentation changed) took 70.5 minutes and 460 CPU minutes on the EPYC, the rows 57.1 and the planted faults 12.0, exit 0, with every figure equal and the same four stops and gmin stepping.

What is left to try, in the order of what it would save: the cause of the gmin stepping at ss_cold, 40 uA, sample 1 (about 10 minutes at the end of the linearity runs); the cause of the stopped start-ups (up to a whole linearity run each); the model bench, whose 12 runs under the faulted unit cell run two at a time and end the sign-off, with about a sixth of each comparator deck spent reading the whole-circuit netlist (1.1 s of about 3.8 s) when it needs only the preamplifier and the latch; the dump devices' gates driven by the controller in place of 13 NOR gates (52 transistors in every transient); and a reduced extraction of the calibration path for the whole-circuit benches (signoff's `extracted` key, which must hold at least half of Magic's capacitance).

The linearity transient sets the floor. With the drawn blocks it takes about 17 CPU minutes a run on the 2.0 GHz Xeon, 57 % of it in the PSP model's evaluation in an earlier profile, and 24 runs in three waves of eight make up most of the rows. Every looser integration setting that shortened it moved the search decisions (see "Linearity run above 4 CPU minutes"). The 30 minutes stay missed. The 80 minutes of a landing were held once on the Xeon (77.2 minutes) and in the run at 7b891c0 on the EPYC, and missed in three runs on the Xeon, so they are not held on a machine like the Xeon. On a machine with 2 cores the same work would take several hours; that was not run.

## Slow tail on VG after a kick with the smaller filter capacitor
With the filter capacitor cut from 32 pF to 21.2 pF and the plate resistor kept at 34 um (about 110 kOhm), VG in the bias testbench took 1159 ns to settle within 0.1 mV after source 12 turned off at ff_hot, 10 uA, against 293 ns before (schematic). In calibration the released bottom plate and its resistor form a slow path beside VG, and a smaller capacitor let VG follow it further. A longer plate resistor shrinks that tail but damps the kick less: 60 um gave 363 ns at ff_hot, 10 uA and 426 ns at ss_cold, 40 uA, and 130 um 452 ns there (schematic). At ss_cold, 40 uA, the 1 um bypass switch was about as large as the reference stack's own resistance. With the 60 um plate resistor and a 4 um bypass switch the slowest recovery is 356 ns, at ff_hot, 10 uA (`bias`, every corner and range, extracted bias).

## Reference stack unmatched in LVS
LVS of the first bias drawing found 27 source-device and cascode pairs in the layout where the schematic, once parallel devices were merged, had one. The schematic's reference cells shared a single middle node, while the drawn slots, like the array's cells, each have their own. The schematic now gives each reference cell its own middle node, as the unit cell has.

## Stack rows on VSS only through the substrate
The first bias drawing joined the VSS ties of the reference stack's rows with each other but with no other VSS metal. `signoff extract` matched it through the substrate, while the LVS check of `signoff run` refused the cells that reached VSS only that way. The stack's VSS straps now run up to the mirror's rail.

## Slipped ladder resistor crossing the margin lines
The planted fault `long_ladder_resistor` draws the upper ladder resistor ten times longer, out past the block's left edge. Its top end was first reached on Metal2, which then crossed the reference and FAST lines of the left margin, and the cascode-gate diodes had been placed relative to the resistor's end. The diodes now have a fixed place and the top of the ladder runs on Metal3, so the patched drawing passes LVS and its extraction carries 335 um.

## Start-up weights at 10 uA moved by the resized bias
With the resized bias the linearity testbench at tt, 10 uA, without mismatch, gave INL 0.317 LSB and a weight error of 0.055 LSB rms against 0.259 and 0.046 LSB with the bias before the resize, and stored source 12 as 3051 against 3171 (`linearity`, extracted and schematic bias alike). All of it comes from the two trials of source 0 in the search of source 6, one in each polarity. Sources 5, 4 and 0 are 1.2 % below source 6 in DC, and the start-up's dynamic error at 10 uA (entry "Small sources weighed high with the extracted array") takes nearly all of that margin, so small changes decide these two trials, and every larger source follows because it is measured against sums that hold source 6. On 46 us of the start-up transient with a 34 um plate resistor, the extracted bias flipped both trials, the same netlist without the couplings of the bottom plate flipped only the second, and the schematic bias flipped neither (INL 0.262 LSB over the whole run). The schematic bias with a 60 um plate resistor stored the same weights as the extraction. In the extracted circuit the plate resistor at 34 um and 60 um gave the same weights, so it stays at 60 um for its settling. The earlier tighter-tolerance run of that entry (INL 0.318 LSB, weight error 0.055 LSB) reached the same two decisions with the old bias. The row holds INL to 1 LSB; the margin of these trials belongs to the open entry.

## Calibration path over its area budget
The first drawing of the calibration path came to 8,691 um2 against the plan's 8,000 um2: 5,513 um2 for `cal_load`, 2,013 um2 for `preamp` and 1,164 um2 for `latch`. The load's MIM plates set its size, and the preamplifier's 880 um of rppd loads and the routing channels made up most of the rest. The preamplifier tails were doubled to 4 uA and the loads halved, which keeps the gain near weak inversion, and the channels were packed tighter (0.42 um tracks, no spare margins). The three blocks then took 7,895 um2, and 7,702 um2 once the node capacitors were cut for the node time constant (`layout/draw_calibration.py`).

## Range capacitor tops left open
The first LVS of `cal_load` found the top plates of both 3.2 pF capacitors unconnected, while the 0.52 pF ones matched. The kit's cmim PCell insets its TopMetal1 by 0.32 um on a 46 um plate and not on the small ones, so the TopMetal1 tab that ended at the plate's edge missed it. The tabs now overlap the PCell's TopMetal1 by 1 um.

## Threshold of the first drawn path
The first drawn path changed its decision 0.29 LSB to 0.37 LSB below zero difference (`calibration_threshold`, tt, 10 uA, extracted), against 0.25 LSB. Its routing channels had put outa and outb on tracks with different neighbours (15.5 fF against 17.7 fF) and the clock nets closer to one side. With the mirror nets on tracks of equal span the totals matched within 2 fF, but the threshold moved to +0.30 LSB to +0.35 LSB in both ranges (tt), since spines of the clock and logic nets still ran beside x1 and x2 on one side only (1.46 fF against 0.22 fF from clki, for one). The cross-coupled nets are now twisted at the centre, every other spine keeps 1.5 um from the mirror nets' spines and off their terminals, the supply taps stand on the axis and the input gates at the row ends. The threshold is now 0.05 LSB to 0.08 LSB at every corner in both ranges (`signoff run signoff/calibration.toml`).

## Threshold bench with the whole array
The first threshold bench was a plain deck with the whole extracted array on OP and ON, as the comparator testbench carries it, and took 7.8 CPU minutes for 78 cycles (tt, 10 uA), against 2 minutes. The array's 651 transistors, all off, took 80 % of the time (38 s with them and 7 s without for the first 8 us). The bench now cuts the extracted array down to its 26 switches on the buses and the capacitors to OP and ON, and runs 69 cycles: 51 s to 87 s of ngspice CPU time at every corner, depending on the load of the machine.

## Node time constant of the drawn path
With the path drawn and extracted, the comparator bench found the node at 1.17 pF to 1.20 pF and its time constant at 70.6 ns and 72.0 ns at tt in the 10 uA range (`comparator`, tt, 10 uA, extracted), against 61.5 ns to 63.4 ns on the schematic, which would have put ss_cold near 80 ns. The drawn wiring adds about 70 fF to each side, the extracted array's bus is about 40 fF below the schematic estimate, and the first preamplifier pair at twice its old current presents more gate capacitance, 0.14 pF in all. The node capacitors were cut from 0.52 pF to 0.38 pF (w=5.4u l=46u), which gives 54 ns to 78 ns at every corner in both ranges (`comparator --at tau_only=1`, extracted).

## Operating points slowed by the drawn blocks' nets
With the bias and the calibration path drawn and extracted, the 270 operating points of a linearity run took 7.1 minutes against 2.1 minutes before (tt, 10 uA, on the same machine under the same load). The points still converged in about 19 Newton iterations each with no gmin stepping, but an iteration cost 55 ms against 26 ms with the blocks' schematics. ngspice pins every nodeset node during the first iterations of a point, and for each pinned node it searches the matrix for every other node's entry in that row, so the cost grows with the pinned nodes times all nodes. A profile put 45 % of the time in that search. The extraction had raised both counts: of the 697 pinned nodes, 466 were nets that the extractor named by position (the drawn resistor chains among them) and 109 were the thermal nodes of the kit's resistors. These nodes follow their named neighbours within a Newton step or two. The deck now pins only the 122 named nodes, and a point converges in 24 iterations at about 20 ms each, still with no gmin stepping (8 words at tt, 10 uA). Pinning fewer still (only the bias, only the bias and the array, or only the calibration path) sent every point back to gmin stepping at about 410 iterations. The points of a run took 3.5 minutes with five other simulations on the machine, and INL, DNL, the weight error and the model agreement came out as before to the fourth decimal (`linearity`, tt, 10 uA, extracted blocks: 0.1436, 0.1618, 0.0393 and 0.0007 LSB). In the CI run of record the points of ss_cold, 40 uA, sample 1 fell back to gmin stepping at 119 of 270 words and took 13 minutes, while the other 23 runs needed none. The same points deck with every node pinned, as before, fell back at 29 of its first 60 words, so the stepping of that sample does not come from the smaller set. The CI run of record at commit 224bc59 found the same sample falling back at 137 of 270 words, and its points took 819 s against 197 s at tt, 10 uA. Its first eight words, run again alone with their iterations counted, took about 400 to 490 Newton iterations where they fell back and 42 where they did not. The nodeset pins OP and ON, and the calibration load's nodes on them, at the all-OP word's values, 0.651 V and 0.700 V, since the isolation switch drops 49 mV at full scale at ss_cold in the 40 uA range; in a word with most of its current on ON the solution has them the other way round (word 1: OP 0.700 V, ON 0.651 V, COM0 0.512 V against a pinned 0.576 V). Leaving OP, ON, the load's nodes and the COM lines unpinned sent all of those eight words to gmin stepping. The other three ss_cold, 40 uA runs, with the same pinned values, needed no stepping, so the pinned OP and ON are not the whole cause. A nodeset or keepers on OP and ON at values predicted for each word from its current split is the next thing to try.

## Model bench slowed by the preamplifier's resistor stripes
The model bench's 30 comparators in one deck took 6.0 minutes with the drawn calibration path against 2.1 minutes with its schematics, and a model run took 8.3 CPU minutes against 3.5 (tt, 10 uA, two samples side by side). The latch's extraction cost nothing measurable. The first drawn preamplifier split each load into 14 or 18 stripes of 7 um, 64 resistor instances in all, and each stripe brought its own nets, a floating piece of poly between its contact head and its body, and about 15 coupling capacitors to its neighbours. In the comparator deck, ideal resistors in place of the 64 stripes cut the time by 25 %, and leaving out the capacitors below 0.1 fF cut it by 33 %, the larger part of that in the matrix factorisation. The loads are now drawn as 8 and 10 stripes of 12 um (36 instances), which kept the path at 7857 um2 against its 8000 um2, where six stripes would have taken it to 8004 um2 (7902 um2 now, with the preamplifier's centre tie of the entry "Preamplifier pair row beyond the latch-up distance"). With the new stripes the threshold of the drawn path is 0.039 LSB to 0.078 LSB at every corner in both ranges (`signoff run signoff/calibration.toml`), and a model run takes 7.0 CPU minutes (tt, 10 uA, two samples side by side). KLU for the comparator deck stopped its transient with a time step too small at the first latch's enable node. The deck's time also grew faster than its size: with the new stripes, 30 comparators in one deck took 329 s of CPU time, 15 took 83 s, 6 took 26 s and 3 took 11 s (tt, 10 uA), from more Newton iterations a time point (5.1 against 3.7) and a larger share in the matrix factorisation. The bench now runs each of the 30 comparators in a deck of its own, the first with the run's seed and each other with a seed of its own derived from it. Ten decks of three took 3.9 CPU minutes a model run (`model`, ss_cold, 40 uA, two samples side by side), and a deck each 3.4 CPU minutes against 3.9 for decks of three side by side (tt, 10 uA, two samples each).

## Preamplifier pair row beyond the latch-up distance
The first pair's row of the preamplifier had its substrate ties only at its two ends, 44 um apart, so the N+Activ at its centre lay 22.1 um from the nearest tie, against the 20 um that latch-up rule LU.b allows for every part of N+Activ. The sign-off's DRC passed it: the kit's KLayout form of LU.b flags only N+Activ that no tie reaches within 20 um at all. A third tie at the centre of the row, between the halves of XM2, keeps the pair's ABBA order symmetric and brings the farthest point of N+Activ to 13.0 um from a tie (measured once on the drawing with KLayout's Python; not part of CI). The preamplifier grows from 1790 um2 to 1835 um2 and the calibration path to 7902 um2 against its 8000 um2; DRC and LVS pass (`signoff run signoff/calibration.toml --only drc,lvs,pex`), and the threshold at tt is 0.047 LSB to 0.070 LSB (`signoff sim signoff/calibration.toml calibration_threshold --corner tt`). The CI run at commit 7b891c0, the first with the tie and also the first on another machine (an AMD EPYC in place of a 2.0 GHz Xeon), met every row, with figures that moved within their limits against the run before: INL with mismatch 0.169 LSB against 0.206, DNL 0.244 LSB against 0.264, weight error 0.043 LSB rms against 0.025, and the model's agreement without mismatch at 10 uA 0.016 LSB against 0.0009. The block sign-offs of the array and the bias gave the same figures as before.
