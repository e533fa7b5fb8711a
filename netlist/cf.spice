* ------------------------------------------------------------------------------
* cf.spice   Current follower with class-AB input and cascoded copy
* ------------------------------------------------------------------------------

.subckt cf x xs ref z ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* bias diode, 10 uA from the bias block
Xbias_diode  ib    ib    vdd   vdd sky130_fd_pr__pfet_01v8_lvt     w=10  l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* tail source, 40 uA
Xtail        tail  ib    vdd   vdd sky130_fd_pr__pfet_01v8_lvt     w=40  l=1 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* low-Vt PMOS pair, wide for gm at 20 uA a side
Xpair_ref    a     ref   tail  vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=16 ad=16.312 as=16.312 pd=117.72 ps=117.72
Xpair_sense  b     xs    tail  vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=16 ad=16.312 as=16.312 pd=117.72 ps=117.72

* ------------------------------------------------------------------------------
* Gain nodes
* ------------------------------------------------------------------------------

* Each load is a current source gated from the midpoint of a resistor pair
* between the two nodes. The nodes are then diode-like for common mode, which
* sets the output quiescent current by ratio, and see about 65 kOhm
* differentially. The strips are kept this short for loop margin, because a
* longer strip lowers the input impedance but costs margin at fast_hot.
Xload_a      a     cm    vss   vss sky130_fd_pr__nfet_01v8     w=12  l=0.5 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74
Xload_b      b     cm    vss   vss sky130_fd_pr__nfet_01v8     w=12  l=0.5 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74
Xsense_a     a     cm    vss   sky130_fd_pr__res_high_po w=0.35 l=70
Xsense_b     b     cm    vss   sky130_fd_pr__res_high_po w=0.35 l=70

* Loop compensation across the gain nodes. The load at x is the ladder's
* C2, so the loop already has one integrator there and the gain nodes must
* not add a second below crossover. Above about 10 MHz the branch flattens
* the gain-node impedance to 4.6 kOhm, while the full 130 kOhm holds to 1 MHz
* for a low input impedance across the passband.
Xcomp_r      a     az    vss   sky130_fd_pr__res_high_po w=0.35 l=4

* The 40 um square is drawn as four 20 um units, since the kit's generator
* stops at 30 um. The top plate takes b, so the bottom plate's substrate
* capacitance lands on az behind the resistor and not on the gain node.
Xcomp_c0     b     az    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcomp_c1     b     az    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcomp_c2     b     az    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcomp_c3     b     az    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* Push-pull output at x
* ------------------------------------------------------------------------------

* sink device and cascode, low-Vt so the cascode gate can sit at ref
Xout_n       xn    a     vss   vss sky130_fd_pr__nfet_01v8     w=20  l=0.5 nf=8 ad=3.625 as=3.625 pd=27.9 ps=27.9
Xcas_n       x     ref   xn    vss sky130_fd_pr__nfet_01v8_lvt     w=20  l=0.15 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74

* source device, driven through a PMOS mirror from node b
Xdrive_n     pgate b     vss   vss sky130_fd_pr__nfet_01v8     w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrive_p     pgate pgate vdd   vdd sky130_fd_pr__pfet_01v8     w=3   l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_p       xp    pgate vdd   vdd sky130_fd_pr__pfet_01v8     w=30  l=0.3 nf=8 ad=5.438 as=5.438 pd=40.4 ps=40.4
* low-Vt cascode, since a regular PMOS gated at ref leaves the source device
* in triode at slow_cold
Xcas_p       x     ref   xp    vdd sky130_fd_pr__pfet_01v8_lvt     w=40  l=0.35 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9

* ------------------------------------------------------------------------------
* Replica devices
* ------------------------------------------------------------------------------

* Same sizes, gates and cascodes as the output devices. The cascodes of both
* take their gate from ref, so each replica sees the drain voltage of its
* output device and the copy does not depend on the mirror diode voltages.
Xcopy_n      pmc   a     vss   vss sky130_fd_pr__nfet_01v8     w=20  l=0.5 nf=8 ad=3.625 as=3.625 pd=27.9 ps=27.9
Xcopy_cas_n  pm    ref   pmc   vss sky130_fd_pr__nfet_01v8_lvt     w=20  l=0.15 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
Xcopy_p      nmc   pgate vdd   vdd sky130_fd_pr__pfet_01v8     w=30  l=0.3 nf=8 ad=5.438 as=5.438 pd=40.4 ps=40.4
Xcopy_cas_p  nm    ref   nmc   vdd sky130_fd_pr__pfet_01v8_lvt     w=40  l=0.35 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9

* ------------------------------------------------------------------------------
* Cascoded mirrors to z
* ------------------------------------------------------------------------------

* Each mirror side is a self-cascode pair on one gate. The device at the rail
* is narrow and runs in triode, so it biases the wide upper device as a
* cascode without a separate bias branch.
Xpmir_in_lo  pmi   pm    vdd   vdd sky130_fd_pr__pfet_01v8_lvt     w=8  l=1 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
Xpmir_in_hi  pm    pm    pmi   vdd sky130_fd_pr__pfet_01v8_lvt     w=64  l=1 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9
Xpmir_out_lo pmo   pm    vdd   vdd sky130_fd_pr__pfet_01v8_lvt     w=8  l=1 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
Xpmir_out_hi z     pm    pmo   vdd sky130_fd_pr__pfet_01v8_lvt     w=64  l=1 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9

Xnmir_in_hi  nm    nm    nmi   vss sky130_fd_pr__nfet_01v8     w=20  l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
Xnmir_in_lo  nmi   nm    vss   vss sky130_fd_pr__nfet_01v8     w=5  l=1 nf=4 ad=1.087 as=1.087 pd=9.24 ps=9.24
Xnmir_out_hi z     nm    nmo   vss sky130_fd_pr__nfet_01v8     w=20  l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
Xnmir_out_lo nmo   nm    vss   vss sky130_fd_pr__nfet_01v8     w=5  l=1 nf=4 ad=1.087 as=1.087 pd=9.24 ps=9.24

.ends cf
