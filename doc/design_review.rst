==========================
garlowpass design review
==========================

1. Scope
========

This table carries the findings of the plan's design review, R1 to R12, the
three cases of the second review of the plan, S1 to S3, the review of the
first transistor cut, V1 to V8, and the review of the plan of the DDCC's
second X follower, X1 to X6. Each row gives the
failing case in short, its severity, the fix taken here or the reason for none,
and the test or run of this project that covers it. A run named here is a bench
of a sign-off configuration, run with ``signoff sim`` or inside
``signoff run``.

2. Findings of the plan's review
================================

The twelve findings below come from the plan's review in its first section.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 30 29

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered here by
   * - R1
     - DDCC gains budgeted at 1 MHz. A β or γ pole at 100 MHz moves the
       untrimmed corner by −16 % and costs attenuation at 16 MHz.
     - Serious
     - Poles held at 300 MHz or more at tt and 200 MHz or more at slow_cold.
       The ladder capacitors were refitted on the measured blocks by
       netlist/ladder_fit.py, and tt trims to code 13.
     - The ddcc bench's pole figures at every corner, the trim bench's code
       at tt, and the attenuation_16m and trim_range rows.
   * - R2
     - Capacitance at x and inside the R1 strings is copied to zn and costs
       attenuation and corner.
     - Serious
     - At most 0.1 pF on each x. The plan's order, least significant segment
       first from the ladder node, was replaced: the fixed part of every string
       is split over both ends, so no switch touches x or a ladder node
       (design failures, note 15).
     - The ddcc bench's cx_ff, the attenuation_16m row, and the sweep bench's
       attenuation at codes 2 and 29.
   * - R3
     - Trim polarity contradicted itself, so a bisection to the stated law
       ended at code 31.
     - Serious
     - A set bit inserts its segment, the drivers invert, and a ratio above
       −3.01 dB raises the code.
     - tests/test_trim.py, a plant of each polarity, and the f0_trimmed row.
   * - R4
     - Switches at 5 % of each segment were millimetre-wide, and f0 against
       code became a sawtooth.
     - Serious
     - The plan's equal ratios of 15 % still gave wrong-way steps, and equal
       switches of 6 % of R_nom broke the major carry at the passive
       crossings. Each clear bit now closes a switch and a series resistor
       across its segment, with the switch's share of the steps running 1, 1,
       2, 4, 8 from bit 0 up, bit 0 at the ladder node and the fixed part at
       x (design failures, notes 15, 16 and 21 to 23).
     - The trimarray bench at every corner and at both passive crossings of
       signoff/crossings.toml (each string's smallest and largest step ratio
       and its wrong-way steps), and the sweep bench, f0 over codes 0 to 31,
       which reads 0.68 to 1.38 of the mean step at tt, slow_cold and ff
       with the high passive corners. The sweep has not been run at fast_hot
       or at ss with the low passive corners since.
   * - R5
     - The trim range missed the slow corner with the old law.
     - Serious
     - The law R = R_nom·(0.63 + 0.0275·code) and the refit of the ladder.
     - The trim_range and f0_trimmed rows at every corner.
   * - R6
     - Current-copy distortion did not fit −45 dBc.
     - Serious
     - Each copy held near 0.15 % at 16 µA peak.
     - The copy_thd_dbc figures of the ddcc and cf benches, and the thd_1m
       row at the tester's code (S2).
   * - R7
     - The function row had no loss budget and the −3 dB reference was
       undefined.
     - Serious
     - function_tt was locked at −6 dB to +1 dB, and f0, ripple and
       attenuation are taken from the 200 kHz level.
     - The function_tt row, and trim/measure.py with its pytest cases.
   * - R8
     - model_agreement compared two independently quantised trims.
     - Serious
     - f0_error_pct compares both at the transistor trim's code.
     - Waits for the model, which is not built. The model_agreement row stands
       in signoff/pending.
   * - R9
     - Held-drift budget short by the resistors' second-order coefficient and
       the switches' 39 % rise in on-resistance.
     - Margin
     - The budget was rebuilt at code 6, 85 °C and 1.62 V (S3).
     - The f0_held row over supply and temperature, which misses and stands
       in signoff/pending.
   * - R10
     - A code change injects charge into the ladder.
     - Margin
     - The code changes only while the tester trims, and the tester's 3 µs of
       settling exceeds the recovery.
     - The codestep bench, which prints the glitch and the recovery time after
       a step from code 13 to code 12.
   * - R11
     - Native input pairs at minimum length lose the swing at slow_cold.
     - Margin
     - L = 0.9 µm on the DDCC's native pairs, and a headroom table as each
       block's first step.
     - The headroom tables in doc/, made by doc/headroom.py, and the
       function row at slow_cold.
   * - R12
     - Slips in the plan's arithmetic.
     - Cosmetic
     - Corrected in the plan. No circuit depends on them.
     - None needed.

