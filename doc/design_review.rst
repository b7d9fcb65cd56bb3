=====================================
Design review findings of rampbias
=====================================

1. Findings of the first review
===============================

The first review of the plan worked concrete cases with small ngspice decks on the kit's combined models. Its ten findings are listed below with the fix that the plan adopted and the status in this project. A finding whose covering test or run belongs to a part that does not exist yet reads "not built yet" and has a row in ``signoff/pending``. The tables of this document name the row or run that covers each finding and the document that holds its figures. The figures that ``signoff run`` prints are kept in one place only, section 3 of ``doc/rampsink.md``, under the run that printed them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lecture's S_I = (2/3)·4kT·gm underestimates the kit's drain noise 2.4 to 3.1 times. A sink at gm/ID 15 to 18 gives 1.39 mV to 1.54 mV against the specification's 1.2 mV.
     - high
     - The sink is sized from simulated noise densities. The units of ``rampsink`` aim at gm/ID near 8 at 125 °C.
     - The row ``ramp_noise`` on the extracted ``rampsink`` at all 15 corners, with the kit's noise in the bench ``noise`` and its post-script (figures in ``doc/rampsink.md``, section 3). The unit is picked from 144 points at the 125 °C corners in ``studies/sink_noise``. The device tables give the kit's excess noise factor over the corners (``lut/README.md``, section 4). The sizer takes the noise bound from those tables (``arorampbias/sizer.py``), and ``tests/test_sizer.py`` holds its prediction within 10 % of the noise bench at tt, 125 °C on the schematic of the sized cell.
   * - R2
     - The gate line's kT/C noise lies below 1/T and is not removed by a filter. A 2.5 pF array gave 1.455 mV against 1.304 mV white-only.
     - high
     - An explicit gate-line capacitor, budgeted as (gm/ID_eff·ΔV)²·kT/C.
     - The noise runs without the gate-line capacitor in ``studies/sink_noise``, which compare the weighted and the white-only figure at the chosen unit with and without its 140 fingers (section 2 of its report).
   * - R3
     - Noise and flatness barely overlap at 125 °C. The headroom rule would pick a native cascode, which gives 1.09 % to 1.11 %.
     - high
     - The cascode is chosen by simulated flatness at the worst corner. A topology study of three candidates records every attempt.
     - The grid of ``studies/sink_noise``, which gives the margin of both rows at each unit (its report, section 1). The rows ``ramp_flatness`` and ``ramp_noise`` on the extracted ``rampsink`` at all 15 corners (``doc/rampsink.md``, section 3). The sizer now chooses the unit's W/L, the cascode and its shift together, as the point of its search that leaves the noise and flatness bounds the most even margin, from the tables at every hot corner (``doc/sizing.md``). ``tests/test_sizer.py`` holds its flatness prediction within 0.15 point of the flatness bench at ss, 125 °C. The sink-topology study (``studies/sink_topology/study.py`` at 0692958, its report) sized five passive candidates with the sizer at the same noise limit and ran each in the project's benches on the schematic, and a sixth, the gain-boosted cascode, in a study of its own. It chose the degenerated sink with a small cascode, which holds flatness at 0.234 % and noise at 1.109 mV, both with wide margin. The signed-off cell keeps the plain sink until the layout writer draws the resistors (``plan:layout:sink_topology``).
   * - R4
     - The uncascoded core moves 19.3 %/V at tt, 27 °C over 1.1 V to 1.4 V.
     - high
     - Both core branches and the PMOS copy are cascoded with a tracking low-voltage bias.
     - Not built yet (reference core).
   * - R5
     - A core with no start-up current "settles" against its own final value and passes the start-up row.
     - high
     - The start-up bench checks a nominal-current floor first and triggers on 95 % of ``{vdd}``.
     - Not built yet (start-up bench and the fault "start-up leg opened").
   * - R6
     - A doubled output mirror is invisible to a σ taken about the mean.
     - high
     - The branch current ratio row holds each output to its share of the ramp current.
     - The row ``branch_ratio`` of the bench ``supply`` and the own row ``mismatch_bound``, which holds every sample of the five mismatch figures within 4.5 %, on the extracted ``rampsink`` (``doc/rampsink.md``, section 3). The fault entries ``mirror_doubled_ratio`` and ``mirror_doubled_bound`` plant one output drawn at twice the unit's W, in the schematic and in the layout alike, and must fail each row. The five σ rows cannot see that fault, because a doubled output shifts the mean of its figures by −50 % or +100 % and leaves their spread about that mean near its own.
   * - R7
     - Mismatch is about 24 % worse at −40 °C, and a 40-sample σ moves about 20 %.
     - medium
     - Mismatch is sampled at three temperatures, and units are sized at the −40 °C gm/ID.
     - The Pelgrom fits of the device tables, 200 pairs at three sizes a device at tt_mm, against the kit's matching constant (``lut/README.md``, section 6). The kit draws only the threshold and draws it alike at every temperature, so the larger mismatch at −40 °C comes from the higher gm/ID there. The five mismatch rows on the extracted ``rampsink``, 40 fixed seeds at tt and three temperatures, and ``make mc`` with 300 samples at tt, 27 °C (both in ``doc/rampsink.md``, section 3, with the Pelgrom estimate beside them).
   * - R8
     - The variant ``fastramp`` exceeds 20 µA at the worst corner with a PTAT reference.
     - high
     - A CTAT branch flattens the reference current.
     - Not built yet (reference, variants).
   * - R9
     - ngspice drops the temperature coefficient of ``res_xhigh_po``.
     - medium
     - The sizer repeats the temperature runs with the card's coefficient.
     - Not built yet (sizer, card-coefficient study).
   * - R10
     - CI time for several variants approaches 60 minutes.
     - medium
     - CI time is measured after the first whole run, and variants are added while the total stays under 45 minutes.
     - The step times that ``.ci/run`` prints on every run.

