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
save v(iout) v(vmid) v(vdd) v(xdut.xcore.t4) v(xdut.xcore.t3) v(xdut.xcore.t2) v(xdut.xcore.t1) v(xdut.xcore.t0)
tran 2n 14u 0 2n
linearize v(iout) v(vmid) v(vdd) v(xdut.xcore.t4) v(xdut.xcore.t3) v(xdut.xcore.t2) v(xdut.xcore.t1) v(xdut.xcore.t0)
let current = (v(iout) - v(vmid))/1k

* Amplitude by correlation over whole periods
let passband = current[3500,4999]
let time_pass = time[3500,4999]
let cos_pass = 2*mean(passband*cos(2*pi*1e6*time_pass))
let sin_pass = 2*mean(passband*sin(2*pi*1e6*time_pass))
let amp_pass = sqrt(cos_pass^2 + sin_pass^2)

let stopband = current[6000,6999]
let time_stop = time[6000,6999]
let cos_stop = 2*mean(stopband*cos(2*pi*16e6*time_stop))
let sin_stop = 2*mean(stopband*sin(2*pi*16e6*time_stop))
let amp_stop = sqrt(cos_stop^2 + sin_stop^2)

* Code in force after the supply ramp and the reset, read at the strings
let half = v(vdd)[2500]/2
let loaded = 16*(v(xdut.xcore.t4)[2500] gt half) + 8*(v(xdut.xcore.t3)[2500] gt half)
let loaded = loaded + 4*(v(xdut.xcore.t2)[2500] gt half) + 2*(v(xdut.xcore.t1)[2500] gt half)
let loaded = loaded + (v(xdut.xcore.t0)[2500] gt half)

let pass_db = 20*log10(amp_pass/20u)
let selectivity = 20*log10(amp_pass/amp_stop)
echo "pass_1m_db = $&pass_db"
echo "selectivity_db = $&selectivity"
echo "loaded_code = $&loaded"
.endc
.end
