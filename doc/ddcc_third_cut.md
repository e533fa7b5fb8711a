# Third DDCC of garlowpass

## 1. Design

The third DDCC keeps the cell's ports (y1 y2 y3 x xs zn ib vdd vss), its place in the ladder and its three stages: two native input pairs into a folded cascode, a class-AB driver, and a push-pull X output whose current is copied to zn by replicas and cascoded mirrors. It changes the cell where the second DDCC set the output noise (281 nA to 385 nA against 30 nA), the output offset (±10.5 µA over the mismatch run) and the slow_cold margins. The second DDCC took 1.47 mW for the whole filter at tt, and the limit is 2 mW.

The second DDCC is summarised below, since the plan is stated against it.

| Item | Second DDCC at tt |
|------|-------------------|
| Input pairs | nfet_03v3_nvt, 10 µm / 0.9 µm, 13 µA a device, one tail a device, 38 kΩ res_high_po between the two sources of a pair |
| Pair transconductance | about 23 µS a pair with the degeneration, about 190 µS without |
| Folded stage | PMOS sources of 60 µA, PMOS cascodes, NMOS low-voltage cascode mirror 8 µm / 0.5 µm at 34 µA |
| Class-AB control | floating pair between pgate and ngate, PMOS stack of two diodes and NMOS stack of two low-Vt diodes (1.49 V at slow_cold) |
| X output | push 6 µm / 0.35 µm, pull 3 µm / 0.25 µm low-Vt, 19.4 µA quiescent, both cascoded |
| zn copy | replicas of both output devices and their cascodes, NMOS and PMOS cascoded mirrors |
| Compensation | 4.6 µm MIM Miller capacitor from ngate through 8 kΩ into fold_b |
| X loop | 22 MHz to 48 MHz crossing in the filter, 69° worst margin at slow_cold |
| Bias | one 10 µA current at ib, every gate voltage made locally |

## 2. Changes

### 2.1 Input pairs without degeneration

The 38 kΩ resistor between each pair's split tails is removed, so each pair's transconductance is set by its own current. The four pair devices together set a white floor of about 22.6 nV/√Hz at 13 µA a device (11.3 nV/√Hz a device), so the pairs run at about 20 µA a device, which brings the floor near 18 nV/√Hz. The devices stay nfet_03v3_nvt at L ≥ 0.6 µm for the input range at slow_cold, and are made as large in area as the y capacitance allows, for flicker noise.

An undegenerated pair at 13 µA loses half of its gm at 0.12 V of differential input. The largest y1 − y2 and y3 − xs of each DDCC inside the filter with a 20 µA peak input is therefore measured first, and the pairs are kept linear over it. A light degeneration of a few kΩ between split tails, or a higher pair Vov, is allowed where the THD needs it, and it is traded against the noise in the same run. The ddcc bench prints the copy distortion with a tone at that swing, and the filter's thd_1m is aimed at −50 dBc at slow_cold.

### 2.2 Constant-gm bias for the pair tails

Without the resistor the pairs' gm would follow mobility over temperature and the X loop's crossing would move with it. The tails therefore take their current from a constant-gm bias inside the cell: a β-multiplier of two nfet_03v3_nvt devices of the pairs' length with a 4:1 width ratio, a res_high_po source resistor and a PMOS mirror. The core runs in weak to moderate inversion, where gm·R_s is near ln 4 and not 2·(1 − 1/√4), so R_s is sized from the simulated gm·R_s of the core at tt, and the ddcc bench prints the tail current at every corner. The tail current is highest at ff and 85 °C (about +22 % on tt), and the folded sources are sized against that corner. The resistor is the same material as the ladder strings, so the loop's crossing moves with the ladder's resistors and not with temperature. The rest of the cell (cascode gates, folded sources, class-AB stacks, zn cascodes) stays on the 10 µA at ib.

