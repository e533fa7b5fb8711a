* ------------------------------------------------------------------------------
* ddcc.spice   Minus-type DDCC with a three-stage class-AB X follower
* ------------------------------------------------------------------------------

.subckt ddcc y1 y2 y3 x xs zn ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Reference diode, cascoded like the copies
Xbias_ref              ref_mid    ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=10     l=1     nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16       $ input diode, L = 1 like every copy, 10.0 uA
Xbias_refcas           ib         pcas       ref_mid    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10     l=0.5   nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16       $ holds the diode at the copies drain voltage, 10.0 uA

* Cascode gates, from plain copies so that no bias loop can rest at zero
Xncas_source           ncas       ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=5      l=1           ad=1.45 as=1.45 pd=10.58 ps=10.58     $ plain copy, no loop through the cascode gates, 5.8 uA
Xncas_diode            ncas       ncas       vss        vss  sky130_fd_pr__nfet_01v8      w=0.5    l=3           ad=0.145 as=0.145 pd=1.58 ps=1.58     $ weak diode, about 0.25 V under each NMOS cascode, 5.8 uA
Xpcas_sink             pcas       ncas       vss        vss  sky130_fd_pr__nfet_01v8      w=0.5    l=3           ad=0.145 as=0.145 pd=1.58 ps=1.58     $ mirrors the ncas diode, 5.8 uA
Xpcas_diode            pcas       pcas       vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=1      l=1           ad=0.29 as=0.29 pd=2.58 ps=2.58       $ about 0.3 V above each PMOS cascode, 5.8 uA

* NMOS reference
Xnref_source           nref_mid   ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=10     l=1     nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16       $ copy for the NMOS reference, 10.1 uA
Xnref_source_cas       nbias      pcas       nref_mid   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10     l=0.5   nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16       $ cascode, 10.1 uA
Xnref_cas              nbias      ncas       nref_low   vss  sky130_fd_pr__nfet_01v8      w=2      l=0.5         ad=0.58 as=0.58 pd=4.58 ps=4.58       $ matches the sinks drain voltage, 10.1 uA
Xnref_diode            nref_low   nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=8      l=2     nf=2  ad=2.32 as=2.32 pd=17.16 ps=17.16     $ NMOS reference, 10.1 uA

* zn mirror cascode gates
Xzpcas_sink            zpcas      ncas       vss        vss  sky130_fd_pr__nfet_01v8      w=0.5    l=3           ad=0.145 as=0.145 pd=1.58 ps=1.58     $ zn mirror cascode gate of its own, 5.8 uA
Xzpcas_diode           zpcas      zpcas      vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=1      l=1           ad=0.29 as=0.29 pd=2.58 ps=2.58       $ leaves the pull-copy mirror room at fast_hot, 5.8 uA
Xzncas_source          zncas      ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=5      l=1           ad=1.45 as=1.45 pd=10.58 ps=10.58     $ zn mirror cascode gate of its own, 5.8 uA
Xzncas_diode           zncas      zncas      vss        vss  sky130_fd_pr__nfet_01v8      w=0.5    l=3           ad=0.145 as=0.145 pd=1.58 ps=1.58     $ weak diode, 5.8 uA

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------

* Tails, one under each source
Xtail1a                src1a      nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=10     l=2     nf=4  ad=2.175 as=2.175 pd=16.74 ps=16.74   $ L = 2 and no cascode, for room at 0.61 V inputs, 13.1 uA
Xtail1b                src1b      nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=10     l=2     nf=4  ad=2.175 as=2.175 pd=16.74 ps=16.74   $ matched to tail1a, 13.1 uA
Xtail2a                src2a      nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=10     l=2     nf=4  ad=2.175 as=2.175 pd=16.74 ps=16.74   $ matched to tail1a, 13.1 uA
Xtail2b                src2b      nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=10     l=2     nf=4  ad=2.175 as=2.175 pd=16.74 ps=16.74   $ matched to tail1a, 13.1 uA

* Pair 1, y1 against y2
Xpair1_y1              fold_a     y1         src1a      vss  sky130_fd_pr__nfet_03v3_nvt  w=10     l=0.9   nf=4  ad=2.175 as=2.175 pd=16.74 ps=16.74   $ native, L = 0.9 for threshold and output resistance, 13.1 uA
Xpair1_y2              fold_b     y2         src1b      vss  sky130_fd_pr__nfet_03v3_nvt  w=10     l=0.9   nf=4  ad=2.175 as=2.175 pd=16.74 ps=16.74   $ matched to y1, 13.1 uA
Xdegen1                src1a      src1b      vss        sky130_fd_pr__res_high_po    w=0.35 l=40                                                       $ about 38 kohm, sets gm of the pair over temperature

