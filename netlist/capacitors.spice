* ------------------------------------------------------------------------------
* capacitors.spice   Ladder capacitors as one array of equal MIM units
* ------------------------------------------------------------------------------
* The four ladder capacitors of garlowpass_filter share one array of one unit
* size, each ratioed by its unit count. The counts and the unit side were
* chosen together so that each capacitor, as extracted from the drawn array,
* stays within 0.6 % of the rows of unequal units that netlist/ladder_fit.py
* fitted. Magic adds about 22 fF a unit between metal4 and metal3 over the
* plate, 4.5 % of the kit's value, so the unit is 15.41 um and not the 15.77 um
* that the kit's area and perimeter alone would give. The bottom plate (second
* terminal) sits on the low-impedance side: vmid, n2 and the current
* follower's input n3.
*
* The layout adds three spare units with both plates on vmid and a ring of
* narrow dummies on vss. Both are shorted, so LVS drops them and they are not
* listed here.

.subckt capacitors iin m1 n2 m2 n3 vmid vss

* C_A, 14 units, 7.096 pF extracted against 7.070 pF fitted
XCa_1     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41   $ C_A's units, 0.485 pF each at tt, about 0.507 pF extracted
XCa_2     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_3     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_4     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_5     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_6     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_7     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_8     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_9     iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_10    iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_11    iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_12    iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_13    iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCa_14    iin   vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41

* C_B, 30 units, 15.355 pF extracted against 15.274 pF fitted
XCb_1     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41   $ C_B's units, 0.485 pF each at tt, about 0.507 pF extracted
XCb_2     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_3     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_4     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_5     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_6     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_7     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_8     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_9     n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_10    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_11    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_12    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_13    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_14    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_15    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_16    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_17    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_18    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_19    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_20    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_21    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_22    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_23    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_24    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_25    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_26    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_27    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_28    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_29    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XCb_30    n2    vmid  sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41

* C1, 61 units, 30.979 pF extracted against 31.017 pF fitted
XC1_1     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41   $ C1's units, 0.485 pF each at tt, about 0.507 pF extracted
XC1_2     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_3     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_4     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_5     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_6     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_7     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_8     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_9     m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_10    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_11    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_12    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_13    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_14    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_15    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_16    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_17    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_18    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_19    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_20    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_21    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_22    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_23    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_24    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_25    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_26    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_27    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_28    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_29    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_30    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_31    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_32    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_33    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_34    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_35    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_36    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_37    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_38    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_39    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_40    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_41    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_42    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_43    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_44    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_45    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_46    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_47    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_48    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_49    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_50    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_51    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_52    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_53    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_54    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_55    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_56    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_57    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_58    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_59    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_60    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC1_61    m1    n2    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41

* C2, 18 units, 9.110 pF extracted against 9.161 pF fitted
XC2_1     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41   $ C2's units, 0.485 pF each at tt, about 0.507 pF extracted
XC2_2     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_3     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_4     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_5     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_6     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_7     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_8     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_9     m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_10    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_11    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_12    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_13    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_14    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_15    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_16    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_17    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XC2_18    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
.ends capacitors
