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

Each pair's split tails are merged into one tail and the 38 kΩ resistor is removed, so each pair's transconductance is set by its own current. At 13 µA a device in moderate inversion the pair gives about 190 µS, and the pair's own white noise is about 11 nV/√Hz. The devices stay nfet_03v3_nvt at L ≥ 0.6 µm for the input range at slow_cold, and are made as large in area as the y capacitance allows, for flicker noise.

### 2.2 Constant-gm bias for the pair tails

Without the resistor the pairs' gm would follow mobility over temperature and the X loop's crossing would move with it. The tails therefore take their current from a constant-gm bias inside the cell: a β-multiplier of two nfet_03v3_nvt devices of the pairs' length with a 4:1 width ratio, a res_high_po source resistor and a PMOS mirror, which sets gm to about 2·(1 − 1/√4)/R_s in the core and, by current density, in the pairs. The resistor is the same material as the ladder strings, so the loop's crossing moves with the ladder's resistors and not with temperature. The rest of the cell (cascode gates, folded sources, class-AB stacks, zn cascodes) stays on the 10 µA at ib.

The core is self-biased. It gets a start-up circuit of a weak long device that pulls the core's NMOS gate up while the PMOS mirror carries no current, and that is turned off by the core's own current once it runs. A start-up bench ramps the supply in 10 ns and in 100 µs at every locked corner and at ss, 0 °C, 1.62 V and ff, 85 °C, 1.62 V, and prints the time from a valid supply until the tail current and x are within 1 % and 1 mV of their final values. This time must be shorter than the rst_n low time that the datasheet requires after the supply is valid.

### 2.3 Folded stage at high Vdsat

Every current noise of the folded stage reaches the input through the pair's gm. The folded sources, the NMOS mirror and the tails therefore run at a Vdsat of 0.25 V to 0.35 V where slow_cold leaves room, with longer devices where the mirror pole allows it, and with the folded sources carrying no more than the tail current plus 30 % at the tail's highest corner. The NMOS mirror keeps its low-voltage cascodes.

### 2.4 Re-compensation

Without degeneration the X loop would cross near 450 MHz with 8° to 21° of margin. Both DDCCs are re-compensated to a crossing of 60 MHz to 100 MHz at tt in the ddcc bench (x loaded by 1.5 kΩ and the wire estimate), with a Miller capacitor and zero resistor of the same form as today. The crossing is above the β-pole budget (300 MHz at tt for the closed-loop β, which sits near the crossing of a loop with enough margin, so β1's −3 dB point is checked in the same run) and below the output poles. The margins must hold at tt, slow_cold and fast_hot in the ddcc bench and in the filter's stb bench (pm_ddcc ≥ 50° at slow_cold, pm_ddcc_crossing ≥ 45°, aimed at 55°) before any noise figure counts.

### 2.5 Class-AB loop that fits 1.62 V

The NMOS translinear stack of two low-Vt diodes is replaced by one diode and a source follower of the floating NMOS's replica, or by stacking a single low-Vt diode under a replica of width chosen so that the stack needs no more than 1.1 V at slow_cold. The output quiescent current stays within ±30 % of its tt value at every locked corner and at both passive crossings, and the ddcc bench prints it.

### 2.6 Output devices and replicas for offset

The output devices and their replicas run at a Vdsat of about 0.2 V (gm/I near 7/V, where the second DDCC ran near 20/V), with L of 0.5 µm or more, so that a threshold mismatch gives less current. Their gate capacitance at pgate and ngate is counted in the X loop and in the β and γ poles. Each output device and its replica are drawn common-centroid with dummies. The output offset over 30 mismatch samples at tt must stay within ±5 µA, aimed at ±2 µA.

### 2.7 zn copy noise and linearity

The zn copy is budgeted on its own (DDCC1's copy 10 nA and DDCC2's 12 nA of output noise, at 1.38 nA and 2.0 nA per pA/√Hz of copy current noise). The copy mirrors run at a high Vdsat and a quiescent current no larger than the ±40 µA swing needs, judged with the γ pole (≥ 300 MHz at tt, ≥ 200 MHz at slow_cold) and the copy distortion (≤ −57 dBc at 16 µA peak) in the same run.

## 3. Budgets

The DDCC's budgets at tt are kept from the architecture and are listed below with the second DDCC's figure.

| Budget | Target | Second DDCC |
|--------|--------|-------------|
| Supply current | 250 µA to 345 µA | about 330 µA |
| X loop gain at 100 kHz | ≥ 60 dB | 338 to 712 |
| Rx at 100 kHz | ≤ 10 Ω | 2.1 Ω to 4.4 Ω |
| β1 pole | ≥ 300 MHz tt, ≥ 200 MHz slow_cold | 213 MHz, 38.5 MHz |
| γ at DC | 1 ± 0.5 % | 0.9932 worst |
| Copy distortion, 16 µA peak | ≤ −57 dBc | −50.7 dBc at slow_cold |
| x capacitance | ≤ 0.1 pF | met |
| zn output resistance | ≥ 1 MΩ | met at tt |
| DDCC1 input noise, band average | ≤ 20 nV/√Hz (goal 12) | about 370 |
| DDCC1 zn copy noise | 10 nA at the output | 23.5 nA undegenerated |
| DDCC2 zn copy noise | 12 nA at the output | 29.9 nA undegenerated |
| Output quiescent current | within ±30 % of tt | 12.4 µA at slow_cold against 19.4 µA |
| Output offset, 30 samples at tt | within ±5 µA | ±10.5 µA |

## 4. Verification

The ddcc bench prints the gains, poles, Rx, capacitances, loop gain, crossing and margin, copy distortion, supply current and output quiescent current at every corner. The noise bench prints the filter's output noise at the trimmed code, and a committed script types out the per-device noise table at tt and slow_cold with each block's total against its budget line. An offset bench prints the output's DC current at the nominal code from a supply ramp, and a project row holds it within ±5 µA at 30 samples at tt. The start-up bench of 2.2 carries a project row at every locked corner with both ramps.
