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

* Ladder capacitors, sized by netlist/ladder_fit.py at tt and code 13. The
* kit's generator draws units of at most 30 um, so each capacitor is a row of
* equal units. The bottom plate (second terminal) sits on the low-impedance
* side: vmid, n2 and the current follower's input n3.

* C_A 6.99 pF, 5 units
XCa_1  iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=26.44 l=26.44
XCa_2  iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=26.44 l=26.44
XCa_3  iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=26.44 l=26.44
XCa_4  iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=26.44 l=26.44
XCa_5  iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=26.44 l=26.44

* C_B 15.12 pF, 9 units
XCb_1  n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98
XCb_2  n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98
XCb_3  n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98
XCb_4  n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98
XCb_5  n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98
XCb_6  n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98
XCb_7  n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98
XCb_8  n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98
XCb_9  n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=28.98 l=28.98

* C1 30.70 pF, 19 units
XC1_1  m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_2  m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_3  m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_4  m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_5  m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_6  m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_7  m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_8  m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_9  m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_10 m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_11 m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_12 m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_13 m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_14 m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_15 m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_16 m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_17 m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_18 m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42
XC1_19 m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.42 l=28.42

* C2 9.06 pF, 6 units
XC2_1  m2    n3    sky130_fd_pr__cap_mim_m3_1 w=27.48 l=27.48
XC2_2  m2    n3    sky130_fd_pr__cap_mim_m3_1 w=27.48 l=27.48
XC2_3  m2    n3    sky130_fd_pr__cap_mim_m3_1 w=27.48 l=27.48
XC2_4  m2    n3    sky130_fd_pr__cap_mim_m3_1 w=27.48 l=27.48
XC2_5  m2    n3    sky130_fd_pr__cap_mim_m3_1 w=27.48 l=27.48
XC2_6  m2    n3    sky130_fd_pr__cap_mim_m3_1 w=27.48 l=27.48

* n3 carries no shunt capacitor. An earlier 2 pF to vss there put the
* follower's x pole and its closed-loop peak near 50 MHz, where the mid-rail
* buffer crosses, and the two loops took margin from each other through vmid.
* The follower's own conductance now holds n3 for the second DDCC's loops.

* Current follower closing the ladder
Xcf      n3 xs3 vmid iout ib_cf vdd vss                   cf

* Wire-load estimates. Each bottom plate adds its metal3 area to substrate,
* 12.37 aF/um2, to the node it sits on.
Cw_iin   iin  vss 50f
Cw_n2    n2   vss 240f                                  $ 50 fF wiring, 190 fF under C1
Cw_n3    n3   vss 86f                                   $ 30 fF wiring, 56 fF under C2
Cw_vmid  vmid vss 137f                                  $ under C_A and C_B
Cw_m1    m1   vss 20f
Cw_m2    m2   vss 20f
Cw_x1    x1   vss 20f
Cw_x2    x2   vss 20f
Cw_iout  iout vss 30f

.ends garlowpass_filter

* ------------------------------------------------------------------------------
* Filter and trim register
* ------------------------------------------------------------------------------

.subckt garlowpass_core iin iout vmid iref rst_n sclk sdi le sdo
+ stored4 stored3 stored2 stored1 stored0 vdd vss x1 xs1 x2 xs2 n3 xs3 fb
Xfilter   iin iout vmid iref t4 t3 t2 t1 t0 vdd vss x1 xs1 x2 xs2 n3 xs3 fb garlowpass_filter
Xregister rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0
+         t4 t3 t2 t1 t0 vdd vss trim_register

* Code lines from the register to the string drivers
Cw_t4    t4   vss 10f
Cw_t3    t3   vss 10f
Cw_t2    t2   vss 10f
Cw_t1    t1   vss 10f
Cw_t0    t0   vss 10f
.ends garlowpass_core

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.subckt garlowpass iin iout vmid iref rst_n sclk sdi le sdo
+ stored4 stored3 stored2 stored1 stored0 vdd vss
Xcore iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd vss
+     x1 x1 x2 x2 n3 n3 vmid garlowpass_core
.ends garlowpass