3. Cases of the second review
=============================

The three cases below were found by reading the plan. Each was checked here
with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 30 29

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered here by
   * - S1
     - The trim register is volatile and resets to code 13, so a trimmed die
       loses its corner at every power-up.
     - Serious
     - The register (rtl/trim_register.sv) takes the code on five
       stored-code inputs, tied to the die's fuses, at every reset, and
       the strings follow them for as long as rst_n is low.
       A code written through the serial port holds until the next reset.
     - The logic_bench row, whose bench resets with stored codes 0, 6, 13,
       25 and 31 and compares the model's tone ratio with the same code
       written through the port, the Icarus reset test over all 32 stored
       codes (logic_reset, and its wrong codes in logic.failures), the tran
       bench's loaded_code after the supply ramp, and the planted fault
       trim_register_reversed_stored.
   * - S2
     - THD was taken at code 13, which trimmed corner dies do not use.
     - Serious
     - The thd bench is now a command, trim/thd.py, that runs the tester's
       trim at 27 °C and 1.8 V and then the 1 MHz tone at the chosen code.
     - The thd_1m row at every corner, which prints the code it used.
   * - S3
     - The held-corner budget left out the switches' supply drift and the low
       codes, and f0_held judged the residual that occurred.
     - Serious
     - The trim bench now judges the held corner on a die trimmed 2 % off, on
       the side the drift runs. The switch share was set from runs at code 6,
       85 °C and 1.62 V, where the switches add about −2 % against ideal
       switches. The largest drift comes from the DDCC at 85 °C (design
       failures, note 19).
     - The f0_held row and tests/test_trim.py. The row misses and stands in
       signoff/pending.

4. Review of the first transistor cut
=====================================

The eight cases below were found by running the landed first cut on the
schematic, at the locked corners and at the specification's crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 30 29

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered here by
   * - V1
     - The DDCC's X follower had 34 dB of loop gain at 100 kHz, with β of
       0.959 to 0.982 and Rx of 29 Ω to 65 Ω over supply and temperature.
       The held corner moved by up to −12.6 %.
     - Serious
     - A three-stage X follower (doc/x_follower.md), reviewed as X1 to X6
       below before it was built, and a refit of the ladder. f0_held is met
       at every locked corner, 3.732 MHz at worst, and at the passive
       crossings, 3.747 MHz. The loop gain at 100 kHz (338 to 712) and the
       β1 pole (213 MHz at tt, 38.5 MHz at slow_cold) still miss their
       budgets and stand in signoff/pending.
     - The ddcc bench's loop gain, Rx and pole figures at every corner and
       crossing, the f0_held row, and the crossings configuration.
   * - V2
     - The DDCC's bias copies sat at other drain voltages than their diode,
       so its currents ran 30 % to 55 % above their comments and spread
       3 to 1 over the corners.
     - Serious
     - Cascoded diode and cascoded copies with matched drain voltages, and
       comments that give the operating point.
     - The headroom tables at three corners and the ddcc bench's supply
       current.
   * - V3
     - Trim steps at the major carry went flat or the wrong way at a passive
       crossing, because four switches change state at once.
     - Serious
     - Each clear bit closes a switch behind a series resistor, so the
       switches' share cancels at every carry (Design failures, notes 21
       to 23).
     - The trim_monotonic, trim_step_low and trim_step_high rows on the
       sweep bench, at the three locked corners and at both passive
       crossings.
   * - V4
     - Ladder and decoupling capacitors of up to 128.8 µm could not be
       drawn by the kit's generator.
     - Moderate
     - The four ladder capacitors share one drawn array of one 16.24 µm
       unit, every bottom plate on the low-impedance side, and the mid-rail
       decoupling is 30 units of its own. netlist/ladder_fit.py fits the
       ladder on transistors with the array extracted and chooses the unit
       counts and the one unit side.
     - Every whole-filter row, and ratio_error of signoff/capacitors.toml.
   * - V5
     - The specification's crossings had not been run.
     - Serious
     - The crossings were run once outside CI, and their failing cases are
       kept as rows of signoff/crossings.toml.
     - doc/crossings.md and the rows of signoff/crossings.toml.
   * - V6
     - Power-up was shown at tt only.
     - Moderate
     - The tran bench starts from a 2 µs supply ramp with the tone applied.
     - The function and function_tt rows.
   * - V7
     - A zn mirror cascode was in triode at the fast corners, so γ read
       1.025 at fast_hot.
     - Serious
     - The zn mirrors have a cascode bias of their own.
     - The ddcc bench's gamma_dc at every corner and the headroom tables.
   * - V8
     - Headroom and block budgets were read at slow_cold only.
     - Moderate
     - doc/headroom.py writes every block's table at slow_cold, fast_hot
       and ff at 85 °C with 1.62 V, and every missed budget is listed in
       signoff/pending.
     - The headroom tables and the pending list.

