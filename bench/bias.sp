bias block bench
* ------------------------------------------------------------------------------
* bias.sp   Bias mirror bench, output currents and compliance
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd      vdd   0     dc {vdd} pwl(0 0 1u {vdd})
Vdd_cmp  vddc  0     dc {vdd} pwl(0 0 1u {vdd})

* 10 uA from the supply side through 10 MOhm || 1 pF
Iref     vdd   iref  dc 10u pwl(0 0 1u 10u)
Rref     vdd   iref  10meg
Cref     vdd   iref  1p

Iref_cmp vddc  irefc dc 10u pwl(0 0 1u 10u)
Rref_cmp vddc  irefc 10meg
Cref_cmp vddc  irefc 1p

* ------------------------------------------------------------------------------
* Block loads
* ------------------------------------------------------------------------------

* Each block's bias diode is a low-Vt PMOS W 10 um L 1 um from vdd. Zero-volt
* sources read the currents.
Xdut     iref  l1 l2 l3 l4 vdd 0 bias
V1       d1    l1    dc 0
V2       d2    l2    dc 0
V3       d3    l3    dc 0
V4       d4    l4    dc 0
Xdiode1  d1    d1    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdiode2  d2    d2    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdiode3  d3    d3    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdiode4  d4    d4    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Compliance copy
* ------------------------------------------------------------------------------

* A second instance on its own supply has one output held by a swept source.
Xcmp     irefc c1 c2 c3 c4 vddc 0 bias
Xdiode5  c1    c1    vddc vddc sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdiode6  c2    c2    vddc vddc sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdiode7  c3    c3    vddc vddc sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsweep   c4    0     dc 1.0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Currents into the diode loads
* ------------------------------------------------------------------------------

tran 10n 20u
meas tran i1 avg i(V1) from=15u to=20u
meas tran i2 avg i(V2) from=15u to=20u
meas tran i3 avg i(V3) from=15u to=20u
meas tran i4 avg i(V4) from=15u to=20u
meas tran idd_avg avg i(Vdd) from=15u to=20u
meas tran vdiode avg v(d4) from=15u to=20u
meas tran vsupply avg v(vdd) from=15u to=20u
let ib_ddcc1_ua = i1*1e6
let ib_ddcc2_ua = i2*1e6
let ib_cf_ua = i3*1e6
let ib_mid_ua = i4*1e6
let idd_ua = -idd_avg*1e6
let diode_drop_v = vsupply - vdiode
let e1 = abs(ib_ddcc1_ua - 10)*10
let e2 = abs(ib_ddcc2_ua - 10)*10
let e3 = abs(ib_cf_ua - 10)*10
let e4 = abs(ib_mid_ua - 10)*10
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let load_err_pct = (e12 + e34 + abs(e12 - e34))/2
print ib_ddcc1_ua ib_ddcc2_ua ib_cf_ua ib_mid_ua diode_drop_v idd_ua

* ------------------------------------------------------------------------------
* Compliance sweep
* ------------------------------------------------------------------------------

* The held output runs from vdd - 0.9 V to vdd - 0.4 V, which covers the
* bias diodes of every block at every corner.
let vlow = vsupply - 0.9
let vhigh = vsupply - 0.4
dc Vsweep $&vlow $&vhigh 0.01
let isweep = -i(Vsweep)*1e6
let sweep_err_pct = vecmax(abs(isweep - 10)*10)
let ib_max_err_pct = (sweep_err_pct + tran1.load_err_pct + abs(sweep_err_pct - tran1.load_err_pct))/2
print sweep_err_pct ib_max_err_pct
.endc
.end
