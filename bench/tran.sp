* tran bench: power-up, then passband and stopband tones at the nominal code
* ------------------------------------------------------------------------------
* tran.sp   Whole filter from power-up, 1 MHz then 16 MHz tone
* ------------------------------------------------------------------------------

.include netlist/garlowpass.spice
.include bench/harness.spice
.include bench/serial_idle.spice

.param code = 13
.param ramp = 2u
.param hold_reset = 0

Xdut     iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd 0 garlowpass
.param amplitude = 20u

* The supply ramps over the first 2 us with the 1 MHz tone already applied,
* so the function rows include power-up. The tone switches to 16 MHz at a
* zero crossing at 10 us.
Bsignal  vmid iin  I = time < 10u ? amplitude*sin(2*pi*1e6*time) : amplitude*sin(2*pi*16e6*(time - 10u))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iout) v(vmid) v(vdd) v(xdut.xcore.t4) v(xdut.xcore.t3) v(xdut.xcore.t2) v(xdut.xcore.t1) v(xdut.xcore.t0)
tran 2n 14u 0 2n
linearize v(iout) v(vmid) v(vdd) v(xdut.xcore.t4) v(xdut.xcore.t3) v(xdut.xcore.t2) v(xdut.xcore.t1) v(xdut.xcore.t0)

* python3 -m trim.post tran reads the tones and the loaded code from this file
wrdata tran_waveform.txt v(iout) v(vmid) v(vdd) v(xdut.xcore.t4) v(xdut.xcore.t3) v(xdut.xcore.t2) v(xdut.xcore.t1) v(xdut.xcore.t0)
.endc
.end
