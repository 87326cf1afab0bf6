# Calibration load, preamplifier and latch

During start-up the array's switch drains OP and ON are cut off from the outputs and pulled up to VDD through a resistor pair in `cal_load`. A two-stage resistor-loaded NMOS preamplifier (`preamp`) amplifies the difference, and a StrongARM latch with a set and reset latch (`latch`) turns it into CMP once a clock cycle. CMP is high when V(OP) > V(ON), that is when OP carries the smaller current. After calibration CALEN and EN fall, the resistors are disconnected and the comparator draws no current apart from leakage.

All figures below come from the schematic netlists, simulated with `signoff sim` on the comparator testbench (`benches/comparator.sp`) at the corners of the project's limits file. ngspice devices are silent in transient, so the offsets are noise-free and the noise is an estimate from `.noise`.

## Calibration load

| Port | Function |
|---|---|
| VDD | supply, also the top of the resistors |
| OP, ON | array switch drains |
| RANGE | 0 for the 10 uA range, VDD for 40 uA |
| CALEN | VDD connects the resistors |

Each side has four equal segments, each an rppd resistor (w=0.5u l=112u) from a PMOS switch (w=4u l=0.5u) at VDD. One segment, 59.5 kOhm at tt, is connected while CALEN is high. The other three join it when RANGE is high as well, which gives 14.9 kOhm. One LSB is then 2.33 mV at the comparator in both ranges at tt (2.13 mV at ff_hot, 2.54 mV at ss_cold).

The resistance was set by the drop rather than by the LSB voltage. A current of 0.49 of full scale plus 10 % must drop at most 0.35 V at ss_cold, with rppd at wcs and -20 C, switch included. The 63 kOhm that an LSB of 2.47 mV asks for drops 0.365 V there, and 59.5 kOhm drops 0.347 V (0.349 V in the worst of ten mismatch samples).

In the 40 uA range a MIM capacitor of 2.5 pF (w=l=41u) is switched onto each side by a PMOS (w=1u l=0.3u), so that the node time constant stays in the same 50 ns to 80 ns window as in the 10 uA range. A thin-oxide MOS capacitor of that size would leak about 0.7 uA through its gate at ff_hot, so it is not used. While the capacitor is not in use, a small PMOS ties its plate to VDD. A floating plate stalled the operating point at ss_cold and would drift on silicon.

The block has no VSS pin. Its switch logic (an inverter for CALEN and a NAND of CALEN and RANGE) and the resistor bodies use the global ground, so you must connect node 0 to VSS in the layout.

With CALEN low every switch is open. The leakage of the open switches then reaches 4.5 nA per side at ff_hot (0.12 LSB in the 10 uA range). It is nearly the same on both sides, and the differential part is 0.0017 LSB with OP at 0.6 V and ON at 0.8 V.

## Preamplifier

| Port | Function |
|---|---|
| VDD, VSS | supply |
| INP, INN | inputs, from OP and ON |
| OUTP, OUTN | outputs to the latch, OUTP follows INP |
| VBN | tail bias, the gate of a 2u/1u NMOS diode carrying 2 uA |
| EN | VDD turns the tails on |

The inputs sit anywhere from VDD - 0.4 V to VDD - 5 mV. One stage with resistor loads to VDD cannot have much gain at the top of that range, because its input pair must stay saturated with its gates 5 mV below VDD, and at ff_hot the pair's gate-source voltage is only about 0.2 V. The first stage therefore has a moderate gain of about 2 to 4. Its output level does not depend on the input level, so the second stage can use the whole headroom and adds a gain of about 3.

| Stage | Pair | Loads | Tail |
|---|---|---|---|
| 1 | w=16u l=8u | rppd w=0.5u l=190u, about 100 kOhm | 2u/1u copy of VBN, about 2 uA |
| 2 | w=16u l=4u | rppd w=0.5u l=250u, about 130 kOhm | 2u/1u copy of VBN, about 2 uA |

The first pair is sized for offset (128 um2 per device). It also adds about 0.3 pF to OP and ON, which counts against the total node capacitance. Each tail has an NMOS switch (w=2u l=0.13u) in its source, so with EN low no tail current flows. The loads are rppd because rhigh changes by about 13 % between 25 C and 85 C and would move the operating point at ff_hot.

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

## Testbench

The testbench connects `cal_load`, `preamp` and `latch` as in the DAC, with 0.7 pF on OP and ON for the array drains, the isolation switches and wiring. With the preamplifier and the load, the nodes carry about 1.1 pF. CLK, EN, CALEN and RANGE come through 1 kOhm with 1 ns edges, VBN comes from 2 uA into a 2u/1u diode, and CMP is loaded with 5 fF. The array is modelled by two current sources with 100 MOhm in parallel.

