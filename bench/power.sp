* power bench: supply ramp and idle current
* ------------------------------------------------------------------------------
* power.sp   Supply power after a power-up ramp
* ------------------------------------------------------------------------------

.include netlist/garlowpass.spice
.include bench/harness.spice

.param code = 13
.param ramp = 2u

Xdut     iin iout vmid iref t4 t3 t2 t1 t0 vdd 0 garlowpass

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