2. Cases of the second review
=============================

A second review of the plan raised three cases by reading the plan and the specification. Each was run as the shortest simulation that shows it, in ``studies/review_cases`` (schematic of ``rampsink`` at the sizes of that time, ideal reference; its report gives the commits and commands that repeat the runs). The table below gives each case that held, with the fix and the row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Case and result
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ramp node falls to 0 V after the comparator trips, the sink enters triode, and its return to saturation kicks the shared gate line. After 10 µs at 0 V the gate line rose 2.05 mV to 2.76 mV, the outputs jumped 2.2 % to 2.3 %, and the next ramp read 13.4 mV to 14.8 mV low. The case held.
     - high
     - The ports table of ``rampsink`` requires ``iramp`` to stay at or above 0.3 V between ramps, so the sampling switch returns to track when the comparator trips.
     - Row ``ramp_repeat`` of the bench ``ramp`` (first ramp after 10 µs in track against repeated ramps, 100 fF). The same bench prints the error of a ramp after 10 µs at 0 V as ``zero_err_mv``, which no row judges (``doc/rampsink.md``, section 3).
   * - S2
     - The outputs had no cascode. On a ``pfet_01v8_lvt`` diode load to a supply swept from 1.1 V to 1.4 V an output moved 5.7 %/V to 7.7 %/V at −40 °C and 27 °C, and its share of the ramp current was 5.4 % to 6.9 % off with the output at 1.2 V. The case held.
     - high
     - Each output has its own ``nfet_01v8_lvt`` cascode on a cascode line of its own (``vcasco``). A design review worked the change through first (section 3).
     - Rows ``output_line`` and ``output_share`` of the bench ``compliance`` (diode loads on a swept supply, outputs swept from 0.3 V to VDD).
   * - S3
     - The gate line is charged only by the 1 µA copy. On the extracted cell of the sized point, with an ideal reference that feeds the 1 µA copy from t = 0, the array alone fails the specification's 20 µs start-up limit at ss and fs, 125 °C. This was found by transient decks outside the project's benches, which are not committed. The case held.
     - high
     - The start-up leg must precharge the gate line and switch the precharge off near the line's final voltage, because the start-up row cannot be met without the precharge. The diode's 1/gm is counted in the line's time constant.
     - Not built yet (start-up leg and bench). Listed in ``signoff/pending`` as ``plan:cell:startup`` and ``rampbias:spec:startup``.

3. Review of the output cascodes
================================

