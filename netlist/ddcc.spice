* ------------------------------------------------------------------------------
* ddcc.spice   Minus-type DDCC, undegenerated pairs on a constant-gm bias
* ------------------------------------------------------------------------------

.subckt ddcc y1 y2 y3 x xs zn ib vdd vss

* ------------------------------------------------------------------------------
* Bias from ib
* ------------------------------------------------------------------------------

* Reference diode, cascoded like the copies
Xbias_ref              ref_mid    ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=10     l=1     nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16              $ input diode, L = 1 like every copy, 10.0 uA
Xbias_refcas           ib         pcas       ref_mid    vdd  sky130_fd_pr__pfet_01v8_lvt w=10     l=0.5   nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16              $ holds the diode at the copies' drain voltage, 10.0 uA

* Cascode gates, from plain copies so that no bias loop can rest at zero
Xncas_source           ncas       ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=5      l=1           ad=1.45 as=1.45 pd=10.58 ps=10.58            $ plain copy, no loop through the cascode gates, 5.5 uA
Xncas_diode            ncas       ncas       vss        vss  sky130_fd_pr__nfet_01v8     w=0.5    l=3           ad=0.145 as=0.145 pd=1.58 ps=1.58            $ weak diode, sets every NMOS cascode gate, 5.5 uA
Xpcas_sink             pcas       ncas       vss        vss  sky130_fd_pr__nfet_01v8     w=0.5    l=3           ad=0.145 as=0.145 pd=1.58 ps=1.58            $ mirrors the ncas diode, 5.4 uA
Xpcas_diode            pcas       pcas       vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=1      l=1           ad=0.29 as=0.29 pd=2.58 ps=2.58              $ sets every PMOS cascode gate, 5.4 uA

* NMOS reference
Xnref_source           nref_mid   ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=10     l=1     nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16              $ copy for the NMOS reference, 10.1 uA
Xnref_source_cas       nbias      pcas       nref_mid   vdd  sky130_fd_pr__pfet_01v8_lvt w=10     l=0.5   nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16              $ cascode, 10.1 uA
Xnref_cas              nbias      ncas       nref_low   vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5         ad=0.58 as=0.58 pd=4.58 ps=4.58              $ matches the sinks' drain voltage, 10.1 uA
Xnref_diode            nref_low   nbias      vss        vss  sky130_fd_pr__nfet_01v8     w=8      l=2     nf=2  ad=2.32 as=2.32 pd=17.16 ps=17.16            $ NMOS reference, 10.1 uA

* Folded-cascode gate
Xfcas_sink             fcas       nbias      vss        vss  sky130_fd_pr__nfet_01v8     w=2      l=2           ad=0.58 as=0.58 pd=4.58 ps=4.58              $ quarter of the NMOS reference, 2.4 uA
Xfcas_diode            fcas       fcas       vdd        vdd  sky130_fd_pr__pfet_01v8     w=4      l=1           ad=1.16 as=1.16 pd=8.58 ps=8.58              $ regular threshold puts fold_a and fold_b about 0.5 V under vdd, 2.4 uA

* zn mirror cascode gates
Xzpcas_sink            zpcas      ncas       vss        vss  sky130_fd_pr__nfet_01v8     w=0.5    l=3           ad=0.145 as=0.145 pd=1.58 ps=1.58            $ zn mirror cascode gate of its own, 5.4 uA
Xzpcas_diode           zpcas      zpcas      vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=1      l=1           ad=0.29 as=0.29 pd=2.58 ps=2.58              $ leaves the pull-copy mirror room at fast_hot, 5.4 uA
Xzncas_source          zncas      ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=5      l=1           ad=1.45 as=1.45 pd=10.58 ps=10.58            $ zn mirror cascode gate of its own, 5.5 uA
Xzncas_diode           zncas      zncas      vss        vss  sky130_fd_pr__nfet_01v8     w=0.5    l=3           ad=0.145 as=0.145 pd=1.58 ps=1.58            $ weak diode, 5.5 uA

* ------------------------------------------------------------------------------
* Constant-gm bias of the pair tails
* ------------------------------------------------------------------------------

