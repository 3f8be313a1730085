Design review findings
======================

The plan was reviewed once before any design work, a second review of the plan followed as a list of cases, and a third review read the later additions. Findings from use came later, from cases run on the built cells. These tables keep every finding with the fix that the project took and the test, run or pending row that covers it. A row whose part is not built yet names its pending row in signoff/pending and the issue that will build it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 3.3 V shifter was sized with core and periphery moving together, but a 1.08 V core with a 3.6 V periphery is legal, and there the pull-downs lose.
     - high
     - Size plest_lsup33_1 at ss with VDDL 1.08 V and VDD 3.6 V, at 125 C and -40 C; every delay, clamp and stress row also runs with the periphery at -10% and +10% and at -40 C.
     - plest_lsup33_1 was sized on its schematic at ss with VDDL 1.08 V and VDD 3.6 V, at 125 C and -40 C, beside the plain latch and against narrower pull-downs (doc/lsup33_sizing.md). The rows ``lsup33_delay_typ``, ``lsup33_delay_slow``, ``lsup33_duty_cycle_typ`` and ``lsup33_duty_cycle_slow`` of signoff/plest_high.toml run the delay bench on the extracted netlist with the periphery at 10% below and above nominal and at -40 C as well as each corner's temperature, and ``lsup33_delay_slow_high`` and ``lsup33_duty_cycle_slow_high`` at the worst pair itself (the slow_high corner, see S5).
   * - R2
     - The sg13_hv length rule was keyed on drain-source voltage, so plest_lsdn12_1's input devices, whose gates see 3.3 V, could use the minimum length.
     - medium
     - The length follows the largest voltage from the gate to source, drain or bulk.
     - plest_lsdn12_1: ``tests/lengths.test`` checks every sg13_hv device of every CDL that touches a net above the core supply, with a case 10 nm short of each limit. plest_isolo_1 and plest_lsup33_1: the same test, with their nets above the core supply in tests/cases/high_nets.txt. Every device of plest_lsup33_1 touches a node that swings to VDD, including both 1.2 V-driven pull-downs, so all use the stated lengths (doc/lsup33_sizing.md).
   * - R3
     - sg13_hv gates see more than 3.3 V at a 3.6 V periphery, and the high cells were not in the stress bench.
     - medium
     - The stress bench runs on every cell with sg13_hv devices with a 3.3 V limit on gate pairs; the +10% periphery case stays pending until a rating above 3.3 V is cited.
     - plest_lsdn12_1: the spec rows ``lsdn12_stress_hv_gate``, ``lsdn12_stress_hv_gate_high``, ``lsdn12_stress_hv_ds`` and ``lsdn12_stress_hv_short`` in signoff/plest_core.toml, run by bench/stress.tcl on the extracted netlist. The +10% periphery row stays pending. The same bench found that a fast 3.3 V input edge couples through the input pair and drives the sg13_lv inverter's gate beyond both rails (2.22 V gate-source at worst), so ``lsdn12_stress_lv_limit`` and ``lsdn12_stress_lv_target`` are pending rows until the cell is changed. plest_isolo_1: the rows ``isolo_stress_hv_gate_*``, ``isolo_stress_hv_ds_*``, ``isolo_stress_hv_short`` and ``isolo_stress_junction`` in signoff/plest_high.toml run the same bench with each input toggled in turn. The gate and drain-source rows miss at nominal periphery too (3.85 V at typ), because a fast input edge kicks the inner node below VSS and a 3.3 V rail leaves no room for any overshoot; they are pending rows with their figures (doc/isolo_design.md). plest_lsup33_1: the rows ``lsup33_stress_*`` of signoff/plest_high.toml run the same bench on its extracted netlist; the gate and drain-source rows at typ miss for the same reason and are pending with their figures.
   * - R4
     - A late or missing VBIAS puts the clean ladder in the bias fault's state on every power-up where VDD24 leads.
     - high
     - The ladder's row-end cell clamps VBIAS, and the stress bench adds power-up ramps.
     - plest_tapladder_1 carries the clamp (doc/tapladder_clamp.md). The spec rows ``lsup24_ramps_lv_limit_typ``, ``lsup24_ramps_lv_limit_slow`` and ``lsup24_ramps_vbias_window_*`` in signoff/plest_ladder.toml run ``bench/stress.tcl -ramps`` on plest_lsup24_1 beside the extracted plest_tapladder_1: VDD and VBIAS together, the bias source connecting 1 us late, and VBIAS floating. A source that holds VBIAS near 0 V while VDD is up is ruled out in the README, because no clamp can overpower it. The cases with the source ramping together or connecting late meet the limit on the extracted netlists; the floating case misses once the input toggles, because the cell's switching charge lifts VBIAS faster than the clamp drains it (pending row ``plest_ladder:spec:lsup24_ramps_*``).
   * - R5
     - The bias fault would crash the stress run instead of failing it.
     - medium
     - A ``command`` stress bench that reads every device from the extracted netlist; the fault moves the internal bias net only.
     - bench/stress.tcl is a ``command`` bench that reads every device and its nets from the netlist. The fault tests/faults/bias_to_vss.patch moves plest_lsup24_1's internal bias net to VSS in the generator and the schematic while the VBIAS pin stays on the track; it is the ``[[fault]]`` of signoff/plest_ladder.toml, and ``tests/stress.test`` (stress-fault-figures) shows that the damaged copy's bench gives figures rather than an error.
   * - R6
     - The 1.32 V target has no margin at +10% supply.
     - medium
     - The target is judged at nominal supplies, the 1.65 V limit at nominal and +10%.
     - The rows ``lsup24_stress_lv_target_typ`` and ``lsup24_stress_lv_target_slow`` judge 1.32 V at each corner's nominal supplies only, and ``lsup24_stress_lv_limit_*`` judge 1.65 V at nominal and +10% (signoff/plest_ladder.toml); plest_lsdn12_1 has the same pair (signoff/plest_core.toml).
   * - R7
     - The ladder's output cascodes see over 2 V on every edge when both halves switch together.
     - high
     - Replaced. The second review (S2) showed that break-before-make protects only the cascode that turns off, because a cascode whose gate is fixed at VBIAS must take about 1.7 V to start conducting. The output stage, and both latch branches, are stacks of three devices whose top gates follow the node they drive, with holders on the inner nodes (doc/lsup24_design.md).
     - The ``lsup24_stress_*`` rows of signoff/plest_ladder.toml on the extracted netlist, and the schematic run in doc/lsup24_design.md.
   * - R8
     - The CI budget did not close on 2 cores.
     - high
     - A 5 by 5 grid on every machine, installs and tests budgeted, a reserve on 2 cores, every step measured on all cores and on two.
     - The characteriser's grid in char/; the measured steps in doc/ci_budget.md. Every step now fits its budget on eight cores and on two (signoff 17.8 minutes on two cores, characterisation 68 s on eight), but with every cell of the plan still to come the two-core run is projected at 75 minutes, which stays as the pending row ``plan:budget:projection_two_cores`` (third review, T4).
   * - R9
     - One signoff configuration would abut high cells beside core cells.
     - high
     - One configuration and one set of Liberty files per row kind; the core configuration abuts three kit cells.
     - signoff/plest_core.toml holds only core cells and names sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dfrbpq_1 in ``library.abuts``; signoff/plest_high.toml holds only high cells (plest_isolo_1, plest_lsup33_1, plest_taphv_1 and the three fillers) and signoff/plest_ladder.toml only ladder cells. The abutment check of each configuration passes in ``make check``; the high one lays every pair and flip of high cells, with rows flipped so that two high rows share VSS and two share VDD.
   * - R10
     - Core-cell pSD and ThickGateOx margins fail at abutment with kit cells and with another copy.
     - high
     - A full-width pSD band drawn with a mask hint, or pMOS diffusion 0.56 um from a side edge; ThickGateOx continuous across the edge or 0.43 um inside it.
     - template/plest_template.tcl holds the margins. It takes 0.65 um rather than the plan's 0.56 um for pMOS diffusion without the band, because the pSD of sg13g2_buf_2, sg13g2_buf_8, sg13g2_decap_4 and sg13g2_slgcp_1 reaches 0.16 um past their edges (read by template/kit_heights.py); every PLEST cell with a pMOS uses the band. The abutment check of signoff/plest_core.toml lays every pair and flip of core cells, also against the three kit cells.
   * - R11
     - High-row ThickGateOx crosses the shared VSS rail into core rows.
     - high
     - A thin substrate tie under VSS in high cells; ThickGateOx starts 0.43 um above the VSS edge.
     - template/plest_template.tcl holds the numbers, and every high cell draws its ThickGateOx band from 0.43 um with ``plest::thick_oxide_band`` over a thin substrate tie. ``tests/template.test`` (margin-1) reads each built high cell's GDS with template/vss_margin.py and fails a ThickGateOx below 0.43 um or closer than TGO.b to the thin tie, with cases 5 nm past each limit. The drc and abutment checks of signoff/plest_high.toml pass on all six high cells, with two high rows sharing a VSS rail. A thick gate needs 0.34 um of ThickGateOx around it (TGO.c), so high-row nMOS diffusion starts at 0.77 um rather than 0.70 um, and the thick NWell tie under VDD needs 0.62 um of NWell around it (NW.e1), so the high-row NWell reaches 0.62 um past the tie and past both side edges. In blocks/counter_io a high row shares its VSS rail with a core row of kit cells (sg13g2_sdfrbpq_1 and kit logic among them), and the routed check's ``drc/KLayout`` item of each configuration runs the kit's deck on the whole block.
   * - R12
     - pdngen followpins short VDDH and VDD24 to VDD.
     - high
     - The flow draws the high and ladder rails itself and uses pdngen for the core rails only.
     - blocks/counter_io/flow.tcl runs pdngen while only the core rows exist, so its followpins and via stacks reach the core rails alone, and then draws the ladder and high rails on VDD24, VDDH and VSS with their own via stacks. The routed check's ``drc/KLayout`` item in all three configurations finds no violation. Its LVS item is the pending row ``plest_*:routed:lvs`` (a limit of signoff's routed check across configurations), and the kit's KLayout LVS deck stands in: ``tests/block.test`` (block-12) finds the routed block and its netlist match, and block-13 shows that two swapped outputs are a mismatch. block-6 fails if any row cell of the three configurations is missing from the block.

