* ------------------------------------------------------------------------------
* harness.spice   Source, load, bias, reset and stored code of the filter
* ------------------------------------------------------------------------------
* A deck includes netlist/garlowpass.spice and this file, sets .param code (the
* stored code), .param ramp (supply rise time, 0 for a steady supply) and
* .param hold_reset (1 holds rst_n low, for analyses about an operating point),
* instantiates the filter on these nets, and adds its own signal current from
* vmid into node iin. A deck that leaves the serial port idle includes
* bench/serial_idle.spice, and one that writes a code drives sclk_drive,
* sdi_drive and le_drive itself.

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
* Reset
* ------------------------------------------------------------------------------

* rst_n rises with the supply and a supervisor then pulses it low. After a
* supply ramp the pulse lasts 2 us from a valid supply, and with a steady
* supply 100 ns. The datasheet asks for rst_n low while vdd rises, but a
* reset held low from time zero gives the co-simulated register no falling
* edge, so its flops would stay unknown after the release.
.param reset_at    = {ramp + 20n}
.param reset_width = {ramp > 0 ? 2u : 100n}
Vreset   reset_drive 0   pwl(0 {ramp > 0 || hold_reset ? 0 : vdd} {max(ramp, 1n)} {hold_reset ? 0 : vdd}
+                            {reset_at} {hold_reset ? 0 : vdd} {reset_at + 1n} 0
+                            {reset_at + reset_width} 0 {reset_at + reset_width + 1n} {hold_reset ? 0 : vdd})
Rreset   reset_drive rst_n 1k

* ------------------------------------------------------------------------------
* Stored code, tied as the die's fuses
* ------------------------------------------------------------------------------

Vstored4 stored4_tie 0   {vdd*bit4}
Vstored3 stored3_tie 0   {vdd*bit3}
Vstored2 stored2_tie 0   {vdd*bit2}
Vstored1 stored1_tie 0   {vdd*bit1}
Vstored0 stored0_tie 0   {vdd*bit0}
Rstored4 stored4_tie stored4 1k
Rstored3 stored3_tie stored3 1k
Rstored2 stored2_tie stored2 1k
Rstored1 stored1_tie stored1 1k
Rstored0 stored0_tie stored0 1k

* ------------------------------------------------------------------------------
* Serial port
* ------------------------------------------------------------------------------

Rsclk    sclk_drive sclk 1k
Rsdi     sdi_drive  sdi  1k
Rle      le_drive   le   1k
Csdo     sdo        0    2p
