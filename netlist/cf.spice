* ------------------------------------------------------------------------------
* cf.spice   Current follower: regulated class-AB source followers at x,
*            folded-cascode error amplifier, cascoded mirror copies to z
* ------------------------------------------------------------------------------
* x is the joined source of a native NMOS follower (fol_n, sources current
* into x) and a low-Vt PMOS follower (fol_p, sinks current from x). Their
* gates ng and pg are one floating battery apart (chain_n and chain_p, a
* scaled replica of the two followers), so the followers' quiescent current is
* set by ratio and both gates move together. A folded-cascode amplifier
* compares xs with ref and drives ng. The followers' own conductance holds x
* low-impedance above the loop's crossing, which keeps the x-node pole well
* above the crossing with the ladder's 2 pF at n3. The follower drain currents
* are copied to z by wide-swing cascoded mirrors, so z = Ip - In = the x
* current; follower and amplifier noise is common to both copies and cancels.
* Currents in the comments are tt operating-point values.

.subckt cf x xs ref z ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* bias diode, 10 uA from the bias block
Xbias_diode    ib     ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* NMOS bias, 10.6 uA into a diode
Xnb_source     nb     ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
Xnb_diode      nb     nb     vss    vss  sky130_fd_pr__nfet_01v8      w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS cascode bias of the z mirror, 5.2 uA into a long low-Vt diode
Xvbcn_source   vbcn   ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xvbcn_diode    vbcn   vbcn   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS cascode bias of the fold and the z mirror, 4.9 uA into a long diode
Xvbcp_sink     vbcp   nb     vss    vss  sky130_fd_pr__nfet_01v8      w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbcp_diode    vbcp   vbcp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.6 l=2 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* PMOS cascode bias of the z mirror
Xvbcm_sink     vbcm   nb     vss    vss  sky130_fd_pr__nfet_01v8      w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbcm_diode    vbcm   vbcm   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* tail, 21 uA
Xtail          tail   nb     vss    vss  sky130_fd_pr__nfet_01v8      w=16 l=2 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
* native pair, 10.5 uA a side; xs on the output side for negative feedback
Xpair_ref      fa     ref    tail   vss  sky130_fd_pr__nfet_03v3_nvt  w=40 l=0.9 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
Xpair_sense    fb     xs     tail   vss  sky130_fd_pr__nfet_03v3_nvt  w=40 l=0.9 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
* fold sources, 18 uA each, and their cascodes, 7.5 uA each
Xfold_a        fa     ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
Xfold_b        fb     ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
Xfcas_a        na     vbcp   fa     vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=0.7 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xfcas_b        ng     vbcp   fb     vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=0.7 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* mirror of the reference side into pg. Its output sits at pg, below the
* diode's voltage at slow_cold and above it at fast_hot, which sets the
* x offset (-1 mV at tt, +2 mV at slow_cold, -4 mV at fast_hot).
Xmirror_ref    na     na     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=6 l=1 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xmirror_pg     pg     na     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=6 l=1 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* ------------------------------------------------------------------------------
* Class-AB followers at x
* ------------------------------------------------------------------------------

* battery from ng down to pg, 7.4 uA, replica of the followers at 1/3.5
* scale; the PMOS takes its body from its source like fol_p
Xchain_n       ng     ng     mc     vss  sky130_fd_pr__nfet_03v3_nvt  w=17 l=0.9 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16
Xchain_p       pg     pg     mc     mc   sky130_fd_pr__pfet_01v8_lvt  w=29 l=0.5 nf=2 ad=8.41 as=8.41 pd=59.16 ps=59.16
* followers, 24 uA each at tt, 17 to 18 uA at slow_cold and 31 to 34 uA at
* fast_hot. fol_p has its own n-well on x, which removes its body effect and
* leaves pg 0.27 V above vss at slow_cold.
Xfol_n         g      ng     x      vss  sky130_fd_pr__nfet_03v3_nvt  w=70 l=0.9 nf=8 ad=12.6875 as=12.6875 pd=90.4 ps=90.4
Xfol_p         h      pg     x      x    sky130_fd_pr__pfet_01v8_lvt  w=120 l=0.5 nf=12 ad=20.3 as=20.3 pd=144.06 ps=144.06
* 1 pF across the battery, so pg follows ng above the chain's own pole
Xbat_c ng pg sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* dominant-pole trim at ng, 32 fF
Xcomp_c ng rz sky130_fd_pr__cap_mim_m3_1 w=17 l=17
Xcomp_r rz vss vss sky130_fd_pr__res_high_po w=0.35 l=4.7

* ------------------------------------------------------------------------------
* Cascoded copies to z
* ------------------------------------------------------------------------------

* PMOS mirror of fol_n's drain current, wide-swing cascode. The rail devices
* are wide and long so that g (the fol_n drain) stays high at slow_cold. At
* fast_hot the input cascode is in triode, which sets the gain error there.
Xpmir_in       d1     g      vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=80 l=1.5 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xpmir_in_cas   g      vbcm   d1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=120 l=1 nf=8 ad=21.75 as=21.75 pd=152.9 ps=152.9
Xpmir_out      d3     g      vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=80 l=1.5 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
Xpmir_out_cas  z      vbcm   d3     vdd  sky130_fd_pr__pfet_01v8_lvt  w=120 l=1 nf=8 ad=21.75 as=21.75 pd=152.9 ps=152.9
* NMOS mirror of fol_p's drain current, wide-swing cascode
Xnmir_in       e1     h      vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=20 l=1 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
Xnmir_in_cas   h      vbcn   e1     vss  sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xnmir_out      e3     h      vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=20 l=1 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
Xnmir_out_cas  z      vbcn   e3     vss  sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

.ends cf