5. Review of the second X follower
==================================

The plan of the three-stage X follower was reviewed before it was built by
a reviewer who had only the specification and the plan. The reviewer ran
single kit devices and a linear model of the loop in ngspice, with sizes of
its own, and computed the rest. The plan adopted every fix below before the
cell was built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 30 29

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered here by
   * - X1
     - With the output stage outside a plain Miller loop, the crossing
       followed the load at x. No single Cc gave 50° at the highest load
       and 60 dB of loop gain at the lowest.
     - Serious
     - Nested Miller compensation with the outer capacitor fed into the
       mirror-side folded node, so the crossing is gm1/(2π·Cc1).
     - The stb bench in the filter and the ddcc bench's margin at every
       corner.
   * - X2
     - The phase budget left out the folded nodes, the long mirror and s1,
       and dropped to 40° at tt and 0 °C in the reviewer's model.
     - Moderate
     - Mirror at L = 0.5 µm, and no series resistor to size.
     - The ddcc bench's pm_x_deg at every corner and crossing.
   * - X3
     - The bare native pair's gm falls about 37 % from 0 °C to 85 °C, so
       the crossing and the β poles moved ±25 %.
     - Moderate
     - Each pair is degenerated by a resistor between its two sources, with
       a tail under each source.
     - The ddcc bench's pole figures at tt and at its crossings.
   * - X4
     - A folded node takes both pairs' drains and could be asked for 50 µA
       against a 40 µA source in overload, so the branch starves.
     - Moderate
     - Folded sources of 60 µA.
     - The DDCC start-up run with the inputs stepped and x precharged.
   * - X5
     - With the load-dependent crossing, the loop gain at the lowest-resistance
       code fell to 57 dB at fast_hot.
     - Margin
     - Removed with X1.
     - The ddcc bench's loop gain at every corner and crossing.
   * - X6
     - The right-half-plane zero was placed at the wrong corner.
     - Cosmetic
     - No series resistor remains after X1.
     - None needed.

7. Review of the third DDCC's plan
==================================

