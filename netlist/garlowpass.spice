* ------------------------------------------------------------------------------
* garlowpass.spice   Fourth-order current-mode Butterworth low-pass filter
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Analog filter with the loop sense pins open
* ------------------------------------------------------------------------------
* The stability bench breaks each follower loop between its output (x1, x2, n3,
* vmid) and its sense pin (xs1, xs2, xs3, fb); the macro below joins them.

.subckt garlowpass_filter iin iout vmid iref t4 t3 t2 t1 t0 vdd vss
+ x1 xs1 x2 xs2 n3 xs3 fb

* Bias and mid-rail
Xbias    iref ib_ddcc1 ib_ddcc2 ib_cf ib_mid vdd vss      bias
Xmidrail vmid fb ib_mid vdd vss                           midrail

* Simulated floating inductors
Xddcc1   iin m1 n2 x1 xs1 n2 ib_ddcc1 vdd vss             ddcc
Xddcc2   n2 m2 n3 x2 xs2 n3 ib_ddcc2 vdd vss              ddcc
Xtrim    iin x1 m1 n2 x2 m2 t4 t3 t2 t1 t0 vdd vss        trimarray

* Ladder capacitors, fitted by netlist/ladder_fit.py at tt and code 13 and
* drawn as one common-centroid array of equal MIM units. The bottom plate of
* each sits on the low-impedance side: vmid, n2 and the current follower's
* input n3.
Xcapacitors iin m1 n2 m2 n3 vmid vss                      capacitors

* n3 carries no shunt capacitor. An earlier 2 pF to vss there put the
* follower's x pole and its closed-loop peak near 50 MHz, where the mid-rail
* buffer crosses, and the two loops took margin from each other through vmid.
* The follower's own conductance now holds n3 for the second DDCC's loops.

* Current follower closing the ladder
Xcf      n3 xs3 vmid iout ib_cf vdd vss                   cf

* Wire loads of the macro's top-level routes. The filter's benches take the
* leaf cells extracted and these routes as estimates, 0.1 fF a micron of the
* metal4 channel tracks that layout/garlowpass.tcl draws, sense lines counted
* with their nets. signoff/macro.toml runs the macro extracted whole.
Cw_iin   iin  vss 44f                                   $ 444 um
Cw_n2    n2   vss 57f                                   $ 572 um
Cw_n3    n3   vss 141f                                  $ 706 um and xs3's 706 um
Cw_m1    m1   vss 44f                                   $ 435 um
Cw_m2    m2   vss 57f                                   $ 572 um
Cw_x1    x1   vss 59f                                   $ 292 um and xs1's 293 um
Cw_x2    x2   vss 36f                                   $ 180 um and xs2's 180 um
Cw_iout  iout vss 71f                                   $ 706 um
Cw_vmid  vmid vss 71f                                   $ 707 um

.ends garlowpass_filter

* ------------------------------------------------------------------------------
* Filter and trim register
* ------------------------------------------------------------------------------

.subckt garlowpass_core iin iout vmid iref rst_n sclk sdi le sdo
+ stored4 stored3 stored2 stored1 stored0 vdd vss x1 xs1 x2 xs2 n3 xs3 fb
Xfilter   iin iout vmid iref t4 t3 t2 t1 t0 vdd vss x1 xs1 x2 xs2 n3 xs3 fb garlowpass_filter
Xregister rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0
+         t4 t3 t2 t1 t0 vdd vss trim_register

* Code lines from the register to the string drivers, about 450 um of channel
* track and 200 um of riser each
Cw_t4    t4   vss 65f
Cw_t3    t3   vss 65f
Cw_t2    t2   vss 65f
Cw_t1    t1   vss 65f
Cw_t0    t0   vss 65f
.ends garlowpass_core

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.subckt garlowpass iin iout vmid iref rst_n sclk sdi le sdo
+ stored4 stored3 stored2 stored1 stored0 vdd vss
Xcore iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd vss
+     x1 x1 x2 x2 n3 n3 vmid garlowpass_core
.ends garlowpass

