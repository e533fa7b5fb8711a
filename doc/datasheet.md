# garlowpass datasheet

This datasheet is typed out by doc/datasheet.py from the latest sign-off runs in build/signoff (signoff/garlowpass.toml ended PASS at 2026-12-25 14:54 UTC), from the model's record and from the plots in doc/. Each table names the run that made it.

## 1. Description

garlowpass is a trimmed fourth-order current-mode Butterworth low-pass filter with a 4.0 MHz corner, a SKY130 hard macro (sky130A) on one 1.8 V supply, for the anti-alias stage of a wearable ultrasound receive channel. Its two inductors are series lossy simulated floating inductors, each one minus-type DDCC with two resistors and a capacitor, coupled in one RLC ladder that a cascoded current follower closes at vmid. A 5-bit code scales every ladder resistor by the same factor, so the corner moves while Q holds. The tester chooses the code per die at 27 °C and 1.8 V from the AC response, and the die's fuses hold it. The trim register takes the stored code at every reset and power-up.

## 2. Block diagram

```
                     vmid                vmid
                      |                   |
                     C_A                 C_B
                      |                   |
 iin o-------+--------n1----[ SFI 1 ]-----n2----[ SFI 2 ]-----n3---->[ CF ]----o iout
 (Norton)    |             ddcc1 R1a R2a C1      ddcc2 R1b R2b C2      x at vmid
          20k||1p          ^                     ^                      cascoded z
             |             |                     |
            vmid       trimarray  <---- t[4:0] <---- trim register <---- rst_n sclk sdi le
                                                      |    ^                 sdo o
                                                      +----+---- stored[4:0] (fuses)
 iref o---> bias ---> ib to ddcc1, ddcc2, cf, midrail
            midrail buffer ---> vmid o
```

## 3. Pins

The macro's pins are listed below.

| Pin | Direction | Function |
|-----|-----------|----------|
| iin | input | signal current from the previous stage's Norton output |
| iout | output | signal current into the next stage's input, returned to vmid |
| vmid | output | mid-rail reference, vdd/2, return of source and load |
| iref | input | 10 µA bias reference current |
| rst_n | input | reset, active low; while low the strings take the stored code |
| sclk | input | serial clock of the trim port, up to 20 MHz |
| sdi | input | serial data in, taken on the rising edge of sclk |
| le | input | load enable, high for one rising edge of sclk |
| sdo | output | serial data out, the top bit of the frame |
| stored4 … stored0 | input | stored trim code, tied to the die's fuses or non-volatile store |
| vdd, vss | supply | supply and ground |

## 4. Operating conditions

The filter is specified under the conditions below.

| Condition | Value |
|-----------|-------|
| Supply vdd | 1.62 V to 1.98 V |
| Temperature | 0 °C to 85 °C |
| Input source | Norton current, 20 kΩ in parallel with 1 pF to vmid |
| Load | next stage's input, 1 kΩ in parallel with 2 pF to vmid |
| Reference current iref | 10 µA |
| Trim condition | 27 °C, 1.8 V |
| Serial clock sclk | at most 20 MHz |

## 5. Electrical characteristics

The table below gives the worst figure of each row at each corner, from `signoff run signoff/garlowpass.toml` (2026-12-25 14:54 UTC). Where a row is taken over supply and temperature or over mismatch samples, the corner's column holds the worst of them. The DDCCs and the current follower are simulated from their extracted layouts and the other cells from their schematics with estimated wire loads.

