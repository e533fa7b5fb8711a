* ------------------------------------------------------------------------------
* midrail.spice   Mid-rail divider and class-AB unity buffer
* ------------------------------------------------------------------------------

.subckt midrail vmid fb ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* bias diode, 10 uA from the bias block
Xbias_diode  ib   ib  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58

* tail source, 40 uA
Xtail        tail ib  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40  l=1    ad=11.6  as=11.6  pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

* The two halves are identical long strips, so vdd/2 holds over the
* sheet-resistance corners. About 3 uA flows at 1.8 V.
Xdivider_top vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=300
Xdivider_bot ref vss vss sky130_fd_pr__res_high_po w=0.35 l=300

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* low-Vt PMOS pair, wide for gm at 20 uA a side
Xpair_ref    a    ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29  as=29  pd=200.58 ps=200.58
Xpair_fb     b    fb  tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29  as=29  pd=200.58 ps=200.58

* ------------------------------------------------------------------------------
* Gain nodes
* ------------------------------------------------------------------------------

* Each load is a current source gated from the midpoint of a resistor pair
* between the two nodes. The nodes are then diode-like for common mode, which
* sets the output quiescent current by ratio, and see about 140 kOhm
* differentially in parallel with the device outputs, for a gain near six.
Xload_a      a    cm  vss vss sky130_fd_pr__nfet_01v8 w=12  l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58
Xload_b      b    cm  vss vss sky130_fd_pr__nfet_01v8 w=12  l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58
Xsense_a     a    cm  vss sky130_fd_pr__res_high_po w=0.35 l=50
Xsense_b     b    cm  vss sky130_fd_pr__res_high_po w=0.35 l=50

* ------------------------------------------------------------------------------
* Push-pull output
* ------------------------------------------------------------------------------

* sink device, 2.5 times a load
Xout_n       vmid a   vss vss sky130_fd_pr__nfet_01v8 w=30  l=0.5  ad=8.7   as=8.7   pd=60.58 ps=60.58

* source device, driven through a PMOS mirror from node b
Xdrive_n     pgate b   vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xdrive_p     pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58
Xout_p       vmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=45  l=0.3  ad=13.05 as=13.05 pd=90.58 ps=90.58

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* 20 pF, the largest allowed, because the buffer's gain falls before 20 MHz
* and the capacitor carries the output impedance from there on. Twelve units
* of at most 30 um, the kit generator's limit.
Xdecouple_1  vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_2  vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_3  vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_4  vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_5  vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_6  vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_7  vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_8  vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_9  vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_10 vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_11 vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
Xdecouple_12 vmid vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* wire-load estimates
Cwire_a      a    vss 5f
Cwire_b      b    vss 5f
Cwire_cm     cm   vss 3f
Cwire_pgate  pgate vss 5f
Cwire_tail   tail vss 5f
Cwire_ref    ref  vss 3f

.ends midrail
