# DDCC X follower, second design

## 1. Why the follower changes

The first DDCC closes its X follower over two stages. The two native input pairs fold into a PMOS folded cascode whose two outputs drive a floating class-AB pair, and that pair drives the push and pull devices at x. The ddcc bench, with x loaded by 1.5 kΩ and 50 fF, reads a loop gain of 52 (34 dB) at 100 kHz at tt, 27 °C and 1.8 V, with β of 0.982 and Rx of 29 Ω. At 85 °C and 1.62 V the gain falls to β of 0.959 and Rx of 65 Ω. The output stage gives almost no voltage gain into the ladder resistors (gm of about 1 mS into about 1.2 kΩ), so the whole loop gain is the folded stage's gm·R, and that stage's resistance is cut by the native pairs' low output resistance and by the floating pair.

Measured on the first cut, the filter's corner moves about 2.4 % for each 1 % of β error and about 0.1 % for each ohm of Rx. The held corner then moved by up to −12.6 % over supply and temperature, against the specification's 10 %.

The new follower must hold, in the ddcc bench at every locked corner and at 85 °C with 1.62 V and 0 °C with 1.98 V:

| Figure                               | Target                                   |
|--------------------------------------|------------------------------------------|
| X loop gain at 100 kHz               | at least 60 dB                           |
| Rx at 100 kHz                        | at most 10 Ω                             |
| β1, β2, β3 and γ poles               | at least 300 MHz at tt, 200 MHz at slow_cold, moving at most 20 % over supply and temperature |
| block-alone X loop phase margin      | at least 50° at slow_cold, and in the filter (stb bench) |
| capacitance at x                     | at most 0.1 pF                           |
| zn output resistance at 1 MHz        | at least 1 MΩ                            |
| supply current                       | at most 280 µA a DDCC, filter power under 2 mW |

## 2. Three-stage follower

The follower becomes three stages. The gain is taken in the first two, where the nodes are high-impedance, and the third drives x with gain near one.

**Stage 1, input and folding.** The two nfet_03v3_nvt pairs (y1 against y2, y3 against xs, L = 0.9 µm, 25 µA tails) stay as they are, since they set the DDCC's input range at slow_cold. They fold into a PMOS folded cascode of pfet_01v8_lvt whose sources are lengthened to L = 1 µm. The folded branch carries 15 µA a side into a cascoded NMOS mirror. The output is one node, s1, with no floating pair on it. With the sources and the mirror at L = 1 µm, s1 should see about 1 MΩ, so the stage gives gm·R of about 0.15 mS × 1 MΩ, or 43 dB.

**Stage 2, class-AB driver.** s1 drives the gate of a cascoded common-source nfet_01v8 (M2, 20 µA, L = 0.5 µm) that sinks from ngate. A cascoded PMOS source of 20 µA feeds pgate. The floating class-AB pair of the first design, with its two translinear stacks, sits between pgate and ngate and sets the output quiescent current by ratio. pgate and ngate move together for signal. Their node sees the cascoded source and sink, about 0.5 MΩ, so the stage gives gm·R of about 0.3 mS × 0.5 MΩ, or 43 dB.

**Stage 3, output and copy.** The push and pull devices, their cascodes and the replicas for the zn copy stay as they are, at 20 µA quiescent and ±40 µA peak. The stage's gain into the ladder is gm_out·R_L, between about 0.5 and 2 with the code.

The DC loop gain is then about 80 dB, and at 100 kHz, with the unity crossing near 200 MHz, about 66 dB.

## 3. Compensation

A Miller capacitor Cc of about 0.13 pF with a series res_high_po Rz joins ngate to s1 across stage 2, which is inverting. The loop's unity crossing is gm1·A3/(2π·Cc), about 200 MHz with the bench load, and s1 becomes the dominant node. Rz is set near (1 + C_gate/Cc)/gm2 so that its zero lands on the pole of the gate nodes and the right-half-plane zero of Cc is removed.

The non-dominant poles are the gate nodes after splitting, gm2/C_gate with C_gate of about 70 fF on pgate and ngate together, near 700 MHz, and x itself, 1/(2π·R_L·C_x), above 1 GHz with 0.1 pF. That leaves about 55° at tt. Stage 3 stays outside the Miller loop, so the crossing scales with the load's resistance, as it does in the first design.

## 4. Bias

Every current in the DDCC is copied from the 10 µA input by cascoded mirrors whose output devices see the drain voltage of their diode. The input diode and each copy are pfet_01v8_lvt at L = 1 µm, with a low-voltage cascode on each copy and a matching device in series with the diode. The NMOS sinks (tails, M2's bias reference, the stack sinks) are mirrored in the same way from one NMOS reference branch. The cascode gates are made locally from weak diodes, one for the PMOS cascodes of the folded branch and stage 2, one for the NMOS cascodes, and one of their own for the zn mirrors' cascodes.

## 5. Z copy

The PMOS mirror that turns the pull current into zn gets its own cascode bias, set 0.2 V lower than the output cascode's, so that its input cascode keeps at least 100 mV above its saturation voltage at fast_hot and at ff, 85 °C and 1.62 V. The NMOS mirror gets the same treatment. The push and pull copies then agree within 0.5 % at every corner.

## 6. Headroom at slow_cold

The stacks below are at ss, 0 °C and 1.62 V with vmid at 0.81 V and the ladder nodes swinging ±0.2 V.

| Path                                  | Devices between the rails                                   | Room                    |
|---------------------------------------|-------------------------------------------------------------|-------------------------|
| input pair                            | tail sink, native pair, folded node under the PMOS source   | tail above 0.15 V at an input of 0.61 V |
| folded branch to s1                   | PMOS source, PMOS cascode, s1, NMOS cascode, NMOS mirror    | s1 at Vgs of M2, 0.5 V to 0.7 V, with 0.3 V under it and 0.5 V above |
| stage 2                               | PMOS source, PMOS cascode, pgate, floating pair, ngate, NMOS cascode, M2 | ngate at the pull device's Vgs, 0.45 V to 0.6 V, for two NMOS |
| output                                | push, cascode, x, cascode, pull                              | x swing ±0.25 V about vmid |

## 7. Start-up and risks

The folded sources give 40 µA against 25 µA tails, so the folded branch never starves (Design failures, note 4). The DDCC has no self-biased loop, since every current comes from the 10 µA input. The known risks are the loop crossing's dependence on the load at x, the right-half-plane zero if Rz is too small at slow_cold, and the tight room of two NMOS under ngate at slow_cold.