The plan of the third DDCC (doc/ddcc_third_cut.md, before its fixes) was
reviewed before it was built by a reviewer who had only the specification
and the plan. The reviewer ran 21 ngspice runs of single kit devices, a
native pair, a constant-gm core and a two-pair loop closed by an ideal
integrator, at tt, 27 °C, 1.8 V and at ss, 0 °C, 1.62 V, and computed the
rest. Offset over mismatch was not simulated. The plan adopted every fix
below before the cell was built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 30 29

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered here by
   * - D1
     - An undegenerated native pair at 13 µA loses half of its gm at
       0.12 V of differential input. In the two-pair loop, x distorted by
       1.40 % at tt and 1.67 % at slow_cold with 0.2 V on one input.
     - Serious
     - The pairs' largest differential input in the filter is measured
       first, and the pairs are kept linear over it, with light
       degeneration or a higher Vov where the THD needs it.
     - The thd_1m row at every corner and crossing, and the ddcc bench's
       copy distortion.
   * - D2
     - Output devices at gm/I of 7 leave the floating pair −0.47 V (regular
       push device) or +0.025 V (low-Vt) at slow_cold, and the NMOS stack
       cannot fit 1.1 V.
     - Serious
     - Both output devices low-Vt and at gm/I of about 12, the offset cut by
       area and common-centroid drawing, and the class-AB room printed.
     - The ddcc bench's classab_room_v and iq_out_ua at every corner.
   * - D3
     - A loop that crosses at 60 MHz to 100 MHz closes β1 at 90 MHz to
       162 MHz, against 300 MHz, and has 56 dB to 62 dB of gain at 100 kHz.
       No crossing in the window met both budgets.
     - Serious
     - Crossing aimed at 100 MHz to 150 MHz at tt, the β1 pole measured and
       listed where it stays under 300 MHz.
     - The ddcc bench's loop gain, crossing and β poles, and the pending
       list.
   * - D4
     - The four pair devices at 13 µA give 22.6 nV/√Hz white, 26 to 28
       nV/√Hz over the band, against the 20 nV/√Hz line.
     - Moderate
     - Pairs at about 20 µA a device, folded stage at high Vdsat.
     - The noise row at every corner and doc/noise.md.
   * - D5
     - The start-up acceptance named no limit.
     - Minor
     - Settled within 2 µs of a valid supply, with both ramps.
     - The start-up row.
   * - D6
     - The core runs in weak to moderate inversion, where gm·R is near
       ln 4, so the plan's formula set gm 30 % to 39 % high. The tail's
       highest corner is ff at 85 °C, not ss.
     - Minor
     - R sized from the simulated core, folded sources sized at ff and
       85 °C.
     - The ddcc bench's tail current at every corner.

8. Review of the drawn core, the model and the register
=======================================================

