Design review
=============

We keep one line for each finding on the pinsig plan: the ten findings of the first review, the three cases of the second review, the failures found while the first transistor cut was simulated, the six findings read from that cut's records, the review of the reworked charge source and control, the review of the shorter preset and the stronger tail, seven findings on the last landing and its runs, and two on the crossings and the conditions of use. A case marked pending has its row or key in signoff/pending, which CI prints after every run. The benches named here are the decks in bench/, judged by ``signoff run signoff/pinsig.toml`` at tt, slow and fast unless a row names fewer corners.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - vcmx carried the sampling charge
     - A replica vcmx held by a 10 uA leg kept 10 to 33 mV of the last samples at the next crossing.
     - serious
     - vcmx is a bench reference through 50 ohm with 2.5 pF of MIM decoupling in the bias block. No replica is built.
     - int1_linearity and wakeup, both with the bias block and varying d; function_typ and function
   * - 2
     - The slow transfer budget left out the hd gates
     - The P and E gates put the charge start at 2.0 ns at the slow corner, and E sat in the stop path.
     - serious
     - E = ph and phd and z in one and4. The detector buffer drives the kill switch and the S switches directly.
     - charge_margin (int1_step) at every corner. Pending at slow, where the full-scale step does not finish (note int1-slow-charge).
   * - 3
     - No allowance for trip-point mismatch
     - A 17 mV worst-of-10 trip shift at 17 mV/ns costs 1 ns of margin.
     - serious
     - The detector pair and M4/M4b are wide lvt devices. The margin at typical is kept near 2.8 ns to leave room.
     - charge_margin_mismatch (int1_step, slow, 10 fixed seeds). Pending.
   * - 4
     - The distortion line assumed a cubic bow
     - A quadratic bow at the locked 0.1% FS gives HD2 of -62 dBc and an SNDR below the row.
     - serious
     - int1_linearity fits a line per DAC level and reports the full residual. The model carries the fitted step error of each integrator as a cubic in its new output and the input-sampling error as a polynomial in x.
     - linearity (int1_linearity), pending; sndr (model), pending at slow and fast
   * - 5
     - Stop errors referred two ways
     - A model fitted from steps read after the overshoot is 0.03 FS off.
     - serious
     - S switches Cs1's top plate onto Vx1, so Cs1 leaves at the crossing. int1_linearity, wakeup and the agreement bench's transistor runs read u1 at the instants S1 opens.
     - offset (int1_linearity, reported); agreement (model against the 200-cycle transistor run at five inputs)
   * - 6
     - Offset understated at the slow corner
     - A 0.6 ns stop at the slow corner gives 0.026 FS before detector offset.
     - moderate
     - Same as 5. The offset is read from the transistor benches rather than budgeted.
     - offset (reported); function_typ, function
   * - 7
     - Sleep current from a synchroniser clocked in sleep
     - A p1-clocked flop draws 1.21 uA at 1.89 V in sleep.
     - serious
     - The synchroniser's clock is p1 gated by the raw en, its flops are held in reset by en, and the bias block opens ibias in sleep.
     - sleep_current (sleep) at every corner, and the fault sleep_sync_clocked, which must fail that row
   * - 8
     - Wake-up with vcmx slewing from its sleep level
     - Steps settled only 220 to 440 ns after enable.
     - serious
     - vcmx comes from the bench. Reset is held until the fifth falling edge of p1 after the synchronised en.
     - wakeup at every corner, from the sleep operating point. Pending: the step spread of finding 13 exceeds the row.
   * - 9
     - Overload did not recover
     - Charge kept through clipping took 133 to 1374 cycles to return.
     - moderate
     - int_ctrl flags a transfer that never resets or never crosses, and two flags in a row reset both integrators for one cycle.
     - overload run on transistors (make overload) and in the model (make overload-model), doc/overload.md
   * - 10
     - The planned model fault could not fail
     - A detector tail slip leaves SQNR at 63.9 to 65.0 dB.
     - moderate
     - The fault is Cd2 drawn as half a unit. The fit reads b2 from the transistors, so the slip reaches the model.
     - the fault cd2_half_unit on the sndr row

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - The function rows pass with a second integrator that does not integrate
     - If INT2 were reset in every p2, the input estimate would still be right, since it is built from d and u1 alone.
     - serious
     - The whole-modulator runs also check every INT2 step against a2 u1 - b2 d, with the mean offset removed: the modulator bench's runs at first, the agreement bench's five transistor runs since finding 38.
     - own row int2_memory (agreement, worst of five inputs); the tests feed a memoryless INT2 record, which must be caught
   * - 12
     - The crossing error depends on u1, not on the input
     - A bench that starts every step from reset sees u1 = (x - d)/2 only, and reads the bow as a function of x.
     - moderate
     - The linearity groups take every input from two starting states, and four more groups end at the edges of the u1 range. The model's crossing error is a polynomial in the new u1, fitted apart from the input-sampling polynomial in x on loop runs that visit u1 from -1.24 to +1.12.
     - int1_linearity; the model fit (doc/model.md)
   * - 13
     - Rows that need the extracted integrator are judged on its schematic
     - Layout wiring on Vx1 and u1 could take 0.5 ns of margin that the schematic does not show.
     - serious
     - integrator1 is drawn (doc/layout.md), and every pinsig bench simulates its extracted netlist.
     - signoff/integrator1.toml (DRC, LVS, charge_margin on the extracted cell)

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - The detector delay set the offset
     - About 1.15 ns from the crossing to the S edge at 25 mV/ns gave an input estimate 0.09 to 0.10 above the input.
     - serious
     - Faster detector (second stage at minimum length, 400 uA tail), a 1:57 split in the charge source, and the PMOS halves of the S switch at W = 1. Notes zcd-delay-offset and s-switch-charge.
     - function_typ; offset (int1_linearity, reported)
   * - 15
     - The second integrator overshot and overloaded the loop
     - With 25 fF units Vx2 stopped 200 to 300 mV past vcmx, and at inputs of -0.4 and -0.8 the loop reset itself every 100 ns.
     - serious
     - 62.5 fF units (Cf2 = 500 fF), wider sampler2 switches and 150 fF of MIM on u2. Note int2-light-node.
     - function_typ at -0.4 and -0.8; int2_memory
   * - 16
     - The stop error moves from step to step
     - The stop error depends on the level that u1 reaches, so steady-state steps of one DAC bit differ by about 2%.
     - serious
     - Not fixed in this cut. It is the cause of the linearity and wakeup misses.
     - linearity and wakeup, both pending with their figures
   * - 17
     - Latch kickback onto u2
     - The StrongARM tail kicked u2 up by 0.15 to 0.27 V when p1 fell, which held d at +1 after a reset at -0.8.
     - serious
     - Input pair cut from W = 8 to W = 2. Note latch-kickback.
     - function_typ at -0.8
   * - 18
     - A switched detector tail kicked Vx1
     - Turning the first detector's tail off and on moved the first step after a reset by 10 mV.
     - serious
     - The first detector's tail stays on. Only the second detector is switched with its phase. Note power-detector-tails.
     - linearity (int1_linearity groups start from reset)
   * - 19
     - The detector's second stage set the power
     - Each detector drew 949 uA at balance, 590 uA of it in the diff-to-single stage, and the modulator drew up to 2.70 mW.
     - serious
     - Second stage cut to 2/0.15 and 4/0.15. Note power-detector-tails.
     - active_power
   * - 20
     - u1 read at the S edge carried Vx1's overshoot
     - The first step after each reset read 30 mV high and the next 30 mV low, so int1_linearity showed 13.4 %FS.
     - serious
     - The linearity and wakeup measurements read u1 less Vx1's distance from vcmx. Note meas-held-output.
     - tests of the held output in tests/test_measurements.py; linearity, wakeup
   * - 21
     - Cs1 left short of its charge through the DAC switches
     - The source's current through Cs1 dropped 18 to 20 mV across the vrefp switch and 6 mV across the vrefn switch when S opened, so function_typ read 0.050 FS at tt and 0.8.
     - serious
     - MPrp 40/0.35 and MNrn 12/0.15. Note sampler1-dac-lag.
     - function_typ, function, offset
   * - 22
     - NMOS mirror mismatch in the charge source
     - With MN1 and MN2 at minimum length one fixed-seed sample at slow kept 1.07 ns of charge margin.
     - serious
     - MN1 4/0.3 and MN2 8/0.3. Note isrc-mirror-mismatch.
     - charge_margin_mismatch
   * - 23
     - The latch read u2 while Vx2 rested high
     - After a reset at -0.8 at fast, u2 read 0.32 units above its held value, d stayed at +1 for a second cycle and the loop overloaded.
     - serious
     - u2 load from 150 fF to 375 fF. Note int2-start-overload.
     - function at fast and -0.8
   * - 24
     - The wakeup figure rested on an assumed node ratio
     - The figure moved from 1.66 to 1.97 % at tt over Cp/Cf from 0.05 to 0.13.
     - moderate
     - The wakeup deck calibrates Vx1's charge line in a second short run, as int1_linearity does. Note wakeup-node-ratio.
     - wakeup; the calibration test in tests/test_measurements.py

