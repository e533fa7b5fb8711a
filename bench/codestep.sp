* codestep bench: output glitch and recovery after a code step
* ------------------------------------------------------------------------------
* codestep.sp   Output glitch and recovery after a code step
* ------------------------------------------------------------------------------

.include netlist/garlowpass.spice
.include bench/harness.spice

* harness settings
.param code      = 13
.param ramp      = 0

* code before and after the step
.param code_from = 13
.param code_to   = 12

* bit of a code
.func codebit(value, bit) {floor(value/pow(2, bit)) - 2*floor(value/pow(2, bit + 1))}

* filter on its own code pins
* The harness holds t4 to t0 steady, so the filter sits on step4 to step0
* instead, and the harness's code pins drive nothing.
Xdut     iin iout vmid iref step4 step3 step2 step1 step0 vdd 0 garlowpass

* no signal source

* ------------------------------------------------------------------------------
* Stepped code pins
* ------------------------------------------------------------------------------

* step at 2 us, 1 ns edges
Vstep4   step4_drive 0  pwl(0 {vdd*codebit(code_from, 4)} 2u {vdd*codebit(code_from, 4)} 2.001u {vdd*codebit(code_to, 4)})
Vstep3   step3_drive 0  pwl(0 {vdd*codebit(code_from, 3)} 2u {vdd*codebit(code_from, 3)} 2.001u {vdd*codebit(code_to, 3)})
Vstep2   step2_drive 0  pwl(0 {vdd*codebit(code_from, 2)} 2u {vdd*codebit(code_from, 2)} 2.001u {vdd*codebit(code_to, 2)})
Vstep1   step1_drive 0  pwl(0 {vdd*codebit(code_from, 1)} 2u {vdd*codebit(code_from, 1)} 2.001u {vdd*codebit(code_to, 1)})
Vstep0   step0_drive 0  pwl(0 {vdd*codebit(code_from, 0)} 2u {vdd*codebit(code_from, 0)} 2.001u {vdd*codebit(code_to, 0)})
Rstep4   step4_drive step4  1k
Rstep3   step3_drive step3  1k
Rstep2   step2_drive step2  1k
Rstep1   step1_drive step1  1k
Rstep0   step0_drive step0  1k

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(iout) v(vmid)
tran 1n 12u 0 1n

* output current, raw samples
* The 1 ns step limit keeps the raw samples dense, and linearize would clip
* the glitch peak by about 1 %.
let current = (v(iout) - v(vmid))/1k

* final level over the last microsecond
let tail  = time ge 11u
let final = mean(current*tail)/mean(tail)

* glitch peak after the step
let after     = time ge 2u
let deviation = abs(current - final)*after
let glitch    = vecmax(deviation)*1e9
echo "glitch_na = $&glitch"

* last sample outside 20 nA
* Zero means the output never left the band after the step, and a last
* sample inside the averaging tail means the run ends unsettled; either way
* no recovery time is printed.
let outside = deviation gt 20n
let last    = vecmax(outside*time)

* recovery time from the step
if last eq 0
  echo "codestep: the output stays within 20 nA of its final level after the step"
else
  if last ge 11u
    echo "codestep: the output still leaves the 20 nA band after 11 us, so the run ends unsettled"
  else
    let recovery = (last - 2u)*1e6
    echo "recovery_us = $&recovery"
  end
end
.endc
.end