* Core
Xcgm_unit              cgm_n      cgm_n      vss        vss  sky130_fd_pr__nfet_03v3_nvt w=10     l=0.9   nf=2  ad=2.9 as=2.9 pd=21.16 ps=21.16              $ native like the pairs, same finger, 10.3 uA
Xcgm_wide              cgm_p      cgm_n      cgm_rs     vss  sky130_fd_pr__nfet_03v3_nvt w=40     l=0.9   nf=8  ad=7.25 as=7.25 pd=52.9 ps=52.9              $ four units, 10.3 uA
Xcgm_res               cgm_rs     vss        vss        sky130_fd_pr__res_high_po   w=0.69 l=16                                                      $ sized from the simulated gm times R of the core at tt
Xcgm_mirror_in         cgm_p      cgm_p      vdd        vdd  sky130_fd_pr__pfet_01v8     w=4      l=2           ad=1.16 as=1.16 pd=8.58 ps=8.58              $ PMOS mirror of the core, 10.3 uA
Xcgm_mirror_out        cgm_n      cgm_p      vdd        vdd  sky130_fd_pr__pfet_01v8     w=4      l=2           ad=1.16 as=1.16 pd=8.58 ps=8.58              $ matched to cgm_mirror_in, 10.3 uA

* Start-up
Xstart_pull            start      nbias      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42   l=8           ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ weak pull-down, the only current left once the core runs, 0.15 uA
Xstart_sense           start      cgm_p      vdd        vdd  sky130_fd_pr__pfet_01v8     w=1      l=2           ad=0.29 as=0.29 pd=2.58 ps=2.58              $ core current lifts start and turns the injector off, 0.15 uA
Xstart_inject          cgm_n      start      vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=4           ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ lifts the core's NMOS gate while the core is off, off at tt

* Tail reference
Xtail_ref_source       ntail      cgm_p      vdd        vdd  sky130_fd_pr__pfet_01v8     w=4      l=2           ad=1.16 as=1.16 pd=8.58 ps=8.58              $ copy of the core current, 10.2 uA
Xtail_ref_diode        ntail      ntail      vss        vss  sky130_fd_pr__nfet_01v8     w=2      l=2           ad=0.58 as=0.58 pd=4.58 ps=4.58              $ one tail finger, high Vdsat, 10.2 uA

* Folded-source reference
Xfold_ref_sink         fold_ref   ntail      vss        vss  sky130_fd_pr__nfet_01v8     w=2      l=2           ad=0.58 as=0.58 pd=4.58 ps=4.58              $ copy of the core current, so that the folded sources track the tails, 10.0 uA
Xfold_ref              fold_ref   fold_ref   vdd        vdd  sky130_fd_pr__pfet_01v8     w=2.4    l=1     nf=2  ad=0.696 as=0.696 pd=5.96 ps=5.96            $ regular threshold gives the folded sources a high Vdsat, 10.0 uA

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------

* Tails, one a pair
Xtail1                 src1       ntail      vss        vss  sky130_fd_pr__nfet_01v8     w=8      l=2     nf=4  ad=1.74 as=1.74 pd=13.74 ps=13.74            $ Vdsat near 0.25 V keeps its noise low, 40.7 uA
Xtail2                 src2       ntail      vss        vss  sky130_fd_pr__nfet_01v8     w=8      l=2     nf=4  ad=1.74 as=1.74 pd=13.74 ps=13.74            $ matched to tail1, 40.7 uA

* Pair 1, y1 against y2
Xpair1_y1              fold_a     y1         src1       vss  sky130_fd_pr__nfet_03v3_nvt w=20     l=0.9   nf=4  ad=4.35 as=4.35 pd=31.74 ps=31.74            $ native, no degeneration, 20.4 uA
Xpair1_y2              fold_b     y2         src1       vss  sky130_fd_pr__nfet_03v3_nvt w=20     l=0.9   nf=4  ad=4.35 as=4.35 pd=31.74 ps=31.74            $ matched to y1, 20.4 uA