| Row | Parameter | Limit | tt | slow_cold | fast_hot | Unit | Source |
|-----|-----------|-------|------|------|------|------|--------|
| function_tt | Output over input of a 1 MHz, 20 uA tone, nominal code | -6 to 1 | -2.61 | – | – | dB | schematic, DDCC and CF extracted |
| function | 1 MHz tone passed over 16 MHz tone rejected, nominal code | ≥ 30 | 43.59 | 55.35 | 38.91 | dB | schematic, DDCC and CF extracted |
| f0_trimmed | Trimmed corner at 27 C and 1.8 V | 3.88 to 4.12 | 4.014 | 3.969 | 4.051 | MHz | schematic, DDCC and CF extracted |
| f0_held | Trimmed corner over supply and temperature, code held | 3.6 to 4.4 | 3.776 | 3.732 | 3.816 | MHz | schematic, DDCC and CF extracted |
| trim_range | Chosen code, two codes spare at each end | 2 to 29 | 13 | 6 | 23 |  | schematic, DDCC and CF extracted |
| ripple | Passband ripple to 2 MHz, trimmed code | ≤ 0.5 | 0.0899 | 0.285 | 0.0878 | dB | schematic, DDCC and CF extracted |
| attenuation_16m | Attenuation at 16 MHz, trimmed code | ≥ 40 | 43.38 | 65.94 | 40.96 | dB | schematic, DDCC and CF extracted |
| thd_1m | THD at 1 MHz, 20 uA peak input | ≤ -45 | -55.89 | -46.35 | -56.69 | dBc | schematic, DDCC and CF extracted |
| pm_ddcc | Phase margin of each DDCC X-follower loop | ≥ 50 | – | 69.07 | – | deg | schematic, DDCC and CF extracted |
| pm_cf | Phase margin of the current-follower input loop | ≥ 45 | 69.11 | 65.62 | 71.1 | deg | schematic, DDCC and CF extracted |
| pm_midrail | Phase margin of the mid-rail buffer | ≥ 45 | 61.09 | 58.71 | 61.95 | deg | schematic, DDCC and CF extracted |
| power | Supply power, idle, from a transient | ≤ 2 | 1.467 | – | – | mW | schematic, DDCC and CF extracted |
| noise (stretch) | Output noise current, 1 kHz to 4 MHz | ≤ 30 | 342.5 | 385.1 | 281 | nA | schematic, DDCC and CF extracted |
| f0_trimmed_mismatch (stretch) | Trimmed corner over the mismatch run | 3.88 to 4.12 | 3.951 | – | – | MHz | schematic, DDCC and CF extracted |
| model_agreement | Model's trimmed corner against the transistors | ≤ 2 | 0.1432 | 0.6128 | 0.5261 | % | model against schematic and extracted layout |
| logic_bench | Self-checking bench of the trim register | ≤ 0 | 0 | – | – |  | logic simulation |
| logic_reset | Outputs unknown after reset in Icarus | ≤ 0 | 0 | – | – |  | logic simulation |
| flow_setup | Worst setup slack, slow and fast corners, 5% derate | ≥ 0 | 7.355 | – | – | ns | routed standard cells |
| flow_hold | Worst hold slack, slow and fast corners, 5% derate | ≥ 0 | 0.2307 | – | – | ns | routed standard cells |
| flow_route | Routing and DRC violations after the stock flow | ≤ 0 | 0 | – | – |  | routed standard cells |

### 5.1 Passive crossings

The project's own rows at the passive crossings are listed below, from `signoff run signoff/crossings.toml` (2026-12-25 14:43 UTC, PASS).

