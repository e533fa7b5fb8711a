# garlowpass

garlowpass is a trimmed fourth-order current-mode Butterworth low-pass filter with a 4.0 MHz corner, built as a SKY130 hard macro (sky130A) on one 1.8 V supply. It is the anti-alias stage of a wearable ultrasound-patch receive channel. Its two inductors are series lossy simulated floating inductors, each a minus-type DDCC with two resistors and a capacitor. A 5-bit code scales every ladder resistor by the same factor, so the corner moves while Q holds. The tester chooses the code per die from the AC response at 27 °C and 1.8 V, and the code is then held.

## 1. Block diagram

The ladder runs from the Norton input through the two simulated inductors into a current follower, which holds the last node at vmid and copies the ladder current to the output.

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

The cells are listed below. Each is a hand-written SPICE subcircuit in netlist/, except trimarray.spice, which netlist/trimarray.py types out, and trim_register.spice, which netlist/trim_register.py types out from the stock flow's synthesis of rtl/trim_register.sv, each standard cell as an XSPICE gate of its Liberty function. Every analog cell is drawn in layout/ and simulated in the filter from its extracted layout, and the register is the stock flow's routed block.

| Cell       | Ports                                          | Function                                               |
|------------|------------------------------------------------|--------------------------------------------------------|
| ddcc       | y1 y2 y3 x xs zn ib vdd vss                    | minus-type DDCC, undegenerated native pairs on a constant-gm bias with range pairs, class-AB X follower |
| cf         | x xs ref z ib vdd vss                          | current follower, x on regulated class-AB followers held at ref, cascoded z copy |
| midrail    | vmid fb ib vdd vss                             | res_high_po divider and unity buffer                   |
| bias       | iref ib_ddcc1 ib_ddcc2 ib_cf ib_mid vdd vss    | 10 µA mirrors from the reference current               |
| trimarray  | n1 x1 m1 n2 x2 m2 t4 t3 t2 t1 t0 vdd vss        | four trimmed res_high_po strings and gate drivers      |
| capacitors | iin m1 n2 m2 n3 vmid vss                       | C_A, C_B, C1 and C2 in one common-centroid array of one MIM unit |
| trim_register | rst_n sclk sdi le sdo stored4 … stored0 t4 … t0 vdd vss | trim register, the flow's gates as XSPICE gates, with the kit's output buffers |
| garlowpass | iin iout vmid iref rst_n sclk sdi le sdo stored4 … stored0 vdd vss | the macro: every cell above, joined by the top-level routes |

The macro's pins are listed below.

| Pin          | Direction | Function                                                            |
|--------------|-----------|---------------------------------------------------------------------|
| iin          | input     | signal current from the previous stage's Norton output               |
| iout         | output    | signal current into the next stage's input, returned to vmid; inverting, so a current into iin draws a current into iout in the passband |
| vmid         | output    | mid-rail reference, vdd/2, return of source and load                 |
| iref         | input     | 10 µA bias reference current                                        |
| rst_n        | input     | reset, active low, asserted after every power-up; while low the strings take the stored code |
| sclk         | input     | serial clock of the trim port, up to 20 MHz                          |
| sdi          | input     | serial data in, taken on the rising edge of sclk                     |
| le           | input     | load enable, high for one rising edge of sclk                        |
| sdo          | output    | serial data out, the top bit of the frame                            |
| stored4 … stored0 | input | stored trim code, tied to the die's fuses or non-volatile store     |
| vdd, vss     | supply    | 1.62 V to 1.98 V, ground                                             |

### 1.1 Trim register

The register has no power-on reset, so rst_n must be held low after every power-up until vdd is within its range (the testbenches hold it low for 2 µs after the supply ramp). While rst_n is low, and after its release until the tester writes a code, the trim strings take the code on stored4 to stored0. A power-up with rst_n held high can leave the strings at any code until the next reset. The tester writes a code through the serial port, and that code holds until the next reset. A frame is six bits shifted in on sdi at rising sclk edges while le is low, most significant bit first. A rising edge with le high then acts on the frame as in the table below, and the next six shifts bring the loaded frame out on sdo.