The output cascodes of S2 change the plan, which cascoded only the ramp sink. The change was first worked through by a reviewer who saw only the specification and the change, with the runs in ``studies/output_cascode_review`` (schematic, the cascode lines driven through 50 kΩ to 100 kΩ as the future bias branch will drive them; its report gives the commits and commands that repeat the runs). In the proposal all five cascodes shared one line. The table below gives the findings, the fix and the test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - One output stepping from 0.3 V to 1.2 V in 10 ns moved the shared line 18 mV to 30 mV, and a ramp running at that time read 11.6 mV to 15.1 mV off.
     - high
     - The ramp cascode has its own line (``vcasc``), apart from the outputs' (``vcasco``), and each line carries a MOS capacitor.
     - Row ``output_to_ramp`` of the bench ``coupling``, on the extracted cell, with each line driven through 100 kΩ.
   * - C2
     - The same step moved the other outputs by 7.5 % to 13.6 % for about 80 ns, and still by 10 % to 20 % with split lines and no capacitor.
     - medium
     - A MOS capacitor on ``vcasco`` (40 fingers of 5/5 µm, chosen in the second round of ``studies/sink_first_point``).
     - Own row ``output_to_output`` of the bench ``coupling``, with the ramp node in track (``doc/rampsink.md``, section 3). It was a stretch row until the capacitor was cut in a random draw of design changes and no binding row moved (D3), and the fault ``vcasco_capacitor_cut`` now holds it.
   * - C3
     - A 50 mV supply step, with every output on a diode load, moved the ramp by 2.2 mV to 3.0 mV through the shared line.
     - medium
     - The split lines, which gave 0.07 mV to 0.15 mV in the review's run.
     - In part only. The row ``output_to_ramp`` steps an output, not the supply, so it covers the path of C1 through the output cascode line and not a step that reaches every output at once through its load. No bench of the project steps the supply yet (``plan:bench:supply_step``).
   * - C4
     - Each ramp's falling drain moved the shared line 18 mV to 36 mV and every output by 2.2 % to 3.4 %.
     - low
     - The split lines.
     - The bench ``coupling`` prints the change of an output during a ramp as ``ramp_to_output_pct`` (``doc/rampsink.md``, section 3), and no row judges it yet (``plan:bench:outputs_in_ramp``).
   * - C5
     - Wiring capacitance from an output track to the cascode line adds to C1 (5 fF raised the ramp error from 13.5 mV to 24.7 mV).
     - medium
     - The split lines, and output tracks routed apart from the cascode lines in the layout.
     - Row ``output_to_ramp`` on the extracted netlist, which holds the drawn coupling.

The reviewer found that the output cascodes hold their share at 0.3 V (0.20 % to 0.55 % at every corner, 91 mV to 161 mV of margin), cut the line figure from 4.6 %/V to 7.9 %/V to 0.32 %/V to 0.53 %/V, settle at start-up no later than the array without them, and leave the ramp unchanged when the cascode line is ideal. The same run showed that a 100 kΩ drive on the ramp cascode's own line moves the ramp's 0.3 V crossing by −10 mV to +14 mV even without output cascodes. The benches therefore drive both lines through 100 kΩ.

4. Findings from the probes and the sizing study
================================================

