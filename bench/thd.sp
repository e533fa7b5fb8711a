* thd bench: distortion of a 1 MHz tone
* ------------------------------------------------------------------------------
* thd.sp   Whole filter distortion at 1 MHz, 20 uA peak
* ------------------------------------------------------------------------------

.include netlist/garlowpass.spice
.include bench/harness.spice
.include bench/serial_idle.spice

* trim/thd.py replaces the code with the one the tester chose
.param code = 13
.param ramp = 0
.param hold_reset = 0

Xdut     iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd 0 garlowpass

Isignal  vmid iin  sin(0 20u 1meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iout) v(vmid)

* Only the five whole periods after 5 us of settling are kept, and
* trim/thd.py names the file of this code's run.
tran 1n 10u 5u 1n
linearize v(iout) v(vmid)
wrdata thd_window.txt v(iout) v(vmid)
.endc
.end
