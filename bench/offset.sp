* offset bench: output current at rest after a power-up ramp
* ------------------------------------------------------------------------------
* offset.sp   Output offset current after a power-up ramp
* ------------------------------------------------------------------------------

.include netlist/garlowpass.spice
.include bench/harness.spice
.include bench/serial_idle.spice

.param code = 13
.param ramp = 2u
.param hold_reset = 0

Xdut     iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd 0 garlowpass

* No signal: the input rests at vmid through the source impedance

.control
set num_threads=1
save v(iout) v(vmid)
tran 5n 20u 0 5n

* Output current into the load after the mid-rail reference has settled, and
* its ripple as a check on a quiet filter
let current = (v(iout) - v(vmid))/1k
let offset = -1e30
let ripple = -1
meas tran offset avg current from=15u to=20u
meas tran ripple pp current from=15u to=20u
if offset > -1e29 and ripple >= 0
  let offset_ua = offset*1e6
  let ripple_ua = ripple*1e6
  echo "iout_offset_ua = $&offset_ua"
  echo "iout_ripple_ua = $&ripple_ua"
else
  echo "offset bench: output current measurement failed"
end
.endc
.end