* Pair 2, y3 against xs
Xpair2_y3              fold_a     y3         src2       vss  sky130_fd_pr__nfet_03v3_nvt w=20     l=0.9   nf=4  ad=4.35 as=4.35 pd=31.74 ps=31.74            $ matched to pair 1, 20.4 uA
Xpair2_xs              fold_b     xs         src2       vss  sky130_fd_pr__nfet_03v3_nvt w=20     l=0.9   nf=4  ad=4.35 as=4.35 pd=31.74 ps=31.74            $ feedback on the s1 side for negative feedback, 20.3 uA

* ------------------------------------------------------------------------------
* Range pairs
* ------------------------------------------------------------------------------
* Each main pair is fully steered at about 0.15 V. When both are steered against
* each other their currents cancel and x is left without control, which made the
* filter's first DDCC an astable multivibrator through R1 and R2 (design failures,
* note 73). A degenerated pair beside each main pair keeps its transconductance
* out to about 0.35 V and 0.75 V, and the feedback pair's one carries twice the
* tail current, so that y3 against xs can always outdrive y1 against y2.

* Range pair 1, y1 against y2
Xrange1_tail_a         range1_a   ntail      vss        vss  sky130_fd_pr__nfet_01v8     w=1.05   l=2           ad=0.3045 as=0.3045 pd=2.68 ps=2.68          $ half of range2's capacity, 5.3 uA
Xrange1_tail_b         range1_b   ntail      vss        vss  sky130_fd_pr__nfet_01v8     w=1.05   l=2           ad=0.3045 as=0.3045 pd=2.68 ps=2.68          $ matched to range1_tail_a, 5.3 uA
Xrange1_y1             fold_a     y1         range1_a   vss  sky130_fd_pr__nfet_03v3_nvt w=2      l=0.9         ad=0.58 as=0.58 pd=4.58 ps=4.58              $ native like the main pair, 5.3 uA
Xrange1_y2             fold_b     y2         range1_b   vss  sky130_fd_pr__nfet_03v3_nvt w=2      l=0.9         ad=0.58 as=0.58 pd=4.58 ps=4.58              $ matched to range1_y1, 5.3 uA
Xrange1_res            range1_a   range1_b   vss        sky130_fd_pr__res_high_po   w=0.35 l=64.4                                                    $ shorter than range2_res by the two devices' 1/gm difference, so both pairs add the same gm

* Range pair 2, y3 against xs
Xrange2_tail_a         range2_a   ntail      vss        vss  sky130_fd_pr__nfet_01v8     w=2.1    l=2           ad=0.609 as=0.609 pd=4.78 ps=4.78            $ the steered pairs' net restoring current, 10.6 uA
Xrange2_tail_b         range2_b   ntail      vss        vss  sky130_fd_pr__nfet_01v8     w=2.1    l=2           ad=0.609 as=0.609 pd=4.78 ps=4.78            $ matched to range2_tail_a, 10.6 uA
Xrange2_y3             fold_a     y3         range2_a   vss  sky130_fd_pr__nfet_03v3_nvt w=2      l=0.9         ad=0.58 as=0.58 pd=4.58 ps=4.58              $ matched to range1_y1, 10.6 uA
Xrange2_xs             fold_b     xs         range2_b   vss  sky130_fd_pr__nfet_03v3_nvt w=2      l=0.9         ad=0.58 as=0.58 pd=4.58 ps=4.58              $ feedback side, 10.6 uA
Xrange2_res            range2_a   range2_b   vss        sky130_fd_pr__res_high_po   w=0.35 l=74.6                                                    $ about 70 kOhm, adds about 25 uS to the 340 uS of the main pair

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------

* Sources
Xfold_source_a         fold_a     fold_ref   vdd        vdd  sky130_fd_pr__pfet_01v8     w=16.8   l=1     nf=14 ad=2.784 as=2.784 pd=23.84 ps=23.84          $ high Vdsat for noise, carries the range pairs too, 70 uA
Xfold_source_b         fold_b     fold_ref   vdd        vdd  sky130_fd_pr__pfet_01v8     w=16.8   l=1     nf=14 ad=2.784 as=2.784 pd=23.84 ps=23.84          $ matched to fold_source_a, 70 uA

