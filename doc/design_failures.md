# Design failures of garlowpass

Each note below records a failure met while building the filter, its cause and its fix. The figures are from schematic simulations with the benches named in each note, unless a note names an extracted layout. Notes 1 to 11 were met on the blocks and the benches of the first cut, notes 12 to 20 on its whole filter, notes 21 to 23 on the trim strings again, notes 24 to 27 on the DDCC's second X follower, notes 28 to 30 on the drawn current follower, notes 31 to 34 on the drawn DDCC, notes 35 to 38 on the whole filter with both cells drawn, notes 39 to 44 on the register and its simulation, notes 45 to 47 on the model and the CI, notes 48 to 66 on the current follower's second cut and the mid-rail buffer, notes 67 to 77 on the third DDCC, notes 78 to 88 on the leaf cells and the macro drawn whole, and note 89 on the reset that a power-up needs. Note 38 is closed by the third DDCC, whose noise stands in signoff/pending, and notes 74 and 75 are still open.

## 1. Low-threshold PMOS below 0.35 µm

The first cut drew several pfet_01v8_lvt devices at L = 0.15 µm. The kit characterises that device from L = 0.35 µm only, and the short devices did not simulate. Every low-threshold PMOS now has L of at least 0.35 µm.

## 2. Regular PMOS input pairs at 1.62 V

The current follower and the mid-rail buffer first had pfet_01v8 input pairs. At slow_cold their source-gate voltage left the tail source in triode with the inputs at vdd/2. Both pairs are now pfet_01v8_lvt.

## 3. Native pair with a plain mirror load

The DDCC's native nfet_03v3_nvt pairs have a gm/gds near 10 at the lengths that keep their threshold usable. With a simple mirror load the X follower's loop gain was too low to hold Rx near 50 Ω. The pairs now fold into a PMOS folded cascode.

## 4. Folded cascode latched at start-up

While a folded source gave less current than its pair's tail, the folded branch starved and the X follower settled at a rail. The folded sources now give 45 µA against 25 µA tails, leaving 15 µA or more in each folded branch at every corner.

## 5. Starved floating pair in the class-AB stage

The DDCC's floating class-AB pair lost its current when the X current peaked at 40 µA, and the follower's output clipped. The stacks that set the floating pair now leave it a margin of 15 µA at the peak.

## 6. Narrowed cascodes pushed mirrors into triode

Narrowing the DDCC cascodes to save area raised their gate-source voltage, and the low-voltage cascode mirrors under them went into triode. The cascodes went back to their widths, and the DDCC headroom table checks every mirror.

## 7. Vector named gamma in ngspice

A control-section vector named gamma collided with a name that ngspice already holds, and the DDCC bench printed nonsense for the Z gain. The vector was renamed.

## 8. alter inside foreach

ngspice did not substitute a loop variable inside `alter @v$var[acmag]`, so every pass of a loop altered the same source. The stability bench now names each probe with the loop number directly, as in `alter vprobe$loop ac = 1`.

## 9. FFT leakage in the distortion benches

The ngspice fft with a window leaked enough of the fundamental into the harmonic bins to read about −50 dBc on a clean tone. The distortion benches now sum the harmonics by direct Fourier integrals over whole periods of the linearised output.

## 10. Nested variable names in ngspice

A control-section reference of the form `$out_{$loop}` is not expanded by ngspice. The stability bench keeps the loop's nets in lists and indexes them as `$outs[$loop]`.

## 11. Trapezoidal integration of the whole filter

With the default trapezoidal method the tran bench read −3.8 dB at 1 MHz, against −2.6 dB with gear, and ran 15 times longer. The sign-off configuration sets method=gear for every run.

## 12. Phase of the X-follower loops

The X-follower loops enclose the ladder, whose own loops turn the loop phase up through +180° a decade below the crossover. Reading the margin as 180° plus the unwrapped phase printed 421°. The stability bench now wraps the phase at the last unity crossing into one turn before it reads the margin.

## 13. Current-follower loop in the filter

In the filter the current follower's x node carries the ladder's C2, which adds an integrator to the loop. The gain nodes added a second one below crossover, and the stability bench read a margin of −4° at tt. Shortening the gain-node strips restored the margin but dropped the loop gain at 4 MHz from 23 dB to 7 dB, and the passband loss rose by 1.3 dB. A 3.2 pF capacitor in series with 4.6 kΩ across the gain nodes now flattens their impedance above about 10 MHz only. After the ladder refit the margin is 53° to 63° over the three corners.

## 14. Mid-rail buffer margin

The buffer drives its 20 pF decoupling capacitor and both ladder capacitors to vmid, and its gain-node pole sat near the 35 MHz crossover, for a margin of 38°. The gain-node strips were shortened from 150 µm to 50 µm. The margin is now 55° to 56°. The mid-rail bench's output impedance rose from 114 Ω to 176 Ω, and it reads 191 Ω at 20 MHz, so the budget of 100 Ω is missed.

## 15. Trim switch capacitance against the code

The plan sized every switch at 15 % of its segment with the widest switch at the ladder node. The least significant switch of R1a was then 310 µm wide, and its channel capacitance at n1 moved with bit 0 against the resistance step. The trim bench found the tone ratio moving the wrong way between codes 10 and 11, and f0 rose by 0.5 % from code 8 to code 9. Every switch now has the same on-resistance, and the fixed part of each string is split over both ends so that no switch touches a ladder node or x. At 4 % of R_nom the sweep bench still found one wrong-way step at tt, from code 15 to code 16, and 37 dB at 16 MHz at code 2. At 6 % of R_nom no step goes the wrong way at any corner, and the switches add about −2 % to the held drift at code 6, 85 °C and 1.62 V. Half-width dummies driven in antiphase were tried to hold the channel capacitance constant, but they lowered the attenuation at 16 MHz by about 5 dB and were dropped.

## 16. Segment left in parallel with its closed switch

The first equal-resistance strings treated a closed segment as the switch alone, but the segment stays in parallel with it. The string law was 2.2 % off and the smallest step was 6 % of the nominal. Each segment now solves seg² / (seg + ron) equal to its binary step, and the trim array bench reads a law error of 0.25 % at tt.

## 17. Ladder fit stalled

The Gauss-Newton fit of the ladder capacitors took a full step from code 13 and rose from 1.4 dB to 2.6 dB rms error, so it stopped with the old values. The fit is now a damped Levenberg-Marquardt search over 0.5 MHz to 8 MHz, and it reaches 0.09 dB rms in three iterations.

## 18. Two runs of one bench

Two runs of the same bench at different corners share one build folder, and the second emptied the first's results. Benches are run one corner at a time.

## 19. DDCC headroom at 85 °C and 1.62 V

