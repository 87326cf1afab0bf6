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

Every figure below comes from the schematic netlists (junction areas from the kit, estimated wire loads), simulated with ngspice through `signoff sim` or one `signoff run`, with no mismatch unless a sample is named. The array is not drawn yet, so no figure comes from an extracted layout. The linearity figures at the other corners and with mismatch come from a whole sign-off run that was stopped after its first 11 linearity runs, to save time; the other samples had not run then.

| Figure | Value | Limit | Run |
|---|---|---|---|
| INL, 10 uA | 0.089 LSB | 1.0 | `linearity`, tt, no mismatch |
| DNL, 10 uA | 0.114 LSB | 0.75 | `linearity`, tt, no mismatch |
| INL and DNL, 10 uA, mismatch | 0.154 and 0.186 LSB; 0.163 and 0.151 LSB | 1.0, 0.75 | `linearity`, tt, samples 1 and 2 |
| INL and DNL at ss_cold, 10 uA and 40 uA | 0.123 and 0.179; 0.104 and 0.151 LSB | 1.0, 0.75 | `linearity`, ss_cold, no mismatch |
| INL and DNL at ff_hot, 10 uA and 40 uA | 0.089 and 0.109; 0.108 and 0.151 LSB | 1.0, 0.75 | `linearity`, ff_hot, no mismatch |
| INL, 40 uA | 0.106 LSB | 1.0 | `linearity`, tt, no mismatch |
| DNL, 40 uA | 0.154 LSB | 0.75 | `linearity`, tt, no mismatch |
| Weight error, 10 uA | 0.009 LSB rms (0.030 and 0.032 with mismatch) | 0.4 | `linearity`, tt, no mismatch, samples 1 and 2; 0.175 at ff_hot |
| Start-up | 178 cycles | 200 (stretch) | `linearity`, tt, 10 uA: 2 reset synchroniser cycles and 176 of sequence |
| Lowest OP or ON at a decision | 0.888 V (10 uA, tt), 0.740 V (40 uA, ss_cold) | | `linearity` |
| Full-scale change, 0.6 V to 0.8 V | 0.042 LSB | 0.5 | `compliance`, ss_cold, 40 uA |
| Output noise at 100 kHz | 2.79 pA/rtHz | 6 | `noise`, tt, 40 uA (2.71 at ss_cold, 2.91 at ff_hot) |
| Supply current, codes at 1 MHz | 75.4 uA | 120 | `supply`, tt, 40 uA: 20.3 analog, 41.6 output, 13.5 controller estimate |

INL is the end-point INL of the thesis, chapter 3, and DNL is taken from adjacent codes, both with 1 LSB equal to the measured full scale over 255, on the current into IOUTP. The whole-CI figures at the other corners and with mismatch are in the sign-off report of each CI run; the rows that are not met yet are in `signoff/pending`.

## Quick start

```
make setup typical
make test
```

The first command installs the Python packages, builds the controller for the co-simulation and runs the whole circuit at the typical corner in both ranges. The second runs the project's tests and the whole sign-off, and prints the open items. Both need the tools listed below on the PATH and the IHP SG13G2 kit under `PDK_ROOT`.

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
| WEIGHT[12:0] | output | stored weight of source WSEL, in units of u with 3 fraction bits |

The controller runs from its own supply of the analog supply's voltage.

## Operation

After reset is released, or after RANGE changes, the controller isolates the outputs, connects the resistor pair and the comparator, closes the bias filter bypass and turns every source off. After 16 settling cycles it measures sources 5 to 12 in turn. For each it searches a sum of smaller sources that just stays below the source, once with the source on OP and once on ON, and stores the mean of the two sums as the source's weight, which cancels the comparator's offset. Sources 0 to 4 keep nominal weights. The start-up ends in three steps of 8 cycles: mid-scale with the filter bypass and the calibration path still on, then the outputs connected, then the filter in and READY high. From then on each code is mapped by the successive-approximation sign, add and subtract algorithm onto the 13 sources.

## Array

