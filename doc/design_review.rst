Design review
=============

Three reviewers read the first version of the architecture, each looking for one kind of failure, and found nine faults. They are described in full in "Design review of the tocml architecture", sections R1 to R9, and the fixes are part of "tocml architecture". The table below keeps, for each finding, the case that fails, its severity, the fix and the test or run that will show whether the fix holds. "Not built yet" means that the test belongs to a later part of the order of work ("tocml architecture", section Order of work). An entry that names a test or run says where it is, not that it has passed.

Later work that changes the architecture goes through the same kind of reading and adds a row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the first replica (one tail and one load at a drop of 0.25 VDD), cells under two pairs carried too little current, and the reviewers' schematic run of a two-level multiplexer driven with 0.25 V gave 0.192 V at ss, 1.08 V and 125 C.
     - Serious
     - The replica is a half circuit of the deepest stack, its drop is 0.30 VDD, pairs are W 8 um, L 0.13 um and tails W 4 um, L 0.5 um. The template record holds these sizes.
     - The swing_buf and swing_tie rows of ``signoff run`` at -40, 25 and 125 C on both corners, with VBN from ``tocml_bias_1``, whose replica is the deepest stack, and the logic check of ``tocml_buf_1`` and ``tocml_tie_1``. The swing_carry2_v and swing_carry2_w rows, which drive the carry cell's select inputs with 0.25 V as well as its data inputs, and the logic check of ``tocml_carry2_1``. The swing_dlat row (transparent and holding, with CLK driven with 0.25 V) and the logic check of ``tocml_dlat_1``. The swing_and2, swing_xor2 and swing_mux2 rows, which drive the lower input (B or S) with 0.25 V as well, the logic check of the three gates, and the chains of the toggle bench, which pass a signal through five AND2 by B, five XOR2 by B and five MUX2 by S, their lower inputs alone.
   * - R2
     - Delays taken at the crossing of ``X`` and ``X_N`` differed from the single-ended re-simulation of the arcs check by up to 18.7 ps at ss and 125 C in the reviewers' runs, against an allowance of 5 % or 2 ps.
     - Serious
     - The characteriser measures every pin single-ended, at the thresholds and input ramp of the arcs check, with separate rise and fall tables. The buffer's first tables are compared with ``signoff run --only arcs`` before any other cell is characterised.
     - The arcs check of ``tocml_buf_1``, ``tocml_carry2_1``, ``tocml_dlat_1``, ``tocml_and2_1``, ``tocml_xor2_1``, ``tocml_mux2_1``, ``tocml_drv_1``, ``tocml_cmos2cml_1`` and ``tocml_cml2cmos_1`` at tt and ss, with the arcs from both pins of every pair. The arcs of the cells not built yet follow with them.
   * - R3
     - Every inner rail serves two rows, so a 0.44 um Metal1 rail strapped every 22 um carried twice its current limit, and the limits of the process specification were used at 125 C although they are rated at 105 C.
     - Serious
     - Rails are 0.9 um of Metal1, strapped on Metal4 every 9 um or closer with at least five cuts at each via level, against half the rated limits. The VSS difference between the bias cell and any tail is held to 3 mV.
     - ``blocks/rails.py`` on the routed ``rowtest`` block, run by the ``block`` stage of ``make`` and failing it on a violation or an unreadable DEF. Its tests in ``tests/test_rails.py`` take each limit just under and just past, the worst segment first and last, broken DEFs, and a hand calculation of one row.
   * - R4
     - Removing the pull-down of VBN leaves the bias cell's own standby current at leakage, so its standby row still passes, and a DC operating point settles the floating VBN near 0 V.
     - Serious
     - The bias bench loads VBN with 128 unit tails and enters standby by a transient from the active state. The fault is judged on the current of the tails (row standby_bias_tails).
     - ``benches/standby.sp``, which enters standby by a transient and prints the bias cell's own current, the current of 128 unit tails on its VBN and VBN, and the ``[[fault]]`` bias_pulldown_removed, whose patch removes the pull-down from the description and the layout and which the standby_bias_tails row catches.
   * - R5
     - Transient benches of the demonstrator at two corners and in the fault copy, added to characterisation, DRC, LVS and place and route, exceed the 120 core-minutes of a 60-minute CI run on two cores.
     - Serious
     - The demonstrator's functional bench uses one DC operating point a vector and one transient for the carry chain, its logic check has a short vector list of its own, and every stage has a budget in core-minutes.
     - ``.ci/run`` writes the time of each stage to ``reports/ci_time.md`` at every run, against the budgets. The budget is checked on two cores with ``taskset -c 0,1``. The demonstrator's stages: not built yet.
   * - R6
     - The toggle rate was checked against 1/(2 td), 15.6 GHz for a 32 ps stage, at which the reviewers' buffer chain gave 18 mV of swing.
     - Serious
     - The toggle rate is the highest square-wave rate at which a loaded chain still gives 0.25 V, compared with the hand calculation swing = I R tanh(1 / (4 f tau)) and tau = td / 0.69. The stretch goals were lowered to match.
     - The toggle_buf stretch row of ``signoff run`` and the unit test that compares the toggle rate with the hand check.
   * - R7
     - In the reviewers' runs, tails of 8 um leaked 127 nA each at tt and 125 C, so the two-tail carry cell would leak 254 nA against the 200 nA standby row.
     - Minor
     - Tails are W 4 um, L 0.5 um, and standby is budgeted per tail. The fast corner of the next release leaves the standby rows at the typical and slow corners.
     - ``tests/test_descriptions.py`` rejects a tail that differs from the template, and the standby rows of ``tocml_buf_1``, ``tocml_tie_1``, ``tocml_carry2_1`` (two tails, 105 nA at tt and 125 C) and ``tocml_bias_1`` at 25 and 125 C on both corners. The standby rows of the other cells: not built yet.
   * - R8
     - The architecture's first text on the carry cell miscounted the codes on which the multiplexer form differs from Eq. 2 (3, not 7), gave non-unate arcs with the multiplexer form as the function, and needed the sharing of partial groups for its 12-cell tree.
     - Minor
     - The Verilog and Liberty function is Eq. 2, positive unate, with ``legal`` holding both groups to G implies not-kill. The truth bench compares the nine legal codes with Eq. 2 and all sixteen with the multiplexer form, and prints the count of differing codes. The sharing is written out in the architecture.
     - The truth_carry2 row and the project row truth_carry2_differs (3 codes), from ``benches/truth.py`` on the extracted cell at tt and ss, the logic check of ``tocml_carry2_1``, and the ``[[fault]]`` carry2_inputs_exchanged, which that check catches.
   * - R9
     - A structure proof called by the netlist generator with the cell's own function would stop the build under the don't-care fault, and a crash catches nothing.
     - Minor
     - The proof runs on the structure with Eq. 2 as a CI step of its own, and the netlist generator never calls it.
     - The structure proof's test and the don't-care fault: not built yet (demonstrator).