At 85 °C and 1.62 V the DDCC block bench read an X-loop gain of 9 dB at 100 kHz, against 36.5 dB at 27 °C, and Rx rose from 41 Ω to 165 Ω. The folded cascode and its current source share the room between vdd and the push device's gate, which shrinks as the low-threshold push device's gate-source voltage falls with temperature. The trimmed corner then fell to 3.35 MHz at tt and 2.99 MHz at fast_hot, both at 85 °C and 1.62 V. Three changes were made. The folded cascodes were doubled in width with a stronger gate diode, every device mirrored from the bias input was doubled in width to lower its saturation voltage, and 10 fF on each gain node restored the loop margin that the extra gain took. Rx is now 29 Ω at tt, 44 Ω at slow_cold and 39 Ω at fast_hot, and the held corner at fast_hot, 85 °C and 1.62 V rose to 3.53 MHz. That still misses 3.6 MHz. A longer or regular-threshold push device gives the room but lowers the β pole to 135 MHz at tt or breaks slow_cold, so the remaining fix is a follower with more headroom, such as a gain-boosted or two-stage X loop.

## 20. Trim search stopped by passband ripple

One mismatch sample at fast_hot read +0.396 dB at code 0 and +0.449 dB at code 15, and the search stopped on a wrong-way step. Both readings lay inside the passband, where ripple may order them either way without moving the bisection. The search now ignores the order of two readings that are both above −0.5 dB, and a pytest case holds that wiggle.

## 21. Equal switches at the major carry

With every switch at 6 % of R_nom, four switches close and one opens from code 15 to code 16, so that step carries three switches' worth of on-resistance, which moves with process, supply and temperature against the resistors. The trimarray bench read a smallest step of 0.56 of the mean at ff with the high resistor corner and a largest of 1.63 at ss with the low one. Each clear bit now closes a switch and a series resistor across its segment, sized so that the switch's share of the steps runs 1, 1, 2, 4, 8 from bit 0 up, and the carries cancel it. The trimarray bench now reads 0.90 to 1.13 over the three corners and both passive crossings, and the strings drift less from 27 °C and 1.8 V to 85 °C and 1.62 V than before at codes 5, 13 and 25.

## 22. Switch capacitance moving inside the strings

At tt the old strings' resistance steps were within 5 % of the mean, yet the sweep bench read a step of 0.20 of the mean from code 15 to code 16 and 4 dB less attenuation at 16 MHz. Capacitance inside an R1 string acts partly at x, and the nodes between the fixed head and the switched bits moved towards n1 whenever the lower bits closed. With the shunts of note 21, the fixed part moved to the x end and bit 0 at the ladder node, the carries went the other way, to 1.55, and with the most significant bit at the ladder node back to 0.33.

## 23. Switch at the near end of its shunt

With bit 0 at the ladder node and each switch at the ladder end of its shunt, the sweep bench still read 1.55 at the carries into bits 3 and 4. Each switch now sits at the far end of its shunt, behind its series resistor, which takes its capacitance off the nodes that move most at a carry, and the sweep bench reads 0.68 to 1.37 at tt, 0.70 to 1.35 at slow_cold and 0.69 to 1.38 at ff with the high resistor and capacitor corners.

## 24. Nested Miller around a low-gain output stage

The reviewed plan compensated the three-stage X follower with a capacitor from x into the mirror-side folded node and a second one from x to ngate. The output stage gives a gain of only about 1.2 into 1.5 kΩ while the gate nodes carry about 100 fF, so the inner capacitor could not split the poles, s1 and ngate both integrated, and the ddcc bench read 2° of margin at a 206 MHz crossing at tt. A capacitor between pgate and ngate raised it to 7° only. The cell now has one Miller capacitor from ngate into fold_b, a current buffer with no right-half-plane zero. Its crossing is Gm1·A3/Cc and moves with the output stage's gm, from 78 MHz at slow_cold to 142 MHz at fast_hot.

## 25. One-sided drive of the floating pair

With the class-AB driver pulling ngate only, pgate was reached through float_p alone, at 67 µS into about 60 fF. That put a pole near 180 MHz on the push side, pgate and ngate moved about 3 to 1, and the driver stage gave only 28 dB. float_p was widened to 8 µm and the pgate source lengthened to L = 2 µm, which balanced the pair and raised the loop gain at 100 kHz from 935 to 1729 in the ddcc bench at tt.

## 26. Gate capacitance sets the second pole

The push and pull devices, their replicas and the floating pair load pgate and ngate. Removing that capacitance in a test moved the loop phase at 160 MHz from −142° to −116°. Raising the driver stage from 20 µA to 30 µA gave part of it back, at the cost of a supply current of 300 µA at fast_hot.

## 27. Headroom script and the cascoded input diode

doc/headroom.py loaded each bias output with a copy of the diode on its block's ib pin and looked for a device with drain and gate on ib. The second DDCC's input diode is cascoded, so the script stopped with "expected one diode on the ib pin of ddcc". It now accepts the cascoded diode.

## 28. Latch-up spacing in the current follower's PMOS region

The first DRC run of the drawn current follower gave 16 places where p-diffusion lay more than 15 µm from an n-tap (rule LU.3), for example at (25.61, 38.595). The PMOS region, about 48 µm by 40 µm, had a tap ring only at its edge. N-tap strips across the region between the PMOS rows fixed it.

## 29. Tap contacts against the ring

The new tap strips' contacts ran to within 0.13 µm of the ring's contacts where they meet it (rule licon.2), for example at (10.57, 46.245). The strips' contacts now stop 0.5 µm short of their ends.

## 30. Finger widths of the drawn current follower

The drawn current follower drew 160.9 µA at tt against the schematic's 142.2 µA. The kit's models bin on the finger width, and the layout splits each wide device into fingers of 2.5 µm to 6.25 µm. The schematic now carries the layout's finger counts, and the cf bench reads 160.85 µA on the schematic and 160.9 µA on the extracted layout.


## 31. Stub room in the pair rows

The first placement of the drawn DDCC packed each row to its own width, and the stubs from the common-centroid pair rows found no free column to reach their tracks. Every row now spreads over the width of the widest, which leaves each stub a column of its own.

## 32. Nets on a single rail

Nets that join only the devices of one diffusion, such as the mirror's internal cascode nodes, were first given channel tracks with a single stub each, which the track drawing rejects. A net that appears on one rail only now stays on that rail and gets no track.

## 33. Gate contacts of short devices

The kit's generator places the gate contacts of devices shorter than 0.26 µm on alternating sides of the diffusion, so the row's gate rails above the diffusion missed every second finger. The short devices (the low-threshold pull devices and cascodes of the X stage) are now drawn one finger to a generator cell, which keeps every gate contact on the rail side.

## 34. Metal3 beside the Miller capacitor

The first drawing ran the capacitor's stubs in metal3 beside its plate, against the rules capm.2b_a and capm.11. The bottom plate now drops straight to its track, and the top plate leaves in metal4 and drops 3 µm clear of the plate.

## 35. Margin of the drawn DDCC inside the filter at fast_hot

With both cells taken from their extracted layouts and the ladder refitted, the stb bench read pm_ddcc of 33.2° and pm_cf of 35.4° at fast_hot, both on the loop of the second DDCC, whose zn and y3 sit on the current follower's input n3. The schematic DDCC with the same capacitors read 48.2° and 46.9°. A Miller capacitor of 5.5 µm restored 56.9° and 61.7°, but dropped the first DDCC's crossing at slow_cold to 14 MHz and the β1 pole at tt to 68 MHz, and its X output resistance at 4 MHz rose to 132 Ω. A 4.6 µm capacitor with about 8 kΩ in series (res_high_po, 0.35 µm by 8.4 µm) adds a left-half-plane zero near the second pole, and the stb bench reads pm_ddcc 55.2° and pm_cf 53.1° at fast_hot with the β1 pole at 201 MHz at tt.