* Cascodes
Xfold_cas_a            mirror_in  fcas       fold_a     vdd  sky130_fd_pr__pfet_01v8_lvt w=12     l=0.5   nf=4  ad=2.61 as=2.61 pd=19.74 ps=19.74            $ same density as the bias cascodes, 12.9 uA
Xfold_cas_b            s1         fcas       fold_b     vdd  sky130_fd_pr__pfet_01v8_lvt w=12     l=0.5   nf=4  ad=2.61 as=2.61 pd=19.74 ps=19.74            $ drives s1, 12.9 uA

* Mirror
Xmirror_in             mirror_a   mirror_in  vss        vss  sky130_fd_pr__nfet_01v8     w=4      l=1     nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16              $ L = 1 for a higher Vdsat, 12.9 uA
Xmirror_in_cas         mirror_in  ncas       mirror_a   vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5   nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16              $ low-voltage cascode mirror, 12.9 uA
Xmirror_out            mirror_b   mirror_in  vss        vss  sky130_fd_pr__nfet_01v8     w=4      l=1     nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16              $ matched to mirror_in, 12.9 uA
Xmirror_out_cas        s1         ncas       mirror_b   vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5   nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16              $ cascode for s1 resistance, 12.9 uA

* ------------------------------------------------------------------------------
* Class-AB driver
* ------------------------------------------------------------------------------

* Common source
Xdriver                driver_low s1         vss        vss  sky130_fd_pr__nfet_01v8     w=6      l=0.5   nf=2  ad=1.74 as=1.74 pd=13.16 ps=13.16            $ common source, gate at s1, 28.0 uA
Xdriver_cas            ngate      ncas       driver_low vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5   nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16              $ cascode under ngate, 28.0 uA
Xdriver_source         pgate      ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=60     l=2     nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06          $ L = 2 and no cascode, pgate has no room for one at 85 C, 28.0 uA

* Stack for the PMOS control gate
Xstackp_top            stackp     stackp     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=2      l=0.35        ad=0.58 as=0.58 pd=4.58 ps=4.58              $ quarter of the push device at its density, 7.3 uA
Xstackp_float          float_p    float_p    stackp     vdd  sky130_fd_pr__pfet_01v8_lvt w=2      l=0.35        ad=0.58 as=0.58 pd=4.58 ps=4.58              $ replica of the floating PMOS, 7.3 uA
Xstackp_sink           float_p    nbias      vss        vss  sky130_fd_pr__nfet_01v8     w=5.33   l=2           ad=1.55 as=1.55 pd=11.24 ps=11.24             $ copy of nbias, a third above the first cut for the quiescent current at slow_cold, 7.3 uA

* Stack for the NMOS control gate
Xstackn_source         float_n    ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=6.67   l=1           ad=1.93 as=1.93 pd=13.92 ps=13.92           $ copy of ib, a third above the first cut with stackp_sink, 6.6 uA
Xstackn_float          float_n    float_n    stackn     vss  sky130_fd_pr__nfet_01v8_lvt w=2      l=0.5         ad=0.58 as=0.58 pd=4.58 ps=4.58              $ replica of the floating NMOS, 6.6 uA
Xstackn_bottom         stackn     stackn     vss        vss  sky130_fd_pr__nfet_01v8_lvt w=1      l=0.4         ad=0.29 as=0.29 pd=2.58 ps=2.58              $ pull device at its density, 6.6 uA

* Floating pair
Xfloat_p               ngate      float_p    pgate      vdd  sky130_fd_pr__pfet_01v8_lvt w=8      l=0.35  nf=2  ad=2.32 as=2.32 pd=17.16 ps=17.16            $ translinear with the PMOS stack, 16.3 uA
Xfloat_n               pgate      float_n    ngate      vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.5   nf=2  ad=1.74 as=1.74 pd=13.16 ps=13.16            $ wide for a low Vgs at slow_cold, 11.8 uA

* ------------------------------------------------------------------------------
* X output stage
* ------------------------------------------------------------------------------