| Frame bit 5 | Frame bits 4 to 0 | Action at the edge with le high                       | Frame loaded for readback |
|-------------|-------------------|-------------------------------------------------------|---------------------------|
| 1           | code              | the code is written and drives the strings            | 1, code                   |
| 0           | any               | nothing is written                                    | written flag, code in force |

The register is rtl/trim_register.sv. flow/ takes it through the stock OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc, flow/bench.py) with a 50 ns sclk period, the slow and fast corners and a 5 % derate. Inside the filter's benches the register is the flow's synthesised netlist, each standard cell an event-driven XSPICE gate of its Liberty function, driving the strings through the kit's buffers. The cells as transistors took three and a half times as long in every ac and dc run of the filter, and Icarus under d_cosim gave no output at an operating point and stopped on a time reversal (design failures, notes 39 to 43).

## 2. Results

The table below gives the worst figure of each row over the three sign-off corners (tt at 1.8 V and 27 °C, slow_cold at ss, 1.62 V and 0 °C, fast_hot at ff, 1.98 V and 85 °C). The figures come from the `signoff run signoff/garlowpass.toml` of the clean-clone CI of commit 4cff288. Every leaf cell (the two DDCCs, the current follower, the trim array, the capacitor array, the mid-rail buffer and the bias) is simulated from its extracted layout (capacitance only), the macro's top-level routes as wire-load estimates from the drawn channel, and the register as XSPICE gates, which is why signoff calls the runs schematic. The model rows compare the real-number model, characterised from block simulations in the same run, with the transistors, and the logic and flow rows judge the register's logic simulations and its routed block. The last column gives the margin to the limit, and the project's aims where it set one.

| Row                | Limit                 | Worst      | Where                      | Status, margin                |
|--------------------|-----------------------|------------|----------------------------|-------------------------------|
| function_tt        | −6 dB to +1 dB        | −2.67 dB   | tt                         | met                           |
| function           | ≥ 30 dB               | 41.6 dB    | fast_hot                   | met                           |
| f0_trimmed         | 3.88 MHz to 4.12 MHz  | 4.020 MHz  | fast_hot                   | met                           |
| f0_held            | 3.6 MHz to 4.4 MHz    | 3.737 MHz  | slow_cold, 85 °C, 1.62 V   | met                           |
| trim_range         | code 2 to 29          | 6 to 23    | slow_cold, fast_hot        | met                           |
| ripple             | ≤ 0.5 dB              | 0.153 dB   | slow_cold                  | met                           |
| attenuation_16m    | ≥ 40 dB               | 45.7 dB    | fast_hot                   | met, 5.7 dB (aim 43 dB met)   |
| thd_1m             | ≤ −45 dBc             | −46.7 dBc  | slow_cold                  | met, 1.7 dB (aim −50 dBc missed) |
| pm_ddcc            | ≥ 50°                 | 70.2°      | slow_cold                  | met                           |
| pm_cf              | ≥ 45°                 | 55.6°      | fast_hot                   | met                           |
| pm_midrail         | ≥ 45°                 | 53.5°      | fast_hot                   | met                           |
| power              | ≤ 2 mW                | 1.94 mW    | tt                         | met, 0.06 mW (budget 1.8 mW missed) |
| noise (stretch)    | ≤ 30 nA               | 45.6 nA    | fast_hot                   | missed, pending               |
| f0_trimmed_mismatch (stretch) | 3.88 MHz to 4.12 MHz | 3.941 MHz | tt, 10 samples | met                        |
| model_agreement    | ≤ 2 %                 | 1.37 %     | fast_hot                   | met, 0.63 %                   |
| logic_bench        | 0 failures            | 0          | logic simulation           | met                           |
| logic_reset        | 0 unknown outputs     | 0          | Icarus, 32 stored codes    | met                           |
| flow_setup         | ≥ 0 ns                | 6.912 ns   | slow, 5 % derate           | met                           |
| flow_hold          | ≥ 0 ns                | 0.097 ns   | fast, 5 % derate           | met                           |
| flow_route         | 0                     | 0          | routed block, electrical violations counted | met          |

