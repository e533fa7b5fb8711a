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
save v(iout) v(vmid)
tran 1n 10u 0 1n
linearize v(iout) v(vmid)
let current = (v(iout) - v(vmid))/1k

* Five whole periods after 5 us of settling
let window = current[5000,9999]
let time_window = time[5000,9999]
let harmonic_power = 0
let k = 1
while k <= 9
  let c = 2*mean(window*cos(2*pi*k*1e6*time_window))
  let s = 2*mean(window*sin(2*pi*k*1e6*time_window))
  if k = 1
    let fundamental = sqrt(c^2 + s^2)
  else
    let harmonic_power = harmonic_power + c^2 + s^2
  end
  let k = k + 1
end
let thd = 10*log10(harmonic_power/fundamental^2)
echo "thd_dbc = $&thd"
.endc
.end
