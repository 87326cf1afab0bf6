Design review
=============

The plan was reviewed against the specification before any circuit was built, by reading it and
recomputing its budgets with small arithmetic models. No circuit was simulated in the review. Each
finding below was then fixed in the plan; the last column names the test or run that covers it in
this repository, or says plainly that it is not covered yet. B1 to B5 come from the third round, on
the IP around the array, and S1 from the plan's section "Self-measurement at 10 uA".

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Operating points after the start-up transient cannot see the registered map, since d_cosim
       restarts with its outputs at zero; decks that relied on the controller would measure nothing.
     - serious
     - Weight readout on WSEL and WEIGHT; the linearity bench replays the recorded comparator
       decisions into the same RTL and takes every code's switch word from the replay. Compliance
       and noise decks hold the drivers at the all-OP word.
     - ``linearity`` fails when a replayed weight differs from the co-simulation's readout.
       The row ``full_scale`` of the project's configuration holds ``compliance.fs_error_pct`` to
       5 % at every corner in both ranges.
   * - R2
     - The NMOS preamp loses its gain with inputs near VDD or, at ss_cold, near VDD - 0.4 V, so the
       latch offset reaches the input undivided.
     - serious
     - The preamp keeps its gain over the whole input range at every corner.
     - The comparator block bench prints gain and offset at both ends of the input range at each
       corner: gain 5.3 to 12.5, offset 0.80 mV rms or less over ten samples. The ``model`` bench
       measures gain, mean offset and offset spread of 30 comparators at both ends at every corner
       and sample, and the model decides with them.
   * - R3
     - A 70 kOhm calibration resistor drops up to 0.386 V for source 12 at wcs and -20 C.
     - serious
     - Sized for the drop at wcs and cold with the switch. The built pair is 59.5 kOhm and 14.9 kOhm,
       since 63 kOhm still dropped 0.365 V at ss_cold; 1 LSB is then 2.33 mV at the comparator.
     - ``linearity`` prints ``cal_lowest_v``, the lowest OP or ON voltage at the comparator's
       decisions: 0.740 V at ss_cold, 40 uA. The comparator block bench prints the resistor drop.
   * - R4
     - A 360-cell thirteenth source leaves an 83 LSB gap and overflows 13-bit weights.
     - serious
     - Thirteen sources sized from the cold spread, source 12 of 105 cells, 13-bit weights.
     - ``tests/test_sizing.py`` reproduces the thesis table at 7.5 % and checks the project table;
       the logic bench runs with full-size weights.
   * - R5
     - The decision-noise budget left out the sources' shot noise.
     - serious
     - Decision noise budget of 0.13 LSB rms with shot noise; R_cal C_out of 50 to 80 ns.
     - The ``model`` bench's .noise of the calibration node with source 12 on, the resistor pair and
       the preamp, referred to the input, at both ends of the input range; the model adds it to
       every decision. Simulated, the array's share is about 127 uV at ss_cold, below the review's
       estimate of 240 uV to 280 uV for full shot noise.
   * - R6
     - READY rose with the last search pattern still on the switches, putting 124 LSB on IOUTP and a
       1 % gain step behind the filter.
     - serious
     - End in three steps: mid-scale with FAST and CALEN high, then CALEN low, then FAST low and READY.
     - The logic bench checks the order. The supply bench's output error after READY is not printed yet.
   * - R7
     - A noise bench reading the voltage over the 1 kOhm TIA model counts that resistor's noise.
     - serious
     - The noise deck senses the current through a 0 V source in series with the TIA model.
     - ``tests/test_noise_sense.py``: a lone 1 kOhm gives 4.06 pA/rtHz at 25 C through the same sense.
   * - R8
     - The controller was left out of the supply and area budgets.
     - serious
     - Controller budget of 20 uA; the supply bench adds its estimate from Liberty energies.
     - ``supply`` prints ``logic_estimate_ua`` apart. The ``flow`` bench prints the routed
       controller's power at typical with the logic bench's activity, which is more than twice the
       estimate, mostly from the clock tree; the design failures record the difference.
   * - R9
     - Sources 0 to 4 of another geometry shift their ratio to the cell at the corners.
     - serious
     - Built from the cell's own device; the model takes each corner's ratio.
     - ``lsb_source`` is a stack of the cell's current device; the dnl row at every corner. The
       ``model`` bench measures each stack height's ratio and spread at every corner and sample.
   * - R10
     - J0 = 5 leaves source 5 too little redundancy to span the offset in some instances.
     - serious
     - J0 chosen with the model, saturating searches included.
     - The logic bench has a case whose offset saturates a search. The ``model`` bench prints the
       yield, the 99th percentile of INL and the share of instances with a saturated search for the
       first measured source at 3 to 7, at every corner and sample; the README argues J0 from them.
   * - R11
     - The 5-minute linearity run was an estimate with no margin.
     - serious
     - Time one ss_cold run in the first stage; save only the needed nodes.
     - The README's table of run times.
   * - M1
     - The output-resistance budget equalled the limit.
     - minor
     - Budget of 4 MOhm.
     - ``compliance`` row.
   * - M2
     - The isolation PMOS has little gate drive at ss_cold.
     - minor
     - Sized at ss_cold, W/L near 460; leakage at ff_hot budgeted.
     - ``compliance`` row at ss_cold.
   * - M3
     - At ff_hot the comparator LSB shrinks to 2.25 mV.
     - minor
     - Offset budget of 1.3 mV at ff_hot.
     - Comparator block bench at ff_hot.
   * - P1
     - No sign-off configuration checks DRC and LVS of the drawn array, so an array with a spacing
       error that extracts as intended would pass every row.
     - serious
     - A configuration of kind analog for the drawn array, with its DRC, LVS and a planted layout
       fault, and the benches use the netlist extracted from that layout.
     - ``signoff/array.toml``: DRC, LVS, ``array_compliance`` and the layout budgets; the planted
       fault ``layout_cell_on_neighbour_line`` is caught by LVS. ``signoff/dabim.toml`` gives the
       array its layout, so every whole-circuit bench simulates the extracted array.
   * - L1
     - Full-height columns of one source each cannot hold 105, 53, 27, 14 and 7 cells with mirror
       symmetry, so four sources miss a common centroid.
     - serious
     - Columns of 13 rows for the bulk of sources 10 to 12, mirrored, and the rest in a
       common-centroid block at the centre, with the residual offsets stated.
     - ``layout/draw_array.py`` prints the centroid offsets; LVS of ``signoff/array.toml``; the
       ``dnl`` and ``inl`` rows on the extracted array.
   * - L2
     - A fixed 2.5 pF at 40 uA cannot keep the node time constant within 50 ns to 80 ns in both
       ranges at every corner.
     - serious
     - The node held within 0.95 pF to 1.15 pF, with a 0.52 pF MIM a side in ``cal_load``, and a
       3.2 pF capacitor at 40 uA, about three times the node.
     - ``comparator`` prints ``node_cap_low_pf``, ``node_cap_high_pf`` and both time constants,
       with the extracted array on the node: 0.96 pF to 1.07 pF, and 52 ns to 78 ns at every
       corner in both ranges.
   * - L3
     - CI already took 60 minutes against 30, and the extracted array adds about a quarter more
       devices.
     - serious
     - The operating points start from the solved all-OP point, with dead-band keepers on the
       drivers, and converge without gmin stepping at every corner and sample; the transient runs
       at a 40 ns step limit, the shorted dummies are left out of the simulated netlist, and the
       readout moves up to just after READY.
     - The run-time table of the README, from the CI run of record; ``tests/test_linearity_io.py``
       checks the keepers' band. One linearity run at ss_cold still takes about 7 CPU minutes
       against 4, see the design failures.
   * - C1
     - ``cal_load`` used the global ground for its logic and resistor bodies and had no VSS pin.
     - minor
     - VSS pin added; no global node is left in the block.
     - LVS-ready netlist; every bench instantiates it with VSS.
   * - C2
     - The isolation PMOS leaked about 101 nA at ff_hot in calibration and dropped 101.6 mV at
       ss_cold, 40 uA, where 30 mV was budgeted.
     - serious
     - 100 um / 0.3 um switch: 20 mV drop and 32 nA leakage. The weight error at ff_hot came from
       the open ``cal_load`` switches and was cut with longer segment switches.
     - ``compliance`` prints ``iso_drop_mv``; ``comparator`` prints the leakage; ``weight_error``
       row at ff_hot.
   * - C3
     - The cascode margin was read in the bias bench with the drain at 0.45 V, not in the circuit.
     - minor
     - ``compliance`` prints the lowest COM voltage and the margins of replica cells at every COM
       line with the output at 0.6 V; the 40 uA ladder resistor went to about 17 kOhm.
     - ``compliance`` at every corner (``margin_cascode_least_mv`` 54 mV at ss_cold, 40 uA).
   * - C4
     - Every source was off for one cycle between the last search and mid-scale, which sent OP to
       VDD and collapsed every COM node.
     - minor
     - The map takes source 12's weight straight from the search.
     - The logic bench compares every start-up cycle with the model.
   * - C5
     - At ss, 1.32 V, -20 C and 40 uA the first isolation switch left OP at 0.14 V, 30.3 LSB of
       full-scale change.
     - serious
     - The repaired isolation switch.
     - Row ``compliance_high_supply`` of the project's configuration.
   * - D1
     - A code on the pins at the edge that raised READY reached the switches for one cycle, while
       CODE is to be sampled only once READY is high.
     - minor
     - The code register holds the mid-scale residue until READY is high.
     - The logic bench's cases ``codes_before_ready`` and ``range_in_operation``.
   * - D2
     - The bias block's reference stack of 27 cell devices was one instance with ``m``, whose
       copies share one mismatch draw, so every mismatch run moved full scale by a whole cell's
       spread.
     - minor
     - 27 separate instances of the source device and of the cascode.
     - The ``model`` bench's ``cell_current_na`` at each sample.
   * - D3
     - The supply bench's Liberty-energy estimate of the controller leaves out the clock tree.
     - minor
     - None in the bench, which cannot read the flow's result. The datasheet gives both figures
       and the supply current with the flow's.
     - The ``flow`` bench prints ``current_ua`` beside ``logic_estimate_ua``.
   * - B1
     - Once the bias has its layout, every bench simulates its extraction, so a planted fault that
       patches only ``cells/bias.spice`` reaches no row. ``short_cascode`` was lost that way when
       the array was drawn.
     - serious
     - ``long_ladder_resistor`` patches the schematic and ``layout/draw_bias.py`` together and
       rebuilds the layout, so LVS still matches and the extraction carries the 335 um resistor.
       ``short_cascode`` stays a listed miss.
     - The planted faults of ``signoff/dabim.toml`` in the CI run of record.
   * - B2
     - A threshold bench that carries every array device through 218 cycles, or a supply bench
       that reruns the flow, would add tens of CPU minutes to a CI run that already takes 65 to 77
       minutes.
     - serious
     - ``calibration_threshold`` carries only the array's switches and node capacitance through 69
       cycles, and ``bias_noise`` solves one .noise point. The three block sign-offs run side by
       side in 1.8 minutes. The drawn blocks still made the whole-circuit benches dearer: the
       operating points pinned fewer nodes, the preamplifier's loads were redrawn in fewer stripes
       and the model bench's comparators split into small decks to win most of it back, but the
       CI run of record took longer than the 80 minutes that a landing may take.
     - The README's run-time table from the CI run of record, and the design failures, "CI above
       its 30 minutes (missed)".
   * - B3
     - 32 pF of MIM cannot fit in 15,000 um2, and the full-scale error at fast MOS with worst-case
       passives, 1.32 V and 85 C was judged only outside CI.
     - serious
     - A filter of 21.2 pF over the bias's own devices with 4.9 MOhm. The crossing is the corner
       ``ff_wcs`` of ``signoff/bias.toml`` with the project's row ``full_scale`` there.
     - ``bias_noise`` at every corner, the row ``full_scale`` at ``ff_wcs`` and the goal on
       ``bias.area_um2`` in ``signoff/bias.toml``.
   * - B4
     - Normalising the weights with a divider of one quotient bit a cycle would take about 100
       cycles and lose the 200-cycle start-up.
     - minor
     - No normalisation. The start-up stays at 178 cycles, and the residue correction adds no cycle.
     - The row ``calibration_cycles``; the logic bench compares every start-up cycle with the model.
   * - B5
     - The 10 uA self-measurement error (INL 0.26 and 0.30 LSB at tt and ff_hot, against 0.11 LSB
       from the model on the same currents) passed every locked row, so a fix that a later drawing
       undid would pass CI.
     - serious
     - A dump device on every source keeps each COM line still through the start-up. Idle sources
       had drained their COM lines, which coupled into the lines of active neighbours. The
       project's row ``function_model_agreement`` holds
       ``linearity.model_inl_difference_lsb`` without mismatch at 10 uA to 0.1 LSB at every corner.
     - That row, from the runs of ``function_corners`` in the CI run of record: 0.0003, 0.0001 and
       0.0009 LSB at tt, ss_cold and ff_hot (``linearity``, 10 uA, no mismatch, every drawn block
       extracted), with INL of 0.134, 0.131 and 0.121 LSB. LVS of ``signoff/array.toml`` holds the
       dump devices in the drawing.
   * - S1
     - The search keeps the largest sum below each source, so every measured weight is low by the
       residue of its last trial, and the nominal weights of sources 0 to 4 weigh high against them
       (3.1 % at source 12 at tt, 10 uA).
     - minor
     - 1.5 eighths of u added to every measured weight in ``model/algorithm.py`` and the RTL,
       chosen with the model over 1 and 2 eighths; no cycle added.
     - The logic bench holds the RTL to the algorithm every cycle; ``tests/test_algorithm.py`` has the
       rounding's known answers; the ``model`` bench's ``inl_p99_lsb`` (0.287 LSB at worst over 12
       runs of block figures against 0.310 without the correction; design failures, "Measured weights
       low by the search's residue").