Review of the first transistor cut
----------------------------------

Six findings were read from the int1_linearity record of the first cut at tt and from its netlists. Figures on the right are from ``signoff run signoff/pinsig.toml`` on the schematic with estimated wire loads (commit b6b0f19) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - The charge source did not reach its crossing current before the crossing
     - The slope of u1 at the crossing fell from 268 mV/ns for a transfer ending at u1 = 0.23 V to 47 mV/ns for one ending at 1.29 V (5.7 to 1), and the stop error followed it.
     - serious
     - Tail started with the preset, a 1:32 pair, a 5 uA standing current in the NMOS mirror, self-cascoded output mirror, no kick capacitor (doc/isrc.md). The ratio was 1.26 at tt, 2.12 at slow and 0.83 at fast on the schematic (commit b6b0f19), and is 1.27, 1.67 and 1.05 on the drawn integrator (clean-clone run on commit dbd319c). The bias-line kick of finding 33 still moves the slope with the length of the transfer.
     - int1_step prints slope_long_mv_ns, slope_short_mv_ns and slope_ratio at every corner; linearity, pending
   * - 26
     - Vx1 travelled past vcmx before S opened
     - 40 to 60 mV of travel 0.63 to 0.92 ns after the crossing at tt, and a 20 mV kick from the S switches.
     - serious
     - The first detector trips about 10 mV early (note zcd-early-trip). The second integrator's u1 switch now opens after the first integrator's S (commit 365ab0a), which cut the travel at the rest reading from 23 to 69 mV to 22 to 35 mV. Cs1 still leaves about 20 mV short of Vx1 through the S switch.
     - offset and linearity (int1_linearity); linearity pending
   * - 27
     - The linearity figure was not resolved to its limit
     - Reading held = u1 - (Vx - vcmx) at the S edge, where it still moves, and leaving out Vx1's own capacitance gave 0.78 to 1.8 %FS from one record.
     - serious
     - Held states are read at rest with a calibrated charge line of Vx1, from a second short run with a 20 fF kick on u1 (note meas-held-rest).
     - test_node_capacitance_off_by_two_is_caught and the calibration tests in tests/test_measurements.py; int1_linearity prints node_ratio
   * - 28
     - No simulator options were set
     - At reltol = 1e-3 u1 carries about 1 mV of error against a 0.4 mV limit, and inl_pct moved by 0.063 %FS between 1e-3 and 1e-4.
     - serious
     - Each deck sets its own options. Tightening reltol to 1e-5 and halving the step moved inl_pct by 0.014 %FS (note bench-accuracy).
     - note bench-accuracy; every bench deck's .options line
   * - 29
     - The charge margin was negative at slow
     - The preset took 1.6 ns and the approach was the pair's exponential tail, so the margin was -0.58 ns and all ten samples failed.
     - serious
     - The rework of finding 25, reset switches that settle within one p1, and an NMOS mirror at L = 0.3 (finding 22). Schematic: 3.34 ns at slow, 2.66 to 4.01 ns over the ten samples. On the drawn integrator, after the shorter preset and the changes of notes int1-layout-margin and function-extracted-offset: 2.16 ns at slow and 1.70 to 2.74 ns over the ten samples (clean-clone run of .ci/run on commit dbd319c).
     - charge_margin and charge_margin_mismatch (int1_step); charge_margin on the extracted integrator1 in signoff/integrator1.toml
   * - 30
     - CI used too much CPU time
     - 39.5 minutes and 277 CPU-minutes for a clean clone, with the modulator bench at 785 s per input.
     - serious
     - The modulator bench runs 80 cycles with KLU (3.1 times cheaper, no figure moved by more than 0.0006 FS), and the control logic lost a flop and two gates in each int_ctrl (notes modulator-cpu-time and ctrl-logic-cut).
     - the README's CPU table, from the last clean-clone run of .ci/run