## 36. X output inductance inside the second inductor

The ladder fit on the drawn cells brought C2 from 11.5 pF to 6.1 pF with a 3.8 µm Miller capacitor, to 3.0 pF with the compensation of note 35, and to zero with the 5.5 µm capacitor alone. The X terminal's output resistance rises with frequency as the loop gain falls (98 Ω at 4 MHz at tt in the ddcc bench), and that inductance adds to the simulated one in series with the second inductor's resistors. The fit absorbs it at tt, but it moves with the X loop's crossing over process, supply and temperature, so a wider X loop rather than a larger capacitor is the way to hold the corner.

## 37. Trim search at the passband's edge

In the mismatch run of the stretch row, sample 8 at tt stopped the tester's trim with "the ratio moves the wrong way": code 0 read −0.523 dB and code 7 −0.511 dB, both just outside the −0.5 dB that the search took as passband ripple. The search now also takes a rise of up to 0.1 dB between two readings that both lie at least 1 dB above the target, where their order cannot move the bisection. The unit test of that case reads the sample's three figures.

## 38. Flicker noise of the folded-cascode mirror

The stretch noise row read 281 nA to 385 nA with the three-stage DDCC, against 42 nA to 55 nA for the first cut. A .noise run of the noise bench at tt with a summary for each device read 342 nA at the output, of which 311 nA came from the first DDCC, 125 nA from the second and 31 nA from the current follower. In each DDCC the eight fingers of the folded cascode's NMOS mirror (mirror_in and mirror_out, 8 µm by 0.5 µm at 34 µA) gave most of it, mainly flicker noise, since the degenerated pairs give little gain ahead of the mirror. The mirror was kept short for its pole. A longer mirror, whose flicker current noise falls as the square of its length at a fixed current, is the fix to try, and it has not been tried yet.

## 39. Unknown state on every register input edge

The first co-simulation bridged the register's inputs with an undefined band between 30 % and 70 % of the supply. Every sclk edge then passed 0, unknown and 1 to the logic in Icarus, which took the step into unknown as a rising edge of its own, so each edge shifted the frame twice. The input bridge now has one threshold at half the supply.

## 40. Reset held low from time zero

A reset held low from the start of a transient gave the register in Icarus no falling edge, so its flops stayed unknown after the release, and the strings read code 0 after power-up. The harness now lets rst_n rise with the supply and pulses it low for 100 ns once the supply is up, as a supervisor does. The register also drives the strings with the stored code for as long as rst_n is low, which holds the code about an operating point.

## 41. No register output at an operating point

Icarus under d_cosim gives no output at an operating point, so every ac deck sat at code 0. The trim decks' test plant read a trimmed corner of 6.68 MHz where 4.04 MHz was due.

## 42. Time reversal in the Icarus co-simulation

The power bench stopped at 1.0 µs of its supply ramp with "time reversal in Icarus Shim VPI": ngspice rejected a step after an input edge and called the logic at an earlier time.

## 43. Standard cells as transistors in every ac run

The register's synthesised netlist as the kit's transistors took 18 s against 5 s for one ac deck of the trim bench at tt, and 26 s against 8 s for its dc deck, and the clean-clone CI took 37.6 minutes. The same netlist now runs as event-driven XSPICE gates, each standard cell a lookup table of its Liberty function and each flip-flop an XSPICE flip-flop with its clear, typed out by netlist/trim_register.py. These gates hold at an operating point, take the rejected steps of a transient, and cost no more than the filter. Only the output buffers stay transistors. An earlier attempt of this cut, with the filter's transients on a Verilator co-simulation and its ac runs on the transistors, drew different mismatch for the filter in the two kinds of deck, since each device draws in netlist order, and sample 1 then read 4.668 MHz after a trim to code 10. The filter stays first in the macro's netlist.

## 44. Switch element in the test plant

The trim decks' RC test plant first closed its code capacitors with ngspice's switch element, which read open in an ac analysis whatever its control voltage. Each bit now closes through a resistor whose value follows its code line.

## 45. Model defaults off the nominal code

The logic bench's trim chose code 11 on the model's default parameters, which held ideal blocks but the capacitors fitted to the drawn blocks. Ideal blocks with those capacitors put the corner near 3.8 MHz at code 13. The defaults are now the ideal-element ladder synthesised for 4.0 MHz, and the bench's trim chooses code 13. The model bench gives every capacitor as built.

## 46. String capacitance missing from the model

The model's first cut at tt read 3.955 MHz at code 13 against 4.014 MHz on transistors (−1.47 %), and 52.1 dB at 16 MHz against 43.4 dB. Each SFI's strings load its nodes n, x and m, and the capacitance at x (113 fF at code 13) is copied to zn. The model bench now characterises each SFI's string capacitance as a three-by-three matrix at code 13, and the error fell to 0.14 % at tt. The matrix is taken at code 13 for every code, and its x entry runs from 165 fF at code 0 to 53 fF at code 31, which likely explains the larger error at slow_cold (code 6).

## 47. Clean-clone CI over 30 minutes

With the model bench's three trims, the register's flow and logic benches, and the tone pairs 0.5 µs longer for the serial write, the clean-clone CI took 33.0 minutes (235.7 minutes of CPU) after the register's gates moved to XSPICE. The tone pairs now run at reltol 1e-3, a tenth of the sign-off configuration's tolerance: at codes 6, 7, 13, 14, 23 and 24 of the three corners the ratio moved by 0.0011 dB at most, and each transient took 17 % less time. The pytest cases now run beside the sign-off configurations, and the model bench characterises its blocks beside its transistor trim, since its runs come last. The next clean-clone CI took 31.5 minutes. Running each trim's two end codes and its final ac runs at once as well put 15 runs on 8 cores, and each trim's CPU time rose from 245 s to 390 s, so that was taken back.

A clean-clone CI with `make -j4 check` passed the job count to the flow bench's own make of the stock flow, which then stopped with no rule for 2_1_floorplan.sdc, and the flow rows failed. .ci/run calls `make check` again.

On the next machine a clean-clone CI of the same commit was stopped after 29 minutes with its trims at their fourth transient. One tone-pair transient took 61 s alone and about 90 s with the rest of the run beside it. The run folders showed the cause. The tester's trim at 27 °C and 1.8 V ran again at each of the five conditions of a process corner, and again in the thd and model benches, so 33 trims ran where 5 differ, beside the 10 mismatch samples of f0_trimmed_mismatch.