The core is self-biased. It gets a start-up circuit of a weak long device that pulls the core's NMOS gate up while the PMOS mirror carries no current, and that is turned off by the core's own current once it runs, so that it draws nothing once the core runs. A start-up bench ramps the supply and ib together in 10 ns and in 100 µs at every locked corner and at ff, 85 °C, 1.62 V, and prints the time from the supply reaching its final value until the tail current and x are within 1 % and 1 mV of their final values. The limit is 2 µs, and the datasheet requires rst_n to stay low for at least that long after the supply is valid.

### 2.3 Folded stage at high Vdsat

Every current noise of the folded stage reaches the input through the pair's gm. The folded sources, the NMOS mirror and the tails therefore run at a Vdsat of 0.25 V to 0.35 V where slow_cold leaves room, with longer devices where the mirror pole allows it, and with the folded sources carrying no more than the tail current plus 30 % at the tail's highest corner. The NMOS mirror keeps its low-voltage cascodes.

### 2.4 Re-compensation

Without degeneration the X loop would cross near 450 MHz with 8° to 21° of margin. Both DDCCs are re-compensated with a Miller capacitor and zero resistor of the same form as today. The crossing is set by two budgets. A loop gain of 60 dB at 100 kHz needs a crossing of at least 85 MHz to 95 MHz at tt, and a β1 pole of 300 MHz needs a crossing near 190 MHz, because a two-pole loop with 45° to 70° of margin closes at about 1.5 times its crossing. The crossing is aimed at 100 MHz to 150 MHz at tt in the ddcc bench (x loaded by 1.5 kΩ and the wire estimate), with the output and gate poles above 2.5 times it. The β1 pole that this gives is measured, and where it stays under 300 MHz it is listed with its figure, since the trim removes its error at 27 °C and only its drift over supply and temperature moves the held corner. The margins must hold at tt, slow_cold and fast_hot in the ddcc bench and in the filter's stb bench (pm_ddcc ≥ 50° at slow_cold, pm_ddcc_crossing ≥ 45°, aimed at 55°) before any noise figure counts.

### 2.5 Class-AB loop that fits 1.62 V

The floating pair sits between pgate and ngate, so it has vdd − |Vgs_push| − Vgs_pull to work in, and the translinear stacks need the sum of an output device's and a floating device's Vgs. Both output devices are therefore low-Vt and in moderate inversion (gm/I of 12/V or more), which keeps |Vgs_push| + Vgs_pull under about 1.35 V at slow_cold. The NMOS stack of two low-Vt diodes is rebuilt so that its current source keeps at least 0.15 V at slow_cold, with devices sized for a low Vgs. The ddcc bench prints vdd − |Vgs_push| − Vgs_pull (at least 0.15 V at slow_cold) and the output quiescent current, which stays within ±30 % of its tt value at every locked corner and at both passive crossings.

### 2.6 Output devices and replicas for offset