| Row | Parameter | Limit | ss_low | ff_high | Unit | Source |
|-----|-----------|-------|------|------|------|--------|
| function_crossing | 1 MHz tone passed over 16 MHz tone rejected after power-up, nominal code, passives against transistors | ≥ 30 | 40.05 | 46.41 | dB | schematic, DDCC and CF extracted |
| pm_ddcc_crossing | Phase margin of each DDCC X-follower loop in the filter, passives against transistors | ≥ 45 | 49.88 | 79.25 | deg | schematic, DDCC and CF extracted |
| pm_cf_crossing | Phase margin of the current-follower input loop, passives against transistors | ≥ 45 | 75.15 | 68.39 | deg | schematic, DDCC and CF extracted |
| pm_midrail_crossing | Phase margin of the mid-rail buffer, passives against transistors | ≥ 45 | 63.58 | 60.77 | deg | schematic, DDCC and CF extracted |
| f0_trimmed_crossing | Trimmed corner at 27 C and 1.8 V, passives against transistors | 3.88 to 4.12 | 4.005 | 3.968 | MHz | schematic, DDCC and CF extracted |
| f0_held_crossing | Trimmed corner over supply and temperature, code held, passives against transistors | 3.6 to 4.4 | 3.814 | 3.747 | MHz | schematic, DDCC and CF extracted |
| trim_range_crossing | Chosen code, two codes spare at each end, passives against transistors | 2 to 29 | 24 | 6 |  | schematic, DDCC and CF extracted |
| ripple_crossing | Passband ripple to 2 MHz, trimmed code, passives against transistors | ≤ 0.5 | 0.0931 | 0.168 | dB | schematic, DDCC and CF extracted |
| attenuation_16m_crossing | Attenuation at 16 MHz, trimmed code, passives against transistors | ≥ 40 | 42.25 | 45.62 | dB | schematic, DDCC and CF extracted |
| trim_monotonic_crossing | Steps of f0 against code that go the wrong way, passives against transistors | ≤ 0 | 0 | 0 |  | schematic, DDCC and CF extracted |
| trim_step_low_crossing | Smallest step of f0 over the mean step, passives against transistors | ≥ 0.5 | 0.6662 | 0.6505 |  | schematic, DDCC and CF extracted |
| trim_step_high_crossing | Largest step of f0 over the mean step, passives against transistors | ≤ 1.5 | 1.342 | 1.396 |  | schematic, DDCC and CF extracted |

## 6. Trim

The tester applies a 4.0 MHz and a 200 kHz tone of 10 µA each with the die at 27 °C and 1.8 V, writes each code through the serial port, reads it back on sdo, and fits both output amplitudes over one period of the 200 kHz tone from 2.5 µs after the start, about 2 µs after the code is loaded. A ratio above −3.01 dB means the corner is high, so the code goes up. The search bisects over codes 0 to 31, measures code 0 or 31 only when its bracket reaches it, and keeps the nearer of the two codes that bracket the target, after five transients at a code inside the range. The chosen code is then stored in the die's fuses, and the register restores it at every reset and power-up.

Every string follows R = R_nom·(0.63 + 0.0275·code), so a higher code lowers the corner and code 13 is nominal. The table below gives the law's factor and the model's corner at each code at 27 °C and 1.8 V, from the model's record in doc/model.md (made by `make model`).

| Code | R / R_nom | tt (MHz) | slow_cold (MHz) | fast_hot (MHz) |
|------|-----------|------|------|------|
| 0 | 0.6300 | 6.111 | 4.902 | 7.803 |
| 1 | 0.6575 | 5.890 | 4.718 | 7.533 |
| 2 | 0.6850 | 5.678 | 4.542 | 7.280 |
| 3 | 0.7125 | 5.481 | 4.381 | 7.039 |
| 4 | 0.7400 | 5.294 | 4.227 | 6.809 |
| 5 | 0.7675 | 5.118 | 4.083 | 6.594 |
| 6 | 0.7950 | 4.950 | 3.945 | 6.387 |
| 7 | 0.8225 | 4.794 | 3.818 | 6.196 |
| 8 | 0.8500 | 4.643 | 3.696 | 6.006 |
| 9 | 0.8775 | 4.503 | 3.582 | 5.831 |
| 10 | 0.9050 | 4.369 | 3.473 | 5.664 |
| 11 | 0.9325 | 4.242 | 3.370 | 5.507 |
| 12 | 0.9600 | 4.121 | 3.273 | 5.352 |
| 13 | 0.9875 | 4.008 | 3.182 | 5.209 |
| 14 | 1.0150 | 3.899 | 3.094 | 5.071 |
| 15 | 1.0425 | 3.796 | 3.010 | 4.941 |
| 16 | 1.0700 | 3.696 | 2.937 | 4.801 |
| 17 | 1.0975 | 3.603 | 2.862 | 4.683 |
| 18 | 1.1250 | 3.513 | 2.790 | 4.569 |
| 19 | 1.1525 | 3.428 | 2.721 | 4.461 |
| 20 | 1.1800 | 3.347 | 2.656 | 4.356 |
| 21 | 1.2075 | 3.270 | 2.594 | 4.258 |
| 22 | 1.2350 | 3.195 | 2.534 | 4.162 |
| 23 | 1.2625 | 3.124 | 2.477 | 4.072 |
| 24 | 1.2900 | 3.056 | 2.423 | 3.983 |
| 25 | 1.3175 | 2.991 | 2.371 | 3.900 |
| 26 | 1.3450 | 2.928 | 2.321 | 3.819 |
| 27 | 1.3725 | 2.868 | 2.273 | 3.743 |
| 28 | 1.4000 | 2.810 | 2.227 | 3.667 |
| 29 | 1.4275 | 2.755 | 2.182 | 3.596 |
| 30 | 1.4550 | 2.702 | 2.139 | 3.527 |
| 31 | 1.4825 | 2.650 | 2.099 | 3.462 |