The trim, thd and model benches now share their ngspice runs within one sign-off run (trim/spice.py). The deck as ngspice reads it, with its includes in place and its comments dropped, keys a folder in the run's build folder. The first bench to need a deck runs it, and the others wait on its lock and copy its outputs, so a failed run is never copied. The trim decks include a header written at the trim condition, so the five conditions of one corner give the same deck. The tone pair also moved from Gear at 2 ns to trapezoidal steps of up to 4 ns. Against Gear at 1 ns at the three corners' codes, Gear at 2 ns read the ratio 0.012 to 0.016 dB low and the trapezoidal run 0.017 to 0.021 dB low, in about half the time. The clean-clone CI then took 33.5 minutes, and the mismatch samples, which no other bench shares, formed its tail.

The fit now starts at 2.5 µs instead of 3.5 µs. At every code of the ff_high trim and at the three corners' codes, fits from 1.5 µs on matched those from 3.5 µs within 0.0002 dB. The search also measures code 0 or 31 only when its bracket reaches it, so a trim inside the range takes five transients instead of seven. It then no longer sees a wrong-way reading between code 0 and the first middle code, which stands in signoff/pending as trim_search_first_step. The next clean-clone CI took 23.4 minutes, with every configuration SIGNOFF PASS and the same codes and figures as before.

Sharing runs between benches was then taken out, because a bench's figures must come from simulations that the bench itself ran. The trim bench runs the tester's whole search only at the trim condition of its process corner or sample. A clean-clone CI of the old cells in which every other run took the code of the tester's bisection on the small-signal ratio at the trim condition took 18.1 minutes for make check (1083 s) and read the same codes as the tester. With the third DDCC at fast_hot the two ratios put the target between codes 23 and 24 on opposite sides of the midpoint (0.012 dB nearer 23 on the small-signal ratio, 0.034 dB nearer 24 on the tone pair), so the tester chose 24 and the small-signal search 23, and trim_code_agreement failed. The runs away from the trim condition now use the small-signal bisection only to find the two bracketing codes, and run the tone pair at both to keep the nearer, which takes two transients.

## 48. Current-follower loop held back by the x node

The cf cell's common-source push-pull put x on the cascodes' drains, so x had no conductance of its own and the ladder (1.08 kΩ above 4 MHz with 2 pF at n3) set a pole near 60 MHz inside the loop. A crossing at ten times f0 was then out of reach with margin. The cell was rebuilt with x on the sources of a native NMOS and a low-Vt PMOS follower, regulated by a folded-cascode amplifier through a replica battery, with the follower drain currents copied to z by wide-swing cascoded mirrors. The followers' conductance adds to the ladder's at x, and the cf bench reads 41 to 61 MHz with 54° to 71° of margin, and 20 Ω to 58 Ω plus 1.7 µH to 2.8 µH at 4 MHz over tt, slow_cold and fast_hot (schematic).

## 49. Body effect of the PMOS follower at slow_cold

With its body on vdd the PMOS follower's threshold was 0.66 V at slow_cold with x at 0.81 V, so its gate pg sat 0.15 V above vss and the sink under the battery was near triode. Copy distortion was −39.6 dBc there. fol_p and the battery's PMOS now take their bodies from their sources (fol_p's n-well on x). pg rose to 0.27 V and the distortion to −54.8 dBc, still short of −57 dBc; the x input current itself distorts (−53.5 dBc in the cf bench), so the follower's conductance on its weak half-cycle is the next suspect.

## 50. Quiescent spread from the short replica devices

With the native devices at L = 0.6 µm and the PMOS at 0.35 µm, the followers ran 14 µA at slow_cold and 35 µA at fast_hot for a ratio of 3, because each follower's drain sits far from its diode-connected replica and both short devices have strong drain-induced barrier lowering. L = 0.9 µm (the native model's longest bin) and 0.5 µm narrowed this to 18 µA to 34 µA at a ratio of 3.5. A cascode on each replica would match the drains and is not yet tried.

## 51. No room for the PMOS mirror's cascode at fast_hot

The wide-swing PMOS mirror needs the low-Vt threshold to exceed both devices' Vdsat plus their margins. At fast_hot the threshold is 0.26 V and the devices carry 31 µA to 34 µA at 85 °C, so the input cascode ran in triode (Vds 0.17 V against Vdsat 0.22 V) and the copy read 1.0125 against 1 ± 0.5 %. A separate cascode bias only moved the shortfall between the two devices. The rail device must stay low-Vt for the native follower's drain room at slow_cold (g = vdd − Vsg). A flatter quiescent current (note 50) is the first remedy.

## 52. Current-follower loop meets the second DDCC at n3

In the filter's stb bench the new follower's loop crosses at 56 MHz to 72 MHz with only 19° to 27° of margin, although the cf bench shows 54° to 71°. The loop gain in the filter is flat near 15 dB from 10 MHz to 25 MHz and falls with a phase dip from 25 MHz to 40 MHz, where the second DDCC's X loop (its y3 and zn on n3) crosses. The cf bench's stand-in for that DDCC (1 MΩ at n3) does not carry it. Lowering the cf bench's crossing to 38 MHz, or doubling the followers' width, left the filter's crossing above 50 MHz and its margin below 27°. The cf bench needs a stand-in for the second DDCC's loop at n3 before the crossing is chosen.

## 53. The cf bench's stand-in at n3 hid the x pole

The cf bench loaded n3 with R1b and R2b to vdd/2, about 1.08 kΩ, with 2 pF. In the filter the second DDCC's zn returns most of the current that those resistors draw from x2, and n3 sees 2 kΩ to 5 kΩ from 10 MHz to 40 MHz beside the 2 pF shunt (admittance measured with the follower replaced by a source, tt). The followers' own conductance, 0.34 mS at tt, then put the x pole near 22 MHz inside a loop that crossed at 66 MHz, which the 1.08 kΩ stand-in had pushed to about 80 MHz. The cf bench now instantiates the second DDCC with R1b, R2b, C2, the n3 shunt and C_B as the ladder has them, and its margins read 1° to 7° above those of the stb bench.

## 54. Follower gates carried along by x

With 32 fF from ng to vss, the follower gates followed x through their gate-source capacitance by about a quarter, so the followers gave x 0.34 mS where their transconductance was 0.8 mS. Adding capacitance at ng alone (0.58 pF) brought the margin in the filter to 58° but the input inductance to 6.8 µH at tt. The fix is comp_c of about 0.6 pF at ng through comp_r of 5.6 kΩ to vss, a zero near 47 MHz that gives back the phase of the x pole, with a wider native pair at twice the current (21 µA a side) and wider followers for the integrator's gain. pm_cf in the stb bench rose from 19° to 27° to 52° to 54° at tt, slow_cold and fast_hot.

## 55. Fold cascodes starved by a stronger shared cascode bias

To give the PMOS z mirror's rail devices more room, the vbcp diode was widened from 1.6 µm to 4 µm. vbcp also biases the fold cascodes, and the fold sources fell to 0.18 V at slow_cold against a Vdsat of 0.155 V. The battery current fell with them and the followers ran at 13 µA at slow_cold. The z mirror cascodes now take their gate from vbcm, a bias branch of their own of 2.3 µA, and vbcp is back at 1.6 µm.

## 56. Short PMOS cascodes in the z mirror