The output devices and their replicas cannot run at a low gm/I, because the class-AB loop must fit 1.62 V (2.5). Their offset is cut by area instead: longer and wider devices at the same gm/I (about 12/V, where the second DDCC's pull device ran near 15/V), so that the threshold mismatch between a device and its replica falls with the square root of the area. Their gate capacitance at pgate and ngate is counted in the X loop and in the β and γ poles, and the area is taken only as far as the margin allows. Each output device and its replica are drawn common-centroid with dummies. The output offset over 30 mismatch samples at tt must stay within ±5 µA, aimed at ±2 µA.

### 2.7 zn copy noise and linearity

The zn copy is budgeted on its own (DDCC1's copy 10 nA and DDCC2's 12 nA of output noise, at 1.38 nA and 2.0 nA per pA/√Hz of copy current noise). The copy mirrors run at a high Vdsat and a quiescent current no larger than the ±40 µA swing needs, judged with the γ pole (≥ 300 MHz at tt, ≥ 200 MHz at slow_cold) and the copy distortion (≤ −57 dBc at 16 µA peak) in the same run.

## 3. Budgets

The DDCC's budgets at tt are kept from the architecture and are listed below with the second DDCC's figure.

| Budget | Target | Second DDCC |
|--------|--------|-------------|
| Supply current | 250 µA to 345 µA, more only where the filter stays within 1.8 mW | about 330 µA |
| X loop gain at 100 kHz | ≥ 60 dB | 338 to 712 |
| X loop crossing in the ddcc bench | 100 MHz to 150 MHz at tt | not measured in the block bench |
| Class-AB room, vdd − \|Vgs_push\| − Vgs_pull | ≥ 0.15 V at slow_cold | not measured |
| Rx at 100 kHz | ≤ 10 Ω | 2.1 Ω to 4.4 Ω |
| β1 pole | ≥ 300 MHz tt, ≥ 200 MHz slow_cold | 213 MHz, 38.5 MHz |
| γ at DC | 1 ± 0.5 % | 0.9932 worst |
| Copy distortion, 16 µA peak | ≤ −57 dBc | −50.7 dBc at slow_cold |
| x capacitance | ≤ 0.1 pF | met |
| zn output resistance | ≥ 1 MΩ | met at tt |
| DDCC1 input noise, band average | ≤ 20 nV/√Hz (the goal of 12 lies under the pairs' own floor) | about 370 |
| DDCC1 zn copy noise | 10 nA at the output | 23.5 nA undegenerated |
| DDCC2 zn copy noise | 12 nA at the output | 29.9 nA undegenerated |
| Output quiescent current | within ±30 % of tt | 12.4 µA at slow_cold against 19.4 µA |
| Output offset, 30 samples at tt | within ±5 µA | ±10.5 µA |

## 4. Verification

The ddcc bench prints the gains, poles, Rx, capacitances, loop gain, crossing and margin, copy distortion, supply current and output quiescent current at every corner. The noise bench prints the filter's output noise at the trimmed code, and a committed script types out the per-device noise table at tt and slow_cold with each block's total against its budget line. An offset bench prints the output's DC current at the nominal code from a supply ramp, and a project row holds it within ±5 µA at 30 samples at tt. The start-up bench of 2.2 carries a project row at every locked corner with both ramps, and the ddcc bench prints the pairs' largest differential input in the filter beside the copy distortion at that swing.

## 5. As built

The cell of netlist/ddcc.spice follows sections 2.1 to 2.3 with four departures. The folded sources copy the constant-gm core current instead of ib, because the tails rose 47 % from tt to fast_hot and starved sources that were fixed (Design failures, note 68). The Miller capacitor runs from s1 to ngate across the driver with a zero resistor in series, because a capacitor into fold_b large enough for the new crossing gave a feedforward path through the folded node (note 67). The class-AB stacks lost their cascoded sources for room at slow_cold (note 69). Each main pair has a degenerated range pair beside it, because two steered main pairs left x without control and made the first DDCC an astable multivibrator with the ladder after power-up (note 73).

The range pairs follow two rules. Each adds about 25 µS to the 340 µS of its main pair, so that the follower stays fast while the main pairs are steered, and the feedback pair's one (y3 against xs) carries twice the tail current of the input pair's one (y1 against y2), so that the steered pairs never cancel. range1_res is shorter than range2_res to make up for the two devices' different 1/gm, and β1 − β3 reads +0.006 % at tt, −0.22 % at slow_cold and +0.14 % at fast_hot on the schematic, and −0.03 % at 0 °C to +0.075 % at 85 °C at tt. The compensation was set on the extracted cell (note 75).

The sizes chosen are listed below, with the currents of the tt operating point on the schematic.

| Device | Type | W / L (µm) | Current at tt |
|--------|------|------------|---------------|
| pair1_y1 to pair2_xs | nfet_03v3_nvt | 20 / 0.9, 4 fingers | 20.4 µA, gm/Id 16.6 |
| tail1, tail2 | nfet_01v8 | 8 / 2, Vdsat 0.25 V | 40.7 µA |
| range1_y1, range1_y2 | nfet_03v3_nvt | 2 / 0.9 | 5.3 µA |
| range1_tail_a, range1_tail_b | nfet_01v8 | 1.05 / 2 | 5.3 µA |
| range1_res | res_high_po | 0.35 / 64.4 | about 60 kΩ |
| range2_y3, range2_xs | nfet_03v3_nvt | 2 / 0.9 | 10.6 µA |
| range2_tail_a, range2_tail_b | nfet_01v8 | 2.1 / 2 | 10.6 µA |
| range2_res | res_high_po | 0.35 / 74.6 | about 70 kΩ |
| cgm_unit, cgm_wide | nfet_03v3_nvt | 10 / 0.9 and 40 / 0.9 | 10.3 µA |
| cgm_res | res_high_po | 0.69 / 16 | gm·R of a pair device 2.72 |
| fold_source_a, fold_source_b | pfet_01v8 | 16.8 / 1, 14 fingers | 70 µA |
| fold_cas_a, fold_cas_b | pfet_01v8_lvt | 12 / 0.5 | 13 µA |
| mirror_in, mirror_out | nfet_01v8 | 4 / 1 | 13 µA |
| driver_source | pfet_01v8_lvt | 60 / 2 | 28 µA |
| float_p, float_n | pfet_01v8_lvt, nfet_01v8_lvt | 8 / 0.35 and 6 / 0.5 | 15.1 µA and 12.9 µA |
| out_p, copy_p | pfet_01v8_lvt | 8 / 0.35, 4 fingers | 23.8 µA, gm/Id 7.7 |
| out_n, copy_n | nfet_01v8_lvt | 4 / 0.4, 4 fingers | 23.8 µA, gm/Id 12.7 |
| nmirror_in, nmirror_out | nfet_01v8 | 4 / 1 | 23.9 µA |
| comp_miller | cap_mim_m3_1 | 15 / 15 | about 460 fF |
| comp_zero | res_high_po | 0.35 / 8 | about 8 kΩ |

The layout (layout/ddcc.tcl, doc/ddcc_layout.png) places the input pairs in common centroid with dummies, the range pairs and the constant-gm core in the same native row, and out_p with copy_p and out_n with copy_n in common centroid with a dummy at each end. Bias tracks lie between the tracks of the folded nodes, s1, x, ngate and pgate. `signoff run signoff/ddcc.toml` passes DRC, LVS and pm_x (80.4° at slow_cold on the extracted cell), and the cell measures 18,000 µm².

The ddcc bench figures on the extracted cell (signoff sim signoff/ddcc.toml ddcc) are listed below.

| Figure | tt | slow_cold | fast_hot | Budget |
|--------|----|-----------|----------|--------|
| Loop gain at 100 kHz | 701 | 421 | 929 | ≥ 1000 |
| Loop crossing (MHz) | 103 | 63 | 122 | 100 to 150 at tt |
| pm_x (°) | 58.9 | 80.4 | 49.6 | ≥ 50 at slow_cold |
| β1, β3 poles (MHz) | 227, 229 | 171, 170 | 254, 258 | ≥ 300 tt, ≥ 200 slow_cold |
| γ at DC | 0.99695 | 0.99374 | 1.00093 | 1 ± 0.005 |
| γ pole (MHz) | 303 | 259 | 334 | ≥ 300 tt, ≥ 200 slow_cold |
| Rx at 100 kHz (Ω) | 2.13 | 3.56 | 1.61 | ≤ 10 |
| x capacitance (fF) | 101.6 | 99.1 | 106.6 | ≤ 100 |
| zn resistance at 1 MHz (MΩ) | 4.23 | 6.66 | 2.57 | ≥ 1 |
| Copy distortion, 16 µA peak (dBc) | −54.8 | −47.1 | −62.3 | ≤ −57 |
| Supply current (µA) | 355 | 261 | 519 | 250 to 345 at tt |
| iq_out_ua | 23.8 | 16.7 | 32.6 | tt ± 30 % |
| classab_room_v | 0.633 | 0.335 | 0.973 | ≥ 0.15 at slow_cold |
| tail_ua | 40.5 | 27.2 | 68.4 | |

On the schematic the same bench reads a loop gain of 739, 467 and 956, pm_x of 78.2°, 98.7° and 76.4°, and γ of 0.99695, 0.99342 and 1.00103 at tt, slow_cold and fast_hot. Without the wiring the zero resistor sits below the crossing, and the β1 magnitude peaks so that the bench reads its pole at 435 MHz at tt and 47 MHz at slow_cold.

The filter's figures with the extracted DDCC and current follower, from a supply ramp, are listed below.

| Bench | tt | slow_cold | fast_hot | Limit |
|-------|----|-----------|----------|-------|
| stb pm_ddcc (°) | 68.9 | 76.3 | 62.4 | ≥ 50 at slow_cold, ≥ 45 |
| tran pass_1m_db (dB) | −2.64 | −2.98 | −2.34 | −6 to +1 at tt |
| tran selectivity_db (dB) | 49.5 | 54.6 | 42.8 | ≥ 30 |
| power supply_mw (mW) | 1.743 | 1.207 | 2.643 | ≤ 2 at tt |
| noise out_na_rms (nA) | 50.1 | 48.0 | not run | 30, stretch |

On the schematic the filter reads pm_ddcc of 92.6°, 99.0° and 88.1°, pass_1m_db of −2.65 dB, −2.99 dB and −2.34 dB, selectivity of 48.3 dB, 51.9 dB and 42.7 dB, 1.746 mW at tt, and 49.8 nA at tt and 47.7 nA at slow_cold. The offset bench reads −0.31 µA at tt, and −8.76 µA to +7.10 µA (σ 3.62 µA) over 30 mismatch samples at tt against ±5 µA, none of them oscillating (note 74). The start-up bench reads start_settle_us of 0.069 at tt, 0.109 at slow_cold and 0.046 at fast_hot for the 10 ns ramp, and 0 for the 100 µs ramp, on the schematic.

The misses are the loop gain at 100 kHz at every corner, the β poles, γ at slow_cold, the copy distortion at tt and slow_cold, the x capacitance on the extracted cell, the output quiescent current at fast_hot (+37 %), the supply current at tt, the output noise against the stretch row, and the output offset over mismatch. The extracted cell also holds a 20 MHz cycle at fast_hot after an overload of 300 µA for 1 µs at the input, which note 75 records and which is not analysed.

## 6. Changes after integration

Two changes followed once the cell ran in the filter with the follower's second cut, the new mid-rail buffer and the ladder refitted (C2 at 9.06 pF), and the figures of section 5 precede them. The class-AB stacks run a third stronger (stackp_sink 5.33 µm and stackn_source 6.67 µm, 7.3 µA and 6.6 µA at tt), because the filter's THD at slow_cold read −43.4 dBc with the output stage near class B (Design failures, note 76). The zero resistor is 6.5 µm instead of 8 µm, because the first DDCC's loop read 38.0° at ff with high passives (note 77). The figures of the cell as it stands are listed below, from the ddcc bench on the extracted cell before the zero resistor was shortened, and from the clean-clone CI of commit e39e36c for the filter.

| Figure | tt | slow_cold | fast_hot |
|--------|----|-----------|----------|
| Loop gain at 100 kHz | 817 | 504 | 1060 |
| β1 pole (MHz) | 250 | 201 | 275 |
| γ at DC | 0.9929 | 0.9898 | 0.9980 |
| Copy distortion, 16 µA peak (dBc) | −57.9 | −52.7 | −63.4 |
| Output quiescent current (µA) | 34.4 | 24.5 | 44.8 |
| Supply current (µA) | 401 | 294 | 573 |
| x capacitance (fF) | 106 | 101 | 117 |
| Filter thd_1m (dBc), CI | −54.3 | −46.5 | −62.1 |
| Filter pm_ddcc (°), CI | | 70.7 | |
| Filter output noise (nA), CI | 44.4 | 43.4 | 45.6 |
| Filter power (mW), CI | 1.91 | | |

The misses stand in signoff/pending with these figures.
