* capacitors bench: each ladder capacitor against its fitted rows
* ------------------------------------------------------------------------------
* capacitors.sp   Ladder capacitor values and their errors at 1 MHz
* ------------------------------------------------------------------------------

.param vmid = {vdd/2}

* ------------------------------------------------------------------------------
* Array under test
* ------------------------------------------------------------------------------

* One copy of the array for each capacitor. The top net of that capacitor
* carries the AC drive, every other net sits on its own quiet source, and the
* bottom net's source reads the current through the capacitor alone, its
* wiring included.
Vdrive_a   a_iin   0   dc {vmid} ac 1
Vread_a    a_vmid  0   dc {vmid}
Va_m1      a_m1    0   dc {vmid}
Va_n2      a_n2    0   dc {vmid}
Va_m2      a_m2    0   dc {vmid}
Va_n3      a_n3    0   dc {vmid}
Xa         a_iin a_m1 a_n2 a_m2 a_n3 a_vmid 0 capacitors

Vdrive_b   b_n2    0   dc {vmid} ac 1
Vread_b    b_vmid  0   dc {vmid}
Vb_iin     b_iin   0   dc {vmid}
Vb_m1      b_m1    0   dc {vmid}
Vb_m2      b_m2    0   dc {vmid}
Vb_n3      b_n3    0   dc {vmid}
Xb         b_iin b_m1 b_n2 b_m2 b_n3 b_vmid 0 capacitors

Vdrive_1   c1_m1   0   dc {vmid} ac 1
Vread_1    c1_n2   0   dc {vmid}
Vc1_iin    c1_iin  0   dc {vmid}
Vc1_m2     c1_m2   0   dc {vmid}
Vc1_n3     c1_n3   0   dc {vmid}
Vc1_vmid   c1_vmid 0   dc {vmid}
X1         c1_iin c1_m1 c1_n2 c1_m2 c1_n3 c1_vmid 0 capacitors

Vdrive_2   c2_m2   0   dc {vmid} ac 1
Vread_2    c2_n3   0   dc {vmid}
Vc2_iin    c2_iin  0   dc {vmid}
Vc2_m1     c2_m1   0   dc {vmid}
Vc2_n2     c2_n2   0   dc {vmid}
Vc2_vmid   c2_vmid 0   dc {vmid}
X2         c2_iin c2_m1 c2_n2 c2_m2 c2_n3 c2_vmid 0 capacitors

* ------------------------------------------------------------------------------
* Fitted rows
* ------------------------------------------------------------------------------

* The four values that netlist/ladder_fit.py fitted at tt and code 13 on the
* drawn array, each as rows of equal kit units. Simulated at the same corner,
* they give each capacitor's fitted value with the corner's own density.
Vfit_a     fa_top  0   dc {vmid} ac 1
Vfit_a_bot fa_bot  0   dc {vmid}
XCa_fit    fa_top fa_bot sky130_fd_pr__cap_mim_m3_1 w=28.88 l=28.88 m=4

Vfit_b     fb_top  0   dc {vmid} ac 1
Vfit_b_bot fb_bot  0   dc {vmid}
XCb_fit    fb_top fb_bot sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 m=8

Vfit_1     f1_top  0   dc {vmid} ac 1
Vfit_1_bot f1_bot  0   dc {vmid}
XC1_fit    f1_top f1_bot sky130_fd_pr__cap_mim_m3_1 w=29.64 l=29.64 m=17

Vfit_2     f2_top  0   dc {vmid} ac 1
Vfit_2_bot f2_bot  0   dc {vmid}
XC2_fit    f2_top f2_bot sky130_fd_pr__cap_mim_m3_1 w=28.03 l=28.03 m=6

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6

* Values in pF and their errors in percent
let worst = 0
foreach name a b 1 2
  let value = abs(imag(i(vread_{$name})))/omega*1e12
  let fitted = abs(imag(i(vfit_{$name}_bot)))/omega*1e12
  let ratio = value/fitted
  let error = abs(ratio - 1)*100
  echo "c{$name}_pf = $&value"
  echo "c{$name}_fitted_pf = $&fitted"
  echo "c{$name}_ratio = $&ratio"
  let worst = max(worst, error)
end
echo "worst_error_pct = $&worst"
.endc
.end
