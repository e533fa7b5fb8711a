* ------------------------------------------------------------------------------
* bias.spice   Reference mirror to four 10 uA block biases
* ------------------------------------------------------------------------------

.subckt bias iref ib_ddcc1 ib_ddcc2 ib_cf ib_mid vdd vss

* Every branch is a self-cascode pair on the one gate iref. The lower device
* is narrow and long and runs in triode at about 0.3 V, so the wide upper
* device works as its cascode with no bias branch of its own. The outputs
* hold 10 uA within 1.3 % from 0.4 V to 0.9 V below the supply.

* ------------------------------------------------------------------------------
* Reference branch
* ------------------------------------------------------------------------------

Xref_hi      iref     iref iref_lo  vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, saturated cascode of ref_lo
Xref_lo      iref_lo  iref vss      vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ narrow and long, in triode, 10 uA

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

Xddcc1_hi    ib_ddcc1 iref ddcc1_lo vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ref_hi
Xddcc1_lo    ddcc1_lo iref vss      vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as ref_lo, 10.1 uA at tt

Xddcc2_hi    ib_ddcc2 iref ddcc2_lo vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ref_hi
Xddcc2_lo    ddcc2_lo iref vss      vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as ref_lo, 10.1 uA at tt

Xcf_hi       ib_cf    iref cf_lo    vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ref_hi
Xcf_lo       cf_lo    iref vss      vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as ref_lo, 10.1 uA at tt

Xmid_hi      ib_mid   iref mid_lo   vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ref_hi
Xmid_lo      mid_lo   iref vss      vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as ref_lo, 10.1 uA at tt

.ends bias