The runs of sections 2 and 3 and the sizing study found two more faults of the plan. The table below gives them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The DC flatness row cannot see the cell's own capacitance at ``iramp``. On a 100 fF ramp the current that the capacitor sees fell 10 % to 29 % from 0.9 V to 0.4 V, and the cascode chosen by DC flatness alone (40/1 µm) made it worse (7 % to 19 % change along the ramp).
     - high
     - The cascode is sized for both rows in the second round of ``studies/sink_first_point``. No plain lvt cascode meets both, and the point with the least slope error that keeps flatness under 0.9 % was taken.
     - Row ``ramp_slope`` of the bench ``ramp`` (the capacitor's current in 0.1 V segments from 0.95 V to 0.35 V, against the flatness limit). Not met on the extracted cell (``doc/rampsink.md``, section 3), and listed in ``signoff/pending``. The sink-topology study (``studies/sink_topology/study.py`` at 0692958) tried the degenerated sink with a wide and a small cascode and the gain-boosted cascode against it. The chosen degenerated sink reads 1.76 % at worst on the schematic, and the attempts table of the study's report gives every attempt.
   * - P2
     - Without output cascodes the ramp sink sat near its V_dsat while the outputs sat at 0.5 V, so the sink copied up to 4.01 % less than an output at fs, −40 °C (first round of ``studies/sink_first_point``).
     - medium
     - The output cascodes of S2 put the output units at the sink's drain voltage.
     - Row ``output_share`` of the bench ``compliance``.

5. Findings on the extracted first cell and on the revised plan
===============================================================

Benches written apart from the project's were run on the extracted ``rampsink`` of the first landing, and one reviewer then worked the revised plan with schematic decks. Their five findings changed the plan. The table below gives each with its status in this project. R11 and R12 are fixed in the sized cell, and R13 to R15 wait for parts that are not built, each with a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The units close the mismatch row with no margin at −40 °C. Forty samples at tt, −40 °C gave σ = 1.51 % for output 3 against output 4, and the Pelgrom estimate for the 21 µm² units is 1.36 %.
     - high
     - Units sized for a Pelgrom σ of at most 1.15 % for an output pair at −40 °C, about 30 µm² each.
     - Fixed. The sizer sizes the units for a Pelgrom σ of at most 1.149 % for an output pair at −40 °C, the 1.5 % limit less 2.7 sampling errors of a 40-sample σ, and takes 1.81/16.5 µm (29.9 µm², 1.119 % by Pelgrom). The five mismatch rows on the extracted cell and ``make mc`` cover it (figures in ``doc/rampsink.md``, section 3), and ``tests/test_sizer.py`` holds the recorded 40-sample σ within 2.7 sampling errors of the prediction.
   * - R12
     - The reference diode sits at V_DS = V_GS (0.57 V to 0.67 V) while its copies sit near 0.2 V, so every branch copies 3 % to 6 % low. The project's own run confirms it: with 1 µA into ``iref`` the ramp sink carries less than its 2 µA on the extracted cell (stretch row ``ramp_current``, ``doc/rampsink.md``, section 3).
     - medium
     - The diode is cascoded as in a wide-swing mirror, with the unit gates taken from the top of its cascode.
     - Fixed. The diode's cascode ``XRCASC`` has the output cascode's size and sits on ``vcasco``. The own row ``branch_copy`` holds each branch within 2 % of its nominal multiple of ``iref`` at every corner on the extracted cell, and the fault ``reference_cascode_removed`` draws the plain diode again and must fail it. The review of section 8 found that the shared line defeats the start-up precharge (R21).
   * - R13
     - The reference's own noise reaches the ramp through the gate line at full weight, because the line's pole (about 54 kHz) lies far below 1/T. A simple beta multiplier on the line raised the ramp noise from 1.152 mV to 1.207 mV at 125 °C.
     - high
     - The line's share is budgeted from the reference's simulated noise density, and a series resistor much larger than 1/gm filters it. The start-up precharge bypasses that resistor.
     - In part. The sizer budgets the reference's share from S_I,ref of a study deck (``studies/reference_noise``, a simple beta multiplier, named in the sizing report as an assumption) and sizes R_s for a share of 0.1 mV: 1.58 MΩ. R_s and its precharge bypass are not drawn (``plan:gate_line_resistor``, ``plan:cell:startup``), so the noise row is met only with the benches' noiseless reference.
   * - R14
     - A short precharge switch leaks into the diode node once off. A 0.42/0.35 µm ``pfet_01v8_lvt`` leaks 320 nA to 408 nA at ff, 125 °C, so every branch is 32 % to 41 % high.
     - high
     - The off-state leakage into the diode node is held to at most 5 nA at ff, 125 °C, 1.4 V, and the start-up leg's standby current is kept out of the line.
     - Not built yet (start-up leg, line bench). Listed as ``plan:precharge_leakage``.
   * - R15
     - A gain-boosted cascode does not remove the ramp-slope error. With an ideal booster the capacitor current was still 3.3 % low at 0.35 V and 8.5 % low at 0.30 V at 125 °C, and a booster on a 1 µA budget rang by −6 % to +3 %.
     - medium
     - The topology study varies the cascode's channel area and its V_DS at 0.3 V, and keeps a booster only if it meets the row with real settling and current.
     - Confirmed with kit devices. The booster study of ``studies/sink_topology`` (``booster_study.py`` at 2a09158) drew three folded-cascode boosters with a PMOS input pair from kit devices, biased from the gate line and ``vcasc``. The best held flatness at 0.016 % but read 2.83 % on ``ramp_slope`` and 2.65 mV of noise, drew 2.90 µA to 3.35 µA, and held 56° of phase margin at 6.8 MHz, under the 25 MHz of a 40 ns ramp. The booster was not kept, and ``ramp_slope`` stays pending with its attempts (the study's report, section 3).

The same runs on the extracted cell of that time agreed with the project's benches on DC flatness (0.879 % at ss, 125 °C) and on the ramp slope (5.05 % to 5.10 % at 125 °C), and gave a ramp noise of 1.006 mV to 1.171 mV with an ideal reference, close to the project's own noise bench on the same cell.

6. Survivors of random draws of design changes
==============================================

Random draws of design changes were applied to the project and run through every check of the sign-off of their day. Three changes survived. The table below gives each with the check that now covers it, or its pending row. The placement of D1, planted by the fault ``centroid_broken``, passes DRC and LVS in ``signoff run signoff/rampbias.toml --only lvs,drc`` on a copy of the project with the fault's patch applied.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The array drawn as two copies of one row, the second not turned end for end. Each output group then lies 2 or 3 unit pitches off the array's centre, and DRC, LVS and every bench pass, because the kit's mismatch model has no gradient term.
     - medium
     - The project's own common-centroid check reads each group's unit positions from the GDS and fails when a centroid lies more than 0.1 unit pitch off the array's centre or a row does not end in a dummy (``make check-layout``, run by ``.ci/run``).
     - The fault ``centroid_broken`` (a patch on the layout writer, caught with output groups at −3, −2, +2 and +3 pitches), and the case ``row_copied`` of ``tests/cases/layout_checks``.
   * - D2
     - The ``vcasc`` capacitor cut from 20 fingers to 2. No row moved, although the ramp bench resets the ramp node to 1.0 V before every ramp. A 0.7 V reset edge through the ramp cascode's gate-drain capacitance of a few fF moves ``vcasc`` by a few mV for about 40 ns with 2 fingers (hand estimate), and the cascode keeps that off the sink's current.
     - low
     - None yet. The line is held by the benches' ideal 100 kΩ source, so whether the real low-voltage bias branch needs the capacitor can be judged only once that branch exists. The capacitor stays as the plan draws it.
     - Listed as ``plan:vcasc_cap``, behind ``plan:bias_branches``.
   * - D3
     - The ``vcasco`` capacitor cut from 40 fingers to 2 (seed 20261222, one of six changes on the spec point or the device plan). No binding row moved in substance. The stretch row ``output_to_output`` rose to 2.070 % at its worst corner, against its 1 % and about three times the figure of the cell as drawn, and two mismatch σ rows failed only because the changed device count drew every sample again. Halving the gate-line capacitor in the same draw raised the worst noise figure by 0.006 mV and redrew the samples in the same way.
     - medium
     - ``output_to_output`` is now a binding own row, because it measures the one thing that capacitor is for (C2). An output of the block that steps while another block's bias is being drawn must not move that bias by more than 1 %, and a comparator biased from an output turns a bias step into a delay step on the ramp.
     - The own row ``output_to_output`` and the fault ``vcasco_capacitor_cut``, which cuts the capacitor to 2 fingers in the spec point and must fail that row. The σ rows are judged from ``make mc`` and the Pelgrom estimate, not from one 40-sample draw (``plan:unit_area``).

7. Review of the reference's start-up and noise filter
======================================================

The plan's start-up and noise sections were read again before the reference was drawn, and a second reader worked the reference, its start-up and the gate line's series resistor R_s with decks on the kit's models. Their five findings are listed below. Only R17 and the band of R19 concern a part that exists, and the others wait for the reference, each with its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Leakage into the line side of R_s leaves through R_s and shifts the line by I·(R_s + 1/gm). With R_s near 1.7 MΩ, the 5 nA that R14 allows moves every branch by about 7 % at gm/ID 8, which no ratio or σ row sees.
     - high
     - The precharge enters at the diode node, a switch across R_s shorts it during the precharge, and every other path into the line side is held under 0.5 % (about 0.4 nA at ff, 125 °C, 1.4 V).
     - Not built yet (reference, start-up leg). Listed as ``plan:line_leakage``.
   * - R17
     - ngspice 45 makes the body of ``res_xhigh_po`` a behavioural source without noise, so only the two end resistors of about 112 Ω make thermal noise. A 0.35 µm × 300 µm resistor reads 9.1e-16 A/√Hz against 1.0e-13 A/√Hz for 4kT/R.
     - high
     - The noise bench writes each device's share of the spectrum, and its post-script adds the body's share of every kit resistor as the ends' thermal share scaled by R_body/R_ends, from one probe run at the run's corner and temperature. The part added is printed as ``resistor_body_mv``.
     - ``tests/test_benches.py`` and ``tests/test_post_resistors.py``: a kit resistor alone in the noise bench reads within 5 % of 4kT/R with the correction and about 100 times low without it, and a sink degenerated by a kit resistor reads within 5 % of the same sink on a plain resistor of the same value. Missing shares, a negative or undefined share and an unknown kit resistor stop the post-script with no figure. The noise row on the block carries the correction once the block holds a kit resistor. The sizer counts 4kT/R for the degenerated sink's resistors (``Bias.output_spectrum`` in ``arorampbias/sizer.py``), and the sink-topology study's noise runs carry the post-script's correction.
   * - R18
     - With R_s·C near 40 µs the start-up bench of the plan compares with the current at the end of its 60 µs run, so a line released 12 mV low passes at 15.7 µs while it reaches 5 % of its true value only at 28.3 µs.
     - high
     - The start-up bench takes each final current from ``.op`` at the same corner and supply, and the precharge releases the line within ±5 mV of its operating point, from a wide-swing replica and a follower whose drive tapers off. R_s is sized from the kit's simulated resistance.
     - Not built yet (start-up leg and bench). Listed as ``plan:bench:startup``.
   * - R19
     - R_s filters the reference's thermal noise but not its flicker noise, which lies below the line's pole. A simple beta multiplier's share fell only 5.2 times with R_s, not about 15, and a band that starts at 1 kHz does not see it.
     - medium
     - The flicker share is budgeted apart from the tables' flicker densities integrated from 1 Hz, and the noise bench starts at 1 Hz.
     - The noise bench and its post-script run from 1 Hz to 10 GHz (figures in ``doc/rampsink.md``, section 3). The flicker budget of the sizer is not built yet (``plan:sizer_flicker``).
   * - R20
     - The CTAT branch cannot be flat under both resistor spreads, and the supply budget left out the CTAT branch, the precharge replica and two of the four bias lines. ``fastramp`` then draws about 22.8 µA.
     - medium
     - The supply table lists every branch, the PTAT to CTAT ratio is chosen for the card's spread, and a row that fails under one spread only is a pending row of its own.
     - Not built yet (reference, variants). Listed as ``plan:supply_table``, ``plan:study:card_tc`` and ``plan:variant:fastramp``.

8. Review of the sized cell
===========================

The sizer changed the cell in two ways that the plan did not fix in detail: the reference diode's cascode takes its gate from ``vcasco``, the output cascodes' line, rather than from a line of its own, and the units grow to about 30 µm². A reviewer who saw only the specification and this change worked it through with schematic decks on the kit's models (1.78/16 µm units, the cascoded diode, the benches' stand-in bias, and current-limited bias branches where start-up was judged). The runs were made on the schematic only, at the corners each finding names, with the decks of ``studies/sized_cell_review`` (its report gives the commit they ran on and the steps that repeat them). The table below gives the five findings, with the fix and the row or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - With ``vcasc`` and ``vcasco`` charged from 0 V through 0.5 µA branches, the reference cascode stays off for about 4 µs while the precharged gate line waits. The 1 µA then pushes the line 114 mV (sf_125) to 133 mV (fs_m40) high, the ramp sink peaks 90 % to 160 % over nominal, and settling to 5 % takes 13.0 µs to 16.4 µs against 2.7 µs to 3.0 µs with the plain diode. With a 1.7 MΩ R_s released at 1 µs it takes 92 µs to 106 µs.
     - high
     - The reference cascode's gate on a line of its own without a capacitor, fed from the bias branch of ``vcasc`` and brought up by the start-up leg no later than the gate line. The reviewer's run of that variant settled in 2.7 µs to 3.0 µs.
     - Not built yet, because the bias branches and the start-up leg do not exist and the benches' ideal stand-in cannot show it. Listed as ``plan:reference_cascode_line``, with the start-up bench of ``plan:bench:startup``.
   * - R22
     - The reference follows ``vcasco`` and the ramp sink follows ``vcasc``. The sink leaves the 2 % band of ``branch_copy`` when ``vcasco`` sits 29 mV (fs_m40) to 38 mV (sf_125) below ``vcasc``, and the stand-in drives both lines from one ideal source, so no bench sees it.
     - medium
     - The fix of R21, and bias branches that hold the two lines within about ±25 mV.
     - Not built yet. Listed as ``plan:bench:line_offsets``, a stand-in with an independent offset on each line.
   * - R23
     - With the wide-swing diode the sink carries its full 2 µA, and at the old 0.08 V shift DC flatness rose from 0.941 % to 0.987 % at ss_125 (schematic).
     - medium
     - The sizer chooses the shift with the unit and the cascode, and takes 0.1 V.
     - Row ``ramp_flatness`` on the extracted cell, 0.924 % at ss_125 (``doc/rampsink.md``, section 3), and the flatness prediction of ``tests/test_sizer.py``.
   * - R24
     - The larger units raise the kick of an output step on the gate line by about 40 % (41 µV against 29 µV at sf_125), through the output units' gate-drain capacitance. With 10 fF of wiring from output 1 to ``vcasco`` the change of output 2 rose from 0.674 % to 0.875 % at fs_m40.
     - low
     - None yet. The extracted sized cell reads 0.9995 % at sf_125 against the 1 % of ``output_to_output``, and 0.06 % on the schematic, so the drawn wiring sets the row.
     - Row ``output_to_output`` on the extracted cell, met without margin. Listed as ``plan:layout:output_coupling``.
   * - R25
     - The capacitor current along the ramp changes more with the larger units (5.59 % to 5.98 % at sf_125), and the unjudged error after 10 µs at 0 V grows from −7.2 mV to −9.8 mV.
     - low
     - The topology study takes the sized unit as its starting point.
     - Row ``ramp_slope``, unmet and pending with its best figure and the attempts of the sink-topology study (``studies/sink_topology/study.py`` at 0692958).

The reviewer found that the reference cascode keeps 0.247 V to 0.456 V over its V_dsat at all 15 corners, that every branch stays within 0.76 % of its nominal multiple of ``iref`` under the stand-in, that the diode loop shows no peaking from 1 Hz to 1 GHz with or without R_s, and that the noise, compliance and coupling benches move by less than their margins.

9. Review of the degenerated sink
=================================

The sink-topology study (``studies/sink_topology``, its report) chose a ramp sink degenerated by a kit resistor under each unit, with a small cascode. A reviewer who saw only the specification and this change worked it through with schematic decks on the kit's models: the cell as the sizer gave it (8/2 µm units each over 150 kΩ of ``res_xhigh_po`` at 1.41 µm, a 4/0.5 µm ramp cascode, 2/0.5 µm output and reference cascodes, the lines 0.23 V above the gate line), the project's benches with the benches' stand-in bias, and a copy of the kit's resistor with the model card's temperature coefficient applied by hand, because ngspice 45 reads the same body resistance at −40 °C, 27 °C and 125 °C. The runs were scratch decks that are not committed, and the start-up leg, R_s, the real bias branches and an extracted layout were not run. After the review the study changed the resistor to ``res_high_po`` at 0.35 µm, which the poly resistor comparison of the same study recommends for matching and area, and whose temperature coefficient ngspice applies, and chose the 50 mV drop (10/2.5 µm units over 100 kΩ, 4/0.5 µm ramp cascode, lines 0.27 V above the gate line). The reviewer's figures are those of the ``res_xhigh_po`` variant. The table below gives the five findings, with the fix and the row or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The degenerated sink improves ``ramp_slope`` but does not close it: 1.74 % to 1.82 % at 125 °C and 1.17 % at tt_27 on the schematic. Along one ramp at ss_125 the capacitor's current falls 2.9 %, of which 0.53 % is the units' current as V_x falls 7.8 mV, 1.4 % is charge drawn on the sink side of the cascode, and 0.93 % is the ramp node's capacitance growing from 1.4 fF to 2.4 fF as the cascode nears triode. Cascodes from 2/0.5 µm to 12/0.5 µm, shifts from 0.20 V to 0.26 V and a 100 kΩ resistor gave 1.43 % to 4.12 %.
     - high
     - The row stays open with its best figure and its attempts. What is left sits at the ramp cascode, so a fix must act on its drain-side charge and on V_x, as a regulated cascode would.
     - The attempts table of the study's report, and ``rampbias:spec:ramp_slope`` in ``signoff/pending`` with the best figure.
   * - R27
     - ngspice drops the temperature coefficient of ``res_xhigh_po``. With the model card's tc1 = −2.47e-3 /K and tc2 = 2.7e-6 /K² applied by hand the resistor's drop is 88 mV at −40 °C and 59 mV at 125 °C, not 75 mV at both. The ramp cascode then has 0.084 V at 0.3 V at sf_m40, and ``ramp_slope`` at −40 °C moves from 0.93 % to 1.09 %. DC rows still pass (flatness 0.15 % to 0.39 %), and noise at ss_125 rises from 0.93 mV to 0.98 mV.
     - medium
     - The degeneration takes ``res_high_po``, whose temperature coefficient ngspice applies (+504 ppm/K simulated against +514 ppm/K on the card, poly resistor comparison of the study).
     - Fixed in the study's chosen sink. Every figure of the study's ``res_high_po`` candidates carries the coefficient. The plan's resistor rows for the reference (``plan:study:card_tc``) stay open.
   * - R28
     - The degenerated diode sets the gate line's pole. At fs_m40 with the coefficient applied it is 141 kΩ against 36 kΩ undegenerated, and the line's pole lies at 58 kHz to 77 kHz. Charged from 0 V by the 1 µA copy alone, the ramp current is within 1 % after 17.5 µs at fs_m40 and 14.0 µs at ss_125.
     - medium
     - After a 10 µs supply ramp only 3.6 time constants remain, so the start-up leg's precharge must leave the ramp current within 37 % of its final value for a 1 % settling criterion, or within 3.7 % for 0.1 %. The start-up bench is run with this cell at fs and ss, −40 °C and 125 °C.
     - Not built yet (``plan:cell:startup``, ``plan:bench:startup``).
   * - R29
     - The cascode lines sit at the gate line plus 0.23 V, up to 0.836 V at fs_m40 with the coefficient applied, which leaves 0.26 V below the 1.1 V supply for the low-voltage bias branches that drive them. The chosen sink's lines sit 0.27 V above a gate line that is 0.035 V lower (the study's headroom tables).
     - low
     - The bias branches are specified for a line at 0.84 V at 1.1 V.
     - Not built yet (``plan:bias_branches``).
   * - R30
     - Each resistor is 101.55 µm long. Fourteen of them with two end dummies take an estimated 3,200 µm² to 4,700 µm² at an assumed pitch, against about 1,950 µm² of capacitor and unit gate that the change removes. The chosen ``res_high_po`` of 0.35/99.54 µm has a footprint of about 86 µm² each by the kit's device generator (poly resistor comparison), about 1,200 µm² for fourteen.
     - low
     - Each resistor is folded into segments when the layout writer draws it.
     - Not built yet. Listed as ``plan:layout:sink_topology``.

The same runs found that the rest held. The resistor bodies add 7.4 fF at each end, and 10 fF more at every sink source moved ``ramp_slope`` by 0.01 point. The units sit at V_DS 0.099 V to 0.130 V at the bottom of the ramp over the 15 corners, and the reference cascode at 0.22 V to 0.40 V. ``compliance.sp`` gave an output share of at most 0.54 % and a line figure of at most 0.39 %/V at six corners. A fixed-seed Monte Carlo at tt, −40 °C gave a worst pair σ of 1.25 % over seeds 1 to 40 and 0.95 % to 1.06 % over 100 seeds, against 1.04 % by hand, and the resistor adds about 2 % to σ. The repeat error was 0.010 mV to 0.020 mV, and the branch currents and the supply current do not change.