Second review
-------------

A second reading of the architecture and the specification raised three cases from hand estimates, with nothing simulated. Each held for the architecture as written. The buffer and the carry cell are simulated in the first two, with VBN from the bias cell, and the other two-level cells, where the cases bite too, are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 40

   * - Item
     - Failing case
     - Status
     - Shown by
   * - S1
     - Typical devices at 1.08 V and 125 C with rppd at 235 Ohm per square keep the tail current but leave the off branch conducting, so the hand estimate for a two-level cell gives about 0.259 V of swing, and the amplifier's offset takes it below 0.25 V. No locked row pairs 1.08 V with tt.
     - Holds for the buffer, the carry cell, the latch (swing_dlat_low_supply, 278.3 mV) and the three gates (swing_and2_low_supply, swing_xor2_low_supply and swing_mux2_low_supply).
     - The project's row swing_buf_low_supply in ``signoff/tocml.toml`` (tt, 1.08 V, 125 C, typical resistors), which ``signoff run`` judges on the extracted buffer. ``benches/swing_margin.py`` adds the low rppd corner on the schematic.
   * - S2
     - The swing margin at ss and 125 C leaves out mismatch between the replica and the cells. A tail threshold about three sigma above the replica's costs 14 to 23 mV by the sensitivity given in the architecture, while every row simulates identical devices.
     - Holds for the buffer, the carry cell, the latch (swing_dlat_low_supply_mismatch, 254.5 mV, and swing_dlat_slow_mismatch, 272.3 mV) and the three gates (the rows swing_GATE_low_supply_mismatch and swing_GATE_slow_mismatch of each), with the bias cell sampled too.
     - The project's row swing_buf_mismatch (30 mismatch samples of the kit's models at 125 C), which ``signoff run`` can sample at the typical corner only. ``benches/swing_margin.py`` samples the schematic at ss and 125 C.
   * - S3
     - ``tocml_term_1`` placed at the end of a buffer's pair is in parallel with the buffer's own 3 kOhm loads, so a 3 kOhm termination leaves about 0.18 V of swing and 50 Ohm about 6 mV. The architecture then stated neither the value nor a permitted driver.
     - Holds. ``tocml_term_1`` is 3.0 kOhm a side, the library's load, and is driven only by ``tocml_drv_1``, a buffer with no loads of its own, so the far end sees I R.
     - The project row swing_line (``benches/line.sp``, 500 um of Metal3 line pair from the driver into the termination and a buffer, at -40, 25 and 125 C on both corners), and the connection rule of ``tocml/lines.py`` with its tests.

