* ------------------------------------------------------------------------------
* midrail.spice   Filtered mid-rail divider and class-AB unity buffer
* ------------------------------------------------------------------------------

.subckt midrail vmid fb ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Diode and tail run at a low Vdsat (0.12 V at slow_cold), because the long
* pair's source sits high and leaves the tail 0.18 V there.
Xbias_diode     ib    ib    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58  $ 10 uA from the bias block
Xtail           tail  ib    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=72   l=1    ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 3.6 times the diode, 34.6 uA

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

* Fourteen identical strips, so both taps hold their ratio over the sheet and
* head corners. The tap at seven is vdd/2, and the tap at four from vss
* (0.286 vdd) biases the cascodes so that pair and cascode share the headroom
* at ff, 85 C and 1.62 V. About 3 uA flows at 1.8 V.
Xdivider_1      vdd   t1    vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_2      t1    t2    vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_3      t2    t3    vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_4      t3    t4    vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_5      t4    t5    vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_6      t5    t6    vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_7      t6    tap   vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_8      tap   t8    vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_9      t8    t9    vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_10     t9    casg  vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_11     casg  t11   vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_12     t11   t12   vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_13     t12   t13   vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xdivider_14     t13   vss   vss  sky130_fd_pr__res_high_po w=0.35 l=43

* ------------------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------------------

* The filtered noise is kT/C whatever the resistance, so the capacitor is
* sized first (5 pF gives about 14 nV/rtHz averaged over the 4 MHz band) and
* the resistor only sets the time constant. With the tap's 139 kOhm the pole is
* near 100 kHz and ref settles within 10 us of a supply ramp. The resistor is
* four strips of the divider's size, drawn at the end of its array.
Xfilter_r_1     tap        filter_1   vss  sky130_fd_pr__res_high_po w=0.35 l=43     $ 162 kOhm in four, in series with the tap
Xfilter_r_2     filter_1   filter_2   vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xfilter_r_3     filter_2   filter_3   vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xfilter_r_4     filter_3   ref        vss  sky130_fd_pr__res_high_po w=0.35 l=43
Xfilter_c_1     ref   vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87         $ top plate on ref
Xfilter_c_2     ref   vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xfilter_c_3     ref   vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87

* ------------------------------------------------------------------------------
* Input pair and cascodes
* ------------------------------------------------------------------------------

* The cascodes keep the pair's drain capacitance off the gain nodes and lift
* their resistance, which the short pair alone held near 25 kOhm.
Xpair_ref       sa    ref   tail vdd sky130_fd_pr__pfet_01v8_lvt w=60   l=0.5  ad=17.4  as=17.4  pd=120.58 ps=120.58 $ wide for gm, 16.9 uA
Xpair_fb        sb    fb    tail vdd sky130_fd_pr__pfet_01v8_lvt w=60   l=0.5  ad=17.4  as=17.4  pd=120.58 ps=120.58 $ 17.8 uA
Xcascode_a      a     casg  sa   vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58  $ narrow for a small drain on a
Xcascode_b      b     casg  sb   vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Gain nodes
* ------------------------------------------------------------------------------

* Each load is a current source gated from the midpoint of a strip pair between
* the two nodes, so the nodes are diode-like for common mode and see about
* 70 kOhm each for difference. Each node drives one gate of under 3 fF. Each
* strip is split in three, so that the pair interleaves in one short array.
Xload_a         a     cm    vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 17.2 uA
Xload_b         b     cm    vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 17.5 uA
Xsense_a_1      a          sense_a1   vss  sky130_fd_pr__res_high_po w=0.35 l=40     $ sets the gain, 113 kOhm in three
Xsense_a_2      sense_a1   sense_a2   vss  sky130_fd_pr__res_high_po w=0.35 l=40
Xsense_a_3      sense_a2   cm         vss  sky130_fd_pr__res_high_po w=0.35 l=40
Xsense_b_1      b          sense_b1   vss  sky130_fd_pr__res_high_po w=0.35 l=40     $ interleaved with side a
Xsense_b_2      sense_b1   sense_b2   vss  sky130_fd_pr__res_high_po w=0.35 l=40
Xsense_b_3      sense_b2   cm         vss  sky130_fd_pr__res_high_po w=0.35 l=40

* ------------------------------------------------------------------------------
* Sink path
* ------------------------------------------------------------------------------

* Node a reaches the sink device through two mirrors, so the large gate of
* out_n hangs on a diode node instead of on the gain node.
Xsink_drive     pd2   a     vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 4.2 uA
Xsink_pmir_in   pd2   pd2   vdd  vdd sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ long for a 1 to 1 copy
Xsink_pmir_out  ngate pd2   vdd  vdd sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 4.3 uA
Xsink_diode     ngate ngate vss  vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.3  ad=0.435 as=0.435 pd=3.58  ps=3.58   $ one eighth of out_n
Xout_n          vmid  ngate vss  vss sky130_fd_pr__nfet_01v8_lvt w=12   l=0.3  ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 50 uA, 0.83 mS

* ------------------------------------------------------------------------------
* Source path
* ------------------------------------------------------------------------------

Xdrive_n        pgate b     vss  vss sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.3  ad=0.348 as=0.348 pd=2.98  ps=2.98   $ 7.5 uA
Xdrive_p        pgate pgate vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ short for a fast pgate
Xout_p          vmid  pgate vdd  vdd sky130_fd_pr__pfet_01v8     w=12   l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 50 uA, eight times drive_p

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* 50 pF. Inside the filter the ladder capacitors add only about 7 pF near the
* loop's crossing, so the crossing is G/(2 pi (C + 7 pF)). At 40 pF the buffer
* crossed at 45 MHz to 55 MHz, beside the current follower, whose ref is vmid
* and whose z copy returns to vmid, and each loop lost margin to the other.
* 50 pF puts it at 38 MHz to 47 MHz. Units of at most 30 um, the kit
* generator's limit.
*
* The drawn cell's wiring on a, b, pd2 and pgate left 36 deg at fast_hot in
* the filter, and the outline has no room for more capacitance. The bank
* therefore meets vmid through 24 Ohm, whose zero near 130 MHz returns about
* 14 deg at the crossing. It also lowers zout at 20 MHz, because the loop
* peaks less there.
Xdecouple_r     vmid  vdec  sky130_fd_pr__res_generic_po w=10 l=5             $ 24 Ohm at tt, 0.5 square
Xdecouple_1     vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_2     vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_3     vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_4     vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_5     vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_6     vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_7     vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_8     vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_9     vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_10    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_11    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_12    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_13    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_14    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_15    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_16    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_17    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_18    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_19    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_20    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_21    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_22    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_23    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_24    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_25    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_26    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_27    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_28    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_29    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_30    vdec  vss   sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87

.ends midrail
