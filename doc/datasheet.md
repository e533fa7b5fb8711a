# garlowpass datasheet

This datasheet is typed out by doc/datasheet.py from the latest sign-off runs in build/signoff (signoff/garlowpass.toml ended OPEN at 2026-12-25 23:59 UTC), from the model's record and from the plots in doc/. Each table names the run that made it.

## 1. Description

garlowpass is a trimmed fourth-order current-mode Butterworth low-pass filter with a 4.0 MHz corner, a SKY130 hard macro (sky130A) on one 1.8 V supply, for the anti-alias stage of a wearable ultrasound receive channel. Its two inductors are series lossy simulated floating inductors, each one minus-type DDCC with two resistors and a capacitor, coupled in one RLC ladder that a cascoded current follower closes at vmid. A 5-bit code scales every ladder resistor by the same factor, so the corner moves while Q holds. The tester chooses the code per die at 27 °C and 1.8 V from the AC response, and the die's fuses hold it. The trim register takes the stored code at every reset.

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
| rst_n | input | reset, active low, asserted after every power-up; while low the strings take the stored code |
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
| Reset rst_n | low after every power-up until vdd is within its range (the testbenches release it 2 µs after the supply ramp) |

The register has no power-on reset, and its flops come up in any state with the supply. A power-up with rst_n held high can therefore leave the trim strings at any code until the next reset.

## 5. Electrical characteristics

The table below gives the worst figure of each row at each corner, from `signoff run signoff/garlowpass.toml` (2026-12-25 23:59 UTC). Where a row is taken over supply and temperature or over mismatch samples, the corner's column holds the worst of them. Every leaf cell is simulated from its extracted layout, with the macro's top-level routes as wire-load estimates and the register as XSPICE gates.

| Row | Parameter | Limit | tt | slow_cold | fast_hot | Unit | Source |
|-----|-----------|-------|------|------|------|------|--------|
| function_tt | Output over input of a 1 MHz, 20 uA tone, nominal code | -6 to 1 | -2.67 | – | – | dB | leaf cells extracted, routes estimated |
| function | 1 MHz tone passed over 16 MHz tone rejected, nominal code | ≥ 30 | 48.66 | 56.56 | 41.56 | dB | leaf cells extracted, routes estimated |
| f0_trimmed | Trimmed corner at 27 C and 1.8 V | 3.88 to 4.12 | 4.008 | 3.989 | 4.02 | MHz | leaf cells extracted, routes estimated |
| f0_held | Trimmed corner over supply and temperature, code held | 3.6 to 4.4 | 3.775 | 3.737 | 3.81 | MHz | leaf cells extracted, routes estimated |
| trim_range | Chosen code, two codes spare at each end | 2 to 29 | 13 | 6 | 23 |  | leaf cells extracted, routes estimated |
| ripple | Passband ripple to 2 MHz, trimmed code | ≤ 0.5 | 0.0139 | 0.1532 | 0.0802 | dB | leaf cells extracted, routes estimated |
| attenuation_16m | Attenuation at 16 MHz, trimmed code | ≥ 40 | 48.46 | 58.55 | 45.74 | dB | leaf cells extracted, routes estimated |
| thd_1m | THD at 1 MHz, 20 uA peak input | ≤ -45 | -54.44 | -46.66 | -62.26 | dBc | leaf cells extracted, routes estimated |
| pm_ddcc | Phase margin of each DDCC X-follower loop | ≥ 50 | – | 70.17 | – | deg | leaf cells extracted, routes estimated |
| pm_cf | Phase margin of the current-follower input loop | ≥ 45 | 59.99 | 66.14 | 55.63 | deg | leaf cells extracted, routes estimated |
| pm_midrail | Phase margin of the mid-rail buffer | ≥ 45 | 57.57 | 63.23 | 53.47 | deg | leaf cells extracted, routes estimated |
| power | Supply power, idle, from a transient | ≤ 2 | 1.937 | – | – | mW | leaf cells extracted, routes estimated |
| noise (stretch) | Output noise current, 1 kHz to 4 MHz | ≤ 30 | 44.2 | 43.1 | 45.55 | nA | leaf cells extracted, routes estimated |
| f0_trimmed_mismatch (stretch) | Trimmed corner over the mismatch run | 3.88 to 4.12 | 3.941 | – | – | MHz | leaf cells extracted, routes estimated |
| model_agreement | Model's trimmed corner against the transistors | ≤ 2 | 0.4652 | 0.1937 | 1.37 | % | model against schematic and extracted layout |
| logic_bench | Self-checking bench of the trim register | ≤ 0 | 0 | – | – |  | logic simulation |
| logic_reset | Outputs unknown after reset in Icarus | ≤ 0 | 0 | – | – |  | logic simulation |
| flow_setup | Worst setup slack, slow and fast corners, 5% derate | ≥ 0 | 6.912 | – | – | ns | routed standard cells |
| flow_hold | Worst hold slack, slow and fast corners, 5% derate | ≥ 0 | 0.097 | – | – | ns | routed standard cells |
| flow_route | Routing and DRC violations after the stock flow | ≤ 0 | 0 | – | – |  | routed standard cells |