Review of the changed charge source and control
-----------------------------------------------

The changes of the rework (the preset-started tail, the 1:32 pair, the standing current, the self-cascodes, the early-tripping detector, the delayed u1 switch of the second sampler, the one-flop overload flag and the wider reset switches) were reviewed on paper against the specification, with small ngspice runs of the kit's models. The written description of the overload flag and of the second sampler's switch that went to that review was wrong in two places, which findings 31 and 32 show. The built circuit is given in the fix column.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - The second sampler's u1 switch lost its preset term
     - With the switch driven from z alone, a clipped-low transfer (z never rises) would leave Cs2 at vmid, and a loop model with a -1.2 FS burst of 50 cycles stayed stuck.
     - serious as written
     - No change. The switch has two halves in parallel, one on the preset (sp) and one on the detector (sz), and only the detector half goes through the two inverters, so a clipped-low u1 still reaches Cs2 during the preset. In a clipped-high transfer sz stays high until zen falls 1.2 ns after p2, which the overload reset clears.
     - the overload run (make overload), +1.2 and -1.2 FS for 20 cycles each at slow and fast: one reset per burst and the estimate back within 0.05 FS 3 cycles after the input returns (doc/overload.md)
   * - 32
     - The one-flop overload flag missed a detector that never resets
     - A flop that samples z at the end of the phase stores 0 when vx1 stays above the trip through the preset, so a negative burst never raises the flag.
     - serious as written
     - No change. The flop is clocked by the fall of z with D = ph and is cleared by the preset. A transfer that never resets has no falling z and one that never crosses sees z fall after ph, so both leave the flag set (note ctrl-logic-cut).
     - the overload run at slow and fast, -1.2 FS burst; tests/test_overload.py
   * - 33
     - Switching the tail at MPt kicks the tail-bias line
     - Measured in int1_step at tt: ib falls from 0.680 to 0.619 V when the tail starts with the preset and recovers to 0.640 V by the crossing of the longest transfer, so the tail current at the crossing depends on the time since the preset and the slope on the length of the transfer.
     - serious
     - Tail steering (MPt always on, its current dumped into a replica of M4b between transfers) held ib within 0.5 mV and cut the slope ratio from 1.27 to 1.14 at tt and from 2.18 to 1.51 at slow, but the charge margin at slow fell from 2.84 to 1.34 ns, and with MPt at 200/1 to 2.05 ns, and the continuous tail costs about 0.3 mW of the 2 mW row. Not taken in this cut (note isrc-tail-kick).
     - int1_step slope_ratio; linearity and wakeup, pending
   * - 34
     - The stop-travel budget still assumed 35 mV/ns
     - The reworked source crosses at 70 to 258 mV/ns over the corners, so the 0.5 ns of the stop path is 35 to 130 mV of travel.
     - moderate
     - The offset is measured, not budgeted. On the drawn integrator the travel grew, and the output mirror gain went to 1.5 and the detector's vcmx input to 20/0.35 (note function-extracted-offset). The offset is then -10.7 mV at slow, -5.9 mV at tt and -1.8 mV at fast, and the function rows hold at every corner with 0.024 FS at worst (clean-clone run of .ci/run on commit dbd319c).
     - offset (int1_linearity, reported); function and function_typ
   * - 35
     - MPt is short of headroom at slow
     - At ss, 1.71 V and -40 C the common source sits near 1.39 V at the crossing and MPt delivers about 66 uA rather than 100 uA.
     - minor
     - The measured margin holds: 3.34 ns at slow on the schematic. Halving M4 and M4b in the steered variant of finding 33 gave no margin (1.36 against 1.34 ns at slow).
     - charge_margin (int1_step) at slow, schematic and extracted

