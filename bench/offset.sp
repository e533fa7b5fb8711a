* offset bench: output DC current from power-up
* ------------------------------------------------------------------------------
* offset.sp   Output offset current at the nominal code
* ------------------------------------------------------------------------------

.include netlist/garlowpass.spice
.include bench/harness.spice
.include bench/serial_idle.spice

.param code = 13
.param ramp = 2u
.param hold_reset = 0

Xdut     iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd 0 garlowpass

.control
set num_threads=1
save v(iout) v(vmid)
tran 5n 10u 0 5n

* Mean output current after power-up and reset, in two windows
let current = v(iout) - v(vmid)
let settled = -1e30
let late = -1e30
meas tran settled avg current from=6u to=8u
meas tran late avg current from=8u to=10u
if settled > -1e29 and late > -1e29
  let iout_offset_ua = 1e6*late/1k
  let offset_drift_na = 1e9*(late - settled)/1k
  echo "iout_offset_ua = $&iout_offset_ua"
  echo "offset_drift_na = $&offset_drift_na"
else
  echo "offset bench: output current measurement failed"
end
.endc
.end