## 7. Typical curves

The trimmed response at each corner and the corner against code at tt come from transistor runs of doc/plots.py. The model's corner against code and its held corner over temperature come from `make model`.

![Trimmed response at each corner](response.png)

![Corner against code at tt, transistors](f0_code.png)

![Corner against code, model](model_code.png)

![Held corner against temperature, model](model_held.png)

## 8. Layout

The drawn core and the register's routed block are listed below.

| Block | Drawn by | Area (µm²) | Run |
|-------|----------|------------|-----|
| ddcc | layout/ddcc.tcl, Magic | 12116 | signoff/ddcc.toml, PASS |
| cf | layout/cf.tcl, Magic | 10209 | signoff/cf.toml, PASS |
| trim_register | flow/, stock OpenROAD flow, 80 cells | 3600 | flow bench of signoff/garlowpass.toml |

![Drawn DDCC](ddcc_layout.png)

![Drawn current follower](cf_layout.png)

## 9. Verification status

Each sign-off configuration's verdict in its latest run is listed below.

| Configuration | Verdict | Faults planted and caught |
|---------------|---------|---------------------------|
| signoff/ddcc.toml | PASS | none |
| signoff/cf.toml | PASS | cf_dummy_on_signal (pass) |
| signoff/crossings.toml | PASS | none |
| signoff/garlowpass.toml | PASS | trim_register_reversed_stored (pass), midrail_swapped_pair (pass), cf_copy_cascode_off (pass) |

Every row not met and every part of the specification still open stands in signoff/pending, listed below with its reason.