The project's own rows of the same run are listed below.

| Row                  | Limit                 | Worst       | Where                     | Status, margin          |
|----------------------|-----------------------|-------------|---------------------------|-------------------------|
| output_offset        | ±5 µA, 30 samples     | +10.16 µA   | tt, sample 12 (−7.07 µA to +10.16 µA, 5 outside) | missed, pending |
| ddcc_startup         | ≤ 2 µs                | 0.136 µs    | slow_cold, 10 ns ramp     | met                     |
| ddcc_startup_low_supply | ≤ 2 µs             | 0.136 µs    | slow_cold, 10 ns ramp     | met                     |
| model_nominal_tt     | 3.88 MHz to 4.12 MHz  | 4.027 MHz   | tt                        | met                     |
| trim_code_agreement  | 0                     | 0           | every corner              | met                     |
| trim_monotonic       | 0 wrong-way steps     | 0           | every corner              | met                     |
| trim_step_low        | ≥ 0.5 of the mean     | 0.613       | fast_hot                  | met                     |
| trim_step_high       | ≤ 1.5 of the mean     | 1.483       | fast_hot                  | met, 0.017              |

The trim chooses code 13 at tt, 6 at slow_cold and 23 at fast_hot. The held corner includes a trim residual of 2 % on the side the drift runs, so it judges the worst trimmed die and not the one simulated. The output noise reads 43.1 nA to 45.6 nA over the corners, and doc/noise.md sets it against each line of the noise budget. The plots below were made by doc/plots.py on the cells of commit 4cff288, every leaf cell extracted by make pex, from runs at each corner's own supply and temperature, at the code that the tester's trim chose.

![Trimmed response at each corner](doc/response.png)

![Corner against trim code at tt](doc/f0_code.png)

### 2.1 Crossings

The specification's passive crossings, ss with the low resistor and capacitor corners and ff with the high ones at 27 °C and 1.8 V, are the corners of signoff/crossings.toml, which simulates the same extracted cells. Its run in the same CI passed its thirteen rows, with the results below.

| Row                        | Limit                 | Worst      | Where                    |
|----------------------------|-----------------------|------------|--------------------------|
| function_crossing          | ≥ 30 dB               | 42.6 dB    | ss_low                   |
| f0_trimmed_crossing        | 3.88 MHz to 4.12 MHz  | 4.043 MHz  | ff_high                  |
| f0_held_crossing           | 3.6 MHz to 4.4 MHz    | 3.748 MHz  | ff_high, 85 °C, 1.62 V   |
| trim_range_crossing        | code 2 to 29          | 6 to 23    | ff_high, ss_low          |
| ripple_crossing            | ≤ 0.5 dB              | 0.145 dB   | ff_high                  |
| attenuation_16m_crossing   | ≥ 40 dB               | 46.6 dB    | ss_low                   |
| pm_ddcc_crossing           | ≥ 45°                 | 51.4°      | ss_low (aim 55° missed)  |
| pm_cf_crossing             | ≥ 45°                 | 52.3°      | ss_low                   |
| pm_midrail_crossing        | ≥ 45°                 | 57.0°      | ss_low                   |
| trim_code_agreement_crossing | 0                   | 0          | both                     |
| trim steps                 | 0.5 to 1.5, none reversed | 0.62 to 1.48 | ss_low               |

