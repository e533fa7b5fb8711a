* ------------------------------------------------------------------------------
* ddcc.spice   Minus-type DDCC with class-AB X follower
* ------------------------------------------------------------------------------

.subckt ddcc y1 y2 y3 x xs zn ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Reference diode
Xbias_ref              ib         ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=16     l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58               $ 10 uA from the bias block

* NMOS reference
Xbias_nsource          nbias      ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=16     l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58               $ 10 uA copy
Xbias_ndiode           nbias      nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58               $ gate voltage of the NMOS sinks

* NMOS cascode gate
Xncas_source           ncas       ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58               $ 5 uA
Xncas_diode            ncas       ncas       vss        vss  sky130_fd_pr__nfet_01v8      w=0.5   l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58             $ weak diode leaves about 0.2 V under each NMOS cascode

* PMOS cascode gate of the output stage and mirrors
Xpcas_sink             pcas       nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 5 uA
Xpcas_diode            pcas       pcas       vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=1     l=1.5  ad=0.29 as=0.29 pd=2.58 ps=2.58               $ weak diode leaves about 0.3 V above each PMOS cascode

* PMOS cascode gate of the folded branch
Xpfold_sink            pfold      nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 5 uA
Xpfold_diode           pfold      pfold      vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58               $ strong enough that the wide cascodes keep room under pgate at 85 C

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------

* Tails
Xtail1                 tail1      nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=5     l=1    ad=1.45 as=1.45 pd=10.6 ps=10.6               $ 25 uA
Xtail2                 tail2      nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=5     l=1    ad=1.45 as=1.45 pd=10.6 ps=10.6               $ 25 uA

* Pair 1, y1 against y2
Xpair1_y1              fold_b     y1         tail1      vss  sky130_fd_pr__nfet_03v3_nvt  w=6     l=0.9  ad=1.74 as=1.74 pd=12.6 ps=12.6               $ native, L = 0.9 for threshold and output resistance
Xpair1_y2              fold_a     y2         tail1      vss  sky130_fd_pr__nfet_03v3_nvt  w=6     l=0.9  ad=1.74 as=1.74 pd=12.6 ps=12.6               $ matched to y1

* Pair 2, y3 against xs
Xpair2_y3              fold_b     y3         tail2      vss  sky130_fd_pr__nfet_03v3_nvt  w=6     l=0.9  ad=1.74 as=1.74 pd=12.6 ps=12.6               $ matched to pair 1
Xpair2_xs              fold_a     xs         tail2      vss  sky130_fd_pr__nfet_03v3_nvt  w=6     l=0.9  ad=1.74 as=1.74 pd=12.6 ps=12.6               $ feedback on the mirror side for negative feedback

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------

* Sources
Xfold_source_a         fold_a     ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=88    l=0.5  nf=8 ad=12.76 as=12.76 pd=90.32 ps=90.32          $ 45 uA, 15 uA left for the folded branch
Xfold_source_b         fold_b     ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=88    l=0.5  nf=8 ad=12.76 as=12.76 pd=90.32 ps=90.32          $ 45 uA, 15 uA left for the folded branch

* Cascodes
Xfold_cas_a            mirror_in  pfold      fold_a     vdd  sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.75 ad=6.96 as=6.96 pd=48.6 ps=48.6               $ wide for a low saturation voltage at 85 C
Xfold_cas_b            pgate      pfold      fold_b     vdd  sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.75 ad=6.96 as=6.96 pd=48.6 ps=48.6

* Mirror
Xmirror_in             mirror_a   mirror_in  vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58               $ low-voltage cascode mirror
Xmirror_in_cas         mirror_in  ncas       mirror_a   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmirror_out            mirror_b   mirror_in  vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmirror_out_cas        ngate      ncas       mirror_b   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Class-AB control
* ------------------------------------------------------------------------------

