* ------------------------------------------------------------------------------
* harness.spice   Source, load, bias and code pins of the filter
* ------------------------------------------------------------------------------
* A deck includes netlist/garlowpass.spice and this file, sets .param code and
* .param ramp (supply rise time, 0 for a steady supply), instantiates the filter
* on these nets, and adds its own signal current from vmid into node iin.

.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {code           - 2*floor(code/2)}

* ------------------------------------------------------------------------------
* Supply and reference current
* ------------------------------------------------------------------------------

Vsupply  vdd      0      pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})
Iref     vdd      iref   10u
Rref     iref     0      10meg
Cref     iref     0      1p

* ------------------------------------------------------------------------------
* Norton source impedance and next-stage load
* ------------------------------------------------------------------------------

Rsource  iin      vmid   20k
Csource  iin      vmid   1p
Rload    iout     vmid   1k
Cload    iout     vmid   2p

* ------------------------------------------------------------------------------
* Trim code pins
* ------------------------------------------------------------------------------

Vt4      t4_drive 0      {vdd*bit4}
Vt3      t3_drive 0      {vdd*bit3}
Vt2      t2_drive 0      {vdd*bit2}
Vt1      t1_drive 0      {vdd*bit1}
Vt0      t0_drive 0      {vdd*bit0}
Rt4      t4_drive t4     1k
Rt3      t3_drive t3     1k
Rt2      t2_drive t2     1k
Rt1      t1_drive t1     1k
Rt0      t0_drive t0     1k