With the PMOS mirror's cascodes at 48 µm by 0.5 µm over rail devices of 100 µm by 1 µm, the cascode drains sat 0.34 V apart (g against z), and drain-induced barrier lowering moved their sources 14 mV apart. The rail devices, near the edge of saturation at 20 µS, then gave a gain of about 1.008 at tt and 1.017 at fast_hot. The cascodes are now 120 µm by 1 µm and the rail devices 80 µm by 1.5 µm, and the gain reads 1.0014, 1.0003 and 1.0033 at tt, slow_cold and fast_hot.

## 57. Fold cascodes of 1 µm against the loop margin

The x offset at fast_hot was −2.4 mV with the fold cascodes at L = 0.5 µm, because their drains (na near 0.56 V and ng near 1.05 V) differ and their sources, and so the pair's drains, moved apart with them. At L = 1 µm the offset fell to −1.4 mV, but the fold nodes' pole took 6° from pm_cf in the filter (47° at fast_hot), and a larger or smaller comp_r did not recover it. L = 0.7 µm gives −1.9 mV and 52°.

## 58. Follower quiescent current still spreads by two

The followers run 19.6 µA at slow_cold, 27.6 µA at tt and 38.7 µA at fast_hot, since fol_n's drain sits 0.1 V to 0.6 V above x while its replica chain_n is a diode at about 0.15 V. The spread sets the supply current at fast_hot (173 µA against 144 µA at tt) and the wide-swing PMOS mirror's room there (note 51). A cascode on chain_n with its gate on g would give the replica fol_n's drain voltage and has not been tried.

## 59. Wiring at the fold nodes of the drawn follower

The first drawing of the second cut passed DRC and LVS, but its extracted cell read a margin of 48.4° at tt and 46.5° at fast_hot in the cf bench against 56.0° and 52.6° on the schematic, and pm_cf in the filter fell to 45.3° to 46.5°. With each node's wiring capacitance removed in turn, the fold nodes fa and fb and the pg mirror's gate na gave back 3° to 4° each. Their tracks ran side by side in the channel, and the pg mirror shared rails with the bias devices across a whole row. The fold sources, fold cascodes and pg mirror now form groups of their own, the pg mirror beside the pair, and the channel puts a bias track between fa, fb and na. The extracted margins rose to 50.1°, 54.6° and 47.7°, and pm_cf in the filter to 47.0° to 48.4°.

## 60. Output devices shorter than their loads

In the mid-rail buffer's redesign the sink device went to L = 0.15 µm for a small gate while the gain-node loads stayed at L = 0.5 µm. The sink device's quiescent current is set by its ratio to the loads, and with unequal lengths it ran 25 µA at slow_cold and 70 µA at fast_hot (midrail op at each corner, schematic). Every NMOS that shares a gate level with the loads (loads, sink drive, sink diode, sink device and source drive) is now nfet_01v8_lvt at L = 0.3 µm.

## 61. One-to-one PMOS mirror at L = 0.15 µm

The sink path's PMOS mirror at L = 0.15 µm copied 2.4 µA as 5.0 µA, because its two devices sat at 0.71 V and 1.18 V of Vds. At L = 0.5 µm it copies 4.23 µA as 4.26 µA at tt.

## 62. Cascode bias from a fixed tap of the divider

The cascodes take their gate from the divider, so the room between the pair's source and the gain node (vmid plus the pair's Vsg less the load's Vgs) is split by a ratio of vdd. At ff, 85 °C and 1.62 V that room is only 0.46 V, and a tap at 0.25 vdd put the cascodes in triode while a tap at 0.33 vdd put the pair there. The midrail bench read 102 Ω to 130 Ω there in those trials. The tap now sits at 4/14 of vdd, the pair is long (L = 0.5 µm) for a lower gds, and the cascodes are L = 0.5 µm, which gives 60 mV to 167 mV of margin there in doc/headroom_midrail.md.

## 63. Mid-rail margin in its own bench against the filter

With 20 pF of decoupling a sizing of the buffer showed 54° in the midrail bench and 32° in the stb bench at tt, where its loop crossed at 77 MHz against 45 MHz. The bench's ladder capacitors return to an ideal vdd/2, but in the filter they add only about 7 pF near the crossing, so the loop crosses higher there. The decoupling is now 40 pF (24 units), and the stb bench reads 50.0° to 59.0° over tt, slow_cold and fast_hot, under the aim of 55° at tt and fast_hot.

## 64. Tail headroom under the long pair

The long pair raised its source, and the tail held 18 mV at slow_cold with −100 µA at vmid in doc/headroom.py. The bias diode and the tail were widened together (W = 20 µm and 72 µm, L = 1 µm), which lowers their Vdsat from 0.16 V to 0.12 V at slow_cold. The tail now holds 59 mV there. The bias block's mid output gains 60 mV of compliance from the lower diode voltage.

## 65. Follower and mid-rail loops crossing together at vmid

With the 40 pF mid-rail buffer and the drawn follower, the stb bench read pm_cf of 45.9°, 50.4° and 43.0° at tt, slow_cold and fast_hot, and 39.5° at ss_low. Both loops crossed near 50 MHz, and each met the other's closed-loop peak there. The follower's ref is vmid and its z copy returns to vmid through the load, so a current into n3 moved vmid by 133 Ω at 50 MHz at tt, more than the buffer's own 97 Ω. The 2 pF shunt from n3 to vss held the follower's x pole inside its loop and made n3 peak at 1.29 kΩ and 1.38 kΩ near 60 MHz at tt and fast_hot (current injected at each node of the closed filter, extracted follower). With vmid held by 1 µF, pm_cf was still only 48.1° and 44.6° at tt and fast_hot, and with n3 held, pm_midrail rose from 50.5° and 48.4° to 58.6° and 55.1°.

The shunt is gone. It was added for the second DDCC's loops when the old follower left x without conductance, and the drawn follower's own conductance now holds n3. pm_ddcc2 moved by under 1.5° at every corner. Without the shunt pm_cf reads 65° to 80°, and the buffer's decoupling grew from 24 to 30 units (40 pF to 50 pF), which moves its crossing down to 38 MHz at tt and 47 MHz at fast_hot. At 28 units pm_midrail read 54.4° at fast_hot. The cf bench drops the shunt as the ladder does.

## 66. The n3 shunt and the third DDCC

In a scratch copy with the third DDCC of branch ddcc (commit 3214fc4) on the schematic, the second DDCC's X loop crosses near 100 MHz and read 63.3° and 56.1° at tt and fast_hot with the 2 pF shunt, but 56.0° and 48.3° without it. Its pm_ddcc still meets the locked row at slow_cold (65.4°). The third DDCC therefore wants a lower n3 impedance near 100 MHz, where the follower now crosses on the schematic, and a smaller shunt or a series resistor with it is to be chosen when that DDCC is merged.

## 67. Miller capacitor into fold_b at ten times its size

The third DDCC first kept the second DDCC's compensation form with a capacitor of 14 µm by 14 µm from ngate into fold_b. The ddcc bench read a loop gain flat at 2 dB to 3 dB from 50 MHz to 500 MHz, a crossing at 577 MHz and a margin of −75° at tt. The folded cascode carries only 16 µA, so fold_b sits at about 4.5 kΩ, which is not low against the capacitor above a few tens of megahertz, and the pair's current reached ngate through the capacitor directly. The capacitor (11 µm by 11 µm) now runs from s1 to ngate across the driver, with about 6 kΩ of res_high_po in series, whose left-half-plane zero sits above the crossing.

