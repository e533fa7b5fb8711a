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
            vmid       trimarray  <---- t[4:0] (trim code, held)
 iref o---> bias ---> ib to ddcc1, ddcc2, cf, midrail
            midrail buffer ---> vmid o
```

The cells are listed below. Each is a hand-written SPICE subcircuit in netlist/, except trimarray.spice, which netlist/trimarray.py types out.

| Cell       | Ports                                          | Function                                               |
|------------|------------------------------------------------|--------------------------------------------------------|
| ddcc       | y1 y2 y3 x xs zn ib vdd vss                    | minus-type DDCC, native input pairs, class-AB X follower |
| cf         | x xs ref z ib vdd vss                          | current follower, x held at ref, cascoded z copy       |
| midrail    | vmid fb ib vdd vss                             | res_high_po divider and unity buffer                   |
| bias       | iref ib_ddcc1 ib_ddcc2 ib_cf ib_mid vdd vss    | 10 µA mirrors from the reference current               |
| trimarray  | n1 x1 m1 n2 x2 m2 t4 t3 t2 t1 t0 vdd vss        | four trimmed res_high_po strings and gate drivers      |
| garlowpass | iin iout vmid iref t4 t3 t2 t1 t0 vdd vss       | top cell, four cap_mim_m3_1 ladder capacitors          |

## 2. Results

The table below gives the worst figure of each row of the specification over the three sign-off corners (tt at 1.8 V and 27 °C, slow_cold at ss, 1.62 V and 0 °C, fast_hot at ff, 1.98 V and 85 °C). Every figure comes from the schematic, with estimated wire loads, in the run `signoff run signoff/garlowpass.toml` that CI makes. No cell is drawn yet, so no figure comes from an extracted layout, and none comes from the model, which is not built yet.

| Row                | Limit                 | Worst     | Where                      | Status                 |
|--------------------|-----------------------|-----------|----------------------------|------------------------|
| function_tt        | −6 dB to +1 dB        | −2.36 dB  | tt                         | met                    |
| function           | ≥ 30 dB               | 42.7 dB   | fast_hot                   | met                    |
| f0_trimmed         | 3.88 MHz to 4.12 MHz  | 4.032 MHz | tt                         | met                    |
| f0_held            | 3.6 MHz to 4.4 MHz    | 3.532 MHz | fast_hot, 85 °C, 1.62 V    | missed, pending        |
| trim_range         | code 2 to 29          | 5 to 25   | slow_cold, fast_hot        | met                    |
| ripple             | ≤ 0.5 dB              | 0.354 dB  | slow_cold                  | met                    |
| attenuation_16m    | ≥ 40 dB               | 45.0 dB   | fast_hot                   | met                    |
| thd_1m             | ≤ −45 dBc             | −51.0 dBc | slow_cold                  | met                    |
| pm_ddcc            | ≥ 50°                 | 66.5°     | slow_cold                  | met                    |
| pm_cf              | ≥ 45°                 | 52.8°     | fast_hot                   | met                    |
| pm_midrail         | ≥ 45°                 | 53.2°     | fast_hot                   | met                    |
| power              | ≤ 2 mW                | 1.33 mW   | tt                         | met                    |
| noise (stretch)    | ≤ 30 nA               | 55.4 nA   | fast_hot                   | missed, pending        |
| f0_trimmed_mismatch (stretch) | 3.88 MHz to 4.12 MHz | 3.906 MHz | tt, 10 samples   | met                    |
| model_agreement    | ≤ 2 %                 |           |                            | not built, pending     |
| logic and flow rows |                      |           |                            | not built, pending     |

The trim chooses code 13 at tt, 5 at slow_cold and 25 at fast_hot. The held corner includes a trim residual of 2 % on the side the drift runs, so it judges the worst trimmed die and not the one simulated. The plots below were made by doc/plots.py from schematic runs at each corner's own supply and temperature, at the code that the tester's trim chose.

![Trimmed response at each corner](doc/response.png)

![Corner against trim code at tt](doc/f0_code.png)

## 3. Getting started

The project needs the sky130A kit under $PDK_ROOT, ngspice, Magic, Python 3 with numpy and pytest, and the sign-off command `signoff`. Two commands set it to work:

```
make typ      # the whole filter at typical: every bench at tt
make check    # the pytest cases and the whole sign-off run
```

`make typ` took 2 minutes 34 seconds on 8 cores, and `make corners` 7 minutes 31 seconds. `signoff` is a required tool, and its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that fails stands in signoff/pending, which is the case today.

The other targets are listed below.

| Target                 | Action                                                                 |
|------------------------|------------------------------------------------------------------------|
| make corners           | every bench at tt, slow_cold and fast_hot                              |
| make trim CORNER=ss    | the tester's trim on transistors at 27 °C and 1.8 V, with ss and its passive corner, printing the code (tt, ss, ff, or the corner names) |
| make layout            | draws every cell script in layout/ with Magic into build/layout      |
| make pex               | extracts the drawn current follower and DDCC, capacitance only         |
| make mc, model, datasheet | not built yet, each stops with a message; signoff/pending lists them |

One tester trim took 26 s to 31 s of one core over the 28 trims of the CI run in section 4, against the budget of 2 minutes. `.ci/run` installs what it uses, runs `make check` and fails on SIGNOFF FAIL or ERROR.

## 4. Verification

The benches are plain ngspice decks in bench/ and commands in trim/. The sign-off configuration, signoff/garlowpass.toml, lists them with the locked limits, and signoff/pending lists every row not met and every part not built. The block benches (ddcc, cf, midrail, bias, trimarray) and the review benches (sweep, codestep) carry no row, so `signoff run` leaves them out, and `make typ` and `make corners` run them. The passive crossings, ss with the low resistor and capacitor corners and ff with the high ones, both at 27 °C and 1.8 V, are corners of their own small configuration, signoff/crossings.toml, which runs only the trimarray and sweep benches, as in `signoff sim signoff/crossings.toml trimarray --corner ss_low`. The sign-off rows therefore stay on their three corners.

| Document                  | Contents                                             |
|---------------------------|------------------------------------------------------|
| doc/design_review.rst     | review findings, their fixes and the runs covering them |
| doc/design_failures.md    | each design failure met, its cause and its fix       |
| doc/headroom_*.md         | every device's headroom at slow_cold, made by doc/headroom.py |

A clean clone beside the project's shared folder passed `.ci/run` with an empty HOME in 2 minutes 21 seconds on 8 cores, of which `make check` took 2 minutes 19 seconds. The run compared the locked limits and ended SIGNOFF OPEN.
