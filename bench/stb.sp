* stb bench: loop gain of every follower loop
* ------------------------------------------------------------------------------
* stb.sp   Phase margins by two-run loop injection
* ------------------------------------------------------------------------------
* Each loop is broken between its output and its sense pin by a zero-volt
* source and a current source (Middlebrook's two injections). Tv comes from the
* voltage run, Ti from the current run, and T = (Tv*Ti - 1)/(Tv + Ti + 2).

.include netlist/garlowpass.spice
.include bench/harness.spice
.include bench/serial_idle.spice

.param code = 13
.param ramp = 0
.param hold_reset = 1

Xdut     iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd 0
+        x1 xs1 x2 xs2 n3 xs3 fb garlowpass_core

* Probes, sense pin on the plus side
Vprobe1  xs1 x1   dc 0 ac 0
Iprobe1  0   xs1  dc 0 ac 0
Vprobe2  xs2 x2   dc 0 ac 0
Iprobe2  0   xs2  dc 0 ac 0
Vprobe3  xs3 n3   dc 0 ac 0
Iprobe3  0   xs3  dc 0 ac 0
Vprobe4  fb  vmid dc 0 ac 0
Iprobe4  0   fb   dc 0 ac 0

.control
set num_threads=1
set outs   = ( x1  x2  n3  vmid )
set senses = ( xs1 xs2 xs3 fb   )
set margins = ( )
set crossings = ( )

foreach loop 1 2 3 4
  set out = $outs[$loop]
  set sense = $senses[$loop]

  * Voltage run, then current run
  alter vprobe$loop ac = 1
  ac dec 40 10k 10g
  set voltage_run = $curplot
  alter vprobe$loop ac = 0
  alter iprobe$loop ac = 1
  ac dec 40 10k 10g
  alter iprobe$loop ac = 0

  * Loop gain and its margin
  let tv = -{$voltage_run}.v($out)/{$voltage_run}.v($sense)
  let j = i(vprobe$loop)
  let ti = j/(1 - j)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=last
  meas ac phase_ugf find tph at=ugf

  * Margin at the last unity crossing. The X-follower loops enclose the
  * ladder, whose own loops turn the phase up through +180 degrees below the
  * crossing, so the phase is wrapped into one turn before it is read.
  let wrapped = phase_ugf - 360*floor((phase_ugf + 180)/360)
  let margin = 180 - abs(wrapped)
  let crossing = ugf/1e6
  set margins = ( $margins $&margin )
  set crossings = ( $crossings $&crossing )
end

* A DDCC margin is the smaller of the two inductors'
let pm_ddcc = $margins[1]
if $margins[2] < $margins[1]
  let pm_ddcc = $margins[2]
end
echo "pm_ddcc1_deg = $margins[1]"
echo "pm_ddcc2_deg = $margins[2]"
echo "pm_ddcc_deg = $&pm_ddcc"
echo "pm_cf_deg = $margins[3]"
echo "pm_midrail_deg = $margins[4]"
echo "ugf_ddcc1_mhz = $crossings[1]"
echo "ugf_ddcc2_mhz = $crossings[2]"
echo "ugf_cf_mhz = $crossings[3]"
echo "ugf_midrail_mhz = $crossings[4]"
.endc
.end