### 5.1 Passive crossings

The project's own rows at the passive crossings are listed below, from `signoff run signoff/crossings.toml` (2026-12-25 23:47 UTC, PASS).

| Row | Parameter | Limit | ss_low | ff_high | Unit | Source |
|-----|-----------|-------|------|------|------|--------|
| function_crossing | 1 MHz tone passed over 16 MHz tone rejected after power-up, nominal code, passives against transistors | ≥ 30 | 42.58 | 52.64 | dB | leaf cells extracted, routes estimated |
| pm_ddcc_crossing | Phase margin of each DDCC X-follower loop in the filter, passives against transistors | ≥ 45 | 51.37 | 60.22 | deg | leaf cells extracted, routes estimated |
| pm_cf_crossing | Phase margin of the current-follower input loop, passives against transistors | ≥ 45 | 52.32 | 59.29 | deg | leaf cells extracted, routes estimated |
| pm_midrail_crossing | Phase margin of the mid-rail buffer, passives against transistors | ≥ 45 | 57.02 | 60.48 | deg | leaf cells extracted, routes estimated |
| f0_trimmed_crossing | Trimmed corner at 27 C and 1.8 V, passives against transistors | 3.88 to 4.12 | 4.019 | 4.043 | MHz | leaf cells extracted, routes estimated |
| f0_held_crossing | Trimmed corner over supply and temperature, code held, passives against transistors | 3.6 to 4.4 | 3.809 | 3.748 | MHz | leaf cells extracted, routes estimated |
| trim_range_crossing | Chosen code, two codes spare at each end, passives against transistors | 2 to 29 | 23 | 6 |  | leaf cells extracted, routes estimated |
| ripple_crossing | Passband ripple to 2 MHz, trimmed code, passives against transistors | ≤ 0.5 | 0.1062 | 0.1451 | dB | leaf cells extracted, routes estimated |
| attenuation_16m_crossing | Attenuation at 16 MHz, trimmed code, passives against transistors | ≥ 40 | 46.62 | 50.8 | dB | leaf cells extracted, routes estimated |
| trim_code_agreement_crossing | Code chosen by the tone pair within the small-signal bracket against the tester's whole search, passives against transistors | ≤ 0 | 0 | 0 |  | leaf cells extracted, routes estimated |
| trim_monotonic_crossing | Steps of f0 against code that go the wrong way, passives against transistors | ≤ 0 | 0 | 0 |  | leaf cells extracted, routes estimated |
| trim_step_low_crossing | Smallest step of f0 over the mean step, passives against transistors | ≥ 0.5 | 0.6216 | 0.6376 |  | leaf cells extracted, routes estimated |
| trim_step_high_crossing | Largest step of f0 over the mean step, passives against transistors | ≤ 1.5 | 1.478 | 1.478 |  | leaf cells extracted, routes estimated |

## 6. Trim

The tester applies a 4.0 MHz and a 200 kHz tone of 10 µA each with the die at 27 °C and 1.8 V, writes each code through the serial port, reads it back on sdo, and fits both output amplitudes over one period of the 200 kHz tone from 2.5 µs after the start, about 2 µs after the code is loaded. A ratio above −3.01 dB means the corner is high, so the code goes up. The search bisects over codes 0 to 31, measures code 0 or 31 only when its bracket reaches it, and keeps the nearer of the two codes that bracket the target, after five transients at a code inside the range. The chosen code is then stored in the die's fuses, and the register restores it at every reset.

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

Each leaf cell is drawn by a short Magic Tcl script and signed off in its own configuration, and layout/garlowpass.tcl assembles them with the register's routed block into the macro, which is signed off whole with its LEF. They are listed below.