## 68. Folded sources from ib starved by the constant-gm tails at fast_hot

With the folded sources copied from ib and the tails from the constant-gm core, the tails drew 59.7 µA a pair at fast_hot against 40.7 µA at tt, as much as a folded source gave. The folded nodes fell to 0.3 V and the operating point settled with ngate and pgate at vdd. The folded sources now copy the core current through fold_ref, so they carry about 1.3 times the tail current at every corner. The same run showed each folded source at the edge of triode at tt (0.31 V across it against a Vdsat of 0.31 V), since its cascode shared pcas, so the folded cascodes have a gate of their own, fcas, from a regular-threshold diode.

## 69. Cascoded stack sources at slow_cold

The class-AB stacks of the first sizing kept their cascoded current sources. At slow_cold the two NMOS diodes took 1.43 V, and stackn_source_cas held −162 mV and stackp_sink_cas −94 mV. Both cascodes were removed and the floating NMOS and its replica lengthened to 0.5 µm, which leaves stackn_source 0.195 V at slow_cold.

## 70. Start-up pull-down at full gate drive

The start-up node's pull-down, 0.42 µm by 20 µm with its gate at vdd, drew 2.9 µA at tt, more than the rest of the start-up circuit needs. Its gate now sits on nbias at 0.42 µm by 8 µm, and it draws 0.15 µA.

## 71. Longer folded-cascode mirror against the margin

Lengthening the folded cascode's NMOS mirror from 1 µm to 2 µm for its flicker noise dropped pm_x at fast_hot from 47.2° to 40.3° in the ddcc bench, and lengthening the zn NMOS mirror to 1.2 µm at a Vdsat near 0.25 V moved γ at slow_cold from 0.9934 to 0.9908. The folded mirror stays at 1 µm and the zn NMOS mirror is 4 µm by 1 µm.

## 72. The filter oscillates after its power-up ramp

With the third DDCC in the filter at tt, the stb bench reads 62.5° of margin on both X loops, yet the power bench reads 2.16 mW and the tran bench a gain of +6.6 dB at 1 MHz. After the 2 µs supply ramp of the power bench, x1 swings 1.57 V peak to peak at about 0.8 MHz, with s1 and pgate of the first DDCC from rail to rail and its bias (cgm_n, ntail, start) steady. From a steady supply the same deck stays quiet and draws 0.911 mA (1.64 mW). The X loop therefore holds a large-signal limit cycle that the small-signal margins do not show. A degeneration of about 4 kΩ between split tails did not remove it. Note 54 gives the cause and the fix.

## 73. Steered input pairs leave x without control

The limit cycle of note 72 is an astable multivibrator made of the first DDCC and the ladder around it. Its waveforms at tt show iin − m1 and n2 − x1 swinging ±1 V in opposite senses, about seven times the 0.15 V that steers an undegenerated pair fully. With pair 1 steered one way and pair 2 the other, the two tails cancel at the folded nodes, s1 receives no net current, and x1 runs to a rail. iin follows x1 through R1, since the input sees 20 kΩ of source, so pair 1 stays steered while m1 charges towards x1 through R2 and C1. When iin − m1 has decayed into the linear range, pair 2 is still steered, the balance tips and x1 crosses to the other rail within about 0.1 µs, which steers pair 1 the other way again. The cell's bias does not take part.

The cycle is a second stable state of the filter and not a fault of the power-up alone. The table below lists the runs that showed it, each on the schematic at tt unless stated.

| Run | Result |
|-----|--------|
| Steady supply, 20 µA for 200 ns into iin | quiet |
| Steady supply, 100 µA for 200 ns into iin | the same cycle |
| Third DDCC as DDCC1, second DDCC as DDCC2, 2 µs ramp | the same cycle |
| Second DDCC as DDCC1, third DDCC as DDCC2, 2 µs ramp | quiet |
| Second DDCC in both places, 300 µA for 1 µs into iin and out of it, fast_hot | quiet |

The fix gives each main pair a range pair beside it, a degenerated native pair on split tails with a res_high_po between its sources, which keeps its transconductance while the main pair is steered. The two rules that the trials below set are a transconductance of about 25 µS a range pair, so that the follower stays fast while the main pairs are steered, and more tail current in the feedback pair's one (y3 against xs) than in the input pair's one (y1 against y2), so that the steered pairs never cancel. The kick in this table is 300 µA for 1 µs into iin and then out of it, from a steady supply.

| Range pairs | Result |
|-------------|--------|
| Equal, 5 µA a side, about 9 µS | cycle at tt |
| 2.5 µA and 5 µA a side, about 9 µS | quiet at tt, cycle at fast_hot |
| Equal, 3.6 µA a side, about 22 µS | cycle at tt, slow_cold and fast_hot |
| Equal, 7.1 µA a side, about 25 µS | quiet at tt and fast_hot |
| 3.6 µA and 7.1 µA a side, about 25 µS | quiet at all three corners |
| Equal 3.6 µA pairs and a third pair on y3 and xs coupled by two low-Vt diodes | cycle at slow_cold |
| 5.3 µA and 7.1 µA a side, about 25 µS | quiet at all three corners, also with 1 mA for 2 µs, but 1 of 30 mismatch samples held a 2.6 MHz cycle of ±50 µA at iout after the power-up ramp |
| 5.3 µA and 10.6 µA a side, about 25 µS | quiet in all 30 mismatch samples at tt after the power-up ramp |

The last row is built. The range pairs draw their current from the folded sources, which grew from 53.6 µA to 70 µA, and the filter's power at tt rose from 1.64 mW to 1.75 mW. The two range pairs must add the same transconductance, or β1 moves off β3. At different currents their devices' 1/gm differ, and range1_res is about 9.5 kΩ shorter than range2_res to make up for it. That difference follows the devices and not the resistors over the corners, and β1 − β3 reads +0.006 % at tt, −0.22 % at slow_cold and +0.14 % at fast_hot, and moves from −0.03 % at 0 °C to +0.075 % at 85 °C at tt. With 3.6 µA and 7.1 µA the same spread was −0.28 % to +0.19 % over the corners.

## 74. Output offset against the output stage's poles

The offset bench (bench/offset.sp) reads the output's DC current after the power-up ramp. Over 30 mismatch samples at tt it reads −8.76 µA to +7.10 µA (σ 3.62 µA) against ±5 µA. A change of 1 % in the width of one device at a time gave the output currents below, at tt.

| Device | DDCC1 | DDCC2 | Current follower |
|--------|-------|-------|------------------|
| Pull device out_n | −0.245 µA | −0.282 µA | −0.286 µA |
| Push device out_p | +0.176 µA | +0.205 µA | +0.164 µA |
| zn NMOS mirror output | −0.216 µA | −0.251 µA | |
| zn PMOS mirror output | +0.139 µA | +0.160 µA | |
| Pair device y1 | −0.022 µA | −0.023 µA | |