doc/crossings.md gives every block bench's figures at tt, slow_cold, ff at 85 °C with 1.62 V and both passive crossings, against the block budgets, from the cells before the leaf cells were drawn. The budgets that any of them misses stand in signoff/pending.

### 2.2 Mismatch

`make mc` runs the tester's trim on fixed-seed mismatch samples, 30 at tt and 10 each at slow_cold and fast_hot, reads the trimmed corner and the output's DC offset current at 27 °C and 1.8 V, and holds each sample's code at 85 °C with 1.62 V and at 0 °C with 1.98 V. It ran to its end on the tree of commit 4cff288, every leaf cell extracted, and doc/mismatch.md lists every sample. The table below sums it up.

| Corner    | Samples | Misses | Trimmed corner         | Held corner            | Output offset         |
|-----------|---------|--------|------------------------|------------------------|-----------------------|
| tt        | 30      | 0      | 3.923 MHz to 4.085 MHz | 3.749 MHz to 4.166 MHz | −7.06 µA to +10.16 µA |
| slow_cold | 10      | 0      | 3.925 MHz to 4.046 MHz | 3.728 MHz to 4.188 MHz | −3.96 µA to +7.42 µA  |
| fast_hot  | 10      | 0      | 3.947 MHz to 4.051 MHz | 3.795 MHz to 4.140 MHz | −4.38 µA to +8.47 µA  |

Every sample trims and holds its corner. The output offset misses ±5 µA at 5 of the 30 tt samples, as the output_offset row of section 2 does on the same seeds.

### 2.3 Layout

Every analog cell is drawn by a short Magic Tcl script in layout/ from the kit's device generators and shared primitives (layout/draw.tcl), and is signed off alone in its own configuration: Magic's full DRC, the kit's KLayout deck, netgen LVS, extraction, and one row on its block bench simulated extracted at the three corners. The table below gives those configurations in the clean-clone CI of commit 4cff288, each row's worst figure over the corners.

| Cell       | Matching as drawn                                   | Area       | Row, worst extracted               | Verdict      |
|------------|-----------------------------------------------------|------------|------------------------------------|--------------|
| ddcc       | common-centroid pairs and output devices with their replicas, dummies | 18557 µm² | pm_x ≥ 45°: 74.2°         | SIGNOFF PASS |
| cf         | common-centroid pair and mirrors with end dummies   | 16164 µm²  | pm_follower ≥ 45°: 75.5°           | SIGNOFF PASS |
| trimarray  | each bit's R1 and R2 devices side by side, centroids of R1 and R2 within 0.3 µm at code 13, end dummies | 14475 µm² | pair_ratio_drift ≤ 0.5 %: 0.318 % | SIGNOFF PASS |
| capacitors | 108 units of one 16.24 µm MIM, common centroid, one ring of narrow dummies | 58878 µm² | ratio_error ≤ 1 %: 0.856 % | SIGNOFF PASS |
| midrail    | interdigitated pair with dummies, interleaved sense strips, one divider array | 40107 µm² | pm_midrail ≥ 45°: 59.7° | SIGNOFF PASS |
| bias       | mirrored, interleaved rows with end dummies         | 2244 µm²   | bias_error ≤ 2 %: 1.27 %           | SIGNOFF PASS |

layout/garlowpass.tcl assembles the macro. It places the leaf cells and the register's routed block from the stock flow, routes every top-level net on metal4 tracks of one channel with metal3 stubs, explicit wires and vias, joins each sense line to its output at the ladder node (x1 and x2 at the trim array, n3 at the capacitor array), keeps every capacitor's bottom plate on vmid, n2 or n3, runs the code lines beyond the vdd rail away from the ladder's tracks, and lays power rails on metal4 with metal5 straps. The analog pins and the supplies are on the left edge and the serial port and the stored code on the bottom edge, each labelled on metal. The macro measures 912.7 µm by 287.9 µm, 0.263 mm², in its LEF (build/layout/garlowpass.lef), against the plan's estimate of 0.12 mm² to 0.15 mm², which signoff/pending keeps open with the reasons.