The findings W1 to W10 of the review of the drawn core, the model and the
register, and P1 to P5 of the review of the plan for the third DDCC and the
drawn macro, are listed below with the repair made here and the run that
covers each. W11 to W13 belong to the datasheet, which is not built yet,
and their row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 30 29

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered here by
   * - W1
     - The pairs' 38 kΩ degeneration set the output noise at 281 nA to
       385 nA.
     - Serious
     - Third DDCC with undegenerated pairs at 20 µA a device on a
       constant-gm bias. The output noise is about 44 nA. The stretch row is
       still missed and stands in signoff/pending.
     - The noise row at every corner, at the trimmed code, and
       doc/noise.md from doc/noise_table.py.
   * - W2
     - The output offset reached ±10 µA over the mismatch run.
     - Serious
     - A row of ±5 µA over 30 samples at tt on the offset bench. It is
       missed (σ 3.6 µA) after three recorded attempts (design failures,
       note 74) and stands in signoff/pending.
     - output_offset in signoff/garlowpass.toml.
   * - W3
     - The class-AB loop ran out of headroom at slow_cold.
     - Serious
     - Low-Vt output devices at gm/I near 12 and stacks without cascoded
       sources. The class-AB room is 0.26 V at slow_cold. The quiescent
       current reaches +30.2 % at fast_hot, listed in pending.
     - The ddcc bench's classab_room_v and iq_out_ua at every corner.
   * - W4
     - The follower's loop crossed at 4.2 MHz, so the ladder's second
       inductor was mostly the follower.
     - Serious
     - The follower's second cut crosses at 56 MHz to 90 MHz in the filter.
       Its input is 13.5 Ω to 35 Ω and 3.1 µH to 5.3 µH at 4 MHz, and the
       ladder was refitted with C2 at 9.06 pF.
     - The cf bench's cf_zin_4m_ohm, cf_lin_4m_uh and crossing, and the
       attenuation_16m row.
   * - W5
     - Device comments disagreed with the operating point.
     - Minor
     - The third DDCC's and the follower's comments give the tt operating
       point of the cell as drawn.
     - doc/headroom_ddcc.md and doc/headroom_cf.md.
   * - W6
     - Benches copied each other's simulations.
     - Serious
     - The run store is removed. Runs away from the trim condition bracket
       the target by the small-signal bisection and let the tone pair
       choose between the two codes.
     - trim_code_agreement and trim_code_agreement_crossing, and
       tests/test_trim.py.
   * - W7
     - No planted fault moved a figure of the model.
     - Serious
     - trimarray_r2a_digit, a digit of the first R2 string typed wrong,
       moves the model's corner at the nominal code from 4.03 MHz to
       4.21 MHz. cf_copy_cascode_off's comment now says what it does.
     - model_nominal_tt and the fault entry in signoff/garlowpass.toml.
   * - W8
     - THD, pass level, selectivity, phase margin and the sweep's steps had
       no known-answer test.
     - Serious
     - Each measure moved into trim/measure.py, run by trim/post.py and
       trim/thd.py.
     - tests/test_figures.py, tests/test_sweep.py and tests/test_thd.py,
       each seen to fail on the three named slips.
   * - W9
     - The flow's electrical violations were not counted.
     - Moderate
     - Max slew, capacitance and fanout counts added to route_violations,
       a missing key fails.
     - tests/test_flow.py with its two new cases.
   * - W10
     - The noise row ran at code 13 and lost the closed switches.
     - Moderate
     - The noise bench runs at the trimmed code and counts each closed
       switch's channel noise from its conductance and its branch.
     - tests/test_noise.py and the noise row.
   * - P1
     - The noise budget left out the current copies.
     - Serious
     - Each copy has its own line in doc/noise.md.
     - doc/noise.md and the ddcc bench's γ pole.
   * - P2
     - Removing the degeneration moved the X loop's crossing tenfold.
     - Serious
     - Re-compensated on the extracted cell with a 15 µm Miller capacitor
       and an 8 µm zero resistor.
     - pm_ddcc, pm_ddcc_crossing and the ddcc bench's pm_x_deg.
   * - P3
     - Output devices sized for offset broke the loop.
     - Serious
     - The area is taken only as far as the margin allows, and the offset
       row is listed as missed.
     - output_offset and pm_ddcc.
   * - P4
     - A constant-gm bias is self-biased and had no start-up.
     - Serious
     - A start-up injector that turns off once the core runs.
     - ddcc_startup and ddcc_startup_low_supply, with 10 ns and 100 µs
       ramps at every corner.
   * - P5
     - The macro's area estimate left out the dummy rings.
     - Moderate
     - The four ladder capacitors share one array of 108 units of one
       MIM size, common centroid, with one ring of narrow dummies, in
       58,878 µm². The macro measures 912.7 µm by 287.9 µm, 0.263 mm²,
       over the plan's estimate, because the leaf cells' outlines alone
       take 0.173 mm²; signoff/pending keeps the estimate open.
     - garlowpass.area_um2 of signoff/macro.toml and capacitors.area_um2
       of signoff/capacitors.toml.
   * - W14
     - The hard macro had no layout.
     - Moderate
     - Every leaf is drawn and signed off in its own configuration, and
       layout/garlowpass.tcl assembles them with the routed register,
       routes the top-level nets, writes the LEF and is signed off whole
       in signoff/macro.toml.
     - DRC, LVS, LEF and the rows macro_function_tt and
       macro_selectivity_tt of signoff/macro.toml on the extracted macro,
       and its faults macro_pin_swapped and macro_plate_swapped.
   * - W11 to W13
     - The datasheet, rst_n at power-up, and records against runs.
     - Moderate
     - W11 and W13 are not built. For W12 the README and the datasheet
       require rst_n low after every power-up until vdd is valid, and the
       harness holds it low for 2 µs after a supply ramp. The rest of W12
       and the internal power-on reset are not built.
     - None yet for W11 and W13.