The unit cell's current spread was measured with 215 cell instances in one run, each with its own mismatch draw (`benches/unit_spread.sp`, ss_cold, 10 uA range, schematic): 8.15 % in seed 1, 8.23 % on average over eight seeds. `model/sizing.py` sizes the sources with the iterative procedure of the thesis, section 5.2.2, at 4 sigma, in a formula unit u of a quarter cell, and rounds each source of one cell or more down to whole cells (section 6.4). Sources below one cell are stacks of the cell's current device (`lsb_source`, k devices in series for 1/k of a cell), rounded down to one or two stacks, and their nominal weights are their simulated typical ratios. `python3 model/sizing.py 8.23` gives:

| Source | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Size (u) | 0.50 | 0.67 | 1.15 | 1.91 | 3.34 | 4 | 8 | 16 | 28 | 56 | 108 | 212 | 420 |
| Cells or stacks | 1/8 | 1/6 | 1/7+1/7 | 1/3+1/7 | 1/2+1/3 | 1 | 2 | 4 | 7 | 14 | 27 | 53 | 105 |
| Spare redundancy (LSB) | -0.15 | -0.05 | 0.01 | 0.12 | 0.26 | 1.06 | 1.06 | 1.06 | 2.25 | 2.25 | 3.43 | 4.62 | 5.81 |

The sum is 859.6 u (214.9 cells), so 1 LSB is 3.37 u. J0, the first measured source, is 5: the first source from which every source has at least 1 LSB of spare redundancy. The behavioural model that will choose J0 with saturating searches is not built yet.

## Sign-off

`signoff` is a required tool. It is the project's sign-off command and judges every row of the specification from the project's benches at the corners of `signoff/dabim.limits.toml`, which is locked. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints.

Run one bench at one corner while you work, for example:

```
signoff sim signoff/dabim.toml compliance --corner ss_cold --at full_scale_ua=40
```

| Bench | Kind | What it runs |
|---|---|---|
| `linearity` | command, `benches/linearity.py` | d_cosim transient of the start-up at 1 MHz with the RTL in Icarus, CMP recorded and replayed into the same RTL (the replayed weights must equal the co-simulation's readout), then all 256 codes and the 13 single sources as operating points of the same circuit |
| `compliance` | deck | drivers at the all-OP word, IOUTP held at 0.6 V and 0.8 V |
| `noise` | deck | drivers at the all-OP word, .noise of the current through a 0 V sense source in series with the TIA model |
| `supply` | command, `benches/supply.py` | d_cosim transient, start-up then 64 random codes at 1 MHz; adds the controller's current estimated from the kit's Liberty energies, printed apart |
| `logic` | command, `tests/logic/logic_bench.py` | Icarus self-checking bench of the controller against `model/algorithm.py`, and the reset test |

Benches load each output with a TIA input model (0.7 V behind 1 kOhm, with 5 pF), feed IREF from a 5 uA source with 10 MOhm and 1 pF, and drive CLK and the pins with 1 ns edges through 1 kOhm. ngspice has no periodic noise analysis, so the output noise is the .noise figure of the circuit held at the all-OP word.

## Run times

| Run | Time |
|---|---|
| `linearity`, tt, 10 uA, alone on the machine | about 5 min transient and 5 min of operating points (one core) |
| `linearity`, tt, 10 uA, in the CI sign-off run | 18 min wall: 8 min transient, 10 min of operating points, eight runs sharing 8 cores |
| `linearity`, ss_cold, 10 uA, in the CI sign-off run | 23 min wall: 10 min transient, 13 min of operating points |
| `linearity` after a time step too small | about 10 min more for the second transient at a 20 ns step limit (two of 24 runs in the CI sign-off run) |
| whole CI run | 60 min wall (425 min CPU) on 8 cores: `.ci/run` in a clean clone with an empty HOME |

The operating points dominate: each needs gmin stepping, about 1.1 s alone and three times as long when eight runs share the machine. The 24 linearity runs of a sign-off run three batches of eight on 8 cores.

The start-up transient normally runs with a 100 ns step limit. It once stopped with a time step too small at 40 uA, tt, just after a latch decision; the bench then runs it again with a 20 ns limit, which takes about twice as long.

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13 (`ivlng`), Yosys with `read_slang`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`. `.ci/run` installs the Python packages and the Debian packages it uses.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `array.spice` is written by `model/write_array.py` |
| `rtl/` | controller and its co-simulation wrapper |
| `benches/` | testbenches and their measurement code |
| `model/` | array sizing and the algorithm |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `tests/` | project tests, cases, planted faults |
| `doc/` | design review, failure notes, block notes |
