# Design failures

Each entry gives what failed, the cause and the fix. Figures come from schematic runs at the named corner.

## Isolation switch drop at the slow corner
The output isolation PMOS at W = 40 um, L = 0.13 um dropped 37.9 mV at 40 uA, ss_cold, against a 30 mV budget. The cause is its small gate drive (0.6 V against a threshold raised by body effect, the body being at VDD). The width was raised to 60 um (12 fingers), which gives 27.8 mV.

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

## Isolation switch leakage in calibration (open)
At ff_hot with CALEN high, each output isolation PMOS (60 um / 0.13 um, gate at VDD) carries about 101 nA out of OP or ON when that node sits 5 mV below VDD and the output at 0.7 V, which is 2.6 LSB of the 10 uA range; at VDD - 0.4 V it falls to 0.2 nA. The comparator block bench found it with a probe of the switch alone. During a search both nodes sit near the same voltage, so most of it is common, but it depends steeply on the node voltage, and the self-measured weights at ff_hot, 10 uA, are 0.175 LSB rms off against 0.009 at tt. Not fixed yet; a longer channel or a switch whose gate is driven above its source in calibration are the candidates.

## Full-scale goal that the sign-off could not read
The compliance deck prints `fs_error_pct`, and a goal in the sign-off configuration was meant to hold it to 5 %. The whole CI run in a clean clone ended in SIGNOFF FAIL on that goal alone: a goal reads only row figures, and this one was not measured. The goal was removed and the check is on the open list until it has a gate of its own. Every specification row in that run was met or on the open list, and both planted faults were caught.
