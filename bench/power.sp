* power bench: supply ramp and idle current
* ------------------------------------------------------------------------------
* power.sp   Supply power after a power-up ramp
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
save v(vdd) v(vmid) i(vsupply)
tran 5n 20u 0 5n
meas tran supply_current avg i(vsupply) from=15u to=20u
meas tran vmid_idle avg v(vmid) from=15u to=20u
let power_mw = -supply_current*v(vdd)[length(v(vdd)) - 1]*1e3
let vmid_error = (vmid_idle - v(vdd)[length(v(vdd)) - 1]/2)*1e3
echo "supply_mw = $&power_mw"
echo "vmid_error_mv = $&vmid_error"
.endc
.end