Measured figures
----------------

The extracted figures are from ``signoff run signoff/tocml.toml`` with the redrawn bias cell, and the schematic ones from ``benches/swing_margin.py`` on the same cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Case
     - Least swing
     - Run
   * - S1, extracted buffer and bias cell, tt, 1.08 V, 125 C, typical rppd
     - 309.1 mV
     - ``signoff run``, row swing_buf_low_supply
   * - S1, extracted carry cell and bias cell, tt, 1.08 V, 125 C, rppd res_bcs
     - 281.3 mV
     - ``signoff run``, row swing_carry2_low_supply
   * - S1, schematic buffer, tt, 1.08 V, 125 C, rppd res_bcs, bias cell
     - 307.2 mV
     - ``benches/swing_margin.py``
   * - S1, schematic buffer, same corner, replica modelled with an ideal amplifier
     - 308.0 mV
     - ``benches/swing_margin.py``
   * - S2, extracted buffer and bias cell, tt, 125 C, 30 samples
     - 319.4 mV
     - ``signoff run``, row swing_buf_mismatch
   * - S2, extracted carry cell and bias cell, tt, 1.08 V, 125 C, rppd res_bcs, 30 samples
     - 266.5 mV
     - ``signoff run``, row swing_carry2_low_supply_mismatch
   * - S2, extracted carry cell and bias cell, ss, 125 C, 30 samples
     - 279.4 mV
     - ``signoff run``, row swing_carry2_slow_mismatch
   * - S2, schematic buffer, ss, 125 C, 30 samples of the buffer and the bias cell
     - 296.4 mV (sigma 7.2 mV)
     - ``benches/swing_margin.py``
   * - S2, schematic buffer, ss, 125 C, 30 samples, replica modelled with an ideal amplifier
     - 302.7 mV (sigma 8.0 mV)
     - ``benches/swing_margin.py``

Bias cell
---------