* Pair 2, y3 against xs
Xpair2_y3              fold_a     y3         src2a      vss  sky130_fd_pr__nfet_03v3_nvt  w=10     l=0.9   nf=4  ad=2.175 as=2.175 pd=16.74 ps=16.74   $ matched to pair 1, 13.1 uA
Xpair2_xs              fold_b     xs         src2b      vss  sky130_fd_pr__nfet_03v3_nvt  w=10     l=0.9   nf=4  ad=2.175 as=2.175 pd=16.74 ps=16.74   $ feedback on the s1 side for negative feedback, 13.1 uA
Xdegen2                src2a      src2b      vss        sky130_fd_pr__res_high_po    w=0.35 l=40                                                       $ matched to degen1

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------

* Sources
Xfold_source_a         fold_a     ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=60     l=1     nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06   $ 60 uA against the 50 uA both pairs can steer, 60.5 uA
Xfold_source_b         fold_b     ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=60     l=1     nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06   $ matched to fold_source_a, 60.5 uA

* Cascodes
Xfold_cas_a            mirror_in  pcas       fold_a     vdd  sky130_fd_pr__pfet_01v8_lvt  w=35     l=0.5   nf=8  ad=6.3438 as=6.3438 pd=46.65 ps=46.65 $ same density as the bias cascodes, 34.2 uA
Xfold_cas_b            s1         pcas       fold_b     vdd  sky130_fd_pr__pfet_01v8_lvt  w=35     l=0.5   nf=8  ad=6.3438 as=6.3438 pd=46.65 ps=46.65 $ drives s1, 34.2 uA

* Mirror
Xmirror_in             mirror_a   mirror_in  vss        vss  sky130_fd_pr__nfet_01v8      w=8      l=0.5   nf=4  ad=1.74 as=1.74 pd=13.74 ps=13.74     $ L = 0.5 keeps the mirror pole high, 34.2 uA
Xmirror_in_cas         mirror_in  ncas       mirror_a   vss  sky130_fd_pr__nfet_01v8      w=8      l=0.5   nf=4  ad=1.74 as=1.74 pd=13.74 ps=13.74     $ low-voltage cascode mirror, 34.2 uA
Xmirror_out            mirror_b   mirror_in  vss        vss  sky130_fd_pr__nfet_01v8      w=8      l=0.5   nf=4  ad=1.74 as=1.74 pd=13.74 ps=13.74     $ matched to mirror_in, 34.2 uA
Xmirror_out_cas        s1         ncas       mirror_b   vss  sky130_fd_pr__nfet_01v8      w=8      l=0.5   nf=4  ad=1.74 as=1.74 pd=13.74 ps=13.74     $ cascode for s1 resistance, 34.2 uA

* ------------------------------------------------------------------------------
* Class-AB driver
* ------------------------------------------------------------------------------

* Common source
Xdriver                driver_low s1         vss        vss  sky130_fd_pr__nfet_01v8      w=6      l=0.5   nf=2  ad=1.74 as=1.74 pd=13.16 ps=13.16     $ common source, gate at s1, 27.4 uA
Xdriver_cas            ngate      ncas       driver_low vss  sky130_fd_pr__nfet_01v8      w=4      l=0.5   nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16       $ cascode under ngate, 27.4 uA
Xdriver_source         pgate      ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=60     l=2     nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06   $ L = 2 and no cascode, pgate has too little room for one at 85 C, 27.4 uA

* Stack for the PMOS control gate
Xstackp_top            stackp     stackp     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.5    l=0.35        ad=0.435 as=0.435 pd=3.58 ps=3.58     $ quarter-ish of the push device, sets its quiescent current, 4.6 uA
Xstackp_float          float_p    float_p    stackp     vdd  sky130_fd_pr__pfet_01v8_lvt  w=2      l=0.35        ad=0.58 as=0.58 pd=4.58 ps=4.58       $ replica of the floating PMOS, 4.6 uA
Xstackp_sink_cas       float_p    ncas       stackp_low vss  sky130_fd_pr__nfet_01v8      w=1      l=0.5         ad=0.29 as=0.29 pd=2.58 ps=2.58       $ cascode, 4.6 uA
Xstackp_sink           stackp_low nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=4      l=2           ad=1.16 as=1.16 pd=8.58 ps=8.58       $ copy of nbias, 4.6 uA

* Stack for the NMOS control gate
Xstackn_source         stackn_mid ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=5      l=1           ad=1.45 as=1.45 pd=10.58 ps=10.58     $ copy of ib, 5.2 uA
Xstackn_source_cas     float_n    pcas       stackn_mid vdd  sky130_fd_pr__pfet_01v8_lvt  w=5      l=0.5         ad=1.45 as=1.45 pd=10.58 ps=10.58     $ cascode, 5.2 uA
Xstackn_float          float_n    float_n    stackn     vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.25        ad=0.29 as=0.29 pd=2.58 ps=2.58       $ replica of the floating NMOS, 5.2 uA
Xstackn_bottom         stackn     stackn     vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=0.75   l=0.25        ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ quarter of the pull device, 5.2 uA