| Block | Drawn by | Area (µm²) | Run |
|-------|----------|------------|-----|
| ddcc | layout/ddcc.tcl, Magic | 18557 | signoff/ddcc.toml, PASS |
| cf | layout/cf.tcl, Magic | 16164 | signoff/cf.toml, PASS |
| trimarray | layout/trimarray.tcl, Magic | 14475 | signoff/trimarray.toml, PASS |
| capacitors | layout/capacitors.tcl, Magic | 58878 | signoff/capacitors.toml, PASS |
| midrail | layout/midrail.tcl, Magic | 40107 | signoff/midrail.toml, PASS |
| bias | layout/bias.tcl, Magic | 2244 | signoff/bias.toml, PASS |
| garlowpass (macro) | layout/garlowpass.tcl, Magic | 264242 | signoff/macro.toml, PASS |
| trim_register | flow/, stock OpenROAD flow, 80 cells | 3600 | flow bench of signoff/garlowpass.toml |

![Macro floorplan](floorplan.png)

![Drawn DDCC](ddcc_layout.png)

![Drawn current follower](cf_layout.png)

## 9. Verification status

Each sign-off configuration's verdict in its latest run is listed below.

| Configuration | Verdict | Faults planted and caught |
|---------------|---------|---------------------------|
| signoff/ddcc.toml | PASS | none |
| signoff/cf.toml | PASS | cf_dummy_on_signal (pass) |
| signoff/trimarray.toml | PASS | none |
| signoff/capacitors.toml | PASS | none |
| signoff/midrail.toml | PASS | none |
| signoff/bias.toml | PASS | none |
| signoff/macro.toml | PASS | macro_pin_swapped (pass), macro_plate_swapped (pass) |
| signoff/crossings.toml | PASS | none |
| signoff/garlowpass.toml | OPEN | trim_register_reversed_stored (pass), midrail_swapped_pair (pass), cf_copy_cascode_off (pass), trimarray_r2a_digit (pass) |

Every row not met and every part of the specification still open stands in signoff/pending, listed below with its reason.