Building the bias cell showed two faults of its first circuit, both fixed before it was committed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With PDN low the divider tap and the replica node float to VDD, so both amplifier inputs are on, and a path from the PMOS mirror through both input devices into VBN held VBN at 0.15 V and drew 45 to 100 uA with 128 tails in a schematic run.
     - Serious
     - A PMOS switch in the sources of the mirror opens in standby, so the amplifier has no supply.
     - The standby rows standby_bias, standby_bias_tails and standby_vbn.
   * - B2
     - With no tails on VBN, a 13 mV step of the reference overshot by 21 % at tt in ``benches/bias_loop.py``, against the 10 % limit, while the wake-up transient stayed within it.
     - Minor
     - A second MOS capacitor on VBN (W 4 um, L 4 um) brought it to 5.5 %.
     - ``benches/bias_loop.py``, which exits 1 above 10 %, and the bias_overshoot row.
   * - B3
     - The five-transistor amplifier of the first cell compared the replica and the divider tap at 0.70 VDD while its output, VBN, stood near 0.6 V. Its input devices worked near the triode region (a gain of 4 to 25) and its two drains differed by up to 0.1 V, so the replica dropped up to 12 mV too little on the schematic. The divider's foot switch (W 2 um, L 0.5 um) took another 0.3 of 24 to 53 mV from the reference.
     - Serious
     - A symmetric amplifier, whose input pair works into two diodes and so sees equal drain voltages, and a foot switch of W 16 um, L 0.13 um. The loop was held stable with no tails by two capacitors of W 12 um, L 4 um.
     - The project rows replica_error_mv (-40, 25 and 125 C on both corners) and replica_error_low_supply (tt, 1.08 V, 125 C), from ``benches/replica.sp``, and the loop study ``benches/bias_loop.py``.

Two-level design point
----------------------

A schematic study of a two-level multiplexer and a latch with VBN from the drawn bias cell, and a reading of the changed architecture, found six more faults. They are described in "Design review of the tocml architecture", sections R10 to R15. "Not built yet" marks a test of a later cell.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At typical devices, 1.08 V, 125 C and best-case resistors, with 8 um pairs and the first bias cell, the multiplexer gave 0.244 V and the holding latch 0.222 V, and 3 of 30 mismatch samples of the latch lost their state.
     - Serious
     - The replica reaches 0.30 VDD within 3 mV (B3), and two-level cells take the narrowest pair width that passes every swing, high-level and mismatch case, 12 um for the carry cell and for the latch's holding pair (``benches/width_study.py``).
     - The project rows swing_carry2_low_supply, swing_carry2_low_supply_mismatch and swing_carry2_slow_mismatch of the carry cell, and swing_dlat_low_supply, swing_dlat_low_supply_mismatch, swing_dlat_slow_mismatch and the hold-failure count dlat_hold_failures of the latch, and the same three swing rows of each gate (swing_and2_low_supply and so on), from ``benches/margin.py``. The AND2 is built as B ? A : B, so both of its lower devices sit under an upper pair, and it passes with 8 um pairs.
   * - R11
     - ``tocml_drv_1`` has logic (Y = A) but was planned as a bench-only cell, so its delays would never be simulated again, and with the library's fixture its open drains never reach a high level.
     - Serious
     - The driver's fixture holds a ``tocml_term_1`` beside the bias cell, and the driver takes the logic and arcs checks.
     - The driver's fixture in ``signoff/tocml.toml`` (the bias cell and a ``tocml_term_1`` on Y and Y_N), and the logic, liberty and arcs checks of ``tocml_drv_1`` at tt and ss. The termination's stated bench is the line bench.
   * - R12
     - An off-chip source on ``tocml_term_1`` keeps 120 uA in its loads with PDN low, 600 times the standby limit, and a pad of about 1 pF on 3 kOhm holds 0.25 V only below about 100 MHz.
     - Serious
     - Only ``tocml_drv_1`` drives ``tocml_term_1``, and off-chip inputs come in through ``tocml_cmos2cml_1``.
     - The connection rule in ``tocml/lines.py``, which ``blocks/rowtest/generate.py`` calls, and ``tests/test_lines.py``: a legal netlist, and a termination on a buffer's output, on a block input, and a driver with no termination and with two, each refused with its own message. The standby row standby_term, whose supply also carries the driver's tail leakage.
   * - R13
     - No fixed divider tap meets the replica's 3 mV, because the first cell's loss ran from 9.7 mV to 21.5 mV over the corners, and a tap at 0.32 VDD left errors from -2.4 to +14.3 mV.
     - Minor
     - The tap stays at 0.30 VDD and the losses are removed (B3). Mismatch is budgeted apart as the amplifier's random offset, 10 mV at three sigma.
     - The rows replica_error_mv and replica_error_low_supply, and the offset over 30 samples in ``benches/bias_loop.py``, which exits 1 above 10 mV at three sigma.
   * - R14
     - The logic check judges the high level only at its own corners, while it is lowest at typical devices, 1.20 V and 125 C.
     - Minor
     - Every two-level cell has a project row on its high level at 125 C, at both supplies and over 30 mismatch samples, and widths are chosen against it too.
     - The project rows high_carry2, high_dlat, high_and2, high_xor2 and high_mux2 (tt at 1.20 V and ss at 1.08 V, each at 125 C over 30 samples), from ``benches/margin.py``, and the width study.
   * - R15
     - The differential swing was quoted as a peak of 0.72 V, where a single-ended swing of 0.36 V gives 0.72 V peak to peak.
     - Minor
     - The architecture and the datasheet quote the differential swing peak to peak.
     - The datasheet (``doc/datasheet.rst``, written by ``tocml/datasheet.py``) quotes the differential swing peak to peak, and ``tests/test_datasheet.py`` holds the committed page's figure within 0.85 to 1.01 times 2 I R at both corners.

