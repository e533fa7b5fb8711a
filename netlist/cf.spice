* ------------------------------------------------------------------------------
* cf.spice   Current follower: class-AB followers at x, z copy
* ------------------------------------------------------------------------------
* x is the joined source of a native NMOS follower (fol_n) and a low-Vt PMOS
* follower (fol_p). Their gates ng and pg sit one replica battery apart
* (chain_n, chain_p), so both move together and the ratio of the battery sets
* the followers' quiescent current. A folded-cascode amplifier compares xs with
* ref and drives ng and pg. The follower drain currents are copied to z by
* wide-swing cascoded mirrors, so z carries the x current.
*
* n3 holds C2 and little conductance above 10 MHz, because the second DDCC's
* zn returns most of the current that R1b and R2b draw from x2. The x node is
* therefore damped only by the followers' own conductance, 0.7 mS to 0.78 mS
* at tt. comp_c holds ng to vss, so the follower gates do not
* ride on x through their gate-source capacitance and lose that conductance,
* and comp_r puts a zero near 47 MHz into the loop, which restores the phase
* that the x pole takes at the crossing.
* Currents in the comments are tt operating-point values.

.subckt cf x xs ref z ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Xbias_diode    ib     ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=1    nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16       $ takes the bias block's 10.0 uA
Xnb_source     nb     ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=1    nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16       $ copy for the NMOS bias, 10.6 uA
Xnb_diode      nb     nb     vss    vss  sky130_fd_pr__nfet_01v8      w=4   l=2    nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58       $ NMOS bias diode, 10.6 uA
Xvbcn_source   vbcn   ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=5   l=1    nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58     $ copy for the NMOS mirror cascodes, 5.2 uA
Xvbcn_diode    vbcn   vbcn   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5 l=2    nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58   $ long diode, one Vdsat above the cascode gate drop, 5.2 uA
Xvbcp_sink     vbcp   nb     vss    vss  sky130_fd_pr__nfet_01v8      w=2   l=2    nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58       $ copy of nb for the fold cascodes, 4.9 uA
Xvbcp_diode    vbcp   vbcp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.6 l=2    nf=1  ad=0.464 as=0.464 pd=3.78 ps=3.78   $ leaves the fold sources 0.3 V at slow_cold, 4.9 uA
Xvbcm_sink     vbcm   nb     vss    vss  sky130_fd_pr__nfet_01v8      w=1   l=2    nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58       $ copy of nb for the z mirror cascodes, 2.3 uA
Xvbcm_diode    vbcm   vbcm   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1   l=2    nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58       $ splits the mirror's room between rail and cascode at fast_hot, 2.3 uA

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

Xtail          tail   nb     vss    vss  sky130_fd_pr__nfet_01v8      w=16  l=2    nf=4  ad=3.48 as=3.48 pd=25.74 ps=25.74     $ four times nb, 42.4 uA
Xpair_ref      fa     ref    tail   vss  sky130_fd_pr__nfet_03v3_nvt  w=40  l=0.9  nf=8  ad=7.25 as=7.25 pd=52.9 ps=52.9       $ native for the input range, wide for gm of 0.41 mS, 21.2 uA
Xpair_sense    fb     xs     tail   vss  sky130_fd_pr__nfet_03v3_nvt  w=40  l=0.9  nf=8  ad=7.25 as=7.25 pd=52.9 ps=52.9       $ matched to pair_ref, on the ng side for negative feedback, 21.2 uA
Xfold_a        fa     ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=32  l=1    nf=4  ad=6.96 as=6.96 pd=49.74 ps=49.74     $ pair current and the battery current, 27.8 uA
Xfold_b        fb     ib     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=32  l=1    nf=4  ad=6.96 as=6.96 pd=49.74 ps=49.74     $ matched to fold_a, 27.7 uA
Xfcas_a        na     vbcp   fa     vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=0.7  nf=2  ad=4.64 as=4.64 pd=33.16 ps=33.16     $ L = 0.7 for the x offset, no longer for the fold pole, 6.6 uA
Xfcas_b        ng     vbcp   fb     vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=0.7  nf=2  ad=4.64 as=4.64 pd=33.16 ps=33.16     $ matched to fcas_a, drives ng, 6.5 uA
Xmirror_ref    na     na     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=1    nf=2  ad=1.74 as=1.74 pd=13.16 ps=13.16     $ turns the reference side round, 6.6 uA
Xmirror_pg     pg     na     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=1    nf=2  ad=1.74 as=1.74 pd=13.16 ps=13.16     $ low-Vt for room at pg (0.2 V at slow_cold), 6.5 uA