Xout_p                 psource    pgate      vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=8      l=0.35  nf=4  ad=1.74 as=1.74 pd=13.74 ps=13.74            $ push, gm/Id near 12, 34.4 uA
Xout_pcas              x          pcas       psource    vdd  sky130_fd_pr__pfet_01v8_lvt w=12     l=0.35  nf=8  ad=2.175 as=2.175 pd=17.9 ps=17.9            $ cascode holds the copy drain voltage, 34.4 uA
Xout_ncas              x          ncas       nsource    vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.15  nf=4  ad=0.87 as=0.87 pd=7.74 ps=7.74              $ cascode holds the copy drain voltage, 34.4 uA
Xout_n                 nsource    ngate      vss        vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.4   nf=4  ad=0.87 as=0.87 pd=7.74 ps=7.74              $ pull, gm/Id near 12, 34.4 uA

* ------------------------------------------------------------------------------
* Z copy
* ------------------------------------------------------------------------------

* Output replicas
Xcopy_p                pcopy      pgate      vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=8      l=0.35  nf=4  ad=1.74 as=1.74 pd=13.74 ps=13.74            $ replica of the push device, 34.5 uA
Xcopy_pcas             nmirror    pcas       pcopy      vdd  sky130_fd_pr__pfet_01v8_lvt w=12     l=0.35  nf=8  ad=2.175 as=2.175 pd=17.9 ps=17.9            $ replica of its cascode, 34.5 uA
Xcopy_ncas             pmirror    ncas       ncopy      vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.15  nf=4  ad=0.87 as=0.87 pd=7.74 ps=7.74              $ replica of its cascode, 34.4 uA
Xcopy_n                ncopy      ngate      vss        vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.4   nf=4  ad=0.87 as=0.87 pd=7.74 ps=7.74              $ replica of the pull device, 34.4 uA

* NMOS mirror, push current turned round into zn
Xnmirror_in            nmid_in    nmirror    vss        vss  sky130_fd_pr__nfet_01v8     w=4      l=1     nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16              $ regular threshold leaves room for the cascode, 34.5 uA
Xnmirror_icas          nmirror    zncas      nmid_in    vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.5   nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16              $ low-voltage cascode, 34.5 uA
Xnmirror_out           nmid_out   nmirror    vss        vss  sky130_fd_pr__nfet_01v8     w=4      l=1     nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16              $ matched to nmirror_in, 34.5 uA
Xnmirror_ocas          zn         zncas      nmid_out   vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.5   nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16              $ cascode for the zn resistance, 34.5 uA

* PMOS mirror, pull current turned round into zn
Xpmirror_in            pmid_in    pmirror    vdd        vdd  sky130_fd_pr__pfet_01v8     w=30     l=0.5   nf=8  ad=5.4375 as=5.4375 pd=40.4 ps=40.4          $ regular threshold leaves room for the cascode, 34.4 uA
Xpmirror_icas          pmirror    zpcas      pmid_in    vdd  sky130_fd_pr__pfet_01v8_lvt w=16     l=0.5   nf=4  ad=3.48 as=3.48 pd=25.74 ps=25.74            $ low-voltage cascode, 34.4 uA
Xpmirror_out           pmid_out   pmirror    vdd        vdd  sky130_fd_pr__pfet_01v8     w=30     l=0.5   nf=8  ad=5.4375 as=5.4375 pd=40.4 ps=40.4          $ matched to pmirror_in, 34.3 uA
Xpmirror_ocas          zn         zpcas      pmid_out   vdd  sky130_fd_pr__pfet_01v8_lvt w=16     l=0.5   nf=4  ad=3.48 as=3.48 pd=25.74 ps=25.74            $ cascode for the zn resistance, 34.3 uA

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

Xcomp_zero             ngate      rzero      vss        sky130_fd_pr__res_high_po   w=0.35 l=6.5                                                       $ about 6.6 kOhm, its zero holds the margin at both passive crossings on the extracted cell
Xcomp_miller           rzero      s1         sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                                    $ Miller capacitor across the driver, sized for the extracted cell at fast_hot after power-up

.ends ddcc