Block flow and demonstrator
---------------------------

A reading of the rewritten sections on loads, drives, blocks and the demonstrator found five more faults, with figures from runs on the extracted cells. They are described in "Design review of the tocml architecture", sections R16 to R20. The demonstrator is the next part of the order of work, so most of its tests are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - With no step of its own, the demonstrator's logic check would run at the default 6 ns a vector, about 1,250 s a corner for four vectors at about 51 s a simulated nanosecond.
     - Major
     - Three vectors (the two carry chains and a change of the carry input) at a step set from the routed block's slowest path at ss with a margin.
     - Not built yet (demonstrator). The stage-time report splits the signoff stage by check, so the logic check's cost will show there.
   * - R17
     - 66 operating points of the extracted demonstrator at two corners cost about 29 core-minutes, and with its logic check, standby, delay and fault it needed about 60 against the 25 left in CI.
     - Major
     - A budget of 35 core-minutes for the demonstrator in ``signoff run``, characterisation cut to 10 and the cell benches made cheaper to fit, and the don't-care fault run on its own vectors at one corner. No row, sample, corner or vector is dropped.
     - ``reports/ci_time.md``, written by ``python3 -m tocml.stages`` at every run of ``.ci/run``, gives each stage against its budget and splits the signoff stage into its checks, benches and faults. The demonstrator's own parts: not built yet.
   * - R18
     - A ``_2`` converter on each of the 19 inputs would take the demonstrator to about 125 unit tails, and any more ``_2`` drive past the 128 that its one bias cell serves.
     - Major
     - ``_2`` drives only where a load needs them, the generator prints the tail count, and the netlist check refuses more than 128 tails on one bias cell.
     - Not built yet (demonstrator and netlist check).
   * - R19
     - A ``_2`` carry cell needs four unit tails, about 210 nA of standby at tt and 125 C against 200 nA a cell.
     - Major
     - A cell has at most three unit tails, and heavy carry nets are split by buffers.
     - The standby row of every cell. Splitting by buffers is in ``tocml/loads.py``, which ``blocks/rowtest/generate.py`` calls, with its tests in ``tests/test_loads.py``.
   * - R20
     - One VBN net a block caps every block at 128 unit tails, which a 32-bit carry-select adder of the next release exceeds.
     - Minor
     - None in this release. The next release needs a bias cell for more tails or VBN domains, chosen before that work starts.
     - Not built yet (next release).
