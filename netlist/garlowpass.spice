* ------------------------------------------------------------------------------
* garlowpass.spice   Fourth-order current-mode Butterworth low-pass filter
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Core with the loop sense pins open
* ------------------------------------------------------------------------------
* The stability bench breaks each follower loop between its output (x1, x2, n3,
* vmid) and its sense pin (xs1, xs2, xs3, fb); garlowpass below joins them.

.subckt garlowpass_core iin iout vmid iref t4 t3 t2 t1 t0 vdd vss
+ x1 xs1 x2 xs2 n3 xs3 fb

* Bias and mid-rail
Xbias    iref ib_ddcc1 ib_ddcc2 ib_cf ib_mid vdd vss      bias
Xmidrail vmid fb ib_mid vdd vss                           midrail

* Simulated floating inductors
Xddcc1   iin m1 n2 x1 xs1 n2 ib_ddcc1 vdd vss             ddcc
Xddcc2   n2 m2 n3 x2 xs2 n3 ib_ddcc2 vdd vss              ddcc
Xtrim    iin x1 m1 n2 x2 m2 t4 t3 t2 t1 t0 vdd vss        trimarray

* Ladder capacitors, sized by netlist/ladder_fit.py at tt and code 13
XCa      iin vmid sky130_fd_pr__cap_mim_m3_1 w=55.65 l=55.65   $ C_A  6.19 pF
XCb      n2 vmid  sky130_fd_pr__cap_mim_m3_1 w=86.05 l=86.05   $ C_B 14.81 pF
XC1      m1 n2    sky130_fd_pr__cap_mim_m3_1 w=128.77 l=128.77   $ C1  33.16 pF
XC2      m2 n3    sky130_fd_pr__cap_mim_m3_1 w=75.87 l=75.87   $ C2  11.51 pF

* Current follower closing the ladder
Xcf      n3 xs3 vmid iout ib_cf vdd vss                   cf

* Wire-load estimates
Cw_iin   iin  vss 50f
Cw_n2    n2   vss 50f
Cw_n3    n3   vss 30f
Cw_m1    m1   vss 20f
Cw_m2    m2   vss 20f
Cw_x1    x1   vss 20f
Cw_x2    x2   vss 20f
Cw_iout  iout vss 30f

.ends garlowpass_core

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.subckt garlowpass iin iout vmid iref t4 t3 t2 t1 t0 vdd vss
Xcore iin iout vmid iref t4 t3 t2 t1 t0 vdd vss x1 x1 x2 x2 n3 n3 vmid garlowpass_core
.ends garlowpass
