* noise bench: output noise current
* ------------------------------------------------------------------------------
* noise.sp   Output noise from 1 kHz to 4 MHz
* ------------------------------------------------------------------------------

.include netlist/garlowpass.spice
.include bench/harness.spice
.include bench/serial_idle.spice

.param code = 13
.param ramp = 0
.param hold_reset = 1

Xdut     iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd 0 garlowpass

* Source and load made silent, so only the filter's own noise is counted
Isignal  vmid iin  dc 0 ac 1

.control
set num_threads=1
alter rsource noisy=0
alter rload noisy=0
noise v(iout, vmid) isignal dec 50 1k 4meg
setplot noise2
let total = onoise_total/1k*1e9
echo "out_na_rms = $&total"
.endc
.end
