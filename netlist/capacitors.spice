* ------------------------------------------------------------------------------
* capacitors.spice   Ladder capacitors as one array of equal MIM units
* ------------------------------------------------------------------------------
* The four ladder capacitors of garlowpass_filter share one array of one unit
* size, each ratioed by its unit count. netlist/ladder_fit.py fitted the four
* values on transistors at tt and code 13, each as the drawn array presents it
* between its two nodes, and chose the counts and the one unit side nearest to
* them. Magic adds about 24 fF a unit between metal4 and metal3 over the
* plate, 4.6 % of the kit's value, and the fit counts it as part of the unit.
* The bottom plate (second terminal) sits on the low-impedance side: vmid, n2
* and the current follower's input n3.
*
* The layout adds a ring of narrow dummies on vss. They are shorted, so LVS
* drops them and they are not listed here.

.subckt capacitors iin m1 n2 m2 n3 vmid vss

* C_A, 12 units, 6.749 pF extracted against 6.743 pF fitted
XCa_1     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24   $ C_A's units, 0.537 pF each at tt, about 0.562 pF extracted
XCa_2     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCa_3     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCa_4     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCa_5     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCa_6     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCa_7     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCa_8     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCa_9     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCa_10    iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCa_11    iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCa_12    iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24

* C_B, 25 units, 14.173 pF extracted against 14.281 pF fitted
XCb_1     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24   $ C_B's units, 0.537 pF each at tt, about 0.562 pF extracted
XCb_2     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_3     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_4     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_5     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_6     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_7     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_8     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_9     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_10    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_11    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_12    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_13    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_14    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_15    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_16    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_17    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_18    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_19    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_20    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_21    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_22    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_23    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_24    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XCb_25    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24

* C1, 54 units, 30.361 pF extracted against 30.169 pF fitted
XC1_1     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24   $ C1's units, 0.537 pF each at tt, about 0.562 pF extracted
XC1_2     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_3     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_4     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_5     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_6     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_7     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_8     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_9     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_10    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_11    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_12    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_13    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_14    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_15    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_16    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_17    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_18    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_19    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_20    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_21    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_22    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_23    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_24    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_25    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_26    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_27    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_28    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_29    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_30    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_31    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_32    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_33    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_34    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_35    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_36    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_37    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_38    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_39    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_40    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_41    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_42    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_43    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_44    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_45    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_46    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_47    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_48    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_49    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_50    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_51    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_52    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_53    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC1_54    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24

* C2, 17 units, 9.550 pF extracted against 9.530 pF fitted
XC2_1     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24   $ C2's units, 0.537 pF each at tt, about 0.562 pF extracted
XC2_2     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_3     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_4     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_5     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_6     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_7     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_8     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_9     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_10    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_11    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_12    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_13    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_14    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_15    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_16    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
XC2_17    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24
.ends capacitors