Each copy therefore reaches the output at about unity, and the pairs' offset hardly at all. Doubling the area of out_n, out_p and their replicas at the same W/L cut σ to 2.91 µA, but pm_x in the ddcc bench fell from 57° to 27° at tt, because the gate capacitance at pgate and ngate lowers the driver's pole. Four times the area with the zn mirrors enlarged as well gave σ 2.38 µA and pm_x of 11° to 16°. The cell keeps the devices of the first cut, and the offset row stays missed until the output stage is re-compensated for larger devices.

A fourth attempt ran the pull devices out_n and copy_n, their stack device and the zn mirrors at a lower gm/Id at the same gate area (out_n 4 µm by 0.4 µm to 2.68 µm by 0.6 µm, gm/Id 10.9 to 7.2 at tt), with float_n and the stack sources widened so that the class-AB stack keeps its quiescent current at slow_cold (25.0 µA against 34.5 µA at tt). The push devices stayed, because a longer low-Vt PMOS cut its error by only a fifth for 0.15 V more of the 0.26 V that the stack has to spare at slow_cold. On schematics the filter's offset over the 30 samples at tt fell from −4.76 µA to +6.82 µA (σ 2.80 µA) to −4.10 µA to +4.89 µA (σ 2.32 µA), and with the Miller capacitor at 12.6 µm to −4.19 µA to +4.27 µA (σ 2.22 µA). The output devices' transconductance sits inside the X loop, so the loop gain and the copy's linearity fell with it, and thd_1m at slow_cold read −43.2 dBc and −40.5 dBc against the −45 dBc limit (−47.3 dBc before). The extracted cells read the offset about 1.35 times the schematic's σ, so even the best variant would probably still miss ±5 µA drawn. Nothing of the attempt was kept. Both the offset and the X loop's gain scale with the output devices' transconductance, so a next attempt has to win loop gain back ahead of the output stage, or take the area with the output stage re-compensated.

## 75. Margin of the drawn cell

The first drawing of the third DDCC passed DRC and LVS, but the ddcc bench on the extracted cell read pm_x of 47.8° at slow_cold against 71.5° on the schematic, with the crossing down from 89 MHz to 64 MHz. Every net carries 50 fF to 100 fF of wiring, and s1, ngate and pgate hold 48 fF to 66 fF each, with 8 fF between s1 and ngate on neighbouring tracks. Removing the extracted capacitance of s1, ngate, pgate and rzero gave back 13° at slow_cold and 17° at fast_hot, and that of the folded nodes, the mirror and the tails 16° at slow_cold. Bias tracks between the signal tracks and a new row order moved the margin by less than 2°. The compensation was therefore set on the extracted cell. The steps are listed below, with the ddcc bench on the extracted cell and the filter's stb bench on it.

| Zero resistor, Miller capacitor | pm_x tt, slow_cold, fast_hot | pm_ddcc tt, slow_cold, fast_hot | Result |
|---------------------------------|------------------------------|---------------------------------|--------|
| 0.35 µm by 5 µm, 11 µm by 11 µm | 29.9°, 46.5°, 16.6° | not run | pm_x row missed |
| 0.35 µm by 8 µm, 11 µm by 11 µm | 33.3°, 53.2°, 21.5° | 44.3°, 55.1°, 39.0° | pm_ddcc under 45° at tt and fast_hot |
| 0.35 µm by 8 µm, 13 µm by 13 µm | 47.6°, 68.1°, 36.8° | 58.6°, 67.1°, 52.7° | the second DDCC held a 20 MHz cycle after the power-up ramp at fast_hot (3.09 mW) |
| 0.35 µm by 8 µm, 15 µm by 15 µm | 58.9°, 80.4°, 49.6° | 68.9°, 76.3°, 62.4° | built |

With the 13 µm capacitor, the cycle at fast_hot stayed away from a steady start and from a 300 µA kick at iin, and it went away with the second DDCC as a schematic or with the 15 µm capacitor. The larger capacitor lowers the loop gain at 100 kHz to 701 at tt, 421 at slow_cold and 929 at fast_hot, and the copy distortion at 16 µA peak to −54.8 dBc at tt and −47.1 dBc at slow_cold. On the schematic, which has none of the wiring, the same compensation reads pm_x of 76° to 99°, and the β1 magnitude there peaks so that the bench reads its pole at 47 MHz at slow_cold.

The built cell still holds a second state on the extracted netlist at fast_hot. From a steady supply, 300 µA for 1 µs into iin and then out of it starts a 20 MHz cycle of the second DDCC, with x2 swinging 0.75 V to 1.28 V and 1.6 mA from the supply, which does not die away. A kick of 100 µA for 200 ns, the power-up ramp, and the same 300 µA kick at tt and slow_cold on the extracted cell, or at fast_hot on the schematic, leave the filter quiet. The cause has not been analysed. The cycle's frequency lies below the X loop's crossing in the filter, where the ladder turns the loop's phase, so a loop whose gain falls while its main pairs are steered is the first suspect.


## 76. THD at slow_cold with the drawn third DDCC

With the drawn third DDCC in the filter, its Miller capacitor at 15 µm and the ladder refitted, the thd bench read −43.4 dBc at slow_cold against the −45 dBc limit (−52.5 dBc at tt and −64.0 dBc at fast_hot). The ddcc bench put the cause in the copy, at −48.0 dBc at slow_cold on the schematic, where the output stage's quiescent current had fallen to 16.6 µA against a 16 µA signal peak at x, close to class B. The class-AB stacks' currents were raised by a third (stackp_sink and stackn_source, 7.3 µA and 6.6 µA at tt), which lifts the quiescent current to 24.5 µA at slow_cold and 34.4 µA at tt. The copy then reads −52.7 dBc at slow_cold on the extracted cell and the filter −46.5 dBc. Half again on the stacks gave −55.1 dBc in the copy, at a lower margin and more current. The filter's power at tt rose from 1.75 mW to 1.91 mW, over the 1.8 mW budget and under the 2 mW limit.

## 77. First DDCC's margin at ff with high passives

The first clean-clone CI with the drawn third DDCC failed pm_ddcc_crossing at ff_high with 38.0°, where tt read 65.8° and fast_hot 64.9°. Broken at xs1 inside the filter, the loop stays only 1 dB to 4 dB above unity from 1 MHz to 100 MHz, because the ladder's own loops close around the injection point. At ff and 27 °C with high passives that plateau sat a little higher, so its last fall through unity moved from 85 MHz to 147 MHz, where the phase had dropped. A longer zero resistor made it worse (11 µm: 2° at ff_high), and a larger Miller capacitor helped but cost the copy at slow_cold (18 µm with a 5 µm resistor: 78.6° at ff_high, thd_1m −44.7 dBc). The zero resistor was shortened from 8 µm to 6.5 µm at the 15 µm capacitor, which reads 61.4° at ff_high and 50.4° at ss_low on the extracted cell, with thd_1m unchanged at −46.5 dBc at slow_cold. 16 µm with 7 µm gave 58.3° and 55.8° but only −45.95 dBc, so the THD margin decided.