Items the first review did not reach
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Covered by
   * - Abutment of the final ThickGateOx geometry in the kit's deck
     - Core cells: the abutment check of signoff/plest_core.toml, with plest_lsdn12_1's ThickGateOx 0.43 um inside every edge, beside itself and the three kit cells. High cells: the abutment check of signoff/plest_high.toml, with the ThickGateOx band 0.27 um past both side edges of every high cell, beside every other high cell in every flip.
   * - OpenSTA's handling of the Liberty attributes
     - The liberty check of each configuration reads its Liberty files in OpenSTA and Yosys; ``tests/char.test`` checks the level shifter and isolation attributes and the supplies of every cell, with cases for a missing or misplaced attribute in the core, ladder and high libraries.
   * - The down-shifter's thresholds in simulation
     - The spec rows ``lsdn12_threshold_low`` and ``lsdn12_threshold_high`` (bench/threshold.tcl on the extracted netlist, both corners, -40 C to 125 C, input supply 2.16 V to 3.63 V); ``tests/threshold.test`` compares the bench with a slow transient ramp.
   * - The isolation cells' clamp currents
     - plest_isolo_1: bench/clamp.tcl and the rows ``isolo_clamp_level_*`` and ``isolo_crowbar_*`` of signoff/plest_high.toml on the extracted netlist (54.7 pA at worst against 10 nA); doc/crowbar.md; ``tests/clamp.test`` compares the crowbar figure with a plain .dc deck within 1%. The other isolation and enable cells: pending rows ``plan:cell:plest_isohi_1``, ``plan:cell:plest_lsup33en_1`` and ``plan:cell:plest_lsup24en_1``.
   * - signoff's own run time
     - doc/ci_budget.md.