* ------------------------------------------------------------------------------
* Class-AB followers at x
* ------------------------------------------------------------------------------

* The battery is a replica of the followers at about a quarter of their width.
* Both PMOS devices take their bodies from their sources, so fol_p sits in an
* n-well of its own on x and chain_p in one on mc.
Xchain_n       ng     ng     mc     vss  sky130_fd_pr__nfet_03v3_nvt  w=17  l=0.9  nf=2  ad=4.93 as=4.93 pd=35.16 ps=35.16     $ replica of fol_n at 1/4.1, 6.5 uA
Xchain_p       pg     pg     mc     mc   sky130_fd_pr__pfet_01v8_lvt  w=29  l=0.5  nf=2  ad=8.41 as=8.41 pd=59.16 ps=59.16     $ replica of fol_p at 1/4.1, 6.5 uA
Xfol_n         g      ng     x      vss  sky130_fd_pr__nfet_03v3_nvt  w=70  l=0.9  nf=8  ad=12.6875 as=12.6875 pd=90.4 ps=90.4 $ wide for gm near weak inversion, 0.56 mS, 27.6 uA (19.6 to 38.7 uA over corners)
Xfol_p         h      pg     x      x    sky130_fd_pr__pfet_01v8_lvt  w=120 l=0.5  nf=12 ad=20.3 as=20.3 pd=144.06 ps=144.06    $ wide for gm, 0.43 mS, body on x, 28.1 uA (18.9 to 40.6 uA over corners)
Xbat_c         ng     pg     sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                                $ about 1 pF, pg follows ng above the battery's own pole
Xcomp_c        ng     rz     sky130_fd_pr__cap_mim_m3_1 w=17 l=17                                                                $ about 0.6 pF, holds the follower gates against x and sets the integrator
Xcomp_r        rz     vss    vss  sky130_fd_pr__res_high_po   w=0.35 l=4.7                                                        $ 5.6 kOhm, zero near 47 MHz with comp_c

* ------------------------------------------------------------------------------
* Cascoded copies to z
* ------------------------------------------------------------------------------

* fol_n's drain g is the PMOS mirror's gate, so the rail devices are low-Vt,
* wide and long: g must stay above x at slow_cold, and the wide-swing
* cascode needs their gate drop to hold both devices at fast_hot.
Xpmir_in       d1     g      vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=80  l=1.5  nf=8  ad=14.5 as=14.5 pd=102.9 ps=102.9     $ L = 1.5 for output resistance and flicker noise, 27.6 uA
Xpmir_in_cas   g      vbcm   d1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=120 l=1    nf=8  ad=21.75 as=21.75 pd=152.9 ps=152.9   $ wide for a small Vdsat, L = 1 so both cascodes keep one gate drop, 27.6 uA
Xpmir_out      d3     g      vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=80  l=1.5  nf=8  ad=14.5 as=14.5 pd=102.9 ps=102.9     $ matched to pmir_in, 27.6 uA
Xpmir_out_cas  z      vbcm   d3     vdd  sky130_fd_pr__pfet_01v8_lvt  w=120 l=1    nf=8  ad=21.75 as=21.75 pd=152.9 ps=152.9   $ matched to pmir_in_cas, sets the z resistance, 27.6 uA
Xnmir_in       e1     h      vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=20  l=1    nf=4  ad=4.35 as=4.35 pd=31.74 ps=31.74     $ low-Vt and wide so that h stays under x at slow_cold, 28.1 uA
Xnmir_in_cas   h      vbcn   e1     vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.5  nf=2  ad=3.48 as=3.48 pd=25.16 ps=25.16     $ wide for room under the mirror at 40 uA, 28.1 uA
Xnmir_out      e3     h      vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=20  l=1    nf=4  ad=4.35 as=4.35 pd=31.74 ps=31.74     $ matched to nmir_in, 28.2 uA
Xnmir_out_cas  z      vbcn   e3     vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.5  nf=2  ad=3.48 as=3.48 pd=25.16 ps=25.16     $ matched to nmir_in_cas, 28.2 uA

.ends cf
