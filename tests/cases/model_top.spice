* model_top.spice   Core with one capacitor of each kind, for the reader's test
.subckt garlowpass_core iin iout vmid vdd vss
+ x1 xs1
XCa_1  iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01
Xddcc1 iin m1 n2 x1 xs1 n2 ib vdd vss ddcc
XC1_1  m1    n2    sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
* C_unused n1 vss 1p
Cw_x1    x1   vss 20f                                   $ wiring
.ends garlowpass_core