Second review
-------------

These cases were found by reading the plan. Each is entered here with what became of it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - S1
     - With the core switched off, A of plest_lsup24_1 floats near ground, the complementary branch's pass device has no driver to sink its current, and Y may sit between the rails while the ladder draws current. No 2.4 V isolation cell or enable shifter is planned, and the clamp bench covers only 3.3 V cells.
     - Not built yet. The ladder library needs a 2.4 V enable shifter or isolation cell whose enable comes from an always-on supply, placed on the block's 2.4 V outputs and run in the clamp bench.
     - Pending row ``plan:review:ladder_safe_state``.
   * - S2
     - For Y to start falling, the ladder's nMOS output cascode must conduct with its gate on VBIAS, which puts about 1.6 V across it, above the 1.32 V target. Break-before-make protects only the cascode that turns off.
     - Built. Every full-swing node of plest_lsup24_1 (the output and both latch nodes) is reached through three stacked devices from each side; the top device's gate follows the node through a pair of pass devices, the middle device's gate is on VBIAS, and a MOS capacitor across the middle device keeps it from taking the drop when the outer switch turns on (doc/lsup24_design.md).
     - The schematic run in doc/lsup24_design.md, then the ``lsup24_stress_*`` rows of signoff/plest_ladder.toml on the extracted netlist.
   * - S3
     - Stress is run only at 10 fF, but Liberty offers plest_lsup24_1 up to 300 fF, where the inner node reaches VSS long before Y moves and the cascode sees over 2 V.
     - Built. bench/stress.tcl runs 50 ps with 10 fF and the four corners of the Liberty grid in every run.
     - The ``lsup24_stress_*`` rows of signoff/plest_ladder.toml; ``tests/stress.test`` (stress-extracted-table) checks that the table holds a row for every device, pair and case.
   * - S4
     - Minimum-length sg13_hv pull-downs are allowed where their drain reaches 3.3 V, so an off pull-down has 3.3 V gate-drain and conducts with 3.3 V across a short channel.
     - Built. The length rule counts every terminal pair, drain-source included. bench/stress.tcl prints each sg13_hv device's length beside its worst voltages and counts the short devices whose worst pair exceeds 1.32 V. Every device of plest_isolo_1 and plest_lsup33_1 sees the periphery supply, so all of them use at least 0.60 um (nMOS) and 0.50 um (pMOS), the pull-downs MNA and MNB of plest_lsup33_1 included, although their gates see 1.2 V only.
     - ``tests/lengths.test`` applies the rule to every terminal of every CDL, plest_isolo_1's nets included; the rows ``lsdn12_stress_hv_ds`` and ``lsdn12_stress_hv_short`` of signoff/plest_core.toml and ``isolo_stress_hv_short`` and ``lsup33_stress_hv_short`` of signoff/plest_high.toml (0 short devices over 1.32 V on the extracted netlists); ``tests/stress.test`` tests the short-device rule at 1.31 V and 1.33 V.
   * - S5
     - The slow Liberty file of the high library is characterised at 3.0 V and 125 C, but the 3.3 V shifter is slowest at 3.6 V with a 1.08 V core, possibly at -40 C, so setup timing closed on it can be optimistic.
     - Built. signoff/plest_high.toml has a third corner, slow_high (ss, VDDL 1.08 V, VDD 3.60 V, 125 C), with its own Liberty file lib/plest_high_slow_1p08V_3p6V_125C.lib. 125 C is the slower temperature for plest_lsup33_1: its rise takes 889 ps at 125 C and 664 ps at -40 C on the schematic (doc/lsup33_sizing.md). The characteriser, the Liberty writer and check and bench/results.tcl read every corner from the ``[[corner]]`` tables of the configurations, so the list is written once.
     - The arcs, leakage and energy checks of signoff/plest_high.toml at slow_high; the rows ``lsup33_delay_slow_high`` and ``lsup33_duty_cycle_slow_high``; ``tests/char.test`` (char-config-1 to char-config-18) tests the corner reader and checks that the three configurations agree on typ and slow.