| Key | Reason |
|-----|--------|
| stretch_noise | the stretch row noise is printed by signoff and gates nothing: 281 nA to 385 nA over the three corners (worst at slow_cold) in signoff run signoff/garlowpass.toml, against at most 30 nA; the first cut read 42 nA to 55 nA. A per-device .noise of the noise bench at tt (342 nA) gives 311 nA to the first DDCC, 125 nA to the second and 31 nA to the current follower, and in each DDCC the NMOS mirror of the folded cascode (mirror_in and mirror_out, 8 um by 0.5 um at 34 uA) gives most of it, mainly flicker noise, ahead of the input tails. A longer mirror is the fix to try (its flicker current noise falls as 1/L squared at a fixed current); no attempt has been made yet |
| budget_ddcc_loop_gain | the X loop gain at 100 kHz is 338 (slow_cold) to 712 (ss with low passives) in the ddcc bench on the extracted DDCC, against at least 1000 (60 dB). Three attempts: the three-stage follower with one Miller capacitor (521 to 1025, Design failures, notes 24 to 26), Miller variants into the other folded node and starved stacks (no better, below 1000 at slow_cold), and the zero resistor of note 35, whose larger capacitor lowers the gain at 100 kHz. Rx at 100 kHz meets its 10 ohm at every condition (2.1 to 4.4 ohm) |
| budget_ddcc_beta_pole | the beta1 pole is 213 MHz at tt and 38.5 MHz at slow_cold in the ddcc bench on the extracted DDCC, against at least 300 MHz and 200 MHz; the X loop crosses at 22 MHz to 48 MHz inside the filter (stb bench). Its movement over supply and temperature has not been measured. Attempts: see budget_ddcc_loop_gain; the gamma pole meets 300 MHz everywhere |
| budget_ddcc_gamma | the DDCC's gamma at DC is 0.9932 at slow_cold and 0.9935 at ff, 85 C, 1.62 V in the ddcc bench on the extracted DDCC, against 1 +- 0.005; tt, ss and ff crossings meet it |
| budget_ddcc_copy | the DDCC's copy distortion is -50.7 dBc at slow_cold and -56.9 dBc at ss with low passives in the ddcc bench on the extracted DDCC, against at most -57 dBc; thd_1m of the filter is met at -46.4 dBc worst |
| budget_cf_zin | the current follower's input impedance is 195 to 255 ohm at 100 kHz over tt, slow_cold, ff at 85 C and 1.62 V and both passive crossings in the cf bench on the extracted cell, against at most 50 ohm to 16 MHz; the gain-node compensation that the loop margin needs lowers the loop gain above 10 MHz |
| budget_cf_gain | the current follower's gain is 0.9878 (slow_cold) to 0.9945 (ff with high passives) in the cf bench on the extracted cell, against 1 +- 0.5 % |
| budget_cf_zout | the current follower's z output resistance is 0.64 to 0.81 MOhm at 1 MHz in the cf bench on the extracted cell, against at least 1 MOhm |
| budget_midrail_zout | the mid-rail buffer's output impedance is 180 to 211 ohm at 20 MHz over the five conditions of doc/crossings.md in the midrail bench, against at most 100 ohm; its gain-node strips were shortened for loop margin (Design failures, note 14) |
| headroom_ddcc | DDCC devices hold less than 50 mV in 8 rows at slow_cold, 5 at fast_hot and 10 at ff, 85 C, 1.62 V; doc/headroom_ddcc.md lists each, and their reasons have not been analysed |
| headroom_cf | current-follower devices hold less than 50 mV in 6 rows at slow_cold and 4 each at fast_hot and ff, 85 C, 1.62 V; doc/headroom_cf.md lists each |
| headroom_bias | 5 bias devices hold less than 50 mV at each of the three headroom corners, all triode rail devices of self-cascode mirrors; doc/headroom_bias.md lists each |
| mc_tt_held | the mismatch record holds 9 of the 30 tt samples at one held end only: the run at 85 C with 1.62 V was stopped after 26 of its samples to fit the session, and the run at 0 C with 1.98 V kept 25; doc/mismatch.md marks each, and make mc runs both in full |
| budget_ddcc_x_band | the model bench finds the DDCC's X terminal inductive in the band: 0.45 + j98 ohm at 4 MHz at tt (about 3.9 uH), where the budget asks for Rx under 10 ohm; the model carries it as an inductance and still agrees with the transistors within 0.62 %. Not analysed or attempted |
| budget_cf_zin_band | the model bench fits the current follower's input impedance as 213 ohm at DC and 605 + j1061 ohm at 4 MHz at tt, beside budget_cf_zin's 195 to 255 ohm at 100 kHz; not attempted |
| ddcc_bench_beta_phase | bench/ddcc.sp reads each beta through 2 kohm at every y input with x loaded, so its beta phases mix in the X impedance and the coupling between inputs; the model bench's unloaded gains lead in the band (+0.5 to +1.1 deg at 4 MHz) where bench/ddcc.sp shows a lag. The ddcc bench's pole figures are not yet measured the model's way |
| model_midrail | the model holds vmid ideal; the mid-rail buffer's output impedance is not modelled. An ideal vmid moved the transistors' corner by +0.13 % and their 16 MHz attenuation by 1.2 dB at tt |
| trim_search_first_step | the tester's search measures the end codes only when its bracket reaches them, which saves two of seven transients a trim, so a reading at the first middle code (15) above code 0's, against the trim law, passes unseen; tests/test_trim.py keeps test_wrong_way_step_fails as an expected failure for it. The trim still ends on the bracketing codes, and the sweep bench's trim_monotonic row judges every step of every code at each corner |