* Stack for the PMOS control gate
Xstackp_top            stackp     stackp     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.25  l=0.35 ad=0.362 as=0.362 pd=3.08 ps=3.08             $ quarter of the output PMOS, sets its quiescent current
Xstackp_float          float_p    float_p    stackp     vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ replica of the floating PMOS at its current density
Xstackp_sink           float_p    nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 5 uA

* Stack for the NMOS control gate
Xstackn_source         float_n    ib         vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58               $ 5 uA
Xstackn_float          float_n    float_n    stackn     vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ replica of the floating NMOS at its current density
Xstackn_bottom         stackn     stackn     vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=0.75  l=0.25 ad=0.217 as=0.217 pd=2.08 ps=2.08             $ quarter of the output NMOS

* Floating pair in the folded branch
Xfloat_p               ngate      float_p    pgate      vdd  sky130_fd_pr__pfet_01v8_lvt  w=3     l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58               $ translinear with the PMOS stack
Xfloat_n               pgate      float_n    ngate      vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58             $ translinear with the NMOS stack

* ------------------------------------------------------------------------------
* X output stage
* ------------------------------------------------------------------------------

Xout_p                 psource    pgate      vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.35 ad=1.45 as=1.45 pd=10.6 ps=10.6               $ push, 20 uA quiescent, 60 uA peak
Xout_pcas              x          pcas       psource    vdd  sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.35 ad=3.48 as=3.48 pd=24.6 ps=24.6               $ cascode holds the copy's drain voltage
Xout_ncas              x          ncas       nsource    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ cascode holds the copy's drain voltage
Xout_n                 nsource    ngate      vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58               $ pull, 20 uA quiescent, 60 uA peak

* ------------------------------------------------------------------------------
* Z copy
* ------------------------------------------------------------------------------

* Output replicas
Xcopy_p                pcopy      pgate      vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.35 ad=1.45 as=1.45 pd=10.6 ps=10.6               $ replica of the push device
Xcopy_pcas             nmirror    pcas       pcopy      vdd  sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.35 ad=3.48 as=3.48 pd=24.6 ps=24.6               $ replica of its cascode
Xcopy_ncas             pmirror    ncas       ncopy      vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ replica of its cascode
Xcopy_n                ncopy      ngate      vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58               $ replica of the pull device

* NMOS mirror, push current turned round into zn
Xnmirror_in            nmid_in    nmirror    vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58               $ low-voltage cascode mirror
Xnmirror_icas          nmirror    ncas       nmid_in    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnmirror_out           nmid_out   nmirror    vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnmirror_ocas          zn         ncas       nmid_out   vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58               $ cascode for 1 MOhm at zn

* PMOS mirror, pull current turned round into zn
Xpmirror_in            pmid_in    pmirror    vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  ad=4.64 as=4.64 pd=32.6 ps=32.6               $ low-voltage cascode mirror
Xpmirror_icas          pmirror    pcas       pmid_in    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  ad=4.64 as=4.64 pd=32.6 ps=32.6
Xpmirror_out           pmid_out   pmirror    vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  ad=4.64 as=4.64 pd=32.6 ps=32.6
Xpmirror_ocas          zn         pcas       pmid_out   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  ad=4.64 as=4.64 pd=32.6 ps=32.6               $ cascode for 1 MOhm at zn

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* About 10 fF on each gain node, each to its own rail. In the filter the
* follower loop encloses the ladder, and without them the margin falls to
* 44 degrees at fast_hot.
Xcomp_p                pgate      vdd        sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
Xcomp_n                ngate      vss        sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwire_pgate     pgate     vss       2f                          $ wire-load estimate
Cwire_ngate     ngate     vss       2f                          $ wire-load estimate
Cwire_fold_a    fold_a    vss       2f                          $ wire-load estimate
Cwire_fold_b    fold_b    vss       2f                          $ wire-load estimate
Cwire_x         x         vss       5f                          $ wire-load estimate inside the cell

.ends ddcc