Third review
------------

The third review read the plan's additions for the sequential cells, the down-shifter's overshoot, the kit's own shifters, the sg13_hv overshoot at a nominal periphery, the cost of the signoff step and the block's power intent, and ran two schematic decks of the non-overlap circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - T1
     - The book's non-overlap loop senses its own outputs near half the supply, so a heavy load on one output delays its fall and the outputs overlap (525 ps with 300 fF on P and 1 fF on N), and each arc's delay depends on the other output's load.
     - Not built yet. The loop takes its feedback from inner nodes and buffers P and N after it, and the gap rows run at unequal loads.
     - Pending row ``plan:cell:plest_nonoverlap_1``.
   * - T2
     - A transient stopped by a count of settled steps drops its later events: the ladder's power-up decks are quiet from about 1.1 us until the late bias connects at 2.01 us and the input toggles at 3.01 us, and an ordinary case's second edge comes after a quiet first half.
     - Built. No bench stops on a settle rule. Each transient runs to its last input or supply event plus a settling span, the cell's window after each input edge (bench/delay.tcl: 3 ns, 20 ns for plest_lsup33_1, 50 ns for plest_isolo_1, 60 ns for plest_lsup24_1, plus 40 ps per fF of load) and 100 ns after the last toggle of a power-up case. Every probed node must then move less than 1 mV in the last nanosecond before the second input edge and before the stop time, or the run fails; the delay bench judges its output the same way. With the 3 ns window that every cell had before, the complementary input of plest_lsup33_1 still moved by up to 366 mV in that nanosecond.
     - ``tests/stress.test`` (stress-settled-inside, stress-settled-second, stress-settled-stop, stress-settled-missing, stress-run-unsettled, stress-spans, stress-ramp-spans) and ``tests/delay.test`` (delay-quiet-inside, delay-quiet-first, delay-quiet-stop) test the rule 0.01 mV either side of its limit; every stress, power-up and delay row of the three configurations runs under it (doc/ci_budget.md).
   * - T3
     - A pending row covers its whole figure, so a change that drives an sg13_hv node of plest_isolo_1 or plest_lsup33_1 further past 3.3 V still ends SIGNOFF OPEN.
     - Not built yet. A binding guard row beside each pending overshoot row, at the recorded figure plus 10 mV.
     - Pending row ``plan:review:overshoot_guards``.
   * - T4
     - The planned cells would take the whole run to about 79 minutes on two cores at the bench cost of that time.
     - Built. Every transient bench and the characteriser let ngspice's truncation-error control choose the time step under a maximum step, chosen by comparing each cell's worst case with a run at a quarter of the step; no case, corner, ``at`` point, sample or cell was dropped. doc/ci_budget.md keeps the cost of every bench and a projected two-core total for every cell of the plan still to come. That total is 75 minutes, over the 60 allowed, so it stays as the pending row ``plan:budget:projection_two_cores`` and the ladder's benches must cost less before the next cell lands.
     - ``tests/steps_stress.test``, ``tests/steps_ramps.test`` and ``tests/steps_delay.test`` compare the bench's step with a quarter of it on plest_lsup24_1's schematic at its worst device; ``tests/char.test`` (char-step-1, char-step-2) does the same for the characteriser; the study and the projection are in doc/ci_budget.md.
   * - T5
     - With level-shifter attributes only, a power-intent flow either declares no isolation on the core-to-2.4 V crossings or names a 3.3 V isolation cell on a 2.4 V net.
     - Not built yet. Both enable shifters carry the level-shifter and the isolation attributes, with both enable-pin attributes on EN.
     - Pending rows ``plan:cell:plest_lsup33en_1`` and ``plan:cell:plest_lsup24en_1``.

Findings from use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Case
     - Failing case
     - Covered by
   * - U1
     - A soft or divided VBIAS source, a core supply ramping while VBIAS floats, and a core switched off with A high each break or overstress the ladder.
     - The ladder paragraph of README.md and the user pages now state each condition.
   * - U2
     - The characteriser timed each fall right after the rise, before the cell settled, so plest_lsup24_1's cell_fall read up to 15% fast.
     - Each edge starts from an operating point. Rows ``lsup24_settled_fall`` and ``lsup33_settled_fall``, ``tests/settled.test``.