## 78. A kit delay buffer that Magic's rules refuse

The macro's DRC runs Magic's full rules over the routed register too. The flow had placed 14 sky130_fd_sc_hd__clkdlybuf4s15_1 cells as input and hold buffers, and Magic reported each one's poly contacts as licon.8a errors, two a cell, where the register alone had passed the kit's KLayout deck. The flow now leaves the cell out (DONT_USE_CELLS in flow/config.mk) and repairs hold with others, and the routed block passes both decks, with a hold slack of 0.10 ns at the fast corner.

## 79. Implants of the register rewritten by Magic

Read into the macro and written back by Magic, the routed register failed the kit's KLayout deck with three hvtp.2 spacings, which the flow's own GDS does not have: Magic regenerates the implant layers of the kit's cells from its own types. The macro's script reads the routed block with `gds readonly true`, so that Magic writes it back as the flow wrote it.

## 80. Register pins off by the block's margin

The first LVS of the whole macro found all fifteen signal pins of the register open. `getcell` aligned the block's die outline, 0 to 60 µm, with the placement point, while the script took its pin places from the box that `select top cell` gives, which starts at the first row, 5.33 µm in. Every top-level wire landed 5.33 µm beside its pin. The script now places each cell by its origin, from the same box that it reads the labels against.

## 81. A sense line that missed its port

The next LVS found x1 and x2 split from xs1 and xs2. The trim array's x1 and x2 ports are wide metal4 straps whose outline is not a rectangle, and the second stub, 0.8 µm beside the label, landed outside the metal. Each port with two nets now leaves its cell once, at the label, and the two stubs part outside the cell, so x meets xs at the trim array's port as the plan asks.

## 82. The mid-rail buffer's margin with its gain nodes drawn

With the drawn mid-rail buffer in the filter, pm_midrail read 38.3° at tt against at least 45°. The buffer's gain nodes a and b carried about 25 fF each of drawn wiring against the 5 fF of the schematic's estimate, and their pole, about 70 kΩ against 35 fF, sat near 65 MHz. A shorter layout with the loads and cascodes beside the sense strips gained 1.4° at tt, and 10 pF or 20 pF more decoupling only 3.5° or 6.4°. A 24 Ω res_generic_po in series with the decoupling adds a zero near 130 MHz, and pm_midrail now reads 58.1°, 63.7° and 54.0° at tt, slow_cold and fast_hot in the filter, with zout at 20 MHz 72 Ω to 85 Ω. pm_ddcc2 gives up 1.6° to 2.4°.

## 83. Resistors drawn in strips

LVS refused the mid-rail buffer's 170 µm filter resistor, drawn as four 43 µm strips, as 172 µm: each bend of a drawn string adds its head. The schematic now lists the four strips in series (162 kΩ against 158.5 kΩ), and the sense resistors as three 40 µm strips each, which also lets the two sides interleave in one array.

## 84. The ladder capacitor array as extracted

The first extraction of the shared capacitor array read every capacitor 4 % to 5 % above the kit's value, because Magic counts about 22 fF a unit between the metal4 top plate and the metal3 beneath its edge. The unit was shrunk from 15.77 µm to 15.41 µm so that the extracted values meet the fitted ones within 0.7 %. Three slips of the drawing were found on the way: via3 cuts centred between grid points were rounded away, mirrored units moved by the width of their strip, and the substrate under the array was left floating until a p-tap tied it to vss.

## 85. The corner moved down by the drawn array

With the array drawn, the filter at tt trimmed to code 12 and its corner at code 13 read 3.847 MHz, 4 % low. The drawn array adds shunt loads (n2 379 fF, m1 and n3 about 108 fF each) and couplings between ladder nodes (n2 to n3 119 fF, m2 to n2 87 fF, m1 to m2 49 fF) that the removed estimates did not hold. netlist/ladder_fit.py now fits the four capacitors on transistors with the array extracted, fitting the Butterworth shape up to 5 MHz only, and chooses the array's unit counts and its one unit side: 12, 25, 54 and 17 units of 16.24 µm in a 12 by 9 array with no spare. The first redraw of that fit read 38.6 dB at 16 MHz, below the 40 dB limit, because adjacent metal3 slots coupled iin to m2 by 44 fF, a path around the whole ladder. With iin in a middle slot and m2 at the far end the coupling is 8 fF. The tt die then trims to code 13, with its corner at 3.996 MHz, ripple 0.010 dB and 49.4 dB at 16 MHz, and the model reads the array's couplings as terms of its own.

## 86. The row over the mid-rail buffer

After the refit the capacitor array was 24 µm lower, and the macro's row, which the script hung from the tallest cell, came down onto the mid-rail buffer beneath the DDCCs. The first macro run read the overlap as 67 DRC rules and vdd shorted to vss. The row's top is now set to clear the buffer beneath the DDCCs and the trim array, and the bias beneath the follower, by 6 µm, whatever the cells' heights.

## 87. The largest trim step over its limit

The first clean-clone CI with every cell drawn read trim_step_high at 1.520 of the mean step at fast_hot, against at most 1.5, where it had read 1.499 before the ladder's refit. The sweep at every corner showed each step at a carry larger than its neighbours, by about 0.09, 0.15, 0.29 and 0.47 of the least step for the carries into bits 1 to 4 at tt, and the steps at the low codes are large in any case, since the law's step is a fixed share of R_nom and the source resistance does not scale. Bit weights were fitted to the five sweeps of that run and applied in netlist/trimarray.py (STEP_WEIGHT: bit 0 one percent heavier, bit 2 one percent and bit 3 three quarters of a percent lighter). The sweeps on the redrawn strings read 1.466, 1.434 and 1.483 at tt, slow_cold and fast_hot, and 1.478 and 1.479 at ff_high and ss_low, a margin of under 0.02 that the law itself leaves.

## 88. Slips of the drawn trim array

Three slips of the trim array's first drawings were found by its own LVS and DRC. The parse of the generated netlist set a global width that the row procedure of layout/draw.tcl keeps as an array, and the script stopped; the variable was renamed. With R1 and R2 interleaved, a ladder node's metal4 strap crossed the other node's track and shorted n1 to m1 and n2 to m2; each strap now moves along its own track level to a clear place. A switch rail ended between 5 nm grid points, Magic wrote no via2 cut there, and the gate of r1b's bit 4 switch was left open; the rail ends are now rounded to the grid.

## 89. The stored code after a power-up without a reset

The README, the datasheet and the register's comment said that the strings take the stored code after a power-up with no host action. The register has no power-on state, and its flops written and written_code are cleared only by rst_n, so with rst_n high from the start of the supply the strings can take any code until the next reset. Here the shipped RTL in Icarus, with stored code 13 and rst_n high from time zero, gave code xxxxx until a reset pulse and 01101 after it (a short bench outside the repository). The extracted macro with the same sequence powered up at code 4 in one of three mismatch samples when the fault was filed; that run was not repeated here. The benches never met the case because the harness always pulses rst_n low after the supply ramp. The README and the datasheet now require rst_n low after every power-up until vdd is valid, and no circuit or logic changed.