signoff/macro.toml judges the macro whole. It passed DRC in both decks, LVS with the register as the kit's standard cells, the LEF check, and its two rows on the tran bench with the whole macro extracted, register transistors included, at tt: macro_function_tt reads −2.68 dB (−6 dB to +1 dB) and macro_selectivity_tt 44.5 dB (at least 30 dB). Its planted faults, a pin on the wrong net and C2's plates swapped, were both caught by LVS. The filter's own rows in section 2 take the leaf cells extracted and the top-level routes as estimates, and these two rows are the only figures from the macro extracted whole.

![Floorplan of the macro](doc/floorplan.png)

![Drawn macro](doc/garlowpass_layout.png)

![Drawn DDCC](doc/ddcc_layout.png)

![Drawn capacitor array](doc/capacitors_layout.png)

![Drawn trim array](doc/trimarray_layout.png)

![Drawn mid-rail buffer](doc/midrail_layout.png)

![Drawn bias](doc/bias_layout.png)

## 3. Getting started

The project needs the sky130A kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME, ngspice with its XSPICE digital models, Magic, Yosys, OpenROAD, Icarus Verilog, Verilator, Python 3 with numpy, pytest and matplotlib, and the sign-off command `signoff`. Two commands set it to work:

```
make typ      # the whole filter at typical: every bench at tt
make check    # the pytest cases and every sign-off configuration
```

`signoff` is a required tool, and its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that fails stands in signoff/pending. Today every configuration but one ends SIGNOFF PASS: the six leaf cells', the macro's, and the crossings'. signoff/garlowpass.toml ends SIGNOFF OPEN on one row, the output offset over the mismatch run. signoff/pending lists that row, the missed stretch noise row, the missed block budgets, the macro's area against the plan, open findings and the check that the tester's search gave up to save time.

The other targets are listed below.

| Target                 | Action                                                                 |
|------------------------|------------------------------------------------------------------------|
| make corners           | every bench at tt, slow_cold and fast_hot                              |
| make trim CORNER=ss    | the tester's trim on transistors at 27 °C and 1.8 V, with ss and its passive corner, printing the code (tt, ss, ff, or the corner names) |
| make mc                | the mismatch run of the tester's trim, written to doc/mismatch.md      |
| make layout            | routes the register with the stock flow, draws every leaf cell and the macro with Magic into build/layout, with the macro's LEF |
| make pex               | extracts every drawn leaf and the whole macro, capacitance only, into build/extracted |
| make model             | the model bench at every corner, then the model's records in doc/model.md |
| make datasheet         | doc/datasheet.md from the latest sign-off runs in build/signoff        |
| make register-netlist  | renews netlist/trim_register.spice from the flow's synthesis          |

`.ci/run` installs what it uses, runs `make check` and fails on SIGNOFF FAIL or ERROR.

## 4. Verification

The benches are plain ngspice decks in bench/ and commands in trim/, model/, rtl/ and flow/. `make check` runs the pytest cases and nine sign-off configurations side by side, the filter's last so that its verdict is the last line. The table below lists them.

| Configuration            | Judges                                                                 |
|--------------------------|------------------------------------------------------------------------|
| signoff/ddcc.toml        | the drawn DDCC: DRC, LVS, extraction, pm_x                             |
| signoff/cf.toml          | the drawn current follower: DRC, LVS, extraction, pm_follower, a planted layout fault |
| signoff/trimarray.toml   | the drawn trim array: DRC, LVS, extraction, pair_ratio_drift           |
| signoff/capacitors.toml  | the drawn capacitor array: DRC, LVS, extraction, ratio_error           |
| signoff/midrail.toml     | the drawn mid-rail buffer: DRC, LVS, extraction, pm_midrail            |
| signoff/bias.toml        | the drawn bias mirrors: DRC, LVS, extraction, bias_error               |
| signoff/macro.toml       | the macro drawn whole: DRC, LVS, LEF, extraction, the tran bench on the whole extracted macro at tt, two planted layout faults |
| signoff/crossings.toml   | the filter at the two passive crossings, on rows of the project's own  |
| signoff/garlowpass.toml  | the filter at the three locked corners, the stretch rows, the output offset over the mismatch run, the DDCC's start-up, the model, the register's logic and flow, and four planted faults, two of them in drawn layouts |