Review of the shorter preset and the stronger tail
--------------------------------------------------

The last delay cell of int_ctrl became a clkdlybuf4s25_1 and the tail-bias diode of the charge source 12/1, to recover the charge margin of the drawn integrator at slow (note int1-layout-margin). The change was reviewed on paper against the specification, the hd Liberty tables and small ngspice runs of the tail. By Liberty the new cell is about 0.30 ns faster at slow, 0.22 ns at tt and 0.17 ns at ff, so the schematic preset at slow is about 1.1 ns, which still covers the 0.6 ns that the output needs to reach ground. MPt keeps 0.21 V of headroom at the crossing at slow.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 36
     - The tail-bias line carries a memory of the previous transfer
     - In a run of the tail alone at slow, the line dips 60 mV when the tail starts, and at the next preset it is still 2 mV off after a 2 ns on-time and 7 mV off after a 6 ns one, which moves the tail at the start of the charge by 4%.
     - moderate
     - The same kick as finding 33, larger in absolute terms with the 133 uA tail. Not fixed in this cut: the steered tail of note isrc-tail-kick removes it but needs a faster approach at slow first.
     - linearity and wakeup, pending
   * - 37
     - A late latch decision can move the DAC after the charge starts
     - At slow, with the 0.4 ns minimum clock gap, a StrongARM decision that takes more than about 0.9 ns after p1 falls (a small u2 - vmid) flips d after E rises. On a short transfer the 0.24 V step of vx1 carries it past the trip point, an error of about 0.2 FS in that step. Before the change the same case had about 0.4 ns more room.
     - serious
     - No change. The late_decision bench repeats ten transfers with d settling 0.8 ns after p1 falls at a 0.4 ns gap, and at slow on the extracted integrator the largest difference from the same transfers with d settled early is 0.0086 FS, in the first transfer after reset (``signoff sim signoff/pinsig.toml late_decision --corner slow``, commit ea39e91). Later decisions were not swept.
     - late_decision (own row, slow, at most 0.02 FS)