* Floating pair
Xfloat_p               ngate      float_p    pgate      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=0.35  nf=2  ad=2.32 as=2.32 pd=17.16 ps=17.16     $ translinear with the PMOS stack, 11.6 uA
Xfloat_n               pgate      float_n    ngate      vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.25        ad=0.58 as=0.58 pd=4.58 ps=4.58       $ translinear with the NMOS stack, 15.9 uA

* ------------------------------------------------------------------------------
* X output stage
* ------------------------------------------------------------------------------

Xout_p                 psource    pgate      vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=0.35  nf=4  ad=1.305 as=1.305 pd=10.74 ps=10.74   $ push, 17.5 uA
Xout_pcas              x          pcas       psource    vdd  sky130_fd_pr__pfet_01v8_lvt  w=12     l=0.35  nf=8  ad=2.175 as=2.175 pd=17.9 ps=17.9     $ cascode holds the copy drain voltage, 17.5 uA
Xout_ncas              x          ncas       nsource    vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.15  nf=4  ad=0.87 as=0.87 pd=7.74 ps=7.74       $ cascode holds the copy drain voltage, 17.7 uA
Xout_n                 nsource    ngate      vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=3      l=0.25  nf=4  ad=0.6525 as=0.6525 pd=6.24 ps=6.24   $ pull, 17.7 uA

* ------------------------------------------------------------------------------
* Z copy
* ------------------------------------------------------------------------------

* Output replicas
Xcopy_p                pcopy      pgate      vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=0.35  nf=4  ad=1.305 as=1.305 pd=10.74 ps=10.74   $ replica of the push device, 17.7 uA
Xcopy_pcas             nmirror    pcas       pcopy      vdd  sky130_fd_pr__pfet_01v8_lvt  w=12     l=0.35  nf=8  ad=2.175 as=2.175 pd=17.9 ps=17.9     $ replica of its cascode, 17.7 uA
Xcopy_ncas             pmirror    ncas       ncopy      vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.15  nf=4  ad=0.87 as=0.87 pd=7.74 ps=7.74       $ replica of its cascode, 17.6 uA
Xcopy_n                ncopy      ngate      vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=3      l=0.25  nf=4  ad=0.6525 as=0.6525 pd=6.24 ps=6.24   $ replica of the pull device, 17.6 uA

* NMOS mirror, push current turned round into zn
Xnmirror_in            nmid_in    nmirror    vss        vss  sky130_fd_pr__nfet_01v8      w=4      l=0.5   nf=4  ad=0.87 as=0.87 pd=7.74 ps=7.74       $ regular threshold leaves room for the cascode, 17.7 uA
Xnmirror_icas          nmirror    zncas      nmid_in    vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.5   nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16       $ low-voltage cascode, 17.7 uA
Xnmirror_out           nmid_out   nmirror    vss        vss  sky130_fd_pr__nfet_01v8      w=4      l=0.5   nf=4  ad=0.87 as=0.87 pd=7.74 ps=7.74       $ matched to nmirror_in, 17.7 uA
Xnmirror_ocas          zn         zncas      nmid_out   vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.5   nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16       $ cascode for the zn resistance, 17.7 uA

* PMOS mirror, pull current turned round into zn
Xpmirror_in            pmid_in    pmirror    vdd        vdd  sky130_fd_pr__pfet_01v8      w=30     l=0.5   nf=8  ad=5.4375 as=5.4375 pd=40.4 ps=40.4   $ regular threshold leaves room for the cascode, 17.6 uA
Xpmirror_icas          pmirror    zpcas      pmid_in    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16     l=0.5   nf=4  ad=3.48 as=3.48 pd=25.74 ps=25.74     $ low-voltage cascode, 17.6 uA
Xpmirror_out           pmid_out   pmirror    vdd        vdd  sky130_fd_pr__pfet_01v8      w=30     l=0.5   nf=8  ad=5.4375 as=5.4375 pd=40.4 ps=40.4   $ matched to pmirror_in, 17.6 uA
Xpmirror_ocas          zn         zpcas      pmid_out   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16     l=0.5   nf=4  ad=3.48 as=3.48 pd=25.74 ps=25.74     $ cascode for the zn resistance, 17.6 uA

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

Xcomp_zero             ngate      rzero      vss        sky130_fd_pr__res_high_po    w=0.35 l=8.4                                                      $ about 8 kohm, a left-half-plane zero that holds the margin at fast_hot
Xcomp_miller           rzero      fold_b     sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6                                                                    $ Miller capacitor into the low-impedance fold_b, no right-half-plane zero

.ends ddcc