In signoff/garlowpass.toml the block benches (ddcc, cf, midrail, bias, trimarray, capacitors) and the review bench codestep carry no row, and `make typ` and `make corners` run them with the rest. Each drawn leaf's own configuration judges one row of its block bench. signoff/pending lists every row not met, every block budget missed and every part not built.

| Document                  | Contents                                             |
|---------------------------|------------------------------------------------------|
| doc/design_review.rst     | review findings, their fixes and the runs covering them |
| doc/design_failures.md    | each design failure met, its cause and its fix       |
| doc/x_follower.md         | plan of the second DDCC's three-stage X follower, and how it was built |
| doc/ddcc_third_cut.md     | plan of the third DDCC, its review's fixes, and the cell as built and drawn |
| doc/cf_second_cut.md      | the current follower's second cut as built and drawn |
| doc/noise.md              | output noise by device and against each budget line at tt and slow_cold, made by doc/noise_table.py |
| doc/crossings.md          | block bench figures at the corners and crossings, made by doc/crossings.py |
| doc/mismatch.md           | every sample of the mismatch run, made by `make mc`  |
| doc/model.md              | the model's corner against code and held corner over temperature and supply, made by `make model` |
| doc/datasheet.md          | the datasheet, made by `make datasheet` from the latest sign-off runs |
| doc/floorplan.png         | the macro's floorplan with its pins, made by doc/floorplan.py from the drawn macro |
| doc/headroom_*.md         | every device's headroom at slow_cold, fast_hot and ff at 85 °C with 1.62 V, made by doc/headroom.py |

Every bench simulates what it reports, and no bench reads another bench's runs. The tester's whole search runs where a trim bench stands at the trim condition (27 °C and 1.8 V) of its process corner or mismatch sample. A trim bench at another condition, and the thd, noise and model benches, bracket the target by the tester's own bisection on the small-signal ratio of the 4 MHz and 200 kHz levels at the trim condition, and then run the tone pair at the two bracketing codes and keep the nearer, as the tester does. The tone pair reads the ratio about 0.02 dB away from the small-signal response, so a target near the midpoint of two codes is decided by the tone pair itself. The trim bench at the trim condition runs both, and the rows trim_code_agreement and trim_code_agreement_crossing hold the two codes equal at every corner.

A clean clone of commit 4cff288 beside the project's shared folder ran `.ci/run` with an empty HOME on 8 cores, with `make check` taking 1563 s (26.1 minutes): 189 pytest cases passed and 1 failed as expected, and the configurations ended as above. The figures in sections 2 and 2.1 to 2.3 come from that run. A second clean clone, of commit f331c8a, which adds the capacitor array's block bench to signoff/garlowpass.toml and moves shared drawing steps of four cells into layout/draw.tcl (their GDS compared identical), ran `.ci/run` the same way with `make check` taking 1766 s (29.4 minutes), with the same verdicts and the same worst figure in every row of signoff/garlowpass.toml. A third clean clone, of commit 0ad2a27, which adds comments, documents and rows of signoff/pending on the reset that a power-up needs, ran `.ci/run` the same way with `make check` taking 1973 s (32.9 minutes), 190 pytest cases passing and 1 failing as expected, the same verdicts and the same output offset. Later commits change only documents. The model's records in doc/model.md come from an earlier `make model`, on the second DDCC, and were not made again.