Review of the last landing
--------------------------

Five findings on the run and the files that the last landing left (the CI time, the block decks that nothing ran, the worst-of-five pick, the order of the fit and the transistor runs in the agreement bench, and the datasheet's status column), and two found in this landing's own clean-clone runs (the agreement bench's processes against the cores, and the datasheet's tag of its transistor rows).

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 38
     - CI used more CPU time than a 2-core machine can spend, and the rule for a trim was too loose
     - The clean-clone run of .ci/run on commit 6eb3cfb took 70 minutes 49 seconds and 28,510 CPU-seconds, 56 % of its folder time in the agreement bench and 17 % in the modulator bench, which ran the same circuit at the same inputs. A trim judged against a tenth of the limit would let sndr move by 6 dB.
     - serious
     - The agreement bench runs once per corner: five 200-cycle transistor runs beside one fit, each figure the worst of the five inputs, and the function, active_power and int2_memory rows read the same runs. The modulator bench left the configuration. The first-integrator benches load INT1 with ctrl's drivers alone (note int1-bench-cost). A trim is kept only where each figure stays within a tenth of the limit, 0.5 dB for sndr, a tenth of the window for the loop rows and 0.02 mW for active_power, with its before and after in notes ci-time-agreement and int1-bench-cost.
     - the budget table and CPU time in the README, from the last clean-clone run of .ci/run
   * - 39
     - Block decks that neither make nor CI ran
     - bench/blocks held five decks that no target ran. Three no longer measured what they named (note blocks-stale-decks), and ctrl_sequence's rst check failed against the control of note ctrl-logic-cut.
     - moderate
     - ``make blocks`` runs every deck at tt, slow and fast and fails on a failed measure, an empty figure or a failures count above 0, with the figures in doc/blocks.md. The rst check was mended in commit 1646610, and the three stale decks were brought back to the circuit in commit 26bbeab, so no deck describes a circuit that is gone and none was deleted. ctrl_drivers, which compares the benches' cut-down control with the whole one, counts its failures too.
     - ``make blocks`` (doc/blocks.md); CI does not run it
   * - 40
     - The worst-of-five pick skipped a nan unless it came first
     - An input whose reader found no transfer gives a nan, and a maximum that skips it could leave function and agreement met on four inputs.
     - serious
     - The pick takes the largest absolute value of exactly five finite values and fails otherwise, and the bench fails when any input has no finite figure.
     - tests/test_agreement.py: test_worst_of_inputs_in_both_orders, test_worst_of_inputs_takes_a_negative_largest_error, test_worst_of_inputs_needs_five_finite_values (a nan first and last, an infinity, four and six values), test_bench_fails_a_missing_input
   * - 41
     - A failed fit would have cost the transistor rows
     - Had the bench fitted first, a fit that fails would have left function, active_power and int2_memory without figures, though their runs do not use the model.
     - moderate
     - The five transistor runs start beside the fit, and their figures are printed before the bench waits for the fit, so a failed fit leaves only estimate_error missing and still fails the bench.
     - tests/test_agreement.py: test_bench_prints_transistor_figures_when_the_fit_fails
   * - 42
     - The datasheet printed two statuses that looked opposite
     - A row read "met on the schematic" from signoff beside the tag extracted, because signoff names the schematic for every block but integrator1, which is simulated from its extraction.
     - minor
     - The datasheet prints one status in the project's words: met or missed, with integrator1 extracted and the other blocks from their schematics, or in the model for a model row.
     - tests/test_datasheet.py: test_status_says_what_was_simulated
   * - 43
     - The agreement bench oversubscribed the cores
     - In the clean-clone run of .ci/run on commit cb443e0, signoff ran the agreement bench at its three corners at once beside five deck benches, each bench with six ngspice processes, about 23 processes on 8 cores. Each transistor run took 956 to 985 CPU-seconds against 650 to 870 s eight at a time, the fits 377 to 389 s against 226 to 288 s for the fits of the Cd2 fault reruns in the lighter fault phase, and the wakeup runs at tt and slow timed out after 30 minutes, so the wakeup row had one figure. The run took 59 minutes 16 seconds and 23,866 CPU-seconds.
     - serious
     - Each agreement run takes a third of the cores for its six jobs (three on eight cores, one on two), the fit first (note ci-time-agreement).
     - the README's CPU time, from the last clean-clone run of .ci/run
   * - 44
     - The datasheet tagged the agreement bench's transistor rows as model rows
     - Written from the clean-clone run of commit 51cf5b6, the datasheet tagged function_typ, function, active_power and int2_memory "model against extracted", because it tagged every row of the agreement bench so, though only estimate_error compares the model and those four rows read its transistor runs alone.
     - minor
     - The tag follows the row's figure: agreement.estimate_error is the one model comparison, and the other figures of the bench are tagged extracted.
     - tests/test_datasheet.py: test_only_the_model_comparison_of_the_agreement_bench_is_a_model_row

Crossings and conditions of use
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 45
     - Function missed hot at low supply
     - ff and ss, 1.71 V, 85 C, passives high: 0.072 and 0.058 FS
     - serious
     - Wider S switch; a 25 mV poly-ratio trip reference (note crossing-hot-offset)
     - ``make crossings``
   * - 46
     - Bench levels and phases undocumented
     - vmid at vcmx, or wider clock gaps, break rows that the benches meet
     - minor
     - README and datasheet give the references, ibias source and phases
     - README, datasheet
   * - 47
     - Trip-reference current undocumented
     - A sleep budget from sleep_current alone misses about 12 uA from vcmx into vmid
     - minor
     - README and datasheet give that current and that sleep_current counts vdd alone
     - README, datasheet
   * - 48
     - Wakeup misses at typical since finding 45
     - 1.007 % at tt against 1 % with the trip reference and the S switch at MNsz 4, MPsz 2
     - moderate
     - None: three S switch sizes each lost the sndr row at tt or missed at tt (note wakeup-switch-size); listed in signoff/pending
     - wakeup row
