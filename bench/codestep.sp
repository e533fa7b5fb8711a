* codestep bench: output glitch and recovery after a code step
* ------------------------------------------------------------------------------
* codestep.sp   Output glitch and recovery after a code step
* ------------------------------------------------------------------------------

.include netlist/garlowpass.spice
.include bench/harness.spice

* code before and after the step
.param code_from  = 13
.param code_to    = 12

* harness settings, with the code before the step stored
.param code       = {code_from}
.param ramp       = 0
.param hold_reset = 0

* bit of a code
.func codebit(value, bit) {floor(value/pow(2, bit)) - 2*floor(value/pow(2, bit + 1))}

Xdut     iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd 0 garlowpass

* no signal source

* ------------------------------------------------------------------------------
* Code step through the serial port
* ------------------------------------------------------------------------------

* Six shift edges at 20 MHz, then the load edge at 2 us with le high. The
* frame is the write flag and the new code, most significant bit first, and
* sdi moves half a period ahead of each edge.
.param period = 50n
.param load   = 2u
.param first  = {load - 6*period}
.func edge(k) {first + k*period - period/2}

Vsclk    sclk_drive 0  pulse(0 {vdd} {first} 1n 1n {period/2 - 1n} {period} 7)
Vsdi     sdi_drive  0  pwl(0 0 {edge(0)} 0 {edge(0) + 1n} {vdd}
+                          {edge(1)} {vdd} {edge(1) + 1n} {vdd*codebit(code_to, 4)}
+                          {edge(2)} {vdd*codebit(code_to, 4)} {edge(2) + 1n} {vdd*codebit(code_to, 3)}
+                          {edge(3)} {vdd*codebit(code_to, 3)} {edge(3) + 1n} {vdd*codebit(code_to, 2)}
+                          {edge(4)} {vdd*codebit(code_to, 2)} {edge(4) + 1n} {vdd*codebit(code_to, 1)}
+                          {edge(5)} {vdd*codebit(code_to, 1)} {edge(5) + 1n} {vdd*codebit(code_to, 0)}
+                          {edge(6)} {vdd*codebit(code_to, 0)} {edge(6) + 1n} 0)
Vle      le_drive   0  pwl(0 0 {edge(6)} 0 {edge(6) + 1n} {vdd} {load + period/2} {vdd} {load + period/2 + 1n} 0)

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