The testbench first measures the load resistance, then sets the common current so that OP and ON sit 0.4 V below VDD. A differential ramp of 10 mV over 100 cycles is then applied (0.1 mV a decision), the common current is moved to put the nodes 5 mV below VDD, and the ramp is repeated. The offset is the mean of V(OP) - V(ON) at the two decisions around the point where CMP changes. The testbench fails if CMP was high before a ramp, changed more than once in a ramp, or stayed high with EN low.

| Figure | Meaning |
|---|---|
| offset_low_mv, offset_high_mv | input offset at VDD - 0.4 V and VDD - 5 mV, mV |
| gain_low, gain_high | preamplifier gain between 30 % and 70 % of each ramp |
| supply_on_ua | comparator supply current, larger of the two ramps, uA |
| supply_off_na | comparator supply current with EN low, nA |
| leak_na, leak_diff_lsb | leakage into each side with CALEN low, and its difference in LSB, with OP at 0.6 V and ON at 0.8 V |
| drop_v | largest drop across a side for 0.539 of full scale, switch included, V |
| rc_low_ns, rc_high_ns | node time constant from the -3 dB frequency of V(OP), ns |
| noise_low_uv, noise_high_uv | input-referred noise estimate, uV rms |

The testbench reads `full_scale_ua` (10 if you leave it out) and sets RANGE from it. Run it as follows:

```
signoff sim signoff/dabim.toml comparator --corner ss_cold --at full_scale_ua=40
signoff sim signoff/dabim.toml comparator --corner ff_hot --samples 10
```

A run takes 70 s to 100 s of CPU time on one thread, depending on the load of the machine.

## Results

Without mismatch, from the schematic:

| Corner | Range | offset_low_mv | offset_high_mv | gain_low | gain_high | supply_on_ua | supply_off_na | drop_v | rc_low_ns | rc_high_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 uA | -0.008 | -0.008 | 8.61 | 9.31 | 6.36 | 0.81 | 0.318 | 65.1 | 67.0 |
| tt | 40 uA | -0.006 | -0.006 | 8.61 | 9.31 | 6.36 | 0.81 | 0.317 | 63.9 | 59.7 |
| ss_cold | 10 uA | -0.008 | -0.009 | 11.27 | 12.51 | 5.55 | 0.48 | 0.347 | 70.3 | 72.4 |
| ss_cold | 40 uA | -0.007 | -0.007 | 11.27 | 12.51 | 5.55 | 0.48 | 0.346 | 76.9 | 70.1 |
| ff_hot | 10 uA | -0.007 | -0.008 | 5.84 | 5.33 | 7.54 | 16.4 | 0.290 | 60.1 | 67.2 |
| ff_hot | 40 uA | -0.005 | -0.005 | 5.85 | 5.31 | 7.54 | 16.4 | 0.289 | 52.7 | 52.0 |

The offset resolution is 0.05 mV, so the nominal offsets are zero within it.

With mismatch, samples 1 to 10, rms over the samples (mean in brackets), from the schematic:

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

Without mismatch:

| Corner | Range | noise_low_uv | noise_high_uv |
|---|---|---|---|
| tt | 10 uA | 135 | 126 |
| tt | 40 uA | 127 | 118 |
| ss_cold | 10 uA | 113 | 105 |
| ss_cold | 40 uA | 105 | 96 |
| ff_hot | 10 uA | 172 | 176 |
| ff_hot | 40 uA | 166 | 172 |

The shot noise of the array sources is not in these figures, because the testbench currents are ideal. If the sources are in weak inversion, it adds q I R / (2 C) per side, about 240 uV rms differential with 0.4 V across the resistors and 1.1 pF in the 10 uA range, and about 125 uV in the 40 uA range with its MIM capacitors. Added in quadrature to the figures above, this gives 280 uV at tt and 300 uV at ff_hot in the 10 uA range. With mismatch the figures rise by up to 7 %. The latch adds its own noise, divided by the preamplifier gain, which is not estimated here.

## Node time constant

The time constant depends on the capacitance of the array and the isolation switches, which is outside these blocks. At tt, 59.5 kOhm keeps it between 50 ns and 80 ns for a total node capacitance from 0.84 pF to 1.34 pF. With rppd at bcs (ff_hot) the lower end rises to 0.92 pF, and with rppd at wcs (ss_cold) the upper end falls to 1.23 pF.