| Key | Reason |
|-----|--------|
| stretch_noise | the stretch row noise is printed by signoff and gates nothing. With the third DDCC, undegenerated native pairs on a constant-gm bias beside degenerated range pairs, it reads 43.1 nA to 45.6 nA over the three corners in the clean-clone CI of commit 4cff288 (noise bench, every leaf cell extracted, at the trimmed code, every closed switch counted), down from 281 nA to 385 nA with the second DDCC, against at most 30 nA (goal 20 nA). Before the class-AB stacks were strengthened for THD at slow_cold it read 40.4 nA to 42.9 nA over the three corners. doc/noise.md gives each budget line at tt and slow_cold (schematics of the drawn cells, 43.2 nA and 41.9 nA): both DDCCs' input stages (21.3 nA and 13.3 nA at tt) and zn copies (19.8 nA and 25.6 nA) exceed their lines, and the strings (5.9 nA against 6 nA), follower, mid-rail and bias lines are met. Attempts are recorded in Design failures, notes 67 to 74 and 48 to 59: pairs undegenerated at 20 uA a device (49 nA), longer zn copy mirrors (reverted for the gamma pole), range pairs for the limit cycle. The next step, quieter copies at lower quiescent current or with mirror degeneration, trades against the THD at slow_cold that the last change bought |
| garlowpass:spec:output_offset | the output's DC current over the 30 mismatch samples at tt reads -7.07 uA to +10.16 uA, 5 samples outside +-5 uA, in the clean-clone CI of commit 4cff288 (offset bench, every leaf cell extracted); the CI of commit e39e36c, with only the DDCC and the follower drawn, read -5.04 uA to +10.07 uA. The schematic read -8.76 uA to +7.10 uA (sigma 3.62 uA) before the DDCC's stacks were strengthened. Each current copy reaches the output at about unity. Four attempts (Design failures, note 74): the first cut's output devices at gm/Id near 12; output devices and replicas at twice the area, sigma 2.91 uA but pm_x 27 deg; four times the area with larger zn mirrors, sigma 2.38 uA and pm_x 11 to 16 deg; the pull devices and zn mirrors at a lower gm/Id at the same area, -4.19 uA to +4.27 uA on schematics but thd_1m -40.5 dBc to -43.2 dBc at slow_cold against -45 dBc, not kept. The offset and the X loop's gain both scale with the output devices' transconductance, so the loop gain must be won back ahead of the output stage, or the output stage re-compensated for larger devices, before the offset can be cut |
| budget_ddcc_loop_gain | the X loop gain at 100 kHz is 817 at tt, 504 at slow_cold, 816 at ff, 85 C, 1.62 V, 930 at ss_low and 725 at ff_high in the ddcc bench on the extracted third DDCC (doc/crossings.md), against at least 1000. Rx at 100 kHz meets its 10 ohm (1.6 to 3.0 ohm). Attempts: the second DDCC's three recorded ones, and the third DDCC's crossing set by its margin on the extracted cell (Design failures, notes 75 and 77) |
| budget_ddcc_beta_pole | the beta1 pole is 220 MHz at tt and 165 MHz at slow_cold in the ddcc bench on the extracted third DDCC (doc/crossings.md), against at least 300 MHz and 200 MHz; it moves from 178 MHz to 252 MHz over the crossings. A loop crossing near 190 MHz would be needed (design review, D3), and the margin at ff with high passives set the compensation (note 77) |
| budget_ddcc_gamma | the DDCC's gamma at DC is 0.9929 at tt, 0.9898 at slow_cold, 0.9825 at ff, 85 C, 1.62 V, 0.9940 at ss_low and 0.9913 at ff_high in the ddcc bench on the extracted third DDCC (doc/crossings.md), against 1 +- 0.005 |
| budget_ddcc_copy | the DDCC's copy distortion at 16 uA peak is -57.9 dBc at tt, -52.7 dBc at slow_cold, -62.1 dBc at ff, 85 C, 1.62 V, -57.9 dBc at ss_low and -57.5 dBc at ff_high (doc/crossings.md, extracted), against at most -57 dBc; thd_1m of the filter is met at -46.5 dBc worst (slow_cold) |
| budget_ddcc_supply | one third DDCC draws 401 uA at tt in the ddcc bench on the extracted cell, against 250 uA to 345 uA, and the filter takes 1.94 mW at tt against the 1.8 mW budget (the limit is 2 mW) in the clean-clone CI of commit 4cff288. The pairs at 20 uA a device (noise), the range pairs (limit cycle) and the stronger class-AB stacks (THD at slow_cold) each added current |
| budget_ddcc_quiescent | the output stage's quiescent current is 34.4 uA at tt, 24.5 uA at slow_cold (-29 %) and 44.8 uA at fast_hot (+30.2 %) in the ddcc bench on the extracted third DDCC, against +-30 % of tt; the passive crossings ss_low and ff_high were not run with the final cell |
| budget_ddcc_cx | the capacitance at x that is copied to zn reads 101 fF at slow_cold, 106 fF at tt and 117 fF at fast_hot in the ddcc bench on the extracted third DDCC, against at most 100 fF; the larger output devices and their wiring add it |
| headroom_ddcc | the third DDCC's devices hold less than 50 mV in 30 rows over slow_cold, fast_hot and ff, 85 C, 1.62 V (doc/headroom_ddcc.md, schematic, made before the class-AB stacks were strengthened); none is a range-pair device, and the reasons are not yet written for each row |
| overload_fast_hot | with the extracted third DDCC at fast_hot, a 300 uA, 1 us current pulse into iin and then out of it started a 20 MHz cycle in the second DDCC that did not die away (Design failures, note 75). The power-up ramp, a 100 uA pulse, and the same pulse at tt and slow_cold stayed quiet. It was found before the n3 shunt was removed and the class-AB stacks were strengthened, was not run again, and its cause is not analysed |
| headroom_cf | the redrawn current follower holds less than 50 mV in 11 rows over slow_cold, fast_hot and ff, 85 C, 1.62 V with +-40 uA at x (doc/headroom_cf.md, schematic): the PMOS z mirror's rail devices and input cascode, fol_n at slow_cold (-72 mV with 40 uA leaving x, about 1 mV at the 16 uA signal peak), and the native battery diode chain_n, which cannot leave saturation; each row gives its reason. At the 16 uA peak every copy device but pmir_in_cas at fast_hot (-26 mV) keeps its margin, and the cf bench reads copy THD -67.6 to -76.9 dBc on the extracted cell |
| headroom_bias | 5 bias devices hold less than 50 mV at each of the three headroom corners, all triode rail devices of self-cascode mirrors; doc/headroom_bias.md lists each |
| budget_ddcc_x_band | the DDCC's X terminal is inductive in the band: the ddcc bench on the extracted third DDCC (before its stacks were strengthened) reads 64 ohm at 4 MHz at tt, 107 ohm at slow_cold and 48 ohm at fast_hot, where Rx meets 10 ohm at 100 kHz; the model carries it as an inductance and agrees with the transistors within 0.56 % at tt. Not analysed or attempted |
| ddcc_bench_beta_phase | bench/ddcc.sp reads each beta through 2 kohm at every y input with x loaded, so its beta phases mix in the X impedance and the coupling between inputs; the model bench's unloaded gains lead in the band (+0.5 to +1.1 deg at 4 MHz) where bench/ddcc.sp shows a lag. The ddcc bench's pole figures are not yet measured the model's way |
| model_midrail | the model holds vmid ideal; the mid-rail buffer's output impedance is not modelled. With the second mid-rail buffer, an ideal vmid moved the transistors' corner by +0.13 % and their 16 MHz attenuation by 1.2 dB at tt |
| trim_search_first_step | the tester's search measures the end codes only when its bracket reaches them, which saves two of seven transients a trim, so a reading at the first middle code (15) above code 0's, against the trim law, passes unseen; tests/test_trim.py keeps test_wrong_way_step_fails as an expected failure for it. The trim still ends on the bracketing codes, and the sweep bench's trim_monotonic row judges every step of every code at each corner |
| cf_copy_ss_low | the cf bench reads the follower's copy distortion as -31.8 dBc at ss_low (ss, 27 C, 1.8 V, low passives) with 173 uA of supply, where every other condition of doc/crossings.md reads -69 dBc or better and tt 144 uA. The cf bench carries the second DDCC at n3. The filter's own thd bench at ss_low, run once in a copy of signoff/crossings.toml with the thd bench added, reads -53.8 dBc at code 24, so the filter is not affected; the bench's cause is not analysed |
| budget_macro_area | the macro drawn whole measures 912.7 um by 287.9 um, 0.263 mm2 in its LEF (make layout, build/layout/garlowpass.lef), against the plan's estimate of 0.12 mm2 to 0.15 mm2. The leaf cells' outlines alone take 0.173 mm2: the capacitor array 58,878 um2 (108 units of 16.24 um with their routing slots and dummy ring, against 28,600 um2 of MIM in the estimate), the mid-rail buffer with its 50 pF decoupling 40,107 um2, two DDCCs 37,114 um2, the current follower 16,164 um2, the trim array 14,493 um2, the register 3,600 um2 and the bias 2,244 um2. The floorplan's one row under the routing channel leaves space under the trim array and the follower. Not yet attempted: the decoupling stacked as cap_mim_m3_2 over cap_mim_m3_1, and a floorplan that fills those spaces |
| budget_trim_string_capacitance | the drawn R1 strings carry 283 fF (r1a) and 254 fF (r1b) of switches and 134 fF and 100 fF of extracted wiring on their inner nodes in all (signoff extract of the trim array), where the plan allows at most 0.3 pF beyond the first tenth of a string from its ladder node, since current drawn inside the string is copied to zn like current drawn at x. Layout alone moved the wiring by 3 fF; smaller switches in netlist/trimarray.py are needed and were not tried. The switches follow the netlist's bit order, bit 0 nearest the ladder node, where the plan puts the widest switch there and bit 0's is not the widest |
| datasheet_form | the datasheet is not yet in the form that the design review's W11 asks for, an electrical table with minimum, typical and maximum under stated conditions and the sections it lists; doc/datasheet.md gives the sign-off rows' worst figures by corner. Not built |
| power_up_timing | the datasheet states that rst_n must be low after every power-up until vdd is valid, but not the time from a valid supply to a settled response or the recovery after a code change, which the plan's section on power-up and reset asks for (design review, W12). Neither was measured |
| power_on_reset | the internal power-on reset, a later addition of the plan (design review, W12), is not built, so rst_n must come from the system's supply supervisor. A power-up with rst_n held high can leave the strings at any code until the next reset (Design failures, note 89) |
| records_against_runs | the design review's W13 (every figure from one named run) stands as not built in the project's design review, row W11 to W13; the README and the datasheet name the runs of their figures, and the documents were not re-read as a whole against one run here |
